* switch_point_domand2  pindo_domand2_1 switch point of the output inverter

* ---------------------------------------------------------------------------
* supplies and held levels, as the switch-point sweep holds them at tt
* ---------------------------------------------------------------------------

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 {vdd}
VA A 0 0
VB B 0 0
XDUT X A B CLK VDD VSS pindo_domand2_1
VDYN xdut.dyn 0 0

* ---------------------------------------------------------------------------
* dyn where X equals it
* ---------------------------------------------------------------------------

.dc VDYN 0 1.2 0.001
.meas dc vm_v when v(X)=v(xdut.dyn)

.control
set num_threads=1
.endc
.end
