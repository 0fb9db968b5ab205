# Cadris: builds, checks and demonstrations

VENV := build/venv
PYTHON := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CADRIS := $(PYTHON) -m cadris.cli

.PHONY: all install views netlist schematic layout drivers sar_core size-drivers cdac cdac-update caps window window-update gmid size signoff demo test unit cross-check prove offset-plot clean

all: netlist layout cdac window

# Python packages in a virtual environment of the build
install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# Netlist of the comparator, written from its sizes file into build/ (signoff compares it with cells/)
netlist: build/netlist/comparator.spice build/netlist/sar_core.spice

build/netlist/comparator.spice: cells/comparator.sizes.json cadris/comparator/schematic.py $(VENV)/installed
	$(CADRIS) schematic comparator --out build/netlist

build/netlist/sar_core.spice: cells/drivers.sizes.json build/w10.json cadris/core/netlist.py cadris/core/sizes.py $(VENV)/installed
	$(CADRIS) schematic sar_core --out build/netlist

# Rewrite the committed schematic and netlist after a change of sizes
schematic: install build/w10.json
	$(CADRIS) schematic comparator --out cells
	$(CADRIS) schematic sar_core --out cells

layout: build/gds/comparator.gds build/gds/sar_switch.gds build/gds/sar_bootstrap.gds build/gds/sar_core.gds

build/gds/comparator.gds: layout/comparator.tcl layout/devices.tcl cells/comparator.sizes.json
	rm -rf build/magic $@ && mkdir -p build/magic build/gds
	cd build/magic && COMPARATOR_GDS=$(CURDIR)/build/gds/comparator.gds \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comparator.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s build/gds/comparator.gds || { echo "layout: magic wrote no GDS; see build/magic/magic.log"; exit 1; }
	@echo "layout: wrote build/gds/comparator.gds"

# Top-plate switch and its bootstrap, both drawn by one Magic script from the drivers' sizes file
build/gds/sar_switch.gds build/gds/sar_bootstrap.gds &: layout/bootstrap.tcl layout/devices.tcl cells/drivers.sizes.json
	rm -rf build/magic_bootstrap build/gds/sar_switch.gds build/gds/sar_bootstrap.gds && mkdir -p build/magic_bootstrap build/gds
	cd build/magic_bootstrap && SWITCH_GDS=$(CURDIR)/build/gds/sar_switch.gds BOOTSTRAP_GDS=$(CURDIR)/build/gds/sar_bootstrap.gds \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bootstrap.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s build/gds/sar_switch.gds && test -s build/gds/sar_bootstrap.gds \
		|| { echo "layout: magic wrote no GDS; see build/magic_bootstrap/magic.log"; exit 1; }
	@echo "layout: wrote build/gds/sar_switch.gds and build/gds/sar_bootstrap.gds"

# Drivers and inverters of sar_core, drawn from their sizes file (KLayout)
drivers: build/gds/drivers.gds

build/gds/drivers.gds: layout/drivers.py cells/drivers.sizes.json build/w10.json cadris/core/sizes.py $(VENV)/installed
	$(PYTHON) layout/drivers.py

# The central block: array, comparator and drawn cells assembled (KLayout)
sar_core: build/gds/sar_core.gds

build/gds/sar_core.gds: layout/sar_core.py build/gds/drivers.gds build/gds/comparator.gds build/gds/sar_switch.gds build/gds/sar_bootstrap.gds build/gds/cdac.gds
	$(PYTHON) layout/sar_core.py

# Size the drivers at ss_hot, and the top-plate switches and their bootstrap at the slower of ss_hot and
# ss_cold, from the extracted array (outside CI, about 2.5 minutes on 6 cores; make caps first), then
# rewrite the committed netlist
size-drivers: install build/w10.json
	$(CADRIS) size drivers $(if $(JOBS),--jobs $(JOBS))
	$(CADRIS) schematic sar_core --out cells

signoff: netlist layout cdac window build/rtl/sar_logic.v views
	signoff run signoff/sar_core.toml

unit: install
	$(PYTHON) -m pytest -q tests

# The sign-off run's offset figure of sample 1 against a slow input ramp on the same sample
cross-check: install
	$(PYTHON) tools/offset_ramp.py --sample build/signoff/sar_core/spec/offset/tt_sample_1

# The sign-off run's figures against the sizing tool's predictions, within 30 %
prove: install
	$(CADRIS) prove

# gm/ID tables and Pelgrom coefficients (about a minute on 6 cores; the tables are committed, CI reads them)
gmid: install
	$(CADRIS) gmid

# Size the comparator from the tables and the traced window (about 15 minutes on 5 cores, outside CI),
# then rewrite the schematic; the layout script reads the same sizes file. JOBS sets the ngspice runs
# at a time (default: the CPUs of the affinity mask).
size: install build/w10.json
	$(CADRIS) swing build/w10.json
	$(CADRIS) size comparator --sigma-os 4m --noise 0.6m --shift 1m $(if $(JOBS),--jobs $(JOBS))
	$(CADRIS) schematic comparator --out cells

# Histogram of the last sign-off run's offset samples, for the comparator's guide
offset-plot: install
	$(PYTHON) tools/offset_plot.py --title "40 mismatch samples at tt, extracted comparator (signoff run signoff/sar_core.toml)"

# The 10-bit weight set, which every later step of the array reads
build/w10.json: cadris/study/weights.py $(VENV)/installed
	$(CADRIS) weights --bits 10 --split-msbs 2 -o $@

# Capacitor array of the 10-bit set: layout, and a netlist that signoff compares with cells/cdac.spice
cdac: build/gds/cdac.gds

build/gds/cdac.gds: build/w10.json cadris/array/cdac.py cadris/array/tiler.py cadris/array/templates/cdac.spice.j2
	$(CADRIS) compile cdac build/w10.json --centroid --spice build/netlist/cdac.spice --gds $@

# Rewrite the committed array netlist after a change of weights or compiler
cdac-update: build/w10.json
	$(CADRIS) compile cdac build/w10.json --centroid --spice cells/cdac.spice --gds build/gds/cdac.gds

# Group and top-plate capacitances of the extracted array, which the window reads (outside CI; commit the result)
caps: cdac
	signoff extract signoff/sar_core.toml cdac
	$(CADRIS) caps cdac

# Traced common-mode window of the 10-bit set (signoff compares it with benches/cm_window.spice)
window: build/benches/cm_window.spice

build/benches/cm_window.spice: build/w10.json cadris/study/swing.py cadris/study/convert.py cells/comparator.sizes.json data/cdac_caps.json
	$(CADRIS) swing build/w10.json --window $@

# Rewrite the committed window after a change of weights, sizes or trace
window-update: build/w10.json
	$(CADRIS) swing build/w10.json --window benches/cm_window.spice

# SAR logic of the 10-bit set, which signoff compares with rtl/sar_logic.v (rewrite that with `cadris logic`)
build/rtl/sar_logic.v: build/w10.json cadris/core/logic.py cadris/core/templates/sar_logic.v.j2 $(VENV)/installed
	$(CADRIS) logic --weights build/w10.json -o $@

# Views of sar_core: the symbol from the schematic's ports and the LEF that Magic writes from the layout
# (signoff compares both with views/; rewrite those with `cadris view symbol` and `cadris view lef`)
views: build/views/sar_core.sym build/views/sar_core.lef

build/views/sar_core.sym: cells/sar_core.spice cadris/views/symbol.py $(VENV)/installed
	$(CADRIS) view symbol -o $@

build/views/sar_core.lef: build/gds/sar_core.gds cells/sar_core.spice cadris/views/lef.py $(VENV)/installed
	$(CADRIS) view lef -o $@

demo: netlist layout build/w10.json
	$(CADRIS) settle build/w10.json --binary
	$(CADRIS) swing build/w10.json
	signoff sim signoff/sar_core.toml tdec --corner tt

test:
	@tools/timed "netlists, layouts, window, logic and views" $(MAKE) --no-print-directory netlist layout cdac window build/rtl/sar_logic.v views
	@tools/timed "unit tests" $(MAKE) --no-print-directory unit
	@tools/timed "signoff run" $(MAKE) --no-print-directory signoff
	@tools/timed "datasheet" $(CADRIS) datasheet --out build/datasheet/datasheet.md
	@tools/timed "capacitance cross-check" $(PYTHON) tools/caps_formula.py build/signoff/sar_core/spec/linearity/tt
	@tools/timed "offset cross-check" $(MAKE) --no-print-directory cross-check
	@tools/timed "proofs of the sizing tool" $(MAKE) --no-print-directory prove

clean:
	rm -rf build
