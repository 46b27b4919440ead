# Design review table

Each finding of the architecture's design review is listed with the test or run that covers it in this repository, or with the step that will cover it when the part it needs is built. A row says "covered" only where the named test or run exists and was run.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | no noise cancelling in a single-ended stage | `python3 study/coupling.py`: NF, gain and S11 with the cascode-gate coupling capacitors in and opened, at tt 27 C and ss 85 C (docs/lna-core.md, Coupling in and opened) | covered on the schematic |
| R2 | `boost_oversized` need not raise the supply current | the fault `boost_oversized` (`spec:current`) and its named entry `boost_oversized_gain` (`spec:gain`) in signoff/lna.toml, simulated on the schematic first with `python3 study/faults.py` (docs/lna-core.md, Faults) | covered; `spec:current` is a listed miss (644.67 uA at most), `spec:gain` catches it |
| R3 | `cg_width_halved` may leave S11 inside its limit | the fault `cg_width_halved` (`spec:s11`), simulated on the schematic with `python3 study/faults.py`, with the worst-corner margin (0.82 dB after extraction) and its shift (2.00 dB) recorded in docs/lna-core.md, Faults | covered, caught |
| R4 | the x = 3 comparison compares two different circuits | the x = 3 study and its pytest test | later: the sizing tool issue |
| R5 | one test port cannot form a mirror ratio | the `mirror` bench on ITEST over IREF against the Pelgrom estimate | later: the bias block issue |
| R6 | corner budgets sit at opposite ends of the corner table | the first-cut sizing binds current at ff 85 C with low passives and match and gain at ss with high passives (docs/lna-core.md, First-cut sizing); the benches feed bias currents, never gate voltages | covered for the pair; the current row waits for the bias block |
| R7 | the 290 K source reads 317 K in ngspice 45 | tests/test_benches.py: the resistor-only stand-in through the real noise bench at -40 and 85 C against the closed form | covered |
| R8 | no DC bench can see a dead start-up | the `startup` row and the `startup_removed` fault | later: the bias block issue |
| R9 | `coupling_cap_open` on a pending NF row cannot be caught | the fault `coupling_cap_open` (`spec:nf`) with its named entries `coupling_cap_open_gain` (`spec:gain`) and `coupling_cap_open_lvs` (`lvs`) | covered; `spec:nf` is a listed miss while the NF row is open, the gain and LVS entries catch it |
| R10 | sizing at tt leaves S11 and gain short at the far corners | the first-cut figures at every corner and temperature after extraction, from `signoff run signoff/lna.toml` (docs/lna-core.md, Figures after extraction): S11 -10.82 dB and gain 14.68 dB at ff 85 C with low passives | partly: misgm's sizing report comes with the sizing tool |
| R11 | NF at 85 C is above 5 dB in every probe | `python3 study/noise_rank.py ss high 85` ranks the contributors; the hand noise sum comes with the sizing tool | partly; the NF row is open |
| R12 | headroom in the stack at ss -40 C | the operating point at ss -40 C and 1.08 V in docs/lna-core.md, Headroom (CG VDS 0.131 V against 0.059 V VDSAT; cascode gate 1.017 V) | partly: misgm's VDS minus VDSAT report comes with the sizing tool, and the bias block must deliver the cascode and boost gate voltages |
| R13 | the 10% line row has under 1% margin at ss -40 C and 1.08 V | the `line` bench at every corner and crossing | later: the bias block issue |
| R14 | the output pole spreads with the resistor corners | the flatness row after extraction, 1.76 dB at ss 85 C with high passives (`signoff run signoff/lna.toml`); RL C_out is about 125 ps there (docs/lna-core.md, First-cut sizing) | partly: the flatness row is met, RL C_out is over the 100 ps planning budget, and misgm's RL C_out check comes with the sizing tool |
| R17 | the constant-gm current peaks at ss with low passives | the corners `ss_lowrc` and `ff_highrc` of the specification, run by `signoff run signoff/lna.toml` on the extracted pair (docs/lna-core.md, Figures after extraction); no row met at the other corners fails there | partly: the pair runs on ideal bench currents, so the reference's own spread over corners comes with the bias block |
| R20 | a start-up sized for a strong-inversion core stays on | the `startup_off` row on the `line` bench of `lna_bias` | later: listed in signoff/pending until the bias block and its line bench exist |
| R21 | mismatch spreads the supply current by about 13% | the `current_mismatch` row, 40 samples at `ss_lowrc` and 85 C: 624.07 uA at most on the pair with ideal bench currents (`signoff run signoff/lna.toml`) | partly: the reference's and mirrors' mismatch comes with the bias block, and misgm's Pelgrom estimate with the sizing tool |
