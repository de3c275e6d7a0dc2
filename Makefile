# ==============================================================================
# Makefile - Tutrin build, benches and sign-off
# ==============================================================================

SHELL       := bash
.SHELLFLAGS := -eu -o pipefail -c

VENV        := $(CURDIR)/.venv
PYTHON      := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1

CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS       := bias regulator ring lvshift prescaler counter pfd cp lpf window buffer
RUN_DECK    := $(PYTHON) bench/run_deck.py
RECORD      := doc/runs
RTL         := $(wildcard rtl/*.sv)

.PHONY: all build venv gds layout-figure lock test unit signoff pending clean \
        tuning runs dr3 dr5 dr7 dr9 pfd window window-crossings buffer bias lvshift synth logic \
        regulator-stability regulator-noise crossings supply-cold loopgain crossings-io \
        plants $(addprefix plant-,tt ss ff) loop-full loop-step loop-held loop-measures loop-measures-record ring-window \
        ring-hold ring-start ring-rc rc-loop ring-ratings

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

venv: $(VENV)/.stamp

$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: venv build/extracted/tutrin_ring_merged.spice
	@for cell in $(CELLS); do test -s spice/tutrin_$$cell.spice || \
	  { echo "missing spice/tutrin_$$cell.spice"; exit 1; }; done
	@for config in $(CONFIGS); do signoff validate $$config; done
	$(PYTHON) -m compileall -q tutrin bench
	mkdir -p build

# ------------------------------------------------------------------------------
# Drawn layout
# ------------------------------------------------------------------------------

# The layout scripts import klayout.db, which the tool Python has and the venv lacks.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

gds: build/extracted/tutrin_ring_merged.spice

build/gds/tutrin_ring.gds: layout/tutrin_ring.py
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/tutrin_ring.py $@

# layout figure, from the GDS with the kit's layer colours
layout-figure: doc/figures/layout.png

doc/figures/layout.png: build/gds/tutrin_ring.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd width=420

# Magic writes a device a finger; the benches simulate the fingers merged.
build/extracted/magic/tutrin_ring.spice: build/gds/tutrin_ring.gds spice/tutrin_ring.spice
	signoff extract -D extracted= signoff/tutrin_ring.toml tutrin_ring --to build/extracted/magic

build/extracted/tutrin_ring_merged.spice: build/extracted/magic/tutrin_ring.spice tutrin/fingers.py
	$(PYTHON) -m tutrin.fingers $< $@

# ------------------------------------------------------------------------------
# Main job: the loop bench at typical
# ------------------------------------------------------------------------------

lock: build
	signoff sim signoff/tutrin.toml loop --corner tt | tee build/lock_tt.log
	$(PYTHON) -m tutrin.plots lock build/signoff/tutrin.sim.loop/spec/loop/tt \
	  doc/figures/lock_tt.png

tuning: build
	signoff sim signoff/tutrin.toml ring --corner tt | tee build/ring_tt.log
	$(PYTHON) -m tutrin.plots tuning build/signoff/tutrin.sim.ring/spec/ring \
	  doc/figures/tuning_tt.png

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

# Any Yosys warning fails the target, and so does a latch.
synth:
	mkdir -p build
	yosys -q -e '.*' -l build/synth.log -p "read_slang $(RTL) --top tutrin_ctrl; \
	  synth -top tutrin_ctrl; check -assert; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_*; tee -o build/synth_stat.txt stat"
	grep -E "^ +[0-9]+ +cells$$" build/synth_stat.txt

logic: venv
	$(PYTHON) -m tutrin.logicbench

# ------------------------------------------------------------------------------
# Tests: unit tests, then every configuration whole
# ------------------------------------------------------------------------------

test: build synth unit signoff pending

unit: venv build/extracted/tutrin_ring_merged.spice
	$(PYTHON) -m pytest -q tests

# Benches at a time: half the cores, four on this eight-way machine and one on a
# two-core one. A loop bench runs two ngspice threads in its transistor stage
# and the characterisation up to three (half the cores), so about eight run at
# once here, where eight runs at once take 1.8 times the CPU time each of one
# run alone and four at once 1.6 times (doc/notes/ci-cpu-contention.md).
SIGNOFF_JOBS ?= $(shell echo $$(( ($$(nproc) + 1) / 2 )))

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config 2>&1 | tee build/signoff-$$name.log || status=1; \
	  $(PYTHON) -m tutrin.cputime build/signoff/$$name || status=1; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------

runs: dr3 dr5 dr7 dr9 pfd window window-crossings buffer bias lvshift regulator-stability regulator-noise loopgain \
      ring-window ring-hold ring-start

# first line of every record
generated = echo "\# generated by make $@; do not edit by hand"

dr3: build
	mkdir -p $(RECORD) build/runs
	for offset in 5 -5; do \
	  TUTRIN_PRESET_OFFSET_MV=$$offset signoff sim signoff/tutrin.toml loop --corner ss \
	    --out build/runs/dr3_$$offset > build/runs/dr3_$$offset.log 2>&1 & \
	done; wait
	{ $(generated); for offset in 5 -5; do echo "# loop bench at ss, preset moved by $$offset mV"; \
	  grep -E "^loop ss:" build/runs/dr3_$$offset.log \
	    || echo "no figures: see build/runs/dr3_$$offset.log"; \
	done; } | tee $(RECORD)/dr3_preset_offset.txt

dr5: build
	mkdir -p $(RECORD)
	{ $(generated); for corner in tt ss ff; do echo "# cp.sp at $$corner"; \
	  $(RUN_DECK) bench/cp.sp $$corner || echo "cp.sp failed at $$corner"; done; } \
	  | tee $(RECORD)/dr5_charge_pump.txt

# ring gain and pump current at both temperature ends of every corner
loopgain: build
	mkdir -p $(RECORD) build/runs/loopgain
	for corner in tt ss ff; do for temp in -40 125; do \
	  $(RUN_DECK) bench/ring_gain.sp $$corner --temp $$temp --out build/runs/ring_gain/$${corner}_$$temp \
	    > build/runs/loopgain/ring_$${corner}_$$temp.txt; \
	  $(RUN_DECK) bench/cp.sp $$corner --temp $$temp --out build/runs/cp/$${corner}_$$temp \
	    > build/runs/loopgain/cp_$${corner}_$$temp.txt; \
	done; done
	{ echo "# loop gain at the tracker's lock points: python -m tutrin.loopgain on the figures of"; \
	  echo "# bench/ring_gain.sp and bench/cp.sp at each crossing (make loopgain), schematic"; \
	  $(PYTHON) -m tutrin.loopgain build/runs/loopgain; } | tee $(RECORD)/loop_gain.txt

# end bands at the window thresholds, both temperature ends of every corner
ring-window: build
	mkdir -p $(RECORD)
	{ $(generated); for corner in tt ss ff; do for temp in -40 125; do \
	  echo "# bench/ring_window.sp at $$corner, $$temp C"; \
	  $(RUN_DECK) bench/ring_window.sp $$corner --temp $$temp \
	    --out build/runs/ring_window/$${corner}_$$temp \
	    || echo "bench/ring_window.sp failed at $$corner, $$temp C"; \
	done; done; } | tee $(RECORD)/ring_window.txt

# ring hold and start on the extracted ring, both temperature ends of every corner
ring-hold ring-start: build
	mkdir -p $(RECORD)
	deck=bench/$(subst -,_,$@).sp; \
	{ $(generated); for corner in tt ss ff; do for temp in -40 125; do \
	  echo "# $$deck at $$corner, $$temp C, extracted ring"; \
	  $(RUN_DECK) $$deck $$corner --temp $$temp \
	    --out build/runs/$(subst -,_,$@)/$${corner}_$$temp \
	    || echo "$$deck failed at $$corner, $$temp C"; \
	done; done; } | tee $(RECORD)/$(subst -,_,$@).txt

# ring at the window's ends and on the bench rail, on both of Magic's extractions
# The configurations are made from signoff/tutrin_ring.toml here, because CI runs
# every configuration in signoff/. On KLU a resistive run takes about 2.5
# CPU-minutes for each 100 ns simulated.
RING_RC_RECORD ?= $(RECORD)/ring_rc.txt
RING_RC_JOBS   ?= 2

build/ring_c.toml build/ring_rc.toml: build/ring_%.toml: signoff/tutrin_ring.toml tutrin/ringrc.py
	mkdir -p build
	$(PYTHON) -m tutrin.ringrc config $* $@
	signoff validate $@

ring-rc: build build/ring_c.toml build/ring_rc.toml
	mkdir -p $(RECORD)
	$(PYTHON) -m tutrin.ringrc run $(RING_RC_RECORD) --folder build/runs/ring_rc --jobs $(RING_RC_JOBS)

# current of every rail, strap and cut of the drawn ring against the tech LEF,
# running and held at ff, -40 C, 1.56 V, band 31, from the drawn GDS
# The deck reads each device's current by its schematic instance, which the
# flat extracted netlist does not keep, so it runs on the schematic.
ring-ratings: build
	$(RUN_DECK) bench/ring_currents.sp ff --schematic --out build/runs/ring_currents
	$(PYTHON) -m tutrin.ratings build/runs/ring_currents/run.log build/gds/tutrin_ring.gds \
	  build/gds/tutrin_ring.places.json doc/ring_ratings.rst

# ring bench and lock window at ss and ff with the ring as Magic's resistive
# extraction, on KLU; the characterisation's runs without the ring keep the
# default solver, because KLU breaks .noise
RC_CORNERS := ss ff
RC_BENCHES ?= ring rc_plant

build/tutrin_rc.toml: signoff/tutrin.toml tutrin/rcloop.py
	mkdir -p build
	$(PYTHON) -m tutrin.rcloop config $@
	signoff validate $@

rc-loop: build build/tutrin_rc.toml
	mkdir -p $(RECORD) build/runs
	for corner in $(RC_CORNERS); do for bench in $(RC_BENCHES); do \
	  git describe --always --dirty > build/runs/rc_$${bench}_$$corner.commit; \
	  signoff sim build/tutrin_rc.toml $$bench --corner $$corner -j 2 \
	    --out build/runs/rc_$${bench}_$$corner > build/runs/rc_$${bench}_$$corner.log 2>&1 & \
	done; done; wait
	{ $(generated); echo "# ring as Magic's resistive extraction (build/tutrin_rc.toml), KLU solver"; \
	  for corner in $(RC_CORNERS); do for bench in ring rc_plant; do \
	    echo "# $$bench bench at $$corner, run on commit $$(cat build/runs/rc_$${bench}_$$corner.commit 2>/dev/null || echo unknown)"; \
	    grep -hE "^(rcloop: (window|ring|divider)|info: |[a-z_0-9]+ = )" \
	      build/runs/rc_$${bench}_$$corner/spec/$$bench/*/command.log 2>/dev/null || true; \
	    grep -E "^(row|$$bench )" build/runs/rc_$${bench}_$$corner.log \
	      || echo "$$bench bench at $$corner printed no figure"; \
	  done; done; } | tee $(RECORD)/rc_loop.txt

# both crossings of the ranges: slow and cold, fast and hot at low supply
dr7_deck  := preset
dr9_deck  := ring_start
dr7_name  := dr7_preset
dr9_name  := dr9_ring_start

dr7 dr9: build
	mkdir -p $(RECORD)
	deck=bench/$($@_deck).sp; \
	{ $(generated); echo "# $$deck, ss 1.71 V -40 C"; \
	  $(RUN_DECK) $$deck ss --temp -40 --vdd 1.71 || echo "$$deck failed"; \
	  echo "# $$deck, ff 1.71 V 125 C"; \
	  $(RUN_DECK) $$deck ff --temp 125 --vdd 1.71 || echo "$$deck failed"; } \
	  | tee $(RECORD)/$($@_name).txt

pfd window buffer bias lvshift: build
	mkdir -p $(RECORD)
	deck=bench/$@.sp; [ $@ = bias ] && deck=bench/bias_start.sp; \
	[ $@ = lvshift ] && deck=bench/lvshift_static.sp; \
	{ $(generated); for corner in tt ss ff; do echo "# $$deck at $$corner"; \
	  $(RUN_DECK) $$deck $$corner || echo "$$deck failed at $$corner"; done; } \
	  | tee $(RECORD)/$@.txt

# window thresholds at the crossings where each tap sits furthest from its
# typical place: ff, 125 C on the low supply and ss, -40 C on the high one
window-crossings: build
	mkdir -p $(RECORD)
	{ $(generated); for at in "ff 125 1.71" "ss -40 1.89"; do set -- $$at; \
	  echo "# bench/window.sp at $$1, $$2 C, $$3 V"; \
	  $(RUN_DECK) bench/window.sp $$1 --temp $$2 --vdd $$3 \
	    --out build/runs/window_crossings/$${1}_$$2 \
	    || echo "bench/window.sp failed at $$1, $$2 C, $$3 V"; \
	done; } | tee $(RECORD)/window_crossings.txt

# shortest benches of the bias, regulator, ring, window and PFD at the crossings
CROSS_DECKS := bias_start ring_start window pfd

crossings: build
	mkdir -p $(RECORD) build/runs
	{ echo "# generated by make crossings; do not edit"; \
	  for at in "ss --at temp=-40" "ff --at temp=125 --at vdd=1.71"; do set -- $$at; \
	    echo "# regulator bench, $$*"; \
	    signoff sim signoff/tutrin.toml regulator --corner $$* -j 1 \
	      --out build/runs/cross_regulator_$$1 2>&1 | grep -E "^regulator|^row" \
	      || echo "regulator bench did not print at $$*"; \
	  done; \
	  for deck in $(CROSS_DECKS); do \
	    echo "# bench/$$deck.sp, ss 1.71 V -40 C"; \
	    $(RUN_DECK) bench/$$deck.sp ss --temp -40 --vdd 1.71 || echo "$$deck failed"; \
	    echo "# bench/$$deck.sp, ff 1.71 V 125 C"; \
	    $(RUN_DECK) bench/$$deck.sp ff --temp 125 --vdd 1.71 || echo "$$deck failed"; \
	  done; \
	  for deck in regulator $(CROSS_DECKS); do \
	    echo "# bench/$$deck.sp, ss devices with low passives"; \
	    $(RUN_DECK) bench/$$deck.sp ss --passives low || echo "$$deck failed"; \
	    echo "# bench/$$deck.sp, ff devices with high passives"; \
	    $(RUN_DECK) bench/$$deck.sp ff --passives high || echo "$$deck failed"; \
	  done; } | tee $(RECORD)/crossings.txt

# supply bench at the cold crossing, where the window floor is worst
supply-cold: build
	mkdir -p $(RECORD)
	{ echo "# generated by make supply-cold; do not edit"; \
	  signoff sim signoff/tutrin.toml supply --corner ss --at temp=-40 -j 1 \
	    --out build/runs/supply_cold > build/runs/supply_cold.log 2>&1; \
	  grep -hvE "^sweep band" build/runs/supply_cold/spec/supply/*/command.log \
	    || echo "no supply bench output"; } | tee $(RECORD)/supply_cold.txt

# divider, output buffer, level shifter and charge pump at the same crossings
IO_DECKS := buffer lvshift_static lvshift_duty cp

crossings-io: build
	mkdir -p $(RECORD) build/runs
	TIMEFORMAT='# CPU %U s'; \
	{ $(generated); \
	  for at in "ss --at temp=-40" "ff --at temp=125 --at vdd=1.71"; do set -- $$at; \
	    echo "# divider bench, $$*"; \
	    { time signoff sim signoff/tutrin.toml divider --corner $$* -j 1 \
	        --out build/runs/cross_divider_$$1 2>&1 | grep -E "^divider|^row" \
	        || echo "divider bench failed at $$*"; } 2>&1; \
	  done; \
	  for deck in divider $(IO_DECKS); do \
	    for at in "ss --temp -40 --vdd 1.71" "ff --temp 125 --vdd 1.71" \
	              "ss --passives low" "ff --passives high"; do set -- $$at; \
	      [ $$deck = divider ] && [ $$2 != --passives ] && continue; \
	      echo "# bench/$$deck.sp, $$*"; \
	      { time $(RUN_DECK) bench/$$deck.sp $$* || echo "$$deck failed at $$*"; } 2>&1; \
	    done; \
	  done; } | tee $(RECORD)/crossings_divider_buffer.txt

regulator-stability regulator-noise: build
	mkdir -p $(RECORD)
	run=$(subst regulator-,,$@); \
	{ echo "# generated by make $@ from bench/regulator_loop.py $$run; do not edit"; \
	  $(PYTHON) bench/regulator_loop.py $$run --out build/runs/regulator_$$run \
	    || echo "regulator_loop.py $$run failed"; } \
	  | tee $(RECORD)/regulator_$$run.txt

# ------------------------------------------------------------------------------
# Characterised plants for the logic bench, and their recorded figures
# ------------------------------------------------------------------------------
# whole transistor loop from the preset, failures recorded too
LOOP_CORNERS ?= tt ss ff

# The model bench writes each plant before it runs the model, so a model
# failure still leaves a plant; a missing plant fails the target. Corners may
# run two at a time (make -j2 plants), each in its own folder.
PLANT_CORNERS := tt ss ff

plants: $(addprefix plant-,$(PLANT_CORNERS))
	mkdir -p $(RECORD)
	{ echo "# generated by make plants: the model bench through signoff sim at each corner"; \
	  cat $(foreach corner,$(PLANT_CORNERS),build/plants/$(corner).record); } \
	  > $(RECORD)/characterisation.txt
	{ echo "# generated by make plants: python3 -m tutrin.characterise noise tests/cases/plant_ss.json"; \
	  $(PYTHON) -m tutrin.characterise noise tests/cases/plant_ss.json; } > $(RECORD)/noise_ss.txt

$(addprefix plant-,$(PLANT_CORNERS)): plant-%: build
	mkdir -p tests/cases build/plants
	rm -f tests/cases/plant_$*.json
	start=$$(date +%s); \
	TUTRIN_PLANT_DIR=tests/cases signoff sim signoff/tutrin.toml model --corner $* -j 1 \
	  --out build/plants/$* > build/plants/$*.log 2>&1 || true; \
	test -s tests/cases/plant_$*.json || \
	  { echo "no plant at $*: see build/plants/$*.log"; exit 1; }; \
	{ echo "# model bench at $*, $$(( $$(date +%s) - start )) s wall"; \
	  grep -E "^modelbench: |^info: |^[a-z_0-9]+ = " build/plants/$*/spec/model/$*/command.log; \
	  grep -E "^row " build/plants/$*.log || true; } > build/plants/$*.record
	cat build/plants/$*.record

loop-full: build
	mkdir -p $(RECORD) build/runs
	for corner in $(LOOP_CORNERS); do \
	  { TUTRIN_LOOP=whole signoff sim signoff/tutrin.toml loop --corner $$corner \
	      --out build/runs/loop_full_$$corner > build/runs/loop_full_$$corner.log 2>&1 || true; \
	    { echo "# whole transistor loop at $$corner"; \
	      cat build/runs/loop_full_$$corner/spec/loop/$$corner/command.log \
	        build/runs/loop_full_$$corner.log || echo "no figures at $$corner"; } \
	      > $(RECORD)/loop_full_$$corner.txt; } & \
	done; wait
	cat $(patsubst %,$(RECORD)/loop_full_%.txt,$(LOOP_CORNERS))

# loop bench at typical with its own and with every time step halved, side by side
STEP_SCALES := 1 0.5

loop-step: build
	mkdir -p $(RECORD) build/runs
	for scale in $(STEP_SCALES); do \
	  TUTRIN_STEP_SCALE=$$scale signoff sim signoff/tutrin.toml loop --corner tt -j 1 \
	    --out build/runs/loop_step_$$scale > build/runs/loop_step_$$scale.log 2>&1 & \
	done; wait
	{ $(generated); for scale in $(STEP_SCALES); do \
	    echo "# loop bench at tt, every time step scaled by $$scale"; \
	    cat build/runs/loop_step_$$scale/spec/loop/tt/command.log build/runs/loop_step_$$scale.log \
	      || echo "no figures"; \
	  done; } | tee $(RECORD)/loop_step.txt

# loop bench at every corner, side by side, with its settling, fit and step lines
LOOP_RUNS ?= build/runs/loop_measures

loop-measures: build
	mkdir -p $(RECORD) $(LOOP_RUNS)
	git describe --always --dirty > $(LOOP_RUNS)/commit
	for corner in tt ss ff; do \
	  signoff sim signoff/tutrin.toml loop --corner $$corner -j 1 \
	    --out $(LOOP_RUNS)/$$corner > $(LOOP_RUNS)/$$corner.log 2>&1 & \
	done; wait
	$(MAKE) --no-print-directory loop-measures-record

loop-measures-record:
	{ echo "# generated by make loop-measures; do not edit by hand"; \
	  echo "# signoff sim signoff/tutrin.toml loop --corner C -j 1, run on commit $$(cat $(LOOP_RUNS)/commit)"; \
	  for corner in tt ss ff; do echo "# $$corner"; \
	    grep -hE "^([a-z_0-9]+ = |loopbench: (settling run, cycle|slowest|transistor: (transistor run, cycle|filter let go)|transistor_step: filter let go|transistor step response|model step response))" \
	      $(LOOP_RUNS)/$$corner/spec/loop/$$corner/command.log || echo "no figures"; \
	    grep -E "^row " $(LOOP_RUNS)/$$corner.log || true; \
	  done; } | tee $(RECORD)/loop_measures.txt

# held transistor ring of the loop bench's transistor run at two time steps, two
# tolerances and two deck stop times, HELD_JOBS runs at a time, from the filter
# voltages of a settling run at typical
HELD_START  ?= 26,1.20712,1.20710,1.20717
HELD_SCALES := 1 0.5
HELD_STOPS  := 5.325e-6 6.325e-6
HELD_JOBS   ?= 3

loop-held: build
	mkdir -p $(RECORD) build/runs
	for stop in $(HELD_STOPS); do for reltol in default 1e-4; do for scale in $(HELD_SCALES); do \
	  TUTRIN_LOOP=held TUTRIN_HELD_START=$(HELD_START) TUTRIN_STEP_SCALE=$$scale \
	  TUTRIN_RELTOL=$$reltol TUTRIN_HELD_STOP=$$stop \
	  signoff sim signoff/tutrin.toml loop --corner tt -j 1 \
	    --out build/runs/loop_held_$${stop}_$${reltol}_$$scale \
	    > build/runs/loop_held_$${stop}_$${reltol}_$$scale.log 2>&1 & \
	  while [ $$(jobs -r | wc -l) -ge $(HELD_JOBS) ]; do sleep 5; done; \
	done; done; done; wait
	{ $(generated); echo "# held ring at tt, band and filter voltages $(HELD_START), commit $$(git rev-parse --short HEAD)"; \
	  for stop in $(HELD_STOPS); do for reltol in default 1e-4; do for scale in $(HELD_SCALES); do \
	    echo "# deck stop $$stop s, reltol $$reltol, step scale $$scale"; \
	    grep -hE "^loopbench: (time steps|held ring)|^(held_ring_mhz|cpu_s) = " \
	      build/runs/loop_held_$${stop}_$${reltol}_$$scale/spec/loop/tt/command.log || echo "no figures"; \
	  done; done; done; } | tee $(RECORD)/loop_held.txt

clean:
	rm -rf build
