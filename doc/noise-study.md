# Noise study

Each half of the LNA pair adds the noise of its CG device (M1), its cascode (M3), its boost PMOS (M5), its load, its input resistor and its two gate bias resistors. Once the pair is laid out, the wiring from each pin to the CG sources and to the input resistor and the feeds from each coupling capacitor to its gates add noise of their own. The mirror masters and the bias block drive both halves alike, so the differential output rejects their noise.

misgm predicts F - 1 at 0.9 GHz with a hand noise sum. `study/equations_lna.py` builds the nodal model of both halves behind the balun from the gm/ID tables at the operating point that ngspice finds. Each noise source is referred to the differential output and divided by the output noise of the 50 ohm source at 290 K, which gives its share of F - 1. ngspice's `.noise` in the `noise` bench gives the same split device by device, and `study/noise_rank.py` sums it by instance.

## Runs

Every figure in this note names the run that made it. Runs N0 and N1 were made in a clean clone of commit "Hold the hand noise shares against ngspice at ff_highrc 85 C too, with the layout allowance's wiring in both the model and the netlist". Run F1 was made in a clone of commit 5b7d945, "Add the current frontier study: least worst NF of the pair against the supply budget for the T/R and the flat reference, with its 5 dB current and a schematic confirmation", with no change to its tracked files. Every run used gm/ID tables whose record matches the table plan and builder of its commit.

| run | what was run |
|---|---|
| N0 | `build/venv/bin/python study/noise_rank.py CORNER TEMP` at each of the 5 corners and 3 row temperatures of the specification |
| N1 | `taskset -c 6,7 build/venv/bin/python -m pytest -v -s tests/test_noise_shares.py` |
| F0 | the command of run F1 with `cascode_fingers = [8, 10, 13, 16, 20, 24]` in the frontier plan, in a working tree of commit c3bd9e0 that held an earlier form of the study (history, never committed) |
| F1 | `taskset -c 4,5,6,7 build/venv/bin/python study/frontier.py --lut build/lut --spec signoff/lna.limits.toml --allowance design/lna.allowance.toml`, the line that `make study` runs, with four searches at once |

## Hand noise sum

`tests/test_noise_shares.py` holds the model's share of F - 1 of each group within 30% of ngspice's share of the same devices. It compares two points. At tt 27 C the schematic is taken as drawn. ff_highrc 85 C is the worst NF point of the schematic, at 7.02 dB against 6.86 dB at ss 85 C, the next highest (run N0). There, both sides carry the layout allowance of `design/lna.allowance.toml` at the sized finger counts. Each half then has 1.885 ohm to the CG sources, 5.407 ohm to the input resistor, 23.56 ohm to the CG gates, 58.74 ohm to the cascode gates and 18 wiring capacitances.

The model takes the allowance as the sizing does. For ngspice, the test writes a netlist of the pair into its temporary folder in which each wiring resistance is a resistor of its own (RSERIES, RINPUT, RGCG and RGCAS of each half) and each wiring capacitance is a capacitor, placed on the nets where the model places them. The committed cells and benches are not changed. The resistors map to the groups as follows.

| group | resistors of each half |
|---|---|
| input wiring | RSERIES (pin to the CG sources) and RINPUT (pin to the input resistor) |
| CG gate wiring | RGCG |
| cascode gate wiring | RGCAS |

Note that the model folds the wiring to the input resistor into that resistor. Its share is split off in proportion to the resistance, which is exact for two resistors in series at one temperature.

The shares at tt 27 C, without wiring (run N1):

| group | model share | ngspice share | error |
|---|---|---|---|
| CG | 1.7620 | 1.7788 | -0.9% |
| cascode | 0.0931 | 0.0959 | -2.9% |
| boost | 0.2007 | 0.2022 | -0.7% |
| load | 0.7215 | 0.7255 | -0.6% |
| input resistor | 0.1486 | 0.1486 | -0.0% |
| gate bias resistors | 0.0078 | 0.0078 | -0.1% |
| F - 1 | 2.9337 | 2.9588 | -0.8% |
| NF | 5.95 dB | 5.98 dB | -0.03 dB |

The shares at ff_highrc 85 C, with the layout allowance (run N1):

| group | model share | ngspice share | error |
|---|---|---|---|
| CG | 2.4579 | 2.5114 | -2.1% |
| cascode | 0.2327 | 0.2449 | -5.0% |
| boost | 0.3116 | 0.3205 | -2.8% |
| load | 0.9403 | 0.9660 | -2.7% |
| input resistor | 0.1483 | 0.1484 | -0.0% |
| gate bias resistors | 0.0071 | 0.0071 | -0.1% |
| input wiring | 0.0183 | 0.0183 | -0.0% |
| CG gate wiring | 0.1358 | 0.1358 | -0.1% |
| cascode gate wiring | 0.0108 | 0.0109 | -1.3% |
| F - 1 | 4.2627 | 4.3633 | -2.3% |
| NF | 7.21 dB | 7.29 dB | -0.08 dB |

Every group is within 30% at both points, so no case is listed as a miss. The largest error is the cascode's -5.0% at ff_highrc 85 C. The replicas, the CG replica's degeneration and the bias block together stay under 1e-26 of F - 1 at both points. The wiring raises ngspice's NF at ff_highrc 85 C from 7.02 dB (run N0) to 7.29 dB, which is 0.33 more F - 1. The noise of the wiring resistors themselves is half of that (0.165), and the CG gate feed alone gives 0.136.

The test also applies the deliberate test bug `tests/faults/noise_share_doubled.patch`, which counts the boost drain noise twice in the hand sum, to a copy of the tree. The share test must then fail on the boost group alone at each point. In run N1 it failed on exactly those two cases, with the boost share at ff_highrc 85 C at 0.6232 against ngspice's 0.3205 (+94.5%).

## How much current the NF row needs

No sizing of the pair meets the 5 dB NF row within the 800 uA current rows. `study/frontier.py` shows how far the row is from the current. For each supply budget from 600 to 1000 uA in steps of 50 uA, it sets both current rows to that budget and runs one search of `misgm size` with the layout allowance. It does so twice, once with the present bias, whose reference scales as T/R, and once with an ideal flat reference that feeds the pair the tt 27 C reference current at every corner without mismatch. The flat reference is a model only and bounds what a better reference could give. Budgets above 800 uA are a study and are never signed off.

The searches use `study/frontier.plan.toml`, which is the design plan with wider search lists. The script refuses it when any other section differs from the design plan. It lists 24 to 64 CG fingers in steps of 4, 6, 8, 10, 13, 16, 20, 24 or 28 cascode fingers and a load of 1.6 to 3.0 um in steps of 0.2 um, which is 704 choices a search. One search of the T/R reference took 224 to 378 s in run F1, with four searches at once on four cores. The lists were widened until no pick within its budget sat on the end of a list. Run F0, with 8 to 24 cascode fingers, picked 8 at 850 and 950 uA, so 6 was added. In run F1 the best choice with 6 cascode fingers is 0.007 to 0.018 dB worse than the best with 8.

You can run the study with `make study`, or alone with the command of run F1. Give `--jobs` to set how many searches run at once, and `--reuse` to write the tables, plot and confirmation again from the searches kept in `build/study/frontier`. It writes the frontier to `study/frontier.csv`, the tables with the best five choices of every search to `study/frontier.md`, and the plot to `doc/frontier.svg`. These generated tables are titled Current frontier.

### T/R reference

The worst NF below is the greatest over the 15 corner points. The guarded current is the supply current with its 2% guard and 3 sigma of mismatch at the worst corner, which the search holds under the budget.

| budget (uA) | worst NF (dB) | at | CG / cascode fingers / load L (um) | CG replica at tt 27 C (uA) | supply at ss_lowrc 85 C (uA) | guarded (uA) | rows hold within the budget |
|---|---|---|---|---|---|---|---|
| 600 to 750 | 7.395 | ff_highrc 85 C | 40 / 28 / 1.8 | 10.47 | 713.0 | 778.9 | no |
| 800 | 7.200 | ff_highrc 85 C | 40 / 16 / 2.2 | 10.71 | 727.6 | 794.4 | yes |
| 850 | 6.944 | ff_highrc 85 C | 48 / 8 / 2.6 | 10.91 | 774.5 | 842.9 | yes |
| 900 | 6.779 | ff_highrc 85 C | 44 / 10 / 2.6 | 11.52 | 815.0 | 886.1 | yes |
| 950 | 6.620 | ff_highrc 85 C | 52 / 8 / 2.6 | 11.68 | 863.0 | 937.0 | yes |
| 1000 | 6.483 | ff_highrc 85 C | 52 / 10 / 2.4 | 12.11 | 907.9 | 984.3 | yes |

These are the figures of run F1. The supply current is highest at ss_lowrc 85 C at every budget. Under 800 uA no choice meets S11, gain, flatness and the headroom within the budget. The search then picks the choice that needs the least current, which is the same at all four budgets and draws a guarded 778.9 uA. It sits on the largest cascode count of the list. The same choice with 24 cascode fingers needs 782.2 uA, so more cascode fingers still lower the current that the other rows need, at a cost of 0.03 dB of NF. From 800 uA up the NF falls by 0.14 to 0.26 dB for every 50 uA.

The best counts move with the budget. The CG count of the pick rises from 40 at 800 uA to 52 at 950 and 1000 uA. Near the best count the NF changes little, and at 950 uA every count from 44 to 60 is within 0.025 dB of the best. From 850 uA up, 8 or 10 cascode fingers rank best, within 0.025 dB of each other. The load ranks best at 2.2 um at 800 uA and at 2.4 to 2.6 um above it. No choice with a 3.0 um load meets the rows at any budget. The generated Current frontier tables give the best five choices of every search and the least NF at each value of each list.

### Flat reference

| budget (uA) | result of the search |
|---|---|
| 600, 650 | no pick, and the first choice listed misses the 0.05 V headroom at -40 C and 1.08 V (XM1P at ss -40 C) |
| 700 | 64 / 13 / 2.2 at 10.68 uA, worst NF 7.708 dB at ss_lowrc 85 C, 12.7 uA over the budget |
| 750, 800, 850 | no pick, as no choice keeps the headroom (at best 0.050, 0.039 and 0.029 V, in XMR1 at ss -40 C) |
| 900, 950, 1000 | no pick, and the first choice listed fails because the model finds no operating point of the cascode replica at ss_lowrc -40 C |

These are the figures of run F1. The flat reference feeds the CG replica its tt 27 C current at -40 C too, where the T/R reference feeds less. The replica XMR1 and the CG device XM1P at ss -40 C and 1.08 V then run out of headroom at the currents that S11, gain and flatness need. At the higher budgets the replica current reaches the range where the model cannot solve the cascode replica at ss_lowrc -40 C, and the search counts such a choice as failed.

The one pick, at 700 uA, has a worse NF than the T/R pick at that budget (7.708 against 7.395 dB). With the flat reference the supply current is nearly the same at every point (551 to 658 uA), so the two 85 C points where the T/R reference feeds the most get less. At ss_lowrc 85 C the flat pick draws 550.5 uA against the 713.0 uA of the T/R pick, and that is where its NF is worst. With the headroom rule as it stands, the flat reference gives no bound on the NF.

### Current for 5 dB

The current for 5 dB is the budget at which the least worst NF first reaches 5.0 dB, interpolated linearly between the budgets either side. `tests/test_frontier.py` holds this interpolation.

| reference | current for 5 dB (run F1) |
|---|---|
| T/R | not reached by 1000 uA (6.48 dB at 1000 uA) |
| flat | not reached, with a pick at 700 uA alone (7.71 dB) |

![Worst NF against the supply budget, run F1 of Noise study](frontier.svg)

The plot shows both frontiers of run F1. Crosses mark the budgets at which the rows do not hold within the budget. The red line is the 5 dB NF row and the dotted line the 800 uA current rows.

### Against the schematic

Run F1 also wrote the sizes of the T/R picks at 700, 800 and 950 uA into `build/study/frontier/confirm`, rendered their netlists with the layout allowance's wiring as in the hand noise sum above, and ran the `noise` and `op` benches at the 15 points. Each ngspice run had one thread, with four runs at once.

| budget (uA) | pick | model worst NF (dB) | ngspice worst NF (dB) | at | largest NF error (dB) | largest supply error |
|---|---|---|---|---|---|---|
| 700 | 40 / 28 / 1.8 | 7.395 | 7.448 | ff_highrc 85 C | -0.073 | +1.43% |
| 800 | 40 / 16 / 2.2 | 7.200 | 7.253 | ff_highrc 85 C | -0.071 | +1.43% |
| 950 | 52 / 8 / 2.6 | 6.620 | 6.671 | ff_highrc 85 C | -0.062 | +1.30% |

ngspice confirms ff_highrc 85 C as the worst point of each pick. The model's NF is 0.05 to 0.07 dB under ngspice's at the worst point, and within 0.073 dB at every point. The model's supply current is within 1.43% of ngspice's at every point. At ss_lowrc 85 C, where the current rows bind, it is 0.6% under ngspice's, within the 2% current guard. The pick at 800 uA in detail:

| corner | temp (C) | model NF (dB) | ngspice NF (dB) | model supply (uA) | ngspice supply (uA) |
|---|---|---|---|---|---|
| tt | -40 | 5.025 | 5.050 | 452.2 | 452.1 |
| tt | 27 | 6.172 | 6.197 | 537.0 | 537.0 |
| tt | 85 | 7.001 | 7.026 | 614.3 | 614.2 |
| ss | -40 | 5.172 | 5.171 | 395.3 | 400.0 |
| ss | 27 | 6.281 | 6.286 | 476.4 | 480.4 |
| ss | 85 | 7.095 | 7.102 | 548.4 | 551.7 |
| ff | -40 | 4.889 | 4.960 | 538.0 | 530.7 |
| ff | 27 | 6.069 | 6.133 | 629.3 | 624.6 |
| ff | 85 | 6.910 | 6.967 | 717.6 | 714.5 |
| ss_lowrc | -40 | 4.918 | 4.926 | 532.3 | 538.5 |
| ss_lowrc | 27 | 6.004 | 6.016 | 635.1 | 640.5 |
| ss_lowrc | 85 | 6.794 | 6.812 | 727.6 | 731.9 |
| ff_highrc | -40 | 5.132 | 5.202 | 401.0 | 395.4 |
| ff_highrc | 27 | 6.344 | 6.405 | 473.6 | 470.0 |
| ff_highrc | 85 | 7.200 | 7.253 | 543.2 | 541.1 |

The generated Current frontier tables hold the same comparison for the picks at 700 and 950 uA.
