"""The cocotb harness of lo_ctrl around the model's plant (toplevel lo_ctrl_tb, Icarus).

One reference period a step: at smp (20 ps after the time base's rising edge) the harness reads lo_ctrl's
outputs, advances the plant one period with them (model/plant.py: `Plant.period(ctl) -> obs`), and hands the
tb that period's fdiv edges and lo_count's code for the next reference edge. The register block is driven
bit by bit on sclk. Everything counts periods, never seconds.

The word: the plant takes "the word the logic presents in this period", the one lo_ctrl's MASH registers at
this period's mclk, half a period after the edge the harness runs at. The tb reads it inside mash111
(`run ? ratio : nint`, whose inputs stand from the reference's rising edge to mclk): word_next. While the
reference is stopped mclk stands too, and the plant gets the word that stands on `word`.

Blocks: tests/cases/blocks_{corner}.json when it exists (measured by benches/model.py); until then a
STAND-IN of round numbers (model/standin.py's, and two variants of it for the cold and hot cases below),
reported as such in every test's log and in the logic bench's output.
"""

import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import RisingEdge, Timer

from model.blocks import Blocks, Oscillator
from model.channels import F_REF
from model.plant import Plant

ROOT = Path(__file__).resolve().parents[2]
T_REF = 1 / F_REF
NONE = 0xFFFFFFFF

# register map (doc/registers.md)
A_CTRL, A_FRAC, A_NINT, A_MODE, A_SKEW, A_BAND, A_TRIM, A_WSRCH, A_WTRIM, A_TRIMK, A_SETTLE, A_LOCKTO, \
    A_LOCKW, A_WRETRIM, A_PSETTLE = range(15)
A_STATUS, A_TUNE, A_TBLIDX, A_TBLDAT, A_ID = 0x10, 0x11, 0x12, 0x13, 0x7F
CMD_TUNE, CMD_STOP, CMD_FILL, CMD_CLEAR = 1, 2, 4, 8
STATES = {1: "BIAS", 2: "OSC", 3: "FILL", 4: "IDLE", 5: "SEARCH", 6: "TRIM", 7: "RELEASE", 8: "LOCKWAIT",
          9: "LOCKED", 10: "FAIL"}
S = {v: k for k, v in STATES.items()}
FAILS = ("NO_REF", "NO_OSC", "NO_BAND", "TRIM_RANGE", "LOCK_TIMEOUT", "LOST_LOCK")
TRIM_K_GHZ = 1.76e9           # (20 + code) d, the trim rule's constant (registers' default 6258, rtl/trim.sv)


# ---- blocks -------------------------------------------------------------------------------------------

def standin_corner(corner):
    """STAND-IN blocks (nothing measured): model/standin.py's round numbers at "tt"; for "ff_cold" and
    "ss_hot" the same with the oscillator moved (cold: +1.2 % and 0.8 x the gain; hot: -1.2 % and 1.3 x the
    gain) and the ladder and temperature of the bias figures of design review SR4, so that a table filled cold
    is stale hot."""
    from model.standin import f_standin, standin_blocks
    b = standin_blocks()
    shift, gain, bias = {"tt": (0.0, 1.0, (0.426, 0.600, 0.774, 27.0)),
                         "ff_cold": (0.012, 0.8, (0.472, 0.625, 0.774, -40.0)),
                         "ss_hot": (-0.012, 1.3, (0.382, 0.573, 0.767, 85.0))}[corner]
    vlo, vmid, vhi, temp = bias
    b.bias.vlo, b.bias.vmid, b.bias.vhi, b.bias.temp = vlo, vmid, vhi, temp

    def f(band, v):
        base = f_standin(band, 0.57) * (1 + shift)
        return base + gain * (f_standin(band, v) - f_standin(band, 0.57))

    b.osc = Oscillator(points=[[bd, v, f(bd, v)] for bd in (0, 8, 16, 24, 31)
                               for v in (0.30, 0.45, 0.60, 0.75, 0.91)],
                       c_var=b.osc.c_var, vctrl_min=b.osc.vctrl_min, vctrl_max=b.osc.vctrl_max)
    b.corner = f"standin_{corner}"
    b.runs = {"all": f"STAND-IN ({corner}): tests/cocotb/lo_harness.py standin_corner, nothing measured"}
    return b


def load_blocks(corner):
    """(Blocks, where from): the measured file when it exists, else the stand-in. $LOGIC_BLOCKS, a blocks.json
    (the model bench's own measurement at its corner), stands for "tt"."""
    if corner == "tt" and os.environ.get("LOGIC_BLOCKS"):
        path = Path(os.environ["LOGIC_BLOCKS"])
        return Blocks.load(path), str(path)
    path = ROOT / "tests" / "cases" / f"blocks_{corner}.json"
    if path.exists():
        return Blocks.load(path), str(path.relative_to(ROOT))
    return standin_corner(corner), f"STAND-IN {corner} (tests/cases/blocks_{corner}.json not there yet)"


# ---- the harness --------------------------------------------------------------------------------------

def decode_ctl(c):
    return {"band": c & 31, "icp": (c >> 5) & 127, "hold": (c >> 12) & 1, "sel_r": (c >> 13) & 1,
            "sel_d": (c >> 14) & 1, "preset": (c >> 15) & 3, "vco_en": (c >> 17) & 1,
            "count_en": (c >> 18) & 1, "word": (c >> 19) & 15, "lock": (c >> 23) & 1, "irq": (c >> 24) & 1}


class Harness:
    """lo_ctrl_tb closed around a Plant. Logs per period: n, ctl, f_osc, vctrl, vcp, ref running."""

    def __init__(self, dut, blocks, seed=1, sclk_half_ns=20):
        self.dut = dut
        self.plant = Plant(blocks, seed=seed)
        self.n = 0
        self.log = []                      # (n, ctl dict, obs dict, ref_on)
        self.half = sclk_half_ns
        self._go = 0
        self._task = None
        self.ref_on = True
        self.violations = []               # (n, what): the output rules of doc/interfaces.md broken
        self._since_ref_off = 1 << 30

    async def start(self, reset_periods=8):
        d = self.dut
        d.rst_n.value = 0
        d.ref_en.value = 1
        d.sclk.value = 0
        d.sdi.value = 0
        d.sen.value = 0
        d.g_next.value = 0xAA
        for s in (d.fd0, d.fd1, d.fd2):
            s.value = NONE
        d.go.value = 0
        self._task = cocotb.start_soon(self._loop())
        await self.periods(reset_periods)
        d.rst_n.value = 1

    def stop(self, name=None):
        if self._task is not None:
            self._task.cancel()
            self._task = None
        dump = os.environ.get("LOGIC_DUMP")          # a folder: the period log as .npy, for looking into a case
        if dump and name:
            rows = [(n, c["band"], c["preset"], c["hold"], c["word"], c["lock"], c["icp"], c["count_en"],
                     o["f_osc"], o["vctrl"], o["vcp"], np.nan if o["phase_err"] is None else o["phase_err"],
                     len(o["fdiv"]), int(r)) for n, c, o, r in self.log]
            np.save(Path(dump) / f"{name}.npy", np.array(rows))

    async def _loop(self):
        d = self.dut
        while True:
            await RisingEdge(d.smp)
            ctl = decode_ctl(int(d.ctl.value))
            pc = dict(ctl, ref=int(self.ref_on))             # ref 0: no reference edge this period
            if self.ref_on:
                pc["word"] = int(d.word_next.value)
            obs = self.plant.period(pc)
            fd = [int(round(t * 1e12)) for t in obs["fdiv"]][:3]
            fd += [NONE] * (3 - len(fd))
            d.fd0.value, d.fd1.value, d.fd2.value = fd
            d.g_next.value = int(obs["g"])
            self._go ^= 1
            d.go.value = self._go
            self.log.append((self.n, ctl, obs, self.ref_on))
            self._check(ctl)
            self.n += 1

    def _check(self, c):
        """doc/interfaces.md: hold is asserted whenever a preset is active; the skew select is (0,0) while the
        pump holds (not checked while the reference is away, or for 64 periods after it returns: refmon forces
        hold over a skew that stands)."""
        self._since_ref_off = 0 if not self.ref_on else self._since_ref_off + 1
        if c["preset"] != 0 and not c["hold"]:
            self.violations.append((self.n, "preset without hold"))
        if c["hold"] and (c["sel_r"] or c["sel_d"]) and self._since_ref_off > 64:
            self.violations.append((self.n, "skew set while the pump holds"))

    async def periods(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.smp)

    def ctl(self):
        return decode_ctl(int(self.dut.ctl.value))

    async def until(self, cond, max_periods, step=16):
        """Run until cond() holds (checked every `step` periods); True if it did within max_periods."""
        done = 0
        while done < max_periods:
            if cond():
                return True
            await self.periods(step)
            done += step
        return cond()

    def set_ref(self, on):
        self.dut.ref_en.value = int(on)
        self.ref_on = bool(on)

    # ---- serial port ----
    async def xfer(self, read, addr, data=0):
        d, h = self.dut, self.half
        frame = (int(read) << 31) | ((addr & 0x7F) << 24) | (data & 0xFFFFFF)
        d.sen.value = 1
        rd = 0
        for i in range(31, -1, -1):
            d.sdi.value = (frame >> i) & 1
            await Timer(h, unit="ns")
            if i < 24:
                rd = (rd << 1) | int(d.sdo.value)
            d.sclk.value = 1
            await Timer(h, unit="ns")
            d.sclk.value = 0
        await Timer(h, unit="ns")
        d.sen.value = 0
        d.sdi.value = 0
        await Timer(h, unit="ns")
        return rd

    async def write(self, addr, data):
        await self.xfer(False, addr, data)

    async def read(self, addr):
        return await self.xfer(True, addr)

    async def status(self):
        s = await self.read(A_STATUS)
        return {"state": STATES.get(s & 15, str(s & 15)), "lock": (s >> 4) & 1, "no_ref": (s >> 5) & 1,
                "filled": (s >> 6) & 1, "fails": [FAILS[i] for i in range(6) if (s >> (7 + i)) & 1],
                "reg_err": (s >> 13) & 7, "active": (s >> 16) & 1, "frac_err": (s >> 17) & 1, "raw": s}

    async def tune_status(self):
        t = await self.read(A_TUNE)
        return {"band": t & 31, "icp": (t >> 5) & 127, "sel_d": (t >> 12) & 1, "sel_r": (t >> 13) & 1,
                "trim_flag": (t >> 14) & 1, "near_edge": (t >> 15) & 1}

    async def table(self):
        out = []
        for b in range(32):
            await self.write(A_TBLIDX, b)
            out.append(await self.read(A_TBLDAT))
        return out

    def state(self):
        """The sequencer's state, read inside the DUT (for waiting only; checks read STATUS on sclk)."""
        return int(self.dut.dut.u_seq.st.value)

    # ---- what the log says ----
    # The LO's mean frequency is read from the divider's phase: e = t_div - t_ref of each period's pair (the
    # plant's phase_err); over a window of span + block periods the LO's error is -(de/dt), the slope of the
    # least-squares line through the window's e (periods without a pair left out). The MASH's phase excursion
    # (up to 1.4 ns) is the estimate's noise: a line through all 160 samples reads it about 1.6 x lower than
    # the difference of 32-period means at the window's two ends did (a steady lock at ff_cold, LU: those
    # means wandered +-25 ps, up to 62 ppm over 128 periods, against 37 ppm for the line; doc/failures.md).
    # The plant's f_osc at a period's end is not the mean: the pump's pulses early in the period leave vctrl at
    # its end below its mean (about -240 ppm at the stand-in's tt lock).
    def freq_err_ppm(self, n_start, span=128, block=32):
        """[(n at the window's end, LO error ppm)] for every window of span + block periods from n_start on."""
        e = np.array([np.nan if o["phase_err"] is None else o["phase_err"]
                      for n, _, o, _ in self.log if n >= n_start])
        w = span + block
        if e.size < w:
            return []
        ok = np.isfinite(e)
        t = np.arange(e.size, dtype=float)
        ez = np.where(ok, e, 0.0)

        def csum(x):
            return np.concatenate([[0.0], np.cumsum(x)])

        c1, ct, ctt, ce, cte = (csum(x) for x in (ok.astype(float), t * ok, t * t * ok, ez, t * ez))
        k = np.arange(w, e.size + 1)
        n, st, stt, se, ste = ((c[k] - c[k - w]) for c in (c1, ct, ctt, ce, cte))
        with np.errstate(invalid="ignore", divide="ignore"):
            slope = (n * ste - st * se) / (n * stt - st * st)          # s per period
        err = -slope / T_REF * 1e6
        return list(zip((n_start + k - 1).tolist(), err.tolist()))

    def lock_time_periods(self, n_start, tol_ppm=50.0, span=128, block=32):
        """Periods from n_start to the end of the first window after which every window's LO error is within
        tol_ppm to the log's end; None if the last window is still outside."""
        fe = self.freq_err_ppm(n_start, span, block)
        if not fe:
            return None
        bad = [n for n, x in fe if not abs(x) <= tol_ppm]
        if not bad:
            return fe[0][0] - n_start
        if bad[-1] == fe[-1][0]:
            return None
        return bad[-1] + 1 - n_start

    def last_err_ppm(self, span=256, block=32):
        """The LO's error over the log's last span + block periods."""
        fe = self.freq_err_ppm(self.log[-(span + block)][0], span, block)
        return fe[-1][1] if fe else float("nan")
