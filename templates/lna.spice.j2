* lna: pseudo-differential common-gate noise-cancelling LNA pair
* {{ generated }}
* {{ digest }}
.subckt lna VDD VSS RFINP RFINN RFOUTP RFOUTN IBCG IBCAS IBBST
{%- for side, other in (("P", "N"), ("N", "P")) %}

* half {{ side }}: CG, cascode, boost and load
XM1{{ side }} X{{ side }} GCG{{ side }} RFIN{{ side }} VSS {{ fet(cg) }}
XM3{{ side }} RFOUT{{ side }} GCAS{{ side }} X{{ side }} VSS {{ fet(cascode) }}
XM5{{ side }} X{{ side }} IBBST VDD VDD {{ fet(boost) }}
XRL{{ side }} VDD RFOUT{{ side }} VSS {{ res(load) }}
XRIN{{ side }} RFIN{{ side }} VSS VSS {{ res(input) }}

* half {{ side }}: cross-coupling from the opposite input and gate bias
{%- for unit in units(ccc) %}
XCCC{{ side }}{{ unit }} GCG{{ side }} RFIN{{ other }} {{ cap(ccc) }}
{%- endfor %}
{%- for unit in units(cc) %}
XCC{{ side }}{{ unit }} GCAS{{ side }} RFIN{{ other }} {{ cap(cc) }}
{%- endfor %}
XRBG{{ side }} IBCG GCG{{ side }} VSS {{ res(gate_bias) }}
XRBC{{ side }} IBCAS GCAS{{ side }} VSS {{ res(gate_bias) }}
{%- endfor %}

* replicas: the CG replica under its own cascode, so that its drain sits near X as the CG's does, and the boost's
* The lna_bias block feeds IBCG and IBBST with copies of its reference current, and holds IBCAS below VDD.
XMR3 IBCG IBCAS XR VSS {{ fet(cascode_replica) }}
XMR1 XR IBCG SCG VSS {{ fet(cg_replica) }}
{{ chain("XRR1", "SCG", "VSS", "VSS", cg_degeneration) }}
XMR5 IBBST IBBST VDD VDD {{ fet(boost_replica) }}
.ends lna
