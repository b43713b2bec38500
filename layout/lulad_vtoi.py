import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
    "hvntm": (125, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

SD = 0.5         # source/drain stripe between gates
DUMMY_GAP = 0.4  # active row to dummy diffusion
HEAD = 0.6       # diffusion edge to gate contact centre

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lulad_vtoi")


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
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
    """licons with li over a box, and mcons with met1 unless metal is false"""
    cx1, cy1, cx2, cy2 = cuts("licon", x1 + 0.15, y1 + 0.15, x2 - 0.15, y2 - 0.15, 0.17, 0.17)
    li = rect("li", cx1 - 0.08, cy1 - 0.08, cx2 + 0.08, cy2 + 0.08)
    if metal:
        cuts("mcon", cx1, cy1, cx2, cy2, 0.17, 0.19)
        rect("met1", li.left, li.bottom, li.right, li.top)
    return li


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def to_trunk(x, y, trunk, height=0.32):
    rect("met2", x, y - height / 2, trunk, y + height / 2)
    via2(trunk, y)


def tap_strip(x1, y1, x2, y2, kind):
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    return contacts(x1, y1, x2, y2)


def tap_ring(x1, y1, x2, y2, kind, splits=()):
    """0.5 um tap ring, with a strip across at each of splits"""
    rows = [y1, *splits, y2 - 0.5]
    for y in rows:
        tap_strip(x1, y, x2, y + 0.5, kind)
    for low, high in zip(rows, rows[1:]):
        tap_strip(x1, low + 0.5, x1 + 0.5, high, kind)
        tap_strip(x2 - 0.5, low + 0.5, x2, high, kind)


def gate_head(x1, x2, yc, metal=True):
    rect("npc", x1, yc - 0.2, x2, yc + 0.2)
    return contacts(x1 - 0.05, yc - 0.235, x2 + 0.05, yc + 0.235, metal)


def dummy(x, y0, w, l, tie):
    """finger on its own diffusion, gate and both sides strapped in li to the tap at tie"""
    rect("diff", x, y0, x + 2 * SD + l, y0 + w)
    rect("poly", x + SD, y0 - 0.2, x + SD + l, y0 + w + HEAD + 0.2)
    contacts(x, y0, x + SD, y0 + w, metal=False)
    contacts(x + SD + l, y0, x + 2 * SD + l, y0 + w, metal=False)
    gate_head(x + SD, x + SD + l, y0 + w + HEAD, metal=False)
    rect("li", x + 0.085, y0 + w - 0.2, x + 2 * SD + l - 0.085, tie)


def mos_row(x0, y0, fingers, w, l, kind, sides, tie, bus_ends):
    """fingers a/b on one diffusion with a dummy at each end; returns stripe centres by net"""
    pitch = l + SD
    right = x0 + len(fingers) * pitch + SD
    stripes = [fingers[0]]
    for finger in fingers:
        stripes.append("s" if stripes[-1] != "s" else finger)

    rect("diff", x0, y0, right, y0 + w)
    for side in set(sides.values()):
        yc = y0 + w + HEAD if side > 0 else y0 - HEAD
        gates = [x0 + SD + i * pitch for i, finger in enumerate(fingers) if sides[finger] == side]
        for gx in gates:
            rect("poly", gx, y0 - 0.2 if side > 0 else yc - 0.2, gx + l, yc + 0.2 if side > 0 else y0 + w + 0.2)
            gate_head(gx, gx + l, yc)
        rect("li", gates[0] + 0.02, yc - 0.165, gates[-1] + l - 0.02, yc + 0.165)
        end = bus_ends[side]
        rect("met1", min(gates[0] - SD, end), yc - 0.165, max(gates[-1] + l + SD, end), yc + 0.165)
        via1(end, yc)

    centres = {}
    for i, net in enumerate(stripes):
        sx = x0 + i * pitch
        contacts(sx, y0, sx + SD, y0 + w)
        centres.setdefault(net, []).append(sx + SD / 2)

    span = 2 * SD + l
    for x in (x0 - DUMMY_GAP - span, right + DUMMY_GAP):
        dummy(x, y0, w, l, tie)
    outer = (x0 - DUMMY_GAP - span - 0.125, y0 - 0.125, right + DUMMY_GAP + span + 0.125, y0 + w + 0.125)
    rect("nsdm" if kind == "n" else "psdm", *outer)
    if kind == "n":
        rect("hvntm", outer[0] - 0.06, outer[1] - 0.06, outer[2] + 0.06, outer[3] + 0.06)
    return centres


def single(x, y, w, l, kind, side):
    rect("diff", x, y, x + 2 * SD + l, y + w)
    rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + 2 * SD + l + 0.125, y + w + 0.125)
    if kind == "n":
        rect("hvntm", x - 0.185, y - 0.185, x + 2 * SD + l + 0.185, y + w + 0.185)
    yc = y + w + HEAD if side > 0 else y - HEAD
    rect("poly", x + SD, min(y, yc) - 0.2, x + SD + l, max(y + w, yc) + 0.2)
    contacts(x, y, x + SD, y + w)
    contacts(x + SD + l, y, x + 2 * SD + l, y + w)
    gate_head(x + SD, x + SD + min(l, 2.0), yc)


def bus(xs, y, trunk, height=0.8):
    rect("met2", min(xs + [trunk]) - 0.2, y - height / 2, max(xs + [trunk]) + 0.2, y + height / 2)
    for x in xs:
        for dy in (-0.16, 0.16):
            via1(x, y + dy)
    via2(trunk, y)


# trunks
ITAIL, VREF = -29.0, -30.6
D1, PG, FB, VSS = 29.0, 30.6, 32.2, 33.8

# input pair, two rows ABBAABBA / BAABBAAB, fb gates on top, vref below
W_IN, L_IN = 20.0, 4.0
x_in = -18.25
tap_ring(-24.75, 0.0, 24.75, 46.7, "p", splits=(23.1,))
for y0, fingers, tie in ((1.8, "baabbaab", 23.35), (24.9, "abbaabba", 46.45)):
    stripes = mos_row(x_in, y0, fingers, W_IN, L_IN, "n", {"a": 1, "b": -1}, tie, {1: 23.0, -1: -23.0})
    to_trunk(23.0, y0 + W_IN + HEAD, FB)
    to_trunk(-23.0, y0 - HEAD, VREF)
    bus(stripes["s"], y0 + 2.4, ITAIL)
    bus(stripes["a"], y0 + 10.0, D1)
    bus(stripes["b"], y0 + 17.6, PG)

# load pair, one row ABBAABBAABBA in its own well, all gates on d1 below
W_LOAD, L_LOAD = 20.0, 3.0
x_load, y_load = -21.25, 49.63
rect("nwell", -27.08, 47.5, 27.08, 71.76)
tap_ring(-26.75, 47.83, 26.75, 71.43, "n")
stripes = mos_row(x_load, y_load, "abbaabbaabba", W_LOAD, L_LOAD, "p", {"a": -1, "b": -1}, 71.18, {-1: 25.0})
for x in stripes["a"]:
    rect("met1", x - 0.165, y_load - HEAD, x + 0.165, y_load + 1.0)
for x in stripes["s"]:
    rect("met1", x - 0.165, y_load + W_LOAD - 1.0, x + 0.165, 71.1)
to_trunk(25.0, y_load - HEAD, D1)
bus(stripes["b"], y_load + 10.0, PG)

# r1, two halves of 12 x 52 um interleaved ABBA, dummy segment at each end
R_SEGMENT, R_HEAD, R_PITCH = 52.0, 2.08, 1.0
y_r = 3.58
y_top = y_r + R_SEGMENT


def r_x(position):
    return 37.0 + position * R_PITCH


for p in range(-1, 25):
    x = r_x(p)
    rect("poly", x - 0.345, y_r - R_HEAD, x + 0.345, y_top + R_HEAD)
    rect("polyres", x - 0.345, y_r, x + 0.345, y_top)
    for y in (y_r - 2.0, y_top):
        rect("licon", x - 0.095, y, x + 0.095, y + 2.0)
        rect("li", x - 0.175, y - 0.08, x + 0.175, y + 2.08)
for layer in ("rpm", "psdm", "npc"):
    rect(layer, r_x(-1) - 0.545, y_r - R_HEAD - 0.2, r_x(24) + 0.545, y_top + R_HEAD + 0.2)


def r_pad(p, y):
    x = r_x(p)
    cuts("mcon", x - 0.085, y + 0.1, x + 0.085, y + 1.9, 0.17, 0.19)
    rect("met1", x - 0.175, y, x + 0.175, y + 2.0)


def r_link(p, q, y, layer):
    if layer == "met1":
        r_pad(p, y)
        r_pad(q, y)
        rect("met1", r_x(p), y + 0.8, r_x(q), y + 1.2)
    else:
        rect("li", r_x(p) - 0.175, y - 0.08, r_x(q) + 0.175, y + 2.08)


for k in range(0, 24, 4):
    r_link(k, k + 3, y_top, "met1")
    r_link(k + 1, k + 2, y_top, "li")
    if k:
        r_link(k - 1, k, y_r - 2.0, "li")
        r_link(k - 2, k + 1, y_r - 2.0, "met1")
r_link(22, 23, y_r - 2.0, "li")

# r1 ends: fb at A0, vss at B1, dummies shorted to vss
rect("met1", -24.6, 0.085, r_x(24) + 0.175, 0.415)  # vss rail
r_pad(0, y_r - 2.0)
via1(r_x(0), y_r - 1.0)
to_trunk(r_x(0), y_r - 1.0, FB)
r_pad(1, y_r - 2.0)
rect("met1", r_x(1) - 0.175, 0.085, r_x(1) + 0.175, y_r - 1.0)
for p in (-1, 24):
    r_pad(p, y_r - 2.0)
    r_pad(p, y_top)
    rect("met1", r_x(p) - 0.175, 0.085, r_x(p) + 0.175, y_top + 1.0)
via1(VSS, 0.25)
via2(VSS, 0.25)

# start-up, apart from the matched pairs
tap_strip(36.5, 60.5, 61.5, 61.0, "p")
rect("met1", VSS - 0.16, 60.585, 37.0, 60.915)
via1(VSS, 60.75)
via2(VSS, 60.75)

single(40.0, 62.0, 2.0, 1.0, "n", 1)  # xsd
single(44.0, 62.0, 1.0, 2.0, "n", 1)  # xsk
for x in (40.25, 44.25):
    rect("met1", x - 0.165, 60.75, x + 0.165, 62.5)
via1(40.9, 64.6)
to_trunk(40.9, 64.6, FB)
rect("met1", 45.34, 63.6, 45.66, 65.3)
via1(45.5, 65.3)
via1(46.75, 62.5)
to_trunk(46.75, 62.5, PG)

rect("nwell", 36.5, 65.5, 61.5, 71.76)
tap_strip(36.83, 70.93, 61.17, 71.43, "n")
rect("met1", 26.0, 71.015, 37.5, 71.345)
single(38.0, 67.0, 0.42, 20.0, "p", -1)  # xsp
rect("met1", 38.6, 60.75, 38.92, 66.4)
rect("met1", 38.085, 67.3, 38.415, 71.1)

# su
rect("met1", 41.585, 63.0, 41.915, 65.3)
rect("met1", 58.585, 65.3, 58.915, 67.1)
via1(41.75, 65.3)
via1(58.75, 65.3)
rect("met2", 41.59, 65.14, 58.91, 65.46)

# trunks, thick-oxide marker, ports
for x, y1, y2 in ((ITAIL, 3.9, 27.6), (VREF, 0.9, 24.6), (D1, 11.5, 49.35),
                  (PG, 19.1, 62.8), (FB, 2.2, 64.9), (VSS, 0.0, 61.0)):
    rect("met3", x - 0.5, y1, x + 0.5, y2)
hvi = top.dbbox().enlarged(0.5, 0.5)
rect("hvi", hvi.left, hvi.bottom, hvi.right, hvi.top)

for name, layer, x, y in (("vdd", "met1", 30.0, 71.18), ("vss", "met1", 30.0, 0.25), ("vref", "met3", VREF, 12.0),
                          ("pg", "met3", PG, 40.0), ("fb", "met3", FB, 30.0), ("itail", "met3", ITAIL, 15.0),
                          ("d1", "met3", D1, 30.0), ("su", "met2", 50.0, 65.3)):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(x, y)))
    half = {"met1": 0.165, "met2": 0.16, "met3": 0.5}[layer]
    top.shapes(layout.layer(*PIN[layer])).insert(db.DBox(x - half, y - half, x + half, y + half))

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lulad_vtoi.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
