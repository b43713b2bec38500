import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20), "hvntm": (125, 20),
}
LABEL = {"met1": ((68, 5), (68, 16)), "met2": ((69, 5), (69, 16)), "met3": ((70, 5), (70, 16))}

SD = 0.28          # contacted source/drain stripe
SW = 0.5           # stripe with room for a gate contact beside its strap
ENDCAP = 0.13
TAP = 0.29         # guard ring stripe
WELL = 0.33        # n-well around thick-oxide diffusion and taps
HV_PTAP = 0.45     # p-tap to an n-well at another potential
ROW = 1.0          # pitch of the long-channel rows
LONG = 20.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lulad_outstage")
kinds = {name: db.Region() for name in ("pdiff", "ndiff", "ntap", "ptap")}


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box


def cuts(layer, x1, y1, x2, y2, size, space, margin, across=False):
    """a row of square cuts centred along a box, upwards unless across; returns the span"""
    low, high = (x1, x2) if across else (y1, y2)
    count = max(1, int((high - low - 2 * margin + space) / (size + space) + 1e-6))
    start = snap((low + high - count * (size + space) + space) / 2)
    middle = ((y1 + y2) if across else (x1 + x2)) / 2
    for i in range(count):
        a = start + i * (size + space)
        if across:
            rect(layer, a, middle - size / 2, a + size, middle + size / 2)
        else:
            rect(layer, middle - size / 2, a, middle + size / 2, a + size)
    return start, start + count * (size + space) - space


def column(x, y1, y2, metal=True, margin=0.06, width=0.26):
    """licons up a diffusion stripe, li over them, and mcons with met1 when asked"""
    low, high = cuts("licon", x - 0.085, y1, x + 0.085, y2, 0.17, 0.17, margin)
    grow = max(0.08, (0.36 - (high - low)) / 2)
    rect("li", x - 0.085, low - grow, x + 0.085, high + grow)
    if metal:
        low, high = cuts("mcon", x - 0.085, low, x + 0.085, high, 0.17, 0.19, 0)
        return rect("met1", x - width / 2, low - 0.06, x + width / 2, high + 0.06)


def fet(kind, x0, y0, width, lengths, sd=SD, metal=(), below=None, above=None):
    """fingers side by side with vertical gates; returns stripe centres and gate spans"""
    x, gates = x0, []
    for length in lengths:
        gates.append((x + sd, x + sd + length))
        x += sd + length
    x += sd
    kinds[kind].insert(rect("diff", x0, y0, x, y0 + width).to_itype(layout.dbu))
    for left, right in gates:
        rect("poly", left, below if below is not None else y0 - ENDCAP,
             right, above if above is not None else y0 + width + ENDCAP)
    stripes = [x0 + sd / 2] + [right + sd / 2 for _, right in gates]
    for i, stripe in enumerate(stripes):
        column(stripe, y0, y0 + width, i in metal)
    return stripes, gates


def chain(kind, x0, top_edge, count):
    """long-channel devices in series, one row each, under one poly plate; returns the row
    centres, the two end stripes and the plate contact below them"""
    rows = [top_edge - 0.42 - i * ROW for i in range(count)]
    right = x0 + 2 * SD + LONG
    ends = (x0 + SD / 2, right - SD / 2)
    for y in rows:
        kinds[kind].insert(rect("diff", x0, y, right, y + 0.42).to_itype(layout.dbu))
        for x in ends:
            column(x, y, y + 0.42, False)
    centres = [y + 0.21 for y in rows]
    for i in range(count - 1):
        x = ends[0] if i % 2 else ends[1]
        rect("li", x - 0.085, centres[i + 1] - 0.18, x + 0.085, centres[i] + 0.18)
    low, high = rows[-1], rows[0] + 0.42
    head_y = low - 0.33
    rect("poly", x0 + SD, head_y - 0.17, x0 + SD + LONG, high + ENDCAP)
    middle = x0 + SD + LONG / 2
    start, end = cuts("licon", middle - 0.8, head_y - 0.085, middle + 0.8, head_y + 0.085, 0.17, 0.17, 0, True)
    rect("npc", start - 0.1, head_y - 0.185, end + 0.1, head_y + 0.185)
    rect("li", start - 0.08, head_y - 0.085, end + 0.08, head_y + 0.085)
    start, end = cuts("mcon", start, head_y - 0.085, end, head_y + 0.085, 0.17, 0.19, 0, True)
    rect("met1", start - 0.06, head_y - 0.115, end + 0.06, head_y + 0.115)
    return centres, ends, (middle, head_y)


def poly_contact(x, y, metal=True):
    rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    rect("li", x - 0.18, y - 0.085, x + 0.18, y + 0.085)
    if metal:
        mcon(x, y)
        return rect("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def mcon(x, y):
    rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def via(x, y, upper=False):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("met2", x - 0.16, y - (0.185 if upper else 0.16), x + 0.16, y + (0.185 if upper else 0.16))
    if upper:
        rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def strap(x, y1, y2, width=0.26):
    return rect("met1", x - width / 2, y1, x + width / 2, y2)


def track(x1, x2, y, width=0.3):
    return rect("met2", x1 - 0.16, y - width / 2, x2 + 0.16, y + width / 2)


def trunk(x, y1, y2):
    return rect("met3", x - 0.2, y1 - 0.2, x + 0.2, y2 + 0.2)


def tap_strip(kind, x1, y1, x2, y2, metal=False, tie=(), reach=0.0):
    """tap with licons and li along it, the li reaching on into the strips it meets; met1 over
    its length, or mcons only at the tie points"""
    kinds[kind].insert(rect("tap", x1, y1, x2, y2).to_itype(layout.dbu))
    across = x2 - x1 > y2 - y1
    low, high = cuts("licon", x1, y1, x2, y2, 0.17, 0.17, 0.15, across)
    middle = (y1 + y2) / 2 if across else (x1 + x2) / 2
    if across:
        rect("li", x1 + 0.06 - reach, middle - 0.085, x2 - 0.06 + reach, middle + 0.085)
    else:
        rect("li", middle - 0.085, y1 + 0.06 - reach, middle + 0.085, y2 - 0.06 + reach)
    if metal:
        if across:
            low, high = cuts("mcon", low, middle - 0.085, high, middle + 0.085, 0.17, 0.19, 0, True)
            rect("met1", low - 0.06, middle - 0.13, high + 0.06, middle + 0.13)
        else:
            low, high = cuts("mcon", middle - 0.085, low, middle + 0.085, high, 0.17, 0.19, 0)
            rect("met1", middle - 0.13, low - 0.06, middle + 0.13, high + 0.06)
    for point in tie:
        mcon(point, middle) if across else mcon(middle, point)
    return middle


def ring(kind, x1, y1, x2, y2, splits=(), ties=None):
    """guard ring with a strip across at each split; met1 on the sides only, so straps cross it"""
    rows = [y1, *sorted(splits), y2 - TAP]
    middles = [tap_strip(kind, x1, y, x2, y + TAP, tie=(ties or {}).get(i, ())) for i, y in enumerate(rows)]
    for low, high in zip(rows, rows[1:]):
        for left in (x1, x2 - TAP):
            tap_strip(kind, left, low + TAP, left + TAP, high, True, reach=TAP)
    return middles


def label(layer, text, box):
    text_layer, pin_layer = LABEL[layer]
    top.shapes(layout.layer(*pin_layer)).insert(box)
    top.shapes(layout.layer(*text_layer)).insert(db.DText(text, box.center().x, box.center().y))


def switch(kind, x0, finger, top_edge, bar_y, source_to, vias):
    """four fingers, sources outside and drains inside; drains stacked up to the out bus"""
    stripes, gates = fet(kind, x0, top_edge - finger, finger, [0.5] * 4, sd=SW, metal=range(5), below=bar_y - 0.2)
    rect("poly", gates[0][0], bar_y - 0.2, gates[-1][1], bar_y + 0.2)
    for left, right in gates:
        x = (left + right) / 2
        rect("licon", x - 0.085, bar_y - 0.085, x + 0.085, bar_y + 0.085)
        mcon(x, bar_y)
    rect("npc", gates[0][0] - 0.05, bar_y - 0.185, gates[-1][1] + 0.05, bar_y + 0.185)
    rect("li", gates[0][0] + 0.08, bar_y - 0.085, gates[-1][1] - 0.08, bar_y + 0.085)
    bar = rect("met1", gates[0][0] + 0.02, bar_y - 0.16, gates[-1][1] - 0.02, bar_y + 0.16)
    for x in stripes[::2]:
        strap(x, top_edge - finger + 0.1, source_to, 0.4)
        for y in vias:
            via(x, y)
        rect("met2", x - 0.2, vias[0] - 0.16, x + 0.2, vias[-1] + 0.16)
    for x in stripes[1::2]:
        strap(x, top_edge - finger + 0.03, top_edge - 0.03, 0.4)
        low, high = cuts("via1", x - 0.075, top_edge - finger + 0.1, x + 0.075, top_edge - 0.1, 0.15, 0.17, 0)
        rect("met2", x - 0.2, low - 0.085, x + 0.2, high + 0.085)
        cuts("via2", x - 0.1, top_edge - finger + 0.2, x + 0.1, top_edge - 0.2, 0.2, 0.2, 0)
    return stripes, gates, bar



def land(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.16, y - 0.185, x + 0.16, y + 0.185)
    rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# rows of the switch area
TOP = 24.6
BAR = TOP - 4.6
G6_Y = BAR - 0.85
LOW_RAIL = (TOP + 1.3, TOP + 2.8)
HIGH_RAIL = (TOP + 3.1, TOP + 4.6)
low_vias = [LOW_RAIL[0] + 0.27 + 0.32 * i for i in range(4)]
high_vias = [HIGH_RAIL[0] + 0.27 + 0.32 * i for i in range(4)]

# columns
RING_L = WELL
W6_X = RING_L + TAP + 0.3
WELL_R = W6_X + 2 * SD + LONG + 0.3 + TAP + WELL
RING_R = WELL_R - WELL - TAP
RING_X = WELL_R + HV_PTAP
INNER_R = RING_X + TAP + 0.4
STACK_X = INNER_R + 1.16
STACK_R = STACK_X + 2 * SD + LONG
RING_XR = STACK_R + 0.11 + 0.4 + TAP
VBIAS_X, N6D_X, G3_X, P6D_X = RING_X + 0.45, STACK_X + 0.9, STACK_X + 1.9, STACK_X + 3.74
V6_X, V3_X = RING_L + 0.12, RING_XR - 0.145

# v9 well: s9, s6, m6u and the g6 pulls
s9, _, g9_bar = switch("pdiff", W6_X, 2.5, TOP, BAR, HIGH_RAIL[1], high_vias)
s6_x = W6_X + 4.5 + 0.6
_, s6_gates, _ = switch("pdiff", s6_x, 4.0, TOP, BAR, LOW_RAIL[1], low_vias)
g6_x = (s6_gates[1][1] + s6_gates[2][0]) / 2
via(g6_x, BAR)
rect("met2", g6_x - 0.16, G6_Y, g6_x + 0.16, BAR)

(m6u_source, m6u_drain), m6u_gates = fet("pdiff", s6_x + 5.1, TOP - 1.0, 1.0, [0.5], sd=SW, metal=(0, 1), below=BAR)
p6u_pad = poly_contact(sum(m6u_gates[0]) / 2, BAR)
strap(m6u_source, TOP - 0.9, HIGH_RAIL[1], 0.4)
for y in high_vias:
    via(m6u_source, y)
strap(m6u_drain, G6_Y - 0.16, TOP - 0.1)
via(m6u_drain, G6_Y)

w6_rows, w6_ends, w6_head = chain("pdiff", W6_X, G6_Y - 0.65, 4)
strap(w6_ends[0], w6_rows[0] - 0.15, G6_Y)
mcon(w6_ends[0], w6_rows[0])
via(w6_ends[0], G6_Y)
rect("li", RING_L + 0.1, w6_rows[-1] - 0.085, w6_ends[0], w6_rows[-1] + 0.085)
via(w6_head[0], w6_head[1])
track(V6_X, w6_head[0], w6_head[1])

v9_bottom = w6_head[1] - 0.17 - 0.3 - TAP - WELL
ring("ntap", RING_L, v9_bottom + WELL, RING_R + TAP, TOP + 0.3 + TAP, ties={1: [s9[0], s9[2], s9[4], m6u_source]})
rect("nwell", 0, v9_bottom, WELL_R, TOP + 0.3 + TAP + WELL)

# substrate: s3 and s0
switch("ndiff", INNER_R, 4.0, TOP, BAR, LOW_RAIL[1], low_vias)
s0, _, g0_bar = switch("ndiff", INNER_R + 5.1, 2.5, TOP, BAR, HIGH_RAIL[1], high_vias)
via(G3_X, BAR, True)
split_1 = BAR - 1.1

# g6 limiter: m6d, holds and xi6n over the stack, gates on a row below them
hold_top = split_1 - TAP - 0.4
hold_y = hold_top - 0.42
head_y = hold_y - 0.33
limiter, limiter_gates = fet("ndiff", STACK_X - 1.11, hold_y, 0.42, [0.5] * 3, sd=SW, metal=range(4), below=head_y - 0.17)
hold_b, hold_b_gates = fet("ndiff", STACK_X + 2.99, hold_y, 0.42, [0.5], sd=SW, metal=range(2), below=head_y - 0.17)
hold_ac, hold_ac_gates = fet("ndiff", STACK_R - 2.39, hold_y, 0.42, [0.5] * 2, sd=SW, metal=range(3), below=head_y - 0.17)
m6d_gate = sum(limiter_gates[0]) / 2
poly_contact(m6d_gate, head_y)
holds = [sum(gate) / 2 for gate in limiter_gates[1:] + hold_b_gates + hold_ac_gates]
for x in holds:
    poly_contact(x, head_y, metal=x == P6D_X)
rect("li", holds[0], head_y - 0.085, holds[-1], head_y + 0.085)
via(P6D_X, head_y, True)

strap(limiter[0], hold_y + 0.1, G6_Y + 0.16)
via(limiter[0], G6_Y)
track(w6_ends[0], limiter[0], G6_Y)
via(m6d_gate, head_y)
strap(limiter[3], head_y - 0.16, hold_y + 0.3)
via(limiter[3], head_y)
track(m6d_gate, limiter[3], head_y)
land(N6D_X, head_y)

T1, T2 = head_y - 0.6, head_y - 1.2
l6_rows, l6_ends, l6_head = chain("ndiff", STACK_X, T2 - 0.55, 4)
strap(limiter[1], l6_rows[0] - 0.15, hold_y + 0.3)
mcon(limiter[1], l6_rows[0])
l6a_y = (l6_rows[0] + l6_rows[1]) / 2
strap(hold_ac[2], l6a_y - 0.15, hold_y + 0.3)
mcon(hold_ac[2], l6a_y)
l6b_y, l6b_x = (l6_rows[1] + l6_rows[2]) / 2, STACK_X - 0.5
rect("li", l6b_x - 0.085, l6b_y - 0.085, l6_ends[0], l6b_y + 0.085)
mcon(l6b_x, l6b_y)
strap(l6b_x, l6b_y - 0.15, T2 + 0.16)
via(l6b_x, T2)
strap(hold_b[0], T2 - 0.16, hold_y + 0.3)
via(hold_b[0], T2)
track(l6b_x, hold_b[0], T2)
l6c_y = (l6_rows[2] + l6_rows[3]) / 2
rect("li", hold_ac[0] - 0.085, l6c_y - 0.085, l6_ends[1], l6c_y + 0.085)
mcon(hold_ac[0], l6c_y)
strap(hold_ac[0], l6c_y - 0.15, hold_y + 0.3)

for x in (limiter[2], hold_b[1], hold_ac[1]):
    strap(x, T1 - 0.16, hold_y + 0.3)
    via(x, T1)
track(VBIAS_X, hold_ac[1], T1)
land(VBIAS_X, T1)
vbias6_y = l6_head[1] - 0.6
strap(l6_ends[0], vbias6_y - 0.16, l6_rows[-1] + 0.15)
mcon(l6_ends[0], l6_rows[-1])
via(l6_ends[0], vbias6_y)
track(VBIAS_X, l6_ends[0], vbias6_y)
land(VBIAS_X, vbias6_y)

# v6 to the limiter stack's gate, between the wells
via(l6_head[0], l6_head[1])
track(V6_X, l6_head[0], l6_head[1])
split_2 = vbias6_y - 0.16 - 0.25 - TAP

# g3 pulls: m3d and xh3 over the stack
pull_top = split_2 - 0.4
m3d, m3d_gates = fet("ndiff", STACK_X - 1.11, pull_top - 1.0, 1.0, [0.5], sd=SW, metal=range(2), below=pull_top - 1.5)
xh3, xh3_gates = fet("ndiff", STACK_X + 0.8, pull_top - 0.42, 0.42, [0.5], sd=SW, metal=range(2), below=pull_top - 1.5)
pull_head_y = pull_top - 1.33
p3d_pad = poly_contact(sum(m3d_gates[0]) / 2, pull_head_y)
xh3_gate = sum(xh3_gates[0]) / 2
poly_contact(xh3_gate, pull_head_y)
via(xh3_gate, pull_head_y)
rect("li", RING_X + 0.1, pull_top - 0.585, m3d[0], pull_top - 0.415)

T3, T4, T5 = pull_head_y - 0.6, pull_head_y - 1.2, pull_head_y - 1.8
w3_rows, w3_ends, w3_head = chain("ndiff", STACK_X, T5 - 0.55, 6)
strap(m3d[1], w3_rows[0] - 0.15, pull_top - 0.5)
mcon(m3d[1], w3_rows[0])
via(m3d[1], T4)
track(m3d[1], G3_X, T4)
land(G3_X, T4)
strap(xh3[1], T3 - 0.16, pull_top - 0.3)
via(xh3[1], T3)
track(VBIAS_X, xh3[1], T3)
land(VBIAS_X, T3)
strap(xh3[0], T5 - 0.16, pull_top - 0.3)
via(xh3[0], T5)
rect("li", RING_X + 0.1, w3_rows[-1] - 0.085, w3_ends[0], w3_rows[-1] + 0.085)
via(w3_head[0], w3_head[1])
track(w3_head[0], V3_X, w3_head[1])

# clamps under the g3 pull, one strap down from each link between its rows
# Straps from the same end step inwards by one clamp pitch, the upper node furthest in, so none cross.
CLAMP_PITCH = 1.6
clamp_y = w3_head[1] - 0.6 - 0.42
clamp_pad_y = clamp_y - 0.33
bus_y = clamp_pad_y - 0.45
sources = []
for i in range(5):
    right = i % 2 == 0
    link_x = w3_ends[1] if right else w3_ends[0]
    link_y = (w3_rows[i] + w3_rows[i + 1]) / 2
    steps = (4 - i) // 2
    x = link_x - steps * CLAMP_PITCH if right else link_x + steps * CLAMP_PITCH
    mcon(link_x, link_y)
    rect("met1", link_x - 0.145, link_y - 0.13, link_x + 0.145, link_y + 0.13)
    rect("met1", min(x, link_x) - 0.13, link_y - 0.13, max(x, link_x) + 0.13, link_y + 0.13)
    strap(x, clamp_y + 0.1, link_y)
    (left, right_stripe), gates = fet("ndiff", x - 0.92 if right else x - SD / 2, clamp_y, 0.42, [0.5],
                                      metal=(0, 1), below=clamp_pad_y)
    source = left if right else right_stripe
    gate = sum(gates[0]) / 2
    poly_contact(gate, clamp_pad_y, metal=False)
    rect("li", min(gate, x) - 0.085, clamp_pad_y - 0.085, max(gate, x) + 0.085, clamp_pad_y + 0.085)
    rect("li", x - 0.085, clamp_pad_y - 0.085, x + 0.085, clamp_y + 0.1)
    strap(source, bus_y - 0.16, clamp_y + 0.3)
    via(source, bus_y)
    sources.append(source)
track(min(sources), V3_X, bus_y)

ring_bottom = bus_y - 0.15 - 0.3 - TAP
ring("ptap", RING_X, ring_bottom, RING_XR, TOP + 0.4 + TAP, splits=(split_1 - TAP, split_2),
     ties={3: [s0[0], s0[2], s0[4]]})

# v6 well: xi6p and xm3u over xl3
v6_top = pull_head_y + 0.3 + TAP + WELL
pair_y = pull_head_y - 0.33 - 0.42
pair_x = W6_X + 2 * SD + LONG - 2.5
pair, pair_gates = fet("pdiff", pair_x, pair_y, 0.42, [0.5, 0.5], sd=SW, metal=(0, 2), above=pull_head_y + 0.17)
xi6p_gate, xm3u_gate = (sum(gate) / 2 for gate in pair_gates)
poly_contact(xi6p_gate, pull_head_y)
poly_contact(xm3u_gate, pull_head_y)
via(xm3u_gate, pull_head_y)
p3u_track = track(xm3u_gate, xh3_gate, pull_head_y)
rect("li", pair[1] - 0.085, pair_y + 0.2, pair[1] + 0.085, v6_top - WELL - 0.1)
P6D_Y = v6_top + 0.6
strap(xi6p_gate, pull_head_y, P6D_Y + 0.16)
via(xi6p_gate, P6D_Y)
track(xi6p_gate, P6D_X, P6D_Y)
land(P6D_X, P6D_Y)

T6 = T5 - 0.6
strap(pair[0], T6 - 0.16, pair_y + 0.3)
via(pair[0], T6)
track(pair[0], N6D_X, T6)
land(N6D_X, T6)

xl3_rows, xl3_ends, xl3_head = chain("pdiff", W6_X, T6 - 0.55, 1)
rect("met1", xl3_ends[1] - 0.13, xl3_rows[0] - 0.145, xl3_ends[1] + 0.13, pair_y + 0.1)
rect("met1", pair[2] - 0.13, T5 - 0.16, xl3_ends[1] + 0.13, pair_y + 0.3)
mcon(xl3_ends[1], xl3_rows[0])
via(pair[2], T5)
track(pair[2], xh3[0], T5)
via(xl3_head[0], xl3_head[1])
track(xl3_head[0], VBIAS_X, xl3_head[1])
land(VBIAS_X, xl3_head[1])
T7 = xl3_head[1] - 0.6
strap(xl3_ends[0], T7 - 0.16, xl3_rows[0] + 0.15)
mcon(xl3_ends[0], xl3_rows[0])
via(xl3_ends[0], T7)
track(xl3_ends[0], G3_X, T7)
land(G3_X, T7)

v6_bottom = T7 - 0.16 - 0.3 - TAP - WELL
ring("ntap", RING_L, v6_bottom + WELL, RING_R + TAP, v6_top - WELL)
rect("nwell", 0, v6_bottom, WELL_R, v6_top)
for y in (v6_top - 1.0, v6_bottom + 1.0):
    via(V6_X + 0.13, y)

# rails, trunks and the out bus
v9_rail = rect("met2", V6_X - 0.2, HIGH_RAIL[0], s6_x + 6.6, HIGH_RAIL[1])
v6_rail = rect("met2", V6_X - 0.2, LOW_RAIL[0], s6_x + 6.6, LOW_RAIL[1])
rect("met2", V6_X - 0.2, v6_bottom + 0.8, V6_X + 0.2, LOW_RAIL[1])
vss_rail = rect("met2", RING_X, HIGH_RAIL[0], RING_XR, HIGH_RAIL[1])
v3_rail = rect("met2", RING_X, LOW_RAIL[0], RING_XR, LOW_RAIL[1])
rect("met2", V3_X - 0.2, bus_y - 0.15, V3_X + 0.2, LOW_RAIL[1])
vbias_trunk = trunk(VBIAS_X, xl3_head[1], T1)
trunk(N6D_X, T6, head_y)
trunk(G3_X, T7, BAR)
p6d_trunk = trunk(P6D_X, P6D_Y, head_y)
# The bus is met3, 3.95 um wide, so a 10 mA peak is 2.5 mA/um against the kit's 6.8 mA/um average and
# 14.9 mA/um rms for met3. The kit gives those at 90 C and none at 105 C, and the mean current is near 0.1 mA.
out_bus = rect("met3", s9[1] - 0.3, TOP - 3.95, s0[3] + 0.3, TOP)

# implants and the thick-oxide marker, gaps under their minimum spacing closed
psdm = (kinds["pdiff"] + kinds["ptap"]).sized(125).merged()
top.shapes(layout.layer(*LAYERS["psdm"])).insert(psdm.sized(190).sized(-190))
nsdm = (kinds["ndiff"] + kinds["ntap"]).sized(125).merged()
top.shapes(layout.layer(*LAYERS["nsdm"])).insert(nsdm.sized(190).sized(-190))
top.shapes(layout.layer(*LAYERS["hvntm"])).insert(kinds["ndiff"].sized(185).merged().sized(350).sized(-350))
# hvdifftap.22 asks 0.18 um of hvi around the outer taps, which reach the block's edge
top.shapes(layout.layer(*LAYERS["hvi"])).insert(top.bbox().enlarged(180, 180))

# ports
label("met3", "out", out_bus)
label("met2", "v9", v9_rail)
label("met2", "v6", v6_rail)
label("met2", "v3", v3_rail)
label("met2", "vss", vss_rail)
label("met3", "vbias6", vbias_trunk)
label("met3", "p6d", p6d_trunk)
label("met2", "p3u", p3u_track)
label("met1", "g9", g9_bar)
label("met1", "g0", g0_bar)
label("met1", "p6u", p6u_pad)
label("met1", "p3d", p3d_pad)

target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lulad_outstage.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
