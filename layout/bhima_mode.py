import klayout.db as db

from drawing import (
    BAR, SD, cuts, hline, mos_row, new_layout, port, rect, tap_strip, via1, via_stack,
    vline, write,
)

# ---- BHIMA_MODE
RING = 0.5
RAIL = 2.0  # vdd and vss rails, tap strips wide enough for a via stack from above
WIRE = 0.3  # met2 drain risers and met3 gate risers

# heights: stack and long-L row, ptap strip, N band, channel, P band, vdd rail
Y_STACK = 2.6  # lowest stack row
STACK_PITCH = 0.8
Y_LONG = 12.2  # long-L NMOS row (XNA6, XNB6), gate bars below
Y_STRIP = 13.2  # ptap strip between the long-L row and the N band
Y_NTOP = 15.2  # N band rows aligned at their tops, gate bars above
Y_NRING = 16.5
TRACKS = [17.8, 18.6, 19.4]  # met1 channel tracks
Y_PRING = 21.1
Y_PBOT = 22.6  # P band rows aligned at their bottoms, gate bars below
Y_VDD = 25.2
RIGHT = 38.6
WELL = 0.18  # n-well beyond its taps; the cell's left and top edges

# pull-down stack: two l=16 poly stripes across ten diffusion rows
STACK_X = 1.2
STACK_END = 0.6  # contacted diffusion at each row end
STACK_MID = 0.5  # uncontacted diffusion between the stripes
PD_L = 16.0

# columns: name, x, P (w, l), N (w, l) or None for a long-L delay NMOS, gate net, P and N drain nets
COLUMNS = [
    ("xi", 14.69, (0.84, 0.15), (0.42, 0.15), "x", "xi", "xi"),  # XPI, XNI
    ("nor_a1", 16.42, (0.84, 0.15), (0.42, 0.15), "x", "ma", "na"),  # XPA1, XNA1
    ("nor_a2", 18.155, (0.84, 0.15), (0.42, 0.15), "db", "na", "na"),  # XPA2, XNA2
    ("pre_a", 19.885, (0.84, 0.15), (0.42, 0.15), "na", "ba", "ba"),
    ("drv_a", 21.615, (2, 0.15), (1, 0.15), "ba", "fm", "fm"),
    ("sense_a", 23.345, (0.42, 0.5), (1, 0.15), "fm", "sa", "sa"),
    ("delay_a", 25.425, (0.42, 0.15), None, "sa", "da", "da"),
    ("nor_b1", 27.155, (0.84, 0.15), (0.42, 0.15), "xi", "mb", "nb"),  # XPB1, XNB1
    ("nor_b2", 28.89, (0.84, 0.15), (0.42, 0.15), "da", "nb", "nb"),  # XPB2, XNB2
    ("pre_b", 30.62, (0.84, 0.15), (0.42, 0.15), "nb", "bb", "bb"),
    ("drv_b", 32.35, (2, 0.15), (1, 0.15), "bb", "fm_b", "fm_b"),
    ("sense_b", 34.08, (0.42, 0.5), (1, 0.15), "fm_b", "sb", "sb"),
    ("delay_b", 36.16, (0.42, 0.15), None, "sb", "db", "db"),
]
X_GATE_X = 8.0  # riser of XP3's and XN3's gates (x), under both long gates
TRACK = {"x": 0, "na": 0, "ba": 0, "fm": 0, "sa": 0, "da": 0, "bb": 0, "sb": 0, "xi": 1, "nb": 1, "fm_b": 1,
         "db": 2}


def device(cell, x, w, l, kind, y=None):
    """One finger at x: a P device hangs from Y_PBOT with its bar below, an N device from Y_NTOP
    with its bar above. Returns the strip centres (source or drain), the gate span and the bar."""
    if kind == "p":
        y, side = Y_PBOT, "b"
    elif y is None:
        y, side = Y_NTOP - w, "t"
    else:
        side = "b"
    row = mos_row(cell, x, y, w, l, side, kind)
    bar = row["bar"][side]
    gate = row["gates"][0]
    # A lone 0.15 um gate is narrower than its contact: widen the bar's pad to hold it.
    if l < 0.3:
        centre = (gate[0] + gate[1]) / 2
        for name in ("poly", "li1", "met1"):
            rect(cell, name, centre - 0.185, bar - BAR / 2, centre + 0.185, bar + BAR / 2)
    left, right = row["strips"]
    return {"L": left, "R": right, "gate": gate, "bar": bar, "y": y, "w": w}


def gate_riser(cell, devices, x, y_to=None):
    """Join the gate bars of the devices to a met3 riser at x (bars stretched on met1)."""
    ys = []
    for dev in devices:
        g1, g2 = dev["gate"]
        rect(cell, "met1", min(x, g1) - 0.25, dev["bar"] - BAR / 2, max(x, g2), dev["bar"] + BAR / 2)
        if dev["bar"] not in ys:
            via_stack(cell, x, dev["bar"], "met1", "met3")
        ys.append(dev["bar"])
    if y_to is not None:
        ys.append(y_to)
    vline(cell, x, min(ys), max(ys), "met3", WIRE)


def riser(cell, x, y1, y2):
    """met2 drain riser with a via at each end, 0.1 um past each via for its end enclosure."""
    via1(cell, x, y1)
    via1(cell, x, y2)
    return rect(cell, "met2", x - WIRE / 2, min(y1, y2) - 0.25, x + WIRE / 2, max(y1, y2) + 0.25)


def strip_mid(dev):
    return dev["y"] + dev["w"] / 2


def to_rail(cell, x, dev, y_rail):
    """Source strip's met1 stretched to a rail."""
    edge = dev["y"] + dev["w"] if y_rail > dev["y"] else dev["y"]
    rect(cell, "met1", x - 0.13, min(edge, y_rail), x + 0.13, max(edge, y_rail))


def jumper(cell, xs, devices, y):
    """met1 link on the far side of a band: each strip's met1 stretched to a bar at y."""
    for x, dev in zip(xs, devices):
        to_rail(cell, x, dev, y)
    rect(cell, "met1", min(xs) - 0.13, y - 0.13, max(xs) + 0.13, y + 0.13)


def draw(layout):
    cell = layout.create_cell("bhima_mode")

    # WELLS, RINGS AND RAILS
    rect(cell, "nwell", -WELL, Y_PRING - WELL, RIGHT + WELL, Y_VDD + RAIL + WELL)
    tap_strip(cell, 0.0, Y_PRING, RING, Y_VDD + RAIL, "n")
    tap_strip(cell, RIGHT - RING, Y_PRING, RIGHT, Y_VDD + RAIL, "n")
    tap_strip(cell, RING, Y_PRING, RIGHT - RING, Y_PRING + RING, "n")
    vdd = tap_strip(cell, RING, Y_VDD, RIGHT - RING, Y_VDD + RAIL, "n")
    tap_strip(cell, 0.0, 0.0, RING, Y_NRING + RING)
    tap_strip(cell, RIGHT - RING, 0.0, RIGHT, Y_NRING + RING)
    vss = tap_strip(cell, RING, 0.0, RIGHT - RING, RAIL)
    tap_strip(cell, RING, Y_STRIP, RIGHT - RING, Y_STRIP + RING)
    tap_strip(cell, RING, Y_NRING, RIGHT - RING, Y_NRING + RING)
    y_pring = Y_PRING + RING / 2
    y_nring = Y_NRING + RING / 2

    # SCHMITT TRIGGER
    x_fast = 1.0
    p1 = device(cell, 1.55, 0.84, 0.5, "p")
    p2 = device(cell, 3.33, 1.0, 0.5, "p")
    p3 = device(cell, 5.11, 0.42, 8, "p")
    n1 = device(cell, 1.55, 0.42, 2, "n")
    n2 = device(cell, 4.83, 0.42, 0.5, "n")
    n3 = device(cell, 6.61, 0.42, 4, "n")
    gate_riser(cell, [p1, p2, n1, n2], x_fast)
    to_rail(cell, p1["L"], p1, Y_VDD)
    to_rail(cell, n1["L"], n1, Y_STRIP + RING)
    jumper(cell, [p1["R"], p2["L"], p3["L"]], [p1, p2, p3], Y_PBOT + 1.4)  # sp
    jumper(cell, [n1["R"], n2["L"], n3["L"]], [n1, n2, n3], Y_NTOP - 0.9)  # sn
    riser(cell, p3["R"], strip_mid(p3), y_nring)  # XP3's drain on vss
    riser(cell, n3["R"], strip_mid(n3), y_pring)  # XN3's drain on vdd

    # INVERTER COLUMNS AND NORS
    # Every column is a P device over an N device at the same x: its gate riser 0.55 um left of
    # the row, its drain riser on the right strip. A NOR is two columns; its series PMOS are linked
    # above the band (ma, mb), so the second PMOS's left strip is no source.
    columns = {}
    for name, x, p_size, n_size, net, p_out, n_out in COLUMNS:
        p = device(cell, x, *p_size, "p")
        if name not in ("nor_a2", "nor_b2"):
            to_rail(cell, p["L"], p, Y_VDD)
        if n_size:
            n = device(cell, x, *n_size, "n")
            to_rail(cell, n["L"], n, Y_STRIP + RING)
        else:
            # long-L delay NMOS under the N band, drain under its PMOS's drain
            n = device(cell, p["R"] + SD / 2 - (8 + 2 * SD), 0.42, 8, "n", y=Y_LONG)
            to_rail(cell, n["L"], n, Y_STRIP)
        columns[name] = {"p": p, "n": n, "gate": x - 0.55, "net": net, "out": (p_out, n_out)}
    for side in ("a", "b"):
        first, second = columns[f"nor_{side}1"]["p"], columns[f"nor_{side}2"]["p"]
        jumper(cell, [first["R"], second["L"]], [first, second], Y_PBOT + 1.2)

    # PULL-DOWN STACK
    # Each row is two l=16 gates in series on one diffusion; the rows are joined end to end in a
    # serpentine from fast (top row, left end) to vss (bottom row, left end).
    stripe_a = STACK_X + STACK_END
    stripe_b = stripe_a + PD_L + STACK_MID
    stack_right = stripe_b + PD_L + STACK_END
    rows = [Y_STACK + (9 - r) * STACK_PITCH for r in range(10)]
    for y in rows:
        rect(cell, "diff", STACK_X, y, stack_right, y + 0.42)
    rect(cell, "nsdm", STACK_X - 0.125, rows[-1] - 0.125, stack_right + 0.125, rows[0] + 0.42 + 0.125)
    y_bar = rows[0] + 0.42 + 0.3
    for x in (stripe_a, stripe_b):
        rect(cell, "poly", x, rows[-1] - 0.13, x + PD_L, y_bar + BAR)
    bar = rect(cell, "poly", stripe_a, y_bar, stripe_b + PD_L, y_bar + BAR)
    rect(cell, "npc", bar.left - 0.1, bar.bottom - 0.1, bar.right + 0.1, bar.top + 0.1)
    cuts(cell, "licon", bar, 0.17, 0.17, 0.09)
    rect(cell, "li1", bar.left, bar.bottom, bar.right, bar.top)
    cuts(cell, "mcon", bar, 0.17, 0.19, 0.09)
    x_vdd = RIGHT - 1.1
    rect(cell, "met1", bar.left, bar.bottom, x_vdd, bar.top)

    ends = {"L": STACK_X + STACK_END / 2, "R": stack_right - STACK_END / 2}
    for y in rows:
        for x in ends.values():
            rect(cell, "licon", x - 0.085, y + 0.125, x + 0.085, y + 0.295)
    for r in range(9):
        x = ends["R" if r % 2 == 0 else "L"]
        rect(cell, "li1", x - 0.085, rows[r + 1] + 0.045, x + 0.085, rows[r] + 0.375)
    rect(cell, "li1", RING - 0.1, rows[9] + 0.045, ends["L"] + 0.085, rows[9] + 0.375)  # vss

    # gates on vdd: a met2 riser from the well's tap ring
    via_stack(cell, x_vdd, y_bar + BAR / 2, "met1", "met2")
    via_stack(cell, x_vdd, y_pring, "met1", "met2")
    vline(cell, x_vdd, y_bar + BAR / 2, y_pring, "met2", WIRE)

    # fast: the stack's top row, down the left edge to the Schmitt gates
    y_top_row = rows[0] + 0.21
    via_stack(cell, ends["L"], y_top_row, "li1", "met2")
    hline(cell, 0.25, ends["L"], y_top_row, "met2", WIRE)
    vline(cell, 0.25, y_top_row, TRACKS[0], "met2", WIRE)
    fast = hline(cell, -WELL + WIRE / 2, x_fast, TRACKS[0], "met2", WIRE)
    via_stack(cell, x_fast, TRACKS[0], "met2", "met3")

    # CHANNEL
    # Nets between columns on met1 tracks; gates come in on met3 risers, drains on met2 risers.
    gates = {"x": [X_GATE_X]}
    drains = {"x": [(p2["R"], p2), (n2["R"], n2)]}
    gate_riser(cell, [p3, n3], X_GATE_X, TRACKS[TRACK["x"]])
    for entry in columns.values():
        net = entry["net"]
        gate_riser(cell, [entry["p"], entry["n"]], entry["gate"], TRACKS[TRACK[net]])
        gates.setdefault(net, []).append(entry["gate"])
        for side, out in zip("pn", entry["out"]):
            if out in TRACK:
                drains.setdefault(out, []).append((entry[side]["R"], entry[side]))

    exits = {}
    for net, row in TRACK.items():
        y = TRACKS[row]
        xs = gates[net] + [x for x, _ in drains[net]]
        hline(cell, min(xs) - 0.1, max(xs) + 0.1, y, "met1", WIRE)
        for x in gates[net]:
            via_stack(cell, x, y, "met1", "met3")
        for x, dev in drains[net]:
            riser(cell, x, strip_mid(dev), y)
        # the sense stages' P and N drains are 0.35 um apart: one met2 piece joins them at the track
        xs_d = sorted({round(x, 3) for x, _ in drains[net]})
        if len(xs_d) == 2 and xs_d[1] - xs_d[0] < 0.6:
            rect(cell, "met2", xs_d[0] - WIRE / 2, y - 0.25, xs_d[1] + WIRE / 2, y + 0.25)
        if net in ("fm", "fm_b"):
            p = [dev for _, dev in drains[net] if dev["y"] == Y_PBOT][0]
            exits[net] = vline(cell, p["R"], strip_mid(p), Y_VDD + RAIL + WELL - WIRE / 2, "met2", WIRE)

    # PORTS
    # vdd and vss labelled over their clear spots, left of every met2
    port(cell, "met1", db.DBox(2.0, vdd.bottom, 4.0, vdd.top), "vdd")
    port(cell, "met1", db.DBox(2.0, vss.bottom, 4.0, vss.top), "vss")
    port(cell, "met2", fast, "fast")
    for net, box in exits.items():
        port(cell, "met2", db.DBox(box.left, Y_VDD, box.right, box.top), net)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    cell = draw(layout)
    box = cell.dbbox()
    cell.transform(db.DTrans(-box.left, -box.bottom))
    write(cell)
