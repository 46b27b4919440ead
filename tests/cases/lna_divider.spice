* lna stand-in: 75 ohm input and a 100 ohm over 100 ohm divider to each output
.subckt lna VDD VSS RFINP RFINN RFOUTP RFOUTN IBCG IBCAS IBBST
RINP RFINP VSS 75
RINN RFINN VSS 75
RTOPP RFINP RFOUTP 100
RBOTP RFOUTP VSS 100
RTOPN RFINN RFOUTN 100
RBOTN RFOUTN VSS 100

* paths for the bench bias sources
RBCG IBCG VSS 10k
RBCAS IBCAS VSS 10k
RBBST VDD IBBST 10k
.ends lna
