* Wiring case whose capacitor has no value
.subckt short A B
Cw0 A B
.ends short
