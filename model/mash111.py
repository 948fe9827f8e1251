"""Bit-exact twin of rtl/mash111.sv: 24-bit MASH 1-1-1 with a fixed LSB dither.

Three accumulators of ACC_BITS = 25 bits (one bit below the 24-bit fraction F). The first adds the
odd input x = 2 F + 1 (the fixed LSB dither), each later one adds the previous one's new sum:

    acc1[n] = (acc1[n-1] + x)       mod 2^25,   c1[n] = carry
    acc2[n] = (acc2[n-1] + acc1[n]) mod 2^25,   c2[n] = carry
    acc3[n] = (acc3[n-1] + acc2[n]) mod 2^25,   c3[n] = carry
    y[n]    = c1[n] + (c2[n] - c2[n-1]) + (c3[n] - 2 c3[n-1] + c3[n-2])      in -3..+4
    word[n] = nint + y[n]

so y = x / 2^25 - (1 - z^-1)^3 acc3 / 2^25, and mean(y) = (F + 1/2) / 2^24: the dither's fixed
offset is half a fraction LSB (+4.3 Hz at the LO).

Cycle n = 0 is the first rising mclk after reset is released (or after frac_en rises): the RTL's
word register shows word[n] from that edge to the next; before it, the word is 10 (reset value).
"""

import numpy as np

FRAC_BITS = 24
ACC_BITS = FRAC_BITS + 1          # one dither bit below the fraction
MOD = 1 << ACC_BITS
FRAC_MAX = int(0.42 * (1 << FRAC_BITS))   # 7046430: floor(0.42 x 2^24), the largest accepted F
NINT = 10
RATIO_MIN, RATIO_MAX = 7, 14
Y_MIN, Y_MAX = -3, 4


def check_fraction(frac):
    """Return F as an int, or raise ValueError for a fraction outside 0 to 0.42 (of 2^24)."""
    if isinstance(frac, (bool, np.bool_)) or not isinstance(frac, (int, np.integer)):
        raise ValueError(f"fraction must be an integer F (N = 10 + F / 2^24), got {frac!r}")
    frac = int(frac)
    if not 0 <= frac <= FRAC_MAX:
        raise ValueError(
            f"fraction F = {frac} ({frac / 2**FRAC_BITS:.6f}) is outside 0 to 0.42: "
            f"F must lie in 0..{FRAC_MAX} (0.42 x 2^24)")
    return frac


def refused(frac, nint=NINT, frac_en=True):
    """The RTL's frac_err: True where the setting is refused (the word then holds nint)."""
    if frac_en:
        return not (0 <= frac <= FRAC_MAX) or nint + Y_MIN < RATIO_MIN or nint + Y_MAX > RATIO_MAX
    return not RATIO_MIN <= nint <= RATIO_MAX


def mash_y(frac, n_cycles):
    """MASH 1-1-1 output y[0..n_cycles-1] (int8, -3..+4) for the 24-bit fraction F, from reset."""
    frac = check_fraction(frac)
    x = 2 * frac + 1                          # fixed LSB dither
    y = np.empty(n_cycles, dtype=np.int8)
    acc1 = acc2 = acc3 = 0
    c2_1 = c3_1 = c3_2 = 0                    # c2[n-1], c3[n-1], c3[n-2]
    for n in range(n_cycles):
        acc1 += x
        c1, acc1 = acc1 >> ACC_BITS, acc1 & (MOD - 1)
        acc2 += acc1
        c2, acc2 = acc2 >> ACC_BITS, acc2 & (MOD - 1)
        acc3 += acc2
        c3, acc3 = acc3 >> ACC_BITS, acc3 & (MOD - 1)
        y[n] = c1 + (c2 - c2_1) + (c3 - 2 * c3_1 + c3_2)
        c2_1, c3_2, c3_1 = c2, c3_1, c3
    return y


def mash_words(frac, n_cycles, nint=NINT, frac_en=True):
    """Divider words word[0..n_cycles-1] = nint + y, as the RTL's `word` after each mclk rising.

    Integer mode (frac_en False): every word is nint. A fraction outside 0..0.42 raises ValueError;
    the RTL instead flags frac_err and holds nint (see refused()).
    """
    if not frac_en:
        if refused(0, nint, False):
            raise ValueError(f"integer ratio {nint} is outside {RATIO_MIN}..{RATIO_MAX}")
        return np.full(n_cycles, nint, dtype=np.int8)
    frac = check_fraction(frac)
    if refused(frac, nint, True):
        raise ValueError(f"nint = {nint}: nint - 3 .. nint + 4 leaves the ratios "
                         f"{RATIO_MIN}..{RATIO_MAX}; fractional mode needs nint = {NINT}")
    return (nint + mash_y(frac, n_cycles)).astype(np.int8)


def mean_ratio(frac, nint=NINT):
    """Long-run mean of the word: nint + (F + 1/2) / 2^24 (the dither's half-LSB included)."""
    return nint + (check_fraction(frac) + 0.5) / 2**FRAC_BITS
