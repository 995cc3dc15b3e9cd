# agstix: build, views, tests and sign-off
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
KIT := $(PDK_ROOT)/ihp-sg13g2
PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
PYTHON311 ?= /usr/bin/python3.11
VENV := .venv
# klayout-pex needs Python 3.12, which only pyenv's build provides here; CI has an empty HOME, so give the binary itself
PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python3.12
VENV_PEX ?= .venv-pex
# the checkout's own package comes first, so a planted fault in a copy of the project runs as patched
PYTHON := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
AGSTIX := $(PYTHON) -m agstix.cli
TYPICAL_LIB := build/lib/agstix_typ_1p20V_25C.lib
CELLS := $(shell sed -n 's/^  \(agstix_[a-z0-9_]*\):.*/\1/p' cells/library.yaml)
PARTNERS := $(shell sed -n 's/^ *\(lower_\)\{0,1\}partner: *\(sg13g2_[a-z0-9_]*\).*/\2/p' cells/library.yaml | sort -u)

export PDK_ROOT FLOW_HOME

.PHONY: all setup setup-pex build rules cells extract char verilog views test check-stick check-pins check-edges unit signoff sweep study budget parasitics review clock-row extraction compare datasheets clean

all: build sweep

# environments
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	@test -x $(PYTHON311) || { echo "setup: $(PYTHON311) is missing; install Debian's python3.11 and python3.11-venv" >&2; exit 1; }
	rm -rf $(VENV)
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-cache-dir --no-deps --config-settings editable_mode=compat -e .
	touch $@

# klayout-pex for the second extraction, apart from .venv and from setup and test
setup-pex: $(VENV_PEX)/.installed

$(VENV_PEX)/.installed: requirements-pex.txt
	@test -x $(PYTHON312) || { echo "setup-pex: $(PYTHON312) is missing; set PYTHON312 to a Python 3.12 interpreter" >&2; exit 1; }
	rm -rf $(VENV_PEX)
	$(PYTHON312) -m venv $(VENV_PEX)
	$(VENV_PEX)/bin/pip install --quiet --no-cache-dir -r requirements-pex.txt
	touch $@

# the library, from the committed cell table and rule table
build: rules cells extract char verilog

rules: setup
	$(AGSTIX) rules --kit $(KIT) --platform $(PLATFORM) -o build/rules/sg13g2.yaml

cells: setup
	$(AGSTIX) build $(CELLS)

# each cell with the digest of the GDS it came from, which char compares; then the kit partners, which
# agstix compare and the spec rows' benches simulate beside the cells
extract: cells
	$(AGSTIX) extract $(CELLS)
	signoff extract signoff/agstix.toml $(PARTNERS)

# Liberty at typ and slow from the extracted netlists, on every core that make may use
char: extract
	$(AGSTIX) char --corners typ,slow $(CELLS)

# behavioural models with specify delays from the typical Liberty
verilog: char
	$(AGSTIX) verilog --lib $(TYPICAL_LIB) --out build

# Committed copies of the built views and of the reports in build/reports, which every report target
# writes; run by hand before a commit, never by all, build or test.
views:
	@for cell in $(CELLS); do for file in build/views/cdl/$$cell.cdl build/views/lef/$$cell.lef build/views/verilog/$$cell.v; do \
	  test -f $$file || { echo "views: $$file is missing; run make build first" >&2; exit 1; }; done; done
	@test -f build/reports/sweep.md || { echo "views: no sweep report; run make sweep first" >&2; exit 1; }
	@test -n "$$(ls build/lib/*.lib 2>/dev/null)" || { echo "views: no Liberty in build/lib; run make char first" >&2; exit 1; }
	@for lib in build/lib/*.lib; do \
	  held=$$(sed -n 's/^  cell (\(.*\)) {$$/\1/p' $$lib | paste -sd ' '); \
	  test "$$held" = "$(CELLS)" || { echo "views: $$lib holds $$held, not the table's $(CELLS); run make char" >&2; exit 1; }; \
	  ! grep -q '^   merged from runs' $$lib || { echo "views: $$lib was merged from runs on some cells; run make char" >&2; exit 1; }; \
	done
	mkdir -p views/cdl views/lef views/verilog lib
	cp $(CELLS:%=build/views/cdl/%.cdl) views/cdl/
	cp $(CELLS:%=build/views/lef/%.lef) views/lef/
	cp $(CELLS:%=build/views/verilog/%.v) views/verilog/
	cp build/lib/*.lib lib/
	cp build/reports/*.md reports/

# tests and sign-off
test: build check-stick check-pins check-edges unit signoff sweep

# the stick step with its own gap check, on every cell of the table
check-stick: setup
	for cell in $(CELLS); do \
	  name=$${cell#agstix_}; \
	  $(AGSTIX) stick $${name%_*} --drive $${name##*_}; \
	done

# room for a Via1 on a router Metal2 track on every signal pin of the built LEFs, judged from the platform's files
check-pins: setup
	$(PYTHON) -m agstix.access --tech-lef $(PLATFORM)/lef/sg13g2_tech.lef --tracks $(PLATFORM)/make_tracks.tcl \
	  --sites $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef $(CELLS:%=build/views/lef/%.lef)

# rise_power less fall_power of every cell at its reference point, at typ and slow, against the hand figure
EDGES_BUILD ?= build

check-edges: setup
	$(PYTHON) -m agstix.edges --build $(EDGES_BUILD) --kit $(KIT) --corners typ,slow $(CELLS)

unit: setup
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest tests

signoff:
	signoff run signoff/agstix.toml

# inv and buf at drives 1 to 16 in the drawn checks; the report is written even where a drive fails or is refused
sweep: setup
	$(PYTHON) -m agstix.sweep draw --out build/sweep
	status=0; signoff run signoff/sweep.toml --only drc,lvs,abutment || status=$$?; \
	$(PYTHON) -m agstix.sweep report --out build/sweep -o build/reports/sweep.md && exit $$status

# The sizing study (not in CI) rewrites the stages of cells/library.yaml and reports/sizing/; rebuild and run
# make views after it. It needs the kit partners' extractions, which make extract writes.
STUDY_JOBS ?= 4

study: extract
	$(PYTHON) -m agstix.study --jobs $(STUDY_JOBS)

# every CI step timed on all cores and on two, which is what nproc reports under taskset -c 0,1
budget: setup
	$(PYTHON) -m agstix.budget measure --cells "$(CELLS)" -o build/budget/all_cores.json
	PYTHONPATH=$(CURDIR) taskset -c 0,1 $(VENV)/bin/python -m agstix.budget measure --cells "$(CELLS)" -o build/budget/two_cores.json
	$(PYTHON) -m agstix.budget report build/budget/all_cores.json build/budget/two_cores.json --cells "$(CELLS)" -o build/reports/budget.md

# A to Y coupling, Y wiring and input capacitance beside the kit partners (not in CI)
parasitics: cells
	names=$$(PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m agstix.parasitics --names) && signoff extract signoff/agstix.toml $$names
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m agstix.parasitics -o build/reports/parasitics.md

# every cell of the table beside its kit partners at the reference point, at typ and slow (not in CI)
compare: extract
	$(PYTHON) -m agstix.compare -o build/reports/compare.md

# a data sheet of every cell from the committed views, in doc/datasheets (not in CI)
datasheets: setup
	for cell in $(CELLS); do $(AGSTIX) datasheet $$cell; done

clean:
	rm -rf build

# klayout-pex's extraction beside signoff's Magic extraction, and Magic's with wire resistance of the cells and
# their partners, written to build/reports/extraction.md (not in CI)
extraction: char setup-pex
	signoff extract signoff/resistance.toml --to build/resistance $(CELLS) $(PARTNERS)
	$(PYTHON) -m agstix.extraction --kpex $(VENV_PEX)/bin/kpex --resistance build/resistance -o build/reports/extraction.md

# drive-row probe of the design review: agstix_inv_6 against sg13g2_inv_8 and sg13g2_inv_4, extracted (not in CI)
review: build
	signoff extract signoff/agstix.toml sg13g2_inv_8 sg13g2_inv_4
	mkdir -p build/review
	cp $(KIT)/libs.tech/ngspice/.spiceinit build/review/
	cd build/review && PDK=ihp-sg13g2 ngspice -b ../../tests/cases/review/drive_row.sp | tee drive_row.out

# clock-row probe: agstix_clkbuf_8's delays and output slews at 8 x C1, typ and slow, on the extracted cell or with CLOCK_ROW_VIEW=schematic on its CDL (not in CI)
# The kit's models are subcircuits, so the CDL's M lines are called as X lines; an extracted netlist has none.
CLOCK_ROW_VIEW ?= extracted

clock-row: cells
	case "$(CLOCK_ROW_VIEW)" in \
	  extracted) signoff extract signoff/agstix.toml agstix_clkbuf_8; netlist=build/extracted/agstix_clkbuf_8.spice ;; \
	  schematic) netlist=build/views/cdl/agstix_clkbuf_8.cdl ;; \
	  *) echo "clock-row: CLOCK_ROW_VIEW must be extracted or schematic, not $(CLOCK_ROW_VIEW)" >&2; exit 1 ;; \
	esac; \
	for corner in typ slow; do \
	  run=build/review/clock_row_$(CLOCK_ROW_VIEW)_$$corner; \
	  rm -rf $$run; mkdir -p $$run; \
	  cp $(KIT)/libs.tech/ngspice/.spiceinit $$run/; \
	  sed 's/^M/XM/' $$netlist > $$run/agstix_clkbuf_8.spice; \
	  (cd $$run && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/tests/cases/review/clock_row_$$corner.sp | tee clock_row.out); \
	done
