* Gate-feed case with its answer in closed form: a capacitor terminal with 1 and 3 ohm to two gates
* With 0.5 A into each gate, R = (1 + 3) / 4 = 1.0 ohm.
.subckt gates VSS RFINP X
R1 cplate gcg__a1 1
R2 cplate gcg__a2 3
XC1 cplate RFINP sky130_fd_pr__cap_mim_m3_1 l=30 w=30
XM1 X gcg__a1 s1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XM2 X gcg__a2 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
.ends gates
