* ==============================================================================
* pad_network.spice   Series resistor and gate-off pad clamps
* ==============================================================================
* Rs is part of the loop's stability: its zero with the pin load sets the gain margin.

.subckt pad_network out pad vdd vss

* Rs, 80 Ohm nominal: 66 Ohm at res low and cold, 97 Ohm at res high and 85 C
XRS    out pad sky130_fd_pr__res_generic_po w=4 l=6.73

* primary clamps at the pin, gates held off
XMCN   pad vss vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCP   pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160.6 ps=160.6

* secondary clamps at out, behind Rs
XMSN   out vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP   out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends pad_network
