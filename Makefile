PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= search

.PHONY: check test signoff demo bench clean

# TESTS AND SIGN-OFF, AS CI RUNS THEM
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/$$name.signoff.log; \
	  verdict=$$(tail -n 1 build/$$name.signoff.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; \
	    *) echo "$$config: $$verdict" >&2; status=1 ;; \
	  esac; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# ONE READ AT TYPICAL, WITH ITS WAVEFORMS
demo:
	signoff sim signoff/fesram.toml search --corner tt --out build/demo
	$(PYTHON) benches/plot_read.py build/demo/spec/search/tt/measure.raw build/demo/read.png

# ONE BENCH AT ONE CORNER (make bench BENCH=standby CORNER=ff_hot)
bench:
	signoff sim signoff/fesram.toml $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)

clean:
	rm -rf build
