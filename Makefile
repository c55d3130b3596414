PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= typical

.PHONY: all deps lock pytest signoff test pending vco loop-whole xo-startup loop-behavioural blocks logic-skew clean

all: signoff

deps:
	bash tools/install.sh

lock:
	signoff lock

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@status=0; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1; result=$$?; cat $$log; \
	  [ $$result -eq 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest pending signoff

# one bench at one corner while designing
vco loop-whole:
	CORNER=$(CORNER) RUN_DIR=build/runs/$@-$(CORNER) $(PYTHON) benches/$(subst -,_,$@).py

xo-startup:
	RUN_DIR=build/runs/xo-startup $(PYTHON) benches/xo_startup.py

loop-behavioural:
	RUN_DIR=build/runs/loop-behavioural $(PYTHON) benches/loop_whole.py \
	  --behavioural xtal_osc,bias,level_up,pfd,charge_pump,loop_filter,vtoi,ring_vco,cml_div2,cml_to_cmos,cmos_div

blocks:
	for bench in xo bias pfd charge_pump loop_filter level_up cml_div2 cml_to_cmos cmos_div; do \
	  CORNER=$(CORNER) RUN_DIR=build/runs/$$bench-$(CORNER) $(PYTHON) benches/$$bench.py || exit 1; \
	done

# the skew sweep alone, which the lock-window fault must fail
logic-skew:
	@mkdir -p build; RUN_DIR=build/runs/logic-skew $(PYTHON) benches/logic.py --cases skew_sweep > build/logic-skew.out
	@cat build/logic-skew.out
	@grep -qx "failures = 0" build/logic-skew.out || { echo "skew sweep: a lock window check failed"; exit 1; }

clean:
	rm -rf build
