# lo_ctrl: the serial register map

The register block of lo_ctrl (`rtl/regs.sv`) runs on `sclk` alone, so status reads work with no reference
(lo_synth design review, DR9). The sequence the registers drive is in "Modes and sequence" of the lo_synth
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
| 0x03 | MODE | 0 | 0, 1 | 1 fractional (the MASH runs from the release), 0 integer (word = NINT) | 1 |
| 0x04 | SKEW | 2..0 | 0..4 | 4: automatic (DR8, below); 0..3: {sel_r, sel_d} set at the release | 4 |
| 0x05 | BAND | 5..0 | 0..63 | bit 5 override on, bits 4..0 the band (no search; NO_BAND if the channel lies outside it) | 0 |
| 0x06 | TRIM | 7..0 | 0..255 | bit 7 override on, bits 6..0 the pump code (no TRIM_RANGE) | 0 |
| 0x07 | WSEARCH | 3..0 | 4..9 | the search's window, 2^k reference periods | 6 (0.44 us) |
| 0x08 | WTRIM | 3..0 | 6..11 | the table fill's window, 2^k periods | 9 (3.6 us) |
| 0x09 | TRIMK | 15..0 | 256..65535 | the trim rule's constant: (20 + code) x d = TRIMK over 1024 periods, d the LO count's change from vlo to vhi | 6084 (1.711 GHz) |
| 0x0A | SETTLE | 7..0 | 8..255 | reference periods after a band change before a count (half of it between the search's bands; the lock detector's first window): the oscillator's band switch settles briefly | 32 (0.22 us) |
| 0x0B | LOCKTO | 7..0 | 2..255 | lock timeout, x 64 reference periods after the release | 32 (14.2 us) |
| 0x0C | LOCKW | 7..0 | bits 3..0: 5..10; bits 7..4: 1..15 | the lock detector's window 2^k and its tolerance in counts | 0x37 (128, 3) |
| 0x0D | WRETRIM | 3..0 | 6..11 | a tune's count again of its band, 2^k periods | 8 (1.8 us a level) |
| 0x0E | PSETTLE | 7..0 | 8..255 | reference periods after a preset change before a count: each trim window (vlo, vhi; in the fill they cover the band's change too), the release when its preset is not the trim's last (vhi); a search waits half of it (at least SETTLE) before its first window. C1's node (80 pF) settles through the ladder and the preset switches, r_preset 1.1 to 2.0 kOhm over the corners (tau 0.16 us at ss_hot): the reset value is 5.5 tau at ss_hot, where a full vlo-to-vhi step leaves 5 to 6 mV at c1 and 9 to 10 mV at vctrl, a mean under 1 mV over the trim's 256-period window (0.25 % of the span against the trim's 3 %) | 128 (0.89 us) |
| 0x10 | STATUS | 17..0 | read only | below | - |
| 0x11 | TUNE | 15..0 | read only | 4..0 band, 11..5 pump code, 12 sel_d, 13 sel_r, 14 the code's entry was out of range, 15 the lock point lies within a quarter of the band's range of an edge (DR12; the nearest band could do no better, so not a failure) | - |
| 0x12 | TBLIDX | 4..0 | 0..31 | the trim table's entry TBLDAT reads | 0 |
| 0x13 | TBLDAT | 7..0 | read only | 6..0 the entry's code, 7 out of range (TRIM_RANGE if a tune lands on it) | - |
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
and is set on the release's reference edge (docs/interfaces.md).
