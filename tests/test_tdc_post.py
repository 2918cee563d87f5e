"""benches/tdc_post.py on synthetic runs of benches/tdc_ramp.sp: files an ideal converter would leave.

An ideal 40-stage converter (therm_i = 1 when phi > (i + 1/2 - 20)*D) read over the bench's ramp must
give D back, a ramp error of at most half a step and a span of N*D; the same ramp read backwards
(START and STOP swapped) must fail the ramp error row (1.5 LSB); a missing or garbled file, or a bit
left between the rails, must raise (the post then exits 1).
"""

import numpy as np
import pytest

from benches import tdc_post

N = 40
D = 9.5e-12
VDD = 1.8
T0, T_REF, T_READ, K_MID = 0.5e-9, 8e-9, 1e-9, 7
G_RAMP = 3.13


def ideal_code(phi):
    return int(sum(phi > (i + 0.5 - N / 2) * D for i in range(N)))


def write_run(folder, code_of=ideal_code, dith=(0.25, 0.5, 0.75), decide_s=50e-12):
    """The four files of a run whose conversions give code_of(phi_k)."""
    n_ramp = 2 * K_MID + 1
    phi = [(k - K_MID) * G_RAMP * D for k in range(n_ramp)]
    pilot = {"vdd_v": VDD, "t0_s": T0, "t_ref_s": T_REF, "t_read_s": T_READ, "k_mid": K_MID,
             "d_est_s": D, "dith1_s": dith[0] * D, "dith2_s": dith[1] * D, "dith3_s": dith[2] * D}
    (folder / "pilot.txt").write_text("".join(f"{k} {v:.6g}\n" for k, v in pilot.items()))
    (folder / "ramp.txt").write_text("k phi_s\n" + "".join(f"{k} {p:.6g}\n" for k, p in enumerate(phi)))
    # therm: 0.5 ns grid; conversion k's code appears 0.3 ns after START edge k + 1
    time = np.arange(0, T0 + n_ramp * T_REF + T_READ + 1e-12, 0.5e-9)
    rows = []
    for t in time:
        k = int(np.floor((t - T0 - 0.3e-9) / T_REF)) - 1
        code = code_of(phi[k]) if 0 <= k < n_ramp else 0
        rows.append([t] + [VDD if i < code else 0.0 for i in range(N)])
    header = "time " + " ".join(f"v(therm_{i})" for i in range(N))
    np.savetxt(folder / "therm.txt", np.array(rows), header=header, comments="")
    # arbiters: one arbiter; STOP edge 1 ns into the conversion at phi = 0, decided decide_s later
    t = np.arange(0, T0 + (K_MID + 1) * T_REF, 5e-12)
    start = T0 + K_MID * T_REF
    f = np.where((t > start + 1e-9) & (t < start + 1.5e-9), VDD, 0.0)
    x = np.where(t > start + 1e-9 + decide_s, VDD, 0.0)
    y = np.zeros_like(t)
    np.savetxt(folder / "arbiters.txt", np.column_stack([t, f, x, y]),
               header="time v(xdut.f20) v(xdut.d20) v(xdut.xa20.y)", comments="")
    (folder / "supply.txt").write_text("i_vdd_a -1.0e-3\n")
    (folder / "meas.log").write_text("e0                  =  1.5e-09\n")
    return phi


def test_ideal_ramp_passes(tmp_path):
    write_run(tmp_path)
    values, _ = tdc_post.figures(tmp_path)
    assert values["step_ps"] == pytest.approx(D * 1e12, rel=0.03)
    assert values["ramp_error_lsb"] <= 0.55
    assert values["span_ps"] == pytest.approx((N - 1) * D * 1e12, abs=D * 1e12)
    assert values["dither_error_lsb"] < 0.05
    assert values["decide_ns"] == pytest.approx(0.05, abs=0.01)
    assert values["i_ma"] == pytest.approx(1.0)
    assert tdc_post.main([str(tmp_path)]) == 0


def test_reversed_ramp_fails_ramp_error(tmp_path):
    write_run(tmp_path, code_of=lambda phi: ideal_code(-phi))
    values, _ = tdc_post.figures(tmp_path)
    assert values["step_ps"] < 0
    assert values["ramp_error_lsb"] > 1.5


@pytest.mark.parametrize("name", ["pilot.txt", "ramp.txt", "therm.txt", "arbiters.txt", "supply.txt", "meas.log"])
def test_missing_file_raises(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(tdc_post.PostError):
        tdc_post.figures(tmp_path)
    assert tdc_post.main([str(tmp_path)]) == 1


def test_garbled_line_raises(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "ramp.txt").read_text().replace("\n3 ", "\n3 x", 1)
    (tmp_path / "ramp.txt").write_text(text)
    with pytest.raises(tdc_post.PostError):
        tdc_post.figures(tmp_path)


def test_garbled_therm_raises(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "therm.txt").read_text().split("\n")
    lines[5] = lines[5].rsplit(" ", 1)[0]          # a row one column short
    (tmp_path / "therm.txt").write_text("\n".join(lines))
    with pytest.raises(tdc_post.PostError):
        tdc_post.figures(tmp_path)


def test_bit_between_rails_raises(tmp_path):
    write_run(tmp_path)
    header, data = tdc_post.read_table(tmp_path / "therm.txt")
    data[:, 5] = VDD / 2
    np.savetxt(tmp_path / "therm.txt", data, header=" ".join(header), comments="")
    with pytest.raises(tdc_post.PostError, match="between the rails"):
        tdc_post.figures(tmp_path)


def test_failed_measure_raises(tmp_path):
    write_run(tmp_path)
    (tmp_path / "meas.log").write_text(" meas tran e3 when v(xdut.s0)=0.9 rise=4 failed!\n")
    with pytest.raises(tdc_post.PostError, match="meas.log"):
        tdc_post.figures(tmp_path)
