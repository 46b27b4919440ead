* slow deck: a transient far longer than the test's time-out
V1 a 0 sin(0 1 1g)
R1 a b 1k
C1 b 0 1p
.control
tran 1p 1
.endc
.end
