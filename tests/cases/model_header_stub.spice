* ==============================================================================
* model_header_stub.spice   Stand-in model header with empty kit devices
* ==============================================================================
* Enough for the model's input checks, which look only for the subcircuits
* that the netlist uses. No simulation can run on it.

.temp 27

.subckt sky130_fd_pr__nfet_01v8 d g s b
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8 d g s b
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1
.ends sky130_fd_pr__cap_mim_m3_1

.subckt sky130_fd_pr__res_generic_po r0 r1
.ends sky130_fd_pr__res_generic_po
