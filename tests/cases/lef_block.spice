* ==============================================================================
* lef_block.spice   Ports of the LEF writer's small test block
* ==============================================================================

.subckt scopebuffer vdd vss in ibias
+ pad en byp
.ends scopebuffer
