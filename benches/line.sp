* line: reference current over a supply sweep from 1.08 to 1.32 V, and the start-up injector's current
Vdd vdd 0 {vdd}
Vss vss 0 0

* feeds held near their operating voltages, test copies read by their sources
Vcg ibcg 0 0.75
Vbst ibbst 0 0.3
Vtest itest 0 0.6
Vref iref 0 0.6
Vstart istart 0 0
Xbias vdd vss ibcg ibcas ibbst itest iref istart lna_bias

.control
dc vdd 1.08 1.32 0.01
let iref = -i(vref)
let leak = abs(i(vstart)) / iref
meas dc iref_nominal find iref at=1.2
let iref_top = vecmax(iref)
let iref_bottom = vecmin(iref)
let iref_change_pct = 100 * (iref_top - iref_bottom) / iref_nominal
let startup_leak_pct = 100 * vecmax(leak)
print iref_change_pct startup_leak_pct
.endc
.end
