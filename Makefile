PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= typical

.PHONY: all deps lock gds layout pytest signoff test pending flow vco loop-whole noise-check drift ring-ends xo-startup xo-startup-noise ring-selfheat loop-behavioural blocks crossings clocks-mismatch logic-skew clean

all: signoff

deps:
	bash tools/install.sh

lock:
	signoff lock

pytest: deps layout
	$(PYTHON) -m pytest -q tests

# the drawn ring, and its netlist for simulation from magic's extraction
gds: build/gds/ring_vco.gds

layout: build/extracted/own/ring_vco.spice

build/gds/ring_vco.gds: layout/ring_vco.py layout/schematic.py circuits/ring_vco.spice
	@mkdir -p build/gds
	$(PYTHON) layout/ring_vco.py $@

build/extracted/magic/ring_vco.spice: build/gds/ring_vco.gds circuits/ring_vco.spice
	signoff extract -D own= --out build/runs/magic-extract --to build/extracted/magic signoff/ring_vco.toml ring_vco

build/extracted/own/ring_vco.spice: build/extracted/magic/ring_vco.spice layout/extracted.py
	$(PYTHON) layout/extracted.py $< $@

# the configurations run side by side, and each log is printed whole, after its wall time,
# when all are done
signoff: deps layout
	@rm -f build/signoff-*.log.rc build/signoff-*.log.time; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  { start=$$(date +%s); signoff run $$config > $$log 2>&1; echo $$? > $$log.rc; \
	    echo "$$config: $$(( $$(date +%s) - start )) s of wall time" > $$log.time; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; cat $$log.time $$log; \
	  [ "$$(cat $$log.rc 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the tests run beside the sign-off, so that their minute and a half is not added to the wall
# time; their output is printed first, so that the sign-off's verdicts stay last
test: deps layout pending
	@mkdir -p build; rm -f build/pytest.log.rc; \
	{ $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1; echo $$? > build/pytest.log.rc; } & \
	$(MAKE) --no-print-directory signoff > build/signoff.log 2>&1; status=$$?; wait; \
	echo "pytest:"; cat build/pytest.log; cat build/signoff.log; \
	[ "$$(cat build/pytest.log.rc 2>/dev/null)" = 0 ] || status=1; exit $$status

# the control logic through the stock OpenROAD flow
flow:
	sh flow/run.sh

# one bench at one corner while designing
vco loop-whole noise-check drift:
	CORNER=$(CORNER) RUN_DIR=build/runs/$@-$(CORNER) $(PYTHON) benches/$(subst -,_,$@).py

# the ring bench at the temperature ends that its corners do not reach, one run at a time
ring-ends: layout
	signoff sim signoff/ring_vco.toml ring --corner typical --at temp=125
	signoff sim signoff/ring_vco.toml ring --corner fast --at temp=125
	signoff sim signoff/ring_vco.toml ring --corner slow --at temp=-40
	CORNER=fast_hot RUN_DIR=build/runs/ring-fast_hot $(PYTHON) benches/ring.py

xo-startup:
	RUN_DIR=build/runs/xo-startup $(PYTHON) benches/xo_startup.py

# the ring's frequency with hbt self-heating at the slow corner
ring-selfheat:
	CORNER=slow RUN_DIR=build/runs/ring-selfheat $(PYTHON) benches/ring_selfheat.py

# the noise-level start, which reads the 30 % run of xo-startup for its last part
xo-startup-noise:
	RUN_DIR=build/runs/xo-startup-noise $(PYTHON) benches/xo_startup.py --case noise

loop-behavioural:
	RUN_DIR=build/runs/loop-behavioural $(PYTHON) benches/loop_whole.py \
	  --behavioural xtal_osc,bias,level_up,pfd,charge_pump,loop_filter,vtoi,ring_vco,cml_div2,cml_to_cmos,cmos_div

blocks:
	for bench in xo bias pfd charge_pump loop_filter level_up cml_div2 cml_to_cmos cmos_div; do \
	  CORNER=$(CORNER) RUN_DIR=build/runs/$$bench-$(CORNER) $(PYTHON) benches/$$bench.py || exit 1; \
	done

# each block's shortest bench at the crossings of the ranges, one bench at a time; every
# bench runs even after a failure, and the status is set at the end
crossings: layout
	$(PYTHON) benches/crossings.py

# the clocks deck at typical over 20 mismatch samples of one device class at a time, two
# runs at once, about 30 minutes; summary in build/clocks-mismatch.txt
clocks-mismatch:
	@mkdir -p build; RUN_DIR=build/runs/clocks-mismatch $(PYTHON) benches/clocks_mismatch.py \
	  --classes hbt mos passives all > build/clocks-mismatch.txt; status=$$?; \
	  cat build/clocks-mismatch.txt; exit $$status

# the skew sweep alone, which the lock-window fault must fail
logic-skew:
	@mkdir -p build; RUN_DIR=build/runs/logic-skew $(PYTHON) benches/logic.py --cases skew_sweep > build/logic-skew.out
	@cat build/logic-skew.out
	@grep -qx "failures = 0" build/logic-skew.out || { echo "skew sweep: a lock window check failed"; exit 1; }

clean:
	rm -rf build
