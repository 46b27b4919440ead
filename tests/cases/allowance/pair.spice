* allowance case: a pair of two CG fingers a half, hand-written with round values
.subckt lna VDD VSS RFINP RFINN RFOUTP RFOUTN IBCG IBCAS IBBST
XCCP gcgp__a RFINN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCCN gcgn__a RFINP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCAP gcasp__a RFINN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCAN gcasn__a RFINP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XM1 xp gcgp__g1 RFINP__s1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XM2 xp gcgp__g2 RFINP__s2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XM3 xn gcgn__g1 RFINN__s1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XM4 xn gcgn__g2 RFINN__s2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XM5 RFOUTP gcasp__g1 xp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XM6 RFOUTN gcasn__g1 xn VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XRINP RFINP__r VSS VSS sky130_fd_pr__res_high_po_2p85 l=2.4
XRINN RFINN__r VSS VSS sky130_fd_pr__res_high_po_2p85 l=2.4
R1 RFINP RFINP__m 1
R2 RFINP__m RFINP__s1 2
R3 RFINP__m RFINP__s2 2
R4 RFINP RFINP__r 4
R5 RFINN RFINN__m 1
R6 RFINN__m RFINN__s1 2
R7 RFINN__m RFINN__s2 2
R8 RFINN RFINN__r 6
R9 gcgp__a gcgp__g1 10
R10 gcgp__a gcgp__g2 10
R11 gcgn__a gcgn__g1 30
R12 gcgn__a gcgn__g2 30
R13 gcasp__a gcasp__g1 8
R14 gcasn__a gcasn__g1 12
C1 RFINP VSS 3f
C2 RFINN VSS 5f
C3 RFINP__m gcgn__a 2f
C4 gcgp__a RFINN 6f
C5 xp RFINP 1f
C6 xn RFINN 3f
C7 VDD VSS 100f
.ends lna
