PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv tables size plot netlist adopt layout signoff trust test clean

all: tables size netlist layout signoff trust

$(VPY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $(VPY)

venv: $(VPY)

SPEC := specs/lvds_tx.yaml
TABLES := build/tables/index.json build/tables/res_high_po.json build/tables/pelgrom.json

tables: $(TABLES)

build/tables/index.json: $(VPY) signoff/lvds_tx.limits.toml $(SPEC) bolvod/tables.py bolvod/kit.py \
    bolvod/corners.py bolvod/spec.py bolvod/rawfile.py bolvod/templates/sweep.spice.j2
	$(VPY) -m bolvod tables --out build/tables

build/tables/res_high_po.json: $(VPY) bolvod/resistors.py bolvod/kit.py
	$(VPY) -m bolvod resistors --out build/tables

build/tables/pelgrom.json: $(VPY) bolvod/pelgrom.py bolvod/kit.py
	$(VPY) -m bolvod pelgrom --out build/tables

# sizing and the netlist are written under build/ and reach design/ only through adopt; a
# build that names another SIZES, as the fault builds do, renders it without sizing again
SIZED := build/design/sizes.json
SIZES ?= $(SIZED)
TEMPLATE := templates/lvds_tx.spice.j2

size: | $(VPY) $(TABLES)
	$(VPY) -m bolvod size --spec $(SPEC) --hand design/lvds_tx/sizes.json --out build/design

# the eye diagram is drawn from the eye400 run at tt of the last signoff run, or of signoff sim
plot: tables
	$(VPY) -m bolvod plot --out build/plots
	$(VPY) -m bolvod.eye --out build/plots

netlist: $(if $(filter $(SIZED),$(SIZES)),size) | $(VPY)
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

trust: | $(VPY)
	$(VPY) -m bolvod trust

test: $(VPY) $(TABLES)
	$(VPY) -m pytest -q tests

# the Verilog copy of the PRBS7 source of benches/prbs7.inc; the line is kept only if it is
# exactly 127 bits
RTL := build/rtl

.PHONY: rtl
rtl:
	@command -v iverilog > /dev/null || { echo "missing tool: iverilog"; exit 1; }
	@command -v vvp > /dev/null || { echo "missing tool: vvp"; exit 1; }
	mkdir -p $(RTL)
	rm -f $(RTL)/prbs7_bits.txt
	iverilog -g2012 -Wall -o $(RTL)/prbs7_tb.vvp rtl/prbs7.v rtl/prbs7_tb.v
	vvp -n $(RTL)/prbs7_tb.vvp > $(RTL)/prbs7_run.txt
	@test "$$(wc -l < $(RTL)/prbs7_run.txt)" -eq 1 && grep -Eqx '[01]{127}' $(RTL)/prbs7_run.txt \
	    || { echo "vvp did not print one line of 127 bits:"; head -c 2000 $(RTL)/prbs7_run.txt; exit 1; }
	mv $(RTL)/prbs7_run.txt $(RTL)/prbs7_bits.txt

clean:
	rm -rf build
