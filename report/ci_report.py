"""What CI prints after the sign-off: the open items of signoff/pending, and each bench's wall time.

Wall times are read from what each bench printed (`wall_min = N`) in the last `signoff run`'s folders. A deck
bench (tdc) prints none: its time is the span of its run folder's files, from the command file that signoff
writes before ngspice starts (run.log.cmd) to the last log written (run.log, post.log), marked "(files)". A
bench with neither is reported as such, never as zero.
"""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "hairline" / "spec"
# the plan, Sign-off and CI time: each bench's usual minutes a corner on one core
BUDGET_MIN = {"blocks": 15, "settle": 20, "loop": 30, "tdc": 4, "rtl": 15}


def wall_times(folder=RUN):
    """{(bench, corner or sample): minutes or None} from every run folder of the last sign-off."""
    found = {}
    for run in sorted(path for path in folder.glob("*/*") if path.is_dir()):
        bench, where = run.parent.name, run.name
        printed = [float(value) for log in (run / "command.log", run / "post.log") if log.is_file()
                   for value in re.findall(r"(?m)^wall_min = ([0-9.eE+-]+)\s*$", log.read_text(errors="replace"))]
        if printed:
            found[(bench, where)] = (printed[-1], "")
            continue
        start, logs = run / "run.log.cmd", [run / "run.log", run / "post.log"]
        ends = [log.stat().st_mtime for log in logs if log.is_file()]
        found[(bench, where)] = ((max(ends) - start.stat().st_mtime) / 60, " (files)") if start.is_file() and ends else (None, "")
    return found


def check_minutes(folder=ROOT / "build" / "signoff"):
    """[(configuration, check, status, minutes)] from each configuration's report.json of the last sign-off: the
    spec check holds every bench's main runs, faults the planted faults' runs (every corner of their rows again)."""
    rows = []
    for report in sorted(folder.glob("*/report.json")):
        checks = json.loads(report.read_text())["checks"]
        rows += [(report.parent.name, name, check["status"], check["seconds"] / 60) for name, check in checks.items()
                 if check["seconds"] > 0]
    return rows


def main():
    pending = ROOT / "signoff" / "pending"
    print("\n== signoff/pending: what is open (row or item, then why)")
    print(pending.read_text().rstrip() if pending.is_file() else "(no signoff/pending file)")
    print("\n== wall time of each bench run (minutes; budget a corner, single-threaded)")
    times = wall_times()
    if not times:
        print("no bench run folders found under", RUN.relative_to(ROOT))
        return 1
    for (bench, where), (minutes, how) in times.items():
        budget = BUDGET_MIN.get(bench)
        shown = "not printed" if minutes is None else f"{minutes:6.2f}{how}"
        over = " OVER BUDGET" if minutes is not None and budget and minutes > budget else ""
        print(f"{bench:8s} {where:28s} {shown}" + (f"  (budget {budget})" if budget else "") + over)
    print("\n== minutes of each sign-off check (report.json; benches run in parallel on every core)")
    for config, check, status, minutes in check_minutes():
        print(f"{config:14s} {check:10s} {status:6s} {minutes:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
