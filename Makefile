# hasp-strap: layouts, netlists, tests and sign-off of hs_sram16x16

PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Python environment
# The virtual environment sees the base interpreter's packages, so pip fetches only those of
# requirements.txt that are missing there. Bench commands that signoff runs find its python3
# first on PATH.
BASE_PYTHON := $(shell command -v python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CELLS := hs_bitcell hs_dummy hs_replica hs_replica_trim hs_rbl_detect hs_wlen_buffer hs_row_driver hs_bl_pad \
	hs_sense_amp hs_guard_ring hs_strap hs_span8x2 hs_replica2x16 hs_sram16x16
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard hasp_strap/*.py hasp_strap/cells/*.py)

.PHONY: all python gds netlists test pytest signoff study-sizing study-ground study-snm-positions \
	study-runtime study-pulldown-width study-span study-write-positions study-leak study-hold \
	study-hand study-kit-cell study-trajectory study-retention-mismatch study-hold-settle \
	study-read-path detector-threshold guard-ring trim clean

all: python gds netlists

python: $(VENV)/ready

$(VENV)/ready: requirements.txt
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(GDS)

$(GDS) &: $(SOURCES)
	$(KLAYOUT) -zz -rd out=build/gds -r hasp_strap/build.py

NETLISTS := build/netlist/hs_span8x2.spice build/netlist/hs_replica2x16.spice build/netlist/hs_sram16x16.spice

netlists: $(NETLISTS)

$(NETLISTS) &: $(SOURCES) $(VENV)/ready
	$(PYTHON) -m hasp_strap.netlist build/netlist

test: all pytest detector-threshold guard-ring signoff

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/sram16x16.toml

study-sizing: python
	$(PYTHON) -m hasp_strap.studies.sizing --out build/study/sizing

EXTRACTED := build/extracted/hs_sram16x16.spice
JOBS ?= $(shell nproc)
ROWS ?= 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
STUDY_CORNERS ?= typical,slow,fast

$(EXTRACTED): $(GDS) cells/hs_sram16x16.spice
	signoff extract signoff/sram16x16.toml hs_sram16x16

study-ground: $(EXTRACTED) python
	$(PYTHON) -m hasp_strap.studies.array rowread --netlist $(EXTRACTED) --out build/study/ground \
		--table doc/studies/ground_rowread.csv --corners $(STUDY_CORNERS) --jobs $(JOBS)

study-snm-positions: $(EXTRACTED) python
	$(PYTHON) -m hasp_strap.studies.array snm --columns all --rows $(ROWS) --netlist $(EXTRACTED) \
		--out build/study/snm --table doc/studies/snm_positions.csv --corners $(STUDY_CORNERS) \
		--jobs $(JOBS)

study-runtime: $(EXTRACTED) python
	$(PYTHON) -m hasp_strap.studies.runtime --netlist $(EXTRACTED) --out build/study/runtime \
		--table doc/studies/runtime.csv --jobs $(JOBS)

study-write-positions: $(EXTRACTED) python
	$(PYTHON) -m hasp_strap.studies.array write --each-column --netlist $(EXTRACTED) \
		--out build/study/write --table doc/studies/write_positions.csv --corners $(STUDY_CORNERS) \
		--jobs $(JOBS)

study-leak: $(EXTRACTED) python
	$(PYTHON) -m hasp_strap.studies.array leak --netlist $(EXTRACTED) --out build/study/leak \
		--table doc/studies/leakage.csv --corners $(STUDY_CORNERS) --digits 6 --jobs $(JOBS)

# Hold bisection with finer steps than the bench's four
HOLD_STEPS ?= 6

study-hold: $(EXTRACTED) python
	$(PYTHON) -m hasp_strap.studies.array hold --steps $(HOLD_STEPS) --netlist $(EXTRACTED) \
		--out build/study/hold --table doc/studies/hold.csv --corners $(STUDY_CORNERS) --jobs $(JOBS)

study-hand: python
	$(PYTHON) -m hasp_strap.studies.hand --out build/study/hand --table doc/studies/hand_checks.csv \
		--write-table doc/studies/write_positions.csv --leak-table doc/studies/leakage.csv

study-kit-cell: python
	$(PYTHON) -m hasp_strap.studies.kit_cell

study-trajectory: $(EXTRACTED) python
	$(PYTHON) -m hasp_strap.studies.trajectory --netlist $(EXTRACTED) --out build/study/trajectory \
		--table doc/studies/trajectory.csv --figures doc/figures --corners $(STUDY_CORNERS) \
		--jobs $(JOBS)

study-retention-mismatch: $(EXTRACTED) python
	$(PYTHON) -m hasp_strap.studies.retention mismatch --netlist $(EXTRACTED) \
		--out build/study/retention_mismatch --table doc/studies/retention_mismatch.csv --jobs $(JOBS)

study-hold-settle: $(EXTRACTED) python
	$(PYTHON) -m hasp_strap.studies.retention settle --netlist $(EXTRACTED) \
		--out build/study/hold_settle --table doc/studies/hold_settle.csv --jobs $(JOBS)

# Drawn read path against its schematics
DRAWN := hs_replica2x16 hs_replica_trim hs_rbl_detect hs_wlen_buffer hs_row_driver hs_bl_pad
DRAWN_EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
DETECTOR_TABLE ?= build/detector/threshold.csv

$(DRAWN_EXTRACTED): build/extracted/%.spice: $(GDS) cells/%.spice
	signoff extract signoff/sram16x16.toml $*

detector-threshold: build/extracted/hs_rbl_detect.spice python
	mkdir -p build/detector
	$(PYTHON) -m hasp_strap.detector --schematic cells/hs_rbl_detect.spice \
		--extracted build/extracted/hs_rbl_detect.spice --out build/detector --table $(DETECTOR_TABLE)

# Guard ring of every cell that holds a matched pair
RINGED := hs_sense_amp

guard-ring: $(RINGED:%=build/gds/%.gds) python
	for cell in $(RINGED); do $(PYTHON) -m hasp_strap.checks.guard_ring build/gds/$$cell.gds || exit 1; done

# Trim sweep at tt, ss and ff on the drawn read path; make study-read-path gives the schematics
TRIM_CORNERS ?= tt,ss,ff

trim: $(EXTRACTED) $(DRAWN_EXTRACTED) python
	$(PYTHON) benches/trim.py --netlist $(EXTRACTED) --drawn build/extracted --out build/trim \
		--table doc/studies/trim_drawn.csv --report doc/studies/trim_drawn_report.csv \
		--corners $(TRIM_CORNERS) --jobs $(JOBS)

# Read path at schematic level on the extracted bit column
READ_PATH_CORNERS ?= tt,ss,ff,sf,fs

study-read-path: $(EXTRACTED) python
	$(PYTHON) -m hasp_strap.studies.read_path --netlist $(EXTRACTED) --out build/study/read_path \
		--table doc/studies/read_path.csv --budget doc/studies/read_path_budget.csv \
		--corners $(READ_PATH_CORNERS) --levers --jobs $(JOBS)

# Strap span study
SPANS := 4 8 16
comma := ,
empty :=
space := $(empty) $(empty)
SPAN_GDS := $(SPANS:%=build/span/%/gds/hs_sram16x16.gds)
SPAN_NETLISTS := $(SPANS:%=build/span/%/netlist/hs_sram16x16.spice)
SPAN_EXTRACTED := $(SPANS:%=build/span/%/extracted/hs_sram16x16.spice)
SPAN_REPORTS := $(SPANS:%=build/signoff/span%/report.json)
LEAF_SCHEMATICS := cells/hs_bitcell.spice cells/hs_dummy.spice cells/hs_strap.spice

$(SPAN_GDS): build/span/%/gds/hs_sram16x16.gds: $(SOURCES)
	$(KLAYOUT) -zz -rd out=build/span/$*/gds -rd cells=hs_sram16x16 -rd strap_span=$* -r hasp_strap/build.py

$(SPAN_NETLISTS): build/span/%/netlist/hs_sram16x16.spice: $(SOURCES) $(LEAF_SCHEMATICS) $(VENV)/ready
	$(PYTHON) -m hasp_strap.netlist build/span/$*/netlist --span $*

$(SPAN_EXTRACTED): build/span/%/extracted/hs_sram16x16.spice: build/span/%/gds/hs_sram16x16.gds \
		build/span/%/netlist/hs_sram16x16.spice
	signoff extract signoff/span.toml -D span=$* --out build/span/$*/extract --to build/span/$*/extracted hs_sram16x16

# The study reads the verdict from report.json, so a span that fails drc must not stop make.
# Remove the old report first, so that a run that stops before writing leaves none to be read.
$(SPAN_REPORTS): build/signoff/span%/report.json: build/span/%/gds/hs_sram16x16.gds \
		build/span/%/netlist/hs_sram16x16.spice
	rm -f $@
	signoff run signoff/span.toml -D span=$* --only drc || true

study-span: $(SPAN_EXTRACTED) $(SPAN_REPORTS) python
	$(PYTHON) -m hasp_strap.studies.span --spans $(subst $(space),$(comma),$(SPANS)) \
		--corners $(STUDY_CORNERS) --out build/study/span --table doc/studies/strap_span.csv \
		--plot doc/figures/strap_span_knees.png --jobs $(JOBS)

study-pulldown-width:
	mkdir -p build/study/pulldown_width
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/pulldown_width.sp build/study/pulldown_width/
	cd build/study/pulldown_width && PDK=ihp-sg13g2 ngspice -b pulldown_width.sp | grep -E '^(wide|narrow|ratio)'

clean:
	rm -rf build
