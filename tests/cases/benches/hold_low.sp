* hold_low  pindo_dombuf_1 unevaluated state held 1 us with inputs at 0.30 V

* ---------------------------------------------------------------------------
* supplies and stimulus, as part low of the hold bench
* ---------------------------------------------------------------------------

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 1e-09 0 1.06667e-09 {vdd})
VA A 0 0.3
XDUT X A CLK VDD VSS pindo_dombuf_1

* ---------------------------------------------------------------------------
* greatest X from the 50% point of CLK rising, in % of VDD
* ---------------------------------------------------------------------------

.tran 1e-12 1.00107e-06 0 5e-11
.meas tran x_peak max v(X) from=1.033333e-09 to=1.001033333e-06
.meas tran x_peak_pct param='100*x_peak/vdd'

.control
set num_threads=1
.endc
.end
