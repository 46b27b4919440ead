kit = "sky130"

[device]
model = "cap_mim_m3_1"
w = 0.0
l = 20.0
