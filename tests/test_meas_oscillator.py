"""benches/meas_oscillator.py's arithmetic on records with known answers (tests/cases/osc_record_*.json).

The known record holds anchors computed from two exact tuning laws 1/f^2 = u0 - beta b - gamma n (one for
bands 0-31, one for 32-63, their parameters in the file), start-up runs of known G_tank and g_m, and tank
peak runs whose highest node is known. Each expected figure below is worked out from those parameters by
this file's own loops, not by the module's functions. Each test is made to fail on one kind of slip: a
factor of 2, a swapped sign or side, the worst value picked in the other order, and a record that is
missing, truncated or holds a row that is not numbers.
"""

import copy
import json
from pathlib import Path

import pytest

from benches import meas_oscillator as mo

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "osc_record_known.json"


@pytest.fixture()
def record():
    return mo.read_record(KNOWN)


def law_f(record, band, fine):
    """f of the case's exact law for this band's half."""
    law = record["law_low"] if band < 32 else record["law_up"]
    return (law["u0"] - law["beta"] * band - law["gamma"] * fine) ** -0.5


def exact_table(record):
    return [[law_f(record, b, n) for n in range(128)] for b in range(64)]


# ---- tuning range ---------------------------------------------------------------------------------

def test_tuning_range_is_lowest_fine0_and_highest_fine127(record):
    figures = mo.figures(record)[0]
    assert figures["f_low_ghz"] == pytest.approx(3.50, abs=1e-9)
    assert figures["f_high_ghz"] == pytest.approx(4.50, abs=1e-9)


def test_tuning_range_picks_the_extremes_in_the_right_order():
    # a table whose highest fine-0 frequency and lowest fine-127 one are not the answers
    table = mo.np.array([[3.6e9, 3.7e9], [3.5e9, 3.65e9], [3.8e9, 4.2e9]])
    assert mo.tuning_range_ghz(table) == pytest.approx((3.5, 4.2))


# ---- band overlap -----------------------------------------------------------------------------------

def test_band_overlap_is_the_least_and_at_the_carry(record):
    table = exact_table(record)
    overlaps = [(table[b][127] - table[b + 1][0]) / (table[b][127] - table[b][0]) * 100 for b in range(63)]
    assert min(overlaps) == pytest.approx(40.0, abs=1e-4)  # the case's carry, 31 -> 32
    assert sorted(overlaps)[1] > 42.0  # and every other pair overlaps more
    figures = mo.figures(record)[0]
    assert figures["band_overlap_pct"] == pytest.approx(40.0, abs=1e-4)
    assert figures["band_overlap_carry_pct"] == pytest.approx(40.0, abs=1e-4)


def test_band_overlap_of_a_gap_is_negative():
    # two bands 10 MHz apart with 20 MHz of fine range each: a 50 % overlap; 50 MHz apart, a gap of -150 %
    assert mo.band_overlap_pct(mo.np.array([[4.00e9, 4.02e9], [4.01e9, 4.03e9]])) == pytest.approx([50.0])
    assert mo.band_overlap_pct(mo.np.array([[4.00e9, 4.02e9], [4.05e9, 4.07e9]])) == pytest.approx([-150.0])


def test_carry_overlap_needs_its_anchors(record):
    record["anchors"] = [row for row in record["anchors"] if (row[0], row[1]) != (32, 0)]
    with pytest.raises(mo.RecordError):
        mo.carry_overlap_pct(record["anchors"])


# ---- fine step -------------------------------------------------------------------------------------

def test_fine_step_is_the_largest_in_the_bands_that_reach_the_range(record):
    table = exact_table(record)
    reach = [b for b in range(64) if table[b][0] <= 4.10e9 and table[b][127] >= 3.90e9]
    steps = [(table[b][k + 1] - table[b][k]) / 1e3 for b in reach for k in (0, 63, 126)]
    every_band = [(table[b][127] - table[b][126]) / 1e3 for b in range(64)]
    assert max(every_band) > max(steps) * 1.1  # the top bands, out of range, step more: a slip there shows
    figures = mo.figures(record)[0]
    assert figures["fine_step_khz"] == pytest.approx(max(steps), rel=1e-6)
    assert figures["fine_step_khz"] > 0


def test_fine_steps_of_one_band_in_khz():
    row = mo.np.linspace(4.0e9, 4.0e9 + 127 * 300e3, 128)
    table = mo.np.array([row])
    assert mo.fine_steps_khz(table, 0) == pytest.approx([300.0, 300.0, 300.0])
    assert mo.fine_step_khz(table) == pytest.approx(300.0)


def test_fine_step_without_a_band_in_range_raises():
    table = mo.np.array([mo.np.linspace(4.5e9, 4.55e9, 128)])
    with pytest.raises(mo.RecordError):
        mo.fine_step_khz(table)


def test_k_dco_is_one_code_of_the_law(record):
    laws, _ = mo.fit_laws(record["anchors"])
    assert mo.k_dco_hz(laws, 40, 64) == pytest.approx(law_f(record, 40, 65) - law_f(record, 40, 64), rel=1e-6)


def test_laws_fit_the_exact_anchors(record):
    figures = mo.figures(record)[0]
    assert figures["tune_fit_ppm"] < 0.01


# ---- start-up gain -----------------------------------------------------------------------------------

def test_startup_gain_of_a_known_tank():
    # G_tank 4000 uS, g_m 20 mS: Re(Y) = 4000 - 10000 uS, gain 10000 / 4000
    assert mo.startup_gain(-6000.0, 20.0) == pytest.approx(2.5)
    # a tank that the pair does not overcome: Re(Y) > 0, gain below 1
    assert mo.startup_gain(2000.0, 4.0) == pytest.approx(0.5)


def test_startup_gain_is_the_least_of_the_bands(record):
    figures = mo.figures(record)[0]
    assert figures["startup_gain"] == pytest.approx(2.5)
    assert figures["startup_gain_band"] == 0
    assert figures["startup_gain_b31"] == pytest.approx(10 / 3)
    assert figures["startup_gain_b32"] == pytest.approx(9 / 3.5)
    assert figures["startup_gain_b63"] == pytest.approx(3.6)


def test_startup_least_does_not_depend_on_the_runs_order(record):
    record["startup"] = record["startup"][::-1]
    assert mo.least_startup(record["startup"]) == (pytest.approx(2.5), 0)


# ---- tank peak --------------------------------------------------------------------------------------

def test_tank_peak_is_the_highest_node_of_either_side(record):
    figures = mo.figures(record)[0]
    assert figures["tank_peak_v"] == pytest.approx(1.93)  # tn at band 63; its tp is 1.90
    assert (figures["tank_peak_band"], figures["tank_peak_fine"]) == (63, 127)
    assert figures["tank_peak_b31_v"] == pytest.approx(1.84)  # tp at band 31; its tn is 1.83


def test_tank_peak_does_not_depend_on_the_runs_order(record):
    assert mo.tank_peak_v(record["peak"][::-1])[0] == pytest.approx(1.93)


def test_tank_peak_of_an_unsettled_swing_raises(record):
    record["peak"][1][4] = 1.86  # band 31's first window 20 mV above its second
    with pytest.raises(mo.RecordError, match="settled"):
        mo.tank_peak_v(record["peak"])


def test_tank_peak_on_an_unpowered_bandgap_raises(record):
    record["peak"][2][7] = 0.06
    with pytest.raises(mo.RecordError, match="vref"):
        mo.tank_peak_v(record["peak"])


def test_peak_runs_at_the_anchor_fine_code_that_peaks_higher(record):
    assert mo.peak_fine(record["anchors"], 63) == 127
    record["anchors"] = [row[:6] + [2.0] if (row[0], row[1]) == (63, 0) else row for row in record["anchors"]]
    assert mo.peak_fine(record["anchors"], 63) == 0


def test_an_anchor_above_its_bounding_bands_raises(record):
    record["anchors"] = [row[:6] + [1.70] if (row[0], row[1]) == (42, 64) else row for row in record["anchors"]]
    with pytest.raises(mo.RecordError, match="bounding"):
        mo.figures(record)


# ---- pushing ---------------------------------------------------------------------------------------

def test_pushing_sign_and_scale(record):
    assert mo.figures(record)[0]["pushing_mhz_per_v"] == pytest.approx(100.0, rel=1e-6)


# ---- the record itself --------------------------------------------------------------------------------

def test_missing_record_raises(tmp_path):
    with pytest.raises(mo.RecordError):
        mo.read_record(tmp_path / "record.json")


def test_truncated_record_raises():
    with pytest.raises(mo.RecordError):
        mo.read_record(CASES / "osc_record_truncated.json")


@pytest.mark.parametrize("part", ["anchors", "startup", "peak", "push", "tank"])
def test_record_without_a_part_raises(tmp_path, part):
    data = json.loads(KNOWN.read_text())
    del data[part]
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    with pytest.raises(mo.RecordError):
        mo.read_record(path)


@pytest.mark.parametrize("part", ["anchors", "startup", "peak"])
def test_record_with_a_word_for_a_number_raises(tmp_path, part):
    data = json.loads(KNOWN.read_text())
    data[part][0][2] = "failed"
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    with pytest.raises(mo.RecordError):
        mo.read_record(path)


def test_record_with_a_short_row_raises(record):
    broken = copy.deepcopy(record)
    broken["startup"][0] = broken["startup"][0][:3]
    with pytest.raises(mo.RecordError):
        mo.figures(broken)


from benches import core_netlist  # noqa: E402


# ---- the pair's g_m probe (osc_startup.sp), on the schematic and on an extraction ----------------------

SCHEMATIC_PAIR = """* a comment
.subckt hc_osc_core tp tn vreg vss
+ band_0
XM1 tp tn sf vss sky130_fd_pr__nfet_01v8_lvt W=104 L=0.15 nf=16  $ the pair's half
XM2 tn tp sf vss sky130_fd_pr__nfet_01v8_lvt W=104 L=0.15 nf=16  $ the other half
XMFN fon band_5 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
.ends hc_osc_core
"""

EXTRACTED_PAIR = """.subckt hc_osc_core tp tn vreg vss
X0 tp tn sf vss sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 w=6.5 l=0.15
X1 sf tn tp vss sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 w=6.5 l=0.15
X2 tn tp sf vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15
X3 sf tp tn vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15
X4 tp tn sf vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
C0 tp vss 1f
.ends
.subckt other tp tn
X9 tp tn sf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
"""


def test_pair_half_on_the_schematic_is_xm1_alone():
    assert core_netlist.pair_half_devices(SCHEMATIC_PAIR) == ["xm1"]
    assert mo.gm_line(["xm1"]) == mo.GM_LINE  # the deck's own line, unchanged on the schematic


def test_pair_half_on_an_extraction_is_every_finger_of_xm1_either_way_round():
    # gate tn between tp and sf, whichever side is written first; not XM2's fingers, not another model or subcircuit
    assert core_netlist.pair_half_devices(EXTRACTED_PAIR) == ["x0", "x1"]
    line = mo.gm_line(["x0", "x1"])
    assert line == ("let gm_ms = 1000 * (@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt[gm]"
                    " + @m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8_lvt[gm])")


def test_pair_half_missing_or_no_core_fails():
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.pair_half_devices(".subckt hc_osc_core tp tn\nX0 tn tp sf vss sky130_fd_pr__nfet_01v8_lvt\n.ends\n")
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.pair_half_devices(".subckt hc_dco a b\n.ends\n")
