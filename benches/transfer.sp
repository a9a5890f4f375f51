* scopebuffer DC transfer over the input range

* ==============================================================================
* transfer.sp   DC transfer of the follower from 0.15 V to 0.75 V
* ==============================================================================

.include $ROOT/spice/scopebuffer.spice

VDD    vdd  0    {vdd}
VMID   mid  0    {vdd/2}
IBIAS  0    ib   10u

VSRC   src  0    0.45
RIN    src  in   1k
XDUT   vdd  0    in ib pad vdd 0 scopebuffer
CL     pad  0    150p
RL     pad  mid  100k

.control
set num_threads=1

* The bow is below 1 uV, under the default reltol of 1e-3 on 0.75 V, so the
* tolerance is tightened for this run.
option reltol=1e-6
save v(pad) v(in)

* Under the HSPICE-compatible behaviour that the sign-off runs select, every
* point of a .dc sweep is solved from scratch with gmin stepping (about 0.3 s
* each), so the sweep takes 20 mV steps rather than 5 mV.
dc vsrc 0.15 0.75 20m

set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(in) v(pad)
.endc

.end
