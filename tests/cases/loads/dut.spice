* Known loads in place of the LNA pair: a resistor a half and, where the test asks, a capacitor across each
* Stands in for benches/dut.spice, so the sp and ac benches see the loads at their inp and inn nodes.
Vdd vdd 0 {vdd}
Rp inp 0 {{R}}
Rn inn 0 {{R}}
{{CAPS}}
Rop outp 0 1k
Ron outn 0 1k
