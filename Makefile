PYTHON ?= python3
SIGNOFF ?= signoff
LANE_RUN = build/signoff/rx.sim.lane/spec/lane/tt

.PHONY: all model lane test unit-tests tables clean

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

unit-tests: model
	bash tests/run_unit_tests.sh

test: unit-tests
	$(SIGNOFF) run signoff/rx.toml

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
