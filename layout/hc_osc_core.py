"""hc_osc_core drawn with klayout.db: the NMOS cross-coupled pair, its tail, the 6-bit MIM coarse bank, the
127-cell thermometer fine bank of MOS capacitors, the banks' drivers and bias resistors, on SKY130's GDS layers.

    $PYTHON_EXE layout/hc_osc_core.py build/gds/hc_osc_core.gds

The schematic is cells/hc_osc_core.spice (its generator cells/gen_hc_osc_core.py); the coil stays outside as its
pi model and meets the core at tp and tn on the top edge. Every device is drawn here from the kit's layers and the
rules of its Magic technology file and KLayout deck (no PCell, no device generator, no router).

Floorplan (um; x = 0 is the tank's axis of symmetry, tp on the left, tn on the right; 121 x 205 um):
  y 192-205  the pair, 2 x 16 fingers, common centroid about the axis, and the fixed capacitor's two anti-parallel
             halves beside it under the tank arms (met4 + met5) from the straps; tp, tn on met5 at the straps' tops
  y 150-191  the tail under the pair on the axis: XMSW (200 fingers), XRL, XRU (two strips)
  y 100-148  the coarse bank: 8 rows of MIM_p x 8 | switches | MIM_n x 8, a row one bit (two middle rows mixed)
  y  88-100  the coarse bias resistors (XRX left, XRY right) and the switch-gate lines' turns into the bundle
  y  18-88   the fine bank: 8 rows of 16 cells, each cell's two MOS capacitors at mirror positions, against the straps
  y   0-18   the drivers on vreg (4 rows x 36 columns under the control bundle), XMFP/XMFN on the right, and the
             pins on the bottom edge: fineb_k and band_k (met2), vreg (met2), vss (met4)
Tank straps: met4 + met5 at the left (tp) and right (tn) edges, from the lowest fine row to the arms; each coarse row
takes a met4 comb finger and each fine half-row a met1 line from its own side's strap, so no tank wire crosses the
axis but at the pair's one crossover, and no other net runs under a strap. The controls climb the axis on met2
(the bundle), the switch gates cross the coarse bank on met3, away from the tank; vss runs up the axis on met4 +
met5 from the bottom edge to the tail.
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
    """The top cell, drawn in nm, with an optional mirror about x = 0 for the tank's two sides."""

    def __init__(self, layout, name):
        self.layout, self.cell, self.flip = layout, layout.create_cell(name), 1
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}

    @contextmanager
    def mirrored(self, on=True):
        """Draw the tn side: every x below is taken as -x."""
        before, self.flip = self.flip, -self.flip if on else self.flip
        yield
        self.flip = before

    def rect(self, layer, x1, y1, x2, y2):
        """A box in nm; returns it as given (before any mirror), corners sorted."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        assert all(v % 5 == 0 for v in (x1, y1, x2, y2)), f"{layer} off the 5 nm grid: {x1} {y1} {x2} {y2}"
        a, b = sorted((self.flip * x1, self.flip * x2))
        self.cell.shapes(self.index[layer]).insert(db.Box(a, y1, b, y2))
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
        self.cell.shapes(self.layout.layer(LAYERS[metal][0], 5)).insert(db.Text(text, db.Trans(self.flip * x, y)))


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
    """A via1 from a met1 wire along x onto a 0.14 um met2 line along y of the control bundle: pads narrow enough
    for the bundle's 0.34 um pitch (0.055 across, 0.085 along each wire)."""
    c.rect("via1", x - 75, y - 75, x + 75, y + 75)
    c.rect("m1", x - 160, y - 130, x + 160, y + 130)
    c.rect("m2", x - 130, y - 160, x + 130, y + 160)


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
    0.265 um over its whole height, where a via2 (0.14 from the capm, capm.8) can take it down. Returns the plate."""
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


def xhigh(c, x0, y0, lbody, urpm=True):
    """A vertical res_xhigh_po_0p35 from (x0, y0): 0.35 um poly, body lbody nm (Magic reads l as the body + 0.16 um,
    so lbody is the schematic's L - 0.16), a 2.16 um contact head at each end (poly contact 0.19 x 2.0, licon.1b/c),
    li and met1 over each head. Returns the bottom and top heads' met1 boxes."""
    head = 2160
    y1 = y0 + head + lbody
    c.rect("poly", x0, y0, x0 + 350, y1 + head)
    c.rect("polyres", x0, y0 + head - 80, x0 + 350, y1 + 80)
    if urpm:
        c.rect("urpm", x0 - 460, y0 - 200, x0 + 810, y1 + head + 200)
    c.rect("npc", x0 - 95, y0 - 95, x0 + 445, y1 + head + 95)
    c.rect("psdm", x0 - 110, y0 - 110, x0 + 460, y1 + head + 110)
    heads = []
    for ya in (y0, y1):
        c.rect("licon", x0 + 80, ya + 80, x0 + 270, ya + 2080)
        c.rect("li", x0, ya, x0 + 350, ya + head)
        c.cuts("mcon", x0 + 90, ya + 100, x0 + 260, ya + head - 100, 170, 190)
        heads.append(c.rect("m1", x0, ya + 40, x0 + 350, ya + head - 40))
    return heads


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


# ---- the pair (XM1, XM2), the fixed capacitor's halves (XCFA, XCFB) and the tank's arms
PAIR_W, PAIR_NF = 6500, 16  # one half's finger: W = 104 um in 16 fingers (the schematic's XM1, XM2)
PAIR_GAP = 2400  # between the two half-rows: room on the axis for the one crossover of tp and tn
CF = 6080  # each half of XCF: 6.08 x 6.08 um, together the schematic's 8.6 x 8.6 um of area
ARM_X = 9600  # the tank arms (met4 + met5) end 0.8 um outside the pair


def pair_half(c, y0, xs):
    """The tp side of the pair (drawn again mirrored for the tn side). Fingers from the outside in: a dummy (all
    terminals on sf, dropped by LVS) then eight 2-finger units A B B A A B B A, A = XM1 (drain tp, gate tn),
    B = XM2 (drain tn, gate tp); the tn side reads B A A B B A A B outwards, so each device's centroid is on the axis
    and the mirror takes XM1 to XM2. Drains and gates climb on met1 to two met2 collectors above the gate bars:
    on this side tp on the upper (U), tn on the lower (D). Sources go down to the sf bus."""
    x0 = -(PAIR_GAP // 2 + width(PAIR_NF + 1, 150))
    A, B = "tn", "tp"  # gate nets of the two devices
    gates = ["sf"] + [g for u in "ABBAABBA" for g in (A if u == "A" else B,) * 2]
    cols = columns(x0, PAIR_NF + 1, 150)
    taps = {1: cols[1], 2: cols[5], 3: cols[9], 4: cols[13], 5: cols[15]}
    m = mos(c, x0, y0, PAIR_W, 150, PAIR_NF + 1, "n", True, gates, taps=taps)
    yc, top = m["yc"], y0 + PAIR_W
    # the dummy's gate to its own outer column (sf) through li
    c.rect("li", cols[0] - 85, top - 100, cols[0] + 85, yc)
    yD, yU = top + 1100, top + 2100
    drains = {2: "U", 4: "D", 6: "D", 8: "U", 10: "U", 12: "D", 14: "D", 16: "U"}  # A drains tp (U), B drains tn (D)
    gate_taps = {cols[1]: "D", cols[5]: "U", cols[9]: "D", cols[13]: "U", cols[15]: "D"}  # A gates tn, B gates tp
    risers = [(cols[j], level) for j, level in drains.items()] + list(gate_taps.items())
    for x, level in risers:
        y = yU if level == "U" else yD
        c.rect("m1", x - 130, yc - 145 if x in gate_taps else top - PAIR_W // 2, x + 130, y + 160)
        c.rect("via1", x - 75, y - 75, x + 75, y + 75)
    for j in range(0, PAIR_NF + 2, 2):  # sources (odd columns and the dummy's) down to the sf bus
        for x in ([cols[0]] if j == 0 else []) + [cols[j + 1]]:
            c.rect("m1", x - 130, y0 - 1150, x + 130, y0 + PAIR_W // 2)
            c.rect("via1", x - 75, y0 - 850 - 75, x + 75, y0 - 850 + 75)
    hline(c, "m2", x0 - 200, 0, y0 - 1150, 1000)  # sf bus (joined on the axis with the other side's)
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
    # the substrate tap beside the half-row, taken up to met3 (a tie line down to the tail's vss bus)
    tap(c, x0 - 1200, y0, x0 - 610, y0 + PAIR_W)
    c.via("m1", "m3", x0 - 1200, y0 + 200, x0 - 610, y0 + 1200)
    return dict(yD=yD, yU=yU, sf=(y0 - 1650, y0 - 650), top=ay2, x0=x0)


def pair(c, y0, xs):
    """Both halves, the crossover on the axis and the centre substrate tap. xs: the straps' inner edge."""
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
    tap(c, -300, y0, 300, y0 + PAIR_W)  # the centre substrate tap, tied like the side ones
    c.via("m1", "m3", -300, y0 + 200, 300, y0 + 1200)
    return left


# ---- the tail: XMSW (sf - sl, gate fon), XRL (sl - vss), XRU (sf - vss), centred on the axis under the pair
SW_NF, SW_W = 200, 5000  # XMSW: 1000 um in 200 fingers of 5 um, one row
FON_COL = 133  # XMSW's gate is taken at this drain column, 14.19 um right of the axis, where fon climbs


def tail(c, ysf):
    """ysf: the bottom of the pair's sf bus, which the tail's drains join. Returns the tail's bottom, the vss bus
    and the x, y of XMSW's gate tap (fon, met3)."""
    x0 = -width(SW_NF, 150) // 2
    hline(c, "m2", -51000, 51000, ysf + 500, 1000)  # the sf bus, across the tail
    yT = ysf - 1150  # top of XMSW's diffusion
    tap(c, x0, yT + 400, x0 + width(SW_NF, 150), yT + 690, metal=False)  # under the drains' met1: li only
    cols = columns(x0, SW_NF, 150)
    m = mos(c, x0, yT - SW_W, SW_W, 150, SW_NF, "n", True, "fon", side="bottom", taps={0: cols[FON_COL]})
    for j in range(1, SW_NF + 1, 2):  # drains (sf) up to the sf bus
        c.rect("m1", cols[j] - 130, yT - SW_W // 2, cols[j] + 130, ysf + 310)
        c.rect("via1", cols[j] - 75, ysf + 75, cols[j] + 75, ysf + 225)
    yc = m["yc"]
    ysl = yc - 1165  # the sl bus, on XRL's top head
    for j in range(0, SW_NF + 1, 2):  # sources (sl) down to XRL's top head
        c.rect("m1", cols[j] - 130, ysl, cols[j] + 130, yT - SW_W // 2)
    fon = (cols[FON_COL], yc)
    c.rect("m1", fon[0] - 130, yc - 200, fon[0] + 130, yc + 200)
    c.rect("via1", fon[0] - 75, yc - 75, fon[0] + 75, yc + 75)
    c.via("m2", "m3", fon[0] - 250, yc - 250, fon[0] + 250, yc + 250)
    # XRL: 96 um x 7.2 um, its top head under the sources, its bottom head on the vss bus
    yrl = ysl - 300 - 7800
    rl = polyres(c, -48000, yrl, 96000, 7200)
    c.rect("m2", -48000, rl[1][1], 48000, rl[1][3])
    c.cuts("via1", -48000 + 85, rl[1][1] + 70, 48000 - 85, rl[1][3] - 70, 150, 170)
    # XRU: 80 um x 23.2 um as two 40 um strips in parallel, mirror images about the axis; top heads vss
    yru = yrl - 1000 - 600 - 23200
    for x in (-41000, 1000):
        ru = polyres(c, x, yru, 40000, 23200)
        c.cuts("via1", x + 85, ru[1][1] + 70, x + 40000 - 85, ru[1][3] - 70, 150, 170)
        c.cuts("via1", x + 85, ru[0][1] + 70, x + 40000 - 85, ru[0][3] - 70, 150, 170)
    c.cuts("via1", -48000 + 85, rl[0][1] + 70, 48000 - 85, rl[0][3] - 70, 150, 170)
    vss = c.rect("m2", -48000, ru[1][1], 48000, rl[0][3])
    c.rect("m2", -51000, ru[0][1], 51000, ru[0][3])  # sf, under XRU's bottom heads
    for s in (-1, 1):  # sf down both sides to it
        c.rect("m2", s * 49500, ru[0][1], s * 51000, ysf + 800)
    # XMSW's substrate tap, taken up to met3 at three source columns (free of met1 above the diffusion) where the
    # pair's tie lines pass: at the axis and 9.46 um either side
    for x in (cols[78], cols[100], cols[122]):
        c.rect("mcon", x - 85, yT + 460, x + 85, yT + 630)
        c.rect("m1", x - 160, yT + 380, x + 160, yT + 710)
        c.rect("via1", x - 75, yT + 470, x + 75, yT + 620)
        c.via("m2", "m3", x - 200, yT + 345, x + 200, yT + 745)
    return dict(bottom=yru - 200, vss=vss, fon=fon, ties=(cols[78], cols[100], cols[122]))


# ---- the coarse bank: 63 unit cells, each a MIM_p (top plate tp) | switch | MIM_n (top plate tn) about the axis
CU, MIM_PX, XC0, ROW_C = 3100, 4850, 19910, 6000
# MIM pitch along x: capm 3.1 + 1.34 to the next plate's tab (Magic: capm to unrelated met3) + 0.405 of own tab.
# XC0: column 0's capm from the axis, outside the switches (|x| <= 15.24) and the x/y channels (15.9 - 18.9).
# A row holds eight units at columns c = 0..7 out from the axis; all of one bit, so that its units share one x line,
# one y line and one switch row, but for the two middle rows. Each bit's rows lie symmetrically about the bank's
# middle (bit 5: rows 0 2 5 7, bit 4: 1 6, bits 3 2 1 in both middle rows at columns whose mean is 3.5 in each row),
# so every bit's centroid is the bank's centre (bit 0, one unit, sits in row 3); each unit itself straddles the axis.
BANK = [[5] * 8, [4] * 8, [5] * 8, [3, 2, 3, 1, 0, 3, 2, 3], [3, 2, 3, None, 1, 3, 2, 3], [5] * 8, [4] * 8, [5] * 8]
# The switches' x columns carry met1 over the upper half of the finger only and their y columns over the lower
# half (li the whole length): x and y met1 never run side by side, which took a unit's x-y wiring coupling from
# 5.3 fF to 2.4 fF (Magic, one unit alone), the open unit's bypass that had cost band 63 12 % of its frequency
# (extracted, tt, 2026-12-22), for ~3 ohm of li a side. So a row's x lines cross the upper half of the switches
# and its y lines the lower half: 0.29 um met2 on a 0.43 um pitch, level i of x at 3.115 + 0.43 i um and of y at
# 2.685 - 0.43 i (row-relative), all inside the MIM plates' height for the tabs' vias.
X_LEVEL = [3115 + 430 * i for i in range(4)]
Y_LEVEL = [2685 - 430 * i for i in range(4)]
SW_MID = 2900  # the switches' diffusion runs 0.9 - 4.9 um up the row
CHANNEL = {k: 16150 + 500 * k for k in range(6)}  # |x| of bit k's met1 x (left) and y (right) verticals
# x of the met3 switch-gate lines bg_k, each over its bit's devices in every row, in the order of their bundle lines
BG_X = {0: -12000, 1: -8000, 3: -5500, 4: 4000, 5: 5500, 2: 10000}
FON_X = 14190  # the tail switch's gate line, met3, up to XMSW's tap (its drain column 133)
VSS_SPINE = 3000  # the vss spine on met4 + met5: |x| <= 3 um, down the axis from the tail to the bottom edge


def switches(bits):
    """The switch devices of a row, left to right: (bit, fingers, x0). Eight fingers a unit (XMS: 32 um in 8)."""
    if len(set(b for b in bits if b is not None)) == 1:
        nf = 8 * len(bits)
        return [(bits[0], nf, -width(nf, 150) // 2)]
    order, x, out = [0, 1, 3, 2], -15240, []  # the middle rows: the same order in both, so each bit's gate line is
    for b in order:                              # over its own devices in both
        nf = 8 * sum(1 for one in bits if one == b)
        if nf:
            out.append((b, nf, x))
        x += width(8 * BANK[3].count(b), 150) + 600  # row 3's widths, so both rows place each bit alike
    return out


def coarse_row(c, yr, bits):
    """One row of the coarse bank, its bottom at yr (row-relative heights as in X_LEVEL and Y_LEVEL)."""
    devs = switches(bits)
    xl = {b: X_LEVEL[i] for i, (b, _, _) in enumerate(devs)}  # a device's x and y lines: its own levels
    yl = {b: Y_LEVEL[i] for i, (b, _, _) in enumerate(devs)}

    def span(j):  # x columns' met1 over the upper half, y columns' over the lower half
        return (yr + SW_MID + 40, yr + 5000) if j % 2 == 0 else (yr + 800, yr + SW_MID - 40)
    tap(c, -15240, yr, 15240, yr + 630)  # the switches' substrate tap
    c.via("m1", "m4", 500, yr, 2500, yr + 630)  # the tap up to the vss spine
    xa, xb = devs[0][2], devs[-1][2] + width(devs[-1][1], 150)
    c.rect("nsdm", xa - 125, yr + 775, xb + 125, yr + 5025)  # one implant over the row's devices, no slivers
    c.rect("lvtn", xa - 180, yr + 720, xb + 180, yr + 5080)
    for b, nf, x0 in devs:
        m = mos(c, x0, yr + 900, 4000, 150, nf, "n", True, f"bg_{b}", taps={0: BG_X[b]}, span=span)
        yc = m["yc"]
        x = BG_X[b]
        c.rect("m1", x - 130, yc - 145, x + 130, yc + 250)
        c.rect("via1", x - 75, yc - 25, x + 75, yc + 125)
        c.rect("m2", x - 250, yc - 200, x + 250, yc + 300)
        c.rect("via2", x - 100, yc - 50, x + 100, yc + 150)
        for j, xc in enumerate(m["cols"]):  # x on even columns, y on odd
            level = xl[b] if j % 2 == 0 else yl[b]
            c.rect("via1", xc - 75, yr + level - 75, xc + 75, yr + level + 75)
    for side, lines in ((1, xl), (-1, yl)):  # left: MIM_p and x lines; right: MIM_n and y lines, mirrored
        with c.mirrored(side == -1):
            for b in set(b for b in bits if b is not None):
                y = yr + lines[b]
                far = max(col for col, one in enumerate(bits) if one == b)
                dev = next((x0, nf) for bit, nf, x0 in devs if bit == b)
                end = dev[0] + width(dev[1], 150) if side == 1 else -dev[0]  # the device's far side, in this half's x
                hline(c, "m2", -(XC0 + far * MIM_PX) - 100, end + 100, y, 290)
                c.rect("via1", -CHANNEL[b] - 75, y - 75, -CHANNEL[b] + 75, y + 75)
            for col, b in enumerate(bits):
                if b is None:
                    continue
                xm = -(XC0 + col * MIM_PX + CU)
                plate = mim(c, xm, yr + 1350, CU, CU, tab="right")
                tab_via(c, plate, "right", yr + lines[b])
            # the comb finger: met4 over this half-row's top plates, from the strap
            c.rect("m4", -STRAP_X, yr + 1425, -XC0 - 75, yr + 4375)
    return yr


def coarse_bank(c, ytop):
    """The eight rows down from ytop, the channels' verticals and the gate lines. Returns the bank's bottom."""
    for r, bits in enumerate(BANK):
        coarse_row(c, ytop - (r + 1) * ROW_C, bits)
    ybot = ytop - len(BANK) * ROW_C
    for side in (False, True):
        with c.mirrored(side):
            for k, x in CHANNEL.items():  # bit k's x (y) nodes: every row of bit k, down to its bias resistor
                vline(c, "m1", -x, ybot - 800 - 500 * k - 160, ytop - ROW_C + X_LEVEL[3] + 160, 260)
    for x in list(BG_X.values()) + [FON_X]:  # the switches' gate lines, and fon on its way to the tail
        vline(c, "m3", x, ybot, ytop, 400)
    return ybot


# ---- the coarse bank's bias resistors (XRX_k left on cx_k, XRY_k right on cy_k, both to bb_k) and the gate jogs
R_OUT, R_ROW = 52000, 1300  # resistors' outer ends at |x| = 52 um; a row each, 1.3 um apart


def xhigh_h(c, x0, y, lbody):
    """A horizontal res_xhigh_po_0p35 from x0 (its outer end) towards +x, centred on y, body lbody nm (the
    schematic's L - 0.16 um: Magic reads l as the body + 0.16), its 2.16 um heads with li and met1.
    Returns the outer and inner heads' met1 boxes. URPM is drawn over the whole group by the caller."""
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


def bias(c, ybot, lines):
    """The band under the coarse bank (its bottom at ybot). lines: {net: x} of the control bundle's met2 lines that
    come up from the drivers (bg_k, bb_k, fon). Returns the band's bottom."""
    rows = {k: ybot - 4500 - R_ROW * k for k in range(6)}
    for side in (False, True):
        with c.mirrored(side):
            ends = []
            for k, y in rows.items():
                lbody = 40000 // 2 ** k - 160
                outer, inner = xhigh_h(c, -R_OUT, y, lbody)
                ends.append(inner[2])
                # bit k's channel vertical turns out at its own height, down the outside to the outer head
                yj, xo = ybot - 800 - 500 * k, -(53500 + 500 * k)
                hline(c, "m2", -CHANNEL[k] - 160, xo - 160, yj, 320)
                vline(c, "m1", xo, y - 160, yj + 160, 260)
                hline(c, "m2", xo - 160, -R_OUT + 1300, y, 320)
                for x, yv in ((-CHANNEL[k], yj), (xo, yj), (xo, y), (-R_OUT + 1075, y)):
                    via1(c, x, yv)
                # bb_k: met1 from this inner head across the axis to the other side's
                hline(c, "m1", inner[0], 0, y, 260)
            c.rect("urpm", -R_OUT - 460, rows[5] - 375, max(ends) + 460, rows[0] + 375)
    for k, y in rows.items():  # each bb line ends on its row's met1
        via1_line(c, lines[f"bb_{k}"], y)
    # the switch gates and fon: met3 from the coarse bank down to their jog, over to their bundle line, via2 down;
    # the inner ones turn first, so no jog crosses a line still going down
    order = {"bg_3": 0, "bg_4": 1, "bg_1": 2, "bg_5": 3, "bg_0": 4, "bg_2": 5, "fon": 6}
    for net, i in order.items():
        xs = FON_X if net == "fon" else BG_X[int(net[-1])]
        xb, yg = lines[net], ybot - 1000 - 700 * i
        vline(c, "m3", xs, yg - 200, ybot, 400)
        hline(c, "m3", xs, xb, yg, 400)
        c.via("m2", "m3", xb - 200, yg - 200, xb + 200, yg + 200)
    return rows[5] - 1000


# ---- the fine bank: 127 cells, each two nfet_01v8 MOS capacitors (XMP gate tp, XMN gate tn) at mirror positions
XF1, PF, ROW_F, NF_ROWS, NF_COLS = 56200, 1200, 8700, 8, 16
# Column j's capacitors sit at |x| = XF1 - (15 - j) PF: packed against the strap, so that each half-row's tank
# line is short (38 - 57 um). A row's 16 cells reach their control lines through 16 nested met1 wires under the
# row (column j's from -x_j to +x_j), each tapping its own line of the bundle on the axis (|x| <= 24.5 um).
STRAP_X, STRAP_W = 58000, 2500  # the tank straps: met4 + met5, |x| from 58 to 60.5 um


def fine_order():
    """{(row, column): code}. Codes 2m and 2m+1 sit at point-symmetric slots about the bank's centre (one below the
    middle, one above, at columns j and 15 - j), and the pairs fill outward from the centre, so each pair's
    switched capacitance is centred on the bank's centre and the centroid of any code is within one pair of it."""
    def dist(slot):
        r, j = slot
        return (((r - 3.5) * ROW_F) ** 2 + ((j - 7.5) * PF) ** 2, r, j)
    lower = sorted(((r, j) for r in range(NF_ROWS // 2) for j in range(NF_COLS)), key=dist)
    order = {}
    for m, (r, j) in enumerate(lower):
        order[(r, j)] = 2 * m
        if 2 * m + 1 < 127:
            order[(NF_ROWS - 1 - r, NF_COLS - 1 - j)] = 2 * m + 1
    return order


def fine_cap(c, x, yr):
    """One MOS capacitor of a fine cell centred at x (this side's), its row at yr: nfet_01v8 W 0.5 L 0.15, both
    S/D on the control c (li under the device, to a met1 pad and a met2 stub down), the gate by an mcon onto the
    half-row's met1 tank line."""
    y0 = yr + 6500
    mos_cap = dict(diff=(x - 360, y0, x + 360, y0 + 500))
    c.rect("diff", *mos_cap["diff"])
    for xs in (x - 215, x + 215):
        c.rect("licon", xs - 85, y0 + 165, xs + 85, y0 + 335)
        c.rect("li", xs - 85, yr + 5930, xs + 85, y0 + 415)
    c.rect("li", x - 300, yr + 5930, x + 300, yr + 6100)  # both S/D to one node
    c.rect("mcon", x - 85, yr + 5930, x + 85, yr + 6100)
    c.rect("via1", x - 75, yr + 5940, x + 75, yr + 6090)
    c.rect("m1", x - 130, yr + 5855, x + 130, yr + 6175)
    c.rect("poly", x - 75, y0 - 130, x + 75, y0 + 750)
    c.rect("poly", x - 165, y0 + 750, x + 165, y0 + 1080)
    c.rect("licon", x - 85, y0 + 830, x + 85, y0 + 1000)
    c.rect("npc", x - 185, y0 + 730, x + 185, y0 + 1100)
    c.rect("li", x - 85, y0 + 750, x + 85, y0 + 1080)
    c.rect("mcon", x - 85, y0 + 830, x + 85, y0 + 1000)


def fine_bank(c, ybot, line_of):
    """Eight rows up from ybot. line_of: {code: x of its control line in the bundle}. Returns the bank's top."""
    order = fine_order()
    for r in range(NF_ROWS):
        yr = ybot + r * ROW_F
        for side in (False, True):
            with c.mirrored(side):
                for j in range(NF_COLS):
                    if (r, j) not in order:
                        continue
                    x = -(XF1 - (NF_COLS - 1 - j) * PF)
                    fine_cap(c, x, yr)
                    yl = yr + 250 + 340 * j  # the nested wire of column j, and the stub down to it
                    c.rect("m2", x - 130, yl - 160, x + 130, yr + 6175)
                    c.rect("via1", x - 75, yl - 75, x + 75, yl + 75)
                    c.rect("m1", x - 160, yl - 130, x + 160, yl + 130)
                # the half-row's tank line: met1 over the gates' contacts, to a via stack on the strap. Each
                # capacitor is ~1 fF, so the line's ~14 ohm leaves them a Q over 300, and the line costs 11 fF a
                # side less to vss than a via stack a capacitor under a met4 comb (extracted, 2026-12-22).
                xin = -(XF1 - (NF_COLS - 1) * PF)
                c.rect("m1", -STRAP_X + 100, yr + 7265, xin + 250, yr + 7565)
                c.via("m1", "m4", -STRAP_X - 300, yr + 7165, -STRAP_X + 600, yr + 7665)
                c.rect("nsdm", -(XF1 + 485), yr + 6375, xin + 485, yr + 7125)
                tap(c, -(XF1 + 360), yr + 8000, xin - 360, yr + 8290)
        for j in range(NF_COLS):
            code = order.get((r, j))
            if code is None:
                continue
            x, yl = XF1 - (NF_COLS - 1 - j) * PF, yr + 250 + 340 * j
            hline(c, "m1", -x - 160, x + 160, yl, 140)
            via1_line(c, line_of[code], yl)  # the cell's control line ends here, on its own wire
    return ybot + NF_ROWS * ROW_F


# ---- the bank drivers (hc_osc_core_drv: pfet_01v8_lvt 0.55/0.35 over nfet_01v8_lvt 0.42/0.15, on vreg) under
# the bundle: 36 columns x 4 rows, two drivers a pair cell sharing their vreg and vss columns. Every column carries
# four met2 tracks on a 0.34 um pitch (a via1 pad and the next line); a row-r driver takes its input from track r
# below it (from its pin on the bottom edge) and puts its output on track r above it (up into the bundle).
COL_W, ROW_D, NDCOLS = 1360, 3300, 36
XD0 = -NDCOLS * COL_W // 2  # the array's left edge: it is centred on the axis
COARSE = {16: ["A0", "B0", "A1", "B1"], 17: ["A3", "B3", "A4", "B4"], 18: ["A5", "B5", "A2", "B2"]}  # column: rows
FON_SLOT = (19, 3)  # no driver here: its track above carries fon from XMFP/XMFN


def track_x(col, row):
    return XD0 + col * COL_W + 170 + 340 * row


def slots():
    """The drivers, {(column, row): what}: the coarse bank's two drivers a bit (A: band_k -> bg_k, B: bg_k -> bb_k,
    B above A in one column, so B takes its input from A's output track passing it) and the fine cells' drivers
    in code order over the other slots."""
    out = {(col, r): name for col, names in COARSE.items() for r, name in enumerate(names)}
    fine = [(col, r) for col in range(NDCOLS) if col not in COARSE for r in range(4) if (col, r) != FON_SLOT]
    out.update({slot: k for k, slot in enumerate(fine[:127])})  # the last column's four slots stay empty
    return out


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
    """Row `row` of the array at height y. names: {column: what} in this row."""
    xl, xr = XD0, XD0 + NDCOLS * COL_W
    tap(c, xl + 200, y + 100, xr - 200, y + 390)  # vss: substrate tap under a met1 rail
    c.rect("m1", xl - 3000, y, xr, y + 490)
    tap(c, xl + 200, y + 2730, xr - 200, y + 3020, ch="n")  # vreg: well tap under a met1 rail
    c.rect("m1", xl, y + 2630, xr + 2000, y + 3120)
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
            source = track_x(col, row - 1) if isinstance(what, str) and what[0] == "B" else track_x(col, row)
            yin, yout = driver(c, x, y, track_x(col, row), source, side)
            line_of.setdefault(what, []).append((col, row, yin, yout))


def fon_driver(c, y0):
    """XMFP (pfet_01v8_lvt 40 um in 8, L 0.35, on vreg) and XMFN (nfet_01v8_lvt 4 um) right of the array: band_5
    to the tail switch's gate fon. Returns the met2 ends of band_5 (x, y) and of fon (x, y)."""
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
    # fon: up the right of the array, over its top
    via1(c, 27500, fon_y)
    c.rect("m1", 27500, fon_y - 150, n["cols"][1], fon_y + 150)
    return (xg, y0 - 1000), (27500, fon_y)


def top_level(path):
    layout = db.Layout()
    layout.dbu = 0.001
    c = Cell(layout, "hc_osc_core")
    y_array = 2000  # control pins on the bottom edge, then the drivers' four rows
    names = slots()
    found = {}
    for r in range(4):
        driver_row(c, y_array + r * ROW_D, r, {col: what for (col, row), what in names.items() if row == r}, found)
    y_fine = y_array + 4 * ROW_D + 3000
    line = {what: track_x(col, row) for what, [(col, row, _, _)] in found.items()}
    line_of = {k: x for k, x in line.items() if isinstance(k, int)}
    fine_top = fine_bank(c, y_fine, line_of)
    y_coarse = fine_top + 12500
    lines = {f"bg_{k}": line[f"A{k}"] for k in range(6)} | {f"bb_{k}": line[f"B{k}"] for k in range(6)}
    lines["fon"] = track_x(*FON_SLOT)
    bias(c, y_coarse, lines)
    coarse_top = y_coarse + len(BANK) * ROW_C
    coarse_bank(c, coarse_top)
    ysf = coarse_top + 1500 + 40800
    t = tail(c, ysf)
    vline(c, "m3", FON_X, coarse_top, t["fon"][1] + 250, 400)
    p = pair(c, ysf + 1650, STRAP_X)
    for x in t["ties"]:  # the pair's and XMSW's substrate taps down to the vss bus on met3 (RF ground at the pair)
        vline(c, "m3", x, t["vss"][1], ysf + 1650 + 1200, 400)
        c.via("m2", "m3", x - 200, t["vss"][1], x + 200, t["vss"][3])

    # the control lines: inputs from the bottom edge up to their drivers, outputs up to where they end
    order = {"bg_3": 0, "bg_4": 1, "bg_1": 2, "bg_5": 3, "bg_0": 4, "bg_2": 5, "fon": 6}
    fine_slot = {code: (r, j) for (r, j), code in fine_order().items()}
    for what, [(col, row, yin, yout)] in found.items():
        x = track_x(col, row)
        if isinstance(what, int):
            r, j = fine_slot[what]
            end, pin = y_fine + r * ROW_F + 250 + 340 * j, f"fineb_{what}"
        elif what[0] == "A":
            end, pin = y_coarse - 1000 - 700 * order[f"bg_{what[1]}"], f"band_{what[1]}"
        else:
            end, pin = y_coarse - 4500 - R_ROW * int(what[1]), None
        vline(c, "m2", x, yout - 160, end, 140)
        if pin:
            vline(c, "m2", x, 0, yin + 160, 140)
            c.label("m2", pin, x, 300)
    band5, fon = fon_driver(c, y_array)
    xb5 = line["A5"]
    c.rect("m1", xb5 - 160, band5[1] - 130, band5[0] + 130, band5[1] + 130)
    via1(c, xb5, band5[1])
    fon_top = y_array + 4 * ROW_D + 600
    c.rect("m2", fon[0] - 130, fon[1], fon[0] + 130, fon_top + 160)
    via1(c, fon[0], fon_top)
    xf = lines["fon"]
    hline(c, "m1", xf - 160, fon[0] + 160, fon_top, 260)
    via1_line(c, xf, fon_top)
    vline(c, "m2", xf, fon_top, y_coarse - 1000 - 700 * order["fon"], 140)

    # vreg: the rails' right ends on one met2 line down to its pin
    xv = -XD0 + 1100
    c.rect("m2", xv - 400, 0, xv + 400, y_array + 3 * ROW_D + 3120)
    for r in range(4):
        c.cuts("via1", xv - 300, y_array + r * ROW_D + 2715, xv + 300, y_array + r * ROW_D + 3035, 150, 170)
    c.rect("m1", xv, y_array + 12430, 28800, y_array + 12660)  # XMFP's well tap to it
    c.label("m2", "vreg", xv, 300)
    # vss: the rails' left ends down to the pin on met4, up to the spine on the axis, which climbs to the tail
    xs1, xs2 = XD0 - 2900, XD0 - 1100
    for r in range(4):
        c.via("m1", "m4", xs1, y_array + r * ROW_D, xs2, y_array + r * ROW_D + 490)
    c.rect("m1", XD0 + NDCOLS * COL_W, y_array, 37500, y_array + 490)  # row 0's rail on to XMFN
    c.rect("m4", xs1, 0, xs2, y_array + 4 * ROW_D + 2500)
    c.rect("m4", xs1, y_array + 4 * ROW_D + 500, VSS_SPINE, y_array + 4 * ROW_D + 2500)
    ytop_spine = t["vss"][1]
    for metal in ("m4", "m5"):
        c.rect(metal, -VSS_SPINE, y_array + 4 * ROW_D + 500, VSS_SPINE, ytop_spine + 1290)
    c.cuts("via4", -VSS_SPINE + 310, y_array + 4 * ROW_D + 810, VSS_SPINE - 310, ytop_spine + 980, 800, 800)
    c.via("m2", "m4", -VSS_SPINE, t["vss"][1], VSS_SPINE, t["vss"][3])
    c.label("m4", "vss", (xs1 + xs2) // 2, 300)
    # the tank straps, met4 + met5, from the lowest fine comb to the arms; tp and tn on met5 at their tops
    ys1, ys2 = y_fine + 7165, p["top"]  # from the lowest fine tank line to the arms
    for side in (False, True):
        with c.mirrored(side):
            c.rect("m4", -STRAP_X - STRAP_W, ys1, -STRAP_X, ys2)
            c.rect("m5", -STRAP_X - STRAP_W, ys1, -STRAP_X, ys2)
            c.cuts("via4", -STRAP_X - STRAP_W + 310, ys1 + 310, -STRAP_X - 310, ys2 - 310, 800, 800)
            c.label("m5", "tn" if side else "tp", -STRAP_X - STRAP_W // 2, ys2 - 1000)
    layout.write(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE layout/hc_osc_core.py OUT.gds")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    top_level(sys.argv[1])
