# ============================================================================
# Makefile -- miyra-refdrive build, simulation and sign-off
# ============================================================================
CORNER  ?= typ
PYTHON  ?= python3
RUN     ?= build/signoff/refdrive
CURVES  ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all packages cosim osdi sizing lock_sweep gds extracted sim cal test check layout logic_flow crossings model datasheet clean

all: cosim

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# Python packages, installed again whenever requirements.txt changes
packages: build/packages.stamp

build/packages.stamp: requirements.txt
	$(PYTHON) -m pip install -r requirements.txt
	@mkdir -p build
	@touch $@

cosim: build/cosim/refdrive_cal.so

build/cosim/refdrive_cal.so: rtl/refdrive_cal.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

osdi: build/model/refbuf.osdi

build/model/refbuf.osdi: model/refbuf.va
	@mkdir -p build/model
	openvaf model/refbuf.va -o $@

sizing: packages
	$(PYTHON) scripts/sizing.py --corner $(CORNER)

# Kit DC sweep of the lock pair and the follower, the source of the lock's tap ratio
lock_sweep: packages
	$(PYTHON) scripts/lock_sweep.py

gds: packages
	$(PYTHON) scripts/layout_refbuf_core.py --out build/layout/refbuf_core.gds

# Magic's netlist of the drawn core, then its fingers merged for the benches
extracted: gds
	signoff extract signoff/refbuf_core.toml refbuf_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/refbuf_core.spice build/extracted/refbuf_core_merged.spice

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

sim: packages cosim osdi extracted
	$(PYTHON) -m refdrive.top --corner $(CORNER) --plot build/run/top/$(CORNER)/sampling.png
	@echo "plot: build/run/top/$(CORNER)/sampling.png"

cal: packages cosim osdi extracted
	$(PYTHON) -m refdrive.cal --corner $(CORNER)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: packages
	$(PYTHON) -m pytest -q

# A failed run ends by repeating its misses that signoff/pending does not hold, so
# that they stand in the last lines of the log.
check: packages cosim osdi extracted test
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config > $$log 2>&1; status=$$?; cat $$log; \
	  if [ $$status -ne 0 ]; then \
	    $(PYTHON) scripts/wall_times.py || true; \
	    echo "== $$config: misses outside signoff/pending"; \
	    grep -E '^ +(fail|error) ' $$log | grep -v '\[open:' || true; \
	    exit 1; \
	  fi; \
	done
	$(PYTHON) scripts/wall_times.py
	@echo "== signoff/pending"
	@cat signoff/pending

layout: gds
	signoff run signoff/refbuf_core.toml

# Calibration logic through the stock OpenROAD flow, in build/logic_flow
logic_flow: packages
	$(PYTHON) scripts/logic_flow.py

# Short benches at the crossings of the ranges, once, outside CI
crossings: packages cosim osdi extracted
	bash scripts/crossings.sh

# Verilog-A buffer model, its parameters from block runs at CORNER
model: packages osdi extracted
	$(PYTHON) -m refdrive.model --corner $(CORNER)

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

# From a finished sign-off run (RUN). CURVES names other runs for the trim and
# loop curves where RUN's benches did not write them.
datasheet: packages
	$(PYTHON) scripts/datasheet.py --run $(RUN) $(if $(CURVES),--curves $(CURVES))

clean:
	rm -rf build
