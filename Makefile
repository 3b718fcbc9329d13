PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= search

.PHONY: check test signoff venv layout layout-plot demo bench trim-sweep mismatch-search split-mismatch crossings retention-crossing drift loads loads-hold plain ce-pulse address-pulse we-pulse late-edge access-crossings logic flow model-records datasheet clean

# PYTHON
# Recipes and signoff's command benches find python3 in the venv, built from the pinned
# requirements; the copy of requirements.txt in it marks a finished install.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	cp requirements.txt $@

# TESTS AND SIGN-OFF, AS CI RUNS THEM (make -j2 -O check)
# The configurations are signed off side by side, each into its own log.
check: test signoff

test: venv
	$(PYTHON) -m pytest -q tests

signoff: layout venv
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/$$name.signoff.log 2>&1 & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/$$name.signoff.log; \
	  verdict=$$(tail -n 1 build/$$name.signoff.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; \
	    *) echo "$$config: $$verdict" >&2; status=1 ;; \
	  esac; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# THE DRAWN BLOCKS
# The kit's PCell library writes and deletes its preprocessed modules in the temporary folder
# under fixed names, so KLayout runs that start together (the builds of planted faults, side
# by side) delete each other's. Each tree therefore gives KLayout a folder of its own.
KLAYOUT := mkdir -p $(CURDIR)/build/tmp && TMPDIR=$(CURDIR)/build/tmp \
  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# Every script in layout/ but the shared drawing code and the plot draws one block into build/.
DRAWN := $(filter-out draw plot,$(basename $(notdir $(wildcard layout/*.py))))

layout:
	@mkdir -p build
	@for block in $(DRAWN); do \
	  echo "layout/$$block.py -> build/$$block.gds"; \
	  $(KLAYOUT) -rd out=build/$$block.gds -r layout/$$block.py || exit 1; \
	done

layout-plot: layout
	$(KLAYOUT) -rd gds=build/colslice.gds -rd png=doc/colslice.png -r layout/plot.py

# ONE WRITE AND TWO READS AT TYPICAL, CODE 1 WITH NO SEARCH, AND THEIR WAVEFORMS
demo: venv layout
	signoff sim signoff/fesram.toml demo --corner tt --out build/demo
	@grep "^demo: " build/demo/spec/demo/tt/command.log
	$(PYTHON) benches/plot_read.py build/demo/spec/demo/tt/demo.raw build/demo/read.png
	@echo "plot: build/demo/read.png"

# ONE BENCH AT ONE CORNER (make bench BENCH=standby CORNER=ff_hot)
bench: layout
	signoff sim signoff/fesram.toml $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)

# THE SEARCH LOGIC: ITS BENCH IN ICARUS, AND THE STOCK FLOW (files in a new folder in /tmp)
logic:
	$(PYTHON) tb/logic.py

flow:
	$(PYTHON) flow/run.py

# RECORDS OUTSIDE CI (results in doc/records.rst)
SIM := signoff sim signoff/fesram.toml
CROSS := signoff sim benches/crossings.toml
CROSS_CORNERS := ss_hot ff_hot_low ss_cold_bcs ff_hot_wcs
CROSS_BENCHES := search snm sa_offset standby
# signoff sim exits 1 when any row misses at the corner, and the stretch rows and the energy
# row (measured at tt alone) do away from tt; a record stands when its bench printed figures.
KEEP = > $@ 2>&1 || grep -q "cpu_min=" $@ || (cat $@; exit 1)

# delay, split and access against code (make -j4 trim-sweep)
trim-sweep: $(foreach c,ss_cold ff_hot,build/trim/delay_$(c).log build/trim/sweep_$(c).log)

build/trim/delay_%.log: FORCE
	@mkdir -p build/trim
	$(SIM) delay_code --corner $* --out build/trim/delay_$* > $@ 2>&1 || (cat $@; exit 1)

build/trim/sweep_%.log: FORCE
	@mkdir -p build/trim
	$(SIM) trim_sweep --corner $* --out build/trim/sweep_$* $(KEEP)

# the search with five fixed-seed mismatch samples (make -j2 mismatch-search)
mismatch-search: build/mismatch/ss_cold.log build/mismatch/fs_hot.log

build/mismatch/%.log: layout FORCE
	@mkdir -p build/mismatch
	$(SIM) search --corner $* --samples 5 --out build/mismatch/$* $(KEEP)
	$(PYTHON) benches/sample_stats.py build/mismatch/$*/spec/search $* 5 > build/mismatch/$*.stats
	@cat build/mismatch/$*.stats

# the split at fs_hot over sixteen fixed-seed mismatch samples, with its mean minus three sigma
split-mismatch: build/mismatch16/fs_hot.log

build/mismatch16/%.log: layout FORCE
	@mkdir -p build/mismatch16
	$(SIM) search --corner $* --samples 16 --out build/mismatch16/$* $(KEEP)
	$(PYTHON) benches/sample_stats.py build/mismatch16/$*/spec/search $* 16 > build/mismatch16/$*.stats
	@cat build/mismatch16/$*.stats

# each block's bench at the crossings of the ranges (make -j8 crossings)
crossings: $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b).$(c).log))

build/crossings/%.log: FORCE
	@mkdir -p build/crossings
	$(CROSS) $(basename $*) --corner $(subst .,,$(suffix $*)) \
	  --out build/crossings/$* $(KEEP)

# the search at every crossing of tt, ss and ff with 1.08 and 1.32 V and -40 and 85 C that is
# not a corner of CI, for the access (make -j8 access-crossings)
ACCESS_CORNERS := ss_hot ss_cold_high ss_hot_high tt_cold_low tt_hot_low tt_cold_high tt_hot_high ff_hot_low ff_cold ff_cold_low
access-crossings: $(foreach c,$(ACCESS_CORNERS),build/crossings/search.$(c).log)

# the retention rail at the ss 1.08 V 85 C crossing, five fixed-seed mismatch samples
retention-crossing: build/crossings/retention_hold.ss_hot.samples.log

build/crossings/retention_hold.ss_hot.samples.log: FORCE
	@mkdir -p build/crossings
	$(CROSS) retention_hold --corner ss_hot --samples 5 -j 1 \
	  --out build/crossings/retention_hold.ss_hot.samples $(KEEP)

# search cold and read hot with its code, and the reverse (make -j2 drift)
drift: build/drift/ss.log build/drift/ff.log

build/drift/%.log: FORCE
	@mkdir -p build/drift
	benches/drift.sh $*_cold $*_hot build/drift/$* > $@ 2>&1 || (cat $@; exit 1)

# split per step and access with the loads never cut, against the macro as it is, at tt,
# both on the extracted slice (make -j2 loads)
loads: build/loads/as_is.log build/loads/never_cut.log

build/loads/as_is.log: layout FORCE
	@mkdir -p build/loads
	$(SIM) trim_sweep --corner tt --out build/loads/as_is $(KEEP)

build/loads/never_cut.log: layout FORCE
	@rm -rf build/loads/copy && mkdir -p build/loads/copy/build
	git ls-files | tar -cf - -T - | tar -xf - -C build/loads/copy
	cp build/colslice.gds build/loads/copy/build/
	cd build/loads/copy && patch -p1 < benches/loads_never_cut.patch
	cd build/loads/copy && $(SIM) trim_sweep --corner tt \
	  --out ../never_cut > ../never_cut.log 2>&1 || grep -q "cpu_min=" ../never_cut.log \
	  || (cat ../never_cut.log; exit 1)

# the read line's recovery after a read and both lines over a 1 us idle, with the loads and
# with them held off, on four extracted slices under the periphery, every corner
# (make -j2 loads-hold)
LOADS_CORNERS := tt ss_cold ff_hot sf_cold fs_hot

loads-hold: $(foreach c,$(LOADS_CORNERS),build/loads/hold_$(c).log)

build/loads/hold_%.log: layout venv FORCE
	@mkdir -p build/loads
	$(SIM) loads_hold --corner $* --out build/loads/hold_$* > $@ 2>&1 || (cat $@; exit 1)

# the macro in a plain deck at ss_cold: KLU and otherwise default options, no .ic
# (prints written and reread, 4660 each, and the array current before the first access)
plain:
	@mkdir -p build/plain
	ngspice -b benches/plain.sp > build/plain/plain.log 2>&1
	@grep -E "^(written|reread|i_vdda_ua) = " build/plain/plain.log

# CE low pulses of several widths, for runts on ATR and WLEN (make -j3 ce-pulse)
ce-pulse: $(foreach c,ss_cold tt fs_hot,build/ce_pulse/$(c).log)

build/ce_pulse/%.log: FORCE
	@mkdir -p build/ce_pulse
	$(SIM) ce_pulse --corner $* --out build/ce_pulse/$* > $@ 2>&1 || (cat $@; exit 1)

# address pulses of 0.1 to 0.3 ns that return to the word being read (make -j4 address-pulse)
address-pulse: $(foreach c,ss_cold tt ff_hot fs_hot,build/address_pulse/$(c).log)

build/address_pulse/%.log: FORCE
	@mkdir -p build/address_pulse
	$(SIM) address_pulse --corner $* --out build/address_pulse/$* > $@ 2>&1 || (cat $@; exit 1)

# writes with WE high from 1.0 to 2.5 ns, for the least that writes (make -j4 we-pulse)
we-pulse: $(foreach c,ss_cold sf_cold tt fs_hot,build/we_pulse/$(c).log)

build/we_pulse/%.log: FORCE
	@mkdir -p build/we_pulse
	$(SIM) we_pulse --corner $* --out build/we_pulse/$* > $@ 2>&1 || (cat $@; exit 1)

# reads whose last address bit follows the others late, and writes whose address moves on
# after WE falls, then the late-A3 reads from CE, each its own transient, at the five corners
# and at ss 1.08 V 85 C (make -j3 late-edge)
LATE_CORNERS := ss_cold tt ff_hot sf_cold fs_hot ss_hot
late-edge: $(foreach c,$(LATE_CORNERS),build/late_edge/$(c).log build/late_edge/$(c).ce.log)

build/late_edge/ss_hot.log: FORCE
	@mkdir -p build/late_edge
	$(CROSS) late_edge --corner ss_hot --out build/late_edge/ss_hot $(KEEP)

build/late_edge/ss_hot.ce.log: FORCE
	@mkdir -p build/late_edge
	$(CROSS) late_edge_ce --corner ss_hot --out build/late_edge/ss_hot_ce $(KEEP)

build/late_edge/%.ce.log: FORCE
	@mkdir -p build/late_edge
	$(SIM) late_edge_ce --corner $* --out build/late_edge/$*_ce $(KEEP)

build/late_edge/%.log: FORCE
	@mkdir -p build/late_edge
	$(SIM) late_edge --corner $* --out build/late_edge/$* $(KEEP)

# the model bench at every corner, with the macro read at codes 0, 3 and 7 too; its curves,
# transistor points and the logic bench's tables are collected into committed files
# (make -j5 model-records)
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot

model-records: $(foreach c,$(MODEL_CORNERS),build/model/$(c).log)
	$(PYTHON) model/collect.py build/model doc/model_curves.csv doc/model_points.csv tb/model_tables.csv

build/model/%.log: layout FORCE
	@mkdir -p build/model
	FESRAM_CODES=0,3,7 $(SIM) model --corner $* --out build/model/$* $(KEEP)

# read energy of each block at tt, each on a supply of its own (make energy-breakdown CODE=1);
# the search there leaves the corner's header and the configured netlists, and e_access_pj
.PHONY: energy-breakdown
ENERGY := build/energy
CODE ?= 1

energy-breakdown: layout
	@mkdir -p $(ENERGY)
	$(SIM) search --corner tt --out $(ENERGY)/search > $(ENERGY)/search.log 2>&1 \
	  || grep -q "cpu_min=" $(ENERGY)/search.log || (cat $(ENERGY)/search.log; exit 1)
	$(PYTHON) benches/energy_breakdown.py $(ENERGY)/search/spec/search/tt $(ENERGY)/breakdown --code $(CODE) \
	  > $(ENERGY)/breakdown.log 2>&1 || (cat $(ENERGY)/breakdown.log; exit 1)
	@cat $(ENERGY)/breakdown.log

# the split's mismatch budget: the model bench at every corner with four seeds of cell and
# word-line samples, at fs_hot at three more codes for a longer base delay, then the budget
# from their figures (make -j2 mismatch-budget). BUDGET_FLAGS passes the replica's share of
# the delay's variance and the searched reads' nominal splits.
.PHONY: mismatch-budget
MISMATCH_SEEDS := 1,2,3,4
WINDOW_CODES_fs_hot := 2,3,4
BUDGET_FLAGS ?=

mismatch-budget: $(foreach c,$(MODEL_CORNERS),build/mismatch_budget/$(c).log)
	$(PYTHON) model/budget.py build/mismatch_budget $(BUDGET_FLAGS) > build/mismatch_budget/budget.txt
	@cat build/mismatch_budget/budget.txt

build/mismatch_budget/%.log: layout FORCE
	@mkdir -p build/mismatch_budget
	FESRAM_MISMATCH_SEEDS=$(MISMATCH_SEEDS) FESRAM_WINDOW_CODES=$(WINDOW_CODES_$*) \
	  signoff sim benches/model/records.toml model --corner $* --out build/mismatch_budget/$* $(KEEP)

# THE DATASHEET'S TABLE AND PLOTS, from a sign-off run of this configuration
# (make datasheet RUN=build/signoff/fesram LABEL="clean-clone CI of <commit>")
RUN ?= build/signoff/fesram
LABEL ?= local run of $(shell git rev-parse --short HEAD)
SNM_SAMPLES = $(wildcard $(RUN)/spec/snm/fs_hot_sample_*/snm_sweep.txt)

datasheet:
	@mkdir -p build/doc
	$(PYTHON) doc/rows.py --spec signoff/fesram.toml --values $(RUN)/spec/values.csv \
	  --run "$(LABEL)" --out doc/rows.rst
	$(PYTHON) doc/plots.py read $(RUN)/spec/search/ss_cold/measure.raw doc/read_ss_cold.png \
	  --run "search bench at ss_cold, $(LABEL)"
	$(PYTHON) doc/plots.py wake $(RUN)/spec/retention_wake/ss_cold/wake.raw doc/wake_ss_cold.png \
	  --run "retention_wake bench at ss_cold, $(LABEL)"
	signoff sim signoff/fesram.toml snm --corner fs_hot --samples 0 --out build/doc/snm_fs_hot \
	  > build/doc/snm_fs_hot.log 2>&1 || (cat build/doc/snm_fs_hot.log; exit 1)
	$(PYTHON) doc/plots.py butterfly doc/butterfly_fs_hot.png \
	  --run "snm bench at fs_hot: samples from the $(LABEL), nominal from signoff sim" \
	  --nominal build/doc/snm_fs_hot/spec/snm/fs_hot/snm_sweep.txt $(SNM_SAMPLES)
	$(PYTHON) doc/plots.py timing doc/timing.png
	$(PYTHON) doc/plots.py code doc/model_curves.csv doc/model_points.csv doc/code.png \
	  --run "make model-records"
	$(PYTHON) doc/plots.py failure doc/model_curves.csv doc/failure.png --run "make model-records"

FORCE:

clean:
	rm -rf build
