* lna_bias stand-in: ITEST sinks 2.1 uA and IREF 2 uA
.subckt lna_bias VDD VSS IBCG IBCAS IBBST ITEST IREF ISTART
GTEST ITEST VSS cur='2.1u'
GREF IREF VSS cur='2u'
RCG IBCG VSS 100k
RCAS IBCAS VSS 100k
RBST IBBST VSS 100k
RSTART ISTART VSS 1meg
.ends lna_bias
