"""The `tdc` bench's figures: hc_tdc's code against the known ramp that benches/tdc_ramp.sp ran.

Run by signoff after the deck, from the project root, with $SIGNOFF_DIR the deck's run folder:

    python3 -m benches.tdc_post                  # under signoff
    python3 -m benches.tdc_post build/dev/tt_027C_1v80/tdc_ramp      # a run by hand

The deck writes into its folder: pilot.txt (`name value` lines: vdd_v, t0_s, t_ref_s, t_read_s,
k_mid, d_est_s, dith1_s .. dith3_s), ramp.txt (k, phi_k in s), therm.txt (therm_0 .. therm_{N-1} on a
0.5 ns grid), arbiters.txt (the STOP line node and both decision nodes of the middle arbiters) and
supply.txt (`i_vdd_a value`, the mean current of the converter's supply source), and its measures'
results to meas.log (none may have failed).
Printed, as `name = number`:

    step_ps           D = 1/slope of the least-squares line code = c0 + phi/D over the points off the end
                      stops (0 < code < N)
    span_ps           the range of phi over which the code is off its end stops: each end lies between the
                      outermost point off the end stops and its neighbour on the end stop, and is placed
                      at (codes from that point to the end stop - 1/2)*|D| beyond it
    ramp_error_lsb    max |code - (N/2 + phi/|D|)| over the points off the end stops: sign and centre
                      fixed (START = reference, code N/2 at phi = 0), so a swapped edge reads ~2|phi|/D
    dith1_lsb .. dith3_lsb   each dither code's delay of START (from the deck's pilot) over D: d/4 ideal
    dither_error_lsb  max |dith_d_lsb - d/4|
    decide_ns         the slowest middle arbiter's decision (|x - y| past vdd/2 for the last time) after
                      its STOP edge, in the conversion at phi = 0
    i_ma              the converter's mean supply current over the ramp's conversions (125 MHz)

dnl_max_lsb is not printed: the ramp steps ~3.6 codes a point (the bench's 5 minutes allow 13
conversions), which cannot place each code's transitions. Any missing file, unreadable line, bit left between the
rails at the read time, or ramp that does not pass both end stops raises, and the exit code is 1.
"""

import os
import sys
from pathlib import Path

import numpy as np


class PostError(RuntimeError):
    """A file the deck should have written is missing or unreadable, or the run cannot be judged."""


def read_pilot(folder):
    """{name: float} from pilot.txt; every line `name value`."""
    values = {}
    for number, line in enumerate(_lines(folder / "pilot.txt"), 1):
        words = line.split()
        if len(words) != 2:
            raise PostError(f"pilot.txt line {number}: expected `name value`, got {line!r}")
        values[words[0]] = _float(words[1], f"pilot.txt line {number}")
    need = {"vdd_v", "t0_s", "t_ref_s", "t_read_s", "k_mid", "d_est_s", "dith1_s", "dith2_s", "dith3_s"}
    if need - values.keys():
        raise PostError(f"pilot.txt lacks {sorted(need - values.keys())}")
    return values


def read_ramp(folder):
    """phi_k in s, in the order of the conversions (ramp.txt: header `k phi_s`, then `k phi`)."""
    lines = _lines(folder / "ramp.txt")
    if not lines or lines[0].split() != ["k", "phi_s"]:
        raise PostError("ramp.txt: the first line must be `k phi_s`")
    phi = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2 or _float(words[0], f"ramp.txt line {number}") != len(phi):
            raise PostError(f"ramp.txt line {number}: expected `{len(phi)} phi`, got {line!r}")
        phi.append(_float(words[1], f"ramp.txt line {number}"))
    if len(phi) < 5:
        raise PostError(f"ramp.txt: {len(phi)} conversions, too few for a ramp")
    return np.array(phi)


def read_table(path):
    """(header, data) of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = _lines(path)
    if len(lines) < 2:
        raise PostError(f"{path.name}: no data")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise PostError(f"{path.name} line {number}: {len(words)} columns, header has {len(header)}")
        rows.append([_float(word, f"{path.name} line {number}") for word in words])
    return header, np.array(rows)


def codes(folder, pilot, n_conv):
    """Code of each conversion: ones among therm_i at t0 + (k + 1)*t_ref + t_read (after the retime)."""
    header, data = read_table(folder / "therm.txt")
    if header[0] != "time" or len(header) < 3:
        raise PostError("therm.txt: expected `time v(therm_0) ...`")
    time, bits = data[:, 0], data[:, 1:]
    vdd = pilot["vdd_v"]
    out = []
    for k in range(n_conv):
        t_read = pilot["t0_s"] + (k + 1) * pilot["t_ref_s"] + pilot["t_read_s"]
        row = int(np.argmin(abs(time - t_read)))
        if abs(time[row] - t_read) > 1e-12:
            raise PostError(f"therm.txt has no row at {t_read:.4e} s (conversion {k})")
        level = bits[row] / vdd
        undecided = np.flatnonzero((level > 0.2) & (level < 0.8))
        if undecided.size:
            raise PostError(f"conversion {k}: therm {list(undecided)} between the rails when read")
        out.append(int(np.sum(level > 0.5)))
    return np.array(out), bits.shape[1]


def step_ps(phi_s, code, n_tdc):
    """D = 1/slope of code = c0 + phi/D, least squares over the points off the end stops."""
    inside = (code > 0) & (code < n_tdc)
    if inside.sum() < 3:
        raise PostError(f"only {inside.sum()} ramp points off the end stops")
    slope = np.polyfit(phi_s[inside] * 1e12, code[inside], 1)[0]
    if slope == 0:
        raise PostError("the code does not move with phi")
    return 1 / slope


def span_ps(phi_s, code, n_tdc, d_ps):
    """Range of phi over which the code is off its end stops. Each end lies between the outermost
    point off the end stops and its neighbour on the end stop, at (codes to the end stop - 1/2)*|D|
    beyond that point (clipped to the two points)."""
    phi = phi_s * 1e12
    order = np.argsort(phi)
    phi, code = phi[order], code[order]
    inside = np.flatnonzero((code > 0) & (code < n_tdc))
    if not inside.size:
        raise PostError("no ramp point off the end stops")
    b, e = inside.min(), inside.max()
    if b == 0 or e == len(phi) - 1 or code[b - 1] not in (0, n_tdc) or code[e + 1] not in (0, n_tdc):
        raise PostError("the ramp does not pass both end stops")
    d = abs(d_ps)
    lower = max(phi[b] - (abs(code[b] - code[b - 1]) - 0.5) * d, phi[b - 1])
    upper = min(phi[e] + (abs(code[e + 1] - code[e]) - 0.5) * d, phi[e + 1])
    return upper - lower


def ramp_error_lsb(phi_s, code, n_tdc, d_ps):
    """max |code - (N/2 + phi/|D|)| over the points off the end stops (sign and centre fixed)."""
    inside = (code > 0) & (code < n_tdc)
    ideal = n_tdc / 2 + phi_s[inside] * 1e12 / abs(d_ps)
    return float(np.max(abs(code[inside] - ideal)))


def dither_lsb(pilot, d_ps):
    """Each dither code's delay of START over the step: d/4 ideal."""
    return [pilot[f"dith{d}_s"] * 1e12 / abs(d_ps) for d in (1, 2, 3)]


def decide_ns(folder, pilot):
    """Slowest decision after the STOP edge among the middle arbiters, in the conversion at phi = 0.

    arbiters.txt holds, per arbiter, three columns: its STOP line node f_i and its two decision nodes.
    The decision is the last time |x - y| rises through vdd/2 in the conversion's period."""
    header, data = read_table(folder / "arbiters.txt")
    if header[0] != "time" or (len(header) - 1) % 3:
        raise PostError("arbiters.txt: expected time and three columns per arbiter")
    time = data[:, 0]
    start = pilot["t0_s"] + pilot["k_mid"] * pilot["t_ref_s"]
    window = (time >= start) & (time < start + pilot["t_ref_s"])
    t = time[window]
    half = pilot["vdd_v"] / 2
    slowest = -np.inf
    for j in range(1, len(header), 3):
        f, x, y = data[window, j], data[window, j + 1], data[window, j + 2]
        t_stop = _crossings(t, f - half)
        if not t_stop.size:
            raise PostError(f"{header[j]}: no STOP edge in the conversion at phi = 0")
        gap = abs(x - y) - half
        rising = _crossings(t, gap, rising=True)
        if not rising.size or gap[-1] < 0:
            return pilot["t_ref_s"] * 1e9     # undecided at the end of the period
        slowest = max(slowest, rising[-1] - t_stop[0])
    return max(slowest, 0.0) * 1e9


def supply_ma(folder):
    """Mean supply current in mA (the source's current is negative when it delivers)."""
    lines = _lines(folder / "supply.txt")
    words = lines[0].split() if len(lines) == 1 else []
    if len(words) != 2 or words[0] != "i_vdd_a":
        raise PostError("supply.txt: expected one line `i_vdd_a value`")
    return abs(_float(words[1], "supply.txt")) * 1e3


def check_measures(folder):
    """The deck's measures went to meas.log: each must have found its crossing."""
    lines = _lines(folder / "meas.log")
    failed = [line for line in lines if "fail" in line.lower() or "error" in line.lower()]
    if failed:
        raise PostError(f"meas.log: {failed[0].strip()}")


def figures(folder):
    folder = Path(folder)
    check_measures(folder)
    pilot = read_pilot(folder)
    phi = read_ramp(folder)
    code, n_tdc = codes(folder, pilot, len(phi))
    d = step_ps(phi, code, n_tdc)
    dith = dither_lsb(pilot, d)
    return {
        "step_ps": d,
        "span_ps": span_ps(phi, code, n_tdc, d),
        "ramp_error_lsb": ramp_error_lsb(phi, code, n_tdc, d),
        "dith1_lsb": dith[0],
        "dith2_lsb": dith[1],
        "dith3_lsb": dith[2],
        "dither_error_lsb": max(abs(value - (i + 1) / 4) for i, value in enumerate(dith)),
        "decide_ns": decide_ns(folder, pilot),
        "i_ma": supply_ma(folder),
    }, list(zip(phi, code))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, ramp = figures(folder)
    except (PostError, OSError) as error:
        print(f"tdc_post: {error}", file=sys.stderr)
        return 1
    for phi, code in ramp:
        print(f"# phi {phi * 1e12:8.2f} ps  code {code}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def _lines(path):
    if not path.is_file():
        raise PostError(f"{path} is missing")
    return [line for line in path.read_text().split("\n") if line.strip()]


def _float(word, where):
    try:
        return float(word)
    except ValueError:
        raise PostError(f"{where}: {word!r} is not a number") from None


def _crossings(t, v, rising=None):
    """Times at which v crosses zero (interpolated); rising=True: upward crossings only."""
    sign = v >= 0
    idx = np.flatnonzero(sign[1:] != sign[:-1])
    if rising:
        idx = idx[~sign[idx]]
    frac = -v[idx] / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


if __name__ == "__main__":
    sys.exit(main())
