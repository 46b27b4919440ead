* lna_bias: weak-inversion beta-multiplier reference, start-up and the pair's bias
* {{ generated }}
* {{ digest }}
* At tt 27 C and {{ bias.supply_v }} V misgm's model has the core carry {{ bias.reference_ua }} uA in its resistor and
* {{ bias.unit_ua }} uA in its unit diode. The block feeds {{ bias.cg_ua }} uA into the CG replica and sinks {{ bias.boost_ua }} uA from
* the boost replica, and its {{ bias.cascode_ua }} uA cascode-gate copy holds the cascode gates {{ bias.cascode_drop_mv }} mV below VDD.
.subckt lna_bias VDD VSS IBCG IBCAS IBBST ITEST IREF ISTART

* core: unit diode, degenerated device on its resistor, PMOS mirror with its diode on the degenerated side
XMN1 GN GN VSS VSS {{ fet(reference_unit) }}
XMN2 GP GN SRC VSS {{ fet(reference_degenerated) }}
XRREF SRC VSS VSS {{ res(reference_resistor) }}
XMP1 GP GP VDD VDD {{ fet(reference_mirror) }}
XMP2 GN GP VDD VDD {{ fet(reference_mirror) }}

* start-up: the detector holds the injector off once the core's gate is up
XMSP SU VSS VDD VDD {{ fet(startup_pullup) }}
XMSD SU GN VSS VSS {{ fet(startup_detector) }}
XMSI GP SU ISTART VSS {{ fet(startup_injector) }}

* CG replica feed from the PMOS mirror
XMPCG IBCG GP VDD VDD {{ fet(cg_feed) }}

* distribution mirror for the NMOS sinks
XMPD GD GP VDD VDD {{ fet(reference_mirror) }}
XMND GD GD VSS VSS {{ fet(reference_unit) }}

* cascode gate: VDD less the drop of a copy in a resistor, since no PMOS fits above it at ss -40 C and 1.08 V
XRCAS VDD IBCAS VSS {{ res(cascode_bias) }}
XMNCAS IBCAS GD VSS VSS {{ fet(cascode_sink) }}

* boost replica sink, in weak inversion so that it stays saturated near 0.1 V
XMNBST IBBST GD VSS VSS {{ fet(boost_sink) }}

* test copies: ITEST from the distribution mirror, IREF from the reference leg
XMNT ITEST GD VSS VSS {{ fet(reference_unit) }}
XMNR IREF GN VSS VSS {{ fet(reference_unit) }}
.ends lna_bias
