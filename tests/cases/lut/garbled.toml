# Table plan cut off mid-table
kit = "sky130"

[sweep
vgs = [0.0, 1.2