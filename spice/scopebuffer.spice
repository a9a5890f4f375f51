* ==============================================================================
* scopebuffer.spice   Top cell: bias tree, core, mode control and pad network
* ==============================================================================
* scopebuffer_open leaves the feedback wire open for the loop bench;
* scopebuffer closes it at the sense point, ahead of the output switch and Rs.

.include bias_tree.spice
.include core.spice
.include mode_ctrl.spice
.include pad_network.spice

.subckt scopebuffer_open vdd vss in ibias pad en byp fb out
XBIAS  ibias vdd vss run stop ib_tail1 ib_tail2 ib_ref2 ib_pcas ib_sink ib_ncas ib_gmt ib_nt ib_hold ib_soft ib_timer bias_tree
XCORE  in fb out vdd vss run stop ib_tail1 ib_tail2 ib_ref2 ib_pcas ib_sink ib_ncas ib_gmt ib_nt ib_hold core
XMODE  en byp ib_soft ib_timer vdd vss run stop osw_soft osw oswb bsw mode_ctrl
XPAD   out pad in vdd vss osw_soft osw oswb bsw pad_network
.ends scopebuffer_open

.subckt scopebuffer vdd vss in ibias pad en byp
XOPEN  vdd vss in ibias pad en byp out out scopebuffer_open
.ends scopebuffer
