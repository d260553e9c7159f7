import klayout.db as db

from drawing import SD, cuts, hline, new_layout, port, rect, tap_strip, via1, via_stack, write

# ---- BHIMA_MODE
RAIL = 1.0  # vss and vdd rails, each with a clear 1 x 1 um tap spot at its left end
WELL = 0.18
WIRE = 0.3  # met2 tracks and risers
STRAP = 0.26  # met1 drain straps

# heights: vss rail, pull-down stack and its gate bar, long-L row, ptap strip, N band, channel, P band
Y_STACK = 1.35  # lowest stack row
STACK_PITCH = 0.69  # diffusion spacing plus the 0.42 um row
STACK_ROWS = 2  # even, so that the serpentine ends at the left, on the vss link
Y_LONG = Y_STACK + STACK_ROWS * STACK_PITCH + 1.05  # XNA6 and XNB6, gate tabs below
Y_STRIP = Y_LONG + 0.7  # ptap strip under the N band
Y_NBOT = Y_LONG + 1.5  # N band rows aligned at their bottoms
TRACKS = [Y_NBOT + 1.4 + 0.58 * i for i in range(4)]  # met2 channel tracks
Y_WELL = Y_NBOT + 2.2
Y_PTOP = Y_NBOT + 5.5  # P band rows aligned at their tops
Y_VDD = Y_PTOP + 0.3

# pull-down stack: two l=16 poly stripes across two diffusion rows
STACK_X = 0.6
PD_L = 16.0
SIDE = 33.75  # ptap side strip joining the ptap strip to the vss rail, right of the stack

# Schmitt trigger: P3, P1, P2 in the P band over N1 and N3 (one diffusion) and N2
X_P3 = 0.9
X_P1 = 9.88
X_P2 = 11.36

# Columns: name, stem x, P (w, l), N (w, l) or None for a long-L NMOS of the long row,
# gate net and its track, drain net and its track.
# A stem is the column's l=0.15 gate; the wider gate of a sense column shares its drain edge.
COLUMNS = [
    ("xi", 13.25, (0.84, 0.15), (0.42, 0.15), "x", 1, "xi", 2),  # XPI, XNI
    ("nor_a1", 14.70, (0.84, 0.15), (0.42, 0.15), "x", 1, "na", 0),  # XPA1, XNA1
    ("nor_a2", 16.15, (0.84, 0.15), (0.42, 0.15), "db", 3, "na", 0),  # XPA2, XNA2
    ("pre_a", 17.60, (0.84, 0.15), (0.42, 0.15), "na", 0, "ba", 0),
    ("drv_a", 19.05, (2, 0.15), (1, 0.15), "ba", 0, "fm", 0),
    ("sense_a", 20.65, (0.42, 0.5), (1, 0.15), "fm", 0, "sa", 0),
    ("delay_a", 22.25, (0.42, 0.15), None, "sa", 0, "da", 1),
    ("nor_b1", 23.70, (0.84, 0.15), (0.42, 0.15), "xi", 2, "nb", 0),  # XPB1, XNB1
    ("nor_b2", 25.15, (0.84, 0.15), (0.42, 0.15), "da", 1, "nb", 0),  # XPB2, XNB2
    ("pre_b", 26.60, (0.84, 0.15), (0.42, 0.15), "nb", 0, "bb", 0),
    ("drv_b", 28.05, (2, 0.15), (1, 0.15), "bb", 0, "fm_b", 0),
    ("sense_b", 29.65, (0.42, 0.5), (1, 0.15), "fm_b", 0, "sb", 0),
    ("delay_b", 31.25, (0.42, 0.15), None, "sb", 0, "db", 3),
]
PAD = 0.3  # gate pad left of its stem, over the sources
DROP = Y_NBOT + 0.15  # met1 to met2 below the channel, for the long row


def strip(cell, sx, y, w):
    """Contacted source or drain strip: licon, li1, mcon and met1 over the diffusion."""
    li = rect(cell, "li1", sx - 0.085, y - 0.02, sx + 0.085, y + w + 0.02)
    cuts(cell, "licon", db.DBox(sx - 0.085, y, sx + 0.085, y + w), 0.17, 0.17, 0.11)
    cuts(cell, "mcon", li, 0.17, 0.19, 0.08)
    rect(cell, "met1", sx - 0.13, y, sx + 0.13, y + w)


def chain(cell, x, y, w, lengths, kind, inner=SD, contact_inner=True):
    """Gates in series on one diffusion from (x, y): end strips contacted, inner strips `inner`
    wide. Returns the strip centres and the gate spans, left to right."""
    gates, strips = [], [x + SD / 2]
    gx = x + SD
    for i, length in enumerate(lengths):
        gates.append((gx, gx + length))
        rect(cell, "poly", gx, y - 0.13, gx + length, y + w + 0.13)
        gx += length
        step = SD if i == len(lengths) - 1 else inner
        strips.append(gx + step / 2)
        gx += step
    rect(cell, "diff", x, y, gx, y + w)
    rect(cell, "psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, gx + 0.125, y + w + 0.125)
    for i, sx in enumerate(strips):
        if contact_inner or i in (0, len(strips) - 1):
            strip(cell, sx, y, w)
    return {"strips": strips, "gates": gates, "y": y, "w": w, "right": gx}


def device(cell, x_drain, w, l, kind):
    """One finger whose drain strip is centred on x_drain, in its band."""
    x = x_drain + SD / 2 - (l + 2 * SD)
    y = Y_PTOP - w if kind == "p" else Y_NBOT
    return chain(cell, x, y, w, [l], kind)


def to_rail(cell, sx, dev, y_rail):
    """A strip's met1 stretched to a rail or strip edge."""
    edge = dev["y"] + dev["w"] if y_rail > dev["y"] else dev["y"]
    rect(cell, "met1", sx - 0.13, min(edge, y_rail), sx + 0.13, max(edge, y_rail))


def li_link(cell, xs, devices, y):
    """li1 link beside a band: each strip's li1 stretched to a bar centred at y."""
    for sx, dev in zip(xs, devices):
        edge = dev["y"] + dev["w"] if y > dev["y"] else dev["y"]
        rect(cell, "li1", sx - 0.085, min(edge, y), sx + 0.085, max(edge, y))
    rect(cell, "li1", min(xs) - 0.085, y - 0.115, max(xs) + 0.085, y + 0.115)


def gate_pad(cell, x, y, stem):
    """Poly contact at (x, y) joined to a stem (x1, x2), up to a met1 pad with a via1."""
    rect(cell, "poly", min(x - 0.165, stem[0]), y - 0.165, max(x + 0.165, stem[1]), y + 0.165)
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "li1", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    via1(cell, x, y)


def strap(cell, x, y1, y2, vias=()):
    """met1 strap, with via1s at the given heights."""
    for y in vias:
        via1(cell, x, y)
    rect(cell, "met1", x - STRAP / 2, min(y1, y2), x + STRAP / 2, max(y1, y2))


def riser(cell, x, y1, y2):
    """met2 riser with a via1 at each end."""
    via1(cell, x, y1)
    via1(cell, x, y2)
    return rect(cell, "met2", x - WIRE / 2, min(y1, y2) - 0.165, x + WIRE / 2, max(y1, y2) + 0.165)


def track(cell, x1, x2, row):
    y = TRACKS[row]
    return rect(cell, "met2", min(x1, x2) - 0.165, y - WIRE / 2, max(x1, x2) + 0.165, y + WIRE / 2)


def draw(layout):
    cell = layout.create_cell("bhima_mode")

    # PULL-DOWN STACK
    # Each row is two l=16 gates in series on one diffusion; the rows are joined end to end in a
    # serpentine from fast (top row, left end) to vss (bottom row, left end). Every gate is on vdd.
    stripe_a = STACK_X + SD
    stripe_b = stripe_a + PD_L + SD
    stack_right = stripe_b + PD_L + SD
    rows = [Y_STACK + (STACK_ROWS - 1 - r) * STACK_PITCH for r in range(STACK_ROWS)]
    for y in rows:
        rect(cell, "diff", STACK_X, y, stack_right, y + 0.42)
    rect(cell, "nsdm", STACK_X - 0.125, rows[-1] - 0.125, stack_right + 0.125, rows[0] + 0.42 + 0.125)
    y_bar = rows[0] + 0.42 + 0.3
    for x in (stripe_a, stripe_b):
        rect(cell, "poly", x, rows[-1] - 0.13, x + PD_L, y_bar + 0.35)
    bar = rect(cell, "poly", stripe_a, y_bar, stripe_b + PD_L, y_bar + 0.35)
    rect(cell, "npc", bar.left - 0.1, bar.bottom - 0.1, bar.right + 0.1, bar.top + 0.1)
    cuts(cell, "licon", bar, 0.17, 0.17, 0.09)
    rect(cell, "li1", bar.left, bar.bottom, bar.right, bar.top)
    cuts(cell, "mcon", bar, 0.17, 0.19, 0.09)
    rect(cell, "met1", bar.left, bar.bottom, bar.right, bar.top)

    ends = {"L": STACK_X + SD / 2, "R": stack_right - SD / 2}
    for y in rows:
        for x in ends.values():
            rect(cell, "licon", x - 0.085, y + 0.125, x + 0.085, y + 0.295)
    for r in range(STACK_ROWS - 1):
        x = ends["R" if r % 2 == 0 else "L"]
        rect(cell, "li1", x - 0.085, rows[r + 1] + 0.045, x + 0.085, rows[r] + 0.375)
    rect(cell, "li1", ends["L"] - 0.085, RAIL - 0.02, ends["L"] + 0.085, rows[-1] + 0.375)  # vss

    # RAILS, PTAP STRIP AND WELL
    width = SIDE + 0.5 + WELL
    vss = tap_strip(cell, WELL, 0.0, width - WELL, RAIL)
    tap_strip(cell, WELL, Y_STRIP, width - WELL, Y_STRIP + 0.5)
    tap_strip(cell, SIDE, RAIL, SIDE + 0.5, Y_STRIP)
    vdd = tap_strip(cell, WELL, Y_VDD, width - WELL, Y_VDD + RAIL, "n")
    rect(cell, "nwell", 0.0, Y_WELL, width, Y_VDD + RAIL + WELL)
    y_strip_top = Y_STRIP + 0.5

    # SCHMITT TRIGGER
    p3 = chain(cell, X_P3, Y_PTOP - 0.42, 0.42, [8], "p")  # vss, sp
    p1 = chain(cell, X_P1, Y_PTOP - 0.84, 0.84, [0.5], "p")  # sp, vdd
    p2 = chain(cell, X_P2, Y_PTOP - 1.0, 1.0, [0.5], "p")  # sp, x
    n13 = chain(cell, p1["right"] - (6 + 3 * SD), Y_NBOT, 0.42, [2, 4], "n")  # vss, sn, vdd
    n2 = chain(cell, X_P2, Y_NBOT, 0.42, [0.5], "n")  # sn, x
    x_vdd = n13["strips"][2]
    to_rail(cell, p1["strips"][1], p1, Y_VDD)
    to_rail(cell, n13["strips"][0], n13, y_strip_top)
    li_link(cell, [p3["strips"][1], p1["strips"][0], p2["strips"][0]], [p3, p1, p2], Y_PTOP - 1.355)  # sp
    li_link(cell, [n13["strips"][1], n2["strips"][0]], [n13, n2], Y_NBOT + 0.42 + 0.305)  # sn

    # XP3's drain to the ptap strip; XN3's drain and the stack's gates to XP1's source
    strap(cell, p3["strips"][0], p3["y"], y_strip_top)
    strap(cell, x_vdd, n13["y"], p1["y"])
    riser(cell, x_vdd, y_bar + 0.175, Y_NBOT + 0.21)

    # fast: N1, P1 and the P2-N2 stem on track 0, and down the left edge to the stack's top row
    n1_gate, n3_gate = n13["gates"]
    stem_n1 = ((n1_gate[0] + n1_gate[1]) / 2 - 0.25, (n1_gate[0] + n1_gate[1]) / 2 + 0.25)
    rect(cell, "poly", stem_n1[0], Y_NBOT + 0.42, stem_n1[1], TRACKS[0])
    gate_pad(cell, stem_n1[0] - 0.05, TRACKS[0], stem_n1)
    stem_p1 = p1["gates"][0]
    rect(cell, "poly", stem_p1[0], TRACKS[0], stem_p1[1], p1["y"])
    gate_pad(cell, stem_p1[1] - 0.25 - PAD, TRACKS[0], stem_p1)
    stem_p2 = p2["gates"][0]
    rect(cell, "poly", stem_p2[0], n2["y"] + 0.42, stem_p2[1], p2["y"])
    x_fast_end = stem_p2[1] - 0.25 - PAD
    gate_pad(cell, x_fast_end, TRACKS[0], stem_p2)
    track(cell, 0.165, x_fast_end, 0)
    y_top_row = rows[0] + 0.21
    via_stack(cell, ends["L"], y_top_row, "li1", "met2")
    hline(cell, WIRE / 2, ends["L"], y_top_row, "met2", WIRE)
    fast = rect(cell, "met2", 0.0, y_top_row - WIRE / 2, WIRE, TRACKS[0] + WIRE / 2)

    # x: the P3-N3 stem on track 1, with the P2-N2 drains
    centre = (n3_gate[0] + p3["gates"][0][1]) / 2
    stem_x = (centre - 0.25, centre + 0.25)
    rect(cell, "poly", stem_x[0], Y_NBOT + 0.42, stem_x[1], p3["y"])
    gate_pad(cell, stem_x[0] - 0.05, TRACKS[1], stem_x)
    x_x = p2["strips"][1]
    strap(cell, x_x, n2["y"] + 0.42, p2["y"], [TRACKS[1]])
    spans = {"x": [stem_x[0] - 0.05, x_x]}

    # COLUMNS
    # P over N at one stem; sources to their rails, gate pad left of the stem on the gate net's
    # track, drains joined by a met1 strap with a via1 on the drain net's track. The NOR's series
    # PMOS share one diffusion, the node between them (ma, mb) left uncontacted.
    stems = {c[0]: c[1] for c in COLUMNS}
    long_left = SIDE
    for name, s, (pw, pl), n_size, gate_net, gate_row, drain_net, drain_row in COLUMNS:
        d = s + 0.075 + SD / 2
        if name.startswith("nor") and name.endswith("1"):
            p = {"y": Y_PTOP - pw}
        elif name.startswith("nor"):
            first = stems[name[:-1] + "1"]
            p = chain(cell, first - 0.075 - SD, Y_PTOP - pw, pw, [0.15, 0.15], "p", s - first - 0.15, False)
            to_rail(cell, p["strips"][0], p, Y_VDD)
        else:
            p = device(cell, d, pw, pl, "p")
            to_rail(cell, p["strips"][0], p, Y_VDD)
        stem_bottom = Y_NBOT + n_size[0] if n_size else TRACKS[0]
        rect(cell, "poly", s - 0.075, stem_bottom, s + 0.075, p["y"])
        gate_pad(cell, s - PAD, TRACKS[gate_row], (s - 0.075, s + 0.075))
        spans.setdefault(gate_net, []).append(s - PAD)
        spans.setdefault(drain_net, []).append(d)

        if n_size:
            n = device(cell, d, *n_size, "n")
            to_rail(cell, n["strips"][0], n, y_strip_top)
            top = TRACKS[drain_row] + 0.165 if "strips" not in p else p["y"]
            strap(cell, d, n["y"] + n["w"], top, [TRACKS[drain_row]])

        if name.startswith("drv"):
            # output up through the vdd rail to the top edge
            via1(cell, d, Y_PTOP - 0.3)
            exit_box = rect(cell, "met2", d - WIRE / 2, Y_PTOP - 0.465, d + WIRE / 2, Y_VDD + RAIL + WELL)
            port(cell, "met2", db.DBox(exit_box.left, Y_VDD, exit_box.right, exit_box.top), drain_net)

        if n_size is None:
            # long-L NMOS under the N band, drain under the P drain, gate tab under the pad
            n = chain(cell, d + SD / 2 - (8 + 2 * SD), Y_LONG, 0.42, [8], "n")
            long_left = min(long_left, n["strips"][0] - SD / 2)
            to_rail(cell, n["strips"][0], n, Y_STRIP)
            strap(cell, d, DROP - 0.165, p["y"], [TRACKS[drain_row], DROP])
            riser(cell, d, Y_LONG + 0.21, DROP)
            x_tab = s - PAD
            y_tab = Y_LONG - 0.275
            rect(cell, "poly", x_tab - 0.165, y_tab - 0.165, x_tab + 0.165, Y_LONG)
            rect(cell, "licon", x_tab - 0.085, y_tab - 0.085, x_tab + 0.085, y_tab + 0.085)
            rect(cell, "npc", x_tab - 0.185, y_bar + 0.3, x_tab + 0.185, y_tab + 0.185)
            rect(cell, "li1", x_tab - 0.165, y_tab - 0.165, x_tab + 0.165, y_tab + 0.165)
            rect(cell, "mcon", x_tab - 0.085, y_tab - 0.085, x_tab + 0.085, y_tab + 0.085)
            rect(cell, "met1", x_tab - 0.16, y_tab - 0.16, x_tab + 0.16, y_tab + 0.16)
            riser(cell, x_tab, y_tab, DROP)
            strap(cell, x_tab, DROP - 0.165, TRACKS[0])

    # IMPLANTS
    # One implant a band: the gaps between neighbouring diffusions are under nsdm.1 and psdm.1.
    right = COLUMNS[-1][1] + 0.075 + SD + 0.125
    rect(cell, "nsdm", n13["strips"][0] - SD / 2 - 0.125, Y_NBOT - 0.125, right, Y_NBOT + 1.125)
    rect(cell, "nsdm", long_left - 0.125, Y_LONG - 0.125, right, Y_LONG + 0.545)
    rect(cell, "psdm", X_P3 - 0.125, Y_PTOP - 2.125, right, Y_PTOP + 0.125)

    # CHANNEL
    rows_of = {c[4]: c[5] for c in COLUMNS} | {c[6]: c[7] for c in COLUMNS}
    for net, xs in spans.items():
        if len(xs) > 1:
            track(cell, min(xs), max(xs), rows_of[net])

    # PORTS
    # vdd and vss labelled over their clear spots at the left end
    port(cell, "met1", db.DBox(0.5, vdd.bottom, 1.5, vdd.top), "vdd")
    port(cell, "met1", db.DBox(0.5, vss.bottom, 1.5, vss.top), "vss")
    mid = (Y_STRIP + y_top_row) / 2
    port(cell, "met2", db.DBox(fast.left, mid - 0.5, fast.right, mid + 0.5), "fast")
    return cell


if __name__ == "__main__":
    layout = new_layout()
    cell = draw(layout)
    box = cell.dbbox()
    cell.transform(db.DTrans(-box.left, -box.bottom))
    write(cell)
