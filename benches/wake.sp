* scopebuffer wake, sleep and handover, both board loads

* ==============================================================================
* wake.sp   en rising and falling with byp low and high
* ==============================================================================

.include $ROOT/spice/scopebuffer.spice

VDD    vdd   0    {vdd}
VMID   mid   0    {vdd/2}
* en high from 1 us to 22 us, from a logic output with 10 ns edges
* The high time is longer than the 20 us that a wake may take, so a pin that
* is still moving when en falls fails its row.
VEN    ensrc 0    PWL(0 0 1u 0 1.01u {vdd} 22u {vdd} 22.01u 0)
REN    ensrc en   100

* off015_20
IB_off015_20   0    ib_off015_20   10u
VS_off015_20   src_off015_20 0   0.15
RS_off015_20   src_off015_20 in_off015_20 1k
XD_off015_20   vdd  0  in_off015_20 ib_off015_20 pad_off015_20 en 0 scopebuffer
CL_off015_20   pad_off015_20 0   20p
RL_off015_20   pad_off015_20 mid 100k

* off015_150
IB_off015_150   0    ib_off015_150   10u
VS_off015_150   src_off015_150 0   0.15
RS_off015_150   src_off015_150 in_off015_150 1k
XD_off015_150   vdd  0  in_off015_150 ib_off015_150 pad_off015_150 en 0 scopebuffer
CL_off015_150   pad_off015_150 0   150p
RL_off015_150   pad_off015_150 mid 100k

* off075_20
IB_off075_20   0    ib_off075_20   10u
VS_off075_20   src_off075_20 0   0.75
RS_off075_20   src_off075_20 in_off075_20 1k
XD_off075_20   vdd  0  in_off075_20 ib_off075_20 pad_off075_20 en 0 scopebuffer
CL_off075_20   pad_off075_20 0   20p
RL_off075_20   pad_off075_20 mid 100k

* off075_150
IB_off075_150   0    ib_off075_150   10u
VS_off075_150   src_off075_150 0   0.75
RS_off075_150   src_off075_150 in_off075_150 1k
XD_off075_150   vdd  0  in_off075_150 ib_off075_150 pad_off075_150 en 0 scopebuffer
CL_off075_150   pad_off075_150 0   150p
RL_off075_150   pad_off075_150 mid 100k

* byp015_20
IB_byp015_20   0    ib_byp015_20   10u
VS_byp015_20   src_byp015_20 0   0.15
RS_byp015_20   src_byp015_20 in_byp015_20 1k
XD_byp015_20   vdd  0  in_byp015_20 ib_byp015_20 pad_byp015_20 en vdd scopebuffer
CL_byp015_20   pad_byp015_20 0   20p
RL_byp015_20   pad_byp015_20 mid 100k

* byp015_150
IB_byp015_150   0    ib_byp015_150   10u
VS_byp015_150   src_byp015_150 0   0.15
RS_byp015_150   src_byp015_150 in_byp015_150 1k
XD_byp015_150   vdd  0  in_byp015_150 ib_byp015_150 pad_byp015_150 en vdd scopebuffer
CL_byp015_150   pad_byp015_150 0   150p
RL_byp015_150   pad_byp015_150 mid 100k

* byp075_20
IB_byp075_20   0    ib_byp075_20   10u
VS_byp075_20   src_byp075_20 0   0.75
RS_byp075_20   src_byp075_20 in_byp075_20 1k
XD_byp075_20   vdd  0  in_byp075_20 ib_byp075_20 pad_byp075_20 en vdd scopebuffer
CL_byp075_20   pad_byp075_20 0   20p
RL_byp075_20   pad_byp075_20 mid 100k

* byp075_150
IB_byp075_150   0    ib_byp075_150   10u
VS_byp075_150   src_byp075_150 0   0.75
RS_byp075_150   src_byp075_150 in_byp075_150 1k
XD_byp075_150   vdd  0  in_byp075_150 ib_byp075_150 pad_byp075_150 en vdd scopebuffer
CL_byp075_150   pad_byp075_150 0   150p
RL_byp075_150   pad_byp075_150 mid 100k

.control
set num_threads=1

* The band is 0.15 mV at 0.15 V, the error that the default reltol allows there,
* so reltol is tightened for this run.
option reltol=1e-4

* en, vdd/2, and in, pin, core out and output-switch gate of every copy
save v(en) v(mid)
+ v(in_off015_20) v(pad_off015_20) v(xd_off015_20.out) v(xd_off015_20.xopen.osw_soft)
+ v(in_off015_150) v(pad_off015_150) v(xd_off015_150.out) v(xd_off015_150.xopen.osw_soft)
+ v(in_off075_20) v(pad_off075_20) v(xd_off075_20.out) v(xd_off075_20.xopen.osw_soft)
+ v(in_off075_150) v(pad_off075_150) v(xd_off075_150.out) v(xd_off075_150.xopen.osw_soft)
+ v(in_byp015_20) v(pad_byp015_20) v(xd_byp015_20.out) v(xd_byp015_20.xopen.osw_soft)
+ v(in_byp015_150) v(pad_byp015_150) v(xd_byp015_150.out) v(xd_byp015_150.xopen.osw_soft)
+ v(in_byp075_20) v(pad_byp075_20) v(xd_byp075_20.out) v(xd_byp075_20.xopen.osw_soft)
+ v(in_byp075_150) v(pad_byp075_150) v(xd_byp075_150.out) v(xd_byp075_150.xopen.osw_soft)
* Steps of at most 20 ns: at 50 ns the trapezoidal rule rang from point to
* point on the isolated core's out by 0.3 mV, wider than its 0.1% band.
tran 2n 27u 0 20n

set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(mid)
+ v(in_off015_20) v(pad_off015_20) v(xd_off015_20.out) v(xd_off015_20.xopen.osw_soft)
+ v(in_off015_150) v(pad_off015_150) v(xd_off015_150.out) v(xd_off015_150.xopen.osw_soft)
+ v(in_off075_20) v(pad_off075_20) v(xd_off075_20.out) v(xd_off075_20.xopen.osw_soft)
+ v(in_off075_150) v(pad_off075_150) v(xd_off075_150.out) v(xd_off075_150.xopen.osw_soft)
+ v(in_byp015_20) v(pad_byp015_20) v(xd_byp015_20.out) v(xd_byp015_20.xopen.osw_soft)
+ v(in_byp015_150) v(pad_byp015_150) v(xd_byp015_150.out) v(xd_byp015_150.xopen.osw_soft)
+ v(in_byp075_20) v(pad_byp075_20) v(xd_byp075_20.out) v(xd_byp075_20.xopen.osw_soft)
+ v(in_byp075_150) v(pad_byp075_150) v(xd_byp075_150.out) v(xd_byp075_150.xopen.osw_soft)
.endc

.end
