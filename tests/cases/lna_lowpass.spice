* lna stand-in: reflection and gain that fall with frequency
* Each input is 50 ohm in parallel with 10 nH, and each output is fed through 2 kohm into the bench's 100 fF.
.subckt lna VDD VSS RFINP RFINN RFOUTP RFOUTN IBCG IBCAS IBBST
RINP RFINP VSS 50
LINP RFINP VSS 10n
RINN RFINN VSS 50
LINN RFINN VSS 10n
RSP RFINP RFOUTP 2k
RSN RFINN RFOUTN 2k

* paths for the bench bias sources
RBCG IBCG VSS 10k
RBCAS IBCAS VSS 10k
RBBST VDD IBBST 10k
.ends lna
