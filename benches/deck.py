"""Run a plain bench deck of benches/ at one corner and read the figures that it prints.

Under `signoff`, the corner's models and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
a deck's own `.include` of cells/ is dropped so that the sign-off netlist is what runs. Run by hand
(no $SIGNOFF_HEADER), the header is written from the corner table of the locked limits file and the
cells are read from cells/, for designing only: figures of record come from `signoff`.

A bench whose configuration's netlist holds only some of the cells that a deck needs (the drawn core's
configuration holds hc_osc_core alone) names the others as own_cells: the deck's own `.include` of each
is kept, the sign-off netlist must not define them too, and a run by hand leaves them out of its netlist.

A deck prints its figures as `name = number`. Any ngspice error, or a failed `.meas`, raises
DeckError: a figure is never computed on from a measure that found nothing.
"""

import concurrent.futures
import contextlib
import heapq
import itertools
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hairline.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"  # corners run by hand only, never under signoff
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
FAILED = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^(\w+)\s*=\s*failed\s*$")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


OVERFLOW = re.compile(r"^\s*Error: .* out of range for ")  # an expression that overflowed in one Newton iteration
DC_STEPPED = re.compile(r"^\s*Note: (Dynamic gmin|True gmin|Source) stepping completed")


def errors_of(log):
    """(errors, recovered): the log's error lines, and apart from them the expression overflows of a DC solve that
    ngspice dropped: an overflow in the direct Newton solve of the DC point (a kit resistor's law thrown far off by a
    Newton step, notes/failures.md) ends that attempt, and ngspice starts the DC point again by gmin or source
    stepping. Such an overflow counts as recovered only when a stepping method completes after it in the log;
    one after the DC point (in the transient) or with no completed stepping after it is an error."""
    lines = log.split("\n")
    last_stepped = max((k for k, line in enumerate(lines) if DC_STEPPED.search(line)), default=-1)
    errors, recovered = [], []
    for k, line in enumerate(lines):
        if ERROR.search(line):
            (recovered if OVERFLOW.search(line) and k < last_stepped else errors).append(line)
    return errors, recovered


class DeckError(RuntimeError):
    """A simulation that failed, or a measure that found nothing."""


def corners():
    """{name: corner table} from the locked limits file; by hand only (no $SIGNOFF_CORNER), also the crossing
    corner of benches/crossings.toml that $HC_CORNER names (a corner the specification's ranges allow that the
    locked table does not hold)."""
    table = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    name = os.environ.get("HC_CORNER")
    if "SIGNOFF_CORNER" not in os.environ and name and name not in table:
        table |= {entry["name"]: entry for entry in tomllib.loads(CROSSINGS.read_text())["corner"] if entry["name"] == name}
    return table


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("HC_CORNER", "tt_027C_1v80")


def corner():
    """The corner being run: name, process, vdd, temp, res, cap and params."""
    return corners()[corner_name()]


def _section(lib, name):
    text = lib.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(lib.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {lib.parent / words[1]}"
        elif line.startswith("."):
            yield line


def dev_header(folder):
    """A header for a run by hand: the same corner sections and parameters as the sign-off header."""
    entry = corner()
    lib = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(_section(lib, entry["process"]))
    if entry.get("res", "typ") != "typ":
        text = text.replace("res_nom", f"res_{entry['res']}").replace("cap_nom", f"cap_{entry['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{entry['res']}__cap_{entry['cap']}")
    lines = [text, f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    path = Path(folder) / "dev_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


EXTRACTED = ROOT / "build" / "extracted"  # `signoff extract` writes a drawn cell's netlist here (make extract)
DRAWN_SOURCES = {"hc_osc_core": ["cells/hc_osc_core.spice", "layout/hc_osc_core.py"]}  # what its extraction follows


def drawn_netlist(cell):
    """A drawn cell's extraction for runs by hand, as the sign-off simulates it, when `make extract` has written it
    after the last change to the cell's schematic and layout script; else None (the schematic is run)."""
    path = EXTRACTED / f"{cell}.spice"
    sources = [ROOT / name for name in DRAWN_SOURCES.get(cell, [])]
    if path.is_file() and all(path.stat().st_mtime >= source.stat().st_mtime for source in sources if source.is_file()):
        return path
    return None


def cell_netlist_text(cell):
    """The netlist text that holds a cell as the runs simulate it: $SIGNOFF_NETLIST under the sign-off, by hand the
    drawn cell's up-to-date extraction (drawn_netlist) or its schematic."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (drawn_netlist(cell) or ROOT / "cells" / f"{cell}.spice").read_text()


def dev_netlist(folder, own_cells=()):
    """Every cell of cells/ for a run by hand, but those that the bench brings itself (own_cells); a drawn cell as
    its extraction where drawn_netlist finds one that is up to date (each run says which it took)."""
    path = Path(folder) / "dev_cells.spice"
    texts = []
    for cell in sorted((ROOT / "cells").glob("hc_*.spice")):
        if cell.stem in own_cells:
            continue
        if cell.stem in DRAWN_SOURCES:
            extracted = drawn_netlist(cell.stem)
            print(f"# {cell.stem}: {extracted.relative_to(ROOT) if extracted else 'schematic (no up-to-date extraction: make extract)'}",
                  file=sys.stderr)
            cell = extracted or cell
        texts.append(cell.read_text() + "\n")
    path.write_text("".join(texts))
    return path


def environment(folder):
    """ngspice's start-up file: one thread a run, as the sign-off runs are."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return dict(os.environ)
    init = Path(folder) / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    return dict(os.environ) | {"SPICE_USERINIT_DIR": str(init)}


_scope = threading.local()


def set_scope(name, priority=0):
    """Give this thread's runs a folder of their own (the blocks bench runs its measurements side by side), and
    the priority with which they wait for a simulator slot (lower first: the blocks bench's longest chain)."""
    _scope.name = name
    _scope.priority = priority


class Slots:
    """At most `count` simulator processes of this bench at once (None: no bound). A run waits for a slot; of the
    runs waiting, the one with the lowest priority number (its thread's scope), then the earliest, goes first."""

    def __init__(self, count=None):
        self.count = count
        self.busy = 0
        self.waiting = []          # (priority, ticket)
        self.tickets = itertools.count()
        self.changed = threading.Condition()

    @contextlib.contextmanager
    def take(self):
        if self.count is None:
            yield
            return
        with self.changed:
            mine = (getattr(_scope, "priority", 0), next(self.tickets))
            heapq.heappush(self.waiting, mine)
            self.changed.wait_for(lambda: self.busy < self.count and self.waiting[0] == mine)
            heapq.heappop(self.waiting)
            self.busy += 1
            self.changed.notify_all()
        try:
            yield
        finally:
            with self.changed:
                self.busy -= 1
                self.changed.notify_all()


_slots = Slots()


def set_slots(count):
    """Bound this process's simulator runs to `count` at once (the blocks bench); None lifts the bound."""
    global _slots
    if count is not None and count < 1:
        raise ValueError(f"simulator slots must be at least 1, not {count}")
    _slots = Slots(count)


def slot():
    """A simulator slot for one run (deck.run takes one itself; the loop model's runs take one each)."""
    return _slots.take()


def side_by_side(function, items):
    """[function(item) for item in items], each in a thread of its own that keeps the caller's scope (folder and
    priority); the simulator runs within still wait for slots. Raises the first item's error once all have ended."""
    items = list(items)
    name, priority = getattr(_scope, "name", ""), getattr(_scope, "priority", 0)

    def scoped(item):
        set_scope(name, priority)
        return function(item)

    if len(items) < 2:
        return [scoped(item) for item in items]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(items)) as pool:
        futures = [pool.submit(scoped, item) for item in items]
    return [future.result() for future in futures]


def workdir(name):
    """A folder of this run: under $SIGNOFF_DIR when signed off, else under build/dev/CORNER; within it, under the
    measurement's own folder when the thread has a scope (set_scope)."""
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "dev" / corner_name()
    folder = base / getattr(_scope, "name", "") / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _defines(netlist, cell):
    return re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s", Path(netlist).read_text()) is not None


def compose(deck, folder, params=None, extra="", edits=None, own_cells=()):
    """The deck as it runs: header, cells, the deck's own lines with cells/ includes dropped, then overrides.

    edits: {text: replacement} applied to the deck first; each text must occur exactly once.
    own_cells: cells of cells/ that this bench brings itself, since its configuration's netlist does not hold
    them: the deck's own `.include` of each is kept (each must be there), and the netlist must not define them.
    """
    deck = Path(deck)
    header = os.environ.get("SIGNOFF_HEADER") or dev_header(folder)
    netlist = os.environ.get("SIGNOFF_NETLIST") or dev_netlist(folder, own_cells)
    twice = [cell for cell in own_cells if _defines(netlist, cell)]
    if twice:
        raise DeckError(f"{deck.name}: the netlist {netlist} defines {twice}, which the bench brings itself")
    text = deck.read_text()
    for old, new in (edits or {}).items():
        if text.count(old) != 1:
            raise DeckError(f"{deck.name}: the text to replace occurs {text.count(old)} times, not once: {old!r}")
        text = text.replace(old, new)
    lines = text.split("\n")
    body, kept = [], set()
    for line in lines[1:]:
        match = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        cell = Path(match[1]).stem if match and Path(match[1]).parent.name == "cells" else None
        if cell is not None and cell not in own_cells:
            continue  # the netlist holds it
        if cell is not None:
            kept.add(cell)
        if match:
            target = (deck.parent / match[1]).resolve()
            line = f'.include "{target}"'
        body.append(line.replace("$ROOT", str(ROOT)))
    missing = [cell for cell in own_cells if cell not in kept]
    if missing:
        raise DeckError(f"{deck.name} does not include {missing} from cells/, which the bench must bring itself")
    tail = [f".param {key}={value}" for key, value in (params or {}).items()]
    # The last .param wins, so overrides go before .end.
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, *tail, extra, ".end", ""])


def run(deck, name=None, params=None, extra="", edits=None, own_cells=()):
    """Run a deck and return ({figure: value}, log text). Raises DeckError on any ngspice failure.

    own_cells: as compose's (the cells that the bench brings itself from cells/).
    """
    deck = ROOT / deck
    folder = workdir(name or deck.stem)
    path = folder / (deck.stem + ".sp")
    path.write_text(compose(deck, folder, params, extra, edits, own_cells))
    with slot():
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(folder),
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log = done.stdout
    (folder / (deck.stem + ".log")).write_text(log)
    errors, recovered = errors_of(log)
    if recovered and not errors:
        print(f"note: {deck.relative_to(ROOT)} at {corner_name()}: the DC point's direct solve overflowed ({recovered[0].strip()}); "
              f"ngspice dropped it and reached the DC point by stepping (see {path.parent}/{deck.stem}.log)", file=sys.stderr)
    failed = [next(filter(None, match)) for match in FAILED.findall(log)]
    if done.returncode or errors or failed:
        why = errors[:2] or [f"measure {name} failed" for name in failed[:2]] or [f"exit code {done.returncode}"]
        raise DeckError(f"{deck.relative_to(ROOT)} at {corner_name()}: {'; '.join(why)} (see {path.parent}/{deck.stem}.log)")
    values = {}
    for key, value in VALUE.findall(log):
        values[key.lower()] = float(value)
    return values, log


def print_figures(figures, began):
    """A command bench's figures as signoff reads them (`name = number`), then its wall time since began."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"wall_min = {(time.time() - began) / 60:.3f}")


def command_main(measure, slots):
    """A command bench's main(): measure() with `slots` simulator processes at once, its figures printed (exit 0), or
    the failure that stopped it (exit 1, no figure)."""
    began = time.time()
    set_slots(slots)
    try:
        figures = measure()
    except DeckError as failure:
        print(f"simulation failed: {failure}", file=sys.stderr)
        return 1
    print_figures(figures, began)
    return 0
