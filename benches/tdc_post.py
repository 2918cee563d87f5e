"""The `tdc` bench's figures: hc_tdc against the known ramp and the pilot and search that benches/tdc_ramp.sp ran.

Run by signoff after the deck, from the project root, with $SIGNOFF_DIR the deck's run folder:

    python3 -m benches.tdc_post                  # under signoff
    python3 -m benches.tdc_post build/dev/tt_027C_1v80/tdc_ramp      # a run by hand

The deck writes into its folder: pilot.txt (`name value` lines: levels, times, d_est_s, dith1_s ..
dith3_s, pin_skew_s, t_to19_s, pred19_s, and which parts ran: dither_run, search_run, ramp_run), taps.txt (both
latch inputs of every arbiter, the pilot's conversion at phi = 0), search.txt and searchrun.txt (the
search's conversions; the last one's window), arbiters.txt (the STOP line node and both decision
nodes of arbiters 16..23 in the last search conversion), ramp.txt (k, phi_k in s), therm.txt
(therm_0 .. therm_{N-1} on a 0.5 ns grid) and supply.txt (`i_vdd_a value`); its measures' results go
to meas.log (none may have failed). Printed, as `name = number`:

  From the pilot (every run):
    trans_step_ps     W, the mean code width: (phi_{N-1} - phi_0)/(N - 1), where phi_i is arbiter i's
                      transition, the phi above which it decides START first: phi_i = A_i - B_i, the
                      crossings (vdd/2) of its START and STOP latch inputs in the conversion at phi = 0
                      (moving STOP by dphi moves B_i by dphi; the two lines share nothing else)
    trans_span_ps     phi_{N-1} - phi_0: the range of phi over which the code is off its end stops
    offset_ps         (phi_{N/2-1} + phi_{N/2})/2, the centre of code N/2: the lock point (0 ideally)
    dnl_max_lsb       max over codes k = 1 .. N-1 of |(phi_k - phi_{k-1})/W - 1|. What the crossings do not
                      see is each latch's own offset behind its inputs; the search measures it at arbiter 19
                      (tie_resid_ps)
    dith1_lsb .. dith3_lsb   each dither code's delay of START over W: d/4 ideal (when the pilot carried them)
    dither_error_lsb  max over d = 1, 2, 3 of |dith_d_lsb - d/4|
    pin_skew_ps       t(stop pin) - t(start pin) at phi = 0 of the sources (0 up to the numerics)
    vclk_v            the clock rail under the two flops and its load (at the pilot's end; it may not have
                      moved more than 20 mV from the operating point, or the run raises)
  From the search (review R4; when it ran):
    tie_phi_ps        the middle of the final bracket of arbiter 19's boundary (no wider than 0.1 ps)
    tie_resid_ps      tie_phi - phi_19 (the search against the crossings: the latch's own offset, and the
                      two passes' numerics, trtol 0.2 and 1)
    tie_in_bracket_ps the same bracket in the latch's own input difference A_19 - B_19, read in each search
                      conversion: how near the latch came to its threshold (negative: the numerics, ~1 ps
                      from one conversion to the next, reordered the conversions)
    decide_ns         the slowest of arbiters 16..23 in the last search conversion (within the bracket's
                      width of the boundary): the last time |x - y| rises through vdd/2, after its STOP
                      edge; undecided at the window's end reads a whole reference period
  From the ramp (when it ran):
    step_ps           D = 1/slope of the least-squares line code = c0 + phi/D over the points off the end
                      stops (0 < code < N)
    span_ps           the range of phi over which the code is off its end stops: each end lies between the
                      outermost point off the end stops and its neighbour on the end stop, and is placed
                      at (codes from that point to the end stop - 1/2)*|D| beyond it
    ramp_error_lsb    max |code - (N/2 + phi/|D|)| over the points off the end stops: sign and centre
                      fixed (START = reference, code N/2 at phi = 0), so a swapped edge reads ~2|phi|/D
    i_ma              the converter's mean supply current over the ramp's conversions (125 MHz)

Any missing file, unreadable line, bit left between the rails at the read time, ramp that does not pass
both end stops, or search that does not bracket a boundary within 0.1 ps raises, and the exit code is 1.
"""

import os
import sys
from pathlib import Path

import numpy as np

TIE_ARBITER = 19      # the search's arbiter: code 19 / 20, the boundary below the lock point
TIE_BRACKET_PS = 0.1  # the search must end within this of the boundary (design review of release 1, R4)
RAIL_SETTLED_V = 0.02  # vclk may move no more than this over the pilot: a rail still starting is no bench
PILOT_KEYS = {"vdd_v", "vclk_v", "vclk0_v", "t0_s", "t_ref_s", "t_read_s", "k_mid", "d_est_s", "dith1_s", "dith2_s",
              "dith3_s", "pin_skew_s", "t_to19_s", "pred19_s", "dither_run", "search_run", "ramp_run"}


class PostError(RuntimeError):
    """A file the deck should have written is missing or unreadable, or the run cannot be judged."""


# ---- reading ----------------------------------------------------------------------------------------

def read_pilot(folder):
    """{name: float} from pilot.txt; every line `name value`."""
    values = {}
    for number, line in enumerate(_lines(Path(folder) / "pilot.txt"), 1):
        words = line.split()
        if len(words) != 2:
            raise PostError(f"pilot.txt line {number}: expected `name value`, got {line!r}")
        values[words[0]] = _float(words[1], f"pilot.txt line {number}")
    if PILOT_KEYS - values.keys():
        raise PostError(f"pilot.txt lacks {sorted(PILOT_KEYS - values.keys())}")
    if abs(values["vclk_v"] - values["vclk0_v"]) > RAIL_SETTLED_V:
        raise PostError(f"the clock rail moved from {values['vclk0_v']:.3f} V to {values['vclk_v']:.3f} V over the "
                        "pilot: the operating point did not find the regulator running")
    return values


def read_ramp(folder):
    """phi_k in s, in the order of the conversions (ramp.txt: header `k phi_s`, then `k phi`)."""
    lines = _lines(Path(folder) / "ramp.txt")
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


def check_measures(folder):
    """The deck's measures went to meas.log: each must have found its crossing."""
    lines = _lines(Path(folder) / "meas.log")
    failed = [line for line in lines if "fail" in line.lower() or "error" in line.lower()]
    if failed:
        raise PostError(f"meas.log: {failed[0].strip()}")


# ---- the pilot: transitions, DNL, dither -------------------------------------------------------------

def transitions_ps(folder, pilot):
    """phi_i = A_i - B_i (ps) for every arbiter: the first crossings of vdd/2 after t0 of its START latch
    input (column ab) and its STOP latch input (bb) in the pilot's conversion at phi = 0."""
    header, data = read_table(Path(folder) / "taps.txt")
    if header[0] != "time" or (len(header) - 1) % 2 or len(header) < 5:
        raise PostError("taps.txt: expected time and two columns (START, STOP input) per arbiter")
    time = data[:, 0]
    after = time >= pilot["t0_s"]
    half = pilot["vdd_v"] / 2
    phi = []
    for j in range(1, len(header), 2):
        first = []
        for column in (j, j + 1):
            cross = _crossings(time[after], data[after, column] - half)
            if not cross.size:
                raise PostError(f"taps.txt: {header[column]} never crosses vdd/2 after t0")
            first.append(cross[0])
        phi.append((first[0] - first[1]) * 1e12)
    return np.array(phi)


def trans_step_ps(trans):
    """W = (phi_{N-1} - phi_0)/(N - 1): the mean code width."""
    return float((trans[-1] - trans[0]) / (len(trans) - 1))


def trans_span_ps(trans):
    """phi_{N-1} - phi_0: the range over which the code is off its end stops (0 and N)."""
    return float(trans[-1] - trans[0])


def offset_ps(trans):
    """The centre of code N/2: (phi_{N/2-1} + phi_{N/2})/2."""
    mid = len(trans) // 2
    return float((trans[mid - 1] + trans[mid]) / 2)


def dnl_lsb(trans):
    """DNL of codes 1 .. N-1: (phi_k - phi_{k-1})/W - 1."""
    return np.diff(trans) / trans_step_ps(trans) - 1


def dither_lsb(pilot, w_ps):
    """Each dither code's delay of START over the step: d/4 ideal."""
    return [pilot[f"dith{d}_s"] * 1e12 / w_ps for d in (1, 2, 3)]


def dither_error_lsb(dith):
    """max over d = 1, 2, 3 of |dith_d - d/4|."""
    return float(max(abs(value - d / 4) for d, value in zip((1, 2, 3), dith)))


# ---- the search: the near tie and the slowest decision ----------------------------------------------

def tie_search(folder):
    """From search.txt, the bracket of arbiter 19's boundary: (tie_phi_ps, bracket_ps, last_phi_ps,
    in_bracket_ps). in_bracket_ps is the same bracket in the latch's own input difference delta_in = A_19 - B_19
    (START first for delta_in below the latch's threshold): the least delta_in of the STOP-first conversions
    less the greatest of the START-first ones; negative when the numerics reorder them."""
    lines = _lines(Path(folder) / "search.txt")
    if not lines or lines[0].split() != ["j", "phi_s", "start_first", "gap_v", "delta_in_s"]:
        raise PostError("search.txt: the first line must be `j phi_s start_first gap_v delta_in_s`")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        where = f"search.txt line {number}"
        if len(words) != 5 or _float(words[0], where) != len(rows) + 1:
            raise PostError(f"{where}: expected `{len(rows) + 1} phi first gap delta_in`, got {line!r}")
        first = _float(words[2], where)
        if first not in (0, 1):
            raise PostError(f"{where}: start_first is {words[2]!r}, not 0 or 1")
        rows.append((_float(words[1], where) * 1e12, first, _float(words[4], where) * 1e12))
    if not rows:
        raise PostError("search.txt: no conversions")
    stop_first = [(phi, din) for phi, first, din in rows if first == 0]
    start_first = [(phi, din) for phi, first, din in rows if first == 1]
    if not stop_first or not start_first:
        raise PostError(f"search.txt: every conversion decided {'START' if start_first else 'STOP'} first: "
                        "the search did not bracket a boundary")
    lo, hi = max(p for p, _ in stop_first), min(p for p, _ in start_first)
    if lo >= hi:
        raise PostError(f"search.txt: STOP first at {lo:.4f} ps but START first at {hi:.4f} ps (not monotonic)")
    if hi - lo > TIE_BRACKET_PS * (1 + 1e-6):
        raise PostError(f"search.txt: the bracket is {hi - lo:.4f} ps wide, more than {TIE_BRACKET_PS} ps")
    in_bracket = min(d for _, d in stop_first) - max(d for _, d in start_first)
    return (lo + hi) / 2, hi - lo, rows[-1][0], in_bracket


def decide_ns(folder, pilot):
    """Slowest decision after its STOP edge among the arbiters of arbiters.txt, in the last search conversion.

    arbiters.txt holds, per arbiter, three columns: its STOP line node f_i and its two decision nodes.
    The decision is the last time |x - y| rises through vdd/2 in the window (searchrun.txt: t0_s, t_end_s);
    one still undecided at the window's end reads a whole reference period."""
    window = {}
    for number, line in enumerate(_lines(Path(folder) / "searchrun.txt"), 1):
        words = line.split()
        if len(words) != 2:
            raise PostError(f"searchrun.txt line {number}: expected `name value`, got {line!r}")
        window[words[0]] = _float(words[1], f"searchrun.txt line {number}")
    if {"t0_s", "t_end_s"} - window.keys():
        raise PostError("searchrun.txt lacks t0_s or t_end_s")
    header, data = read_table(Path(folder) / "arbiters.txt")
    if header[0] != "time" or (len(header) - 1) % 3 or len(header) < 4:
        raise PostError("arbiters.txt: expected time and three columns per arbiter")
    time = data[:, 0]
    inside = (time >= window["t0_s"]) & (time <= window["t_end_s"])
    if inside.sum() < 10 or time[inside][-1] < window["t_end_s"] - 1e-12:
        raise PostError("arbiters.txt does not cover the last search conversion's window")
    t = time[inside]
    half = pilot["vdd_v"] / 2
    slowest = -np.inf
    for j in range(1, len(header), 3):
        f, x, y = data[inside, j], data[inside, j + 1], data[inside, j + 2]
        t_stop = _crossings(t, f - half)
        if not t_stop.size:
            raise PostError(f"{header[j]}: no STOP edge in the last search conversion")
        gap = abs(x - y) - half
        rising = _crossings(t, gap, rising=True)
        if not rising.size or gap[-1] < 0:
            return pilot["t_ref_s"] * 1e9     # undecided at the end of the window
        slowest = max(slowest, rising[-1] - t_stop[0])
    return max(slowest, 0.0) * 1e9


# ---- the ramp ---------------------------------------------------------------------------------------

def codes(folder, pilot, n_conv):
    """Code of each conversion: ones among therm_i at t0 + (k + 1)*t_ref + t_read (after the retime)."""
    header, data = read_table(Path(folder) / "therm.txt")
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


def supply_ma(folder):
    """Mean supply current in mA (the sense source's current, positive into the converter)."""
    lines = _lines(Path(folder) / "supply.txt")
    words = lines[0].split() if len(lines) == 1 else []
    if len(words) != 2 or words[0] != "i_vdd_a":
        raise PostError("supply.txt: expected one line `i_vdd_a value`")
    return abs(_float(words[1], "supply.txt")) * 1e3


# ---- all of it --------------------------------------------------------------------------------------

def figures(folder):
    """({figure: value}, [(phi_k, code_k)] of the ramp or [], [errors]).

    The pilot's figures need pilot.txt, taps.txt and meas.log; the search's and the ramp's are each
    worked out on their own, so that a failed search still leaves the ramp's figures (and the other way
    round), with its error listed."""
    folder = Path(folder)
    check_measures(folder)
    pilot = read_pilot(folder)
    trans = transitions_ps(folder, pilot)
    w = trans_step_ps(trans)
    values = {
        "trans_step_ps": w,
        "trans_span_ps": trans_span_ps(trans),
        "offset_ps": offset_ps(trans),
        "dnl_max_lsb": float(np.max(abs(dnl_lsb(trans)))),
        "pin_skew_ps": pilot["pin_skew_s"] * 1e12,
        "vclk_v": pilot["vclk_v"],
        "n_tdc": float(len(trans)),
    }
    if pilot["dither_run"]:
        dith = dither_lsb(pilot, w)
        values |= {"dith1_lsb": dith[0], "dith2_lsb": dith[1], "dith3_lsb": dith[2],
                   "dither_error_lsb": dither_error_lsb(dith)}
    errors, ramp = [], []
    if w <= 0:
        errors.append(f"the transitions fall with the stage (mean width {w:.3f} ps): START and STOP swapped?")
    if pilot["search_run"]:
        try:
            tie, _, _, in_bracket = tie_search(folder)
            values |= {"tie_phi_ps": tie, "tie_resid_ps": tie - trans[TIE_ARBITER],
                       "tie_in_bracket_ps": in_bracket, "decide_ns": decide_ns(folder, pilot)}
        except (PostError, OSError) as error:
            errors.append(f"search: {error}")
    if pilot["ramp_run"]:
        try:
            phi = read_ramp(folder)
            code, n_tdc = codes(folder, pilot, len(phi))
            if n_tdc != len(trans):
                raise PostError(f"therm.txt has {n_tdc} bits, taps.txt {len(trans)} arbiters")
            d = step_ps(phi, code, n_tdc)
            values |= {"step_ps": d, "span_ps": span_ps(phi, code, n_tdc, d),
                       "ramp_error_lsb": ramp_error_lsb(phi, code, n_tdc, d), "i_ma": supply_ma(folder)}
            ramp = list(zip(phi, code))
        except (PostError, OSError) as error:
            errors.append(f"ramp: {error}")
    return values, ramp, errors


def main(argv=None):
    """Print every figure worked out; exit 1 if any part of the run could not be judged."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, ramp, errors = figures(folder)
    except (PostError, OSError) as error:
        print(f"tdc_post: {error}", file=sys.stderr)
        return 1
    for phi, code in ramp:
        print(f"# phi {phi * 1e12:8.2f} ps  code {code}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for error in errors:
        print(f"tdc_post: {error}", file=sys.stderr)
    return 1 if errors else 0


def _lines(path):
    if not path.is_file():
        raise PostError(f"{path} is missing")
    return [line for line in path.read_text().split("\n") if line.strip()]


def _float(word, where):
    try:
        value = float(word)
    except ValueError:
        raise PostError(f"{where}: {word!r} is not a number") from None
    if not np.isfinite(value):
        raise PostError(f"{where}: {word!r} is not a finite number")
    return value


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
