import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = {"met1": ((68, 5), (68, 16)), "met2": ((69, 5), (69, 16))}
SPACE = {"met1": 0.14, "met3": 0.3}

SD = 0.28        # contacted source/drain stripe
ENDCAP = 0.13
HEAD = 0.6       # diffusion edge to gate contact centre
GAP = 0.9        # diffusion to diffusion between devices

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lulad_sinkgate")
kinds = {name: db.Region() for name in ("pdiff", "ndiff", "ntap", "ptap")}
wires = {"met1": [], "met3": []}


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box


def wire(layer, net, x1, y1, x2, y2):
    """a met1 or met3 shape that must clear every shape of another net on its layer"""
    box = rect(layer, x1, y1, x2, y2)
    for other, shape in wires[layer]:
        if other != net and shape.enlarged(SPACE[layer] - 0.001, SPACE[layer] - 0.001).overlaps(box):
            raise SystemExit(f"{layer} of {net} at {box} runs into {other} at {shape}")
    wires[layer].append((net, box))
    return box


def cuts(layer, x1, y1, x2, y2, size, space):
    step = size + space
    nx = max(1, int((x2 - x1 + space) / step + 1e-6))
    ny = max(1, int((y2 - y1 + space) / step + 1e-6))
    sx = snap((x1 + x2 - nx * step + space) / 2)
    sy = snap((y1 + y2 - ny * step + space) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layer, sx + i * step, sy + j * step, sx + i * step + size, sy + j * step + size)
    return sx, sy, sx + nx * step - space, sy + ny * step - space


def contacts(x1, y1, x2, y2, metal=True):
    cx1, cy1, cx2, cy2 = cuts("licon", x1 + 0.15, y1 + 0.15, x2 - 0.15, y2 - 0.15, 0.17, 0.17)
    li = rect("li", cx1 - 0.08, cy1 - 0.08, cx2 + 0.08, cy2 + 0.08)
    if metal:
        cuts("mcon", cx1, cy1, cx2, cy2, 0.17, 0.19)
        rect("met1", li.left, li.bottom, li.right, li.top)
    return li


def column(x, y1, y2, metal=True):
    """licons up a diffusion stripe, li over them, mcons and met1 when asked"""
    _, low, _, high = cuts("licon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.17)
    grow = max(0.08, (0.36 - (high - low)) / 2)
    rect("li", x - 0.085, low - grow, x + 0.085, high + grow)
    if metal:
        _, low, _, high = cuts("mcon", x - 0.085, low, x + 0.085, high, 0.17, 0.19)
        rect("met1", x - 0.13, low - 0.06, x + 0.13, high + 0.06)
    return low - 0.06, high + 0.06


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stack(net, x, y, to="met3"):
    """met1 pad up to met2, or on to met3"""
    via1(x, y)
    wire("met1", net, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("met2", x - 0.16, y - 0.185, x + 0.16, y + 0.185)
    if to == "met3":
        via2(x, y)
        wire("met3", net, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def tap_strip(kind, x1, y1, x2, y2, metal=True):
    kinds[kind].insert(rect("tap", x1, y1, x2, y2).to_itype(layout.dbu))
    return contacts(x1, y1, x2, y2, metal)


def tap_ring(kind, x1, y1, x2, y2, bottom_metal=True):
    tap_strip(kind, x1, y1, x2, y1 + 0.5, bottom_metal)
    tap_strip(kind, x1, y2 - 0.5, x2, y2)
    tap_strip(kind, x1, y1 + 0.5, x1 + 0.5, y2 - 0.5)
    tap_strip(kind, x2 - 0.5, y1 + 0.5, x2, y2 - 0.5)


def gate_head(x1, x2, yc):
    rect("npc", x1, yc - 0.2, x2, yc + 0.2)
    return contacts(x1 - 0.05, yc - 0.235, x2 + 0.05, yc + 0.235)


def chain(kind, x0, edge, width, items):
    """devices on one diffusion, stripes and (gate, length) alternating; returns terminals and right end"""
    up = kind == "p"
    y1, y2 = (edge, edge + width) if up else (edge - width, edge)
    head = edge - HEAD if up else edge + HEAD
    x, terminals = x0, []
    for item in items:
        if isinstance(item, str):
            ends = column(x + SD / 2, y1, y2)
            terminals.append(("stripe", item, x + SD / 2, ends))
            x += SD
        else:
            net, length, *shift = item
            rect("poly", x, min(head - 0.2, y1 - ENDCAP), x + length, max(head + 0.2, y2 + ENDCAP))
            middle, span = x + length / 2 + sum(shift), min(length, 2.0)
            rect("poly", middle - span / 2, head - 0.2, middle + span / 2, head + 0.2)
            gate_head(middle - span / 2, middle + span / 2, head)
            terminals.append(("gate", net, middle, (head, head)))
            x += length
    kinds["pdiff" if up else "ndiff"].insert(rect("diff", x0, y1, x, y2).to_itype(layout.dbu))
    return terminals, x


# divider and tail, straight segments of 0.69 um res_high_po on a 1 um pitch
# Each segment's length keeps its resistor's total, heads included, at the schematic's single device.
X_A, Y_BODY, R_HEAD = 4.0, 3.0, 2.08
LENGTHS = {"rt": 57.9, "ra1": 61.66, "ra2": 61.01, "rb": 59.51}
ORDER = ["dummy"] + ["rt"] * 18 + ["ra1"] * 4 + ["ra2"] * 17 + ["rb"] * 84 + ["dummy"]
LENGTHS["dummy"] = LENGTHS["rt"]


def r_x(position):
    return X_A + position


def r_top(position):
    name = ORDER[position]
    if name == "dummy":
        name = ORDER[1] if position == 0 else ORDER[-2]
    return Y_BODY + LENGTHS[name]


def r_pad(position, end):
    """li over the head's licon; returns the head's box"""
    x = r_x(position)
    y = Y_BODY - 2.0 if end == "bottom" else r_top(position)
    rect("licon", x - 0.095, y, x + 0.095, y + 2.0)
    rect("li", x - 0.175, y - 0.08, x + 0.175, y + 2.08)
    return x, y


def r_metal(position, end, net):
    x, y = r_pad(position, end)
    cuts("mcon", x - 0.085, y + 0.1, x + 0.085, y + 1.9, 0.17, 0.19)
    return wire("met1", net, x - 0.175, y, x + 0.175, y + 2.0)


for position in range(len(ORDER)):
    x, high = r_x(position), r_top(position)
    rect("poly", x - 0.345, Y_BODY - R_HEAD, x + 0.345, high + R_HEAD)
    rect("polyres", x - 0.345, Y_BODY, x + 0.345, high)
    r_pad(position, "bottom")
    r_pad(position, "top")
array_top = max(r_top(p) for p in range(len(ORDER))) + R_HEAD
for layer in ("rpm", "psdm", "npc"):
    rect(layer, r_x(0) - 0.545, Y_BODY - R_HEAD - 0.2, r_x(len(ORDER) - 1) + 0.545, array_top + 0.2)


def r_link(p, q, end):
    low = max(r_top(p), r_top(q)) - 0.08 if end == "top" else Y_BODY - 2.08
    high = min(r_top(p), r_top(q)) + 2.08 if end == "top" else Y_BODY
    rect("li", r_x(min(p, q)) - 0.175, low, r_x(max(p, q)) + 0.175, high)


# serpentine links: tail leftwards from cs at the top of 18, divider rightwards from vdd at the top of 19
for p in range(18, 1, -1):
    r_link(p, p - 1, "bottom" if (18 - p) % 2 == 0 else "top")
for p in range(19, 123):
    r_link(p, p + 1, "bottom" if (p - 19) % 2 == 0 else "top")

# array taps, brought up to a jog level below the nmos guard ring
Y_JOG = array_top + 0.6
X_RA, X_ND = 24.4, r_x(40)
taps = {}
for net, position, end in (("cs", 18, "top"), ("vdd", 19, "top"), ("ra", 22, "top"), ("nd", 40, "bottom")):
    pad = r_metal(position, end, net)
    x = r_x(position)
    wire("met1", net, x - 0.13, pad.bottom, x + 0.13, Y_JOG + 0.16)
    via1(x, Y_JOG)
    taps[net] = x
# ra and nd rise at equal distances either side of the lockout pair
rect("met2", X_RA - 0.16, Y_JOG - 0.16, taps["ra"] + 0.16, Y_JOG + 0.16)
taps["ra"] = X_RA
for net, x in taps.items():
    rect("met2", x - 0.16, Y_JOG - 0.185, x + 0.16, Y_JOG + 0.185)
    via2(x, Y_JOG)

# ends on vss through the dummies
vss_pads = [r_metal(p, end, "vss") for p, end in ((0, "bottom"), (0, "top"), (1, "top"), (123, "bottom"),
                                                   (124, "bottom"), (124, "top"))]
rect("met1", r_x(0), r_top(0) + 0.8, r_x(1), r_top(0) + 1.2)
rect("met1", r_x(123), Y_BODY - 1.2, r_x(124), Y_BODY - 0.8)

# nmos row in substrate, ringed by a p-tap guard
Y_NRING = Y_JOG + 0.9
Y_N = Y_NRING + 0.5 + 0.6 + 4.0
X_PAIR = (X_RA + X_ND) / 2 - 8.7
nmos = [
    (1.6, 0.42, ["run", ("su", 1), "vss", ("hold", 1), "released"]),
    (None, 1.0, ["ncas", ("hold", 1), "vss"]),
    (None, 0.42, ["absent", ("vref", 4), "vss"]),
    # lockout pair, common centroid
    (X_PAIR, 4.0, ["ok", ("vref", 4), "cs", ("nd", 4), "nb", ("nd", 4), "cs", ("vref", 4), "ok"]),
    # e and over devices together, to keep those slow nodes short
    (X_ND + 1.0, 0.42, ["clear", ("vok", 1), "c1", ("ok", 1), "c2", ("run", 1), "vss", ("clear", 1), "e"]),
    (None, 0.42, ["hold", ("vok", 1), "l0", ("ok", 1), "l1", ("run", 1), "l2", ("e", 1), "l3", ("inside", 1),
                  "vss", ("released", 1), "l2"]),
    (None, 0.42, ["p1", ("e", 1), "l3"]),
    (None, 0.42, ["vok", ("absent", 1), "vss", ("over", 1), "inside"]),
    (None, 1.0, ["vss", ("nbias", 20), "over"]),
    (None, 0.42, ["vss", ("over", 1), "e", ("nbias", 20), "en", ("nbias", 10), "vss"]),
]
n_terminals, x = [], 0.0
for start, width, items in nmos:
    found, x = chain("n", start if start is not None else x + GAP, Y_N, width, items)
    n_terminals += found
n_right = x

# pmos row in one n-well at vdd, ringed by an n-tap guard
pmos = [
    (1.6, 0.42, ["vdd", ("vss", 20), "absent"]),
    (None, 0.42, ["run", ("su", 1), "vdd", ("hold", 1), "released"]),
    (None, 0.42, ["clear", ("vok", 1), "vdd", ("ok", 1), "clear", ("run", 1), "vdd"]),
    # head moved over the vdd side, which leaves upwards, to clear the ra drop
    (None, 1.0, ["ra", ("hold", 0.5, 0.35), "vdd"]),
    (None, 4.0, ["nb", ("nb", 2), "vdd", ("nb", 2), "ok"]),
    # keepers of the stack nodes
    (44.5, 0.42, ["c1", ("ok", 1), "vdd", ("run", 1), "c2"]),
    (None, 0.42, ["l0", ("ok", 1), "vdd", ("run", 1), "l1"]),
    (None, 0.42, ["l3", ("inside", 1), "vdd"]),
    (None, 0.42, ["l2", ("released", 1), "p1"]),
    (None, 0.42, ["vss", ("nbias", 1), "en"]),
    (66.0, 1.0, ["p1", ("inside", 1), "vdd", ("e", 1), "p1", ("released", 1), "hold", ("vok", 1), "vdd",
                 ("ok", 1), "hold", ("run", 1), "vdd"]),
    (76.0, 0.42, ["vok", ("absent", 1), "vdd", ("over", 1), "inside"]),
    # single 20 um fingers like the converter's load, whose current they copy; fingers of 5 um carried 24% more
    (80.0, 20.0, ["e", ("d1", 3), "vdd", ("d1", 3), "over"]),
]
# tracks in the channel between the rows, top first; the capacitor nets sit nearest the pmos row
TRACKS = ["hold", "over", "released", "d1", "nb", "ra", "p1", "ok", "clear", "e", "absent", "vok", "inside",
          "run", "su", "l2", "c1", "c2", "l0", "l1", "l3", "en", "vref", "cs", "nd", "nbias", "ncas"]
Y_CHANNEL = Y_N + HEAD + 1.2 + 0.5 + 0.6
PITCH = 0.5
track_y = {net: Y_CHANNEL + (len(TRACKS) - 1 - i) * PITCH for i, net in enumerate(TRACKS)}
Y_PRING = track_y[TRACKS[0]] + 0.7
Y_P = Y_PRING + 0.5 + 1.2

p_terminals, x = [], 0.0
for start, width, items in pmos:
    found, x = chain("p", start if start is not None else x + 1.5, Y_P, width, items)
    p_terminals += found
p_right = x
WIDTH = snap(max(r_x(len(ORDER) - 1) + 2.0, n_right + 1.6, p_right + 1.6))
Y_PTOP = Y_P + 20.0 + 0.6

# guard rings; the n-tap ring's lower side carries no met1 because the pmos drops cross it
tap_ring("ptap", 0.5, Y_NRING, WIDTH - 0.5, Y_N + HEAD + 1.2 + 0.5)
tap_ring("ntap", 0.5, Y_PRING, WIDTH - 0.5, Y_PTOP + 0.5, bottom_metal=False)
rect("nwell", 0.17, Y_PRING - 0.33, WIDTH - 0.17, Y_PTOP + 0.83)
vss_rail = rect("met1", 0.5, Y_NRING + 0.085, WIDTH - 0.5, Y_NRING + 0.415)
vdd_rail = rect("met1", 0.5, Y_PTOP + 0.085, WIDTH - 0.5, Y_PTOP + 0.415)
wires["met1"] += [("vss", vss_rail), ("vdd", vdd_rail)]
for pad in vss_pads:
    rect("met1", pad.left, pad.top, pad.right, Y_NRING + 0.25)
reach = {net: [] for net in TRACKS}

# nmos drops: vss down to the ring, the rest up on met3
for kind, net, x, (low, high) in n_terminals:
    if net == "vss":
        wire("met1", net, x - 0.13, Y_NRING + 0.25, x + 0.13, high)
        continue
    if kind == "stripe":
        wire("met1", net, x - 0.13, low, x + 0.13, Y_N + HEAD + 0.16)
    stack(net, x, Y_N + HEAD)
    wire("met3", net, x - 0.165, Y_N + HEAD - 0.165, x + 0.165, track_y[net] + 0.165)
    via2(x, track_y[net])
    reach[net].append(x)

# array taps up on met3; vdd on to the n-tap ring
for net, x in taps.items():
    y = Y_PRING + 0.25 if net == "vdd" else track_y[net]
    wire("met3", net, x - 0.165, Y_JOG - 0.165, x + 0.165, y + 0.165)
    if net == "vdd":
        stack(net, x, y)
        rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    else:
        via2(x, y)
        reach[net].append(x)

# pmos drops: vdd up to the rail, vss down to the p-tap ring, the rest down on met1
for kind, net, x, (low, high) in p_terminals:
    if net == "vdd":
        wire("met1", net, x - 0.13, low, x + 0.13, Y_PTOP + 0.25)
    elif net == "vss":
        wire("met1", net, x - 0.13, Y_N + HEAD + 1.2 + 0.25, x + 0.13, high)
    else:
        wire("met1", net, x - 0.13, track_y[net] - 0.16, x + 0.13, high)
        via1(x, track_y[net])
        reach[net].append(x)


# capacitors, met3 bottom plate and met4 top plate, each tied to its track from above or below
def mim(net, plate, x, y, size, island):
    rect("capm", x, y, x + size, y + size)
    wire("met3", plate, x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    rect("met4", x + 0.1, y + 0.1, x + size - 0.1, y + size - 0.1)
    for i in range(int(size)):
        for j in range(int(size)):
            rect("via3", x + 0.4 + i, y + 0.4 + j, x + 0.6 + i, y + 0.6 + j)
    ty = track_y[net]
    rect("met4", island - 0.3, min(ty - 0.3, y + 0.1), island + 0.3, max(ty + 0.3, y + size - 0.1))
    rect("met4", min(island - 0.3, x + 0.1), y + 0.1, max(island + 0.3, x + size - 0.1), y + 0.7)
    wire("met3", net, island - 0.25, ty - 0.25, island + 0.25, ty + 0.25)
    via2(island, ty)
    rect("via3", island - 0.1, ty - 0.1, island + 0.1, ty + 0.1)
    reach[net].append(island)


def plate_to_rail(x1, x2, y):
    """met3 plate strapped down to a met1 rail at y"""
    for x in (x1, (x1 + x2) / 2, x2):
        via1(x, y)
        rect("met2", x - 0.16, y - 0.185, x + 0.16, y + 0.185)
        via2(x, y)


CAP_Y = Y_P - 0.5
hold_cap = (28.0, CAP_Y, 6.0)
over_cap = (88.5, Y_P + 1.5, 3.0)
mim("hold", "vdd", *hold_cap, island=31.0)
rect("met3", hold_cap[0] - 0.14, CAP_Y, hold_cap[0] + 6.14, Y_PTOP + 0.45)
plate_to_rail(hold_cap[0] + 0.5, hold_cap[0] + 5.5, Y_PTOP + 0.25)
mim("over", "vdd", *over_cap, island=90.0)
rect("met3", over_cap[0] - 0.14, over_cap[1], over_cap[0] + 3.14, Y_PTOP + 0.45)
plate_to_rail(over_cap[0] + 0.5, over_cap[0] + 2.5, Y_PTOP + 0.25)
released_cap = (6.0, Y_JOG - 9.0, 6.0)
mim("released", "vss", *released_cap, island=9.0)
rect("met3", released_cap[0] - 0.14, released_cap[1], released_cap[0] + 6.14, Y_NRING + 0.45)
plate_to_rail(released_cap[0] + 0.5, released_cap[0] + 5.5, Y_NRING + 0.25)

# tracks; ports run to the left edge
PORTS = {"vref", "d1", "su", "nbias", "ncas", "hold"}
port_boxes = {}
for net in TRACKS:
    xs = reach[net] + ([0.3] if net in PORTS else [])
    y = track_y[net]
    port_boxes[net] = rect("met2", min(xs) - 0.2, y - 0.16, max(xs) + 0.2, y + 0.16)

# implants and the thick-oxide marker
# hvntm is closed over the 0.9 um gaps between nmos devices, which are narrower than its own spacing rule.
top.shapes(layout.layer(*LAYERS["psdm"])).insert((kinds["pdiff"] + kinds["ptap"]).sized(125).merged())
top.shapes(layout.layer(*LAYERS["nsdm"])).insert((kinds["ndiff"] + kinds["ntap"]).sized(125).merged())
top.shapes(layout.layer(*LAYERS["hvntm"])).insert(kinds["ndiff"].sized(185).sized(400).sized(-400).merged())
rect("hvi", 0.0, top.dbbox().bottom - 0.3, WIDTH, top.dbbox().top + 0.3)


def label(layer, text, box):
    text_layer, pin_layer = LABEL[layer]
    top.shapes(layout.layer(*pin_layer)).insert(box)
    top.shapes(layout.layer(*text_layer)).insert(db.DText(text, box.center().x, box.center().y))


label("met1", "vdd", vdd_rail)
label("met1", "vss", vss_rail)
for net in sorted(PORTS):
    box = port_boxes[net]
    label("met2", net, db.DBox(box.left, box.bottom, box.left + 1.0, box.top))

target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lulad_sinkgate.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
