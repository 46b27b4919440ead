# Table plan of one short NMOS on a coarse grid, quick enough for the provenance tests
kit = "sky130"

[sweep]
vgs = [0.0, 1.2, 0.1]
vds = [0.1, 1.3, 0.1]
vsb = [0.0, 0.2, 0.1]
noise_vgs = 0.2
noise_vds = 0.2
frequency = 0.9e9

[[device]]
model = "nfet_01v8_lvt"
lengths = [0.15, 0.5]
w = 3.0
nf = 4
