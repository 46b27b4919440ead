* Input-path case for the second simulation: a mesh with unequal branches and three CG sources
.subckt mesh VSS RFINP X G
R1 RFINP a 0.7
R2 RFINP b 1.3
R3 a b 2.9
R4 a s1 4.1
R5 b s1 5.3
R6 b s2 6.7
R7 a s3 3.1
R8 s3 c 0.9
R9 c s2 7.7
R10 RFINP r1 8.3
R11 a r1 9.1
XM1 X G s1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XM2 s2 G X VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XM3 X G s3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XR1 r1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=2.4
.ends mesh
