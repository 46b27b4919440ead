# Table plan whose VGS sweep has a zero step
kit = "sky130"

[sweep]
vgs = [0.0, 1.2, 0]
vds = [0.05, 1.2, 0.05]
vsb = [0.0, 0.3, 0.1]
noise_vgs = 0.05
noise_vds = 0.1
frequency = 0.9e9

[[device]]
model = "nfet_01v8_lvt"
lengths = [0.15]
w = 3.0
nf = 4
