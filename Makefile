# Hairline-Clock: the README's two commands and the pieces behind them.
#   make main    the transistor loop at the typical corner, its figures and the rows' table
#   make test    what CI runs: the project's tests, then the sign-off, then the open items
SHELL  := bash
PYTHON ?= python3
CONFIG := signoff/hairline.toml
TT     := tt_027C_1v80

.PHONY: main test pytest signoff report table rtl power plots clean

main:
	signoff sim $(CONFIG) loop --corner $(TT)
	cat build/signoff/hairline.sim.loop/spec/table.md
	$(PYTHON) -m model.plots lock

test: pytest
	signoff run $(CONFIG); status=$$?; $(PYTHON) -m model.ci_report; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

report:
	$(PYTHON) -m model.ci_report

# README.md's results table, from the last `signoff run` (make test)
table:
	$(PYTHON) -m model.results_table

# Pieces, while designing
rtl:
	$(PYTHON) -m model.rtl_bench

power:
	$(PYTHON) -m model.logic_power

plots:
	$(PYTHON) -m model.plots all

clean:
	rm -rf build
