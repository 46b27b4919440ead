# misgm flow

PYTHON ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

INSTALLED = build/.installed

.PHONY: all netlists layout signoff test study clean

all: $(INSTALLED) netlists layout signoff

# Install the package and its test tools once a clone
$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build
	touch $@

netlists:
	$(PYTHON) -m misgm.netlist

layout: netlists
	mkdir -p build/gds
	$(MAGIC) layout/lna.tcl </dev/null

signoff: netlists layout
	signoff run signoff/lna.toml

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

study: $(INSTALLED) netlists
	$(PYTHON) study/coupling.py
	$(PYTHON) study/noise_rank.py ss high 85
	$(PYTHON) study/faults.py

clean:
	rm -rf build
