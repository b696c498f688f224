* fmax_unfooted_window_1ghz  pindo_domao21u_1 second precharge window at 1.0 GHz, B1 high

* ---------------------------------------------------------------------------
* supplies and stimulus, as the fmax bench drives the unfooted cell at 1.0 GHz
* ---------------------------------------------------------------------------

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 5e-10 6.66667e-11 6.66667e-11 4.33333e-10 1e-09)
VCLK2 CLK2 0 PULSE(0 {vdd} 7.5e-10 6.66667e-11 6.66667e-11 4.33333e-10 1e-09)
VA1 A1 0 0
VA2 A2 0 0
VB1 B1 0 PULSE(0 {vdd} 5e-10 6.66667e-11 6.66667e-11 4.33333e-10 1e-09)
CLOAD X 0 1e-14
XDUT X A1 A2 B1 CLK CLK2 VDD VSS pindo_domao21u_1

* ---------------------------------------------------------------------------
* precharge times in ps from CLK2 falling through VDD/2
* ---------------------------------------------------------------------------

* The precharge of an unfooted cell opens when CLK2 falls, a quarter period
* after CLK. The run starts precharged with X low and dyn high, so the second
* precharge window holds fall 2 of X and rise 2 of dyn.
.tran 1e-12 3.56667e-09 0 1e-12
.meas tran x_s trig v(CLK2) val='vdd/2' fall=2 targ v(X) val='0.1*vdd' fall=2
.meas tran dyn_s trig v(CLK2) val='vdd/2' fall=2 targ v(xdut.dyn) val='0.9*vdd' rise=2
.meas tran delay_s trig v(CLK2) val='vdd/2' fall=2 targ v(X) val='vdd/2' fall=2
.meas tran precharge_x_ps param='x_s*1e12'
.meas tran precharge_dyn_ps param='dyn_s*1e12'
.meas tran precharge_delay_ps param='delay_s*1e12'

.control
set num_threads=1
.endc
.end
