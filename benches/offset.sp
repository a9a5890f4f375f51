* scopebuffer input offset at 0.45 V

* ==============================================================================
* offset.sp   Untrimmed offset of the follower at 0.45 V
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

* A failed operating point falls back to a transient one without an error, so
* the figure is taken after 20 us of transient from it, not from the op.
save v(pad) v(in)
op
tran 10n 20u

let error = v(pad) - v(in)
let last = length(error) - 1
let vos_mv = error[last] * 1e3
echo "vos_mv = $&vos_mv"
.endc

.end
