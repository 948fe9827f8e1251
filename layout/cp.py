"""Charge pump cp: the kit's PCells placed and wired by hand into build/gds/cp.gds."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, Sheet  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
s = Sheet("cp")
vias = {}


def devices():
    """Nets and sizes of every instance in cells/cp.sp: name -> (model, nets, w, l, m)."""
    found = {}
    for line in open(os.path.join(ROOT, "cells", "cp.sp")):
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        k = next(i for i, word in enumerate(words) if word.startswith(("sg13", "rppd", "cap_cmim")))
        size = dict(re.findall(r"(\w+)=([\d.]+)u?\b", " ".join(words[k + 1:])))
        found[words[0]] = (words[k], words[1:k], float(size["w"]), float(size["l"]), int(size.get("m", 1)))
    return found


DEV = devices()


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
# The pump's switching nets, the static controls, the holder, the biases and the replica loop in that order,
# so that no pump trunk runs beside a replica trunk. In the rows a supply track lies between the two.
NETS = ("vss vdd vdum vcp vo vdo nd nu pu pd up upb dn dnb hold holdb icp0 icp1 icp2 icp3 icp4 icp5 icp6 "
        "hg ha1 ha6 ha7 hta htb hz nbias pbias ncas pcas qn3 qncas qp4 qpcas vpg vcpf vz a1 a2 a6 a7 ta tb "
        "vrep vou vod rpu rpd rnu rnd").split()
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


def fet(name, x, y_edge, ng, top):
    """The schematic's instance as one PCell of ng fingers (its w times m), hung from y_edge when top."""
    model, nets, w, l, m = DEV[name]
    wf = w * m / ng
    d = Mos(model[-4:], x, y_edge - wf if top else y_edge, w * m, l, ng)
    drain, source = nets[0], nets[2]
    d.nets = ([source, drain] * (ng // 2 + 1))[:ng + 1]
    d.gate = nets[1]
    return d


class Row:
    """One row on its own rail. NMOS devices hang from one top edge with their gates above it, PMOS devices
    stand on one bottom edge with their gates below it; sources and drains reach Metal2 tracks in the band
    on the other side of that edge, gates reach tracks beyond the gate bars. Where it matters, band gives the
    tracks' order from the bottom up and gates from the bars outwards; the rail's net in band is a shield."""

    def __init__(self, kind, y, parts, band=(), gates=(), x=X_ROW):
        self.nmos = kind == "nmos"
        rail_net = "vss" if self.nmos else "vdd"
        widths, band, gates = [], list(band), list(gates)
        for p in parts:
            if isinstance(p, tuple) and p[0] != "dum":
                model, nets, w, l, m = DEV[p[0]]
                widths.append(w * m / p[1])
                band += [n for n in (nets[2], nets[0]) if n != rail_net and n not in band]
                gates += [nets[1]] if nets[1] not in gates else []
            elif isinstance(p, tuple):
                widths.append(p[1])
        h = max(max(widths), 0.45 * len(band) + 0.1)
        self.ys = {n: y + 0.2 + 0.45 * i for i, n in enumerate(band)}
        self.g = {n: (y + h + 0.8 + 0.45 * j if self.nmos else y - 0.8 - 0.45 * j) for j, n in enumerate(gates)}
        edge = y + h if self.nmos else y
        self.rail = y - 0.8 if self.nmos else y + h + 1.3
        ends, gx, gap = {}, {}, 0.4
        for p in parts:
            if not isinstance(p, tuple):
                gap = p
                continue
            if p[0] == "dum":
                d = dummy(kind, x, edge - p[1] if self.nmos else edge, p[1], p[2], self.rail)
            else:
                d = fet(p[0], x, edge, p[1], self.nmos)
                for n, xe in pins(d, [None if n == rail_net else n for n in d.nets], self.ys).items():
                    ends[n] = max(ends.get(n, xe), xe)
                to_rail(d, [i for i, n in enumerate(d.nets) if n == rail_net], self.rail)
                xg = sum(d.fingers[0]) / 2
                stub(xg, gate(d, top=self.nmos), self.g[d.gate])
                gx[d.gate] = max(gx.get(d.gate, xg), xg)
            x = d.x1 + gap
            gap = 0.4
        self.x_end = x - gap
        if rail_net in self.ys:
            ends[rail_net] = self.x_end
        for n, xe in ends.items():
            track(n, self.ys[n], xe)
        for n, xe in gx.items():
            track(n, self.g[n], xe)
        if self.nmos:
            rail_taps("ptap1", X_ROW, self.x_end + 0.5, self.rail)
            self.top = max(self.g.values(), default=edge) + 0.105
        else:
            rect(PSD, X_ROW - 0.18, y - 0.3, self.x_end + 0.5, y + h + 0.3)
            rail_taps("ntap1", X_ROW, self.x_end + 0.5, self.rail)
            self.top = self.rail + 0.5
            self.bottom = min(self.g.values()) - 0.105
        via(X_ROW + 0.3, self.rail, "Metal1", "Metal2")
        track(rail_net, self.rail, X_ROW + 0.3)


def nmos_above(row):
    """The y of the next NMOS row's band, clear of row's gate tracks."""
    return row.top + 1.5


def pmos_above(row, gates):
    """The y of the next PMOS row's band: its gate tracks clear of row's rail."""
    return row.top + 1.1 + 0.45 * gates


# ---- down DAC: nbias mirrors (l=1u) in one row, each bit's drain switch right above its mirror ----
# Bits 3 to 6 (1, 2, 4 and 8 units of 2u) are interleaved about bit 3 in the centre so that every weight
# has the same centroid; the base (2 x 2.5u) sits at both ends inside the dummies, the three narrow low bits
# next to the centre.
COLS = "dum b 6 5 6 4 6 5 6 2 3 1 6 5 6 4 6 5 6 0 b dum".split()
W_MIRROR = {"b": 2.5, "0": 0.25, "1": 0.5, "2": 1, "3": 2, "4": 2, "5": 2, "6": 2}
W_SWITCH = {"0": 0.3, "1": 0.5, "2": 1, "3": 2, "4": 2, "5": 2, "6": 2}

# Every column is drawn twice, for the pump and for its static replica, the pump's on the outer side of each
# pair: both copies keep the pattern's centroids, and their currents match as neighbours do.
CENTRE = COLS.index("3")
PAIRS = [[("pump", c), ("replica", c)] if i <= CENTRE else [("replica", c), ("pump", c)]
         for i, c in enumerate(COLS) if c != "dum"]
ORDER = [("pump", "dum")] + [col for pair in PAIRS for col in pair] + [("pump", "dum")]
Y_SW = 4.0
Y_VSS_A, Y_NBIAS, Y_RAIL_A, Y_SHIELD = 0.125, -0.3, -1.2, Y_SW - 0.275
Y_ND = {"pump": Y_SW + 0.15, "replica": Y_SW - 0.725}  # the replica's switches reach down to rnd, under a shield
DRAIN = {"pump": "nd", "replica": "rnd"}
Y_BIT = {k: 6.8 + 0.45 * k for k in range(7)}
Y_DK = {"pump": {"4": 0.575, "5": 1.025, "6": 1.475},  # the bits' shared drains (units of one bit in parallel)
        "replica": {"4": 1.925, "5": 2.375, "6": 2.825}}
dk_x = {(copy, k): [] for copy in Y_DK for k in Y_DK[copy]}
x_last, bit_end, nd_end = 0, {}, {}
for i, (copy, c) in enumerate(ORDER):
    x = X_ROW + 2.2 * i
    if c == "dum":
        dummy("nmos", x, 0, 2, 1, Y_RAIL_A)
        continue
    m = Mos("nmos", x, 0, W_MIRROR[c], 1)
    gate(m, top=False)
    pins(m, ["vss", None], {"vss": Y_VSS_A})
    xd = m.strips[1]
    y_nd = Y_ND[copy]
    if c == "b":
        rect(METAL1, xd - 0.08, m.y1 - 0.1, xd + 0.08, y_nd + 0.105)
        via(xd, y_nd, "Metal1", "Metal2")
        nd_end[copy] = xd
    else:
        rect(METAL1, xd - 0.08, m.y1 - 0.1, xd + 0.08, Y_SW + 0.1)
        sw = Mos("nmos", xd - 0.15, Y_SW, W_SWITCH[c], 0.13)
        nd_end[copy] = pins(sw, [None, DRAIN[copy]], {DRAIN[copy]: y_nd})[DRAIN[copy]]
        xg = sum(sw.fingers[0]) / 2
        stub(xg, gate(sw), Y_BIT[int(c)])
        bit_end[int(c)] = max(bit_end.get(int(c), xg), xg)
        if c in Y_DK[copy]:
            via(xd, Y_DK[copy][c], "Metal1", "Metal2")
            dk_x[copy, c].append(xd)
    x_last = max(x_last, x + 2.2)
rect(METAL1, X_ROW + 2.2 + 0.25, Y_NBIAS - 0.11, X_ROW + 2.2 * (len(ORDER) - 2) + 1.5, Y_NBIAS + 0.11)
via(X_ROW + 2.2 + 0.6, Y_NBIAS, "Metal1", "Metal2")
track("nbias", Y_NBIAS, X_ROW + 2.2 + 0.6)
for (copy, k), xs in dk_x.items():
    y = Y_DK[copy][k]
    rect(METAL2, min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)
track("vss", Y_VSS_A, x_last)
track("vss", Y_SHIELD, x_last)
for copy, x in nd_end.items():
    track(DRAIN[copy], Y_ND[copy], x)
for k, x in bit_end.items():
    track(f"icp{k}", Y_BIT[k], x)
rail_taps("ptap1", X_ROW, x_last + 2.2, Y_RAIL_A)
via(X_ROW + 0.3, Y_RAIL_A, "Metal1", "Metal2")
track("vss", Y_RAIL_A, X_ROW + 0.3)
x_rows = x_last + 2.2

# ---- the steering switches next to the spine, then the down cascodes (8 fingers each, between dummies) ----
# The output switch, its complement and the replica's switch sit side by side, so that the dummy and the
# replica paths are copies of the output path; the replica's cascode sits beside the pump's. The switches come
# first so that the drive tracks (dn beside dnb, 0.45 um apart) stay short: run past both cascodes they coupled
# 8 to 13 fF, and each drive's complement swinging the other way slowed its edges into a fixed charge of
# about -10 fC a period. A vdd track keeps the switch drives off ncas.
row_b = Row("nmos", Y_BIT[6] + 1.6, [("xsn1", 4), ("xsn2", 4), ("xqsn", 4), 0.8, ("dum", 4, 0.5), ("xnc", 8),
                                     ("xqnc", 8), ("dum", 4, 0.5)],
            band=["nd", "nu", "vo", "vdo", "vss", "rnd", "rnu", "vod"], gates=["ncas", "vdd", "dn", "dnb"])

# ---- hold gates, NMOS halves: the output's, the replica's two copies, the dummy path's; vo to vdum in hold ----
# Each always-on copy carries its currents as the output gate carries the pump's, so all paths see the same drop.
row_c = Row("nmos", nmos_above(row_b), [("xtn", 4), ("xqun", 4), ("xqdn", 4), ("xrn", 4), 0.6, ("xhd", 2),
                                        ("xhi", 1)],
            band=["vdo", "vdum", "vo", "vcp", "holdb", "vss", "vou", "vrep", "vod"])

# ---- replica amplifier, NMOS half: the input pair side by side, then the two mirrors ----
row_d = Row("nmos", nmos_above(row_c), [("xa1", 1), ("xa2", 1), 0.6, ("xa8", 1), ("xa9", 1), 0.6,
                                        ("xa10", 1), ("xa11", 1)])

# ---- holder, NMOS half: input pair, mirrors, and the sink; the copies' cascode biases' NMOS ----
row_h = Row("nmos", nmos_above(row_d), [("xh1", 2), ("xh2", 2), 0.6, ("xh8", 1), ("xh9", 1), 0.6,
                                        ("xh10", 1), ("xh11", 1), 0.6, ("xhs", 3), 0.6, ("xln1", 4), ("xln2", 4)])

# ---- hold gates, PMOS halves in the same order, and the holder's output device ----
# The n-well starts 1.3 um above the holder's gate tracks.
row_e = Row("pmos", row_h.top + 3.5, [("xtp", 8), ("xqup", 8), ("xqdp", 8), ("xrp", 8), 0.6, ("xho", 12)],
            band=["vdo", "vdum", "vo", "vcp", "vdd", "vou", "vrep", "vod"])

# ---- replica amplifier, PMOS half: the mirrors, then the input pair ----
row_ea = Row("pmos", pmos_above(row_e, 4), [("xa3", 1), ("xa4", 1), 0.6, ("xa5", 1), ("xa12", 1), 0.6,
                                            ("xa6", 1), ("xa7", 1)])

# ---- holder, PMOS half; the copies' cascode biases' PMOS ----
row_eh = Row("pmos", pmos_above(row_ea, 5), [("xh3", 4), ("xh4", 4), 0.6, ("xh6", 1), ("xh7", 1), 0.6,
                                            ("xlp1", 4), ("xlp2", 4)])

# ---- the up steering switches next to the spine, then the up cascodes (16 fingers each, between dummies) ----
row_f = Row("pmos", pmos_above(row_eh, 4), [("xsp1", 4), ("xsp2", 4), ("xqsp", 4), 0.8, ("dum", 8, 0.5),
                                            ("xpc", 16), ("xqpc", 16), ("dum", 8, 0.5)],
            band=["pd", "pu", "vo", "vdo", "vdd", "rpd", "rpu", "vou"], gates=["pcas", "vss", "upb", "up"])

# ---- up sources: the pump's and the replica's, 20 fingers each between dummies ----
# The wide devices (sources, cascodes, hold gates) are drawn with 8u fingers (4u for the down cascodes): the
# extraction gives each finger its own device, and every bench that holds the pump pays for each one.
row_g = Row("pmos", pmos_above(row_f, 1), [("dum", 8, 0.5), ("xps", 20), ("xqps", 20), ("dum", 8, 0.5)],
            band=["pd", "vdd", "rpd"])
rows = [row_b, row_c, row_d, row_h, row_e, row_ea, row_eh, row_f, row_g]
x_rows = max([x_rows] + [r.x_end + 0.5 for r in rows])
rect(NWELL, X_ROW - 1.0, row_e.bottom - 0.4, max(r.x_end for r in rows[4:]) + 1.5, row_g.rail + 1.0)

m4_lines = []


def drop(net, x, y, top):
    """A Metal4 line from a device terminal or a plate (through a via stack) to the net's trunk."""
    if top in ("Metal1", "Metal2", "Metal3"):
        via(x, y, top, "Metal4")
        for layer in (METAL2, METAL3):                   # the stack's inner pads alone are under the least area
            rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    else:
        via(x, y, "Metal4", top)
    x1, x2 = min(x, trunk_x[net]) - 0.145, max(x, trunk_x[net]) + 0.145
    for other, y2, a, b in m4_lines:
        if abs(y - y2) < 0.45 and x1 < b + 0.25 and a < x2 + 0.25:
            raise ValueError(f"{net} and {other} meet on Metal4 at y = {y}")
    m4_lines.append((net, y, x1, x2))
    rect(METAL4, x1, y - 0.1, x2, y + 0.1)
    via(trunk_x[net], y, "Metal3", "Metal4")
    trunk_y[net].append(y)


# ---- resistors: rppd in series pieces as the kit draws them, left of the spine ----
# One tier each, the short ones beside the long ones; a resistor's ends lie at its own heights, so that no two
# Metal4 lines to the spine share one.
X_RES = X_SPINE - 0.6 * len(NETS) - 2.0


def resistor(a, b, pieces, length, y, x0=X_RES):
    """Pieces side by side going left, joined at alternate ends; a at the first piece's foot, b at the last's."""
    cell = s.pcell("rppd", w="0.5u", l=f"{length:g}u")
    xs = [x0 - 1.5 * i for i in range(pieces)]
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


resistor("vcp", "vcpf", 8, 25, 0)                         # RF
resistor("hta", "vss", 2, 24, 1.5, X_RES - 13.5)          # holder's NMOS tail
resistor("ta", "vss", 12, 24, 29)                         # replica amplifier's NMOS tail
resistor("vdd", "tb", 12, 24, 57)                         # its PMOS tail
resistor("vdd", "holdb", 10, 23, 85)                      # holdb's pull-up
resistor("vdd", "htb", 2, 24, 86.5, X_RES - 16.5)         # holder's PMOS tail
resistor("vrep", "vz", 1, 14.5, 112)                      # RZ
resistor("hg", "hz", 4, 11.5, 113.5, X_RES - 3.0)         # the holder's zero
resistor("qncas", "qn3", 1, 5.8, 115, X_RES - 9.5)        # the copies' RCN / 4
resistor("qp4", "qpcas", 1, 5.3, 116.5, X_RES - 11.5)     # the copies' RCP / 4

# ---- capacitors: cap_cmim units; each bottom plate (Metal5) on the quieter node ----
# CD (vdum over vss) is nearest the rows. CR's bottom plate is vcpf, joined through a TopVia1 column to CF's
# top plate; CF, CC and CZH put theirs on vdd, joined in Metal5. The top plates of CR, CC and CZH reach their
# drops through tabs beyond the Metal5.
TM1, TV1, M5 = (126, 0), (125, 0), (67, 0)
unit = s.pcell("cmim", w="58u", l="58u")
X_CD = x_rows + 9.0
X_CR = X_CD + 61 + 58 + 8
X_CF = X_CR + 58 + 7
X_CC = X_CF + 58 + 4
for i in range(2):
    for j in range(2):
        s.place(unit, X_CD + 61 * i, 61 * j)
for x in (X_CR, X_CF):
    for j in range(2):
        s.place(unit, x, 61 * j)
s.place(s.pcell("cmim", w="71u", l="71u"), X_CC, 48.0)
s.place(s.pcell("cmim", w="24u", l="24u"), X_CC, 0)
cd_right, cr_right, cf_right, cc_right = X_CD + 119, X_CR + 58, X_CF + 58, X_CC + 71

rect(M5, X_CD - 0.6, -0.6, cd_right + 0.6, 119.6)
rect(TM1, X_CD - 5.0, 0.02, cd_right - 0.02, 118.98)
drop("vdum", X_CD - 3.0, 30.0, "TopMetal1")
drop("vss", X_CD - 0.3, 40.0, "Metal5")

rect(M5, X_CR - 0.6, -0.6, cr_right + 4.6, 119.6)
rect(TM1, X_CR - 5.0, 0.02, cr_right - 0.02, 118.98)
for k in range(60):
    y = 1.0 + 1.9 * k
    rect(TV1, cr_right + 2.8, y, cr_right + 3.22, y + 0.42)
drop("vz", X_CR - 3.0, 50.0, "TopMetal1")
drop("vcpf", X_CR - 0.3, 20.0, "Metal5")

rect(TM1, cr_right + 1.8, 0.02, cf_right - 0.02, 118.98)
rect(M5, X_CF - 0.6, -0.6, cf_right + 0.6, 119.6)
rect(M5, cf_right, -0.6, X_CC, 24.6)
rect(M5, cf_right, 47.4, X_CC, 119.6)
drop("vdd", X_CF - 0.3, 10.0, "Metal5")
rect(TM1, X_CC + 0.22, 48.22, cc_right + 5.0, 118.78)
drop("vpg", cc_right + 3.0, 66.0, "TopMetal1")
rect(TM1, X_CC + 0.03, 0.03, cc_right + 5.0, 23.97)
drop("hz", cc_right + 3.0, 14.0, "TopMetal1")

# ---- spine: trunks, and a label on every port and probed net ----
LABELS = ("up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd vss vcp "
          "vpg vdum vcpf vz vo vrep hg").split()
for n, yy in trunk_y.items():
    if yy:
        rect(METAL3, trunk_x[n] - 0.1, min(yy) - 0.5, trunk_x[n] + 0.1, max(yy) + 0.5)
for n in LABELS:
    s.label("Metal3", n, trunk_x[n], min(trunk_y[n]))

s.write(os.path.join(ROOT, "build", "gds", "cp.gds"))
