* mirror: ITEST from the distribution mirror over IREF from the reference leg
Vdd vdd 0 {vdd}
Vss vss 0 0

* feeds held near their operating voltages, test copies at one voltage
Vcg ibcg 0 0.75
Vbst ibbst 0 0.3
Vtest itest 0 0.6
Vref iref 0 0.6
Xbias vdd vss ibcg ibcas ibbst itest iref vss lna_bias

.control
op
let ratio = i(vtest) / i(vref)
print ratio
.endc
.end
