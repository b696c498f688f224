* hold_high  pindo_dombuf_1 evaluated state held 20 ns after A falls

* ---------------------------------------------------------------------------
* supplies and stimulus, as part high of the hold bench
* ---------------------------------------------------------------------------

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 1e-09 0 1.06667e-09 {vdd})
VA A 0 PWL(0 0 1e-09 0 1.06667e-09 {vdd} 3e-09 {vdd} 3.06667e-09 0)
XDUT X A CLK VDD VSS pindo_dombuf_1

* ---------------------------------------------------------------------------
* least X from the 50% point of A falling, in % of VDD
* ---------------------------------------------------------------------------

* The hold starts where A falls through VDD/2, halfway along its ramp.
.tran 1e-12 2.30667e-08 0 5e-12
.meas tran x_min min v(X) from=3.033333e-09 to=2.3033333e-08
.meas tran x_min_pct param='100*x_min/vdd'

.control
set num_threads=1
.endc
.end
