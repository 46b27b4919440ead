# Sizing

`misgm size` sizes the LNA pair from the gm/ID tables. It reads the plan `design/lna.plan.toml`, which fixes the devices that the noise study will choose (the capacitors, the input and gate-bias resistors, the boost and the replicas) and lists the values to search for the CG fingers, the cascode fingers and the load length. For every choice it sets the CG replica current from the supply budget, predicts every binding row at all five corners and at both temperature ends, and picks one choice. It prints the sizing report and writes `design/lna.sizes.toml`, marked as generated, from which `make` renders the netlist and draws the layout.

Run it with `make sizes`. `make` runs it after the tables and before the netlists, and CI runs it again and fails when the committed sizes file is not what it writes.

Since the bias block was drawn, `misgm size` sizes the block with the pair, feeds the pair from the block's model at every corner, and judges S11, gain and flatness on those currents, since the benches now feed the pair from the block's schematic. *Bias block* gives the present sizing (run Z2) and its sign-off (run B1). The runs below are of the pair on ideal bench currents, before the block existed, and its figures describe that pair.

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

## Model

The model is the one of *Design equations*, fed by an operating point that misgm solves from the tables instead of taking it from ngspice. Each replica is a diode with its source resistor, so its gate voltage follows from its current. The CG current is then the one that the cascode carries, less the boost's share, with the CG source on the input resistor and node X where the cascode's current balances. Every device is then looked up at its own VGS, VDS and VSB. The half's model carries 2 ohm of input wiring in series with each CG source, the budget of the input path (design review R15).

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
| supply current | 800 uA at the worst reference-biased corner, and at ss_lowrc 85 C with three sigma of the mismatch spread | the current and current_mismatch rows |
| input wiring | 2 ohm a half in series with the CG source | every predicted row |
| headroom | VDS minus VDSAT of at least 50 mV for every device | ss -40 C at 1.08 V, reference-biased |
| guard for the layout | 0.5 dB of S11, 0.5 dB of gain, 0.4 dB of flatness | every predicted row |

The guards come from run E0, which compares the model with run S3 of the first cut at all 15 corner points. There the model's S11 is within -0.10 to +0.06 dB of the sign-off after RC extraction, its gain within -0.13 to +0.12 dB, and its flatness 0.20 to 0.28 dB lower. The flatness guard was 0.2 dB at first. The pair that a search with it picked (36 CG fingers, 13 cascode fingers, a load of 2.6 um) gave 2.02 dB of flatness at ss 85 C in run T0, over the row, so the guard was raised to 0.4 dB.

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

## Against extraction

`make extracted` compares the model with the sign-off of the extracted `lna` at tt 27 C, on the bench's currents and with its 2 ohm of wiring. It reads gain, NF, flatness and the supply current from the sign-off's `values.csv`, Re(Zin) from the sign-off's own `.ac` run, and the 40 current_mismatch samples at ss_lowrc 85 C. The spread is compared with the model's spread from the pair's own devices, since the bench sources do not spread. Each tolerance catches a factor of 2 and a swapped sign, and CI fails when an error is over it.

| figure | sign-off (T1) | model (E1) | error | tolerance | first cut: error (E0) |
|---|---|---|---|---|---|
| Re(Zin) at 0.9 GHz | 71.61 ohm | 70.80 ohm | -1.1% | 15% | -0.8% |
| gain at 0.9 GHz | 17.25 dB | 17.29 dB | +0.05 dB | 1.5 dB | +0.05 dB |
| NF at 0.9 GHz | 5.96 dB | 5.66 dB | -0.29 dB | 1 dB | -0.29 dB |
| flatness | 1.40 dB | 1.18 dB | -0.21 dB | 0.5 dB | -0.24 dB |
| supply current | 543.75 uA | 546.02 uA | +0.4% | 5% | +0.6% |
| supply current spread, ss_lowrc 85 C | 18.92 uA | 22.83 uA | +20.7% | 35% | +9.1% |

The model reads NF 0.29 dB low. *LNA pair core* (Noise) puts 0.20 to 0.26 dB of it in the wire resistance of the gate fingers, which the model leaves out, and the cascode gate feed is 74.9 ohm on the sized pair against 32.5 ohm on the first cut (`make input-path` on run T1). The flatness error is of the same size at every corner of run E0, which the guard covers.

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

- The current row, judged as the reference will bias the pair, is over by 86.1 uA with three sigma of mismatch (run Z1). Without the spread it is met (775.8 uA at ss_lowrc 85 C).
- With the reference's scaling, S11 at ff_highrc is -10.40 dB at -40 C and -10.09 dB at 85 C (run Z1). Both meet the row but not its guard, so the match is marginal once the benches are fed by the bias block.
- NF is 7.57 dB at ff 85 C after extraction (run T1), against a 5 dB row. The noise study takes it up.
