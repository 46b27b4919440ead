# misgm flow

BASE_PYTHON ?= python3
BUILD ?= build
SIZES ?= design/lna.sizes.toml
PLAN ?= design/lut.toml
SIZING ?= design/lna.plan.toml
ALLOWANCE ?= design/lna.allowance.toml
SPEC = signoff/lna.limits.toml
LUT = $(BUILD)/lut
CELLS = lna
TEMPLATES = templates/lna.spice.j2 templates/lna_bias.spice.j2 templates/dut.spice.j2
MISGM = $(PYTHON) -m misgm
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# One environment a clone, under the clone's own build folder whatever BUILD is
# It sees the base interpreter's packages, which bring numpy and the kit's klayout module on this machine.
VENV = build/venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/.installed

.PHONY: all lut bench-lut bench-size sizes allowance netlists view layout signoff input-path extracted mirror-spread boost-sweep test study clean

all: $(INSTALLED) lut sizes netlists layout signoff

# Install the package with its test and study tools once a clone
$(INSTALLED): pyproject.toml
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test,study]'
	touch $@

# Build the gm/ID tables at every corner and temperature of the specification
# misgm lut compares the folder's record of its plan and builder with these, so a folder built from another plan is
# rebuilt whatever its dates. The new tables replace the old only once they are complete.
lut: $(INSTALLED)
	$(MISGM) lut $(PLAN) --spec $(SPEC) --out $(LUT) --update

# Time the build of the reference table, for comparison with other table builders
bench-lut: $(INSTALLED)
	rm -rf $(BUILD)/lut_bench
	$(MISGM) lut study/lut_bench.toml --spec $(SPEC) --out $(BUILD)/lut_bench --corner tt --temp 27 --jobs 1

# Time one search of misgm size on one core against the four benches of one point in ngspice
bench-size: $(INSTALLED) lut netlists
	$(PYTHON) study/bench_size.py --plan $(SIZING) --lut $(LUT) --spec $(SPEC) --sizes $(SIZES) --allowance $(ALLOWANCE) \
		--out $(BUILD)/bench_size

# Size the pair from the tables into the committed sizes file
sizes: $(INSTALLED) lut
	$(MISGM) size $(SIZING) --lut $(LUT) --table-plan $(PLAN) --spec $(SPEC) --out $(SIZES) --allowance $(ALLOWANCE)

# Fit the layout allowance again from the last sign-off's extracted netlist, when make extracted misses
allowance: $(INSTALLED)
	$(PYTHON) study/fit_allowance.py --netlist $(BUILD)/signoff/lna/netlists/lna.spice --sizes $(SIZES) --out $(ALLOWANCE)

# Render the committed schematic netlists
netlists: $(INSTALLED)
	$(MISGM) netlist $(SIZES) --render templates/lna.spice.j2 cells/lna.spice \
		--render templates/lna_bias.spice.j2 cells/lna_bias.spice --render templates/dut.spice.j2 benches/dut.spice

# Write the checked sizes for the layout scripts, after removing every old GDS
view: $(INSTALLED)
	rm -f $(CELLS:%=$(BUILD)/gds/%.gds)
	$(MISGM) view $(SIZES) $(BUILD)/layout/sizes.tcl --templates $(TEMPLATES)

# Draw each cell; a failed script leaves no GDS behind
layout: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.tcl layout/draw.tcl layout/build.tcl view
	rm -f $@
	mkdir -p $(dir $@)
	LAYOUT_CELL=$* LAYOUT_SIZES=$(BUILD)/layout/sizes.tcl LAYOUT_GDS=$@ $(MAGIC) layout/build.tcl </dev/null
	test -s $@ || { echo "layout: $@ was not written" >&2; exit 1; }

signoff: netlists layout
	signoff run signoff/lna.toml
	$(MAKE) input-path extracted mirror-spread

# Measure the input-path resistance in the netlist that the sign-off extracted
input-path: $(INSTALLED)
	$(PYTHON) checks/input_path.py --signoff $(BUILD)/signoff/lna --sizes $(SIZES)

# Compare the sizing model, with its layout allowance, with the sign-off of the extracted pair at every point
extracted: $(INSTALLED)
	$(PYTHON) study/extracted.py --signoff $(BUILD)/signoff/lna --plan $(SIZING) --lut $(LUT) --sizes $(SIZES) \
		--allowance $(ALLOWANCE)

# Compare the Pelgrom estimate of ITEST over IREF with the sign-off's Monte Carlo
mirror-spread: $(INSTALLED)
	$(PYTHON) study/mirror_spread.py --signoff $(BUILD)/signoff/lna --lut $(LUT) --sizes $(SIZES)

# Find the least boost finger count that takes the extracted supply current 2% over its row, and write both
# boost patches of the sizes file for it; every resize of the pair must run it again
boost-sweep: $(INSTALLED)
	$(PYTHON) study/boost_sweep.py --sizes $(SIZES) --out $(BUILD)/boost_sweep --patches tests/faults

test: $(INSTALLED) lut
	$(PYTHON) -m pytest -v tests

study: $(INSTALLED) lut netlists
	$(PYTHON) study/equations_lna.py tt 27
	$(PYTHON) study/lna_x3.py
	$(PYTHON) study/coupling.py
	$(PYTHON) study/match.py
	$(PYTHON) study/noise_rank.py ss 85
	$(PYTHON) study/faults.py
	$(PYTHON) study/headroom.py all -40 --vdd 1.08
	$(PYTHON) study/cgg_check.py
	$(PYTHON) study/wiring_caps.py --signoff $(BUILD)/signoff/lna --sizes $(SIZES)
	$(PYTHON) study/reference_scaling.py --plan $(SIZING)
	$(PYTHON) study/mismatch_check.py
	$(PYTHON) study/reference_mismatch.py
	$(PYTHON) study/bias_cores.py
	$(PYTHON) study/frontier.py --lut $(LUT) --spec $(SPEC) --allowance $(ALLOWANCE)

clean:
	rm -rf build
