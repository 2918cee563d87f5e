"""The deck runner: what it hands to ngspice, and that a failed simulation or measure is never a figure."""

import threading
import time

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


# ---- simulator slots and side-by-side runs (the blocks bench) ---------------------------------------

def _held(slots, log, label, priority, release=None):
    """Take a slot as a thread of `priority`, note when it got it, and hold it until `release` is set (if given)."""
    deck.set_scope("slots_test", priority)
    with slots.take():
        log.append(label)
        if release is not None:
            assert release.wait(10), "the test never released the slot"


def _wait_until(condition, seconds=10):
    end = time.monotonic() + seconds
    while not condition():
        assert time.monotonic() < end, "timed out waiting for the threads to queue"
        time.sleep(0.005)


def test_slots_bound_the_runs_at_once():
    slots, lock, now, most = deck.Slots(2), threading.Lock(), [0], [0]

    def run(_):
        with slots.take():
            with lock:
                now[0] += 1
                most[0] = max(most[0], now[0])
            time.sleep(0.05)
            with lock:
                now[0] -= 1

    threads = [threading.Thread(target=run, args=(k,)) for k in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2     # never 1 (the bound unused) and never 3 (the bound broken)


def test_slots_go_to_the_lowest_priority_number_first():
    slots, log, release = deck.Slots(1), [], threading.Event()
    first = threading.Thread(target=_held, args=(slots, log, "first", 5, release))
    first.start()
    _wait_until(lambda: log == ["first"])            # "first" holds the only slot; the rest queue behind it
    late = []
    for p in (9, 1, 4):                              # asked for in this order, each queued before the next starts
        late.append(threading.Thread(target=_held, args=(slots, log, f"p{p}", p)))
        late[-1].start()
        _wait_until(lambda: len(slots.waiting) == len(late))
    release.set()
    for thread in [first, *late]:
        thread.join()
    assert log == ["first", "p1", "p4", "p9"]         # not the order they asked in (p9, p1, p4), nor reversed


def test_slots_unbounded_and_refused():
    with deck.Slots(None).take():
        pass
    with pytest.raises(ValueError):
        deck.set_slots(0)


def test_side_by_side_keeps_order_scope_and_errors(request):
    request.addfinalizer(lambda: deck.set_scope("", 0))
    deck.set_scope("outer", 3)
    seen = deck.side_by_side(lambda k: (k * 2, deck._scope.name, deck._scope.priority), [3, 1, 2])
    assert seen == [(6, "outer", 3), (2, "outer", 3), (4, "outer", 3)]

    def fails_on_two(k):
        if k == 2:
            raise deck.DeckError("two")
        return k

    with pytest.raises(deck.DeckError, match="two"):
        deck.side_by_side(fails_on_two, [1, 2, 3])
    assert deck.side_by_side(lambda k: k + 1, [41]) == [42]
    assert deck.side_by_side(lambda k: k, []) == []


def test_dev_netlist_takes_an_up_to_date_extraction_of_the_drawn_core(tmp_path, monkeypatch):
    import os
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "layout").mkdir()
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "cells" / "hc_osc_core.spice").write_text(".subckt hc_osc_core a\n* schematic\n.ends\n")
    (root / "cells" / "hc_coil.spice").write_text(".subckt hc_coil a\n.ends\n")
    (root / "layout" / "hc_osc_core.py").write_text("# script\n")
    extracted = root / "build" / "extracted" / "hc_osc_core.spice"
    extracted.write_text(".subckt hc_osc_core a\n* extracted by Magic\n.ends\n")
    monkeypatch.setattr(deck, "ROOT", root)
    monkeypatch.setattr(deck, "EXTRACTED", root / "build" / "extracted")
    for name in ("cells/hc_osc_core.spice", "layout/hc_osc_core.py"):
        os.utime(root / name, (1000, 1000))
    os.utime(extracted, (2000, 2000))
    text = deck.dev_netlist(tmp_path).read_text()
    assert "extracted by Magic" in text and "* schematic" not in text and "hc_coil" in text
    os.utime(root / "layout" / "hc_osc_core.py", (3000, 3000))  # the script changed after the extraction: stale
    text = deck.dev_netlist(tmp_path).read_text()
    assert "* schematic" in text and "extracted by Magic" not in text
    extracted.unlink()
    assert "* schematic" in deck.dev_netlist(tmp_path).read_text()


def test_errors_of_drops_only_an_overflow_that_stepping_recovered():
    recovered_log = ("\nError: 8.44695e+257, 2 out of range for ^\n    in line b.xldoc.xrbot.x0.brbody\n\n"
                     "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                     "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nf1_hz = 4e9\n")
    errors, recovered = deck.errors_of(recovered_log)
    assert errors == [] and len(recovered) == 1
    # no stepping completed after it: an error
    assert deck.errors_of("Error: inf, -inf out of range for -\nNote: Starting dynamic gmin stepping\n")[0]
    # the overflow after the DC point (in the transient): an error
    late = "Note: Dynamic gmin stepping completed\nError: 1e300, 2 out of range for ^\ntran simulation(s) aborted\n"
    errors, recovered = deck.errors_of(late)
    assert len(errors) == 2 and recovered == []
    # any other error stays an error, recovered overflow or not
    errors, _ = deck.errors_of(recovered_log + "Error: measure  ta  when(WHEN) : out of interval\n")
    assert errors == ["Error: measure  ta  when(WHEN) : out of interval"]


# ---- a command bench's main ----------------------------------------------------------------------------

def test_command_main_prints_figures_or_fails(capsys):
    assert deck.command_main(lambda: {"f_low_mhz": 3281.9, "margin_mhz": -12.5}, 2) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:2] == ["f_low_mhz = 3281.9", "margin_mhz = -12.5"]  # the sign kept, in the figure's own unit
    assert out[2].startswith("wall_min = ")

    def broken():
        raise deck.DeckError("osc_band.sp printed no f_hz")

    assert deck.command_main(broken, 2) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "printed no f_hz" in captured.err  # no figure at all after a failure
