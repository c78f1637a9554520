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
BUILD := build
CORE := $(BUILD)/classf_core
GDS := $(BUILD)/gds
# The kit's PCell library writes its preprocessed modules to the temporary
# folder under fixed names, so parallel runs get a folder each
KLAYOUT_TMP := $(CURDIR)/$(BUILD)/klayout-tmp
KLAYOUT := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz

.PHONY: all venvs theory sizing netlist layout op test bench signoff crossings clean

all: venvs theory sizing netlist layout op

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

$(SIZING)/classf_driver.json: designs/classf_driver.toml signoff/classf_driver.limits.toml $(wildcard src/gorharmonic/*.py) src/gorharmonic/models/inductor.spice $(VENV)/.done
	mkdir -p $(SIZING)
	$(VENV)/bin/gorharmonic size --design designs/classf_driver.toml --out $@ --jobs $(or $(JOBS),2) | tee $(SIZING)/size.txt

netlist: $(CORE)/classf_core.spice

$(CORE)/classf_core.spice $(CORE)/devices.json: generators/classf_core.py generators/kit_geometry.py $(GEN)/.done
	$(GEN)/bin/python generators/classf_core.py --out $(CORE)

layout: $(GDS)/classf_core.gds

$(GDS)/classf_core.gds: layout/classf_core.py $(CORE)/devices.json
	$(KLAYOUT) -r layout/classf_core.py -rd plan=$(CORE)/devices.json -rd gds=$@

# Operating point of the schematic at the typical corner
op: $(CORE)/classf_core.spice
	mkdir -p $(BUILD)/op
	$(VENV)/bin/python -c "from gorharmonic import spice; open('$(BUILD)/op/header.spice', 'w').write(spice.corner_header())"
	$(VENV)/bin/python benches/dc.py --header $(BUILD)/op/header.spice --netlist $(CORE)/classf_core.spice --dir $(BUILD)/op | tee $(BUILD)/op/dc.txt

test: $(VENV)/.done netlist layout
	$(VENV)/bin/python -m pytest -v tests

# Timing of the theory sweeps, outside CI
bench: $(VENV)/.done
	$(VENV)/bin/python benchmarks/theory_sweeps.py

signoff: netlist layout
	signoff run signoff/classf_driver.toml

# Full crossing grid of the dc bench on the last extracted core, outside CI
crossings:
	python3 benches/crossings.py --jobs $(or $(JOBS),2)

clean:
	rm -rf $(BUILD)
