kit = "sky130"

[device]
model = "pfet_01v8_lvt"
w = 2.0
l = 0.349
nf = 4
