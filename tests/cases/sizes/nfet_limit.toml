kit = "sky130"

[device]
model = "nfet_01v8_lvt"
w = 2.0
l = 0.15
nf = 4
