PYTHON ?= python3
CONFIG := signoff/gavel_hold.toml
BENCH ?= pause
REDUCED := cp slicer envelope
CORNER ?= tt

.PHONY: all setup test signoff sim model plots datasheet crossings clean layout extract

all: signoff

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# Whole sign-off: every bench at every corner, then the pending list.
signoff: setup layout extract
	signoff run signoff/cp.toml
	signoff run signoff/vco.toml
	signoff run signoff/slicer.toml
	signoff run signoff/envelope.toml
	signoff run $(CONFIG)
	@echo "pending:"; cat signoff/pending

# One bench at one corner while designing, no mismatch samples.
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# The model bench alone at the three corners: block runs, the model in
# Icarus, and the transistor runs it is held to.
model:
	signoff sim $(CONFIG) model

clean:
	rm -rf build spec

# Datasheet plots from the runs that `make signoff` leaves behind.
LOCK_RUN ?= build/signoff/gavel_hold/spec/pause/tt_amp_1.5
PAUSE_RUN ?= build/signoff/gavel_hold/spec/pause/ss_cold_amp_1.5
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(LOCK_RUN) $(PAUSE_RUN)

# doc/datasheet.md and its plots from a sign-off's runs. MODEL_RUN names a
# separate `signoff sim` run of the model bench while BUILD has none.
BUILD ?= build/signoff
MODEL_RUN ?=
datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/datasheet.py $(BUILD) $(if $(MODEL_RUN),--model $(MODEL_RUN))

# Block benches and one pause run at the corner crossings outside CI, into
# doc/crossings.md.
JOBS ?= 4
crossings:
	$(PYTHON) doc/crossings.py $(JOBS)

# Layouts of the drawn blocks, into build/gds.
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout
layout:
	$(PYTHON_EXE) layout/cp.py
	$(PYTHON_EXE) layout/vco.py
	$(PYTHON_EXE) layout/slicer.py
	$(PYTHON_EXE) layout/envelope.py

# The drawn blocks' Magic extractions, reduced for the whole circuit. Apart
# from layout, so that a layout fault that LVS must catch still builds.
extract:
	for cell in $(REDUCED); do \
	  signoff extract signoff/$$cell.toml $$cell && \
	  $(PYTHON) layout/reduce.py build/extracted/$$cell.spice build/extracted/$$cell.reduced.spice || exit 1; \
	done
