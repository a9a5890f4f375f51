* ==============================================================================
* model_netlist_no_core.spice   Netlist of the follower without its core
* ==============================================================================

.subckt bias_tree ibias vdd vss
XMRA   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends bias_tree

.subckt pad_network out pad vdd vss
XRS    out pad sky130_fd_pr__res_generic_po w=4 l=6
.ends pad_network
