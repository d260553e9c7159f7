import klayout.db as db

from drawing import (
    BAR, BAR_GAP, RES_HEAD, TRUNK, bar_out, bus, drop, hline, mim, mos_row, new_layout, port,
    rect, res_high_po, tap_ring, tap_strip, trunk, via1, via_stack, vline, write,
)

# ---- BHIMA_CORE
PAIR_ORDER = ["ABBA", "BAAB"]  # row 1 (upper), row 2
MIRROR_ORDER = "ABBA"  # each row's drain strips: A = d1 (XMN1..3), B = o1 (XMN4..6)
MIRROR_ROWS = (2.0, 10.6, 19.2)
UP = 14.0  # the pair, tail and load rows sit above the mirror's three rows

X_S, X_D1, X_INN = 1.0, 2.2, 3.4  # trunks left of the pair
X_VREP, X_O1, X_INP, X_PB = 68.3, 69.5, 70.7, 71.9  # trunks between the stages
X_VOUT = 129.5


def draw(layout):
    cell = layout.create_cell("bhima_core")

    # INPUT STAGE, N-WELL: PAIR ROWS AND TAIL
    rect(cell, "nwell", 4.62, 15.02 + UP, 68.21, 39.98 + UP)
    tap_ring(cell, 4.8, 15.2 + UP, 68.03, 39.8 + UP, "n")
    # The pair's strips carry met1 only at the bus taps, to keep met1 off the gate edges: every
    # fF on inn (fb) slows the loop's settling.
    pair_x = 6.5
    for order, y0 in zip(PAIR_ORDER, (25.5 + UP, 17.2 + UP)):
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
    trunk(cell, X_INN, 17.2 + UP + 6 + BAR_GAP + BAR / 2, 25.5 + UP + 6 + BAR_GAP + BAR / 2)
    trunk(cell, X_INP, 17.2 + UP - BAR_GAP - BAR / 2, 25.5 + UP - BAR_GAP - BAR / 2)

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

    # MIRROR, PTAP RING: three rows of ABBA finger pairs, each side 12 fingers
    tap_ring(cell, 11.55, 0.0, 61.3, 14.2 + UP, "p")
    for mir_y in MIRROR_ROWS:
        tags = ["d"] + ["t"] * 8 + ["d"]
        mirror = mos_row(cell, 13.25, mir_y, 7, 4.2, tags, "n", lvt=True, pad_side="t",
                         taps=[mir_y + 1.2, mir_y + 3.5, mir_y + 5.8])
        st = mirror["strips"]
        bus(cell, [st[k] for k in range(1, 10, 2)] + [st[0], st[10]], mir_y + 1.2, x1=11.8, x2=61.05)
        for x in (11.8, 61.05):
            via1(cell, x, mir_y + 1.2)
        drain = {"A": [], "B": []}
        for k in range(2, 9, 2):
            drain[MIRROR_ORDER[(k - 2) // 2]].append(st[k])
        bus(cell, drain["A"], mir_y + 3.5, x1=X_D1)
        bus(cell, drain["B"], mir_y + 5.8, x2=X_O1)
        drop(cell, X_D1, mir_y + 3.5)
        drop(cell, X_O1, mir_y + 5.8)
        bar_out(cell, mirror["gates"][1][0], 12.8, mirror["bar"]["t"])
        hline(cell, 12.8, X_D1, mirror["bar"]["t"])
        drop(cell, X_D1, mirror["bar"]["t"])
    trunk(cell, X_D1, MIRROR_ROWS[0] + 3.5, 25.5 + UP + 3)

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
    trunk(cell, X_O1, -3.0, 25.5 + UP + 5)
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
    trunk(cell, X_VOUT, cs_y + 5, 29.8 + UP + 3)

    # PORTS
    port(cell, "met1", db.DBox(4.8, 15.2 + UP, 5.3, 39.8 + UP), "vdd")
    port(cell, "met1", db.DBox(11.55, 0.0, 12.05, 14.2), "vss")
    port(cell, "met3", db.DBox(X_INN - 0.3, 24.0 + UP, X_INN + 0.3, 32.0 + UP), "inn")
    port(cell, "met3", db.DBox(X_INP - 0.3, 17.0 + UP, X_INP + 0.3, 24.8 + UP), "inp")
    port(cell, "met3", db.DBox(X_PB - 0.3, 23.0 + UP, X_PB + 0.3, 37.0 + UP), "pbias")
    port(cell, "met3", vout, "vout")
    port(cell, "met2", fm, "fm")
    port(cell, "met2", fm_b, "fm_b")
    return cell


if __name__ == "__main__":
    layout = new_layout()
    write(draw(layout))
