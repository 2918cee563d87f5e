"""hc_osc_core as the netlist under test holds it: the schematic's devices, or the drawn core's extraction.

The extraction (signoff's, from the layout) is flat: one device a finger and a unit, named by number, on nets
named as in the schematic (tp, tn, sf, cx_k, cy_k, bg_k, bb_k, fc_k, ...). What a bench needs to know of a
device (which half of the pair, which bit or fine cell, which driver) is read from the nets it sits on, so the
benches mean the same on both netlists:
- pair_half_devices: the devices of the pair's half XM1 (start-up gain sums their g_m);
- roles: each device's schematic instance (phase noise groups its devices by them).
"""

import re

from benches import deck

CELL = "hc_osc_core"
PAIR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"  # the cross-coupled pair's devices (XM1, XM2)
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
INDEXED = re.compile(r"^(fc|cx|cy|bg|bb)_(\d+)$")


class NetlistError(deck.DeckError):
    """The netlist does not hold hc_osc_core as expected."""


def elements(netlist_text, cell=CELL):
    """[(name, nodes, model)] of the subcircuit's elements (lower case; continuation lines joined, parameters and
    comments dropped). The model is the last word before the parameters; a C, R or L line with a value has none."""
    joined = re.sub(r"\n\+", " ", netlist_text.replace("\r", ""))
    found = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\s*\.ends", joined)
    if not found:
        raise NetlistError(f"the netlist defines no subcircuit {cell}")
    out = []
    for line in found[1].split("\n"):
        words = [word for word in line.split("$")[0].strip().lower().split() if "=" not in word]
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] == "x":
            out.append((words[0], words[1:-1], words[-1]))
        elif words[0][0] in "rcl" and len(words) >= 3:
            out.append((words[0], words[1:3], ""))
    return out


def pair_half_devices(netlist_text, cell=CELL):
    """Names of the devices of the pair's half XM1 (gate tn, between tp and sf): one on the schematic (16
    fingers), one a finger when extracted. Drain and source are alike, so either may be written first."""
    names = [name for name, nodes, model in elements(netlist_text, cell)
             if model == PAIR_MODEL and len(nodes) == 4 and nodes[1] == "tn" and {nodes[0], nodes[2]} == {"tp", "sf"}]
    if not names:
        raise NetlistError(f"no device of the pair's half (gate tn between tp and sf, {PAIR_MODEL}) in {cell}")
    return names


def role(nodes, model):
    """The schematic instance (lower case) that a device with these nets belongs to, or None (the tail)."""
    indexed = [INDEXED.match(node) for node in nodes]
    found = next((match for match in indexed if match), None)
    is_mos = bool(MOS.match(model))
    if found and found[1] == "fc":
        k = found[2]
        varactor = (is_mos and nodes[1] in ("tp", "tn")) or model == "hc_osc_core_fine_unit"
        return f"xf{k}" if varactor else f"xdf{k}"
    if any(match and match[1] in ("cx", "cy") for match in indexed):
        kind, k = next((match[1], match[2]) for match in indexed if match and match[1] in ("cx", "cy"))
        return (f"xrx{k}" if kind == "cx" else f"xry{k}") if model.startswith("sky130_fd_pr__res") else f"xc{k}"
    if found:  # bg_k, bb_k only: the bit's two drivers (A: band_k to bg_k; B: bg_k to bb_k)
        return f"xdb{found[2]}b" if f"bb_{found[2]}" in nodes else f"xdb{found[2]}a"
    if model == PAIR_MODEL and len(nodes) == 4 and nodes[1] in ("tp", "tn"):
        other = "tn" if nodes[1] == "tp" else "tp"
        if {nodes[0], nodes[2]} == {other, "sf"}:
            return "xm1" if nodes[1] == "tn" else "xm2"
    if model.startswith("sky130_fd_pr__cap_mim") and set(nodes[:2]) == {"tp", "tn"}:
        return "xcf"  # the tank's fixed capacitor (one or two halves)
    return None


def roles(netlist_text, cell=CELL):
    """{device name: its schematic instance} for every device of the core whose nets tell (see role)."""
    out = {}
    for name, nodes, model in elements(netlist_text, cell):
        found = role(nodes, model)
        if found:
            out[name] = found
    return out


def schematic_path(path, table, prefix="xdut.xcore."):
    """A device path of a run (xdut.xcore.x12.msky130...) with the core's device named by its schematic instance."""
    if not path.startswith(prefix):
        return path
    head, _, rest = path[len(prefix):].partition(".")
    return prefix + table.get(head, head) + ("." + rest if rest else "")
