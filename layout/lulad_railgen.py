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
TEXT = {"met1": (68, 5), "met2": (69, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16)}

SD = 0.5         # source/drain stripe between gates
HEAD = 0.6       # diffusion edge to gate contact centre
WIDTH, HEIGHT = 77.6, 103.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lulad_railgen")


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


def via3(x, y):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def wire(layer, points, width=0.3):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def tap_strip(x1, y1, x2, y2, kind):
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    return contacts(x1, y1, x2, y2)


def gate_head(x1, x2, yc):
    rect("npc", x1, yc - 0.2, x2, yc + 0.2)
    return contacts(x1 - 0.05, yc - 0.235, x2 + 0.05, yc + 0.235)


def fet(kind, x0, y0, w, l, fingers, head_y):
    """fingers side by side on one diffusion, gates contacted at head_y; returns the stripe centres"""
    pitch = l + SD
    right = x0 + fingers * pitch + SD
    rect("diff", x0, y0, right, y0 + w)
    if kind == "p":
        rect("psdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + w + 0.125)
    for i in range(fingers):
        gx = x0 + SD + i * pitch
        rect("poly", gx, min(y0, head_y) - 0.2, gx + l, max(y0 + w, head_y) + 0.2)
        gate_head(gx, gx + l, head_y)
    stripes = []
    for i in range(fingers + 1):
        sx = x0 + i * pitch
        contacts(sx, y0, sx + SD, y0 + w)
        stripes.append(sx + SD / 2)
    return stripes


def label(layer, name, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(snap(x), snap(y))))
    top.shapes(layout.layer(*PIN[layer])).insert(db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))


# r2 string
# Magic reads each poly bend as one pitch of length, so a segment of 11 legs of 75.725 um extracts as
# l = 842.975 and the tap's 4 legs of 78.75 um as l = 318. Legs and bends must keep these sizes.
PITCH, RES_W, RES_HEAD = 1.0, 0.69, 2.08
LEGS_R2, LEG_R2 = 11, 75.725
LEGS_RT, LEG_RT = 4, 78.75
X_STRING, Y_STRING = 4.3, 19.6


def leg_x(p):
    return X_STRING + p * PITCH


def leg_height(p):
    return LEG_RT if p >= 6 * LEGS_R2 else LEG_R2


def leg_ends(p):
    """(start, end) y of a leg in the direction of the string: even legs run up, odd legs down"""
    low, high = Y_STRING, Y_STRING + leg_height(p)
    return (low, high) if p % 2 == 0 else (high, low)


def segment(p):
    return min(p // LEGS_R2, 6)


def res_head(x, y, outward):
    """contact head beyond a resistor end; outward is +1 above the end and -1 below it"""
    rect("poly", x - RES_W / 2, y, x + RES_W / 2, y + outward * RES_HEAD)
    rect("licon", x - 0.095, y, x + 0.095, y + outward * 2.0)
    low, high = sorted((y, y + outward * 2.0))
    rect("li", x - 0.175, low - 0.08, x + 0.175, high + 0.08)
    return low, high


def res_pad(x, low, high):
    cuts("mcon", x - 0.085, low + 0.1, x + 0.085, high - 0.1, 0.17, 0.19)
    return rect("met1", x - 0.175, low, x + 0.175, high)


LEG_COUNT = 6 * LEGS_R2 + LEGS_RT
heads = {}
for p in range(-1, LEG_COUNT + 1):
    x = leg_x(p)
    height = LEG_R2 if p in (-1, LEG_COUNT) else leg_height(p)
    rect("poly", x - RES_W / 2, Y_STRING, x + RES_W / 2, Y_STRING + height)
    rect("polyres", x - RES_W / 2, Y_STRING, x + RES_W / 2, Y_STRING + height)
    if p in (-1, LEG_COUNT):
        heads[p, "low"] = res_head(x, Y_STRING, -1)
        heads[p, "high"] = res_head(x, Y_STRING + height, 1)
        continue
    start, end = leg_ends(p)
    first = p == 0 or segment(p - 1) != segment(p)
    last = p == LEG_COUNT - 1 or segment(p + 1) != segment(p)
    if first:
        heads[p, "start"] = res_head(x, start, 1 if start > end else -1)
    if last:
        heads[p, "end"] = res_head(x, end, 1 if end > start else -1)
    else:
        y = end if end > start else end - RES_W
        rect("poly", x - RES_W / 2, y, x + PITCH + RES_W / 2, y + RES_W)
        rect("polyres", x - RES_W / 2, y, x + PITCH + RES_W / 2, y + RES_W)

string = top.dbbox()
for layer in ("rpm", "psdm", "npc"):
    rect(layer, string.left - 0.2, string.bottom - 0.2, string.right + 0.2, string.top + 0.2)

# links between segments, li across the two heads
for s in range(6):
    p = (s + 1) * LEGS_R2 - 1
    low, high = heads[p, "end"]
    rect("li", leg_x(p) - 0.175, low - 0.08, leg_x(p + 1) + 0.175, high + 0.08)

# rail ring over the string's well, the bottom strip shared with the mirror row
RING = (1.33, 16.0, WIDTH - 1.33, HEIGHT - 1.9)
for y in (RING[1], RING[3] - 0.5):
    tap_strip(RING[0], y, RING[2], y + 0.5, "n")
for x in (RING[0], RING[2] - 0.5):
    tap_strip(x, RING[1] + 0.5, x + 0.5, RING[3] - 0.5, "n")
# The well stops 1 um inside both sides, so that a second generator placed alongside on the other rail
# keeps the 2 um between wells at different potentials.
rect("nwell", 1.0, 9.9, WIDTH - 1.0, RING[3] + 0.33)

# rail head and dummies tied to the ring in li
low, high = heads[0, "start"]
rect("li", leg_x(-1) - 0.175, low - 0.08, leg_x(0) + 0.175, high + 0.08)
rect("li", leg_x(0) - 0.175, RING[1] + 0.1, leg_x(0) + 0.175, low)
for p, edge in ((-1, RING[0] + 0.25), (LEG_COUNT, RING[2] - 0.25)):
    for end in ("low", "high"):
        low, high = heads[p, end]
        rect("li", min(leg_x(p), edge), (low + high) / 2 - 0.2, max(leg_x(p), edge), (low + high) / 2 + 0.2)

# a and ia heads
a_pad = res_pad(leg_x(6 * LEGS_R2), *heads[6 * LEGS_R2, "start"])
ia_pad = res_pad(leg_x(LEG_COUNT - 1), *heads[LEG_COUNT - 1, "end"])

# substrate tap and tracks under the nmos row
VSS_Y = 0.65
tap_strip(1.0, 0.4, WIDTH - 1.0, 0.9, "p")
T_IC, T_RAIL = 1.7, 2.4
RL_X, RL_Y = 66.6, 4.0
VBIAS_X, VBIAS_Y = 75.0, 7.05

# follower, replica diode and hold, one row in the substrate
Y_N, GATE_Y = 3.4, 8.0
sf = fet("n", 20.0, Y_N, 4.0, 4.0, 8, GATE_Y)
rd = fet("n", sf[-1] + SD / 2 + 0.7, Y_N, 2.0, 4.0, 1, GATE_Y)
hd = fet("n", rd[-1] + SD / 2 + 0.8, Y_N, 1.0, 1.0, 1, Y_N - HEAD)
rect("nsdm", sf[0] - 0.375, Y_N - 0.125, hd[-1] + 0.375, Y_N + 4.125)
rect("hvntm", sf[0] - 0.435, Y_N - 0.185, hd[-1] + 0.435, Y_N + 4.185)
rect("met1", sf[0] + 0.25, GATE_Y - 0.165, hd[1] + 0.165, GATE_Y + 0.165)
for x in sf[0::2]:
    rect("met1", x - 0.165, T_IC, x + 0.165, Y_N + 0.3)
    via1(x, T_IC)
for x in sf[1::2]:
    rect("met1", x - 0.165, T_RAIL, x + 0.165, Y_N + 0.3)
    via1(x, T_RAIL)
wire("met2", [(sf[0] - 0.2, T_IC), (RL_X, T_IC)])
RAIL_RISER = 19.0
wire("met2", [(RAIL_RISER, T_RAIL), (sf[-2], T_RAIL)])
wire("met2", [(RAIL_RISER, T_RAIL), (RAIL_RISER, RING[1] + 0.25)])
via1(RAIL_RISER, RING[1] + 0.25)

# g: replica drain and hold source up to the gate bus
rect("met1", rd[0] - 0.165, Y_N + 1.7, rd[0] + 0.165, GATE_Y)
rect("met1", hd[1] - 0.165, Y_N + 0.7, hd[1] + 0.165, GATE_Y)

# a: replica source, hold drain and gate
rect("met1", rd[1] - 0.165, Y_N + 0.3, hd[0] + 0.165, Y_N + 0.7)
rect("met1", hd[0] - 0.165, Y_N - HEAD - 0.165, hd[0] + 0.165, Y_N + 0.7)
rect("met1", hd[0] - 0.165, Y_N - HEAD - 0.165, hd[1] - 0.4, Y_N - HEAD + 0.165)
A_TURN = 12.0
via1(hd[0], Y_N + 0.5)
via1(leg_x(6 * LEGS_R2), a_pad.bottom + 0.2)
wire("met2", [(hd[0], Y_N + 0.5), (hd[0], A_TURN), (leg_x(6 * LEGS_R2), A_TURN),
              (leg_x(6 * LEGS_R2), a_pad.bottom + 0.2)])

# tie link xrl, ic below and vbias above
rect("poly", RL_X - RES_W / 2, RL_Y, RL_X + RES_W / 2, RL_Y + 2.0)
rect("polyres", RL_X - RES_W / 2, RL_Y, RL_X + RES_W / 2, RL_Y + 2.0)
for y, outward in ((RL_Y, -1), (RL_Y + 2.0, 1)):
    low, high = res_head(RL_X, y, outward)
    pad = res_pad(RL_X, low, high)
    rect("met1", pad.left, low - 0.08, pad.right, high + 0.08)
rl_low, rl_high = RL_Y - RES_HEAD, RL_Y + 2.0 + RES_HEAD
rect("rpm", RL_X - 0.635, rl_low - 0.2, RL_X + 0.635, rl_high + 0.2)
rect("psdm", RL_X - 0.455, rl_low - 0.11, RL_X + 0.455, rl_high + 0.11)
rect("npc", RL_X - 0.44, rl_low - 0.095, RL_X + 0.44, rl_high + 0.095)
rect("met1", RL_X - 0.175, T_IC - 0.16, RL_X + 0.175, RL_Y - 1.0)
via1(RL_X, T_IC)

# clamp in its own well at vbias
CL_X, CL_HEAD = 69.43, 6.0
cl_tap = tap_strip(CL_X - 0.9, Y_N, CL_X - 0.4, Y_N + 2.0, "n")
cl = fet("p", CL_X, Y_N, 2.0, 1.0, 1, CL_HEAD)
rect("nwell", CL_X - 1.23, Y_N - 0.5, cl[-1] + SD / 2 + 0.33, CL_HEAD + 0.6)
rect("met1", RL_X - 0.175, VBIAS_Y - 0.15, VBIAS_X + 0.16, VBIAS_Y + 0.15)
rect("met1", cl_tap.left, cl_tap.bottom, cl_tap.right, VBIAS_Y)
rect("met1", cl[0] - 0.165, Y_N + 1.0, cl[0] + 0.165, VBIAS_Y)
rect("met1", cl[1] - 0.165, VSS_Y, cl[1] + 0.165, Y_N + 1.0)

# ia from the tap end down to the clamp gate
IA_TURN = 11.0
via1(cl[0] + SD / 2 + 0.5, CL_HEAD)
via1(leg_x(LEG_COUNT - 1), ia_pad.bottom + 0.2)
wire("met2", [(cl[0] + SD / 2 + 0.5, CL_HEAD), (cl[0] + SD / 2 + 0.5, IA_TURN), (leg_x(LEG_COUNT - 1), IA_TURN),
              (leg_x(LEG_COUNT - 1), ia_pad.bottom + 0.2)])

# rail-side mirror in the rail well, gates on ib below
Y_P = 11.4
pm = fet("p", 38.0, Y_P, 4.0, 8.0, 2, Y_P - HEAD)
IB_LEFT = 18.1
rect("met1", IB_LEFT - 0.16, Y_P - HEAD - 0.165, pm[-1] - SD / 2 - 0.3, Y_P - HEAD + 0.165)
rect("met1", pm[0] - 0.165, Y_P - HEAD, pm[0] + 0.165, Y_P + 0.3)
rect("met1", pm[1] - 0.165, Y_P + 3.7, pm[1] + 0.165, RING[1] + 0.25)
via1(pm[2], Y_P + 2.0)
via1(pm[2], GATE_Y)
wire("met2", [(pm[2], Y_P + 2.0), (pm[2], GATE_Y)])


def mim(x, y, size):
    rect("capm", x, y, x + size, y + size)
    rect("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    cuts("via3", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2, 0.2, 0.8)
    rect("met4", x + 0.1, y + 0.1, x + size - 0.1, y + size - 0.1)


# ramp capacitor xcb, ib over vss, beside the mirror
mim(2.3, 1.6, 14.0)
via1(IB_LEFT, Y_P - HEAD)
via2(IB_LEFT, Y_P - HEAD)
via3(IB_LEFT, Y_P - HEAD)
rect("met4", 16.0, Y_P - HEAD - 0.25, IB_LEFT, Y_P - HEAD + 0.25)
rect("met3", 9.0 - 0.165, VSS_Y - 0.165, 9.165, 1.6)
via2(9.0, VSS_Y)
via1(8.0, VSS_Y)
wire("met2", [(8.0, VSS_Y), (9.0, VSS_Y)])

# hold capacitor xch, vbias over the rail, on the string
CH_X, CH_Y = 12.8, 32.3
mim(CH_X, CH_Y, 52.0)
MID = CH_Y + 26.0
rect("met3", 2.6 - 0.165, MID - 0.25, CH_X, MID + 0.25)
via2(2.6, MID)
via1(RING[0] + 0.25, MID)
wire("met2", [(RING[0] + 0.25, MID), (2.6, MID)])
rect("met4", CH_X + 51.0, MID - 0.25, VBIAS_X, MID + 0.25)
via3(VBIAS_X, MID)
via2(VBIAS_X, MID)
via1(VBIAS_X, VBIAS_Y)
wire("met2", [(VBIAS_X, VBIAS_Y), (VBIAS_X, MID)])

rect("hvi", 0.0, 0.0, WIDTH, HEIGHT)

# ports
for name, layer, x, y in (("rail", "met1", 30.0, RING[1] + 0.25), ("vss", "met1", 30.0, VSS_Y),
                          ("ia", "met2", leg_x(LEG_COUNT - 1), 14.0), ("ib", "met1", 30.0, Y_P - HEAD),
                          ("ic", "met2", 30.0, T_IC), ("vbias", "met2", VBIAS_X, 20.0)):
    label(layer, name, x, y)

target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lulad_railgen.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
