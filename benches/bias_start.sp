* scopebuffer bias tree waking from off into the core's diode loads

* ==============================================================================
* bias_start.sp   Branch currents after run rises and stop falls
* ==============================================================================

.include $ROOT/spice/bias_tree.spice

VDD    vdd   0    {vdd}
VMID   mid   0    {vdd/2}
IBIAS  0     ibias 10u

* run and stop as mode_ctrl drives them, off until 1 us, with 10 ns edges
* 2 kOhm lies above the on-resistance of mode_ctrl's run and stop drivers.
VRUN   runsrc  0  PWL(0 0 1u 0 1.01u {vdd})
RRUN   runsrc  run  2k
VSTOP  stopsrc 0  PWL(0 {vdd} 1u {vdd} 1.01u 0)
RSTOP  stopsrc stop 2k

XDUT   ibias vdd 0 run stop ib_tail1 ib_tail2 ib_ref2 ib_pcas ib_sink ib_ncas ib_gmt ib_nt ib_hold
+      ib_soft ib_timer bias_tree

* ------------------------------------------------------------------------------
* Loads: the core's diode on each branch with the gates it drives
* ------------------------------------------------------------------------------
* Each branch current is read through a 0 V source. The core's mirror outputs
* are kept at their sizes, drains at vdd/2 and the cascodes' sources 0.2 V from
* their rail, so that every branch charges the core's gate capacitance.

* first-stage tail
VM_tail1  lt1  ib_tail1 0
XLTD1  lt1  lt1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLT1   mid  lt1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* second-stage tail and the 10 uA source into n2
VM_tail2  lt2  ib_tail2 0
XLTD2  lt2  lt2  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLT2   mid  lt2  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XLTS   mid  lt2  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* vref2 replica and the pair device it drives
VM_ref2   lr2  ib_ref2 0
XLR2   lr2  lr2  vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLP22  mid  lr2  vtop vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS cascode bias
VM_pcas   lpc  ib_pcas 0
XLPD   lpc  lpc  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPC1  mid  lpc  vtop vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLPC2  mid  lpc  vtop vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folding sinks
VM_sink   ib_sink  lsk 0
XLND   lsk  lsk  0    0    sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN1   mid  lsk  0    0    sky130_fd_pr__nfet_01v8 w=14.4 l=10 ad=4.18 as=4.18 pd=29.38 ps=29.38
XLN2   mid  lsk  0    0    sky130_fd_pr__nfet_01v8 w=14.4 l=10 ad=4.18 as=4.18 pd=29.38 ps=29.38

* NMOS cascode bias
VM_ncas   ib_ncas  lnc 0
XLCD   lnc  lnc  0    0    sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLC1   mid  lnc  vlow 0    sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLC2   mid  lnc  vlow 0    sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate bias of gmt
VM_gmt    ib_gmt   lgm 0
XLGD   lgm  lgm  0    0    sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLG    mid  lgm  vlow 0    sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sink under gmt, four units of its diode
VM_nt     ib_nt    lnt 0
XLSD   lnt  lnt  0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSKA  mid  lnt  0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSKB  mid  lnt  0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSKC  mid  lnt  0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSKD  mid  lnt  0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gm3 hold: follower replica over the half-width gm3 replica, and the hold follower
VM_hold   ib_hold  lhd 0
XLHD   lhd  lhd  lhr  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLHR   lhr  lhr  0    0    sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLH    vdd  lhd  mid  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wake-timer ramps at their start, each MIM still at 0 V
VM_timer  ib_timer 0 0
VM_soft   ib_soft  0 0

* cascode sources of the core, near where they sit
VTOP   vtop  0    {vdd-0.2}
VLOW   vlow  0    0.2

.control
set num_threads=1

* The band is 1% of 0.3 uA on the timer branches, so the current tolerance is
* tightened with it.
option reltol=1e-4 abstol=1e-13
* Gear integration, since the trapezoidal rule rang from point to point on the
* vref2 branch current by 0.7%, near its 1% band.
option method=gear

save v(runsrc) i(vm_tail1) i(vm_tail2) i(vm_ref2) i(vm_pcas) i(vm_sink) i(vm_ncas) i(vm_gmt)
+ i(vm_nt) i(vm_hold) i(vm_timer) i(vm_soft)
tran 1n 6u 0 5n

set wr_singlescale
set wr_vecnames
wrdata bias_start.dat v(runsrc) i(vm_tail1) i(vm_tail2) i(vm_ref2) i(vm_pcas) i(vm_sink) i(vm_ncas)
+ i(vm_gmt) i(vm_nt) i(vm_hold) i(vm_timer) i(vm_soft)
.endc

.end
