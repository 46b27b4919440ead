* lna_bias stand-in for the pair's benches: resistors only, so the stand-in pairs see no bias current
.subckt lna_bias VDD VSS IBCG IBCAS IBBST ITEST IREF ISTART
RCG IBCG VSS 100k
RCAS IBCAS VSS 100k
RBST IBBST VSS 100k
RTEST ITEST VSS 1meg
RREF IREF VSS 1meg
RSTART ISTART VSS 1meg
.ends lna_bias
