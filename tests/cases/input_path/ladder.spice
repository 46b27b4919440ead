* Input-path case with its answers in closed form
* RFINP: a {FEED} ohm feed to node a, fingers of {LEFT} and {RIGHT} ohm to two CG sources, {RIN} ohm to RIN.
* With 0.5 A out of each source, R = FEED + (LEFT + RIGHT) / 4; the path to RIN is RIN.
* RFINN: 0.5 ohm feed, two 1-ohm fingers, 1 ohm to RIN, so 1.0 ohm to the CG sources.
.subckt pair VSS RFINP RFINN XP XN GP GN
R1 RFINP a {FEED}
R2 a sp1 {LEFT}
R3 a sp2 {RIGHT}
R4 RFINP rp {RIN}
XM1 XP GP sp1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.3 as=0.5 ps=3.3 w=3 l=0.15
XM2 sp2 GP XP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.3 as=0.5 ps=3.3 w=3 l=0.15
XR1 rp VSS VSS sky130_fd_pr__res_high_po_2p85 l=2.4
C1 RFINP VSS 1e-15
R5 RFINN b 0.5
R6 b sn1 1
R7 b sn2
+ 1
R8 RFINN rn 1
XM3 XN GN sn1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.3 as=0.5 ps=3.3 w=3 l=0.15
XM4 sn2 GN XN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.3 as=0.5 ps=3.3 w=3 l=0.15
XR2 rn VSS VSS sky130_fd_pr__res_high_po_2p85 l=2.4
XC1 GN RFINP sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends pair
