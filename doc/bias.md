# Bias block

`lna_bias` biases the LNA pair from a beta-multiplier reference whose core runs in weak inversion, so that its current goes as n VT ln(K)/R, proportional to T/R and free of mobility. A PMOS mirror copies the reference into the pair's CG replica, and a distribution mirror of NMOS units sinks the boost replica's current and the current that holds the cascode gate below VDD. A start-up injector pulls the core out of its zero-current state and is held off by a detector once the core runs. Two test copies leave the block as NMOS sinks, ITEST from the distribution mirror and IREF from the reference leg.

`misgm size` sizes the block with the pair from the gm/ID tables, and `misgm netlist` renders `cells/lna_bias.spice` from `templates/lna_bias.spice.j2` and the sizes file. The block has no layout yet. Until it is laid out inside `lna`, every bench of the pair feeds the pair from a copy of the same schematic, which `benches/dut.spice` holds under the name `bench_bias`, so the pair is still judged on its extracted layout.

## Ports

| port | direction | note |
|---|---|---|
| VDD, VSS | supply | VSS is the only net that taps the substrate |
| IBCG | output | current into the pair's CG replica, which sets the CG gates |
| IBCAS | output | the cascode gates' bias, VDD less the drop of a copy in a resistor |
| IBBST | output | current out of the pair's boost replica, which sets the boost gates |
| ITEST, IREF | output | test copies as NMOS sinks, not used in operation |
| ISTART | input | source of the start-up injector, tied to VSS in use; the `line` bench reads the injector's current through it |

## Runs

Every figure in this note names the run that made it. Runs D1, O3, O4, C2, H4, M5 and M6 were made on two cores (6 and 7) of this machine, in a clean clone of commit "Name the run behind the input resistor's length, and give its value at tt 27 C", and describe the block as it is. The runs of earlier sizes, and the runs made on trees that were never committed, are listed under History.

| run | what was run | on |
|---|---|---|
| D1 | `make`: the tables, `misgm size`, the netlists, the layout, `signoff run signoff/lna.toml` and `make input-path extracted mirror-spread` (run D1 of *Sizing*) | a clean clone of commit "Name the run behind the input resistor's length, and give its value at tt 27 C" |
| O3 | `build/venv/bin/python -m pytest -q -s tests/test_bias_op.py tests/test_sizing.py -k "bias_op or against_ngspice"`, the model against `.op` of the `op` bench at tt 27 C and 1.2 V and at ss -40 C and 1.08 V | the same commit |
| O4 | the solve of `misgm.reference.resistor_length` without its rounding (43.6802 um), and `misgm.reference.current` at the rounded 43.68 um (2.00001 uA), at tt 27 C on the plan's `[reference]`, called from `build/venv/bin/python -c` | the same commit |
| C2 | `build/venv/bin/python study/bias_cores.py` | the same commit |
| H4 | `build/venv/bin/python study/headroom.py all -40 --vdd 1.08` | the same commit |
| M5, M6 | `build/venv/bin/python study/reference_mismatch.py`, with 40 samples and with `--samples 200` | the same commit |

## Circuit

| devices | kit device | size (sizes file, run D1) | role |
|---|---|---|---|
| XMN1 | nfet_01v8_lvt | 4 fingers of 12 um, L = 2 um | unit diode of the core |
| XMN2 | nfet_01v8_lvt | 64 fingers of 12 um, L = 2 um | degenerated device, K = 16 |
| XRREF | res_high_po_0p35 | L = 43.68 um | the core's resistor, 2.0 uA in its branch at tt 27 C |
| XMP1, XMP2 | pfet_01v8_lvt | 16 fingers of 8 um, L = 4 um | the core's PMOS mirror, its diode on the degenerated side |
| XMPCG | pfet_01v8_lvt | 88 fingers of 8.03 um, L = 4 um | CG replica feed, 11.07 uA at tt 27 C |
| XMPD, XMND | pfet_01v8_lvt, nfet_01v8_lvt | as XMP1 and XMN1 | distribution mirror |
| XRCAS, XMNCAS | res_high_po_0p35, nfet_01v8_lvt | L = 32.05 um; as XMN1 | cascode gate, VDD less the copy's drop in XRCAS |
| XMNBST | nfet_01v8_lvt | 14 fingers of 12.11 um, L = 2 um | boost replica sink, 7.26 uA at tt 27 C |
| XMNT, XMNR | nfet_01v8_lvt | as XMN1 | ITEST and IREF |
| XMSP | pfet_01v8 | 1 finger of 0.42 um, L = 2 um | start-up pull-up, gate on VSS |
| XMSD | nfet_01v8_lvt | 16 fingers of 12 um, L = 2 um | start-up detector, gate on the core's NMOS gate |
| XMSI | nfet_01v8 | 1 finger of 1 um, L = 1 um | start-up injector, pulls the PMOS gate down |

The plan fixes the core's devices, the mirror's and the start-up's, and misgm sizes the rest from the tables. It sets the core's resistor for 2 uA at tt 27 C, trims each copy's finger width to its current, sets the cascode-gate resistor for an 80 mV drop at the current that the copy carries at tt 27 C with its drain 80 mV below VDD, and gives the detector enough units of the core's density to carry four times the pull-up's most current at 1.32 V at every corner.

The 2 uA is the current of the resistor's branch (XMN2 and XRREF), which carries 2.000 uA in the model and 1.9996 uA in `.op` at tt 27 C (run O3), and rounding the length to 0.01 um moves it by under 0.001% (run O4). The unit diode XMN1, which runs C1 and C2 read, carries 2.7% more (2.055 uA in the model and in `.op`, run O3) because the mirror's copy XMP2 feeds it at a VSD of 0.80 V while its diode XMP1 sits at 0.45 V, and the 2.070 uA of run C1 is that branch on the earlier sizes (XRREF at 43.35 um), whose resistor branch carried 2.015 uA in `.op` (run O1).

These choices follow from the corners:

- The core's unit carries about 2 uA over 48 um of width at L = 2 um, deep in weak inversion, so its current scales as T/R. K = 16 raises the drop across the resistor, which divides the core's threshold offsets, by ln 16 over ln 8, a third more than K = 8.
- At ss -40 C and 1.08 V the cascode gate must sit within about 75 mV of VDD, so no PMOS fits between it and VDD. XRCAS and XMNCAS hold it at VDD less a PTAT drop, since the copy goes as T/R and XRCAS as R. The pair's old cascode replica is now the cascode of the CG replica, its gate on IBCAS, so that the CG replica's drain sits near X as the CG's does. In run Q0 (history, a first draft of the block on a tree never committed) the CG current over its replica's ranged from 31.25 to 37.67 over the corners without that cascode, and from 37.61 to 40.84 with it.
- The boost gate sits at 0.123 V at ss -40 C and 1.08 V (run H4). XMNBST runs at the core's density, where VDSAT is 33 mV, so it stays saturated with 90 mV to spare.
- The CG replica's source resistor is of the input resistor's width (`res_high_po_2p85`) and drops what the input resistor drops at a 40:1 current ratio, so the two track over corners. It is 7 pieces in series, as the layout draws it. The replica has 8 fingers at a fifth of the CG's current density, which cuts its threshold spread to a third of one finger's.
- The PMOS mirror is 4 um long. In run L0 (history, an earlier sizing's schematic on a tree never committed) the line change at ss -40 C was 9.00% with the mirror at L = 2 um and 5.91% at L = 4 um. The tables cover `pfet_01v8_lvt` at 4 um for it. The core has no cascode, since the longer mirror alone meets the line row with 3.7% to spare at its worst (run D1).

## The block's figures against .op

The header of `cells/lna_bias.spice` and the sizing report state misgm's figures for the block at tt 27 C and 1.2 V, with the pair's model on its feeds. `tests/test_bias_op.py` holds each of them, and every branch current and node voltage of the model, against `.op` of the `op` bench, which feeds the pair from the block. It allows 2% on a current and 5 mV on a voltage, so a copy 20% off fails, as does the 98 mV drop of run O1.

| figure | model (run O3) | .op (run O3) | error |
|---|---|---|---|
| resistor branch (XMN2) | 2.000 uA | 1.9996 uA | +0.02% |
| unit branch (XMN1) and distribution diode (XMND) | 2.055 uA | 2.0546 uA | +0.02% |
| CG replica feed (XMPCG) | 11.067 uA | 11.066 uA | +0.01% |
| boost replica sink (XMNBST) | 7.265 uA | 7.264 uA | 0.00% |
| cascode-gate copy (XMNCAS) | 2.436 uA | 2.4352 uA | +0.01% |
| ITEST and IREF (XMNT, XMNR) at 1.2 V | 2.477 uA | 2.4771 uA | +0.01% |
| start-up pull-up (XMSP) | 0.663 uA | 0.6633 uA | 0.00% |
| cascode gate below VDD | 80.0 mV | 80.00 mV | 0.0 mV |
| GN, GP, SRC, GD | 0.4024, 0.7503, 0.0888, 0.4024 V | the same | under 0.1 mV |
| IBCG, IBBST | 0.7232, 0.4056 V | 0.7233, 0.4056 V | 0.1 mV at most |

The sizing report of run D1 and the header of `cells/lna_bias.spice` state the same currents to their printed digits.

Before the mends of run Z3 the header stated the plan's targets (run Z2), and the model read the copies from tables of other finger widths. Run O1 gave that earlier block on the `mirror` bench's ports (IBCG at 0.75 V, IBBST at 0.3 V, IREF and ITEST at 0.6 V).

| figure | header (run Z2) | old model | .op (run O1) |
|---|---|---|---|
| resistor branch | 2.0 uA | 2.000 uA | 2.015 uA |
| unit branch | 2.0 uA | 2.000 uA | 2.070 uA |
| CG replica feed | 10.37 uA | 10.38 uA | 10.45 uA |
| boost replica sink | 6.64 uA | 6.62 uA | 6.68 uA |
| cascode-gate copy | 2.0 uA | 2.385 uA | 2.444 uA |
| cascode gate below VDD | 80 mV (plan) | 95.4 mV | 97.8 mV |
| IREF at 0.6 V | | 2.092 uA | 2.177 uA |
| start-up pull-up | | 0.331 uA | 0.663 uA |

Three errors were at work. The cascode-gate copy has its drain near VDD and its diode at one VGS, so channel-length modulation raises its current by about a fifth over the diode's (2.444 over 2.070 uA in run O1). The sizing now sets XRCAS for the copy's own current at tt 27 C with its drain at the plan's 80 mV below VDD, which took it from 39.24 to 32.05 um. The PMOS mirror's copy into the unit diode sits at 0.80 V against its diode's 0.45 V, so the unit branch carries 2.7% more than the resistor branch, which the reference model now solves for. And the tables were drawn at other finger widths than the block's devices, which the next section covers. IREF at 0.6 V reads 5.2% above the core's resistor current for the same reason as the cascode-gate copy, and the model now reads it at its own VDS too.

## The reference model over corners

The kit's models move with the finger width. In run W1, at VGS = VDS = 0.4 V and L = 2 um, a `nfet_01v8_lvt` of 12 um fingers carries 1.29, 1.19 and 1.13 times the current per um of one of 3 um fingers at tt -40, 27 and 85 C. A `pfet_01v8_lvt` of 8 um fingers at L = 4 um carries 0.76, 0.82 and 0.89 times that of 4 um fingers, and the start-up pull-up (`pfet_01v8`, 0.42 um) 3.3, 2.0 and 1.6 times that of 2 um fingers. The tables had been built at 3, 4 and 2 um fingers only. In the beta multiplier a shift of the threshold with width cancels between the two core devices, but the slope factor and the body effect do not, and their change with temperature tilted the model's current against temperature.

`design/lut.toml` now adds tables at 12 um for `nfet_01v8_lvt`, 8 um for `pfet_01v8_lvt` and 0.42 um for `pfet_01v8`, over the lengths that the block uses, and misgm reads each device from the table whose finger width is nearest its own in ratio. The pair's devices keep the base tables, which match their fingers. The second cause was the mirror's VSD, which the model had taken as equal in both branches.

The table gives the model's resistor current against `.op` of the core alone (the circuit of `study/reference_scaling.py`, XRREF at 43.35 um), before the mends (run T1), with one mend each (runs T2 and T3, history, made on working trees that were never committed) and with both (run T4). These runs are history that explains the model's present form.

| corner | temp (C) | .op (uA, run T1) | error, run T1 | tables at the block's widths (run T2, history) | mirror VSD (run T3, history) | both (run T4) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.709 | +0.79% | -0.71% | +1.43% | 0.00% |
| tt | 27 | 2.015 | -0.76% | -1.08% | +0.20% | +0.02% |
| tt | 85 | 2.280 | -1.54% | -1.28% | -0.31% | +0.01% |
| ss | -40 | 1.516 | +1.38% | -0.32% | +1.71% | +0.03% |
| ss | 27 | 1.799 | -0.45% | -0.84% | +0.31% | -0.02% |
| ss | 85 | 2.041 | -1.27% | -1.11% | -0.27% | -0.03% |
| ff | -40 | 1.984 | +0.32% | -0.88% | +1.22% | +0.11% |
| ff | 27 | 2.326 | -1.04% | -1.19% | +0.14% | +0.07% |
| ff | 85 | 2.626 | -1.79% | -1.49% | -0.27% | +0.08% |
| ss_lowrc | -40 | 2.068 | +1.60% | -0.26% | +1.84% | -0.02% |
| ss_lowrc | 27 | 2.436 | -0.20% | -0.72% | +0.43% | -0.04% |
| ss_lowrc | 85 | 2.755 | -1.08% | -0.95% | -0.21% | -0.03% |
| ff_highrc | -40 | 1.456 | +0.09% | -1.05% | +1.16% | +0.12% |
| ff_highrc | 27 | 1.719 | -1.30% | -1.36% | +0.06% | +0.09% |
| ff_highrc | 85 | 1.947 | -2.02% | -1.68% | -0.28% | +0.07% |

The finger width took most of the slope out, and the mirror's VSD the offset of about 1% that remained. The resistor's temperature coefficient was not at fault, since the tables measure it at every corner and temperature and the model's resistance matched `.op` to the ohm at tt 27 C. With both mends the unit branch is within 0.15% as well. `tests/test_reference.py` holds both branches of the sized core (XRREF at 43.68 um) within 1% of `.op` at -40 and 85 C at every corner, where the old model was 1.6% high at ss_lowrc -40 C and 2.0% low at ff_highrc 85 C. The pull-up's current, now read at its own width, is twice what the model had, so the detector has 16 fingers in place of 12 to keep its margin of four (run Z3). On the present sizes (XRREF at 43.68 um) the model's resistor current is within 0.12% of `.op` of the core alone at every corner and temperature, and its ratio to the tt 27 C current within 0.09% (run R2 of *Sizing*). At tt 27 C the core alone carries 1.9995 uA in `.op` against the model's 2.0000 uA.

## Reference and supply current over corners

Run C2 runs the `op` bench on the schematic of the pair and its bias block at every corner and temperature, for the chosen core and for a strong-inversion core of the planning probes (one 1 um finger at L = 2 um, 1:4, its resistor set for the same current at tt 27 C). The core's current is read in its unit diode XMN1 (Circuit), and the ratios are over each core's value at tt 27 C.

| corner | temp (C) | weak core (uA) | ratio | supply (uA) | strong core (uA) | ratio | supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.724 | 0.839 | 462.0 | 1.662 | 0.784 | 450.5 |
| tt | 27 | 2.055 | 1.000 | 548.1 | 2.119 | 1.000 | 585.7 |
| tt | 85 | 2.341 | 1.139 | 626.6 | 2.440 | 1.152 | 678.8 |
| ss | -40 | 1.518 | 0.739 | 406.4 | 1.473 | 0.695 | 401.4 |
| ss | 27 | 1.823 | 0.887 | 489.1 | 1.878 | 0.886 | 523.0 |
| ss | 85 | 2.084 | 1.014 | 562.3 | 2.155 | 1.017 | 603.9 |
| ff | -40 | 2.015 | 0.981 | 545.4 | 1.953 | 0.922 | 534.7 |
| ff | 27 | 2.383 | 1.160 | 638.3 | 2.504 | 1.182 | 696.8 |
| ff | 85 | 2.714 | 1.321 | 727.6 | 2.914 | 1.375 | 817.5 |
| ss_lowrc | -40 | 2.063 | 1.004 | 549.0 | 2.258 | 1.066 | 638.4 |
| ss_lowrc | 27 | 2.459 | 1.197 | 653.8 | 2.948 | 1.391 | 858.2 |
| ss_lowrc | 85 | 2.800 | 1.363 | 747.8 | 3.445 | 1.626 | 1015.4 |
| ff_highrc | -40 | 1.487 | 0.724 | 405.0 | 1.304 | 0.615 | 346.1 |
| ff_highrc | 27 | 1.771 | 0.862 | 478.9 | 1.634 | 0.771 | 437.5 |
| ff_highrc | 85 | 2.026 | 0.986 | 549.4 | 1.876 | 0.885 | 504.4 |

The weak core spans 0.72 to 1.36 times its tt current, and the supply 1.85 times from its least to its most. The strong core spans 0.62 to 1.63 times, and the supply 2.93 times, because its current goes as 1/(mu R^2) and the resistor's spread counts twice. At ff_highrc -40 C the strong core's block draws 0.34 of what it draws at ss_lowrc 85 C (346.1 over 1015.4 uA), and the weak core's 0.54 (405.0 over 747.8 uA), so under one current budget the weak core leaves the pair 1.6 times more current at its leanest corner. The schematic holds the weak core.

The supply figures are of the schematic pair. After RC extraction the pair draws 726.47 uA at ss_lowrc 85 C (run D1).

## Headroom

At ss -40 C and 1.08 V, every device of the block and of the pair stays saturated (run H4, ngspice `.op` of the schematic). misgm's own margins at that point are within 4 mV of these (run O3), and `tests/test_sizing.py` holds them within 20 mV.

| device | role | VDS (V) | VDSAT (V) | VDS - VDSAT (V) |
|---|---|---|---|---|
| XMN1 | reference_unit | 0.463 | 0.033 | 0.430 |
| XMN2 | reference_degenerated | 0.362 | 0.030 | 0.332 |
| XMP1 | reference_mirror | 0.648 | 0.046 | 0.602 |
| XMP2 | reference_mirror | 0.617 | 0.046 | 0.571 |
| XMPCG | cg_feed | 0.291 | 0.046 | 0.245 |
| XMPD | reference_mirror | 0.617 | 0.046 | 0.571 |
| XMND | reference_unit | 0.463 | 0.033 | 0.430 |
| XMNCAS | cascode_sink | 1.019 | 0.033 | 0.986 |
| XMNBST | boost_sink | 0.123 | 0.033 | 0.090 |
| XMR1 (pair) | cg_replica | 0.154 | 0.042 | 0.112 |
| XMR3 (pair) | cascode_replica | 0.515 | 0.058 | 0.457 |
| XMR5 (pair) | boost_replica | 0.956 | 0.106 | 0.850 |
| XM1P (pair) | cg | 0.197 | 0.054 | 0.144 |

The cascode gate sits at 1.019 V, 61 mV below VDD, and the CG gate at 0.789 V (run H4). The least margin at this corner is the boost sink's 90 mV. The test copies XMNT and XMNR run at their bench's port voltage, and the start-up devices are off.

The headroom is judged at every corner at -40 C and 1.08 V, in `misgm size` and in `study/headroom.py all -40 --vdd 1.08`, because the least margin moves between corners. Run H4 is one `.op` a corner of the present pair with its block. It gives VDS - VDSAT in V, one device of each pair of halves:

| device | tt | ss | ff | ss_lowrc | ff_highrc | least at |
|---|---|---|---|---|---|---|
| XM1P | 0.178 | 0.144 | 0.219 | 0.125 | 0.236 | ss_lowrc |
| XM3P | 0.571 | 0.612 | 0.517 | 0.615 | 0.515 | ff_highrc |
| XM5P | 0.671 | 0.710 | 0.621 | 0.709 | 0.622 | ff |
| XMR1 | 0.146 | 0.112 | 0.183 | 0.097 | 0.196 | ss_lowrc |
| XMR3 | 0.383 | 0.457 | 0.296 | 0.477 | 0.277 | ff_highrc |
| XMR5 | 0.786 | 0.850 | 0.713 | 0.855 | 0.708 | ff_highrc |
| XMN1 | 0.414 | 0.430 | 0.399 | 0.439 | 0.390 | ff_highrc |
| XMN2 | 0.406 | 0.332 | 0.478 | 0.316 | 0.495 | ss_lowrc |
| XMP1 | 0.522 | 0.602 | 0.443 | 0.613 | 0.433 | ff_highrc |
| XMP2 | 0.583 | 0.571 | 0.591 | 0.556 | 0.607 | ss_lowrc |
| XMPCG | 0.277 | 0.245 | 0.315 | 0.226 | 0.335 | ss_lowrc |
| XMPD | 0.583 | 0.571 | 0.591 | 0.556 | 0.607 | ss_lowrc |
| XMND | 0.414 | 0.430 | 0.399 | 0.439 | 0.390 | ff_highrc |
| XMNCAS | 0.983 | 0.986 | 0.980 | 0.984 | 0.982 | ff |
| XMNBST | 0.145 | 0.090 | 0.208 | 0.069 | 0.228 | ss_lowrc |

The boost sink has the least margin, 69 mV at ss_lowrc, where misgm's model gives 72 mV (run D1). Every device keeps the 50 mV of the plan at every corner.

## Line, start-up and mirror on the schematic

The sign-off runs the bias block's benches on its schematic (run D1). On the sizes of run Z2, `signoff sim ... --schematic` gave the sign-off's figures to the printed digit (runs B1 and B2). The `line` bench sweeps the supply from 1.08 to 1.32 V with IREF and ITEST held at 0.6 V and reads the injector's current through ISTART. The `startup` bench ramps the supply from 0 V in 1 us and in 1 ms with `uic`, integrates by Gear, and divides the smaller settled current, the mean over the 50 us that end 0.5 ms after the slow ramp ends, by the `.op` current.

| corner | temp (C) | iref_change_pct (%) | startup_leak_pct (%) | iref_ratio, 1.08 V | iref_ratio, 1.32 V |
|---|---|---|---|---|---|
| tt | -40 | 5.93 | 3.3e-09 | 1.0000001 | 1.0000002 |
| tt | 27 | 4.58 | 1.5e-06 | 1.0000002 | 0.9999998 |
| tt | 85 | 3.83 | 4.5e-05 | 0.9999998 | 0.9999999 |
| ss | -40 | 6.34 | 1.5e-09 | 1.0000001 | 0.9999997 |
| ss | 27 | 4.85 | 8.2e-07 | 0.9999999 | 1.0000001 |
| ss | 85 | 4.03 | 2.8e-05 | 1.0000000 | 1.0000002 |
| ff | -40 | 5.52 | 6.6e-09 | 1.0000001 | 1.0000000 |
| ff | 27 | 4.32 | 2.5e-06 | 1.0000000 | 0.9999999 |
| ff | 85 | 3.62 | 6.8e-05 | 1.0000000 | 1.0000001 |
| ss_lowrc | -40 | 6.11 | 1.1e-09 | 1.0000000 | 0.9999999 |
| ss_lowrc | 27 | 4.68 | 5.9e-07 | 0.9999998 | 0.9999999 |
| ss_lowrc | 85 | 3.89 | 2.0e-05 | 0.9999999 | 0.9999999 |
| ff_highrc | -40 | 5.75 | 9.4e-09 | 1.0000003 | 1.0000000 |
| ff_highrc | 27 | 4.48 | 3.5e-06 | 0.9999997 | 0.9999999 |
| ff_highrc | 85 | 3.75 | 9.5e-05 | 1.0000001 | 1.0000000 |

The rows allow 10%, 1% and 0.9. The line change is largest cold, at 6.34% at ss -40 C. The injector carries at most 9.5e-5% of the reference current, because the detector holds its gate within a few millivolts of VSS. With the injector taken out (the fault `startup_removed`), the core stays off after the slow ramp and the ratio falls to 4.8e-7 at ss_lowrc -40 C and 1.08 V (run D1).

A trial had seen the current of IREF's source ring from step to step after `uic` with the trapezoidal rule, from 0.76 to 1.18 times its `.op` value while the node voltages had settled, and read 1.00000 with Gear integration. Run S1 did not reproduce the ringing at ss_lowrc. At all six points (-40, 27 and 85 C at 1.08 and 1.32 V) the trapezoidal rule read iref_ratio 0.99999 to 1.00000, and the source current stayed within 1.4e-5 of its `.op` value over the last 100 us, against 1e-7 with Gear. Since a current read at one trapezoidal step can still ring in another deck, the bench integrates by Gear and averages the last 50 us, and keeps the names iref_fast, iref_slow and iref_ratio that the sign-off reads. The bench's stand-in test checks the mean against the closed form of a first-order lag, and sees a read at one time point as a fault.

The `mirror` bench divides ITEST by IREF over 40 fixed-seed mismatch samples at tt. Its spread is 0.0282 (sigma over mean, run D1).

## Mismatch

misgm sums the supply current's spread from every device and resistor on its path at every corner, each threshold shifted by one sigma of the kit's continuous cards, and sizes the CG replica current so that the guarded supply and three sigma stay within 800 uA at every corner (*Sizing*, Budgets). The corner of least margin is ss_lowrc 85 C.

| source | one sigma at ss_lowrc 85 C (uA, run D1) |
|---|---|
| CG replica threshold | 10.13 |
| reference | 8.10 |
| CG replica feed (XMP1 and XMPCG) | 7.80 |
| CG thresholds | 3.45 |
| input resistors | 2.90 |
| the CG replica's cascode | 1.75 |
| the CG replica's source resistor | 0.88 |
| boost replica threshold | 0.21 |
| boost feed | 0.21 |
| boost thresholds | 0.08 |
| cascode-gate feed | 0.07 |

One sigma is 15.91 uA. With the 732.7 uA that the model gives at ss_lowrc 85 C, its 2% guard and three sigma with its 10% guard, the budget has 0.1 uA left (run D1). The sign-off's 40 samples there draw 686.16 to 762.30 uA, with a mean of 725.08 uA and a sigma of 14.48 uA (run D1). The model's sigma is 9.9% over it, within the 10% that `make extracted` allows (run D1).

The reference's own spread takes the core's threshold offsets over the resistor drop, divided by 1 + gmb/gm of the degenerated device, and the resistor's own spread from the cards (0.0206 over the square root of its area in um2). For the chosen core at ss_lowrc 85 C, `study/reference_mismatch.py` gives 0.997% over 40 copies and 0.876% over 200 against an estimate of 0.803% (runs M5 and M6).

misgm's Pelgrom estimate of ITEST over IREF adds the distribution mirror's PMOS pair and NMOS pair and IREF's own NMOS pair, each through its diode's gm/ID.

| source | sigma over mean (run D1) |
|---|---|
| Monte Carlo, 40 samples at tt | 0.0282 |
| Pelgrom estimate | 0.0297 |

The estimate is 1.05 times the Monte Carlo. `make mirror-spread` fails when the ratio leaves 0.74 to 1.35, which a factor of 2 either way does.

## The pair fed from it

After RC extraction, with the bias block's schematic feeding it, the pair meets S11, gain, flatness, the current and the current under mismatch (run D1). S11 is -10.47 dB at its worst, at ff_highrc 85 C, the gain 15.70 dB at its least, also at ff_highrc 85 C, the flatness 1.62 dB at its worst, at ss 85 C, and the supply current 726.47 uA at its most, at ss_lowrc 85 C. NF is 7.35 dB at ff_highrc 85 C and stays open. *Sizing* (Sign-off of the sized pair) has the rows. The supply figure counts every current of the block but the two test copies, which `benches/dut.spice` feeds from a source of its own, since ITEST and IREF draw nothing in use.

## History

These runs were made on earlier sizes of the block, or on trees that were never committed. They explain choices and mends that still stand, and their figures do not describe the present block.

| run | what was run | on |
|---|---|---|
| Z2 | `make sizes` (`misgm size`) | commit "Take the resistor's spread and the body effect into the reference's mismatch estimate, and share the studies' option sets" |
| B1 | `signoff run signoff/lna.toml`, the pair after RC extraction and the bias block's schematic | commit "Feed the extracted pair from a bench copy of the bias block, draw the long replica resistor in the layout's pieces, and plant the start-up fault", whose sizes file, netlists and layout script are those of run Z2 |
| B2 | `signoff sim signoff/lna.toml BENCH --schematic` for `line`, `startup` and `mirror`, every corner | the commit of run B1 |
| E2 | `make extracted`, the sizing model against run B1 | the commit of run Z2 |
| P1 | `make mirror-spread`, the Pelgrom estimate against run B1 | the commit of run B1 |
| C1 | `build/venv/bin/python study/bias_cores.py` | the commit of run B1 |
| Q0 | ngspice `.op` of a first draft of the block feeding the pair, with and without the CG replica's cascode, in a scratch folder | history, a working tree before commit "Size the bias block with the pair and feed the pair from it in every bench (work in progress)", never committed |
| L0 | the `line` bench on variants of an earlier sizing's schematic, in a scratch folder | history, the same working tree, never committed |
| Z3 | `misgm size` as `make sizes` runs it, then `make netlists`, with the tables at the block's finger widths added to run Z2's | commit "Set the cascode-gate resistor for the copy's own current, state the model's figures in the bias block's header, and check them against .op" |
| O1 | ngspice `.op` of `lna_bias` on the ports of the `mirror` bench, tt 27 C, 1.2 V, in a scratch folder | the sizes and netlists of run Z2, at commit "Keep one resistor-length rule, and derive the core's drop from K in the bias note" |
| T1 | `build/venv/bin/python study/reference_scaling.py` | the commit of run O1 |
| T2, T3 | run T1's comparison in a scratch script with the tables at the block's finger widths (T2) or with the mirror's copy at its own VSD (T3), one change alone | history, working trees between the commits of runs O1 and Z3, never committed |
| T4 | the same scratch script with both changes, and `tests/test_reference.py` (cold and hot ends) | the commit of run Z3 |
| S1 | `signoff sim signoff/lna.toml startup --schematic --corner ss_lowrc`, and copies of its decks with `.option method=gear` and with the source current's least and most over the last 100 us printed | the commit of run O1 |
| W1 | ngspice `.op` of single devices at the tables' finger widths and at the block's, tt, ss and ff at -40, 27 and 85 C, in a scratch folder | the commit of run O1 |
| H3 | `build/venv/bin/python study/headroom.py all -40 --vdd 1.08` | history, the sizes of run S2 of *Sizing*, on the same working tree as that run, never committed as it stood |

Run H4 repeats run H3 on a committed tree and gives the same margins to the printed digit.

On the sizes of run Z2, the sign-off of run B1 met every row that the pair had met on ideal bench currents, with the supply current at 747.3 uA at most (ss_lowrc 85 C), 40 samples there from 685.2 to 777.7 uA (sigma 17.09 uA), and a line change of 6.33% at most (ss -40 C). misgm gave one sigma of 14.8 uA there (run Z2), and the model's sigma was 13.2% under the samples' (run E2). Its Pelgrom estimate of ITEST over IREF was 1.05 times the Monte Carlo (run P1). Run C1 gave the supply 1.87 times from its least to its most for the weak core and 2.92 times for the strong one.

## Open

- `lna_bias` has no layout, so its rows (`iref_line`, `startup`, `startup_off`, and the stretch row `mirror_spread`) are met on the schematic only and stay in `signoff/pending`.
- The guard ring, the whole block `lna` with one `lna_bias` inside, and the faults `mirror_finger_removed` and `guard_ring_open` wait for the layout. `startup_removed` is planted in the schematic alone.
- The CG replica feed is a large device, 88 fingers of 8.03 um at L = 4 um (2,827 um2 of gate), because it copies 5.5 times the reference at the mirror's density. With the core's 1,632 um2 of gate and the pair's 10,873 um2 (run D1), the area stretch row of 20,000 um2 for the whole block is at risk once the block is laid out.
