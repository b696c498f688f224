* kit_a22oi  sg13g2_a22oi_1 beside pindo_domao22_1, 10 fF load, 40 ps input slews

* ---------------------------------------------------------------------------
* supplies and stimulus
* ---------------------------------------------------------------------------

* One pulse drives every switching input.  The kit cell inverts, so Y falls
* as the input rises and rises as it falls.
.param ramp=66.67p
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VP P 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* ---------------------------------------------------------------------------
* kit cell, each input in turn
* ---------------------------------------------------------------------------

* The partner input is high, and the other pair is held at one high and one
* low input, which leaves a single PMOS of that pair to pull Y up.  These
* are the kit's slowest arcs.
XKA1 YA1 P VDD VDD VSS VDD VSS sg13g2_a22oi_1
CKA1 YA1 0 10f
XKA2 YA2 VDD P VDD VSS VDD VSS sg13g2_a22oi_1
CKA2 YA2 0 10f
XKB1 YB1 VDD VSS P VDD VDD VSS sg13g2_a22oi_1
CKB1 YB1 0 10f
XKB2 YB2 VDD VSS VDD P VDD VSS sg13g2_a22oi_1
CKB2 YB2 0 10f

* ---------------------------------------------------------------------------
* domino AO22, each input on the edge of the clock with its partner high
* ---------------------------------------------------------------------------

XDA1 XA1 P VDD VSS VSS P VDD VSS pindo_domao22_1
CDA1 XA1 0 10f
XDA2 XA2 VDD P VSS VSS P VDD VSS pindo_domao22_1
CDA2 XA2 0 10f
XDB1 XB1 VSS VSS P VDD P VDD VSS pindo_domao22_1
CDB1 XB1 0 10f
XDB2 XB2 VSS VSS VDD P P VDD VSS pindo_domao22_1
CDB2 XB2 0 10f

* ---------------------------------------------------------------------------
* 50% delays in ps, the slowest input for each edge of Y
* ---------------------------------------------------------------------------

* one ngspice thread a run
.control
set num_threads=1
.endc

.tran 1p 5n 0 1p
.meas tran a1_fall_s trig v(P) val='vdd/2' rise=1 targ v(YA1) val='vdd/2' fall=1
.meas tran a1_rise_s trig v(P) val='vdd/2' fall=1 targ v(YA1) val='vdd/2' rise=1
.meas tran a2_fall_s trig v(P) val='vdd/2' rise=1 targ v(YA2) val='vdd/2' fall=1
.meas tran a2_rise_s trig v(P) val='vdd/2' fall=1 targ v(YA2) val='vdd/2' rise=1
.meas tran b1_fall_s trig v(P) val='vdd/2' rise=1 targ v(YB1) val='vdd/2' fall=1
.meas tran b1_rise_s trig v(P) val='vdd/2' fall=1 targ v(YB1) val='vdd/2' rise=1
.meas tran b2_fall_s trig v(P) val='vdd/2' rise=1 targ v(YB2) val='vdd/2' fall=1
.meas tran b2_rise_s trig v(P) val='vdd/2' fall=1 targ v(YB2) val='vdd/2' rise=1
.meas tran rise_ps param='max(max(a1_rise_s,a2_rise_s),max(b1_rise_s,b2_rise_s))*1e12'
.meas tran fall_ps param='max(max(a1_fall_s,a2_fall_s),max(b1_fall_s,b2_fall_s))*1e12'
.meas tran a1_evaluate_s trig v(P) val='vdd/2' rise=1 targ v(XA1) val='vdd/2' rise=1
.meas tran a2_evaluate_s trig v(P) val='vdd/2' rise=1 targ v(XA2) val='vdd/2' rise=1
.meas tran b1_evaluate_s trig v(P) val='vdd/2' rise=1 targ v(XB1) val='vdd/2' rise=1
.meas tran b2_evaluate_s trig v(P) val='vdd/2' rise=1 targ v(XB2) val='vdd/2' rise=1
.meas tran evaluate_ps param='max(max(a1_evaluate_s,a2_evaluate_s),max(b1_evaluate_s,b2_evaluate_s))*1e12'
.end
