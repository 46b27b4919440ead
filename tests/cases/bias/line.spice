* lna_bias stand-in: IREF sinks 2 uA plus 1 uA/V about 1.2 V, and the injector 10 nA plus 100 nA/V
.subckt lna_bias VDD VSS IBCG IBCAS IBBST ITEST IREF ISTART
GREF IREF VSS cur='2u + 1u * (v(vdd) - 1.2)'
GTEST ITEST VSS cur='2u'
GSTART VDD ISTART cur='10n + 100n * (v(vdd) - 1.08)'
RCG IBCG VSS 100k
RCAS IBCAS VSS 100k
RBST IBBST VSS 100k
.ends lna_bias
