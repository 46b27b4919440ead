# LNA pair core

The block `lna` is a pseudo-differential common-gate LNA. Each half has a common-gate device (M1) with its source on the input pin, a cascode (M3) with its drain on the output pin, a boost PMOS (M5) that sources a small fixed share of the CG current into the CG/cascode node X, and a poly load resistor. Capacitive cross-coupling (CCC) drives each CG gate from the opposite input, and a second capacitor (CC) couples each cascode gate to the opposite input, which gives the noise cancelling. A poly resistor from each input to VSS carries the CG current. Diode-connected replicas of the CG and boost devices are the mirror masters for their gate voltages. The bias block `lna_bias` (*Bias block*) feeds the replicas and the cascode gates through the ports IBCG, IBCAS and IBBST, and every bench feeds the pair from a copy of its schematic.

All sizes are in `design/lna.sizes.toml`, which `misgm size` writes from the gm/ID tables and the plan `design/lna.plan.toml` (*Sizing*). `make netlists` renders `cells/lna.spice` from it with `misgm netlist`, and `make layout` draws from the same sizes after `misgm view` has checked them.

The ports and devices below are those of the pair in `design/lna.sizes.toml`. The runs of this note from M1 to W1 were made on the first cut, which was sized by the closed forms of First-cut sizing. Its sizes are in `design/lna.sizes.toml` of commit "Match each refused bound on its own value, and test the split of a capacitance into MIM units", and *Sizing* compares the two. Runs P1 and S4 were made on the pair that `misgm size` picked, fed by the bias block.

## Runs

Every figure in this note names the run that made it. You can repeat each run from the commit it names.

| run | what was run | on |
|---|---|---|
| M1 | `python3 study/match.py`: `.op` and `.ac` of half P at tt 27 C, RL at ss 85 C, and the band sweep of Zin at every corner and temperature | the schematic of commit "Put via fields on resistor pads and widen the supply rails to 2 um" |
| S0 | `signoff run signoff/lna.toml` with `parasitics = "rc"` | the first layout, commit "Remove the old GDS before the sizes view too, so a refused sizes file leaves no layout" |
| S1 | `signoff run signoff/lna.toml` (RC extraction), then `make input-path` | the rerouted layout, commit "Put via fields on resistor pads and widen the supply rails to 2 um" |
| S2 | `signoff run signoff/lna.toml --only spec,pex,lvs` with the `parasitics` line removed from a copy of the configuration, so Magic extracts capacitance only | the same layout as S1 |
| S3 | `make signoff`: `signoff run signoff/lna.toml` (RC extraction), then `make input-path` | the CCC drawn as two MIM units, commit "Add the headroom, wiring-capacitance and gate-capacitance studies, test each noise share against ngspice, and test the worst S11 on a reactive point" |
| C1 | `build/venv/bin/python study/coupling.py` | the schematic of commit "Add the headroom, wiring-capacitance and gate-capacitance studies, test each noise share against ngspice, and test the worst S11 on a reactive point" |
| F1 | `build/venv/bin/python study/faults.py` | the schematic of commit "Open every unit of XCCP in the faults study, and test it" |
| N1 | `build/venv/bin/python study/noise_rank.py ss 85` and the same at tt 85 C | the schematic of commit "Add the headroom, wiring-capacitance and gate-capacitance studies, test each noise share against ngspice, and test the worst S11 on a reactive point" |
| H1 | `build/venv/bin/python study/headroom.py ss -40 --vdd 1.08` | the schematic of commit "Add the headroom, wiring-capacitance and gate-capacitance studies, test each noise share against ngspice, and test the worst S11 on a reactive point" |
| W1 | `build/venv/bin/python study/wiring_caps.py build/signoff/lna/netlists/lna.spice` | the netlist that run S3 extracted |
| P1 | `make boost-sweep` | the sizes of commit "Keep one resistor-length rule, and derive the core's drop from K in the bias note", with the script of commit "Find the least boost finger count that takes the extracted supply current 2% over its row, with make boost-sweep" |
| K0 | `signoff sim signoff/lna.toml ac sp --corner C --at vdd=V --at temp=T` at the five supply crossings, on run B1's extracted netlist | commit "Keep one resistor-length rule, and derive the core's drop from K in the bias note" |
| K1 | the same on run B3 of *Sizing* | history, the working tree of run B3 of *Sizing*, never committed |
| W2 | `make boost-sweep` | history, the same working tree |
| K3 | the same as K0 on run D1's extracted netlist | the clean clone of run D1 of *Sizing*, commit "Name the run behind the input resistor's length, and give its value at tt 27 C" |
| W3 | `make boost-sweep` | the same clone |
| S4 | `signoff run signoff/lna.toml` (RC extraction) | commit "Plant the boost resized 2% past the current row as a sign-off fault, and write both boost patches from the sweep" |

Runs C1, F1 and N1 were first made on the schematic of commit "Draw the pair in Magic, add the sign-off faults, pending list, studies and core notes", with the CCC as one 30 x 33 um MIM. Repeated on two units of the same capacitance, C1 and N1 gave the same figures to the printed digit, and F1 moved only the S11 of `boost_oversized`, from -7.49 to -7.48 dB.

## Ports

| port | direction | note |
|---|---|---|
| VDD | supply | 1.2 V nominal |
| VSS | ground | the only net that taps the substrate |
| RFINP, RFINN | input | at the DC level of the CG sources, so each needs an external DC block. The `sp`, `ac` and `noise` benches put 10 nF on each pin, so every simulated S11 figure in these notes holds for that block, and misgm's model leaves the block out. A smaller block adds its reactance in series with the input, most at 0.4 GHz, and raises S11 there. |
| RFOUTP, RFOUTN | output | each drives 100 fF |
| IBCG | input | current into the CG replica, the CG gate bias. It is 11.07 uA at tt 27 C and 1.2 V in the sizes file (11.066 uA in `.op`, run O3 of *Bias block*). |
| IBCAS | input | the cascode gate bias, a voltage that the bias block holds 80 mV below VDD at tt 27 C and 1.2 V (80.00 mV in `.op`, run O3 of *Bias block*). It drives only the gate of the CG replica's cascode XMR3 and the cascode gates' feed resistors, so it draws no DC current. |
| IBBST | output | current out of the boost replica, the boost gate bias. It is 7.26 uA at tt 27 C and 1.2 V in the sizes file (7.264 uA in `.op`, run O3 of *Bias block*). |

## Devices

| device | kit device | size (sizes file) | role |
|---|---|---|---|
| XM1P, XM1N | nfet_01v8_lvt | 36 fingers of 3 um, L = 0.15 um | CG input devices |
| XM3P, XM3N | nfet_01v8_lvt | 13 fingers of 3 um, L = 0.15 um | cascodes |
| XM5P, XM5N | pfet_01v8 | 5 fingers of 2 um, L = 0.15 um | boost sources |
| XRLP, XRLN | res_high_po_1p41 | L = 2.0 um | loads |
| XRINP, XRINN | res_high_po_2p85 | L = 1.8 um | input bias path |
| XCCCP1, XCCCP2, XCCCN1, XCCCN2 | cap_mim_m3_1 | 2 units of 30 x 16.43 um a half | CCC, input to opposite CG gate |
| XCCP1, XCCN1 | cap_mim_m3_1 | 1 unit of 22 x 22 um a half | CC, input to opposite cascode gate |
| XRBGP, XRBGN, XRBCP, XRBCN | res_high_po_0p35 | L = 19.1 um | CG and cascode gate bias feeds |
| XMR1, XRR1 | nfet_01v8_lvt, res_high_po_2p85 | 8 fingers of 3 um, L = 0.15 um; 7 pieces of 16.21 um (113.47 um) | CG replica and its source resistor, of the input resistor's width and about 40 times its value |
| XMR3 | nfet_01v8_lvt | 1 finger of 3 um, L = 0.15 um | cascode of the CG replica, its gate on IBCAS, so that the replica's drain sits near X |
| XMR5 | pfet_01v8 | 1 finger of 2 um, L = 0.15 um | boost replica |

## First-cut sizing

The first cut was sized from closed-form design equations at the corner where each budget binds. The operating-point figures quoted below come from an ngspice `.op` of `cells/lna.spice` at tt 27 C and 1.2 V.

Current binds at ff, low passives, 85 C. The constant-gm reference planned for the bias block gives about 1.37 times its tt current there, so the whole block may draw about 800 / 1.37 = 584 uA at tt. The replica branches take 21.8 uA, which leaves about 275 uA for each half.

Input match binds at ss with high passives. At low frequency a half presents

Re(Zin) = (1 + gds1/gm3) / (2 gm1 + gmb1 + 1/R_in)

where the factor 2 comes from the CCC, which drives the CG gate with the opposite input. The input resistor is R_in = 416.6 ohm, its DC drop of 0.114 V over the CG current of 274.7 uA (run M1), small enough to leave the CG its VDS at ss -40 C. The probes of the architecture moved Re(Zin) by about 10% over the corners, so the target is about 70 ohm at tt. Then 2 gm1 + gmb1 must be about 12 mS, so gm1 is about 5.7 mS, a gm1/ID near 21 at 275 uA. Run M1 reads gm1/ID1 = 20.6 /V at 2.29 uA/um for nfet_01v8_lvt at L = 0.15 um, which gives W1 = 120 um (40 fingers of 3 um).

Compare the formula with a simulation of the same thing. Run M1's `.op` gives gm1 = 5.66 mS, gmb1 = 0.62 mS, gds1 = 0.63 mS and gm3 = 4.42 mS, so the formula gives 79.7 ohm. It is a low-frequency conductance with the cascode-gate coupling in, and `.ac` at 50 MHz, coupling in, gives 76.6 - 3.5j ohm: the formula reads 4% high. At 0.9 GHz the series figure drops to 68.4 - 18.6j ohm, but the same Zin written as a resistance in parallel with a capacitance is 73.4 ohm with 0.66 pF. Most of the drop of the series Re(Zin) is the shunt capacitance of the input (the CG source, the input resistor and the wiring), not the coupling.

| half P at tt 27 C (run M1) | formula | `.ac`, series | `.ac`, R parallel C |
|---|---|---|---|
| 50 MHz | 79.7 ohm | 76.6 - 3.5j ohm | 76.8 ohm |
| 0.9 GHz | 79.7 ohm | 68.4 - 18.6j ohm | 73.4 ohm, 0.66 pF |
| 1.0 GHz | 79.7 ohm | 67.0 - 19.8j ohm | 72.9 ohm, 0.65 pF |

Size the match with the reactance in. For a real Zin, S11 under -10 dB needs 26 to 96 ohm, but Zin is not real in the band. At the worst frequency of each corner, Im(Zin) is -14 to -26 ohm, and the worst S11 is at 1.0 GHz at every corner and temperature except ff_highrc 85 C, where Re(Zin) is highest and the worst is at 0.4 GHz (run M1). At ff 85 C the imaginary part costs 2.71 dB: S11 is -10.70 dB, against -13.41 dB for Re(Zin) alone. At 85 C the cost is 2.7 to 3.0 dB wherever the worst is at 1.0 GHz, so the real-part window overstates the margin by about that much.

| corner, 85 C (run M1, schematic) | worst at (GHz) | Zin (ohm) | S11 (dB) | S11 of Re(Zin) alone (dB) |
|---|---|---|---|---|
| tt | 1.00 | 73.9 - 24.1j | -11.41 | -14.30 |
| ss | 1.00 | 72.0 - 22.7j | -11.89 | -14.89 |
| ff | 1.00 | 77.2 - 26.4j | -10.70 | -13.41 |
| ss_lowrc | 1.00 | 73.2 - 23.5j | -11.60 | -14.51 |
| ff_highrc | 0.40 | 86.5 - 14.1j | -10.89 | -11.45 |

Gain binds at ff with low passives and 85 C, where the load is lowest. The differential gain at low frequency is about (2 gm1 + gmb1) RL. With RL = 831 ohm at tt (run M1: 0.200 V over 240.5 uA) that is 9.9, or 19.9 dB, against 18.5 dB from `.ac` at 0.4 GHz. The CCC divider accounts for most of the difference, because the CG gate swings 0.863 of the opposite input at 0.4 GHz (run M1). RL is about 14% lower at ff with low passives and gm1 is about 15% lower at 85 C, which leaves about 15 dB, so the 14 dB row has a small margin.

Flatness binds at ss with high passives and 85 C, where RL is highest. The gain falls monotonically over the band, so flatness is set by the single output pole. The planning budget of the architecture is RL C_out under 100 ps there. RL is 959 ohm there (run M1: 0.251 V over 261.9 uA at ss 85 C), and with 100 fF of load and about 30 fF of cascode drain and wiring that gives about 125 ps. This is over the planning budget, and the flatness row of 2 dB is still met with 0.09 dB of margin after RC extraction (run S1). A lower RL would meet the budget but would take the gain at ff 85 C to its row, so RL was kept and the pole is judged by the flatness row.

The boost PMOS runs at 3.41 uA/um (34.1 uA in 10 um), k = 0.124 of the CG current (run M1), so the cascode carries 0.88 of it. At L = 0.15 um its VSG at ss -40 C is 0.97 V, which fits 1.08 V. Longer devices (L = 0.25 um and more) need 1.12 V or more there.

The replicas carry 8.4 uA (CG), 8 uA (cascode) and 5.4 uA (boost). The CG replica is one finger of the CG device with a source resistor 40 times R_in, so the mirror holds the CG current against the drop on the input resistor. The cascode replica's source resistor (34 um of res_high_po_0p35) sets the X node at about 0.26 V at tt, which leaves the CG 0.13 V of VDS at ss -40 C and keeps the cascode gate below the supply there.

NF binds at 85 C, and the first cut does not meet it (Noise).

## Headroom

Run H1 forces the supply to 1.08 V at ss -40 C and reads every transistor's VDS and VDSAT from an ngspice `.op` of `cells/lna.spice`. The specification's ss corner has high passives.

| device (run H1) | VDS (V) | VDSAT (V) | VDS - VDSAT (V) |
|---|---|---|---|
| XM1P, XM1N (CG) | 0.144 | 0.059 | 0.085 |
| XM3P, XM3N (cascode) | 0.565 | 0.074 | 0.491 |
| XM5P, XM5N (boost) | 0.804 | 0.107 | 0.697 |
| XMR1 (CG replica) | 0.722 | 0.058 | 0.664 |
| XMR3 (cascode replica) | 0.758 | 0.064 | 0.694 |
| XMR5 (boost replica) | 0.967 | 0.114 | 0.853 |

| bias node (run H1) | V | below VDD (V) |
|---|---|---|
| cascode gate (GCASP, GCASN, IBCAS) | 1.056 | 0.024 |
| CG gate (GCGP, GCGN, IBCG) | 0.873 | 0.207 |
| X node (XP, XN) | 0.275 | 0.805 |
| boost gate (IBBST) | 0.112 | 0.968 |

The CG has the least headroom, 85 mV over its VDSAT. Two bias nodes sit close to the rails. The cascode gate is 24 mV below the supply, and the boost gate is 0.112 V above ground. This was the first cut on ideal bench currents. The bias block now delivers both voltages, the cascode gate as VDD less the drop of a copy in a resistor and the boost gate over a weak-inversion sink, and *Bias block* (Headroom) gives every device's margin at this point.

An earlier version of this table had no script behind it. It gave the CG 0.131 V of VDS and put the cascode gate 63 mV below the supply, which run H1 does not reproduce at the specification's ss corner, so run H1 replaces it.

## Coupling in and opened

Run `build/venv/bin/python study/coupling.py` (run C1) to repeat this table. It simulates the schematic with both cascode-gate coupling capacitors (XCCP, XCCN) in and removed, on the real `sp`, `ac` and `noise` benches.

| coupling capacitors | corner | NF (dB) | gain (dB) | S11 worst (dB) |
|---|---|---|---|---|
| in | tt 27 C | 5.51 | 17.54 | -13.14 |
| in | ss 85 C | 6.22 | 17.74 | -11.89 |
| opened | tt 27 C | 6.83 | 14.50 | -9.62 |
| opened | ss 85 C | 7.69 | 14.62 | -8.68 |

The coupling is the noise cancelling of the pair. Opening it costs 1.3 to 1.5 dB of NF and about 3 dB of gain, and it takes S11 past -10 dB, because the cascode-gate drive also lowers Re(Zin).

## Figures after extraction

The pair is signed off on a netlist that Magic extracts with wire resistance (`parasitics = "rc"` in signoff/lna.toml). This table is run S1 at the five corners of the specification, with the capacitance-only figures of run S2, on the same layout, in brackets. `build/venv/bin/python study/corner_table.py S1/spec/values.csv --beside S2/spec/values.csv` formats it from each run's `values.csv`. The bias currents come from ideal bench sources, so the current column holds the pair and its replicas but not the bias block.

| corner | temp (C) | S11 worst (dB) | gain (dB) | flatness (dB) | NF (dB) | current (uA) |
|---|---|---|---|---|---|---|
| tt | -40 | -15.37 (-15.29) | 18.89 (18.96) | 1.42 (1.29) | 4.44 (4.20) | 548.92 (555.99) |
| tt | 27 | -12.79 (-12.85) | 17.40 (17.47) | 1.50 (1.37) | 5.81 (5.57) | 568.22 (575.44) |
| tt | 85 | -11.16 (-11.23) | 16.29 (16.36) | 1.59 (1.46) | 6.91 (6.67) | 583.90 (591.20) |
| ss | -40 | -15.98 (-15.79) | 20.02 (20.14) | 1.72 (1.58) | 4.20 (3.94) | 569.88 (576.80) |
| ss | 27 | -13.20 (-13.22) | 18.52 (18.62) | 1.81 (1.67) | 5.54 (5.29) | 583.57 (590.49) |
| ss | 85 | -11.43 (-11.48) | 17.38 (17.48) | 1.91 (1.76) | 6.62 (6.37) | 595.07 (601.96) |
| ff | -40 | -14.08 (-14.13) | 17.00 (17.00) | 1.11 (1.00) | 4.93 (4.72) | 503.88 (510.41) |
| ff | 27 | -12.01 (-12.12) | 15.66 (15.66) | 1.19 (1.07) | 6.33 (6.12) | 534.37 (541.46) |
| ff | 85 | -10.68 (-10.78) | 14.67 (14.67) | 1.26 (1.14) | 7.42 (7.22) | 558.30 (565.75) |
| ss_lowrc | -40 | -15.40 (-15.37) | 17.62 (17.64) | 1.17 (1.04) | 4.74 (4.50) | 534.94 (542.32) |
| ss_lowrc | 27 | -12.78 (-12.89) | 16.10 (16.12) | 1.25 (1.11) | 6.15 (5.92) | 550.73 (558.21) |
| ss_lowrc | 85 | -11.11 (-11.22) | 14.92 (14.95) | 1.33 (1.19) | 7.28 (7.06) | 563.08 (570.60) |
| ff_highrc | -40 | -14.77 (-14.67) | 19.58 (19.68) | 1.62 (1.49) | 4.29 (4.05) | 553.88 (560.61) |
| ff_highrc | 27 | -12.44 (-12.47) | 18.15 (18.25) | 1.71 (1.58) | 5.63 (5.39) | 578.66 (585.67) |
| ff_highrc | 85 | -10.87 (-10.99) | 17.11 (17.20) | 1.81 (1.68) | 6.69 (6.46) | 598.88 (606.05) |

| row | limit | worst after RC extraction (run S1) | margin |
|---|---|---|---|
| s11 | at most -10 dB | -10.68 dB at ff 85 C | 0.68 dB |
| gain | at least 14 dB | 14.67 dB at ff 85 C | 0.67 dB |
| flatness | at most 2 dB | 1.91 dB at ss 85 C | 0.09 dB |
| nf | at most 5 dB | 7.42 dB at ff 85 C | open, 2.42 dB over |
| current | at most 800 uA | 598.88 uA at ff_highrc 85 C | 201 uA, bias block not included |
| current_mismatch | at most 800 uA in 40 samples | 614.66 uA at ss_lowrc 85 C (sample 5) | 185 uA, bias block not included |

The crossings `ss_lowrc` and `ff_highrc` fail no row that the other corners meet. Against capacitance only, wire resistance costs 0.20 to 0.26 dB of NF and adds 0.11 to 0.15 dB of flatness at every point (S1 against S2). Three parts of the extracted network show in the figures:

- The CG gates. The extraction gives each 3 um CG finger about 700 ohm from its gate contact, so the forty fingers of a half sit 21.2 ohm from their CCC, and the twenty cascode fingers 32.3 ohm from their CC (run S1, `make input-path`). That resistance is in series with the gate drive that cancels the CG noise, so it adds noise. The finger resistance goes with the square of the finger width at a fixed total width, which the noise study can use.
- The resistor heads. The extraction puts a few ohms into each poly resistor's contact head, on top of the end resistance of the kit's model. The input resistors gain about 14 ohm with their wiring (3%), so the CG current falls 1.2% against the replica; the loads gain about 30 ohm (3%), which lowers the output pole and adds flatness.
- The input path, which was rerouted (Input path, below).

### Input path

The first layout fed each input through one via2 at each end of a 0.4 um met3 strap and along a 0.36 um met2 source bus. With RC extraction (run S0) that left 12 ohm between the port and the CG sources of each half, and S11 at ff 85 C read -9.78 dB, past its limit. The rerouted layout spreads each RFIN over a met3 plate that runs from the crossing, over RIN, to M1's source row. There a via2 field meets a met2 plate that covers the lower half of the fingers, and each source stripe takes a column of via1 cuts. RIN's head is joined to the plate through via1 and via2 fields.

`make input-path` runs `checks/input_path.py` on the netlist that the sign-off extracted. It grounds the port, draws 1 A out of the 40 source terminals of a half in equal shares, and reports the power in the net's resistors over 1 A squared. It fails when a half is over 2 ohm to its CG sources, the plan's budget for the input series resistance.

| half | run | to the CG sources (ohm) | to RIN (ohm) |
|---|---|---|---|
| P | S0, first layout | 12.15 | 17.92 |
| N | S0, first layout | 12.27 | 18.03 |
| P | S1, rerouted | 1.70 | 5.41 |
| N | S1, rerouted | 1.70 | 5.41 |

Most of the 1.70 ohm left to the CG sources is in the fingers' own source contacts: the extraction gives each of the 40 source terminals of a half 66 ohm or more. The path to RIN misses the 2 ohm budget. In the extracted network the plate reaches RIN's terminal through two resistors (8.4 and 14.9 ohm, 5.4 ohm in parallel), which take in the head's poly contact, local interconnect and mcon as well as the via fields over the head; the network does not split them further. That resistance is in series with RIN's 417 ohm, not with the source, so it moves R_in by 1.3% and the noise of the input path by less. It is listed in signoff/pending as misgm:layout:input_path_rin. A wider input resistor would lower it, and that is a sizing choice for the sizing tool.

The layout is 9,656 um2 (run S3) and carries 604.7 fF of extracted wiring capacitance, the sum of the C elements of run S3's extracted netlist (run W1). Most of it sits on the RFIN nets.

| between (run W1) | C (fF) |
|---|---|
| each CG gate and the opposite RFIN, across the CCC | 87.69 |
| each cascode gate and the opposite RFIN, across the CC | 43.38 |
| RFINN and VSS | 39.92 |
| RFINP and VSS | 38.48 |
| VDD and VSS | 33.68 |
| each RFIN and its X node | 22.35 |

### CCC as MIM units

The kit's Magic generator draws a MIM unit of 2 to 30 um a side, so each CCC is now two units of 30 x 16.43 um in parallel instead of one 30 x 33 um MIM. The generator stacks the units in one column and joins their plates. The capacitance at tt 27 C is 1999.5 fF against 1998.9 fF before. Run S3 signs off the redrawn layout, and every row that run S1 met is still met.

| row | run S1 | run S3 | shift over the 15 points |
|---|---|---|---|
| S11 worst | -10.677 dB at ff 85 C | -10.677 dB at ff 85 C | -0.008 to 0.000 dB |
| gain least | 14.665 dB at ff 85 C | 14.664 dB at ff 85 C | -0.001 to +0.001 dB |
| flatness worst | 1.910 dB at ss 85 C | 1.911 dB at ss 85 C | +0.001 to +0.002 dB |
| NF worst | 7.424 dB at ff 85 C | 7.427 dB at ff 85 C | +0.002 to +0.003 dB |
| current most | 598.880 uA at ff_highrc 85 C | 598.884 uA at ff_highrc 85 C | +0.003 to +0.006 uA |
| current_mismatch most | 614.657 uA, sample 5 | 616.499 uA, sample 5 | -11.3 to +15.5 uA a sample |
| area | 9,298 um2 | 9,656 um2 | +358 um2 |

The mismatch samples move more than the other figures because each added instance takes its own draw. The CG gates are now 21.41 ohm from their CCC (21.23 ohm in run S1), the cascode gates 32.46 ohm from their CC (32.31 ohm), and the input path is unchanged at 1.70 ohm to the CG sources and 5.41 ohm to RIN (run S3, `make input-path`). The faults give the same outcomes as in run S1, with the same figures.

## Noise

NF is the open row: 7.42 dB at ff 85 C after RC extraction (run S1), 7.22 dB with capacitance only (run S2). Run `build/venv/bin/python study/noise_rank.py ss 85` (run N1) to rank the contributors on the schematic. It sums each device's output noise at 0.9 GHz from the `noise` bench and reports its share of F - 1.

| device | share of F - 1 at ss 85 C, high passives | share of F - 1 at tt 85 C |
|---|---|---|
| XM1P, XM1N (CG channel noise) | 1.98 | 2.09 |
| XRLP, XRLN (loads) | 0.69 | 0.86 |
| XM3P, XM3N (cascodes) | 0.19 | 0.22 |
| XM5P, XM5N (boost sources) | 0.19 | 0.24 |
| XRINP, XRINN (input resistors) | 0.13 | 0.14 |
| NF | 6.22 dB | 6.59 dB |

The CG channel noise is about 62% of F - 1. It is cancelled only in part, because full cancelling needs an input conductance near 1/Rs, while at the tt budget of about 275 uA a half gm1 holds Re(Zin) near 70 to 80 ohm. The bench currents are constant over temperature, so gm1 falls by about 15% from 27 to 85 C, which is where NF is worst. A constant-gm bias raises the current with temperature, and the architecture's first lever is a smaller spread of the reference current over corners, which would let more current flow at tt. Both come with the bias block. The sizing tool will add the noise-cancelling condition and a hand noise sum for the noise study, which must carry the extracted input-path and gate-feed resistances of Figures after extraction.

## Faults

Run `build/venv/bin/python study/faults.py` (run F1) to simulate each planted fault on the schematic at every corner and temperature of the specification (240 runs). `coupling_cap_open` is a layout-only patch, so on the schematic it is represented by the netlist without XCCP.

| fault | S11 worst (dB) | gain least (dB) | NF worst (dB) | current most (uA) |
|---|---|---|---|---|
| clean | -10.70 (ff 85 C) | 14.49 (ff 85 C) | 7.26 (ff 85 C) | 611.49 (ss 85 C) |
| cg_width_halved | -8.64 (ff 85 C) | 12.26 (ff 85 C) | 8.34 (ff 85 C) | 493.69 (ss -40 C) |
| boost_oversized | -7.49 (ff 85 C) | -0.84 (ff 85 C) | 17.07 (ff 85 C) | 630.17 (ss 85 C) |
| coupling_cap_open | -9.12 (ff_highrc 85 C) | 12.82 (ff 85 C) | 8.08 (ff 85 C) | 611.49 (ss 85 C) |

In sign-off, on the layout extracted with wire resistance (run S1):

| fault | entry | must fail | outcome |
|---|---|---|---|
| cg_width_halved | cg_width_halved | spec:s11 | caught, -8.56 dB at ss_lowrc 85 C |
| boost_oversized | boost_oversized | spec:current | a listed miss: 636.59 uA at most, at ff_highrc 85 C (598.88 uA clean, limit 800 uA) |
| boost_oversized | boost_oversized_gain | spec:gain | caught, 0.68 dB at ff 85 C |
| coupling_cap_open | coupling_cap_open | spec:nf | a listed miss: the NF row fails without the fault |
| coupling_cap_open | coupling_cap_open_gain | spec:gain | caught, 13.21 dB at ff 85 C |
| coupling_cap_open | coupling_cap_open_lvs | lvs | caught, one MIM missing on RFINN |

The worst-corner S11 margin of the clean pair after RC extraction is 0.68 dB (-10.68 dB at ff 85 C, run S1). `cg_width_halved` halves the CG width and with it the mirror ratio, so it moves the worst S11 by 2.06 dB on the schematic (-10.70 to -8.64 dB at ff 85 C, run F1) and by 2.12 dB to -8.56 dB (at ss_lowrc 85 C) after RC extraction (run S1).

`boost_oversized` is not caught by the current row, for the KCL reason of the design review. Every CG microamp flows through the input resistor, which sets the total, so eight times the boost width only moves current from the cascode into the boost sources. The cascode starves and the gain collapses, which the gain entry catches.

### Boost resized past the current row

The specification's fault is the gm-boost PMOS resized until the supply current exceeds 800 uA. Eight times the boost count stays under the row, so the entry `boost_resized` plants the least whole count at which the extracted supply current is at least 2% over the row (816 uA) at its corner of most current. You find that count with `make boost-sweep`, which runs `study/boost_sweep.py` on the sizes file as it is.

The script changes nf of `[boost]` alone and leaves `[boost_replica]` as it is. For each count it copies the tree into its own folder under `build/boost_sweep/`, runs `make netlists`, and runs the op bench with `signoff sim signoff/lna.toml op --samples 0` at every corner and at the current row's temperatures. On the extracted netlist it runs `make layout` first, and `signoff sim` extracts the layout as the sign-off does. The count is doubled on the schematic until the current reaches 816 uA, and bisected there. The extracted netlist is then searched outward from the schematic's count, by steps of 1, 2, 4 and on fingers, and bisected. Every point goes to `build/boost_sweep/sweep.csv`. The script then writes `tests/faults/boost_oversized.patch` (eight times the sizes file's count) and `tests/faults/boost_resized.patch`, and checks that each applies. A missing tool, a failed build or simulation, a point missing from the values of `signoff sim` or a current that falls as the count rises stops it with an error.

Run W3 is the sweep of the present pair (run D1 of *Sizing*), whose sizes file holds 5 fingers. It repeats run W2, made on a working tree that was never committed, to the printed digit and wrote the committed patches byte for byte. The table gives the supply current at its corner of most current for every count that was run.

| boost fingers | schematic (uA) | extracted (uA) |
|---|---|---|
| 5 | 747.81 (ss_lowrc 85 C) | 726.47 (ss_lowrc 85 C) |
| 10 | 750.79 (ss_lowrc 85 C) | not run |
| 20 | 757.78 (ss_lowrc 85 C) | not run |
| 40 | 788.02 (ss_lowrc 85 C) | not run |
| 45 | 805.90 (ss_lowrc 85 C) | not run |
| 47 | 813.49 (ss_lowrc 85 C) | not run |
| 48 | 817.22 (ss_lowrc 85 C) | 798.52 (ff 85 C) |
| 49 | not run | 802.03 (ff 85 C) |
| 50 | 824.44 (ss_lowrc 85 C) | not run |
| 51 | not run | 809.05 (ff 85 C) |
| 53 | not run | 815.94 (ff 85 C) |
| 54 | not run | 819.35 (ff 85 C) |
| 55 | not run | 822.63 (ff 85 C) |
| 60 | 855.45 (ss_lowrc 85 C) | not run |
| 80 | 906.94 (ff 85 C) | not run |

The least count is 54 fingers on the extracted netlist (819.35 uA at ff 85 C), against 48 on the schematic. The extracted pair draws about 20 uA less than the schematic at the same count, and its most current moves from ss_lowrc 85 C at 5 fingers to ff 85 C from 48 fingers up. Eight times the count, 40 fingers, stays under the row, so `boost_oversized` remains a listed miss. On the present pair the 53-finger patch of the earlier sweep P1 (on the pair of run B1) reads 815.94 uA at ff 85 C (run W3), caught by the current row but under 816 uA, which is why the sweep is redone after every resize.

Run P1 found 53 fingers (818.59 uA at ff 85 C) on the pair of run B1, and in run S4 the current row caught that entry.

Every change that resizes the pair must run `make boost-sweep` again and commit the two patches that it writes, because both the count and the patches' context lines follow the sizes file (design review R28). Update the table above from the run.

## Fed by the bias block

Every bench now feeds the pair from the bias block's schematic instead of ideal bench currents (*Bias block*). Run B1 of *Bias block* signed off the extracted pair fed that way. The current column now holds the bias block too.

| corner | temp (C) | S11 worst (dB) | gain (dB) | flatness (dB) | NF (dB) | current (uA) |
|---|---|---|---|---|---|---|
| tt | -40 | -13.44 | 17.36 | 1.33 | 4.90 | 463.1 |
| tt | 27 | -12.61 | 16.93 | 1.39 | 6.03 | 550.6 |
| tt | 85 | -12.05 | 16.69 | 1.45 | 6.84 | 629.9 |
| ss | -40 | -11.95 | 17.21 | 1.64 | 5.05 | 406.3 |
| ss | 27 | -11.43 | 16.93 | 1.71 | 6.14 | 490.0 |
| ss | 85 | -11.02 | 16.74 | 1.78 | 6.94 | 563.9 |
| ff | -40 | -15.34 | 17.40 | 1.01 | 4.79 | 546.8 |
| ff | 27 | -14.16 | 16.83 | 1.06 | 5.94 | 641.0 |
| ff | 85 | -13.44 | 16.55 | 1.11 | 6.76 | 730.5 |
| ss_lowrc | -40 | -16.10 | 17.59 | 1.07 | 4.78 | 546.4 |
| ss_lowrc | 27 | -15.19 | 17.26 | 1.12 | 5.84 | 652.5 |
| ss_lowrc | 85 | -14.47 | 17.02 | 1.17 | 6.62 | 747.3 |
| ff_highrc | -40 | -11.54 | 17.03 | 1.55 | 5.04 | 408.0 |
| ff_highrc | 27 | -10.73 | 16.49 | 1.62 | 6.23 | 482.9 |
| ff_highrc | 85 | -10.23 | 16.24 | 1.70 | 7.08 | 553.6 |

Every row that the pair met on bench currents is still met. The current now peaks at ss_lowrc 85 C, where the reference peaks, and the 40 mismatch samples there draw 777.70 uA at most. S11 is worst at ff_highrc 85 C, where the reference gives its least current at 85 C. NF improved from 7.57 to 7.08 dB at its worst. The reference raises the current with temperature, so the CG's gm holds up at 85 C, and `misgm size` resized the pair with the block (13 cascode fingers, a 2.2 um load).

### With the layout allowance and the supply crossings

`misgm size` now sizes the pair with its layout allowance, judges S11, gain and flatness at five supply crossings, and budgets the current with a guard at every corner (*Sizing*, Budgets). With the input resistor at 2.4 um, the 28 choices that met S11 at ff_highrc 85 C and 1.08 V needed 840.1 uA or more with the guards, and at 2.0 um 815.1 uA, against the 800 uA row (run J1 of *Sizing*). The plan's input resistor is now 1.8 um (about 348 ohm), which lowers Re(Zin) at the same current, and one choice then meets the budget at 799.9 uA. Run D1 of *Sizing* picked 36 CG fingers, 13 cascode fingers and a 2.0 um load, with the CG replica sized for 11.04 uA at tt 27 C, and signed it off after RC extraction:

| corner | temp (C) | S11 worst (dB) | gain (dB) | flatness (dB) | NF (dB) | current (uA) |
|---|---|---|---|---|---|---|
| tt | -40 | -13.72 | 16.76 | 1.20 | 5.16 | 451.5 |
| tt | 27 | -12.86 | 16.32 | 1.26 | 6.31 | 536.2 |
| tt | 85 | -12.30 | 16.09 | 1.31 | 7.15 | 613.3 |
| ss | -40 | -12.13 | 16.61 | 1.49 | 5.30 | 395.8 |
| ss | 27 | -11.60 | 16.34 | 1.55 | 6.42 | 477.2 |
| ss | 85 | -11.20 | 16.17 | 1.62 | 7.23 | 549.3 |
| ff | -40 | -15.85 | 16.82 | 0.91 | 5.05 | 534.8 |
| ff | 27 | -14.59 | 16.23 | 0.95 | 6.23 | 625.7 |
| ff | 85 | -13.85 | 15.95 | 1.00 | 7.07 | 713.0 |
| ss_lowrc | -40 | -16.49 | 16.94 | 0.96 | 5.06 | 531.5 |
| ss_lowrc | 27 | -15.57 | 16.62 | 1.01 | 6.15 | 634.3 |
| ss_lowrc | 85 | -14.87 | 16.42 | 1.05 | 6.95 | 726.5 |
| ff_highrc | -40 | -11.80 | 16.50 | 1.41 | 5.28 | 399.7 |
| ff_highrc | 27 | -10.96 | 15.95 | 1.48 | 6.49 | 472.2 |
| ff_highrc | 85 | -10.47 | 15.70 | 1.54 | 7.35 | 541.6 |

Every row that was met is still met. The current peaks at 726.5 uA at ss_lowrc 85 C, and the 40 mismatch samples there draw 762.30 uA at most (mean 725.08 uA, sigma 14.48 uA). NF is worse, 7.35 dB at ff_highrc 85 C against 7.08 dB in run B1, because the guard on the current leaves less of it to the CG and the shorter input resistor adds its noise.

Run K0 put the supply crossings to the extracted pair of run B1, and run K3 to the pair of run D1 of *Sizing*. On the pair of run B1, S11 failed the row at ff_highrc 85 C and 1.08 V. On the present pair every crossing holds S11, gain and flatness, within 0.23 dB of the model (run D1 of *Sizing*):

| corner | temp (C) | VDD (V) | S11, run K0 (dB) | S11, run K3 / model (dB) | gain, run K3 / model (dB) | flatness, run K3 / model (dB) |
|---|---|---|---|---|---|---|
| ss_lowrc | -40 | 1.08 | -15.12 | -15.60 / -15.77 | 16.48 / 16.33 | 0.98 / 0.85 |
| ss | -40 | 1.08 | -11.36 | -11.56 / -11.65 | 16.15 / 16.11 | 1.51 / 1.36 |
| ff | 85 | 1.08 | -12.93 | -13.35 / -13.58 | 15.61 / 15.52 | 1.01 / 0.89 |
| ff_highrc | 85 | 1.08 | -9.87 | -10.10 / -10.31 | 15.36 / 15.35 | 1.56 / 1.42 |
| ff_highrc | -40 | 1.32 | -12.02 | -12.31 / -12.47 | 16.91 / 16.89 | 1.40 / 1.27 |

## Layout

`layout/lna.tcl` places the pair with the procedures of the drawing library `layout/draw.tcl`, which draws each device with the kit's generators. `make layout` runs it in Magic through `layout/build.tcl` and writes `build/gds/lna.gds`. The script reads every size from `build/layout/sizes.tcl`, the checked view of `design/lna.sizes.toml` that `misgm view` writes. The pair is symmetric about a vertical axis, half P on the left and half N mirrored on the right, with the replicas on the axis. Each half's CCC and CC capacitors are stacked beside the transistor column, with their bottom plates (the opposite RFIN) facing the axis on a met4 bus. RIN, M1, M3 and RL are stacked in one column with shared guard rings. VSS is the only net that taps the substrate.

Each RFIN is a met3 plate from its crossing, over RIN, to M1's source row (Input path). The crossings to the opposite half's capacitors are 0.6 um met3 lines that land on the capacitors' met4 bus through via3 fields. The CCC and CC reach their gates through via1, via2 and via3 fields that climb the whole inner gate column of M1 and M3, and every resistor pad wide enough for one takes a via1 field instead of single vias. The VDD (met2) and VSS (met1) rails are 2 um wide.

A resistor longer than 20 um is drawn as an odd number of equal pieces in series, so RR1 (113.47 um) is seven pieces of 16.21 um. Sign-off merges the pieces for LVS, but each piece brings its own contact heads. The schematic therefore draws RR1 as the same seven pieces, and misgm counts seven heads in its value.
