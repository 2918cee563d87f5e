"""The logic's power at tt: hc_digital synthesised to sky130_fd_sc_hd, then OpenSTA's report_power.

The plan, Budgets (power): logic 1.0 mA at 1.8 V (1.8 mW) of the loop's 36 mW. The synthesised
logic is hc_digital with every block under it (rtl/: dither, TDC decode, PI filter and its 127-cell
thermometer code register, sequencer, band search, FLL, gain calibration, lock detector, reference
monitor, jstate counter, register port, and the clock gates, rtl/hc_clock_gate.sv, each synthesised
to the kit's sky130_fd_sc_hd__dlclkp_1), without the simulation-only co-simulation top. Conditions, stated:
  - Liberty sky130_fd_sc_hd__tt_025C_1v80 (tt, 1.80 V, 25 C), the kit's typical library;
  - clk_dig and the /32 clock at 125 MHz (8 ns), ideal clocks (no clock tree: the flow adds it);
    clk_host stopped once the loop is started (a host that polls adds its own domain's clock power,
    which is not in this figure);
  - what the figure includes: every cell of the netlist: its registers (internal power, their clock
    pins' included), its combinational cells, and its clock gates with the nets they drive (the gated
    clocks, to the registers' clock pins, are switching power of the gates); the nets of the two clock
    ports themselves (no cell drives them: the flow's clock tree will) and the tree are not in it;
  - the gated clocks: OpenSTA propagates clk_dig through each gate (each gate's output must carry it),
    and every gate's output is annotated from the netlist's simulation like any other pin (its
    activity must come from the VCD), so a register behind a closed gate is charged no clock power;
    each gate's share of clk_dig's edges that it passed in the dumped cycles is printed from that
    activity (gate_open_share, by the gate's instance);
  - the loop locked in track (tests/rtl/activity_tb.sv, started by the register port's direct start;
    the share of the dumped cycles with lock_o high is checked to be 1): the TDC outputs of a locked
    loop at tt with dither on and 1 ps rms of phase jitter (the toggles a cycle it measured are
    printed); band search, FLL and calibration idle, as in track;
  - internal activity: every pin from a zero-delay simulation of the synthesised netlist in that
    loop (activity.vcd, read by OpenSTA's read_vcd). Zero delay counts no glitches, so the
    combinational part is a lower bound. OpenSTA's own propagation from the inputs was tried
    first and is not used: through the ones count's and the multipliers' reconvergent XOR trees
    it gives 40 to 100 transitions a clock on inner nets and some 130 mW in all.
The same loop is run on the RTL first; the netlist must end on the same phase to the last digit,
or no figure is given. Prints `logic_power_mw = P` (internal + switching + leakage), its parts (the
clock group is the gates'), the cell, register and gate counts, and each gate's open share.
The transistor loop bench adds logic_power_mw to the loop's 1.8 V supply power, stated as such.

    python3 -m benches.logic_power       # writes build/logic_power/
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from benches import rtl_bench

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/" + name for name in rtl_bench.LOGIC]   # hc_digital and every block under it, in compile order
BENCH = "tests/rtl/activity_tb.sv"
TOP = "hc_digital"
N_TDC = int(re.search(r"(?m)^\* n_tdc = (\d+)", (ROOT / "cells" / "hc_tdc.spice").read_text())[1])  # hc_tdc's stages
CLK_DIG_PERIOD_NS = 8.0    # 125 MHz
LIB_NAME = "sky130_fd_sc_hd__tt_025C_1v80.lib"
# power-gating and probe cells are not for plain logic
DONT_USE = "-dont_use *lpflow* -dont_use *probe*"


class PowerError(RuntimeError):
    """Synthesis, simulation or the power report failed: no figure."""


def kit_file(*parts):
    path = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd", *parts)
    if not path.exists():
        raise PowerError(f"kit file missing: {path}")
    return path


def run(command, folder, log_name):
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / log_name).write_text(done.stdout)
    if done.returncode or re.search(r"(?m)^(ERROR|Error)\b", done.stdout):
        raise PowerError(f"{command[0]} failed (see {folder / log_name})")
    return done.stdout


def synthesise(folder, lib):
    """Yosys with read_slang (which defines SYNTHESIS, so each hc_clock_gate is the kit's dlclkp cell):
    hc_digital flattened and mapped to sky130_fd_sc_hd, asserting that no latch is inferred or mapped
    other than the gates' cells; returns (netlist, cells, flops, area)."""
    netlist = folder / f"{TOP}.v"
    sources = " ".join(str(ROOT / s) for s in SOURCES)
    script = f"""
read_liberty -lib {lib}
read_slang {sources} --top {TOP} -G NTdc={N_TDC}
hierarchy -check -top {TOP}
synth -top {TOP} -flatten
select -assert-none t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_* t:$dlatch t:$adlatch t:$sr
dfflibmap -liberty {lib} {DONT_USE}
abc -liberty {lib} {DONT_USE}
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlrt* t:sky130_fd_sc_hd__sdlclkp*
tee -o stat.txt stat -liberty {lib}
check -assert
write_verilog -noattr -noexpr {netlist}
"""
    (folder / "synth.ys").write_text(script)
    run(["yosys", "-q", "-l", "yosys.log", "-s", "synth.ys"], folder, "yosys.out")
    return (netlist, *parse_stat((folder / "stat.txt").read_text()))


GATE_CELL = "sky130_fd_sc_hd__dlclkp_1"


def clock_gates(netlist_text):
    """The instances of every dlclkp cell in a netlist, by their hc_clock_gate (u_band_search.u_cg for
    u_band_search.u_cg.u_icg), sorted. Each must be an hc_clock_gate's cell (instance name ending in
    .u_icg), or the netlist holds a latch that the RTL did not ask for: PowerError; so does a netlist
    with no gate at all (the gates were not synthesised as cells)."""
    gates = []
    for inst in re.findall(rf"(?m)^\s*{GATE_CELL}\s+(\S+)\s*\(", netlist_text):
        name = inst.lstrip("\\")
        if not name.endswith(".u_icg"):
            raise PowerError(f"a {GATE_CELL} that is no hc_clock_gate's cell: {inst}")
        gates.append(name.removesuffix(".u_icg"))
    if not gates:
        raise PowerError(f"no {GATE_CELL} in the netlist: the clock gates were not synthesised")
    return sorted(gates)


def parse_stat(stat):
    """(cells, flops, area um2) from Yosys's stat -liberty report; a report without them raises PowerError."""
    cells = re.search(r"(\d+)\s+\S+\s+cells\b", stat) or re.search(r"Number of cells:\s+(\d+)", stat)
    area = re.search(r"Chip area for (?:top )?module .*?:\s+([\d.]+)", stat)
    flops = sum(int(n) for n, _ in re.findall(r"(?m)^\s+(\d+)\s+\S+\s+(sky130_fd_sc_hd__(?:df|edf)\w+)", stat))
    if not cells or not area or not flops:
        raise PowerError("no cell count, flop count or area in the synthesis report")
    return int(cells[1]), flops, float(area[1])


def simulate(folder, netlist):
    """The locked loop on the RTL, then on the netlist (dumping activity.vcd); both must agree."""
    models = [kit_file("verilog", "primitives.v"), kit_file("verilog", "sky130_fd_sc_hd.v")]
    results = {}
    for name, design in (("rtl", [ROOT / s for s in SOURCES]), ("netlist", [netlist, *models])):
        binary = f"activity_{name}.vvp"
        run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-P", f"activity_tb.NTdc={N_TDC}", "-o", binary, str(ROOT / BENCH),
             *map(str, design)], folder, f"iverilog_{name}.log")
        text = run(["vvp", "-n", binary], folder, f"vvp_{name}.log")
        values = dict(re.findall(r"(?m)^(\w+) = ([-\d.]+)$", text))
        if set(values) != {"therm_toggles_per_cycle", "locked_share", "phi_last_ps"}:
            raise PowerError(f"activity bench on the {name} printed {values} (see {folder}/vvp_{name}.log)")
        if float(values["locked_share"]) < 1.0:
            raise PowerError(f"the loop was not locked through the dumped cycles on the {name}: {values}")
        results[name] = values
    if results["rtl"] != results["netlist"]:
        raise PowerError(f"the netlist does not behave as the RTL in the locked loop: {results}")
    if not (folder / "activity.vcd").exists():
        raise PowerError("no activity.vcd")
    return float(results["netlist"]["therm_toggles_per_cycle"])


def report_power(folder, lib, netlist):
    """OpenSTA at tt: clk_dig 125 MHz, activity from activity.vcd; returns ({group: [W x4]}, unannotated pins)."""
    script = f"""
read_liberty {lib}
read_verilog {netlist}
link_design {TOP}
create_clock -name clk_dig -period {CLK_DIG_PERIOD_NS} [get_ports clk_i]
create_clock -name clk_div -period {CLK_DIG_PERIOD_NS} [get_ports clk_div_i]
set_power_activity -input -activity 0 -duty 0.5
read_vcd -scope activity_tb/dut activity.vcd
report_activity_annotation
foreach pin [get_pins -of_objects [get_cells -filter "ref_name == {GATE_CELL}" *] -filter "direction == output"] {{
  puts "gate [get_full_name $pin] clocks [get_full_name [get_property $pin clocks]] activity [get_property $pin activity]"
}}
report_power -digits 6
"""
    (folder / "power.tcl").write_text(script)
    text = run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "sta.log")
    return parse_power(text)


CLOCKS = ("clk_dig", "clk_div")   # the power run's clocks (clk_i, clk_div_i; both 125 MHz)


def parse_gates(text, gates, period_ns=CLK_DIG_PERIOD_NS):
    """{gate: share of its clock's rising edges that it passed} from the power run's `gate PIN clocks C
    activity A DUTY SOURCE` lines (OpenSTA's pin properties of each gate's GCLK): every gate of `gates` must
    carry one of the run's clocks (OpenSTA propagates it through the gate) and an activity read from the
    VCD; the share is A (transitions a second) x period / 2. OpenSTA counts a net's first value in the
    dump as half a transition, so a share reads up to 1/(4 x the dumped cycles) high (0.000125 for a
    closed gate over 2,000 cycles). A gate missing, on no clock or on two, or with an activity that the
    simulation did not give raises PowerError."""
    seen = {}
    for pin, clocks, activity, source in re.findall(
            r"(?m)^gate (\S+)/GCLK clocks (\S*) activity ([-\d.eE+]+) [-\d.eE+]+ (\w+)$", text):
        gate = pin.replace("\\", "").removesuffix(".u_icg")
        if clocks not in CLOCKS or source != "vcd":
            raise PowerError(f"gate {gate}: clock '{clocks}', activity from '{source}' (want one of {sorted(CLOCKS)}, vcd)")
        seen[gate] = float(activity) * period_ns * 1e-9 / 2
    if set(seen) != set(gates):
        raise PowerError(f"gates in the power run {sorted(seen)}, in the netlist {sorted(gates)}")
    return seen


def parse_power(text):
    """({group: [internal, switching, leakage, total] W}, unannotated pins) from OpenSTA's report_power."""
    groups = {}
    for name in ("Sequential", "Combinational", "Clock", "Total"):
        match = re.search(rf"(?m)^{name}\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)", text)
        if match:
            groups[name.lower()] = [float(x) for x in match.groups()]
    unannotated = re.search(r"(?m)^unannotated\s+(\d+)", text)
    if not {"sequential", "combinational", "total"} <= set(groups) or not unannotated:
        raise PowerError("no Sequential, Combinational or Total line, or no annotation count, in the power report")
    internal, switching, leakage, total = groups["total"]
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
        raise PowerError(f"the power report's Total line does not add up: {groups['total']}")
    return groups, int(unannotated[1])


def logic_power_mw(folder=None):
    """The logic's power in mW at tt, 125 MHz, with the locked loop's simulated activity, and its parts."""
    folder = Path(folder or ROOT / "build" / "logic_power")
    folder.mkdir(parents=True, exist_ok=True)
    lib = kit_file("lib", LIB_NAME)
    netlist, cells, flops, area = synthesise(folder, lib)
    gates = clock_gates(netlist.read_text())
    toggles = simulate(folder, netlist)
    groups, unannotated = report_power(folder, lib, netlist)
    if unannotated:
        raise PowerError(f"{unannotated} pins without simulated activity (see {folder / 'sta.log'})")
    shares = parse_gates((folder / "sta.log").read_text(), gates)
    internal, switching, leakage, total = groups["total"]
    figures = {"logic_power_mw": total * 1e3, "logic_sequential_mw": groups["sequential"][3] * 1e3,
               "logic_combinational_mw": groups["combinational"][3] * 1e3,
               "logic_clock_gates_mw": groups.get("clock", [0.0] * 4)[3] * 1e3, "logic_leakage_mw": leakage * 1e3,
               "logic_cells": cells, "logic_flops": flops, "logic_clock_gates": len(gates), "logic_area_um2": area,
               "therm_toggles_per_cycle": toggles}
    for gate in sorted(gates):
        figures[f"gate_open_share[{gate}]"] = shares[gate]
    return figures


def main():
    try:
        figures = logic_power_mw()
    except (PowerError, OSError, KeyError) as error:
        print(f"logic power failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"# {LIB_NAME}, clk_dig {1e3 / CLK_DIG_PERIOD_NS:.0f} MHz, N_TDC {N_TDC}, "
          f"activity simulated in a locked loop (zero delay)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
