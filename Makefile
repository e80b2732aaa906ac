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

.PHONY: all gds netlists test pytest signoff study-sizing study-ground study-snm-positions study-runtime study-pulldown-width clean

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

EXTRACTED := build/extracted/hs_sram16x16.spice
JOBS ?= 2
ROWS ?= 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
STUDY_CORNERS ?= typical,slow,fast

$(EXTRACTED): $(GDS) cells/hs_sram16x16.spice
	signoff extract signoff/sram16x16.toml hs_sram16x16

study-ground: $(EXTRACTED)
	$(PYTHON) -m hasp_strap.studies.array rowread --netlist $(EXTRACTED) --out build/study/ground \
		--table doc/studies/ground_rowread.csv --corners $(STUDY_CORNERS) --jobs $(JOBS)

study-snm-positions: $(EXTRACTED)
	$(PYTHON) -m hasp_strap.studies.array snm --columns all --rows $(ROWS) --netlist $(EXTRACTED) \
		--out build/study/snm --table doc/studies/snm_positions.csv --corners $(STUDY_CORNERS) \
		--jobs $(JOBS)

study-runtime: $(EXTRACTED)
	$(PYTHON) -m hasp_strap.studies.runtime --netlist $(EXTRACTED) --out build/study/runtime \
		--table doc/studies/runtime.csv --jobs $(JOBS)

study-pulldown-width:
	mkdir -p build/study/pulldown_width
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/pulldown_width.sp build/study/pulldown_width/
	cd build/study/pulldown_width && PDK=ihp-sg13g2 ngspice -b pulldown_width.sp | grep -E '^(wide|narrow|ratio)'

clean:
	rm -rf build
