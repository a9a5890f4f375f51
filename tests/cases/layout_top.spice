* ==============================================================================
* layout_top.spice   Small deck for the layout script's schematic reader
* ==============================================================================

.include layout_stage.spice

.subckt top a b vdd vss

X1     a b vdd vss stage
XCAPA  a b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCAPB  a b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCAPC  a b sky130_fd_pr__cap_mim_m3_1
+ w=20 l=20

.ends top
