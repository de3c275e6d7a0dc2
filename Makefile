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

.PHONY: all build venv lock test unit signoff pending clean \
        tuning runs dr3 dr5 dr7 dr9 pfd window buffer bias synth logic plants \
        $(addprefix plant-,tt ss ff) loop-full loop-step

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

venv: $(VENV)/.stamp

$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: venv
	@for cell in $(CELLS); do test -s spice/tutrin_$$cell.spice || \
	  { echo "missing spice/tutrin_$$cell.spice"; exit 1; }; done
	@for config in $(CONFIGS); do signoff validate $$config; done
	$(PYTHON) -m compileall -q tutrin bench
	mkdir -p build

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

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log || status=1; \
	  $(PYTHON) -m tutrin.cputime build/signoff/$$name || status=1; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------

runs: dr3 dr5 dr7 dr9 pfd window buffer bias

dr3: build
	mkdir -p $(RECORD) build/runs
	for offset in 5 -5; do \
	  TUTRIN_PRESET_OFFSET_MV=$$offset signoff sim signoff/tutrin.toml loop --corner ss \
	    --out build/runs/dr3_$$offset > build/runs/dr3_$$offset.log 2>&1 & \
	done; wait
	for offset in 5 -5; do echo "# loop bench at ss, preset moved by $$offset mV"; \
	  grep -E "^loop ss:" build/runs/dr3_$$offset.log \
	    || echo "no figures: see build/runs/dr3_$$offset.log"; \
	done | tee $(RECORD)/dr3_preset_offset.txt

dr5: build
	mkdir -p $(RECORD)
	{ for corner in tt ss ff; do echo "# cp.sp at $$corner"; \
	  $(RUN_DECK) bench/cp.sp $$corner || echo "cp.sp failed at $$corner"; done; } \
	  | tee $(RECORD)/dr5_charge_pump.txt

# both crossings of the ranges: slow and cold, fast and hot at low supply
dr7_deck := preset
dr9_deck := ring_start
dr7_name := dr7_preset
dr9_name := dr9_ring_start

dr7 dr9: build
	mkdir -p $(RECORD)
	deck=bench/$($@_deck).sp; \
	{ echo "# $$deck, ss 1.71 V -40 C"; \
	  $(RUN_DECK) $$deck ss --temp -40 --vdd 1.71 || echo "$$deck failed"; \
	  echo "# $$deck, ff 1.71 V 125 C"; \
	  $(RUN_DECK) $$deck ff --temp 125 --vdd 1.71 || echo "$$deck failed"; } \
	  | tee $(RECORD)/$($@_name).txt

pfd window buffer bias: build
	mkdir -p $(RECORD)
	deck=bench/$@.sp; [ $@ = bias ] && deck=bench/bias_start.sp; \
	{ for corner in tt ss ff; do echo "# $$deck at $$corner"; \
	  $(RUN_DECK) $$deck $$corner || echo "$$deck failed at $$corner"; done; } \
	  | tee $(RECORD)/$@.txt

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

# loop bench at typical with every time step halved
loop-step: build
	mkdir -p $(RECORD) build/runs
	TUTRIN_STEP_SCALE=0.5 signoff sim signoff/tutrin.toml loop --corner tt \
	  --out build/runs/loop_step > build/runs/loop_step.log 2>&1 || true
	{ echo "# loop bench at tt, every time step halved"; \
	  cat build/runs/loop_step/spec/loop/tt/command.log build/runs/loop_step.log \
	    || echo "no figures"; } | tee $(RECORD)/loop_step.txt

clean:
	rm -rf build
