* fmax_window_1ghz  pindo_dombuf_1 second precharge window at 1.0 GHz

* ---------------------------------------------------------------------------
* supplies and stimulus, as the fmax bench drives the cell at 1.0 GHz
* ---------------------------------------------------------------------------

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 5e-10 6.66667e-11 6.66667e-11 4.33333e-10 1e-09)
VA A 0 PULSE(0 {vdd} 5e-10 6.66667e-11 6.66667e-11 4.33333e-10 1e-09)
CLOAD X 0 1e-14
XDUT X A CLK VDD VSS pindo_dombuf_1

* ---------------------------------------------------------------------------
* precharge times in ps from CLK falling through VDD/2
* ---------------------------------------------------------------------------

* The first precharge window counts as fall 1 of X and rise 1 of dyn, since
* the run starts precharged with X low and dyn high.
.tran 1e-12 3.56667e-09 0 1e-12
.meas tran x_s trig v(CLK) val='vdd/2' fall=2 targ v(X) val='0.1*vdd' fall=2
.meas tran dyn_s trig v(CLK) val='vdd/2' fall=2 targ v(xdut.dyn) val='0.9*vdd' rise=2
.meas tran precharge_x_ps param='x_s*1e12'
.meas tran precharge_dyn_ps param='dyn_s*1e12'

.control
set num_threads=1
.endc
.end
