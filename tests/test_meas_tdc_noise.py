"""benches/meas_tdc_noise.py: known answers for the timing noise at the edges' bias points and the lock point.

Inputs are made here with answers worked out from their equations (edges of known time and slope, white noise
of known density, capacitances of known size, lock points of known phi), plus one spectrum of the bench's own
pass 2 at tt (tests/cases/tdc_noise_spectrum_s5_tt.txt: node xdut.s5, slow cell, falling edge; copied from
the run of 2026-12-21, tmax 5 ps). A factor of 2, a swapped sign or edge, the wrong one of several crossings, or
a missing or garbled file fails them.
"""

import math
from pathlib import Path

import numpy as np
import pytest

from benches import meas_tdc_noise as m

CASES = Path(__file__).parent / "cases"
K_T = 1.380649e-23 * 300.15


# ---- crossings and slopes ---------------------------------------------------------------------------

def test_crossing_time_and_slope_of_a_ramp_and_its_sign():
    t = np.arange(0, 100e-12, 1.7e-12)
    v = 1.8 * (t - 40e-12) / 60e-12 + 0.6                     # 30 V/ns, crosses 0.9 V at 50 ps
    times, slopes = m.crossings(t, v, 0.9)
    assert times == pytest.approx([50e-12], abs=1e-18)
    assert slopes == pytest.approx([30e9], rel=1e-9)
    times, slopes = m.crossings(t, 1.8 - v, 0.9)              # the falling edge: same time, slope negative
    assert times == pytest.approx([50e-12], abs=1e-18)
    assert slopes == pytest.approx([-30e9], rel=1e-9)


def test_slope_of_a_curved_edge_from_the_cubic():
    t = np.arange(0, 200e-12, 5e-12)                          # 5 ps steps across a 40 ps edge
    tau = 20e-12
    v = 0.9 * (1 + np.tanh((t - 103e-12) / tau))              # crosses 0.9 V at 103 ps, slope 0.9/tau
    times, slopes = m.crossings(t, v, 0.9)
    assert times[0] == pytest.approx(103e-12, abs=0.2e-12)
    assert slopes[0] == pytest.approx(0.9 / tau, rel=0.01)    # the secant between 100 and 105 ps reads 1 % low
    assert m.slope_at(t, v, 103e-12) == pytest.approx(0.9 / tau, rel=0.01)
    assert m.slope_at(t, v, 103e-12 + tau) == pytest.approx(0.9 / tau * (1 - math.tanh(1) ** 2), rel=0.02)


def test_the_window_starts_where_the_node_leaves_its_rail():
    t = np.arange(0, 400e-12, 1e-12)
    v = np.where(t < 100e-12, 1.8, 1.8 - 6e9 * (t - 100e-12))          # falls at 6 V/ns from 100 ps: 5 % at 115 ps
    v = np.maximum(v, 0.0)
    t_c, slope = m.first_after(t, v, 0.9, 0.0, "s")
    assert t_c == pytest.approx(250e-12, abs=1e-15) and slope < 0
    assert m.leave_time(t, v, 1.8, t_c, rising=False) == pytest.approx(115e-12, abs=1e-15)
    assert m.leave_time(t, 1.8 - v, 1.8, t_c, rising=True) == pytest.approx(115e-12, abs=1e-15)
    assert m.leave_time(t, 0.9 + 0.1 * np.sin(t * 1e10), 1.8, 200e-12, rising=True) is None


def test_first_after_and_last_before_pick_the_right_one_of_several():
    t = np.linspace(0, 1e-9, 4001)
    v = 0.75 + 0.75 * np.sin(2 * math.pi * 4e9 * t)           # 4 GHz, rising through 0.75 V at k/4 ns
    t1, s1 = m.first_after(t, v, 0.75, 0.30e-9, "c4")
    assert t1 == pytest.approx(0.375e-9, abs=1e-13) and s1 < 0     # falling at 0.375 ns comes first
    t2, s2 = m.last_before(t, v, 0.75, 0.60e-9, "c4")
    assert t2 == pytest.approx(0.500e-9, abs=1e-13) and s2 > 0
    with pytest.raises(m.NoiseError):
        m.first_after(t, v, 2.0, 0.0, "c4")
    with pytest.raises(m.NoiseError):
        m.last_before(t, v, 0.75, 0.0, "c4")


# ---- the paths' edges from a synthetic run ----------------------------------------------------------

def synthetic_run(step_s=1e-12, vdd=1.8, vclk=1.5, t_stop=1.06e-9, latch_winner="d20"):
    """Every node of the paths as a tanh edge at a known time, in the order the deck's edges travel; c4 and
    hc_buf's nodes toggling at 4 GHz; the latch's winner crossing after both taps."""
    t = np.arange(0.7e-9, 3.4e-9, step_s)
    columns, truth = {"vclk": np.full_like(t, vclk)}, {}

    def edge(name, t0, rising, rail, width=15e-12):
        wave = rail / 2 * (1 + np.tanh((t - t0) / width))
        columns[name] = wave if rising else rail - wave
        truth[name] = (t0, (1 if rising else -1) * rail / 2 / width)

    t0 = 0.80e-9
    for k, (name, rail, _) in enumerate(m.START_PATH):
        edge(name, t0 + 40e-12 * k, k % 2 == 1, vdd if rail == "vdd" else vclk)
    last_start = t0 + 40e-12 * (len(m.START_PATH) - 1)
    for k, (name, rail, _) in enumerate(m.STOP_AFTER):
        edge(name, t_stop + 41e-12 * k, k % 2 == 0, vdd if rail == "vdd" else vclk)
    last_stop = t_stop + 41e-12 * (len(m.STOP_AFTER) - 1)
    # hc_buf and the last flop toggle every 125 ps; the edge that makes STOP is the one 20 ps before the next
    before = list(reversed(m.STOP_BEFORE))
    for k, (name, rail, _) in enumerate(before):
        t_edge = t_stop - 20e-12 * (k + 1)
        phase = 2 * math.pi * 4e9 * (t - t_edge)
        rising = k % 2 == 1
        columns[name] = vclk / 2 * (1 + (1 if rising else -1) * np.sin(phase))
        truth[name] = (t_edge, (1 if rising else -1) * vclk / 2 * 2 * math.pi * 4e9)
    t_b = truth["xbuf.b"][0]
    columns["xbuf.a"] = 0.8 + 0.2 * np.sin(2 * math.pi * 4e9 * (t - t_b))
    truth["xbuf.a"] = (t_b, 0.2 * 2 * math.pi * 4e9)
    t_latch = max(last_start, last_stop) + 30e-12
    for name in ("d20", "xa20.y"):
        full = "xdut." + name
        if name == latch_winner:
            edge(full, t_latch, True, vdd)
        else:
            columns[full] = 0.3 * vdd * np.exp(-((t - t_latch) / 30e-12) ** 2)   # rises a little, falls back
    names = ["time"] + list(columns)
    return names, np.column_stack([t] + [columns[n] for n in names[1:]]), truth


def test_edges_of_a_synthetic_run():
    names, data, truth = synthetic_run()
    found = {e.name: e for e in m.edges(names, data, 1.8, 0.7e-9)}
    assert set(found) == set(m.path_nodes()) - {"xdut.xa20.y"}
    for name, (t0, slope) in truth.items():
        if name in found:
            assert found[name].t_s == pytest.approx(t0, abs=0.05e-12), name
            assert found[name].slope == pytest.approx(slope, rel=0.01), name
    assert found["start"].group == "start" and found["stop"].group == "stop" and found["xdut.d20"].group == "arbiter"
    assert found["xdut.s7"].rep == "xdut.s5" and found["xdut.s8"].rep == "xdut.s6"
    assert found["xdut.sm16"].rep == "xdut.sm4" and found["xdut.f5"].rep == "xdut.f5"
    # windows: a tanh edge of width w leaves 5 % of its rail 1.472 w before its crossing; a 4 GHz sine between the
    # rails 1.120 rad before; the coupling node never sits at a rail: half of vclk over its slope
    assert found["xdut.s5"].tau_s == pytest.approx(math.atanh(0.9) * 15e-12, rel=0.01)
    assert found["c4"].tau_s == pytest.approx(math.asin(0.9) / (2 * math.pi * 4e9), rel=0.01)
    assert found["xbuf.a"].tau_s == pytest.approx(0.75 / found["xbuf.a"].slope, rel=1e-9)
    assert [e.name for e in m.measured(list(found.values()))].count("xdut.s7") == 0


def test_the_latch_winner_is_whichever_crosses():
    names, data, _ = synthetic_run(latch_winner="xa20.y")
    assert m.edges(names, data, 1.8, 0.7e-9)[-1].name == "xdut.xa20.y"


def test_a_run_whose_stop_edge_falls_first_or_misses_a_node_is_refused():
    names, data, _ = synthetic_run()
    flipped = data.copy()
    k = names.index("stop")
    flipped[:, k] = 1.5 - flipped[:, k]                        # STOP high at the window's start, falling
    with pytest.raises(m.NoiseError, match="falls"):
        m.edges(names, flipped, 1.8, 0.7e-9)
    names2 = [n for n in names if n != "xdut.s12"]
    data2 = np.delete(data, names.index("xdut.s12"), axis=1)
    with pytest.raises(m.NoiseError, match="xdut.s12"):
        m.edges(names2, data2, 1.8, 0.7e-9)


def test_a_stand_in_whose_slope_is_off_is_refused():
    names, data, _ = synthetic_run()
    k = names.index("xdut.s9")
    t = data[:, 0]
    data[:, k] = 1.8 - 0.9 * (1 + np.tanh((t - data[np.argmin(abs(data[:, k] - 0.9)), 0]) / 18e-12))
    with pytest.raises(m.NoiseError, match="xdut.s9"):
        m.edges(names, data, 1.8, 0.7e-9)


# ---- the bias points --------------------------------------------------------------------------------

def test_bias_points_are_every_held_node_at_each_measured_crossing():
    names, data, truth = synthetic_run()
    edge_list = m.edges(names, data, 1.8, 0.7e-9)
    table = m.bias_points(names, data, edge_list)
    assert "vclk" in table and "xdut.s7" in table
    j = [e.name for e in m.measured(edge_list)].index("xdut.s5")
    assert table["xdut.s5"][j] == pytest.approx(0.9, abs=1e-3)          # at its own crossing: half the rail
    assert table["xdut.s6"][j] == pytest.approx(0.0, abs=0.01)          # the next node has not moved yet
    assert table["xdut.s4"][j] == pytest.approx(1.8, abs=0.01)          # the one before is done
    assert len(table["xdut.s5"]) == len(m.measured(edge_list))


def test_sources_and_free_nodes_are_not_held():
    names = ["time", "vdd", "tank", "xdut.s5", "xrs.xn", "xst.fs2", "xdut.xa20.px", "xbuf.xrf.n1", "xdut.xa7.px"]
    assert m.held_nodes(names) == ["xdut.s5", "xdut.xa7.px"]


def test_forcing_text_senses_measured_nodes_only():
    e = [m.Edge("xdut.s5", "start", 1.8, 1e-9, -3e10, "xdut.s5", 3e-11),
         m.Edge("xdut.s7", "start", 1.8, 1.1e-9, -3e10, "xdut.s5", 3e-11)]
    text = m.forcing_text(e, {"xdut.s5": np.array([0.9]), "pad": np.array([0.0])})
    assert "Bf_0 nf_0 0 V=pwl(v(sel), 0, 0.9, 1, 0.9)" in text
    assert "Vs_0 nf_0 xdut.s5 dc 0 ac 0" in text and "H_0 i_0 0 Vs_0 1" in text
    assert "Bh_1 pad 0 V=pwl(v(sel), 0, 0, 1, 0)" in text and "Vs_1" not in text
    with pytest.raises(m.NoiseError):
        m.forcing_text(e, {"pad": np.array([0.0])})


# ---- the spectra and the timing noise ---------------------------------------------------------------

def white_spectrum(s_i, c_f, g_s=1e-5):
    f = np.logspace(4, 12, 17)
    y = np.sqrt(g_s ** 2 + (2 * math.pi * f * c_f) ** 2)
    return f, np.full_like(f, math.sqrt(s_i)), y


def test_window_charge_of_white_noise_is_half_its_density_times_the_window():
    f, amp, _ = white_spectrum(2e-23, 10e-15)
    for tau in (10e-12, 30e-12, 100e-12):
        assert m.window_charge_c2(f, amp ** 2, tau) == pytest.approx(2e-23 * tau / 2, rel=0.003)


def test_window_charge_of_flicker_grows_with_log_of_the_band():
    # S = a/f: the kernel is tau^2 well below 1/tau, so the charge is a tau^2 ln(f_hi/f_lo) up to ~1/(pi tau)
    f = np.logspace(4, 12, 17)
    tau = 20e-12
    q2 = m.window_charge_c2(f, 1e-13 / f, tau)
    expected = 1e-13 * tau ** 2 * math.log(1 / (math.pi * tau) / 1e4)
    assert q2 == pytest.approx(expected, rel=0.1)
    assert m.window_charge_c2(f, 1e-13 / f, tau, f_lo=1e6) < 0.8 * q2      # from 1 MHz: less of it


def test_capacitance_from_the_admittance():
    f, _, y = white_spectrum(1e-23, 12.5e-15, g_s=2e-4)
    assert m.capacitance_f(f, y) == pytest.approx(12.5e-15, rel=1e-3)
    with pytest.raises(m.NoiseError):
        m.capacitance_f(f, np.full_like(f, 1e-3))


def test_node_sigma_is_window_charge_and_kt_c_over_c_times_slew():
    s_i, c_f, slew, tau = 2e-23, 12e-15, -30e9, 30e-12
    f, amp, _ = white_spectrum(s_i, c_f)
    expected = math.sqrt(s_i * tau / 2 + K_T * c_f) / (c_f * abs(slew))
    assert m.sigma_node_s(f, amp ** 2, c_f, slew, tau, 300.15) == pytest.approx(expected, rel=0.005)
    assert m.sigma_node_s(f, amp ** 2, c_f, -slew, tau, 300.15) == pytest.approx(expected, rel=0.005)
    window = math.sqrt(s_i * tau / 2) / (c_f * abs(slew))
    assert m.sigma_node_s(f, amp ** 2, c_f, slew, tau, 300.15, kt_c=False) == pytest.approx(window, rel=0.005)
    assert m.sigma_node_s(f, amp ** 2, c_f, slew, 4 * tau, 300.15, kt_c=False) == pytest.approx(2 * window, rel=0.005)
    assert 40e-15 < expected < 80e-15                           # a line cell's size at tt
    with pytest.raises(ValueError):
        m.sigma_node_s(f, amp ** 2, 0.0, slew, tau, 300.15)


def test_the_benchs_own_spectrum_of_a_slow_cell():
    f, amp, y = m.read_spectrum(CASES / "tdc_noise_spectrum_s5_tt.txt")
    c_f = m.capacitance_f(f, y)
    assert 15e-15 < c_f < 17e-15                                 # 16.06 fF read at tt
    sigma = m.sigma_node_s(f, amp ** 2, c_f, -27.7e9, 0.9 / 27.7e9, 300.15)
    assert sigma == pytest.approx(43.8e-15, rel=0.01)
    assert m.sigma_node_s(f, m.white_of(f, amp ** 2), c_f, -27.7e9, 0.9 / 27.7e9, 300.15) < sigma


def test_white_of_keeps_the_high_band_and_flattens_the_low():
    f = np.logspace(4, 12, 17)
    s = 1e-23 * (1 + 1e7 / f)
    w = m.white_of(f, s)
    assert w[f >= 1e9] == pytest.approx(s[f >= 1e9])
    assert w[f < 1e9] == pytest.approx(np.full(np.sum(f < 1e9), 1e-23 * (1 + 1e-2)))


def test_groups_add_as_powers_and_the_latch_twice():
    e = [m.Edge("a", "start", 1.8, 0, 1, "a", 1e-11), m.Edge("b", "start", 1.8, 0, 1, "a", 1e-11),
         m.Edge("c", "stop", 1.8, 0, 1, "c", 1e-11), m.Edge("x", "arbiter", 1.8, 0, 1, "x", 1e-11)]
    groups = m.sum_groups(e, {"a": 30e-15, "c": 40e-15, "x": 50e-15})
    assert groups["start"] == pytest.approx(math.sqrt(2) * 30e-15)
    assert groups["stop"] == pytest.approx(40e-15)
    assert groups["arbiter"] == pytest.approx(math.sqrt(2) * 50e-15)


def test_noise_figures_of_known_nodes():
    s_i, c_f, slew = 2e-23, 12e-15, 30e9
    f, amp, y = white_spectrum(s_i, c_f)
    e = [m.Edge("start", "start", 1.5, 1.00e-9, slew, "start", 25e-12),
         m.Edge("xdut.s7", "start", 1.8, 1.2e-9, -slew, "start", 25e-12),
         m.Edge("stop", "stop", 1.5, 1.05e-9, slew, "stop", 25e-12), m.Edge("xdut.d20", "arbiter", 1.8, 3e-9, slew, "xdut.d20", 30e-12)]
    figures, sigma, cap = m.noise_figures(e, [(f, amp, y)] * 3, 300.15)
    one = m.sigma_node_s(f, amp ** 2, c_f, slew, 25e-12, 300.15)
    arb = m.sigma_node_s(f, amp ** 2, c_f, slew, 30e-12, 300.15)
    assert figures["tdc_noise_start_ps"] == pytest.approx(math.sqrt(2) * one * 1e12, rel=1e-3)
    assert figures["tdc_noise_stop_ps"] == pytest.approx(one * 1e12, rel=1e-3)
    assert figures["tdc_noise_arbiter_ps"] == pytest.approx(math.sqrt(2) * arb * 1e12, rel=1e-3)
    assert figures["tdc_noise_ps"] == pytest.approx(math.sqrt(3 * one ** 2 + 2 * arb ** 2) * 1e12, rel=1e-3)
    assert figures["tdc_noise_phi_ps"] == pytest.approx(50.0)                     # STOP 50 ps after START
    assert figures["tdc_noise_flicker_pct"] == pytest.approx(0.0, abs=1e-6)
    assert cap["start"] == pytest.approx(c_f, rel=1e-3)


@pytest.mark.parametrize("text", ["", "1e4 1e-12 1e4\n" * 12, "1e4 nan 1e4 1e-6\n" * 12,
                                  "".join(f"{f:g} 1e-12 {f:g} 1e-6\n" for f in np.logspace(12, 4, 12)),
                                  "".join(f"{f:g} 1e-12 {f * 1.1:g} 1e-6\n" for f in np.logspace(4, 12, 12)),
                                  "".join(f"{f:g} -1e-12 {f:g} 1e-6\n" for f in np.logspace(4, 12, 12))])
def test_a_garbled_spectrum_is_refused(tmp_path, text):
    path = tmp_path / "noise_0"
    path.write_text(text)
    with pytest.raises(m.NoiseError):
        m.read_spectrum(path)


def test_a_missing_spectrum_is_refused(tmp_path):
    with pytest.raises(m.NoiseError, match="missing"):
        m.read_spectrum(tmp_path / "noise_3")


# ---- the raw file -----------------------------------------------------------------------------------

def write_raw(path, variables, rows, truncate=0):
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(variables)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(variables)]
    data = np.asarray(rows, float).tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data[:len(data) - truncate])


def test_raw_file_keeps_node_voltages_only(tmp_path):
    variables = [("time", "time"), ("v(xdut.s5)", "voltage"), ("vdd#branch", "current"),
                 ("v(m.xdut.xs5.xn.msky130_fd_pr__nfet_01v8#body)", "voltage"), ("v(Start)", "voltage")]
    rows = [[0.0, 0.1, 1e-3, 0.0, 0.2], [1e-12, 0.3, 2e-3, 0.0, 0.4]]
    write_raw(tmp_path / "edges.raw", variables, rows)
    names, data = m.read_raw(tmp_path / "edges.raw")
    assert names == ["time", "xdut.s5", "start"]
    assert data.tolist() == [[0.0, 0.1, 0.2], [1e-12, 0.3, 0.4]]


def test_raw_file_truncated_or_missing_is_refused(tmp_path):
    write_raw(tmp_path / "edges.raw", [("time", "time"), ("v(a)", "voltage")], [[0, 1], [1e-12, 2]], truncate=8)
    with pytest.raises(m.NoiseError, match="promises"):
        m.read_raw(tmp_path / "edges.raw")
    (tmp_path / "other.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(m.NoiseError):
        m.read_raw(tmp_path / "other.raw")
    with pytest.raises(m.NoiseError, match="missing"):
        m.read_raw(tmp_path / "none.raw")


# ---- the lock point ---------------------------------------------------------------------------------

def lock_table(phi_lock_s, vdd=1.8, vclk=1.5, pin_skew_s=0.0, step_s=2e-12, t_conv=3.4e-9, t0=0.3e-9):
    """Four conversions whose lock points are phi_lock_s[k]: arbiter 19's boundary D/2 below, 20's D/2 above."""
    d = 9.2e-12
    t = np.arange(0.0, t0 + 4 * t_conv, step_s)
    cols = {c: np.zeros_like(t) for c in m.LOCK_COLUMNS}
    cols["vdd_t"][:] = vdd
    cols["vclk_f"][:] = vclk

    def rise(t_edge, rail):
        return rail / 2 * (1 + np.tanh((t - t_edge) / 15e-12))

    for k, lock in enumerate(phi_lock_s):
        a = t0 + k * t_conv
        w = (t >= a) & (t < a + t_conv)
        t_start, t_stop = a + 0.3e-9, a + 0.3e-9 + pin_skew_s
        cols["start"][w] = rise(t_start, vclk)[w] - rise(t_start + 0.6e-9, vclk)[w]
        cols["stop"][w] = rise(t_stop, vclk)[w] - rise(t_stop + 0.6e-9, vclk)[w]
        for i, phi_i in ((19, lock - d / 2), (20, lock + d / 2)):
            # phi_i = (A_i - START) - (B_i - STOP): put B_i 2 ns after STOP and A_i where phi_i says
            t_b = t_stop + 2.0e-9
            t_a = t_start + phi_i + (t_b - t_stop)
            cols[f"xdut.xa{i}.ab"][w] = vdd - rise(t_a, vdd)[w]
            cols[f"xdut.xa{i}.bb"][w] = vdd - rise(t_b, vdd)[w]
    return {"time": t, **cols}


def write_lock_table(path, table):
    header = "time " + " ".join(f"v({c})" for c in m.LOCK_COLUMNS)
    rows = np.column_stack([table["time"]] + [table[c] for c in m.LOCK_COLUMNS])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_lock_point_of_each_conversion(tmp_path):
    locks = [-1.6e-12, -1.4e-12, -1.55e-12, -1.45e-12]
    write_lock_table(tmp_path / "lock.txt", lock_table(locks))
    table = m.read_table(tmp_path / "lock.txt", m.LOCK_COLUMNS)
    got = [m.lock_point_s(table, 0.3e-9 + k * 3.4e-9, 0.3e-9 + (k + 1) * 3.4e-9) for k in range(4)]
    assert got == pytest.approx(locks, abs=0.02e-12)


def test_lock_point_is_read_at_the_pins():
    # STOP's pin 30 ps late with its taps: the converter's boundaries move with it, the lock point does not
    locks = [1e-12] * 4
    assert m.lock_point_s(lock_table(locks, pin_skew_s=30e-12), 0.3e-9, 3.7e-9) == pytest.approx(1e-12, abs=0.02e-12)


def test_lock_figures_are_central_differences_in_fs_per_mv():
    # (vdd -, vdd +, vclk -, vclk +) at 50 mV: 0.2 ps over 100 mV of vdd is 2 fs/mV; vclk the other way
    out = m.lock_figures([-1.6e-12, -1.4e-12, -1.45e-12, -1.55e-12], 0.05)
    assert out["tdc_lock_vdd_fs_per_mv"] == pytest.approx(2.0)
    assert out["tdc_lock_vclk_fs_per_mv"] == pytest.approx(-1.0)
    assert out["tdc_lock_ps"] == pytest.approx(-1.5)
    with pytest.raises(m.NoiseError):
        m.lock_figures([-1.6e-12, -1.4e-12, -1.45e-12], 0.05)


def test_a_garbled_or_missing_lock_table_is_refused(tmp_path):
    table = lock_table([0.0] * 4)
    write_lock_table(tmp_path / "lock.txt", table)
    text = (tmp_path / "lock.txt").read_text().split("\n")
    (tmp_path / "swapped.txt").write_text("\n".join([text[0].replace("v(start) v(stop)", "v(stop) v(start)")] + text[1:]))
    with pytest.raises(m.NoiseError, match="header"):
        m.read_table(tmp_path / "swapped.txt", m.LOCK_COLUMNS)
    (tmp_path / "nan.txt").write_text("\n".join(text[:50] + [text[50].replace(text[50].split()[3], "x1")] + text[51:]))
    with pytest.raises(m.NoiseError):
        m.read_table(tmp_path / "nan.txt", m.LOCK_COLUMNS)
    with pytest.raises(m.NoiseError, match="missing"):
        m.read_table(tmp_path / "none.txt", m.LOCK_COLUMNS)
    flat = {**table, "xdut.xa20.bb": np.full_like(table["time"], 1.8)}     # a tap that never moves
    with pytest.raises(m.NoiseError, match="xa20.bb"):
        m.lock_point_s(flat, 0.3e-9, 3.7e-9)


# ---- the check's transients -------------------------------------------------------------------------

def test_check_figures_of_known_increments():
    # s1..s20 stand for s5 (odd) and s6 (even); each node's own noise 40 fs (odd) and 60 fs (even), so a node's
    # move less the move before it spreads by its own sigma
    rng = np.random.default_rng(3)
    n_runs = 400
    start = [m.Edge(n, "start", 1.8, 0.0, 1.0, rep or n, 3e-11) for n, _, rep in m.START_PATH]
    stop = [m.Edge(n, "stop", 1.8, 0.0, 1.0, rep or n, 3e-11) for n, _, rep in m.STOP_BEFORE + m.STOP_AFTER]
    own = {e.name: (40e-15 if e.name[-1] in "13579" else 60e-15) for e in start + stop}
    deviations, total = {}, np.zeros(n_runs)
    for chain in (start, stop):
        total = np.zeros(n_runs)
        for e in chain:
            total = total + rng.standard_normal(n_runs) * own[e.name]
            deviations[e.name] = total.copy()
    sigma_window = {e.rep: own[e.rep] for e in start + stop}
    out = m.check_figures(start + stop, deviations, sigma_window)
    assert out["check_start_slow_fs"] == pytest.approx(out["bias_points_start_slow_fs"], rel=0.05)
    assert out["check_stop_fast_fs"] == pytest.approx(out["bias_points_stop_fast_fs"], rel=0.05)
    assert out["check_paths_ps"] == pytest.approx(out["bias_points_paths_ps"], rel=0.1)


def test_lock_period_leaves_the_line_and_its_lead():
    # tt's line (START's pin to arbiter 20's tap) 2.03 ns: 3.13 ns a conversion; a line twice as long, 5.26 ns
    assert m.lock_period_s(2.03e-9) == pytest.approx(3.1315e-9)
    assert m.lock_period_s(4.06e-9) == pytest.approx(5.263e-9)


# ---- hc_refin's Schmitt node by its impulse sensitivity -------------------------------------------------

def test_isf_sigma_of_a_flat_sensitivity_is_the_window_formula():
    # Gamma = 1/(C s) over a window W is the window method's node: sigma^2 = S W / 2 / (C s)^2
    s_i, c_f, slew, w = 2e-23, 11e-15, 17.7e9, 400e-12
    f, amp, _ = white_spectrum(s_i, c_f)
    t = np.linspace(-w, 0, 81)
    g = np.full_like(t, 1 / (c_f * slew))
    expected = math.sqrt(s_i * w / 2) / (c_f * slew)
    assert m.isf_sigma_s(t, g, f, amp ** 2) == pytest.approx(expected, rel=0.01)
    assert m.isf_sigma_s(t, -g, f, amp ** 2) == pytest.approx(expected, rel=0.01)          # sign does not matter
    assert m.isf_sigma_s(t, 2 * g, f, amp ** 2) == pytest.approx(2 * expected, rel=0.01)
    with pytest.raises(m.NoiseError):
        m.isf_sigma_s(t, 0 * g, f, amp ** 2)


def test_isf_file_is_read_or_refused(tmp_path):
    (tmp_path / "refin_isf.txt").write_text("".join(f"{o:.4e} {3000 + o * 1e12:.1f}\n" for o in np.arange(-600e-12, 151e-12, 25e-12)))
    t, g = m.read_isf(tmp_path / "refin_isf.txt")
    assert len(t) == 31 and t[0] == pytest.approx(-600e-12) and g[-1] == pytest.approx(3150.0)
    (tmp_path / "short.txt").write_text("0 1\n1e-12 2\n")
    with pytest.raises(m.NoiseError):
        m.read_isf(tmp_path / "short.txt")
    (tmp_path / "back.txt").write_text("".join(f"{-o:.4e} 1.0\n" for o in np.arange(0, 20e-12, 1e-12)))
    with pytest.raises(m.NoiseError):
        m.read_isf(tmp_path / "back.txt")
    with pytest.raises(m.NoiseError, match="missing"):
        m.read_isf(tmp_path / "none.txt")


def test_moved_t_ref_clear_of_a_tie_stays():
    assert m.moved_t_ref_s(44.5) is None          # tt: STOP 44.5 ps after START
    assert m.moved_t_ref_s(-20.0) is None         # STOP leading by the clear margin
    assert m.moved_t_ref_s(485.0) is None


def test_moved_t_ref_near_a_tie_puts_stop_50_ps_ahead():
    # ss_125C_1v71 read 14.1 ps: the reference moves 64.1 ps later, so STOP - START becomes -50 ps (a swapped
    # sign would give +35.9 ps later and -21.8 ps, a factor of 2 on PHI_MOVED_PS -100 ps)
    assert m.moved_t_ref_s(14.1) == pytest.approx(64.1e-12)
    assert m.moved_t_ref_s(-5.0) == pytest.approx(45.0e-12)
    assert 14.1 - m.moved_t_ref_s(14.1) * 1e12 == pytest.approx(-50.0)
