"""Known answers for the logic's measurement code: the rtl bench's case count, its plant and reference,
the corner case file, and the logic power's report reading.

Each test is built so that a slip fails it: a factor of 2 in g or in a power figure, a swapped sign of
the TDC or of the tuning, a case that did not run counted as passed, the wrong column of a report, a
garbled or missing file read as a figure. No simulation runs here (the cocotb cases are the rtl bench's).
"""

import json
import math
import sys
from pathlib import Path

import pytest

from benches import logic_power, rtl_bench

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
import make_corner_cases  # noqa: E402
import reference as ref  # noqa: E402


# ---- the rtl bench's count of cases -------------------------------------------------------------

def junit(cases):
    """A cocotb results file: cases = [(module, name, outcome)] with outcome pass, fail, error or skip."""
    rows = []
    for module, name, outcome in cases:
        inner = {"pass": "", "fail": "<failure message='x'/>", "error": "<error message='x'/>",
                 "skip": "<skipped/>"}[outcome]
        rows.append(f'<testcase name="{name}" classname="{module}" time="1.0">{inner}</testcase>')
    return f'<testsuites><testsuite name="all" package="all">{"".join(rows)}</testsuite></testsuites>'


EXPECTED = {"tb_a": ["one", "two", "three"], "tb_b": ["four"]}


def test_judge_all_passed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(junit([("tb_a", "one", "pass"), ("tb_a", "two", "pass"), ("tb_a", "three", "pass"),
                           ("tb_b", "four", "pass")]))
    assert rtl_bench.judge(EXPECTED, rtl_bench.read_results(path))[:2] == (4, 0)


def test_judge_counts_failures_errors_and_skips(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(junit([("tb_a", "one", "fail"), ("tb_a", "two", "error"), ("tb_a", "three", "skip"),
                           ("tb_b", "four", "pass")]))
    tests, failures, missing, failed = rtl_bench.judge(EXPECTED, rtl_bench.read_results(path))
    assert (tests, failures, missing) == (4, 3, [])
    assert failed == ["tb_a.one", "tb_a.two", "tb_a.three"]


def test_judge_counts_a_case_that_did_not_run(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(junit([("tb_a", "one", "pass"), ("tb_a", "three", "pass"), ("tb_b", "four", "pass"),
                           ("tb_a", "extra", "pass")]))
    tests, failures, missing, _ = rtl_bench.judge(EXPECTED, rtl_bench.read_results(path))
    assert (tests, failures, missing) == (4, 1, ["tb_a.two"])


def test_judge_same_name_in_another_module_does_not_stand_in(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(junit([("tb_a", "one", "pass"), ("tb_a", "two", "pass"), ("tb_a", "three", "pass"),
                           ("tb_a", "four", "pass")]))
    assert rtl_bench.judge(EXPECTED, rtl_bench.read_results(path))[1] == 1


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "not xml at all",
                                  '<testsuites><testcase name="x"/></testsuites>'])
def test_read_results_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_results(path)


def test_read_results_refuses_a_missing_file(tmp_path):
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_results(tmp_path / "absent.xml")


def test_every_top_has_its_expected_cases():
    for _, _, _, _, modules, _ in rtl_bench.TOPS:
        for module in modules:
            assert rtl_bench.EXPECTED[module], module
            assert (Path(rtl_bench.TESTS) / f"{module}.py").exists(), module


# ---- the plant and the reference -----------------------------------------------------------------

def test_g_known_answer():
    # g = K*T_ref/(f0*D): 300 kHz x 8 ns / (4 GHz x 8 ps) = 0.075
    assert ref.g(300e3, 8.0) == pytest.approx(0.075, rel=1e-12)
    assert ref.g(600e3, 8.0) == pytest.approx(0.150, rel=1e-12)


def test_gains_for_plan_targets():
    alpha_q, rho_q = ref.gains_for(0.055, 3.9e-4, 0.075)
    assert alpha_q == 188 and rho_q == 341          # 0.7333 x 256, 0.0052 x 65536


def test_tuning_law_reproduces_its_figures():
    corner = ref.Corner("k", 3.5e9, 4.5e9, 345e3, 9.0, 360.0, 40)
    t = ref.Tuning(corner)
    assert t.f_hz(0, 0) == pytest.approx(3.5e9, rel=1e-12)
    assert t.f_hz(63, 127) == pytest.approx(4.5e9, rel=1e-12)
    band = t.nearest_band()
    lock = t.fine_lock(band)
    assert t.f_hz(band, lock) == pytest.approx(ref.F0_HZ, rel=1e-9)
    assert t.k_hz(band, lock) == pytest.approx(345e3, rel=1e-9)
    # a higher code is a higher frequency, and K is the local slope
    assert t.f_hz(band, lock + 1) - t.f_hz(band, lock) == pytest.approx(345e3, rel=2e-3)
    assert t.band_step_hz(band) > 0
    assert abs(lock - 64) <= 0.5 * t.band_step_hz(band) / 345e3 + 1e-9


def test_tuning_refuses_figures_that_do_not_fit():
    with pytest.raises(ValueError):
        ref.Tuning(ref.Corner("bad", 3.9e9, 3.92e9, 345e3, 9.0, 360.0, 40))   # the fine bank alone spans more


def test_plant_tdc_sign_and_end_stops():
    plant = ref.Plant(k_dco_hz=300e3, delta_ps=8.0, n_tdc=40)
    mid = 20
    plant.phi_ps = 0.0
    assert plant.code(0) == mid
    plant.phi_ps = 8.0 * 3                            # STOP 3 steps after START: 3 more ones
    assert plant.code(0) == mid + 3
    assert plant.code(2) == mid + 2                   # START delayed half a step: 2.5 steps, read as 2
    plant.phi_ps = -8.0 * 3
    assert plant.code(0) == mid - 3
    plant.phi_ps = 1000.0
    assert plant.code(0) == 40
    plant.phi_ps = -1000.0
    assert plant.code(0) == 0


def test_plant_loop_direction():
    # a fine code above the locking code runs the oscillator fast: STOP comes earlier, phi falls
    plant = ref.Plant(k_dco_hz=300e3, delta_ps=8.0, n_tdc=40, fine_lock=64.0, phi_ps=0.0)
    plant.advance(65, 65)
    assert plant.phi_ps == pytest.approx(-8000 * 300e3 / 4e9, rel=1e-12)   # -0.6 ps


def test_linear_step_response_delay():
    # d = 2.5: conversion 0's code acts over half of cycle 2 and all of cycle 3
    phi = ref.linear_step_response(10.0, 0.1, 0.0, 2.5, 6)
    assert phi[:3] == [10.0, 10.0, 10.0]
    assert phi[3] == pytest.approx(10.0 - 0.5 * 0.1 * 10.0)
    assert ref.linear_step_response(10.0, 0.0, 0.0, 2.5, 6) == [10.0] * 6


def test_filter_reference_pull_sign():
    f = ref.Filter(integ_q7_18=ref.integ_q7_18(64.5))
    assert f.step(4 * 20, 0, 1, 0, 0, 40) == 104      # code N: STOP late, oscillator slow: pulled up
    f = ref.Filter(integ_q7_18=ref.integ_q7_18(64.5))
    assert f.step(-4 * 20, 1, 0, 0, 0, 40) == 24      # code 0: pulled down


# ---- the corner case file ----------------------------------------------------------------------

TABLE = """
<!-- results:begin (generated by report/results_table.py) -->

Run: `signoff run`, a day, at commit abc.

| row | figure | limit | tt_027C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 | status |
|---|---|---|---|---|---|---|---|
| tuning_low | blocks.f_low_ghz | <= 3.9 GHz | 3.5 | 3.3 | 3.4 | 3.8 | pass |
| tuning_high | blocks.f_high_ghz | >= 4.1 GHz | 4.5 | 4.3 | 4.4 | 4.8 | pass |
| tdc_step | tdc.step_ps | <= 20 ps | 9.2 | 12.0 | 10.1 | 7.7 | pass |
| tdc_span | tdc.span_ps | >= 256.4 ps | 361 | 474 | 403 | 305 | pass |

| figure | what | tt_027C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| blocks.k_dco_khz | Fine step at 4.000 GHz (kHz) | 345 | 336 | 357 | 334 |

<!-- results:end -->
"""
TDC = "* hc_tdc\n* n_tdc = 40\n"


def test_corner_cases_known_answer():
    cases = make_corner_cases.corner_cases(TABLE, TDC)
    assert cases["n_tdc"] == 40
    assert cases["corners"]["ss_125C_1v71"] == {"f_low_ghz": 3.3, "f_high_ghz": 4.3, "k_dco_khz": 336.0,
                                                 "tdc_step_ps": 12.0, "tdc_span_ps": 474.0}
    assert cases["corners"]["ff_n40C_1v89"]["tdc_step_ps"] == 7.7


def test_corner_cases_follow_the_header_order():
    swapped = TABLE.replace("| tt_027C_1v80 | ss_125C_1v71 |", "| ss_125C_1v71 | tt_027C_1v80 |")
    cases = make_corner_cases.corner_cases(swapped, TDC)
    assert cases["corners"]["tt_027C_1v80"]["tdc_step_ps"] == 12.0


@pytest.mark.parametrize("text,tdc", [(TABLE.replace("| 9.2 |", "| not measured |"), TDC),
                                      (TABLE.replace("blocks.k_dco_khz", "blocks.other"), TDC),
                                      (TABLE.replace("results:end", "x"), TDC),
                                      (TABLE.replace("Run: ", "Walk: "), TDC),
                                      (TABLE, "* hc_tdc\n")])
def test_corner_cases_refuse_what_is_missing(text, tdc):
    with pytest.raises(make_corner_cases.CaseError):
        make_corner_cases.corner_cases(text, tdc)


def test_load_corners_reads_the_committed_file():
    corners = ref.load_corners()
    assert set(corners) == set(ref.CORNERS)
    assert all(c.n_tdc == 40 for c in corners.values())
    assert corners["tt_027C_1v80"].k_dco_hz == pytest.approx(344.9e3)


@pytest.mark.parametrize("mutate", [lambda d: d.pop("n_tdc"), lambda d: d["corners"].pop("ff_n40C_1v89"),
                                    lambda d: d["corners"]["tt_027C_1v80"].update(k_dco_khz="x"),
                                    lambda d: d["corners"]["tt_027C_1v80"].update(f_low_ghz=4.2)])
def test_load_corners_refuses_garbled_files(tmp_path, mutate):
    data = json.loads(ref.CORNER_CASES.read_text())
    mutate(data)
    path = tmp_path / "c.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ref.CaseFileError):
        ref.load_corners(path)


def test_load_corners_refuses_a_missing_file(tmp_path):
    with pytest.raises(ref.CaseFileError):
        ref.load_corners(tmp_path / "absent.json")


# ---- the logic power's reports -----------------------------------------------------------------

POWER = """Annotated 22109 pin activities.
vcd         22109
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           3.000000e-03 1.000000e-04 1.000000e-08 3.100010e-03  80.0%
Combinational        4.000000e-04 3.000000e-04 1.000000e-08 7.000100e-04  20.0%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                3.400000e-03 4.000000e-04 2.000000e-08 3.800020e-03 100.0%
"""


def test_parse_power_known_answer():
    groups, unannotated = logic_power.parse_power(POWER)
    assert unannotated == 0
    assert groups["total"][3] == pytest.approx(3.80002e-3)
    assert groups["sequential"][3] == pytest.approx(3.10001e-3)
    assert groups["combinational"] == pytest.approx([4e-4, 3e-4, 1e-8, 7.0001e-4])


@pytest.mark.parametrize("text", [POWER.replace("unannotated     0\n", ""),
                                  POWER.replace("Total                3.4", "Totals               3.4"),
                                  POWER.replace("3.800020e-03", "7.600040e-03"),
                                  POWER.replace("Sequential ", "Seq "), ""])
def test_parse_power_refuses_what_is_missing_or_wrong(text):
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_power(text)


STAT = """
=== hc_digital ===

     6012 5.86E+04 cells
      802 2.01E+04   sky130_fd_sc_hd__dfrtp_1
      158 4.16E+03   sky130_fd_sc_hd__dfstp_1
      441 4.97E+03   sky130_fd_sc_hd__mux2_1

   Chip area for module '\\hc_digital': 58594.947200
"""


def test_parse_stat_known_answer():
    assert logic_power.parse_stat(STAT) == (6012, 960, pytest.approx(58594.9472))


@pytest.mark.parametrize("text", [STAT.replace("cells", "things"), STAT.replace("Chip area", "Area"),
                                  STAT.replace("sky130_fd_sc_hd__df", "sky130_fd_sc_hd__xx"), ""])
def test_parse_stat_refuses_what_is_missing(text):
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_stat(text)


NETLIST = """module hc_digital(clk_i);
  sky130_fd_sc_hd__dfrtp_1 _101_ (
    .CLK(\\u_seq.clk_state ),
    .D(_55_),
    .Q(\\u_seq.state_q [0]),
    .RESET_B(rst_dig_n)
  );
  sky130_fd_sc_hd__dlclkp_1 \\u_seq.u_cg_state.u_icg  (
    .CLK(clk_i),
    .GATE(\\u_seq.state_load ),
    .GCLK(\\u_seq.clk_state )
  );
  sky130_fd_sc_hd__dlclkp_1 \\u_filter.gen_fineb[3].u_cg.u_icg  (
    .CLK(clk_i),
    .GATE(\\u_filter.gen_fineb[3].group_load ),
    .GCLK(\\u_filter.gen_fineb[3].clk_group )
  );
endmodule
"""


def test_clock_gates_known_answer():
    assert logic_power.clock_gates(NETLIST) == ["u_filter.gen_fineb[3].u_cg", "u_seq.u_cg_state"]


@pytest.mark.parametrize("text", [NETLIST.replace("u_cg_state.u_icg ", "u_latch "),        # a latch of no gate
                                  NETLIST.replace("sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__buf_1"),
                                  ""])
def test_clock_gates_refuse_other_latches_and_none(text):
    with pytest.raises(logic_power.PowerError):
        logic_power.clock_gates(text)


GATE_LINES = """Annotated 22780 pin activities.
gate u_seq.u_cg_state.u_icg/GCLK clocks clk_dig activity 5.87812e+07 0.117 vcd
gate u_filter.gen_fineb[3].u_cg.u_icg/GCLK clocks clk_dig activity 3.12500e+04 0.000 vcd
gate u_ref_mon.u_cg_ok.u_icg/GCLK clocks clk_div activity 2.50000e+08 0.500 vcd
"""
GATES = ["u_filter.gen_fineb[3].u_cg", "u_ref_mon.u_cg_ok", "u_seq.u_cg_state"]


def test_parse_gates_known_answer():
    shares = logic_power.parse_gates(GATE_LINES, GATES)
    # 5.87812e7 transitions a second at 8 ns: 0.235 of the clock's rising edges; 2.5e8: every one
    assert shares == {"u_seq.u_cg_state": pytest.approx(0.2351248), "u_filter.gen_fineb[3].u_cg": pytest.approx(0.000125),
                      "u_ref_mon.u_cg_ok": pytest.approx(1.0)}


@pytest.mark.parametrize("text,gates", [
    (GATE_LINES.replace("clocks clk_dig activity 5.8", "clocks  activity 5.8"), GATES),          # no clock: not propagated
    (GATE_LINES.replace("clocks clk_dig activity 5.8", "clocks clk_host activity 5.8"), GATES),  # another clock
    (GATE_LINES.replace("0.117 vcd", "0.117 propagated"), GATES),                                # activity not simulated
    (GATE_LINES.replace("0.500 vcd", "0.500 clock"), GATES),
    (GATE_LINES, GATES + ["u_fll.u_cg"]),                                                         # a gate not reported
    (GATE_LINES, GATES[1:]),                                                                      # a gate not in the netlist
    (GATE_LINES.replace("activity 5.87812e+07", "activity"), GATES),                               # garbled line
    ("", GATES)])
def test_parse_gates_refuses_what_is_missing_or_wrong(text, gates):
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_gates(text, gates)


def test_logic_sources_exist_in_order():
    names = [Path(s).name for s in logic_power.SOURCES]
    assert names[0] == "hc_pkg.sv" and names[-1] == "hc_digital.sv"
    assert names.index("hc_clock_gate.sv") < min(names.index(n) for n in names if n not in ("hc_pkg.sv", "hc_clock_gate.sv"))
    assert all((rtl_bench.RTL / n).exists() for n in names)
    assert not math.isnan(logic_power.CLK_DIG_PERIOD_NS)


# ---- the chip's plant (tests/rtl/chip.py), without a simulator ---------------------------------

def plan_chip(fine_lock=64.0):
    import chip
    corner = ref.plan_corner(k_dco_hz=300e3, delta_ps=8.0, n_tdc=40)
    return chip, chip.Chip(None, corner, seed="kat", osc_start_ns=0, tuning=ref.LinearTuning(300e3, fine_lock))


def test_chip_tdc_and_phase_sign():
    chip, c = plan_chip()
    assert c.f_hz == pytest.approx(ref.F0_HZ)          # fine 64 = the locking code
    c.theta = 16.0                                     # a /32 rising edge now: STOP = START
    assert c.phi_ps() == pytest.approx(0.0)
    c.theta = 16.0 - 0.1                               # the edge 0.1 period (25 ps) after now: STOP late
    assert c.phi_ps() == pytest.approx(25.0)
    assert c.code(c.phi_ps(), 0) == 20 + 3             # 25 ps / 8 ps = 3.1 steps: 3 more ones
    assert c.code(None, 0) == 40                       # no STOP at all reads the top end stop
    c.place_phi(-40.0)
    assert c.phi_ps() == pytest.approx(-40.0)


def test_chip_oscillator_direction_and_jstate():
    chip, c = plan_chip()
    c.fine = 74                                        # 10 codes fast: 3 MHz
    c.f_hz = c.f_of_codes()
    assert c.f_hz - ref.F0_HZ == pytest.approx(3e6)
    c.theta = 16.0
    c.advance(c.t + 8000)                              # one reference period later STOP comes earlier
    assert c.phi_ps() == pytest.approx(-8000 * 3e6 / (ref.F0_HZ + 3e6), rel=1e-6)   # -6.0 ps
    c.theta = 4 * 3 + 2                                # the middle of state 3
    assert c.jstate_now() == 0b0111
    assert set(chip.JOHNSON).isdisjoint(chip.ILLEGAL) and len(set(chip.JOHNSON + chip.ILLEGAL)) == 16


def test_rms_known_answer():
    assert ref.rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))


def test_cold_start_figures_worst_of_four(tmp_path):
    path = tmp_path / "f.jsonl"
    rows = [{"corner": c, "lock_us": 12.0 + i, "fll_residual_mhz": 3.0 - i, "alpha_g_error_pct": 1.0 * i,
             "rho_g_error_pct": 10.0 - 3 * i} for i, c in enumerate(rtl_bench.COLD_CORNERS)]
    path.write_text("".join(json.dumps(r) + "\n" for r in rows))
    assert rtl_bench.cold_start_figures(path) == {"cold_lock_us_max": 15.0, "fll_residual_mhz_max": 3.0,
                                                  "cal_gain_error_pct_max": 10.0}
    path.write_text("".join(json.dumps(r) + "\n" for r in rows[:3]))          # a corner gave none
    assert rtl_bench.cold_start_figures(path) == {}
    path.write_text("not json\n")
    assert rtl_bench.cold_start_figures(path) == {}
    assert rtl_bench.cold_start_figures(tmp_path / "absent") == {}


def test_logic_files_reads_the_filelist_and_refuses_a_missing_file(tmp_path):
    from benches import rtl_bench
    (tmp_path / "a_pkg.sv").write_text("package a_pkg; endpackage\n")
    (tmp_path / "top.sv").write_text("module top; endmodule\n")
    filelist = tmp_path / "top.f"
    filelist.write_text("// comment\na_pkg.sv\n\ntop.sv\n")
    assert rtl_bench.logic_files(filelist) == ["a_pkg.sv", "top.sv"]
    filelist.write_text("a_pkg.sv\ngone.sv\ntop.sv\n")
    with pytest.raises(RuntimeError, match="gone.sv"):
        rtl_bench.logic_files(filelist)
    filelist.write_text("// nothing listed\n")
    with pytest.raises(RuntimeError, match="no file"):
        rtl_bench.logic_files(filelist)
