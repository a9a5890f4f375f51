* scopebuffer start-up on a 10 us supply ramp

* ==============================================================================
* startup.sp   Pin and bias tree start-up, both board loads
* ==============================================================================

.include $ROOT/spice/scopebuffer.spice

VDD      vdd    0 PWL(0 0 10u {vdd})

* The mid-supply load is split to vdd and ground so that it ramps with vdd, as
* on the board. A fixed vdd/2 would drive the pin into vdd through the PMOS
* clamp before the supply is up.

* 20 pF copy
IBIAS20  0      ib20   10u
VSRC20   src20  0      0.45
RIN20    src20  in20   1k
XDUT20   vdd    0      in20 ib20 pad20 vdd 0 scopebuffer
CL20     pad20  0      20p
RLH20    pad20  vdd    200k
RLL20    pad20  0      200k

* 150 pF copy
IBIAS150 0      ib150  10u
VSRC150  src150 0      0.45
RIN150   src150 in150  1k
XDUT150  vdd    0      in150 ib150 pad150 vdd 0 scopebuffer
CL150    pad150 0      150p
RLH150   pad150 vdd    200k
RLL150   pad150 0      200k

* Fixed-supply copy, at vdd from the operating point on. Its bias nets at the
* end of the run are the settled values that the ramped copies must reach.
VFULL    vfull  0      {vdd}
IBIASFIX 0      ibfix  10u
VSRCFIX  srcfix 0      0.45
RINFIX   srcfix infix  1k
XFIXED   vfull  0      infix ibfix padfix vfull 0 scopebuffer
CLFIX    padfix 0      150p
RLHFIX   padfix vfull  200k
RLLFIX   padfix 0      200k

.control
set num_threads=1

* The pin band is 0.45 mV, below the default reltol of 1e-3 at 0.45 V, so
* reltol is tightened for this run.
option reltol=1e-4
tran 1n 60u 0 10n

* every net that bias_tree hands the core, on the 150 pF copy and the fixed-supply one
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(in20) v(pad20) v(in150) v(pad150)
+ v(xdut150.xopen.ib_tail1) v(xdut150.xopen.ib_tail2) v(xdut150.xopen.ib_ref2)
+ v(xdut150.xopen.ib_pcas) v(xdut150.xopen.ib_sink) v(xdut150.xopen.ib_ncas)
+ v(xdut150.xopen.ib_gmt) v(xdut150.xopen.ib_nt) v(xdut150.xopen.ib_hold)
+ v(xfixed.xopen.ib_tail1) v(xfixed.xopen.ib_tail2) v(xfixed.xopen.ib_ref2)
+ v(xfixed.xopen.ib_pcas) v(xfixed.xopen.ib_sink) v(xfixed.xopen.ib_ncas)
+ v(xfixed.xopen.ib_gmt) v(xfixed.xopen.ib_nt) v(xfixed.xopen.ib_hold)
.endc

.end
