"""pfd_sr drawn on SG13G2: the skewed-reset detector of cells/pfd_sr.sp, written to build/gds/pfd_sr.gds."""

import math
import os
import re

from sg13 import CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, Sheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Every strip is a row pair in its own frame: vss rail at y = 0, NMOS row, a channel of horizontal Metal2
# tracks, PMOS row, vdd rail. Sources, drains and gate lanes rise on Metal1 and drop a via on their net's track;
# nets that leave a strip ride Metal3 risers. A mirrored strip shares its rail with the strip beside it.
N_TOP = 2.8           # NMOS active top (fingers up to 2 um hang below it)
TRACK0 = N_TOP + 0.75
PITCH = 0.44
P_ROW = 3.0           # PMOS fingers up to 3 um
N_MAX, P_MAX = 2.0, 3.0
LANE = 0.45           # gate lane beside the last finger, Metal1 pitch with via pads


def devices():
    """Sizes and nets of every MOS and rppd in the schematic, by subcircuit."""
    found, block = {}, None
    for line in open(os.path.join(ROOT, "cells", "pfd_sr.sp")):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            block = found.setdefault(words[1], {})
        elif words[0].startswith("x") and block is not None and words[-3].startswith(("sg13", "rppd")):
            size = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            block[words[0]] = (words[-3], words[1:-3], float(size["w"]), float(size["l"]))
    return found


DEV = devices()


def fingers(model, w):
    return max(1, math.ceil(w / (N_MAX if "nmos" in model else P_MAX) - 1e-9))


def act_width(l, ng):
    return ng * (l + 0.38) + 0.30


class Strip:
    """One row pair drawn into `cell`, mirrored in y about y0 when flip is set."""

    def __init__(self, sheet, cell, tracks, y0=0.0, flip=False, table="pfd_sr"):
        self.sheet, self.cell, self.y0, self.sign = sheet, cell, y0, -1 if flip else 1
        self.dev = DEV[table]
        self.track = {net: i for i, row in enumerate(tracks) for net in row}
        self.p_bot = TRACK0 + (len(tracks) - 1) * PITCH + 0.75
        self.vdd_y = self.p_bot + P_ROW + 0.96
        self.spans, self.risers, self.placed = {}, [], []
        self.x_end = 0.0

    def gy(self, y):
        return self.y0 + self.sign * y

    def box(self, layer, x1, y1, x2, y2):
        self.sheet.box(layer, x1, self.gy(y1), x2, self.gy(y2), into=self.cell)

    def via(self, x, y, bottom="Metal1", top="Metal2"):
        self.sheet.via(x, self.gy(y), bottom, top, into=self.cell)

    def y_of(self, net):
        return TRACK0 + self.track[net] * PITCH

    def tap(self, net, x):
        """Reserve the point of net's track at x (for a via) and return its local y."""
        lo, hi = self.spans.get(net, (x, x))
        self.spans[net] = (min(lo, x), max(hi, x))
        return self.y_of(net)

    def hook(self, net, x, y_from):
        """A Metal1 riser from y_from to net's track, and its via."""
        y = self.tap(net, x)
        self.box(METAL1, x - 0.08, y_from, x + 0.08, y + (0.105 if y > y_from else -0.105))
        self.via(x, y)
        self.risers.append((round(x, 3), min(y_from, y), max(y_from, y), net))

    def mos(self, name, x, lane, swap=False):
        model, (d, g, s, _), w, l = self.dev[name]
        self.placed.append(name)
        ng = fingers(model, w)
        nmos = "nmos" in model
        cell = self.sheet.pcell("nmos" if nmos else "pmos", w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        wf = round(w / ng, 3)
        y_act = N_TOP - wf if nmos else self.p_bot
        self.sheet.place(cell, x, self.gy(y_act), 0, self.sign < 0, into=self.cell)
        edge = N_TOP if nmos else self.p_bot
        rail, far = ("vss", y_act) if nmos else ("vdd", y_act + wf)
        for k in range(ng + 1):
            sx = x + 0.15 + k * (l + 0.38)
            net = (s, d)[(k + swap) % 2]
            if net == rail:
                self.box(METAL1, sx - 0.08, far, sx + 0.08, 0.0 if nmos else self.vdd_y)
            else:
                self.hook(net, sx, edge)
        bar = (edge + 0.12, edge + 0.42) if nmos else (edge - 0.42, edge - 0.12)
        self.box(GATPOLY, x + 0.34, bar[0], lane + 0.15, bar[1])
        yc = (bar[0] + bar[1]) / 2
        self.via(lane, yc, "GatPoly", "Metal1")
        self.hook(g, lane, yc)

    def columns(self, x, cols):
        """Columns left to right: (nmos, pmos[, swap n, swap p]), None for an empty half; a number moves x there."""
        for col in cols:
            if isinstance(col, (int, float)):
                x = max(x, col)
                continue
            nmos, pmos, swap_n, swap_p = tuple(col) + (False,) * (4 - len(col))
            width = max(act_width(self.dev[n][3], fingers(self.dev[n][0], self.dev[n][2]))
                        for n in (nmos, pmos) if n)
            lane = x + width + 0.30
            if nmos:
                self.mos(nmos, x, lane, swap_n)
            if pmos:
                lane += LANE if nmos else 0.0
                self.mos(pmos, x, lane, swap_p)
            if nmos and pmos and self.dev[nmos][1][1] == self.dev[pmos][1][1]:
                y = self.y_of(self.dev[nmos][1][1])
                self.box(METAL1, lane - LANE - 0.145, y - 0.105, lane + 0.145, y + 0.105)
            x = lane + 0.30
        self.x_end = x
        return x

    def finish(self):
        """Metal2 tracks over their spans; a check that no two Metal1 risers of different nets meet."""
        drawn = {}
        for net, (lo, hi) in self.spans.items():
            y = self.y_of(net)
            lo, hi = (lo - 0.145, hi + 0.145) if hi - lo > 0.5 else ((lo + hi) / 2 - 0.4, (lo + hi) / 2 + 0.4)
            for lo2, hi2, net2 in drawn.get(y, []):
                if lo < hi2 + 0.25 and lo2 < hi + 0.25:
                    raise ValueError(f"{net} and {net2} share a track at x = {lo:.2f}")
            drawn.setdefault(y, []).append((lo, hi, net))
            self.box(METAL2, lo, y - 0.1, hi, y + 0.1)
        for i, (x, lo, hi, net) in enumerate(self.risers):
            for x2, lo2, hi2, net2 in self.risers[i + 1:]:
                if net != net2 and abs(x - x2) < 0.4 and lo < hi2 + 0.4 and lo2 < hi + 0.4:
                    raise ValueError(f"{net} and {net2} meet at x = {x}")
        if any("pmos" in self.dev[name][0] for name in self.placed):
            self.box(NWELL, -0.2, self.p_bot - 0.4, self.x_end, self.vdd_y + 0.8)


sheet = Sheet("pfd_sr")
top = sheet.top

# pfd_ff, drawn once: the clock chain left to right into the set stack, then the clear, keeper and outputs.
# Both flops are this cell (one mirrored), so their latch nodes and clock chains load alike.
ff = sheet.layout.create_cell("pfd_ff")
flop = Strip(sheet, ff, [["clkneg", "c4"], ["clkpos", "ckdb"], ["c3", "s1", "q"], ["s2", "qo"], ["ck"], ["rb"],
                         ["net1"]], table="pfd_ff")
flop.columns(0.0, [("xi1n", "xi1p"), ("xi2n", "xi2p"), ("xi3n", "xi3p"), ("xi4n", "xi4p"), ("xi5n", "xi5p"),
                   ("xs2", None), ("xs1", None), ("xs3", "xr1"), ("xkn", "xkp"), ("xqn", "xqp"), ("xon", "xop")])


# Reset gates of one flop, written once for both: rbr's and rbd's are the same columns and tracks mirrored.
def reset_columns(sel, nand, nor):
    return [(sel[0], sel[1])] + [(f"xn{nand}{k}", f"xp{nand}{k}") for k in "acbde"] + [(f"xn{nand}f", None)]


def reset_tracks(own, other, rb, sel, selb, n, p):
    """The static select lines lie between the two flops' q and r0, which switch within a reset of each other."""
    return {2: [f"{n}s"], 3: [f"{n}t"], 4: [f"{n}u"], 5: [f"{n}v"], 6: [own], 7: [sel], 8: [other], 9: [selb],
            10: ["r0"], 11: [rb], 12: [p], 13: ["xab"]}


def tracks(*parts):
    rows = [[] for _ in range(14)]
    for part in parts:
        for i, nets in part.items():
            rows[i] += nets
    return rows


RESET_X = 22.0
H_FF = flop.vdd_y

# Strip 2 (the reference's side, mirrored onto the flop's vdd rail): mclk's replica beside the band's xc12,
# the C-element, rbr's gates, the up buffers.
y2 = H_FF + Strip(sheet, top, tracks()).vdd_y
ref_side = Strip(sheet, top, tracks({0: ["n12r"], 1: ["xm"], 2: ["refb", "upb"], 3: ["mclk", "r0b", "up"],
                                     4: ["ref", "ur"], 5: ["n1s"], 12: ["p1s"], 13: ["selbd"]},
                                    reset_tracks("qr", "qd", "rbr", "sel_r", "selbr", "n7", "p7s")),
                 y0=y2, flip=True)
ref_side.columns(0.5, [("xn12b", None), ("xn12c", None), ("xn12", "xp12"), ("xn13", "xp13"), ("xn11", "xp11"),
                       ("xn1a", "xp1a"), ("xn1b", "xp1b"), ("xn2", "xp2"), (None, "xp2k"), RESET_X]
                  + reset_columns(("xn5", "xp5"), 7, 7) + [("xn31", "xp31"), ("xn32", "xp32")])

# Strip 3 (the divider's side): rck's replica beside xc15, the tau2 cell beside xc3, rbd's gates, dn buffers.
BAND = 9.0
y3 = y2 + BAND
div_side = Strip(sheet, top, tracks({0: ["n15r"], 1: ["n3s"], 2: ["xa", "dnb"], 3: ["div", "dn"], 4: ["rck", "dr"],
                                     5: ["xk"], 6: ["selbr"]},
                                    reset_tracks("qd", "qr", "rbd", "sel_d", "selbd", "n8", "p8s")),
                 y0=y3)
div_side.columns(0.5, [("xn15b", None), ("xn15c", None), ("xn15", "xp15"), ("xn16", "xp16"), ("xn3", "xp3"),
                       ("xn4", "xp4"), RESET_X] + reset_columns(("xn6", "xp6"), 8, 8)
                 + [("xn34", "xp34"), ("xn35", "xp35")])
y4 = y3 + div_side.vdd_y + H_FF


# Flops under and over their own reset gates: rb, q and qo rise straight into strip 2 (3).
FF_X = 16.5
FF_AT = ((0.0, 1), (y4, -1))

# Band between strips 2 and 3: the tau2 cell's rppd and its replicas side by side in one orientation, all
# three starting at one x, so their timing ends (xm, xa, xk) are alike and short and their long low ends
# (n12r, n3s, n15r) sit on the switches' side; their gate capacitors side by side to the left, each under the
# riser of its own node, with a vdd rail and well taps of their own.
CAP_Y = y2 + 1.6
CAPS = (("xc12", 0.5, 2.4), ("xc3", 5.2, 7.0), ("xc15", 9.9, 11.5))
RES_X = 14.8
RESISTORS = (("xr12", y2 + 2.4), ("xr3", y2 + 4.0), ("xr15", y2 + 5.6))
CAP_RAIL = CAP_Y + 5.0 + 0.9
res_end = {name: RES_X + DEV["pfd_sr"][name][3] + 0.28 for name, _ in RESISTORS}

# Metal3 risers: net, x, and the (strip, net) tracks they join; strips 1 and 4 are the two flops.
RISERS = [
    ("ref", FF_X + 2.0, [("ff1", "ck"), (ref_side, "ref")]),
    ("div", FF_X + 2.0, [("ff4", "ck"), (div_side, "div")]),
    ("rbr", FF_X + 13.5, [("ff1", "rb"), (ref_side, "rbr")]),
    ("rbd", FF_X + 13.5, [("ff4", "rb"), (div_side, "rbd")]),
    ("qr", FF_X + 16.0, [("ff1", "q"), (ref_side, "qr"), (div_side, "qr")]),
    ("qd", FF_X + 20.3, [("ff4", "q"), (div_side, "qd"), (ref_side, "qd")]),
    ("ur", FF_X + 19.23, [("ff1", "qo"), (ref_side, "ur")]),
    ("dr", FF_X + 19.23, [("ff4", "qo"), (div_side, "dr")]),
    ("r0", 20.0, [(ref_side, "r0"), (div_side, "r0")]),
    ("selbr", 23.0, [(ref_side, "selbr"), (div_side, "selbr")]),
    ("selbd", 24.0, [(div_side, "selbd"), (ref_side, "selbd")]),
    ("xab", 31.0, [(div_side, "xab"), (ref_side, "xab")]),
    ("xm", 2.4, [(ref_side, "xm")]),
    ("xa", 7.0, [(div_side, "xa")]),
    ("xk", 11.5, [(div_side, "xk")]),
    ("n12r", res_end["xr12"], [(ref_side, "n12r")]),
    ("n3s", res_end["xr3"], [(div_side, "n3s")]),
    ("n15r", res_end["xr15"], [(div_side, "n15r")]),
]
BAND_ENDS = {"xm": [CAP_Y - 0.45, y2 + 2.4], "xa": [CAP_Y - 0.45, y2 + 4.0], "xk": [CAP_Y - 0.45, y2 + 5.6],
             "n12r": [y2 + 2.4], "n3s": [y2 + 4.0], "n15r": [y2 + 5.6]}

riser_ys = {}
for net, x, ends in RISERS:
    ys = riser_ys.setdefault(net, list(BAND_ENDS.get(net, [])))
    for where, local in ends:
        if isinstance(where, str):
            y0, sign = FF_AT[where == "ff4"]
            ys.append(y0 + sign * flop.tap(local, x - FF_X))
        else:
            ys.append(where.gy(where.tap(local, x)))
for strip in (flop, ref_side, div_side):
    strip.finish()
for y0, sign in FF_AT:
    sheet.place(ff, FF_X, y0, 0, sign < 0)

for net, x, _ in RISERS:
    ys = riser_ys[net]
    for y in ys:
        sheet.via(x, y, "Metal2", "Metal3")
    sheet.box(METAL3, x - 0.1, min(ys) - 0.1, x + 0.1, max(ys) + 0.1)

for name, x, riser in CAPS:
    sheet.place(sheet.pcell("pmos", w="5u", l="3u", ng=1), x, CAP_Y)
    sheet.box(GATPOLY, x + 0.34, CAP_Y - 0.75, x + 3.34, CAP_Y - 0.18)
    for k in range(5):
        sheet.via(x + 0.7 + 0.56 * k, CAP_Y - 0.45, "GatPoly", "Metal1")
    sheet.box(METAL1, x + 0.5, CAP_Y - 0.58, x + 3.18, CAP_Y - 0.32)
    sheet.via(riser, CAP_Y - 0.45, "Metal1", "Metal2")
    sheet.box(METAL2, riser - 0.145, CAP_Y - 0.75, riser + 0.145, CAP_Y - 0.15)
    for sx in (x + 0.15, x + 3.53):
        sheet.box(METAL1, sx - 0.08, CAP_Y + 5.0, sx + 0.08, CAP_RAIL)
sheet.box(NWELL, 0.0, CAP_Y - 0.4, 14.1, CAP_RAIL + 0.8)

for (name, y), (_, _, riser) in zip(RESISTORS, CAPS):
    sheet.place(sheet.pcell("rppd", w="0.5u", l=f"{DEV['pfd_sr'][name][3]:g}u"), RES_X, y + 0.25, 270)
    sheet.via(RES_X - 0.28, y, "Metal1", "Metal2")
    sheet.box(METAL2, riser - 0.145, y - 0.1, RES_X - 0.28 + 0.145, y + 0.1)
    sheet.via(res_end[name], y, "Metal1", "Metal3")
    sheet.box(METAL2, res_end[name] - 0.145, y - 0.3, res_end[name] + 0.145, y + 0.3)

# Rails across the block, joined by Metal2 trunks at its left edge; substrate and well taps every 6 um.
X_RIGHT = max(res_end.values()) + 1.0
VSS_RAILS = (0.0, y2, y3, y4)
VDD_RAILS = (H_FF, y3 + div_side.vdd_y)
for y in VSS_RAILS:
    sheet.box(METAL1, -2.4, y - 0.4, X_RIGHT, y + 0.4)
    sheet.via(-1.7, y, "Metal1", "Metal2", 2, 2)
    for k in range(int(X_RIGHT // 6) + 1):
        sheet.place(sheet.pcell("ptap1"), 6.0 * k - 0.39, y - 0.39)
for y in VDD_RAILS:
    sheet.box(METAL1, -2.0, y - 0.5, div_side.x_end, y + 0.5)
    sheet.via(-0.5, y, "Metal1", "Metal2", 2, 2)
    for k in range(int((div_side.x_end - 3.0) // 6) + 1):
        sheet.place(sheet.pcell("ntap1", w="1u", l="1u"), 6.0 * k + 0.5, y - 0.5)
sheet.box(METAL1, -2.0, CAP_RAIL - 0.5, 14.1, CAP_RAIL + 0.5)
sheet.via(-0.5, CAP_RAIL, "Metal1", "Metal2", 2, 2)
for k in range(3):
    sheet.place(sheet.pcell("ntap1", w="1u", l="1u"), 1.0 + 5.0 * k, CAP_RAIL - 0.5)
sheet.box(METAL2, -2.1, -0.4, -1.3, y4 + 0.4)
sheet.box(METAL2, -0.9, H_FF - 0.5, -0.1, VDD_RAILS[1] + 0.5)

# Ports and probed nets, labelled on their tracks in the top cell.
for strip, nets in ((ref_side, "ref sel_r up upb mclk qr ur rbr r0 r0b refb xm"),
                    (div_side, "div sel_d dn dnb rck qd dr rbd xa xab xk")):
    for net in nets.split():
        lo, hi = strip.spans[net]
        sheet.label("Metal2", net, (lo + hi) / 2, strip.gy(strip.y_of(net)))
for prefix, (y0, sign) in zip(("r_", "d_"), FF_AT):
    for net in "net1 clkneg clkpos c3 c4 ckdb".split():
        lo, hi = flop.spans[net]
        sheet.label("Metal2", prefix + net, FF_X + (lo + hi) / 2, y0 + sign * flop.y_of(net))
sheet.label("Metal1", "vss", -1.0, 0.0)
sheet.label("Metal1", "vdd", -1.0, H_FF)

sheet.write(os.path.join(ROOT, "build", "gds", "pfd_sr.gds"))
