PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac zin loop_dm loop_cm loop_s2cm noise psrr im3 tran startup quiescent turnon model
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all sizing model results test pytest signoff layout layout-png symmetry oprecord crossings sweep results-table plots datasheet cpu-record clean

all: sizing model results

# gm/ID tables and the sizing scripts
sizing:
	@mkdir -p build
	$(PYTHON) design/size.py > build/sizing.log
	@echo "sizes written to build/sizing.log"

# every bench once at the typical corner, nominal devices, on the extracted core
results: layout model
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  signoff sim signoff/tisal.toml $$bench --corner tt --samples 0 > build/tt_$$bench.log 2>&1 || { cat build/tt_$$bench.log; exit 1; }; \
	  grep -E "^$$bench tt:" build/tt_$$bench.log || { cat build/tt_$$bench.log; exit 1; }; \
	done

test: sizing pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "signoff/pending:"; cat signoff/pending

# the Verilog-A stage model, compiled for ngspice
model: build/model/tisal_ota.osdi

build/model/tisal_ota.osdi: model/tisal_ota.va
	@mkdir -p build/model
	openvaf $< -o $@

# operating point of every transistor at the five corners, written to doc/
oprecord:
	$(PYTHON) records/oprecord.py

# every bench at the crossings of process, supply, temperature and passives
crossings:
	$(PYTHON) records/crossings.py

# IM3 over blocker offsets from the model, with transistor spot checks, written to doc/
sweep: layout model
	$(PYTHON) -m model.sweep --record

# the drawn core, from the stage netlists, Magic's netlist of it and the
# merged netlist that signoff/tisal.toml simulates
#
# Magic's netlist is extracted with the merged one taken away, since signoff
# extract would otherwise return it. A layout that does not match its
# schematic still builds, so that the lvs check can judge it (the cross-quad
# fault), but it leaves no merged netlist, and every bench of
# signoff/tisal.toml then fails on the missing file.
CORE_SCHEMATIC := circuits/tisal_core.sp circuits/tisal_stage1.sp circuits/tisal_stage2.sp circuits/tisal_stage3.sp circuits/tisal_cmfb.sp
layout:
	rm -f build/merged/tisal_core.spice
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/tisal_core.py
	if signoff extract signoff/tisal.toml -D core_netlist= tisal_core; then \
	  $(PYTHON) layout/merge.py build/extracted/tisal_core.spice build/merged/tisal_core.spice $(CORE_SCHEMATIC); \
	else \
	  echo "make layout: no netlist of tisal_core was extracted, so build/merged/tisal_core.spice is not written" >&2; \
	fi
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/routes.py --include build/routes/tisal_routes.sp

# route resistance of the drawn core and its supply drops at the device currents of
# build/routes/drive.json, written to doc/, naming RUN_COMMIT as the commit of the GDS
.PHONY: routes
routes: layout
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/routes.py --record doc/routes.md $(if $(RUN_COMMIT),--commit $(RUN_COMMIT))

layout-png: layout
	@mkdir -p build/tmp
	scratch=$$(mktemp -d -p build/tmp) && TMPDIR=$$scratch $(KLAYOUT) -rd gds_file=build/gds/tisal_core.gds -rd png_file=doc/layout.png -r layout/picture.py

# pair capacitances of the extracted core and its supply rejection, written to doc/
symmetry: layout
	$(PYTHON) records/symmetry.py

# every row, extracted beside schematic, after a whole sign-off run
results-table:
	$(PYTHON) records/results.py $(RUN_COMMIT)

# datasheet plots from the last sign-off run; needs matplotlib
plots:
	$(PYTHON) records/plots.py

# results section of doc/datasheet.md, from the last sign-off run and the schematic runs
datasheet:
	$(PYTHON) records/results.py --datasheet $(RUN_COMMIT)

# CPU minutes by bench, faults included, of the last signoff run of both configurations;
# RUN_COMMIT names the commit of the run, RUN_TIME how the whole run was made and timed
CPU_RUNS ?= build/signoff/tisal build/signoff/tisal_core
cpu-record:
	$(PYTHON) records/cpu.py $(CPU_RUNS) $(if $(RUN_COMMIT),--commit $(RUN_COMMIT)) $(if $(RUN_TIME),--whole "$(RUN_TIME)")

clean:
	rm -rf build
