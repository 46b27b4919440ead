# misgm flow

PYTHON ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout signoff test study clean

all: netlists layout signoff

netlists:
	$(PYTHON) -m misgm.netlist

layout: netlists
	mkdir -p build/gds
	$(MAGIC) layout/lna.tcl </dev/null

signoff: netlists layout
	signoff run signoff/lna.toml

test:
	$(PYTHON) -m pytest -q tests

study: netlists
	$(PYTHON) study/coupling.py

clean:
	rm -rf build
