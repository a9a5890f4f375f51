* ==============================================================================
* layout_stage.spice   Stage included by layout_top.spice
* ==============================================================================

.subckt stage a b vdd vss

* a diode and a device whose name it extends
XMT    b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1
XMTD   a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1

* units
XMA1   b a vss vss sky130_fd_pr__nfet_01v8 w=90 l=1
XMA2   b a vss vss sky130_fd_pr__nfet_01v8 w=90 l=1
XMA3   b a vss vss sky130_fd_pr__nfet_01v8 w=90 l=1

* fingers from nf
XMF    b a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4

* units that differ
XMUA   b a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
XMUB   b a vss vss sky130_fd_pr__nfet_01v8 w=3 l=2

.ends stage
