# Sizing

`misgm size` sizes the LNA pair from the gm/ID tables. It reads the plan `design/lna.plan.toml`, which fixes the devices that the noise study will choose (the capacitors, the input and gate-bias resistors, the boost and the replicas) and lists the values to search for the CG fingers, the cascode fingers and the load length. For every choice it sets the CG replica current from the supply budget, predicts every binding row at all five corners and at both temperature ends, and picks one choice. It prints the sizing report and writes `design/lna.sizes.toml`, marked as generated, from which `make` renders the netlist and draws the layout.

Run it with `make sizes`. `make` runs it after the tables and before the netlists, and CI runs it again and fails when the committed sizes file is not what it writes.

Since the bias block was drawn, `misgm size` sizes the block with the pair, feeds the pair from the block's model at every corner, and judges S11, gain and flatness on those currents, since the benches feed the pair from the block's schematic. It also takes the layout's wiring into the model as a fitted allowance, judges S11, gain and flatness at five supply crossings as well as at the 15 corner points, judges the headroom at every corner at -40 C and 1.08 V, and budgets the current with a guard and three sigma of mismatch at every corner. Run S2 is the present sizing, run B3 its sign-off, and run X2 the model against that sign-off (Against extraction). Most runs further down are of earlier pairs and describe those pairs.

## Runs

Every figure in this note names the run that made it.

| run | what was run | on |
|---|---|---|
| Z1 | `make sizes` | commit "Take the reference's spread in the sizing from the reference model" |
| R1 | `build/venv/bin/python study/reference_scaling.py` | the same commit |
| K1 | `build/venv/bin/python study/mismatch_check.py` | the same commit |
| M1, M2 | `build/venv/bin/python study/reference_mismatch.py`, with 40 samples and with `--samples 400` | the same commit |
| T0 | `signoff run signoff/lna.toml` on the sizes of a first search with a 0.2 dB flatness guard | a copy of the working tree before that commit, never committed |
| T1 | `signoff run signoff/lna.toml` on the sized pair (RC extraction) | the same commit |
| E1 | `make extracted`, the sizing model against run T1 | the same commit |
| E0 | `build/venv/bin/python study/extracted.py --signoff S3 --sizes first-cut`, the model against run S3 of *LNA pair core* | the first cut's sizes with the same code |
| B0 | `make` (tables, sizes, netlists, layout, `signoff run signoff/lna.toml`) on a clean build | commit "Keep one resistor-length rule, and derive the core's drop from K in the bias note" |
| A1 | `build/venv/bin/python study/fit_allowance.py --netlist` on run B0's extracted netlist, which wrote `design/lna.allowance.toml` | commit "Fit a layout allowance from the extracted pair and take its wiring into the model" |
| G1, G2 | `study/extracted.py` against run B0 with run B0's sizes file, on tables of 4 fingers a device (G1) and of one finger a device (G2), with the allowance of run A1 | the commit of run A1 |
| X1 | `study/extracted.py` against run B0 with run B0's sizes file, after the bias block's model and the devices' charge rows were mended | commit "Merge the devices' charge rows and own diffusions, the cause of the model's S11 error" |
| V1 | `signoff sim signoff/lna.toml op --corner ss_lowrc --samples 200 --seed 7` on run B0's extracted netlist | the commit of run B0 |
| S1 | `make sizes` with the input resistor at 2.4 um, then `misgm size` on copies of the plan with it at 2.0 and 1.8 um and the search cut to CG 36, 40 and 44 fingers, 13 cascode fingers and loads of 2.0 and 2.2 um | commit "Merge the devices' charge rows and own diffusions, the cause of the model's S11 error" and copies of its plan, never committed |
| S2 | `make sizes` | the commit of this note's last change |
| B3 | `make netlists layout`, then `signoff run signoff/lna.toml` | the same commit |
| X2 | `make extracted` against run B3 | the same commit |

## Model

The model is the one of *Design equations*, fed by an operating point that misgm solves from the tables instead of taking it from ngspice. Each replica is a diode with its source resistor, so its gate voltage follows from its current. The CG current is then the one that the cascode carries, less the boost's share, with the CG source on the input resistor and node X where the cascode's current balances. Every device is then looked up at its own VGS, VDS and VSB. The half's model carries the layout allowance (Layout allowance below), or, without one, 2 ohm of input wiring in series with each CG source, the budget of the input path (design review R15).

The operating point matches ngspice closely. On the first cut at tt 27 C, the solved nodes are within 10 mV of an ngspice `.op`, and at ss -40 C and 1.08 V every device's VDS minus VDSAT is within 20 mV (`tests/test_sizing.py`). The CG keeps 0.085 V in both.

## Bias over corners

The benches of this release feed the replicas from fixed currents. The bias block will feed them from a beta multiplier whose core runs in weak inversion, so its current goes as T/R. misgm models that reference from the tables (`misgm/reference.py`), with the plan's `[reference]`: a unit of 8 fingers of 3 um of `nfet_01v8_lvt` at L = 2 um, K = 8, `res_high_po_0p35` of 34.57 um for 2 uA at tt 27 C, and a `pfet_01v8_lvt` mirror at L = 2 um. Every replica current scales as the reference current, and the block adds four branches at the reference current (the core's two, ITEST and IREF).

Run R1 checks the model's scaling against an ngspice `.op` of the same reference drawn of kit devices.

| corner | temp (C) | ngspice ratio | model ratio | error (%) |
|---|---|---|---|---|
| tt | -40 | 0.8706 | 0.8763 | +0.66 |
| tt | 85 | 1.1166 | 1.1119 | -0.42 |
| ss | -40 | 0.7713 | 0.7793 | +1.04 |
| ss | 85 | 0.9967 | 0.9950 | -0.16 |
| ff | -40 | 1.0121 | 1.0159 | +0.37 |
| ff | 85 | 1.2907 | 1.2804 | -0.80 |
| ss_lowrc | -40 | 1.0526 | 1.0660 | +1.27 |
| ss_lowrc | 85 | 1.3493 | 1.3509 | +0.12 |
| ff_highrc | -40 | 0.7427 | 0.7433 | +0.08 |
| ff_highrc | 85 | 0.9554 | 0.9446 | -1.12 |

The current spans 0.74 to 1.35 times its tt value, so it is highest at ss with low passives and 85 C and lowest at ff with high passives and -40 C.

## Budgets

| budget | value | where |
|---|---|---|
| supply current | 800 uA at every corner at 1.2 V, for the supply times 1.02 plus three sigma of the mismatch spread times 1.1 | the current and current_mismatch rows |
| layout | the allowance of `design/lna.allowance.toml` | every predicted row |
| headroom | VDS minus VDSAT of at least 50 mV for every device of the pair and the bias block | every corner at -40 C and 1.08 V, reference-biased |
| guard for the model | 0.3 dB of S11, 0.2 dB of gain, 0.2 dB of flatness | every corner point and the five supply crossings |

The guards are the tolerances that `make extracted` holds the model to (Against extraction), so a pair that the model sizes within them stays within the rows once extracted while that check passes. The current guards cover the model's 2% on the supply and 10% on its sigma (design review R29). The supply crossings are ss and ss_lowrc at -40 C and 1.08 V, ff and ff_highrc at 85 C and 1.08 V, and ff_highrc at -40 C and 1.32 V.

Earlier guards were set as follows. The guards come from run E0, which compares the model with run S3 of the first cut at all 15 corner points. There the model's S11 is within -0.10 to +0.06 dB of the sign-off after RC extraction, its gain within -0.13 to +0.12 dB, and its flatness 0.20 to 0.28 dB lower. The flatness guard was 0.2 dB at first. The pair that a search with it picked (36 CG fingers, 13 cascode fingers, a load of 2.6 um) gave 2.02 dB of flatness at ss 85 C in run T0, over the row, so the guard was raised to 0.4 dB.

The mismatch spread is summed from every device on the current's path. Each threshold is shifted by one sigma of the kit's continuous cards, which are the cards that every bench simulates, and the supply is solved again. Those cards spread the threshold alone, as sw_mm_vth0 over the square root of W L. A device of one half counts once for each half, and the replicas, the reference and each copy of its current move both halves together. The reference's own spread is its two core offsets and its mirror's ratio error over the resistor drop. Each replica current is a copy from the reference's diode through a device of the diode's fingers scaled by the current.

Run K1 checks one device's spread against a 40-sample Monte Carlo in ngspice, with the kit's mismatch switched on.

| device (run K1) | gm/ID (1/V) | sigma(VT), kit | sigma(VT), ngspice | sigma(ID)/ID, estimate | sigma(ID)/ID, ngspice | ratio |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt, L 0.15 um, 1 finger of 3 um, VGS 0.7 V | 14.7 | 8.13 mV | 9.54 mV | 11.95% | 13.38% | 1.12 |
| pfet_01v8, L 0.15 um, 1 finger of 2 um, VSG 0.75 V | 13.1 | 10.69 mV | 10.18 mV | 14.05% | 12.37% | 0.88 |

Runs M1 and M2 check the reference's own spread against copies of the reference in one ngspice deck, each copy with its own mismatch draw, at ss_lowrc 85 C.

| run | samples | sigma(I)/I, ngspice | estimate | ratio |
|---|---|---|---|---|
| M1 | 40 | 2.151% | 2.156% | 0.998 |
| M2 | 400 | 1.916% | 2.156% | 0.889 |

The estimate of these runs was about 11% high. It left out the degenerated device's body effect, which divides the spread by 1 + gmb/gm (1.197 there), and the resistor's own mismatch, which adds about 0.6%. Those two, worked out from the cards and not simulated apart, give 1.91%. misgm now takes both in (*Bias block*, Mismatch).

The pair's own part of the spread is checked against the sign-off's 40 current_mismatch samples in Against extraction.

## Choice

A choice is kept only when it meets the rows that this release signs off. These are S11, gain and flatness with their guards, on the bench's fixed currents at every corner and temperature end, and the headroom. Its CG replica current starts at the budget's and is raised in 4% steps, then halved back, until the choice holds. From the kept choices misgm picks the one that comes nearest the current budget, and from those the least NF at its worst reference-biased corner. When a choice meets the current budget too, this is the least NF that meets every other row.

In run Z1 no choice met the current budget with the signed-off rows, so the current row decided. The budget allows 5.80 to 7.92 uA into the CG replica over the 32 choices, while the 19 choices that meet the signed-off rows need 6.64 to 10.69 uA.

## The sized pair

Run Z1 tried 32 choices, and 19 met the signed-off rows. It picked 40 CG fingers, 10 cascode fingers of 3 um and a load of 2.4 um, with 7.84 uA into the CG replica at tt 27 C.

| device | model | fingers x W (um) | L (um) | ID at tt 27 C (uA) | gm/ID (1/V) | VDS - VDSAT at ss -40 C, 1.08 V (V) |
|---|---|---|---|---|---|---|
| XM1P (CG) | nfet_01v8_lvt | 40 x 3 | 0.15 | 261.6 | 20.9 | 0.113 |
| XM3P (cascode) | nfet_01v8_lvt | 10 x 3 | 0.15 | 231.5 | 17.6 | 0.590 |
| XM5P (boost) | pfet_01v8 | 5 x 2 | 0.15 | 30.1 | 11.4 | 0.731 |
| XMR1 | nfet_01v8_lvt | 1 x 3 | 0.15 | 7.8 | 20.6 | 0.648 |
| XMR3 | nfet_01v8_lvt | 1 x 3 | 0.15 | 10.0 | 20.4 | 0.674 |
| XMR5 | pfet_01v8 | 1 x 2 | 0.15 | 5.0 | 11.9 | 0.845 |

The predicted rows, with every current scaled by the reference (run Z1):

| corner | temp (C) | current (uA) | S11 (dB) | gain (dB) | flatness (dB) | NF (dB) |
|---|---|---|---|---|---|---|
| tt | -40 | 454.2 | -12.97 | 17.45 | 1.14 | 4.67 |
| tt | 85 | 644.3 | -12.15 | 17.23 | 1.23 | 6.39 |
| ss | -40 | 412.5 | -11.88 | 17.64 | 1.41 | 4.70 |
| ss | 85 | 576.2 | -11.10 | 17.36 | 1.53 | 6.47 |
| ff | -40 | 502.6 | -14.04 | 16.89 | 0.85 | 4.75 |
| ff | 85 | 734.5 | -13.35 | 16.84 | 0.92 | 6.39 |
| ss_lowrc | -40 | 561.9 | -16.18 | 17.96 | 0.89 | 4.42 |
| ss_lowrc | 85 | 775.8 | -14.87 | 17.62 | 0.97 | 6.15 |
| ff_highrc | -40 | 369.9 | -10.40 | 16.52 | 1.36 | 5.08 |
| ff_highrc | 85 | 548.5 | -10.09 | 16.58 | 1.46 | 6.73 |

On the bench's fixed currents the worst predicted figures are S11 of -10.51 dB and gain of 14.50 dB at ff 85 C, flatness of 1.53 dB at ss 85 C and NF of 7.31 dB at ff 85 C (run Z1).

The supply current's one-sigma spread at ss_lowrc 85 C is 36.8 uA (run Z1), so three sigma is 110.3 uA, and with the 775.8 uA there the budget is 886.1 uA, 86.1 uA over the row.

| source | one sigma (uA) |
|---|---|
| CG replica threshold | 25.42 |
| reference | 18.98 |
| copy of the CG replica current | 18.02 |
| CG thresholds | 2.98 |
| copy of the cascode replica current | 2.82 |
| cascode replica threshold | 1.65 |
| the boost's replica, copy and devices | 0.27 together |

The one-finger CG replica and the copies of its current take most of the spread. A wider replica would spread less but draw more current, which the budget pays for at 1.35 times.

Noise contributors at ff_highrc 85 C, the worst reference-biased NF at 85 C (6.73 dB, F - 1 = 3.713, run Z1):

| contributor | share of F - 1 | part of the noise |
|---|---|---|
| CG | 2.271 | 61.2% |
| load | 0.823 | 22.2% |
| boost | 0.276 | 7.4% |
| cascode | 0.192 | 5.2% |
| input resistor | 0.127 | 3.4% |
| input wiring | 0.017 | 0.4% |
| gate bias resistors | 0.007 | 0.2% |

## Layout allowance

The model takes the layout in as an allowance of the pair's wiring, which `study/fit_allowance.py` fits from the netlist of an extracted sign-off and writes to `design/lna.allowance.toml`, with the sign-off it came from (`make allowance`). The allowance is a set of geometry coefficients, which do not depend on the bias currents:

| part | what it is | scales with |
|---|---|---|
| r_series | resistance from each RF input to its CG sources in equal shares | one over the CG fingers |
| r_input | resistance from each RF input to its input resistor's terminal | nothing |
| r_gcg, r_gcas | resistance from each coupling capacitor's terminals to its gates in equal shares | one over the CG or the cascode fingers |
| capacitances | wiring capacitance between the RF input, the CG gate, the cascode gate, node X and the output of a half, of the opposite half, or AC ground (every other net) | the CG fingers |

The model adds r_input to the input resistor, r_series between the pin and the CG sources, each gate feed as a resistor with its own noise between the coupling capacitor and the gates, and each capacitance between its two nodes. Run A1 fitted 1.70 ohm to the CG sources and 21.2 ohm in the CG gate feed at 40 CG fingers, 58.7 ohm in the cascode gate feed at 13 cascode fingers, 5.41 ohm to the input resistor, and 2.19 fF a CG finger from each input to the opposite CG gate, the largest capacitance.

When the plan resizes the pair, the allowance follows through its coefficients, so the sizes do not feed back into it (design review R27). CI never compares the allowance file. It is judged only by `make extracted` at the 15 corner points. When that check misses, run `make allowance` on the new sign-off, then `make sizes` and the sign-off again. Run X2 is the present pair (36 CG fingers) against the allowance fitted at 40 fingers in run A1, and it meets every tolerance.

The tables are built at 4 fingers a device, while Magic's extraction writes one device a finger, and the kit's models give a one-finger device another current density. Run G2 built the tables at one finger a device and compared the model with run B0 beside run G1 at 4 fingers, both with the allowance of run A1. The gain error grew from -0.25 to -0.40 dB at worst and missed its 0.2 dB tolerance at 10 of the 15 points instead of 3, while flatness improved from -0.13 to +0.10 dB and the other figures moved by under 0.06 dB and 0.7%. The one-finger tables also depart from the schematic, whose devices are rows of fingers, so the noise-share test against ngspice failed on them. The tables therefore stay at 4 fingers a device.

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

Run X2, the present pair against its sign-off B3, gives sign-off / model (model less sign-off):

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

The supply spread of run B3's 40 samples is 14.48 uA, and the model's is 15.91 uA (+9.9%). On run B0's pair, the sign-off's 40 samples gave 17.09 uA and the model 14.98 uA (-12.3%, run X1), while 200 samples of the same netlist gave 16.52 uA (run V1), so the 40-sample sigma itself moves by about 10% from one draw to the next, as much as the tolerance.

Before the mends of this release, against run B0, the model read S11 up to 0.74 dB better than the sign-off (ss_lowrc -40 C), NF 0.26 to 0.38 dB low, the current up to 5.0% high and Re(Zin) up to 4.5% low. Three causes were found and mended:
- The wiring: run G1 added the allowance, which took NF to within -0.16 dB and S11 to within +0.33 dB.
- The bias block's model: the tables at the bias block's own finger widths and the reference's mirror copy at its own VSD took the current to within +1.2% (*Bias block*, The reference model over corners).
- The devices' charges: the CG's source charge follows the gate through Csg, smaller than its Cgs once the channel is pinched off, and the junctions follow each device's own diffusions (*Design equations*, Charges and junctions). With all three, run X1 met every tolerance but the spread.

## Sign-off of the sized pair

Run T1 met every row that the first cut met. The sized pair draws less current, so it has less margin.

| row | first cut (run S3) | sized pair (run T1) |
|---|---|---|
| S11 worst | -10.68 dB at ff 85 C | -10.39 dB at ff 85 C |
| gain least | 14.66 dB at ff 85 C | 14.52 dB at ff 85 C |
| flatness worst | 1.91 dB at ss 85 C | 1.78 dB at ss 85 C |
| NF worst | 7.43 dB at ff 85 C | 7.57 dB at ff 85 C |
| current most | 598.88 uA at ff_highrc 85 C | 578.81 uA at ff_highrc 85 C |
| area | 9,656 um2 | 9,656 um2 |

## Open

- NF is 7.35 dB at ff_highrc 85 C after extraction (run B3), against a 5 dB row, and over it at all 15 points. The noise study takes it up.
- The model's supply sigma meets its 10% tolerance only at the edge in run X2 (+9.9%), and the 40-sample sigma itself moves by about 10% between draws (runs X1 and V1).
- The runs and tables above the Layout allowance section describe earlier pairs, and the guards and budgets there are history.
