import os

import klayout.db as db

# ---- LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),  # poly resistor ID
    "licon": (66, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}

METALS = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {  # cut below each metal: layer, size, spacing, enclosure below, enclosure above
    "met1": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met2": ("via", 0.15, 0.17, 0.085, 0.085),
    "met3": ("via2", 0.20, 0.20, 0.085, 0.085),
    "met4": ("via3", 0.20, 0.20, 0.09, 0.09),
}

layout = db.Layout()
layout.dbu = 0.001


def layer(name):
    return layout.layer(*LAYERS[name])


# ---- DRAWING FUNCTIONS (um)
def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(name)).insert(box)
    return box


def cuts(cell, name, box, size, space, margin):
    """Fill box, less margin on every side, with the largest centred array of square cuts."""
    pitch = size + space
    nx = max(1, int((box.width() - 2 * margin + space) / pitch + 1e-6))
    ny = max(1, int((box.height() - 2 * margin + space) / pitch + 1e-6))
    x0 = box.center().x - (nx * pitch - space) / 2
    y0 = box.center().y - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(cell, name, x, y, x + size, y + size)


def via_stack(cell, x, y, bottom, top, width=0.5, height=0.5):
    """Pads on every metal from bottom to top, centred on (x, y), with their cuts."""
    first, last = METALS.index(bottom), METALS.index(top)
    box = db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, box.left, box.bottom, box.right, box.top)
    for metal in METALS[first + 1:last + 1]:
        cut, size, space, below, above = CUTS[metal]
        cuts(cell, cut, box, size, space, max(below, above))
    return box


def tap_strip(cell, x1, y1, x2, y2, kind="p"):
    """Substrate (ptap) or well (ntap) contact strip up to met1."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    strip = rect(cell, "li1", x1, y1, x2, y2)
    rect(cell, "met1", x1, y1, x2, y2)
    cuts(cell, "licon", strip, 0.17, 0.17, 0.165)
    cuts(cell, "mcon", strip, 0.17, 0.19, 0.165)
    return strip


def tap_ring(cell, x1, y1, x2, y2, kind="p", width=0.5):
    """Guard ring of ptap or ntap, outer edge (x1, y1, x2, y2); an ntap ring needs its n-well drawn."""
    tap_strip(cell, x1, y1, x1 + width, y2, kind)
    tap_strip(cell, x2 - width, y1, x2, y2, kind)
    tap_strip(cell, x1 + width, y1, x2 - width, y1 + width, kind)
    tap_strip(cell, x1 + width, y2 - width, x2 - width, y2, kind)


def port(cell, metal, box, name):
    """Port label on a drawn metal shape."""
    centre = box.center()
    cell.shapes(layer(metal + "_label")).insert(db.DText(name, db.DTrans(centre.x, centre.y)))


RES_HEAD = 2.08  # poly beyond the resistor ID at each end


def res_high_po(cell, x, y, length, width=1.41):
    """One vertical res_high_po unit, poly from (x, y) upwards, returning its end pads on met1.

    The resistor ID (66/13) is drawn exactly length long, which is the l that Magic extracts.
    """
    top = y + length + 2 * RES_HEAD
    rect(cell, "poly", x, y, x + width, top)
    rect(cell, "poly_res", x, y + RES_HEAD, x + width, top - RES_HEAD)
    # rpm at least 1.27 um wide (rpm.1a), so narrow units get a wider implant
    grow = max(0.2, snap((1.27 - width) / 2))
    rect(cell, "rpm", x - grow, y - 0.2, x + width + grow, top + 0.2)
    rect(cell, "psdm", x - grow, y - 0.2, x + width + grow, top + 0.2)
    rect(cell, "npc", x - 0.095, y - 0.095, x + width + 0.095, top + 0.095)

    # end contacts: 0.19 x 2.0 licon slots
    slots = max(1, int((width - 0.16 + 0.52) / 0.71 + 1e-6))
    first = x + (width - (slots * 0.71 - 0.52)) / 2
    pads = []
    for low, high in ((y, y + RES_HEAD), (top - RES_HEAD, top)):
        for i in range(slots):
            left = first + i * 0.71
            rect(cell, "licon", left, low + (0.08 if low == y else 0.0), left + 0.19,
                 high - (0.08 if high == top else 0.0))
        li_low, li_high = (low, high + 0.08) if low == y else (low - 0.08, high)
        rect(cell, "li1", x, li_low, x + width, li_high)
        pad = rect(cell, "met1", x + 0.05, li_low + 0.03, x + width - 0.05, li_high - 0.03)
        cuts(cell, "mcon", db.DBox(pad.left, pad.bottom + 0.03, pad.right, pad.top - 0.03),
             0.17, 0.19, 0.03)
        pads.append(pad)
    return pads[0], pads[1]


def mim(cell, x, y, w, l):
    """One cap_mim_m3_1, capm from (x, y); a met4 strip across the top plate's middle through via3.

    Returns the met4 strip and the bottom plate's met3 box.
    """
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - 0.3, y - 0.3, x + w + 0.3, y + l + 0.3)
    # Only a strip of met4: Magic counts met4 over capm as met4-to-met3 capacitance, which the
    # top plate screens, so met4 over a whole plate adds ~84 aF/um2 that is not there.
    middle = y + l / 2
    plate = rect(cell, "met4", x + 0.195, middle - 0.9, x + w - 0.195, middle + 0.9)
    cuts(cell, "via3", db.DBox(x, middle - 0.9, x + w, middle + 0.9), 0.2, 0.2, 0.3)
    return plate, bottom


SD = 0.29  # source/drain strip between gates
BAR_GAP = 0.4  # diffusion edge to gate bar
BAR = 0.35  # gate bar height
TRACK = 0.5  # met2 track width
TRUNK = 0.6  # met3 trunk width


def gate_bar(cell, spans, yc):
    """Gate bar at yc: poly and li1 over each run of adjacent fingers, met1 along the whole.

    spans: (x1, x2) of the fingers to join, left to right. Between runs only met1 is drawn,
    which keeps the gate's poly over the well short.
    """
    runs = [list(spans[0])]
    for x1, x2 in spans[1:]:
        if x1 - runs[-1][1] < 0.5:
            runs[-1][1] = x2
        else:
            runs.append([x1, x2])
    for x1, x2 in runs:
        poly = rect(cell, "poly", x1, yc - BAR / 2, x2, yc + BAR / 2)
        cuts(cell, "licon", poly, 0.17, 0.17, 0.08)
        rect(cell, "li1", x1, yc - BAR / 2, x2, yc + BAR / 2)
        cuts(cell, "mcon", poly, 0.17, 0.19, 0.06)
    return rect(cell, "met1", runs[0][0], yc - BAR / 2, runs[-1][1], yc + BAR / 2)


def mos_row(cell, x, y, w, l, tags, kind, lvt=False, pad_side="b", taps=None):
    """A row of gate fingers on one diffusion, from (x, y); w is the finger width.

    tags: one letter a finger, "t" or "b" for a gate taken to the bar above or below the row,
    "d" for a dummy, whose gate is tied to its outer strip by a li1 pad on pad_side.
    Every strip gets licon and li1 over the diffusion, and met1 with its mcons either along the
    whole strip or, where taps lists heights, only in short pads there for the buses.
    Returns the strip centres, the gate-bar centre lines and the gate spans.
    """
    n = len(tags)
    length = n * l + (n + 1) * SD
    rect(cell, "diff", x, y, x + length, y + w)
    grow = 0.125
    rect(cell, "psdm" if kind == "p" else "nsdm", x - grow, y - grow, x + length + grow, y + w + grow)
    if lvt:
        rect(cell, "lvtn", x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)

    zone = {"t": y + w + BAR_GAP + BAR / 2, "b": y - BAR_GAP - BAR / 2}
    gates = []
    for i, tag in enumerate(tags):
        gx = x + SD + i * (l + SD)
        low, high = y - 0.13, y + w + 0.13
        if tag == "t" or (tag == "d" and pad_side == "t"):
            high = zone["t"] + BAR / 2
        if tag == "b" or (tag == "d" and pad_side == "b"):
            low = zone["b"] - BAR / 2
        rect(cell, "poly", gx, low, gx + l, high)
        gates.append((gx, gx + l))

    strips = []
    for j in range(n + 1):
        sx = x + SD / 2 + j * (l + SD)
        strips.append(sx)
        li = rect(cell, "li1", sx - 0.085, y - 0.02, sx + 0.085, y + w + 0.02)
        cuts(cell, "licon", db.DBox(sx - 0.085, y, sx + 0.085, y + w), 0.17, 0.17, 0.11)
        if taps is None:
            cuts(cell, "mcon", li, 0.17, 0.19, 0.08)
            rect(cell, "met1", sx - 0.13, y, sx + 0.13, y + w)
        for yt in taps or []:
            pad = rect(cell, "met1", sx - 0.13, yt - 0.3, sx + 0.13, yt + 0.3)
            cuts(cell, "mcon", pad, 0.17, 0.19, 0.06)

    # gate bars and dummy pads, with npc over each zone in use
    used = set()
    for side in ("t", "b"):
        spans = [gates[i] for i, tag in enumerate(tags) if tag == side]
        if spans:
            gate_bar(cell, spans, zone[side])
            used.add(side)
    for i, tag in enumerate(tags):
        if tag != "d":
            continue
        gx1, gx2 = gates[i]
        outer = strips[0] if i == 0 else strips[i + 1]
        yc = zone[pad_side]
        pad = db.DBox(gx1, yc - BAR / 2, gx2, yc + BAR / 2)
        cuts(cell, "licon", pad, 0.17, 0.17, 0.1)
        rect(cell, "li1", min(outer - 0.085, gx1 + 0.1), yc - BAR / 2, max(outer + 0.085, gx2 - 0.1), yc + BAR / 2)
        edge = y + w + 0.02 if pad_side == "t" else y - 0.02
        rect(cell, "li1", outer - 0.085, edge, outer + 0.085, yc)
        used.add(pad_side)
    for side in used:
        rect(cell, "npc", x, zone[side] - BAR / 2 - 0.1, x + length, zone[side] + BAR / 2 + 0.1)
    return {"strips": strips, "bar": zone, "gates": gates}


def via1(cell, x, y):
    """One via between met1 and met2, centred on (x, y)."""
    return rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def bus(cell, xs, yc, x1=None, x2=None):
    """met2 track at yc over the given strips, with a via on each; optionally stretched to x1, x2."""
    for sx in xs:
        via1(cell, sx, yc)
    left = min(xs + ([x1] if x1 is not None else [])) - 0.25
    right = max(xs + ([x2] if x2 is not None else [])) + 0.25
    return rect(cell, "met2", left, yc - TRACK / 2, right, yc + TRACK / 2)


def trunk(cell, x, y1, y2):
    """Vertical met3 trunk from y1 to y2."""
    return rect(cell, "met3", x - TRUNK / 2, min(y1, y2) - TRUNK / 2, x + TRUNK / 2, max(y1, y2) + TRUNK / 2)


def drop(cell, x, y):
    """met2 to met3 via pad on a trunk."""
    via_stack(cell, x, y, "met2", "met3", TRUNK, TRUNK)


def bar_out(cell, bar_x, x, yc):
    """Stretch a gate bar's met1 to x and step up to met2 there."""
    rect(cell, "met1", min(bar_x, x) - 0.25, yc - BAR / 2, max(bar_x, x) + 0.25, yc + BAR / 2)
    via_stack(cell, x, yc, "met1", "met2")


def hline(cell, x1, x2, yc, metal="met2", width=TRACK):
    return rect(cell, metal, min(x1, x2) - width / 2, yc - width / 2, max(x1, x2) + width / 2, yc + width / 2)


def vline(cell, x, y1, y2, metal="met2", width=TRACK):
    return rect(cell, metal, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


# ---- BHIMA_CORE
PAIR_ORDER = ["ABBA", "BAAB"]  # row 1 (upper), row 2
MIRROR_ORDER = "ABBAAB"  # A = XMN1..3 (d1), B = XMN4..6 (o1)

X_S, X_D1, X_INN = 1.0, 2.2, 3.4  # trunks left of the pair
X_VREP, X_O1, X_INP, X_PB = 68.3, 69.5, 70.7, 71.9  # trunks between the stages
X_VOUT = 129.5


def core():
    cell = layout.create_cell("bhima_core")

    # INPUT STAGE, N-WELL: PAIR ROWS AND TAIL
    rect(cell, "nwell", 4.62, 15.02, 68.21, 39.98)
    tap_ring(cell, 4.8, 15.2, 68.03, 39.8, "n")
    # The pair's strips carry met1 only at the bus taps, to keep met1 off the gate edges: every
    # fF on inn (fb) slows the loop's settling.
    pair_x = 6.5
    for order, y0 in zip(PAIR_ORDER, (25.5, 17.2)):
        tags = ["d"] + ["t" if side == "A" else "b" for side in order for _ in range(6)] + ["d"]
        row = mos_row(cell, pair_x, y0, 6, 2, tags, "p", lvt=True, pad_side="t", taps=[y0 + 1, y0 + 3, y0 + 5])
        st = row["strips"]
        source = [st[k] for k in range(1, 26, 2)] + [st[0], st[26]]
        drain = {"A": [], "B": []}
        for k in range(2, 25, 2):
            drain[order[(k - 2) // 6]].append(st[k])
        bus(cell, source, y0 + 1, x1=X_S)
        bus(cell, drain["A"], y0 + 3, x1=X_D1)
        bus(cell, drain["B"], y0 + 5, x2=X_O1)
        drop(cell, X_S, y0 + 1)
        drop(cell, X_D1, y0 + 3)
        drop(cell, X_O1, y0 + 5)
        first_a = row["gates"][tags.index("t")][0]
        bar_out(cell, first_a, 6.0, row["bar"]["t"])
        hline(cell, 6.0, X_INN, row["bar"]["t"])
        drop(cell, X_INN, row["bar"]["t"])
        last_b = row["gates"][len(tags) - 1 - tags[::-1].index("b")][1]
        bar_out(cell, last_b, 66.9, row["bar"]["b"])
        hline(cell, 66.9, X_INP, row["bar"]["b"])
        drop(cell, X_INP, row["bar"]["b"])
    trunk(cell, X_INN, 17.2 + 6 + BAR_GAP + BAR / 2, 25.5 + 6 + BAR_GAP + BAR / 2)
    trunk(cell, X_INP, 17.2 - BAR_GAP - BAR / 2, 25.5 - BAR_GAP - BAR / 2)

    # tail: 20 fingers (XMT1..4), dummies, then XMRP on the dummy's vdd strip
    tail_y = 33.8
    tags = ["d"] + ["t"] * 20 + ["d", "t"]
    tail = mos_row(cell, 9.94, tail_y, 4, 2, tags, "p", lvt=True, pad_side="b")
    st = tail["strips"]
    bus(cell, [st[0]] + [st[k] for k in range(1, 23, 2)] + [st[22]], tail_y + 1, x1=5.05)
    via1(cell, 5.05, tail_y + 1)
    bus(cell, [st[k] for k in range(2, 21, 2)], tail_y + 3, x1=X_S)
    drop(cell, X_S, tail_y + 3)
    bus(cell, [st[23]], tail_y + 2, x2=X_VREP)
    drop(cell, X_VREP, tail_y + 2)
    bar_out(cell, tail["gates"][-1][1], 66.9, tail["bar"]["t"])
    hline(cell, 66.9, X_PB, tail["bar"]["t"])
    drop(cell, X_PB, tail["bar"]["t"])
    trunk(cell, X_S, 18.2, tail_y + 3)

    # MIRROR, PTAP RING
    tap_ring(cell, 11.55, 0.0, 61.3, 14.2, "p")
    mir_y = 2.0
    tags = ["d"] + ["t"] * 12 + ["d"]
    mirror = mos_row(cell, 13.25, mir_y, 10, 3, tags, "n", lvt=True, pad_side="b")
    st = mirror["strips"]
    bus(cell, [st[k] for k in range(1, 14, 2)] + [st[0], st[14]], mir_y + 2, x1=11.8, x2=61.05)
    for x in (11.8, 61.05):
        via1(cell, x, mir_y + 2)
    drain = {"A": [], "B": []}
    for k in range(2, 13, 2):
        drain[MIRROR_ORDER[(k - 2) // 2]].append(st[k])
    bus(cell, drain["A"], mir_y + 5, x1=X_D1)
    bus(cell, drain["B"], mir_y + 8, x2=X_O1)
    drop(cell, X_D1, mir_y + 5)
    drop(cell, X_O1, mir_y + 8)
    bar_out(cell, mirror["gates"][1][0], 12.8, mirror["bar"]["t"])
    hline(cell, 12.8, X_D1, mirror["bar"]["t"])
    drop(cell, X_D1, mirror["bar"]["t"])
    trunk(cell, X_D1, mir_y + 5, 25.5 + 3)

    # SECOND STAGE: PMOS LOAD ROWS IN THEIR OWN N-WELL
    rect(cell, "nwell", 73.62, 15.02, 128.05, 35.98)
    tap_ring(cell, 73.8, 15.2, 127.87, 35.8, "n")
    load_bars = []
    for y0 in (29.8, 23.5, 17.2):
        tags = ["d"] + ["t"] * 20 + ["d"]
        row = mos_row(cell, 75.5, y0, 4, 2, tags, "p", lvt=True, pad_side="b")
        st = row["strips"]
        bus(cell, [st[k] for k in range(1, 22, 2)] + [st[0], st[22]], y0 + 1, x1=74.05)
        via1(cell, 74.05, y0 + 1)
        bus(cell, [st[k] for k in range(2, 21, 2)], y0 + 3, x2=X_VOUT)
        drop(cell, X_VOUT, y0 + 3)
        bar_out(cell, row["gates"][1][0], 75.0, row["bar"]["t"])
        hline(cell, 75.0, X_PB, row["bar"]["t"])
        drop(cell, X_PB, row["bar"]["t"])
        load_bars.append(row["bar"]["t"])
    trunk(cell, X_PB, min(load_bars), tail["bar"]["t"])

    # vdd: the two n-well rings joined under the trunks
    hline(cell, 67.78, 74.05, 15.45)
    for x in (67.78, 74.05):
        via1(cell, x, 15.45)

    # CS STAGE, PTAP RING
    tap_ring(cell, 73.8, 0.0, 105.87, 14.2, "p")
    cs_y = 2.0
    tags = ["d"] + ["t"] * 20 + ["d"]
    cs = mos_row(cell, 75.5, cs_y, 10, 1, tags, "n", lvt=True, pad_side="b")
    st = cs["strips"]
    bus(cell, [st[k] for k in range(1, 22, 2)] + [st[0], st[22]], cs_y + 2, x1=74.05, x2=105.62)
    for x in (74.05, 105.62):
        via1(cell, x, cs_y + 2)
    for yb in (cs_y + 5, cs_y + 8):
        bus(cell, [st[k] for k in range(2, 21, 2)], yb, x2=X_VOUT)
        drop(cell, X_VOUT, yb)
    bar_out(cell, cs["gates"][1][0], 74.8, cs["bar"]["t"])
    hline(cell, 74.8, X_O1, cs["bar"]["t"])
    drop(cell, X_O1, cs["bar"]["t"])

    # vss: the two ptap rings joined
    hline(cell, 61.05, 74.05, 0.25)
    for x in (61.05, 74.05):
        via1(cell, x, 0.25)

    # NULLING RESISTOR: RZA from o1 to n1, RZB from n1 to z
    rza_bottom, rza_top = res_high_po(cell, 70.0, -2.0 - 8.9 - 2 * RES_HEAD, 8.9)
    rzb_bottom, rzb_top = res_high_po(cell, 72.7, -2.0 - 20.2 - 2 * RES_HEAD, 20.2)
    trunk(cell, X_O1, -3.0, 25.5 + 5)
    via_stack(cell, X_O1, -3.0, "met1", "met3", TRUNK, TRUNK)
    hline(cell, X_O1, 70.6, -3.0, "met1")
    vline(cell, 70.65, rza_bottom.center().y, -25.3, "met1")
    hline(cell, 70.65, 73.4, -25.3, "met1")

    # SWITCHES, PARK PATH AND REPLICA
    srz = mos_row(cell, 64.0, -8.0, 4, 0.15, "tt", "n")  # XSRZ: z n1 z, gate fm
    scc = mos_row(cell, 66.5, -8.0, 4, 0.15, "tt", "n")  # XSCC: zb z zb, gate fm_b
    spk = mos_row(cell, 50.0, -22.0, 0.42, 8, "tt", "n")  # XSPK2, XSPK1: vrep zp zb, gate fm
    mrn = mos_row(cell, 52.0, -16.0, 5, 1, "t", "n", lvt=True)  # XMRN: vss vrep, gate vrep

    # z: switch strips, RZB's top end and CCA's top plate
    bus(cell, [srz["strips"][0], srz["strips"][2], scc["strips"][1]], -5.0, x2=73.4)
    vline(cell, 73.4, -5.0, -3.0)
    via_stack(cell, 73.4, -3.0, "met1", "met4", TRUNK, TRUNK)
    hline(cell, 73.4, 76.7, -3.0, "met4", TRUNK)
    vline(cell, 76.7, -3.0, -44.0 + 41.7 / 2, "met4", TRUNK)

    # n1: XSRZ's middle strip down to RZA's bottom end
    bus(cell, [srz["strips"][1]], -7.0)
    vline(cell, srz["strips"][1], -7.0, -14.0)
    hline(cell, srz["strips"][1], 70.7, -14.0)
    via1(cell, 70.7, -14.0)

    # zb: XSCC's outer strips, XSPK1, CCB's top plate on met4
    x_zb = spk["strips"][2]
    bus(cell, [scc["strips"][0], scc["strips"][2]], -7.0, x1=x_zb)
    via_stack(cell, x_zb, -21.79, "met1", "met3", TRUNK, TRUNK)
    drop(cell, x_zb, -7.0)
    trunk(cell, x_zb, -21.79, -0.9)
    via_stack(cell, x_zb, -0.9, "met3", "met4", TRUNK, TRUNK)
    hline(cell, x_zb, 44.3, -0.9, "met4", TRUNK)
    vline(cell, 44.3, -0.9, -37.3 + 35.0 / 2, "met4", TRUNK)

    # vrep: replica strip, XMRN's drain and gate, XSPK2
    x_mrn = mrn["strips"][1]
    rect(cell, "met1", x_mrn - 0.13, -11.0, x_mrn + 0.13, mrn["bar"]["t"])
    rect(cell, "met1", mrn["gates"][0][1] - 0.3, mrn["bar"]["t"] - BAR / 2, x_mrn + 0.13, mrn["bar"]["t"] + BAR / 2)
    bus(cell, [x_mrn], -15.5)
    vline(cell, x_mrn, -15.5, -23.5)
    bus(cell, [spk["strips"][0]], -21.79)
    vline(cell, spk["strips"][0], -21.79, -23.5)
    hline(cell, spk["strips"][0], X_VREP, -23.5)
    drop(cell, X_VREP, -23.5)
    trunk(cell, X_VREP, -23.5, tail_y + 2)

    # vss: ptap strips round the switch area, up to the mirror's ring
    tap_strip(cell, 49.0, -25.0, 49.5, 0.0)
    tap_strip(cell, 49.5, -25.0, 67.0, -24.5)
    hline(cell, 49.25, mrn["strips"][0], -15.5, "met1", 0.4)

    # fm: XSRZ's and the park devices' gates; fm_b: XSCC's gate
    via_stack(cell, srz["strips"][1], srz["bar"]["t"], "met1", "met2")
    hline(cell, srz["strips"][1], 48.0, srz["bar"]["t"])
    fm = vline(cell, 48.0, srz["bar"]["t"], spk["bar"]["t"])
    hline(cell, 48.0, 50.6, spk["bar"]["t"])
    via_stack(cell, 50.6, spk["bar"]["t"], "met1", "met2")
    via_stack(cell, scc["strips"][1], scc["bar"]["t"], "met1", "met2")
    fm_b = vline(cell, scc["strips"][1], scc["bar"]["t"], -1.5)

    # MILLER CAPACITORS: top plates z (CCA) and zb (CCB), bottom plates on vout
    mim(cell, 76.0, -44.0, 41.7, 41.7)
    mim(cell, 10.0, -37.3, 35.0, 35.0)
    rect(cell, "met3", 45.0, -37.0, 76.0, -27.0)
    rect(cell, "met3", 117.5, -3.3, X_VOUT + TRUNK / 2, -2.3)
    vout = trunk(cell, X_VOUT, -3.0, cs_y + 5)
    trunk(cell, X_VOUT, cs_y + 5, 29.8 + 3)

    # PORTS
    port(cell, "met1", db.DBox(4.8, 15.2, 5.3, 39.8), "vdd")
    port(cell, "met1", db.DBox(11.55, 0.0, 12.05, 14.2), "vss")
    port(cell, "met3", db.DBox(X_INN - 0.3, 24.0, X_INN + 0.3, 32.0), "inn")
    port(cell, "met3", db.DBox(X_INP - 0.3, 17.0, X_INP + 0.3, 24.8), "inp")
    port(cell, "met3", db.DBox(X_PB - 0.3, 23.0, X_PB + 0.3, 37.0), "pbias")
    port(cell, "met3", vout, "vout")
    port(cell, "met2", fm, "fm")
    port(cell, "met2", fm_b, "fm_b")
    return cell


# ---- BHIMA_DIVIDER
CF_SIZE = 17.0  # Cf, w = l (um)
UNIT_L = 215.9  # res_high_po_1p41 body, 50.0 kOhm at tt
UNIT_W = 1.41
UNIT_GAP = 0.48
RING = 0.5

# Strip order, left to right: dummy, ABBAABBA, dummy (A = R1..R4 above fb, B = R5..R8 below)
ORDER = ["dummy", "XR1", "XR5", "XR6", "XR2", "XR3", "XR7", "XR8", "XR4", "dummy"]


def divider():
    cell = layout.create_cell("bhima_divider")
    pitch = UNIT_W + UNIT_GAP
    poly_length = UNIT_L + 2 * RES_HEAD

    # placement
    x_first = RING + 0.7
    y_poly = RING + 2.7
    pads = [res_high_po(cell, x_first + i * pitch, y_poly, UNIT_L, UNIT_W) for i in range(len(ORDER))]
    x_last = x_first + (len(ORDER) - 1) * pitch + UNIT_W
    y_top = y_poly + poly_length

    # merged implants over the array
    for name, grow in (("rpm", 0.2), ("npc", 0.095)):
        rect(cell, name, x_first - grow, y_poly - grow, x_last + grow, y_top + grow)

    # track rows: two below the array, three above
    rows_below = [y_poly - 1.85, y_poly - 0.85]
    rows_above = [y_top + 0.85, y_top + 1.85, y_top + 2.85]
    ring_top = rows_above[-1] + TRACK / 2 + 0.6 + RING
    ring_right = x_last + 0.7 + RING
    tap_ring(cell, 0.0, 0.0, ring_right, ring_top, "p", RING)
    rect(cell, "psdm", -0.125, -0.125, ring_right + 0.125, ring_top + 0.125)

    def centre(index):
        return pads[index][0].center().x

    def stub(index, end, row):
        """met1 from a unit's end pad to a track row, with the via up to met2."""
        pad = pads[index][0 if end == "bottom" else 1]
        x = pad.center().x
        if end == "bottom":
            rect(cell, "met1", x - TRACK / 2, row - TRACK / 2, x + TRACK / 2, pad.bottom)
        else:
            rect(cell, "met1", x - TRACK / 2, pad.top, x + TRACK / 2, row + TRACK / 2)
        return via_stack(cell, x, row, "met1", "met2")

    def track(row, a, b):
        rect(cell, "met2", centre(a) - TRACK / 2, row - TRACK / 2, centre(b) + TRACK / 2, row + TRACK / 2)

    def link(end, row, a, b):
        stub(a, end, row)
        stub(b, end, row)
        track(row, a, b)

    index = {name: i for i, name in enumerate(ORDER) if name != "dummy"}

    # series chains
    link("bottom", rows_below[1], index["XR1"], index["XR2"])  # na
    link("top", rows_above[0], index["XR2"], index["XR3"])  # nb
    link("bottom", rows_below[1], index["XR3"], index["XR4"])  # nc
    link("bottom", rows_below[0], index["XR5"], index["XR6"])  # nd
    link("top", rows_above[1], index["XR6"], index["XR7"])  # ne
    link("bottom", rows_below[0], index["XR7"], index["XR8"])  # nf

    # vss: XR8's top end and both ends of each dummy to the ring
    for i, end in [(index["XR8"], "top"), (0, "bottom"), (0, "top"),
                   (len(ORDER) - 1, "bottom"), (len(ORDER) - 1, "top")]:
        pad = pads[i][0 if end == "bottom" else 1]
        x = pad.center().x
        if end == "bottom":
            rect(cell, "met1", x - TRACK / 2, RING / 2, x + TRACK / 2, pad.bottom)
        else:
            rect(cell, "met1", x - TRACK / 2, pad.top, x + TRACK / 2, ring_top - RING / 2)

    # Cf above the ring: capm (top plate) on fb, met3 bottom plate on vout
    cap_x = RING + 1.0
    cap_y = ring_top + 1.5
    plate, _ = mim(cell, cap_x, cap_y, CF_SIZE, CF_SIZE)

    # vout: XR1's top end up on met2 to the bottom plate
    x_vout = centre(index["XR1"])
    stub(index["XR1"], "top", rows_above[2])
    vout = rect(cell, "met2", x_vout - TRACK / 2, rows_above[2] - TRACK / 2, x_vout + TRACK / 2, cap_y - 0.5)
    via_stack(cell, x_vout, cap_y - 0.75, "met2", "met3")
    rect(cell, "met3", x_vout - TRACK / 2, cap_y - 1.0, x_vout + TRACK / 2, cap_y)

    # fb: XR5 and XR4 on the outer track, which runs on to a riser over the ring's right side and
    # up to the top plate on met4. The riser must stay clear of Cf, whose bottom plate is vout.
    x_fb = ring_right - RING / 2
    fb_y = cap_y + CF_SIZE / 2
    stub(index["XR5"], "top", rows_above[2])
    stub(index["XR4"], "top", rows_above[2])
    rect(cell, "met2", centre(index["XR5"]) - TRACK / 2, rows_above[2] - TRACK / 2, x_fb + TRACK / 2,
         rows_above[2] + TRACK / 2)
    fb = rect(cell, "met2", x_fb - TRACK / 2, rows_above[2] - TRACK / 2, x_fb + TRACK / 2, fb_y + TRACK / 2)
    via_stack(cell, x_fb, fb_y, "met2", "met4", 0.6, 0.6)
    rect(cell, "met4", plate.right - 1.0, fb_y - 0.3, x_fb + 0.3, fb_y + 0.3)

    # ports
    port(cell, "met2", db.DBox(vout.left, ring_top, vout.right, cap_y - 0.5), "vout")
    port(cell, "met2", db.DBox(fb.left, ring_top, fb.right, cap_y - 0.5), "fb")
    port(cell, "met1", db.DBox(0.0, 0.0, RING, ring_top), "vss")
    return cell


# ---- OUTPUT
def write(cell):
    """The cell and its children alone, to build/gds/CELL.gds."""
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(f"build/gds/{cell.name}.gds", options)


os.makedirs("build/gds", exist_ok=True)
write(core())
write(divider())
