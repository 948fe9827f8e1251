# lo_ctrl: the serial register map

The register block of lo_ctrl (`rtl/regs.sv`) runs on `sclk` alone, so status reads work with no reference
(design review, DR9). The sequence the registers drive is in "Modes and sequence" of the lo_synth
architecture and in `rtl/seq.sv`.

## Frame

`sen` high for exactly 32 rising edges of `sclk`, most significant bit first, `sdi` sampled on the rising edge:

| bits | field |
|---|---|
| 31 | R: 1 read, 0 write |
| 30..24 | address |
| 23..0 | data (a write's value; ignored on a read) |

A read shifts the register's 24 bits out on `sdo`, which changes just after rising edges 8 to 31: the host
samples bit 23 - n just before rising edge 9 + n (so `sclk` low phases carry the data). A write takes effect on the
32nd rising edge. A frame cut short (`sen` low before the 32nd edge) does nothing; `sen` low or `rst_n` low
clears the bit count. `sdo` is low outside a read. The cocotb harness runs `sclk` at 25 MHz.

## Refusals

Every write is checked against its field's range and against the other settings. A refused write changes
nothing, and its code stands in STATUS.reg_err until a CLEAR command:

| reg_err | meaning |
|---|---|
| 0 | none |
| 1 | unknown address |
| 2 | value out of the field's range (bits beyond the field count) |
| 3 | conflicts with another setting: a ratio other than 10 in fractional mode (10 + (-3..+4) must stay in 7..14), or fractional mode with the ratio not 10 |
| 4 | read-only register |
| 5 | CTRL: not exactly one command bit |

## Registers

Settings take effect at the next TUNE (the sequencer copies the channel, skew, overrides at the tune's start);
the windows are read as they stand and are changed while the logic is idle. Reset values in the last column.

| addr | name | bits | range | meaning | reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 3..0 | one bit set | write only: 1 TUNE (tune to the channel; from any state but the power-up's), 2 STOP (hold at vmid, IDLE), 4 FILL (fill the trim table again), 8 CLEAR (failure bits, the lock event and reg_err) | - |
| 0x01 | FRAC | 23..0 | 0 .. 7046430 (0.42 x 2^24) | F of N = NINT + F / 2^24 | 0 |
| 0x02 | NINT | 3..0 | 7..14; 10 in fractional mode | the integer ratio | 10 |
| 0x03 | MODE | 0 | 0, 1 | 1 fractional (the MASH runs from the release), 0 integer (word = NINT; FRAC kept, not used) | 1 |
| 0x04 | SKEW | 2..0 | 0..4 | 4: automatic (DR8, below); 0..3: {sel_r, sel_d}, set at the lock detector's first good window after the release (the loop acquires at (0,0)) | 4 |
| 0x05 | BAND | 5..0 | 0..63 | bit 5 override on, bits 4..0 the band (no search; NO_BAND if the channel lies outside it) | 0 |
| 0x06 | TRIM | 7..0 | 0..255 | bit 7 override on, bits 6..0 the pump code (no TRIM_RANGE) | 0 |
| 0x07 | WSEARCH | 3..0 | 4..9 | the search's window, 2^k reference periods | 6 (0.44 us) |
| 0x08 | WTRIM | 3..0 | 6..11 | the table fill's window, 2^k periods | 9 (3.6 us) |
| 0x09 | TRIMK | 15..0 | 256..65535 | the trim rule's constant (below, "The trim"): (20 + code) x d = TRIMK over 1024 periods, d the LO count's change from vlo to vhi, or twice its change from vmid to the nearer end for a lock point in an outer quarter of the ladder | 6258 (1.76 GHz) |
| 0x0A | SETTLE | 7..0 | 8..255 | reference periods after a band change before a count (half of it between the search's bands; the lock detector's first window; a tune's vmid window, which follows the search at vmid): the oscillator's band switch settles briefly | 32 (0.22 us) |
| 0x0B | LOCKTO | 7..0 | 2..255 | lock timeout, x 64 reference periods after the release | 32 (14.2 us) |
| 0x0C | LOCKW | 7..0 | bits 3..0: 5..10; bits 7..4: 1..15 | the lock detector's window 2^k and its tolerance in counts | 0x37 (128, 3) |
| 0x0D | WRETRIM | 3..0 | 6..11 | a tune's count again of its band, 2^k periods a level (two levels: vlo and vhi, or vmid and one end) | 8 (1.8 us a level) |
| 0x0E | PSETTLE | 7..0 | 8..255 | reference periods after a preset change before a count: each trim window at vlo or vhi (in the fill they cover the band's change too), the release when its preset is not the trim's last (vhi, or the end an outer quarter's tune counted); a search waits half of it (at least SETTLE) before its first window. C1's node (80 pF) settles through the ladder and the preset switches, r_preset 1.1 to 2.0 kOhm over the corners (tau 0.16 us at ss_hot): the reset value is 5.5 tau at ss_hot, where a full vlo-to-vhi step leaves 5 to 6 mV at c1 and 9 to 10 mV at vctrl, a mean under 1 mV over the trim's 256-period window (0.25 % of the span against the trim's 3 %) | 128 (0.89 us) |
| 0x10 | STATUS | 17..0 | read only | below | - |
| 0x11 | TUNE | 15..0 | read only | 4..0 band, 11..5 pump code, 12 sel_d, 13 sel_r, 14 the code was out of range, 15 the lock point lies within a quarter of the band's range of an edge, by the tune's own counts (DR12; the nearest band could do no better, so not a failure) | - |
| 0x12 | TBLIDX | 4..0 | 0..31 | the trim table's entry TBLDAT reads | 0 |
| 0x13 | TBLDAT | 7..0 | read only | 6..0 the entry's code (the whole ladder's, from the fill or from the band's last tune that counted vlo and vhi), 7 out of range | - |
| 0x7F | ID | 23..0 | read only | 0x105A02 | - |

STATUS:

| bits | field |
|---|---|
| 3..0 | state: 1 BIAS, 2 OSC, 3 FILL, 4 IDLE, 5 SEARCH, 6 TRIM, 7 RELEASE, 8 LOCKWAIT, 9 LOCKED, 10 FAIL |
| 4 | lock |
| 5 | no reference now (refmon, read with no reference) |
| 6 | trim table filled |
| 12..7 | failures, sticky until CLEAR: 7 NO_REF, 8 NO_OSC, 9 NO_BAND, 10 TRIM_RANGE, 11 LOCK_TIMEOUT, 12 LOST_LOCK |
| 15..13 | reg_err |
| 16 | a tune is active (SEARCH to LOCKED) |
| 17 | the MASH refused its setting (never, the registers refuse first) |

The reference domain's fields reach STATUS through two `sclk` flops: a field that moves during a read may read
either side of its change.

## The trim

Design review DR3, and `rtl/trim.sv`, `rtl/seq.sv`; the model's twin is `trim_setting` in `model/linear.py`.
The bandwidth goes as Icp R1 Kvco, and vhi - vlo = I_unit R_ladder in the rppd of R1, so the code that holds
(20 + code) d constant, d the LO's change over the ladder, holds the bandwidth free of Kvco, I_unit and rppd
spread. The MOS varactors' gain is not flat across the window (at ff_cold it reads about 85 MHz/V at the
window's lower quarter against 129 near vmid in band 0; at ss_hot it falls from the bottom of the window to
the top), so:

- the power-up fill counts every band at vlo and vhi (2^WTRIM periods each) and writes the whole ladder's code;
- as the band search ends, the sequencer reads where the lock point lies from the chosen band's count at vmid
  and its entry, whose code stands for the ladder's range in counts (K / (20 + code)): in an outer quarter
  when 4 |C_target - C(vmid)| (20 + code) > K over the search's window;
- a tune whose lock point lies in the ladder's inner half counts vlo and vhi again (2^WRETRIM periods each),
  d = C(vhi) - C(vlo), and rewrites the entry; one in an outer quarter counts vmid and the end on its side,
  d = 2 |C(end) - C(vmid)| (the gain of the half that holds it), and leaves the entry;
- code = round(K / d) - 20, K = TRIMK scaled to the window; outside 0..127 the code is flagged (TRIM_RANGE).

The trim's counts are lambda counts (`rtl/lowin.sv`): the LO's count sampled each reference period, the sum of
the window's second half less its first half, read with four fractional bits. A half ladder is 11 to 15 LO
cycles over 2^8 periods, so a whole count (off by up to one) would move the code by 7 to 9 %; the lambda count
reads within 0.15 of a count at most LO frequencies, but by a count or more within about f_ref / 2^8 of 1440,
1488 or 1512 MHz (multiples of f_ref / q for small q, where the sampled phase hardly moves).

A retry on the neighbour band (the search picked a band whose counts do not hold the channel) counts vlo and
vhi. The tune's two windows, with the vmid window waiting SETTLE only after the search, take no longer than
the first rule's; the division takes 8 periods (the quotient's low bits: 256 or more is out of range anyway).

## The named failures

| failure | when | then |
|---|---|---|
| NO_REF | refmon counted 10 fdiv edges with no change of the reference's divide-by-four | hold at once, lock low, irq; the sequencer stands still and, when the reference is back, starts its phase again (the start-up from OSC, a tune from SEARCH) |
| NO_OSC | a count window counted fewer LO cycles than reference periods | FAIL, hold at vmid |
| NO_BAND | the channel's count lies outside the chosen band's vlo..vhi counts and its neighbour's on that side | FAIL |
| TRIM_RANGE | the band's code of the trim rule falls outside 0..127 | FAIL (a TRIM override tunes anyway) |
| LOCK_TIMEOUT | no lock LOCKTO x 64 periods after the release | FAIL, MASH stopped |
| LOST_LOCK | two or more cycle slips between fdiv and the reference while locked | a new search |

`irq` is high while any failure bit or the lock event (set when LOCKED is reached) stands, and while there is no
reference.

## Automatic skew (DR8)

The skew's one-sided charge comes first in the cycle and swings vcp one way: up in (0,1) (the divider lags, the
up current flows alone first), down in (1,0). A lock point above vmid (the channel's count nearer the band's vhi
count than its vlo count) gets (1,0), one at or below vmid gets (0,1). The skew stays (0,0) while the pump holds
and while the loop acquires after the release. It is set at the lock detector's first good window, whose count
of good windows then starts again (doc/interfaces.md).
