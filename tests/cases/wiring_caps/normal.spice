* Wiring case with hand-summed totals and nets split into nodes as Magic names them
* Pairs: B-X 4u, A-X 3n, A-B 1f + 2p, B-VSS 1.5p, A-VSS 5e-15; total 4.003003506e-6 F
.subckt normal A B X VSS
Cw0 A__n1 B__t2 1f
Cw1 B__t3 A 2p
Cw2 A X 3n
cw3 x B 4u
Cw4 VSS A 5e-15
Cw5 B
+ VSS 1.5pF
Rw0 A A__n1 0.5
XC1 A B sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends normal
