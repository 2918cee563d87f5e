"""hc_osc_core drawn with klayout.db: the NMOS cross-coupled pair, its tail, the 6-bit MIM coarse bank, the
127-cell thermometer fine bank of MOS capacitors, the banks' drivers and bias resistors, on SKY130's GDS layers.

    $PYTHON_EXE layout/hc_osc_core.py build/gds/hc_osc_core.gds

The schematic is cells/hc_osc_core.spice (its generator cells/gen_hc_osc_core.py); the coil stays outside as its
pi model and meets the core at tp and tn on met5, at the tops of the two tank straps beside the pair. Every device
is drawn here from the kit's layers and the rules of its Magic technology file and KLayout deck (no PCell, no device
generator, no router).

Floorplan (um; x = 0 is the tank's axis of symmetry, tp on the left, tn on the right; 129 x 196.2 um):
  y 161-196  the tail, above the pair: XMSW (50 fingers of 20 um, drains down to the sf bus at y 161.2, sources up
             to XRL), XRU's two 40 um strips beside it (sf below, vss above), XRL (96 um) over all three, the vss bus
  y 150-160  the pair, 2 x 16 fingers, common centroid about the axis, drawn upside down (sources up to the sf bus,
             drains and gates down to two met2 collectors and the crossover on the axis); below it the fixed
             capacitor's two anti-parallel halves under the tank arms (met4 + met5), which end on the straps
  y  52-148  the coarse bank, 63 identical units: a stack of 63 switch islands on the axis (|x| < 8.5; fingers
             along x, one island a unit, filled in code order from the bottom: bit 0, bit 1's two, ... bit 5's 32)
             and the MIMs in three columns a side (|x| 10-22.8) under the widened straps, 21 rows of three, each unit's
             x (left) and y (right) line at its own island's height to its own plates; each bit's bias resistors
             outside the straps (|x| 25.6-49.8) beside one of its plates, bb_k up the outside (|x| 50.6-54.1)
  y  46-52   the band: bb_k's met1 runs across the core, from the control lines on the axis to the outside
  y  40-45   the fine bank's two met4 spines (tp at 44.8 on the left and 40 on the right, tn the reverse, one
             crossing on the axis with tn on met5)
  y  18-39   the fine bank: 4 double columns of 2 x 16 cells, each cell an inverter beside its two MOS capacitors;
             the 16 fineb lines of a column climb from the bottom pins as a staircase beside its inverters
  y   0-18   the coarse bank's 12 drivers (4 x 4 array) and XMFP/XMFN under the axis, the met3 vreg and vss rails
             at y 15.7 and 16.7, the pins on the bottom edge: fineb_k and band_k (met2), vreg (met2), vss (met4)
Tank: met5 straps at |x| 22-24.5 from the arms (y 154) down to the spines (y 44.8), widened inwards to |x| 9.6 over
the coarse bank's MIM columns, whose via4s they take; the fine bank's teeth (met1) climb to the spines. No control
line runs along under a strap, arm, spine or tooth: a fine cell's fc crosses under its own tooth A only, the coarse
bank's control lines cross under the two spines once, on the axis, and fon (met1) crosses the pair's crossover
there. The controls climb the axis on met2 (the fine bank's channel); bg_k goes on up over the islands to a met3
jog onto its bit's gate spine, fon on met4 over the islands; vss climbs both outer edges (|x| 62.5-64.5) on met4
from its pin to the tail.
"""

import sys
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

# ---- the kit's GDS layers (sky130A.tech, cifinput section) and the cuts between the metals
LAYERS = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), npc=(95, 20),
              nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20),
              via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44), capm=(89, 44),
              m4=(71, 20), via4=(71, 44), m5=(72, 20), polyres=(66, 13), urpm=(79, 20))
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
# the cut above METALS[i]: (layer, size, space, enclosure by the metal below, by the one above), nm; each
# enclosure is the larger of the kit's all-round and one-direction rules, so a square pad passes both
CUTS = {"li": ("mcon", 170, 190, 0, 60), "m1": ("via1", 150, 170, 85, 85), "m2": ("via2", 200, 200, 85, 65),
        "m3": ("via3", 200, 200, 90, 65), "m4": ("via4", 800, 800, 190, 310)}


class Cell:
    """The top cell, drawn in nm. Every shape goes through the present placement: x -> fx x + ox, y -> fy y + oy,
    changed for a block by moved(), mirrored() (x -> -x: the tn side of a tp-side drawing) and vmirrored(a)."""

    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.fx, self.fy, self.ox, self.oy = 1, 1, 0, 0

    @property
    def flip(self):
        return self.fx

    @contextmanager
    def placed(self, gx=1, gy=1, qx=0, qy=0):
        """Draw with the local placement p -> (gx x + qx, gy y + qy) inside the present one."""
        before = (self.fx, self.fy, self.ox, self.oy)
        self.ox, self.oy = self.ox + self.fx * qx, self.oy + self.fy * qy
        self.fx, self.fy = self.fx * gx, self.fy * gy
        yield
        self.fx, self.fy, self.ox, self.oy = before

    def mirrored(self, on=True):
        """Draw the tn side: every x below is taken as -x."""
        return self.placed(gx=-1 if on else 1)

    def moved(self, dx, dy=0):
        return self.placed(qx=dx, qy=dy)

    def vmirrored(self, a):
        """Every y below is taken as 2a - y."""
        return self.placed(gy=-1, qy=2 * a)

    def rect(self, layer, x1, y1, x2, y2):
        """A box in nm; returns it as given (before the placement), corners sorted."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        assert all(v % 5 == 0 for v in (x1, y1, x2, y2)), f"{layer} off the 5 nm grid: {x1} {y1} {x2} {y2}"
        a, b = sorted((self.fx * x1 + self.ox, self.fx * x2 + self.ox))
        c, d = sorted((self.fy * y1 + self.oy, self.fy * y2 + self.oy))
        self.cell.shapes(self.index[layer]).insert(db.Box(a, c, b, d))
        return (x1, y1, x2, y2)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many cuts as the box holds on their pitch, centred (at least one)."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        nx, ny = max(1, (x2 - x1 - size) // pitch + 1), max(1, (y2 - y1 - size) // pitch + 1)
        ox, oy = x1 + (x2 - x1 - (nx - 1) * pitch - size) // 10 * 5, y1 + (y2 - y1 - (ny - 1) * pitch - size) // 10 * 5
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)

    def via(self, lower, upper, x1, y1, x2, y2):
        """Metals lower..upper over the box, and the cuts between them inside their enclosures."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        chain = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in chain:
            self.rect(metal, x1, y1, x2, y2)
        for metal in chain[:-1]:
            layer, size, space, below, above = CUTS[metal]
            e = max(below, above)
            self.cuts(layer, x1 + e, y1 + e, x2 - e, y2 - e, size, space)

    def label(self, metal, text, x, y):
        """A port's name on its metal's label purpose (5), in the top cell."""
        self.cell.shapes(self.layout.layer(LAYERS[metal][0], 5)).insert(
            db.Text(text, db.Trans(self.fx * x + self.ox, self.fy * y + self.oy)))


def hline(c, metal, x1, x2, y, w):
    """A wire of width w along x at height y (centre)."""
    c.rect(metal, x1, y - w // 2, x2, y - w // 2 + w)


def vline(c, metal, x, y1, y2, w):
    c.rect(metal, x - w // 2, y1, x - w // 2 + w, y2)


def via1(c, x, y):
    """A via1 with 0.085 of met1 and met2 all round (both decks' one-direction rules met in every direction)."""
    c.rect("via1", x - 75, y - 75, x + 75, y + 75)
    c.rect("m1", x - 160, y - 160, x + 160, y + 160)
    c.rect("m2", x - 160, y - 160, x + 160, y + 160)


def via1_line(c, x, y):
    """A via1 from a met1 wire along x onto a 0.14 um met2 line along y: pads narrow enough for lines on a 0.34 um
    pitch (0.055 across, 0.085 along each wire)."""
    c.rect("via1", x - 75, y - 75, x + 75, y + 75)
    c.rect("m1", x - 160, y - 130, x + 160, y + 130)
    c.rect("m2", x - 130, y - 160, x + 130, y + 160)


def via2_pad(c, x, y):
    """A via2 from a met2 line onto a met3 line, pads 0.37 x 0.37 (0.085 of met2 round the cut, 0.085 of met3)."""
    c.rect("via2", x - 100, y - 100, x + 100, y + 100)
    c.rect("m2", x - 185, y - 185, x + 185, y + 185)
    c.rect("m3", x - 185, y - 185, x + 185, y + 185)


# ---- devices. Sizes in nm; each figure is the kit's rule that sets it (rule names as in the KLayout deck)
SD_END, SD_IN = 285, 280  # diff past an outer gate: licon 0.17 + 0.055 to gate (licon.11) + 0.06 (licon.5c); between gates
ENDCAP, BAR_GAP = 130, 250  # poly past diff (poly.8); gate bar's inner edge from the diff (licon.14: contact >= 0.19 away)


def columns(x0, nf, l):
    """x of the centres of the S/D contact columns of a device whose diffusion starts at x0."""
    return [x0 + 145] + [x0 + SD_END + i * (l + SD_IN) + l + 140 for i in range(nf)]


def width(nf, l):
    return 2 * SD_END + nf * l + (nf - 1) * SD_IN


def mos(c, x0, y0, w, l, nf, ch, lvt, gates, side="top", alone="left", taps=None, span=None):
    """An nf-finger MOSFET, fingers vertical, diffusion from (x0, y0), finger width w and length l. Each S/D column
    gets licons, li, mcons and a met1 stripe over the diffusion. gates: one net, or one a finger; adjacent fingers of
    one net share a poly bar on `side`, contacted over the columns between them (a lone finger beside it, on the
    side `alone`), with an li bar over the contacts. taps: {group: x} puts an mcon and a met1 pad on that group's
    li bar. span(j) -> (y1, y2) limits column j's mcons and met1 to that height (the li runs the whole finger).
    Returns the columns' x, the y of the bars' contacts and the groups' li bars."""
    gates = [gates] * nf if isinstance(gates, str) else list(gates)
    x1 = x0 + width(nf, l)
    c.rect("diff", x0, y0, x1, y0 + w)
    c.rect("nsdm" if ch == "n" else "psdm", x0 - 125, y0 - 125, x1 + 125, y0 + w + 125)  # nsdm/psdm.5a: 0.125
    if lvt:
        c.rect("lvtn", x0 - 180, y0 - 180, x1 + 180, y0 + w + 180)  # lvtn.4b: 0.18 round the gate
    cols = columns(x0, nf, l)
    n = (w - 120 + 170) // 340  # licons 0.06 inside the diffusion's ends, 0.17 apart (licon.2)
    ys = y0 + (w - (n * 340 - 170)) // 10 * 5
    for j, xc in enumerate(cols):
        for i in range(n):
            c.rect("licon", xc - 85, ys + i * 340, xc + 85, ys + i * 340 + 170)
        ly1, ly2 = ys - 80, ys + n * 340 - 170 + 80  # li.5: 0.08 past the end contacts
        c.rect("li", xc - 85, ly1, xc + 85, ly2)
        my1, my2 = span(j) if span else (ly1, ly2)
        c.cuts("mcon", xc - 85, max(ly1, my1), xc + 85, min(ly2, my2), 170, 190)
        c.rect("m1", xc - 130, max(ly1, my1) - 60, xc + 130, min(ly2, my2) + 60)  # m1.5: 0.06 past the end mcons
    sgn = 1 if side == "top" else -1
    yb = (y0 + w if side == "top" else y0) + sgn * BAR_GAP
    yc = yb + sgn * 135
    groups = []
    for i, net in enumerate(gates):
        if groups and groups[-1][1] == net:
            groups[-1][0].append(i)
        else:
            groups.append(([i], net))
    bars = []
    for g, (fingers, net) in enumerate(groups):
        fx = [x0 + SD_END + i * (l + SD_IN) for i in fingers]
        for x in fx:
            c.rect("poly", x, y0 - ENDCAP if side == "top" else y0 + w + ENDCAP, x + l, yb)
        if len(fingers) > 1:
            cx, bx1, bx2 = [cols[i] for i in fingers[1:]], fx[0], fx[-1] + l
        else:  # licon.8a: poly 0.08 round a lone contact in one direction
            cx = [fx[0] - 140 if alone == "left" else fx[0] + l + 140]
            bx1, bx2 = min(fx[0], cx[0] - 165), max(fx[0] + l, cx[0] + 165)
        c.rect("poly", bx1, yb, bx2, yb + sgn * 270)
        for x in cx:
            c.rect("licon", x - 85, yc - 85, x + 85, yc + 85)
        c.rect("npc", cx[0] - 185, yc - 185, cx[-1] + 185, yc + 185)  # npc 0.1 round poly contacts
        at = cx + ([taps[g]] if taps and g in taps else [])
        bar = c.rect("li", min(at) - 85, yc - 165, max(at) + 85, yc + 165)
        if taps and g in taps:
            c.via("li", "m1", taps[g] - 85, yc - 85, taps[g] + 85, yc + 85)
            c.rect("m1", taps[g] - 130, yc - 145, taps[g] + 130, yc + 145)
        bars.append((bar, net))
    return dict(cols=cols, yc=yc, bars=bars, x1=x1)


def tap(c, x1, y1, x2, y2, ch="p", metal=True):
    """A substrate (p) or n-well (n) tap strip: licons 0.12 from its ends (licon.7), li, and met1 over mcons."""
    c.rect("tap", x1, y1, x2, y2)
    c.rect("psdm" if ch == "p" else "nsdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    along_x = x2 - x1 >= y2 - y1
    ex, ey = (120, 60) if along_x else (60, 120)
    c.cuts("licon", x1 + ex, y1 + ey, x2 - ex, y2 - ey, 170, 170)
    c.rect("li", x1 + ex - 80 * along_x, y1 + ey - 80 * (not along_x), x2 - ex + 80 * along_x, y2 - ey + 80 * (not along_x))
    if metal:
        c.cuts("mcon", x1 + ex, y1 + ey, x2 - ex, y2 - ey, 170, 190)
        c.rect("m1", x1 + ex - 60 * along_x - 30 * (not along_x), y1 + ey - 60 * (not along_x) - 30 * along_x,
               x2 - ex + 60 * along_x + 30 * (not along_x), y2 - ey + 60 * (not along_x) + 30 * along_x)


def mim(c, x0, y0, w, l, tab=None):
    """A cap_mim_m3_1 whose capm is w x l at (x0, y0): via3 over the capm (capm.4: 0.14 inside it) to a met4 top
    plate, and a met3 bottom plate 0.14 round it (capm.3). tab ('left' or 'right') widens the plate on that side by
    0.265 um over its whole height, where a via2 (0.14 from the capm, capm.8) can take it down. Returns the plate.
    (The fixed capacitor's halves, which the tank arms cover whole.)"""
    c.rect("capm", x0, y0, x0 + w, y0 + l)
    c.cuts("via3", x0 + 140, y0 + 140, x0 + w - 140, y0 + l - 140, 200, 200)
    c.rect("m4", x0 + 75, y0 + 75, x0 + w - 75, y0 + l - 75)
    plate = [x0 - 140, y0 - 140, x0 + w + 140, y0 + l + 140]
    if tab == "left":
        plate[0] -= 265
    elif tab == "right":
        plate[2] += 265
    c.rect("m3", *plate)
    return plate


def tab_via(c, plate, side, y):
    """The via2 at height y in a MIM plate's tab, down to a met2 pad."""
    x = plate[0] + 65 if side == "left" else plate[2] - 265
    c.rect("via2", x, y - 100, x + 200, y + 100)
    c.rect("m2", x - 85, y - 140, x + 285, y + 140)


def polyres(c, x0, y0, w, lbody):
    """A res_generic_po w wide and lbody long (current along y) from (x0, y0), with a 0.6 um head at each end: a
    row of poly contacts, li and met1. Returns the bottom and top heads' met1 boxes."""
    head = 600
    y1 = y0 + head + lbody
    c.rect("poly", x0, y0, x0 + w, y1 + head)
    c.rect("polyres", x0, y0 + head, x0 + w, y1)
    heads = []
    for ya in (y0, y1):
        c.cuts("licon", x0 + 80, ya + 215, x0 + w - 80, ya + 385, 170, 170)
        c.rect("npc", x0 - 10, ya + 115, x0 + w + 10, ya + 485)
        c.rect("li", x0, ya + 215, x0 + w, ya + 385)
        c.cuts("mcon", x0 + 80, ya + 215, x0 + w - 80, ya + 385, 170, 190)
        heads.append(c.rect("m1", x0, ya + 155, x0 + w, ya + 445))
    return heads


def xhigh_h(c, x0, y, lbody):
    """A horizontal res_xhigh_po_0p35 from x0 towards +x, centred on y, body lbody nm (the schematic's L - 0.16 um:
    Magic reads l as the body + 0.16), its 2.16 um heads with li and met1. Returns the two heads' met1 boxes (left,
    right). URPM is drawn over the whole group by the caller."""
    head = 2160
    x1 = x0 + head + lbody
    c.rect("poly", x0, y - 175, x1 + head, y + 175)
    c.rect("polyres", x0 + head - 80, y - 175, x1 + 80, y + 175)
    c.rect("npc", x0 - 95, y - 270, x1 + head + 95, y + 270)
    c.rect("psdm", x0 - 110, y - 285, x1 + head + 110, y + 285)
    heads = []
    for xa in (x0, x1):
        c.rect("licon", xa + 80, y - 95, xa + 2080, y + 95)
        c.rect("li", xa, y - 175, xa + head, y + 175)
        c.cuts("mcon", xa + 100, y - 85, xa + head - 100, y + 85, 170, 190)
        heads.append(c.rect("m1", xa + 40, y - 175, xa + head - 40, y + 175))
    return heads


# ---- the pair (XM1, XM2), the fixed capacitor's halves (XCFA, XCFB) and the tank's arms. Drawn here with the
# sources down to the sf bus and the collectors up; the top level turns it over (vmirrored), so that the sf bus
# meets the tail above the pair and the collectors, the fixed capacitor and the arms lie below it, on the tank side.
PAIR_W, PAIR_NF = 6500, 16  # one half's finger: W = 104 um in 16 fingers (the schematic's XM1, XM2)
PAIR_GAP = 2400  # between the two half-rows: room on the axis for the crossover of tp and tn and for fon (met1)
CF = 4100  # each half of XCF (cells/gen_hc_osc_core.py, CF_HALF), capm side in nm
ARM_X = 9600  # the tank arms (met4 + met5) end 0.8 um outside the pair
PAIR_TAP_X = PAIR_GAP // 2 + width(PAIR_NF + 1, 150) + 905  # |x| of the side substrate taps' centres


def pair_half(c, y0, xs):
    """The tp side of the pair (drawn again mirrored for the tn side). Fingers from the outside in: a dummy (all
    terminals on sf, dropped by LVS) then eight 2-finger units A B B A A B B A, A = XM1 (drain tp, gate tn),
    B = XM2 (drain tn, gate tp); the tn side reads B A A B B A A B outwards, so each device's centroid is on the axis
    and the mirror takes XM1 to XM2. Drains and gates climb on met1 to two met2 collectors above the gate bars:
    on this side tp on the upper (U), tn on the lower (D). Sources go down to the sf bus. xs: the strap's inner
    edge, where the arm starts."""
    x0 = -(PAIR_GAP // 2 + width(PAIR_NF + 1, 150))
    A, B = "tn", "tp"  # gate nets of the two devices
    gates = ["sf"] + [g for u in "ABBAABBA" for g in (A if u == "A" else B,) * 2]
    cols = columns(x0, PAIR_NF + 1, 150)
    taps = {1: cols[1], 2: cols[5], 3: cols[9], 4: cols[13], 5: cols[15]}
    mid = y0 + PAIR_W // 2  # drains carry met1 over the upper half only, sources over the lower half (li all along)
    m = mos(c, x0, y0, PAIR_W, 150, PAIR_NF + 1, "n", True, gates, taps=taps,
            span=lambda j: (mid + 40, y0 + PAIR_W) if j % 2 == 0 and j else (y0, mid - 40))
    yc, top = m["yc"], y0 + PAIR_W
    # the dummy's gate to its own outer column (sf) through li
    c.rect("li", cols[0] - 85, top - 100, cols[0] + 85, yc)
    yD, yU = top + 1100, top + 2600  # the collectors 0.7 um apart (0.2 um: 2 fF more tp-tn)
    drains = {2: "U", 4: "D", 6: "D", 8: "U", 10: "U", 12: "D", 14: "D", 16: "U"}  # A drains tp (U), B drains tn (D)
    gate_taps = {cols[1]: "D", cols[5]: "U", cols[9]: "D", cols[13]: "U", cols[15]: "D"}  # A gates tn, B gates tp
    risers = [(cols[j], level) for j, level in drains.items()] + list(gate_taps.items())
    for x, level in risers:
        y = yU if level == "U" else yD
        c.rect("m1", x - 130, yc - 145 if x in gate_taps else top - PAIR_W // 2, x + 130, y + 160)
        c.rect("via1", x - 75, y - 75, x + 75, y + 75)
    for j in range(0, PAIR_NF + 2, 2):  # sources (odd columns and the dummy's) down to the sf bus
        for x in ([cols[0]] if j == 0 else []) + [cols[j + 1]]:
            c.rect("m1", x - 130, y0 - 1020, x + 130, y0 + PAIR_W // 2)
            c.rect("via1", x - 75, y0 - 850 - 75, x + 75, y0 - 850 + 75)
    hline(c, "m2", x0 - 200, -700, y0 - 1150, 1000)  # sf bus (joined to the other side's above fon, in the tail)
    # collectors: U (tp) to the arm's via stack, D (tn) to the crossover and out under XCFA's tab
    c.rect("m2", -ARM_X - 800, yU - 400, -500, yU + 400)
    c.via("m2", "m4", -ARM_X - 800, yU - 400, -ARM_X, yU + 400)
    cf_x1 = -ARM_X - 800 - 1340  # capm edge 1.34 um from any other met3 (capm.11, Magic's rule)
    plate = mim(c, cf_x1 - CF, yD - 1500, CF, CF, tab="right")
    c.rect("m2", plate[2] - 400, yD - 400, -150 if c.flip == 1 else -500, yD + 400)
    tab_via(c, plate, "right", yD)
    # the arm: met4 + met5 from the strap over XCFA's top plate to the via stack
    ay1, ay2 = yD - 1500 + 75, yD - 1500 + CF - 75
    c.rect("m4", -xs, ay1, -ARM_X, ay2)
    c.rect("m5", -xs, ay1, -ARM_X, ay2)
    c.cuts("via4", -xs + 310, ay1 + 310, -ARM_X - 310, ay2 - 310, 800, 800)
    # the substrate tap beside the half-row, taken up to met3 (a tie line to the tail's vss bus)
    tap(c, x0 - 1200, y0, x0 - 610, y0 + PAIR_W)
    c.via("m1", "m3", x0 - 1200, y0 + 200, x0 - 610, y0 + 1200)
    return dict(yD=yD, yU=yU, sf=(y0 - 1650, y0 - 650), arm=(ay1, ay2), x0=x0, cf=cf_x1 - CF - 140)


def pair(c, y0, xs):
    """Both halves and the crossover on the axis. xs: the straps' inner edge."""
    left = pair_half(c, y0, xs)
    with c.mirrored():
        pair_half(c, y0, xs)
    yD, yU = left["yD"], left["yU"]
    # tn: the left D collector (drawn to x = -150) jogs up on met2 on the axis to the right U collector
    c.rect("m2", -150, yD - 400, 150, yU + 400)
    c.rect("m2", -150, yU - 400, 600, yU + 400)
    # tp: the left U collector (ends at -500) over the axis on met3, down to the right D collector (from +500)
    c.via("m2", "m3", -900, yU - 400, -500, yU + 400)
    c.rect("m3", -900, yU - 200, 900, yU + 200)
    c.rect("m3", 500, yD - 200, 900, yU + 200)
    c.via("m2", "m3", 500, yD - 400, 900, yD + 400)
    return left


# ---- the tail above the pair: XMSW (sf - sl, gate fon), XRU (sf - vss) in two strips beside it, XRL (sl - vss)
# over both. XMSW's drains leave downwards to the sf bus, its sources upwards to XRL's lower head (sl): the two
# sets of straps lie on opposite sides of the device and never over each other.
SW_NF, SW_W = 50, 20000  # XMSW: 1000 um in 50 fingers of 20 um (cells/gen_hc_osc_core.py: W_SW, NF_SW)
SW_X0 = -width(SW_NF, 150) // 2 + 430  # half a pitch right of centre, so that the source column 24 sits on the axis
FON_COL = 24  # XMSW's gate is taken here, under a source column (no met1 at the bar): fon climbs the axis on met1
RU_W, RU_L, RL_W, RL_L = 80000, 23200, 96000, 7200  # XRU, XRL (W_RU, L_RU, W_RL, L_RL)
RU_X = 12600  # XRU's strips' inner ends: 0.48 um from XMSW's substrate taps (poly.9)


def tail(c, ysf):
    """ysf: the sf bus's centre, the pair's and the tail's. Returns the tail's top (vss bus) and extent."""
    hline(c, "m2", -RU_W // 2 - RU_X, RU_W // 2 + RU_X, ysf, 1000)  # the sf bus, the whole tail's width
    yd = ysf + 500 + 200 + 1100  # XMSW's diffusion bottom: the gate bar and its contacts under it, over the bus
    m = mos(c, SW_X0, yd, SW_W, 150, SW_NF, "n", True, "fon", side="bottom",
            span=lambda j: (yd + 40, yd + SW_W // 2 - 40) if j % 2 else (yd + SW_W // 2 + 40, yd + SW_W),
            taps={0: columns(SW_X0, SW_NF, 150)[FON_COL]})
    cols, yc = m["cols"], m["yc"]
    ytop = yd + SW_W
    for j in range(1, SW_NF + 1, 2):  # drains (sf) down over the gate bar to the sf bus
        c.rect("m1", cols[j] - 130, ysf + 130, cols[j] + 130, yd + 100)
        c.rect("via1", cols[j] - 75, ysf + 225, cols[j] + 75, ysf + 375)
    # XMSW's substrate taps: a strip each side (no met1: the substrate is vss)
    for x in (SW_X0 - 690, m["x1"] + 400):
        tap(c, x, yd, x + 290, ytop, metal=False)
    # XRU: two 40 um strips beside XMSW, lower heads on the sf bus, upper heads vss
    yru = ysf + 700
    ru_tops = []
    for x in (-RU_W // 2 - RU_X, RU_X):
        ru = polyres(c, x, yru, RU_W // 2, RU_L)
        c.cuts("via1", x + 85, ru[0][1] + 70, x + RU_W // 2 - 85, ru[0][3] - 70, 150, 170)
        c.rect("m2", x, ru[0][1], x + RU_W // 2, ru[0][3])
        c.rect("m2", x, ysf - 500, x + RU_W // 2, ru[0][3])
        ru_tops.append(ru[1])
    # XRL over XMSW and XRU: its lower head (sl) takes the sources, its upper head is vss
    yrl = max(ytop + 600, ru_tops[0][3] + 800) - 155
    rl = polyres(c, -RL_W // 2, yrl, RL_W, RL_L)
    for j in range(0, SW_NF + 1, 2):  # sources (sl) up to XRL's lower head
        c.rect("m1", cols[j] - 130, ytop - 100, cols[j] + 130, rl[0][3])
    # vss: XRU's upper heads and XRL's upper head on one met2 bus
    for head in ru_tops + [rl[1]]:
        c.cuts("via1", head[0] + 85, head[1] + 70, head[2] - 85, head[3] - 70, 150, 170)
    for x in (-RU_W // 2 - RU_X, RU_X):
        c.rect("m2", x, ru_tops[0][1], x + RU_W // 2, ru_tops[0][3])
    yv = rl[1][3] + 700  # the vss bus's centre
    c.rect("m2", -RL_W // 2, rl[1][1], RL_W // 2, yv + 500)
    for x in (-RU_W // 2 - RU_X + 200, RU_W // 2 + RU_X - 1200):  # XRU's heads up the outside to the vss bus
        c.rect("m2", x, ru_tops[0][1], x + 1000, yv + 500)
    hline(c, "m2", -RU_W // 2 - RU_X, RU_W // 2 + RU_X, yv, 1000)
    return dict(vss=yv, top=yv + 500, fon=(cols[FON_COL], yc), half=RU_W // 2 + RU_X)


# ---- the coarse bank: 63 unit cells, each a MIM on tp (XCP, its bottom plate x) | switch XMS (x - y) | a MIM on
# tn (XCN, bottom plate y), drawn as identical units so that every bit's switched capacitance is 2^k units: each
# unit's x and y wiring is its own (its switch, its two plates and the short lines between them), and a bit's units
# are joined only plate to plate, next to each other; nothing a bit owns runs past another bit's units.
# The switches (XMS, 32 um in 2 fingers of 16 um: cells/gen_hc_osc_core.py, W_CS, NF_CS) are a stack of 63 islands
# on the axis, fingers along x, one island a unit: y | gate | x | gate | y across it, x on the middle strip (li
# pads, met1) and y on the outer two (li), so every unit has its own two y strips, as the schematic's junction
# areas say. x leaves on the left over the gate spine, y on the right; every island's exits are the same.
# The MIMs stand in three columns on each side, under the widened tank straps (tp left, tn right), in 21 rows of
# three: unit s (its island the s-th from the bottom) is row s // 3 and column s % 3 on both sides, and its x line
# (met2) runs at its own island's height to its own plate's tab (a via2 0.14 from the capm, capm.8). Units are
# filled in code order from the bottom: bit 0, then bit 1's two, ... bit 5's 32, so each bit's islands are
# consecutive (one poly gate spine a bit) and its plates adjacent, joined by short met3 bridges.
# Plates of different bits keep capm 1.35 um from the other's met3 (capm.11: 1.34): capm 1.49 apart in a column and
# 1.75 across columns, where the next plate's via2 tab faces. Each bit's bias resistors (XRX_k left, XRY_k right)
# stand outside the straps, their inner head 3 um from one of the bit's outermost plates; bb_k reaches their far
# heads round the outside from a band of met1 runs under the array.
CU = 3100  # a unit MIM's capm side (XCP, XCN: W = L = 3.1)
SW_F = 16000  # a switch finger's width (W_CS / NF_CS): the islands' length along x
ISL_H = 2 * SD_END + 2 * 150 + SD_IN  # 1150: an island across its two fingers
ISL_P = 1520  # islands' pitch within a row: 0.37 um apart (diffusion 0.27, difftap.3)
ROW_P = 4590  # rows' pitch: three islands and 0.40 um; the capm 1.49 apart (1.35 from the next plate, capm.11)
COL_P = 4850  # the MIM columns' pitch: capm 1.75 apart, 1.35 from the next plate and its 0.265 um via2 tab
N_UNITS, N_COLS = 63, 3
N_ROWS = N_UNITS // N_COLS
SX0, SX1 = -SW_F // 2, SW_F // 2  # the islands' diffusion
SPINE = (SX0 - 520, SX0 - 250)  # the gate spines (poly): BAR_GAP from the diffusion, 0.27 wide
G_X = SX0 - 385  # the spines' contacts
X_EXIT, Y_EXIT = 9000, 8850  # |x| of the x exits' via1 (left) and the y exits' (right)
TAP_X = (9460, 9750)  # |x| of the substrate tap strips on both sides of the stack (LU.2: every island within 15 um)
CAP_IN = 10000  # |x| of the innermost column's capm: 1.43 um from the gate contacts' met3 (capm.11)
STRAP_IN = CAP_IN - 400  # the widened straps' inner edge over the MIM columns
PLATE = (405, 3785)  # a plate's height in its row (capm 545 .. 3645): the three islands' exits at 575, 2095, 3615
S_IN, S_W = 22000, 2500  # the tank straps (met5): |x| from 22 to 24.5 um, widened inwards over the MIM columns
RX_IN = 25600  # |x| of the bias resistors' inner heads' inner ends
R_ROW = 1300  # a resistor chain's segments 1.3 um apart
XV0, XV_P = 50600, 700  # |x| of the bb lines up the outside (met2), by the height of their resistors
BIAS_SEGS = {0: 3, 1: 1, 2: 1, 3: 1, 4: 1, 5: 1}  # segments of each bit's resistor (40 um in 3 for bit 0)
FON_X = 0  # the tail switch's gate line fon climbs the axis on met1 through the pair


def bit_of(slot):
    """The bit of unit `slot`, counted from the bottom in code order: 0; 1, 1; 2 x 4; ... 5 x 32."""
    return (slot + 1).bit_length() - 1


def slot_place(y0, slot):
    """(row base, column, island bottom) of unit `slot` in the array whose first row starts at y0."""
    row, col = divmod(slot, N_COLS)
    base = y0 + row * ROW_P
    return base, col, base + col * ISL_P


def cap_in(col):
    """|x| of column col's capm inner edge (column 2 innermost)."""
    return CAP_IN + (N_COLS - 1 - col) * COL_P


def island(c, yi):
    """One unit's switch XMS from yi: two fingers along x (the gates at yi + 0.285 and yi + 0.715), the y strips
    below and above them and x between. x: li pads at 1 um steps from 0.06 um, mcons, a met1 stripe out left over
    the gate spine to its via1 at X_EXIT; y: licons at 1 um steps from 0.56 um, an li stripe each, joined by an li bar
    past the fingers' right ends, out to its via1 at Y_EXIT at the island's middle height."""
    c.rect("diff", SX0, yi, SX1, yi + ISL_H)
    for y1 in (yi + SD_END, yi + SD_END + 150 + SD_IN):
        c.rect("poly", SPINE[0], y1, SX1 + ENDCAP, y1 + 150)
    yx = yi + 575
    last = SX0
    for v in range(SX0 + 60, SX1 - 60 - 170 + 1, 1000):
        c.rect("licon", v, yx - 85, v + 170, yx + 85)
        c.rect("li", v - 80, yx - 85, v + 250, yx + 85)
        c.rect("mcon", v, yx - 85, v + 170, yx + 85)
        last = v
    c.rect("m1", -X_EXIT - 160, yx - 130, last + 230, yx + 130)
    via1(c, -X_EXIT, yx)
    for yy in (yi + 145, yi + ISL_H - 145):
        for v in range(SX0 + 560, SX1 - 60 - 170 + 1, 1000):
            c.rect("licon", v, yy - 85, v + 170, yy + 85)
        c.rect("li", SX0 + 480, yy - 85, SX1 + 370, yy + 85)
    c.rect("li", SX1 + 200, yi + 60, SX1 + 370, yi + ISL_H - 60)  # the y strips' join, past the poly ends
    c.rect("li", SX1 + 200, yx - 85, SX1 + 370 + 100, yx + 85)
    c.rect("mcon", SX1 + 300, yx - 85, SX1 + 470, yx + 85)
    c.rect("m1", SX1 + 240, yx - 145, Y_EXIT + 160, yx + 145)
    via1(c, Y_EXIT, yx)


def gate_contact(c, y):
    """A spine's contact at height y, up to a met3 pad: licon, li, mcon, met1, via1, met2, via2."""
    c.rect("licon", G_X - 85, y - 85, G_X + 85, y + 85)
    c.rect("npc", G_X - 185, y - 185, G_X + 185, y + 185)
    c.rect("li", G_X - 85, y - 165, G_X + 85, y + 165)
    c.rect("mcon", G_X - 85, y - 85, G_X + 85, y + 85)
    c.rect("m1", G_X - 160, y - 160, G_X + 160, y + 160)
    c.rect("via1", G_X - 75, y - 75, G_X + 75, y + 75)
    via2_pad(c, G_X, y)


def switch_stack(c, y0):
    """The 63 islands from y0, a poly spine and one contact (at its lowest island's lower y strip) a bit, the
    implants, and the tap strips. Returns {bit: height of its contact} and the stack's top."""
    contacts = {}
    for slot in range(N_UNITS):
        island(c, slot_place(y0, slot)[2])
    for bit in range(6):
        first, last = 2 ** bit - 1, 2 ** (bit + 1) - 2
        y1, y2 = slot_place(y0, first)[2], slot_place(y0, last)[2] + ISL_H
        c.rect("poly", SPINE[0], y1 - 20, SPINE[1], y2 + 20)
        contacts[bit] = y1 + 145
        gate_contact(c, contacts[bit])
    top = slot_place(y0, N_UNITS - 1)[2] + ISL_H
    c.rect("nsdm", SX0 - 125, y0 - 125, SX1 + 125, top + 125)
    c.rect("lvtn", SX0 - 180, y0 - 180, SX1 + 180, top + 180)
    for side in (False, True):
        with c.mirrored(side):
            tap(c, -TAP_X[1], y0, -TAP_X[0], top, metal=False)
    return contacts, top


def mim_unit(c, x0, y0):
    """A unit MIM's capm at (x0, y0) and its top-plate contact: a met4 pad 2.16 x 1.18 um across the capm's middle,
    via3 2 x 2 at its one end and one via4 at its other, to the strap's met5 above (Magic takes no via4 stacked on
    the capm's via3). The met4 stays 0.34 um or more inside the capm: Magic counts met4 that faces the bottom
    plate's met3 round the capm as wiring between the two plates."""
    c.rect("capm", x0, y0, x0 + CU, y0 + CU)
    ym = y0 + CU // 2
    c.cuts("via3", x0 + 400, ym - 300, x0 + 1000, ym + 300, 200, 200)
    c.rect("m4", x0 + 335, ym - 590, x0 + 2490, ym + 590)
    c.rect("via4", x0 + 1500, ym - 400, x0 + 2300, ym + 400)


def plate_box(y0, slot):
    """The bottom plate (met3) of unit `slot` on the left, in the drawing's x: capm + 0.14 round, and the via2 tab
    (0.265 um) on its inner side."""
    base, col, _ = slot_place(y0, slot)
    xi = cap_in(col)
    return (-(xi + CU + 140), base + PLATE[0], -(xi - 140 - 265), base + PLATE[1])


def mim_side(c, y0, exit_x):
    """One side's 63 MIMs, plates, bridges and lines, drawn for the left (x side: XCP on tp); the right (y side,
    XCN on tn) is the same drawing mirrored. exit_x: |x| of this side's exits (the lines' start). A bit's plates are
    joined by met3 bridges 0.5 um wide: along each row, and between two rows in the first column that both give it."""
    boxes = {}
    for slot in range(N_UNITS):
        base, col, yi = slot_place(y0, slot)
        xi = cap_in(col)
        mim_unit(c, -(xi + CU), base + PLATE[0] + 140)
        boxes[slot] = c.rect("m3", *plate_box(y0, slot))
        ye = yi + 575  # the unit's exit height: its line and its via2 in the tab
        c.rect("via2", -(xi - 140), ye - 100, -(xi - 340), ye + 100)
        c.rect("m2", -(xi - 55), ye - 185, -(xi - 425), ye + 185)
        hline(c, "m2", -(xi - 240), -exit_x, ye, 200)
    for slot in range(N_UNITS):
        row, col = divmod(slot, N_COLS)
        if col + 1 < N_COLS and bit_of(slot + 1) == bit_of(slot):
            outer, inner = boxes[slot], boxes[slot + 1]  # column col + 1 lies nearer the axis
            c.rect("m3", outer[2], outer[1] + 700, inner[0], outer[1] + 1200)
    for row in range(1, N_ROWS):
        for bit in sorted({bit_of(row * N_COLS + col) for col in range(N_COLS)}):
            for col in range(N_COLS):
                slot, below = row * N_COLS + col, (row - 1) * N_COLS + col
                if bit_of(slot) == bit == bit_of(below):
                    b = boxes[slot]
                    xc = (b[0] + b[2]) // 2 // 5 * 5
                    c.rect("m3", xc - 250, boxes[below][3], xc + 250, b[1])
                    break
    return boxes


def resistor_slot(bit):
    """The middle one of a bit's units in the outermost column (column 0), where its resistors are taken, or None
    (bit 1 has none): the middle, so that the chains stand well apart (urpm.2)."""
    slots = [s for s in range(2 ** bit - 1, 2 ** (bit + 1) - 1) if s % N_COLS == 0]
    return slots[len(slots) // 2] if slots else None


def bias_heights(y0):
    """{bit: height of its resistor's first segment}: at one of its column-0 plates (bit 1: under the array)."""
    out = {}
    for bit in range(6):
        slot = resistor_slot(bit)
        out[bit] = y0 - 1100 if slot is None else slot_place(y0, slot)[0] + 1350
    return out


def bias_side(c, y0, boxes, bb_y):
    """One side's bias resistors (the left's XRX_k; the right's XRY_k is the same drawing mirrored). Each bit's chain
    starts at a met3 stub from one of its plates in column 0 (bit 1, which has none there, from its column-1 plate
    down under the array) to a via stack onto its inner head; its last head is bb_k, reached by a met2 line up the
    outside from bb_k's met1 run at bb_y[bit], the lines further out the higher their resistors."""
    heights = bias_heights(y0)
    order = sorted(heights, key=heights.get)
    for bit, y in heights.items():
        slot = resistor_slot(bit)
        if slot is None:  # bit 1: down from its column-1 plate, under column 0, out
            b = boxes[2 ** bit - 1]
            xs = (b[0] + b[2]) // 2 // 5 * 5
            c.rect("m3", xs - 200, y - 200, xs + 200, b[1])
            c.rect("m3", -(RX_IN + 600), y - 200, xs + 200, y + 200)
        else:
            c.rect("m3", -(RX_IN + 600), y - 200, boxes[slot][0], y + 200)
        xv = -(RX_IN + 400)
        via2_pad(c, xv, y)
        c.rect("via1", xv - 75, y - 75, xv + 75, y + 75)
        n = BIAS_SEGS[bit]
        body = 40000 // 2 ** bit // n // 5 * 5 - 160
        ys = [y + R_ROW * i for i in range(n)]
        heads = [xhigh_h(c, -(RX_IN + 4320 + body), yy, body) for yy in ys]  # (outer, inner) heads
        for i in range(n - 1):  # the chain: outer heads joined after even segments, inner after odd
            h0, h1 = heads[i][0 if i % 2 == 0 else 1], heads[i + 1][0 if i % 2 == 0 else 1]
            x = (h0[0] + h0[2]) // 2 // 5 * 5
            c.rect("m1", x - 130, ys[i], x + 130, ys[i + 1])
        c.rect("urpm", -(RX_IN + 4320 + body + 460), ys[0] - 635, -(RX_IN - 460), ys[-1] + 635)  # urpm.1a: 1.27 wide
        far = heads[-1][0 if n % 2 else 1]
        xh = (far[0] + far[2]) // 2 // 5 * 5
        xo = -(XV0 + XV_P * order.index(bit))
        via1(c, xh, ys[-1])
        hline(c, "m2", xo - 100, xh, ys[-1], 200)
        vline(c, "m2", xo, bb_y[bit] - 160, ys[-1] + 100, 200)
        via1(c, xo, bb_y[bit])


def coarse_array(c, y0, line, shifted, y_band):
    """The coarse bank from y0 (its first row), the band of bb runs under it from y_band, and the control lines'
    last legs: bb_k up the axis to its run across the core, bg_k up the axis (met2, over the islands) to a met3
    jog onto its spine's contact, fon up to met4 over the islands. Returns the bank's top and heights."""
    contacts, top = switch_stack(c, y0)
    boxes = {}
    for side in (False, True):
        with c.mirrored(side):
            boxes[side] = mim_side(c, y0, Y_EXIT if side else X_EXIT)
    # the bb runs: met1 across the core, from the outermost bb line on one side to the other's; each met2 line
    # comes onto its run through a via1 narrow enough for the lines 0.34 um apart (via1_line)
    bb_y = {bit: y0 - 1900 - 700 * i for i, bit in enumerate(range(6))}
    assert min(bb_y.values()) - 200 >= y_band, "the bb runs reach below the band"
    half = XV0 + XV_P * 5 + 300
    for bit, y in bb_y.items():
        hline(c, "m1", -half, half, y, 260)
        net = f"bb_{bit}"
        vline(c, "m2", line[net], shifted[net], y + 160, 140)
        via1_line(c, line[net], y)
    for side in (False, True):
        with c.mirrored(side):
            bias_side(c, y0, boxes[side], bb_y)
    for bit, y in contacts.items():
        net = f"bg_{bit}"
        vline(c, "m2", line[net], shifted[net], y + 185, 140)
        via2_pad(c, line[net], y)
        hline(c, "m3", G_X - 185, line[net] + 185, y, 370)
    # fon: met2 up the axis to under the array, then met4 over the islands to above the array
    xf = line["fon"]
    yf = y0 - 900
    vline(c, "m2", xf, shifted["fon"], yf + 400, 140)
    c.via("m2", "m4", xf - 400, yf - 400, xf + 400, yf + 400)
    bank_top = top + 300
    vline(c, "m4", xf, yf, bank_top + 1150, 400)
    # the widened straps over the MIM columns (met5), which the MIMs' via4s reach
    for side in (False, True):
        with c.mirrored(side):
            c.rect("m5", -(S_IN + S_W), y0 + PLATE[0], -STRAP_IN, (y0 + (N_ROWS - 1) * ROW_P) + PLATE[1])
    return dict(top=bank_top, fon=(xf, bank_top + 650, bank_top + 1150))


# ---- the fine bank: 127 cells, each an inverter on vreg (hc_osc_core_drv: pfet_01v8_lvt 0.55/0.35, nfet_01v8_lvt
# 0.42/0.15) beside its two MOS capacitors (nfet_01v8 0.5/0.15: XMP's gate on tp, XMN's on tn), all on one row of a
# column, so that the cell's control fc is an li bar from the inverter's drains to the two capacitors' S/D, about
# 3.6 um long, crossing only the tank tooth beside it. A column (16 cells, 8 pairs sharing their sources) reads
# across: its 16 control lines fineb_k (met2, a staircase: line k ends at cell k, the ones still climbing lie
# further out, so no line crosses another or a cell's wire) | the inverters (pfet in an n-well strip, nfet) |
# tooth A (met1) over the first capacitors' gate contacts | the two capacitors | tooth S, shared with the mirror
# column beside it. Two columns about their shared tooth make a double column; the left half holds two, the right
# half their mirror image, with a channel on the axis for the coarse bank's controls. The teeth climb to two met4
# spines above the bank and meet no control line anywhere.
FB_SLOTS, PV = 16, 2400  # cells a column; a pair of cells' height
U_GP = 5720  # the inverters' gate contacts (the bus's 16 lines lie at u = 0.17 .. 5.27 um)
PD_L, PD_R, ND_L, ND_R = U_GP + 415, U_GP + 965, U_GP + 1485, U_GP + 1905  # pfet and nfet diffusions (u)
PC, NC = U_GP + 690, U_GP + 1695  # their S/D contacts: vreg and vss rails above them
U_TA = U_GP + 2500  # tooth A
U_TS = U_TA + 2300  # tooth S, the double column's middle
CA, CB = U_TA + 665, U_TA + 1635  # the two capacitors' S/D contacts
DCW = 2 * U_TS  # a double column
CH = 9500  # the channel's half-width on the axis
DC_GAP = 400  # between two double columns' buses


def bus_u(k):
    """u of slot k's control line: line 0 (the lowest cell) nearest the inverters."""
    return 5270 - 340 * k


def fine_cell(c, vg, s):
    """One cell's inverter, capacitors and fc bar, its gates at height vg; s = -1: drains below the gate, +1 above."""
    for u in (U_GP, U_TA, U_TS):  # the three poly contacts: the inverter's input and the capacitors' gates
        c.rect("poly", u - 165, vg - 165, u + 165, vg + 165)
        c.rect("licon", u - 85, vg - 85, u + 85, vg + 85)
        c.rect("npc", u - 185, vg - 185, u + 185, vg + 185)
        c.rect("li", u - 85, vg - 165, u + 85, vg + 165)
        c.rect("mcon", u - 85, vg - 85, u + 85, vg + 85)
    c.rect("poly", U_GP, vg - 175, PD_R + 130, vg + 175)  # the pfet's gate, L 0.35
    c.rect("poly", PD_R + 30, vg - 75, ND_R + 130, vg + 75)  # the nfet's, L 0.15
    c.rect("poly", U_TA, vg - 75, U_TA + 1045, vg + 75)  # capacitor A's gate
    c.rect("poly", U_TA + 1255, vg - 75, U_TS, vg + 75)  # capacitor B's gate
    lo, hi = (vg - 460, vg + 745) if s < 0 else (vg - 745, vg + 460)  # to the pair's shared source row
    c.rect("diff", PD_L, lo, PD_R, hi)
    c.rect("diff", ND_L, lo + 100 if s < 0 else lo, ND_R, hi if s < 0 else hi - 100)
    for u, d in ((PC, 315), (NC, 215)):  # the drains' contacts
        v = vg + s * d
        c.rect("licon", u - 85, v - 85, u + 85, v + 85)
        c.rect("li", u - 85, v - 165, u + 85, v + 165)
    for u in (CA, CB):  # the capacitors: diffusion, both S/D contacts, an li stripe
        c.rect("diff", u - 250, vg - 360, u + 250, vg + 360)
        for v in (vg - 215, vg + 215):
            c.rect("licon", u - 85, v - 85, u + 85, v + 85)
        c.rect("li", u - 85, vg - 380, u + 85, vg + 380)
    c.rect("li", PC - 85, vg + s * 335, CB + 85, vg + s * 505)  # fc: drains to both capacitors


def fine_column(c, v0, codes, ybus):
    """A column (u grows from the bus side) from v0: codes[k] is slot k's code or None. ybus: the lines' bottom (the
    pins). Returns the teeth's lowest point."""
    top = v0 + FB_SLOTS // 2 * PV
    cells = [(k, v0 + k // 2 * PV + (600 if k % 2 == 0 else 1800), -1 if k % 2 == 0 else 1)
             for k, code in enumerate(codes) if code is not None]
    for k, vg, s in cells:
        fine_cell(c, vg, s)
    for m in sorted({k // 2 for k, vg, s in cells}):  # each pair's shared sources: vreg and vss
        v = v0 + m * PV + 1200
        for u in (PC, NC):
            c.rect("licon", u - 85, v - 85, u + 85, v + 85)
            c.rect("li", u - 85, v - 165, u + 85, v + 165)
            c.rect("mcon", u - 85, v - 85, u + 85, v + 85)
    c.rect("nwell", U_GP + 235, v0 - 1500, U_GP + 1145, top + 1500)
    c.rect("psdm", U_GP + 290, v0 + 15, U_GP + 1090, top - 15)
    c.rect("nsdm", U_GP + 1360, v0 + 115, U_TS, top - 115)
    c.rect("lvtn", U_GP + 235, v0 + 60, U_GP + 2085, top - 60)
    for y in (v0 - 900, top + 610):  # n-well taps (vreg) and substrate taps (vss) at both ends
        tap(c, PD_L, y, PD_R, y + 290, ch="n")
        tap(c, U_GP + 1400, y, U_TA - 450, y + 290)
        tap(c, U_TA + 450, y, U_TS - 350, y + 290, metal=False)
    for u in (PC, NC):  # the vreg and vss rails, met1, the column's height
        c.rect("m1", u - 130, v0 - 1000, u + 130, top + 1000)
    for k, code in enumerate(codes):  # the control lines, from the pins up to their cells
        if code is not None:
            vg = v0 + k // 2 * PV + (600 if k % 2 == 0 else 1800)
            c.rect("m2", bus_u(k) - 70, ybus, bus_u(k) + 70, vg + 160)
            c.label("m2", f"fineb_{code}", bus_u(k), ybus + 300)
    for k, code in enumerate(codes):  # each cell's input: a via onto its line and a met1 stub to its gate contact
        if code is None:
            continue
        vg = v0 + k // 2 * PV + (600 if k % 2 == 0 else 1800)
        via1_line(c, bus_u(k), vg)
        c.rect("m1", bus_u(k) - 160, vg - 130, U_GP + 145, vg + 130)
    return v0 + 600 - 165


def fine_order():
    """{(side, double column, column, slot): code}. Codes 2m and 2m + 1 take mirror slots left and right of the
    axis (each cell loads tp and tn alike; each pair of codes is centred on the axis), filled from the bank's
    middle row outwards and across the four columns of a side, so that the switched capacitance stays centred."""
    slots = sorted(((dc, col, k) for dc in range(2) for col in range(2) for k in range(FB_SLOTS)),
                   key=lambda t: (abs(t[2] - 7.5), t[2], 2 * t[0] + t[1]))
    order = {}
    for m, (dc, col, k) in enumerate(slots):
        order[(0, dc, col, k)] = 2 * m
        if 2 * m + 1 < 127:
            order[(1, dc, col, k)] = 2 * m + 1
    return order


def fine_bank(c, v0, ybus):
    """The bank from v0: double column dc (0 inner, 1 outer) of each half; in each, column 0 (its bus outwards) and
    column 1 (mirrored about tooth S). Returns the teeth: [(x, net)] and their lowest point."""
    order = fine_order()
    teeth = []
    for side in (0, 1):
        for dc in range(2):
            x_dc = -(CH + (dc + 1) * DCW + dc * DC_GAP)  # the double column's left edge (left half)
            for col in range(2):
                codes = [order.get((side, dc, col, k)) for k in range(FB_SLOTS)]
                with c.mirrored(side == 1):
                    with c.placed(gx=1 if col == 0 else -1, qx=x_dc if col == 0 else x_dc + DCW):
                        low = fine_column(c, v0, codes, ybus)
            # tooth A of each column and the shared tooth S; which net each carries: inner double columns have
            # tp on their A teeth (tn on S), outer ones the reverse; the right half is the mirror (tp <-> tn)
            a_net, s_net = ("tp", "tn") if dc == 0 else ("tn", "tp")
            if side:
                a_net, s_net = s_net, a_net
            sg = -1 if side == 0 else 1
            for x, net in ((x_dc + U_TA, a_net), (x_dc + DCW - U_TA, a_net), (x_dc + U_TS, s_net)):
                teeth.append((sg * -x if side else x, net))
    return teeth, low


# ---- the bank drivers on vreg (hc_osc_core_drv: pfet_01v8_lvt 0.55/0.35 over nfet_01v8_lvt 0.42/0.15): the coarse
# bank's twelve (A: band_k -> bg_k, B: bg_k -> bb_k) in an array of 4 rows x 4 columns under the axis, two drivers
# a pair cell sharing their vss and vreg columns. Every column carries four met2 tracks on a 0.34 um pitch; a
# row-r driver takes its input from track r below it (from its pin on the bottom edge) and puts its output on
# track r above it (up the axis to the bias band and the coarse bank). XMFP/XMFN (band_5 -> fon) beside it.
COL_W, ROW_D, NDCOLS = 1360, 3300, 4
XD0 = -7600  # the array's left edge
COARSE = {0: ["A0", "B0", "A1", "B1"], 1: ["A2", "B2", "A3", "B3"], 2: ["A4", "B4", "A5", "B5"]}  # column: rows
FON_DX = -800 - 27900  # XMFP/XMFN's offset from their drawing (its n-well 0.76 um right of the array's fon line)


def track_x(col, row):
    return XD0 + col * COL_W + 170 + 340 * row


def driver(c, x, y, track, in_track, side):
    """One inverter of a pair cell: x is the pair's middle, side -1 (a, left) or +1 (b). Its gate's met1 reaches
    in_track (x) with a via1 at its gate height, its output's met1 reaches track; returns the two via heights."""
    s = side
    # nfet: finger 0.15 at middle -/+ 315, out column at -/+ 630; pfet: finger 0.35 at the same centre
    fc = x + s * 315
    c.rect("poly", fc - 75, y + 530, fc + 75, y + 1360)
    c.rect("poly", x + s * 110, y + 1360, x + s * 440, y + 1630)  # gate pad, its contact nearer the middle
    c.rect("poly", fc - 175, y + 1630, fc + 175, y + 2590)
    gx = x + s * 275  # the gate contact's centre
    c.rect("licon", gx - 85, y + 1410, gx + 85, y + 1580)
    c.rect("li", gx - 85, y + 1330, gx + 85, y + 1660)
    c.rect("mcon", gx - 85, y + 1410, gx + 85, y + 1580)
    ox = x + s * 630  # the output column, nfet and pfet
    for yl in (785, 2100):
        c.rect("licon", ox - 85, y + yl, ox + 85, y + yl + 170)
    c.rect("li", ox - 85, y + 705, ox + 85, y + 2350)
    c.rect("mcon", ox - 85, y + 1960, ox + 85, y + 2130)
    yin, yout = y + 1495, y + 2045
    for xa, xb, yc in ((gx, in_track, yin), (ox, track, yout)):  # met1 from the pad to the track, via1 there
        lo, hi = min(xa - 115, xb - 160), max(xa + 115, xb + 160)
        c.rect("m1", lo, yc - 160, hi, yc + 160)
        c.rect("via1", xb - 75, yc - 75, xb + 75, yc + 75)
        c.rect("m2", xb - 130, yc - 160, xb + 130, yc + 160)
    return yin, yout


def driver_row(c, y, row, names, line_of):
    """Row `row` of the array at height y. names: {column: what} in this row. The vss rail (met1) runs on left to
    the array's vss strap, the vreg rail stops short of it (the vreg strap is met2)."""
    xl, xr = XD0, XD0 + NDCOLS * COL_W
    tap(c, xl + 200, y + 100, xr - 200, y + 390)  # vss: substrate tap under a met1 rail
    c.rect("m1", xl - 1300, y, xr, y + 490)
    tap(c, xl + 200, y + 2730, xr - 200, y + 3020, ch="n")  # vreg: well tap under a met1 rail
    c.rect("m1", xl - 700, y + 2630, xr, y + 3120)
    c.rect("nwell", xl, y + 1730, xr, y + 3200)
    c.rect("lvtn", xl + 300, y + 480, xr - 300, y + 1260)
    c.rect("lvtn", xl + 300, y + 1730, xr - 300, y + 2640)
    c.rect("nsdm", xl + 300, y + 535, xr - 300, y + 1205)
    c.rect("psdm", xl + 300, y + 1785, xr - 300, y + 2585)
    for pair in range(0, NDCOLS, 2):
        x = XD0 + pair * COL_W + COL_W  # the pair's middle
        here = [col for col in (pair, pair + 1) if col in names]
        if not here:
            continue
        xa = x - 755 if pair in names else x - 125  # each diffusion ends 0.04 past an end contact
        xb = x + 755 if pair + 1 in names else x + 125
        c.rect("diff", xa, y + 660, xb, y + 1080)
        c.rect("diff", xa, y + 1910, xb, y + 2460)
        for yl in (785, 2100):  # the shared vss and vreg columns, in li to the rails' taps
            c.rect("licon", x - 85, y + yl, x + 85, y + yl + 170)
        c.rect("li", x - 85, y + 160, x + 85, y + 1035)
        c.rect("li", x - 85, y + 2020, x + 85, y + 2960)
        c.rect("npc", x - 460 if pair in names else x + 90, y + 1310, x + 460 if pair + 1 in names else x - 90, y + 1680)
        for col in here:
            what = names[col]
            side = -1 if col == pair else 1
            # coarse B: its input is the A driver's output track, passing here (track row - 1)
            source = track_x(col, row - 1) if what[0] == "B" else track_x(col, row)
            yin, yout = driver(c, x, y, track_x(col, row), source, side)
            line_of[what] = (col, row, yin, yout)


def fon_driver(c, y0):
    """XMFP (pfet_01v8_lvt 40 um in 8, L 0.35, on vreg) and XMFN (nfet_01v8_lvt 4 um) right of the array: band_5
    to the tail switch's gate fon. Drawn in their own x (moved by FON_DX). Returns the met2 ends of band_5 (x, y),
    of fon (x, y) and the met1 of XMFP's well tap (vreg)."""
    n = mos(c, 29000, y0 + 1000, 4000, 150, 1, "n", True, "band_5", alone="right", taps={0: 29575 + 430})
    p = mos(c, 28500, y0 + 7000, 5000, 350, 8, "p", True, "band_5", side="bottom", taps={0: 28500 + 5330 + 300})
    c.rect("nwell", 27900, y0 + 6150, 34630, y0 + 13100)
    tap(c, 28500, y0 + 12400, 33830, y0 + 12690, ch="n")
    for x in p["cols"][0::2]:  # sources up to the well tap's met1 (vreg)
        c.rect("m1", x - 130, y0 + 9500, x + 130, y0 + 12500)
    fon_y = y0 + 5850
    for x in p["cols"][1::2] + [n["cols"][1]]:  # drains to the fon bar between the two gate bars
        c.rect("m1", x - 130, fon_y, x + 130, y0 + 9500 if x != n["cols"][1] else y0 + 3000)
    c.rect("m1", n["cols"][1] - 130, fon_y - 150, p["cols"][-2] + 130, fon_y + 150)
    c.rect("m1", n["cols"][0] - 130, y0 + 200, n["cols"][0] + 130, y0 + 3000)  # XMFN's source down to vss
    # band_5: both gate taps on one met2 line, down to the pin strip
    xg = 35130
    c.rect("m1", 30005 - 130, n["yc"] - 145, xg + 160, n["yc"] + 145)
    c.rect("m1", 34130 - 130, p["yc"] - 145, xg + 160, p["yc"] + 145)
    via1(c, xg, n["yc"])
    via1(c, xg, p["yc"])
    c.rect("m2", xg - 130, y0 - 1000, xg + 130, p["yc"] + 160)
    via1(c, xg, y0 - 1000)
    # fon: left of XMFP, up to the array's top
    via1(c, 27500, fon_y)
    c.rect("m1", 27500, fon_y - 150, n["cols"][1], fon_y + 150)
    return (xg, y0 - 1000), (27500, fon_y), (28500, y0 + 12400, 33830, y0 + 12690)


# ---- the whole core
Y_ARR = 2000  # the driver array's bottom (the pins' lines below it)
Y_VREG, Y_VSS = 15700, 16700  # the bottom power rails (met3, 0.6 um), under the fine bank
V0 = 19000  # the fine bank's lowest cell pair
E_VSS = 62500  # the vss lines (met4, 2 um) up both outer edges, from the pins to the tail
JOG0 = V0 - 200  # the control lines' shift towards the axis, in the fine bank's channel
JOG_DX = 5000
FON_JOG = 3000  # fon's own shift: its met3 jog to the axis then spans no other gate line's riser


def top_level(path):
    layout = db.Layout()
    layout.dbu = 0.001
    c = Cell(layout, "hc_osc_core")
    # ---- the coarse drivers, XMFP/XMFN and the pins on the bottom edge
    found = {}
    for r in range(4):
        driver_row(c, Y_ARR + r * ROW_D, r, {col: names[r] for col, names in COARSE.items()}, found)
    with c.moved(FON_DX):
        band5, fon, well = fon_driver(c, Y_ARR)
    x_end = {}  # control line: (x at the array's top, y where its met2 starts)
    for what, (col, row, yin, yout) in found.items():
        x = track_x(col, row)
        x_end[("bg_" if what[0] == "A" else "bb_") + what[1]] = (x, yout - 160)
        if what[0] == "A":
            vline(c, "m2", x, 0, yin + 160, 140)
            c.label("m2", f"band_{what[1]}", x, 300)
    xb5 = track_x(*next((col, row) for what, (col, row, _, _) in found.items() if what == "A5"))
    c.rect("m1", xb5 - 160, band5[1] - 130, band5[0] + FON_DX + 130, band5[1] + 130)
    via1(c, xb5, band5[1])
    x_end["fon"] = (fon[0] + FON_DX, fon[1])
    # power: the array's rails to a vss strap (met1) and a vreg strap (met2) on its left, up to the met3 rails
    xl = XD0
    c.rect("m1", xl - 1300, Y_ARR, xl - 900, Y_VSS + 600)
    c.via("m1", "m3", xl - 1500, Y_VSS, xl - 900, Y_VSS + 600)
    c.rect("m2", xl - 700, Y_ARR + 2630, xl - 300, Y_VREG + 600)
    for r in range(4):
        c.cuts("via1", xl - 700 + 85, Y_ARR + r * ROW_D + 2630 + 85, xl - 300 - 85, Y_ARR + r * ROW_D + 3120 - 85, 150, 170)
    c.via("m2", "m3", xl - 700, Y_VREG, xl - 300, Y_VREG + 600)
    c.rect("m1", xl + NDCOLS * COL_W, Y_ARR, 29145 + FON_DX + 130, Y_ARR + 490)  # row 0's vss rail on to XMFN
    wx = well[0] + FON_DX + 1500
    c.rect("m1", wx, well[3] - 200, wx + 500, Y_VREG + 600)  # XMFP's well tap up to the vreg rail
    c.via("m1", "m3", wx - 50, Y_VREG, wx + 550, Y_VREG + 600)
    half = CH + 2 * DCW + DC_GAP + 1000
    c.rect("m3", -half, Y_VREG, half, Y_VREG + 600)
    c.rect("m3", -(E_VSS + 2000), Y_VSS, E_VSS + 2000, Y_VSS + 600)
    c.rect("m2", half - 800, 0, half, Y_VREG + 600)  # vreg down to its pin
    c.via("m2", "m3", half - 800, Y_VREG, half, Y_VREG + 600)
    c.label("m2", "vreg", half - 400, 300)
    # ---- the fine bank; its columns' rails down to the power rails
    teeth, low = fine_bank(c, V0, 0)
    for side in (0, 1):
        for dc in range(2):
            x_dc = -(CH + (dc + 1) * DCW + dc * DC_GAP)
            for u in (PC, NC, DCW - PC, DCW - NC):
                x = x_dc + u
                with c.mirrored(side == 1):
                    y = Y_VREG if u in (PC, DCW - PC) else Y_VSS
                    c.rect("m1", x - 130, y, x + 130, V0 - 1000)
                    c.via("m1", "m3", x - 250, y, x + 250, y + 600)
    # ---- the control lines up the axis: shifted towards the axis in the fine bank's channel (the rightmost first,
    # so that no shift crosses a line still climbing), then on through the bias band
    order = sorted(x_end, key=lambda net: -x_end[net][0])
    line, shifted = {}, {}
    for i, net in enumerate(order):
        x, y0 = x_end[net]
        yj = JOG0 + 450 * i
        vline(c, "m2", x, y0, yj + 70, 140)
        dx = FON_JOG if net == "fon" else JOG_DX
        hline(c, "m2", x - 70, x + dx + 70, yj, 140)
        line[net], shifted[net] = x + dx, yj - 70
    # ---- the spines over the bank (met4): tp at Y1 on the left and Y2 on the right, tn the reverse, crossing once
    # on the axis (tn over tp on met5); each tooth climbs on met1 to its spine
    top_fine = V0 + FB_SLOTS // 2 * PV
    Y2 = top_fine + 1800
    Y1 = Y2 + 4800  # 4 um between the spines: at 0.8 um their 80 um side by side took 5.5 fF of tp-tn
    for x, net in teeth:
        y = Y1 if (net == "tp") == (x < 0) else Y2
        c.rect("m1", x - 150, low, x + 150, y + 400)
        c.via("m1", "m4", x - 400, y - 400, x + 400, y + 400)
    far = max(abs(x) for x, net in teeth) + 400
    c.rect("m4", -far, Y1 - 400, 1100, Y1 + 400)  # tp, left, to its drop on the axis
    c.rect("m4", 300, Y2 - 400, 1100, Y1 + 400)
    c.rect("m4", 300, Y2 - 400, far, Y2 + 400)  # tp, right
    c.rect("m4", -far, Y2 - 400, -500, Y2 + 400)  # tn, left, to its rise
    c.rect("m4", -1700, Y2 - 600, -500, Y2 + 600)
    c.cuts("via4", -1500, Y2 - 400, -700, Y2 + 400, 800, 800)
    c.rect("m5", -1900, Y2 - 800, -300, Y1 + 800)
    c.rect("m5", -1900, Y1 - 800, 2900, Y1 + 800)
    c.rect("m4", 1500, Y1 - 600, 2700, Y1 + 600)
    c.cuts("via4", 1700, Y1 - 400, 2500, Y1 + 400, 800, 800)
    c.rect("m4", 1500, Y1 - 400, far, Y1 + 400)  # tn, right
    # ---- the band of bb runs and the coarse bank above it
    y_band = Y1 + 1400
    bank = coarse_array(c, y_band + 5700, line, shifted, y_band)
    y_ct = bank["top"]
    # ---- the pair, upside down (sf bus up to the tail), its fixed capacitor and arms just above the bank
    cf_top = PAIR_W + 1100 - 1500 + CF  # the fixed capacitor's far edge in the pair's own drawing
    a2 = y_ct + 1500 + cf_top + 140  # twice the mirror height
    with c.vmirrored(a2 // 2 if a2 % 2 == 0 else (a2 + 5) // 2):
        p = pair(c, 0, S_IN + S_W)
    a2 = 2 * (a2 // 2 if a2 % 2 == 0 else (a2 + 5) // 2)
    arm = (a2 - p["arm"][1], a2 - p["arm"][0])
    xf, yf1, yf2 = bank["fon"]  # fon: met4 over the islands, onto met1 on the axis, up through the pair
    c.rect("m4", min(xf, FON_X) - 250, yf1, max(xf, FON_X) + 250, yf2)
    c.via("m1", "m4", FON_X - 250, yf1, FON_X + 250, yf2)
    ysf = a2 + 1150
    t = tail(c, ysf)
    vline(c, "m1", FON_X, y_ct + 650, t["fon"][1], 260)
    for s in (-1, 1):  # the pair's side taps tied to the tail's vss bus on met3
        vline(c, "m3", s * PAIR_TAP_X, a2 - 1200, t["vss"] + 200, 400)
        c.via("m2", "m3", s * PAIR_TAP_X - 200, t["vss"] - 200, s * PAIR_TAP_X + 200, t["vss"] + 200)
    # ---- the tank straps (met5) from the arms down to the spines at Y1, the MIM fingers (met5) off them
    for side in (False, True):
        with c.mirrored(side):
            c.rect("m5", -(S_IN + S_W), Y1 - 800, -S_IN, arm[1])
            c.rect("m4", -(S_IN + S_W), Y1 - 600, -S_IN, Y1 + 600)
            c.cuts("via4", -(S_IN + S_W) + 310, Y1 - 400, -S_IN - 310, Y1 + 400, 800, 800)
            c.label("m5", "tn" if side else "tp", -(S_IN + S_W // 2), arm[1] - 1000)
    # ---- vss: up both outer edges on met4, from the pin to the tail's vss bus
    for side in (False, True):
        with c.mirrored(side):
            c.rect("m4", -(E_VSS + 2000), 0, -E_VSS, t["vss"] + 500)
            c.via("m3", "m4", -(E_VSS + 2000), Y_VSS, -E_VSS, Y_VSS + 600)
            c.rect("m2", -(E_VSS + 2000), t["vss"] - 500, -t["half"], t["vss"] + 500)
            c.via("m2", "m4", -(E_VSS + 2000), t["vss"] - 500, -E_VSS, t["vss"] + 500)
    c.label("m4", "vss", -(E_VSS + 1000), 300)
    layout.write(str(path))
    return dict(fine=(V0 - 900, top_fine + 900), spines=(Y2, Y1), band=(y_band, y_band + 5700),
                coarse=(y_band + 5700, y_ct), pair=(a2 - PAIR_W, a2), cf=(a2 - cf_top, a2 - cf_top + CF), sf=ysf, tail=(ysf, t["top"]),
                straps=(Y1 - 800, arm[1]))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE layout/hc_osc_core.py OUT.gds")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    top_level(sys.argv[1])
