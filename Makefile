# hasp-strap: layouts, netlists, tests and sign-off of hs_sram16x16

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KLAYOUT ?= klayout
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := hs_bitcell hs_dummy hs_strap hs_span8x2 hs_sram16x16
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard hasp_strap/*.py hasp_strap/cells/*.py)

.PHONY: all gds netlists test pytest signoff study-sizing clean

all: gds netlists

gds: $(GDS)

$(GDS) &: $(SOURCES)
	$(KLAYOUT) -zz -rd out=build/gds -r hasp_strap/build.py

NETLISTS := build/netlist/hs_span8x2.spice build/netlist/hs_sram16x16.spice

netlists: $(NETLISTS)

$(NETLISTS) &: $(SOURCES)
	$(PYTHON) -m hasp_strap.netlist build/netlist

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/sram16x16.toml

study-sizing:
	$(PYTHON) -m hasp_strap.studies.sizing --out build/study/sizing

clean:
	rm -rf build
