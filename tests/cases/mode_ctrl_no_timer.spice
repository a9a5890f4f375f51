* mode_ctrl with its main ramp missing, for the layout script's check

.subckt mode_ctrl en byp ib_soft ib_timer vdd vss run stop osw_soft osw oswb bsw
XCS1   ib_soft  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends mode_ctrl
