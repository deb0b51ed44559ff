PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit rules signoff ramp layout layout-plot crossings flow cosim logic thresholds plots clean FORCE

all: build/ramp_codes.png

ramp:
	$(PYTHON) -m tiqadc.bench_ramp

build/ramp_codes.png: ramp
	$(PYTHON) -m tiqadc.plot_ramp build/run/ramp $@

test: unit rules signoff

unit:
	$(PYTHON) -m pytest -q tests

rules: build/gds/tiq_array.gds
	$(PYTHON) -m layout.rules $<

# the configurations run side by side, each into its own log, printed in turn once all have ended
SIGNOFF_LOGS = $(CONFIGS:signoff/%.toml=build/signoff-logs/%.log)

signoff: layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/signoff-logs
	@status=0; $(MAKE) --no-print-directory -k -j$(words $(CONFIGS)) $(SIGNOFF_LOGS) || status=$$?; \
	  cat $(SIGNOFF_LOGS); exit $$status

# The three configurations share the machine's cores. A command bench by itself runs one ngspice on
# each core, which under sign-off put about 60 processes on 8 cores, so here a command bench runs
# two at a time and the crossings two benches at a time.
SIGNOFF_TIQ_JOBS ?= 2
SIGNOFF_OPTIONS_tiq_crossings = -j 2

build/signoff-logs/%.log: FORCE
	@TIQ_JOBS=$(SIGNOFF_TIQ_JOBS) signoff run $(SIGNOFF_OPTIONS_$*) signoff/$*.toml > $@ 2>&1

FORCE:

# the threshold table of the sequencer's testbench, from the threshold model at typical
thresholds:
	$(PYTHON) -m tiqadc.bench_model --table tests/cases/thresholds_tt.txt

# the sequencer's testbench and reset test in Icarus, logs in build/logic
logic:
	$(PYTHON) -m tiqadc.bench_logic

# the sequencer through the stock OpenROAD flow into build/flow, with its slack and violations
flow:
	$(PYTHON) -m tiqadc.bench_flow

# the whole converter at typical with the sequencer's RTL in Icarus as its clock and strobe source,
# outside CI (codes in build/cosim/codes.txt)
cosim:
	$(PYTHON) -m tiqadc.cosim

layout: build/gds/tiq_array.gds

build/gds/tiq_array.gds: layout/tiq_array.py spice/tiq_array.sp
	$(PYTHON) -m layout.tiq_array

# the datasheet's curves from the spec folder of a sign-off run of tiq_adc
SIGNOFF_SPEC ?= build/signoff/tiq_adc/spec
plots:
	$(PYTHON) -m tiqadc.plot_datasheet $(SIGNOFF_SPEC) doc
	$(PYTHON) -m tiqadc.plot_ramp $(SIGNOFF_SPEC)/ramp/tt_1p20V_27C doc/ramp_codes.png

layout-plot: build/gds/tiq_array.gds
	$(PYTHON) -m layout.plot $< doc/tiq_array_layout.png

# each block's shortest benches at the ends of the specification's ranges that the corners leave
# out, outside CI (make -j2 crossings runs two crossings at once)
CROSSINGS := ss_1p32V_m40C ff_1p08V_85C sf_1p08V_m40C fs_1p32V_m40C tt_1p08V_m40C tt_1p32V_m40C \
	ff_1p32V_m40C_wcs ss_1p08V_85C_bcs
CROSSING_BENCHES := bank noise idle decision

crossings: $(CROSSINGS:%=build/crossings/%.txt)
	@cat $^

build/crossings/%.txt: build/gds/tiq_array.gds
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/tiq_crossings.toml $$bench --corner $* --samples 0 \
	    --out build/crossings/$$bench-$* > build/crossings/$$bench-$*.log 2>&1 || status=1; \
	  grep "^$$bench $*:" build/crossings/$$bench-$*.log || echo "$$bench $*: no result"; \
	done > $@.part; mv $@.part $@; exit $$status

clean:
	rm -rf build
