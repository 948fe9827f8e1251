"""cocotb tests of rtl/mash111.sv against its twin model/mash111.py (toplevel: mash111_tb).

Run by tests/test_mash111.py through cocotb's Python runner (Icarus). Counts, not times:
MASH_CYCLES cycles compared word for word at each channel, MASH_MEAN_CYCLES cycles for the mean.
"""

import os

import numpy as np

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from model import mash111 as twin
from model.channels import channel

T_MCLK_PS = 6944                     # 144 MHz, as mash111_tb's T_MCLK
CHANNELS = os.environ.get("MASH_CHANNELS", "LA LK LW LF LR").split()
N_CYCLES = int(os.environ.get("MASH_CYCLES", "10000"))
N_MEAN = int(os.environ.get("MASH_MEAN_CYCLES", str(1 << 21)))


async def start(dut, frac, nint=10, frac_en=1):
    """Settings applied, reset released just after a falling edge (the harness makes mclk)."""
    dut.count_en.value = 0
    dut.frac.value = frac
    dut.nint.value = nint
    dut.frac_en.value = frac_en
    dut.rst_n.value = 0
    await ClockCycles(dut.mclk, 3)
    await FallingEdge(dut.mclk)
    dut.rst_n.value = 1


async def read_words(dut, n):
    """The word after each of the next n rising edges, sampled on the falling edge."""
    words = np.empty(n, dtype=np.int8)
    for i in range(n):
        await FallingEdge(dut.mclk)
        words[i] = int(dut.word.value)
    return words


@cocotb.test()
async def channels_bit_exact(dut):
    """RTL and twin agree word for word over N_CYCLES at each channel; y in -3..+4; mean bounded."""
    for name in CHANNELS:
        ch = channel(name)
        await start(dut, ch.frac)
        rtl = await read_words(dut, N_CYCLES)
        ref = twin.mash_words(ch.frac, N_CYCLES)
        bad = np.flatnonzero(rtl != ref)
        assert bad.size == 0, (f"{name}: {bad.size} words differ, first at cycle {bad[0]}: "
                               f"RTL {rtl[bad[0]]}, twin {ref[bad[0]]}")
        assert rtl.min() >= 7 and rtl.max() <= 14, f"{name}: word outside 7..14"
        assert int(dut.frac_err.value) == 0
        # the running phase error of a MASH 1-1-1 stays within a few divider periods
        phase = np.cumsum(rtl - 10.0) - np.arange(1, N_CYCLES + 1) * (ch.frac + 0.5) / 2**24
        mean = rtl.mean()
        dut._log.info("%s F=%d: %d words equal, y %d..%d, mean %.9f (N %.9f), "
                      "phase error %.3f..%.3f", name, ch.frac, N_CYCLES, rtl.min() - 10,
                      rtl.max() - 10, mean, ch.n_programmed, phase.min(), phase.max())
        assert np.abs(phase).max() < 4, f"{name}: accumulated phase error beyond 4 periods"


@cocotb.test()
async def long_mean(dut):
    """Mean ratio over N_MEAN cycles from reset within 1e-6 of N + F / 2^24 at LA, LK, LW.

    Counted from reset, sum(y) over M cycles = M (F + 1/2) / 2^24 + B with B in (-2, 2]
    (-acc1/2^25, c2, and c3[M-1] - c3[M-2]), so the mean is off by 2^-25 + 2 / M at most:
    9.8e-7 at M = 2^21. The count runs in the harness; Python reads it once.
    """
    for name in CHANNELS[:3]:
        ch = channel(name)
        await start(dut, ch.frac)
        dut.count_en.value = 1             # with the reset release: word[0] is the first counted
        await Timer(N_MEAN * T_MCLK_PS, unit="ps")
        await RisingEdge(dut.mclk)
        cycles = int(dut.cycles.value)
        mean = int(dut.word_sum.value) / cycles
        err = mean - ch.n_programmed
        dut._log.info("%s: mean ratio %.10f over %d cycles, error %.3e against N + F/2^24 %.10f "
                      "(bound %.2e)", name, mean, cycles, err, ch.n_programmed, 2**-25 + 2 / cycles)
        assert cycles >= N_MEAN
        assert abs(err) < 1e-6, f"{name}: mean ratio error {err:.3e}"


@cocotb.test()
async def integer_mode(dut):
    """frac_en = 0: word = nint for every ratio 7..14, no flag; then a fractional start = reset."""
    for nint in range(7, 15):
        await start(dut, channel("LK").frac, nint=nint, frac_en=0)
        words = await read_words(dut, 64)
        assert np.all(words == nint), f"integer mode nint={nint}: words {set(words.tolist())}"
        assert int(dut.frac_err.value) == 0
    # from integer mode (MASH held) into fractional mode: the same sequence as from reset
    ch = channel("LW")
    await start(dut, ch.frac, nint=10, frac_en=0)
    await read_words(dut, 37)
    dut.frac_en.value = 1
    rtl = await read_words(dut, 2000)
    assert np.array_equal(rtl, twin.mash_words(ch.frac, 2000)), "start from integer mode differs"


@cocotb.test()
async def refused_settings(dut):
    """frac_err for a fraction above 0.42 or a ratio leaving 7..14; the word then holds nint."""
    cases = [  # (frac, nint, frac_en, refused)
        (twin.FRAC_MAX, 10, 1, False),
        (twin.FRAC_MAX + 1, 10, 1, True),
        ((1 << 24) - 1, 10, 1, True),
        (channel("LK").frac, 11, 1, True),     # 11 + 4 = 15
        (channel("LK").frac, 9, 1, True),      # 9 - 3 = 6
        ((1 << 24) - 1, 12, 0, False),          # integer mode ignores the fraction
        (0, 6, 0, True),
        (0, 15, 0, True),
    ]
    for frac, nint, frac_en, expect in cases:
        assert twin.refused(frac, nint, bool(frac_en)) == expect
        await start(dut, frac, nint=nint, frac_en=frac_en)
        words = await read_words(dut, 64)
        err = int(dut.frac_err.value)
        assert err == int(expect), f"frac={frac} nint={nint} frac_en={frac_en}: frac_err={err}"
        if expect:
            assert np.all(words == nint), f"refused setting: words {set(words.tolist())}, not {nint}"
    # a refused fraction set while running: flagged and the word back to nint at the next edge
    await start(dut, channel("LA").frac)
    await read_words(dut, 100)
    dut.frac.value = twin.FRAC_MAX + 1000
    words = await read_words(dut, 8)
    assert int(dut.frac_err.value) == 1 and np.all(words == 10)
