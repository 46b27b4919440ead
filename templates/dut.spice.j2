* dut: supply, bench bias currents and the LNA pair, shared by every bench
* {{ generated }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibcg vdd ibcg {{ bias.cg_ua }}u
Ibcas vdd ibcas {{ bias.cascode_ua }}u
Ibbst ibbst vss {{ bias.boost_ua }}u
Xdut vdd vss inp inn outp outn ibcg ibcas ibbst lna
