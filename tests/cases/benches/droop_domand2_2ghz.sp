* droop_domand2_2ghz  pindo_domand2_1 lowest dyn in the second evaluate window at 2.0 GHz

* ---------------------------------------------------------------------------
* supplies and stimulus, as the droop bench drives the cell at tt
* ---------------------------------------------------------------------------

* B rises and falls with CLK in cycle 1 to discharge n1, A in cycle 2.
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 2.5e-10 6.66667e-11 6.66667e-11 1.83333e-10 5e-10)
VA A 0 PWL(0 0 7.5e-10 0 8.16667e-10 {vdd} 1e-09 {vdd} 1.06667e-09 0)
VB B 0 PWL(0 0 2.5e-10 0 3.16667e-10 {vdd} 5e-10 {vdd} 5.66667e-10 0)
CLOAD X 0 1e-14
XDUT X A B CLK VDD VSS pindo_domand2_1

* ---------------------------------------------------------------------------
* lowest dyn in cycle 2 from CLK rising through VDD/2 to the start of its
* fall, and on to its 50% point
* ---------------------------------------------------------------------------

* CLK rises from 7.5e-10 s and falls from 1e-09 s, 66.7 ps each way.
.tran 1e-12 1.25e-09 0 1e-12
.meas tran dyn_min_v min v(xdut.dyn) from=7.8333333e-10 to=1e-09
.meas tran edge_min_v min v(xdut.dyn) from=7.8333333e-10 to=1.0333333e-09
.meas tran droop_mv param='1000*(vdd-dyn_min_v)'
.meas tran edge_droop_mv param='1000*(vdd-edge_min_v)'

.control
set num_threads=1
.endc
.end
