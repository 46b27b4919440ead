# misgm

misgm is a gm/ID and design-equation sizing tool for low-power RF front ends on SKY130. It is proven on one block, `lna`: a sub-GHz (0.4 to 1.0 GHz) common-gate noise-cancelling LNA pair and its bias, at 1.2 V and under 800 uA. The project holds the sizing code, the circuits it sizes (netlists, Magic layout scripts, ngspice testbenches) and the reports made from signed-off results.

## Set-up

You need a machine with the SKY130 PDK under `$PDK_ROOT` (`sky130A`), ngspice 45, Magic, Netgen, KLayout and Python 3.11. Two commands do the rest from a fresh clone:

| command | what it does |
|---|---|
| `make` | renders the netlists from the sizes file, draws the layout into `build/gds/` and runs the sign-off |
| `make test` | runs the pytest suite |

Both commands install the `misgm` package and its test tools with pip the first time they run in a clone. `make study` repeats the design studies that docs/lna-core.md quotes.

## Sign-off

The project is signed off by `signoff`, a command that must be on your PATH (`signoff help`). `make` runs `signoff run signoff/lna.toml`, which judges what the flow has just built: DRC, LVS, extraction, every row of the specification `signoff/lna.limits.toml` at every corner, and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason and best figure.

`signoff/lna.limits.toml` is an exact copy of the locked specification. Never edit it. Copy it again with `rsync -rl --exclude pending ../shared/lock/ .` when the locked file changes.

## Flow

| path | contents |
|---|---|
| `design/lna.sizes.toml` | every device size of the pair, the only place a size is written |
| `templates/lna.spice.j2` | the schematic template that `python3 -m misgm.netlist` renders into `cells/lna.spice` |
| `layout/lna.tcl` | the Magic layout script, which reads the sizes file and writes `build/gds/lna.gds` |
| `benches/` | ngspice testbenches that signoff runs (`sp`, `ac`, `noise`, `op`) |
| `study/` | design studies that are never signed off |
| `tests/` | pytest tests, own inputs in `tests/cases/`, deliberate test bugs in `tests/faults/` |
| `docs/` | the design notes and the design review table |

You change a size by editing `design/lna.sizes.toml` and running `make`. The netlist and the layout both follow.

To simulate one bench on the schematic while you design, run for example `signoff sim signoff/lna.toml noise --corner ss --schematic`.
