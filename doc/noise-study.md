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
| A0 | `study/attempt1.py search --plan` on a probe plan of 4 variants (CG length 0.15 and 0.18 um, boost share 0.08 with 5 fingers and 0.12 with 8) with 84 choices each; history, a working tree never committed |
| A1 | `taskset -c 2,3 build/venv/bin/python study/attempt1.py search`, exit status 0 |
| A2 | `taskset -c 2,3 build/venv/bin/python study/attempt1.py judge`, on the sizes of run A1 |
| A3 | the same with `--sizes design/lna.sizes.toml --out build/study/attempt1/design`, on the present pair |
| A4 | `build/venv/bin/python study/headroom.py all -40 --vdd 1.08`, with `--sizes study/attempt1/lna.sizes.toml` and without it |
| A5 | `build/venv/bin/python study/noise_rank.py ff_highrc 85` and `build/venv/bin/python study/equations_lna.py ff_highrc 85`, each with `--sizes study/attempt1/lna.sizes.toml` and without it |
| A6 | `taskset -c 2,3 build/venv/bin/python -m pytest -v tests/test_attempt1.py tests/test_docs.py tests/test_sizing.py` |
| A7 | `taskset -c 2,3 build/venv/bin/python study/attempt1.py search --plan` on a copy of the study plan with 10, 13, 16 and 20 cascode fingers and the best variant's values, with both CC values, on commit "Add attempt 1 of the noise study, the present topology searched wider" |

Runs A1 to A6 were made on cores 2 and 3 of this machine in the tree of commit "Add attempt 1 of the noise study, the present topology searched wider", before it was committed, with gm/ID tables whose record matches the table plan and builder of that commit. Only this note and one comment of `study/attempt1.py` were edited after the runs.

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

## A search fast enough for a frontier

A frontier takes one search a budget, so `misgm size` now solves every candidate of a search together as numpy arrays over candidates and corners (*Sizing*, Search speed). `tests/test_batch.py` holds the batched and the scalar model within 1e-9 on every figure at three candidates. `make bench-size` times one search of the design plan on one core against the four pair benches of one point in ngspice on the schematic.

| figure | run P1 of *Sizing* |
|---|---|
| candidate points judged | 20,580 in 32.8 s |
| points judged per second | 627.4 |
| ngspice, the four benches of one point | 1.065 s |
| ratio | 668, against the least of 500 |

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

## Attempt 1: the present topology, searched wider

This attempt keeps the pair as it is drawn and asks how far `misgm size` can take NF when it may move more than the CG fingers, the cascode fingers and the load. `study/attempt1.py search` reads the plan `study/attempt1.plan.toml`, a copy of the design's sizing plan with a wider `[search]` and a `[variants]` table. It writes each combination of the variant values over a copy of the plan, checks that copy as `misgm size` checks a plan, and runs the search on it, one variant a core. From the variants whose pick meets S11, gain, flatness and the headroom with their guards, and the guarded current budget, it keeps the pick with the least worst NF over the 15 corner points. It writes that pick's sizes file, netlists and search table to `study/attempt1/`, each marked as generated. `study/attempt1.py judge` then runs the sizes on the schematic.

The axes follow the model's noise ranking at ff_highrc 85 C of run D1 of *Sizing* (CG 58%, load 22%, boost 7%, cascode 5%, input resistor 3%, CG gate wiring 3%), since no ranking of the current frontier was available when the lists were chosen. That ranking (run F1) later put 16 cascode fingers first at 800 uA for the present values. Run A7 therefore searched the best variant again with 10, 13, 16 and 20 cascode fingers, and its pick stayed at 13 cascode fingers and 6.89 dB, so the cascode list does not cut the best point.

| axis | plan fields | values | ranked source it acts on |
|---|---|---|---|
| CG fingers (`[search]`) | nf of `[cg]` | 32 to 60 in steps of 4 | CG, through its inversion level, and the CG gate wiring |
| cascode fingers (`[search]`) | nf of `[cascode]` | 10, 13 | cascode |
| load (`[search]`) | l of `[load]` | 2.0 to 3.0 um in steps of 0.2 um | load |
| cg_length | l of `[cg]` and `[cg_replica]` | 0.15, 0.18, 0.25 um | CG |
| input_length | l of `[input]` | 1.6, 1.8 um | input resistor, and the current that S11 needs |
| ccc | w, l and units of `[ccc]` | 2 x 30 x 16.43 um, 2 x 30 x 30 um | CG, through the cross-coupled gate drive alpha |
| cc | w, l and units of `[cc]` | 1 x 22 x 22 um, 1 x 30 x 30 um | CG, through the cascode-gate drive beta |
| boost | boost_share of `[bias]`, nf of `[boost]` | 0.04 with 3 fingers, 0.08 with 5 fingers | boost, and the load's share of the current |

That is 48 variants of 96 choices each. A share of 0.12 with 8 fingers was left out because a first probe (run A0) found it 0.14 to 0.17 dB worse than 0.08 at both CG lengths tried, and over the current budget at 0.15 um.

Run the search and the judgement with:

```
taskset -c 2,3 build/venv/bin/python study/attempt1.py search
taskset -c 2,3 build/venv/bin/python study/attempt1.py judge
```

The search needs the gm/ID tables of `make lut` and took 24 min 50 s on two cores (run A1). The judgement takes about 35 s (run A2).

### The search

Every one of the 48 variants has a pick that meets the signed-off rows within the current budget (run A1). Their worst NF over the 15 points, in the model with the layout allowance, spans 6.89 to 7.34 dB. The variant that holds the design's own values picks the design's pair again (36 CG fingers, 13 cascode fingers, a 2.0 um load) at 7.25 dB, which checks the wider search against run D1 of *Sizing*. `study/attempt1/search.md` holds every variant's pick.

To see what each axis is worth, compare pairs of variants that differ in that axis alone. The table gives the change of the worst NF over the 24 such pairs (16 for the CG length), model with the layout allowance (run A1).

| change | mean (dB) | range (dB) |
|---|---|---|
| CCC from 2 x 30 x 16.43 um to 2 x 30 x 30 um | -0.14 | -0.22 to -0.10 |
| boost share from 0.08 (5 fingers) to 0.04 (3 fingers) | -0.15 | -0.25 to -0.12 |
| input resistor from 1.6 to 1.8 um | -0.04 | -0.07 to +0.07 |
| CC from 1 x 22 x 22 um to 1 x 30 x 30 um | -0.01 | -0.09 to +0.03 |
| CG length from 0.15 to 0.18 um | +0.09 | -0.01 to +0.13 |
| CG length from 0.15 to 0.25 um | +0.14 | +0.07 to +0.20 |

The larger CCC and the smaller boost share each buy about 0.15 dB. A longer CG costs NF in all but one pair, and at 0.25 um the worst point moves to ss 85 C. The CC and the input resistor are worth a few hundredths of a dB on average.

### The best point

The best pick has CG length 0.15 um, a 1.8 um input resistor, two CCC units of 30 x 30 um and one CC unit of 30 x 30 um a half, and a boost share of 0.04 with 3 boost fingers (run A1). The search picked 52 CG fingers, 13 cascode fingers and a 2.2 um load, with the CG replica sized for 10.21 uA at tt 27 C. The sizes are in `study/attempt1/lna.sizes.toml` and the netlists beside it.

| device | present pair (run D1 of *Sizing*) | attempt 1 (run A1) |
|---|---|---|
| XM1P, XM1N (CG) | 36 fingers of 3 um, L = 0.15 um | 52 fingers of 3 um, L = 0.15 um |
| XM3P, XM3N (cascode) | 13 fingers of 3 um | 13 fingers of 3 um |
| XM5P, XM5N (boost) | 5 fingers of 2 um, share 0.08 | 3 fingers of 2 um, share 0.04 |
| XRLP, XRLN (load) | L = 2.0 um | L = 2.2 um |
| XRINP, XRINN (input resistor) | L = 1.8 um | L = 1.8 um |
| CCC a half | 2 units of 30 x 16.43 um | 2 units of 30 x 30 um |
| CC a half | 1 unit of 22 x 22 um | 1 unit of 30 x 30 um |
| CG replica current at tt 27 C | 11.04 uA | 10.21 uA |

The model with the layout allowance gives 6.89 dB at ff_highrc 85 C, the worst of the 15 points, and 7.00 dB at ff_highrc 85 C and 1.08 V, the worst crossing. The present pair gives 7.25 and 7.35 dB there (run A1). The guarded current is 797.1 uA at ss_lowrc 85 C, 2.9 uA under the row.

### On the schematic

`study/attempt1.py judge` runs the sp, ac, noise and op benches on the schematic, fed by the bench copy of the bias block in `benches/dut.spice`, at the 15 corner points and at the plan's five supply crossings. Beside each figure it gives the model's, fed by its bias block and without wiring, as the schematic has none. The last NF column is the model with the layout allowance, which stands in for the extracted pair. The current row is judged at 1.2 V alone, and NF misses its 5 dB row wherever the table says nf.

Schematic / model (model less schematic), run A2:

| corner | temp (C) | VDD (V) | S11 (dB) | gain (dB) | flatness (dB) | NF (dB) | current (uA) | NF with allowance (dB) | misses |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.2 | -14.41 / -14.44 (-0.02) | 17.77 / 17.80 (+0.03) | 1.12 / 1.11 (-0.01) | 4.54 / 4.52 (-0.02) | 459.04 / 459.04 (-0.0%) | 4.77 | none |
| tt | 27 | 1.2 | -13.58 / -13.61 (-0.03) | 17.35 / 17.38 (+0.03) | 1.17 / 1.17 (-0.01) | 5.61 / 5.59 (-0.02) | 545.28 / 545.23 (-0.0%) | 5.87 | nf |
| tt | 85 | 1.2 | -13.02 / -13.05 (-0.03) | 17.14 / 17.17 (+0.04) | 1.23 / 1.22 (-0.01) | 6.40 / 6.38 (-0.02) | 623.55 / 623.50 (-0.0%) | 6.67 | nf |
| ss | -40 | 1.2 | -12.93 / -12.82 (+0.11) | 17.70 / 17.64 (-0.06) | 1.41 / 1.39 (-0.01) | 4.66 / 4.67 (+0.01) | 406.43 / 401.52 (-1.2%) | 4.93 | none |
| ss | 27 | 1.2 | -12.35 / -12.28 (+0.07) | 17.41 / 17.37 (-0.04) | 1.46 / 1.45 (-0.01) | 5.71 / 5.71 (+0.00) | 487.88 / 483.81 (-0.8%) | 6.00 | nf |
| ss | 85 | 1.2 | -11.91 / -11.86 (+0.05) | 17.24 / 17.22 (-0.02) | 1.53 / 1.52 (-0.01) | 6.49 / 6.49 (+0.00) | 559.88 / 556.31 (-0.6%) | 6.80 | nf |
| ff | -40 | 1.2 | -16.12 / -16.32 (-0.20) | 17.75 / 17.90 (+0.15) | 0.83 / 0.82 (-0.01) | 4.45 / 4.39 (-0.07) | 537.68 / 545.35 (+1.4%) | 4.62 | none |
| ff | 27 | 1.2 | -15.15 / -15.31 (-0.16) | 17.22 / 17.33 (+0.11) | 0.87 / 0.87 (-0.01) | 5.55 / 5.49 (-0.06) | 633.47 / 638.22 (+0.8%) | 5.75 | nf |
| ff | 85 | 1.2 | -14.52 / -14.64 (-0.12) | 16.99 / 17.08 (+0.09) | 0.92 / 0.91 (-0.01) | 6.34 / 6.28 (-0.06) | 724.69 / 727.55 (+0.4%) | 6.56 | nf |
| ss_lowrc | -40 | 1.2 | -17.18 / -17.07 (+0.11) | 18.11 / 18.05 (-0.06) | 0.88 / 0.87 (-0.01) | 4.39 / 4.39 (+0.00) | 549.43 / 542.81 (-1.2%) | 4.64 | none |
| ss_lowrc | 27 | 1.2 | -16.45 / -16.37 (+0.08) | 17.77 / 17.74 (-0.03) | 0.92 / 0.91 (-0.01) | 5.41 / 5.41 (-0.00) | 653.15 / 647.48 (-0.9%) | 5.69 | nf |
| ss_lowrc | 85 | 1.2 | -15.81 / -15.76 (+0.05) | 17.58 / 17.56 (-0.01) | 0.97 / 0.96 (-0.01) | 6.17 / 6.16 (-0.01) | 745.86 / 741.40 (-0.6%) | 6.45 | nf |
| ff_highrc | -40 | 1.2 | -12.18 / -12.37 (-0.19) | 17.35 / 17.51 (+0.16) | 1.33 / 1.32 (-0.01) | 4.72 / 4.65 (-0.07) | 399.09 / 405.01 (+1.5%) | 4.90 | none |
| ff_highrc | 27 | 1.2 | -11.44 / -11.56 (-0.12) | 16.87 / 16.98 (+0.11) | 1.39 / 1.38 (-0.01) | 5.85 / 5.79 (-0.06) | 474.90 / 478.51 (+0.8%) | 6.07 | nf |
| ff_highrc | 85 | 1.2 | -11.03 / -11.12 (-0.09) | 16.68 / 16.76 (+0.09) | 1.45 / 1.45 (-0.01) | 6.65 / 6.59 (-0.05) | 546.84 / 548.84 (+0.4%) | 6.89 | nf |
| ss_lowrc | -40 | 1.08 | -16.51 / -16.37 (+0.14) | 17.68 / 17.60 (-0.07) | 0.90 / 0.89 (-0.01) | 4.48 / 4.49 (+0.00) | 523.15 / 516.36 (-1.3%) | 4.74 | none |
| ss | -40 | 1.08 | -12.37 / -12.25 (+0.12) | 17.27 / 17.20 (-0.07) | 1.43 / 1.42 (-0.01) | 4.77 / 4.78 (+0.01) | 386.44 / 381.55 (-1.3%) | 5.06 | none |
| ff | 85 | 1.08 | -14.04 / -14.16 (-0.12) | 16.65 / 16.74 (+0.09) | 0.93 / 0.92 (-0.01) | 6.42 / 6.37 (-0.06) | 698.23 / 701.78 (+0.5%) | 6.65 | nf |
| ff_highrc | 85 | 1.08 | -10.67 / -10.76 (-0.09) | 16.32 / 16.41 (+0.09) | 1.47 / 1.46 (-0.01) | 6.75 / 6.70 (-0.05) | 525.91 / 528.29 (+0.5%) | 7.00 | nf |
| ff_highrc | -40 | 1.32 | -12.70 / -12.88 (-0.18) | 17.78 / 17.92 (+0.14) | 1.31 / 1.30 (-0.01) | 4.60 / 4.55 (-0.05) | 420.83 / 426.23 (+1.3%) | 4.79 | none |

The last five rows are the supply crossings. The worst of each figure, against the present pair on the same benches (run A3):

| figure | row | attempt 1 (run A2) | present pair (run A3) |
|---|---|---|---|
| S11, 15 points | at most -10 dB | -11.03 dB, ff_highrc 85 C | -10.90 dB, ff_highrc 85 C |
| S11, crossings | at most -10 dB | -10.67 dB, ff_highrc 85 C, 1.08 V | -10.51 dB, ff_highrc 85 C, 1.08 V |
| gain, 15 points | at least 14 dB | 16.68 dB, ff_highrc 85 C | 15.97 dB, ff_highrc 85 C |
| gain, crossings | at least 14 dB | 16.32 dB, ff_highrc 85 C, 1.08 V | 15.62 dB, ff_highrc 85 C, 1.08 V |
| flatness, 15 points | at most 2 dB | 1.53 dB, ss 85 C | 1.34 dB, ss 85 C |
| NF, 15 points | at most 5 dB | 6.65 dB, ff_highrc 85 C | 7.02 dB, ff_highrc 85 C |
| NF, crossings | at most 5 dB | 6.75 dB, ff_highrc 85 C, 1.08 V | 7.12 dB, ff_highrc 85 C, 1.08 V |
| NF, model with the allowance | at most 5 dB | 7.00 dB, ff_highrc 85 C, 1.08 V | 7.35 dB, ff_highrc 85 C, 1.08 V |
| supply current | at most 800 uA | 745.86 uA, ss_lowrc 85 C | 747.81 uA, ss_lowrc 85 C |

Every row but NF holds at every point and crossing. NF is 0.37 dB lower than the present pair's at the worst point. On the schematic it meets 5 dB at the five -40 C points at 1.2 V and at three crossings, where the present pair meets it at the same five points and two crossings. With the layout allowance the model keeps the attempt under 5 dB at all five -40 C points and the present pair at two (ff and ss_lowrc). The model is within 0.20 dB of S11, 0.16 dB of gain, 0.01 dB of flatness, 0.07 dB of NF and 1.5% of the current at every point.

### Current, headroom, area and the boost fault

The worst current corner of the schematic is ss_lowrc 85 C, where the specification's current_mismatch row is judged, so `judge` runs that row's 40 fixed-seed samples there with `signoff sim signoff/lna.toml op --corner ss_lowrc --schematic --samples 40 --at temp=85`, in a copy of the tree whose cells and bench include are the attempt's.

| figure | attempt 1 | present pair | run |
|---|---|---|---|
| supply current at ss_lowrc 85 C | 745.86 uA | 747.81 uA | A2, A3 |
| 40 mismatch samples there | 710.95 to 777.54 uA, mean 742.78 uA, sigma 16.40 uA | 711.39 to 780.21 uA, mean 744.73 uA, sigma 16.96 uA | A2, A3 |
| least VDS - VDSAT at -40 C and 1.08 V, pair | 0.109 V, XMR1 (CG replica) at ss_lowrc | 0.097 V, XMR1 at ss_lowrc | A4 |
| least VDS - VDSAT at -40 C and 1.08 V, pair and bias block | 0.085 V, XMNBST (boost sink) at ss_lowrc | 0.069 V, XMNBST at ss_lowrc | A4 |
| least VDS - VDSAT of the CG | 0.126 V at ss_lowrc | 0.125 V at ss_lowrc | A4 |
| MIM of the coupling capacitors, both halves | 5,400 um2 | 2,940 um2 | A2, A3 |
| boost_oversized (eight times the boost fingers, replica unchanged), most current | 756.62 uA at ss_lowrc 85 C (24 fingers) | 788.02 uA at ss_lowrc 85 C (40 fingers) | A2, A3 |

The MIM area is w x l x units of the CCC and the CC, both halves. The attempt adds 2,460 um2 of it. The present layout's bounding box is 10,873 um2 (run D1 of *Sizing*) against the 20,000 um2 stretch row, and the attempt has not been laid out, so its own area is not known. For the boost fault, `judge` multiplies the boost fingers of the sizes by the factor that `tests/faults/boost_oversized.patch` applies (from 5 to 40, eight) and runs the op bench at the 15 points. With 3 boost fingers the fault adds only 10.8 uA, so the current row cannot catch it, as with the present pair.

### Noise ranking at the worst point

ngspice's shares of F - 1 at ff_highrc 85 C on the schematic, summed over both halves, beside the hand noise sum of `study/equations_lna.py` at the same operating point (run A5):

| source | attempt 1, ngspice | attempt 1, model | present pair, ngspice | present pair, model |
|---|---|---|---|---|
| CG (XM1P, XM1N) | 2.282 (63.0%) | 2.233 | 2.468 (61.2%) | 2.415 |
| load (XRLP, XRLN) | 0.822 (22.7%) | 0.805 | 0.922 (22.8%) | 0.897 |
| cascode (XM3P, XM3N) | 0.204 (5.6%) | 0.193 | 0.174 (4.3%) | 0.166 |
| boost (XM5P, XM5N) | 0.154 (4.2%) | 0.150 | 0.310 (7.7%) | 0.302 |
| input resistor (XRINP, XRINN) | 0.152 (4.2%) | 0.152 | 0.152 (3.8%) | 0.152 |
| NF | 6.65 dB | 6.57 dB | 7.02 dB | 6.94 dB |

Halving the boost share halves the boost's noise. The CG's share falls by 8%, as the larger CCC raises alpha from 0.895 to 0.917. The larger CC raises beta from 0.874 to 0.931, but the cancelling condition asks for 1.28 - 1.88j at this point, so the residual of the CG noise at the output stays at 0.72 in both pairs (run A5). The CG and the load still make 86% of F - 1.

### What attempt 1 shows

Searched wider, the present topology gains 0.37 dB of NF on the schematic, and 0.36 dB over the 15 points and 0.35 dB at the worst crossing in the model with the layout allowance. It stays 1.65 dB over the 5 dB row at ff_highrc 85 C on the schematic. Neither lever that works has much left. The boost's whole share is now 0.154 of F - 1, worth 0.15 dB, and the CCC's gate drive alpha can only approach 1. The CG's own noise is cancelled only in part, because a capacitive divider cannot give the cascode-gate drive that the cancelling condition asks for. Reaching 5 dB therefore needs a change of topology, not of sizes.

The attempt's sizes are not the design's. Before they could be, the pair would need its layout, a new layout allowance (the present one was fitted at 40 CG fingers, and the attempt has 52), `make extracted` within its tolerances, and `make boost-sweep` for the boost patches.
