"""What CI prints after the sign-off: the open items of signoff/pending, and each bench's wall time.

Wall times are read from what each bench printed (`wall_min = N`) in the last `signoff run`'s folders;
a bench that printed none is reported as such, never as zero.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "hairline" / "spec"
BUDGET_MIN = {"blocks": 20, "loop": 60, "tdc": 5}


def wall_times(folder=RUN):
    """{(bench, corner or sample): minutes or None} from every run folder of the last sign-off."""
    found = {}
    for log in sorted(folder.glob("*/*/*.log")):
        if log.name not in ("command.log", "post.log"):
            continue
        bench, where = log.parent.parent.name, log.parent.name
        minutes = re.findall(r"(?m)^wall_min = ([0-9.eE+-]+)\s*$", log.read_text(errors="replace"))
        found[(bench, where)] = float(minutes[-1]) if minutes else None
    return found


def main():
    pending = ROOT / "signoff" / "pending"
    print("\n== signoff/pending: what is open (row or item, then why)")
    print(pending.read_text().rstrip() if pending.is_file() else "(no signoff/pending file)")
    print("\n== wall time of each bench run (minutes; budget a corner, single-threaded)")
    times = wall_times()
    if not times:
        print("no bench run folders found under", RUN.relative_to(ROOT))
        return 1
    for (bench, where), minutes in times.items():
        budget = BUDGET_MIN.get(bench)
        shown = "not printed" if minutes is None else f"{minutes:6.2f}"
        over = " OVER BUDGET" if minutes is not None and budget and minutes > budget else ""
        print(f"{bench:8s} {where:28s} {shown}" + (f"  (budget {budget})" if budget else "") + over)
    return 0


if __name__ == "__main__":
    sys.exit(main())
