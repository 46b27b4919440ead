* sp: input reflection of the LNA pair at a 50 ohm port through the balun
.include balun.spice
.include dut.spice

* port, balun, DC blocks and loads
Vport bal 0 dc 0 ac 1 portnum 1 z0 50
Xbal bal bp bn balun
Cbp bp inp 10n
Cbn bn inn 10n
Clp outp 0 100f
Cln outn 0 100f

* second port on its own terminated node, since ngspice needs two
Vterm term 0 dc 0 ac 1 portnum 2 z0 50
Rterm term 0 50

.control
sp lin 61 0.4g 1.0g
let s11_db = db(s_1_1)
let s11_max_db = vecmax(s11_db)
print s11_max_db
.endc
.end
