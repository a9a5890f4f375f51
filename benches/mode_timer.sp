* mode_ctrl soft-switch and output-switch closing times from bench timer currents

* ==============================================================================
* mode_timer.sp   Wake timer of mode_ctrl alone, en rising
* ==============================================================================

.include $ROOT/spice/mode_ctrl.spice
.include $ROOT/spice/pad_network.spice

.param itimer = 0.278u

VDD    vdd   0    {vdd}
VMID   mid   0    {vdd/2}

* en from a logic output with 10 ns edges, byp held low
VEN    ensrc 0    PWL(0 0 1u 0 1.01u {vdd})
REN    ensrc en   100
VBYP   bypsrc 0   0
RBYP   bypsrc byp 100

* timer currents
* Each ramp is fed at the bias tree's timer current at tt, 0.278 uA to
* 0.279 uA over 0 V to 0.9 V on the ramp with ibias at 10 uA. The source gives
* that current until its node nears vdd, as the bias tree's PMOS unit does,
* so a ramp left running stops at the rail instead of climbing past it.
BSOFT  vdd   ib_soft  I = {itimer} * tanh((v(vdd) - v(ib_soft)) / 0.1)
BTIMER vdd   ib_timer I = {itimer} * tanh((v(vdd) - v(ib_timer)) / 0.1)

XDUT   en byp ib_soft ib_timer vdd 0 run stop osw_soft osw oswb bsw mode_ctrl

* switch gates: the pad network itself, biased as in operation
VCORE  coresrc 0  0.45
RCORE  coresrc out 100
VIN    insrc 0    0.45
RIN    insrc in   1k
XPAD   out pad in vdd 0 osw_soft osw oswb bsw pad_network
CL     pad   0    20p
RL     pad   mid  100k

* holds on run and stop, drains at their off-mode rails
* run: the first stage's n1 and nd1 holds and the bias tree's feeder hold
XHN1   vdd run vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHND   vdd run vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFP  vdd run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stop: the n2 hold, the ibias hold and the ib_hold hold
XHN2   0   stop 0  0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF   0   stop 0  0   sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOFFH  0   stop 0  0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1

save v(en) v(vdd) v(ib_soft) v(ib_timer) v(osw_soft) v(osw) v(oswb) v(run)
tran 2n 16u 0 10n

* each time from en rising through vdd/2 to the gate through vdd/2
let half = v(vdd)[0] / 2
meas tran soft_close_time trig v(en) val=$&half rise=1 targ v(osw_soft) val=$&half rise=1
meas tran switch_close_time trig v(en) val=$&half rise=1 targ v(osw) val=$&half rise=1
let soft_close_us = soft_close_time * 1e6
let switch_close_us = switch_close_time * 1e6
let switch_ratio = switch_close_time / soft_close_time
echo "soft_close_us = $&soft_close_us"
echo "switch_close_us = $&switch_close_us"
echo "switch_ratio = $&switch_ratio"
.endc

.end
