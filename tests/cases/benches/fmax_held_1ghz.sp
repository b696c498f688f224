* fmax_held_1ghz  pindo_dombuf_1 second windows at 1.0 GHz, A held high

* ---------------------------------------------------------------------------
* supplies and stimulus, as the fmax bench drives the held case at 1.0 GHz
* ---------------------------------------------------------------------------

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 5e-10 6.66667e-11 6.66667e-11 4.33333e-10 1e-09)
VA A 0 PWL(0 0 5e-10 0 5.66667e-10 {vdd})
CLOAD X 0 1e-14
XDUT X A CLK VDD VSS pindo_dombuf_1

* ---------------------------------------------------------------------------
* window times in ps from CLK through VDD/2
* ---------------------------------------------------------------------------

* A rises with the first CLK edge and stays high, so the second evaluate
* window starts with A already high and every precharge charges the foot node
* through the A device. The run starts precharged with X low and dyn high,
* so the second window of each kind holds rise 2 or fall 2 of X and dyn.
.tran 1e-12 3.56667e-09 0 1e-12
.meas tran evaluate_s trig v(CLK) val='vdd/2' rise=2 targ v(X) val='0.9*vdd' rise=2
.meas tran x_s trig v(CLK) val='vdd/2' fall=2 targ v(X) val='0.1*vdd' fall=2
.meas tran dyn_s trig v(CLK) val='vdd/2' fall=2 targ v(xdut.dyn) val='0.9*vdd' rise=2
.meas tran evaluate_x_ps param='evaluate_s*1e12'
.meas tran precharge_x_ps param='x_s*1e12'
.meas tran precharge_dyn_ps param='dyn_s*1e12'

.control
set num_threads=1
.endc
.end
