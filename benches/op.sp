* op: whole supply current of the LNA pair
.include bias.spice

* supply, bias sources and the block
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibcg vdd ibcg {ibcg}
Ibcas vdd ibcas {ibcas}
Ibbst ibbst vss {ibbst}
Xdut vdd vss inp inn outp outn ibcg ibcas ibbst lna
Clp outp 0 100f
Cln outn 0 100f

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
