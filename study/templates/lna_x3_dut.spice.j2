* dut: supply, the gate voltages misgm found and the x = 3 study pair
* {{ generated }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vg1 vg1 0 {{ bias.cg }}
Vgcas vgcas 0 {{ bias.cascode }}
Vg5 vg5 0 {{ bias.boost }}
Xdut vdd vss inp inn outp outn vg1 vgcas vg5 lna_x3
