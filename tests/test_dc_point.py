"""The DC point of the decks that hold hc_bias and hc_ldo_clk together (the TDC bench, hc_ldo_clk's stability
bench): dynamic gmin stepping from the running state's nodesets, with no direct Newton solve first and no source
stepping in its place. The direct solve never converged in the TDC bench and source stepping cannot pass the
bandgap's fold at -40 C; both ran hc_ldo_clk's nodes past the xhigh_po law's zero of resistance, and the law's
expression overflowed (notes/failures.md). Such an overflow is a failed run, never a figure."""

import re
from pathlib import Path

import pytest

from benches import deck
from benches.meas_stability import statements

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("benches/tdc_ramp.sp", "benches/reg_clk_loop.sp")
RUNNING_STATE = {"v(xbias.pg)": "{vdd-0.8}", "v(vclk)": "1.5"}


def dc_setup(text):
    """(option words, {node: nodeset value}) of a deck's netlist part (its .control section left out)."""
    options, nodesets, control = [], {}, False
    for line in statements(text):
        head = line.split()[0].lower()
        control = (control or head == ".control") and head != ".endc"
        if control:
            continue
        if head == ".option":
            options += [word.lower() for word in line.split()[1:]]
        elif head == ".nodeset":
            nodesets |= dict(re.findall(r"(v\([^)]+\))\s*=\s*(\S+)", line.lower()))
    return options, nodesets


@pytest.mark.parametrize("path", DECKS)
def test_dc_point_by_gmin_stepping_from_the_running_state(path):
    options, nodesets = dc_setup((ROOT / path).read_text())
    assert "noopiter" in options
    assert not any(re.fullmatch(r"gminsteps=0+", word) for word in options)
    assert nodesets == RUNNING_STATE


def test_dc_setup_reads_what_ngspice_reads():
    text = """title
.option method=trap  $ noopiter in a comment is not an option
* .nodeset v(a)=1 in a comment is not a nodeset
.nodeset v(xbias.pg)={vdd-0.8}
+ v(vclk)=1.5
.control
option noopiter
.endc
"""
    options, nodesets = dc_setup(text)
    assert options == ["method=trap"]
    assert nodesets == RUNNING_STATE


def test_an_overflow_in_a_kit_expression_fails_the_run():
    log = "Note: ...\nError: 2.88944e+306, 2 out of range for ^\n    in line b.xldoc.xrz.x0.brbody\n"
    assert deck.ERROR.search(log)
