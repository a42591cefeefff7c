# DRAT make targets
VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed
MACRO ?= sky130_sram_1kbyte_1rw1r_32x256_8
CORNER ?= tt_025C_1v80

.PHONY: characterize cut replay stage-replay behaviour test signoff

# Create the virtual environment on first use
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $(STAMP)

characterize: $(STAMP)
	$(PYTHON) -m drat.cli characterize --macro $(MACRO) --corner $(CORNER)

cut: $(STAMP)
	$(PYTHON) -m drat.cli cut --macro $(MACRO) --corner $(CORNER)

# Replay decks on the full macro and the read cut, then both comparisons
replay: $(STAMP)
	$(PYTHON) -m drat.cli replay --netlist full --macro $(MACRO) --corner $(CORNER)
	$(PYTHON) -m drat.cli replay --netlist cut --macro $(MACRO) --corner $(CORNER)
	$(PYTHON) -m drat.cli replay-check --macro $(MACRO) --corner $(CORNER)

# Cut against the full macro only, on the full-macro results already written by make replay
stage-replay: $(STAMP)
	$(PYTHON) -m drat.cli replay --netlist cut --macro $(MACRO) --corner $(CORNER)
	$(PYTHON) -m drat.cli replay-check --stages-only --macro $(MACRO) --corner $(CORNER)

# One read with the read path saved, on both netlists, for the read-behaviour report
behaviour: $(STAMP)
	$(PYTHON) -m drat.cli behaviour --netlist full --macro $(MACRO) --corner $(CORNER)
	$(PYTHON) -m drat.cli behaviour --netlist cut --macro $(MACRO) --corner $(CORNER)

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/drat.toml
