* kit_a22oi  sg13g2_a22oi_1 beside pindo_domao22_1, 10 fF load, 40 ps input slews

* ---------------------------------------------------------------------------
* supplies and stimulus
* ---------------------------------------------------------------------------

* Each input pulses in turn with its partner high and the other pair low.
* The kit cell inverts, so Y falls as an input rises and rises as it falls.
.param ramp=66.67p
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VA1 A1 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
VA2 A2 0 PWL(0 0 0.5n 0 1n {vdd} 4.5n {vdd} 5n 0)
VB1 B1 0 PWL(0 0 13n 0 {13n+ramp} {vdd} 15n {vdd} {15n+ramp} 0)
VB2 B2 0 PWL(0 0 12.5n 0 13n {vdd} 16n {vdd} 16.5n 0)
VAL A2L 0 PWL(0 0 5n 0 {5n+ramp} {vdd} 7n {vdd} {7n+ramp} 0)
VBL B2L 0 PWL(0 0 17n 0 {17n+ramp} {vdd} 19n {vdd} {19n+ramp} 0)
VP P 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* ---------------------------------------------------------------------------
* kit cell
* ---------------------------------------------------------------------------

* A2L and B2L pulse the lower inputs while A1 and B1 stay high.
XKIT YK A1 A2 B1 B2 VDD VSS sg13g2_a22oi_1
CKIT YK 0 10f
XKAL YAL VDD A2L VSS VSS VDD VSS sg13g2_a22oi_1
CKAL YAL 0 10f
XKBL YBL VSS VSS VDD B2L VDD VSS sg13g2_a22oi_1
CKBL YBL 0 10f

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
* 50% delays in ps, the slower input for each edge of Y
* ---------------------------------------------------------------------------

* one ngspice thread a run
.control
set num_threads=1
.endc

.tran 1p 20n 0 1p
.meas tran a1_fall_s trig v(A1) val='vdd/2' rise=1 targ v(YK) val='vdd/2' fall=1
.meas tran a1_rise_s trig v(A1) val='vdd/2' fall=1 targ v(YK) val='vdd/2' rise=1
.meas tran b1_fall_s trig v(B1) val='vdd/2' rise=1 targ v(YK) val='vdd/2' fall=2
.meas tran b1_rise_s trig v(B1) val='vdd/2' fall=1 targ v(YK) val='vdd/2' rise=2
.meas tran a2_fall_s trig v(A2L) val='vdd/2' rise=1 targ v(YAL) val='vdd/2' fall=1
.meas tran a2_rise_s trig v(A2L) val='vdd/2' fall=1 targ v(YAL) val='vdd/2' rise=1
.meas tran b2_fall_s trig v(B2L) val='vdd/2' rise=1 targ v(YBL) val='vdd/2' fall=1
.meas tran b2_rise_s trig v(B2L) val='vdd/2' fall=1 targ v(YBL) val='vdd/2' rise=1
.meas tran rise_ps param='max(max(a1_rise_s,a2_rise_s),max(b1_rise_s,b2_rise_s))*1e12'
.meas tran fall_ps param='max(max(a1_fall_s,a2_fall_s),max(b1_fall_s,b2_fall_s))*1e12'
.meas tran a1_evaluate_s trig v(P) val='vdd/2' rise=1 targ v(XA1) val='vdd/2' rise=1
.meas tran a2_evaluate_s trig v(P) val='vdd/2' rise=1 targ v(XA2) val='vdd/2' rise=1
.meas tran b1_evaluate_s trig v(P) val='vdd/2' rise=1 targ v(XB1) val='vdd/2' rise=1
.meas tran b2_evaluate_s trig v(P) val='vdd/2' rise=1 targ v(XB2) val='vdd/2' rise=1
.meas tran evaluate_ps param='max(max(a1_evaluate_s,a2_evaluate_s),max(b1_evaluate_s,b2_evaluate_s))*1e12'
.end
