* op: whole supply current of the LNA pair
.include dut.spice

* loads
Clp outp 0 100f
Cln outn 0 100f

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
