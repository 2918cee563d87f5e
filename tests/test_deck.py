"""The deck runner: what it hands to ngspice, and that a failed simulation or measure is never a figure."""

import pytest

from benches import deck


def write(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


def test_compose_drops_cells_and_keeps_levels(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    path = write(tmp_path, "title\n.include ../cells/hc_ldo.spice\n.include ../levels/hc_dco.spice\nR1 a 0 1k\n.end\n")
    text = deck.compose(path, tmp_path, {"band": 5})
    lines = text.split("\n")
    assert lines[0] == "title"
    assert '.include "/h.spice"' in lines and '.include "/n.spice"' in lines
    assert not any("hc_ldo.spice" in line for line in lines)
    assert any(line.endswith('levels/hc_dco.spice"') and line.startswith('.include "/') for line in lines)
    assert lines.index(".param band=5") < lines.index(".end")
    assert text.count(".end\n") == 1


def test_header_follows_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("HC_CORNER", "ss_125C_1v71")
    text = deck.dev_header(tmp_path).read_text()
    assert ".temp 125" in text and ".param vdd=1.71" in text and ".param q_coil=10" in text
    assert "res_high__cap_high" in text and "res_typical" not in text


def test_unknown_corner_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("HC_CORNER", "nokit_tt")
    with pytest.raises(KeyError):
        deck.corner()


DIVIDER = """divider
V1 a 0 {vdd}
R1 a b 1k
R2 b 0 1k
.op
.control
run
let half = v(b)
echo "half_v = $&half"
%s
.endc
.end
"""


def test_run_reads_figures_and_refuses_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    monkeypatch.setenv("HC_CORNER", "tt_027C_1v80")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "good.sp").write_text(DIVIDER % "")
    values, _ = deck.run("benches/good.sp")
    assert values["half_v"] == pytest.approx(0.9)
    (tmp_path / "benches" / "bad.sp").write_text(DIVIDER % "meas op nothing find v(zz) at=0")
    with pytest.raises(deck.DeckError):
        deck.run("benches/bad.sp")
