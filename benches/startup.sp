* startup: reference current after supply ramps from 0 V in 1 us and in 1 ms, over its DC value
Vss vss 0 0

* three copies: one at DC for the operating point, one a ramp
Vdc vdc 0 {vdd}
Vfast vfast 0 pwl(0 0 1u {vdd})
Vslow vslow 0 pwl(0 0 1m {vdd})
Vref0 iref0 0 0.6
Vref1 iref1 0 0.6
Vref2 iref2 0 0.6
Xdc vdc vss cg0 cas0 bst0 vdc iref0 vss lna_bias
Xfast vfast vss cg1 cas1 bst1 vfast iref1 vss lna_bias
Xslow vslow vss cg2 cas2 bst2 vslow iref2 vss lna_bias

* replica loads on the feeds, so that each copy sees a pair's diodes
Rcg0 cg0 vss 100k
Rcg1 cg1 vss 100k
Rcg2 cg2 vss 100k
Rbst0 vdc bst0 100k
Rbst1 vfast bst1 100k
Rbst2 vslow bst2 100k

* Integrate by Gear and average the last 50 us, since a source current read at one trapezoidal step can ring from
* step to step after the nodes have settled
.option method=gear

.control
op
let iref_dc = -i(vref0)
print iref_dc
tran 0.1u 1.5m uic
meas tran iref_fast avg i(vref1) from=1.45m to=1.5m
meas tran iref_slow avg i(vref2) from=1.45m to=1.5m
let fast_ratio = -iref_fast / op1.iref_dc
let slow_ratio = -iref_slow / op1.iref_dc
let iref_ratio = (fast_ratio + slow_ratio - abs(fast_ratio - slow_ratio)) / 2
print iref_ratio
.endc
.end
