* ac: differential gain, flatness and input resistance of the LNA pair
.include balun.spice
.include dut.spice

* source, balun, DC blocks and loads
Vsrc src 0 dc 0 ac 1
Rsrc src bal 50
Xbal bal bp bn balun
Cbp bp bpi 10n
Cbn bn bni 10n
Vip bpi inp 0
Vin bni inn 0
Clp outp 0 100f
Cln outn 0 100f

.control
ac lin 61 0.4g 1.0g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let zr = real(v(inp) / i(vip))
meas ac gain_db find gain at=0.9g
meas ac gain_top max gain
meas ac gain_bottom min gain
meas ac zin_re_ohm find zr at=0.9g
let flatness_db = gain_top - gain_bottom
print flatness_db
.endc
.end
