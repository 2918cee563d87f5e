"""Every kit transistor in cells/ carries its junction areas and perimeters (design review of release 1, R1).

The kit's transistors default to ad = as = pd = ps = 0, which leaves out every drain and source junction:
without them hc_div2 read 5 GHz, not 4, at ss_125C_1v71. The test reads each cell's netlist (continuation
lines joined) and names every kit transistor that lacks one of the four.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_FET = re.compile(r"\bsky130_fd_pr__[np]fet_\w+")
JUNCTION = ("ad", "as", "pd", "ps")


def statements(text):
    """SPICE statements with '+' continuation lines joined and '$' and '*' comments dropped."""
    joined = []
    for line in text.split("\n"):
        code = line.split("$", 1)[0].rstrip()
        if code.lstrip().startswith("*") or not code.strip():
            continue
        if code.lstrip().startswith("+") and joined:
            joined[-1] += " " + code.lstrip()[1:]
        else:
            joined.append(code)
    return joined


def missing_junctions(text):
    """[(instance, [missing keys])] for each kit transistor instance without all of ad, as, pd and ps."""
    found = []
    for statement in statements(text):
        words = statement.split()
        if not words or words[0][0] not in "xXmM" or not KIT_FET.search(statement):
            continue
        keys = {match.lower() for match in re.findall(r"\b(\w+)\s*=", statement)}
        lacking = [key for key in JUNCTION if key not in keys]
        if lacking:
            found.append((words[0], lacking))
    return found


def test_checker_names_a_device_without_areas():
    text = ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fine\n"
            "XM2 d g s b sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35  $ no junctions\n"
            "XM3 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15\n+ ad=0.29 as=0.29 pd=2.58\n"
            "* XM4 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15 (a comment)\n"
            "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=3 L=3\n")
    assert missing_junctions(text) == [("XM2", ["ad", "as", "pd", "ps"]), ("XM3", ["ps"])]


def test_every_kit_transistor_in_cells_has_junction_areas():
    lacking = {cell.name: missing for cell in sorted((ROOT / "cells").glob("*.spice"))
               if (missing := missing_junctions(cell.read_text()))}
    assert not lacking, f"kit transistors without ad, as, pd or ps: {lacking}"


def test_cells_hold_kit_transistors():
    # the check above passes on an empty folder; it must have read the cells
    count = sum(1 for cell in (ROOT / "cells").glob("*.spice") for statement in statements(cell.read_text())
                if KIT_FET.search(statement))
    assert count > 200
