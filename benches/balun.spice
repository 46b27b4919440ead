* Ideal balun, 1:1.41 with a grounded centre tap
* bal is the single-ended side; inp and inn the balanced side. Controlled sources keep it lossless and noiseless.
.subckt balun bal inp inn
Ep ptap 0 bal 0 0.70711
Vp ptap inp 0
En 0 ntap bal 0 0.70711
Vn inn ntap 0
Fp bal 0 Vp 0.70711
Fn bal 0 Vn 0.70711
.ends balun
