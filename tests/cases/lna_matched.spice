* lna stand-in: 50 ohm to VSS on each input, outputs tied to the inputs
.subckt lna VDD VSS RFINP RFINN RFOUTP RFOUTN IBCG IBCAS IBBST
RINP RFINP VSS 50
RINN RFINN VSS 50
VOUTP RFOUTP RFINP 0
VOUTN RFOUTN RFINN 0

* paths for the bench bias sources
RBCG IBCG VSS 10k
RBCAS IBCAS VSS 10k
RBBST VDD IBBST 10k
.ends lna
