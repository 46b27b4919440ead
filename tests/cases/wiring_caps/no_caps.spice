* Wiring case extracted without capacitance
.subckt no_caps A B
Rw0 A B 2.5
XC1 A B sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends no_caps
