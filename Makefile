# Canter build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/canter.toml
CORNER ?= tt
# a whole-macro run holds about 3 GB while ngspice expands the kit's models, so fewer runs than cores go side by side
JOBS ?= 6

GENERATED := spice/canter_row_decoder.sp spice/canter.sp spice/canter_column.sp spice/canter_replica_column.sp \
	benches/checker.sp benches/checker_inv.sp benches/standby.sp benches/standby_periphery.sp benches/code_sweep.sp benches/retention.sp

.PHONY: all rtl netlists check-netlists sim unit test lock clean retention-corners

all: rtl

# controller image for d_cosim
rtl: build/rtl/canter_ctrl.vvp

build/rtl/canter_ctrl.vvp: rtl/canter_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# regular netlists and whole-macro decks, committed beside their generator
netlists:
	$(PYTHON) scripts/netlist.py
	$(PYTHON) scripts/row_decoder.py

check-netlists:
	@rm -rf build/netlists && mkdir -p build/netlists/spice build/netlists/benches
	$(PYTHON) scripts/netlist.py --root build/netlists
	$(PYTHON) scripts/row_decoder.py --root build/netlists
	@for file in $(GENERATED); do cmp $$file build/netlists/$$file || { echo "$$file differs from its generator: run make netlists"; exit 1; }; done

# main job: the checker at one corner
sim: rtl
	$(SIGNOFF) sim $(CONFIG) checker --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

test: rtl check-netlists unit
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build

# whole-macro runs kept out of CI for time: the retention run at the corners CI does not cover
retention-corners: rtl
	$(SIGNOFF) sim $(CONFIG) retention --corner ss,ff,sf,fs --out build/retention_corners
