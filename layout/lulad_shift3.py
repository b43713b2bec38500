import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "met3": (70, 20), "via2": (69, 44), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
}
LABEL = {"met1": ((68, 5), (68, 16)), "met2": ((69, 5), (69, 16))}

SD = 0.28        # contacted source/drain stripe
ENDCAP = 0.13
WELL = 0.33      # n-well around thick-oxide diffusion and taps
HV_SPACE = 2.0   # n-well to n-well at another potential

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lulad_shift3")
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


def column(x, y1, y2, metal=True, margin=0.06):
    """licons up a diffusion stripe, li over them, and mcons with met1 when asked"""
    low, high = cuts("licon", x - 0.085, y1, x + 0.085, y2, 0.17, 0.17, margin)
    grow = max(0.08, (0.36 - (high - low)) / 2)
    rect("li", x - 0.085, low - grow, x + 0.085, high + grow)
    if metal:
        low, high = cuts("mcon", x - 0.085, low, x + 0.085, high, 0.17, 0.19, 0)
        rect("met1", x - 0.13, low - 0.06, x + 0.13, high + 0.06)


def tap_row(kind, x1, y1, x2, y2):
    """tap stripe with licons, li, mcons and met1 along it"""
    kinds[kind].insert(rect("tap", x1, y1, x2, y2).to_itype(layout.dbu))
    across = x2 - x1 > y2 - y1
    low, high = cuts("licon", x1, y1, x2, y2, 0.17, 0.17, 0.12, across)
    if across:
        middle = (y1 + y2) / 2
        rect("li", low - 0.08, middle - 0.085, high + 0.08, middle + 0.085)
        low, high = cuts("mcon", low, middle - 0.085, high, middle + 0.085, 0.17, 0.19, 0, True)
        rect("met1", low - 0.06, middle - 0.115, high + 0.06, middle + 0.115)
    else:
        middle = (x1 + x2) / 2
        rect("li", middle - 0.085, low - 0.08, middle + 0.085, high + 0.08)
        low, high = cuts("mcon", middle - 0.085, low, middle + 0.085, high, 0.17, 0.19, 0)
        rect("met1", middle - 0.13, low - 0.06, middle + 0.13, high + 0.06)
    return middle


def fet(kind, x0, y0, width, lengths, metal=None, below=None, above=None):
    """fingers side by side with vertical gates; returns stripe centres and gate spans"""
    x, gates = x0, []
    for length in lengths:
        gates.append((x + SD, x + SD + length))
        x += SD + length
    x += SD
    kinds[kind].insert(rect("diff", x0, y0, x, y0 + width).to_itype(layout.dbu))
    for left, right in gates:
        rect("poly", left, below if below is not None else y0 - ENDCAP,
             right, above if above is not None else y0 + width + ENDCAP)
    stripes = [x0 + SD / 2] + [right + SD / 2 for _, right in gates]
    for i, stripe in enumerate(stripes):
        column(stripe, y0, y0 + width, metal is None or i in metal)
    return stripes, gates


def poly_contact(x, y, li=True):
    rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    if li:
        rect("li", x - 0.18, y - 0.085, x + 0.18, y + 0.085)


def mcon(x, y):
    rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def via(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def strap(x, y1, y2):
    rect("met1", x - 0.13, y1, x + 0.13, y2)


def label(layer, text, box):
    text_layer, pin_layer = LABEL[layer]
    top.shapes(layout.layer(*pin_layer)).insert(box)
    top.shapes(layout.layer(*text_layer)).insert(db.DText(text, box.center().x, box.center().y))


# rows
RAIL = (0.10, 0.42)          # vss met1 over the p-tap stripe
N_LOW, N_HIGH = 1.02, 3.02   # nmos diffusion
P_LOW, P_HIGH = 4.02, 6.02   # pmos diffusion
IN_Y = N_HIGH + 0.325        # input contacts in the gap
INB_Y = 0.745                # inb track under the nmos row
NB_Y = 5.40                  # xupa gate and the nb link
NA_Y = 6.45                  # na link to the latch and buffer gates
PULL_Y = 8.68                # xpa diffusion
TAP_Y = 9.50                 # v3 n-tap along the top

# input inverter, vdd well
vdd_tap = tap_row("ntap", WELL, P_LOW, WELL + 0.29, P_HIGH)
x0 = WELL + 0.29 + 0.27
(ip_s, ip_d), ((gate_l, gate_r),) = fet("pdiff", x0, P_LOW, 2.0, [0.5], below=N_HIGH)
(in_s, _), _ = fet("ndiff", x0, N_HIGH - 1.0, 1.0, [0.5], above=P_LOW)
vdd_well = (0, P_LOW - WELL, ip_d + SD / 2 + WELL, P_HIGH + WELL)
in_x = (gate_l + gate_r) / 2
poly_contact(in_x, IN_Y)
mcon(in_x, IN_Y)
in_pad = rect("met1", in_x - 0.34, IN_Y - 0.145, in_x + 0.115, IN_Y + 0.145)
strap(vdd_tap, P_HIGH - 0.5, P_HIGH + 0.28)
strap(ip_s, P_HIGH - 0.5, P_HIGH + 0.28)
strap(in_s, RAIL[0], N_HIGH - 0.5)
strap(ip_d, INB_Y - 0.16, P_HIGH - 0.2)
via(ip_d, INB_Y)

# latch pull-downs, gates on in and inb
latch_x = vdd_well[2] + HV_SPACE + WELL
(pda_s0, na_x, pda_s2), pda_gates = fet("ndiff", latch_x, N_LOW, 2.0, [0.5, 0.5], above=IN_Y + 0.135)
rect("poly", pda_s0 - 0.185, IN_Y - 0.135, pda_gates[-1][1], IN_Y + 0.135)
poly_contact(pda_s0, IN_Y)
rect("li", in_x, IN_Y - 0.085, pda_s0, IN_Y + 0.085)

x0 = pda_s2 + SD / 2 + 0.6
(pdb_s0, nb_x, pdb_s2), pdb_gates = fet("ndiff", x0, N_LOW, 2.0, [0.5, 0.5], below=INB_Y - 0.135)
rect("poly", pdb_gates[0][0], INB_Y - 0.135, pdb_gates[1][1], INB_Y + 0.135)
poly_contact(nb_x, INB_Y)
mcon(nb_x, INB_Y)
via(nb_x, INB_Y)
rect("met2", ip_d - 0.16, INB_Y - 0.13, nb_x + 0.16, INB_Y + 0.13)
for stripe in (pda_s0, pda_s2, pdb_s0, pdb_s2):
    strap(stripe, RAIL[0], N_HIGH - 0.5)

# latch pull-ups, drains over their pull-downs
(upa_s, _), ((left, right),) = fet("pdiff", na_x - SD / 2 - 0.5 - SD, P_LOW, 1.0, [0.5], above=NB_Y + 0.135)
poly_contact((left + right) / 2, NB_Y, li=False)
rect("li", (left + right) / 2 - 0.18, NB_Y - 0.085, nb_x + 0.085, NB_Y + 0.085)
(_, upb_s), ((left, right),) = fet("pdiff", nb_x - SD / 2, P_LOW, 0.42, [1.0], above=NA_Y + 0.135)
poly_contact((left + right) / 2, NA_Y, li=False)
strap(na_x, N_LOW + 0.3, NA_Y + 0.16)
mcon(na_x, NA_Y)
strap(nb_x, N_LOW + 0.3, NB_Y + 0.16)
mcon(nb_x, NB_Y)

# output buffer, beside the edge that faces the switch it drives
x0 = upb_s + SD / 2 + 0.6
(bp_s0, out_x, bp_s2), bp_gates = fet("pdiff", x0, P_LOW, 2.0, [0.5, 0.5], below=N_HIGH, above=NA_Y + 0.135)
(bn_s0, _, bn_s2), _ = fet("ndiff", x0, N_HIGH - 1.0, 1.0, [0.5, 0.5], above=P_LOW)
rect("poly", bp_gates[0][0], NA_Y - 0.135, bp_gates[1][1], NA_Y + 0.135)
poly_contact(out_x, NA_Y, li=False)
rect("li", na_x - 0.085, NA_Y - 0.085, out_x + 0.18, NA_Y + 0.085)
for stripe in (bn_s0, bn_s2):
    strap(stripe, RAIL[0], N_HIGH - 0.5)
out_bar = rect("met1", out_x - 0.13, N_HIGH - 0.7, out_x + 0.13, P_HIGH - 0.2)

# pull-up of na without vdd, one long channel along the top of the v3 well
pull_x = x0 = ip_s - SD / 2
(pa_d, pa_s), ((left, right),) = fet("pdiff", x0, PULL_Y, 0.42, [20.0])
tab = 3.0
rect("poly", tab - 0.2, PULL_Y - 0.93, tab + 0.2, PULL_Y - 0.1)
poly_contact(tab, PULL_Y - 0.73)
mcon(tab, PULL_Y - 0.73)
strap(tab, P_HIGH + 0.02, PULL_Y - 0.57)
vdd_bar = rect("met1", vdd_tap - 0.13, P_HIGH + 0.02, tab + 0.13, P_HIGH + 0.28)
via(pa_d, PULL_Y + 0.21)
strap(na_x, NA_Y, PULL_Y + 0.37)
via(na_x, PULL_Y + 0.21)
rect("met2", pa_d - 0.16, PULL_Y + 0.08, na_x + 0.16, PULL_Y + 0.34)

# v3 rail, with the pmos sources strapped up to it
pull_right = pa_s + SD / 2
tap_row("ntap", pull_x, TAP_Y, pull_right, TAP_Y + 0.29)
v3_rail = rect("met1", pull_x, TAP_Y - 0.02, pull_right, TAP_Y + 0.31)
strap(upa_s, P_HIGH - 1.3, TAP_Y)
strap(upb_s, P_LOW + 0.1, TAP_Y)
for stripe in (bp_s0, bp_s2):
    strap(stripe, P_HIGH - 0.5, TAP_Y)
strap(pa_s, PULL_Y + 0.2, TAP_Y)

# substrate tap
right_edge = bp_s2 + SD / 2 + 0.2
tap_row("ptap", 0.2, 0.13, right_edge, 0.42)
vss_rail = rect("met1", 0.2, RAIL[0], right_edge, RAIL[1])

# wells and implants
v3_left = latch_x - WELL
v3_top = TAP_Y + 0.29 + WELL
v3_well = db.DPolygon([db.DPoint(*p) for p in (
    (v3_left, P_LOW - WELL), (pull_right + WELL, P_LOW - WELL), (pull_right + WELL, v3_top),
    (pull_x - WELL, v3_top), (pull_x - WELL, vdd_well[3] + HV_SPACE), (v3_left, vdd_well[3] + HV_SPACE))])
rect("nwell", *vdd_well)
top.shapes(layout.layer(*LAYERS["nwell"])).insert(v3_well)
# implants closed over the gaps between devices, which are narrower than their spacing rules
top.shapes(layout.layer(*LAYERS["psdm"])).insert((kinds["pdiff"] + kinds["ptap"]).sized(525).sized(-400))
top.shapes(layout.layer(*LAYERS["nsdm"])).insert((kinds["ndiff"] + kinds["ntap"]).sized(525).sized(-400))
top.shapes(layout.layer(*LAYERS["hvntm"])).insert(kinds["ndiff"].sized(585).sized(-400))
# hvdifftap.22 asks 0.18 um of hvi around the outer taps, which reach the block's edge
top.shapes(layout.layer(*LAYERS["hvi"])).insert(top.bbox().enlarged(180, 180))

# ports
label("met1", "vss", vss_rail)
label("met1", "vdd", vdd_bar)
label("met1", "v3", v3_rail)
label("met1", "in", in_pad)
label("met1", "out", out_bar)

target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lulad_shift3.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
