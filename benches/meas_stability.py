"""The regulators' stability at the corner: loop gain, unity-gain frequency and phase margin of hc_ldo and
hc_ldo_clk, each over its load range (design review of release 1, R5).

Method (Middlebrook's double injection, which keeps the DC point and both loading directions):
- The loop is cut at one branch that every loop of the regulator passes, and the two sides are joined
  again by a 0 V source V_lb (DC point of the closed loop). The output side x keeps the original node;
  the input side y is a new node NODE_lb. A 0 A current source I_lb feeds x.
      run 1, V_lb = 1 (ac):   T_v = -v_x / v_y
      run 2, I_lb = 1 (ac):   T_i = i_x / i_y = -(1 + i(V_lb)) / i(V_lb)
  (i(V_lb) is the current from y through V_lb into x; i_x and i_y the currents into the two sides), and
      T = (T_v T_i - 1) / (T_v + T_i + 2),
  the loop gain with the loading of both sides in place: 1 + T = 0 at the closed loop's poles.
  T > 0 at low frequency is negative feedback; the phase margin is 180 deg + arg T at each frequency where
  |T| crosses 1, arg T unwrapped from the lowest frequency; the least over the crossings is taken.
- The cut is made in the netlist under test ($SIGNOFF_NETLIST, or cells/ by hand): broken_subckt() writes
  CELL_lb, the cell's own subcircuit with the listed device terminals moved from NODE to NODE_lb and both
  nodes as ports, into the run. Nothing else of the cell changes.
  hc_ldo: the replica loop, cut at the error amplifier's feedback input (XM2's gate on vrep); the pass
  follower lies outside it (its gate is held by R_F C_F, or by C_F through the fast switches).
  hc_ldo_clk: the clock rail vclk itself, split into its driving side (pass device, bleed, decoupling,
  load) and its sensing side (feedback divider R_T and C_FF, derivative capacitor XCS, cascode bias XMR):
  the main, derivative and cascode-bias loops all cross it.
- Load range. hc_ldo: the running core's supply admittance (benches/reg_core_admittance.sp) at bands
  CORE_CODES, the lowest, middle and highest frequencies, with fast off (normal) and on (start-up).
  hc_ldo_clk: a resistor taking I_CLK_MA at V_CLK, from no load (the bleed alone) to the plan's 8 mA.
A simulation that fails, a loop with no unity crossing inside the sweep, or a loop gain whose low-frequency
phase is not that of negative feedback raises deck.DeckError, so the blocks bench exits non-zero.
"""

import os
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from benches import deck

V_REG = 0.8  # hc_ldo's set point, where the core's admittance is measured (as benches/meas_regulator.py)
V_CLK = 1.5  # hc_ldo_clk's set point: the clock rail's load is a resistor taking I at V_CLK
DV_STEP = 0.02  # vreg step of the core's admittance bench, V
N_CYC_CORE = 10  # cycles in each window of the core's admittance bench (its windows hold 12 down to 3.0 GHz)
CORE_CODES = ((0, 0), (32, 64), (63, 127))  # (band, fine): lowest, middle, highest frequency of the core
I_CLK_MA = (0.0, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)  # clock rail loads: no load (the bleed alone) to the plan's 8 mA
LDO_BREAK = ("hc_ldo", "vrep", {"xm2": (1,)})  # the replica loop: XM2's gate
CLK_BREAK = ("hc_ldo_clk", "vclk", {"xrt": (0,), "xcff": (0,), "xcs": (1,), "xmr": (2, 3)})  # the rail's sensing side
LOW_PHASE_DEG = 60.0  # at the sweep's lowest frequency, |arg T| below this: negative feedback
VREF_TOL_V = 0.02  # the bandgap on its powered-up state: vref within this of the plan's 0.800 V
RAIL_TOL_V = 0.06  # the regulator on its powered-up state: vreg, vclk within this of their set points


class LoopError(ValueError):
    """Loop data that cannot give a phase margin: garbled, too short, no crossing, wrong sign."""


def statements(text):
    """SPICE statements with '+' continuation lines joined, comments ('*' lines, '$' and ';' tails) dropped."""
    joined = []
    for line in text.split("\n"):
        code = re.split(r"\s[$;]", " " + line, maxsplit=1)[0][1:].rstrip()
        if not code.strip() or code.lstrip().startswith("*"):
            continue
        if code.lstrip().startswith("+") and joined:
            joined[-1] += " " + code.lstrip()[1:].strip()
        else:
            joined.append(code.strip())
    return joined


def broken_subckt(netlist, cell, node, taps):
    """CELL_lb: the subcircuit `cell` of `netlist` with each tap (instance: terminal indices) moved from node to NODE_lb.

    Ports: the cell's own, then `node` (unless it is a port already), then NODE_lb. Every listed terminal must be
    on `node`, every listed instance must exist, else LoopError.
    """
    cell, node = cell.lower(), node.lower()
    taps = {name.lower(): tuple(pins) for name, pins in taps.items()}
    body, inside, moved = [], False, set()
    for line in statements(netlist):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
            ports = [word for word in words[2:] if "=" not in word]
            defaults = [word for word in words[2:] if "=" in word]
            extra = ([] if node in (port.lower() for port in ports) else [node]) + [f"{node}_lb"]
            body.append(" ".join([".subckt", f"{cell}_lb", *ports, *extra, *defaults]))
            continue
        if not inside:
            continue
        if head == ".ends":
            body.append(f".ends {cell}_lb")
            break
        if head in taps:
            for pin in taps[head]:
                if pin + 1 >= len(words) or words[pin + 1].lower() != node:
                    raise LoopError(f"{cell}: terminal {pin} of {words[0]} is not on {node}: {line}")
                words[pin + 1] = f"{node}_lb"
            moved.add(head)
            line = " ".join(words)
        body.append(line)
    if not inside or not body[-1].startswith(".ends"):
        raise LoopError(f"no complete subcircuit {cell} in the netlist")
    if missing := sorted(set(taps) - moved):
        raise LoopError(f"{cell} has no instance {missing}")
    return "\n".join(body) + "\n"


def loop_gain(v_x, v_y, i_lb):
    """T = (T_v T_i - 1) / (T_v + T_i + 2) with T_v = -v_x/v_y (run 1) and T_i = -(1 + i_lb)/i_lb (run 2)."""
    t_v = -np.asarray(v_x) / np.asarray(v_y)
    t_i = -(1.0 + np.asarray(i_lb)) / np.asarray(i_lb)
    return (t_v * t_i - 1.0) / (t_v + t_i + 2.0)


def phase_margin(f_hz, t):
    """(least phase margin in deg, the unity-gain frequency in Hz where it falls) of the loop gain t(f_hz).

    arg T is unwrapped from the lowest frequency, where it must be within LOW_PHASE_DEG of 0 (negative
    feedback); at each crossing of |T| = 1 (cubic splines of |T| in dB and of the phase over log frequency)
    the margin is 180 + arg T.
    """
    f_hz, t = np.asarray(f_hz, float), np.asarray(t, complex)
    if f_hz.ndim != 1 or f_hz.size < 3 or f_hz.shape != t.shape or np.any(np.diff(f_hz) <= 0) or not np.all(np.isfinite(t)):
        raise LoopError("the loop gain needs rising frequencies and finite values, three or more")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > LOW_PHASE_DEG:
        raise LoopError(f"arg T = {phase[0]:.0f} deg at {f_hz[0]:.3g} Hz: not negative feedback (wrong break or sign)")
    gain_db = 20 * np.log10(np.abs(t))
    if gain_db[0] <= 0:
        raise LoopError(f"|T| = {gain_db[0]:.1f} dB at {f_hz[0]:.3g} Hz: no loop gain to cross unity")
    if gain_db[-1] >= 0:
        raise LoopError(f"|T| = {gain_db[-1]:.1f} dB at {f_hz[-1]:.3g} Hz: the sweep ends before unity gain")
    log_f = np.log10(f_hz)
    gain_at, phase_at = CubicSpline(log_f, gain_db), CubicSpline(log_f, phase)
    margins = []
    for k in np.nonzero(np.sign(gain_db[:-1]) != np.sign(gain_db[1:]))[0]:
        x_u = brentq(gain_at, log_f[k], log_f[k + 1], xtol=1e-9) if gain_db[k + 1] != 0 else log_f[k + 1]
        margins.append((180.0 + float(phase_at(x_u)), float(10 ** x_u)))
    return min(margins)


def read_loop(path):
    """(f_hz, v_x, v_y, i_lb) from the bench's loop file: a header, then frequency and Re, Im of each of the three."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise LoopError(f"{path}: {error}") from None
    header = lines[0].split()
    need = ["frequency", "vx_re", "vx_im", "vy_re", "vy_im", "ilb_re", "ilb_im"]
    if header != need:
        raise LoopError(f"{path.name}: header {header}, expected {need}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise LoopError(f"{path.name} line {number}: not numbers: {line!r}") from None
        if len(row) != len(need):
            raise LoopError(f"{path.name} line {number}: {len(row)} columns, expected {len(need)}")
        rows.append(row)
    if len(rows) < 3:
        raise LoopError(f"{path.name}: {len(rows)} frequencies")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6]


def _loop_case(bench, name, cut, params, rail):
    """One loop bench run: (phase margin deg, unity-gain frequency Hz, DC figures)."""
    folder = deck.workdir(name)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    text = Path(netlist).read_text() if netlist else deck.dev_netlist(folder).read_text()
    try:
        broken = broken_subckt(text, *cut)
    except LoopError as error:
        raise deck.DeckError(f"{bench} at {deck.corner_name()}: {error}") from None
    (folder / f"{cut[0]}_lb.spice").write_text(broken)
    values, _ = deck.run(f"benches/{bench}.sp", name=name, params=params,
                         extra=f'.include "{folder / (cut[0] + "_lb.spice")}"')
    node, v_set = rail
    if abs(values["vref_v"] - 0.8) > VREF_TOL_V or abs(values[f"{node}_v"] - v_set) > RAIL_TOL_V:
        raise deck.DeckError(f"{bench} at {deck.corner_name()} ({name}): DC point vref = {values['vref_v']:.4f} V, "
                             f"{node} = {values[f'{node}_v']:.4f} V: not the powered-up state")
    try:
        pm_deg, f_u = phase_margin(*_gain(folder / "loop.txt"))
    except LoopError as error:
        raise deck.DeckError(f"{bench} at {deck.corner_name()} ({name}): {error}") from None
    return pm_deg, f_u, values


def _gain(path):
    f_hz, v_x, v_y, i_lb = read_loop(path)
    return f_hz, loop_gain(v_x, v_y, i_lb)


def core_load(band, fine, measured):
    """The core's admittance on vreg at (band, fine): from this run's regulator bench at its codes, else measured here."""
    if (band, fine) == (32, 64) and "reg_core_i_ma" in measured:
        return {"i_core_ma": measured["reg_core_i_ma"], "g_core_ms": measured["reg_core_g_ms"],
                "c_core_pf": measured["reg_core_c_pf"]}
    values, _ = deck.run("benches/reg_core_admittance.sp", name=f"stab_core_b{band}_f{fine}",
                         params=dict(band=band, fine=fine, v_reg=V_REG, v_clk=V_CLK, dv=DV_STEP, n_cyc=N_CYC_CORE))
    if not (1.0 < values["i_core_ma"] < 20.0 and values["g_core_ms"] > 0.0):
        raise deck.DeckError(f"reg_core_admittance at {deck.corner_name()}, band {band}: the core is not running: {values}")
    return {key: values[key] for key in ("i_core_ma", "g_core_ms", "c_core_pf")}


def ldo_figures(cases):
    """hc_ldo's figures from [(pm_deg, ugf_hz, i_core_ma, fast)]: the least margin over every case (the row), with
    its crossing, load and state, and the least with fast off (the running regulator)."""
    if not cases or not any(case[3] == 0 for case in cases):
        raise LoopError("hc_ldo: no loop case with fast off")
    pm_deg, f_u, i_ma, fast = min(cases)
    run = min(case for case in cases if case[3] == 0)
    return {
        "ldo_pm_deg": pm_deg,
        "ldo_ugf_mhz": f_u / 1e6,
        "ldo_pm_load_ma": i_ma,
        "ldo_pm_fast": float(fast),
        "ldo_pm_run_deg": run[0],
        "ldo_ugf_run_mhz": run[1] / 1e6,
        "ldo_load_min_ma": min(case[2] for case in cases),
        "ldo_load_max_ma": max(case[2] for case in cases),
    }


def clk_figures(cases):
    """hc_ldo_clk's figures from [(pm_deg, ugf_hz, i_load_ma)]: the least margin over the loads (the row), with its
    crossing and load, and the highest crossing."""
    if not cases:
        raise LoopError("hc_ldo_clk: no loop case")
    pm_deg, f_u, i_ma = min(cases)
    return {
        "ldo_clk_pm_deg": pm_deg,
        "ldo_clk_ugf_mhz": f_u / 1e6,
        "ldo_clk_pm_load_ma": i_ma,
        "ldo_clk_ugf_max_mhz": max(case[1] for case in cases) / 1e6,
    }


def ldo_stability(measured):
    """hc_ldo over the core's loads at CORE_CODES, fast off and on."""
    cases = []
    for band, fine in CORE_CODES:
        load = core_load(band, fine, measured)
        for fast in (0, 1):
            params = dict(i_core=f"{load['i_core_ma'] * 1e-3:.6g}", g_core=f"{load['g_core_ms'] * 1e-3:.6g}",
                          c_core=f"{max(load['c_core_pf'], 0.0) * 1e-12:.6g}", v_core=V_REG, fast=fast)
            pm_deg, f_u, _ = _loop_case("reg_ldo_loop", f"reg_ldo_loop_b{band}_fast{fast}", LDO_BREAK, params,
                                        ("vreg", V_REG))
            cases.append((pm_deg, f_u, load["i_core_ma"], fast))
    return ldo_figures(cases)


def clk_stability():
    """hc_ldo_clk over the loads I_CLK_MA."""
    cases = []
    for i_ma in I_CLK_MA:
        pm_deg, f_u, _ = _loop_case("reg_clk_loop", f"reg_clk_loop_{i_ma:g}ma", CLK_BREAK,
                                    dict(i_load=f"{i_ma * 1e-3:.6g}", vclk_nom=V_CLK), ("vclk", V_CLK))
        cases.append((pm_deg, f_u, i_ma))
    return clk_figures(cases)


def measure(measured=None):
    """The figures; measured holds this run's regulator figures (the core's admittance at its codes) if run before."""
    return ldo_stability(measured or {}) | clk_stability()
