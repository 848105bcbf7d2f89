# Bectil build and test targets

PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
CONFIG := signoff/bectil.toml
BENCHES := fullscale model compliance leakage step power noise ramp powerup supply standby \
	model8 compliance8 leakage8 step8 power8 noise8 powerup8
PACKAGES := gdstk matplotlib pytest numpy klayout
CROSSING_BENCHES := fullscale compliance leakage step powerup model_fit load8 powerup8 compliance8
PLOT_RUN ?= build/signoff/bectil
JOBS ?= 3
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

.PHONY: all deps tables array sizing layout decoder8 lef views testchip testchip-png layout-png kit-lvs kit-rules kit-antenna results check test \
	signoff crossings runtimes model-records model-records-plain model-records-bowl linearity sweep-agreement linearity8 inl-agreement8 datasheet-runs reference-range plots clean

all: array tables sizing layout decoder8 views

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

# drawn blocks, each sized from its netlist, and the macro
layout: build/layout/core.gds build/layout/cascode_bias.gds build/layout/input_mirror.gds \
	build/layout/dump.gds build/layout/dac6.gds build/layout/dac6.lef build/layout/core8.gds \
	build/layout/cascode_bias8.gds
build/layout/core.gds: layout/core.py layout/draw.py | build/.deps
	$(PYTHON) layout/core.py
build/layout/core8.gds: layout/core8.py layout/draw.py layout/cdl.py circuits/source_array8.spice \
		circuits/steering8.spice | build/.deps
	$(PYTHON) layout/core8.py
build/layout/cascode_bias.gds: layout/cascode_bias.py layout/draw.py layout/cdl.py \
		circuits/cascode_bias.spice | build/.deps
	$(PYTHON) layout/cascode_bias.py
build/layout/cascode_bias8.gds: layout/cascode_bias8.py layout/cascode_bias.py layout/draw.py layout/cdl.py \
		circuits/cascode_bias8.spice | build/.deps
	$(PYTHON) layout/cascode_bias8.py
build/layout/input_mirror.gds: layout/input_mirror.py layout/draw.py layout/cdl.py \
		circuits/input_mirror.spice | build/.deps
	$(PYTHON) layout/input_mirror.py
build/layout/dump.gds: layout/dump.py layout/draw.py layout/cdl.py circuits/dump.spice | build/.deps
	$(PYTHON) layout/dump.py

# the segment decoder hardened through the kit's flow, and its gate netlist
decoder8: build/decoder8/.done
build/decoder8/.done: rtl/thermometer.sv circuits/dac8.spice $(wildcard flow/decoder8/*) \
		flow/make_tracks.tcl flow/fastroute.tcl | build/.deps
	rm -f $@
	bash flow/decoder8/run.sh
	touch $@

# the macro from its four blocks, and its LEF abstract from Magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
build/layout/dac6.gds: layout/dac6.py layout/draw.py build/layout/core.gds \
		build/layout/cascode_bias.gds build/layout/input_mirror.gds build/layout/dump.gds
	$(PYTHON) layout/dac6.py
lef: build/layout/dac6.lef
build/layout/dac6.lef: build/layout/dac6.gds layout/dac6_lef.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac6_lef.tcl > build/layout/dac6_lef.log 2>&1 \
		|| { tail -20 build/layout/dac6_lef.log; exit 1; }
	@grep -q '^MACRO dac6' $@ 2>/dev/null || { rm -f $@; tail -20 build/layout/dac6_lef.log; \
		echo "LEF: Magic wrote no MACRO dac6"; exit 1; }
	@echo "wrote $@: $$(grep -c '^  PIN' $@) pins"

# the macro's views for a chip's flow: layout, abstract, netlists, black box
# and a Liberty at each corner with the code inputs' capacitance
VIEW_CORNERS := tt ss_cold ff_hot
SCHEMATICS := dac6 input_mirror cascode_bias core source_array steering dump
views: build/views/.done
build/views/.done: build/layout/dac6.gds build/layout/dac6.lef rtl/dac6.v bectil/liberty.py \
		benches/pincap.sp layout/cdl.py $(SCHEMATICS:%=circuits/%.spice) signoff/bectil.toml
	rm -rf build/views
	mkdir -p build/views/spice
	cp build/layout/dac6.gds build/layout/dac6.lef rtl/dac6.v build/views/
	cp $(SCHEMATICS:%=circuits/%.spice) build/views/spice/
	$(PYTHON) layout/cdl.py circuits/dac6.spice --top dac6 --out build/views/dac6.cdl
	$(SIGNOFF) sim $(CONFIG) pincap --out build/views/pincap -j 2 > build/views/pincap.log 2>&1 \
		|| { cat build/views/pincap.log; echo "views: the pincap bench failed"; exit 1; }
	@grep '^pincap ' build/views/pincap.log
	@for corner in $(VIEW_CORNERS); do \
		$(PYTHON) -m bectil.liberty --lef build/views/dac6.lef --corner $$corner \
			--capacitance build/views/pincap.log --out build/views/dac6_$$corner.lib || exit 1; \
	done
	touch $@

# the macro in a small chip through the kit's flow, and its picture
TESTCHIP_RUN ?= build/testchip
testchip: views
	SIGNOFF_DIR=$(TESTCHIP_RUN) bash flow/testchip/run.sh
testchip-png:
	$(PYTHON_EXE) layout/render.py --gds $(TESTCHIP_RUN)/results/ihp-sg13g2/testchip/base/6_final.gds \
		--out doc/testchip_layout.png --height 800

layout-png: layout
	$(PYTHON_EXE) layout/render.py
	$(PYTHON_EXE) layout/render.py core8 --height 800

# the kit's own KLayout LVS deck on the drawn blocks
DRAWN := core cascode_bias input_mirror dump dac6 core8 cascode_bias8
kit-lvs: layout
	@for cell in $(DRAWN); do \
		echo "== kit LVS of $$cell"; \
		$(PYTHON) layout/cdl.py circuits/$$cell.spice --top $$cell --out build/kit_lvs/$$cell.cdl || exit 1; \
		rm -rf build/kit_lvs/$$cell; \
		$(PYTHON_EXE) $(KIT_LVS) --layout=build/layout/$$cell.gds --netlist=build/kit_lvs/$$cell.cdl \
			--topcell=$$cell --run_dir=build/kit_lvs/$$cell > build/kit_lvs/$$cell.log 2>&1 \
			|| { tail -20 build/kit_lvs/$$cell.log; exit 1; }; \
		grep -E '\| (Status|Outcome) ' build/kit_lvs/$$cell.log; \
		grep -Eq '\| Status +\| PASS ' build/kit_lvs/$$cell.log \
			|| { echo "kit LVS: no PASS status in build/kit_lvs/$$cell.log"; exit 1; }; \
	done

# own measurement of LU.b and the wide-metal spacing
kit-rules: layout
	@for cell in $(DRAWN); do \
		echo "== kit rules on $$cell"; \
		$(PYTHON) -m bectil.kit_rules build/layout/$$cell.gds --cell $$cell || exit 1; \
	done

# the kit's antenna rules on the macro, whose code inputs reach only gates
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
kit-antenna: layout
	rm -rf build/kit_antenna
	$(PYTHON_EXE) $(KIT_DRC) --path=build/layout/dac6.gds --topcell=dac6 --mp=1 --antenna_only \
		--run_dir=build/kit_antenna > build/kit_antenna.log 2>&1 || { tail -20 build/kit_antenna.log; exit 1; }
	@grep -q 'DRC Check Passed' build/kit_antenna.log \
		|| { tail -20 build/kit_antenna.log; echo "kit antenna rules: no pass in build/kit_antenna.log"; exit 1; }
	@echo "kit antenna rules on dac6: no violation"

# typical-corner figures of the whole DAC; a missed row fails unless it is on the pending list
results: all
	$(PYTHON) scripts/results.py $(CONFIG) signoff/pending $(BENCHES) -j $(JOBS)

check: test
test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# benches at the corner crossings that no CI corner holds, run outside CI
crossings: all
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_cold --at temp=70 --out build/signoff/crossing-ss-70c-1v08 -j 3 || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.08 --out build/signoff/crossing-ff-70c-1v08 -j 3 || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_hot --at temp=0 --out build/signoff/crossing-ff-0c-1v32 -j 3 || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_cold --at vdd=1.32 --out build/signoff/crossing-ss-0c-1v32 -j 3 || status=1; \
	exit $$status

# DNL and INL yield over 10,000 model seeds, from the model fitted at tt, run outside CI:
# the 6-bit version on generator seed 1, the 8-bit version on five generator seeds
# without and with the drawn layout's bowl, and the worst of those
MODEL_SEEDS ?= 10000
GENERATOR_SEEDS ?= 1 2 3 4 5
MODEL_FIT := build/signoff/model-records/spec/model_fit/tt/parameters.txt
BOWL8 := 0.01
PLACEMENT8 ?= layout/core8.py:placement
WORST_FIGURES := dnl_yield|dnl_stretch_yield|inl_yield|both_yield|dnl_worst|inl_worst|dnl_worst_at_segment_edge
model-records: model-records-bowl
	@for record in yield8 yield8_bowl; do \
		echo "== build/model/$$record.txt, worst of generator seeds $(GENERATOR_SEEDS)"; \
		awk '/^generator_seed = /{seed = $$3} /^dnl_yield = /{dnl = $$3} \
			/^inl_yield = /{print "generator seed " seed ": DNL yield " dnl ", INL yield " $$3}' \
			build/model/$$record.txt; \
		grep -E '^worst_($(WORST_FIGURES)) = ' build/model/$$record.txt \
			|| { echo "model-records: no worst-of figures in build/model/$$record.txt"; exit 1; }; \
	done

model-records-plain: all
	$(SIGNOFF) sim $(CONFIG) model_fit --corner tt --out build/signoff/model-records
	mkdir -p build/model
	$(PYTHON) -m bectil.model $(MODEL_FIT) --version 6 --seeds $(MODEL_SEEDS) > build/model/yield6.txt
	cat build/model/yield6.txt
	$(PYTHON) -m bectil.model $(MODEL_FIT) --version 8 --seeds $(MODEL_SEEDS) --generator-seed $(GENERATOR_SEEDS) \
		--tables build/gmid > build/model/yield8.txt
	cat build/model/yield8.txt

# The bowl runs alone read the placement from the layout script.
model-records-bowl: model-records-plain
	$(PYTHON) -m bectil.model $(MODEL_FIT) --version 8 --seeds $(MODEL_SEEDS) --generator-seed $(GENERATOR_SEEDS) \
		--tables build/gmid --bowl $(BOWL8) --placement $(PLACEMENT8) > build/model/yield8_bowl.txt
	cat build/model/yield8_bowl.txt

# 6-bit DC sweep of the 64 codes on the CI's 30 seeds, run outside CI
OUTSIDE := build/outside/bectil.toml
$(OUTSIDE): signoff/bectil.toml benches/outside_ci.toml scripts/outside_config.py
	$(PYTHON) scripts/outside_config.py $@

LINEARITY_OUT := build/signoff/linearity
linearity: all $(OUTSIDE)
	$(SIGNOFF) sim $(OUTSIDE) linearity --corner tt --samples 30 --out $(LINEARITY_OUT) -j $(JOBS)

# the model bench's staircase, which the linearity rows read, against the DC sweep seed by seed
SWEEP_MODEL_OUT := build/signoff/sweep-model
sweep-agreement: linearity
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 30 --out $(SWEEP_MODEL_OUT) -j $(JOBS)
	$(PYTHON) scripts/sweep_agreement.py $(SWEEP_MODEL_OUT) $(LINEARITY_OUT)

# 8-bit transistor staircase of the 256 codes on five seeds beside the model of
# each seed, run outside CI; each run folder's inl.txt holds both INLs by code
LINEARITY8_OUT := build/signoff/linearity8
linearity8: all $(OUTSIDE)
	$(SIGNOFF) sim $(OUTSIDE) linearity8 --corner tt --samples 5 --out $(LINEARITY8_OUT) -j 3
	@for run in $(LINEARITY8_OUT)/spec/linearity8/tt_sample_*; do \
		echo "== $$run, $$(grep -o 'seed=[0-9]*' $$run/header.spice)"; \
		grep -E '^(sweep_dnl_max_lsb|sweep_inl_max_lsb|model_inl_max_lsb|inl_error_lsb|inl_error_code|sweep_monotonic) = ' \
			$$run/command.log || { echo "linearity8: no figures in $$run/command.log"; exit 1; }; \
	done

# the per-code INL of model8, the bench that the dac8_dnl and dac8_inl rows
# read, against the staircase on the same five seeds
MODEL8_OUT := build/signoff/model8-agreement
inl-agreement8: linearity8
	$(SIGNOFF) sim $(CONFIG) model8 --corner tt --samples 5 --out $(MODEL8_OUT) -j 3
	$(PYTHON) scripts/inl_agreement8.py $(MODEL8_OUT) $(LINEARITY8_OUT)

# full scale and power against temperature and supply for the datasheet, run outside CI
datasheet-runs: all
	$(SIGNOFF) sim $(CONFIG) fullscale power --at temp=0,10,20,27,35,50,60,70 --out build/signoff/datasheet-temp -j 3
	$(SIGNOFF) sim $(CONFIG) fullscale power --at vdd=1.08,1.14,1.2,1.26,1.32 --out build/signoff/datasheet-vdd -j 3

# the macro at the ends of the reference range, run outside CI
REFERENCES := iref=0.5u,2u
RANGE_OUT := build/signoff/reference-range
# The rows hold the figures of a 1 uA reference, so signoff reports full
# scale as missed here and exits non-zero. Read the printed figures, where a
# failed run shows as not measured.
reference-range: all $(OUTSIDE)
	-$(SIGNOFF) sim $(CONFIG) fullscale step --at $(REFERENCES) --out $(RANGE_OUT)/corners -j 3
	-$(SIGNOFF) sim $(CONFIG) compliance --corner ss_cold --at $(REFERENCES) --out $(RANGE_OUT)/compliance -j 2
	-$(SIGNOFF) sim $(OUTSIDE) linearity --corner tt --samples 5 --at $(REFERENCES) --out $(RANGE_OUT)/linearity -j 3

# datasheet plots from the signoff run of signoff/bectil.toml and the runs above
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py --run $(PLOT_RUN)

runtimes:
	$(PYTHON) scripts/runtimes.py build/signoff/bectil

clean:
	rm -rf build
