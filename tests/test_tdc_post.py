"""benches/tdc_post.py on synthetic runs of benches/tdc_ramp.sp: the files a converter with known transitions,
dither delays, search and decision times would leave, and the figures they must give.

Known answers, each chosen so that a slip reads a different number: a factor of 2, a swapped sign or edge,
the worst value taken in the other order (both orders are written), the dither error over one delay only,
the ramp error halved, the fastest arbiter in place of the slowest; and a missing or garbled file raises.
"""

import numpy as np
import pytest

from benches import tdc_post

N = 40
D = 9.5e-12                          # s, the synthetic converter's step
VDD, VCLK = 1.8, 1.5
T0, T_REF, T_READ, K_MID = 0.5e-9, 8e-9, 1e-9, 7
G_RAMP = 3.13
T_PIL = 1.2e-9


def ideal_transitions_ps(offset_ps=0.0):
    """phi_i = (i + 1/2 - N/2)*D + offset: arbiter i decides START first above it."""
    return np.array([(i + 0.5 - N / 2) * D * 1e12 + offset_ps for i in range(N)])


def code_of_transitions(trans_ps):
    return lambda phi: int(np.sum(phi * 1e12 > trans_ps))


def ramp_wave(time, t_cross, rising, width=20e-12):
    """A 0/vdd edge crossing vdd/2 at t_cross, linear over `width`."""
    return edges(time, [t_cross], rising, width)


def edges(time, t_cross, rising, width=20e-12):
    """A 0/vdd waveform that toggles at each of t_cross (linear edges), its first edge rising or falling."""
    level = np.full_like(time, 0.0 if rising else VDD)
    sign = 1.0 if rising else -1.0
    for tc in t_cross:
        level += sign * VDD * np.clip((time - tc + width / 2) / width, 0.0, 1.0)
        sign = -sign
    return level


def write_taps(folder, trans_ps):
    """taps.txt: START input of arbiter i crosses at A_i = B_i + phi_i, STOP input at B_i; the START input
    then falls back 0.5 ns later and carries three more pulses (the pilot's dither edges), so only its
    first crossing is arbiter i's."""
    time = np.arange(0, 6.5e-9 + 1e-12, 10e-12)
    columns, header = [time], ["time"]
    for i, phi_ps in enumerate(trans_ps):
        b = T0 + 1.0e-9 + i * 40e-12
        a = b + phi_ps * 1e-12
        rising = i % 2 == 1            # odd stages: the line falls, the tap output rises
        starts = [a + k * T_PIL + s for k in range(4) for s in (0.0, 0.5e-9)]
        columns += [edges(time, starts, rising), edges(time, [b, b + 0.5e-9], rising)]
        header += [f"v(xdut.xa{i}.ab)", f"v(xdut.xa{i}.bb)"]
    np.savetxt(folder / "taps.txt", np.column_stack(columns), header=" ".join(header), comments="", fmt="%.9g")


def write_arbiters(folder, decide_s=(0.05e-9, 0.40e-9, 0.12e-9), t_end=T0 + T_REF - 60e-12):
    """arbiters.txt for len(decide_s) arbiters: STOP edge at t0 + 1 ns + 0.3 ns*j, decided decide_s[j] later
    (x rises, y stays low); searchrun.txt with the window."""
    time = np.arange(0, t_end + 1e-12, 5e-12)
    columns, header = [time], ["time"]
    for j, dec in enumerate(decide_s):
        t_stop = T0 + 1e-9 + 0.3e-9 * j
        f = ramp_wave(time, t_stop, rising=j % 2 == 0)
        x = ramp_wave(time, t_stop + dec, rising=True) if dec is not None else np.full_like(time, VDD / 2 + 0.1)
        y = np.zeros_like(time) if dec is not None else np.full_like(time, VDD / 2)
        columns += [f, x, y]
        header += [f"v(xdut.f{16 + j})", f"v(xdut.d{16 + j})", f"v(xdut.xa{16 + j}.y)"]
    np.savetxt(folder / "arbiters.txt", np.column_stack(columns), header=" ".join(header), comments="", fmt="%.9g")
    (folder / "searchrun.txt").write_text(f"t0_s {T0:.6g}\nt_end_s {t_end:.6g}\n")


def write_search(folder, rows, offset_ps=-5.0):
    """search.txt from [(phi_ps, start_first)]; the latch's input difference delta_in = offset - phi."""
    text = "j phi_s start_first gap_v delta_in_s\n" + "".join(
        f"{j} {phi * 1e-12:.6g} {first} {1.7 if first else -1.7} {(offset_ps - phi) * 1e-12:.6g}\n"
        for j, (phi, first) in enumerate(rows, 1))
    (folder / "search.txt").write_text(text)


def bisect_rows(boundary_ps, lo, hi, n=4):
    rows = []
    for _ in range(n):
        mid = (lo + hi) / 2
        first = int(mid > boundary_ps)
        rows.append((mid, first))
        lo, hi = (lo, mid) if first else (mid, hi)
    return rows


def write_run(folder, trans_ps=None, code_of=None, dith=(0.25, 0.5, 0.75), decide_s=(0.05e-9, 0.40e-9, 0.12e-9),
              search_rows=None, ramp=True, search=True, dither=True, pin_skew_s=-0.3e-12, vclk0=VCLK + 0.004):
    """Every file of a run; the ramp's codes from code_of(phi) (default: the transitions')."""
    trans_ps = ideal_transitions_ps() if trans_ps is None else np.asarray(trans_ps)
    code_of = code_of or code_of_transitions(trans_ps)
    w = (trans_ps[-1] - trans_ps[0]) / (N - 1) * 1e-12
    n_ramp = 2 * K_MID + 1
    phi = [(k - K_MID) * G_RAMP * D for k in range(n_ramp)]
    pilot = {"vdd_v": VDD, "vclk_v": VCLK, "vclk0_v": vclk0, "t0_s": T0, "t_ref_s": T_REF, "t_read_s": T_READ, "k_mid": K_MID,
             "d_est_s": D, "dith1_s": dith[0] * w, "dith2_s": dith[1] * w, "dith3_s": dith[2] * w,
             "pin_skew_s": pin_skew_s, "t_to19_s": 2.2e-9, "pred19_s": trans_ps[19] * 1e-12,
             "dither_run": int(dither), "search_run": int(search), "ramp_run": int(ramp)}
    (folder / "pilot.txt").write_text("".join(f"{k} {v:.8g}\n" for k, v in pilot.items()))
    write_taps(folder, trans_ps)
    if search:
        write_search(folder, search_rows or bisect_rows(trans_ps[19] + 0.2, trans_ps[19] - 0.8, trans_ps[19] + 0.8))
        write_arbiters(folder, decide_s)
    if ramp:
        (folder / "ramp.txt").write_text("k phi_s\n" + "".join(f"{k} {p:.6g}\n" for k, p in enumerate(phi)))
        time = np.arange(0, T0 + n_ramp * T_REF + T_READ + 1e-12, 0.5e-9)
        rows = []
        for t in time:
            k = int(np.floor((t - T0 - 0.3e-9) / T_REF)) - 1
            code = code_of(phi[k]) if 0 <= k < n_ramp else 0
            rows.append([t] + [VDD if i < code else 0.0 for i in range(N)])
        header = "time " + " ".join(f"v(therm_{i})" for i in range(N))
        np.savetxt(folder / "therm.txt", np.array(rows), header=header, comments="", fmt="%.9g")
        (folder / "supply.txt").write_text("i_vdd_a 1.0e-3\n")
    (folder / "meas.log").write_text("e0                  =  1.5e-09\n")
    return phi


# ---- the ideal converter -----------------------------------------------------------------------------

def test_ideal_run_gives_its_known_figures(tmp_path):
    write_run(tmp_path)
    values, ramp, errors = tdc_post.figures(tmp_path)
    assert errors == []
    assert values["trans_step_ps"] == pytest.approx(D * 1e12, abs=1e-3)
    assert values["trans_span_ps"] == pytest.approx((N - 1) * D * 1e12, abs=1e-2)
    assert values["offset_ps"] == pytest.approx(0.0, abs=1e-3)
    assert values["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert values["step_ps"] == pytest.approx(D * 1e12, rel=0.03)
    assert values["ramp_error_lsb"] <= 0.55
    assert values["span_ps"] == pytest.approx((N - 1) * D * 1e12, abs=D * 1e12)
    assert values["dither_error_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert values["pin_skew_ps"] == pytest.approx(-0.3)
    assert values["vclk_v"] == pytest.approx(VCLK)
    assert values["n_tdc"] == N
    assert values["i_ma"] == pytest.approx(1.0)
    assert len(ramp) == 2 * K_MID + 1
    assert tdc_post.main([str(tmp_path)]) == 0


def test_main_prints_every_figure(tmp_path, capsys):
    write_run(tmp_path)
    assert tdc_post.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for name in ("step_ps", "span_ps", "ramp_error_lsb", "decide_ns", "dnl_max_lsb", "dither_error_lsb",
                 "tie_phi_ps", "offset_ps", "trans_step_ps"):
        assert f"\n{name} = " in "\n" + out


# ---- transitions: step, offset, DNL -------------------------------------------------------------------

def test_offset_is_the_centre_of_the_mid_code_with_its_sign(tmp_path):
    write_run(tmp_path, trans_ps=ideal_transitions_ps(offset_ps=2.0))
    values, _, _ = tdc_post.figures(tmp_path)
    assert values["offset_ps"] == pytest.approx(2.0, abs=1e-3)   # STOP must lead by 2 ps less: +2, not -2


def test_transitions_take_each_input_first_crossing(tmp_path):
    # the START input carries four pulses; a later crossing would move phi_i by a whole pilot period
    trans = ideal_transitions_ps()
    write_run(tmp_path, trans_ps=trans)
    pilot = tdc_post.read_pilot(tmp_path)
    assert tdc_post.transitions_ps(tmp_path, pilot) == pytest.approx(trans, abs=1e-3)


def test_swapped_start_and_stop_reverse_the_transitions(tmp_path):
    write_run(tmp_path, trans_ps=-ideal_transitions_ps(), ramp=False, search=False)
    values, _, errors = tdc_post.figures(tmp_path)
    assert values["trans_step_ps"] == pytest.approx(-D * 1e12, abs=1e-3)
    assert any("swapped" in error for error in errors)
    assert tdc_post.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("shift, dnl", [(+0.25, -0.5), (-0.25, +0.5)])
def test_dnl_is_the_largest_magnitude_either_sign(tmp_path, shift, dnl):
    # transitions 10 and 11 moved towards (or away from) each other by 0.25 D each: code 11 is 0.5 D
    # narrower (or wider), its neighbours 0.25 D wider (narrower); the ends stay, so W = D
    trans = ideal_transitions_ps()
    trans[10] += shift * D * 1e12
    trans[11] -= shift * D * 1e12
    assert tdc_post.dnl_lsb(trans)[10] == pytest.approx(dnl, abs=1e-9)
    write_run(tmp_path, trans_ps=trans)
    values, _, _ = tdc_post.figures(tmp_path)
    assert values["dnl_max_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert values["trans_step_ps"] == pytest.approx(D * 1e12, abs=1e-3)


def test_step_and_span_from_transitions_scale_with_d():
    trans = ideal_transitions_ps() * 2
    assert tdc_post.trans_step_ps(trans) == pytest.approx(2 * D * 1e12)
    assert tdc_post.trans_span_ps(trans) == pytest.approx(2 * (N - 1) * D * 1e12)


# ---- dither -------------------------------------------------------------------------------------------

@pytest.mark.parametrize("dith, error", [((0.25, 0.58, 0.75), 0.08), ((0.33, 0.5, 0.75), 0.08),
                                         ((0.25, 0.5, 0.67), 0.08), ((0.25, 0.45, 0.83), 0.08)])
def test_dither_error_is_the_worst_of_all_three_delays(tmp_path, dith, error):
    write_run(tmp_path, dith=dith)
    values, _, _ = tdc_post.figures(tmp_path)
    assert values["dither_error_lsb"] == pytest.approx(error, abs=1e-4)
    assert [values[f"dith{d}_lsb"] for d in (1, 2, 3)] == pytest.approx(list(dith), abs=1e-4)


def test_dither_in_lsb_is_delay_over_the_step():
    pilot = {"dith1_s": 2.0e-12, "dith2_s": 4.0e-12, "dith3_s": 6.0e-12}
    assert tdc_post.dither_lsb(pilot, 8.0) == pytest.approx([0.25, 0.5, 0.75])


# ---- the search and the slowest decision ---------------------------------------------------------------

def test_search_brackets_the_boundary(tmp_path):
    trans = ideal_transitions_ps()
    boundary = trans[19] + 0.23
    rows = bisect_rows(boundary, trans[19] - 0.8, trans[19] + 0.8)
    write_run(tmp_path, trans_ps=trans, search_rows=rows)
    tie, bracket, last, in_bracket = tdc_post.tie_search(tmp_path)
    assert bracket == pytest.approx(0.1)
    assert in_bracket == pytest.approx(0.1)            # delta_in moves with phi, the other way
    assert abs(tie - boundary) <= 0.05
    assert last == pytest.approx(rows[-1][0])
    values, _, _ = tdc_post.figures(tmp_path)
    assert values["tie_resid_ps"] == pytest.approx(tie - trans[19])
    assert values["tie_resid_ps"] > 0            # the boundary lies above the crossings' phi_19


def test_search_in_bracket_reads_reordered_numerics_as_negative(tmp_path):
    rows = bisect_rows(-5.3, -6.1, -4.5)
    write_search(tmp_path, rows)
    text = (tmp_path / "search.txt").read_text().split("\n")
    last = text[len(rows)].split()
    last[4] = f"{float(last[4]) + (0.5e-12 if last[2] == '1' else -0.5e-12):.6g}"   # the last one 0.5 ps off
    text[len(rows)] = " ".join(last)
    (tmp_path / "search.txt").write_text("\n".join(text))
    assert tdc_post.tie_search(tmp_path)[3] == pytest.approx(0.1 - 0.5, abs=1e-6)


@pytest.mark.parametrize("rows, match", [
    ([(-5.0, 1), (-5.4, 1), (-5.6, 1), (-5.7, 1)], "did not bracket"),
    ([(-5.0, 0), (-4.6, 0), (-4.4, 0), (-4.3, 0)], "did not bracket"),
    ([(-5.0, 1), (-5.4, 0), (-5.2, 0), (-5.1, 1), (-5.3, 1)], "not monotonic"),
    ([(-5.0, 1), (-5.4, 0)], "wide"),
])
def test_search_that_does_not_find_a_near_tie_raises(tmp_path, rows, match):
    write_search(tmp_path, rows)
    with pytest.raises(tdc_post.PostError, match=match):
        tdc_post.tie_search(tmp_path)


def test_failed_search_keeps_the_ramp_and_exits_1(tmp_path):
    write_run(tmp_path, search_rows=[(-5.0, 1), (-5.4, 1), (-5.6, 1), (-5.7, 1)])
    values, _, errors = tdc_post.figures(tmp_path)
    assert "decide_ns" not in values and "ramp_error_lsb" in values
    assert errors and errors[0].startswith("search:")
    assert tdc_post.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("decide_s", [(0.05e-9, 0.40e-9, 0.12e-9), (0.40e-9, 0.05e-9, 0.12e-9),
                                      (0.12e-9, 0.05e-9, 0.40e-9)])
def test_decide_is_the_slowest_arbiter_after_its_own_stop_edge(tmp_path, decide_s):
    write_run(tmp_path, decide_s=decide_s)
    values, _, _ = tdc_post.figures(tmp_path)
    # from each arbiter's STOP edge (not from t0, 1 ns and more earlier), the slowest of the three
    assert values["decide_ns"] == pytest.approx(0.40, abs=0.01)


def test_undecided_arbiter_reads_a_whole_period(tmp_path):
    write_run(tmp_path, decide_s=(0.05e-9, None, 0.12e-9))
    values, _, _ = tdc_post.figures(tmp_path)
    assert values["decide_ns"] == pytest.approx(T_REF * 1e9)


# ---- the ramp ------------------------------------------------------------------------------------------

def test_reversed_ramp_fails_ramp_error(tmp_path):
    trans = ideal_transitions_ps()
    write_run(tmp_path, code_of=lambda phi: code_of_transitions(trans)(-phi))
    values, _, _ = tdc_post.figures(tmp_path)
    assert values["step_ps"] < 0
    assert values["ramp_error_lsb"] > 1.5


def test_ramp_error_is_the_whole_largest_error():
    # phi on whole steps: the ideal code is N/2 + k; one code 2 high, one 1 low: the error is 2.0
    phi = np.array([k * D for k in range(-8, 9)])
    code = np.array([N // 2 + k for k in range(-8, 9)])
    code[3] += 2
    code[12] -= 1
    assert tdc_post.ramp_error_lsb(phi, code, N, D * 1e12) == pytest.approx(2.0)
    assert tdc_post.ramp_error_lsb(phi, code, N, -D * 1e12) == pytest.approx(2.0)
    code[3] -= 4                                   # now 2 low: the magnitude, not the signed maximum
    assert tdc_post.ramp_error_lsb(phi, code, N, D * 1e12) == pytest.approx(2.0)


def test_ramp_error_is_judged_against_the_fixed_centre():
    # a converter one whole step off centre has a ramp error of 1, although its slope is right
    phi = np.array([k * D for k in range(-8, 9)])
    code = np.array([N // 2 + k + 1 for k in range(-8, 9)])
    assert tdc_post.ramp_error_lsb(phi, code, N, D * 1e12) == pytest.approx(1.0)


def test_step_is_the_inverse_slope():
    phi = np.array([k * 2 * D for k in range(-8, 9)])
    code = np.array([N // 2 + k for k in range(-8, 9)])
    assert tdc_post.step_ps(phi, code, N) == pytest.approx(2 * D * 1e12)


def test_pilot_without_dither_edges_prints_no_dither_figures(tmp_path):
    write_run(tmp_path, dither=False)
    values, _, errors = tdc_post.figures(tmp_path)
    assert errors == [] and "dither_error_lsb" not in values and "dith1_lsb" not in values


def test_ramp_skipped_in_a_mismatch_sample_needs_no_ramp_files(tmp_path):
    write_run(tmp_path, ramp=False)
    values, ramp, errors = tdc_post.figures(tmp_path)
    assert errors == [] and ramp == []
    assert "dnl_max_lsb" in values and "ramp_error_lsb" not in values


# ---- missing and garbled files ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["pilot.txt", "taps.txt", "meas.log"])
def test_missing_pilot_file_raises(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(tdc_post.PostError):
        tdc_post.figures(tmp_path)
    assert tdc_post.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("name, part", [("ramp.txt", "ramp"), ("therm.txt", "ramp"), ("supply.txt", "ramp"),
                                        ("search.txt", "search"), ("searchrun.txt", "search"),
                                        ("arbiters.txt", "search")])
def test_missing_search_or_ramp_file_is_an_error(tmp_path, name, part):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    _, _, errors = tdc_post.figures(tmp_path)
    assert any(error.startswith(part + ":") for error in errors)
    assert tdc_post.main([str(tmp_path)]) == 1


def test_pilot_lacking_a_key_raises(tmp_path):
    write_run(tmp_path)
    text = "".join(line + "\n" for line in (tmp_path / "pilot.txt").read_text().split("\n")
                   if line and not line.startswith("dith2_s"))
    (tmp_path / "pilot.txt").write_text(text)
    with pytest.raises(tdc_post.PostError, match="dith2_s"):
        tdc_post.figures(tmp_path)


@pytest.mark.parametrize("name, old, new", [("ramp.txt", "\n3 ", "\n3 x"), ("pilot.txt", "d_est_s ", "d_est_s nan"),
                                            ("search.txt", "\n2 ", "\n2 1 "), ("search.txt", "\n3 ", "\n3 x")])
def test_garbled_line_raises(tmp_path, name, old, new):
    write_run(tmp_path)
    text = (tmp_path / name).read_text().replace(old, new, 1)
    (tmp_path / name).write_text(text)
    if name == "pilot.txt":
        with pytest.raises(tdc_post.PostError):
            tdc_post.figures(tmp_path)
    else:
        _, _, errors = tdc_post.figures(tmp_path)
        assert errors


@pytest.mark.parametrize("name", ["therm.txt", "taps.txt", "arbiters.txt"])
def test_table_row_one_column_short_raises(tmp_path, name):
    write_run(tmp_path)
    lines = (tmp_path / name).read_text().split("\n")
    lines[5] = lines[5].rsplit(" ", 1)[0]
    (tmp_path / name).write_text("\n".join(lines))
    with pytest.raises(tdc_post.PostError):
        tdc_post.read_table(tmp_path / name)


def test_bit_between_rails_raises(tmp_path):
    write_run(tmp_path)
    header, data = tdc_post.read_table(tmp_path / "therm.txt")
    data[:, 5] = VDD / 2
    np.savetxt(tmp_path / "therm.txt", data, header=" ".join(header), comments="", fmt="%.9g")
    _, _, errors = tdc_post.figures(tmp_path)
    assert any("between the rails" in error for error in errors)


def test_clock_rail_still_starting_raises(tmp_path):
    write_run(tmp_path, vclk0=0.62)
    with pytest.raises(tdc_post.PostError, match="clock rail"):
        tdc_post.figures(tmp_path)


def test_failed_measure_raises(tmp_path):
    write_run(tmp_path)
    (tmp_path / "meas.log").write_text(" meas tran e3 when v(xdut.s0)=0.9 rise=4 failed!\n")
    with pytest.raises(tdc_post.PostError, match="meas.log"):
        tdc_post.figures(tmp_path)
