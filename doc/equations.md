# Design equations

misgm sizes the pair from its own gm/ID tables and from design equations of the circuit that is simulated. This note gives the tables, the equations, the noise-cancelling condition of the pseudo-differential pair and the x = 3 acceptance test, and it records how close each equation comes to ngspice.

## Runs

Every figure in this note names the run that made it. Runs T1, B1, E1 and X1 were made on commit "Settle the gate dividers together in the closed form, and test the equations against ngspice", and run L1 on commit "Write the garbled raw file inside its test", both with the first pair's sizes of `design/lna.sizes.toml`.

| run | what was run |
|---|---|
| T1 | `make lut` on two cores: 27 transistor tables and the passives at 15 corner points |
| B1 | `make bench-lut` on one core |
| L1 | `python3 -m pytest -s tests/test_lut.py` |
| E1 | `python3 study/equations_lna.py` at tt 27 C, ss 85 C, ff 85 C and ss -40 C |
| X1 | `python3 study/lna_x3.py` |

Runs T2, G1 and N2 were made later, with the CCC drawn as two units of the same capacitance.

| run | what was run | on |
|---|---|---|
| T2 | `taskset -c 0,1 make lut BUILD=scratch-folder`, two cores: 129.8 s of wall time for the 27 tables and 15 passive sets | commit "Open every unit of XCCP in the faults study, and test it" |
| G1 | `build/venv/bin/python study/cgg_check.py` | commit "Add the headroom, wiring-capacitance and gate-capacitance studies, test each noise share against ngspice, and test the worst S11 on a reactive point" |
| N2 | `build/venv/bin/python -m pytest -s tests/test_noise_shares.py` | the same commit |

Runs T3 and C1 were made with the charge rows and junction parts in the tables, on the sizes of the pair fed by its bias block.

| run | what was run |
|---|---|
| T3 | `misgm lut design/lut.toml` on one core: 27 tables, 4,494,528 DC points in 368.0 s of wall time |
| C1 | `build/venv/bin/python -m pytest -s tests/test_device_charges.py` on the tables of run T3 |
| C0 | the same test on the code and tables before the charge rows were added, where it fails |

## Tables

`misgm lut design/lut.toml --spec signoff/lna.limits.toml --out build/lut` builds one table for each device, process and row temperature of the specification. The passive corners change no transistor, so each process is built once (tt, ss and ff at -40, 27 and 85 C). Each table is one ngspice run that loads the models once. It holds every length of the plan at every body bias as separate instances, so one DC sweep of VGS and VDS covers the whole grid. The runs share the cores, one thread each, with a progress bar, and the raw files are read with spicelib.

| device | lengths (um) | finger |
|---|---|---|
| `nfet_01v8_lvt` | 0.15, 0.18, 0.25, 0.35, 0.5, 1, 2 | 4 of 3 um |
| `pfet_01v8` | 0.15, 0.25, 0.5, 1, 2 | 4 of 2 um |
| `pfet_01v8_lvt` | 0.35, 0.5, 1, 2 | 4 of 4 um |

The grid is VGS 0 to 1.35 V in 10 mV steps, VDS 0.05 to 1.35 V in 50 mV steps and VSB 0 to 0.7 V in 0.1 V steps, in magnitude for a PMOS. A table holds, per um of total width, ID, gm, gds, gmb, Cgg, Cgs, Cgd, Cdb and Csb, the source and drain rows Csg, Csd, Cdg and Cds of the charge model, and VTH and VDSAT. The capacitances are the physical ones. The intrinsic parts come from ngspice's charge derivatives, and the overlap and junction capacitances are added to them, because `@m[cgg]` leaves out the overlap. Run G1 shows it on one 10 um finger of `nfet_01v8_lvt` at L = 0.15 um, VGS 0.6 V and VDS 0.6 V, tt 27 C.

| Cgg (run G1) | fF | against `.ac` |
|---|---|---|
| `@m[cgg]` from `.op` | 6.46 | -44.5% |
| `@m[cgg]` with the overlaps cgso, cgdo and cgbo | 11.65 | +0.2% |
| gate current of `.ac` at 1 MHz | 11.63 | |
| table (4 fingers of 3 um) times W | 11.42 | -1.8% |
 The drain noise density at 0.9 GHz comes from `.noise` on every fifth VGS and every second VDS point. Each drain is sensed through its own 0 V source into a chain of unit transresistances, and ngspice reports each instance's share of the output noise.

A lookup interpolates with scipy, in log for a quantity that is positive over the whole table, so weak-inversion currents stay exact at the nodes. The noise is interpolated as gamma = S_id / (4 k T gm) and multiplied by the gm of the fine grid. `Table.vgs_for` inverts ID or gm/ID on their steady stretch up to the top of the sweep. A lookup refuses a point outside the table, a length that the kit does not model and a corner or temperature that the specification does not have. `misgm.lut.Library` refuses the kit name nokit. The same build measures the kit's poly resistors (end resistance and resistance per um) and the MIM capacitor (capacitance per um2 and its edge bias) at all five corners, with their own resistor and capacitor corners.

| check (run L1) | table | ngspice | error |
|---|---|---|---|
| gm, `nfet_01v8_lvt` L = 0.15 um, 0.6/0.6/0.1 V | 458.60 uS | 458.60 uS, `.op` | under 0.01% |
| gds, same point | 33.975 uS | 33.975 uS, `.op` | under 0.01% |
| Cgg, same point | 13.559 fF | 13.543 fF, `.ac` gate current | +0.12% |
| gm, 0.605/0.625/0.15 V, between grid points | 472.92 uS | 473.09 uS | -0.04% |
| Cgg, `pfet_01v8_lvt` L = 0.35 um | 29.475 fF | 29.301 fF | +0.59% |
| drain noise, `nfet_01v8_lvt` L = 0.15 um | 1.2989e-23 A2/Hz | 1.2989e-23 A2/Hz, one device on a 1 ohm noiseless load through a choke | under 0.01% |
| `res_high_po_2p85`, L = 2.4 um, tt 27 C | 416.6 ohm | 416.6 ohm in the first pair's `.op` | under 0.2% |

The tests in `tests/test_lut.py` hold these comparisons to 2%. Run T1 built the 27 tables and 15 passive sets, 4,230,144 DC points, in 85.3 s of wall time on two cores (49,619 points per second), and run T2 repeated it in 129.8 s (32,591 points per second). The two runs differ by half, so the tests and CI bound the tables by count, never by time.

### Charges and junctions

Past pinch-off the source takes its charge from the gate through Csg, which is well below the gate's own Cgs, and the drain through Cdg, well above Cgd. A model that puts Cgs and Cgd between the terminals as plain capacitors therefore loads the CG's source, which is the input pin, with too much capacitance. The CG's gate follows the pin in antiphase (alpha near 0.87), so the error is counted 1 + alpha times. `misgm.equations.Pair` keeps Cgs and Cgd in the gate's row and adds the rest of each source and drain row as transcapacitances to the body, which is AC ground for every device of the pair. The closed forms of *Circuit form* keep the plain capacitors.

The junction capacitances of a table carry the diffusions of its own 4 fingers, where the source area is 0.22 um2 per um of width. The CG's 40 fingers share their diffusions, so they have 0.15 um2 per um. The build therefore adds, at the first length of every body bias, one probe with doubled diffusion areas and one with doubled perimeters. From these the table holds each junction's capacitance per um2 of area and per um of perimeter, and `Table.device` moves Csb and Cdb from the table's diffusions to the device's own (`misgm.netlist.diffusion`, the formula of the schematic's `ad`, `as`, `pd` and `ps`). This holds for a table of any finger count, nf = 1 included. A table without these quantities is refused, so it must be rebuilt.

| CG at tt 27 C, 40 fingers (run C1) | table | ngspice `.op` |
|---|---|---|
| Cgs | 89.99 fF | 90.00 fF |
| Csg | 64.88 fF | 64.88 fF |
| Cdg | 54.08 fF | 54.08 fF |
| Cds | -27.35 fF | -27.35 fF |
| Csb | 45.67 fF (56.50 fF from the table's diffusions) | 45.65 fF |

`tests/test_device_charges.py` holds every capacitance of the CG, the cascode and the boost to 2% of ngspice, and the model's worst S11 over the band, at the schematic's own operating point at tt 27 C, to 0.1 dB of the sp bench. In run C1 the model gives -13.25 dB against the bench's -13.21 dB. In run C0, with plain Cgs and Cgd and the table's diffusions, it gave -13.02 dB.

### Benchmark

`make bench-lut` builds the reference table of `study/lut_bench.toml` on one core: `nfet_01v8_lvt` at L = 0.15, 0.25, 0.5 and 1 um, VGS 0 to 1.2 V in 10 mV steps, VDS 0 to 1.2 V in 50 mV steps, VSB 0 to 0.3 V in 0.1 V steps, tt 27 C, W = 10 um, with its noise subgrid. Run B1 built its 48,400 DC points in 1.4 s of wall time (34,698 points per second), ngspice's model loading included. It is a figure for comparison with other table builders on the same sweep, not a timed test.

## Paper's form

The reference paper (A Wide-band CMOS Low Noise Amplifier for LTE Application, Section 3, equations (1) to (4)) gives

Zin = (1/gm1,2)(1 + Zeq/rds1,2), gm1,2 = x gm, Zeq = (1 + Q^2)/gm3,4, Q = w L_int gm3,4

with matching at 1 + Zeq/rds = x, where gm = 1/R_inMatch. `misgm.equations` holds these as `zin_paper`, `gm_for_x`, `boosting_factor`, `zeq_paper` and `q_paper`. For the lossy inductor, R = w L / Q_L, Q = w L / (1/gm3 + R) and Zeq = (1/gm3 + R)(1 + Q^2) at the resonance of the L-match (`q_lossy`, `zeq_lmatch`). `zeq_network` gives Zeq of the whole network at node X, its own admittance beside the L branch into the cascode source, and it equals the L-match value at the resonant capacitance to 1e-6 in the tests.

## Circuit form

The circuit form describes the half that is simulated. The input pin of half P carries v, the opposite pin carries -v (the bench's ideal balun forces it), and each CG gate and cascode gate is driven from the opposite pin. The symbols are

| symbol | meaning |
|---|---|
| alpha | CG gate divider: vg1 = -alpha v through the CCC, with Cgs1 to the input and Cgd1 to X |
| beta | cascode gate divider: vg3 = -beta v through the CC, with Cgs3 to the cascode source and Cgd3 to the output |
| G | gm1 (1 + alpha) + gmb1 + gds1, the drive of the CG channel |
| G_X | G - jw Cgd1 alpha, the drive that reaches X |
| Z_L | R_L in parallel with 100 fF and the cascode's Cdb and Cgd |
| T3, G3 | the current into X from the cascode branch is T3 vg3 - G3 vx, with T3 = gm3/(1 + gds3 Z_L) + jw Cgs3 and G3 = (gm3 + gmb3 + gds3)/(1 + gds3 Z_L) + jw (Cgs3 + Csb3), each divided by 1 + G3 (R + jw L) through the inductor |
| Y_X | gds5 + jw (Cdb1 + Cgd1 + Cdb5 + Cgd5), node X apart from the CG channel and the cascode branch |
| D | G3 + Y_X + gds1 |
| Y_b | 1/R_in + jw (Csb1 + Cgs1 (1 + alpha) + C_CCC (1 - alpha) + C_CC (1 - beta)), the pin apart from the CG channel |

KCL at X and at the pin gives

Y_in = Y_b + G - gds1 (G_X - T3 beta)/D.

Without the coupling terms (alpha = beta = 0, no capacitance) the channel term is gm/(1 + Zeq/rds) with Zeq = 1/(G3 + Y_X), the paper's equation (1). The dividers depend on vx/v, vy/v and vo/v, which depend on them, so `input_admittance` settles them together in eight passes. The conductance form is 1/Re(Y_in), the series form is R_p / (1 + (w R_p C_p)^2) with C_p = Im(Y_in)/w, and the differential gain over the pins is

A = Z_L [T3 beta (Y_X + gds1) + G3 G_X] / D.

The flatness comes from A over the band, and the output pole is 1/(2 pi R_L C_out).

`misgm.equations.Pair` writes the same KCL at every node of both halves, with the balun and the 50 ohm source, and solves it as a linear system. It needs none of the closed form's settling, and its transfer functions give the hand noise sum: each device's drain noise from the tables at its operating point, each resistor at the circuit temperature, the input wiring when `r_series` is set, and the source at 290 K, with NF = 10 log10(1 + sum).

## Noise-cancelling condition

Let a noise current i_n flow through the CG channel of half P, from X to the pin. Half N sees it only through the pins, which the balun holds at v and -v. KCL at the two X nodes and at the balun gives

v = i_n (1 - gds1/D) / (2 (Y_in + 1/R_s))

and the part of the output current difference that i_n makes is (i_n G3 / D) rho, with

rho = 1 - [T3 beta (Y_X + gds1) + G3 G_X] (G3 + Y_X) / [G3 D (Y_in + 1/R_s)].

rho is the CG channel noise at the output relative to its value with the pins held. It vanishes when

beta T3 Y_X = G3 (Y_b + 1/R_s + jw Cgd1 alpha).

This is the noise-cancelling gain condition of the pair (`cancelling_beta`, `cancelling_residual`). The cascode-gate coupling cancels the CG noise only through node X, so the cascode must inject, through Y_X, the current that the source and the rest of the pin take. Y_X is almost all capacitance at 0.9 GHz, while the right-hand side is almost all the source conductance, so the beta that the condition asks for is complex and large. A capacitive divider gives a real beta below 1, so the CC can only trim rho.

| corner (run E1) | beta of the design | beta for cancelling | rho |
|---|---|---|---|
| tt 27 C | 0.853 + 0.061j | 1.45 - 3.71j | 0.680 |
| ss 85 C | 0.876 + 0.058j | 1.38 - 3.25j | 0.698 |
| ff 85 C | 0.854 + 0.053j | 1.52 - 4.24j | 0.729 |
| ss -40 C | 0.851 + 0.069j | 1.40 - 3.29j | 0.630 |

So about 70% of the CG channel noise current reaches the output on the first pair at every corner. This is why the CG channel is the largest contributor below. A larger real part of Y_X (a resistive or inductive node X, as the inter-cascode inductor gives) is what the condition needs.

## Against ngspice on the first pair

Run E1 reads the operating point of half P from ngspice's `.op` of `cells/lna.spice`, looks up each device in the tables at its VGS, VDS and VSB, and compares the equations with the bench's own `.ac` and `.noise` at 0.9 GHz. Each figure is compared like with like: the conductance form with the parallel resistance of `.ac`, and the series forms with the series Re(Zin) of `.ac`.

| figure (run E1) | tt 27 C | ss 85 C | ff 85 C | ss -40 C |
|---|---|---|---|---|
| Re(Zin), ngspice | 68.35 ohm | 73.52 ohm | 79.09 ohm | 57.06 ohm |
| Re(Zin), nodal model | -1.5% | -0.1% | -2.7% | +1.3% |
| Re(Zin), series form with C_in | -1.5% | -0.1% | -2.7% | +1.4% |
| parallel R, ngspice | 73.42 ohm | 79.72 ohm | 86.90 ohm | 60.14 ohm |
| parallel R, conductance form | -0.8% | +0.8% | -2.0% | +2.2% |
| Zin, paper's plain form | +38.6% | +43.3% | +55.3% | +30.6% |
| gain, ngspice | 17.54 dB | 17.74 dB | 14.49 dB | 20.44 dB |
| gain, nodal model | +0.10 dB | -0.07 dB | +0.27 dB | -0.22 dB |
| gain, closed form | +0.16 dB | 0.00 dB | +0.35 dB | -0.16 dB |
| flatness, ngspice | 1.23 dB | 1.60 dB | 1.01 dB | 1.44 dB |
| flatness, nodal model | +0.02 dB | +0.02 dB | +0.01 dB | +0.02 dB |
| NF, ngspice `.noise` | 5.51 dB | 6.22 dB | 7.26 dB | 3.84 dB |
| NF, hand noise sum | -0.04 dB | +0.01 dB | -0.13 dB | +0.05 dB |

The paper's plain form here is (1/(2 gm1 + gmb1))(1 + gds1/gm3). It leaves out the input resistor in parallel and every capacitance, and it is 31 to 55% high. The hand noise sum ranks the contributors as below (share of F - 1, run E1).

| contributor | tt 27 C | ss 85 C | ff 85 C | ss -40 C |
|---|---|---|---|---|
| CG devices | 1.514 | 1.999 | 2.289 | 0.908 |
| loads | 0.590 | 0.691 | 1.115 | 0.308 |
| boost devices | 0.175 | 0.191 | 0.330 | 0.095 |
| cascodes | 0.117 | 0.185 | 0.255 | 0.050 |
| input resistors | 0.124 | 0.128 | 0.168 | 0.087 |
| gate bias resistors | 0.008 | 0.008 | 0.011 | 0.005 |

`tests/test_equations.py` runs the tt 27 C comparison in CI and holds Re(Zin) and the parallel resistance to 15%, the gains to 1 dB, and flatness and NF to 0.5 dB. A 0.5 dB bound on NF cannot see a doubled share of a small contributor, so `tests/test_noise_shares.py` holds each share at tt 27 C within 30% of ngspice's own noise of the same devices in the `noise` bench (run N2). It does the same at ff_highrc 85 C, the worst NF point, with the layout allowance's wiring in both the model and the netlist (*Noise study*, Hand noise sum). Under the deliberate test bug `tests/faults/noise_share_doubled.patch`, which doubles the boost devices' drain noise in the hand sum, the test fails on the boost share alone, at both points.

| share of F - 1 at tt 27 C (run N2) | hand sum | ngspice | error |
|---|---|---|---|
| CG devices | 1.5136 | 1.5246 | -0.7% |
| loads | 0.5903 | 0.6038 | -2.2% |
| boost devices | 0.1746 | 0.1761 | -0.8% |
| cascodes | 0.1165 | 0.1233 | -5.5% |
| input resistors | 0.1242 | 0.1242 | 0.0% |
| gate bias resistors | 0.0079 | 0.0079 | +0.1% |
| F - 1 | 2.5271 | 2.5599 | -1.3% |

The replicas and their source resistors drive both halves alike, and their share of the differential output is below 1e-28. The cascode has the largest error. Its fingers are 2 um wide, while the `nfet_01v8_lvt` table is built from 3 um fingers and the kit bins its models by finger width, so the table reads a cascode of another bin. So `misgm size` draws the CG, the cascode and their replicas with the table's 3 um finger (*Sizing*), and the boost and its replica with the `pfet_01v8` table's 2 um.

## x = 3 study point

`lna_x3` is the pair with an inter-cascode inductor in each half, an ideal L in series with R = w L / Q_L at Q_L = 10. It lives in `study/`, is fed from ideal gate voltages, and is never signed off. `study/lna_x3.py` sizes it with `misgm.sizing.size_x3` at tt 27 C and 1.2 V:

1. Take R_match = R_s in parallel with minus R_in, so the CG branch alone carries the match, and set G = x / R_match.
2. Find the CG current and width at gm/ID = 18 and VDS = 0.25 V, settling its source voltage over R_in and alpha over its Cgs.
3. Let the boost source half of the CG current at gm/ID = 8, and size the cascode for the rest at gm/ID = 15 under a 400 ohm load.
4. Choose L for Re(Zin) = 50 ohm with the nodal model: the first crossing on a scan from 1 nH to 1 uH, then refined.

It writes `build/study/lna_x3/lna_x3.sizes.toml`, which misgm reads back and renders through `study/templates/`, and runs ngspice `.op` and `.ac` through the `ac` bench.

| x = 3 point (run X1) | value |
|---|---|
| CG | 55 fingers of 3 um, L = 0.15 um, 1034 uA a half, gm1 = 18.45 mS, rds1 = 605 ohm |
| cascode | 19 fingers of 2 um, L = 0.15 um, 517 uA, gm3 = 7.86 mS |
| boost | 31 fingers of 2 um of `pfet_01v8`, 517 uA |
| inductor | 184.4 nH with 104.3 ohm |
| Zeq of the whole network | 1176 + 454j ohm, so 1 + Re(Zeq)/rds1 = 2.95 |
| nodes, misgm against ngspice | input 0.155 / 0.154 V, X 0.405 / 0.401 V, cascode source 0.459 / 0.455 V, output 0.993 / 0.994 V |

| form (run X1) | Re(Zin) at 0.9 GHz | error against ngspice's 50.67 ohm |
|---|---|---|
| circuit form, nodal | 50.00 ohm | -1.3% |
| circuit form, closed | 50.00 ohm | -1.3% |
| paper's form with the lossy Q | 236.06 ohm | +366% |
| paper's plain form | 395.91 ohm | +681% |

The circuit form meets the 15% acceptance bar. The paper's forms assume that node X resonates with the L branch. At 0.9 GHz and these currents the inductor that the match needs is far from that resonance, so Zeq is set by the whole network, not by (1 + Q^2)/gm3. The inductor is also large, because rds1 is high at these currents and gm3 is low, so this point shows that x = 3 at 0.9 GHz needs about 2.1 mA of supply current for the pair and a 180 nH inductor. `tests/test_equations.py` runs the study in CI and fails when the circuit form is more than 15% from ngspice.
