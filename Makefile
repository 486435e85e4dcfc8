# Robgyra build

VENV = .venv
PYTHON = $(VENV)/bin/python

# Run every recipe, and the bench scripts that signoff starts, from the virtual environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM_RC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = ota gyrator trim_dac bias

.PHONY: vco gmid sizing netlists layouts benches test unit signoff clean

# Virtual environment with the project and its test tools
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

vco: $(VENV)/installed
	$(MAKE) --no-print-directory gmid
	$(MAKE) --no-print-directory sizing
	$(MAKE) --no-print-directory netlists layouts benches

# gm/ID tables and the sizing tool
gmid: $(VENV)/installed
	$(PYTHON) -m robgyra gmid

sizing:
	$(PYTHON) -m robgyra size design/vco.toml --out design/sizing.toml --report build/sizing/report.md

# Schematic netlists
netlists: $(CELLS:%=netlist/%.spice)

netlist/%.spice: xschem/%.sch xschem/%.sym design/sizing.toml robgyra/schematic.py robgyra/sizing.py
	$(PYTHON) -m robgyra.schematic $*

netlist/gyrator.spice: xschem/ota.sch xschem/ota.sym
netlist/trim_dac.spice: robgyra/trim_dac.py
netlist/bias.spice: robgyra/bias.py

# Device cells and block layouts
layouts: $(CELLS:%=build/gds/%.gds)

build/devices/done: layout/devices.tcl design/sizing.toml robgyra/layout_params.py robgyra/sizing.py
	mkdir -p build/devices
	$(PYTHON) -m robgyra.layout_params > build/devices/params.tcl
	cd build/devices && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/devices.tcl < /dev/null > magic.log
	grep '^devices:' build/devices/magic.log
	touch $@

build/gds/%.gds: layout/%.py layout/common.py build/devices/done
	mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# The gyrator places the OTA cell
build/gds/gyrator.gds: build/gds/ota.gds

# The trim DAC's devices and its layout follow its own module
build/devices/done build/gds/trim_dac.gds: robgyra/trim_dac.py
build/devices/done build/gds/bias.gds: robgyra/bias.py

# Testbench decks
benches:
	$(PYTHON) -m robgyra.benches

# Tests and sign-off, each stage timed
test: $(VENV)/installed
	@for stage in vco unit signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "=== make $$stage took $$(( $$(date +%s) - start )) s"; \
	done

unit: $(VENV)/installed
	$(PYTHON) -m pytest -v tests

signoff: $(VENV)/installed
	signoff run signoff/vco.toml; status=$$?; \
	echo "Open rows in signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

clean:
	rm -rf build netlist/*.spice
