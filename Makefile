# Bectil build and test targets

PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
CONFIG := signoff/bectil.toml
BENCHES := fullscale linearity compliance leakage step power noise ramp powerup supply standby
PACKAGES := gdstk matplotlib pytest numpy
CROSSING_BENCHES := fullscale compliance leakage step powerup model_fit load8
PLOT_RUN ?= build/signoff/bectil
UNIT8_W := 2e-6
UNIT8_L := 10e-6
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

.PHONY: all deps tables array sizing layout layout-png kit-lvs kit-rules results check test \
	signoff crossings runtimes model-records datasheet-runs plots clean

all: array tables sizing layout

# Python packages that the scripts import
deps: build/.deps
build/.deps:
	$(PYTHON) -m pip install --quiet $(PACKAGES)
	mkdir -p build && touch $@

# gm/ID tables from the kit's models
tables: build/gmid/.done
build/gmid/.done: bectil/gmid.py | build/.deps
	$(PYTHON) -m bectil.gmid sweep --out build/gmid
	touch $@

# regenerate the typed-out arrays and require them to match the committed netlists
array:
	$(PYTHON) circuits/gen_source_array.py
	$(PYTHON) circuits/gen_source_array8.py
	git diff --exit-code -- circuits/source_array.spice circuits/source_array8.spice

sizing: tables
	$(PYTHON) -m bectil.sizing --tables build/gmid

# drawn core
layout: build/layout/core.gds
build/layout/core.gds: layout/core.py | build/.deps
	$(PYTHON) layout/core.py

layout-png: layout
	$(PYTHON_EXE) layout/render.py

# the kit's own KLayout LVS deck on the core
kit-lvs: layout
	$(PYTHON) layout/cdl.py circuits/core.spice --top core --out build/kit_lvs/core.cdl
	rm -rf build/kit_lvs/run
	$(PYTHON_EXE) $(KIT_LVS) --layout=build/layout/core.gds --netlist=build/kit_lvs/core.cdl \
		--topcell=core --run_dir=build/kit_lvs/run > build/kit_lvs/lvs.log 2>&1 \
		|| { tail -20 build/kit_lvs/lvs.log; exit 1; }
	@grep -E '\| (Status|Outcome) ' build/kit_lvs/lvs.log
	@grep -Eq '\| Status +\| PASS ' build/kit_lvs/lvs.log \
		|| { echo "kit LVS: no PASS status in build/kit_lvs/lvs.log"; exit 1; }

# own measurement of LU.b and the wide-metal spacing
kit-rules: layout
	$(PYTHON) -m bectil.kit_rules build/layout/core.gds --cell core

# typical-corner figures of the whole DAC
results: all
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

check: test
test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/core.toml

# benches at the corner crossings that no CI corner holds, run outside CI
crossings: all
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_cold --at temp=70 --out build/signoff/crossing-ss-70c-1v08 -j 3 || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.08 --out build/signoff/crossing-ff-70c-1v08 -j 3 || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_hot --at temp=0 --out build/signoff/crossing-ff-0c-1v32 -j 3 || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_cold --at vdd=1.32 --out build/signoff/crossing-ss-0c-1v32 -j 3 || status=1; \
	exit $$status

# DNL and INL yield over 10,000 model seeds, from the model fitted at tt, run outside CI
MODEL_SEEDS ?= 10000
MODEL_FIT := build/signoff/model-records/spec/model_fit/tt/parameters.txt
model-records: all
	$(SIGNOFF) sim $(CONFIG) model_fit --corner tt --out build/signoff/model-records
	mkdir -p build/model
	$(PYTHON) -m bectil.model $(MODEL_FIT) --version 6 --seeds $(MODEL_SEEDS) > build/model/yield6.txt
	cat build/model/yield6.txt
	$(PYTHON) -m bectil.model $(MODEL_FIT) --version 8 --seeds $(MODEL_SEEDS) --tables build/gmid \
		--unit-w $(UNIT8_W) --unit-l $(UNIT8_L) > build/model/yield8.txt
	cat build/model/yield8.txt

# full scale and power against temperature and supply for the datasheet, run outside CI
datasheet-runs: all
	$(SIGNOFF) sim $(CONFIG) fullscale power --at temp=0,10,20,27,35,50,60,70 --out build/signoff/datasheet-temp -j 3
	$(SIGNOFF) sim $(CONFIG) fullscale power --at vdd=1.08,1.14,1.2,1.26,1.32 --out build/signoff/datasheet-vdd -j 3

# datasheet plots from the signoff run of signoff/bectil.toml and the runs above
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py --run $(PLOT_RUN)

runtimes:
	$(PYTHON) scripts/runtimes.py build/signoff/bectil

clean:
	rm -rf build
