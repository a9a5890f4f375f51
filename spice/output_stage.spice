* ==============================================================================
* output_stage.spice   Push-pull output, gm3 and feed-forward gmf
* ==============================================================================

.subckt output_stage n1 n2 out vdd vss

* gm3 near 650 uS at 40 uA; short L keeps C2 small
XM3    out n2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gmf, eight times the vref2 replica, 40 uA quiescent
* Wide, so that n1 moves little to source the 200 uA that 150 pF takes while
* slewing, since the rising edge overshoots in proportion to that excursion.
XMF    out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6

.ends output_stage
