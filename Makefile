# gorharmonic-sizer build

# Fail a piped recipe when its first command fails
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3.11
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
export PDK_ROOT

VENV := .venv
GEN := .venv-gen
# A design and its committed choice, back-annotation and drive files; make choose
# builds each pair it judges from a design copy into a folder of its own
DESIGN ?= designs/classf_driver.toml
DESIGN_BASE := $(basename $(DESIGN))
CHOICE := $(DESIGN_BASE).choice.toml
WIRING := $(DESIGN_BASE).wiring.toml
DRIVE := $(DESIGN_BASE).drive.toml
BUILD ?= build
CORE := $(BUILD)/classf_core
GDS := $(BUILD)/gds
# The kit's PCell library writes its preprocessed modules to the temporary
# folder under fixed names, so parallel runs get a folder each
KLAYOUT_TMP := $(abspath $(BUILD))/klayout-tmp
KLAYOUT := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz

.PHONY: all venvs theory sizing netlist layout extract backannotate drive drivecheck lindcheck shield op test bench signoff crossings fixtures choose characterise spread losses clean

all: venvs theory sizing netlist layout extract lindcheck shield op drivecheck

venvs: $(VENV)/.done $(GEN)/.done

# Tool and test venv
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# Generator venv, apart because hdl21 pins its own pydantic
$(GEN)/.done: generators/requirements.txt
	$(PYTHON) -m venv $(GEN)
	$(GEN)/bin/pip install --quiet -r generators/requirements.txt
	touch $@

# Theory tables, acceptance values and plots
theory: $(VENV)/.done
	mkdir -p $(BUILD)/theory
	$(VENV)/bin/gorharmonic theory --plot $(BUILD)/theory | tee $(BUILD)/theory/theory.txt

# Sizing record of the driver, with its AC check
SIZING := $(BUILD)/sizing
sizing: $(SIZING)/classf_driver.json

$(SIZING)/classf_driver.json: $(DESIGN) $(wildcard $(CHOICE)) $(wildcard $(WIRING)) signoff/classf_driver.limits.toml $(filter-out src/gorharmonic/drawn.py src/gorharmonic/drive.py,$(wildcard src/gorharmonic/*.py)) src/gorharmonic/models/inductor.spice $(VENV)/.done
	mkdir -p $(SIZING)
	$(VENV)/bin/gorharmonic size --design $(DESIGN) --out $@ --jobs $(or $(JOBS),2) | tee $(SIZING)/size.txt

SPIRALS := spiral_l1 spiral_l2 spiral_l3 spiral_lm
# Every spiral line's lind comes from these, and every drawn spiral's parameters from drawn.py
SPIRAL_MODEL := src/gorharmonic/spiral.py src/gorharmonic/segments.py src/gorharmonic/drawn.py
SPIRAL_GDS := $(SPIRALS:%=$(GDS)/%.gds)

DRIVER := $(BUILD)/classf_driver

netlist: $(CORE)/classf_core.spice $(SPIRALS:%=$(BUILD)/spirals/%.spice) $(DRIVER)/classf_driver.spice

$(SPIRALS:%=$(BUILD)/spirals/%.spice) &: generators/spirals.py $(SPIRAL_MODEL) $(SIZING)/classf_driver.json $(GEN)/.done
	$(GEN)/bin/python generators/spirals.py --record $(SIZING)/classf_driver.json --out $(BUILD)/spirals

$(CORE)/classf_core.spice $(CORE)/devices.json &: generators/classf_core.py generators/kit_geometry.py $(SIZING)/classf_driver.json $(GEN)/.done
	$(GEN)/bin/python generators/classf_core.py --record $(SIZING)/classf_driver.json --out $(CORE)

# Whole driver from the record, with the core as a subcircuit
$(DRIVER)/classf_driver.spice $(DRIVER)/elements.json &: generators/classf_driver.py generators/classf_core.py generators/kit_geometry.py generators/spirals.py $(SPIRAL_MODEL) $(SIZING)/classf_driver.json $(GEN)/.done
	$(GEN)/bin/python generators/classf_driver.py --record $(SIZING)/classf_driver.json --out $(DRIVER)

layout: $(GDS)/classf_core.gds $(SPIRAL_GDS) $(GDS)/classf_driver.gds

# Whole driver from the record, the element plan and the drawn cells
$(GDS)/classf_driver.gds: layout/classf_driver.py $(GDS)/classf_core.gds $(SPIRAL_GDS) $(DRIVER)/elements.json $(SIZING)/classf_driver.json
	$(KLAYOUT) -r layout/classf_driver.py -rd record=$(SIZING)/classf_driver.json -rd elements=$(DRIVER)/elements.json -rd gds_dir=$(GDS) -rd out=$@
	$(KLAYOUT) -r layout/picture.py -rd gds=$@ -rd png=$(GDS)/classf_driver.png

$(SPIRAL_GDS) &: layout/spirals.py $(SPIRAL_MODEL) $(SIZING)/classf_driver.json
	$(KLAYOUT) -r layout/spirals.py -rd record=$(SIZING)/classf_driver.json -rd out=$(GDS)

# Own extraction of the spiral cells, which Magic cannot extract whole, and of the whole driver
DRIVER_PEX := $(BUILD)/extracted/classf_driver
extract: $(SPIRALS:%=$(BUILD)/extracted/%.spice) $(DRIVER_PEX)/classf_driver.spice

$(SPIRALS:%=$(BUILD)/extracted/%.spice) &: $(SPIRAL_GDS) src/gorharmonic/extraction.py $(SPIRAL_MODEL) $(VENV)/.done
	$(VENV)/bin/python -m gorharmonic.extraction --gds $(SPIRAL_GDS) --out $(BUILD)/extracted

# Magic's RC of the core and capacitance of the top, the top wiring's resistance, the spirals and the MIMs
$(DRIVER_PEX)/classf_driver.spice: $(GDS)/classf_driver.gds $(DRIVER)/elements.json $(SPIRALS:%=$(BUILD)/extracted/%.spice) src/gorharmonic/driver_extraction.py src/gorharmonic/coupling.py $(SPIRAL_MODEL) layout/extraction_copy.py $(VENV)/.done
	mkdir -p $(DRIVER_PEX)
	$(VENV)/bin/python -m gorharmonic.driver_extraction --gds $(GDS)/classf_driver.gds --plan $(DRIVER)/elements.json --spirals $(BUILD)/extracted --record $(SIZING)/classf_driver.json --out $(DRIVER_PEX) | tee $(DRIVER_PEX)/extract.txt

# Wiring of the last extraction for the sizing; committed, and run again until no value moves by 10 %
backannotate: extract
	$(VENV)/bin/python -m gorharmonic.backannotate --extracted $(BUILD)/extracted --record $(SIZING)/classf_driver.json --plan $(DRIVER)/elements.json --out $(WIRING)

# Source EMF closed on the extracted driver at tt; committed, and closed again
# whenever the design, choice or back-annotation file or the gate's values move
drive: extract
	$(VENV)/bin/python -m gorharmonic.drive close --design $(DESIGN) --record $(SIZING)/classf_driver.json --netlist $(DRIVER_PEX)/classf_driver.spice --runs $(BUILD)/drive

# The benches read the drive file, so a missing or stale one stops the build here
drivecheck: $(SIZING)/classf_driver.json
	$(VENV)/bin/python -m gorharmonic.drive check --design $(DESIGN) --record $(SIZING)/classf_driver.json

# Drawn inductance on every spiral line; the extracted folder holds Magic's netlists too, so the cells are named
lindcheck: netlist extract
	$(VENV)/bin/python -m gorharmonic.lindcheck $(SPIRALS:%=$(BUILD)/spirals/%.spice) $(DRIVER)/classf_driver.spice $(SPIRALS:%=$(BUILD)/extracted/%.spice) $(DRIVER_PEX)/classf_driver.spice

# Ground shield under every spiral
shield: $(SPIRAL_GDS) $(GDS)/classf_driver.gds
	for gds in $(SPIRAL_GDS) $(GDS)/classf_driver.gds; do $(KLAYOUT) -r layout/shield_check.py -rd gds=$$gds || exit 1; done

$(GDS)/classf_core.gds: layout/classf_core.py $(CORE)/devices.json
	$(KLAYOUT) -r layout/classf_core.py -rd plan=$(CORE)/devices.json -rd gds=$@

# Operating point of the schematic at the typical corner
op: $(CORE)/classf_core.spice
	mkdir -p $(BUILD)/op
	$(VENV)/bin/python -c "from gorharmonic import spice; open('$(BUILD)/op/header.spice', 'w').write(spice.corner_header())"
	$(VENV)/bin/python benches/dc.py --header $(BUILD)/op/header.spice --netlist $(CORE)/classf_core.spice --dir $(BUILD)/op | tee $(BUILD)/op/dc.txt

test: $(VENV)/.done netlist layout extract
	$(VENV)/bin/python -m pytest -v -n $(or $(TEST_JOBS),auto) --durations=5 tests

# Choice of the pair on each leading pair's own layout and extraction with its
# drive closed, outside CI; it writes the committed choice file that gorharmonic
# size then reads, and the net rows' margins of the faults on the choice kept
choose: venvs
	$(VENV)/bin/python benches/choose.py --design $(DESIGN) --jobs $(or $(JOBS),$(shell nproc))
	$(VENV)/bin/python benches/fault_margins.py --design $(DESIGN)

# Long form of the tran bench at every locked corner, outside CI
characterise: venvs netlist
	$(VENV)/bin/python benches/characterise.py --jobs $(or $(JOBS),2)

# Short tran with every spiral's inductance 5 % low and high at the low-C corners, outside CI
spread: venvs netlist
	$(VENV)/bin/python benches/spread.py --jobs $(or $(JOBS),2)

# Couplings and terminations at tt for every spiral orientation, outside CI
floorplan: venvs netlist layout
	$(VENV)/bin/python benches/floorplan.py --build $(BUILD) --design $(DESIGN) --out $(BUILD)/floorplan --jobs $(or $(JOBS),$(shell nproc))

# Split of the extracted driver's loss at equal gate amplitude, outside CI
losses: venvs netlist extract drivecheck
	$(VENV)/bin/python benches/losses.py --jobs $(or $(JOBS),2)

# Timing of the theory sweeps and of the sizing, outside CI
bench: $(VENV)/.done
	$(VENV)/bin/python benchmarks/theory_sweeps.py
	$(VENV)/bin/python benchmarks/sizing_candidates.py --jobs 1 4

signoff: netlist layout extract
	signoff run signoff/classf_driver.toml

# Full crossing grid of the dc bench on the last extracted core, outside CI
crossings:
	python3 benches/crossings.py --jobs $(or $(JOBS),2)

# Copy the published measurements that the tests compare with, from the folder
# that MEASUREMENTS names; the copies are committed, so CI never runs this
fixtures:
	@test -n "$(MEASUREMENTS)" || { echo "fixtures: set MEASUREMENTS to the folder of the published measurements"; exit 1; }
	mkdir -p tests/fixtures
	cp $(MEASUREMENTS)/octagon_l3_2n0.json tests/fixtures/

clean:
	rm -rf $(BUILD)
