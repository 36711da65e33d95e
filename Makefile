PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := build/venv
BIN := $(VENV)/bin
RUN := $(BIN)/python -m pewter_arcs.cli
CORNER := tt
FLAVOUR := R
SAMPLE_CELLS := DFFHQNx2 DFFLQNx1 DHLx1 SDFHx1 ICGx1
LIB_CELLS := DFFHQNx2 DFFLQNx1 DHLx1 SDFHx1 ICGx1 DFFASRHQNx1
SAMPLE_LIB := build/lib/pewter_asap7_$(FLAVOUR)_$(CORNER)_sample.lib
SPLIT_LIB := build/lib/pewter_asap7_$(FLAVOUR)_$(CORNER)_sample_split.lib
WINDOW_LIB := build/lib/pewter_asap7_$(FLAVOUR)_$(CORNER)_sample_10_90.lib
SETTINGS := --flavour $(FLAVOUR) --corner $(CORNER)
# The sample writes a fixed list of constraint tables, on the kit's full grid, refined: each
# constraint kind, criterion and capturing clock edge of the sample's cells at least once, a
# scan pin's table without `when`, which holds the worst of its side states, and the clock gate's
# enable with its still output (the path check's setup report takes both its edges) and its
# clock's pulse that GCLK must follow.
SAMPLE_CONSTRAINTS := DFFHQNx2:setup_D_rise DFFHQNx2:setup_D_fall \
	DFFLQNx1:hold_D_rise DFFLQNx1:hold_D_fall \
	DHLx1:setup_D_rise DHLx1:setup_D_fall DHLx1:hold_D_rise DHLx1:hold_D_fall \
	DFFHQNx2:pulse_CLK_rise_when_D=1 DFFHQNx2:pulse_CLK_fall_when_D=1 \
	DFFLQNx1:pulse_CLK_rise_when_D=0 DFFLQNx1:pulse_CLK_fall_when_D=0 \
	DHLx1:pulse_CLK_rise_when_D=1 SDFHx1:setup_SI_rise \
	ICGx1:setup_ENA_rise_when_SE=0 ICGx1:setup_ENA_fall_when_SE=0 ICGx1:hold_ENA_rise_when_SE=0 \
	ICGx1:pulse_CLK_rise_when_ENA_+_SE
SAMPLE_SETTINGS := $(SETTINGS) --constraint-tables $(SAMPLE_CONSTRAINTS)
EVENTS = $(foreach cell,$(SAMPLE_CELLS),build/data/$(cell)_ASAP7_75t_$(FLAVOUR)_$(CORNER)$(1)_events.csv)

.PHONY: install test sample sample-build check-workers check-constraints energy-libs split-lib check-energy check-events energy-vs-kit \
	energy-reports step-report constraints-report check-map check-paths lib report-arcs bench clean

$(BIN)/pewter-arcs: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

install: $(BIN)/pewter-arcs

test: install
	$(BIN)/python -m pytest -q

# CI builds the sample here and compares it with the committed copy
sample-build: install
	$(RUN) characterise $(SAMPLE_CELLS) $(SAMPLE_SETTINGS) --output $(SAMPLE_LIB) --made-by "make sample"

# The sample again with one worker, from the same run folders: a deck that depended on the order
# in which pool jobs end would be a new run and a different file.
ONE_WORKER_LIB := build/lib/pewter_asap7_$(FLAVOUR)_$(CORNER)_sample_one_worker.lib
check-workers:
	$(RUN) characterise $(SAMPLE_CELLS) $(SAMPLE_SETTINGS) --workers 1 --output $(ONE_WORKER_LIB) \
	  --made-by "make sample"
	cmp $(SAMPLE_LIB) $(ONE_WORKER_LIB)
	@echo "workers: PASS, the sample with one worker is byte-equal"

# the committed sample: both split settings and the event data of the sample cells
sample: sample-build split-lib
	cp $(SAMPLE_LIB) lib/pewter_asap7_$(FLAVOUR)_$(CORNER)_sample.lib
	cp $(SPLIT_LIB) lib/pewter_asap7_$(FLAVOUR)_$(CORNER)_sample_split.lib
	$(RUN) join-events lib/pewter_asap7_$(FLAVOUR)_$(CORNER)_sample_events.csv $(call EVENTS,)

# Energy tables of both split settings, remade from the cached runs. These targets take the
# installed venv as it is, because signoff's planted faults run them in a copy of the project,
# where a reinstall would reach the network.
energy-libs: split-lib
	$(RUN) characterise $(SAMPLE_CELLS) $(SAMPLE_SETTINGS) --output $(SAMPLE_LIB) --made-by "make sample"

split-lib:
	$(RUN) characterise $(SAMPLE_CELLS) $(SAMPLE_SETTINGS) --split-model --output $(SPLIT_LIB) \
	  --made-by "make sample"

# the constraint gate on the sample, which must hold every table of its fixed list
check-constraints:
	$(RUN) check constraints $(SAMPLE_LIB) $(SETTINGS) --tables $(SAMPLE_CONSTRAINTS)

check-energy:
	$(RUN) check energy $(SETTINGS) --library $(SAMPLE_LIB) --library $(SPLIT_LIB)

check-events:
	$(RUN) check events $(SETTINGS) $(addprefix --events ,$(call EVENTS,)) \
	  --library $(SAMPLE_LIB) --library $(SPLIT_LIB)

energy-vs-kit:
	$(RUN) check energy-vs-kit $(SETTINGS) --library $(SAMPLE_LIB) \
	  $(addprefix --events ,$(call EVENTS,)) --plot build/reports/energy_vs_kit.png

# committed reports of the energy checks and of the two windows
energy-reports: sample-build energy-libs
	$(RUN) characterise $(SAMPLE_CELLS) $(SAMPLE_SETTINGS) --window 10-90 --output $(WINDOW_LIB) \
	  --made-by "make energy-reports"
	$(RUN) check energy $(SETTINGS) --library $(SAMPLE_LIB) --library $(SPLIT_LIB) \
	  --report reports/energy_replay.md
	$(RUN) check energy-vs-kit $(SETTINGS) --library $(SAMPLE_LIB) \
	  $(addprefix --events ,$(call EVENTS,)) --report reports/energy_vs_kit.md \
	  --plot build/reports/energy_vs_kit.png
	$(BIN)/python bench/kit_energy_event.py $(SETTINGS) --library $(SAMPLE_LIB) \
	  --events build/data/DHLx1_ASAP7_75t_$(FLAVOUR)_$(CORNER)_events.csv --node n_m2_d --node n_m3_d \
	  --report reports/energy_vs_kit.md
	$(RUN) report-window --full $(call EVENTS,) --windowed $(call EVENTS,_10_90) \
	  --output reports/energy_window.md

# a small design mapped by Yosys, and whole timed paths, on the sample
check-map:
	$(RUN) check map $(SAMPLE_LIB) $(SETTINGS) --cells $(SAMPLE_CELLS)

check-paths:
	$(RUN) check paths $(SAMPLE_LIB) $(SETTINGS) --build build/paths

constraints-report: install
	$(RUN) report-constraints $(SAMPLE_LIB) $(SETTINGS) --output reports/constraints_vs_kit.md

# step settings of each deck kind against fine-step runs, outside CI
step-report: install
	$(RUN) check steps $(SAMPLE_CELLS) $(SETTINGS) --report reports/step_settings.md

lib: install
	$(RUN) characterise $(LIB_CELLS) $(SETTINGS) --heavy-load-constraints --made-by "make lib"
	$(RUN) report-history $(LIB_CELLS) $(SETTINGS) --report reports/energy_history.md
	$(RUN) check constraints build/lib/pewter_asap7_$(FLAVOUR)_$(CORNER).lib $(SETTINGS) \
	  --report reports/constraint_gate_lib.md
	$(RUN) report-constraints build/lib/pewter_asap7_$(FLAVOUR)_$(CORNER).lib $(SETTINGS) \
	  --output reports/constraints_vs_kit_lib.md
	$(RUN) check map build/lib/pewter_asap7_$(FLAVOUR)_$(CORNER).lib $(SETTINGS) --cells $(LIB_CELLS)

report-arcs: install
	$(RUN) report-arcs $(LIB_CELLS) --flavour $(FLAVOUR)

bench: install
	$(BIN)/python bench/delay_points.py
	$(BIN)/python bench/searches.py

clean:
	rm -rf build/runs build/lib build/data build/discover build/cells build/reports
