# In-band budget of the detector and the divider

The in-band row (`inband_folding`) compares fractional mode, in the skew state the sequencer picks (DR8), with
integer mode at (1,1) at 100 kHz from the LO, and allows 3 dB. We read it here from the model
(`model/noise.py`, the worst of the 23 channels, the model's own seeds and run lengths) on the blocks measured
at commit 328f6df's cells (`tests/cases/blocks_{tt,ss_hot,ff_cold}.json`), with the two circuit changes under
way put in by hand:

- the divider's delay made flat, every ratio at the mean of the measured `t_mmd` (fdiv retimed on ck);
- the (0,1) curve replaced by the (1,0) curve mirrored, Q01(e) = -Q10(-e), which is what a detector that is
  linear in both skewed states gives.

## What the row reads

| blocks | tt | ss_hot | ff_cold |
|---|---|---|---|
| as measured (tau2 1.88 / 2.24 / 1.62 ns), the row of commit 328f6df's CI run | 11.27 dB | 20.17 dB | 7.03 dB |
| flat divider, (0,1) mirrored from (1,0) | 1.77 dB | 1.08 dB | 4.38 dB |
| flat divider, both skewed curves exactly straight | 0.58 dB | 0.54 dB | 1.73 dB |

The last line is the floor that the detector and the divider cannot remove. At ff_cold the integer reference
is 3 to 7 dB quieter than at the other corners (-128.0 dBc/Hz), so the skewed pump's own noise (1.6 dB above
that of (1,1)), the oscillator's residue and the MASH's own residue already cost 1.7 dB there. Only about 1.3 dB is left
for the detector and the divider at ff_cold, and that corner sets the bounds below.

## tau2 and the bend at e = 0

Each skewed curve bends where the skewed state meets the dead band, at e = 0, tau2 from its lock point. In
(1,0) the divider's pulse shrinks toward tau1 there, and today's curve leaves its line by 0.2 fC at 0.5 ns
before e = 0 (0.8 ns at ss_hot). The MASH's phase error spans the lock point plus and minus 1.37 ns in every
channel. We moved tau2 by adding the reference's current for the extra time at every e (the measured (1,0)
curve shifted by its slope times the change, the replica delays and the skewed pump noise scaled with it), so
the bend stays at e = 0 and the lock point moves. Flat divider, (0,1) mirrored:

| tau2 | 1.5 ns | 1.7 ns | 1.8 ns | 1.9 ns | 2.1 ns |
|---|---|---|---|---|---|
| tt | 6.32 dB | 2.82 dB | 2.11 dB | 1.74 dB | 1.48 dB |
| ss_hot | 9.04 dB | 4.79 dB | 3.29 dB | 2.35 dB | 1.47 dB |
| ff_cold | 6.19 dB | 4.06 dB | 3.30 dB | 2.73 dB | 2.01 dB |

With today's knee the row needs tau2 of at least 1.85 ns at every corner to stay under 3 dB, and 2.0 ns (ss_hot)
to 2.1 ns (ff_cold) to keep 1 dB of margin, which puts the bend at least 0.6 ns beyond the span's end. Note
that the re-arm bound of RP4 caps tau2 near 1.95 ns at ss_hot, so a tau2 window of 1.8 to 2.1 ns meets the
row only if the new detector's knee is sharper than today's (1,0) knee. A straight line at tau2 1.8 and 2.1 ns
reads 0.56 / 0.63 dB at tt, 0.46 / 0.52 dB at ss_hot and 1.83 / 2.00 dB at ff_cold.

## Bounds on the curves and the divider

Each deviation was added to exactly straight skewed curves (mirrored into (0,1)) with the divider flat. A
departure is the largest distance of the curve from its own line over the lock point plus and minus 1.38 ns,
as the model bench's `curve_*_span_dev_fc` reads it.

| deviation | row at tt | bound for 3 dB at tt | bound for 2 dB at tt |
|---|---|---|---|
| smooth bend (parabola), departure 0.1 / 0.2 / 0.4 / 0.8 fC | 1.46 / 3.22 / 6.82 / 11.86 dB | 0.18 fC | 0.13 fC |
| kink 100 ps wide, 0.7 ns from the lock point, 0.25 / 0.5 / 1 / 2 fC high | 1.65 / 3.84 / 7.87 / 13.24 dB | 0.4 fC | 0.3 fC |
| divider delay stepped by the ratio's low bit, 0.5 / 1 / 2 ps | 1.07 / 2.41 / 5.71 dB | 1.2 ps | 0.7 ps |

A step of the divider's delay with a word bit is white timing noise at the divider, so it enters the band
without being shaped: with a 1 ps step the MASH's part of the worst channel reads -126.4 dBc/Hz at tt, against
-124.7 dBc/Hz for the whole integer reference. The measured (1,0) curve at tt (0.20 fC
departure, mostly point-to-point scatter) reads 1.77 dB against the straight line's 0.58 dB, so a curve's
departure is not a complete figure of merit and the row itself must be read for every redesigned curve.
