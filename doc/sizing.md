# Sizing

`misgm size` sizes the LNA pair and its bias block from the gm/ID tables. It reads the plan `design/lna.plan.toml`, which fixes the devices that the search leaves alone (the boost, the replicas, the capacitors, the input and gate-bias resistors, the reference core and the start-up devices) and lists the values to search: 32, 36, 40 or 44 CG fingers, 10 or 13 cascode fingers and a load of 2.0 to 2.6 um. For every choice it sets the CG replica current at tt 27 C, sizes the bias block for it, predicts every binding row with the block feeding the pair, and then picks one choice. It prints the sizing report and writes `design/lna.sizes.toml`, marked as generated, from which `make` renders the netlists and draws the layout.

Run it with `make sizes`. `make` runs it after the tables and before the netlists, and CI runs it again and fails when the committed sizes file is not what it writes. It took 39 s on two cores (run P2).

The benches feed the pair from the bias block's schematic (`bench_bias` in `benches/dut.spice`), and the model does the same, so every replica current is the block's copy of the reference at that corner. The model also carries the layout's wiring as a fitted allowance (Layout allowance). It judges S11, gain and flatness at the 15 corner points and at five supply crossings, judges the headroom at every corner at -40 C and 1.08 V, and budgets the supply current with a guard and three sigma of mismatch at every corner.

## Runs

Every figure in this note names the run that made it. Runs D1, D2, J1, J2, R2 and K2 were made on two cores (6 and 7) of this machine, in a clean clone of commit "Name the run behind the input resistor's length, and give its value at tt 27 C", and describe the design as it is. Runs D3, D4, P1 and P2 timed the flow and the batched search, which writes the same sizes file, on cores 0 and 1. Run A1 fitted the layout allowance that the model carries. The runs of earlier pairs, and the runs made on trees that were never committed, are listed under History.

| run | what was run | on |
|---|---|---|
| D1 | `make`: the environment, the tables, `misgm size`, the netlists, the layout, `signoff run signoff/lna.toml` and `make input-path extracted mirror-spread`; 18 min 15 s of wall time, exit status 0 | a clean clone of commit "Name the run behind the input resistor's length, and give its value at tt 27 C" |
| D2 | `make sizes` after run D1, in the same clone; 10 min 46 s, exit status 0, the sizes file unchanged | the same commit |
| J1 | `misgm size` as `make sizes` runs it, on two copies of the plan that differ from it only in the input resistor, at 2.4 um and at 2.0 um | the same commit |
| J2 | `Library.resistance` of `misgm.lut` for `res_high_po_2p85` at 1.8, 2.0 and 2.4 um, tt 27 C, called from `build/venv/bin/python -c` on run D1's tables | the same commit |
| R2 | `build/venv/bin/python study/reference_scaling.py --plan design/lna.plan.toml` | the same commit |
| K2 | `build/venv/bin/python study/mismatch_check.py` | the same commit |
| D3 | `make`: the environment, the tables, `misgm size`, the netlists, the layout, `signoff run signoff/lna.toml` and `make input-path extracted mirror-spread`; 9 min 53 s of wall time on cores 0 and 1, of which the tables took 209.0 s, verdict `SIGNOFF OPEN`, exit status 0 | a clean clone of commit "Keep the kit's mismatch uncached, as tests swap the kit, and describe the batched search" |
| D4 | `make sizes` after run D3, in the same clone; 41 s, exit status 0, the sizes file unchanged | the same commit |
| P1 | `taskset -c 0 make bench-size`, with the tables of run D1 copied in; exit status 0 | a clean clone of commit "Keep the kit's mismatch uncached, as tests swap the kit, and describe the batched search" |
| P2 | `taskset -c 0,1 make sizes` after run P1, in the same clone; 39 s of wall time, exit status 0, the sizes file unchanged | the same commit |
| A1 | `build/venv/bin/python study/fit_allowance.py --netlist` on run B0's extracted netlist, which wrote `design/lna.allowance.toml` | commit "Fit a layout allowance from the extracted pair and take its wiring into the model" |

Run D1's sizing report and sizes file are byte for byte those of run D2.

## Model

The model is the one of *Design equations*, fed by an operating point that misgm solves from the tables instead of taking it from ngspice. The CG replica (8 fingers) carries the block's CG feed over its source resistor, under its cascode, whose gate is on the block's cascode-gate node, so the replica sets the CG gates. The boost replica carries the block's boost sink current and sets the boost gates. The CG current is then the one that the cascode carries, less the boost's share, with the CG source on the input resistor and node X where the cascode's current balances. Every device is then looked up at its own VGS, VDS and VSB. The half's model carries the layout allowance (Layout allowance below), or, without one, 2 ohm of input wiring in series with each CG source, the budget of the input path (design review R15).

The operating point matches ngspice closely. `tests/test_sizing.py` holds the solved nodes within 10 mV of an ngspice `.op` of the schematic at tt 27 C, and every device's VDS minus VDSAT within 20 mV at ss -40 C and 1.08 V. On the committed sizes the nodes are within 0.1 mV at tt 27 C, and the margins within 4 mV at ss -40 C and 1.08 V (run O3 of *Bias block*).

## Bias over corners

The bias block (*Bias block*) feeds the replicas from a beta multiplier whose core runs in weak inversion, so its current goes as T/R. misgm models that reference from the tables (`misgm/reference.py`) with the plan's `[reference]`: a unit of 4 fingers of 12 um of `nfet_01v8_lvt` at L = 2 um, K = 16 (a degenerated device of 64 fingers), `res_high_po_0p35` of 43.68 um for 2 uA in the resistor's branch at tt 27 C, and a `pfet_01v8_lvt` mirror of 16 fingers of 8 um at L = 4 um. Each feed is a copy of the reference through the block's mirrors, read at its own drain voltage. The block's own branches (the core's two, the distribution diode, the cascode-gate copy and the start-up pull-up) count in the supply current, and the test copies ITEST and IREF do not, because the benches feed them from a source of their own.

Run R2 checks the model's resistor current against an ngspice `.op` of the same core drawn of kit devices.

| corner | temp (C) | ngspice (uA) | model (uA) | ngspice ratio | model ratio | error of the ratio (%) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.695 | 1.695 | 0.8479 | 0.8476 | -0.03 |
| tt | 27 | 2.000 | 2.000 | 1.0000 | 1.0000 | 0.00 |
| tt | 85 | 2.263 | 2.263 | 1.1317 | 1.1316 | -0.01 |
| ss | -40 | 1.505 | 1.504 | 0.7525 | 0.7520 | -0.07 |
| ss | 27 | 1.785 | 1.785 | 0.8928 | 0.8925 | -0.04 |
| ss | 85 | 2.025 | 2.025 | 1.0130 | 1.0124 | -0.06 |
| ff | -40 | 1.968 | 1.970 | 0.9843 | 0.9851 | +0.08 |
| ff | 27 | 2.308 | 2.309 | 1.1541 | 1.1546 | +0.05 |
| ff | 85 | 2.605 | 2.607 | 1.3030 | 1.3037 | +0.05 |
| ss_lowrc | -40 | 2.051 | 2.051 | 1.0259 | 1.0253 | -0.06 |
| ss_lowrc | 27 | 2.417 | 2.416 | 1.2089 | 1.2081 | -0.06 |
| ss_lowrc | 85 | 2.734 | 2.733 | 1.3672 | 1.3665 | -0.05 |
| ff_highrc | -40 | 1.445 | 1.447 | 0.7226 | 0.7233 | +0.09 |
| ff_highrc | 27 | 1.706 | 1.707 | 0.8532 | 0.8537 | +0.06 |
| ff_highrc | 85 | 1.932 | 1.934 | 0.9664 | 0.9668 | +0.05 |

The current spans 0.72 to 1.37 times its tt value. It is highest at ss with low passives and 85 C and lowest at ff with high passives and -40 C.

## Budgets

| budget | value | where |
|---|---|---|
| supply current | 800 uA at every corner at 1.2 V, for the supply times 1.02 plus three sigma of the mismatch spread times 1.1 | the current and current_mismatch rows |
| layout | the allowance of `design/lna.allowance.toml` | every predicted row |
| headroom | VDS minus VDSAT of at least 50 mV for every device of the pair and the bias block | every corner at -40 C and 1.08 V, fed by the block |
| guard for the model | 0.3 dB of S11, 0.2 dB of gain, 0.2 dB of flatness | every corner point and the five supply crossings |

The guards for the model are the tolerances that `make extracted` holds the model to (Against extraction), so a pair that the model sizes within them stays within the rows once extracted while that check passes. The current guards are the model's 2% tolerance on the supply and 10% on its sigma (design review R29). The supply crossings are ss and ss_lowrc at -40 C and 1.08 V, ff and ff_highrc at 85 C and 1.08 V, and ff_highrc at -40 C and 1.32 V.

The mismatch spread is summed from every device and resistor on the current's path. Each threshold is shifted by one sigma of the kit's continuous cards, which are the cards that every bench simulates, and the supply is solved again. Those cards spread the threshold alone, as sw_mm_vth0 over the square root of W L. A device of one half counts once for each half, and the replicas, the reference and each feed move both halves together. Each resistor moves by its own spread from the cards. Each feed moves by the threshold spread of its mirror's diode and copy, and the reference by its own spread (*Bias block*, Mismatch).

Run K2 checks one device's spread against a 40-sample Monte Carlo in ngspice, with the kit's mismatch switched on (tt 27 C, drain 0.6 V from the source).

| device (run K2) | gm/ID (1/V) | sigma(VT), kit | sigma(VT), ngspice | sigma(ID)/ID, estimate | sigma(ID)/ID, ngspice | ratio |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt, L 0.15 um, 1 finger of 3 um, VGS 0.7 V | 14.7 | 8.13 mV | 9.54 mV | 11.95% | 13.38% | 1.12 |
| pfet_01v8, L 0.15 um, 1 finger of 2 um, VSG 0.75 V | 13.1 | 10.69 mV | 10.18 mV | 14.05% | 12.37% | 0.88 |

The pair's whole spread is checked against the sign-off's 40 current_mismatch samples in Against extraction.

## Choice

A choice is kept only when it meets S11, gain and flatness with their guards at every corner point and supply crossing, and the headroom at every corner. Its CG replica current starts at the one that takes the guarded current to the row and is raised in 4% steps, then halved back, until the choice holds. From the kept choices misgm picks the one that comes nearest the current budget, and from those the least NF at its worst corner. When a kept choice meets the current budget too, this is the least NF that meets every other row.

Run D1 tried 32 choices, and 28 met S11, gain, flatness and the headroom. The budget allows 10.49 to 11.24 uA into the CG replica over the 32 choices, while the 28 need 10.69 to 11.56 uA, and one of them stays within the budget.

The input resistor sets that margin. It sits in parallel with the CG input, so a shorter one lowers Re(Zin) at the same CG current. S11 is tightest at ff_highrc 85 C and 1.08 V (-10.31 dB, run D1), and ff_highrc 85 C is also the corner of the highest Re(Zin) (Against extraction), so a longer resistor needs more CG current there. Run J1 sized the same search with the input resistor at 2.4 and 2.0 um.

| input resistor | choices that meet S11, gain and flatness | of them within the current budget | guarded current of the pick at ss_lowrc 85 C | run |
|---|---|---|---|---|
| 2.4 um, 416.6 ohm | 28 of 32 | 0 | 840.1 uA | J1 |
| 2.0 um, 371.0 ohm | 28 of 32 | 0 | 815.1 uA | J1 |
| 1.8 um, 348.2 ohm | 28 of 32 | 1 | 799.9 uA | D1 |

The resistances are at tt 27 C (run J2). The plan's input resistor is therefore 1.8 um, the longest of the three that meets the current budget. Each of the three searches picked 36 CG fingers, 13 cascode fingers and a 2.0 um load.

## The sized pair

Run D1 picked 36 CG fingers, 13 cascode fingers of 3 um and a load of 2.0 um, with the CG replica sized for 11.04 uA at tt 27 C. The block's model then feeds it 11.07 uA.

| device | model | fingers x W (um) | L (um) | ID at tt 27 C (uA) | gm/ID (1/V) | least VDS - VDSAT at -40 C, 1.08 V (V) | at |
|---|---|---|---|---|---|---|---|
| XM1P (CG) | nfet_01v8_lvt | 36 x 3 | 0.15 | 256.6 | 20.8 | 0.126 | ss_lowrc |
| XM3P (cascode) | nfet_01v8_lvt | 13 x 3 | 0.15 | 221.5 | 18.9 | 0.516 | ff_highrc |
| XM5P (boost) | pfet_01v8 | 5 x 2 | 0.15 | 35.1 | 10.9 | 0.619 | ff |
| XMR1 (CG replica) | nfet_01v8_lvt | 8 x 3 | 0.15 | 11.1 | 22.6 | 0.101 | ss_lowrc |
| XMR3 (the CG replica's cascode) | nfet_01v8_lvt | 1 x 3 | 0.15 | 11.1 | 20.2 | 0.281 | ff_highrc |
| XMR5 (boost replica) | pfet_01v8 | 1 x 2 | 0.15 | 7.3 | 10.8 | 0.712 | ff_highrc |

The predicted rows, fed by the bias block's model and with the layout allowance (run D1). The last five rows are the supply crossings.

| corner | temp (C) | VDD (V) | reference (uA) | current (uA) | S11 (dB) | gain (dB) | flatness (dB) | NF (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.2 | 1.695 | 455.5 | -13.87 | 16.67 | 1.07 | 5.08 |
| tt | 27 | 1.2 | 2.000 | 540.8 | -13.01 | 16.25 | 1.12 | 6.22 |
| tt | 85 | 1.2 | 2.263 | 618.5 | -12.44 | 16.03 | 1.18 | 7.05 |
| ss | -40 | 1.2 | 1.504 | 398.4 | -12.22 | 16.56 | 1.34 | 5.21 |
| ss | 27 | 1.2 | 1.785 | 480.3 | -11.70 | 16.30 | 1.39 | 6.32 |
| ss | 85 | 1.2 | 2.025 | 552.8 | -11.29 | 16.15 | 1.46 | 7.13 |
| ff | -40 | 1.2 | 1.970 | 541.3 | -16.11 | 16.71 | 0.80 | 4.95 |
| ff | 27 | 1.2 | 2.309 | 632.8 | -14.85 | 16.14 | 0.84 | 6.13 |
| ff | 85 | 1.2 | 2.607 | 721.2 | -14.09 | 15.86 | 0.88 | 6.98 |
| ss_lowrc | -40 | 1.2 | 2.051 | 536.3 | -16.64 | 16.79 | 0.83 | 4.98 |
| ss_lowrc | 27 | 1.2 | 2.416 | 639.8 | -15.76 | 16.48 | 0.87 | 6.07 |
| ss_lowrc | 85 | 1.2 | 2.733 | 732.7 | -15.06 | 16.30 | 0.92 | 6.85 |
| ff_highrc | -40 | 1.2 | 1.447 | 403.7 | -11.95 | 16.49 | 1.28 | 5.18 |
| ff_highrc | 27 | 1.2 | 1.707 | 476.6 | -11.12 | 15.94 | 1.34 | 6.39 |
| ff_highrc | 85 | 1.2 | 1.934 | 546.4 | -10.66 | 15.70 | 1.40 | 7.25 |
| ss_lowrc | -40 | 1.08 | 2.008 | 509.0 | -15.77 | 16.33 | 0.85 | 5.08 |
| ss | -40 | 1.08 | 1.473 | 377.8 | -11.65 | 16.11 | 1.36 | 5.33 |
| ff | 85 | 1.08 | 2.576 | 695.1 | -13.58 | 15.52 | 0.89 | 7.06 |
| ff_highrc | 85 | 1.08 | 1.910 | 525.9 | -10.31 | 15.35 | 1.42 | 7.35 |
| ff_highrc | -40 | 1.32 | 1.473 | 425.5 | -12.47 | 16.89 | 1.27 | 5.06 |

The least S11 margin is at ff_highrc 85 C and 1.08 V (-10.31 dB against the guarded -10.3 dB). The guarded current is highest at ss_lowrc 85 C, where the supply's one-sigma spread is 15.91 uA, and 732.7 uA times 1.02 plus three times 15.91 uA times 1.1 gives 799.9 uA, 0.1 uA under the row (run D1).

| source of the spread at ss_lowrc 85 C | one sigma (uA, run D1) |
|---|---|
| CG replica threshold | 10.13 |
| reference | 8.10 |
| CG feed | 7.80 |
| CG thresholds | 3.45 |
| input resistors | 2.90 |
| the CG replica's cascode threshold | 1.75 |
| the CG replica's source resistor | 0.88 |
| boost replica threshold | 0.21 |
| boost feed | 0.21 |
| boost thresholds | 0.08 |
| cascode feed | 0.07 |

Noise contributors at ff_highrc 85 C, the worst NF at 85 C (7.25 dB, F - 1 = 4.311, run D1):

| contributor | share of F - 1 | part of the noise |
|---|---|---|
| CG | 2.480 | 57.5% |
| load | 0.954 | 22.1% |
| boost | 0.322 | 7.5% |
| cascode | 0.235 | 5.5% |
| input resistor | 0.150 | 3.5% |
| CG gate wiring | 0.136 | 3.1% |
| input wiring | 0.016 | 0.4% |
| cascode gate wiring | 0.011 | 0.3% |
| gate bias resistors | 0.007 | 0.2% |

## Search speed

`misgm size` solves the candidates of a search together. Each choice of the plan runs the search above as a Python generator that asks for operating points (a sizes dict at a corner, with or without a mismatch move of one device, feed or resistor), and `sizing.drive` gathers the points that every choice asks for in one round and hands them to `misgm/batch.py` at once. There the operating point of every point is one set of numpy arrays: each table lookup is the same trilinear sum over the log drain current as `Table.current`, each root is a bracketed false-position search over all points together, and the nodal model of the pair is assembled and solved for every point and frequency in one call, with every noise source taken to the output through one transposed solve. The scalar model (`sizing.operating_point`, `pair.figures`, `sizing.evaluate`) stays as the reference for `tests/test_batch.py`, which holds the two within 1e-9 on every figure, share, margin and node of three candidates at the 15 points and five crossings, and requires the same result of one choice's whole search.

A point judged is one operating point of a candidate at a corner, solved with its bias block's feeds and judged against the current rows. A mismatch move of one device or feed counts as a point of its own, and a quarter of the points also carry S11, gain, flatness and NF. `make bench-size` times one search of the plan on one core and, in the same run, the four benches of one point (`ac`, `op`, `sp` and `noise` at tt 27 C) in ngspice on the schematic, and fails when the ratio of points judged per second to ngspice points per second is under 500.

Run P1 gave these figures, and run P2 timed `make sizes` at 39 s of wall time on two cores, where run D2 took 10 min 46 s before the search was batched.

| figure | value |
|---|---|
| choices searched | 32 |
| candidate points judged | 20,580 |
| of them with S11, gain, flatness and NF | 5,613 |
| search time, one core | 32.8 s |
| points judged per second | 627.4 |
| ngspice, the four benches of one point | 1.065 s |
| ratio | 668, against the least of 500 |

Note that ngspice's time for the same four benches varied from 0.92 to 1.27 s between runs made while other jobs shared the machine, so a ratio near 500 can go either way. Run the bench on an idle core.

## Layout allowance

The model takes the layout in as an allowance of the pair's wiring, which `study/fit_allowance.py` fits from the netlist of an extracted sign-off and writes to `design/lna.allowance.toml`, with the sign-off it came from (`make allowance`). The allowance is a set of geometry coefficients, which do not depend on the bias currents:

| part | what it is | scales with |
|---|---|---|
| r_series | resistance from each RF input to its CG sources in equal shares | one over the CG fingers |
| r_input | resistance from each RF input to its input resistor's terminal | nothing |
| r_gcg, r_gcas | resistance from each coupling capacitor's terminals to its gates in equal shares | one over the CG or the cascode fingers |
| capacitances | wiring capacitance between the RF input, the CG gate, the cascode gate, node X and the output of a half, of the opposite half, or AC ground (every other net) | the CG fingers |

The model adds r_input to the input resistor, r_series between the pin and the CG sources, each gate feed as a resistor with its own noise between the coupling capacitor and the gates, and each capacitance between its two nodes. Run A1 fitted the allowance from a pair of 40 CG fingers and 13 cascode fingers. At the present 36 CG fingers it gives 1.89 ohm to the CG sources, 5.41 ohm to the input resistor, 23.6 ohm in the CG gate feed and 58.7 ohm in the cascode gate feed (run D1), and the extracted layout measures 1.85 ohm to the CG sources and 5.41 ohm to the input resistor (run D1, `make input-path`).

When the plan resizes the pair, the allowance follows through its coefficients, so the sizes do not feed back into it (design review R27). CI never compares the allowance file. It is judged only by `make extracted` at the 15 corner points. When that check misses, run `make allowance` on the new sign-off, then `make sizes` and the sign-off again. Run D1 is the present pair against the allowance fitted at 40 fingers, and it meets every tolerance.

The tables are built at 4 fingers a device, while Magic's extraction writes one device a finger. Tables at one finger a device made the gain error worse (runs G1 and G2, History), so they stay at 4 fingers a device.

## Against extraction

`make extracted` compares the model, fed by its bias block and with the layout allowance, with the sign-off of the extracted `lna` at every one of the 15 corner points. It reads S11, gain, flatness, NF and the supply current from the sign-off's `values.csv`, Re(Zin) from each `.ac` run, and the 40 current_mismatch samples at ss_lowrc 85 C. It fails on an error past its tolerance, unless signoff/pending lists that figure under a `misgm:extracted:` key, and it fails on a listed figure that no longer misses.

| figure | tolerance |
|---|---|
| S11 | 0.3 dB |
| gain at 0.9 GHz | 0.2 dB |
| flatness | 0.2 dB |
| NF at 0.9 GHz | 0.15 dB |
| supply current | 2% |
| Re(Zin) at 0.9 GHz | 3% |
| supply spread at ss_lowrc 85 C | 10% of the sign-off's 40-sample sigma |

In run D1 the present pair gives sign-off / model (model less sign-off):

| corner | temp (C) | S11 (dB) | gain (dB) | flatness (dB) | NF (dB) | supply current (uA) | Re(Zin) (ohm) |
|---|---|---|---|---|---|---|---|
| tt | -40 | -13.72 / -13.87 (-0.16) | 16.76 / 16.67 (-0.08) | 1.20 / 1.07 (-0.13) | 5.16 / 5.08 (-0.09) | 451.53 / 455.50 (+0.9%) | 67.52 / 66.43 (-1.6%) |
| tt | 27 | -12.86 / -13.01 (-0.16) | 16.32 / 16.25 (-0.07) | 1.26 / 1.12 (-0.14) | 6.31 / 6.22 (-0.09) | 536.15 / 540.76 (+0.9%) | 70.61 / 69.50 (-1.6%) |
| tt | 85 | -12.30 / -12.44 (-0.15) | 16.09 / 16.03 (-0.06) | 1.31 / 1.18 (-0.14) | 7.15 / 7.05 (-0.09) | 613.32 / 618.51 (+0.8%) | 72.75 / 71.64 (-1.5%) |
| ss | -40 | -12.13 / -12.22 (-0.09) | 16.61 / 16.56 (-0.05) | 1.49 / 1.34 (-0.15) | 5.30 / 5.21 (-0.09) | 395.83 / 398.45 (+0.7%) | 73.77 / 72.80 (-1.3%) |
| ss | 27 | -11.60 / -11.70 (-0.10) | 16.34 / 16.30 (-0.04) | 1.55 / 1.39 (-0.16) | 6.42 / 6.32 (-0.09) | 477.18 / 480.33 (+0.7%) | 76.09 / 75.09 (-1.3%) |
| ss | 85 | -11.20 / -11.29 (-0.09) | 16.17 / 16.15 (-0.02) | 1.62 / 1.46 (-0.16) | 7.23 / 7.13 (-0.10) | 549.33 / 552.80 (+0.6%) | 77.91 / 76.91 (-1.3%) |
| ff | -40 | -15.85 / -16.11 (-0.27) | 16.82 / 16.71 (-0.10) | 0.91 / 0.80 (-0.11) | 5.05 / 4.95 (-0.09) | 534.77 / 541.30 (+1.2%) | 60.63 / 59.35 (-2.1%) |
| ff | 27 | -14.59 / -14.85 (-0.27) | 16.23 / 16.14 (-0.10) | 0.95 / 0.84 (-0.11) | 6.23 / 6.13 (-0.10) | 625.65 / 632.82 (+1.1%) | 64.26 / 62.96 (-2.0%) |
| ff | 85 | -13.85 / -14.09 (-0.25) | 15.95 / 15.86 (-0.09) | 1.00 / 0.88 (-0.12) | 7.07 / 6.98 (-0.09) | 713.01 / 721.23 (+1.2%) | 66.55 / 65.27 (-1.9%) |
| ss_lowrc | -40 | -16.49 / -16.64 (-0.15) | 16.94 / 16.79 (-0.15) | 0.96 / 0.83 (-0.13) | 5.06 / 4.98 (-0.09) | 531.55 / 536.27 (+0.9%) | 59.97 / 58.89 (-1.8%) |
| ss_lowrc | 27 | -15.57 / -15.76 (-0.19) | 16.62 / 16.48 (-0.13) | 1.01 / 0.87 (-0.13) | 6.15 / 6.07 (-0.09) | 634.29 / 639.79 (+0.9%) | 62.31 / 61.17 (-1.8%) |
| ss_lowrc | 85 | -14.87 / -15.06 (-0.19) | 16.42 / 16.30 (-0.12) | 1.05 / 0.92 (-0.14) | 6.95 / 6.85 (-0.10) | 726.47 / 732.75 (+0.9%) | 64.17 / 63.03 (-1.8%) |
| ff_highrc | -40 | -11.80 / -11.95 (-0.15) | 16.50 / 16.49 (-0.02) | 1.41 / 1.28 (-0.13) | 5.28 / 5.18 (-0.10) | 399.71 / 403.72 (+1.0%) | 74.18 / 73.02 (-1.6%) |
| ff_highrc | 27 | -10.96 / -11.12 (-0.16) | 15.95 / 15.94 (-0.01) | 1.48 / 1.34 (-0.13) | 6.49 / 6.39 (-0.10) | 472.23 / 476.57 (+0.9%) | 78.04 / 76.91 (-1.5%) |
| ff_highrc | 85 | -10.47 / -10.66 (-0.19) | 15.70 / 15.70 (-0.01) | 1.54 / 1.40 (-0.14) | 7.35 / 7.25 (-0.10) | 541.60 / 546.36 (+0.9%) | 80.31 / 79.21 (-1.4%) |

The worst errors are -0.27 dB of S11 (ff 27 C), -0.15 dB of gain (ss_lowrc -40 C), -0.16 dB of flatness (ss 85 C), -0.10 dB of NF, +1.2% of the current and -2.1% of Re(Zin) (ff -40 C). The supply spread of the sign-off's 40 samples is 14.48 uA, and the model's is 15.91 uA, +9.9% and within its tolerance (run D1). A sigma from 40 samples itself spreads by about 11% from one draw to the next, as much as the tolerance. Runs M5 and M6 of *Bias block* show it on the reference alone, 0.997% over 40 copies against 0.876% over 200.

## Sign-off of the sized pair

Run D1 ran the sign-off on the extracted pair, fed by the bias block's schematic. The verdict was `SIGNOFF OPEN`. DRC, LVS and extraction passed, and every failing item (NF, the bias block's three rows that wait for its layout, and three faults) is listed in `signoff/pending`.

| row | limit | worst (run D1) | where |
|---|---|---|---|
| S11 | at most -10 dB | -10.47 dB | ff_highrc 85 C |
| gain | at least 14 dB | 15.70 dB | ff_highrc 85 C |
| flatness | at most 2 dB | 1.62 dB | ss 85 C |
| NF | at most 5 dB | 7.35 dB, missed | ff_highrc 85 C |
| current | at most 800 uA | 726.47 uA | ss_lowrc 85 C |
| current_mismatch | at most 800 uA | 762.30 uA (40 samples from 686.16 uA, mean 725.08 uA, sigma 14.48 uA) | ss_lowrc 85 C |
| area (stretch) | at most 20,000 um2 | 10,873 um2 | the bounding box of `lna` |

## History

These runs were made on earlier pairs, or on trees that were never committed. They explain choices that still stand, and their figures do not describe the present pair.

| run | what was run | on |
|---|---|---|
| Z1 | `make sizes`, the pair on the bench's fixed currents, before the bias block fed it | commit "Take the reference's spread in the sizing from the reference model" |
| R1 | `build/venv/bin/python study/reference_scaling.py`, on the earlier reference (8 fingers of 3 um, K = 8, 34.57 um, a mirror at L = 2 um) | the same commit |
| M1, M2 | `build/venv/bin/python study/reference_mismatch.py`, with 40 samples and with `--samples 400`, on the same reference | the same commit |
| T1 | `signoff run signoff/lna.toml` on run Z1's pair (RC extraction) | the same commit |
| E0 | `build/venv/bin/python study/extracted.py --signoff S3 --sizes first-cut`, the model against run S3 of *LNA pair core* | history, the first cut's sizes with the code of run Z1, on a tree never committed |
| T0 | `signoff run signoff/lna.toml` on the sizes of a first search with a 0.2 dB flatness guard | history, a copy of the working tree before the commit of run Z1, never committed |
| B0 | `make` (tables, sizes, netlists, layout, `signoff run signoff/lna.toml`) on a clean build | commit "Keep one resistor-length rule, and derive the core's drop from K in the bias note" |
| G1, G2 | `study/extracted.py` against run B0 with run B0's sizes file, on tables of 4 fingers a device (G1) and of one finger a device (G2), with the allowance of run A1 | the commit of run A1 |
| X1 | `study/extracted.py` against run B0 with run B0's sizes file, after the bias block's model and the devices' charge rows were mended | commit "Merge the devices' charge rows and own diffusions, the cause of the model's S11 error" |
| V1 | `signoff sim signoff/lna.toml op --corner ss_lowrc --samples 200 --seed 7` on run B0's extracted netlist | the commit of run B0 |
| S1 | `make sizes` with the input resistor at 2.4 um, then `misgm size` on copies of the plan with it at 2.0 and 1.8 um and the search cut to CG 36, 40 and 44 fingers, 13 cascode fingers and loads of 2.0 and 2.2 um | history, commit "Merge the devices' charge rows and own diffusions, the cause of the model's S11 error" with copies of its plan and a working tree never committed |
| S2 | `make sizes` | history, a working tree before commit "Size the pair with its allowance and guarded budget, shorten the input resistor for S11 at the crossings, and record the sign-off, crossings, headroom and boost sweep", never committed as it stood |
| B3 | `make netlists layout`, then `signoff run signoff/lna.toml` | history, the same working tree |
| X2 | `make extracted` against run B3 | history, the same working tree |

Runs S2, B3 and X2 are repeated by run D1 on a committed tree, and run D1 gives the same sizing report and the same sign-off and extraction figures to the printed digit. Run S1 is repeated by run J1.

The guards for the model were first set from run E0 (history), which compared the model with run S3 of the first cut at all 15 corner points. There the model's S11 was within -0.10 to +0.06 dB of the sign-off after RC extraction, its gain within -0.13 to +0.12 dB, and its flatness 0.20 to 0.28 dB lower. The flatness guard was 0.2 dB at first. The pair that a search with it picked (36 CG fingers, 13 cascode fingers, a load of 2.6 um) gave 2.02 dB of flatness at ss 85 C in run T0 (history), over the row, so the guard was raised to 0.4 dB. Once the model was mended as below, the guards were set to the tolerances of `make extracted`, which the model meets at every point.

Before those mends, against run B0, the model read S11 up to 0.74 dB better than the sign-off (ss_lowrc -40 C), NF 0.26 to 0.38 dB low, the current up to 5.0% high and Re(Zin) up to 4.5% low. Three causes were found and mended:
- The wiring: run G1 added the allowance, which took NF to within -0.16 dB and S11 to within +0.33 dB.
- The bias block's model: the tables at the bias block's own finger widths and the reference's mirror copy at its own VSD took the current to within +1.2% (*Bias block*, The reference model over corners).
- The devices' charges: the CG's source charge follows the gate through Csg, smaller than its Cgs once the channel is pinched off, and the junctions follow each device's own diffusions (*Design equations*, Charges and junctions). With all three, run X1 met every tolerance but the spread.

Run G2 built the tables at one finger a device and compared the model with run B0 beside run G1 at 4 fingers, both with the allowance of run A1. The gain error grew from -0.25 to -0.40 dB at worst and missed its 0.2 dB tolerance at 10 of the 15 points instead of 3, while flatness improved from -0.13 to +0.10 dB and the other figures moved by under 0.06 dB and 0.7%. The one-finger tables also depart from the schematic, whose devices are rows of fingers, so the noise-share test against ngspice failed on them.

On run B0's pair, the sign-off's 40 samples gave a supply sigma of 17.09 uA and the model 14.98 uA (-12.3%, run X1), while 200 samples of the same netlist gave 16.52 uA (run V1).

Runs M1 and M2 checked the earlier reference's own spread against copies of it in one ngspice deck, each copy with its own mismatch draw, at ss_lowrc 85 C. The estimate then was 2.156% against 2.151% over 40 samples and 1.916% over 400, about 11% high. It left out the degenerated device's body effect, which divides the spread by 1 + gmb/gm (1.197 there), and the resistor's own mismatch, which adds about 0.6%. misgm now takes both in (*Bias block*, Mismatch).

## Open

- NF is 7.35 dB at ff_highrc 85 C after extraction (run D1), against a 5 dB row, and over it at all 15 points. The noise study takes it up.
- The model's supply sigma meets its 10% tolerance only at the edge (+9.9%, run D1), and a 40-sample sigma itself spreads by about 11% between draws (Against extraction).
- The guarded current has 0.1 uA left at ss_lowrc 85 C (run D1), so any change that raises the supply or its spread needs a new search.
