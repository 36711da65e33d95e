PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := build/venv
BIN := $(VENV)/bin
CORNER := tt
FLAVOUR := R
SAMPLE_CELLS := DFFHQNx2
LIB_CELLS := DFFHQNx2
SAMPLE_LIB := build/lib/pewter_asap7_$(FLAVOUR)_$(CORNER)_sample.lib

.PHONY: install test sample sample-build lib report-arcs bench clean

$(BIN)/pewter-arcs: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

install: $(BIN)/pewter-arcs

test: install
	$(BIN)/python -m pytest -q

# CI builds the sample here and compares it with the committed copy
sample-build: install
	$(BIN)/pewter-arcs characterise $(SAMPLE_CELLS) --flavour $(FLAVOUR) --corner $(CORNER) \
	  --output $(SAMPLE_LIB) --made-by "make sample"

sample: sample-build
	cp $(SAMPLE_LIB) lib/pewter_asap7_$(FLAVOUR)_$(CORNER)_sample.lib

lib: install
	$(BIN)/pewter-arcs characterise $(LIB_CELLS) --flavour $(FLAVOUR) --corner $(CORNER) \
	  --made-by "make lib"

report-arcs: install
	$(BIN)/pewter-arcs report-arcs $(LIB_CELLS) --flavour $(FLAVOUR)

bench: install
	$(BIN)/python bench/delay_points.py

clean:
	rm -rf build/runs build/lib build/data build/discover build/cells build/reports
