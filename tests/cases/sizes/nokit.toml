kit = "nokit"

[cg]
model = "nfet_01v8_lvt"
w = 3.0
l = 0.15
nf = 4
