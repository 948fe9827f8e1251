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
that of (1,1)), the oscillator's residue and the MASH's own residue already cost 1.7 dB there, and 2.0 dB with
tau2 at 2.1 ns. About 1 dB is left for the detector and the divider at ff_cold, and that corner sets the
bounds below.

## tau2 and the bend at e = 0

Each skewed curve bends where the skewed state meets the dead band, at e = 0, tau2 from its lock point. In
(1,0) the divider's pulse shrinks toward tau1 there, and today's curve leaves its line by 0.2 fC at 0.5 ns
before e = 0 (0.8 ns at ss_hot). The MASH's phase error spans the lock point plus and minus 1.37 ns in every
channel. We moved tau2 by adding the reference's current for the extra time at every e (the measured (1,0)
curve shifted by its slope times the change, the replica delays and the skewed pump noise scaled with it), so
the bend stays at e = 0 and the lock point moves. Flat divider, (0,1) mirrored:

| tau2 | 1.5 ns | 1.7 ns | 1.8 ns | 1.9 ns | 2.0 ns | 2.1 ns | 2.3 ns |
|---|---|---|---|---|---|---|---|
| tt | 6.32 dB | 2.82 dB | 2.11 dB | 1.74 dB | | 1.48 dB | |
| ss_hot | 9.04 dB | 4.79 dB | 3.29 dB | 2.35 dB | 1.85 dB | 1.47 dB | |
| ff_cold | 6.19 dB | 4.06 dB | 3.30 dB | 2.73 dB | 2.51 dB | 2.01 dB | 2.05 dB |

With today's knee the row needs tau2 of at least 1.85 ns at every corner to stay under 3 dB, and about 2.0 ns
(ss_hot) and 2.1 ns (ff_cold) to keep 1 dB to spare, which puts the bend about 0.6 ns beyond the span's end. Note that the re-arm bound of RP4 caps tau2 near 1.95 ns at ss_hot (2.05 dB
there with today's knee), so a tau2 window of 1.8 to 2.1 ns meets the row only if the new detector's knee is
sharper than today's (1,0) knee. A
straight line at tau2 1.8 and 2.1 ns reads 0.56 / 0.63 dB at tt, 0.46 / 0.52 dB at ss_hot and 1.83 / 2.00 dB
at ff_cold.

## Bounds on the curves and the divider

Each departure was added to exactly straight skewed curves (mirrored into (0,1)) with the divider flat and the
measured tau2. A departure is the largest distance of the curve from its own line over the lock point plus and
minus 1.38 ns. A kink is a Gaussian bump of the given full width at half height, placed at the lock point or
0.7 ns from it toward e = 0. The word-dependent delay is a step of the divider's delay with the low bit of the
ratio of the cycle the edge ends.

| departure | size | tt | ff_cold |
|---|---|---|---|
| none (the floor) | | 0.58 dB | 1.73 dB |
| smooth bend (parabola) | 0.05 fC | | 1.89 dB |
| | 0.075 fC | | 2.53 dB |
| | 0.1 fC | 1.46 dB | 3.21 dB |
| | 0.2 fC | 3.22 dB | |
| | 0.4 fC | 6.82 dB | |
| | 0.8 fC | 11.86 dB | |
| kink 100 ps wide at the lock point | 0.1 fC | | 2.55 dB |
| | 0.25 fC | 3.13 dB | |
| kink 100 ps wide, 0.7 ns from the lock point | 0.1 fC | | 1.77 dB |
| | 0.2 fC | | 2.72 dB |
| | 0.25 fC | 1.65 dB | |
| | 0.5 fC | 3.84 dB | |
| | 1 fC | 7.87 dB | |
| | 2 fC | 13.24 dB | |
| kink 300 ps wide, 0.7 ns from the lock point | 0.25 fC | 2.85 dB | |
| word-dependent divider delay | 0.25 ps | | 1.92 dB |
| | 0.5 ps | 1.07 dB | 2.36 dB |
| | 1 ps | 2.41 dB | 4.25 dB |
| | 2 ps | 5.71 dB | |

ff_cold binds every bound. Interpolated there (the added noise power grows about as the square of the size):

| departure | row at 3 dB | allocated |
|---|---|---|
| smooth bend, largest departure over the span | 0.09 fC | 0.06 fC |
| kink 100 ps wide at the lock point, its worst place | 0.13 fC | 0.08 fC |
| divider delay that follows any word bit, peak to peak | 0.68 ps | 0.4 ps |
| tau2 with today's knee | 1.85 ns | 2.1 ns |

The allocated column lets each part cost about 0.5 dB at ff_cold over its floor, so that the detector, the
divider and a tau2 of 2.1 ns together stay under 3 dB. A step of the divider's delay with a word bit is white
timing noise at the divider and enters the band without being shaped: with a 1 ps step the MASH's part of
the worst channel reads -126.4 dBc/Hz at tt, against -124.7 dBc/Hz for the whole integer reference.

A smooth bend is the costly shape, because it folds the MASH's noise at every e, and a wider kink comes
closer to it (300 ps costs 1.2 dB more than 100 ps at tt). Point-to-point scatter costs
little: today's measured (1,0) curve departs 0.10 fC from its line at ff_cold with tau2 2.1 ns and reads 2.01 dB
against the straight line's 2.00 dB. So a curve's largest departure (`curve_*_span_dev_fc`) is not a complete
figure of merit. The detector's rows should read the departure of a parabola fitted over the span, and the row
itself must be read on every redesigned curve.

## Skew direction (DR8)

The sequencer keeps DR8 (`rtl/seq.sv`): a lock point below vmid takes (0,1), above vmid (1,0). With both
skewed states linear the choice changes the in-band row little (always (1,0) on the flat divider reads
1.93 / 1.08 / 4.58 dB against DR8's 1.77 / 1.08 / 4.38 dB), but it decides the pump's compliance. The skew's one-sided charge swings vcp by about 0.13 V on one side of its lock level and the MASH by
about 0.08 V on the other, so at a lock point a quarter of the window from an edge only DR8's direction keeps a
useful margin. The table gives the least distance of vcp from the window's edge in lock, for channels LA, LK
and LW placed at each lock point (band 16, flat divider, (0,1) mirrored, tau2 as measured).

| lock point | tt, DR8 / other | ss_hot, DR8 / other | ff_cold, DR8 / other |
|---|---|---|---|
| a quarter of the window above its bottom | 0.070 / 0.033 V | 0.052 / 0.029 V | 0.081 / 0.033 V |
| vmid | 0.183 / 0.178 V | 0.156 / 0.153 V | 0.212 / 0.196 V |
| a quarter of the window below its top | 0.069 / 0.022 V | 0.042 / 0.003 V | 0.089 / 0.038 V |

With tau2 at 2.1 ns DR8's margins at the quarter points are 0.063 / 0.063 V at tt, 0.057 / 0.046 V at ss_hot
and 0.066 / 0.076 V at ff_cold. The model prints `vcp_margin_v`, the same distance over the 23 channels in
the skew DR8 gives each:

| blocks | tt | ss_hot | ff_cold |
|---|---|---|---|
| as measured | 0.162 V | 0.101 V | 0.168 V |
| flat divider, (0,1) mirrored | 0.165 V | 0.102 V | 0.168 V |
| the same with tau2 at 2.1 ns | 0.159 V | 0.105 V | 0.156 V |
| the same as the second line, always (1,0) | 0.132 V | 0.084 V | 0.131 V |

## The retimed divider in the model

The model places fdiv `latency_ck` ck periods after the ck edge that completes a cycle's count, then t_mmd as
the blocks give it per ratio (equal values for a retimed divider), and takes the ratio convention from the
blocks (`model/blocks.py`). The extra ck of latency costs nothing in the row: 1.78 dB at tt with
`latency_ck = 1` against 1.77 dB without, and 1.78 dB with the word also taking effect one cycle later.
