* dut: supply, the bias block and the LNA pair, shared by every bench
* {{ generated }}
Vdd vdd 0 {vdd}
Vss vss 0 0

* test copies on a source of their own, since they draw nothing from VDD in use
Vtest vtest 0 {vdd}
Xbias vdd vss ibcg ibcas ibbst vtest vtest vss lna_bias
Xdut vdd vss inp inn outp outn ibcg ibcas ibbst lna
