* kit_or2  sg13g2_or2_1 beside pindo_domor2_1, 10 fF load, 40 ps input slews, through A and through B

* ---------------------------------------------------------------------------
* supplies and stimulus
* ---------------------------------------------------------------------------

.param ramp=66.67p
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VA A 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
VB B 0 PWL(0 0 5n 0 {5n+ramp} {vdd} 7n {vdd} {7n+ramp} 0)

* ---------------------------------------------------------------------------
* kit cell, and the domino OR2 evaluating with each input on its clock
* ---------------------------------------------------------------------------

XKIT XK A B VDD VSS sg13g2_or2_1
CKIT XK 0 10f
XDOA XDA A VSS A VDD VSS pindo_domor2_1
CDOA XDA 0 10f
XDOB XDB VSS B B VDD VSS pindo_domor2_1
CDOB XDB 0 10f

* ---------------------------------------------------------------------------
* 50% delays in ps, the slower input for each edge
* ---------------------------------------------------------------------------

* one ngspice thread a run
.control
set num_threads=1
.endc

.tran 1p 9n 0 1p
.meas tran a_rise_s trig v(A) val='vdd/2' rise=1 targ v(XK) val='vdd/2' rise=1
.meas tran a_fall_s trig v(A) val='vdd/2' fall=1 targ v(XK) val='vdd/2' fall=1
.meas tran b_rise_s trig v(B) val='vdd/2' rise=1 targ v(XK) val='vdd/2' rise=2
.meas tran b_fall_s trig v(B) val='vdd/2' fall=1 targ v(XK) val='vdd/2' fall=2
.meas tran a_evaluate_s trig v(A) val='vdd/2' rise=1 targ v(XDA) val='vdd/2' rise=1
.meas tran b_evaluate_s trig v(B) val='vdd/2' rise=1 targ v(XDB) val='vdd/2' rise=1
.meas tran rise_ps param='max(a_rise_s,b_rise_s)*1e12'
.meas tran fall_ps param='max(a_fall_s,b_fall_s)*1e12'
.meas tran evaluate_ps param='max(a_evaluate_s,b_evaluate_s)*1e12'
.meas tran lead_ps param='(max(a_rise_s,b_rise_s)-max(a_evaluate_s,b_evaluate_s))*1e12'
.end
