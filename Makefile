# DRAT make targets
VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed
MACRO ?= sky130_sram_1kbyte_1rw1r_32x256_8
CORNER ?= tt_025C_1v80
CONSTRAINT_GRID ?= full
TARGET := --macro $(MACRO) --corner $(CORNER)

.PHONY: characterize constraints characterize-rest characterize-sample cut replay replay-full replay-cut replay-check constraint-replay stage-replay step-study history behaviour reference reuse-reference sample-check limit-check kit-check test signoff

# Create the virtual environment on first use
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $(STAMP)

# CONSTRAINT_GRID=kit searches setup and hold at the kit's indices alone, as the committed tt and ss searches do
characterize: $(STAMP)
	$(PYTHON) -m drat.cli characterize $(TARGET) --constraint-grid $(CONSTRAINT_GRID)

# Setup and hold alone, then the rest of the characterisation on that search, as CI runs the rest
constraints: $(STAMP)
	$(PYTHON) -m drat.cli constraints $(TARGET) --constraint-grid $(CONSTRAINT_GRID)

characterize-rest: $(STAMP)
	$(PYTHON) -m drat.cli characterize $(TARGET) --constraint-grid $(CONSTRAINT_GRID) --reuse-constraints

# CI's read stage: the committed read tables, with the first piece of the decks of SAMPLE_SLEWS run again against
# them
SAMPLE_SLEWS ?= 0.04
characterize-sample: $(STAMP)
	$(PYTHON) -m drat.cli characterize $(TARGET) --constraint-grid $(CONSTRAINT_GRID) --reuse-constraints --reuse-read \
		--sample-slews $(SAMPLE_SLEWS)

cut: $(STAMP)
	$(PYTHON) -m drat.cli cut $(TARGET)

# Every replay: read decks on the full macro and the read cut, the constraint replay, then the comparisons
replay: replay-full replay-cut constraint-replay replay-check

# The full macro's read deck does not depend on the characterisation, so CI starts it first
replay-full: $(STAMP)
	$(PYTHON) -m drat.cli replay --netlist full $(TARGET)

replay-cut: $(STAMP)
	$(PYTHON) -m drat.cli replay --netlist cut $(TARGET)

replay-check: $(STAMP)
	$(PYTHON) -m drat.cli replay-check $(TARGET)

# Every probe set's deck side by side, then the merge into replay/constraint.json
constraint-replay: $(STAMP)
	$(PYTHON) -m drat.cli constraint-replay $(TARGET) --constraint-grid $(CONSTRAINT_GRID)

# Cut against the full macro only, on the full-macro results already written by make replay, for the stages of the
# first FIRST_SLEWS measured cycles, which the cut's deck runs with the same history before it stops
FIRST_SLEWS ?= 1
stage-replay: $(STAMP)
	$(PYTHON) -m drat.cli replay --netlist cut $(TARGET) --first-slews $(FIRST_SLEWS)
	$(PYTHON) -m drat.cli replay-check --stages-only $(TARGET) --first-slews $(FIRST_SLEWS)

# The full-macro runs and the search of a corner, committed under reference/CORNER with the fingerprints of
# their decks; RESULTS=full.json takes the full-macro read deck alone
PROBE_SETS := constraint_setup_plus.json constraint_setup_minus.json constraint_hold_plus.json \
	constraint_hold_minus.json
RESULTS ?= full.json constraint.json $(PROBE_SETS) constraints.json read.json
reference: $(STAMP)
	$(PYTHON) -m drat.cli reference $(TARGET) --constraint-grid $(CONSTRAINT_GRID) --results $(RESULTS)

# The committed results of a corner, copied into the build for a run that does not simulate them again
reuse-reference: $(STAMP)
	$(PYTHON) -m drat.cli reference --place $(TARGET)

# The read cut's study deck under every transient setting against the finest step
step-study: $(STAMP)
	$(PYTHON) -m drat.cli step-study $(TARGET)

# Reads after and releases into every earlier and later cycle, on the read cut's grid and at the full macro's point
history: $(STAMP)
	$(PYTHON) -m drat.cli history --netlist cut $(TARGET)
	$(PYTHON) -m drat.cli history --netlist full $(TARGET)

# One read with the read path saved, on both netlists, for the read-behaviour report
behaviour: $(STAMP)
	$(PYTHON) -m drat.cli behaviour --netlist full $(TARGET)
	$(PYTHON) -m drat.cli behaviour --netlist cut $(TARGET)

# The written library against its committed sample in lib/, within 1 % or 2 ps
sample-check: $(STAMP)
	$(PYTHON) -m drat.cli sample-check $(TARGET)

# Every input's max_transition within the last slew index of each table that its slew indexes
limit-check: $(STAMP)
	$(PYTHON) -m drat.cli limit-check $(TARGET)

# Every table of the written library that the kit ships at the corner, median error at most 25 %
kit-check: $(STAMP)
	$(PYTHON) -m drat.cli kit-check $(TARGET)

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/drat.toml
