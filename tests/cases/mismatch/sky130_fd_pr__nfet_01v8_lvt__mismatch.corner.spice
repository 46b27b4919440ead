* Slopes of the two cut-down cards
.param sky130_fd_pr__nfet_01v8_lvt__toxe_slope1=2.0e-03
.param sky130_fd_pr__nfet_01v8_lvt__nfactor_slope=0.05
.param sky130_fd_pr__nfet_01v8_lvt__voff_slope=0.004
.param sky130_fd_pr__nfet_01v8_lvt__vth0_slope1=5.0e-03
.param sky130_fd_pr__nfet_01v8_lvt__vth0_slope2=8.0e-03
