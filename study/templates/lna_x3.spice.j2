* lna_x3: the pair at x = 3 with the inter-cascode inductor, a study circuit that is never signed off
* {{ generated }}
* The inductor is an ideal L in series with R = w L / Q_L at Q_L = {{ inductor.quality }}.
.subckt lna_x3 VDD VSS RFINP RFINN RFOUTP RFOUTN VG1 VGCAS VG5
{%- for side, other in (("P", "N"), ("N", "P")) %}

* half {{ side }}: CG, inductor, cascode, boost and load
XM1{{ side }} X{{ side }} GCG{{ side }} RFIN{{ side }} VSS {{ fet(cg) }}
LINT{{ side }} X{{ side }} L{{ side }} {{ inductor.henry }}
RINT{{ side }} L{{ side }} Y{{ side }} {{ inductor.ohm }}
XM3{{ side }} RFOUT{{ side }} GCAS{{ side }} Y{{ side }} VSS {{ fet(cascode) }}
XM5{{ side }} X{{ side }} VG5 VDD VDD {{ fet(boost) }}
XRL{{ side }} VDD RFOUT{{ side }} VSS {{ res(load) }}
XRIN{{ side }} RFIN{{ side }} VSS VSS {{ res(input) }}

* half {{ side }}: cross-coupling from the opposite input and gate bias
{%- for unit in units(ccc) %}
XCCC{{ side }}{{ unit }} GCG{{ side }} RFIN{{ other }} {{ cap(ccc) }}
{%- endfor %}
{%- for unit in units(cc) %}
XCC{{ side }}{{ unit }} GCAS{{ side }} RFIN{{ other }} {{ cap(cc) }}
{%- endfor %}
XRBG{{ side }} VG1 GCG{{ side }} VSS {{ res(gate_bias) }}
XRBC{{ side }} VGCAS GCAS{{ side }} VSS {{ res(gate_bias) }}
{%- endfor %}
.ends lna_x3
