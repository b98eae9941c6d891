# Banmira core layout from IHP SG13G2 PCells; writes build/gds/core.gds
import os

import pya

# device sizes in um, named as in ip/core.spice, ip/integrator.spice and ip/fb_inverter.spice
SIZES = {
    "integrator.Xdiode": dict(w=6.0, l=1.0, ng=2),
    "integrator.Xcopy": dict(w=6.0, l=1.0, ng=2),
    "integrator.Xdcasc": dict(w=9.6, l=0.5, ng=2),
    "integrator.Xccasc": dict(w=9.6, l=0.5, ng=2),
    "integrator.Xrd": dict(w=1.0, l=15.4),
    "integrator.Xrc": dict(w=1.0, l=15.4),
    "Xint1.side": 17.62,
    "Xint2.side": 7.27,
    "Xca0": 5.63,
    "Xca1": 8.14,
    "Xca2": 11.7,
    "Xcb0": 3.4,
    "Xcb1": 4.93,
    "Xcb2": 7.1,
    "Xsa0": dict(w=0.8, l=0.13, ng=1),
    "Xsa1": dict(w=1.6, l=0.13, ng=1),
    "Xsa2": dict(w=3.2, l=0.13, ng=2),
    "Xsb0": dict(w=0.3, l=0.13, ng=1),
    "Xsb1": dict(w=0.6, l=0.13, ng=1),
    "Xsb2": dict(w=1.2, l=0.13, ng=1),
    "Xout": dict(w=6.08, l=1.0, ng=2),
    "Xro": dict(w=1.0, l=15.2),
    "fb_inverter.Xdiode": dict(w=16.0, l=0.4, ng=2),
    "fb_inverter.Xcopy": dict(w=16.0, l=0.4, ng=2),
    "fb_inverter.Xdcasc": dict(w=16.0, l=0.4, ng=2),
    "fb_inverter.Xccasc": dict(w=16.0, l=0.4, ng=2),
    "Xs": dict(w=8.0, l=2.0, ng=2),
    "Xc": dict(w=8.0, l=0.5, ng=2),
}
PORTS = ["vdd", "vss", "nodea", "g2", "copy_drain", "vbp", "vbpc", "vbnc", "cap_on2", "cap_on1", "cap_on0"]

# finger pitch of the mirror rows (0.62 um between islands) and the width of a ten-finger row
PITCH = max(SIZES[key]["l"] for key in ("integrator.Xdiode", "integrator.Xcopy", "Xout", "Xs", "Xc")) + 1.3
FB_PITCH = max(SIZES[key]["l"] for key in ("fb_inverter.Xdiode", "fb_inverter.Xcopy")) + 1.3
ROW = 10 * PITCH

# routing grid: M2 tracks under each row, M3 trunks in a spine of columns at x < 0
TRACK = 0.55
COLUMN = 1.0
SPINE = 18
LEFT_EDGE = -2.0 - COLUMN * (SPINE - 1) - 1.5

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
LAYERS = dict(activ=(1, 0), psd=(14, 0), nwell=(31, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), via1=(19, 0),
              m2=(10, 0), via2=(29, 0), m3=(30, 0), m3pin=(30, 2), m3text=(30, 25), via3=(49, 0), m4=(50, 0),
              m5=(67, 0), tm1=(126, 0))
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
wires = {"m1": [], "m2": [], "m3": [], "m4": []}
tracks = []


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def wire(level, net, x1, y1, x2, y2):
    rect(level, x1, y1, x2, y2)
    wires[level].append((net, pya.DBox(x1, y1, x2, y2)))


def place(device, params, x, y, rotation=0):
    cell = layout.create_cell(device, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))


def um(value):
    return f"{value:g}u"


def mos_row(device, y0, x0, pitch, sizes, slots, gate, dummy):
    """One finger a slot. Slots hold (left net, right net), "dummy" or None, and sizes the SIZES key of each.
    A channel below the fingers has an M2 track for each net; the gate bar above them carries the gate track."""
    nets = list(dict.fromkeys(net for slot in slots if slot for net in ((dummy, dummy) if slot == "dummy" else slot)))
    channel = {net: y0 + 0.3 + TRACK * index for index, net in enumerate(nets)}
    ya = y0 + TRACK * len(nets) + 0.5
    tallest = max(SIZES[size]["w"] / SIZES[size]["ng"] for size in sizes)
    bar = ya + tallest + 0.35
    span, groups = {}, [[]]
    for index, slot in enumerate(slots):
        if slot in (None, "dummy") and groups[-1]:
            groups.append([])
        if slot is None:
            continue
        size = SIZES[sizes[index]]
        finger, length = size["w"] / size["ng"], size["l"]
        x = x0 + index * pitch
        place(device, dict(w=um(finger), l=um(length), ng=1), x, ya)
        gate_x = x + 0.34 + length / 2
        rect("poly", x + 0.34, ya + finger, x + 0.34 + length, bar + 0.2)
        rect("cont", gate_x - 0.08, bar - 0.08, gate_x + 0.08, bar + 0.08)
        left, right = (dummy, dummy) if slot == "dummy" else slot
        for net, strip in ((left, x + 0.15), (right, x + 0.53 + length)):
            wire("m1", net, strip - 0.08, y0 + 0.15, strip + 0.08, ya + finger)
            span.setdefault(net, []).append(strip)
        if slot == "dummy":
            # Gate, source and drain all go to the rail, so LVS drops the dummy as a shorted device.
            rect("m1", x + 0.07, ya + finger, x + 0.23, bar + 0.15)
            rect("m1", x + 0.45 + length, ya + finger, x + 0.61 + length, bar + 0.15)
            wire("m1", dummy, x + 0.07, bar - 0.15, x + 0.61 + length, bar + 0.15)
        else:
            groups[-1].append(gate_x)
    for net, y in channel.items():
        tracks.append((net, y, min(span[net]), max(span[net])))

    # one gate bar for each run of fingers between dummies
    groups = [group for group in groups if group]
    for group in groups:
        wire("m1", gate, group[0] - 0.3, bar - 0.15, group[-1] + 0.3, bar + 0.15)
    tracks.append((gate, bar, groups[0][0] - 0.3, groups[-1][-1] + 0.3))

    if device == "pmos":
        # One pSD over the row: the PCells' own leave notches under 0.31 um (pSD.b) between fingers.
        right = x0 + (len(slots) - 1) * pitch + max(SIZES[size]["l"] for size in sizes) + 0.86
        rect("psd", x0 - 0.18, ya - 0.3, right, ya + tallest + 0.3)
    return bar + 0.2


def resistor_row(y0, x0, entries):
    """Entries hold (bottom net, top net, SIZES key). The ends run into a channel below and one above."""
    bottoms = list(dict.fromkeys(entry[0] for entry in entries))
    yb = y0 + TRACK * len(bottoms) + 0.8
    yt = yb + max(SIZES[entry[2]]["l"] for entry in entries) + 0.8
    for index, (bottom, top_net, size) in enumerate(entries):
        x, length = x0 + index * 2.0, SIZES[size]["l"]
        place("rppd", dict(w=um(SIZES[size]["w"]), l=um(length), b=0), x, yb)
        wire("m1", bottom, x + 0.35, y0 + 0.15, x + 0.65, yb - 0.2)
        wire("m1", top_net, x + 0.35, yb + length + 0.2, x + 0.65, yt + TRACK * len(entries))
        tracks.append((top_net, yt + 0.3 + TRACK * index, x + 0.5, x + 0.5))
    for index, net in enumerate(bottoms):
        ends = [x0 + i * 2.0 + 0.5 for i, entry in enumerate(entries) if entry[0] == net]
        tracks.append((net, y0 + 0.3 + TRACK * index, min(ends), max(ends)))
    return yt + TRACK * len(entries) + 0.2


def tap_row(device, net, y0, x0, length=ROW):
    # Taps stay 1 um wide, since other ntap1 widths fail NBL.a in the kit deck.
    place(device, dict(w="1u", l=um(length)), x0 + length, y0, 90)
    wire("m1", net, x0 + 0.16, y0 + 0.08, x0 + length - 0.16, y0 + 0.92)
    tracks.append((net, y0 + 0.5, x0 + 0.16, x0 + length - 0.16))
    return y0 + 1.0


def trim_row(top, x0, segments):
    """Segments as (MIM key, switch key, bottom plate net, select net), bottoms aligned, each over
    its switch fingers. Returns the row's bottom, the y of the TopMetal1 strip over the top plates
    and the right edge of the last segment."""
    tallest = max(SIZES[segment[0]] for segment in segments)
    widest = max(SIZES[segment[1]]["w"] / SIZES[segment[1]]["ng"] for segment in segments)
    bottom = top - tallest
    ya = bottom - 1.8 - widest
    channel = {f"cap_on{k}": ya - 1.3 - TRACK * k for k in range(3)}
    y_tap = ya - 4.0
    x, gates = x0, {}
    for side_key, switch_key, plate, gate in segments:
        side = SIZES[side_key]
        place("cmim", dict(w=um(side), l=um(side)), x, bottom)
        finger = SIZES[switch_key]["w"] / SIZES[switch_key]["ng"]
        for k in range(SIZES[switch_key]["ng"]):
            xs = x + 0.2 + 2.0 * k
            place("nmos", dict(w=um(finger), l=um(SIZES[switch_key]["l"]), ng=1), xs, ya)
            wire("m1", "vss", xs + 0.07, y_tap + 0.9, xs + 0.23, ya + finger)

            # drain up to the bottom plate on Metal5
            via_y = ya + finger + 0.6
            wire("m1", plate, xs + 0.58, ya, xs + 0.74, via_y)
            place("via_stack", dict(b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2), xs + 0.8, via_y)
            rect("m5", xs + 0.45, via_y - 0.3, xs + 1.15, bottom)

            # gate contact below the finger, clear of the source strip
            rect("poly", xs + 0.34, ya - 0.75, xs + 0.47, ya)
            rect("poly", xs + 0.34, ya - 0.75, xs + 0.86, ya - 0.45)
            rect("cont", xs + 0.58, ya - 0.68, xs + 0.74, ya - 0.52)
            wire("m1", gate, xs + 0.53, channel[gate] - 0.15, xs + 0.79, ya - 0.45)
            gates.setdefault(gate, []).append(xs + 0.66)
        x += side + 2.2
    for gate, spots in gates.items():
        tracks.append((gate, channel[gate], min(spots), max(spots)))
    right = x - 2.2
    tap_row("ptap1", "vss", y_tap, x0, round(right - x0, 2))
    return y_tap, bottom + 1.13, right


D = "dummy"

# right of the spine: NMOS mirrors and the source resistors
y = tap_row("ptap1", "vss", 0.0, 0.0) + 0.8

# integrator 1, D C C D between dummies
int1 = ["integrator.Xdiode", "integrator.Xdiode", "integrator.Xcopy", "integrator.Xcopy", "integrator.Xdiode", "integrator.Xdiode"]
y = mos_row("nmos", y, 0.0, PITCH, int1,
            [D, ("ds1", "dx1"), ("copy1_source", "cx1"), ("cx1", "copy1_source"), ("dx1", "ds1"), D], "nodea", "vss") + 0.6
int1_cascodes = ["integrator.Xdcasc", "integrator.Xdcasc", "integrator.Xccasc",
                 "integrator.Xccasc", "integrator.Xdcasc", "integrator.Xdcasc"]
y = mos_row("nmos", y, 0.0, PITCH, int1_cascodes,
            [D, ("dx1", "nodea"), ("cx1", "g2"), ("g2", "cx1"), ("nodea", "dx1"), D], "vbnc", "vss") + 0.8
y = tap_row("ptap1", "vss", y, 0.0) + 0.8

# integrator 2 and the x2 output copy, O D F O O F D O between dummies
int2 = ["Xout", "Xout", "integrator.Xdiode", "integrator.Xcopy", "Xout",
        "Xout", "integrator.Xcopy", "integrator.Xdiode", "Xout", "Xout"]
y = mos_row("nmos", y, 0.0, PITCH, int2,
            [D, ("out1_source", "copy_drain"), ("ds2", "dx2"), ("fb_source", "cx2"), ("out2_source", "copy_drain"),
             ("copy_drain", "out2_source"), ("cx2", "fb_source"), ("dx2", "ds2"), ("copy_drain", "out1_source"), D],
            "g2", "vss") + 0.6
int2_cascodes = ["integrator.Xdcasc", "integrator.Xdcasc", "integrator.Xdcasc", "integrator.Xccasc", "integrator.Xdcasc",
                 "integrator.Xdcasc", "integrator.Xccasc", "integrator.Xdcasc", "integrator.Xdcasc", "integrator.Xdcasc"]
y = mos_row("nmos", y, 0.0, PITCH, int2_cascodes,
            [D, D, ("dx2", "g2"), ("cx2", "fbin"), D, D, ("fbin", "cx2"), ("g2", "dx2"), D, D], "vbnc", "vss") + 0.8
y = tap_row("ptap1", "vss", y, 0.0) + 0.8

# source resistors
y = resistor_row(y, 0.5, [("vss", "ds1", "integrator.Xrd"), ("vss", "copy1_source", "integrator.Xrc"),
                          ("vss", "out1_source", "Xro"), ("vss", "ds2", "integrator.Xrd"),
                          ("vss", "fb_source", "integrator.Xrc"), ("vss", "out2_source", "Xro")]) + 0.8
tap_row("ptap1", "vss", y, 0.0)

# left of the spine: the two MIMs side by side, the PMOS rows above them in one NWell
sides = SIZES["Xint1.side"], SIZES["Xint2.side"]
mim_x = (LEFT_EDGE - sides[0] - sides[1] - 4.4, LEFT_EDGE - sides[1] - 0.6)
mim_top = max(sides) + 2.6
x0 = LEFT_EDGE - ROW - 1.0
well_bottom = mim_top + 3.0
y = tap_row("ntap1", "vdd", well_bottom + 1.0, x0) + 1.0
fb_pair = ["fb_inverter.Xdiode", "fb_inverter.Xdiode", "fb_inverter.Xcopy",
           "fb_inverter.Xcopy", "fb_inverter.Xdiode", "fb_inverter.Xdiode"]
y = mos_row("pmos", y, x0, FB_PITCH, fb_pair,
            [D, ("vdd", "dd"), ("vdd", "cd"), ("cd", "vdd"), ("dd", "vdd"), D], "fbin", "vdd") + 0.6
fb_cascodes = ["fb_inverter.Xdcasc", "fb_inverter.Xdcasc", "fb_inverter.Xccasc",
               "fb_inverter.Xccasc", "fb_inverter.Xdcasc", "fb_inverter.Xdcasc"]
y = mos_row("pmos", y, x0, FB_PITCH, fb_cascodes,
            [D, ("dd", "fbin"), ("cd", "nodea"), ("nodea", "cd"), ("fbin", "dd"), D], "vbpc", "vdd") + 0.6
y = tap_row("ntap1", "vdd", y, x0) + 1.0

# node-B source, units 1 2 3 4 4 3 2 1 under their cascodes
units = [D] + [("vdd", f"s{k}") for k in (1, 2, 3, 4)] + [(f"s{k}", "vdd") for k in (4, 3, 2, 1)] + [D]
y = mos_row("pmos", y, x0, PITCH, ["Xs"] * 10, units, "vbp", "vdd") + 0.6
cascodes = [D] + [(f"s{k}", "g2") for k in (1, 2, 3, 4)] + [("g2", f"s{k}") for k in (4, 3, 2, 1)] + [D]
y = mos_row("pmos", y, x0, PITCH, ["Xc"] * 10, cascodes, "vbpc", "vdd") + 1.0
y = tap_row("ntap1", "vdd", y, x0) + 1.0
rect("nwell", x0 - 1.0, well_bottom, LEFT_EDGE, y + 1.0)

# trim segments under the main MIMs, node B's row first
trim_b = [("Xcb2", "Xsb2", "sb2", "cap_on2"), ("Xcb1", "Xsb1", "sb1", "cap_on1"), ("Xcb0", "Xsb0", "sb0", "cap_on0")]
trim_a = [("Xca2", "Xsa2", "sa2", "cap_on2"), ("Xca1", "Xsa1", "sa1", "cap_on1"), ("Xca0", "Xsa0", "sa0", "cap_on0")]
row_bottom, strip_b, _ = trim_row(-2.2, mim_x[0] + 2.0, trim_b)
_, strip_a, right_a = trim_row(row_bottom - 1.6, mim_x[0], trim_a)

# trunks, packed into columns where their spans do not overlap; the MIM nets sit next to the MIMs
mim_nets = ["vss", "nodea", "g2"]
centers = [mim_top, sides[1] / 2]
spans = {}
for net, y_track, _, _ in tracks + [("nodea", centers[0], 0, 0), ("g2", centers[1], 0, 0), ("vss", -0.1, 0, 0)]:
    low, high = spans.get(net, (y_track, y_track))
    spans[net] = (min(low, y_track), max(high, y_track))
# A port with one track still gets a trunk long enough for its label.
spans = {net: (low, max(high, low + 1.0)) for net, (low, high) in spans.items()}
columns, column_of = [], {}
for net in sorted(spans, key=lambda net: spans[net][0]):
    if net in mim_nets:
        continue
    index = next((index for index, last in enumerate(columns) if last + 1.0 < spans[net][0]), len(columns))
    columns[index:index + 1] = [spans[net][1]]
    column_of[net] = -2.0 - COLUMN * index
for index, net in enumerate(mim_nets):
    column_of[net] = -2.0 - COLUMN * (len(columns) + index)
if len(columns) + len(mim_nets) > SPINE:
    raise RuntimeError(f"the spine needs {len(columns) + len(mim_nets)} columns; raise SPINE")

# MIM top plates reach their trunks on TopMetal1, the bottom plates on one Metal5 strip.
# The far MIM's strip turns up and passes above the near one.
for net, side, x, center in zip(("nodea", "g2"), sides, mim_x, centers):
    place("cmim", dict(w=um(side), l=um(side)), x, 0.0)
    rect("tm1", x + side / 2 - 0.9, side / 2, x + side / 2 + 0.9, center + 0.9)
    rect("tm1", x + side / 2, center - 0.9, column_of[net] + 0.9, center + 0.9)
    place("via_stack", dict(b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2), column_of[net], center)
rect("m5", mim_x[0], -0.6, column_of["vss"] + 0.5, 0.4)
place("via_stack", dict(b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2), column_of["vss"], -0.1)

# Trim top plates join on TopMetal1: node A's rise at the left edge of its main MIM, node B's at its trunk.
rect("tm1", mim_x[0] - 1.57, strip_a - 0.9, mim_x[0] + 0.23, sides[0] - 0.23)
rect("tm1", mim_x[0] - 1.57, strip_a - 0.9, right_a - 0.23, strip_a + 0.9)
rect("tm1", mim_x[0] + 2.23, strip_b - 0.9, column_of["g2"] + 0.9, strip_b + 0.9)
rect("tm1", column_of["g2"] - 0.9, strip_b - 0.9, column_of["g2"] + 0.9, centers[1] + 0.9)

# Tracks from the left side cross the spine on Metal4, so they never meet the M2 tracks from the right.
for net, y_track, x1, x2 in tracks:
    column = column_of[net]
    if x2 < column:
        edge = LEFT_EDGE + 0.5
        wire("m2", net, x1 - 0.15, y_track - 0.15, edge + 0.15, y_track + 0.15)
        wire("m3", net, edge - 0.25, y_track - 0.15, edge + 0.25, y_track + 0.15)
        wire("m4", net, edge - 0.15, y_track - 0.15, column + 0.15, y_track + 0.15)
    else:
        wire("m2", net, min(x1, column) - 0.15, y_track - 0.15, x2 + 0.15, y_track + 0.15)
for net, (low, high) in spans.items():
    wire("m3", net, column_of[net] - 0.15, low - 0.15, column_of[net] + 0.15, high + 0.15)

# vias wherever one net's wires cross on neighbouring levels, one every 2 um along long overlaps
for lower, upper, cut in (("m1", "m2", "via1"), ("m2", "m3", "via2"), ("m3", "m4", "via3")):
    for net, box in wires[lower]:
        for other, box2 in wires[upper]:
            if other != net or not box.overlaps(box2):
                continue
            common = box & box2
            count = max(1, int(common.width() // 2.0))
            for k in range(count):
                x = round((common.left + (k + 0.5) * common.width() / count) * 200) / 200
                yc = round(common.center().y * 200) / 200
                rect(cut, x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
                rect(lower, x - 0.145, yc - 0.145, x + 0.145, yc + 0.145)
                rect(upper, x - 0.145, yc - 0.145, x + 0.145, yc + 0.145)

# port labels at the top of each trunk
for net in PORTS:
    x, high = column_of[net], spans[net][1] + 0.15
    rect("m3pin", x - 0.15, high - 0.6, x + 0.15, high)
    top.shapes(layer["m3text"]).insert(pya.DText(net, pya.DTrans(x, high - 0.3)))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/core.gds")
