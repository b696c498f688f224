* kit_buf  sg13g2_buf_1 beside pindo_dombuf_1, 10 fF load, 40 ps input slews

* ---------------------------------------------------------------------------
* supplies and stimulus
* ---------------------------------------------------------------------------

.param ramp=66.67p
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VA A 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* ---------------------------------------------------------------------------
* kit cell, and the domino buffer evaluating with A on its clock
* ---------------------------------------------------------------------------

XKIT XK A VDD VSS sg13g2_buf_1
CKIT XK 0 10f
XDOM XD A A VDD VSS pindo_dombuf_1
CDOM XD 0 10f

* ---------------------------------------------------------------------------
* 50% delays in ps
* ---------------------------------------------------------------------------

* one ngspice thread a run
.control
set num_threads=1
.endc

.tran 1p 5n 0 1p
.meas tran rise_s trig v(A) val='vdd/2' rise=1 targ v(XK) val='vdd/2' rise=1
.meas tran fall_s trig v(A) val='vdd/2' fall=1 targ v(XK) val='vdd/2' fall=1
.meas tran evaluate_s trig v(A) val='vdd/2' rise=1 targ v(XD) val='vdd/2' rise=1
.meas tran rise_ps param='rise_s*1e12'
.meas tran fall_ps param='fall_s*1e12'
.meas tran evaluate_ps param='evaluate_s*1e12'
.meas tran lead_ps param='(rise_s-evaluate_s)*1e12'
.end
