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
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}

METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
CUTS = {  # cut below each metal: layer, size, spacing, enclosure below, enclosure above
    "met1": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met2": ("via", 0.15, 0.17, 0.085, 0.085),
    "met3": ("via2", 0.20, 0.20, 0.085, 0.085),
    "met4": ("via3", 0.20, 0.20, 0.09, 0.09),
    "met5": ("via4", 0.80, 0.80, 0.19, 0.31),
}



def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


# ---- DRAWING FUNCTIONS (um)
def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell, name)).insert(box)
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
    cell.shapes(layer(cell, metal + "_label")).insert(db.DText(name, db.DTrans(centre.x, centre.y)))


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


def mim(cell, x, y, w, l, strip=None):
    """One cap_mim_m3_1, capm from (x, y); a met4 strip across the top plate through via3, at
    height strip (its centre line) or across the middle.

    Returns the met4 strip and the bottom plate's met3 box.
    """
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - 0.3, y - 0.3, x + w + 0.3, y + l + 0.3)
    # Only a strip of met4: Magic counts met4 over capm as met4-to-met3 capacitance, which the
    # top plate screens, so met4 over a whole plate adds ~84 aF/um2 that is not there.
    middle = y + l / 2 if strip is None else strip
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


# ---- OUTPUT
def write(cell):
    """The cell and its children alone, to build/gds/CELL.gds."""
    os.makedirs("build/gds", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    cell.layout().write(f"build/gds/{cell.name}.gds", options)


# ---- PLACEMENT
def port_shape(cell, name):
    """The labelled metal shape of port `name` in cell (not its children): (metal, DBox)."""
    for metal in METALS[1:]:
        for label in cell.shapes(layer(cell, metal + "_label")).each():
            if not label.is_text() or label.text_string != name:
                continue
            point = label.dtext.position()
            probe = db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001)
            for shape in cell.shapes(layer(cell, metal)).each_overlapping(probe):
                return metal, shape.dbbox()
    raise ValueError(f"{cell.name} has no port {name} labelled on metal")


def power_tap(cell, x, y, bottom, top="met5"):
    """Via stack from a supply rail on `bottom` up to a strap on `top`: small pads below met4,
    pads wide enough for via4 on met4 and met5."""
    first = METALS.index(bottom)
    for metal in METALS[first:METALS.index(top) + 1]:
        half = 0.8 if metal in ("met4", "met5") else 0.25
        rect(cell, metal, x - half, y - half, x + half, y + half)
        if metal != bottom:
            cut, size, space, below, above = CUTS[metal]
            rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
