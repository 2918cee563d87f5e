"""The reporting scripts' readers on run folders written here: CI's bench times and the README table's figures."""

import json
import os

import pytest

from report import ci_report, results_table


def _run_folder(root, bench, where, command_log=None, files_span_s=None):
    folder = root / bench / where
    folder.mkdir(parents=True)
    if command_log is not None:
        (folder / "command.log").write_text(command_log)
    if files_span_s is not None:
        (folder / "run.log.cmd").write_text("ngspice -b deck.sp\n")
        (folder / "run.log").write_text("done\n")
        start = 1_000_000.0
        os.utime(folder / "run.log.cmd", (start, start))
        os.utime(folder / "run.log", (start + files_span_s, start + files_span_s))
    return folder


def test_wall_times_reads_printed_minutes_and_file_spans(tmp_path):
    _run_folder(tmp_path, "blocks", "tt_027C_1v80", command_log="f_low_ghz = 3.5\nwall_min = 12.5\n")
    _run_folder(tmp_path, "blocks", "ss_125C_1v71", command_log="wall_min = 3.0\nwall_min = 14.25\n")  # the last one
    _run_folder(tmp_path, "tdc", "tt_027C_1v80", files_span_s=150.0)
    _run_folder(tmp_path, "settle", "ff_n40C_1v89", command_log="phase_error_ps = 3\n")
    times = ci_report.wall_times(tmp_path)
    assert times[("blocks", "tt_027C_1v80")] == (12.5, "")
    assert times[("blocks", "ss_125C_1v71")] == (14.25, "")
    assert times[("tdc", "tt_027C_1v80")][0] == pytest.approx(2.5)      # seconds over 60, not over 30 or 120
    assert times[("tdc", "tt_027C_1v80")][1] == " (files)"
    assert times[("settle", "ff_n40C_1v89")] == (None, "")             # nothing printed: not a zero


def test_wall_times_of_a_garbled_line_is_not_read(tmp_path):
    _run_folder(tmp_path, "loop", "tt_027C_1v80", command_log="wall_min = twelve\n")
    assert ci_report.wall_times(tmp_path)[("loop", "tt_027C_1v80")] == (None, "")


def test_printed_takes_the_last_value_a_bench_printed(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "RUN", tmp_path)
    _run_folder(tmp_path / "spec", "blocks", "tt_027C_1v80", command_log="rj_ps = 2.5\nrj_ps = -1.25e0\nrj_ps_nodither = 4\n")
    _run_folder(tmp_path / "spec", "blocks", "ss_125C_1v71", command_log="rj_ps = failed\n")
    assert results_table.printed("blocks", "rj_ps") == {"tt_027C_1v80": -1.25}
    assert results_table.fmt(None) == "not measured"
    assert results_table.fmt(0.00123456) == "0.001235"


def test_source_names_the_run_and_marks_estimates():
    assert "estimate" in results_table.source("blocks.rj_ps")
    assert "estimate" not in results_table.source("blocks.bw_mhz")
    assert results_table.source("blocks.bw_mhz").startswith("model")
    assert results_table.source("settle.phase_error_ps").startswith("settling run")
    assert results_table.source("loop.count_errors").startswith("transistor run")
    assert results_table.source("loop.step_error_pct").startswith("model against")
    assert results_table.source("blocks.f_low_ghz").startswith("blocks bench")


def test_check_minutes_reads_each_configuration(tmp_path):
    for name, seconds in (("hairline", {"spec": 1800.0, "faults": 600.0, "lock": 0.0}), ("core", {"spec": 6.0})):
        (tmp_path / name).mkdir()
        checks = {check: {"status": "pass", "seconds": s, "items": []} for check, s in seconds.items()}
        (tmp_path / name / "report.json").write_text(json.dumps({"checks": checks}))
    rows = ci_report.check_minutes(tmp_path)
    assert ("hairline", "spec", "pass", 30.0) in rows and ("hairline", "faults", "pass", 10.0) in rows
    assert ("core", "spec", "pass", 0.1) in rows
    assert all(row[1] != "lock" for row in rows)          # a check that took no time is not listed


def test_check_minutes_fails_on_a_garbled_report(tmp_path):
    (tmp_path / "hairline").mkdir()
    (tmp_path / "hairline" / "report.json").write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        ci_report.check_minutes(tmp_path)


def test_stretch_states_reads_met_missed_and_not_measured():
    notes = ["stretch row tdc_dnl, missed on the schematic: 1.6836 LSB (at most 0.5) at tt_027C_1v80 sample 17",
             "stretch row jitter_stretch, met on the schematic: 1.07628 ps (at most 1.5) at ss_125C_1v71",
             "stretch row other, not measured: 8 of 20 runs gave no value",
             "power: the specification gives power at the typical corner",
             "stretch row garbled"]
    assert results_table.stretch_states(notes) == {"tdc_dnl": "stretch, missed", "jitter_stretch": "stretch, met",
                                                   "other": "stretch, not measured"}


def test_worst_of_samples_by_the_rows_bound():
    where = {"tt_027C_1v80 sample 1": 0.9, "tt_027C_1v80 sample 2": 1.7, "tt_027C_1v80 sample 3": 0.8,
             "ss_125C_1v71": 5.0}
    assert results_table.worst_of_samples(where, "tt_027C_1v80", {"max": 0.5}) == (1.7, 3)
    assert results_table.worst_of_samples(where, "tt_027C_1v80", {"min": 0.5}) == (0.8, 3)
    assert results_table.worst_of_samples(where, "ss_125C_1v71", {"max": 0.5}) is None


def test_source_names_the_netlist_of_each_bench():
    found = {"cell": [{"name": "hc_osc_core", "layout": "build/gds/hc_osc_core.gds"}, {"name": "hc_tdc", "layout": ""}],
             "bench": [{"name": "blocks", "cell": ["hc_osc_core", "hc_tdc"]}, {"name": "tdc", "cell": "hc_tdc"},
                       {"name": "rtl"}]}
    assert results_table.drawn_cells(found) == ["hc_osc_core"]
    assert "hc_osc_core extracted" in results_table.source("blocks.f_low_ghz", found)
    assert "hc_osc_core extracted" in results_table.source("blocks.rj_ps", found)
    assert results_table.source("blocks.rj_ps", found).endswith("an estimate")
    assert results_table.source("tdc.step_ps", found).endswith("(schematic)")
    assert "extracted" not in results_table.source("rtl.failures", found) and "schematic" not in results_table.source("rtl.failures", found)
    none_drawn = {**found, "cell": [{"name": "hc_osc_core", "layout": ""}]}
    assert results_table.source("blocks.f_low_ghz", none_drawn).endswith("(schematic)")


def test_core_lines_read_the_drawn_cores_run(tmp_path):
    run = tmp_path / "hairline_core"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {"hc_osc_core.area_um2": 21618.4,
        "hc_osc_core.wiring_fF": 1608.3}, "checks": {"drc": {"status": "pass"}, "lvs": {"status": "fail"},
        "pex": {"status": "pass"}, "faults": {"status": "pass"}, "spec": {"items": [{"name": "core_tuning", "status": "pass"}]}}}))
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ncore_tuning,tt_027C_1v80,308.3,MHz,layout\n"
                                             "core_tuning,ff_n40C_1v89,-4.5,MHz,layout\n")
    lines = results_table.core_lines(run)
    text = "\n".join(lines)
    assert "LVS fail" in text and "DRC pass" in text and "21618 um2" in text and "1608 fF" in text
    row = next(line for line in lines if line.startswith("| core_tuning"))
    cells = [cell.strip() for cell in row.split("|")]
    assert cells[4:8] == ["308.3", "not measured", "not measured", "-4.5"]  # tt, ss_125C, ss_n40C, ff: no corner dropped or moved
    assert "extracted from its layout" in row


def test_core_lines_without_a_run_say_so(tmp_path):
    assert "no run" in "\n".join(results_table.core_lines(tmp_path / "absent"))
