PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv tables plot netlist adopt layout signoff test clean

all: tables netlist layout signoff

$(VPY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $(VPY)

venv: $(VPY)

tables: build/tables/index.json

build/tables/index.json: $(VPY) signoff/lvds_tx.limits.toml bolvod/tables.py bolvod/kit.py bolvod/corners.py \
    bolvod/rawfile.py bolvod/templates/sweep.spice.j2
	$(VPY) -m bolvod tables --out build/tables

plot: tables
	$(VPY) -m bolvod plot --out build/plots

# the netlist is rendered under build/ and reaches design/ only through adopt
SIZES ?= design/lvds_tx/sizes.json
TEMPLATE := templates/lvds_tx.spice.j2

netlist: | $(VPY)
	$(VPY) -m bolvod netlist --sizes $(SIZES) --template $(TEMPLATE) --out build/design

adopt: | $(VPY)
	$(VPY) -m bolvod adopt --built build/design --to design/lvds_tx --template $(TEMPLATE)

layout: build/gds/lvds_tx.gds

build/gds/lvds_tx.gds: design/lvds_tx/lvds_tx.spice layout/floorplan.toml $(wildcard layout/*.py layout/*.tcl)
	mkdir -p build/layout build/gds
	$(PYTHON) layout/lvds_tx_layout.py --netlist design/lvds_tx/lvds_tx.spice \
	    --floorplan layout/floorplan.toml --tcl build/layout/lvds_tx.tcl --gds $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) lvds_tx.tcl > magic.log 2>&1 \
	    || { tail -40 magic.log; exit 1; }
	test -s $@

signoff: netlist layout
	signoff run signoff/lvds_tx.toml

test: $(VPY) tables
	$(VPY) -m pytest -q tests

clean:
	rm -rf build
