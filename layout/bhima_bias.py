import klayout.db as db

from drawing import (
    BAR, SD, TRACK, TRUNK, bus, drop, hline, mos_row, new_layout, port, rect, res_high_po, tap_strip,
    via_stack, vline, write,
)

# ---- BHIMA_BIAS
RING = 0.5
RAIL = 2.0  # vss and vdd rails, wide enough for a via stack from above
WIRE = 0.3
WELL = 0.18
RIGHT = 85.6  # outer edge of the ptap ring and of the n-well's ntap ring
TOP = 41.875  # n-well top; the cell is moved up by the rail's implant (0.125) at the end

# NMOS array: rows A1 (bottom), B, A2 share their gate bars; every gate is ng
UNIT_L = 4.0
PITCH = UNIT_L + SD
X_B = 1.2
X_A = X_B + 2 * PITCH
Y_A1, Y_B, Y_A2 = 3.2, 8.35, 13.5
Y_RING_TOP = 18.8

# Strip nets of the A rows, dummy outer strips included: drains at the odd inner strips, vss between.
# MN1 (ng) sits at the centre of both rows; the three MOL units sit at row ends.
A1_DRAINS = ["pdio", "pdio", None, "nsw", None, "nsw", None, "ng", None, "nsw", None, "nsw", None, "pdio", "pdio"]
A2_DRAINS = ["pdio", "pdio", None, "nsw", None, "nsw", None, "ng", None, "nsw", None, "nsw", None, "nsw", "nsw"]

# trunks (met3)
X_NR, X_PDIO, X_NSW, X_PG, X_NG = 2.2, 41.6, 42.8, 78.0, 79.2

# resistor rows (horizontal), counted from the bottom: dummy, R1..R8, dummy, filter pieces
RES_W = 0.69
RES_GAP = 0.48
RES_L = 36.0
FILTER_L = 177.0 / 5
X_RES = 1.2
Y_RES = 20.1

# n-well band
Y_WELL_RING = 26.0
Y_INV_N = 24.0  # start-up inverters: N row, shared gate bar, P row above
Y_U2, Y_U1 = 29.1, 31.3  # XMPU rows
Y_P = 34.6  # PMOS row: switch, pbias diode, core mirror
Y_VDD = 39.69


def resistors(layout):
    """The resistor rows, drawn upright in a child cell; the caller turns it on its side.

    Returns the cell and each row's (bottom, top) end pads in the child's coordinates.
    """
    child = layout.create_cell("bhima_bias_res")
    pitch = RES_W + RES_GAP
    lengths = [RES_L] * 10 + [FILTER_L] * 5
    pads = []
    for i, length in enumerate(lengths):
        offset = RES_L - length  # filter pieces share the rows' top (left) end
        pads.append(res_high_po(child, i * pitch, offset, length, RES_W))
    right = (len(lengths) - 1) * pitch + RES_W
    for name, grow in (("rpm", 0.29), ("npc", 0.095)):
        rect(child, name, -grow, -grow, right + grow, RES_L + 4.16 + grow)
    return child, pads


def strip_to_trunk(cell, x, trunk_x, y):
    """A device strip's met1 up to met2 at y, along to a met3 trunk, and down onto it."""
    via_stack(cell, x, y, "met1", "met2")
    hline(cell, x, trunk_x, y)
    drop(cell, trunk_x, y)


def draw(layout):
    cell = layout.create_cell("bhima_bias")

    # ---- NMOS ARRAY IN ITS PTAP RING
    vss = tap_strip(cell, 0.0, 0.0, RIGHT, RAIL)
    tap_strip(cell, 0.0, RAIL, RING, Y_RING_TOP + RING)
    tap_strip(cell, RIGHT - RING, RAIL, RIGHT, Y_RING_TOP + RING)
    tap_strip(cell, RING, Y_RING_TOP, RIGHT - RING, Y_RING_TOP + RING)

    a1 = mos_row(cell, X_A, Y_A1, 4, UNIT_L, "d" + "t" * 12 + "d", "n", pad_side="b")
    row_b = mos_row(cell, X_B, Y_B, 4, UNIT_L, "d" + "b" * 16 + "d", "n", pad_side="b")
    a2 = mos_row(cell, X_A, Y_A2, 4, UNIT_L, "d" + "b" * 12 + "d", "n", pad_side="t")

    for row, y0, nets, rail_y in ((a1, Y_A1, A1_DRAINS, RAIL), (a2, Y_A2, A2_DRAINS, Y_RING_TOP)):
        strips = row["strips"]
        edge = y0 if rail_y < y0 else y0 + 4
        for x, net in zip(strips, nets):
            if net is None:
                rect(cell, "met1", x - 0.13, min(edge, rail_y), x + 0.13, max(edge, rail_y))
        # MN1's drain strip onto its own gate bar
        x_mn1 = strips[nets.index("ng")]
        bar = row["bar"]["t"] if row is a1 else row["bar"]["b"]
        rect(cell, "met1", x_mn1 - 0.13, min(edge_far(y0, row is a1), bar), x_mn1 + 0.13,
             max(edge_far(y0, row is a1), bar))
        pdio = [x for x, net in zip(strips, nets) if net == "pdio"]
        nsw = [x for x, net in zip(strips, nets) if net == "nsw"]
        bus(cell, pdio, y0 + 1, x2=X_PDIO)
        bus(cell, nsw, y0 + 3, x2=X_NSW)
        drop(cell, X_PDIO, y0 + 1)
        drop(cell, X_NSW, y0 + 3)

    # B row: MN2, sources on nr, drains on pg
    strips = row_b["strips"]
    bus(cell, strips[0::2][:1] + strips[1::2] + strips[-1:], Y_B + 1, x1=X_NR)
    bus(cell, strips[2:-1:2], Y_B + 3, x2=X_PG)
    drop(cell, X_NR, Y_B + 1)
    drop(cell, X_PG, Y_B + 3)

    # ng: both gate bars to the ng trunk
    for x, y in ((72.0, row_b["bar"]["b"]), (64.0, a2["bar"]["b"])):
        via_stack(cell, x, y, "met1", "met2")
        hline(cell, x, X_NG, y)
        drop(cell, X_NG, y)

    # ---- RESISTORS
    # Core string R1..R8 (rows 1-8) between two dummies, then the filter pieces (rows 10-14), all
    # 0.69 um wide, laid on their side: the child's bottom end is the right end here.
    # XRF is five series pieces of l=35.4, which LVS merges into its l=177. Their four extra heads
    # add about 2.1 kOhm (2.5%) to the 83.9 kOhm that the schematic simulates.
    child, pads = resistors(layout)
    turn = db.DCplxTrans(1, 90, False, X_RES + RES_L + 4.16, Y_RES)
    cell.insert(db.DCellInstArray(child.cell_index(), turn))
    right = [turn * bottom for bottom, _ in pads]
    left = [turn * top for _, top in pads]

    def bridge(first, second):
        y1 = min(first.bottom, second.bottom)
        y2 = max(first.top, second.top)
        rect(cell, "met1", first.left + 0.3, y1, first.right - 0.3, y2)

    for i in (1, 3, 5, 7, 10, 12):
        bridge(right[i], right[i + 1])
    for i in (2, 4, 6, 11, 13):
        bridge(left[i], left[i + 1])

    # vss: R8's left end and both ends of each dummy, on met1 lines beside the rows
    x_left, x_right = 0.4, 41.95
    vline(cell, x_left, Y_RING_TOP + RING / 2, left[9].center().y, "met1", WIRE)
    vline(cell, x_right, Y_RING_TOP + RING / 2, right[9].center().y, "met1", WIRE)
    for i in (0, 8, 9):
        hline(cell, x_left, left[i].left + 0.3, left[i].center().y, "met1", WIRE)
    for i in (0, 9):
        hline(cell, right[i].right - 0.3, x_right, right[i].center().y, "met1", WIRE)

    # nr: R1's left end down to the B row
    y_r1 = left[1].center().y
    via_stack(cell, X_NR, y_r1, "met1", "met3", TRUNK, TRUNK)
    vline(cell, X_NR, Y_B + 1, y_r1, "met3", TRUNK)

    # pdio into the filter's top piece; pbias out of its bottom piece's left end
    x_in = right[14].left + 0.5
    y_in = right[14].center().y
    via_stack(cell, x_in, y_in, "met1", "met3")
    hline(cell, x_in, X_PDIO, y_in, "met3", TRUNK)
    x_pbias = 6.5
    y_out = left[10].center().y
    via_stack(cell, left[10].left + 0.6, y_out, "met1", "met2")
    hline(cell, left[10].left + 0.6, x_pbias, y_out)
    pbias = vline(cell, x_pbias, y_out, TOP - TRACK / 2)

    # ---- SWITCH NMOS AND START-UP NMOS (above the array's ring)
    swn = mos_row(cell, 43.4, 21.2, 2, 0.5, "t", "n")  # XMSWN: pdio, gate fm, nsw
    x_swn_pdio, x_swn_nsw = swn["strips"]
    strip_to_trunk(cell, x_swn_pdio, X_PDIO, 22.7)
    strip_to_trunk(cell, x_swn_nsw, X_NSW, 21.7)
    x_fm = 40.8
    y_fm = swn["bar"]["t"]
    x_gate = sum(swn["gates"][0]) / 2
    via_stack(cell, x_gate, y_fm, "met1", "met2")
    hline(cell, x_gate, x_fm, y_fm, "met2", WIRE)
    fm = vline(cell, x_fm, y_fm, TOP - WIRE / 2, "met2", WIRE)

    # XMSD: 8 units of the array's finger, gate ng, drains on sd
    msd = mos_row(cell, 45.6, 20.2, 4, UNIT_L, "t" * 8, "n")
    strips = msd["strips"]
    for x in strips[0::2]:
        rect(cell, "met1", x - 0.13, Y_RING_TOP + RING, x + 0.13, 20.2)
    y_sd = 23.2
    x_sd_up = 45.145
    x_inv1_gate = 81.39
    bus(cell, strips[1::2], y_sd, x1=x_sd_up, x2=x_inv1_gate)
    via_stack(cell, X_NG, msd["bar"]["t"], "met1", "met3", TRUNK, TRUNK)

    # start-up inverters: one column each, N below and P above on one gate bar
    inverters = []
    for x in (80.6, 82.9):
        n = mos_row(cell, x, Y_INV_N, 0.42, 1, "t", "n")
        p = mos_row(cell, x, Y_INV_N + 0.42 + 2 * (0.4 + BAR / 2), 0.42, 1, "b", "p", lvt=True)
        inverters.append((n, p))
        x_l, x_r = n["strips"]
        rect(cell, "met1", x_l - 0.13, Y_RING_TOP + RING, x_l + 0.13, Y_INV_N)  # vss
        y_p = Y_INV_N + 0.42 + 2 * (0.4 + BAR / 2)
        rect(cell, "met1", x_l - 0.13, y_p + 0.42, x_l + 0.13, 26.9)  # vdd
        via_stack(cell, x_r, Y_INV_N + 0.21, "met1", "met2")
        via_stack(cell, x_r, y_p + 0.21, "met1", "met2")
        vline(cell, x_r, Y_INV_N + 0.21, y_p + 0.21, "met2", WIRE)
        via_stack(cell, sum(n["gates"][0]) / 2, n["bar"]["t"], "met1", "met2")
    hline(cell, 80.745, RIGHT - RING / 2, 26.75, "met1", WIRE)

    # implants joined where the columns sit closer than their spacing rules
    n_last, p_last = inverters[-1]
    x_end = n_last["strips"][1] + 0.145
    rect(cell, "nsdm", 79.0, 20.075, x_end + 0.125, Y_INV_N + 0.42 + 0.125)
    rect(cell, "lvtn", 80.6 - 0.18, p_last["bar"]["b"] + 0.575 - 0.18, x_end + 0.18,
         p_last["bar"]["b"] + 0.575 + 0.6)
    y_inv_bar = inverters[0][0]["bar"]["t"]
    vline(cell, x_inv1_gate, y_sd, y_inv_bar, "met2", WIRE)  # sd
    hline(cell, inverters[0][0]["strips"][1], sum(inverters[1][0]["gates"][0]) / 2, y_inv_bar,
          "met2", WIRE)  # sdb

    # XMSU: pg, gate su, ng
    msu = mos_row(cell, 83.5, 20.4, 2, 0.5, "t", "n")
    x_su_pg, x_su_ng = msu["strips"]
    strip_to_trunk(cell, x_su_pg, X_PG, 20.9)
    strip_to_trunk(cell, x_su_ng, X_NG, 21.9)
    x_su = sum(msu["gates"][0]) / 2
    via_stack(cell, x_su, msu["bar"]["t"], "met1", "met2")
    vline(cell, x_su, msu["bar"]["t"], Y_INV_N + 0.21, "met2", WIRE)

    # ---- N-WELL: START-UP PULL-UP, SWITCH PMOS, PBIAS DIODE, CORE MIRROR
    rect(cell, "nwell", 43.6 - WELL, 25.39, RIGHT + WELL, TOP)
    vdd = tap_strip(cell, 43.6, Y_VDD, RIGHT, Y_VDD + RAIL, "n")
    tap_strip(cell, 43.6, Y_WELL_RING, 43.6 + RING, Y_VDD, "n")
    tap_strip(cell, RIGHT - RING, 26.4, RIGHT, Y_VDD, "n")
    tap_strip(cell, 43.6 + RING, Y_WELL_RING, 79.9, Y_WELL_RING + RING, "n")
    rail = rect(cell, "met1", 0.0, Y_VDD, 43.6, Y_VDD + RAIL)

    # XMPU1..4: two rows of two l=16 fingers, vdd at U1's left end, sd at U2's left end
    u1 = mos_row(cell, 45.0, Y_U1, 0.42, 16, "tt", "p")
    u2 = mos_row(cell, 45.0, Y_U2, 0.42, 16, "bb", "p")
    hline(cell, 43.85, u1["strips"][0], Y_U1 + 0.21, "met1", WIRE)
    vline(cell, u1["strips"][2], Y_U2 + 0.42, Y_U1, "met1", 0.26)  # sd2
    for row, side in ((u1, "t"), (u2, "b")):
        y = row["bar"][side]
        rect(cell, "met1", row["gates"][1][1] - 0.3, y - BAR / 2, X_NG + 0.3, y + BAR / 2)
        via_stack(cell, X_NG, y, "met1", "met3", TRUNK, TRUNK)
    via_stack(cell, x_sd_up, Y_U2 + 0.21, "met1", "met2")
    vline(cell, x_sd_up, y_sd, Y_U2 + 0.21, "met2", WIRE)

    swp = mos_row(cell, 44.6, Y_P, 4, 0.5, "t", "p", lvt=True)  # XMSWP: nsw, gate fm_b, pdio
    diode = mos_row(cell, 46.7, Y_P, 4, 2, "dbbd", "p", lvt=True, pad_side="b")
    mirror = mos_row(cell, 57.2, Y_P, 4, UNIT_L, "dbbbbd", "p", lvt=True, pad_side="b")

    # vdd strips up to the rail
    for x in [diode["strips"][k] for k in (0, 1, 3, 4)] + [mirror["strips"][k] for k in (2, 4)]:
        rect(cell, "met1", x - 0.13, Y_P + 4, x + 0.13, Y_VDD)

    # pdio: switch and diode on one bus to the trunk; the diode's drain onto its gate bar
    x_diode = diode["strips"][2]
    rect(cell, "met1", x_diode - 0.13, diode["bar"]["b"], x_diode + 0.13, Y_P)
    bus(cell, [swp["strips"][1], x_diode], Y_P + 1, x1=X_PDIO)
    drop(cell, X_PDIO, Y_P + 1)
    vline(cell, X_PDIO, Y_A1 + 1, y_in, "met3", TRUNK)

    # nsw
    bus(cell, [swp["strips"][0]], Y_P + 3, x1=X_NSW)
    drop(cell, X_NSW, Y_P + 3)
    vline(cell, X_NSW, Y_A1 + 3, Y_P + 3, "met3", TRUNK)

    # core mirror, ABBA: pg at both ends (dummies shorted on pg), ng in the middle
    st = mirror["strips"]
    bus(cell, [st[0], st[1], st[5], st[6]], Y_P + 1)
    drop(cell, X_PG, Y_P + 1)
    via_stack(cell, 63.0, mirror["bar"]["b"], "met1", "met2")
    vline(cell, 63.0, mirror["bar"]["b"], Y_P + 1)
    bus(cell, [st[3]], Y_P + 3, x2=X_NG)
    drop(cell, X_NG, Y_P + 3)
    vline(cell, X_PG, Y_B + 3, Y_P + 1, "met3", TRUNK)
    vline(cell, X_NG, row_b["bar"]["b"], Y_P + 3, "met3", TRUNK)

    # fm_b: the switch's gate bar straight up to the top edge
    x_fmb = sum(swp["gates"][0]) / 2
    via_stack(cell, x_fmb, swp["bar"]["t"], "met1", "met2")
    fm_b = vline(cell, x_fmb, swp["bar"]["t"], TOP - WIRE / 2, "met2", WIRE)

    # ---- PORTS
    port(cell, "met1", db.DBox(2.0, vss.bottom, 4.0, vss.top), "vss")
    port(cell, "met1", db.DBox(2.0, rail.bottom, 4.0, rail.top), "vdd")
    port(cell, "met2", db.DBox(pbias.left, Y_VDD, pbias.right, pbias.top), "pbias")
    port(cell, "met2", db.DBox(fm.left, Y_VDD, fm.right, fm.top), "fm")
    port(cell, "met2", db.DBox(fm_b.left, Y_VDD, fm_b.right, fm_b.top), "fm_b")
    return cell


def edge_far(y0, bar_above):
    """The strip end that faces the row's own gate bar."""
    return y0 + 4 if bar_above else y0


if __name__ == "__main__":
    layout = new_layout()
    cell = draw(layout)
    cell.flatten(True)
    box = cell.dbbox()
    cell.transform(db.DTrans(-box.left, -box.bottom))
    write(cell)
    print(f"bhima_bias: {box.width():.3f} x {box.height():.3f} um")
