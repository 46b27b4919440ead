# Noise study

Each half of the LNA pair adds the noise of its CG device (M1), its cascode (M3), its boost PMOS (M5), its load, its input resistor and its two gate bias resistors. Once the pair is laid out, the wiring from each pin to the CG sources and to the input resistor and the feeds from each coupling capacitor to its gates add noise of their own. The mirror masters and the bias block drive both halves alike, so the differential output rejects their noise.

misgm predicts F - 1 at 0.9 GHz with a hand noise sum. `study/equations_lna.py` builds the nodal model of both halves behind the balun from the gm/ID tables at the operating point that ngspice finds. Each noise source is referred to the differential output and divided by the output noise of the 50 ohm source at 290 K, which gives its share of F - 1. ngspice's `.noise` in the `noise` bench gives the same split device by device, and `study/noise_rank.py` sums it by instance.

## Runs

Every figure in this note names the run that made it. Both runs were made in a clean clone of commit "Hold the hand noise shares against ngspice at ff_highrc 85 C too, with the layout allowance's wiring in both the model and the netlist", with gm/ID tables whose record matches the table plan and builder of that commit.

| run | what was run |
|---|---|
| N0 | `build/venv/bin/python study/noise_rank.py CORNER TEMP` at each of the 5 corners and 3 row temperatures of the specification |
| N1 | `taskset -c 6,7 build/venv/bin/python -m pytest -v -s tests/test_noise_shares.py` |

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
