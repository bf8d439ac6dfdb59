# ============================================================================
# Makefile -- miyra-refdrive build, simulation and sign-off
# ============================================================================
CORNER  ?= typ
PYTHON  ?= python3
RUN     ?= build/signoff/refdrive
CURVES  ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim osdi sizing gds extracted sim cal test check layout logic_flow crossings model datasheet clean

all: cosim

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

cosim: build/cosim/refdrive_cal.so

build/cosim/refdrive_cal.so: rtl/refdrive_cal.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

osdi: build/model/refbuf.osdi

build/model/refbuf.osdi: model/refbuf.va
	@mkdir -p build/model
	openvaf model/refbuf.va -o $@

sizing:
	$(PYTHON) scripts/sizing.py --corner $(CORNER)

gds:
	$(PYTHON) scripts/layout_refbuf_core.py --out build/layout/refbuf_core.gds

# Magic's netlist of the drawn core, then its fingers merged for the benches
extracted: gds
	signoff extract signoff/refbuf_core.toml refbuf_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/refbuf_core.spice build/extracted/refbuf_core_merged.spice

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

sim: cosim osdi extracted
	$(PYTHON) -m refdrive.top --corner $(CORNER) --plot build/run/top/$(CORNER)/sampling.png
	@echo "plot: build/run/top/$(CORNER)/sampling.png"

cal: cosim osdi extracted
	$(PYTHON) -m refdrive.cal --corner $(CORNER)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

# A failed run ends by repeating its misses that signoff/pending does not hold, so
# that they stand in the last lines of the log.
check: cosim osdi extracted test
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
logic_flow:
	$(PYTHON) scripts/logic_flow.py

# Short benches at the crossings of the ranges, once, outside CI
crossings: cosim osdi extracted
	bash scripts/crossings.sh

# Verilog-A buffer model, its parameters from block runs at CORNER
model: osdi extracted
	$(PYTHON) -m refdrive.model --corner $(CORNER)

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

# From a finished sign-off run (RUN). CURVES names other runs for the trim and
# loop curves where RUN's benches did not write them.
datasheet:
	$(PYTHON) scripts/datasheet.py --run $(RUN) $(if $(CURVES),--curves $(CURVES))

clean:
	rm -rf build
