# LNA pair core

The block `lna` is a pseudo-differential common-gate LNA. Each half has a common-gate device (M1) with its source on the input pin, a cascode (M3) with its drain on the output pin, a boost PMOS (M5) that sources a small fixed share of the CG current into the CG/cascode node X, and a poly load resistor. Capacitive cross-coupling (CCC) drives each CG gate from the opposite input, and a second capacitor (CC) couples each cascode gate to the opposite input, which gives the noise cancelling. A poly resistor from each input to VSS carries the CG current. Diode-connected replicas of the CG, cascode and boost devices are the mirror masters for the gate voltages. Until the bias block exists, the benches feed the replicas from current sources through the ports IBCG, IBCAS and IBBST.

All sizes are in `design/lna.sizes.toml`. `make netlists` renders `cells/lna.spice` from it with `misgm netlist`, and `make layout` draws from the same sizes after `misgm view` has checked them.

## Ports

| port | direction | note |
|---|---|---|
| VDD | supply | 1.2 V nominal |
| VSS | ground | the only net that taps the substrate |
| RFINP, RFINN | input | at the DC level of the CG sources (about 0.11 V), so they need an external DC block |
| RFOUTP, RFOUTN | output | each drives 100 fF |
| IBCG | input | current into the CG replica (8.4 uA), the CG gate bias |
| IBCAS | input | current into the cascode replica (8 uA), the cascode gate bias |
| IBBST | output | current out of the boost replica (5.4 uA), the boost gate bias |

## Devices

| device | kit device | size | role |
|---|---|---|---|
| XM1P, XM1N | nfet_01v8_lvt | 40 fingers of 3 um, L = 0.15 um | CG input devices |
| XM3P, XM3N | nfet_01v8_lvt | 20 fingers of 2 um, L = 0.15 um | cascodes |
| XM5P, XM5N | pfet_01v8 | 5 fingers of 2 um, L = 0.15 um | boost sources |
| XRLP, XRLN | res_high_po_1p41 | L = 2.4 um | loads |
| XRINP, XRINN | res_high_po_2p85 | L = 2.4 um | input bias path |
| XCCCP, XCCCN | cap_mim_m3_1 | 30 x 33 um | CCC, input to opposite CG gate |
| XCCP, XCCN | cap_mim_m3_1 | 22 x 22 um | CC, input to opposite cascode gate |
| XRBGP, XRBGN, XRBCP, XRBCN | res_high_po_0p35 | L = 19.1 um | CG and cascode gate bias feeds |
| XMR1, XRR1 | nfet_01v8_lvt, res_high_po_0p35 | 1 finger of 3 um; L = 15.8 um | CG replica and its source resistor (40 times the input resistor) |
| XMR3, XRR3 | nfet_01v8_lvt, res_high_po_0p35 | 1 finger of 2 um; L = 34 um | cascode replica and its source resistor |
| XMR5 | pfet_01v8 | 1 finger of 2 um, L = 0.15 um | boost replica |

## First-cut sizing

The first cut was sized from closed-form design equations at the corner where each budget binds. The operating-point figures quoted below come from an ngspice `.op` of `cells/lna.spice` at tt 27 C and 1.2 V.

Current binds at ff, low passives, 85 C. The constant-gm reference planned for the bias block gives about 1.37 times its tt current there, so the whole block may draw about 800 / 1.37 = 584 uA at tt. The replica branches take 21.8 uA, which leaves about 275 uA for each half.

Input match binds at ss with high passives. A half presents about

Re(Zin) = (1 + gds1/gm3) / (2 gm1 + gmb1 + 1/R_in)

where the factor 2 comes from the CCC, which drives the CG gate with the opposite input. The -10 dB window is 26 to 96 ohm, and the probes of the architecture moved Re(Zin) by about 10% over the corners, so the target is about 70 ohm at tt. The input resistor is R_in = 417 ohm, a DC drop of 0.114 V, small enough to leave the CG its VDS at ss -40 C. Then 2 gm1 + gmb1 must be about 12 mS, so gm1 is about 5.7 mS and gm1/ID about 21 at 275 uA. For nfet_01v8_lvt at L = 0.15 um that is about 2.3 uA/um, so W1 = 120 um (40 fingers of 3 um). The `.op` gives gm1 = 5.66 mS, gmb1 = 0.62 mS, gds1 = 0.63 mS and gm3 = 4.42 mS, so the formula gives 79.7 ohm, against 68.4 ohm from `.ac` at 0.9 GHz. The formula leaves out the cascode-gate coupling, which lowers Re(Zin).

Gain binds at ff with low passives and 85 C, where the load is lowest. The differential gain at low frequency is about (2 gm1 + gmb1) RL. With RL = 831 ohm at tt (from the `.op`: 0.200 V over 240.5 uA) that is 9.9, or 19.9 dB, against 18.5 dB from `.ac` at 0.4 GHz. The CCC divider accounts for most of the difference, because the CG gate swings about 0.87 of the opposite input (tests/test_hand_checks.py). RL is about 14% lower at ff with low passives and gm1 is about 15% lower at 85 C, which leaves about 15 dB, so the 14 dB row has a small margin.

Flatness binds at ss with high passives and 85 C, where RL is highest. The gain falls monotonically over the band, so flatness is set by the single output pole. The planning budget of the architecture is RL C_out under 100 ps there. RL is 958 ohm there (from the `.op` at ss 85 C: 0.251 V over 261.9 uA), and with 100 fF of load and about 30 fF of cascode drain and wiring that gives about 125 ps. This is over the planning budget, and the flatness row of 2 dB is still met with 0.24 dB of margin after extraction. A lower RL would meet the budget but would take the gain at ff 85 C to its row, so RL was kept and the pole is judged by the flatness row.

The boost PMOS runs at about 3.4 uA/um (34 uA in 10 um), k = 0.12 of the CG current, so the cascode carries 0.88 of it. At L = 0.15 um its VSG at ss -40 C is 0.97 V, which fits 1.08 V. Longer devices (L = 0.25 um and more) need 1.12 V or more there.

The replicas carry 8.4 uA (CG), 8 uA (cascode) and 5.4 uA (boost). The CG replica is one finger of the CG device with a source resistor 40 times R_in, so the mirror holds the CG current against the drop on the input resistor. The cascode replica's source resistor (34 um of res_high_po_0p35) sets the X node at about 0.26 V at tt, which leaves the CG 0.13 V of VDS at ss -40 C and keeps the cascode gate below the supply there.

NF binds at 85 C, and the first cut does not meet it (Noise).

## Headroom

The operating point at ss -40 C and 1.08 V, from an ngspice `.op` of `cells/lna.spice`:

| device | VDS (V) | VDSAT (V) |
|---|---|---|
| XM1P (CG) | 0.131 | 0.059 |
| XM3P (cascode) | 0.631 | 0.073 |
| XM5P (boost) | 0.835 | 0.109 |

Two bias nodes sit close to the rails there. The cascode gate (IBCAS) is at 1.017 V, 63 mV below the supply, and the boost gate (IBBST) is at 0.112 V. The bench current sources are ideal, so this does not show in the figures, but the bias block must deliver these voltages without a PMOS between the cascode gate and VDD and without a saturated NMOS sink under the boost replica. This is an open item for the bias block.

## Coupling in and opened

Run `python3 study/coupling.py` to repeat this table. It simulates the schematic with both cascode-gate coupling capacitors (XCCP, XCCN) in and removed, on the real `sp`, `ac` and `noise` benches.

| coupling capacitors | corner | NF (dB) | gain (dB) | S11 worst (dB) |
|---|---|---|---|---|
| in | tt 27 C | 5.51 | 17.54 | -13.14 |
| in | ss 85 C | 6.22 | 17.74 | -11.89 |
| opened | tt 27 C | 6.83 | 14.50 | -9.62 |
| opened | ss 85 C | 7.69 | 14.62 | -8.68 |

The coupling is the noise cancelling of the pair. Opening it costs 1.3 to 1.5 dB of NF and about 3 dB of gain, and it takes S11 past -10 dB, because the cascode-gate drive also lowers Re(Zin).

## Figures after extraction

This table comes from `signoff run signoff/lna.toml` on the layout extracted with capacitance only, at the five corners of the specification (`python3 study/corner_table.py` formats `build/signoff/lna/spec/values.csv`). The bias currents come from ideal bench sources, so the current column holds the pair and its replicas but not the bias block. The crossings `ss_lowrc` and `ff_highrc` fail no row that the other corners meet.

| corner | temp (C) | S11 worst (dB) | gain (dB) | flatness (dB) | NF (dB) | current (uA) |
|---|---|---|---|---|---|---|
| tt | -40 | -15.38 | 18.97 | 1.28 | 4.19 | 555.99 |
| tt | 27 | -12.91 | 17.48 | 1.36 | 5.57 | 575.44 |
| tt | 85 | -11.28 | 16.37 | 1.45 | 6.66 | 591.20 |
| ss | -40 | -15.89 | 20.15 | 1.57 | 3.94 | 576.80 |
| ss | 27 | -13.29 | 18.64 | 1.66 | 5.28 | 590.49 |
| ss | 85 | -11.53 | 17.49 | 1.76 | 6.36 | 601.96 |
| ff | -40 | -14.21 | 17.01 | 0.99 | 4.71 | 510.41 |
| ff | 27 | -12.17 | 15.67 | 1.06 | 6.12 | 541.46 |
| ff | 85 | -10.82 | 14.68 | 1.14 | 7.22 | 565.75 |
| ss_lowrc | -40 | -15.46 | 17.65 | 1.04 | 4.50 | 542.32 |
| ss_lowrc | 27 | -12.95 | 16.13 | 1.11 | 5.92 | 558.21 |
| ss_lowrc | 85 | -11.26 | 14.96 | 1.18 | 7.05 | 570.60 |
| ff_highrc | -40 | -14.75 | 19.70 | 1.48 | 4.04 | 560.61 |
| ff_highrc | 27 | -12.53 | 18.26 | 1.58 | 5.38 | 585.67 |
| ff_highrc | 85 | -11.04 | 17.21 | 1.67 | 6.45 | 606.05 |

| row | limit | worst after extraction | margin |
|---|---|---|---|
| s11 | at most -10 dB | -10.82 dB at ff 85 C | 0.82 dB |
| gain | at least 14 dB | 14.68 dB at ff 85 C | 0.68 dB |
| flatness | at most 2 dB | 1.76 dB at ss 85 C | 0.24 dB |
| nf | at most 5 dB | 7.22 dB at ff 85 C | open, 2.22 dB over |
| current | at most 800 uA | 606.05 uA at ff_highrc 85 C | 194 uA, bias block not included |
| current_mismatch | at most 800 uA in 40 samples | 624.07 uA at ss_lowrc 85 C (sample 5) | 176 uA, bias block not included |

The layout is 8,961 um2 (134 x 67 um) and carries 576 fF of extracted wiring capacitance. Most of it sits on the RFIN nets. Magic adds 87 fF across each CCC and 43 fF across each CC (about 4% of each capacitor), 35 fF from each RFIN to the substrate and 21 fF from each RFIN to its X node (`build/signoff/lna/netlists/lna.spice`).

## Noise

NF is the open row. Run `python3 study/noise_rank.py ss 85` to rank the contributors on the schematic. It sums each device's output noise at 0.9 GHz from the `noise` bench and reports its share of F - 1.

| device | share of F - 1 at ss 85 C, high passives | share of F - 1 at tt 85 C |
|---|---|---|
| XM1P, XM1N (CG channel noise) | 1.98 | 2.09 |
| XRLP, XRLN (loads) | 0.69 | 0.86 |
| XM3P, XM3N (cascodes) | 0.19 | 0.22 |
| XM5P, XM5N (boost sources) | 0.19 | 0.24 |
| XRINP, XRINN (input resistors) | 0.13 | 0.14 |
| NF | 6.22 dB | 6.59 dB |

The CG channel noise is about 62% of F - 1. It is cancelled only in part, because full cancelling needs an input conductance near 1/Rs, while at the tt budget of about 275 uA a half gm1 holds Re(Zin) near 70 to 80 ohm. The bench currents are constant over temperature, so gm1 falls by about 15% from 27 to 85 C, which is where NF is worst. A constant-gm bias raises the current with temperature, and the architecture's first lever is a smaller spread of the reference current over corners, which would let more current flow at tt. Both come with the bias block. The sizing tool will add the noise-cancelling condition and a hand noise sum for the noise study.

## Faults

Run `python3 study/faults.py` to simulate each planted fault on the schematic at every corner and temperature of the specification (240 runs). `coupling_cap_open` is a layout-only patch, so on the schematic it is represented by the netlist without XCCP.

| fault | S11 worst (dB) | gain least (dB) | NF worst (dB) | current most (uA) |
|---|---|---|---|---|
| clean | -10.70 (ff 85 C) | 14.49 (ff 85 C) | 7.26 (ff 85 C) | 611.49 (ss 85 C) |
| cg_width_halved | -8.64 (ff 85 C) | 12.26 (ff 85 C) | 8.34 (ff 85 C) | 493.69 (ss -40 C) |
| boost_oversized | -7.49 (ff 85 C) | -0.84 (ff 85 C) | 17.07 (ff 85 C) | 630.17 (ss 85 C) |
| coupling_cap_open | -9.12 (ff_highrc 85 C) | 12.82 (ff 85 C) | 8.08 (ff 85 C) | 611.49 (ss 85 C) |

In sign-off, on the extracted layout:

| fault | entry | must fail | outcome |
|---|---|---|---|
| cg_width_halved | cg_width_halved | spec:s11 | caught, -8.82 dB at ss_lowrc 85 C |
| boost_oversized | boost_oversized | spec:current | a listed miss: 644.67 uA at most, at ff_highrc 85 C (limit 800 uA) |
| boost_oversized | boost_oversized_gain | spec:gain | caught, -0.10 dB at ff 85 C |
| coupling_cap_open | coupling_cap_open | spec:nf | a listed miss: the NF row fails without the fault |
| coupling_cap_open | coupling_cap_open_gain | spec:gain | caught, 13.26 dB at ff 85 C |
| coupling_cap_open | coupling_cap_open_lvs | lvs | caught, one MIM missing on RFINN |

The worst-corner S11 margin of the clean extracted pair is 0.82 dB (-10.82 dB at ff 85 C). `cg_width_halved` halves the CG width and with it the mirror ratio, so it moves the worst S11 by 2.06 dB on the schematic (-10.70 to -8.64 dB at ff 85 C) and by 2.00 dB to -8.82 dB (at ss_lowrc 85 C) after extraction.

`boost_oversized` is not caught by the current row, for the KCL reason of the design review. Every CG microamp flows through the input resistor, which sets the total, so eight times the boost width only moves current from the cascode into the boost sources. The cascode starves and the gain collapses, which the gain entry catches.

## Layout

`layout/lna.tcl` places the pair with the procedures of the drawing library `layout/draw.tcl`, which draws each device with the kit's generators. `make layout` runs it in Magic through `layout/build.tcl` and writes `build/gds/lna.gds`. The script reads every size from `build/layout/sizes.tcl`, the checked view of `design/lna.sizes.toml` that `misgm view` writes. The pair is symmetric about a vertical axis, half P on the left and half N mirrored on the right, with the replicas on the axis. Each half's CCC and CC capacitors are stacked beside the transistor column, with their bottom plates (the opposite RFIN) facing the axis on a met4 bus. RIN, M1, M3 and RL are stacked in one column with shared guard rings. VSS is the only net that taps the substrate.

A resistor longer than 20 um is drawn as an odd number of equal pieces in series, so RR3 (34 um) is three pieces of 11.33 um. Sign-off merges the pieces for LVS, but each piece brings its own contact heads, so the extracted RR3 is about 4% higher than the schematic's.
