* ==============================================================================
* output_stage.spice   Push-pull output, gm3 and feed-forward gmf
* ==============================================================================

.subckt output_stage n1 n2 out vdd vss

* gm3 near 650 uS at 40 uA; short L keeps C2 small
XM3    out n2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gmf, eight times the vref2 replica, 40 uA quiescent
XMF    out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends output_stage
