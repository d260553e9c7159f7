import math

import klayout.db as db

from drawing import (
    RES_HEAD, TRACK, mim, new_layout, port, rect, res_high_po, tap_ring, via_stack, write,
)

# ---- BHIMA_DIVIDER
CF_SIZE = 17.0  # Cf, w = l (um)
PIECE_L = 107.565  # res_high_po_1p41 body, two in series make 50.0 kOhm at tt
PIECE_W = 1.41
PIECE_GAP = 0.48
RING = 0.5

# Strip order, left to right: dummy, units ABBAABBA, dummy (A = R1..R4 above fb, B = R5..R8 below).
# Each unit is two pieces side by side, joined at the bottom, so both its ends are at the top.
ORDER = ["dummy", "XR1A", "XR1B", "XR5A", "XR5B", "XR6A", "XR6B", "XR2A", "XR2B",
         "XR3A", "XR3B", "XR7A", "XR7B", "XR8A", "XR8B", "XR4A", "XR4B", "dummy"]


def draw(layout):
    cell = layout.create_cell("bhima_divider")
    pitch = PIECE_W + PIECE_GAP
    poly_length = PIECE_L + 2 * RES_HEAD

    # placement
    x_first = RING + 0.7
    y_poly = RING + 0.7
    pads = [res_high_po(cell, x_first + i * pitch, y_poly, PIECE_L, PIECE_W) for i in range(len(ORDER))]
    x_last = x_first + (len(ORDER) - 1) * pitch + PIECE_W
    y_top = y_poly + poly_length

    # merged implants over the array
    for name, grow in (("rpm", 0.2), ("npc", 0.095)):
        rect(cell, name, x_first - grow, y_poly - grow, x_last + grow, y_top + grow)

    # four track rows above the array
    rows = [y_top + 0.85, y_top + 1.85, y_top + 2.85, y_top + 3.85]
    # The ring's height is rounded up to 10 nm. With its centre off the 5 nm grid, the contacts of
    # its sides snap unevenly and break the cut width and spacing rules.
    ring_top = math.ceil((rows[-1] + TRACK / 2 + 0.6 + RING) * 100 - 1e-6) / 100
    ring_right = x_last + 0.7 + RING
    cell_right = ring_right + 0.125  # the ring's psdm
    tap_ring(cell, 0.0, 0.0, ring_right, ring_top, "p", RING)
    rect(cell, "psdm", -0.125, -0.125, cell_right, ring_top + 0.125)

    index = {name: i for i, name in enumerate(ORDER) if name != "dummy"}

    def centre(name):
        return pads[index[name]][1].center().x

    def stub(name, row):
        """met1 from a piece's top pad to a track row, with the via up to met2."""
        pad = pads[index[name]][1]
        x = pad.center().x
        rect(cell, "met1", x - TRACK / 2, pad.top, x + TRACK / 2, row + TRACK / 2)
        return via_stack(cell, x, row, "met1", "met2")

    def link(row, a, b):
        stub(a, row)
        stub(b, row)
        rect(cell, "met2", centre(a) - TRACK / 2, row - TRACK / 2, centre(b) + TRACK / 2, row + TRACK / 2)

    # unit middles: met1 across the bottom pads of each unit's two pieces
    for unit in range(1, 9):
        first, second = pads[index[f"XR{unit}A"]][0], pads[index[f"XR{unit}B"]][0]
        rect(cell, "met1", first.left, first.bottom, second.right, first.top)

    # series chains
    link(rows[0], "XR5B", "XR6A")  # nd
    link(rows[0], "XR2B", "XR3A")  # nb
    link(rows[0], "XR7B", "XR8A")  # nf
    link(rows[1], "XR1B", "XR2A")  # na
    link(rows[1], "XR3B", "XR4A")  # nc
    link(rows[2], "XR6B", "XR7A")  # ne

    # vss: XR8B's top end and both ends of each dummy to the ring
    ends = [(index["XR8B"], 1), (0, 0), (0, 1), (len(ORDER) - 1, 0), (len(ORDER) - 1, 1)]
    for i, end in ends:
        pad = pads[i][end]
        x = pad.center().x
        if end == 0:
            rect(cell, "met1", x - TRACK / 2, RING / 2, x + TRACK / 2, pad.bottom)
        else:
            rect(cell, "met1", x - TRACK / 2, pad.top, x + TRACK / 2, ring_top - RING / 2)

    # Cf above the ring: capm (top plate) on fb, met3 bottom plate on vout
    cap_x = RING + 1.0
    cap_y = ring_top + 1.5
    plate, bottom_plate = mim(cell, cap_x, cap_y, CF_SIZE, CF_SIZE)

    # vout: XR1A's top end up on met2 to the bottom plate
    x_vout = centre("XR1A")
    stub("XR1A", rows[0])
    rect(cell, "met2", x_vout - TRACK / 2, rows[0] - TRACK / 2, x_vout + TRACK / 2, cap_y - 0.5)
    via_stack(cell, x_vout, cap_y - 0.75, "met2", "met3")
    rect(cell, "met3", x_vout - TRACK / 2, cap_y - 1.0, x_vout + TRACK / 2, cap_y)

    # fb: XR5A and XR4B on the outer track, which runs on to a riser over the ring's right side and
    # up to the top plate on met4. The riser must stay clear of Cf, whose bottom plate is vout, and
    # reaches the cell's right side for the op-amp core placed there.
    x_fb = ring_right - 0.3
    fb_y = cap_y + CF_SIZE / 2
    stub("XR5A", rows[3])
    stub("XR4B", rows[3])
    rect(cell, "met2", centre("XR5A") - TRACK / 2, rows[3] - TRACK / 2, ring_right, rows[3] + TRACK / 2)
    fb = rect(cell, "met2", x_fb - 0.3, rows[3] - TRACK / 2, cell_right, fb_y + 0.3)
    via_stack(cell, x_fb, fb_y, "met2", "met4", 0.6, 0.6)
    rect(cell, "met4", plate.right - 1.0, fb_y - 0.3, x_fb + 0.3, fb_y + 0.3)

    # ports, vout on the bottom plate's rim above capm, at the cell's top side
    rim = db.DBox(bottom_plate.left, bottom_plate.top - 0.3, bottom_plate.right, bottom_plate.top)
    port(cell, "met3", rim, "vout")
    port(cell, "met2", db.DBox(fb.left, ring_top, fb.right, fb.top), "fb")
    port(cell, "met1", db.DBox(0.0, 0.0, RING, ring_top), "vss")
    return cell


if __name__ == "__main__":
    layout = new_layout()
    write(draw(layout))
