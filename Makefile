# PrescalerSliceGenerator. Quick start: `make prescaler`, then `make test`.
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
# The venv's interpreter: the machine's python3 when it is 3.11 or newer, else python3.11 (PYTHON=... to choose)
PYTHON ?= $(shell for p in python3 python3.11; do $$p -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null && { command -v $$p; break; }; done)
export PYTHON
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed-$(shell { cat requirements.txt; $(PYTHON) --version 2>&1; } | md5sum | cut -c1-8)
JOBS ?= $(shell nproc)

.PHONY: prescaler package cells slices arrays views liberty characterize datasheets datasheet-data damage kitxor block test tools clean help cml-pair
PARAMS ?= params/dmp8_9.yaml
help:
	@echo "make prescaler  generate and verify the divide-by-8/9 prescaler (PARAMS=$(PARAMS))"
	@echo "make cells      build and verify every slice into build/cells/, then write every view (LEF, Verilog, Liberty, datasheets)"
	@echo "make slices     only build and verify the slices"
	@echo "make views      regenerate the committed LEF/Verilog views in lib/"
	@echo "make datasheets measure what the datasheets need (after make cells) and write lib/datasheet/"
	@echo "make characterize  schematic-level sweep of the leaves and the 8/9 (reports/circuits.md), the 8/9 with wiring on every net beside the kit-cell 8/9 (reports/swallow.md)"
	@echo "make damage     every planted fault (tests/cases/faults/) through the test that applies it (reports/damage.md)"
	@echo "make kitxor     no kit cell copied: XOR every slice against the kit stdcells (reports/kitxor.md)"
	@echo "make cml-pair   the input-rate pair on the CML template: sign-off, extracted speed, capacitance per net (reports/cml_pair.md)"
	@echo "make block      every row cell in a block placed and routed by OpenROAD-flow-scripts; kit DRC and LVS on its GDS (build/block/)"
	@echo "make package    the 8/9 in the kit's sg13g2_io pad ring (params/package.yaml): GDS, netlist, kit DRC/LVS, extracted count (build/package/)"
	@echo "make kitref     the kit's own standard cells as an 8/9 on our bench: fmax, power, area per corner (build/kitref/report.md)"
	@echo "make test       run the test suite"
	@echo "make tools      check the machine's preconditions (magic, klayout, ngspice 45, OpenROAD, Yosys, Icarus, ORFS, the kit, Python 3.11+)"
	@echo "make ci-time-report  copy the last .ci/run's time table into reports/ci-time.md"
	@echo "make targets    print the stated targets not met (params/targets.yaml) from build/'s measurements"

# the tool check comes first (order-only): a newcomer sees every missing tool before the venv is built.
# The venv also runs the kit's run_drc.py and run_lvs.py (they import klayout.db and the standard library).
$(STAMP): requirements.txt | tools
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	@echo "venv: $$($(PY) --version) from $(PYTHON)"
	touch $@

# The machine's preconditions, one clear line per missing tool or kit (scripts/check_tools.sh), then stop.
tools:
	@scripts/check_tools.sh

prescaler: tools $(STAMP)
	$(PY) -m psg.prescaler --params $(PARAMS) --jobs $(JOBS)

# The 8/9 packaged for the shuttle (the issue "Use case 4: the shuttle block"): the block in a ring of the kit's sg13g2_io cells, the merged GDS,
# the package netlist, kit DRC (--no_density) and LVS, the extracted core path counted at tt/ss with the kit's
# pad netlists -> build/package/<name>/ (reports/package.md and reports/package.png for the default file)
PACKAGE ?= params/package.yaml
package: tools $(STAMP)
	$(PY) -m psg.package --params $(PACKAGE) --jobs $(JOBS)

# The input-rate pair on the CML template (the issue "The input-rate pair fast after extraction"): both slices signed off, abutment arrays, Magic RC
# extraction, the ÷2's and the kit flip-flop's toggle and the pair's count per corner -> reports/cml_pair.md
cml-pair: tools $(STAMP)
	$(PY) -m psg.verify.cml_pair --jobs $(JOBS)

# Every slice built and signed off (build/cells/), then every view written from it: LEF and
# Verilog (lib/lef, lib/verilog), Liberty characterized on the extracted netlists (lib/liberty),
# datasheets (lib/datasheet). `make slices` stops after the build.
cells: slices views liberty datasheets

slices: tools $(STAMP)
	$(PY) -m psg.build cells --jobs $(JOBS)

arrays: tools $(STAMP)
	$(PY) -m psg.build arrays

views: tools $(STAMP)
	$(PY) -m psg.views.lef
	$(PY) -m psg.views.verilog --check

# Datasheets (lib/datasheet/): the measurements they read, then the generator. Needs the slices
# built first (report.json, PNG, extracted netlists): `make cells` runs it last.
datasheet-data: tools $(STAMP)
	$(PY) -m psg.characterize --leaves-only --corners tt,ss --jobs $(JOBS)
	$(PY) -m psg.circuits.headroom --no-report --jobs $(JOBS)
	$(PY) -m psg.verify.reference --jobs $(JOBS)
	$(PY) -m psg.verify.function --sweep --no-report --jobs $(JOBS)

datasheets: datasheet-data
	$(PY) -m psg.views.datasheet

# Every planted fault (tests/cases/faults/: a patch a test applies to a copy of a generated file), through the
# tests that apply them (`python tests/faults.py tests`), then the table of this run -> reports/damage.md; a fault
# whose test did not run or whose check did not catch it makes the target fail
damage: tools $(STAMP)
	@mkdir -p $${PSG_BUILD:-build}/measured
	@set -f; ids=$$($(PY) tests/faults.py tests) || exit 2; \
	  $(PY) -m pytest -n $(JOBS) --dist loadgroup -v $$ids; rc=$$?; \
	  PSG_MEASURED=$${PSG_BUILD:-$(CURDIR)/build}/measured $(PY) tests/faults.py report || exit 1; exit $$rc

# No kit cell copied: every slice XORed against every kit stdcell -> reports/kitxor.md
kitxor: tools $(STAMP)
	$(PY) -m psg.verify.kitxor

# A block with every row cell, placed and routed by OpenROAD-flow-scripts ($FLOW_HOME, ihp-sg13g2),
# its merged GDS through the kit DRC (--no_density) and the kit LVS (deep) -> build/block/report.md
block: tools $(STAMP)
	$(PY) -m psg.block --jobs $(JOBS)

# The kit's own standard cells as a divide-by-8/9 (the issue "The swallow path"), counted on our bench: fmax per corner by grid
# and bisection, power at fmax, area (params/kitref.yaml) -> build/kitref/report.md
.PHONY: kitref
kitref: tools $(STAMP)
	$(PY) -m psg.verify.kitref --jobs $(JOBS)

liberty: tools $(STAMP)
	$(PY) -m psg.views.liberty --corners tt,ss,ff --jobs $(JOBS)
	$(PY) -m psg.views.libcheck --corners tt,ss,ff --skip-regen

# The leaves and today's 8/9 at 5 fF (reports/circuits.md), then the 8/9 with +20 fF on every net: the
# tracking swallow path and today's design at every corner and clock amplitude, beside the kit-cell 8/9
# (psg.swallow_report -> reports/swallow.md and the snapshot reports/swallow.json the targets read)
characterize: tools $(STAMP)
	$(PY) -m psg.characterize --corners tt,ss,ff --jobs $(JOBS)
	$(PY) -m psg.swallow_report --corners tt,ss,ff --jobs $(JOBS)

# Progress: one line per test as it ends (worker, its own time, verdict); the slowest tests at the end;
# pytest's junit file for the time table (python -m psg.citime, run by .ci/run into build/measured/).
# Runs write into build/ and pytest's tmp folders only: the session fails if it changed a tracked file.
# Scheduling: the tests are collected longest first (tests/conftest.py, from tests/cases/durations.json) and
# handed out in that order (--no-loadscope-reorder); loadgroup keeps the tests that share one signed-off,
# extracted 8/9 block (xdist_group "block_8_9") on one worker.
test: tools $(STAMP)
	@mkdir -p $${PSG_BUILD:-build}/measured
	$(PY) -m pytest -n $(JOBS) --dist loadgroup --no-loadscope-reorder -v -o console_output_style=times \
	  --durations=15 --junitxml=$${PSG_BUILD:-build}/measured/junit.xml tests

# The committed reports/ci-time.md: the run's row merged into the committed table (one row per core count and
# load), and tests/cases/durations.json, the run's test times (commit both after a 2-core clean-clone run:
# make ci-time-report RUN=/path/to/clone/build/measured; LOAD_NOTE="..." says what loaded the other cores)
RUN ?= build/measured
.PHONY: ci-time-report
LOAD_NOTE ?=
ci-time-report:
	$(PY) -m psg.citime --measured $(RUN) --report reports/ci-time.md $(if $(LOAD_NOTE),--load-note "$(LOAD_NOTE)") > /dev/null
	$(PY) -m psg.citime --measured $(RUN) --durations tests/cases/durations.json

# The one list of stated targets (params/targets.yaml): rows not met, read from what the last runs wrote.
targets: $(STAMP)
	$(PY) -m psg.targets

clean:
	rm -rf build
