* ==============================================================================
* poles_named.spice   Blocks whose inner nets the pole table names
* ==============================================================================
* amp is hand-written with one level below it, bias is flat as Magic writes
* it, and bias_clash has an inner net that reads as amp's mid.

.subckt stage a b vdd vss
xm1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm2 b mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
.ends stage

.subckt amp in out vdd vss
x1 in n1 vdd vss stage
xm3 out n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends amp

.subckt bias ib vdd vss
X0 x3_feed x3_feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
X1 x3_feed ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
X2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends

.subckt bias_clash ib vdd vss
X0 x5_mid x5_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
X1 x5_mid ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends
