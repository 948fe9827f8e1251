"""Charge pump cp: the kit's PCells placed and wired by hand into build/gds/cp.gds."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, Sheet  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DUMMY_NET = "vdo"                                       # the replica switches' drain
XTP_M = 4                                                # 16u units of the transmission gate's PMOS half
RF_PIECES, CD_COLS, CF_UNITS = 8, 2, 2
s = Sheet("cp")
vias = {}


def rect(layer, x1, y1, x2, y2):
    s.box(layer, x1, y1, x2, y2)


def via(x, y, bottom, top):
    if (bottom, top) not in vias:
        vias[bottom, top] = s.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)
    s.place(vias[bottom, top], x, y)


class Mos:
    """One PCell transistor: strip centres (S, D, S, ...), finger spans and the Activ's extent."""

    def __init__(self, kind, x, y, w, l, ng=1):
        s.place(s.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng), x, y)
        narrow = w / ng < 0.3                            # the PCell widens the contacts' Activ to 0.3
        pitch, gx = (l + 0.44, 0.37) if narrow else (l + 0.38, 0.34)
        self.kind = kind
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.fingers = [(x + gx + j * pitch, x + gx + l + j * pitch) for j in range(ng)]
        self.y0, self.y1 = y, y + max(w / ng, 0.3)
        self.x0, self.x1 = x, x + ng * pitch + 0.3


def gate(d, top=True):
    """Poly bar over the fingers' ends, a contact on each finger and a Metal1 bar; returns the bar's y."""
    xa, xb = d.fingers[0][0] - 0.085, d.fingers[-1][1] + 0.085
    y = d.y1 + 0.3 if top else d.y0 - 0.3
    rect(GATPOLY, xa, y - 0.18, xb, y + 0.18)
    for f1, f2 in d.fingers:
        xc = (f1 + f2) / 2
        rect(CONT, xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)
    rect(METAL1, xa, y - 0.11, xb, y + 0.11)
    return y


# ---- spine: one Metal3 trunk a net, every row's Metal2 tracks run left to it ----
NETS = ("vss vdd nbias ncas pcas icp0 icp1 icp2 icp3 icp4 icp5 icp6 up upb dn dnb hold holdb vcp vo vdum vdo "
        "vpg vcpf vz nd nu pu pd a1 a6 a7 ta tb").split()
X_SPINE = 0.0
trunk_x = {n: X_SPINE - 0.6 * i for i, n in enumerate(NETS)}
trunk_y = {n: [] for n in NETS}
X_ROW = 1.5                                              # the rows start right of the spine


def track(net, y, x_end):
    """A Metal2 track from the net's trunk to x_end at height y."""
    x = trunk_x[net]
    rect(METAL2, min(x, x_end) - 0.145, y - 0.1, max(x, x_end) + 0.145, y + 0.1)
    via(x, y, "Metal2", "Metal3")
    trunk_y[net].append(y)


def pins(d, nets, ys):
    """Each strip of d to its net's track (Metal1 stretched to the track where the strip is short)."""
    ends = {}
    for x, net in zip(d.strips, nets):
        if net is None:
            continue
        y = ys[net]
        if not d.y0 + 0.105 <= y <= d.y1 - 0.105:
            rect(METAL1, x - 0.08, min(y - 0.105, d.y0), x + 0.08, max(y + 0.105, d.y1))
        if d.y1 - d.y0 < 0.6:
            rect(METAL1, x - 0.22, y - 0.105, x + 0.22, y + 0.105)
        via(x, y, "Metal1", "Metal2")
        ends[net] = max(ends.get(net, x), x)
    return ends


def stub(x, y_from, y_to):
    """A gate bar's Metal1 riser to a channel track."""
    rect(METAL1, x - 0.08, min(y_from, y_to) - 0.105, x + 0.08, max(y_from, y_to) + 0.105)
    via(x, y_to, "Metal1", "Metal2")


def merge(*ends):
    out = {}
    for e in ends:
        for n, x in e.items():
            out[n] = max(out.get(n, x), x)
    return out


def rail_taps(kind, x1, x2, y):
    """A supply rail in Metal1 with the kit's taps along it (ptap1 on vss, ntap1 on vdd)."""
    cell = s.pcell("ptap1") if kind == "ptap1" else s.pcell("ntap1", w="1u", l="1u")
    size = 0.78 if kind == "ptap1" else 1.0
    x = x1
    while x + size <= x2:
        s.place(cell, x, y - size / 2)
        x += 3.0
    rect(METAL1, x1, y - size / 2 + 0.03, x2, y + size / 2 - 0.03)


def to_rail(d, which, y_rail):
    """Strips (by index) down or up to a rail in Metal1."""
    for i in which:
        x = d.strips[i]
        rect(METAL1, x - 0.08, min(y_rail, d.y0), x + 0.08, max(y_rail, d.y1))


def dummy(kind, x, y, w, l, rail):
    """A matching dummy with every terminal on the rail's supply (LVS drops it)."""
    d = Mos(kind, x, y, w, l)
    yb = gate(d, top=(kind == "nmos"))
    rect(METAL1, d.x0 + 0.07, min(yb, d.y1), d.x0 + 0.4, max(yb, d.y0))
    to_rail(d, [0, 1], rail)
    return d


# ---- down DAC: nbias mirrors (l=1u) in one row, each bit's drain switch right above its mirror ----
# Bits 3 to 6 (1, 2, 4 and 8 units of 2u) are interleaved about bit 3 in the centre so that every weight
# has the same centroid; the base (2 x 2.5u) sits at both ends inside the dummies, the three narrow low bits
# next to the centre.
COLS = "dum b 6 5 6 4 6 5 6 2 3 1 6 5 6 4 6 5 6 0 b dum".split()
W_MIRROR = {"b": 2.5, "0": 0.25, "1": 0.5, "2": 1, "3": 2, "4": 2, "5": 2, "6": 2}
W_SWITCH = {"0": 0.3, "1": 0.5, "2": 1, "3": 2, "4": 2, "5": 2, "6": 2}
Y_SW = 3.1
Y_ND, Y_VSS_A, Y_NBIAS, Y_RAIL_A = Y_SW + 0.15, 0.125, -0.3, -1.2
Y_BIT = {k: 5.9 + 0.45 * k for k in range(7)}
Y_DK = {"4": 0.575, "5": 1.025, "6": 1.475}            # the bits' shared drains (units of one bit in parallel)
dk_x = {k: [] for k in Y_DK}
x_last, bit_end, nb = 0, {}, []
for i, c in enumerate(COLS):
    x = X_ROW + 2.2 * i
    if c == "dum":
        dummy("nmos", x, 0, 2, 1, Y_RAIL_A)
        continue
    m = Mos("nmos", x, 0, W_MIRROR[c], 1)
    nb.append(gate(m, top=False))
    pins(m, ["vss", None], {"vss": Y_VSS_A})
    xd = m.strips[1]
    if c == "b":
        rect(METAL1, xd - 0.08, m.y1 - 0.1, xd + 0.08, Y_ND + 0.105)
        via(xd, Y_ND, "Metal1", "Metal2")
    else:
        rect(METAL1, xd - 0.08, m.y1 - 0.1, xd + 0.08, Y_SW + 0.1)
        sw = Mos("nmos", xd - 0.15, Y_SW, W_SWITCH[c], 0.13)
        pins(sw, [None, "nd"], {"nd": Y_ND})
        xg = sum(sw.fingers[0]) / 2
        stub(xg, gate(sw), Y_BIT[int(c)])
        bit_end[int(c)] = max(bit_end.get(int(c), xg), xg)
        if c in Y_DK:
            via(xd, Y_DK[c], "Metal1", "Metal2")
            dk_x[c].append(xd)
    x_last = max(x_last, x + 2.2)
rect(METAL1, X_ROW + 2.2 + 0.25, Y_NBIAS - 0.11, X_ROW + 2.2 * (len(COLS) - 2) + 1.5, Y_NBIAS + 0.11)
via(X_ROW + 2.2 + 0.6, Y_NBIAS, "Metal1", "Metal2")
track("nbias", Y_NBIAS, X_ROW + 2.2 + 0.6)
for k, xs in dk_x.items():
    rect(METAL2, min(xs) - 0.145, Y_DK[k] - 0.1, max(xs) + 0.145, Y_DK[k] + 0.1)
track("vss", Y_VSS_A, x_last)
track("nd", Y_ND, x_last)
for k, x in bit_end.items():
    track(f"icp{k}", Y_BIT[k], x)
rail_taps("ptap1", X_ROW, x_last + 2.2, Y_RAIL_A)
via(X_ROW + 0.3, Y_RAIL_A, "Metal1", "Metal2")
track("vss", Y_RAIL_A, X_ROW + 0.3)

# ---- down cascode (16 fingers between dummies) and the down steering pair ----
# The output switch and its replica switch sit side by side on the cascode's drain nu, so that the
# replica path is a copy of the output path.
Y_B = 10.3
ys = {"nd": Y_B + 0.2, "nu": Y_B + 0.65, "vo": Y_B + 1.1, DUMMY_NET: Y_B + 1.55}
rail_taps("ptap1", X_ROW, X_ROW + 25, Y_B - 0.8)
dummy("nmos", X_ROW, Y_B, 2, 0.5, Y_B - 0.8)
xnc = Mos("nmos", X_ROW + 1.58, Y_B, 32, 0.5, ng=16)
dummy("nmos", X_ROW + 16.36, Y_B, 2, 0.5, Y_B - 0.8)
xsn1 = Mos("nmos", X_ROW + 18.5, Y_B, 8, 0.13, ng=4)
xsn2 = Mos("nmos", X_ROW + 21.5, Y_B, 8, 0.13, ng=4)
ends = merge(pins(xnc, ["nd", "nu"] * 8 + ["nd"], ys), pins(xsn1, ["nu", "vo"] * 2 + ["nu"], ys),
             pins(xsn2, ["nu", DUMMY_NET] * 2 + ["nu"], ys))
for n, x in ends.items():
    track(n, ys[n], x)
g = {"ncas": Y_B + 3.1, "dn": Y_B + 3.55, "dnb": Y_B + 4.0}
for d, n in ((xnc, "ncas"), (xsn1, "dn"), (xsn2, "dnb")):
    xg = sum(d.fingers[0]) / 2
    stub(xg, gate(d), g[n])
    track(n, g[n], xg)
via(X_ROW + 0.3, Y_B - 0.8, "Metal1", "Metal2")
track("vss", Y_B - 0.8, X_ROW + 0.3)

# ---- hold: the output's transmission gate (NMOS half) beside its always-on replica, vo to vdum in hold ----
# The replica gate carries the dummy currents into vdum as the output gate carries the pump's into vcp,
# so both paths see the same drop; it sits beside the output gate with the same fingers.
Y_C = 16.0
ys = {"vcp": Y_C + 0.2, "holdb": Y_C + 0.65, "vo": Y_C + 1.1, "vdum": Y_C + 1.55, "vdo": Y_C + 2.0}
rail_taps("ptap1", X_ROW, X_ROW + 24, Y_C - 0.8)
xtn = Mos("nmos", X_ROW, Y_C, 32, 0.13, ng=8)
xrn = Mos("nmos", X_ROW + 5.0, Y_C, 32, 0.13, ng=8)
xhd = Mos("nmos", X_ROW + 10.0, Y_C, 8, 0.13, ng=2)
xhi = Mos("nmos", X_ROW + 12.0, Y_C, 1, 0.13)
to_rail(xhi, [0], Y_C - 0.8)
ends = merge(pins(xtn, ["vcp", "vo"] * 4 + ["vcp"], ys), pins(xrn, ["vdum", "vdo"] * 4 + ["vdum"], ys),
             pins(xhd, ["vdum", "vo", "vdum"], ys), pins(xhi, [None, "holdb"], ys))
for n, x in ends.items():
    track(n, ys[n], x)
g = {"holdb": Y_C + 4.8, "hold": Y_C + 5.25, "vdd": Y_C + 5.7}
gx = {}
for d, n in ((xtn, "holdb"), (xrn, "vdd"), (xhd, "hold"), (xhi, "hold")):
    xg = sum(d.fingers[0]) / 2
    stub(xg, gate(d), g[n])
    gx[n] = max(gx.get(n, xg), xg)
for n, x in gx.items():
    track(n, g[n], x)
via(X_ROW + 13.8, Y_C - 0.8, "Metal1", "Metal2")
track("vss", Y_C - 0.8, X_ROW + 13.8)

# ---- replica amplifier, NMOS half: the input pair side by side, then the two mirrors ----
Y_D = 23.4
ys = {"ta": Y_D + 0.2, "a1": Y_D + 0.65, "vpg": Y_D + 1.1, "a6": Y_D + 1.55, "a7": Y_D + 2.0}
rail_taps("ptap1", X_ROW, X_ROW + 12, Y_D - 0.8)
xa1 = Mos("nmos", X_ROW, Y_D, 2, 0.5)
xa2 = Mos("nmos", X_ROW + 1.6, Y_D, 2, 0.5)
mirrors = [Mos("nmos", X_ROW + 3.5 + 2.1 * i, Y_D, 4, 1) for i in range(4)]
for d in mirrors:
    to_rail(d, [0], Y_D - 0.8)
ends = merge(pins(xa1, ["ta", "a1"], ys), pins(xa2, ["ta", "vpg"], ys),
             *(pins(d, [None, n], ys) for d, n in zip(mirrors, ["a6", "vpg", "a7", "a1"])))
for n, x in ends.items():
    track(n, ys[n], x)
g = {"vdum": Y_D + 4.8, "vcpf": Y_D + 5.25, "a6": Y_D + 5.7, "a7": Y_D + 6.15}
gx = {}
for d, n in zip([xa1, xa2] + mirrors, ["vdum", "vcpf", "a6", "a6", "a7", "a7"]):
    xg = sum(d.fingers[0]) / 2
    stub(xg, gate(d), g[n])
    gx[n] = max(gx.get(n, xg), xg)
for n, x in gx.items():
    track(n, g[n], x)
via(X_ROW + 11.8, Y_D - 0.8, "Metal1", "Metal2")
track("vss", Y_D - 0.8, X_ROW + 11.8)


def pmos_row(y0, y1, x2):
    """A vdd rail with ntap1 taps above a PMOS row (its nBuLay kept 0.5 um off the row's Activ), and one
    pSD over the row so that the devices' own pSD leaves no notch."""
    rect(PSD, X_ROW - 0.18, y0 - 0.3, x2, y1 + 0.3)
    y = y1 + 1.3
    rail_taps("ntap1", X_ROW, x2, y)
    via(X_ROW + 0.3, y, "Metal1", "Metal2")
    track("vdd", y, X_ROW + 0.3)
    return y


# ---- output transmission gate (PMOS half) and the amplifier's PMOS half ----
Y_E = 33.4
ys = {"vcp": Y_E + 0.2, "vo": Y_E + 0.65, "a1": Y_E + 1.1, "vpg": Y_E + 1.55, "tb": Y_E + 2.0,
      "a6": Y_E + 2.45, "a7": Y_E + 2.9}
if DUMMY_NET == "vdo":
    ys.update({"vdum": Y_E + 3.35, "vdo": Y_E + 3.8})
ng_tp = 4 * XTP_M
xtp = Mos("pmos", X_ROW, Y_E, 16 * XTP_M, 0.13, ng=ng_tp)
x = xtp.x1 + 0.6
if DUMMY_NET == "vdo":
    xrp = Mos("pmos", x, Y_E, 16 * XTP_M, 0.13, ng=ng_tp)
    x = xrp.x1 + 0.6
xa3 = Mos("pmos", x, Y_E, 8, 1, ng=2)
xa4 = Mos("pmos", x + 3.5, Y_E, 8, 1, ng=2)
xa6 = Mos("pmos", x + 7.0, Y_E, 1, 0.5)
xa7 = Mos("pmos", x + 8.6, Y_E, 1, 0.5)
x_end = xa7.x1
rail = pmos_row(Y_E, xtp.y1, x_end + 0.5)
to_rail(xa3, [0, 2], rail)
to_rail(xa4, [0, 2], rail)
row = [pins(xtp, ["vcp", "vo"] * (ng_tp // 2) + ["vcp"], ys), pins(xa3, [None, "a1", None], ys),
       pins(xa4, [None, "vpg", None], ys), pins(xa6, ["tb", "a6"], ys), pins(xa7, ["tb", "a7"], ys)]
if DUMMY_NET == "vdo":
    row.append(pins(xrp, ["vdum", "vdo"] * (ng_tp // 2) + ["vdum"], ys))
for n, x in merge(*row).items():
    track(n, ys[n], x)
g = {"hold": Y_E - 2.4, "a1": Y_E - 1.95, "vdum": Y_E - 1.5, "vcpf": Y_E - 1.05}
gx = {}
for d, n in ((xtp, "hold"), (xa3, "a1"), (xa4, "a1"), (xa6, "vdum"), (xa7, "vcpf")):
    xg = sum(d.fingers[0]) / 2
    stub(xg, gate(d, top=False), g[n])
    gx[n] = max(gx.get(n, xg), xg)
if DUMMY_NET == "vdo":
    # the replica gate is always on: its gate bar ties to the vss rail below the channel
    xg = sum(xrp.fingers[0]) / 2
    stub(xg, gate(xrp, top=False), Y_E - 2.85)
    track("vss", Y_E - 2.85, xg)
for n, x in gx.items():
    track(n, g[n], x)

# ---- up cascode (32 fingers between dummies) and the up steering pair, as below ----
Y_F = 42.3
ys = {"pd": Y_F + 0.2, "pu": Y_F + 0.65, "vo": Y_F + 1.1, DUMMY_NET: Y_F + 1.55}
xpc = Mos("pmos", X_ROW + 1.58, Y_F, 128, 0.5, ng=32)
xsp1 = Mos("pmos", X_ROW + 32.5, Y_F, 16, 0.13, ng=4)
xsp2 = Mos("pmos", X_ROW + 35.5, Y_F, 16, 0.13, ng=4)
rail = pmos_row(Y_F, xpc.y1, xsp2.x1 + 0.5)
dummy("pmos", X_ROW, Y_F, 4, 0.5, rail)
dummy("pmos", X_ROW + 30.44, Y_F, 4, 0.5, rail)
ends = merge(pins(xpc, ["pd", "pu"] * 16 + ["pd"], ys), pins(xsp1, ["pu", "vo"] * 2 + ["pu"], ys),
             pins(xsp2, ["pu", DUMMY_NET] * 2 + ["pu"], ys))
for n, x in ends.items():
    track(n, ys[n], x)
g = {"pcas": Y_F - 1.9, "upb": Y_F - 1.45, "up": Y_F - 1.0}
for d, n in ((xpc, "pcas"), (xsp1, "upb"), (xsp2, "up")):
    xg = sum(d.fingers[0]) / 2
    stub(xg, gate(d, top=False), g[n])
    track(n, g[n], xg)

# ---- up source: 40 fingers between dummies, sources to the rail above ----
Y_G = 50.1
xps = Mos("pmos", X_ROW + 1.58, Y_G, 160, 0.5, ng=40)
rail = pmos_row(Y_G, xps.y1, X_ROW + 38.7)
dummy("pmos", X_ROW, Y_G, 4, 0.5, rail)
dummy("pmos", X_ROW + 37.48, Y_G, 4, 0.5, rail)
to_rail(xps, range(0, 41, 2), rail)
track("pd", Y_G + 0.2, pins(xps, [None, "pd"] * 20 + [None], {"pd": Y_G + 0.2})["pd"])
xg = sum(xps.fingers[0]) / 2
stub(xg, gate(xps, top=False), Y_G - 1.0)
track("vpg", Y_G - 1.0, xg)
rect(NWELL, X_ROW - 1.0, Y_E - 3.0, X_ROW + 40.0, rail + 1.0)

def drop(net, x, y, top):
    """A Metal4 line from a device terminal or a plate (through a via stack) to the net's trunk."""
    if top in ("Metal1", "Metal2", "Metal3"):
        via(x, y, top, "Metal4")
        for layer in (METAL2, METAL3):                   # the stack's inner pads alone are under the least area
            rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    else:
        via(x, y, "Metal4", top)
    rect(METAL4, min(x, trunk_x[net]) - 0.145, y - 0.1, max(x, trunk_x[net]) + 0.145, y + 0.1)
    via(trunk_x[net], y, "Metal3", "Metal4")
    trunk_y[net].append(y)


# ---- resistors: rppd in series pieces as the kit draws them, one tier each, left of the spine ----
X_RES = X_SPINE - 0.6 * len(NETS) - 2.0


def resistor(a, b, pieces, length, y):
    """Pieces side by side going left, joined at alternate ends; a at the first piece's foot, b at the last's."""
    cell = s.pcell("rppd", w="0.5u", l=f"{length:g}u")
    xs = [X_RES - 1.5 * i for i in range(pieces)]
    for x in xs:
        s.place(cell, x, y)
    for i in range(pieces - 1):
        yh = y + length + 0.28 if i % 2 == 0 else y - 0.28
        rect(METAL1, xs[i + 1] + 0.02, yh - 0.15, xs[i] + 0.48, yh + 0.15)
    drop(a, xs[0] + 0.25, y - 0.28, "Metal1")
    xb = xs[-1] + 0.25
    if pieces % 2:
        yb = y + length + 0.28
    else:
        yb = y - 0.88
        rect(METAL1, xb - 0.08, yb - 0.105, xb + 0.08, y - 0.13)
    drop(b, xb, yb, "Metal1")


resistor("vcp", "vcpf", RF_PIECES, 25, 0)               # RF
resistor("ta", "vss", 4, 24, 29)                         # NMOS pair's tail
resistor("vdd", "tb", 4, 24, 57)                         # PMOS pair's tail
resistor("vdd", "holdb", 10, 23, 85)                     # holdb's pull-up
resistor("vpg", "vz", 1, 15, 112)                        # RZ

# ---- capacitors: 58u cap_cmim units; each bottom plate (Metal5) on the quieter node ----
# CC (vz over vdd) and CF (vcpf over vdd) put their bottom plates on the supply. CD's bottom plate is vcpf,
# not vdum: the plate's parasitic to the substrate then adds to CF instead of hanging on the dummy node.
X_CAP = X_ROW + 44
unit = s.pcell("cmim", w="58u", l="58u")
TM1, TV1, M5 = (126, 0), (125, 0), (67, 0)
X_CD, X_CF = X_CAP + 66, X_CAP + 66 + 61 * CD_COLS + 4
s.place(unit, X_CAP, 0)
for i in range(CD_COLS):
    for j in range(2):
        s.place(unit, X_CD + 61 * i, 61 * j)
for j in range(CF_UNITS):
    s.place(unit, X_CF + 61 * (j // 2), 61 * (j % 2))
cd_right = X_CD + 61 * (CD_COLS - 1) + 58
rect(M5, X_CD - 0.6, -0.6, cd_right + 4.6, 119.6)
rect(TM1, X_CD - 5.0, 0.02, cd_right - 0.02, 118.98)
cf_right = X_CF + 61 * ((CF_UNITS - 1) // 2) + 58
rect(M5, X_CF - 0.6, -0.6, cf_right + 0.6, 119.6 if CF_UNITS > 1 else 58.6)
rect(TM1, cd_right + 1.8, 0.02, cf_right - 0.02, 118.98 if CF_UNITS > 1 else 57.98)
for k in range(60):
    y = 1.0 + 1.9 * k
    rect(TV1, cd_right + 2.8, y, cd_right + 3.22, y + 0.42)
rect(TM1, X_CAP + 20, 57.0, X_CAP + 38, 66.0)


drop("vz", X_CAP + 29, 63.0, "TopMetal1")
drop("vdum", X_CD - 3.0, 30.0, "TopMetal1")
drop("vcpf", X_CD - 0.3, 20.0, "Metal5")
drop("vdd", X_CAP - 0.3, 10.0, "Metal5")
via(X_CF - 0.3, 10.0, "Metal4", "Metal5")
rect(METAL4, X_CAP - 0.3, 9.9, X_CF - 0.3, 10.1)

# ---- spine: trunks, and a label on every port and probed net ----
LABELS = ("up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd vss vcp "
          "vpg vdum vcpf vz vo").split()
trunk_x["pbias"] = X_SPINE - 0.6 * len(NETS)
trunk_y["pbias"] = [60.0]
for n, yy in trunk_y.items():
    if yy:
        rect(METAL3, trunk_x[n] - 0.1, min(yy) - 0.5, trunk_x[n] + 0.1, max(yy) + 0.5)
for n in LABELS:
    s.label("Metal3", n, trunk_x[n], min(trunk_y[n]))

s.write(os.path.join(ROOT, "build", "gds", "cp.gds"))
