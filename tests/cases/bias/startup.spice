* lna_bias stand-in: IREF follows the supply through a 0.3 ms lag, 2 uA at 1.2 V once settled
.subckt lna_bias VDD VSS IBCG IBCAS IBBST ITEST IREF ISTART
GLAG VSS LAG VDD VSS 1u
RLAG LAG VSS 1meg
CLAG LAG VSS 300p
GREF IREF VSS LAG VSS 1.6667u
RCG IBCG VSS 100k
RCAS IBCAS VSS 100k
RBST IBBST VSS 100k
RTEST ITEST VSS 1meg
RSTART ISTART VSS 1meg
.ends lna_bias
