# Python runs from build/venv, made from requirements.txt. Its bin folder
# leads PATH in every recipe, so that the python3 of signoff's bench commands
# (post-processors and the model bench) is the venv's too.
VENV := build/venv
VENV_STAMP := $(VENV)/requirements.stamp
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac zin loop_dm loop_cm loop_s2cm noise psrr im3 tran startup quiescent turnon mode_switch overload inband model
PDK_ROOT ?= /opt/pdk
# ngspice's start-up files in design/ and signoff read it from the environment
export PDK_ROOT
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all venv sizing model results test pytest signoff layout layout-png routes wiring symmetry oprecord drive crossings sweep results-table plots datasheet cpu-record clean

all: venv sizing model results

# the venv, made again whenever requirements.txt changes; once the old venv is
# removed, python3 is the first one on PATH after it
venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	rm -rf $(VENV)
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID tables and the sizing scripts
sizing: $(VENV_STAMP)
	@mkdir -p build
	$(PYTHON) design/size.py > build/sizing.log
	@echo "sizes written to build/sizing.log"

# every bench at the typical corner, nominal devices, on the extracted core, in
# each setting that signoff sim runs it in (the default and those of its rows)
results: layout model $(VENV_STAMP)
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  signoff sim signoff/tisal.toml $$bench --corner tt --samples 0 > build/tt_$$bench.log 2>&1 || { cat build/tt_$$bench.log; exit 1; }; \
	  grep -E "^$$bench tt[ :]" build/tt_$$bench.log || { cat build/tt_$$bench.log; exit 1; }; \
	done

test: sizing pytest signoff

pytest: $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

signoff: layout model $(VENV_STAMP)
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "signoff/pending:"; cat signoff/pending

# the Verilog-A stage model, compiled for ngspice
model: build/model/tisal_ota.osdi

build/model/tisal_ota.osdi: model/tisal_ota.va
	@mkdir -p build/model
	openvaf $< -o $@

# operating point of every transistor at the five corners, written to doc/
oprecord: $(VENV_STAMP)
	$(PYTHON) records/oprecord.py

# impedance at every net of the core and the DC current of every device at tt, written to build/routes/
drive: $(VENV_STAMP)
	$(PYTHON) records/drive.py

# every bench at the crossings of process, supply, temperature and passives
crossings: $(VENV_STAMP)
	$(PYTHON) records/crossings.py

# IM3 over blocker offsets from the model, with transistor spot checks, written to doc/
sweep: layout model $(VENV_STAMP)
	$(PYTHON) -m model.sweep --record

# the drawn core, from the stage netlists, Magic's netlist of it and the
# merged netlist that signoff/tisal.toml simulates
#
# Magic's netlist is extracted with the merged one taken away, since signoff
# extract would otherwise return it. A layout that does not match its
# schematic still builds, so that the lvs check can judge it (the cross-quad
# fault), but it leaves no merged netlist, and every bench of
# signoff/tisal.toml then fails on the missing file. A GDS whose nets are
# joined or whose routes cannot be computed leaves no route include, which
# every bench of both configurations then fails on in the same way.
CORE_SCHEMATIC := circuits/tisal_core.sp circuits/tisal_stage1.sp circuits/tisal_stage2.sp circuits/tisal_stage3.sp circuits/tisal_cmfb.sp
layout: $(VENV_STAMP)
	rm -f build/merged/tisal_core.spice build/routes/tisal_routes.sp
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/tisal_core.py
	if signoff extract signoff/tisal.toml -D core_netlist= tisal_core; then \
	  $(PYTHON) layout/merge.py build/extracted/tisal_core.spice build/merged/tisal_core.spice $(CORE_SCHEMATIC); \
	else \
	  echo "make layout: no netlist of tisal_core was extracted, so build/merged/tisal_core.spice is not written" >&2; \
	fi
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/routes.py --include build/routes/tisal_routes.sp || \
	  echo "make layout: the routes of tisal_core were not computed, so build/routes/tisal_routes.sp is not written" >&2

# route resistance of the drawn core and its supply drops at the device currents of
# build/routes/drive.json, written to doc/routes.md with the star fit of every net in
# build/routes/star.json; RUN_COMMIT names the commit of the GDS
routes: layout
	$(PYTHON) records/drive.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/routes.py --record doc/routes.md --star build/routes/star.json $(if $(RUN_COMMIT),--commit $(RUN_COMMIT))

# the wiring of the drawn core back-annotated into the schematic, every bench at its worst corner
wiring: routes
	$(PYTHON) records/wiring.py

layout-png: layout
	@mkdir -p build/tmp
	scratch=$$(mktemp -d -p build/tmp) && TMPDIR=$$scratch $(KLAYOUT) -rd gds_file=build/gds/tisal_core.gds -rd png_file=doc/layout.png -r layout/picture.py

# pair capacitances of the extracted core and its supply rejection, written to doc/
symmetry: layout $(VENV_STAMP)
	$(PYTHON) records/symmetry.py

# every row, extracted beside schematic, after a whole sign-off run
results-table: $(VENV_STAMP)
	$(PYTHON) records/results.py $(RUN_COMMIT)

# datasheet plots from the last sign-off run
plots: $(VENV_STAMP)
	$(PYTHON) records/plots.py

# results section of doc/datasheet.md, from the last sign-off run and the schematic runs
datasheet: $(VENV_STAMP)
	$(PYTHON) records/results.py --datasheet $(RUN_COMMIT)

# CPU minutes by bench, faults included, of the last signoff run of both configurations;
# RUN_COMMIT names the commit of the run, RUN_TIME how the whole run was made and timed
CPU_RUNS ?= build/signoff/tisal build/signoff/tisal_core
cpu-record: $(VENV_STAMP)
	$(PYTHON) records/cpu.py $(CPU_RUNS) $(if $(RUN_COMMIT),--commit $(RUN_COMMIT)) $(if $(RUN_TIME),--whole "$(RUN_TIME)")

clean:
	rm -rf build
