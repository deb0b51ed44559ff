PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff ramp clean

all: build/ramp_codes.png

ramp:
	$(PYTHON) -m tiqadc.bench_ramp

build/ramp_codes.png: ramp
	$(PYTHON) -m tiqadc.plot_ramp build/run/ramp $@

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit $$?; \
	done

clean:
	rm -rf build
