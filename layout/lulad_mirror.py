import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
          "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
          "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lulad_mirror")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 5)).insert(db.DText(text, snap(x), snap(y)))


def wire(layer, x1, y1, x2, y2, width):
    half = width / 2
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def cuts(layer, x1, y1, x2, y2, size, space):
    """As many cuts as fit in the box, centred in it. Returns their extent."""
    pitch = size + space
    nx = max(1, int((x2 - x1 + space) / pitch + 1e-6))
    ny = max(1, int((y2 - y1 + space) / pitch + 1e-6))
    left = snap((x1 + x2 - nx * pitch + space) / 2)
    bottom = snap((y1 + y2 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    return left, bottom, left + nx * pitch - space, bottom + ny * pitch - space


STACK = ["li", "m1", "m2", "m3", "m4"]
PAD = {"li": 0.33, "m1": 0.32, "m2": 0.37, "m3": 0.5, "m4": 0.5}
CUT = {"li": ("mcon", 0.17), "m1": ("via1", 0.15), "m2": ("via2", 0.2), "m3": ("via3", 0.2)}


def via(x, y, low, high):
    levels = STACK[STACK.index(low):STACK.index(high) + 1]
    for level in levels[:-1]:
        square(CUT[level][0], x, y, CUT[level][1])
    for level in levels:
        square(level, x, y, PAD[level])


def tap(x1, y1, x2, y2, implant, space=0.83):
    box("tap", x1, y1, x2, y2)
    box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1 + 0.1, y1 + 0.12, x2 - 0.1, y2 - 0.12, 0.17, space)
    box("li", x1, y1, x2, y2)


def mos(x, y, width, length, fingers, kind):
    """Fingers side by side along x. Returns the source/drain centres, the gates' left edges,
    the right end of the diffusion and the height of the contact li."""
    sd = 0.6
    right = x + fingers * length + (fingers + 1) * sd
    box("diff", x, y, right, y + width)
    box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    if kind == "n":
        box("hvntm", x - 0.185, y - 0.185, right + 0.185, y + width + 0.185)
    columns = [x + sd / 2 + k * (length + sd) for k in range(fingers + 1)]
    for column in columns:
        _, low, _, high = cuts("licon", column - 0.085, y + 0.06, column + 0.085, y + width - 0.06, 0.17, 0.17)
        box("li", column - 0.165, low - 0.08, column + 0.165, high + 0.08)
    gates = [x + sd + g * (length + sd) for g in range(fingers)]
    for gate in gates:
        box("poly", gate, y - 0.13, gate + length, y + width + 0.13)
    return columns, gates, right, (low - 0.08, high + 0.08)


def strip(column, y1, y2, reach=None):
    """mcons along a column's li and a met1 strip over them, stretched to a via at reach"""
    _, low, _, high = cuts("mcon", column - 0.085, y1, column + 0.085, y2, 0.17, 0.19)
    ends = [low - 0.06, high + 0.06] + ([reach - 0.16, reach + 0.16] if reach is not None else [])
    box("m1", column - 0.145, min(ends), column + 0.145, max(ends))


# pmos copy array

AX, AY = 52.0, 62.0
PX, PY = 8.1, 6.3
COLS, ROWS = 27, 17
RIGHT = AX + COLS * PX - 0.3
TOP = AY + (ROWS - 1) * PY + 2.21
TRACKS = ["sm", "fb", "sb", "nbias", "sc", "ncas", "s0", "s1", "s2", "s3", "s4"]
COPIES = {"MM": ("sm", "fb"), "MB": ("sb", "nbias"), "MC": ("sc", "ncas"), "T0": ("s0", "nbias"),
          "T1": ("s1", "nbias"), "T2": ("s2", "nbias"), "T3": ("s3", "nbias"), "T4": ("s4", "nbias")}
VDD_BUS, PG_BUS = AX - 2.6, AX - 1.2
FB_X, NBIAS_X, NCAS_X, VDD_X = 268.0, 56.0, 127.0, 134.0


def bus_x(net):
    return AX - 3.8 - 0.8 * TRACKS.index(net)


def track_y(row, net):
    return AY + row * PY + 0.1 + 0.5 * TRACKS.index(net)


def placement():
    """Point-symmetric plan of two-finger units: {(col, row): (copy, side)}. A half unit keeps
    its one finger on the given side and a tied dummy on the other."""
    cols, rows = COLS - 2, ROWS - 2
    mirror = {"": "", "left": "right", "right": "left"}
    pairs = sorted(((c, r) for c in range(cols) for r in range(rows) if (c, r) < (cols - 1 - c, rows - 1 - r)),
                   key=lambda p: (((p[0] - cols // 2) * PX) ** 2 + ((p[1] - rows // 2) * PY) ** 2, p))
    nearest, *middle, corner, other_corner = pairs
    plan = {(cols // 2, rows // 2): ("T1", "")}
    plan[nearest] = ("T0", "left")
    plan[cols - 1 - nearest[0], rows - 1 - nearest[1]] = ("MC", "right")
    for c, r in (corner, other_corner):
        plan[c, r] = plan[cols - 1 - c, rows - 1 - r] = ("dummy", "")
    counts = {("MM", ""): 111, ("MB", ""): 51, ("MC", ""): 13, ("T4", ""): 4, ("T3", ""): 2, ("T2", ""): 1,
              ("MB", "left"): 1, ("MC", "left"): 1}
    given = dict.fromkeys(counts, 0)
    # each pair goes to the copy furthest behind its share, so every copy spreads evenly from the centre out
    for n, (c, r) in enumerate(middle, 1):
        copy, side = max(counts, key=lambda key: (counts[key] * n / len(middle) - given[key], counts[key]))
        given[copy, side] += 1
        plan[c, r] = (copy, side)
        plan[cols - 1 - c, rows - 1 - r] = (copy, mirror[side])
    return plan


def unit(copy, side):
    """the nets of the three source/drain columns and the two gates; an integer ties a gate to that column"""
    if copy == "dummy":
        return [None] * 3, ["vdd", "vdd"]
    source, drain = COPIES[copy]
    if side == "left":
        return [source, drain, drain], ["pg", 2]
    if side == "right":
        return [drain, drain, source], [0, "pg"]
    return [source, drain, source], ["pg", "pg"]


def island(x0, y0, nets, gates, row):
    """Two fingers on one diffusion. A column with no net goes to vdd through the row's tap.
    Returns the centres of the gates on the comb."""
    box("diff", x0, y0, x0 + 7.8, y0 + 1.08)
    for k, net in enumerate(nets):
        column = x0 + 0.3 + 3.6 * k
        cuts("licon", column - 0.085, y0 + 0.06, column + 0.085, y0 + 1.02, 0.17, 0.17)
        height = 2.21 if net is None else 1.58 if k in gates else 1.045
        box("li", column - 0.165, y0 + 0.035, column + 0.165, y0 + height)
        if net is not None:
            strip(column, y0 + 0.2, y0 + 0.9, track_y(row, net))
            square("via1", column, track_y(row, net), 0.15)
    comb = []
    for g, gate in enumerate(gates):
        left = x0 + 0.6 + 3.6 * g
        centre = left + 1.5
        if gate == "pg":
            box("poly", left, y0 - 0.4, left + 3, y0 + 1.21)
            comb.append(centre)
            continue
        # a dummy gate stops short of the comb and is contacted above the diffusion
        box("poly", left, y0 - 0.13, left + 3, y0 + 1.58)
        square("licon", centre, y0 + 1.415, 0.17)
        box("npc", centre - 0.185, y0 + 1.23, centre + 0.185, y0 + 1.6)
        if gate == "vdd":
            box("li", centre - 0.3, y0 + 1.25, centre + 0.3, y0 + 2.21)
        else:
            # LVS drops a dummy only when gate, source and drain share one net
            outer = x0 + 0.3 + 3.6 * gate
            box("li", min(centre - 0.3, outer - 0.165), y0 + 1.25, max(centre + 0.3, outer + 0.165), y0 + 1.58)
    return comb


plan = placement()
for row in range(ROWS):
    y0 = AY + row * PY
    comb = []
    for col in range(COLS):
        inside = 0 < row < ROWS - 1 and 0 < col < COLS - 1
        nets, gates = unit(*plan[col - 1, row - 1]) if inside else unit("dummy", "")
        comb += island(AX + col * PX, y0, nets, gates, row)

    # row tap
    tap(AX - 0.3, y0 + 1.8, RIGHT + 0.3, y0 + 2.21, "nsdm")
    box("li", VDD_BUS - 0.4, y0 + 1.8, AX, y0 + 2.21)
    cuts("mcon", VDD_BUS - 0.35, y0 + 1.92, VDD_BUS + 0.35, y0 + 2.09, 0.17, 0.19)
    box("psdm", AX - 0.125, y0 - 0.125, RIGHT + 0.125, y0 + 1.205)
    if not comb:
        continue

    # gate comb
    box("poly", AX + 0.3, y0 - 0.8, RIGHT - 0.3, y0 - 0.4)
    for x in comb:
        square("licon", x, y0 - 0.6, 0.17)
        square("mcon", x, y0 - 0.6, 0.17)
    box("npc", comb[0] - 0.2, y0 - 0.785, comb[-1] + 0.2, y0 - 0.415)
    box("li", comb[0] - 0.2, y0 - 0.765, comb[-1] + 0.2, y0 - 0.435)
    box("m1", PG_BUS - 0.4, y0 - 0.8, comb[-1] + 0.2, y0 - 0.4)

    # source and drain tracks
    for net in TRACKS:
        y = track_y(row, net)
        end = FB_X + 0.25 if (row, net) == (1, "fb") else RIGHT - PX
        box("m2", bus_x(net) - 0.25, y - 0.15, end, y + 0.15)
        square("via2", bus_x(net), y, 0.2)

box("nwell", AX - 0.7, AY - 0.5, RIGHT + 0.7, TOP + 0.34)


# source switches, beside the array on its left

SWITCHES = [("s0", 0.42, 1, "tb0"), ("s1", 0.54, 1, "tb1"), ("s2", 1.08, 1, "tb2"), ("s3", 2.16, 1, "tb3"),
            ("s4", 4.32, 1, "tb4"), ("sc", 15.0, 1, "hold"), ("sb", 13.92, 4, "vss"), ("sm", 15.0, 8, "vss")]
SY = 13.4
BAR = {net: SY + 16.2 + 0.8 * j for j, (net, *_) in enumerate(SWITCHES)}
GATE_Y = {"hold": 8.2, "tb0": 8.8, "tb1": 9.4, "tb2": 10.0, "tb3": 10.6, "tb4": 11.2, "vss": 11.8}
gate_x = {}

# buses
box("m1", VDD_BUS - 0.4, 12.4, VDD_BUS + 0.4, TOP)
box("m1", PG_BUS - 0.4, track_y(1, "sm") - 0.9, PG_BUS + 0.4, track_y(ROWS - 2, "sm") - 0.5)
for net in TRACKS:
    low = BAR.get(net, track_y(1, net))
    box("m3", bus_x(net) - 0.2, low - 0.25, bus_x(net) + 0.2, track_y(ROWS - 2, net) + 0.25)
label("m1", "vdd", VDD_BUS, AY + 10)
label("m1", "pg", PG_BUS, AY + 20)
label("m3", "fb", bus_x("fb"), AY + 20)

x = 3.0
for net, width, fingers, gate in SWITCHES:
    columns, gates, right, span = mos(x, SY, width, 0.5, fingers, "p")
    for k, column in enumerate(columns):
        if k % 2:
            strip(column, *span, BAR[net])
            square("via1", column, BAR[net], 0.15)
        else:
            box("li", column - 0.165, 12.4, column + 0.165, SY + 0.5)
    box("m2", columns[1] - 0.16, BAR[net] - 0.15, bus_x(net) + 0.25, BAR[net] + 0.15)
    square("via2", bus_x(net), BAR[net], 0.2)

    # gate bar over the top, contacted past the last column
    above = SY + width
    for left in gates:
        box("poly", left, above, left + 0.5, above + 0.8)
    box("poly", gates[0], above + 0.4, right + 0.6, above + 0.8)
    contact = right + 0.385
    square("licon", contact, above + 0.6, 0.17)
    box("npc", contact - 0.185, above + 0.415, contact + 0.185, above + 0.785)
    square("li", contact, above + 0.6, 0.33)
    square("mcon", contact, above + 0.6, 0.17)
    box("m1", contact - 0.145, GATE_Y[gate] - 0.16, contact + 0.145, above + 0.765)
    square("via1", contact, GATE_Y[gate], 0.15)
    gate_x[gate] = contact
    x = right + 2.2

# switch taps below and above, since the tallest switches reach past 15 um from one tap
for y in (12.4, 29.5):
    tap(3.0, y, 43.5, y + 0.41, "nsdm")
    box("li", 2.5, y, VDD_BUS + 0.4, y + 0.41)
    cuts("mcon", VDD_BUS - 0.35, y + 0.12, VDD_BUS + 0.35, y + 0.29, 0.17, 0.19)
box("nwell", 1.4, 4.61, AX - 0.7, AY + 0.5)


# trim inverters

tap(2.5, 2.1, 20.8, 2.51, "psdm")
cuts("mcon", 2.6, 2.22, 20.7, 2.39, 0.17, 0.83)
tap(2.5, 7.61, 20.8, 8.02, "nsdm")
box("li", 2.5, 7.61, 2.83, 12.81)
for k in range(5):
    x = 3.0 + 3.9 * k
    mos(x, 3.01, 1.0, 0.5, 1, "n")
    mos(x, 5.21, 2.0, 0.5, 1, "p")
    box("poly", x + 0.6, 2.88, x + 1.1, 7.34)
    box("li", x + 0.135, 2.1, x + 0.465, 3.5)
    box("li", x + 0.135, 6.5, x + 0.465, 8.02)

    # input between the two devices
    square("licon", x + 0.85, 4.385, 0.17)
    box("npc", x + 0.665, 4.2, x + 1.035, 4.57)
    via(x + 0.85, 4.385, "li", "m1")
    label("m1", f"trim{k}", x + 0.85, 4.385)

    # output up to the switch gate track
    out = f"tb{k}"
    cuts("mcon", x + 1.315, 3.1, x + 1.485, 3.92, 0.17, 0.19)
    cuts("mcon", x + 1.315, 5.3, x + 1.485, 7.12, 0.17, 0.19)
    box("m1", x + 1.255, 3.04, x + 1.545, GATE_Y[out] + 0.16)
    square("via1", x + 1.4, GATE_Y[out], 0.15)
    box("m2", x + 1.24, GATE_Y[out] - 0.15, gate_x[out] + 0.16, GATE_Y[out] + 0.15)

# vss rail, and the gate track of the always-on switches
box("m1", 2.0, 2.0, 200.0, 2.6)
label("m1", "vss", 10.0, 2.3)
box("m1", 21.355, 2.3, 21.645, GATE_Y["vss"] + 0.16)
square("via1", 21.5, GATE_Y["vss"], 0.15)
box("m2", 21.34, GATE_Y["vss"] - 0.15, gate_x["vss"] + 0.16, GATE_Y["vss"] + 0.15)

# gate track of the cascode bias switch, driven by the sink gate
box("m2", 22.0, GATE_Y["hold"] - 0.15, gate_x["hold"] + 0.16, GATE_Y["hold"] + 0.15)
label("m2", "hold", 22.3, GATE_Y["hold"])


# nmos sinks

def sink_row(x0, y0, columns, tracks, spans):
    """Columns of w x 20 um, one to a unit, drains to met2 tracks over the gate. Sinks share one gate
    strip; dummies and the ncas diode get their own, contacted on the outer side."""
    end = x0 + 3.0 * len(columns)
    for y in (y0 - 0.85, y0 + 21.64):
        tap(x0, y, end, y + 0.41, "psdm")
        cuts("mcon", x0 + 0.1, y + 0.12, end - 0.1, y + 0.29, 0.17, 0.83)
        box("m1", 52.4, y - 0.04, end, y + 0.45)
    box("nsdm", x0, y0 - 0.2, end, y0 + 21.4)
    box("hvntm", x0 + 0.3, y0 - 0.185, end - 0.3, y0 + 21.385)
    shared = []
    for j, (width, drain, gate) in enumerate(columns):
        centre = x0 + 1.5 + 3.0 * j
        x1, x2 = centre - width / 2, centre + width / 2
        box("diff", x1, y0, x2, y0 + 21.2)
        for y in (y0 + 0.3, y0 + 20.9):
            cuts("licon", x1 + 0.06, y - 0.085, x2 - 0.06, y + 0.085, 0.17, 0.17)
        box("li", x1 - 0.02, y0 - 0.85, x2 + 0.02, y0 + 0.465)
        if drain == "vss":
            box("li", x1 - 0.02, y0 + 20.735, x2 + 0.02, y0 + 22.05)
        else:
            box("li", x1 - 0.02, y0 + 20.735, x2 + 0.02, y0 + 21.065)
            cuts("mcon", x1 + 0.05, y0 + 20.815, x2 - 0.05, y0 + 20.985, 0.17, 0.19)
            box("m1", x1, y0 + 20.755, x2, y0 + 21.045)
            box("m1", centre - 0.25, tracks[drain] - 0.16, centre + 0.25, y0 + 21.045)
            square("via1", centre, tracks[drain], 0.15)
        if gate == "nbias":
            shared.append((x1, x2))
            continue
        side = -1 if j == 0 else 1
        edge = x1 if side < 0 else x2
        box("poly", x1 - 0.13, y0 + 0.6, x2 + 0.13, y0 + 20.6)
        box("poly", edge, y0 + 0.6, edge + 0.7 * side, y0 + 20.6)
        contact = edge + 0.435 * side
        square("licon", contact, y0 + 0.785, 0.17)
        box("npc", contact - 0.185, y0 + 0.6, contact + 0.185, y0 + 0.97)
        if gate == "vss":
            box("li", contact - 0.165, y0 - 0.85, contact + 0.165, y0 + 0.95)
        else:
            via(contact, y0 + 0.785, "li", "m1")
            box("m1", contact - 0.145, y0 + 0.625, contact + 0.145, tracks[gate] + 0.16)
            square("via1", contact, tracks[gate], 0.15)
    box("poly", shared[0][0] - 0.13, y0 + 0.6, shared[-1][1] + 0.13, y0 + 20.6)
    for (_, left), (right, _) in zip(shared, shared[1:]):
        gap = (left + right) / 2
        square("licon", gap, tracks["nbias"], 0.17)
        square("npc", gap, tracks["nbias"], 0.37)
        via(gap, tracks["nbias"], "li", "m2")
    for net, y in tracks.items():
        box("m2", spans[net][0], y - 0.15, spans[net][1], y + 0.15)


SINK = {"A9": (2.0, "a9"), "A6": (2.0, "a6"), "C9": (2.0, "i9c"), "C6": (2.0, "i6c"), "DN": (2.0, "nbias"),
        "TL": (2.0, "itail"), "B9": (1.0, "b9"), "B6": (1.0, "b6")}


def sinks(names):
    dummy = (2.0, "vss", "vss")
    return [dummy] + [(*SINK[name], "nbias") for name in names.split()] + [dummy]


SX = 53.0
RISER = {"a9": 135.3, "b9": 149.1, "a6": 156.8, "b6": 168.9}
TRACKS_A = {"nbias": 7.0, "itail": 8.0, "a9": 17.0, "a6": 18.0, "b9": 19.0, "b6": 20.0}
TRACKS_C = {"nbias": 31.0, "itail": 32.0, "i9c": 34.0, "i6c": 35.0, "ncas": 37.0}
sink_row(SX, 4.0, sinks("A9 A6 A9 A6 A9 A6 A9 A6 DN TL B9 B6 TL DN A6 A9 A6 A9 A6 A9 A6 A9"), TRACKS_A,
         {"nbias": (NBIAS_X - 0.25, 125.0), "itail": (51.75, 125.0)} | {net: (SX, x + 0.25) for net, x in RISER.items()})
sink_row(SX, 28.5, sinks("C9 C6 C9 C6 C9 C6 C9 C6 TL DN DN TL C6 C9 C6 C9 C6 C9 C6 C9") + [(0.5, "ncas", "ncas")],
         TRACKS_C, {"nbias": (NBIAS_X - 0.25, 122.0), "itail": (51.75, 122.0), "i9c": (SX, 122.0),
                    "i6c": (SX, 122.0), "ncas": (120.2, NCAS_X + 0.25)})
label("m2", "i9c", 100.0, TRACKS_C["i9c"])
label("m2", "i6c", 100.0, TRACKS_C["i6c"])

# vss spine, itail riser, nbias drop from the array
box("m1", 52.4, 2.0, 52.9, 50.59)
wire("m3", 52.0, TRACKS_A["itail"], 52.0, TRACKS_C["itail"], 0.5)
for y in (TRACKS_A["itail"], TRACKS_C["itail"]):
    square("via2", 52.0, y, 0.2)
label("m3", "itail", 52.0, 20.0)
wire("m3", NBIAS_X, TRACKS_A["nbias"], NBIAS_X, track_y(1, "nbias"), 0.5)
for y in (TRACKS_A["nbias"], TRACKS_C["nbias"], track_y(1, "nbias")):
    square("via2", NBIAS_X, y, 0.2)
label("m3", "nbias", NBIAS_X, 20.0)


# cascodes, each in its own p-well pocket of one deep n-well

KX, KY = 135.0, 7.0
POCKETS = [("i9a", "a9", 4.0, 4, 0.0), ("i9b", "b9", 1.0, 1, 13.8), ("i6a", "a6", 4.0, 4, 19.8),
           ("i6b", "b6", 1.0, 1, 33.6)]
NCAS_Y = 15.0
HY = 27.45
holes = db.Region()
for drain, source, width, fingers, offset in POCKETS:
    x0 = KX + offset
    columns, gates, right, span = mos(x0, KY, width, 2.0, fingers, "n")
    holes.insert(db.DBox(x0 - 0.6, KY - 1.51, right + 0.6, KY + width + 1.4).to_itype(layout.dbu))

    # the body tap stays within 1 um of the channel, else Magic splits the pocket's p-well
    tap(x0, KY - 0.91, right, KY - 0.5, "psdm", 0.43)
    for k, column in enumerate(columns):
        if k % 2:
            strip(column, *span, KY + width / 2)
            square("via1", column, KY + width / 2, 0.15)
        else:
            box("li", column - 0.165, KY - 0.91, column + 0.165, KY + 0.5)
    drains = columns[1::2]
    box("m2", drains[0] - 0.185, KY + width / 2 - 0.185, drains[-1] + 0.185, KY + width / 2 + 0.185)
    label("m2", drain, drains[0], KY + width / 2)

    # gates to ncas
    bar = KY + width + 0.6
    for left in gates:
        box("poly", left, KY + width, left + 2.0, bar + 0.2)
        square("licon", left + 1.0, bar, 0.17)
        square("mcon", left + 1.0, bar, 0.17)
    box("poly", gates[0], bar - 0.2, gates[-1] + 2.0, bar + 0.2)
    box("npc", gates[0] + 0.8, bar - 0.185, gates[-1] + 1.2, bar + 0.185)
    box("li", gates[0] + 0.8, bar - 0.165, gates[-1] + 1.2, bar + 0.165)
    box("m1", gates[0] + 0.8, bar - 0.2, gates[-1] + 1.2, bar + 0.2)
    box("m1", gates[0] + 0.855, bar, gates[0] + 1.145, NCAS_Y + 0.16)
    square("via1", gates[0] + 1.0, NCAS_Y, 0.15)

    # source and body up to the sink drain and the hold-down
    via(RISER[source], KY - 0.705, "li", "m3")
    wire("m3", RISER[source], KY - 0.705, RISER[source], HY - 0.575, 0.5)
    square("via2", RISER[source], TRACKS_A[source], 0.2)

ring = db.Region(db.DBox(KX - 2.6, KY - 3.51, KX + 39.4, KY + 7.4).to_itype(layout.dbu)) - holes
top.shapes(layout.layer(*LAYERS["nwell"])).insert(ring)
box("dnwell", KX - 2.1, KY - 3.01, KX + 38.9, KY + 6.9)
tap(KX - 2.0, KY + 6.2, KX + 38.8, KY + 6.61, "nsdm")
box("m2", NCAS_X - 0.25, NCAS_Y - 0.15, 171.0, NCAS_Y + 0.15)
wire("m3", NCAS_X, NCAS_Y, NCAS_X, track_y(1, "ncas"), 0.5)
for y in (NCAS_Y, TRACKS_C["ncas"], track_y(1, "ncas")):
    square("via2", NCAS_X, y, 0.2)
label("m2", "ncas", 170.5, NCAS_Y)


# hold-downs, each in an n-well at its own source

box("m1", 125.0, 25.6, 172.2, 26.09)
box("m2", VDD_X - 0.25, HY + 0.635, 172.2, HY + 0.935)
for source, riser in RISER.items():
    x0 = riser - 0.3
    columns, gates, right, span = mos(x0, HY, 0.42, 2.0, 1, "p")
    tap(x0, HY - 0.78, right, HY - 0.37, "nsdm", 0.43)
    box("li", columns[0] - 0.165, HY - 0.78, columns[0] + 0.165, HY + 0.3)
    via(riser, HY - 0.575, "li", "m3")
    strip(columns[1], *span, 25.85)
    box("poly", gates[0], HY + 0.42, gates[0] + 2.0, HY + 0.95)
    square("licon", gates[0] + 1.0, HY + 0.785, 0.17)
    box("npc", gates[0] + 0.815, HY + 0.6, gates[0] + 1.185, HY + 0.97)
    via(gates[0] + 1.0, HY + 0.785, "li", "m2")
    box("nwell", x0 - 0.4, HY - 1.2, right + 0.4, HY + 0.8)

# vdd from the array's bottom tap to the ring and the hold-down gates
wire("m3", VDD_X, KY + 6.405, VDD_X, AY + 2.005, 0.5)
via(VDD_X, AY + 2.005, "li", "m3")
via(VDD_X, KY + 6.405, "li", "m3")
square("via2", VDD_X, HY + 0.785, 0.2)


# zero resistor, between the array and the capacitors

RY = 57.5
ENDS = (137.92, 137.92 + 2 * 2.16 + 119.84)
box("poly", ENDS[0], RY - 0.345, ENDS[1], RY + 0.345)
# the resistor marker runs 0.08 into each head, as Magic writes it, so that it reads back a 120 um body
box("polyres", ENDS[0] + 2.08, RY - 0.345, ENDS[1] - 2.08, RY + 0.345)
box("rpm", ENDS[0] - 0.2, RY - 0.635, ENDS[1] + 0.2, RY + 0.635)
box("psdm", ENDS[0] - 0.11, RY - 0.455, ENDS[1] + 0.11, RY + 0.455)
box("npc", ENDS[0] - 0.095, RY - 0.44, ENDS[1] + 0.095, RY + 0.44)
for head in (ENDS[0], ENDS[1] - 2.16):
    box("licon", head + 0.08, RY - 0.095, head + 2.08, RY + 0.095)
    box("li", head, RY - 0.345, head + 2.16, RY + 0.345)
    cuts("mcon", head + 0.1, RY - 0.25, head + 2.06, RY + 0.25, 0.17, 0.19)
    box("m1", head, RY - 0.345, head + 2.16, RY + 0.345)
wire("m1", ENDS[0] + 1.08, RY, ENDS[0] + 1.08, AY + PY - 0.6, 0.5)
CZ_X = ENDS[1] - 1.08
via(CZ_X, RY, "m1", "m4")
wire("m4", CZ_X, 50.0, CZ_X, RY, 0.5)


# miller capacitor, cz over fb

def mim(x, y, size):
    box("capm", x, y, x + size, y + size)
    box("m3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    cuts("via3", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2, 0.2, 0.8)
    box("m4", x + 0.1, y + 0.1, x + size - 0.1, y + size - 0.1)


mim(216.0, 4.0, 50.0)
wire("m3", FB_X, 30.0, FB_X, track_y(1, "fb"), 0.5)
square("via2", FB_X, track_y(1, "fb"), 0.2)
box("m3", 266.0, 29.75, FB_X + 0.25, 30.25)


box("hvi", 0.5, 0.5, 276.0, TOP + 1.3)

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lulad_mirror.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
