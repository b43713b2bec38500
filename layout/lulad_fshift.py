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
top = layout.create_cell("lulad_fshift")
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
GATE_Y = P_HIGH + 0.32       # pmos gate contacts above the diffusion
IN_Y = N_HIGH + 0.325        # input contacts in the gap
INB_Y = 0.745                # inb track and the xpd2 gate contact
OUT_Y = 5.0                  # out and outb track
HV_TAP = (6.62, 6.91)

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
vdd_bar = rect("met1", vdd_tap - 0.13, P_HIGH + 0.02, ip_s + 0.13, P_HIGH + 0.28)
strap(in_s, RAIL[0], N_HIGH - 0.5)
strap(ip_d, INB_Y - 0.16, P_HIGH - 0.2)
via(ip_d, INB_Y)

# clamp on out with its pull-down
out_well_x = vdd_well[2] + HV_SPACE
out_tap = tap_row("ntap", out_well_x + WELL, P_LOW, out_well_x + WELL + 0.29, P_HIGH)
x0 = out_well_x + WELL + 0.29 + 0.27
(cl1_d0, cl1_s, cl1_d1), cl1_gates = fet("pdiff", x0, P_LOW, 2.0, [0.5, 0.5], above=GATE_Y + 0.135)
rect("poly", cl1_gates[0][0], GATE_Y - 0.135, cl1_gates[1][1], GATE_Y + 0.135)
poly_contact(cl1_s, GATE_Y)
mcon(cl1_s, GATE_Y)
via(cl1_s, GATE_Y)
out_well = (out_well_x, P_LOW - WELL, cl1_d1 + SD / 2 + WELL, P_HIGH + WELL)

x0 = cl1_d0 - SD / 2 - 0.5 - SD
(pd1_s0, pd1_d1, pd1_s2, pd1_d3, pd1_s4), pd1_gates = fet(
    "ndiff", x0, N_LOW, 2.0, [0.5] * 4, above=IN_Y + 0.135)
rect("poly", pd1_s0 - 0.185, IN_Y - 0.135, pd1_gates[-1][1], IN_Y + 0.135)
poly_contact(pd1_s0, IN_Y)
rect("li", in_x, IN_Y - 0.085, pd1_s0, IN_Y + 0.085)
for stripe in (pd1_s0, pd1_s2, pd1_s4):
    strap(stripe, RAIL[0], N_HIGH - 0.5)
strap(cl1_d0, N_LOW + 0.3, P_HIGH - 0.2)
strap(cl1_d1, N_LOW + 0.3, P_HIGH - 0.2)
rect("met1", cl1_d0 - 0.13, P_LOW - 0.47, cl1_d1 + 0.13, P_LOW - 0.21)

# latch supply well: leakage skew device and latch pmos
hv_well_x = out_well[2] + HV_SPACE
x0 = hv_well_x + WELL
# It carries leakage only, so its stripes stay on li and out keeps away from hv metal.
lk_stripes, _ = fet("pdiff", x0, P_HIGH - 4.0, 4.0, [0.5] * 4, metal=(), above=GATE_Y + 0.135)
lk_right = lk_stripes[-1] + SD / 2
rect("poly", x0 - 0.1, GATE_Y - 0.135, lk_right + 0.1, GATE_Y + 0.135)
for stripe in lk_stripes[::2]:
    poly_contact(stripe, GATE_Y)
    mcon(stripe, GATE_Y)
    mcon(stripe, P_HIGH - 0.3)
    strap(stripe, P_HIGH - 0.45, HV_TAP[1] + 0.04)
for stripe in lk_stripes[1::2]:
    mcon(stripe, OUT_Y)

# cross-coupled pair: pmos over nmos, gates shared through the gap
c1 = lk_right + WELL + 0.43 + 0.78
(up_l, up_m, up_r), _ = fet("pdiff", c1 - 0.53, P_LOW, 0.42, [0.5, 1.0], metal=(0, 1, 2),
                            below=P_LOW - 0.13)
(dn_l, dn_m, dn_r), _ = fet("ndiff", c1 - 0.78, N_HIGH - 0.42, 0.42, [1.0, 0.5], metal=(1,),
                            above=N_HIGH + 0.13)
c2 = c1 + 1.03
rect("poly", c1 - 0.25, N_HIGH, c1 + 0.25, P_LOW)
rect("poly", c2 - 0.25, N_HIGH, c2 + 0.25, P_LOW)
lower, upper = N_HIGH + 0.34, P_LOW - 0.32
poly_contact(c1, lower)
poly_contact(c2, upper)
rect("li", c1 - 0.18, lower - 0.085, up_r + 0.085, lower + 0.085)
rect("li", dn_l - 0.085, upper - 0.085, c2 + 0.18, upper + 0.085)
rect("li", dn_l - 0.085, N_HIGH - 0.2, dn_l + 0.085, upper + 0.085)
rect("li", up_l - 0.085, upper - 0.085, up_l + 0.085, P_LOW + 0.2)
rect("li", dn_r - 0.085, N_HIGH - 0.2, dn_r + 0.085, lower + 0.085)
rect("li", up_r - 0.085, lower - 0.085, up_r + 0.085, P_LOW + 0.2)
strap(up_m, P_LOW + 0.095, HV_TAP[1] + 0.04)
strap(up_l, P_LOW + 0.095, OUT_Y + 0.16)
strap(up_r, P_LOW + 0.095, OUT_Y + 0.16)
via(dn_m, N_HIGH - 0.21)
rect("met2", dn_m - 0.13, N_HIGH - 0.34, dn_m + 0.13, GATE_Y + 0.13)
hv_right = up_r + SD / 2 + WELL
hv_well = db.DPolygon([db.DPoint(*p) for p in (
    (hv_well_x, P_HIGH - 4.0 - WELL), (lk_right + WELL, P_HIGH - 4.0 - WELL), (lk_right + WELL, P_LOW - WELL),
    (hv_right, P_LOW - WELL), (hv_right, HV_TAP[1] + WELL), (hv_well_x, HV_TAP[1] + WELL))])
tap_row("ntap", hv_well_x + WELL, HV_TAP[0], hv_right - WELL, HV_TAP[1])
hv_rail = rect("met1", lk_stripes[0] - 0.13, HV_TAP[0] - 0.02, up_m + 0.13, HV_TAP[1] + 0.04)

# clamp on outb with its pull-down
outb_well_x = hv_right + HV_SPACE
outb_tap = tap_row("ntap", outb_well_x + WELL, P_LOW, outb_well_x + WELL + 0.29, P_HIGH)
x0 = outb_well_x + WELL + 0.29 + 0.27
(cl2_s, cl2_d), ((left, right),) = fet("pdiff", x0, P_LOW, 2.0, [0.5], above=GATE_Y + 0.135)
cl2_gate = (left + right) / 2
poly_contact(cl2_gate, GATE_Y)
mcon(cl2_gate, GATE_Y)
via(cl2_gate, GATE_Y)
outb_well = (outb_well_x, P_LOW - WELL, cl2_d + SD / 2 + WELL, P_HIGH + WELL)

x0 = cl2_d - SD / 2 - 0.5 - SD
(pd2_s0, pd2_d, pd2_s2), pd2_gates = fet("ndiff", x0, N_LOW, 2.0, [0.5, 0.5], below=INB_Y - 0.135)
rect("poly", pd2_gates[0][0], INB_Y - 0.135, pd2_gates[1][1], INB_Y + 0.135)
poly_contact(pd2_d, INB_Y)
mcon(pd2_d, INB_Y)
via(pd2_d, INB_Y)
for stripe in (pd2_s0, pd2_s2):
    strap(stripe, RAIL[0], N_HIGH - 0.5)
strap(cl2_d, N_LOW + 0.3, P_HIGH - 0.2)

# out, outb, vb and inb tracks
for x in (out_tap, cl1_s, lk_stripes[1], lk_stripes[3], up_l):
    via(x, OUT_Y)
out_track = rect("met2", out_tap - 0.16, OUT_Y - 0.13, up_l + 0.16, OUT_Y + 0.13)
for x in (up_r, outb_tap, cl2_s):
    via(x, OUT_Y)
rect("met2", up_r - 0.16, OUT_Y - 0.13, cl2_s + 0.16, OUT_Y + 0.13)
vb_track = rect("met2", cl1_s - 0.16, GATE_Y - 0.13, cl2_gate + 0.16, GATE_Y + 0.13)
rect("met2", ip_d - 0.16, INB_Y - 0.13, pd2_d + 0.16, INB_Y + 0.13)

# power-up capacitor, out over hv
# With vdd absent the latch resolves from where the rail ramp leaves out, so out must follow hv.
CAP = (10.0, 0.7, 15.0, 5.7)
rect("capm", *CAP)
rect("met3", CAP[0] - 0.14, CAP[1] - 0.14, CAP[2] + 0.14, CAP[3] + 0.14)
rect("met4", CAP[0] + 0.1, CAP[1] + 0.1, CAP[2] - 0.1, CAP[3] - 0.1)
for i in range(5):
    for j in range(5):
        x, y = CAP[0] + 0.4 + i * 1.0, CAP[1] + 0.4 + j * 1.0
        rect("via3", x, y, x + 0.2, y + 0.2)
hv_drop = 10.3
rect("via1", hv_drop - 0.075, 6.7, hv_drop + 0.075, 6.85)
rect("met2", hv_drop - 0.185, 6.61, hv_drop + 0.185, 6.98)
rect("via2", hv_drop - 0.1, 6.675, hv_drop + 0.1, 6.875)
rect("met3", CAP[0] - 0.14, CAP[3], hv_drop + 0.2, 6.98)
rect("met3", 5.2, 4.7, 6.8, 5.3)
rect("met2", 5.315, 4.815, 5.685, 5.185)
rect("via2", 5.4, 4.9, 5.6, 5.1)
rect("via3", 6.4, 4.9, 6.6, 5.1)
rect("met4", 6.2, 4.7, CAP[0] + 0.5, 5.3)

# substrate tap
right_edge = max(outb_well[2], pd2_s2 + SD / 2 + 0.2)
tap_row("ptap", 0.2, 0.13, right_edge - 0.2, 0.42)
vss_rail = rect("met1", 0.2, RAIL[0], right_edge - 0.2, RAIL[1])

# wells and implants
for box in (vdd_well, out_well, outb_well):
    rect("nwell", *box)
top.shapes(layout.layer(*LAYERS["nwell"])).insert(hv_well)
top.shapes(layout.layer(*LAYERS["psdm"])).insert((kinds["pdiff"] + kinds["ptap"]).sized(125).merged())
top.shapes(layout.layer(*LAYERS["nsdm"])).insert((kinds["ndiff"] + kinds["ntap"]).sized(125).merged())
top.shapes(layout.layer(*LAYERS["hvntm"])).insert(kinds["ndiff"].sized(185).merged())
# hvdifftap.22 asks 0.18 um of hvi around the outer taps, which reach the block's edge
top.shapes(layout.layer(*LAYERS["hvi"])).insert(top.bbox().enlarged(180, 180))

# ports
label("met1", "vss", vss_rail)
label("met1", "hv", hv_rail)
label("met1", "vdd", vdd_bar)
label("met1", "in", in_pad)
label("met2", "out", out_track)
label("met2", "vb", vb_track)

target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lulad_fshift.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
