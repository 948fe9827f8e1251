# The crossings

The project's three corners pair slow devices with heat and high-value passives (ss_hot) and fast devices
with cold and low-value passives (ff_cold). Several spreads cancel in those pairings. bias_beta's unit current,
for example, rises with temperature and falls with the rppd value, and it reads 19.9 / 20.1 / 19.1 uA at tt /
ss_hot / ff_cold. The specification's ranges (1.2 V plus or minus 5 %, -40 to 85 C, passives against the
transistors) also allow the pairings where the spreads add. We ran each block's shortest bench once at four of
them, outside CI. They are the corners of `benches/crossings.toml` (`signoff/crossings.toml` until release 3, which keeps `signoff/` to the configurations that CI runs):

| crossing | devices | vdd | temperature | rppd, cap_cmim |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot_low | ff | 1.14 V | 85 C | bcs |
| ss_hot_bcs | ss | 1.14 V | 85 C | bcs |
| ff_cold_wcs | ff | 1.26 V | -40 C | wcs |
| ff_hot_high | ff | 1.26 V | 85 C | bcs |

The rows are the project's block rows of `signoff/lo_synth.toml` with the same limits. We added one for
lo_count (lo_count_counts), and the specification's supply_pushing row at ss_cold and ff_hot_high, where the
supply ripple's paths add. The other benches have not been run at ff_hot_high. Every run was one bench at one
crossing on one thread (the pushing runs side by side with seven other simulations, the earlier ones one at a time):

    signoff sim benches/crossings.toml BENCH --corner C --out build/x_BENCH_C

The commit of each table is given with it. Minutes are wall-clock on the shared 8-core machine.

## Results at the crossings

### bias

`benches/bias.sp`, commit 65862c2 (bias_beta and its bench are unchanged since). The ladder rows are met
everywhere. I_unit and the cascode devices' drain voltages are shown for the section on open points.

| corner | ladder_low, V (at least 0.30) | ladder_high, V (at most 0.85) | I_unit, uA | cascode VDS n / p, V | rows | minutes |
|---|---|---|---|---|---|---|
| ss_cold | 0.450 | 0.691 | 12.6 | 0.166 / 0.175 | met | under 0.1 |
| ff_hot_low | 0.348 | 0.786 | 28.3 | 0.318 / 0.286 | met | under 0.1 |
| ss_hot_bcs | 0.371 | 0.777 | 26.2 | 0.282 / 0.247 | met | under 0.1 |
| ff_cold_wcs | 0.479 | 0.761 | 14.5 | 0.195 / 0.217 | met | under 0.1 |

### cp

`benches/cp.sp` with the pump, bias_beta and the filter, commit d22cd0a. Both rows are met. The mismatch column
is the bench's worst over codes 0, 20 and 127 and vcp 0.30, 0.575 and 0.85 V. It is not a row here. At
ff_hot_low it reaches 5.2 % (code 20 at vcp 0.85 V, where the bench's lock servo also leaves 4 % of net
charge), and at ss_hot_bcs 4.4 % (code 127 at vcp 0.85 V), against the 3 % at corners that the plan gives
the pump.

| corner | preset_error, mV (at most 5) | hold_leakage, nA (at most 10) | Icp at code 20, uA | mismatch, % | rows | minutes |
|---|---|---|---|---|---|---|
| ss_cold | 0.0002 | 0.0080 | 55.6 | 2.03 | met | 6.4 |
| ff_hot_low | 0.0029 | 0.8609 | 138.4 | 5.22 | met | 6.4 |
| ss_hot_bcs | 0.0016 | 0.1415 | 122.8 | 4.35 | met | 6.1 |
| ff_cold_wcs | 0.0155 | 0.0394 | 67.7 | 2.96 | met | 5.8 |

### div2_sense

`benches/div2_sense.py` (bias, oscillator and coil, divide-by-two, buffer and cml2cmos). ff_hot_low,
ss_hot_bcs and ff_cold_wcs ran on commit 2e01916. ss_cold ran again on commit c176be9, which carries the
oscillator's new gate bias (2.23 on 2e01916). A second run at ff_cold_wcs on c176be9 was stopped from outside
after 47 s and not repeated in the time. The divider divides at every frequency with margin, and the
oscillator's start-up gain misses at both cold crossings. With the oscillator's cascode bias fed from vdd
(the pushing section below) the two cold crossings read 2.272 (ss_cold, swing margin 89.3 %) and 2.353
(ff_cold_wcs, 265.2 %), in `signoff sim benches/crossings.toml div2_sense --corner C` runs of the working tree
whose netlists are those of commit d17317c.

| corner | div2_swing_margin, % (at least 30) | div2_divides, frequencies (at most 0) | vco_startup (at least 2.5) | tank / divider least swing, mV | rows | minutes |
|---|---|---|---|---|---|---|
| ss_cold | 80.5 | 0 | 2.216 | 694 / 384 | missed: vco_startup | 5.6 |
| ff_hot_low | 73.7 | 0 | 3.179 | 1596 / 919 | met | 6.3 |
| ss_hot_bcs | 67.2 | 0 | 3.243 | 1614 / 966 | met | 5.8 |
| ff_cold_wcs | 256.2 | 0 | 2.330 | 868 / 244 | missed: vco_startup | 5.3 |

### lo_count_ends

`benches/lo_count_ends.py`, commit 2e01916. This is the tuning bench's two end runs alone (band 0 at vdd -
0.29 V and band 31 at 0.30 V, the whole chain from bias to lo_count), with 48 reads of lo_count in each. It
was added for the crossings with its row lo_count_counts. The ck frequencies are read from the run's edges,
not corrected for the time step, and show that the range covers 2.88 to 3.00 GHz at every crossing.

| corner | lo_count_counts, reads (at most 0) | ck top / bottom, GHz | rows | minutes |
|---|---|---|---|---|
| ss_cold | 0 | 1.583 / 1.311 | met | 2.4 |
| ff_hot_low | 0 | 1.564 / 1.340 | met | 3.0 |
| ss_hot_bcs | 0 | 1.605 / 1.371 | met | 3.0 |
| ff_cold_wcs | 0 | 1.570 / 1.302 | met | 2.6 |

### pfd

`benches/pfd.sp` with `benches/pfd_post.py` (the release 3 detector, loaded by the pump), commit c176be9. The
detector's own rows miss at the crossings as they do at the main corners: the (0,0) curve's bend near e = 0
(deadzone), (1,0)'s linearity at ff_hot_low, and at ss_cold the re-arm margin, which tau2's 2.35 ns leaves at
0.10 ns against 0.15. These belong to the detector's rework and are listed on `signoff/pending`.

| corner | tau1, ns (0.15 to 0.6) | tau2, ns (1.78 to 2.4) | deadzone, ps (at most 2) | lin_01 / lin_10, ps (at most 2) | kink, ns (at least 0.3) | rearm, ns (at least 0.15) | slips / lost edges | rows | minutes |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.329 | 2.35 | 30.9 | 1.62 / 1.82 | 1.05 | 0.102 | 0 / 0 | missed: pfd_deadzone, pfd_rearm | 4.3 |
| ff_hot_low | 0.225 | 1.91 | 17.3 | 0.71 / 3.83 | 0.53 | 1.147 | 0 / 0 | missed: pfd_deadzone, pfd_lin_10 | 5.3 |
| ss_hot_bcs | not run | not run | not run | not run | not run | not run | not run | | |
| ff_cold_wcs | not run | not run | not run | not run | not run | not run | not run | | |

### retime

`benches/retime.sp` with the retimed divider, commit 39a6b41. The row is met at ss_cold. The run took 14
minutes, so the other three crossings were not run in the time.

| corner | retime_words, words (at most 0) | samples judged | setup / hold, ns | e swept, ns | rows | minutes |
|---|---|---|---|---|---|---|
| ss_cold | 0 | 48 | 0.88 / 2.00 | -1.39 to 1.49 | met | 14.0 |
| ff_hot_low | not run | | | | | |
| ss_hot_bcs | not run | | | | | |
| ff_cold_wcs | not run | | | | | |

### pushing

`benches/pushing.sp` with `benches/pushing_post.py`: bias_beta, the oscillator and coil, divide-by-two, buffer
into the mixer load, cml2cmos, the filter floating on its capacitors and the pump on hold, under 10 mV peak of
20 MHz on vdd. en and the band bits come from kit buffers (sg13g2_buf_2) on the rippling supply, as lo_ctrl
drives them. The corner names a band in use there, whose LO frequency at vmid lies inside 1.44 to 1.50 GHz.
Band 12 gives 1.4605 GHz at ss_cold and 1.468 GHz at ff_hot_high, where band 18 gives 1.413 GHz and is not in
use. The runs are of the working tree whose netlists are those of commit d17317c.

| corner | band | supply_pushing, ps (at most 2) | vctrl ripple, % | floor, ps | en, V | rows | minutes |
|---|---|---|---|---|---|---|---|
| ss_cold | 12 | 2.076 | 3.67 | 0.198 | 1.14 | missed: supply_pushing | 5.4 |
| ff_hot_high | 12 | 0.700 | 3.27 | 0.061 | 1.26 | met | 5.5 |

Band 18 at ff_hot_high, outside the range in use, reads 1.60 ps in the same deck run by hand.

The miss at ss_cold is not in the bias. We ran the deck with the supply split into groups, one rippling at a
time, and the TIE phasors add up to the whole within 0.1 ps. With ncas held by an ideal source the deck reads
2.01 ps there. The tank's own path gives 1.78 ps of it, and rippling the device bodies with it shows where
that path goes: the pair's drain junctions and threshold 0.98 ps, the varactors' threshold 0.67 ps and the
bank's switches 0.18 ps. These are the vdd - vss voltages on the tank's devices, which no bias can hold. The
divide-by-two and buffer add 0.40 ps, nearly in phase. Across the bands in use the figure runs from 1.96 ps
(band 14) to 2.12 ps (band 8) with ncas behind an RC filter, and 1.25 times the tail current reads 1.97 ps. The
row stays on `signoff/pending` as crossings:spec:supply_pushing.

## What failed and what was done

Three things failed at the crossings, all first seen at ss_cold.

**ck from cml2cmos did not reach the rails at ss_cold, so lo_count did not count.** The first run of
lo_count_ends there read 47 errors in each end run. ck swung only 0.42 to 0.69 V, and lo_count's clock gate
never switched. The self-biased inverters in cml2cmos rest at their trip point (0.58 V at ss_cold), where
both devices sit near threshold and an inverter gains about 1 at 1.6 GHz. The input stage gave them only
0.31 V peak-to-peak, because its current is 38 x I_unit and I_unit is 12.6 uA there. div2_sense did not catch
this, because it counts ck's crossings of vdd/2 and does not ask for a full swing. We raised the input stage's
loads from 730 Ohm to 1.1 kOhm and made all four inverters twice as wide. ck is now rail to rail with a 49 to
50 % duty at every crossing, and lo_count_counts is met at all four. The case stays as the row lo_count_counts.

**The pump bench read 119 nA of hold leakage at ss_cold.** The circuit was not at fault. The hold operating
points end in dynamic gmin stepping, and vcp was forced through 1 mOhm, so a node residue far inside vntol
showed up as hundreds of nA through the current probe. The same point read 0.002 nA with a tighter reltol.
The bench now forces vcp through 100 kOhm for these points, and a point counts only once the currents at vcp
(the pump's probe, the forcing resistor's and the filter's) sum to zero within 0.5 nA. It tightens reltol
until they do, or fails. The filter's own junction leakage, about 1 nA at 85 C, must be in that sum: a first
version that compared the probe with the forcing resistor alone refused every hot point.

**The whole chain's operating point did not converge at ss_cold with the MMD on ck.** cml2cmos is
self-biased, so ck rests at its trip point and the MMD's TSPC stages sit half switched. The deck that stopped
was the tuning bench's own end run, so the tuning bench can be expected to stop the same way at ss_cold.
lo_count_ends loads ck with the MMD's pin (10 fF) instead of the MMD, as div2_sense does.

The notes in `doc/failures.md` (Release 2 closed: the crossings) give the same three with their numbers.

## The mends at the main corners

The changed cell (cml2cmos) and the changed bench (cp) were run again at tt, ss_hot and ff_cold of
`signoff/lo_synth.toml`, one at a time (`signoff sim signoff/lo_synth.toml BENCH --corner C --out
build/m_BENCH_C`). div2_sense ran on commit d22cd0a, whose cells and benches equal 2e01916's apart from the
pump bench. Its rows hold at all three, close to the figures of the last clean-clone CI run (swing margin
144 / 110 / 180 %, start-up 2.79 / 2.61 / 2.96).

| corner | div2_swing_margin, % (at least 30) | div2_divides, frequencies (at most 0) | vco_startup (at least 2.5) | tank / divider least swing, mV | rows | minutes |
|---|---|---|---|---|---|---|
| tt | 139.4 | 0 | 2.788 | 1302 / 544 | met | 4.5 |
| ss_hot | 113.5 | 0 | 2.614 | 1261 / 591 | met | 3.5 |
| ff_cold | 179.7 | 0 | 2.960 | 1259 / 450 | met | 4.9 |

The pump bench was not run again at the main corners in the time. Its change touches only the hold points:
vcp is forced through 100 kOhm there and each point is checked by the sum of the currents at vcp. At the
crossings the check took every point at the first reltol (1e-4).

## Open

**vco_startup at the cold crossings (pending).** The start-up gain in band 31 at vctrl 0.30 V reads 2.27 at
ss_cold and 2.35 at ff_cold_wcs against 2.5 (2.22 and 2.33 before the cascode bias moved to vdd). The
oscillator's tail is 400 x I_unit in that band, and I_unit
is 12.6 and 14.5 uA there, so the pair's gm falls to 43.3 and 48.1 mS against a tank loss of 8.5 mS. We ran
the bench's start-up part by hand on a netlist with the tail scaled up. At ss_cold 1.2 times the tail read 2.47
and 1.3 times read 2.58, and at ff_cold_wcs 1.2 times read 2.58. The oscillator therefore needs about 25 % more
tail current at ss_cold, or a tail that does not follow I_unit down at cold. cells/vco.sp was not changed
here, because its gate bias is being reworked. The case stands on `signoff/pending` as crossings:spec:vco_startup.

**I_unit and the cascode headroom.** These are not rows, but the interface promises them. I_unit reads 12.6 to
28.3 uA at the crossings (-37 % to +41 %) against 20 uA within 30 %. The beta multiplier's current rises with
temperature (mobility and the rppd's tc1), and at the main corners only the passives' pairing cancels it. The
cascode bias gives its lower device 0.166 V (NMOS) and 0.175 V (PMOS) at ss_cold, and 0.195 V (NMOS) at
ff_cold_wcs, against the 0.2 V of `doc/interfaces.md`. The pump still meets its rows there (mismatch 2.0 % at
ss_cold). A bias with a flatter temperature coefficient would move every block at the main corners, so
bias_beta was not changed. Every block that scales with I_unit should be judged with these spreads in mind.
Of those benched here, only the oscillator's start-up misses a row.

**Not run at the crossings.** The tuning, loop, model and spur benches are not block benches and were not run
here. The pushing bench ran at ss_cold and ff_hot_high only, and the divider's mmd_delay bench, which came
into `signoff/crossings.toml` with the retimed divider, was not run. The tank swings 1.60 to 1.86 V peak-to-peak at ff_hot_low and ss_hot_bcs (div2_sense's tank
part), above the 1.66 V at which `cells/vco.sp` records its device-rating check (ff_cold, band 16). The
rating was not checked again at those swings.
