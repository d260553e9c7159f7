import klayout.db as db

import bhima_bias
import bhima_core
import bhima_divider
import bhima_mode
from drawing import hline, new_layout, port, port_shape, power_tap, rect, vline, write
from drawing import via_stack as via_stack_off_grid

# ---- FLOOR PLAN (um)
# The divider stands at the left, beside the core's inverting input; the bias and the three
# receivers (gain at the bottom, chop mirrored in the middle, mode at the top) sit under the core,
# below a channel that carries pbias and the mode, gain and chop lines on met3. The gain lines run
# on to the divider's tap switches.
EDGE = 4.4  # left margin: the met4 supply spines
BOTTOM = 0.5  # below the bias and the gain receiver
GAP = 1.0  # between the divider and the core
LOWER_GAP = 2.0  # between the bias and the receivers
SHIFT = {"mode": 0.0, "chop": 3.0, "gain": 6.0}  # steps to the right, so that the outputs' risers differ in x
TRACK = 0.6  # met3 channel tracks and met4 risers
PITCH = 1.4  # channel track pitch
CHANNEL = ["pbias", "fm_b", "fm", "g4_b", "g4", "c_b", "c"]  # tracks from the bottom up
STRAP = 1.6  # met5 supply straps
SPINE = {"vss": 1.0, "vdd": 3.0}  # x of the met4 spines
RISER_FOOT = 0.5  # a receiver output's riser lands this far inside the cell's edge, over its vdd rail
FOOT = 0.4  # that landing's pads across the output line, narrow enough for the receiver's met2 spacing

# Core-local points where the top reaches the core's inner ports and rails, chosen clear of the
# core's own wiring on the metals that each stack passes.
CORE_INN_X = 3.4  # met3 trunk
CORE_INN_SPAN = (37.8, 46.0)
CORE_INP = (70.7, 34.0)  # met3 trunk
CORE_PBIAS = (71.9, 41.0)  # met3 trunk
CORE_VOUT = (129.5, 46.4)  # met3 trunk
CORE_VOUT_STRAP = 51.5  # met4 across the core, clear of the tail's gate bar and the vdd tap
DIVIDER_VOUT_FINGER = 3.0  # Cf's bottom plate to the vout riser, clear of the capm
DIVIDER_VOUT_DROP = 4.9  # below the plate's top edge: under the core's vout strap, above fb's met4
# met2 gate lines at the core's bottom edge
CORE_LINES = {"fm": (66.585, -37.0), "fm_b": (40.585, -37.0), "g4": (58.0, -37.0), "g4_b": (62.585, -37.0),
              "c": (46.0, -37.0), "c_b": (44.0, -37.0)}
# Supply taps, leaf-local: points on each leaf's met1 rails with no met2 to met4 above them.
TAPS = {
    "core": {"vdd": [(30.0, 53.55)], "vss": [(30.0, 0.25)]},  # n-well ring top, ptap ring bottom
    "mode": {"vdd": [(1.0, 11.705)], "vss": [(1.0, 0.625)]},  # its rails, at the left clear spots
    "gain": {"vdd": [(1.0, 11.705)], "vss": [(1.0, 0.625)]},
    "divider": {"vss": [(3.0, 0.25)]},  # ring bottom
    "bias": {"vdd": [(3.5, 40.815)], "vss": [(3.5, 1.125)]},
}


def grid(value):
    return round(value / 0.01) * 0.01


def via_stack(cell, x, y, bottom, top, width, height):
    """A via stack centred on the 10 nm grid, so that every cut keeps its exact size."""
    return via_stack_off_grid(cell, grid(x), grid(y), bottom, top, width, height)


def place(top, child, x, y, mirror=False):
    """Place child with its bounding box's lower left corner at (x, y), mirrored in y if asked;
    returns the instance's transformation."""
    box = child.dbbox()
    if mirror:
        trans = db.DTrans(db.DTrans.M0, db.DVector(x - box.left, y + box.top))
    else:
        trans = db.DTrans(db.DVector(x - box.left, y - box.bottom))
    top.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def draw(layout):
    top = layout.create_cell("bhima_buffer")
    core = bhima_core.draw(layout)
    divider = bhima_divider.draw(layout)
    bias = bhima_bias.draw(layout)
    mode = bhima_mode.draw(layout)
    receiver = mode.dbbox()

    # PLACEMENT
    # The mode receiver's vdd rail is level with the bias's vdd and the gain receiver's vss with the
    # bias's vss, so that each pair shares one met5 strap: separate straps there would stand closer
    # than met5's spacing, and their via4 cuts would merge. The chop receiver between them is
    # mirrored: its vss rail abuts the mode receiver's, and its vdd rail is joined to the gain
    # receiver's across the gap, so it needs no strap of its own.
    mode_y = BOTTOM + TAPS["bias"]["vdd"][0][1] - TAPS["mode"]["vdd"][0][1]
    gain_y = BOTTOM + TAPS["bias"]["vss"][0][1] - TAPS["gain"]["vss"][0][1]
    # the ptap rails' edges sit inside the cell's box, so the mirrored cell overlaps by twice that
    _, vss_rail = port_shape(mode, "vss")
    chop_y = mode_y - receiver.height() + 2 * (vss_rail.bottom - receiver.bottom)
    if chop_y < gain_y + receiver.height():
        raise ValueError("the three receivers do not fit between the bias's rails")
    lower = max(bias.dbbox().height(), mode_y - BOTTOM + receiver.height())
    channel = len(CHANNEL) * PITCH + 1.0
    core_bottom = BOTTOM + lower + channel
    height = max(core_bottom + core.dbbox().height(), BOTTOM + divider.dbbox().height())
    core_bottom = height - core.dbbox().height()
    at = {}
    at["divider"] = place(top, divider, EDGE, height - divider.dbbox().height())
    core_left = EDGE + divider.dbbox().width() + GAP
    at["core"] = place(top, core, core_left, core_bottom)
    at["bias"] = place(top, bias, core_left, BOTTOM)
    receiver_x = core_left + bias.dbbox().width() + LOWER_GAP
    at["mode"] = place(top, mode, receiver_x + SHIFT["mode"], mode_y)
    at["chop"] = place(top, mode, receiver_x + SHIFT["chop"], chop_y, mirror=True)
    at["gain"] = place(top, mode, receiver_x + SHIFT["gain"], gain_y)
    if receiver_x + max(SHIFT.values()) + receiver.width() > core_left + core.dbbox().width():
        raise ValueError("a receiver reaches past the core's right edge")

    def core_point(point):
        return at["core"] * db.DPoint(point[0], point[1])

    def leaf_port(cell, name, key):
        metal, box = port_shape(cell, name)
        return metal, at[key] * box

    # chop's vdd rail joined to the gain receiver's across the gap by two met1 straps, each narrow
    # enough that the rails stay ordinary met1; the two n-wells joined if they stand too close
    gain_box, chop_box = at["gain"] * receiver, at["chop"] * receiver
    _, gain_vdd = leaf_port(mode, "vdd", "gain")
    _, chop_vdd = leaf_port(mode, "vdd", "chop")
    for x in (gain_box.left + 3.0, chop_box.right - 3.0):
        rect(top, "met1", x - 0.5, gain_vdd.bottom, x + 0.5, chop_vdd.top)
    if chop_box.bottom - gain_box.top < 1.3:
        rect(top, "nwell", gain_box.left, gain_box.top - 0.5, chop_box.right, chop_box.bottom + 0.5)

    # CHANNEL TRACKS, MET3
    track_y = {name: BOTTOM + lower + 0.8 + i * PITCH for i, name in enumerate(CHANNEL)}
    reach = {name: [] for name in CHANNEL}

    # leaves below: met2 up from each port on their top edge to its track
    for key, cell in (("bias", bias), ("mode", mode)):
        for name in CHANNEL:
            try:
                metal, box = leaf_port(cell, name, key)
            except ValueError:
                continue
            x = box.center().x
            vline(top, x, box.top - 0.3, track_y[name], metal, 0.5)
            via_stack(top, x, track_y[name], metal, "met3", TRACK, TRACK)
            reach[name].append(x)

    # gain and chop receivers: met4 risers from their outputs' ends over the receivers above, which
    # have no met3 or met4; each lands on its output at the end nearest the vdd rail
    for key, pairs in (("gain", (("g4", "fm"), ("g4_b", "fm_b"))), ("chop", (("c", "fm"), ("c_b", "fm_b")))):
        for name, port_name in pairs:
            metal, box = leaf_port(mode, port_name, key)
            y = box.top - RISER_FOOT if key == "gain" else box.bottom + RISER_FOOT
            foot = db.DPoint(box.center().x, y)
            via_stack(top, foot.x, foot.y, metal, "met4", FOOT, 0.7)
            vline(top, foot.x, foot.y, track_y[name], "met4", TRACK)
            via_stack(top, foot.x, track_y[name], "met3", "met4", TRACK, TRACK)
            reach[name].append(foot.x)

    # core above: met4 risers down from its gate lines and pbias
    risers = {name: (core_point(point), "met2") for name, point in CORE_LINES.items()}
    risers["pbias"] = (core_point(CORE_PBIAS), "met3")
    for name, (point, metal) in risers.items():
        via_stack(top, point.x, point.y, metal, "met4", TRACK, TRACK)
        vline(top, point.x, point.y, track_y[name], "met4", TRACK)
        via_stack(top, point.x, track_y[name], "met3", "met4", TRACK, TRACK)
        reach[name].append(point.x)

    # divider at the left: the gain tracks end on its two met2 trunks
    for name in ("g4", "g4_b"):
        metal, box = leaf_port(divider, name, "divider")
        if not box.bottom + TRACK <= track_y[name] <= box.top - TRACK:
            raise ValueError(f"the divider's {name} trunk ({box.bottom:.2f}..{box.top:.2f}) misses its track ({track_y[name]:.2f})")
        x = box.center().x
        via_stack(top, x, track_y[name], metal, "met3", TRACK, TRACK)
        reach[name].append(x)
    for name in CHANNEL:
        hline(top, min(reach[name]), max(reach[name]), track_y[name], "met3", TRACK)

    # GATE LINE: the divider's inn straight across to the core's inverting-input trunk, met4
    metal, box = leaf_port(divider, "inn", "divider")
    gate = box.center()
    low, high = (core_point((CORE_INN_X, y)).y for y in CORE_INN_SPAN)
    if not low + TRACK / 2 <= gate.y <= high - TRACK / 2:
        raise ValueError(f"the divider's inn ({gate.y:.2f}) is not level with the core's inn trunk ({low:.2f}..{high:.2f})")
    inn = db.DPoint(core_point((CORE_INN_X, 0.0)).x, gate.y)
    via_stack(top, gate.x, gate.y, metal, "met4", TRACK, TRACK)
    hline(top, gate.x, inn.x, gate.y, "met4", TRACK)
    via_stack(top, inn.x, inn.y, "met3", "met4", TRACK, TRACK)

    # OUTPUT: the core's vout trunk to Cf's bottom plate in the divider, met4 across the core. The
    # plate is reached by a met3 finger off its right side, so that no met4 passes over the capm.
    out = core_point(CORE_VOUT)
    strap_y = core_point((0.0, CORE_VOUT_STRAP)).y
    metal, plate = leaf_port(divider, "vout", "divider")
    finger_x = plate.right + DIVIDER_VOUT_FINGER
    finger_y = grid(plate.top - DIVIDER_VOUT_DROP)
    rect(top, metal, plate.right - 0.3, finger_y - TRACK / 2, finger_x + TRACK / 2, finger_y + TRACK / 2)
    via_stack(top, finger_x, finger_y, metal, "met4", TRACK, TRACK)
    vline(top, finger_x, finger_y, strap_y, "met4", TRACK)
    hline(top, finger_x, out.x, strap_y, "met4", TRACK)
    via_stack(top, out.x, out.y, "met3", "met4", TRACK, TRACK)
    vout_pin = vline(top, out.x, out.y, strap_y, "met4", TRACK)

    # INPUT, MODE, CHOP AND GAIN PINS: met4 down to the bottom edge
    inp = core_point(CORE_INP)
    via_stack(top, inp.x, inp.y, "met3", "met4", TRACK, TRACK)
    vin_pin = vline(top, inp.x, inp.y, TRACK / 2, "met4", TRACK)
    # Each receiver's input is taken left on met3, clear of its tap stacks, then down on met4: the
    # mode pin in the gap beside the bias, the chop pin between the mode and chop receivers' left
    # edges, the gain pin between the chop and gain receivers' left edges (SHIFT apart).
    pins = {}
    pin_x = {"fast": receiver_x - LOWER_GAP / 2, "chop": receiver_x + SHIFT["chop"] / 2,
             "gain4": receiver_x + (SHIFT["chop"] + SHIFT["gain"]) / 2}
    for key, name in (("mode", "fast"), ("chop", "chop"), ("gain", "gain4")):
        x = pin_x[name]
        metal, box = leaf_port(mode, "fast", key)
        port_x = box.left + 0.3
        y = box.center().y
        via_stack(top, port_x, y, metal, "met3", TRACK, TRACK)
        hline(top, x, port_x, y, "met3", TRACK)
        via_stack(top, x, y, "met3", "met4", TRACK, TRACK)
        pins[name] = vline(top, x, y, TRACK / 2, "met4", TRACK)

    # SUPPLIES: a met5 strap at each tap height, met4 spines at the left edge
    straps = {}
    for key, nets in TAPS.items():
        for name, points in nets.items():
            for x, y in points:
                point = at[key] * db.DPoint(x, y)
                power_tap(top, grid(point.x), grid(point.y), "met1")
                # rails a few nm apart share one strap
                level = next((y for net, y in straps if net == name and abs(y - point.y) < 0.2), point.y)
                straps[(name, level)] = max(straps.get((name, level), point.x), point.x)
    spines = {}
    for name in SPINE:
        heights = [y for net, y in straps if net == name]
        for y in heights:
            rect(top, "met5", SPINE[name] - STRAP / 2, y - STRAP / 2, straps[(name, y)] + STRAP / 2, y + STRAP / 2)
            power_tap(top, SPINE[name], grid(y), "met4")
        spines[name] = vline(top, SPINE[name], min(heights), max(heights), "met4", STRAP)

    # PORTS
    port(top, "met4", spines["vdd"], "vdd")
    port(top, "met4", spines["vss"], "vss")
    port(top, "met4", vin_pin, "vin")
    port(top, "met4", vout_pin, "vout")
    port(top, "met4", pins["fast"], "fast")
    port(top, "met4", pins["gain4"], "gain4")
    port(top, "met4", pins["chop"], "chop")
    return top


if __name__ == "__main__":
    layout = new_layout()
    write(draw(layout))
