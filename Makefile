PYTHON ?= python3
SIGNOFF ?= signoff
LANE_RUN = build/signoff/rx.sim.lane/spec/lane/tt

.PHONY: all model lane lane-late lane-dfe test unit-tests tables clean wire2x wire2x-sims wire2x-table

all: model

model:
	$(MAKE) -C model

# the bench's own log is followed while it runs, since signoff sim prints only at the end
lane: model
	mkdir -p build
	$(SIGNOFF) sim signoff/rx.toml lane --corner tt > build/lane_tt.log 2>&1 & sim=$$!; \
	  tail --pid=$$sim -n +1 -F $(LANE_RUN)/command.log 2>/dev/null; \
	  wait $$sim; status=$$?; cat build/lane_tt.log; exit $$status
	$(PYTHON) benches/eye_plot.py $(LANE_RUN) doc/lane_eye_tt.png

# recorded run of the lane at tt sampled 50 ps past the recorded phase, outside CI
LANE_LATE_OUT = build/lane_late
lane-late: model
	mkdir -p build
	$(SIGNOFF) sim sweeps/rx_records.toml lane_late --corner tt --out $(LANE_LATE_OUT) > build/lane_late_tt.log 2>&1 & \
	  sim=$$!; tail --pid=$$sim -n +1 -F $(LANE_LATE_OUT)/spec/lane_late/tt/command.log 2>/dev/null; \
	  wait $$sim; status=$$?; cat build/lane_late_tt.log; exit $$status

# recorded run of the lane at tt on a channel with a package stub, where the DFE's +-50 mV comparators
# decide bits, outside CI
LANE_DFE_OUT = build/lane_dfe
lane-dfe: model
	mkdir -p build
	$(SIGNOFF) sim sweeps/rx_records.toml lane_dfe --corner tt --out $(LANE_DFE_OUT) > build/lane_dfe_tt.log 2>&1 & \
	  sim=$$!; tail --pid=$$sim -n +1 -F $(LANE_DFE_OUT)/spec/lane_dfe/tt/command.log 2>/dev/null; \
	  wait $$sim; status=$$?; cat build/lane_dfe_tt.log; exit $$status

# block benches of the comparator and the CTLE at one corner, one after the other, outside CI
BLOCKS_CONFIG = sweeps/rx_blocks.toml
BLOCKS_CORNER ?= tt
BLOCKS_BENCHES = $(shell $(PYTHON) -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("$(BLOCKS_CONFIG)", "rb"))["bench"]))')

.PHONY: blocks
blocks:
	@test -n "$(BLOCKS_BENCHES)" || { echo "blocks: no bench in $(BLOCKS_CONFIG)"; exit 1; }
	status=0; for bench in $(BLOCKS_BENCHES); do \
	  $(SIGNOFF) sim $(BLOCKS_CONFIG) $$bench --corner $(BLOCKS_CORNER) --out build/blocks/$(BLOCKS_CORNER)/$$bench || status=1; \
	done; exit $$status

unit-tests: model
	bash tests/run_unit_tests.sh

# every corner of every fault runs side by side (four faults of three corners); the core slots of
# benches/ngspice_jobs.py still hold ngspice to the machine's cores
SIGNOFF_JOBS ?= 12

test: unit-tests
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) signoff/rx.toml

WIRE2X_CONFIG = sweeps/rx_wire2x.toml
WIRE2X_CORNERS ?= tt_wire2x,ss_wire2x,ff_wire2x
WIRE2X_BENCHES ?=
WIRE2X_JOBS ?= 3
WIRE2X_OUT ?= build/wire2x
WIRE2X_BASE ?= build/signoff/rx
WIRE2X_BASE_COMMIT ?= $(shell git rev-parse HEAD)

# cwire doubled at every corner, against the last signoff run of signoff/rx.toml
wire2x: model
	$(MAKE) wire2x-sims
	$(MAKE) wire2x-table

# The decks take no core slots, so they run first, at most six ngspice runs together. Then every
# command bench starts at once, because each of their ngspice runs waits for one of the machine's
# core slots. A run record goes beside each bench folder, since signoff empties the folder.
wire2x-sims:
	$(PYTHON) benches/wire_table.py benches signoff/rx.toml --skipped
	mkdir -p $(WIRE2X_OUT)
	commit=$$(git rev-parse HEAD); changed=$$(git status --porcelain | awk '{print $$NF}' | tr '\n' ' '); \
	for kind in deck command; do \
	  benches=$$($(PYTHON) benches/wire_table.py benches signoff/rx.toml --kind $$kind --only "$(WIRE2X_BENCHES)") || exit 1; \
	  for bench in $$benches; do \
	    ( command="$(SIGNOFF) sim $(WIRE2X_CONFIG) $$bench --corner $(WIRE2X_CORNERS) -j $(WIRE2X_JOBS) --out $(WIRE2X_OUT)/$$bench"; \
	      started=$$(date -u +%FT%TZ); start=$$(date +%s); \
	      echo "wire2x: $$command"; \
	      $$command > $(WIRE2X_OUT)/$$bench.log 2>&1; status=$$?; \
	      seconds=$$(( $$(date +%s) - start )); \
	      printf '%s\n' "bench = $$bench" "corners = $(WIRE2X_CORNERS)" "commit = $$commit" "changed = $$changed" \
	        "command = $$command" "folder = $(WIRE2X_OUT)/$$bench" "started = $$started" "seconds = $$seconds" \
	        "exit = $$status" > $(WIRE2X_OUT)/$$bench.run; \
	      echo "wire2x: $$bench exit $$status after $$seconds s, log $(WIRE2X_OUT)/$$bench.log" ) & \
	  done; \
	  wait; \
	done

wire2x-table:
	$(PYTHON) benches/wire_table.py table --base $(WIRE2X_BASE) --base-commit $(WIRE2X_BASE_COMMIT) \
	  --runs $(WIRE2X_OUT) --out doc/wire_loads.rst
	$(PYTHON) benches/wire_table.py readme --base $(WIRE2X_BASE) --base-commit $(WIRE2X_BASE_COMMIT) \
	  --runs $(WIRE2X_OUT) > $(WIRE2X_OUT)/readme_rows.md

# gm/ID and comparator delay tables at tt, the sizing references quoted in circuits/
tables: build/tables/header.sp
	SPICE_USERINIT_DIR=build/tables ngspice -b benches/tables/gmid.sp
	SPICE_USERINIT_DIR=build/tables ngspice -b benches/tables/comparator_delay.sp

build/tables/header.sp:
	mkdir -p build/tables
	printf '%s\n' 'set num_threads=1' 'osdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi' > build/tables/.spiceinit
	printf '%s\n' '.include $(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm' '.temp 25' \
	  '.param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15e-15 sigvt_fin=0.030' > $@

clean:
	rm -rf build
