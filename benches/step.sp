* scopebuffer step settling into 20 pF and 150 pF

* ==============================================================================
* step.sp   Step response at the pin, both board loads
* ==============================================================================

.include $ROOT/spice/scopebuffer.spice

VDD      vdd   0 {vdd}
VMID     mid   0 {vdd/2}

* 20 pF copy
IBIAS20  0     ib20   10u
VSRC20   src20 0      PWL(0 0.2 2u 0.2 2.01u 0.7 12u 0.7 12.01u 0.2)
RIN20    src20 in20   1k
XDUT20   vdd   0      in20 ib20 pad20 vdd 0 scopebuffer
CL20     pad20 0      20p
RL20     pad20 mid    100k

* 150 pF copy
IBIAS150 0      ib150  10u
VSRC150  src150 0      PWL(0 0.2 2u 0.2 2.01u 0.7 12u 0.7 12.01u 0.2)
RIN150   src150 in150  1k
XDUT150  vdd    0      in150 ib150 pad150 vdd 0 scopebuffer
CL150    pad150 0      150p
RL150    pad150 mid    100k

.control
set num_threads=1

* The band is 0.5 mV, below the default reltol of 1e-3 at 0.7 V, so reltol is
* tightened for this run.
option reltol=1e-4
tran 1n 22u 0 10n

set wr_singlescale
set wr_vecnames
wrdata step.dat v(in20) v(pad20) v(in150) v(pad150)
.endc

.end
