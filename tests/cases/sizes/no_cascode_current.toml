kit = "sky130"

[device]
model = "nfet_01v8_lvt"
w = 2.0
l = 0.15
nf = 4

[bias]
cg_ua = 8.0
boost_ua = 4.0
