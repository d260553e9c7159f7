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


def ptap_ring(cell, x1, y1, x2, y2, width=0.5):
    """Guard ring of ptap, outer edge (x1, y1, x2, y2)."""
    tap_strip(cell, x1, y1, x1 + width, y2)
    tap_strip(cell, x2 - width, y1, x2, y2)
    tap_strip(cell, x1 + width, y1, x2 - width, y1 + width)
    tap_strip(cell, x1 + width, y2 - width, x2 - width, y2)


def ntap_strip(cell, x1, y1, x2, y2):
    rect(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    return tap_strip(cell, x1, y1, x2, y2, kind="n")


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


# ---- BHIMA_DIVIDER
CF_SIZE = 16.3  # Cf, w = l (um)
UNIT_L = 215.9  # res_high_po_1p41 body, 50.0 kOhm at tt
UNIT_W = 1.41
UNIT_GAP = 0.48
RING = 0.5
TRACK = 0.5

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
    ptap_ring(cell, 0.0, 0.0, ring_right, ring_top, RING)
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
write(divider())
