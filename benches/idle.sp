* scopebuffer quiescent current and headroom margins

* ==============================================================================
* idle.sp   Quiescent current and headroom of the follower
* ==============================================================================

.include $ROOT/spice/scopebuffer.spice

VDD    vdd  0    {vdd}
VMID   mid  0    {vdd/2}
IBIAS  0    ib   10u

* 20 us at each level, 10 ns edges
VSRC   src  0    PWL(0 0.15 20u 0.15 20.01u 0.45 40u 0.45 40.01u 0.75 60u 0.75)
RIN    src  in   1k
XDUT   vdd  0    in ib pad vdd 0 scopebuffer
CL     pad  0    150p
RL     pad  mid  100k

.control
set num_threads=1

* The core is simulated from its extraction, which is flat: an inner net of a
* stage is named x1_NET rather than x1.NET.

save vdd#branch @ibias[current]
+ v(vdd) v(xdut.xopen.ib_ref2)
+ v(xdut.xopen.xcore.n1) v(xdut.xopen.xcore.n2) v(xdut.xopen.xcore.nt)
+ v(xdut.xopen.xcore.x1_stail) v(xdut.xopen.xcore.x1_f1) v(xdut.xopen.xcore.x1_f2)
+ v(xdut.xopen.xcore.x1_pm2) v(xdut.xopen.xcore.x1_nd1) v(xdut.xopen.xcore.x2_s2)
tran 10n 60u

* supply current and margins
let iq     = (@ibias[current] - i(vdd)) * 1e6
let tail1  = v(vdd) - v(xdut.xopen.xcore.x1_stail)
let pair1  = v(xdut.xopen.xcore.x1_stail) - v(xdut.xopen.xcore.x1_f1)
let pair2  = v(xdut.xopen.xcore.x1_stail) - v(xdut.xopen.xcore.x1_f2)
let fold1  = v(xdut.xopen.xcore.x1_f1)
let fold2  = v(xdut.xopen.xcore.x1_f2)
let pcas2  = v(xdut.xopen.xcore.x1_pm2) - v(xdut.xopen.xcore.n1)
let nd1    = v(xdut.xopen.xcore.x1_nd1)
let tail2  = v(vdd) - v(xdut.xopen.xcore.x2_s2)
let n1     = v(xdut.xopen.xcore.n1)
let vref2  = v(xdut.xopen.ib_ref2)
let n2     = v(xdut.xopen.xcore.n2)
let nt     = v(xdut.xopen.xcore.nt)

* averages over the last 2 us of each level
* Each window ends 10 ns ahead of the next edge, because meas avg runs on to
* the first time point past its end.
let stop = 19.99u
foreach level 0.15 0.45 0.75
  let start = stop - 2u
  echo "in_v = $level"
  meas tran tail1_vsd_v  avg tail1  from=$&start to=$&stop
  meas tran pair1_vsd_v  avg pair1  from=$&start to=$&stop
  meas tran pair2_vsd_v  avg pair2  from=$&start to=$&stop
  meas tran fold1_v      avg fold1  from=$&start to=$&stop
  meas tran fold2_v      avg fold2  from=$&start to=$&stop
  meas tran pcas2_vsd_v  avg pcas2  from=$&start to=$&stop
  meas tran nd1_v        avg nd1    from=$&start to=$&stop
  meas tran tail2_vsd_v  avg tail2  from=$&start to=$&stop
  meas tran n1_v         avg n1     from=$&start to=$&stop
  meas tran vref2_v      avg vref2  from=$&start to=$&stop
  meas tran n2_v         avg n2     from=$&start to=$&stop
  meas tran nt_v         avg nt     from=$&start to=$&stop
  if $level = 0.45
    meas tran iq_ua      avg iq     from=$&start to=$&stop
  end
  let stop = stop + 20u
end
.endc

.end
