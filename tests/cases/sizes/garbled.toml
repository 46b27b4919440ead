kit = "sky130"

[cg
model = "nfet_01v8_lvt"
w = 3.0
