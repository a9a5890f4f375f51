* ==============================================================================
* scopebuffer.spice   Top cell: bias tree, core and pad network
* ==============================================================================
* scopebuffer_open leaves the feedback wire open for the loop bench;
* scopebuffer closes it at the sense point, ahead of Rs.

.include bias_tree.spice
.include core.spice
.include pad_network.spice

.subckt scopebuffer_open vdd vss in ibias pad fb out
XBIAS  ibias vdd vss ib_tail1 ib_tail2 ib_ref2 ib_pcas ib_sink ib_ncas ib_gmt ib_nt ib_hold bias_tree
XCORE  in fb out vdd vss ib_tail1 ib_tail2 ib_ref2 ib_pcas ib_sink ib_ncas ib_gmt ib_nt ib_hold core
XPAD   out pad vdd vss pad_network
.ends scopebuffer_open

.subckt scopebuffer vdd vss in ibias pad
XOPEN  vdd vss in ibias pad out out scopebuffer_open
.ends scopebuffer
