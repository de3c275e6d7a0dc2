# ==============================================================================
# tutrin_ring.py - ring, band bank and select inverters drawn in GDS
# ==============================================================================

import json
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Sizes (spice/tutrin_ring.spice)
# ------------------------------------------------------------------------------

# stage: kind, finger width, length, fingers
STAGE = {
    "forward_p": ("p",    6.0, 0.15, 20),
    "forward_n": ("nlvt", 6.0, 0.25, 2),
    "latch_p":   ("p",    6.0, 0.15, 12),
    "latch_n":   ("nlvt", 3.6, 0.25, 2),
}

# bank tap: MIM side, switch finger width, switch fingers, pull-up length
TAPS = [
    (3.95,  3.0, 1, 4.0),
    (3.95,  3.0, 1, 4.0),
    (5.66,  6.0, 1, 2.0),
    (8.06,  6.0, 2, 1.0),
    (11.46, 6.0, 4, 0.5),
]
PULLUP_W = 0.42

# select inverter, hold devices
INV_P    = ("p",    4.0,  0.15, 2)
INV_N    = ("n",    0.42, 0.15, 1)
HOLD_P   = ("nlvt", 4.0,  0.15, 1)
HOLD_N   = ("nlvt", 4.0,  0.15, 1)
HEADER   = ("p",    6.0,  0.15, 80)
FOOTER   = ("nlvt", 6.0,  0.15, 16)
BLEED_SW = ("n",    4.0,  0.15, 2)

# ------------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li":   (67, 20), "mcon": (67, 44), "m1":  (68, 20),
    "via":   (68, 44), "m2":   (69, 20), "via2": (69, 44), "m3":  (70, 20),
    "via3":  (70, 44), "m4":   (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm":  (94, 20), "npc":  (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "m1pin": (68, 16), "m2pin": (69, 16), "m3pin": (70, 16), "m4pin": (71, 16),
}

# ------------------------------------------------------------------------------
# Rules used below (um)
# ------------------------------------------------------------------------------

STRIP    = 0.29     # contacted source/drain strip
CUT      = 0.17     # licon, mcon
LICON_SP = 0.17
MCON_SP  = 0.19
ENDCAP   = 0.13
BAR_GAP  = 0.25     # diffusion to gate contact bar
BAR_H    = 0.33
SDM      = 0.125
LVTN     = 0.18
NPC      = 0.10

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Rectangles and cuts
# ------------------------------------------------------------------------------

def rect(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(LAYER[layer]).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def centres(lo, hi, size, space):
    """Cut centres filling lo..hi, the row centred."""
    count = max(1, int((hi - lo - size) / (size + space) + 1e-6) + 1)
    span = count * size + (count - 1) * space
    first = (lo + hi - span) / 2 + size / 2
    return [snap(first + i * (size + space)) for i in range(count)]


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Fill a box with cuts; returns the box they occupy."""
    xs = centres(x1, x2, size, space)
    ys = centres(y1, y2, size, space)
    h = size / 2
    for x in xs:
        for y in ys:
            rect(cell, layer, x - h, y - h, x + h, y + h)
    return (xs[0] - h, ys[0] - h, xs[-1] + h, ys[-1] + h)


def via1(cell, x, y, wide=False):
    """Via between met1 and met2, pads long in y (or x when wide)."""
    a, b = (0.085, 0.055) if wide else (0.055, 0.085)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m1", x - 0.075 - a, y - 0.075 - b, x + 0.075 + a, y + 0.075 + b)
    rect(cell, "m2", x - 0.075 - a, y - 0.075 - b, x + 0.075 + a, y + 0.075 + b)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def via3(cell, x, y):
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    rect(cell, "m4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def mcon(cell, x, y):
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    rect(cell, "m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def pin(cell, metal, x1, y1, x2, y2, name):
    rect(cell, metal, x1, y1, x2, y2)
    box = rect(cell, metal + "pin", x1, y1, x2, y2)
    text = db.DText(name, db.DTrans(db.DVector((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)))
    cell.shapes(LAYER[metal + "pin"]).insert(text)


# ------------------------------------------------------------------------------
# Places for the current ratings (tutrin/ratings.py)
# ------------------------------------------------------------------------------
# A place is a probe line across a wire, or a box around cuts, with the
# simulated currents (bench/ring_currents.sp) that pass it. Half-stage places
# name a device role, which becomes a device of each stage in ring().

LEF_NAMES = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4",
             "mcon": "mcon", "via": "via", "via2": "via2", "via3": "via3"}
ROLE_DEVICES = {"forward_p": ("xmpp", "xmpn"), "latch_p": ("xmlpp", "xmlpn"),
                "forward_n": ("xmnp", "xmnn"), "latch_n": ("xmlnp", "xmlnn")}
PLACES = []
HALF_PLACES = []


def place(element, layer, x1, y1, x2, y2, terms, scale=1.0):
    kind = "cuts" if layer in ("mcon", "via", "via2", "via3") else "width"
    PLACES.append({"element": element, "layer": LEF_NAMES[layer], "gds": list(LAYERS[layer]),
                   "kind": kind, "probe": [snap(x1), snap(y1), snap(x2), snap(y2)],
                   "terms": terms, "scale": scale})


def half_place(element, layer, x1, y1, x2, y2, role, scale=1.0):
    HALF_PLACES.append((element, layer, (x1, y1, x2, y2), role, scale))


def strip_places(name, strip, y_probe, span, via_span, role, scale):
    """Met1, mcons and (with a via span) via1 of one source strip."""
    cx, box = strip
    half_place(f"{name} source strip", "m1", cx - 0.2, y_probe, cx + 0.2, y_probe, role, scale)
    half_place(f"{name} source strip", "mcon", cx - 0.15, span[0], cx + 0.15, span[1], role, scale)
    if via_span:
        half_place(f"{name} source strip", "via", cx - 0.15, via_span[0], cx + 0.15, via_span[1],
                   role, scale)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def contact_column(cell, x1, y1, x2, y2, span=None):
    """Licons and li1 up a diffusion strip, mcons and met1 over span (y1, y2)."""
    cx = (x1 + x2) / 2
    box = cuts(cell, "licon", cx - CUT / 2, y1 + 0.05, cx + CUT / 2, y2 - 0.05, CUT, LICON_SP)
    li = rect(cell, "li", box[0], box[1] - 0.1, box[2], box[3] + 0.1)
    low, high = li[1] + 0.02, li[3] - 0.02
    if span:
        low, high = max(low, span[0] + 0.06), min(high, span[1] - 0.06)
    top = cuts(cell, "mcon", box[0], low, box[2], high, CUT, MCON_SP)
    return rect(cell, "m1", cx - 0.115, top[1] - 0.06, cx + 0.115, top[3] + 0.06)


def gate_bar(cell, x1, x2, y, metal=True):
    """Poly bar y..y+BAR_H with licons, li1 and optionally met1 along it."""
    rect(cell, "poly", x1, y, x2, y + BAR_H)
    box = cuts(cell, "licon", x1 + 0.05, y + 0.08, x2 - 0.05, y + 0.08 + CUT, CUT, LICON_SP)
    rect(cell, "npc", box[0] - NPC, box[1] - NPC, box[2] + NPC, box[3] + NPC)
    rect(cell, "li", x1, y, x2, y + BAR_H)
    if metal:
        cuts(cell, "mcon", x1 + 0.06, y + 0.08, x2 - 0.06, y + 0.08 + CUT, CUT, MCON_SP)
        rect(cell, "m1", x1, y, x2, y + BAR_H)


def mos(cell, x0, y0, spec, bar="bottom", bar_metal=True, draw_bar=True, spans=(None, None)):
    """Multi-finger MOSFET, fingers vertical; the diffusion's lower left at x0, y0.

    Even strips are the outer ones. Their met1 covers spans[0], the odd strips'
    spans[1] (whole strips by default). Returns the strips' centres and met1
    boxes, left to right, and the gate bar's y."""
    kind, w, l, nf = spec
    width = nf * l + (nf + 1) * STRIP
    rect(cell, "diff", x0, y0, x0 + width, y0 + w)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - SDM, y0 - SDM, x0 + width + SDM, y0 + w + SDM)
    if kind == "nlvt":
        rect(cell, "lvtn", x0 - LVTN, y0 - LVTN, x0 + width + LVTN, y0 + w + LVTN)

    low_bar = y0 - BAR_GAP - BAR_H
    high_bar = y0 + w + BAR_GAP
    bar_y = {"bottom": low_bar, "top": high_bar, "both": (low_bar, high_bar)}[bar]
    for i in range(nf):
        gx = x0 + STRIP + i * (l + STRIP)
        if bar == "bottom":
            rect(cell, "poly", gx, low_bar, gx + l, y0 + w + ENDCAP)
        elif bar == "top":
            rect(cell, "poly", gx, y0 - ENDCAP, gx + l, high_bar + BAR_H)
        else:
            rect(cell, "poly", gx, low_bar, gx + l, high_bar + BAR_H)
    first = x0 + STRIP
    last = x0 + STRIP + (nf - 1) * (l + STRIP) + l
    extra = max(0.0, (0.5 - (last - first)) / 2)
    if draw_bar and bar != "both":
        gate_bar(cell, first - extra, last + extra, bar_y, bar_metal)

    strips = []
    for i in range(nf + 1):
        sx = x0 + i * (l + STRIP)
        box = contact_column(cell, sx, y0, sx + STRIP, y0 + w, spans[i % 2])
        strips.append((snap(sx + STRIP / 2), box))
    return strips, bar_y


def gate_end(x0, spec):
    """Right-hand end of a device's gate bar."""
    kind, w, l, nf = spec
    return snap(x0 + STRIP + (nf - 1) * (l + STRIP) + l)


def tap(cell, x1, y1, x2, y2, kind, segments=None):
    """Substrate (p) or well (n) tap, contacted to met1 along its length or
    over segments (x ranges) of a horizontal tap."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - SDM, y1 - SDM, x2 + SDM, y2 + SDM)
    if x2 - x1 >= y2 - y1:
        box = cuts(cell, "licon", x1 + 0.12, (y1 + y2 - CUT) / 2, x2 - 0.12, (y1 + y2 + CUT) / 2, CUT, LICON_SP)
        li = rect(cell, "li", box[0] - 0.08, box[1], box[2] + 0.08, box[3])
        if segments:
            for low, high in segments:
                cuts(cell, "mcon", max(low + 0.06, li[0]), li[1], min(high - 0.06, li[2]), li[3],
                     CUT, MCON_SP)
                rect(cell, "m1", low, y1 - 0.045, high, y2 + 0.045)
            return None
        top = cuts(cell, "mcon", li[0] + 0.02, li[1], li[2] - 0.02, li[3], CUT, MCON_SP)
        return rect(cell, "m1", top[0] - 0.06, top[1] - 0.03, top[2] + 0.06, top[3] + 0.03)
    box = cuts(cell, "licon", (x1 + x2 - CUT) / 2, y1 + 0.12, (x1 + x2 + CUT) / 2, y2 - 0.12, CUT, LICON_SP)
    li = rect(cell, "li", box[0], box[1] - 0.08, box[2], box[3] + 0.08)
    top = cuts(cell, "mcon", li[0], li[1] + 0.02, li[2], li[3] - 0.02, CUT, MCON_SP)
    return rect(cell, "m1", top[0] - 0.03, top[1] - 0.06, top[2] + 0.03, top[3] + 0.06)


def mim(cell, cx, cy, side):
    """MIM centred at cx, cy: met3 bottom plate, capm, via3 array, met4 top."""
    h = side / 2
    rect(cell, "m3", cx - h - 0.14, cy - h - 0.14, cx + h + 0.14, cy + h + 0.14)
    rect(cell, "capm", cx - h, cy - h, cx + h, cy + h)
    cuts(cell, "via3", cx - h + 0.2, cy - h + 0.2, cx + h - 0.2, cy + h - 0.2, 0.2, 0.2)
    rect(cell, "m4", cx - h, cy - h, cx + h, cy + h)


# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

HALF     = 13.5             # half a stage, and one bank column
TILE     = 2 * HALF
CHANNEL  = 9.0              # between the two rows of stages
CORE_TOP = 24.5
BANK_Y   = 24.7
SPINE_X  = 6.75             # ring node on met4, centre of a bank column
SPINE_W  = 1.2
T_IN     = 10.3             # met1 trunks of a half stage
T_OUT    = 11.3
T_GATE   = 12.3
LEFT     = -17.0            # edge column
VSS_L    = (-17.0, -14.0)   # met4 straps
VREG_L   = (-13.6, -10.6)
VREG_R   = (55.0, 58.0)
VSS_R    = (58.4, 61.4)
SEL_X    = [-1.0 - 0.9 * bit for bit in range(5)]
LEVEL    = {1: -0.9, 2: -1.7, 3: -2.5, 4: -3.3, 5: -4.1, 6: -4.9}

# device origins in a half stage
FWD_N_XY   = (0.7, 1.6)
LATCH_N_XY = (8.3, 1.6)
LATCH_P_XY = (0.7, 9.68)
FWD_P_XY   = (0.7, 17.05)
NWELL_Y    = 8.2
P_TAP_X    = (2.6, 7.2)     # substrate tap columns beside the pull-downs
N_STRAP_X  = {"forward_n": 0.25, "latch_n": 7.85}

# rails of a half stage: layer, y range, x range
RAILS = {
    "vss":        ("m2", (0.1, 0.7),     (0.0, HALF)),
    "vss_m3":     ("m3", (0.1, 1.2),     (0.0, HALF)),
    "latch_gate": ("m2", (1.0, 1.4),     (7.84, T_GATE + 0.2)),
    "out_n":      ("m2", (3.0, 3.8),     (1.2, T_OUT + 0.2)),
    "vfn":        ("m2", (4.2, 5.6),     (0.2, 2.3)),
    "vfn_m3":     ("m3", (4.2, 5.6),     (0.2, 2.3)),
    "latch_low":  ("m2", (9.065, 9.465), (6.44, T_GATE + 0.2)),
    "latch_out":  ("m2", (9.9, 11.3),    (0.7, T_OUT + 0.3)),
    "vreg":       ("m2", (12.1, 15.5),   (0.0, HALF)),
    "vreg_m3":    ("m3", (12.1, 15.5),   (0.0, HALF)),
    "latch_high": ("m2", (15.895, 16.295), (6.44, T_GATE + 0.2)),
    "fwd_out":    ("m2", (17.25, 18.65),  (0.7, T_OUT + 0.3)),
    "vfp":        ("m2", (19.45, 22.85),  (0.2, HALF)),
    "vfp_m3":     ("m3", (19.45, 22.85),  (0.2, HALF)),
    "well":       ("m2", (23.75, 24.35),  (0.4, HALF)),
    "well_m3":    ("m3", (23.75, 24.35),  (0.0, HALF)),
}
N_TAP_Y   = (8.45, 8.86)    # n-well taps along the inner and outer edges
TOP_TAP_Y = (23.85, 24.26)
DROP_Y    = 17.95


def trunk(cell, x, y1, y2):
    rect(cell, "m1", x - 0.2, y1, x + 0.2, y2)


def extend(cell, strip, y):
    """Carry a strip's met1 up or down to y."""
    cx, box = strip
    rect(cell, "m1", cx - 0.115, min(y, box[1]), cx + 0.115, max(y, box[3]))


def via_column(cell, x, y1, y2):
    """Via1 every 0.4 um up a strip, on one met1 and met2 bar so that the
    pads leave no notch in a narrower strip."""
    y = y1
    while y <= y2 + 1e-6:
        via1(cell, x, y)
        last = y
        y += 0.4
    for layer in ("m1", "m2"):
        rect(cell, layer, x - 0.13, y1 - 0.16, x + 0.13, last + 0.16)


def stack(cell, x, y, bottom):
    """Vias from met1 or met2 up to met4."""
    if bottom == "m1":
        via1(cell, x, y, wide=True)
    via2(cell, x, y)
    via3(cell, x, y)


def via_array(cell, layer, x1, y1, x2, y2):
    """Cuts of one via layer filling a box, inside its metals' enclosures."""
    size, space, inset = {"via": (0.15, 0.17, 0.085), "via2": (0.2, 0.2, 0.085),
                          "via3": (0.2, 0.2, 0.09)}[layer]
    return cuts(cell, layer, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space)


def rail_rows(name, strap):
    """Rows whose met3 rail of this name meets the strap. The top row's vfp
    rail is stage 0's on the left, which comes from the header."""
    if name == "vfp_m3" and strap == VREG_L:
        return (1,)
    return (0, 1)


def core_rail(strap, y1, y2):
    """True where y1..y2 meets a met3 core rail of either row on this strap."""
    names = ("vss_m3",) if strap in (VSS_L, VSS_R) else ("vreg_m3", "vfp_m3", "well_m3")
    for name in names:
        low, high = RAILS[name][1]
        for row in rail_rows(name, strap):
            a, b = sorted((row_y(row, low), row_y(row, high)))
            if y1 < b and y2 > a:
                return True
    return False


def strap_tie(cell, strap, y1, y2, bottom):
    """A rail's end on a met4 strap, with cut arrays from its own metal up.
    A met1 rail that meets a met3 core rail stops on it, whose own via3
    array is there already."""
    x1, x2 = strap[0] + 0.1, strap[1] - 0.1
    layers = ["m1", "m2", "m3", "m4"]
    top = "m3" if bottom == "m1" and core_rail(strap, y1, y2) else "m4"
    for lower, upper, cut in (("m1", "m2", "via"), ("m2", "m3", "via2"), ("m3", "m4", "via3")):
        if layers.index(lower) < layers.index(bottom) or layers.index(upper) > layers.index(top):
            continue
        rect(cell, lower, x1, y1, x2, y2)
        rect(cell, upper, x1, y1, x2, y2)
        via_array(cell, cut, x1, y1, x2, y2)


def band(cell, name, x1=None, x2=None):
    layer, (y1, y2), (a, b) = RAILS[name]
    return rect(cell, layer, a if x1 is None else x1, y1, b if x2 is None else x2, y2)


# ------------------------------------------------------------------------------
# Stage: one half, mirrored for the other side
# ------------------------------------------------------------------------------

def stage_half():
    cell = layout.create_cell("tutrin_ring_half")

    # substrate taps: a strip along the row's edge and a column beside each pull-down
    # Latch-up rules LU.2 and LU.3 of Magic's sky130A tech allow 15 um from any
    # diffusion to its tap. Here no n+ diffusion is more than 2.1 um from a p-tap
    # and no p+ diffusion more than 6.8 um from an n-tap.
    tap(cell, 0.4, 0.195, HALF, 0.605, "p", segments=[(0.4, T_IN - 0.35), (T_OUT + 0.35, HALF)])
    for x in P_TAP_X:
        column = tap(cell, x, 0.605, x + 0.41, 7.6, "p")
        rect(cell, "li", x + 0.12, 0.315, x + 0.29, column[1] + 0.1)
        rect(cell, "m1", column[0], 0.4, column[2], column[1] + 0.1)
    band(cell, "vss")
    band(cell, "vss_m3")
    for low, high in ((0.4, T_IN - 0.35), (T_OUT + 0.35, HALF)):
        via_array(cell, "via", low, 0.15, high, 0.65)
    via_array(cell, "via2", 0.1, 0.1, HALF - 0.1, 0.7)

    # pull-downs, gates contacted at both ends
    # Forward sources go to their own rail (vfn) so that stage 0's can be
    # switched; latch sources go straight to the tap strip.
    fwd_n, (low, high) = mos(cell, *FWD_N_XY, STAGE["forward_n"], bar="both")
    lat_n, (low_l, high_l) = mos(cell, *LATCH_N_XY, STAGE["latch_n"], bar="both")
    strap = N_STRAP_X["forward_n"]
    gate_bar(cell, strap, gate_end(FWD_N_XY[0], STAGE["forward_n"]), low)
    gate_bar(cell, strap, gate_end(FWD_N_XY[0], STAGE["forward_n"]), high)
    rect(cell, "m1", strap, low, strap + 0.3, high + BAR_H)
    rect(cell, "m1", strap, high, T_IN + 0.2, high + BAR_H)
    strap = N_STRAP_X["latch_n"]
    gate_bar(cell, strap, gate_end(LATCH_N_XY[0], STAGE["latch_n"]), low_l, metal=False)
    gate_bar(cell, strap, gate_end(LATCH_N_XY[0], STAGE["latch_n"]), high_l)
    mcon(cell, strap + 0.15, low_l + BAR_H / 2)
    rect(cell, "m1", strap, low_l, strap + 0.3, high_l + BAR_H)
    via1(cell, strap + 0.15, 1.2, wide=True)
    band(cell, "latch_gate")
    via1(cell, T_GATE, 1.2, wide=True)

    for strip in lat_n[0::2]:
        extend(cell, strip, 0.4)
    for strips in (fwd_n, lat_n):
        via_column(cell, strips[1][0], 3.2, 3.6)
    band(cell, "out_n")
    via1(cell, T_OUT, 3.4)
    for strip in fwd_n[0::2]:
        via_column(cell, strip[0], 4.4, 5.4)
    band(cell, "vfn")
    band(cell, "vfn_m3")
    via_array(cell, "via2", 0.2, 4.2, 2.3, 5.6)

    y0 = FWD_N_XY[1]
    strip_places("Forward pull-down", fwd_n[0], y0 + 0.9, (y0, y0 + 6.0), (4.2, 5.6), "forward_n", 0.5)
    half_place("Forward pull-down sources to met3", "via2", 0.2, 4.2, 2.3, 5.6, "forward_n")
    strip_places("Latch pull-down", lat_n[0], 1.2, (y0, y0 + 3.6), None, "latch_n", 0.5)
    half_place("Latch pull-down tap to met2", "via", 0.4, 0.15, T_IN - 0.35, 0.65, "latch_n")
    half_place("Latch pull-down sources to met3", "via2", 0.0, 0.1, HALF, 0.7, "latch_n")

    # n-well, taps along both edges
    rect(cell, "nwell", 0, NWELL_Y, HALF, CORE_TOP)
    tap(cell, 0.4, N_TAP_Y[0], HALF, N_TAP_Y[1], "n", segments=[(0.4, T_IN - 0.35)])
    tap(cell, 0.4, TOP_TAP_Y[0], HALF, TOP_TAP_Y[1], "n", segments=[(0.4, HALF)])
    band(cell, "well")
    band(cell, "well_m3")
    via_array(cell, "via", 0.5, TOP_TAP_Y[0] - 0.045, HALF - 0.1, TOP_TAP_Y[1] + 0.045)
    via_array(cell, "via2", 0.5, 23.75, HALF - 0.1, 24.35)

    # pull-ups, gates contacted at both ends
    # The latch's sources reach the inner well tap over its lower gate bar,
    # which is li1 only for that reason.
    lat_p, (low, high) = mos(cell, *LATCH_P_XY, STAGE["latch_p"], bar="both")
    end = gate_end(LATCH_P_XY[0], STAGE["latch_p"])
    first = LATCH_P_XY[0] + STRIP
    gate_bar(cell, first, end, low, metal=False)
    rect(cell, "li", end, low, 6.8, low + BAR_H)
    mcon(cell, 6.6, low + BAR_H / 2)
    gate_bar(cell, first, end, high)
    rect(cell, "m1", end, high, 6.76, high + BAR_H)
    for y in (low + BAR_H / 2, high + BAR_H / 2):
        via1(cell, 6.6, y, wide=True)
        via1(cell, T_GATE, y, wide=True)
    band(cell, "latch_low")
    band(cell, "latch_high")
    for strip in lat_p[0::2]:
        extend(cell, strip, N_TAP_Y[0] + 0.15)

    latch_high = high
    fwd_p, (low, high) = mos(cell, *FWD_P_XY, STAGE["forward_p"], bar="both")
    # npc of the two facing bars, merged (npc.2)
    rect(cell, "npc", first, latch_high + 0.08 - NPC, end, low + 0.08 + CUT + NPC)
    for y in (low, high):
        gate_bar(cell, first, gate_end(FWD_P_XY[0], STAGE["forward_p"]), y)
        rect(cell, "m1", first, y, T_IN + 0.2, y + BAR_H)

    for strips, drain, source, rails in ((lat_p, 10.1, 12.3, ("latch_out", "vreg")),
                                         (fwd_p, 17.45, 19.65, ("fwd_out", "vfp"))):
        for index, strip in enumerate(strips):
            if index % 2:
                via_column(cell, strip[0], drain, drain + 1.0)
            else:
                via_column(cell, strip[0], source, source + 3.0)
        for rail in rails:
            band(cell, rail)
    band(cell, "vreg_m3")
    band(cell, "vfp_m3")
    via_array(cell, "via2", 0.1, 12.1, HALF - 0.1, 15.5)
    via_array(cell, "via2", 0.3, 19.45, HALF - 0.1, 22.85)
    via1(cell, T_OUT, 10.6)

    for name, strips, (x0, y0), role, rail in (
            ("Latch pull-up", lat_p, LATCH_P_XY, "latch_p", "vreg"),
            ("Forward pull-up", fwd_p, FWD_P_XY, "forward_p", "vfp")):
        _, (bottom, top), (left, right) = RAILS[rail]
        fingers = STAGE[role][3]
        strip_places(name, strips[2], y0 + 0.9, (y0, y0 + 6.0), (bottom, top), role, 2 / fingers)
        half_place(f"{name} sources to met3", "via2", left, bottom, right, top, role)

    # trunks
    trunk(cell, T_IN, 0, high + BAR_H)
    trunk(cell, T_OUT, 0, 18.65)
    trunk(cell, T_GATE, 1.0, 16.3)

    # output on met4, dropped beside the pull-ups
    rect(cell, "m4", SPINE_X - SPINE_W / 2, DROP_Y - 0.6, SPINE_X + SPINE_W / 2, BANK_Y)
    rect(cell, "m4", SPINE_X - SPINE_W / 2, DROP_Y - 0.6, T_OUT + 0.4, DROP_Y + 0.6)
    rect(cell, "m3", T_OUT - 0.4, DROP_Y - 0.6, T_OUT + 0.4, DROP_Y + 0.6)
    via1(cell, T_OUT, DROP_Y)
    via2(cell, T_OUT, DROP_Y)
    via3(cell, T_OUT, DROP_Y)
    return cell


def stage():
    cell = layout.create_cell("tutrin_ring_stage")
    half = stage_half()
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(0, 0)))
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, TILE, 0)))

    # cross-coupling, one track each way
    for y, start, end in ((5.8, T_OUT, TILE - T_GATE), (6.6, TILE - T_OUT, T_GATE)):
        via1(cell, start, y, wide=True)
        via1(cell, end, y, wide=True)
        rect(cell, "m2", min(start, end) - 0.2, y - 0.2, max(start, end) + 0.2, y + 0.2)
    return cell


# ------------------------------------------------------------------------------
# Bank tap: MIM over its switch and pull-up
# ------------------------------------------------------------------------------

def tap_geometry(bit):
    """Select line y and supply rails of a tap cell, and its height."""
    side, finger, fingers, lbias = TAPS[bit]
    y_switch = 1.2
    bar = y_switch + finger + BAR_GAP
    y_pullup = bar + BAR_H + BAR_GAP
    y_ntap = y_pullup + PULLUP_W + 0.35
    nwell_top = y_ntap + 0.41 + 0.2
    height = max(nwell_top + 0.15, 1.3 + side + 0.9)
    height = round(height / 0.05 + 0.499) * 0.05
    return dict(bar=snap(bar), y_pullup=snap(y_pullup), y_ntap=snap(y_ntap),
                nwell_top=snap(nwell_top), height=snap(height))


def tap_cell(bit):
    side, finger, fingers, lbias = TAPS[bit]
    g = tap_geometry(bit)
    cell = layout.create_cell(f"tutrin_ring_tap{bit}")

    # switch to vss, drains inside
    x_switch = snap(SPINE_X - side / 2 + 0.2)
    switch_width = fingers * 0.15 + (fingers + 1) * STRIP
    switch, bar = mos(cell, x_switch, 1.2, ("n", finger, 0.15, fingers), bar="top")
    rect(cell, "m1", 0, bar, HALF, bar + BAR_H)
    rect(cell, "m1", 0, 0.15, HALF, 0.65)
    tap(cell, x_switch, 0.195, x_switch + max(switch_width, 2.0), 0.605, "p")
    for index, strip in enumerate(switch):
        if index % 2:
            via_column(cell, strip[0], 1.5, 1.5 + finger - 0.6)
        else:
            extend(cell, strip, 0.4)

    # pull-up to vreg, gate on the same select line
    rect(cell, "nwell", 0, 1.2 + finger + 0.5, HALF, g["nwell_top"])
    x_pullup = snap(x_switch + switch_width + 0.3)
    pullup, _ = mos(cell, x_pullup, g["y_pullup"], ("p", PULLUP_W, lbias, 1))
    tap(cell, 0.4, g["y_ntap"], HALF - 0.4, g["y_ntap"] + 0.41, "n")
    rect(cell, "m1", 0, g["y_ntap"] - 0.05, HALF, g["y_ntap"] + 0.46)
    extend(cell, pullup[0], g["y_ntap"])
    drain_x = pullup[1][0]
    via1(cell, drain_x, g["y_pullup"] + 0.21)

    # bottom plate x on met2 to a met3 tab below the capacitor
    rect(cell, "m2", x_switch, 0.86, x_switch + switch_width, 1.2 + finger - 0.1)
    rect(cell, "m2", x_switch, 1.5, drain_x + 0.2, 1.9)
    rect(cell, "m2", drain_x - 0.2, 1.5, drain_x + 0.2, g["y_pullup"] + 0.37)
    x_tab = snap(x_switch + switch_width / 2)
    via2(cell, x_tab, 1.05)
    rect(cell, "m3", x_tab - 0.3, 0.75, x_tab + 0.3, 1.3)
    mim(cell, SPINE_X, 1.3 + side / 2, side)
    rect(cell, "m4", SPINE_X - SPINE_W / 2, 0, SPINE_X + SPINE_W / 2, g["height"])
    return cell


# ------------------------------------------------------------------------------
# Select inverter and hold devices
# ------------------------------------------------------------------------------

def inverter():
    cell = layout.create_cell("tutrin_ring_inv")
    n, _ = mos(cell, 0, 0, INV_N, bar="top", draw_bar=False)
    p, bar = mos(cell, 0, 1.25, INV_P)
    rect(cell, "nwell", -0.6, 0.9, 1.8, 6.3)
    tap(cell, -0.3, -1.0, 1.2, -0.59, "p")
    tap(cell, -0.3, 5.65, 1.47, 6.06, "n")
    rect(cell, "m1", -1.0, -1.05, 1.5, -0.54)
    rect(cell, "m1", -1.0, 5.6, 1.5, 6.11)
    extend(cell, n[0], -0.7)
    extend(cell, p[0], 5.7)
    extend(cell, p[2], 5.7)

    # output up to met2, input bar out to the left
    via1(cell, n[1][0], 0.21)
    via1(cell, p[1][0], 2.0)
    rect(cell, "m2", n[1][0] - 0.2, 0.05, n[1][0] + 0.2, 2.2)
    rect(cell, "m1", -0.8, bar, 0.29, bar + BAR_H)
    via1(cell, -0.6, bar + BAR_H / 2, wide=True)
    return cell, n[1][0], bar + BAR_H / 2


def hold():
    cell = layout.create_cell("tutrin_ring_hold")
    spans = ((-7.2, -5.2), (-4.6, -2.2))
    lift, bar = mos(cell, -3.0, -7.2, HOLD_N, bar="bottom", bar_metal=False, spans=spans)
    pull, _ = mos(cell, 3.2, -7.2, HOLD_P, bar="bottom", bar_metal=False, spans=spans)
    rect(cell, "li", gate_end(-3.0, HOLD_N), bar, 3.2 + STRIP, bar + BAR_H)
    rect(cell, "li", -3.6, bar, -3.0 + STRIP, bar + BAR_H)
    mcon(cell, -3.5, bar + BAR_H / 2)
    rect(cell, "m1", -3.8, -7.9, -3.2, -7.3)
    via1(cell, -3.5, -7.6)
    rect(cell, "m2", LEFT, -7.8, -3.2, -7.4)

    # n0 and p0 inside, on the channel tracks
    for strips, level in ((lift, LEVEL[2]), (pull, LEVEL[1])):
        for index, strip in enumerate(strips):
            if index % 2:
                extend(cell, strip, level + 0.16)
                via1(cell, strip[0], level)
            else:
                extend(cell, strip, -8.3)
    rect(cell, "m1", VREG_L[0], -8.6, 2.57, -8.1)
    tap(cell, 3.2, -8.555, 7.01, -8.145, "p")
    rect(cell, "m1", 3.2, -8.6, 7.01, -8.1)
    via1(cell, 5.1, -8.35)
    rect(cell, "m2", 4.9, -CHANNEL - 0.7, 5.3, -8.15)
    return cell, lift[1][0], pull[1][0]


# ------------------------------------------------------------------------------
# Hold switches above the top bank: footer, bleed and its switch, hold
# inverter, header
# ------------------------------------------------------------------------------

# res_high_po_1p41 of 4.6 um, as the kit's generator draws it, centred:
# layer, box (um)
BLEED_RES = [
    ("psdm", (-0.815, -4.49, 0.815, 4.49)), ("rpm", (-0.905, -4.58, 0.905, 4.58)),
    ("poly", (-0.705, -4.38, 0.705, 4.38)), ("npc", (-0.8, -4.475, 0.8, 4.475)),
    ("polyres", (-0.705, -2.3, 0.705, 2.3)),
    ("li", (-0.705, 2.22, 0.705, 4.38)), ("li", (-0.705, -4.38, 0.705, -2.22)),
    ("m1", (-0.655, 2.245, 0.655, 4.35)), ("m1", (-0.655, -4.35, 0.655, -2.245)),
]
BLEED_SLOTS = [(-0.45, -0.26), (0.26, 0.45)]   # licon slots, 2 um long
HOLD_LINE   = (7.0, 7.5)                        # hold on met3 across the block
SWITCH_BANDS = {"vss": (-0.05, 0.46), "vfn0": (1.8, 6.2), "well": (9.455, 9.955),
                "vfp0": (10.85, 12.75), "vreg": (13.4, 16.6)}
SWITCH_TOP = 18.2
HOLD_X = -5.5                                   # met4 hold line
VFP0_X = (-7.6, -6.1)                           # met4 from stage 0's vfp rail
VFN0_X = (-9.6, -8.0)                           # met4 from stage 0's vfn pads
VFN0_Y = (7.2, 8.0)                             # met3 joining those pads


def bleed_resistor(cell, cx, cy):
    for layer, (x1, y1, x2, y2) in BLEED_RES:
        rect(cell, layer, cx + x1, cy + y1, cx + x2, cy + y2)
    for x1, x2 in BLEED_SLOTS:
        for y1, y2 in ((2.3, 4.3), (-4.3, -2.3)):
            rect(cell, "licon", cx + x1, cy + y1, cx + x2, cy + y2)
    for y1, y2 in ((2.31, 4.28), (-4.285, -2.315)):
        cuts(cell, "mcon", cx - 0.625, cy + y1, cx + 0.625, cy + y2, CUT, MCON_SP)


def hold_switches(inv, out_x, in_y):
    """Block drawn with its origin at the bottom of its vss strip; its met3
    bands end at the met4 lines down to stage 0, and ring() runs the supply
    bands out to the straps."""
    cell = layout.create_cell("tutrin_ring_switches")

    # vss strip: substrate tap, met1 to met3
    tap(cell, 0.5, 0.0, 12.0, 0.41, "p", segments=[(0.5, 12.0)])
    rect(cell, "m2", 0.4, -0.05, 12.1, 0.46)
    via_array(cell, "via", 0.5, -0.045, 12.0, 0.455)
    via_array(cell, "via2", 0.4, -0.05, 12.1, 0.46)

    # footer, vfn0 on its drains
    footer, bar = mos(cell, 0.5, 1.0, FOOTER, bar="top")
    for index, strip in enumerate(footer):
        if index % 2:
            via_column(cell, strip[0], 2.0, 6.0)
        else:
            extend(cell, strip, 0.2)
    low, high = SWITCH_BANDS["vfn0"]
    rect(cell, "m2", 0.5, low, 7.83, high)
    rect(cell, "m3", VFN0_X[0], low, 7.83, high)
    via_array(cell, "via2", 0.5, low, 7.83, high)

    # bleed switch and resistor
    switch, switch_bar = mos(cell, 9.0, 1.0, BLEED_SW, bar="top")
    extend(cell, switch[0], 0.2)
    extend(cell, switch[2], 0.2)
    via_column(cell, switch[1][0], 1.3, 1.3)
    rect(cell, "m2", 9.4, 1.1, 14.2, 1.5)
    bleed_resistor(cell, 14.0, 4.58)
    via1(cell, 14.0, 1.3)
    rect(cell, "m1", 13.6, 8.9, 14.4, 9.6)

    # hold inverter, holdb to the footer's gate
    y0 = 1.05
    cell.insert(db.DCellInstArray(inv.cell_index(), db.DTrans(18.0, y0)))
    via1(cell, 18.0, y0 - 0.8, wide=True)
    via2(cell, 18.0, y0 - 0.8)
    rect(cell, "m1", 19.0, y0 + 5.6, 19.4, 9.6)
    rect(cell, "m2", 18.0 + out_x - 0.2, y0 + 2.2, 18.0 + out_x + 0.2, 8.4)
    rect(cell, "m2", 3.8, 8.0, 18.0 + out_x + 0.2, 8.4)
    rect(cell, "m1", 3.8, bar, 4.2, 8.4)
    via1(cell, 4.0, 8.2)

    # hold on met3 to the switch, the inverter and the header
    rect(cell, "m3", HOLD_X - 0.3, HOLD_LINE[0], 17.7, HOLD_LINE[1])
    y = sum(HOLD_LINE) / 2
    rect(cell, "m1", 9.4, switch_bar, 9.8, HOLD_LINE[1])
    via1(cell, 9.6, y, wide=True)
    via2(cell, 9.6, y)
    rect(cell, "m2", 17.2, y0 + in_y, 17.6, HOLD_LINE[1])
    via2(cell, 17.4, y)

    # header, vfp0 on its drains, n-well taps along both edges
    rect(cell, "nwell", -3.6, 9.2, 33.6, SWITCH_TOP)
    tap(cell, -2.5, 9.5, 33.0, 9.91, "n", segments=[(-2.5, 33.0)])
    low, high = SWITCH_BANDS["well"]
    rect(cell, "m2", -2.5, low, 33.0, high)
    via_array(cell, "via", -2.4, low, 32.9, high)
    via_array(cell, "via2", -2.4, low, 32.9, high)
    header, bar = mos(cell, -3.0, 10.78, HEADER, bar="bottom")
    tap(cell, -2.5, 17.2, 33.0, 17.61, "n", segments=[(-2.5, 33.0)])
    rect(cell, "m1", -3.5, bar, -2.71, bar + BAR_H)
    rect(cell, "m1", -3.5, HOLD_LINE[0], -3.1, bar + BAR_H)
    via1(cell, -3.3, y, wide=True)
    via2(cell, -3.3, y)
    for index, strip in enumerate(header):
        if index % 2:
            via_column(cell, strip[0], 11.05, 12.65)
        else:
            via_column(cell, strip[0], 13.6, 16.4)
            extend(cell, strip, 17.3)
    for name, left in (("vfp0", VFP0_X[0]), ("vreg", -3.0)):
        low, high = SWITCH_BANDS[name]
        rect(cell, "m2", -3.0, low, 32.49, high)
        rect(cell, "m3", left, low, 32.49, high)
        via_array(cell, "via2", -3.0, low, 32.49, high)
    return cell


# ------------------------------------------------------------------------------
# Ring: stages 0 and 1 left to right, 2 and 3 below right to left
# ------------------------------------------------------------------------------

def tile_trans(index):
    if index < 2:
        return db.DTrans(TILE * index, 0)
    return db.DTrans(db.DTrans.R180, TILE * (4 - index), -CHANNEL)


def row_y(row, y):
    return y if row == 0 else -CHANNEL - y


def hline(cell, layer, x1, x2, row, y1, y2):
    a, b = row_y(row, y1), row_y(row, y2)
    rect(cell, layer, x1, a, x2, b)
    return min(a, b), max(a, b)


# channel wires: level, stubs as (x, from the top row)
RING_WIRES = {
    "p0": (1, [(T_OUT, True), (TILE + T_IN, True)]),
    "n0": (2, [(TILE - T_OUT, True), (2 * TILE - T_IN, True)]),
    "p1": (3, [(TILE + T_OUT, True), (2 * TILE - T_IN, False)]),
    "n1": (4, [(2 * TILE - T_OUT, True), (TILE + T_IN, False)]),
    "p2": (6, [(2 * TILE - T_OUT, False), (TILE - T_IN, False)]),
    "n2": (5, [(TILE + T_OUT, False), (T_IN, False)]),
    "p3": (3, [(TILE - T_OUT, False), (TILE - T_IN, True)]),
    "n3": (3, [(T_OUT, False), (T_IN, True)]),
}
PHASES = [("p0", "n0"), ("p1", "n1"), ("p2", "n2"), ("p3", "n3")]
INVERTER_Y = [1.35, 8.95, 16.55, -14.2, -21.9]
INVERTER_X = -9.0
PLACES_TOP = [0.0]


def row_devices(row, roles):
    stages = (0, 1) if row == 0 else (2, 3)
    return [f"s{index}_{device}" for index in stages for role in roles
            for device in ROLE_DEVICES[role]]


def rail_places():
    """Straps, core rails and their via3 arrays. Every strap and both ends of
    every rail are rated for the whole current, as a pin may feed one side only."""
    top = PLACES_TOP[0]
    for name, strap, terms in (("vreg strap", VREG_L, ["vreg"]), ("vss strap", VSS_L, ["vss"]),
                               ("vreg strap", VREG_R, ["vreg"]), ("vss strap", VSS_R, ["vss"])):
        place(name.capitalize(), "m4", strap[0] - 0.1, top - 2.5, strap[1] + 0.1, top - 2.5, terms)
    for row in (0, 1):
        hold = ["xmhp"] if row == 1 else []
        for element, rail, straps, terms in (
                ("vss rail", "vss_m3", (VSS_L, VSS_R),
                 row_devices(row, ("forward_n", "latch_n")) + hold),
                ("vreg rail", "vreg_m3", (VREG_L, VREG_R), row_devices(row, ("latch_p",))),
                ("vfp rail", "vfp_m3", (VREG_L, VREG_R), row_devices(row, ("forward_p",)))):
            _, (low, high), _ = RAILS[rail]
            y1, y2 = sorted((row_y(row, low), row_y(row, high)))
            for x, strap in zip((VREG_L[1] + 0.3, VREG_R[0] - 0.3), straps):
                if row in rail_rows(rail, strap):
                    place(f"Core {element}", "m3", x, y1 - 0.1, x, y2 + 0.1, terms)
                    place(f"Core {element} to its strap", "via3", strap[0], y1, strap[1], y2, terms)


def ring():
    cell = layout.create_cell("tutrin_ring")
    stage_cell = stage()
    taps = [tap_cell(bit) for bit in range(5)]
    geometry = [tap_geometry(bit) for bit in range(5)]
    offsets = [BANK_Y]
    for g in geometry:
        offsets.append(snap(offsets[-1] + g["height"]))
    top = offsets[-1]
    bottom = -CHANNEL - top
    PLACES_TOP[:] = [top]
    switch_y = top + 1.0
    inv, out_x, in_y = inverter()
    switches = hold_switches(inv, out_x, in_y)
    cell.insert(db.DCellInstArray(switches.cell_index(), db.DTrans(0, switch_y)))
    for name, straps in (("vss", (VSS_L, VSS_R)), ("well", (VREG_L, VREG_R)),
                         ("vreg", (VREG_L, VREG_R))):
        low, high = SWITCH_BANDS[name]
        rect(cell, "m3", straps[0][0], switch_y + low, straps[1][1], switch_y + high)
        for strap in straps:
            strap_tie(cell, strap, switch_y + low, switch_y + high, "m3")

    # stages and bank; bit 0 only on stages 0 and 2
    for index in range(4):
        trans = tile_trans(index)
        cell.insert(db.DCellInstArray(stage_cell.cell_index(), trans))
        for bit in range(5):
            if bit == 0 and index in (1, 3):
                for x in (SPINE_X, TILE - SPINE_X):
                    box = db.DBox(x - SPINE_W / 2, offsets[0], x + SPINE_W / 2, offsets[1])
                    cell.shapes(LAYER["m4"]).insert(box.transformed(trans))
                continue
            for local in (db.DTrans(0, offsets[bit]), db.DTrans(db.DTrans.M90, TILE, offsets[bit])):
                cell.insert(db.DCellInstArray(taps[bit].cell_index(), trans * local))
        for name, x in zip(PHASES[index], (SPINE_X, TILE - SPINE_X)):
            box = db.DBox(x - SPINE_W / 2, top - 0.6, x + SPINE_W / 2, top).transformed(trans)
            pin(cell, "m4", box.left, box.bottom, box.right, box.top, name)

    # supply straps
    for strap in (VSS_L, VREG_L, VREG_R, VSS_R):
        rect(cell, "m4", strap[0], bottom, strap[1], switch_y + SWITCH_TOP)
    # Supply pins halfway down the straps, level with the channel, so that the
    # common path from a pin to either row of stages is as short as it can be.
    middle = -CHANNEL / 2
    pin(cell, "m4", VREG_L[0], middle - 1, VREG_L[1], middle + 1, "vreg")
    pin(cell, "m4", VSS_L[0], middle - 1, VSS_L[1], middle + 1, "vss")

    # bank rails and select lines, both rows
    for row in (0, 1):
        for bit, g in enumerate(geometry):
            base = offsets[bit]
            y1, y2 = hline(cell, "m1", VSS_L[0], VSS_R[1], row, base + 0.15, base + 0.65)
            strap_tie(cell, VSS_L, y1, y2, "m1")
            strap_tie(cell, VSS_R, y1, y2, "m1")
            y1, y2 = hline(cell, "m1", VREG_L[0], VREG_R[1], row, base + g["y_ntap"] - 0.05,
                           base + g["y_ntap"] + 0.46)
            strap_tie(cell, VREG_L, y1, y2, "m1")
            strap_tie(cell, VREG_R, y1, y2, "m1")
            y1, y2 = hline(cell, "m1", SEL_X[bit] - 0.2, 2 * TILE, row, base + g["bar"],
                           base + g["bar"] + BAR_H)
            stack(cell, SEL_X[bit], (y1 + y2) / 2, "m1")

        # core rails on met3 to the straps of both sides
        # Stage 0's vfp rail stops short of stage 1's and runs left to the header.
        for name, straps in (("vss_m3", (VSS_L, VSS_R)), ("vreg_m3", (VREG_L, VREG_R)),
                             ("vfp_m3", (VREG_L, VREG_R)), ("well_m3", (VREG_L, VREG_R))):
            _, (low, high), _ = RAILS[name]
            if name == "vfp_m3" and row == 0:
                hline(cell, "m3", VFP0_X[0], 1.0, row, low, high)
                y1, y2 = hline(cell, "m3", 2 * TILE - 1.0, VREG_R[1], row, low, high)
            else:
                y1, y2 = hline(cell, "m3", straps[0][0], straps[1][1], row, low, high)
            for strap in straps:
                if row in rail_rows(name, strap):
                    strap_tie(cell, strap, y1, y2, "m3")

    # stage 0's forward sources (vfp0, vfn0) to the header and footer
    _, (low, high), _ = RAILS["vfp_m3"]
    via_array(cell, "via3", VFP0_X[0], low, VFP0_X[1], high)
    rect(cell, "m4", VFP0_X[0], low, VFP0_X[1], switch_y + SWITCH_BANDS["vfp0"][1])
    via_array(cell, "via3", VFP0_X[0], switch_y + SWITCH_BANDS["vfp0"][0], VFP0_X[1],
              switch_y + SWITCH_BANDS["vfp0"][1])
    _, (low, high), (x1, x2) = RAILS["vfn_m3"]
    rect(cell, "m3", x1, high, x2, VFN0_Y[1])
    rect(cell, "m3", TILE - x2, high, TILE - x1, VFN0_Y[1])
    rect(cell, "m3", VFN0_X[0], VFN0_Y[0], TILE - x1, VFN0_Y[1])
    via_array(cell, "via3", VFN0_X[0], VFN0_Y[0], VFN0_X[1], VFN0_Y[1])
    rect(cell, "m4", VFN0_X[0], VFN0_Y[0], VFN0_X[1], switch_y + SWITCH_BANDS["vfn0"][1])
    via_array(cell, "via3", VFN0_X[0], switch_y + SWITCH_BANDS["vfn0"][0], VFN0_X[1],
              switch_y + SWITCH_BANDS["vfn0"][1])

    for name, (x1, x2), device in (("vfp0", VFP0_X, "xmhh"), ("vfn0", VFN0_X, "xmhf")):
        low, high = SWITCH_BANDS[name]
        place(f"Stage 0 {name} line", "m4", x1 - 0.1, top, x2 + 0.1, top, [device])
        place(f"Stage 0 {name} line to the switches", "via3", x1, switch_y + low, x2,
              switch_y + high, [device])
    place("Stage 0 vfp0 line to the core rail", "via3", *VFP0_X[:1], RAILS["vfp_m3"][1][0],
          VFP0_X[1], RAILS["vfp_m3"][1][1], ["xmhh"])
    place("Stage 0 vfn0 line to the core pads", "via3", VFN0_X[0], VFN0_Y[0], VFN0_X[1],
          VFN0_Y[1], ["xmhf"])
    place("Stage 0 vfn0 join", "m3", 13.5, VFN0_Y[0] - 0.1, 13.5, VFN0_Y[1] + 0.1, ["xmhf"])
    x = VREG_L[1] + 0.3
    for name, terms in (("vreg", ["xmhh"]), ("vss", ["xmhf", "xmbl"])):
        low, high = SWITCH_BANDS[name]
        place(f"Hold switch {name} rail", "m3", x, switch_y + low - 0.1, x, switch_y + high + 0.1,
              terms)

    # forward pull-down sources (vfn) of stages 1 to 3 to vss
    _, (pad, _), (x1, x2) = RAILS["vfn_m3"]
    for index in range(1, 4):
        for side, (a, b) in enumerate(((x1, x2), (TILE - x2, TILE - x1))):
            box = db.DBox(a, RAILS["vss_m3"][1][1], b, pad).transformed(tile_trans(index))
            rect(cell, "m3", box.left, box.bottom, box.right, box.top)
            y = (box.bottom + box.top) / 2
            place("Forward pull-down tie to vss", "m3", box.left - 0.1, y, box.right + 0.1, y,
                  [f"s{index}_{ROLE_DEVICES['forward_n'][side]}"])
    rail_places()

    # select lines down the left edge, and their inverters
    for bit, x in enumerate(SEL_X):
        g = geometry[bit]
        y = offsets[bit] + g["bar"] + BAR_H / 2
        rect(cell, "m4", x - 0.25, row_y(1, y) - 0.3, x + 0.25, y + 0.3)
        y0 = INVERTER_Y[bit]
        cell.insert(db.DCellInstArray(inv.cell_index(), db.DTrans(INVERTER_X, y0)))
        rect(cell, "m2", INVERTER_X + out_x - 0.2, y0 + 1.8, x + 0.2, y0 + 2.2)
        stack(cell, x, y0 + 2.0, "m2")
        y_in = y0 + in_y
        rect(cell, "m2", LEFT, y_in - 0.2, INVERTER_X - 0.5, y_in + 0.2)
        pin(cell, "m2", LEFT, y_in - 0.2, LEFT + 0.4, y_in + 0.2, f"b{bit}")
        rect(cell, "m1", VSS_L[0], y0 - 1.05, INVERTER_X - 0.9, y0 - 0.54)
        strap_tie(cell, VSS_L, y0 - 1.05, y0 - 0.54, "m1")
        rect(cell, "m1", VREG_L[0], y0 + 5.6, INVERTER_X - 0.9, y0 + 6.11)
        strap_tie(cell, VREG_L, y0 + 5.6, y0 + 6.11, "m1")

    # hold devices in the channel, hold on the left edge
    # The hold devices' vreg bar is the rail of the inverter below it.
    hold_cell, lift_x, pull_x = hold()
    cell.insert(db.DCellInstArray(hold_cell.cell_index(), db.DTrans(0, 0)))
    pin(cell, "m2", LEFT, -7.8, LEFT + 0.4, -7.4, "hold")
    stack(cell, HOLD_X, -7.6, "m2")
    rect(cell, "m4", HOLD_X - 0.15, -7.6, HOLD_X + 0.15, switch_y + sum(HOLD_LINE) / 2)
    via3(cell, HOLD_X, switch_y + sum(HOLD_LINE) / 2)

    # hold currents: pull-down to vss, follower from vreg
    place("Hold pull-down source bar", "m1", 4.5, -8.7, 4.5, -8.0, ["xmhp"])
    place("Hold pull-down to vss", "via", 4.6, -8.7, 5.6, -8.0, ["xmhp"])
    place("Hold pull-down to vss", "m2", 4.7, -8.9, 5.5, -8.9, ["xmhp"])
    place("Hold follower vreg bar", "m1", -6.0, -8.7, -6.0, -8.0, ["xmhn"])

    for index in range(4):
        for side, half in enumerate((db.DTrans(0, 0), db.DTrans(db.DTrans.M90, TILE, 0))):
            trans = tile_trans(index) * half
            for element, layer, (x1, y1, x2, y2), role, scale in HALF_PLACES:
                a = trans * db.DPoint(x1, y1)
                b = trans * db.DPoint(x2, y2)
                device = ROLE_DEVICES[role][side]
                place(element, layer, min(a.x, b.x), min(a.y, b.y), max(a.x, b.x), max(a.y, b.y),
                      [f"s{index}_{device}"], scale)

    # ring wires across the channel
    ends = {"p0": pull_x, "n0": lift_x}
    for name, (level, stubs) in RING_WIRES.items():
        y = LEVEL[level]
        xs = [x for x, _ in stubs] + ([ends[name]] if name in ends else [])
        rect(cell, "m2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        for x, from_top in stubs:
            if from_top:
                rect(cell, "m1", x - 0.2, y - 0.2, x + 0.2, 0)
            else:
                rect(cell, "m1", x - 0.2, -CHANNEL, x + 0.2, y + 0.2)
            via1(cell, x, y)
    return cell


if __name__ == "__main__":
    ring()
    layout.write(sys.argv[1])
    places = Path(sys.argv[1]).with_suffix(".places.json")
    places.write_text(f'{{"generator": "layout/tutrin_ring.py", "places": {json.dumps(PLACES, indent=1)}}}\n')
