* ==============================================================================
* output_stage.spice   Push-pull output, gm3 and feed-forward gmf
* ==============================================================================

.subckt output_stage n1 n2 out vdd vss ib_hold

* gm3 near 1.1 mS at 55 uA; L = 0.25 um keeps its gate, the largest part of C2, small
XM3    out n2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gmf, eleven times the vref2 replica, 55 uA quiescent
* Wide and at L = 0.35 um, so that n1 moves little to source the 330 uA to
* 480 uA that 150 pF takes while slewing, since the rising edge overshoots in
* proportion to that excursion.
XMF    out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=220 l=0.35 ad=63.8 as=63.8 pd=440.58 ps=440.58

* minimum-current hold on gm3
* While out slews upward the second-stage pair pulls n2 towards vss and cuts
* gm3 off; n2 then has to climb back before out can stop, and out overshoots.
* XMH sources current into n2 once n2 falls to the level at which gm3 would
* carry about 5 uA, set by the replica stack below at 2.5 uA.
XMH    vdd ib_hold n2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* follower replica over a half-width replica of gm3
XMHD   ib_hold ib_hold hr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3R   hr hr vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends output_stage
