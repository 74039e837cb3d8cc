# Canter build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/canter.toml
CORNER ?= tt
# One run a core, but a whole-macro run holds about 3 GB while ngspice expands the kit's models,
# so no more runs than 3 GB shares of the memory that is free.
CORES := $(shell nproc)
MEMORY_GB := $(shell awk '/MemAvailable/ {print int($$2/1048576)}' /proc/meminfo)
JOBS ?= $(shell cores=$(CORES); shares=$$(( $(MEMORY_GB) / 3 )); [ $$shares -ge 1 ] || shares=1; [ $$cores -le $$shares ] && echo $$cores || echo $$shares)
# the whole-macro decks' vector driver; the unit tests build their own copy on vectors of their own
DRIVER ?= build/rtl/canter_driver.so
DRIVER_OBJ ?= build/rtl/canter_driver_obj
DRIVER_CASES ?= $(CURDIR)/tests/cases

GENERATED := spice/canter_row_decoder.sp spice/canter.sp spice/canter_column.sp spice/canter_replica_column.sp benches/checker_cells.sp \
	benches/standby.sp benches/standby_periphery.sp benches/code_sweep.sp benches/other_columns.sp

.PHONY: all rtl netlists check-netlists check-wire sim unit test lock clean retention-corners layout layout-png drift column-mc crossings

all: rtl

# controller image for d_cosim
rtl: build/rtl/canter_ctrl.vvp $(DRIVER)

build/rtl/canter_ctrl.vvp: rtl/canter_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Bench driver of the whole-macro decks, a Verilator model for d_cosim. Icarus runs one simulation
# a process, and the controller holds it. The ports go into the shim's headers as vlnggen writes them.
NGSPICE_SHIM ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

$(DRIVER): benches/canter_driver.sv benches/canter_driver_vectors.cpp
	@rm -rf $(DRIVER_OBJ) && mkdir -p $(DRIVER_OBJ)
	@printf '+define+CANTER_CASES=\\"%s\\"\n' "$(DRIVER_CASES)" > $(DRIVER_OBJ)/defines.vc
	verilator --Mdir $(DRIVER_OBJ) --prefix Vlng -f $(DRIVER_OBJ)/defines.vc --cc $<
	@echo > $(DRIVER_OBJ)/inouts.h
	@sed -n 's/.*VL_IN\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(DRIVER_OBJ)/Vlng.h > $(DRIVER_OBJ)/inputs.h
	@sed -n 's/.*VL_OUT\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(DRIVER_OBJ)/Vlng.h > $(DRIVER_OBJ)/outputs.h
	verilator --Mdir $(DRIVER_OBJ) --prefix Vlng -f $(DRIVER_OBJ)/defines.vc --CFLAGS -fpic --CFLAGS -I$(NGSPICE_SHIM) \
		--cc --build --exe $(NGSPICE_SHIM)/verilator_main.cpp $(NGSPICE_SHIM)/verilator_shim.cpp \
		$(CURDIR)/benches/canter_driver_vectors.cpp $< > $(DRIVER_OBJ)/build.log
	g++ --shared $(DRIVER_OBJ)/verilator_shim.o $(DRIVER_OBJ)/canter_driver_vectors.o $(DRIVER_OBJ)/verilated.o $(DRIVER_OBJ)/verilated_threads.o \
		$(DRIVER_OBJ)/Vlng__ALL.a -pthread -o $@

# regular netlists and whole-macro decks, committed beside their generator
netlists:
	$(PYTHON) scripts/netlist.py
	$(PYTHON) scripts/row_decoder.py

check-netlists:
	@rm -rf build/netlists && mkdir -p build/netlists/spice build/netlists/benches
	$(PYTHON) scripts/netlist.py --root build/netlists
	$(PYTHON) scripts/row_decoder.py --root build/netlists
	@for file in $(GENERATED); do cmp $$file build/netlists/$$file || { echo "$$file differs from its generator: run make netlists"; exit 1; }; done

# the drawn column's wire figures in scripts/netlist.py against a fresh extraction of the column
check-wire: layout
	$(SIGNOFF) extract $(CONFIG) canter_column --out build/extract_column
	$(PYTHON) scripts/wire_loads.py build/extracted/canter_column.spice

# main job: the checker at one corner
sim: rtl layout
	$(SIGNOFF) sim $(CONFIG) checker --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

test: rtl layout check-netlists check-wire unit
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)
	$(SIGNOFF) run -j $(JOBS) signoff/canter_column.toml
	$(SIGNOFF) run -j $(JOBS) signoff/canter_replica_column.toml

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build

# whole-macro runs kept out of CI for time: the retention run at the corners CI does not cover
retention-corners: rtl layout
	$(SIGNOFF) sim $(CONFIG) retention --corner ss,ff,sf,fs --out build/retention_corners

# DR13 outside CI for time: each corner's code from every supply and temperature extreme, read at the
# other three (20 column sweeps, about 45 minutes two at a time); writes doc/drift.md
drift: rtl layout
	$(PYTHON) scripts/drift.py --jobs 2

# drawn read column: the template writes the column, the three-column DR9 layout and the replica column
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS := build/gds/canter_column.gds build/gds/canter_column3.gds build/gds/canter_replica_column.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/canter_template.py
	$(LAYOUT_PYTHON) layout/canter_template.py --out build/gds

layout-png: build/gds/canter_column.gds build/gds/canter_replica_column.gds
	klayout -zz -r layout/snapshot.py -rd gds=build/gds/canter_column.gds -rd png=doc/canter_column.png -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
	klayout -zz -r layout/snapshot.py -rd gds=build/gds/canter_replica_column.gds -rd png=doc/canter_replica_column.png -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# DR3 outside CI for time: 30 mismatch samples of the column deck at tt, ss and fs (about 490 CPU minutes)
column-mc: rtl layout
	$(SIGNOFF) sim mc/column_mc.toml column_mc -j $(JOBS) --out build/column_mc

# Each block's shortest bench once at the crossings of the specification's ranges (runs/crossings.toml),
# outside CI; every bench's output goes to build/crossings, failures too, and doc/crossings.md records them
CROSS_BENCHES := hnm cell_write decoder rbl_load latch latch_threshold reference delay timing recovery ctrl_cosim code_sweep column
CROSS_CORNERS := ss_cold_high,ff_hot_low,ff_cold_low,sf_hot,fs_cold,ss_passives_low,ff_passives_high

crossings: rtl layout
	@mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do \
		$(SIGNOFF) sim runs/crossings.toml $$bench --corner $(CROSS_CORNERS) -j $(JOBS) --out build/crossings/$$bench \
			> build/crossings/$$bench.txt 2>&1; echo "$$bench: exit $$?"; \
	done

# Datasheet curves and table, outside CI; matplotlib is needed here only
STANDBY_TEMPS := -40,0,27,85,125
STANDBY_OUT := build/standby_temp
# taken when make starts, so an edit during the runs does not change what the CSV names
STANDBY_COMMIT := $(shell git describe --always --dirty 2>/dev/null || echo unknown)
# the spec folder of a signoff run of $(CONFIG), and that run's name for the table and plots,
# for example DATASHEET_RUN="clean-clone CI of 1234abc"
SPEC_RUN ?= build/signoff/canter/spec
DATASHEET_RUN ?=

.PHONY: standby-temp plots datasheet

# the standby bench at 1.95 V over temperature at tt and ff: ten whole-macro runs of about 6 CPU
# minutes and 3 GB each, so two at a time whatever JOBS says; writes doc/standby_temp.csv
standby-temp: rtl layout
	$(SIGNOFF) sim $(CONFIG) standby --corner tt,ff --at vdd=1.95 --at temp=$(STANDBY_TEMPS) -j 2 --out $(STANDBY_OUT)
	$(PYTHON) scripts/standby_temp.py $(STANDBY_OUT)/spec/values.csv --corners tt,ff --vdd 1.95 --temps=$(STANDBY_TEMPS) \
		--made-by "make standby-temp on commit $(STANDBY_COMMIT): signoff sim $(CONFIG) standby --corner tt,ff --at vdd=1.95 --at temp=$(STANDBY_TEMPS)" \
		--out doc/standby_temp.csv

plots:
	@test -n "$(DATASHEET_RUN)" || { echo "plots: name the run in $(SPEC_RUN) with DATASHEET_RUN=..."; exit 1; }
	$(PYTHON) scripts/plots.py --spec $(SPEC_RUN) --spec-run "$(DATASHEET_RUN)" --standby doc/standby_temp.csv \
		--sweep doc/model_sweep.csv --out doc

datasheet:
	@test -n "$(DATASHEET_RUN)" || { echo "datasheet: name the run in $(SPEC_RUN) with DATASHEET_RUN=..."; exit 1; }
	$(PYTHON) scripts/datasheet.py --values $(SPEC_RUN)/values.csv --run "$(DATASHEET_RUN)" --config $(CONFIG) --doc doc/datasheet.md

# Controller on the stock OpenROAD flow (ORFS, sky130hd), everything under build/ctrl_flow; the
# ctrl_bench, ctrl_reset and ctrl_flow benches read its results. The flow's CPU and wall time go to
# build/ctrl_flow/time.log.
CTRL_FLOW := build/ctrl_flow
CTRL_RESULTS := $(CTRL_FLOW)/results/sky130hd/canter_ctrl/base

.PHONY: ctrl-flow ctrl-bench
test: ctrl-flow

ctrl-flow: $(CTRL_RESULTS)/6_final.odb

$(CTRL_RESULTS)/6_final.odb: rtl/canter_ctrl.sv flow/ctrl/config.mk flow/ctrl/constraint.sdc
	@rm -rf $(CTRL_FLOW) && mkdir -p $(CTRL_FLOW)
	/usr/bin/time -v -o $(CTRL_FLOW)/time.log $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/ctrl/config.mk \
		WORK_HOME=$(CURDIR)/$(CTRL_FLOW) > $(CTRL_FLOW)/flow.log 2>&1 || { tail -n 40 $(CTRL_FLOW)/flow.log; exit 1; }
	@grep -E 'Elapsed|User time|System time' $(CTRL_FLOW)/time.log

ctrl-bench: ctrl-flow
	$(SIGNOFF) sim $(CONFIG) ctrl_bench --corner tt --out build/ctrl_bench

# The read model at the five corners, outside CI (about 6 CPU minutes a corner, two at a time);
# prints the error probability against code beside the checker's code and the share of failing dies, and
# writes doc/model_sweep.csv and doc/model_die.csv. A missed row does not stop it, but a corner whose
# bench gave no result does.
MODEL_SWEEP := build/model_sweep

.PHONY: model-sweep
model-sweep: layout
	-$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff,sf,fs -j 2 --out $(MODEL_SWEEP)
	$(PYTHON) model/model_sweep.py $(MODEL_SWEEP)/spec/model --out doc/model_sweep.csv --die-out doc/model_die.csv \
		--made-by "make model-sweep on commit $$(git describe --always --dirty): signoff sim $(CONFIG) model at tt, ss, ff, sf and fs"
