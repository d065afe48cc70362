# welquad — build, test and demo. Run from the project's root.
# Tools from the machine: ngspice 45 (with d_cosim and Icarus's ivlng), iverilog/vvp 13, signoff.
PYTHON ?= python3
BENCH ?= top
CORNER ?= tt
VVP := build/wq_ctrl_cosim.vvp
JOBS ?= 8

.PHONY: setup build test demo sim logic flow pytest signoff crossings crossing-runs clean layout caps layout-plot curves datasheet
.PHONY: inject inject-runs model-sweep channels channel-runs

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# everything the benches need that is built from source
build: $(VVP) layout

$(VVP): benches/wq_ctrl_cosim.v rtl/wq_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ benches/wq_ctrl_cosim.v rtl/wq_ctrl.sv

# the drawn core (build/layout/wq_core.gds): kit PCells made by KLayout, placed and wired by gdstk
layout:
	@mkdir -p build/layout
	$(PYTHON) layout/wq_core.py build/layout/wq_core.gds

# extracted capacitance of the tank nets and the quadrature error it implies (design review D8)
caps: layout
	signoff extract signoff/wq_core.toml wq_core
	$(PYTHON) layout/caps.py build/extracted/wq_core.spice

# picture of the drawn core, from its GDS
layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/wq_core.gds docs/plots/wq_core_layout.png

# the README's test command: own tests, the drawn core's tank-net capacitances, then the sign-off of
# each configuration in signoff/, whole; pytest (two detsign runs of its own) runs beside the sign-off
# rather than before it, so that its 5 minutes (319 s in the last clean-clone run) do not add to the sign-off's
test: build logic caps
	$(MAKE) --no-print-directory -j2 pytest signoff

logic:
	bash tests/logic/run.sh

# the controller through the kit's stock OpenROAD flow in build/flow (about 2 minutes)
flow:
	bash flow/run.sh

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn core's sign-off (its DRC, LVS and corequad's runs, about 30 CPU-minutes) beside welquad's on
# two more jobs, its printout after welquad's; each writes only its own build/signoff/NAME
signoff:
	@mkdir -p build; signoff run signoff/wq_core.toml -j 2 > build/signoff-wq_core.log 2>&1 & core=$$!; \
	status=0; signoff run signoff/welquad.toml -j $(JOBS) || status=1; \
	wait $$core || status=1; cat build/signoff-wq_core.log; exit $$status

# the whole circuit at tt with its controller, and a plot of the outputs and the search
demo: build
	signoff sim signoff/welquad.toml top --corner tt --samples 0
	$(PYTHON) benches/plot_top.py build/signoff/welquad.sim.top/spec/top/tt docs/plots/top_tt.png

# one bench at one corner while designing: make sim BENCH=tune CORNER=slow
sim: build
	signoff sim signoff/welquad.toml $(BENCH) --corner $(CORNER)

# Crossings (outside CI; the specification, section 6, last paragraph): each block's bench once at each
# crossing of the specification's ranges in benches/crossings.toml, no mismatch, CROSS_JOBS at once.
# Each run is build/crossings/BENCH/CORNER (signoff's folder), its printout BENCH.CORNER.log and its
# exit status BENCH.CORNER.rc; the last step prints every run's table and fails if any run failed.
# docs/crossings.md records the figures. make crossings CROSS_BENCHES=idle CROSS_CORNERS=ff_wcs runs one.
# The core is simulated from its extraction, as in the sign-off, so the drawing is made first.
CROSS_JOBS ?= 3
CROSS_CORNERS ?= slow_cold fast_hot_low ss_bcs ff_wcs ss_bcs_high ff_wcs_low
# longest first, so that the three jobs end together
CROSS_BENCHES ?= detsign startup biasup tune swing power quad stress idle
CROSS_RUNS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),cross.$(b).$(c)))

crossings: layout
	@mkdir -p build/crossings
	$(MAKE) -j$(CROSS_JOBS) crossing-runs
	@fail=0; for r in $(CROSS_RUNS); do b=$$(echo $$r | cut -d. -f2); c=$$(echo $$r | cut -d. -f3); \
	  echo "== $$b at $$c (exit $$(cat build/crossings/$$b.$$c.rc))"; \
	  grep -h '^|' build/crossings/$$b/$$c/spec/table.md 2>/dev/null | tail -n +3; \
	  grep -h "^$$b " build/crossings/$$b.$$c.log; \
	  [ "$$(cat build/crossings/$$b.$$c.rc)" = 0 ] || fail=1; done; exit $$fail

crossing-runs: $(CROSS_RUNS)

.PHONY: $(CROSS_RUNS)
$(CROSS_RUNS):
	@b=$(word 2,$(subst ., ,$@)); c=$(word 3,$(subst ., ,$@)); echo "crossing: $$b at $$c"; \
	signoff sim benches/crossings.toml $$b --corner $$c --samples 0 --out build/crossings/$$b/$$c \
	  > build/crossings/$$b.$$c.log 2>&1; echo $$? > build/crossings/$$b.$$c.rc

# Datasheet curves (outside CI): the records behind docs/datasheet.md's curves, from benches/curves.toml
# (corners copied from the locked ones). Each set is one `signoff sim` into build/curves/SET with CURVE_JOBS
# runs at once; SET.run holds its command, commit and date, SET.log its printout and SET.rc its exit status.
# make curves CURVE_SETS=det runs one set. About 2.5 CPU-hours in all, most of it the tuning curves.
CURVE_JOBS ?= 2
CURVE_SETS ?= det power startup quad tune_tt tune_fast tune_cold
CURVE_det := curve_det --corner tt
CURVE_power := curve_power --corner tt
CURVE_startup := curve_startup --corner tt,cold
# stage 2 at 7, the production test's pin code (benches/top.sp), as the model's series has it
CURVE_quad := quad --corner tt --at c1=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 --at c2=7
CURVE_tune_tt := curve_tune --corner tt --at band=0,1,2,3,4,5,6,7
CURVE_tune_fast := curve_tune --corner fast --at band=0,1,2,3,4,5,6,7
CURVE_tune_cold := curve_tune --corner cold --at band=0,1,2,3,4,5,6,7

curves: build
	@mkdir -p build/curves
	@fail=0; for s in $(CURVE_SETS); do $(MAKE) --no-print-directory curve-$$s || fail=1; done; exit $$fail

curve-%:
	@mkdir -p build/curves; s=$*; args="$(CURVE_$*) --samples 0 -j $(CURVE_JOBS) --out build/curves/$$s"; \
	rm -f build/curves/$$s.rc; c=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- spice layout benches/*.sp benches/*.inc benches/curves.toml || c="$$c with uncommitted changes"; \
	echo "\`signoff sim benches/curves.toml $$args\`, commit $$c, $$(date -u +%F)" > build/curves/$$s.run; \
	echo "curve: $$s"; signoff sim benches/curves.toml $$args > build/curves/$$s.log 2>&1; rc=$$?; \
	echo $$rc > build/curves/$$s.rc; tail -n 3 build/curves/$$s.log; exit $$rc

# docs/datasheet.md's tables, power table and curves (docs/plots/ds_*.png) from a sign-off run's records
# (RUN, CORE_RUN), the curves (CURVES) and the model's series (MODEL, optional: the model_trim bench's run
# folder at tt, where it writes after_trim.csv and quad_vs_code.csv); RUN_NOTE, CORE_NOTE and
# MODEL_NOTE name the runs in the text. Fails when a record it needs is missing or unparsed.
RUN ?= build/signoff/welquad
CORE_RUN ?= build/signoff/wq_core
CURVES ?= build/curves
MODEL ?= $(RUN)/spec/model_trim/tt
RUN_NOTE ?=
CORE_NOTE ?=
MODEL_NOTE ?=

# the notes reach the script through the environment, never through the shell's parsing of the recipe
# (a note's backquotes or dollar signs stay text)
datasheet: export DATASHEET_RUN_NOTE = $(RUN_NOTE)
datasheet: export DATASHEET_CORE_NOTE = $(CORE_NOTE)
datasheet: export DATASHEET_MODEL_NOTE = $(MODEL_NOTE)
datasheet:
	$(PYTHON) benches/datasheet.py all --run $(RUN) --core $(CORE_RUN) --curves $(CURVES) --model $(MODEL)

clean:
	rm -rf build spec

# The model's runs outside the sign-off (benches/model.toml). inject: stage 1's coil error that the model
# puts at +3 deg at each of the four corners (design review D6), three corners at once, then
# benches/inject.inc (a generated file) from their records. model-sweep: the error after trim over
# -5..+5 deg in 0.1 deg steps and 100 detector offset draws at tt, written to docs/model-sweep.md.
INJECT_CORNERS := tt slow fast cold
INJECT_RUNS := $(addprefix inject.,$(INJECT_CORNERS))

inject: layout
	$(MAKE) -j3 inject-runs
	$(PYTHON) model/inject.py write build/model/inject

inject-runs: $(INJECT_RUNS)

.PHONY: $(INJECT_RUNS)
$(INJECT_RUNS):
	signoff sim benches/model.toml inject --corner $(subst inject.,,$@) --samples 0 --out build/model/inject/$(subst inject.,,$@)

model-sweep: layout
	signoff sim benches/model.toml sweep --corner tt --samples 0 --out build/model/sweep
	cp build/model/sweep/spec/sweep/tt/model_sweep.md docs/model-sweep.md

# The radio's channels on transistors (benches/model.toml, bench channels): the band code and vtune of
# 2.400, 2.440 and 2.4835 GHz at each corner (about 15 runs of a minute each a corner), four corners at
# once, then benches/channels.csv and benches/channels.inc (generated files) from their records.
CHANNEL_RUNS := $(addprefix channels.,$(INJECT_CORNERS))

channels: layout
	$(MAKE) -j4 channel-runs
	$(PYTHON) benches/channels_gen.py build/model/channels

channel-runs: $(CHANNEL_RUNS)

.PHONY: $(CHANNEL_RUNS)
$(CHANNEL_RUNS):
	signoff sim benches/model.toml channels --corner $(subst channels.,,$@) --samples 0 --out build/model/channels/$(subst channels.,,$@)
