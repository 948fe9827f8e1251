"""Operating point of the whole transistor loop deck (RV4): a legal logic state by .nodeset, and the
divide-by-two's start kick.

At DC the self-biased inverters of cml2cmos hold ck at their own trip point (about vdd/2), so the TSPC
stages of the divider (tspc23, mmd_ext) are half on, and each flop B is a loop of three inverting stages;
the detector's flops, the retime flops and the pump's replica amplifier are high-gain loops of their own.
From the default start (all nodes 0) gmin and source stepping find that point at tt only. The nodesets
below are a starting guess in one legal state: ngspice holds them until a first solution has converged,
then releases them and converges again, so the bias, the pump and the filter keep their own DC solution
(unlike .ic or uic), and a deck's .ic on the filter's and pump's capacitor nodes (held through the
operating point, released at t = 0) still applies. Each group below was needed at ss_hot or ff_cold
except the bias's and the retime's, which make the start independent of the start-up and of leakage.

nodeset(inst, vdd) -> the .nodeset lines, kicks(inst, vdd) -> the divide-by-two's kick, for a deck that
instantiates cells/lo_synth.sp as `inst` with top-level nets named as in benches/loop.py (fdiv, mclk, vcp).
The detector, retime and divider state at DC: ref low, fdiv low (mo1 high), rck low, the MASH word 0.
"""

# The detector's flop pfd_ff in reset with its clock low: latch node high, its clock chain settled.
PFD_FF_RESET = {"net1": 1, "clkneg": 1, "clkpos": 0, "c3": 1, "c4": 0, "ckdb": 1}


def _lines(pairs):
    """.nodeset lines, six nodes a line."""
    out = []
    for i in range(0, len(pairs), 6):
        head = ".nodeset" if i == 0 else "+"
        out.append(head + " " + " ".join(f"v({n})={v:.4g}" for n, v in pairs[i:i + 6]))
    return "\n".join(out) + "\n"


def nodeset(inst: str = "xsyn", vdd: float = 1.2) -> str:
    x = inst
    hi, lo, mid = vdd, 0.0, vdd / 2
    s = []
    # bias: the beta multiplier has a second solution with no current; start it in its working one
    # (nbias one NMOS VGS at I_unit: 0.45, 0.49, 0.55 V at ff_cold, tt, ss_hot; pbias one PMOS VSG below
    # vdd; the start-up node x pulled low by MS2), whose mirrors set every tail in the deck
    s += [(f"{x}.nbias", 0.5), (f"{x}.pbias", vdd - 0.7), (f"{x}.xbias.x", lo)]
    # oscillator: the tank sits at vdd through the coil's centre tap (a few mV below it); from 0 V its pair and
    # tail start off, and the tail node hangs on nothing until the tank rises (ff_cold fell back to gmin
    # stepping without this)
    s += [("tank_p", vdd), ("tank_n", vdd)]
    # cml2cmos: each self-biased inverter sits at its trip point, and ck's inverter (same n/p ratio) with it
    s += [(f"{x}.xc2c.{n}", mid) for n in ("g_p", "b_n", "g_n", "b_p", "ckd")] + [(f"{x}.ck", mid)]
    # mmd: with ck at mid every clocked device is half on. Flop B of each 2/3 cell (a1 -> b1 -> ck_out, three
    # inverting stages in a loop) and of the third stage have one solution, near mid (0.55 to 0.92 V): start
    # there, not at a rail the loop cannot hold
    for c in ("xc1", "xc2"):
        s += [(f"{x}.xmmd.{c}.a1", mid), (f"{x}.xmmd.{c}.b1", mid)]
    s += [(f"{x}.xmmd.c2", mid), (f"{x}.xmmd.c3", mid)]
    s += [(f"{x}.xmmd.xe.a1", mid), (f"{x}.xmmd.xe.b1", mid), (f"{x}.xmmd.xe.b3", mid)]
    # the mod chain's end-of-cycle state and the retiming flop: mmd_ic
    # word latches open onto the retimed word (0 at DC); p3b = NOT p3l
    s += [(f"{x}.xmmd.p1l", lo), (f"{x}.xmmd.xe.p2l", lo), (f"{x}.xmmd.xe.p3l", lo), (f"{x}.xmmd.xe.p3b", hi)]
    # retime: fdiv low -> the replica node xk high -> rck low: stage 1 transparent (n1 = NOT d = 1 for d = 0),
    # n2 precharged high, qb held (dynamic while rck is low: only leakage defines it, and the operating point
    # leaves it at 0.9 to 1.0 V) in the state that d = 0 leaves after an edge, qb = 1, q = 0
    for b in range(4):
        f = f"{x}.xret.xb{b}"
        s += [(f"{f}.n1", hi), (f"{f}.n2", hi), (f"{f}.qb", hi), (f"{x}.p{b}", lo)]
    s += [(f"{x}.xpfd.xk", hi), (f"{x}.rck", lo)]
    # detector: refb = NOT ref high, its replica xm low, mclk high (the flops and their resets: mmd_ic)
    s += [(f"{x}.xpfd.refb", hi), (f"{x}.xpfd.xm", lo), ("mclk", hi)]
    # pump: its replica amplifier (vpg sets the up source so that the static copies balance at vrep) and the
    # holder (vdum on vcp) are high-gain loops; start them balanced: vrep, vz, vdum, vo and vcpf at vcp's preset
    # level (about mid), vpg and the holder's output gate one PMOS VSG (about 0.45 V) below vdd
    s += [(f"{x}.xcp.{n}", mid) for n in ("vrep", "vz", "vdum", "vo", "vcpf")] + [("vcp", mid)]
    s += [(f"{x}.xcp.{n}", vdd - 0.45) for n in ("vpg", "hg", "hz")]
    return _lines(s)


def mmd_ic(inst: str = "xsyn", vdd: float = 1.2) -> str:
    """The mod chain in its end-of-cycle state mo = 1, which holds with the clocks at mid (mob = 0, the precharged
    b2 = 1, a2 = NAND(mod_in, B) low; mo1 high opens the word latches), and the retiming flop holding fdiv low
    after an edge (fdiv_early = NOT mo1 low, a4 high, b4 evaluated low), as .ic (forced through the
    operating point, free from t = 0), and the detector's flops reset with their clocks low. With fdiv retimed
    on ck, .nodeset alone left ff_cold's operating point without a solution (gmin and source stepping failed);
    the bias and the filter keep their own DC solution."""
    x, hi, lo = inst, vdd, 0.0
    s = []
    for c in ("xc1", "xc2"):
        s += [(f"{x}.xmmd.{c}.mob", lo), (f"{x}.xmmd.{c}.b2", hi), (f"{x}.xmmd.{c}.a2", lo)]
    s += [(f"{x}.xmmd.xe.mob3", lo), (f"{x}.xmmd.xe.b2", hi), (f"{x}.xmmd.xe.a2", lo)]
    s += [(f"{x}.xmmd.mo1", hi), (f"{x}.xmmd.mo2", hi), (f"{x}.xmmd.mo3", hi)]
    s += [(f"{x}.xmmd.xe.fdiv_early", lo), (f"{x}.xmmd.xe.a4", hi), (f"{x}.xmmd.xe.b4", lo),
          (f"{x}.xmmd.xe.fdiv_b", hi), ("fdiv", lo)]
    # the detector's flops reset with their clocks low (net1 high, q and qo low, up = dn = 0), the C-element's
    # r0 low, xa charged to vdd, both resets released: at ff_cold the divider flop's clock chain stopped the
    # operating point with these as nodesets
    s += [(f"{x}.xpfd.{fl}_{n}", v * vdd) for fl in ("r", "d") for n, v in PFD_FF_RESET.items()]
    s += [(f"{x}.xpfd.qr", lo), (f"{x}.xpfd.qd", lo), (f"{x}.xpfd.ur", lo), (f"{x}.xpfd.dr", lo)]
    s += [(f"{x}.up", lo), (f"{x}.dn", lo), (f"{x}.upb", hi), (f"{x}.dnb", hi)]
    s += [(f"{x}.xpfd.rbr", hi), (f"{x}.xpfd.rbd", hi), (f"{x}.xpfd.r0b", hi), (f"{x}.xpfd.r0", lo),
          (f"{x}.xpfd.xa", hi), (f"{x}.xpfd.xab", lo)]
    return _lines(s).replace(".nodeset", ".ic", 1)


def kicks(inst: str = "xsyn", vdd: float = 1.2) -> str:
    """The divide-by-two's balanced state is a solution of the symmetric netlist; a differential clock does
    not leave it. A 10 uA, 0.1 ns kick into one latch output (as ikd2 of benches/lib/tuning_chain.sp) stands in
    for the noise and mismatch that start it on silicon; it comes after the tank's kick (0.1 ns in loop.py).
    ck first crosses vdd/2 at 1.1 ns (ff_cold), 1.5 ns (tt), 3.1 ns (ss_hot). A deck that already carries an
    ikd2 leaves this out (one instance name)."""
    return f"ikd2 0 {inst}.i_p pulse(0 10u 0.3n 20p 20p 100p)\n"
