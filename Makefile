# Hairline-Clock: the README's two commands and the pieces behind them.
#   make main    the transistor loop at the typical corner, its figures and the rows' table
#   make test    what CI runs: the project's tests, then the sign-off, then the open items
SHELL  := bash
PYTHON ?= python3
CONFIG := signoff/hairline.toml
# every configuration in signoff/ (the limits files are included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT     := tt_027C_1v80

.PHONY: main test pytest signoff report table rtl power plots clean

main:
	signoff sim $(CONFIG) loop --corner $(TT)
	cat build/signoff/hairline.sim.loop/spec/table.md
	$(PYTHON) -m report.plots lock

test: pytest
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(PYTHON) -m report.ci_report; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

report:
	$(PYTHON) -m report.ci_report

# README.md's results table, from the last `signoff run` (make test)
table:
	$(PYTHON) -m report.results_table

# Pieces, while designing
rtl:
	$(PYTHON) -m benches.rtl_bench

power:
	$(PYTHON) -m benches.logic_power

plots:
	$(PYTHON) -m report.plots all

clean:
	rm -rf build
