# Hairline-Clock: the README's two commands and the pieces behind them.
#   make main           the whole transistor loop at the typical corner (41 cycles after release), its figures,
#                       with the oscillator core extracted from its layout (make extract)
#   make loop-corners   the same at the other three corners
#   make test           what CI runs: the drawn core's GDS, the project's tests, then the sign-off, then the open items
SHELL  := bash
# Each target sets itself up: the pinned Python packages go into .venv (made on first use, and again when
# requirements.txt changes), whose bin/ comes first on PATH for every recipe and for the commands that signoff
# starts (python3 -m benches....).
VENV   := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
CONFIG := signoff/hairline.toml
# every configuration in signoff/ (the limits files are included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT     := tt_027C_1v80
OTHER_CORNERS := ss_125C_1v71 ss_n40C_1v71 ff_n40C_1v89
# the whole transistor loop: every analog block and the logic, 41 cycles after release (benches/loop.py);
# outside the sign-off (8.4-9.8 minutes a corner, 2026-12-21), each run's figures or failure in build/loop_record/CORNER.txt
WHOLE_LOOP = $(PYTHON) -m benches.loop --cycles 41 --record build/loop_record/$$corner.txt

.PHONY: main loop-corners test pytest layout extract signoff report table rtl power plots clean

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

main: $(VENV)/installed extract
	corner=$(TT); HC_CORNER=$$corner $(WHOLE_LOOP); status=$$?; cat build/loop_record/$$corner.txt; exit $$status

loop-corners: $(VENV)/installed extract
	status=0; for corner in $(OTHER_CORNERS); do \
	  HC_CORNER=$$corner $(WHOLE_LOOP) || status=1; cat build/loop_record/$$corner.txt; done; exit $$status

test: $(VENV)/installed layout pytest
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(PYTHON) -m report.ci_report; exit $$status

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

report: $(VENV)/installed
	$(PYTHON) -m report.ci_report

# README.md's results table, from the last `signoff run` (make test)
table: $(VENV)/installed
	$(PYTHON) -m report.results_table

# the drawn oscillator core (signoff/hairline_core.toml reads it): layout/hc_osc_core.py draws it with klayout.db,
# run by the Python that has the klayout module (PYTHON_EXE), in about a second; the GDS is never committed
layout:
	@test -n "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE (a Python with the klayout module) is not set" >&2; exit 1; }
	$(PYTHON_EXE) layout/hc_osc_core.py build/gds/hc_osc_core.gds

# the drawn core's extraction (capacitance only) in build/extracted/, as the sign-off simulates it: runs by hand
# (make main, make loop-corners, a bench by hand) take it in place of the schematic while it is newer than the
# core's schematic and layout script (benches/deck.py, drawn_netlist)
extract: layout
	signoff extract signoff/hairline_core.toml hc_osc_core

# Pieces, while designing
rtl: $(VENV)/installed
	$(PYTHON) -m benches.rtl_bench

power: $(VENV)/installed
	$(PYTHON) -m benches.logic_power

# the lock plot (doc/lock_tt.png) from the last settle and loop runs at tt
plots: $(VENV)/installed
	$(PYTHON) -m report.plots all

clean:
	rm -rf build
