* Wiring case whose second capacitor has no readable value
.subckt garbled A B
Cw0 A B 1f
Cw1 A B 1.2xf
.ends garbled
