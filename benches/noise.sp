* noise: noise figure of the LNA pair at 0.9 GHz, 50 ohm source at 290 K
.include balun.spice
.include dut.spice

* noiseless source, balun, DC blocks and loads
Vsrc src 0 dc 0 ac 1
Rsrc src bal 50 noisy=0
Xbal bal bp bn balun
Cbp bp inp 10n
Cbn bn inn 10n
Clp outp 0 100f
Cln outn 0 100f

* NF from the circuit's own input-referred noise, the source taken at 290 K
.control
noise v(outp, outn) vsrc lin 1 0.9g 0.9g
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
.endc
.end
