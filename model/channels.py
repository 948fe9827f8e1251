"""L-band channel table and its divider settings.

Channels LA..LW of the Eureka-147 L-band frequency table (ETSI DAB standard, frequency table):
f_LO = 1452.960 MHz + k x 1.712 MHz, k = 0..22. With the 144 MHz reference the divider ratio is
N = f_LO / 144 MHz = N_int + F / 2^24, N_int = 10, F = round((N - 10) x 2^24), 0.090 to 0.352.
"""

import sys
from dataclasses import dataclass

from .mash111 import FRAC_BITS, NINT, check_fraction

F_REF = 144e6                 # Hz
F_FIRST = 1452.960e6          # Hz, LA
SPACING = 1.712e6             # Hz
NAMES = tuple("L" + chr(ord("A") + k) for k in range(23))      # LA .. LW


@dataclass(frozen=True)
class Channel:
    name: str
    k: int
    f_lo: float               # Hz
    n: float                  # f_LO / f_ref
    nint: int
    frac: int                 # F, 24 bits

    @property
    def n_programmed(self):
        """nint + F / 2^24, the ratio the word F asks for."""
        return self.nint + self.frac / 2**FRAC_BITS


def channel_by_index(k):
    f_lo = F_FIRST + k * SPACING
    n = f_lo / F_REF
    frac = check_fraction(round((n - NINT) * 2**FRAC_BITS))
    return Channel(NAMES[k], k, f_lo, n, NINT, frac)


CHANNELS = tuple(channel_by_index(k) for k in range(len(NAMES)))
_BY_NAME = {c.name: c for c in CHANNELS}


def channel(name):
    """The channel called `name` (LA..LW, any case); KeyError listing the valid names otherwise."""
    try:
        return _BY_NAME[str(name).strip().upper()]
    except KeyError:
        raise KeyError(f"unknown L-band channel {name!r}; valid names: {', '.join(NAMES)}") from None


def main(argv):
    """`python3 -m model.channels NAME`: print the channel's settings, or stop with the valid names."""
    if len(argv) != 1:
        print("usage: python3 -m model.channels NAME  (NAME one of " + ", ".join(NAMES) + ")", file=sys.stderr)
        return 2
    try:
        ch = channel(argv[0])
    except KeyError as err:
        print(f"error: {err.args[0]}", file=sys.stderr)
        return 2
    print(f"channel {ch.name}: f_LO = {ch.f_lo / 1e6:.3f} MHz, N = {ch.n:.6f}, N_int = {ch.nint}, F = {ch.frac}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
