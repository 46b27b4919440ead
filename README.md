# misgm

misgm is a gm/ID and design-equation sizing tool for low-power RF front ends on SKY130. It is proven on one block, `lna`: a sub-GHz (0.4 to 1.0 GHz) common-gate noise-cancelling LNA pair and its bias, at 1.2 V and under 800 uA. The project holds the sizing code, the circuits it sizes (netlists, Magic layout scripts, ngspice testbenches) and the reports made from signed-off results.

## Set-up

You need a machine with the SKY130 PDK under `$PDK_ROOT` (`sky130A`), ngspice 45, Magic, Netgen, KLayout and Python 3.11. Two commands do the rest from a fresh clone:

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables, sizes the pair and its bias block from them into the sizes file, renders the netlists, draws the layout into `build/gds/` and runs the sign-off |
| `make test` | builds the gm/ID tables if they are missing, then runs the pytest suite, naming each test as it runs |

The first time either command runs in a clone, it creates a virtual environment in `build/venv` and installs the `misgm` package and its test tools there with pip. The environment sees the system's site packages, because on this machine numpy and the kit's `klayout.db` module come only through the base interpreter. Every target runs `build/venv/bin/python`, so each clone runs its own misgm. To run a study or check by hand, use the same interpreter, for example `build/venv/bin/python study/noise_rank.py ss 85`. The scripts in `study/` and `checks/` and the tests put their own clone's root first on the import path, so a copied tree (as the sign-off makes for each fault) runs its own code too.

On two cores of this machine, a whole `make` in a clean clone of commit "Keep the kit's mismatch uncached, as tests swap the kit, and describe the batched search" took 9 min 53 s of wall time, of which the tables took 209.0 s (run D3 of *Sizing*). `make sizes` alone, which runs `misgm size`, took 41 s in the same clone (run D4 of *Sizing*). `make study` repeats the design studies that the design notes quote, and it reads the netlist of the last sign-off, so run it after `make`. The faults study applies the patches in `tests/faults/`, so it needs the `patch` command.

## Sign-off

The project is signed off by `signoff`, a command that must be on your PATH (`signoff help`). `make` runs `signoff run signoff/lna.toml`, which judges what the flow has just built: DRC, LVS, extraction with wire resistance, every row of the specification `signoff/lna.limits.toml` at every corner, and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason and best figure.

The verdict is the last line that `signoff run` prints, `SIGNOFF PASS` or `SIGNOFF OPEN`, and `signoff` also writes it to `build/signoff/lna/report.json`. It is not the last line of `make`, because after the sign-off `make` runs three checks of its own. `make input-path` measures the series resistance from each RF input to its CG sources and to its input resistor RIN in the netlist that the sign-off extracted, and fails when a half is over 2 ohm to its CG sources. `make extracted` compares the sizing model, with its layout allowance, with the sign-off's figures at all 15 corner points and fails when an error is over its tolerance and not listed open in `signoff/pending` (*Sizing*, Against extraction). `make mirror-spread` compares misgm's Pelgrom estimate of ITEST over IREF with the sign-off's 40-sample Monte Carlo (*Bias block*, Mismatch). CI runs all three.

The path to RIN is held to the same 2 ohm, except while `signoff/pending` lists it as `misgm:layout:input_path_rin`, as it does today. `make input-path` then prints the path to RIN on one line that ends with "so not judged here", and its verdict line, `input path to the CG sources: PASS`, names what it judged. A path to RIN over 2 ohm that is not listed fails the check, and so does a listed row once the path is within 2 ohm, which tells you to remove the stale row.

Each of the three checks, and the wiring-capacitance study of `make study`, first makes sure that the sign-off was made from the sizes file you give it (`design/lna.sizes.toml` unless you set `SIZES`). `misgm netlist` writes the SHA-256 of the sizes file into every netlist it renders, on a `* sizes sha256` line below the generated-by line, and `report.json` holds the SHA-256 of every file that the sign-off read. The check refuses a sign-off whose report is missing or cannot be read, whose LVS did not pass, or whose netlists or GDS differ from those in your clone, and it refuses netlists that were not rendered from the sizes file. It prints one line that names the file and the target to run, `make netlists` or `make signoff`, and exits with status 2. After the sizes file changes, run `make signoff`, which renders the netlists, draws the layout and signs them off before it runs the three checks. `make allowance` is the exception. It fits the allowance from whatever sign-off is in `build/signoff/lna`, and the allowance file names that sign-off.

`signoff run` exits with status 0 on `SIGNOFF OPEN` as well as on `SIGNOFF PASS`, so `make` goes on to its three checks and exits 0 when they pass. A zero exit status of `make` therefore does not mean that the block is signed off. Read the verdict line or `report.json` for that. In run D1 of *Sizing* the verdict was `SIGNOFF OPEN` and `make` exited 0. `SIGNOFF FAIL` exits 1 and stops `make`.

The bias block `lna_bias` has a schematic and no layout yet. The sign-off runs its own benches (`line`, `startup`, `mirror`) on that schematic, and its rows stay in `signoff/pending` until it is laid out. The pair's benches feed the extracted pair from a copy of the same schematic that `benches/dut.spice` holds under the name `bench_bias`, so the pair's rows are judged on its layout.

`signoff/lna.limits.toml` is an exact copy of the locked specification. Never edit it. Copy it again with `rsync -rl --exclude pending ../shared/lock/ .` when the locked file changes.

To simulate one bench on the schematic while you design, run for example `signoff sim signoff/lna.toml noise --corner ss --schematic`. It prints every figure and whether each row is met, and it exits non-zero while a row it runs is missed, as the NF row is today.

## Flow

misgm is the tool and `lna` is a design that it sizes, so misgm holds no path of the design's files. The Makefile names them and passes them to the `misgm` command.

| path | contents |
|---|---|
| `design/lna.plan.toml` | the sizing plan: the fixed devices, the lists that `misgm size` searches, the budgets and the bias reference |
| `design/lna.sizes.toml` | every device size of the pair and its bias block, and the bias currents at tt 27 C, written by `misgm size` and committed, the only place a size is written |
| `design/lna.allowance.toml` | the layout allowance, geometry coefficients of the pair's wiring that `study/fit_allowance.py` fits from an extracted sign-off (generated) |
| `design/lut.toml` | the plan of the gm/ID tables: devices, lengths, finger width, sweeps and the passives |
| `templates/lna.spice.j2`, `templates/lna_bias.spice.j2`, `templates/dut.spice.j2` | the pair's and the bias block's schematics and the benches' shared supply, bias and block lines, which `misgm netlist` renders into `cells/lna.spice`, `cells/lna_bias.spice` and `benches/dut.spice` |
| `layout/draw.tcl` | the Magic drawing library: kit devices, wires, vias, shared guard rings, pads and placement |
| `layout/lna.tcl` | the pair's placement script |
| `layout/build.tcl` | runs one placement script in Magic and writes `build/gds/CELL.gds` |
| `benches/` | ngspice testbenches that signoff runs: the pair's (`sp`, `ac`, `noise`, `op`) and the bias block's (`line`, `startup`, `mirror`) |
| `study/` | design studies that are never signed off |
| `tests/` | pytest tests, own inputs in `tests/cases/`, deliberate test bugs in `tests/faults/` |
| `checks/` | `input_path.py`, the input-path resistance of the extracted netlist |
| `doc/` | the design note `lna-core.md`, the design equations `equations.md`, the sizing note `sizing.md`, the bias block note `bias.md` and the design review table `design_review.rst` |

misgm is the only reader of the sizes file. It refuses a section or key that the templates do not use, a value of the wrong type (text or a boolean where a number belongs, a fraction where a count belongs), a device the kit cannot build, and a size out of the kit's range, and names what it refused in one line with exit status 2. A capacitor section holds one unit (`w`, `l`) and the number of equal units in parallel (`units`).

| bound | range | source |
|---|---|---|
| transistor length | 0.15 to 8 um (`nfet_01v8_lvt`), 0.35 to 8 um (`pfet_01v8_lvt`), 0.15 to 100 um (`nfet_01v8`, `pfet_01v8`) | the lengths the kit's models cover |
| finger width | 0.42 to 100 um | the finger widths of the kit's model bins |
| fingers | 1 to 290 | one row of fingers, 0.48 um a finger at L = 0.15 um, no longer than the 141 um side of the area row's 20,000 um2 |
| resistor length | at least 0.5 um | the kit's Magic generator |
| MIM unit side | 2 to 30 um | the defaults of the kit's Magic generator |
| MIM units | 1 to 22 | 22 units of 30 x 30 um fill the area row's 20,000 um2 |
| bias currents (`[bias]`, uA) | 0.1 to 800 | five times the reference mirror's off current at ff 85 C (19 nA in the tables), and the specification's supply current |
| `supply_v` | 1.08 to 1.32 V | the specification's supply range |
| `cascode_drop_mv` | up to 1080 mV | the specification's lowest supply |

`misgm size` checks the plan the same way when it reads it. Every value of a search list must be a size that the sizes file would take, a value may be listed only once, and the headroom must be under half of the supply it is judged at, since the CG and the cascode stack across that supply. Each refusal is named once, in one line. When no choice of the search meets the rows, a miss that every choice shares, such as the headroom, is named once with the best that any choice reaches.

`make layout` runs `misgm view`, which writes the checked sizes as Tcl to `build/layout/sizes.tcl`, and the placement scripts read only that file.

| command | what it does |
|---|---|
| `make lut` | `misgm lut design/lut.toml --spec signoff/lna.limits.toml --out build/lut --update`: one table a device, process and temperature, and the passives at every corner; `PLAN=path` builds from another plan |
| `make sizes` | `misgm size design/lna.plan.toml --lut build/lut --table-plan design/lut.toml --spec signoff/lna.limits.toml --out design/lna.sizes.toml --allowance design/lna.allowance.toml`: sizes the pair and its bias block with the layout allowance, prints the sizing report and writes the sizes file |
| `make allowance` | `study/fit_allowance.py`: fits the layout allowance again from the last sign-off's extracted netlist, when `make extracted` misses |
| `make bench-lut` | builds the reference table of `study/lut_bench.toml` on one core and prints its wall time and points per second |
| `make bench-size` | `study/bench_size.py`: runs one search of the plan on one core and the four pair benches of one point in ngspice, prints the points judged per second, the ngspice seconds a point and their ratio, and fails under a ratio of 500 |
| `make netlists` | `misgm netlist design/lna.sizes.toml --render TEMPLATE NETLIST ...` |
| `make layout` | `misgm view`, then Magic on `layout/build.tcl` for each cell |
| `make input-path` | `checks/input_path.py --signoff build/signoff/lna --sizes design/lna.sizes.toml`: the input path of the netlist that the last sign-off extracted, once the sign-off is shown to come from the sizes file |
| `make extracted` | `study/extracted.py`: the sizing model against the last sign-off at every corner point |
| `make boost-sweep` | `study/boost_sweep.py`: the least boost finger count that takes the extracted supply 2% over its row, and both boost fault patches written from it; rerun it after every resize |
| `make mirror-spread` | `study/mirror_spread.py`: the Pelgrom estimate of ITEST over IREF against the last sign-off's Monte Carlo |
| `make study` | the equations against ngspice, the x = 3 study point, the coupling, input-match, noise-ranking and faults studies, the headroom at every corner at -40 C and 1.08 V, the gate capacitance check, the wiring capacitance of the last sign-off's extraction, the bias reference's scaling against ngspice, the Monte Carlo runs of one device's and of the reference's mismatch, and the reference and supply currents of the weak-inversion core against a strong-inversion one |

Every table records the table plan it was built from, as a digest of the plan's kit, sweeps, devices and passives (not of its comments), in its own file and in the folder's `tables.json`. `make lut` compares that record, and the version of misgm's table builder, with the plan it is given. When either differs or a table is missing, it builds every table into `build/lut.new` and replaces `build/lut` only once the build succeeds, whatever the files' dates. `misgm lut` refuses to add tables to a folder built from another plan, and `misgm size` and the studies refuse tables that were not built from the table plan they are given, or a folder that mixes two plans, in one line with exit status 2. A passive table is also refused when its resistor and capacitor corner is not the one that the specification gives its corner.

A layout build removes its old GDS first. It fails, leaving no GDS and no scratch folder, when the sizes file is refused, when any Tcl command of the script fails, or when Magic writes no GDS. You can draw from another sizes file into another folder with `make layout SIZES=path BUILD=folder`.

You change the design by editing `design/lna.plan.toml` and running `make`. The sizes file, the netlist and the layout all follow, and CI fails when the committed sizes file is not what `misgm size` writes from the tables. To try a size outside the search, draw from another sizes file as above.
