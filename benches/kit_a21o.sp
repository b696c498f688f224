* kit_a21o  sg13g2_a21o_1 beside pindo_domao21_1 and pindo_domao21u_1, 10 fF load, 40 ps input slews

* ---------------------------------------------------------------------------
* supplies and stimulus
* ---------------------------------------------------------------------------

* B1 pulses with A1 and A2 low, then A1 pulses with A2 high
.param ramp=66.67p
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VB1 B1 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
VA2 A2 0 PWL(0 0 4n 0 {4n+ramp} {vdd})
VA1 A1 0 PWL(0 0 5n 0 {5n+ramp} {vdd} 7n {vdd} {7n+ramp} 0)
VP P 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* ---------------------------------------------------------------------------
* kit cell
* ---------------------------------------------------------------------------

XKIT XK A1 A2 B1 VDD VSS sg13g2_a21o_1
CKIT XK 0 10f

* ---------------------------------------------------------------------------
* domino carry merges, each input in turn on the edge of the clocks
* ---------------------------------------------------------------------------

* Both clocks of the unfooted cell ride on P, so its data is never high
* while it precharges.
XDOB XDB VSS VSS P P VDD VSS pindo_domao21_1
CDOB XDB 0 10f
XDOA1 XDA1 P VDD VSS P VDD VSS pindo_domao21_1
CDOA1 XDA1 0 10f
XDOA2 XDA2 VDD P VSS P VDD VSS pindo_domao21_1
CDOA2 XDA2 0 10f
XDUB XUB VSS VSS P P P VDD VSS pindo_domao21u_1
CDUB XUB 0 10f
XDUA1 XUA1 P VDD VSS P P VDD VSS pindo_domao21u_1
CDUA1 XUA1 0 10f
XDUA2 XUA2 VDD P VSS P P VDD VSS pindo_domao21u_1
CDUA2 XUA2 0 10f

* ---------------------------------------------------------------------------
* 50% delays in ps, the slower input for each edge
* ---------------------------------------------------------------------------

* one ngspice thread a run
.control
set num_threads=1
.endc

.tran 1p 9n 0 1p
.meas tran b1_rise_s trig v(B1) val='vdd/2' rise=1 targ v(XK) val='vdd/2' rise=1
.meas tran b1_fall_s trig v(B1) val='vdd/2' fall=1 targ v(XK) val='vdd/2' fall=1
.meas tran a1_rise_s trig v(A1) val='vdd/2' rise=1 targ v(XK) val='vdd/2' rise=2
.meas tran a1_fall_s trig v(A1) val='vdd/2' fall=1 targ v(XK) val='vdd/2' fall=2
.meas tran rise_ps param='max(b1_rise_s,a1_rise_s)*1e12'
.meas tran fall_ps param='max(b1_fall_s,a1_fall_s)*1e12'
.meas tran b1_evaluate_s trig v(P) val='vdd/2' rise=1 targ v(XDB) val='vdd/2' rise=1
.meas tran a1_evaluate_s trig v(P) val='vdd/2' rise=1 targ v(XDA1) val='vdd/2' rise=1
.meas tran a2_evaluate_s trig v(P) val='vdd/2' rise=1 targ v(XDA2) val='vdd/2' rise=1
.meas tran b1_unfooted_s trig v(P) val='vdd/2' rise=1 targ v(XUB) val='vdd/2' rise=1
.meas tran a1_unfooted_s trig v(P) val='vdd/2' rise=1 targ v(XUA1) val='vdd/2' rise=1
.meas tran a2_unfooted_s trig v(P) val='vdd/2' rise=1 targ v(XUA2) val='vdd/2' rise=1
.meas tran evaluate_ps param='max(b1_evaluate_s,max(a1_evaluate_s,a2_evaluate_s))*1e12'
.meas tran evaluate_unfooted_ps param='max(b1_unfooted_s,max(a1_unfooted_s,a2_unfooted_s))*1e12'
.meas tran lead_ps param='(max(b1_rise_s,a1_rise_s)-max(b1_evaluate_s,max(a1_evaluate_s,a2_evaluate_s)))*1e12'
.meas tran lead_unfooted_ps param='(max(b1_rise_s,a1_rise_s)-max(b1_unfooted_s,max(a1_unfooted_s,a2_unfooted_s)))*1e12'
.end
