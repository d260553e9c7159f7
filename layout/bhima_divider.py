import klayout.db as db

from drawing import (
    RES_HEAD, TRACK, mim, new_layout, port, rect, res_high_po, tap_ring, via_stack, write,
)

# ---- BHIMA_DIVIDER
CF_SIZE = 17.0  # Cf, w = l (um)
UNIT_L = 215.9  # res_high_po_1p41 body, 50.0 kOhm at tt
UNIT_W = 1.41
UNIT_GAP = 0.48
RING = 0.5

# Strip order, left to right: dummy, ABBAABBA, dummy (A = R1..R4 above fb, B = R5..R8 below)
ORDER = ["dummy", "XR1", "XR5", "XR6", "XR2", "XR3", "XR7", "XR8", "XR4", "dummy"]


def draw(layout):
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


if __name__ == "__main__":
    layout = new_layout()
    write(draw(layout))
