# Igalo lab set. Two commands set everything up on a fresh machine:
#   make        builds every reference design's datasheet (typical + extreme corners) and prints the spec table
#   make test   runs the graders on the references, the planted faults and the project checks (short forms)
# Why the kit is forced here: the machine's shell starts with PDK=sky130A, and the kit's .spiceinit then
# loads the wrong OSDI models.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHONHASHSEED := 0
# matplotlib must not need a display
export MPLBACKEND := Agg
# one OpenMP thread per ngspice run: parallel runs otherwise oversubscribe the cores (50 s vs 3.5 s measured)
export OMP_NUM_THREADS := 1

PY_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

LABS := 01 02 03 04 05 06 07 08 09 10
SUBMISSION ?=
# nproc counts the cores this process may use, but returns OMP_NUM_THREADS when that is set, and it is exported
# above (as 1): without the env -u every run had JOBS=1 (found in issue 18)
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

.PHONY: all test release venv spec datasheets student mc clean sram-layout sram-long layout layout-png pex postlayout postlayout-long sram-char sram-lib $(addprefix grade-,$(LABS)) $(addprefix faults-,$(LABS))

all: $(STAMP) datasheets spec

$(STAMP): requirements.txt pyproject.toml
	$(PY_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip==23.2.1
	$(VENV)/bin/pip install --quiet -r requirements.txt
	# the harness is used in place: a .pth file puts the checkout on the venv's path
	$(PY) -c "import site,pathlib; pathlib.Path(site.getsitepackages()[0],'igalo.pth').write_text(str(pathlib.Path.cwd())+'\\n')"
	touch $@

venv: $(STAMP)

spec: $(STAMP)
	$(PY) -m igalo.spec

datasheets: $(STAMP)
	$(PY) -m igalo.datasheets

student: $(STAMP)
	$(PY) -m igalo.student --out build/student

# JOBS: simulators at once in the whole run (igalo/runs.py holds every tool start to one of JOBS slots, a folder of
# this run's own; `taskset -c 0,1 make test`
# runs two at a time). The ten slowest tests are printed.
# every sign-off check reports its verdict to a ledger folder of this run (igalo/verdicts.py); the unmet list
# (spec/unmet.yaml) is then held against it both ways and printed last, whatever pytest said
test: $(STAMP)
	@mkdir -p build; ledger=$$(mktemp -d $(CURDIR)/build/verdicts-XXXXXX); slots=$$(mktemp -d $(CURDIR)/build/slots-XXXXXX); \
	JOBS=$(JOBS) IGALO_SLOTS=$$slots IGALO_VERDICTS=$$ledger $(PY) -m pytest -q --durations=10 tests; rc=$$?; \
	$(PY) -m igalo.unmet --ledger $$ledger || rc=1; exit $$rc

# the hand-over bundle (datasheets, LEF, .lib, symbol, model, student copy) into build/release; refused while
# spec/unmet.yaml holds a row or a committed report is stale
release: $(STAMP)
	$(PY) -m igalo.release

$(addprefix grade-,$(LABS)): grade-%: $(STAMP)
	$(PY) -m igalo.grading grade $* $(if $(SUBMISSION),--submission $(SUBMISSION))

$(addprefix faults-,$(LABS)): faults-%: $(STAMP)
	$(PY) -m igalo.grading faults $*

mc: $(STAMP)
	$(PY) -m igalo.mc --long

# Lab 7: the SRAM bitcell and array layout (GDS into build/sram/layout, DRC full deck, LVS), and the long-form
# pattern test (every pattern with March C- over the 32 addresses, three corners, two at a time; SRAM_COLS=16:
# the whole macro, about an hour per corner; SRAM_COLS=2: one column pair, every address, about 20 min)
SRAM_COLS ?= 16
sram-layout: $(STAMP)
	$(PY) -m igalo.sram layout

sram-long: $(STAMP)
	nice -n 5 $(PY) -m igalo.sram long --cols $(SRAM_COLS) --jobs 2

# Lab 8: the bitcell's butterfly / write-trip / retention figures, datasheet and plots (short form, about 2 min;
# `make mc` runs the long Monte Carlo), and the macro's Liberty views (ngspice characterization of the three
# corners, then one .lib each into blocks/sram16x16/lib: about an hour on this machine, one corner at a time)
sram-char: $(STAMP)
	$(PY) -m igalo.sram_char --datasheet

sram-lib: $(STAMP)
	nice -n 5 $(PY) -m igalo.sram_lib all

# Lab 5 / issue 6: every regulator block and the whole regulator generated (GDS into build/layout, never
# committed), kit DRC (full deck, no density), kit LVS (verdict read from the lvsdb), guard-ring and sense-shield
# layer checks; about 10 min on 2 cores (the whole regulator's DRC alone takes ~4 min). layout-png: docs PNGs.
layout: $(STAMP)
	$(PY) -m igalo.layout signoff

layout-png: $(STAMP)
	$(PY) -m igalo.layout png

# Lab 5 / issue 6: RC extraction of the whole regulator with Magic and netgen (both on the machine's PATH, as
# KLayout and ngspice are: nothing to install; labs/05_layout/README.md says why not klayout-pex), output in
# build/pex (never committed). pex: extraction + netgen check, ~2 min. postlayout: the spec table before and after
# layout, quasi-static benches on the full extracted netlist at the short corner set (~15 min), written to
# blocks/ldo_nmos_db/docs/postlayout.md; postlayout-long adds the clocked runs A and B (hours: one at a time).
pex: $(STAMP)
	@command -v magic >/dev/null && command -v netgen >/dev/null || { echo "magic and netgen must be on PATH"; exit 1; }
	$(PY) -m igalo.layout build ldo_nmos_db
	$(PY) -m igalo.pex extract
	$(PY) -m igalo.pex lvs

postlayout: $(STAMP)
	nice -n 5 $(PY) -m igalo.postlayout --net full

postlayout-long: $(STAMP)
	nice -n 5 $(PY) -m igalo.postlayout --net full --clocked ab

# Lab 6 / issue 7: the regulator's hand-over views. views: LEF from the layout (Magic) into
# blocks/ldo_nmos_db/views/, read back and checked against layout, symbol and schematic (about 20 s).
# model-ref: transistor-level figures at the short corner set into blocks/ldo_nmos_db/model/transistor_results.json
# (quasi-static benches, and the clocked runs A and B read from build/cache/reg; RUN=1 starts the missing ones,
# 15-40 min each). model: fit the Verilog-A model's parameters from the transistor level and compare the two on
# the same benches (blocks/ldo_nmos_db/docs/ldo_nmos_db_model.md; about 15 min); model-compare: the comparison only.
.PHONY: views model model-ref model-compare
views: $(STAMP)
	$(PY) -m igalo.views lef

model-ref: $(STAMP)
	nice -n 5 $(PY) -m igalo.ldo_model reference $(if $(RUN),--run)

model: $(STAMP)
	nice -n 5 $(PY) -m igalo.ldo_model fit
	$(PY) -m igalo.ldo_model compare

model-compare: $(STAMP)
	$(PY) -m igalo.ldo_model compare

clean:
	rm -rf build
