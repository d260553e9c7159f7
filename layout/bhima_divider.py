import math

import klayout.db as db

from drawing import (
    BAR, RES_HEAD, TRACK, bar_out, hline, mim, mos_row, new_layout, port, rect, res_high_po, tap_ring,
    via1, via_stack, vline, write,
)

# ---- BHIMA_DIVIDER
PIECE_L = 107.565  # res_high_po_1p41 body, two in series make 50.0 kOhm at tt
PIECE_W = 1.41
PIECE_GAP = 0.48
RING = 0.5

# Strip order, left to right: dummy, units ABBAABBA, dummy (A = R1..R4 above fb, B = R5..R8 below).
# Each unit is two pieces side by side, joined at the bottom, so both its ends are at the top.
ORDER = ["dummy", "XR1A", "XR1B", "XR5A", "XR5B", "XR6A", "XR6B", "XR2A", "XR2B",
         "XR3A", "XR3B", "XR7A", "XR7B", "XR8A", "XR8B", "XR4A", "XR4B", "dummy"]

# Lead capacitors, w = l (um). CFB stands at the left edge and CFA at the right, both hung from the
# cell's top. The 5 um between them let each side grow by 2 um with the two still 1 um apart.
CFA_SIZE = 10.57
CFB_SIZE = 12.2
CF_LEFT = 1.5  # CFB's capm left edge, over XR1A's vout riser
CF_RIGHT = 30.34  # CFA's capm right edge: the top's vout finger leaves the plate 0.3 um further on
CF_TOP = 136.63  # capm top edge
STRIP_UP = 1.2  # each top plate's met4 strip, above its capm's bottom edge

# Tap switches, one row above the ring at the right: strips vss fbb fb fa ne inn fb, gates
# XSB4 XSB2 XSF2 XSF4 XSW4 XSW2. Gates taken up ("t") are on g4, those taken down on g4_b.
SWITCH_X = 31.2
SWITCH_Y = 119.6
SWITCH_TAGS = "tbbttb"
RISER = 0.26  # met2 off a strip, between its neighbours' vias
LOW_Y = 118.49  # fbb's track and fb's met1 bridge, between the ring and the lower gate bar
INN_Y = 121.9
# The top brings met3 tracks in from the right onto the g4 and g4_b trunks anywhere from 28 to 58 um
# up, so the divider keeps met3 and met4 out of its right 4 um there.
TRUNK_X = {"g4": 35.6, "g4_b": 34.7}
TRUNK_BOTTOM = 27.5


def draw(layout):
    cell = layout.create_cell("bhima_divider")
    pitch = PIECE_W + PIECE_GAP
    poly_length = PIECE_L + 2 * RES_HEAD

    # RESISTOR ARRAY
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
    link(rows[3], "XR5A", "XR4B")  # fb

    # vss: XR8B's top end and both ends of each dummy to the ring
    ends = [(index["XR8B"], 1), (0, 0), (0, 1), (len(ORDER) - 1, 0), (len(ORDER) - 1, 1)]
    for i, end in ends:
        pad = pads[i][end]
        x = pad.center().x
        if end == 0:
            rect(cell, "met1", x - TRACK / 2, RING / 2, x + TRACK / 2, pad.bottom)
        else:
            rect(cell, "met1", x - TRACK / 2, pad.top, x + TRACK / 2, ring_top - RING / 2)

    # LEAD CAPACITORS: capm (top plates fa, fbb) over one met3 bottom plate on vout
    cfb_x = CF_LEFT
    cfb_y = CF_TOP - CFB_SIZE
    cfa_x = CF_RIGHT - CFA_SIZE
    cfa_y = CF_TOP - CFA_SIZE
    fbb_strip, cfb_plate = mim(cell, cfb_x, cfb_y, CFB_SIZE, CFB_SIZE, cfb_y + STRIP_UP)
    fa_strip, cfa_plate = mim(cell, cfa_x, cfa_y, CFA_SIZE, CFA_SIZE, cfa_y + STRIP_UP)
    rect(cell, "met3", cfb_plate.right - 0.3, min(cfa_plate.bottom, cfb_plate.bottom),
         cfa_plate.left + 0.3, CF_TOP + 0.3)

    # vout: XR1A's top end up on met2 to CFB's bottom plate
    x_vout = centre("XR1A")
    stub("XR1A", rows[0])
    rect(cell, "met2", x_vout - TRACK / 2, rows[0] - TRACK / 2, x_vout + TRACK / 2, cfb_y - 0.5)
    via_stack(cell, x_vout, cfb_y - 0.75, "met2", "met3")
    rect(cell, "met3", x_vout - TRACK / 2, cfb_y - 1.0, x_vout + TRACK / 2, cfb_y)

    # TAP SWITCHES
    row = mos_row(cell, SWITCH_X, SWITCH_Y, 1.0, 0.15, SWITCH_TAGS, "n")
    strips = row["strips"]
    x_vss, x_fbb, x_fb, x_fa, x_ne, x_inn, x_fb2 = strips
    y_via = SWITCH_Y + 0.5
    for x in strips[1:]:
        via1(cell, x, y_via)
    # A lone 0.15 um gate on a bar is narrower than its contact: widen the bar's pad to hold it.
    for i, side in enumerate(SWITCH_TAGS):
        if side in SWITCH_TAGS[max(i - 1, 0):i] + SWITCH_TAGS[i + 1:i + 2]:
            continue
        middle = sum(row["gates"][i]) / 2
        bar = row["bar"][side]
        for name in ("poly", "li1", "met1"):
            rect(cell, name, middle - 0.185, bar - BAR / 2, middle + 0.185, bar + BAR / 2)
    below, above = y_via - 0.05, y_via + 0.05  # risers run 0.16 um past a via for its end enclosure

    # vss: the first strip down to the ring, which is also the switches' substrate tap
    rect(cell, "met1", x_vss - 0.13, ring_top - RING / 2, x_vss + 0.13, SWITCH_Y)

    # fb: XR4B's link row up to the third strip, and the last strip to it by a met1 bridge
    vline(cell, x_fb, rows[3], above, "met2", RISER)
    vline(cell, x_fb2, LOW_Y - 0.05, above, "met2", RISER)
    for x in (x_fb, x_fb2):
        via1(cell, x, LOW_Y)
    hline(cell, x_fb, x_fb2, LOW_Y, "met1", 0.32)

    # ne: its link row runs on under the switch row to the fifth strip
    rect(cell, "met2", centre("XR7A"), rows[2] - TRACK / 2, x_ne + TRACK / 2, rows[2] + TRACK / 2)
    vline(cell, x_ne, rows[2], above, "met2", RISER)

    # fbb: down from the second strip, then left to a met4 tab off CFB's strip
    x_tab = cfb_x + CFB_SIZE - 1.0
    vline(cell, x_fbb, LOW_Y, above, "met2", RISER)
    hline(cell, x_tab, x_fbb, LOW_Y, "met2", 0.3)
    via_stack(cell, x_tab, LOW_Y, "met2", "met4")
    vline(cell, x_tab, LOW_Y, fbb_strip.center().y, "met4", TRACK)

    # fa: up from the fourth strip to a met4 tab off CFA's strip, clear of the top's vout finger
    y_fa = fa_strip.center().y
    vline(cell, x_fa, below, y_fa, "met2", RISER)
    via_stack(cell, x_fa, y_fa, "met2", "met4")
    hline(cell, fa_strip.right - 0.5, x_fa, y_fa, "met4", TRACK)

    # inn: up from the sixth strip and out to a short port at the right edge
    vline(cell, x_inn, below, INN_Y, "met2", RISER)
    hline(cell, x_inn, cell_right - RISER / 2, INN_Y, "met2", RISER)
    inn = rect(cell, "met2", cell_right - 0.7, INN_Y - RISER / 2, cell_right, INN_Y - RISER / 2 + 1.0)

    # g4, g4_b: each gate bar out to a met2 trunk down the right edge
    trunks = {}
    for name, side in (("g4", "t"), ("g4_b", "b")):
        bar = row["bar"][side]
        bar_out(cell, row["gates"][SWITCH_TAGS.rindex(side)][1], TRUNK_X[name], bar)
        trunks[name] = vline(cell, TRUNK_X[name], TRUNK_BOTTOM, bar, "met2", TRACK)

    # PORTS
    # vout on CFA's bottom plate rim above capm, at the cell's top side
    rim = db.DBox(cfa_plate.left, cfa_plate.top - 0.3, cfa_plate.right, cfa_plate.top)
    port(cell, "met3", rim, "vout")
    port(cell, "met2", inn, "inn")
    for name, box in trunks.items():
        port(cell, "met2", db.DBox(box.left, 28.0, box.right, 58.0), name)
    port(cell, "met1", db.DBox(0.0, 0.0, RING, ring_top), "vss")
    return cell


if __name__ == "__main__":
    layout = new_layout()
    write(draw(layout))
