"""Writes tests/cases/rtl_corners.json: each corner's block figures that the rtl bench's plant needs.

The rtl bench closes its loops around a plant of the plan's loop equations at each corner's parameters:
the oscillator's tuning (f_low_ghz at band 0 and fine 0, f_high_ghz at band 63 and fine 127, and the fine
step k_dco_khz at 4.000 GHz), the TDC's step and span, and hc_tdc's number of stages. They are the last
sign-off run's figures, read from README.md's results table (its Run line names the run); n_tdc is read
from cells/hc_tdc.spice. Run it after a sign-off run has rewritten that table, and commit its output:

    python3 tests/rtl/make_corner_cases.py          # from the project's root
"""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
README = ROOT / "README.md"
OUT = ROOT / "tests" / "cases" / "rtl_corners.json"
CORNERS = ["tt_027C_1v80", "ss_125C_1v71", "ss_n40C_1v71", "ff_n40C_1v89"]
# (key in the case file, figure name in the results table)
FIGURES = [("f_low_ghz", "blocks.f_low_ghz"), ("f_high_ghz", "blocks.f_high_ghz"),
           ("k_dco_khz", "blocks.k_dco_khz"), ("tdc_step_ps", "tdc.step_ps"), ("tdc_span_ps", "tdc.span_ps")]


class CaseError(ValueError):
    """The results table or hc_tdc's stage count could not be read."""


def read_table(text):
    """{figure: {corner: value}} from the results table's rows (the figure is the row's second or first cell)."""
    block = re.search(r"<!-- results:begin.*?-->(.*?)<!-- results:end -->", text, re.S)
    if not block:
        raise CaseError("README.md has no results table (results:begin .. results:end)")
    run = re.search(r"(?m)^Run: (.*)$", block[1])
    table = {}
    header = None
    for line in block[1].splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 5 or set(line.strip()) <= set("|-: "):
            continue
        if "tt_027C_1v80" in cells:
            header = cells
            continue
        if header is None:
            continue
        figure = next((c for c in cells[:2] if re.fullmatch(r"\w+\.\w+", c)), None)
        if figure is None:
            continue
        table[figure] = {corner: cells[header.index(corner)] for corner in CORNERS if corner in header}
    return table, (run[1] if run else None)


def corner_cases(text, tdc_text):
    table, run = read_table(text)
    if run is None:
        raise CaseError("the results table names no run")
    n_tdc = re.search(r"(?m)^\* n_tdc = (\d+)", tdc_text)
    if not n_tdc:
        raise CaseError("cells/hc_tdc.spice states no n_tdc")
    cases = {"source": f"README.md results table: {run}", "n_tdc": int(n_tdc[1]), "corners": {}}
    for corner in CORNERS:
        row = {}
        for key, figure in FIGURES:
            try:
                row[key] = float(table[figure][corner])
            except (KeyError, ValueError):
                raise CaseError(f"no number for {figure} at {corner} in the results table") from None
        cases["corners"][corner] = row
    return cases


def main():
    try:
        cases = corner_cases(README.read_text(), (ROOT / "cells" / "hc_tdc.spice").read_text())
    except (CaseError, OSError) as error:
        print(f"make_corner_cases: {error}", file=sys.stderr)
        return 1
    cases["generated_by"] = "tests/rtl/make_corner_cases.py"
    OUT.write_text(json.dumps(cases, indent=2) + "\n")
    print(f"wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
