* broken deck: an instance of a subcircuit that does not exist
V1 a 0 dc 1
R1 a b 1k
X1 a b nosuch
.control
op
print v(a)
.endc
.end
