# Hairline-Clock: the README's two commands and the pieces behind them.
#   make main    the transistor loop at the typical corner, its figures and the rows' table
#   make test    what CI runs: the project's tests, then the sign-off, then the open items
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

.PHONY: main test pytest signoff report table rtl power plots clean

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

main: $(VENV)/installed
	signoff sim $(CONFIG) loop --corner $(TT)
	cat build/signoff/hairline.sim.loop/spec/table.md
	$(PYTHON) -m report.plots lock

test: $(VENV)/installed pytest
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(PYTHON) -m report.ci_report; exit $$status

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

report: $(VENV)/installed
	$(PYTHON) -m report.ci_report

# README.md's results table, from the last `signoff run` (make test)
table: $(VENV)/installed
	$(PYTHON) -m report.results_table

# Pieces, while designing
rtl: $(VENV)/installed
	$(PYTHON) -m benches.rtl_bench

power: $(VENV)/installed
	$(PYTHON) -m benches.logic_power

plots: $(VENV)/installed
	$(PYTHON) -m report.plots all

clean:
	rm -rf build
