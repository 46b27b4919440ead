* lna stand-in: reflection and gain that rise with frequency
* Each input is 50 ohm in parallel with 2 pF, and each output a 1 pF series, 200 ohm shunt high-pass.
.subckt lna VDD VSS RFINP RFINN RFOUTP RFOUTN IBCG IBCAS IBBST
RINP RFINP VSS 50
CINP RFINP VSS 2p
RINN RFINN VSS 50
CINN RFINN VSS 2p
CSP RFINP RFOUTP 1p
ROP RFOUTP VSS 200
CSN RFINN RFOUTN 1p
RON RFOUTN VSS 200

* paths for the bench bias sources
RBCG IBCG VSS 10k
RBCAS IBCAS VSS 10k
RBBST VDD IBBST 10k
.ends lna
