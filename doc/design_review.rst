Design review table
===================

This table follows every finding of the architecture's design review through the repository. For each one you find the failing case that the review gave, its severity, the fix or the reason there is none yet, and the test or run that covers it. The runs are named as in the design note *LNA pair core*, section Runs, and in *Design equations*, section Runs. A finding is marked covered only where that test or run exists in the repository and was run.

Severity is high where the finding can let a limit of the specification be missed or a broken design pass, medium where it makes a reported figure or comparison wrong without putting a limit at risk, and low where it concerns the documents alone.

.. list-table::
   :header-rows: 1
   :widths: 5 14 20 7 22 20 12

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Status
   * - R1
     - No noise cancelling in a single-ended stage
     - A single-ended probe at 584 uA gave 7.9 dB NF with the coupling capacitor and 8.3 dB without, since the cascode carries exactly the CG current.
     - High
     - The pair is pseudo-differential, with CCC on the CG gates and the cascode gates coupled to the opposite input.
     - Run C1 (``study/coupling.py``). Opening the cascode-gate coupling costs 1.3 to 1.5 dB of NF and about 3 dB of gain. The fault ``coupling_cap_open`` in run S1.
     - Fixed, covered on the schematic and in sign-off
   * - R2
     - ``boost_oversized`` need not raise the supply current
     - Widening the boost PMOS 32 times raised the supply current only from 578 to 687 uA, because every CG microamp flows through the input bias path.
     - High
     - The boost PMOS is biased from its replica, the patch widens the boost device alone, and the fault has a named ``spec:gain`` entry beside its ``spec:current`` entry.
     - Run F1, and the faults ``boost_oversized`` and ``boost_oversized_gain`` in run S1. The gain entry catches it at 0.68 dB (ff 85 C). The current entry reads 636.59 uA against 598.88 uA clean.
     - Covered. ``spec:current`` is a listed miss in signoff/pending for eight times the boost. The entry ``boost_resized`` plants the least count that puts the extracted supply 2% over the row, 54 fingers in run W2 of *LNA pair core*, and ``spec:current`` catches it (design review R28).
   * - R3
     - ``cg_width_halved`` may leave S11 inside its limit
     - In a probe, halving W1 moved the worst S11 only from -15.1 to -11.8 dB.
     - Medium
     - The fault was simulated on the schematic when it was added, and its margin and shift are recorded.
     - Run F1 and the fault ``cg_width_halved`` in run S1. The clean margin is 0.68 dB, and the fault moves the worst S11 by 2.12 dB to -8.56 dB (ss_lowrc 85 C).
     - Covered, caught
   * - R4
     - The x = 3 comparison compares two different circuits
     - The planned equations leave out the input bias path (14%), the coupling terms and the inductor loss, so Zin comes out 24% low.
     - Medium
     - The circuit form in ``misgm/equations.py`` holds the input resistor, the CCC and CC terms with their dividers, the table capacitances at the pin and at X, the lossy inductor and Zeq of the whole L network. A nodal model of both halves and the balun solves the same KCL exactly. The paper's plain form is reported beside it.
     - Run X1 and ``tests/test_equations.py::test_x3_acceptance``: Re(Zin) 50.00 ohm against ngspice's 50.67 ohm (-1.3%), the paper's plain form +681%. Run E1 on the first pair at four corners, within 2.7%.
     - Covered
   * - R5
     - One test port cannot form a mirror ratio
     - With ITEST alone the ratio's spread is the reference core's (3 to 4%), not the mirror's (1 to 2%).
     - Medium
     - Not built yet. The bias block brings out ITEST and IREF, and the bench prints their ratio.
     - The ``mirror`` bench, listed as misgm:spec:mirror_spread.
     - Open, for the bias block
   * - R6
     - Corner budgets sit at opposite ends of the corner table
     - A beta multiplier gave 1.43 times its tt current at ff, low passives and 85 C, and 0.69 times at ss, high passives and -40 C. Fixed gate voltages drew 137 to 683 uA over the corners.
     - High
     - The first cut binds current at ff 85 C with low passives, and match and gain at ss with high passives. The benches feed bias currents, never gate voltages.
     - *LNA pair core*, First-cut sizing, and the bench bias sources in ``templates/dut.spice.j2``.
     - Covered for the pair. The current row waits for the bias block (misgm:spec:current).
   * - R7
     - The 290 K source reads 317 K in ngspice 45
     - A 50 ohm resistor with ``temp=16.85`` gave 1.093 times 4 k 290 R, so a true 5.00 dB NF would read 4.74 or 5.13 dB.
     - High
     - The source is noiseless and NF is formed from the output noise against 4 k 290 times 50 ohm.
     - ``tests/test_benches.py``, a resistor-only stand-in through the real noise bench at -40 and 85 C against its closed form.
     - Fixed, covered
   * - R8
     - No DC bench can see a dead start-up
     - A reference with no start-up device gave 9.74 uA in ``.op`` at ss -40 C and 1.08 V. Only a ramp from 0 V with ``uic`` stayed dead.
     - High
     - The ``startup`` bench ramps the supply from 0 V in 1 us and in 1 ms with ``uic``. The fault ``startup_removed`` takes the injector out of the schematic.
     - Run B1 of *Bias block*: 0.99999 at least on the schematic, and 4.8e-7 at ss_lowrc -40 C and 1.08 V under ``startup_removed``, which ``startup/schematic`` catches. ``tests/test_bias_benches.py`` checks that the bench takes the smaller ratio with the ramps in either order.
     - Fixed on the schematic. The row and the fault's layout half wait for the layout (lna:spec:startup, misgm:fault:startup_removed).
   * - R9
     - ``coupling_cap_open`` on a pending NF row cannot be caught
     - While NF is over 5 dB the fault cannot turn the NF row from pass to fail.
     - Medium
     - The fault keeps its ``spec:nf`` entry and has named ``spec:gain`` and ``lvs`` entries. The design is never weakened to catch it.
     - The faults ``coupling_cap_open_gain`` (13.21 dB at ff 85 C) and ``coupling_cap_open_lvs`` (one MIM missing on RFINN) in run S1.
     - Covered. ``spec:nf`` is a listed miss while NF is open.
   * - R10
     - Sizing at tt leaves S11 and gain short at the far corners
     - A single-ended core at 530 uA gave S11 of -8.4 dB at ss and 13.1 to 13.4 dB of gain at every corner.
     - High
     - ``misgm size`` predicts every binding row at all five corners and both temperature ends, with every current scaled as the weak-inversion reference scales it (0.74 to 1.35 times, checked against ngspice within 1.3% in run R1) and on the bench's fixed currents. It keeps only sizes that meet S11, gain and flatness with a guard for the layout on the bench currents, and sets the current from the supply budget with three sigma of mismatch.
     - Runs Z1 and T1 in *Sizing*. After RC extraction the sized pair gives S11 of -10.39 dB and gain of 14.52 dB at ff 85 C (run T1). ``tests/test_sizing.py``.
     - Partly. With the reference's scaling, S11 at ff_highrc 85 C is predicted at -10.09 dB, inside the row but not its guard, and the current row with three sigma at 886.1 uA (run Z1), open until the bias block (misgm:spec:current_mismatch).
   * - R11
     - NF at 85 C is above 5 dB in every probe
     - A single-ended core at 750 uA gave 6.3 dB at 85 C at every process corner, with the CG channel noise dominant.
     - High
     - The NF row is listed from the start, and the noise study ranks the contributors at 85 C with a hand noise sum. The sizing report ranks them too, at the worst corner at 85 C.
     - Run N1 of *Noise study* (``tests/test_noise_shares.py``: every group of the hand noise sum within 30% of ``.noise`` at tt 27 C and at ff_highrc 85 C, the worst NF point, with the layout allowance's wiring on both sides; the CG 2.46 of F - 1 = 4.26 there, the load 0.94), run N0 of *Noise study* (``study/noise_rank.py`` at the 15 points), and the NF row of run D1 of *Sizing* (7.35 dB at ff_highrc 85 C after extraction).
     - Partly. The NF row is open (lna:spec:nf), and the noise study's three attempts are still to come.
   * - R12
     - Headroom in the stack at ss -40 C
     - The CG device kept only 0.21 V of VDS at ss -40 C with the cascode gate at 1.15 V.
     - High
     - The input path is a poly resistor with a small drop, and the boost PMOS runs near moderate inversion. ``misgm size`` reports every device's VDS minus VDSAT at ss -40 C and 1.08 V with the reference-scaled currents, and refuses a choice under 50 mV.
     - Run H4 of *Bias block* (``study/headroom.py all -40 --vdd 1.08``, over the pair and its bias block at every corner): every device keeps at least 69 mV, the boost sink's at ss_lowrc, then the CG replica 97 mV and the CG 125 mV, with the cascode gate at least 61 mV below VDD and the boost gate at 0.104 V or more. ``tests/test_sizing.py`` holds the model's margins of every device of both to within 20 mV of the study's ``.op``.
     - Fixed on the schematic. The cascode gate is VDD less the drop of a copy in a resistor, and the boost replica's sink runs in weak inversion, where VDSAT is 33 mV.
   * - R13
     - The 10% line row has under 1% margin at ss -40 C and 1.08 V
     - A plain beta multiplier at L = 1 um changed by 11.5% at ss -40 C.
     - High
     - The test currents are NMOS sinks held by bench sources, the core's NMOS devices are 2 um long and its PMOS mirror 4 um, since 2 um gave 9.00% at ss -40 C in run L0 of *Bias block* (history, a tree never committed).
     - The ``line`` bench in run B1 of *Bias block*: 6.33% at most, at ss -40 C, on the schematic. ``tests/test_bias_benches.py`` checks ``iref_change_pct`` on a stand-in against its closed form.
     - Fixed on the schematic. The row stays pending until the block is laid out (lna:spec:iref_line).
   * - R14
     - The output pole spreads with the resistor corners
     - With RL of 450 ohm, flatness was 2.14 dB at ss 85 C with high passives while gain at ff 85 C was 13.1 dB.
     - High
     - RL times the output capacitance is kept near 100 ps at ss 85 C with high passives, and the cascode width and output wiring are capped. misgm will read the wiring capacitance from the extraction.
     - The flatness row in run S1 (1.91 dB at ss 85 C, 0.09 dB of margin). RL C_out is about 125 ps there (*LNA pair core*, First-cut sizing).
     - Partly. The row is met with little margin, and misgm's check comes with the sizing tool.
   * - R15
     - RC extraction fails S11 on the first pair's layout
     - With wire resistance the first layout gave S11 of -9.78 dB at ff 85 C (run S0), with 12 ohm between each input and its CG sources.
     - High
     - The sign-off extracts with wire resistance. Each input is a met3 plate over RIN and M1's sources, joined through via fields, and the coupled gates are fed through via fields.
     - Run S1 (S11 met at every corner, -10.68 dB worst). ``make input-path`` in CI fails a half over 2 ohm to its CG sources (1.70 ohm in run S1). ``tests/test_input_path.py``.
     - Fixed for the CG sources. The path to RIN (5.41 ohm) is listed as misgm:layout:input_path_rin.
   * - R16
     - The NF gap is larger than the schematic sweep shows
     - The best schematic point, 5.83 dB at ff 85 C, becomes about 6.4 dB with the first layout's input wiring.
     - High
     - The hand noise sum of ``misgm.equations.Pair`` takes the input wiring between each pin and its CG sources (``r_series``), and ``tests/test_equations.py`` checks its share against r/R_s on a plain CG stage. ``misgm size`` judges every choice with the layout allowance fitted from the extracted pair. The noise study's netlists carry the same allowance as resistors and capacitors of their own, so the model and ngspice see the same wiring.
     - Run N1 of *Noise study* (the hand noise sum at ff_highrc 85 C with the wiring on both sides: input wiring 0.018, CG gate wiring 0.136 and cascode gate wiring 0.011 of F - 1) and run F1 of *Noise study* (the current frontier with the allowance, and three of its picks on the schematic with the wiring, the model within 0.073 dB of ngspice's NF at all 15 points).
     - Partly. The first attempt and the frontier carry the wiring; the second and third attempts are still to come.
   * - R17
     - The constant-gm current peaks at ss with low passives
     - A beta multiplier gave 1.56 times its tt current at ss with low passives and 85 C, more than the 1.37 planned at ff.
     - High
     - The specification keeps ``ss_lowrc`` and ``ff_highrc`` as corners, and ``misgm size`` sets the current at the worst of the five, with the weak-inversion reference's scaling from the tables.
     - Run S1 at both crossings. No row met at the other corners fails there. Run R1 of *Sizing*: the modelled reference peaks at 1.35 times its tt current at ss_lowrc 85 C, within 1.3% of ngspice at every corner. Run B1 of *Bias block* signs off the extracted pair fed by the bias block's schematic: the current peaks at 747.3 uA at ss_lowrc 85 C, and every row met on bench currents is still met. Run C1 of *Bias block* gives 1.87 times between the least and most supply current for the weak core and 2.92 times for a strong-inversion one.
     - Fixed on the schematic. The bias block's layout is open (misgm:cell:lna_bias).
   * - R18
     - A pair signed off on constant bench currents cannot confirm the noise study
     - At ff 85 C constant bench currents give 1/1.32 of the current the study assumed, about 0.7 dB of NF.
     - High
     - ``cells/lna_bias.spice`` is rendered from ``templates/lna_bias.spice.j2`` and the sizes file, which ``misgm size`` writes for the pair and the block together. ``benches/dut.spice`` holds a copy of the same schematic under the name ``bench_bias`` and feeds the pair from it in every bench, with no ideal source left.
     - Run B1 of *Bias block* (the corner table in *LNA pair core*, Fed by the bias block), and ``tests/test_netlist.py``, which checks that the bench's copy is the block's schematic and that no ideal current source is left.
     - Fixed on the schematic. The block's layout inside ``lna`` is open (misgm:cell:lna_bias).
   * - R19
     - The complementary attempt as first written cannot bias or adds nothing
     - A PMOS gate coupled to its own input subtracts its current from the signal, and ``pfet_01v8`` leaves about 5 mV for a source feed at ss -40 C and 1.08 V.
     - Medium
     - Not built yet. Source coupling uses ``pfet_01v8_lvt``, or the gate is coupled to the opposite input, with the feed's noise and capacitance budgeted.
     - The noise study's attempt, with its headroom table at ss -40 C and 1.08 V.
     - Open, for the noise study
   * - R19, also found
     - A hand noise sum held to 1 dB of ``.noise`` cannot catch a factor of 2 in a small contributor
     - Only the CG channel noise is large enough for a 1 dB bound to see a factor of 2.
     - Medium
     - The hand noise sum is compared with ngspice's noise of the same devices, group by group, within 30%.
     - Run N2 and ``tests/test_noise_shares.py``, which fails on the boost share alone under the planted ``noise_share_doubled`` patch.
     - Fixed, covered
   * - R19, also found
     - The specification names this table's file
     - The table was kept in Markdown under another folder.
     - Low
     - This table, in reStructuredText, replaces it.
     - This file.
     - Fixed
   * - R20
     - A start-up sized for a strong-inversion core stays on with a weak-inversion core
     - The probe's injector kept 0.37 to 0.76 uA flowing at 85 C, and the reference changed by 40.5% over the supply sweep.
     - High
     - ``misgm size`` gives the detector enough units of the core's density to carry four times the pull-up's most current at 1.32 V at every corner. The ``line`` bench reads the injector's current through ISTART and prints ``startup_leak_pct``.
     - Run B1 of *Bias block*: 1.0e-4% at most, at ff_highrc 85 C, on the schematic. ``tests/test_bias_benches.py`` checks the figure on a stand-in against its closed form and catches two planted bench faults. The fault ``startup_removed`` is caught by ``startup/schematic``.
     - Fixed on the schematic. The row stays pending until the block is laid out (lna:spec:startup_off).
   * - R21
     - Mismatch spreads the supply current by about 13%
     - 16 mismatch samples of the probe drew 404 to 618 uA at tt 27 C.
     - High
     - The ``current_mismatch`` row holds 40 fixed-seed samples at ``ss_lowrc`` and 85 C under 800 uA. ``misgm size`` sizes the core, the mirrors and the CG replica (8 fingers) from its Pelgrom estimate, so that three sigma fits the budget (14.8 uA one sigma in run Z2 of *Bias block*).
     - Run B1 of *Bias block*: 777.7 uA at most over the 40 samples, with the bias block's schematic feeding the pair; ``make extracted`` holds the model's sigma within 35% of the samples' (13.2% under in run E2), and ``make mirror-spread`` holds the ITEST over IREF estimate within 0.74 to 1.35 of the Monte Carlo (1.05 in run P1).
     - Fixed on the schematic. The bias block's layout is open (misgm:cell:lna_bias).
   * - R22
     - The complementary attempt's capacitors take the area row
     - The probe's complementary point used 18,448 um2 of MIM for the pair, against the 20,000 um2 stretch row.
     - Medium
     - Each attempt of the noise study states the MIM area of its pair. The complementary attempt is not built yet.
     - Run A2 of *Noise study*: attempt 1 uses 5,400 um2 of MIM for both halves, against 2,940 um2 for the present pair (run A3), with its larger coupling capacitors. The area stretch row in run S3 (9,656 um2 for the present pair).
     - Partly. Attempt 1 states its area; the complementary attempt is still to come.
   * - R23
     - A series inductor drops out of the cancelling condition
     - In misgm's own model the inter-cascode inductor divides the cascode's drive and its load on X alike, so the needed beta moved only from 1.41 - 3.54j to 1.82 - 3.44j between 0 and 184 nH with made-up values.
     - Medium
     - Not built yet. The inductor study tables the needed beta, the residual and NF against L, and corrects or shows the remark of *Design equations*, Noise-cancelling condition, that an inductive node X is what the condition needs.
     - The inductor study.
     - Open, for the inductor study
   * - R24
     - A MIM range from the kit refuses the committed pair
     - The committed CCC was one 30 x 33 um MIM, outside the 2 to 30 um unit of the kit's Magic generator.
     - High
     - A capacitor section holds a unit and a unit count, which the templates repeat as instances and the layout draws as a column of units through the generator. The CCC is two units of 30 x 16.43 um (1999.5 fF against 1998.9 fF at tt 27 C). misgm then refuses a unit side outside 2 to 30 um and more than 22 units.
     - Run S3 (every met row still met, no figure moved by more than 0.008 dB or 0.006 uA but the mismatch samples) and ``tests/test_sizes.py::test_bound_on_both_sides``.
     - Fixed, covered
   * - R25
     - One virtual environment a clone can hide the kit's Python modules and the fault copies' code
     - An editable install into a shared interpreter made a second clone's studies import the first clone's misgm.
     - High
     - ``make`` creates ``build/venv`` with the system's site packages, under the literal ``build/``. Studies, checks and tests put their own clone's root first on the import path.
     - ``tests/test_clone.py`` (a copied tree imports its own misgm from a study, the command and its tests) and ``tests/test_noise_shares.py::test_doubled_share_fails_in_a_copy``.
     - Fixed, covered
   * - R26
     - A test of the refused table plan can pass on the faulty Makefile
     - ``make lut`` removed ``build/lut`` before ``misgm lut`` read the plan, and named its plan itself.
     - Medium
     - ``make lut`` takes ``PLAN``, builds into ``build/lut.new`` and replaces the tables only when the build succeeds. A plan with two faults names both.
     - ``tests/test_lut.py::test_make_lut_keeps_the_tables_on_a_refused_plan``, which failed on the old Makefile (it rebuilt the tables and exited 0), and ``test_plan_with_two_faults_names_both``.
     - Fixed, covered
   * - R27
     - The layout allowance, the sizes and the layout form a loop
     - An allowance taken from one sign-off moves the bias currents, so the layout, the extraction and the allowance would move again on every refresh, and two generated files compared for equality would never agree.
     - Medium
     - The allowance in ``design/lna.allowance.toml`` holds geometry coefficients (ohm times CG or cascode fingers, fF a CG finger) that ``study/fit_allowance.py`` fits from an extracted netlist and that do not depend on the bias currents. It names the sign-off it came from. CI never compares it for equality. It is judged only through ``make extracted`` at the 15 points, and ``make allowance`` fits it again when that check misses.
     - ``tests/test_allowance.py`` (the fit of a hand-written netlist against hand figures, the file's refusals, and the wiring against the node capacitance and the CCC in the nodal model), and ``make extracted`` in CI. Runs A1 and X1 of *Sizing*.
     - Fixed, covered
   * - R28
     - A resize breaks the sizes-file fault patches
     - A new pair in the plan leaves the boost patch, which edits the line ``nf = 5``, unable to apply, and a boost resize picked just over 800 uA may fall under it again once the pair moves.
     - High
     - ``make boost-sweep`` (``study/boost_sweep.py``) finds the least whole boost finger count that takes the extracted supply at least 2% over 800 uA at its corner of most current, and writes both boost patches from the sizes file as it is. The fault ``boost_resized`` fails ``spec:current``.
     - ``tests/test_boost_sweep.py``, ``tests/test_faults.py`` (every patch applies and says it is a deliberate test bug), and run W2 of *LNA pair core*.
     - Fixed, covered. Every change that resizes the pair reruns ``make boost-sweep``.
   * - R29
     - The supply budget with mismatch is held by the model's sigma, 13% low
     - The sign-off's 40 samples at ss_lowrc 85 C gave a sigma of 17.09 uA, so mean plus three sigma was 800.4 uA, while misgm reported 1.6 uA left from its own 14.8 uA.
     - High
     - The current budget keeps a guard of 2% on the model's supply and 10% on its sigma, the tolerances that ``make extracted`` holds the model to, and applies three sigma at every corner. The sigma now counts the spread of the input resistors and of the CG replica's source resistor. ``make extracted`` compares the model's sigma with the sign-off's 40 samples within 10%.
     - ``tests/test_sizing.py`` (the guards just past the row, the least corner in both orders), ``make extracted`` in CI, and runs X1, D1 and V1 of *Sizing*. The corner of most guarded current stays ss_lowrc 85 C (run D1 of *Sizing*), so no 40-sample check was needed elsewhere.
     - Fixed, covered. Run D1 meets the 10% only at the edge (+9.9%).
   * - R30
     - A datasheet that names its commit cannot be compared in CI
     - Every table names the sign-off run by commit, and a file cannot hold the hash of the commit that contains it, so CI would fail on every landing.
     - Low
     - Not built yet: the datasheet is planned for the IIP3 and datasheet issue, which names its run by a digest of what the run was built from.
     - None yet. ``misgm:views:handover`` in signoff/pending.
     - Open
   * - R31
     - The Verilog-A comparison cannot run in pytest
     - ``.ci/run`` runs the tests before the sign-off, so a test that compares the model with the extracted block has no extracted netlist on a clean clone.
     - Medium
     - Not built yet: the fit and the comparison will be a make target that runs after ``signoff run``, as ``make extracted`` is.
     - None yet. ``misgm:views:handover`` in signoff/pending.
     - Open
