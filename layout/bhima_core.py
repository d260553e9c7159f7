import klayout.db as db

from drawing import (
    BAR, BAR_GAP, RES_HEAD, TRACK, TRUNK, bar_out, bus, drop, hline, mim, mos_row, new_layout, port, rect,
    res_high_po, tap_ring, tap_strip, trunk, via1, via_stack, vline, write,
)

# ---- BHIMA_CORE
PAIR_ORDER = ["ABBA", "BAAB"]  # row 1 (upper), row 2; each letter one instance of PAIR_FINGERS
PAIR_FINGERS = 4
MIRROR_ORDER = ["ABBAAB", "BAABBA", "ABBAAB"]  # each row's drain strips: A = da (XMN1..3), B = db (XMN4..6)
MIRROR_ROWS = (2.0, 10.6, 19.2)
CS_ROWS = (2.0, 14.0)  # gate bars face each other between the rows
RISER = 0.26  # met2 off a switch strip, between its neighbours' vias
UP = 14.0  # the pair, tail and load rows sit above the mirror's three rows
PAIR_ROWS = (25.5 + UP, 17.2 + UP)

X_S, X_GA, X_INN, X_GB = 1.0, 2.2, 3.4, 4.6  # trunks left of the pair
X_NG, X_DA, X_DB, X_O1 = 62.0, 63.2, 64.4, 65.6  # trunks right of the mirror, up to the pair
X_VREP, X_INP, X_PB = 68.3, 70.7, 71.9  # trunks between the stages
X_VOUT = 129.5

# Chopper: the input switches left of the mirror's ring under their gate trunks, the output
# switches between the rings, c and c_b across under the mirror's ring. Each group of four is
# mirrored about its vertical centre line, so a switch of state 0 and its state-1 partner, and the
# two sides' strips, are mirror images.
INPUT_QUAD = (6.5, 21.5)
OUTPUT_QUAD = (66.5, 1.5)
INP_RUN = 28.6  # inp's met2 from its trunk to the input switches, between the pair's well and the ring
X_INP_DOWN = 9.4  # inp's met3 down to the input switches
C_RUN, CB_RUN = -0.5, -1.25  # under the ring, 0.5 um or more above CCB's plate (vout)
X_CB, X_C = 44.0, 46.0  # c_b and c down to the bottom edge
JUMP_Y = -6.6  # c and c_b cross the switch area's buses on met3 down to here

# Below the rings: CCB, the switch area, then CCA and CCC, all 35 um tall. The top runs a met4
# riser down from pbias at X_PB, so no met4 crosses that column; the mode and gain lines end at
# the bottom edge, where its risers land.
BOTTOM = -37.6
SWITCH_Y = -9.0  # XSCC, XSCA and XSRZ
PARK_Y = -20.01  # park row, its strips level with CCB's met4 strip
MRN_Y = -32.0
Z_BUS, ZC_BUS, ZB_BUS, N1_BUS = -5.5, -6.5, -7.0, -7.0
VREP_RUN = -4.5  # vrep's met3 from X_VREP to the park row, under o1's stack down to RZA
ZC_RUN = -1.2  # zc's met4 over the gap above CCA, to CCC
X_ZC = 76.4  # zc's met3 riser, right of RZB and 1.2 um off CCA's plate
X_Z_DOWN = 79.5  # z's met4 down onto CCA
X_ZC_DOWN = 109.0  # zc's met4 down onto CCC
X_G4 = 58.0  # g4's line, off the park row's g4 bar


def quad_turns(cell, quad, trunks, rises):
    """Each strip of a switch quad up on met2 to its turn (rises above the upper row's top), then
    across on met2 to its trunk's drop; returns the turn's height for each trunk."""
    turn = quad["upper"][1] + 0.775
    turns = {}
    for x, x_trunk, y_from, rise in zip(quad["strips"], trunks, (quad["vias"][0], quad["vias"][1], quad["vias"][0]), rises):
        y = turn + rise
        vline(cell, x, y_from - 0.05, y, "met2", RISER)
        rect(cell, "met2", x_trunk, y - TRACK / 2, x + RISER / 2, y + TRACK / 2)
        drop(cell, x_trunk, y)
        turns[x_trunk] = y
    return turns


def switch_quad(cell, x, y):
    """Four w=1 l=0.15 switches on two diffusions, one above the other: strips column, middle,
    column in each, the columns joined on met2.

    The upper row's right gate and the lower row's left gate share the bar between the rows; the
    other two gates, the other phase, have pads above and below. Returns the strip x, the strips'
    via heights (lower, upper) and the exits where each gate's met2 line starts: the shared bar's
    on the right, the upper pad's on the left and the lower pad's on the right.
    """
    rows = [mos_row(cell, x, y + 2.15 * i, 1.0, 0.15, "tb", "n") for i in range(2)]
    left, right = [(x1 + x2) / 2 for x1, x2 in rows[0]["gates"]]
    shared, above, below = rows[0]["bar"]["t"], rows[1]["bar"]["t"], rows[0]["bar"]["b"]
    # A lone 0.15 um gate is narrower than its bar's contact: each pad is widened to 0.37 um.
    for name in ("poly", "li1", "met1"):
        rect(cell, name, left - 0.185, above - BAR / 2, left + 0.185, above + BAR / 2)
        rect(cell, name, right - 0.185, below - BAR / 2, right + 0.185, below + BAR / 2)
        rect(cell, name, left - 0.185, shared - BAR / 2, right + 0.185, shared + BAR / 2)

    strips = rows[0]["strips"]
    vias = (y + 0.5, y + 2.65)
    for x_strip in (strips[0], strips[2]):
        for y_via in vias:
            via1(cell, x_strip, y_via)
        vline(cell, x_strip, vias[0] - 0.05, vias[1] + 0.05, "met2", RISER)
    via1(cell, strips[1], vias[1])
    via_stack(cell, strips[1], vias[0], "met1", "met3", 0.3, 0.5)

    exits = {"shared": (x + 2.2, shared), "upper": (x - 0.45, above), "lower": (x + 1.5, below)}
    for name, bar_x in (("shared", right), ("upper", left), ("lower", right)):
        x_exit, y_exit = exits[name]
        rect(cell, "met1", min(bar_x, x_exit) - 0.25, y_exit - BAR / 2, max(bar_x, x_exit) + 0.25, y_exit + BAR / 2)
        via_stack(cell, x_exit, y_exit, "met1", "met2")
    return {"strips": strips, "vias": vias, **exits}


def draw(layout):
    cell = layout.create_cell("bhima_core")

    # INPUT STAGE, N-WELL: PAIR ROWS AND TAIL
    rect(cell, "nwell", 4.62, 15.02 + UP, 68.21, 39.98 + UP)
    tap_ring(cell, 4.8, 15.2 + UP, 68.03, 39.8 + UP, "n")
    # The pair's strips carry met1 only at the bus taps, to keep met1 off the gate edges: every
    # fF on inn (fb) slows the loop's settling.
    pair_x = 6.5
    last = 4 * PAIR_FINGERS + 2
    pair_bars = {"t": [], "b": []}
    for order, y0 in zip(PAIR_ORDER, PAIR_ROWS):
        tags = ["d"] + ["t" if side == "A" else "b" for side in order for _ in range(PAIR_FINGERS)] + ["d"]
        row = mos_row(cell, pair_x, y0, 6, 3, tags, "p", lvt=True, pad_side="t", taps=[y0 + 1, y0 + 3, y0 + 5])
        st = row["strips"]
        source = [st[k] for k in range(1, last, 2)] + [st[0], st[last]]
        drain = {"A": [], "B": []}
        for k in range(2, last - 1, 2):
            drain[order[(k - 2) // PAIR_FINGERS]].append(st[k])
        bus(cell, source, y0 + 1, x1=X_S)
        bus(cell, drain["A"], y0 + 3, x2=X_DA)
        bus(cell, drain["B"], y0 + 5, x2=X_DB)
        drop(cell, X_S, y0 + 1)
        drop(cell, X_DA, y0 + 3)
        drop(cell, X_DB, y0 + 5)
        for side, x_gate in (("t", X_GA), ("b", X_GB)):
            pair_bars[side].append(row["bar"][side])
            first = row["gates"][tags.index(side)][0]
            bar_out(cell, first, 6.0, row["bar"][side])
            hline(cell, 6.0, x_gate, row["bar"][side])
            drop(cell, x_gate, row["bar"][side])

    # tail: 20 fingers (XMT1..4), dummies, then XMRP on the dummy's vdd strip
    tail_y = 33.8 + UP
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
    trunk(cell, X_S, 18.2 + UP, tail_y + 3)

    # MIRROR, PTAP RING: three rows of finger pairs, each side 18 fingers
    tap_ring(cell, 11.55, 0.0, 61.3, 14.2 + UP, "p")
    for mir_y, order in zip(MIRROR_ROWS, MIRROR_ORDER):
        tags = ["d"] + ["t"] * 12 + ["d"]
        mirror = mos_row(cell, 13.25, mir_y, 7, 3, tags, "n", lvt=True, pad_side="t",
                         taps=[mir_y + 1.2, mir_y + 3.5, mir_y + 5.8])
        st = mirror["strips"]
        bus(cell, [st[k] for k in range(1, 14, 2)] + [st[0], st[14]], mir_y + 1.2, x1=11.8, x2=61.05)
        for x in (11.8, 61.05):
            via1(cell, x, mir_y + 1.2)
        drain = {"A": [], "B": []}
        for k in range(2, 13, 2):
            drain[order[(k - 2) // 2]].append(st[k])
        bus(cell, drain["A"], mir_y + 3.5, x2=X_DA)
        bus(cell, drain["B"], mir_y + 5.8, x2=X_DB)
        drop(cell, X_DA, mir_y + 3.5)
        drop(cell, X_DB, mir_y + 5.8)
        bar_out(cell, mirror["gates"][-2][1], 60.2, mirror["bar"]["t"])
        hline(cell, 60.2, X_NG, mirror["bar"]["t"])
        drop(cell, X_NG, mirror["bar"]["t"])

    # CHOPPER, INPUT SWITCHES: ga [c_b] inn [c] gb over ga [c] inp [c_b] gb (XCA0 XCB1, XCA1 XCB0)
    # Each column and the middle strip above turn left to their trunks, one above the other.
    chop_in = switch_quad(cell, *INPUT_QUAD)
    x_inn = chop_in["strips"][1]
    turns = quad_turns(cell, chop_in, (X_GA, X_INN, X_GB), (0.0, 0.8, 1.6))
    trunk(cell, X_GA, turns[X_GA], max(pair_bars["t"]))
    trunk(cell, X_INN, turns[X_INN], max(pair_bars["t"]))
    trunk(cell, X_GB, turns[X_GB], max(pair_bars["b"]))

    # inp: its trunk, met2 along the gap under the pair's well, met3 down to the lower middle strip
    trunk(cell, X_INP, INP_RUN, 34.0)
    drop(cell, X_INP, INP_RUN)
    hline(cell, X_INP_DOWN, X_INP, INP_RUN)
    drop(cell, X_INP_DOWN, INP_RUN)
    vline(cell, X_INP_DOWN, chop_in["vias"][0], INP_RUN, "met3", TRACK)
    hline(cell, x_inn, X_INP_DOWN, chop_in["vias"][0], "met3", TRACK)

    # CHOPPER, OUTPUT SWITCHES: db [c] ng [c_b] da over db [c_b] o1 [c] da (XCN1 XCN0, XCO0 XCO1)
    # da turns above db's drop for the lowest mirror row.
    chop_out = switch_quad(cell, *OUTPUT_QUAD)
    x_ng = chop_out["strips"][1]
    turns.update(quad_turns(cell, chop_out, (X_DB, X_NG, X_DA), (0.0, 0.8, 2.7)))
    trunk(cell, X_NG, turns[X_NG], MIRROR_ROWS[-1] + 7 + BAR_GAP + BAR / 2)
    trunk(cell, X_DA, MIRROR_ROWS[0] + 3.5, max(PAIR_ROWS) + 3)
    trunk(cell, X_DB, turns[X_DB], max(PAIR_ROWS) + 5)
    hline(cell, X_O1, x_ng, chop_out["vias"][0], "met3", TRACK)  # o1, to the lower middle strip

    # SECOND STAGE: PMOS LOAD ROWS IN THEIR OWN N-WELL
    rect(cell, "nwell", 73.62, 15.02 + UP, 128.05, 35.98 + UP)
    tap_ring(cell, 73.8, 15.2 + UP, 127.87, 35.8 + UP, "n")
    load_bars = []
    for y0 in (29.8 + UP, 23.5 + UP, 17.2 + UP):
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
    hline(cell, 67.78, 74.05, 15.45 + UP)
    for x in (67.78, 74.05):
        via1(cell, x, 15.45 + UP)

    # CS STAGE, PTAP RING: two rows of 30 fingers (XMCS1..10)
    tap_ring(cell, 73.8, 0.0, 118.77, 26.2, "p")
    for cs_y, side in zip(CS_ROWS, ("t", "b")):
        tags = ["d"] + [side] * 30 + ["d"]
        cs = mos_row(cell, 75.5, cs_y, 10, 1, tags, "n", lvt=True, pad_side="b" if side == "t" else "t")
        st = cs["strips"]
        bus(cell, [st[k] for k in range(1, 32, 2)] + [st[0], st[32]], cs_y + 2, x1=74.05, x2=118.52)
        for x in (74.05, 118.52):
            via1(cell, x, cs_y + 2)
        for yb in (cs_y + 5, cs_y + 8):
            bus(cell, [st[k] for k in range(2, 31, 2)], yb, x2=X_VOUT)
            drop(cell, X_VOUT, yb)
        bar_out(cell, cs["gates"][1][0], 74.8, cs["bar"][side])
        hline(cell, 74.8, X_O1, cs["bar"][side])
        drop(cell, X_O1, cs["bar"][side])

    # vss: the two ptap rings joined by a ptap strip, under the output switches' lines
    tap_strip(cell, 61.3, 0.0, 73.8, 0.5)

    # MILLER CAPACITORS: top plates zb (CCB), z (CCA) and zc (CCC), bottom plates on vout
    ccb_strip, ccb_plate = mim(cell, 1.0, -37.3, 35.0, 35.0)
    cca_strip, cca_plate = mim(cell, 78.3, -37.15, 21.28, 34.85)
    ccc_strip, ccc_plate = mim(cell, 107.92, -37.15, 21.28, 34.85)
    rect(cell, "met3", cca_plate.right, cca_plate.bottom, ccc_plate.left, cca_plate.top)
    rect(cell, "met3", ccb_plate.right, -35.5, cca_plate.left, -33.5)  # CCB's plate to CCA's
    vout = trunk(cell, X_VOUT, -2.5, 29.8 + UP + 3)

    # NULLING RESISTOR: RZA from o1 to n1, RZB from n1 to z
    rza_bottom, rza_top = res_high_po(cell, 71.5, -2.0 - 8.9 - 2 * RES_HEAD, 8.9)
    rzb_bottom, rzb_top = res_high_po(cell, 74.2, -2.0 - 20.2 - 2 * RES_HEAD, 20.2)
    x_rza, x_rzb = rza_top.center().x, rzb_top.center().x
    trunk(cell, X_O1, -3.0, max(CS_ROWS) - BAR_GAP - BAR / 2)
    via_stack(cell, X_O1, -3.0, "met1", "met3", TRUNK, TRUNK)
    hline(cell, X_O1, x_rza, -3.0, "met1")
    vline(cell, x_rza, rza_bottom.center().y, rzb_bottom.center().y, "met1")
    hline(cell, x_rza, x_rzb, rzb_bottom.center().y, "met1")

    # SWITCHES, PARK ROW AND REPLICA
    scc = mos_row(cell, 40.0, SWITCH_Y, 4, 0.15, "bb", "n")  # XSCC: zb z zb, gate fm_b
    sca = mos_row(cell, 62.0, SWITCH_Y, 4, 0.15, "bb", "n")  # XSCA: zc z zc, gate g4_b
    srz = mos_row(cell, 66.0, SWITCH_Y, 4, 0.15, "bb", "n")  # XSRZ: z n1 z, gate fm
    # XSPK1, XSPK2 (gate fm) and XSPK4, XSPK3 (gate g4) on one diffusion: zb zp vrep zq zc
    park = mos_row(cell, 38.0, PARK_Y, 0.42, 8, "ttbb", "n")
    mrn = mos_row(cell, 53.29, MRN_Y, 7.5, 1, "tt", "n", lvt=True)  # XMRN: vss vrep vss, gate vrep
    park_mid = PARK_Y + 0.21
    x_zb, x_vrep, x_zc_strip = park["strips"][0], park["strips"][2], park["strips"][4]

    # z: switch strips, RZB's top end and CCA's top plate
    bus(cell, [scc["strips"][1], sca["strips"][1], srz["strips"][0], srz["strips"][2]], Z_BUS, x2=x_rzb)
    vline(cell, x_rzb, Z_BUS, -3.0)
    via_stack(cell, x_rzb, -3.0, "met1", "met4", TRUNK, TRUNK)
    hline(cell, x_rzb, X_Z_DOWN, -3.0, "met4", TRUNK)
    vline(cell, X_Z_DOWN, -3.0, cca_strip.center().y, "met4", TRUNK)

    # n1: XSRZ's middle strip down to RZA's bottom end
    bus(cell, [srz["strips"][1]], N1_BUS, x2=x_rza)
    vline(cell, x_rza, N1_BUS, rza_bottom.center().y)
    via1(cell, x_rza, rza_bottom.center().y)

    # zb: XSCC's outer strips down to the park row's end, across to CCB's strip on met4
    bus(cell, [scc["strips"][0], scc["strips"][2]], ZB_BUS, x1=x_zb)
    drop(cell, x_zb, ZB_BUS)
    trunk(cell, x_zb, ZB_BUS, park_mid)
    via_stack(cell, x_zb, park_mid, "met1", "met4", TRUNK, TRUNK)
    hline(cell, ccb_strip.right - 1.0, x_zb, park_mid, "met4", TRUNK)

    # zc: XSCA's outer strips and the park row's other end, up right of RZB, over to CCC on met4
    bus(cell, [sca["strips"][0], sca["strips"][2]], ZC_BUS, x2=64.0)
    drop(cell, 64.0, ZC_BUS)
    hline(cell, 64.0, X_ZC, ZC_BUS, "met3", TRUNK)
    bus(cell, [x_zc_strip], park_mid, x2=X_ZC)
    drop(cell, X_ZC, park_mid)
    trunk(cell, X_ZC, park_mid, ZC_RUN)
    via_stack(cell, X_ZC, ZC_RUN, "met3", "met4", TRUNK, TRUNK)
    hline(cell, X_ZC, X_ZC_DOWN, ZC_RUN, "met4", TRUNK)
    vline(cell, X_ZC_DOWN, ZC_RUN, ccc_strip.center().y, "met4", TRUNK)

    # vrep: X_VREP over to the park row's middle strip and down to XMRN's drain and gate
    x_mrn = mrn["strips"][1]
    rect(cell, "met1", x_mrn - 0.13, MRN_Y + 7.5, x_mrn + 0.13, mrn["bar"]["t"])
    rect(cell, "met1", mrn["gates"][0][1] - 0.3, mrn["bar"]["t"] - BAR / 2, x_mrn + 0.13, mrn["bar"]["t"] + BAR / 2)
    trunk(cell, X_VREP, VREP_RUN, tail_y + 2)
    hline(cell, x_vrep, X_VREP, VREP_RUN, "met3", TRUNK)
    trunk(cell, x_vrep, VREP_RUN, MRN_Y + 5)
    via_stack(cell, x_vrep, park_mid, "met1", "met3", TRUNK, TRUNK)
    via_stack(cell, x_mrn, MRN_Y + 5, "met1", "met3", TRUNK, TRUNK)

    # vss: ptap strips left of and under the switch area, up to the mirror's ring
    tap_strip(cell, 37.0, -33.0, 37.5, 0.0)
    tap_strip(cell, 37.5, -33.0, 71.0, -32.5)
    for x_mrn_source in (mrn["strips"][0], mrn["strips"][2]):
        rect(cell, "met1", x_mrn_source - 0.13, -32.5, x_mrn_source + 0.13, MRN_Y)

    # MODE AND GAIN LINES: met2 from each gate bar to the bottom edge
    # The top lands its via stacks to met4 at y = -37.0, below the vout band, so that its risers
    # cross none of the core's wiring.
    end = BOTTOM + TRACK / 2
    lines = {}
    for name, row in (("fm_b", scc), ("g4_b", sca), ("fm", srz)):
        x = row["strips"][1]
        via_stack(cell, x, row["bar"]["b"], "met1", "met2")
        lines[name] = vline(cell, x, row["bar"]["b"], end)
    bar_out(cell, park["gates"][1][1], srz["strips"][1], park["bar"]["t"])
    via_stack(cell, X_G4, park["bar"]["b"], "met1", "met2")
    lines["g4"] = vline(cell, X_G4, park["bar"]["b"], end)

    # CHOP LINES: each switch gate down to a run under the mirror's ring, then the runs down the
    # switch area, over its buses on met3. The input switches' shared bar and the output switches'
    # pads are on c, the others on c_b.
    level = {"c": C_RUN, "c_b": CB_RUN}
    reach = {"c": [], "c_b": []}
    for quad, shared, pads in ((chop_in, "c", "c_b"), (chop_out, "c_b", "c")):
        for exit_name, name in (("shared", shared), ("upper", pads), ("lower", pads)):
            x, y = quad[exit_name]
            vline(cell, x, y, level[name])
            reach[name].append(x)
    for name, x in (("c", X_C), ("c_b", X_CB)):
        hline(cell, min(reach[name]), max(reach[name]), level[name])
        via_stack(cell, x, level[name], "met2", "met3", TRUNK, TRUNK)
        vline(cell, x, level[name], JUMP_Y, "met3", TRUNK)
        via_stack(cell, x, JUMP_Y, "met2", "met3", TRUNK, TRUNK)
        lines[name] = vline(cell, x, JUMP_Y, end)

    # PORTS
    port(cell, "met1", db.DBox(4.8, 15.2 + UP, 5.3, 39.8 + UP), "vdd")
    port(cell, "met1", db.DBox(11.55, 0.0, 12.05, 14.2), "vss")
    port(cell, "met3", db.DBox(X_INN - 0.3, 24.0 + UP, X_INN + 0.3, 32.0 + UP), "inn")
    port(cell, "met3", db.DBox(X_INP - 0.3, INP_RUN, X_INP + 0.3, 34.0), "inp")
    port(cell, "met3", db.DBox(X_PB - 0.3, 23.0 + UP, X_PB + 0.3, 37.0 + UP), "pbias")
    port(cell, "met3", vout, "vout")
    for name in ("fm", "fm_b", "g4", "g4_b", "c", "c_b"):
        port(cell, "met2", lines[name], name)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    write(draw(layout))
