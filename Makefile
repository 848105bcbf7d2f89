# Bectil build and test targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bectil.toml
BENCHES := fullscale linearity compliance leakage step power noise ramp

.PHONY: all tables array sizing results check test signoff runtimes clean

all: array tables sizing

# gm/ID tables from the kit's models
tables: build/gmid/.done
build/gmid/.done: bectil/gmid.py
	$(PYTHON) -m bectil.gmid sweep --out build/gmid
	touch $@

# regenerate the typed-out array and require it to match the committed netlist
array:
	$(PYTHON) circuits/gen_source_array.py
	git diff --exit-code -- circuits/source_array.spice

sizing: tables
	$(PYTHON) -m bectil.sizing --tables build/gmid

# typical-corner figures of the whole DAC
results: array
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

check: test
test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

runtimes:
	$(PYTHON) scripts/runtimes.py build/signoff/bectil

clean:
	rm -rf build
