# Design failures and their fixes

Each line: what failed, in which run, its cause and the fix. Newest last.

## Release 1: closing the loop

- **Behavioural loop: two d_cosim instances crash ngspice.** Loop run with a behavioural divider in
  Verilator beside the MASH in Icarus (`benches/loop.py --behav ...,mmd`): ngspice exited on a segmentation
  fault after the operating point; two Icarus instances give "This VVP simulation has already run and can
  not be reused", two Verilator instances crash as well. Cause: this ngspice build runs one d_cosim instance
  a deck. Fix: the MASH keeps the deck's one d_cosim; the behavioural divider (`benches/behav/mmd.sp`) is
  XSPICE gates.
- **Behavioural divider stuck high.** Same run: fdiv rose once and stayed high. Cause: the retime flops start
  at 0, a word of 0 made the stand-in reload every ck edge, and with no fdiv edge the flops never took a
  real word. Fix: the stand-in divides by 4..7 for a word below 4, as the range-extended divider does.
- **A Verilator build failed silently.** `ngspice vlnggen` stopped on the comment line `// Verilator wrapper
  ...` (Verilator reads `// verilator ...` as a pragma) and ngspice ran the deck with the model unloaded
  ("d_cosim failed to load"). Fix: the loop bench now fails on any such line in the ngspice log.
- **Behavioural loop would not lock in fractional mode; integer mode locked.** The MASH words seen in the deck
  differed from the bit-exact twin: a word skipped every 30 to 60 reference cycles, each a phase kick of up
  to four LO periods. Cause: when ngspice rejects a time step just after the mclk edge it hands d_cosim the
  edge again (a debug wrapper printed two mclk rising edges 5 ps apart), so the MASH stepped twice. Fix: the
  simulation wrapper `rtl/mash_cosim.sv` takes an mclk rising edge only 1 ns or more after the last one it
  took; after it the MASH saw one edge per reference period (6935 to 6945 ps apart) and the behavioural loop
  locked to 30 ppm.
- **Transistor loop deck far too slow.** First all-transistor run (428 transistors) advanced 7.8 ns a minute:
  about 6 hours for 2.7 us. `rusage all` on a 5 ns run: 1683 time points, 3.0 Newton iterations each,
  4.5 ms a matrix load. Cause: with XSPICE devices in the deck (the MASH's d_cosim and bridges) ngspice
  tightens trtol from 7 to 1, so the truncation-error control cut the step to about 3 ps. Fix: `.options
  xtrtol=7` in the loop deck (929 time points for the same 5 ns, half the time); transistor count and
  points a cycle are the other levers (see the loop bench's figures).
- **First transistor loop run would not lock by 1.2 us.** A by-hand run of the first transistor loop deck at tt (band 14, vmid preset,
  hold released at 0.1 us at a random phase): the divider edge was 3.3 ns from its lock point at release, the
  proportional kick (Icp R1 = 2.5 V per full cycle of pump) drove the oscillator -8000 ppm and vcp to 0.17 V,
  below the pump's window, and the loop rang between -9500 and +6500 ppm to 1.2 us. Cause: the loop was
  released at whatever phase the divider had. Fix: the MASH is held in reset while preset (the divider
  divides by 10), and the reference's phase is set so that the divider edge meets it at the lock point
  when the hold is released (the sequencer is to start the loop on a reference edge); the loop bench finds
  that phase with a short first run of the preset alone.
- **Loop deck still 100 minutes at 2.7 us.** With xtrtol=20 the deck advanced 28 ns a minute on a loaded
  machine (about 6 ps a time point, 3.4 Newton iterations a point). Fix: xtrtol=50, with the time step
  still capped at 1/30 of a 3.2 GHz cycle, and the trimmed blocks (381 transistors); the oscillator's
  frequency error from the capped step is corrected by the loop and does not enter the lock figure.
- **Tuning bench: no divider output in bands 21 to 31 at tt.** `signoff sim signoff/lo_synth.toml tuning
  --corner tt` stopped at band 21 ("2 fdiv edges, 7 needed"); a debug run of band 22 showed the tank at
  1.2 V peak-to-peak and 2.8 GHz but the divide-by-two's Q output flat. Cause: the CML divide-by-two's
  balanced state is a solution of the symmetric netlist, and the tank's differential kick does not leave it
  (the divider started by numerical chance in the upper bands). Fix: the tuning chain adds a 10 uA, 0.1 ns
  kick into one latch output, standing in for the noise and mismatch that start it on silicon.
- **Loop run stopped at the phase step.** Clean-clone CI run of commit 1e28b56: the loop bench at tt wrote
  data to 1.2 us only and failed ("LO did not run to the end"). Cause: the deck's `stop when time > 1.2 us`,
  meant for a first look before the step, stays set after `resume`, so the run stopped again at once. Fix:
  one `run` to the end.
- **Loop deck's operating point fails at ss_hot and ff_cold.** Same CI run: "Transient op failed, timestep
  too small" after gmin and source stepping (at tt source stepping succeeds). A trial start without the
  operating point (uic) left the filter's C1 and the bias unsettled at the release (vctrl 0.98 V, the
  divider's edges irregular). Fixed in release 2's first step (RV4, below).
- **Tuning bench timed out at tt and ss_hot.** Same CI run: 40 minutes were not enough on a loaded machine,
  because bands whose divider gives no output run to the stop bound. Fix: 110 minutes; a band that
  miscounts now gives no reading (tt band 21 read 2.63 GHz over a miscounted period).
- **The divide-by-two stops in the lower bands.** Same CI run, tuning band stage: no divider output in bands
  22 to 31 at tt and 10 to 31 at ss_hot (every band divides at ff_cold); the oscillator swings about
  1.2 V peak-to-peak differential there, less than the 1.6 V the divider's own bench drove it with. Not
  fixed in this release: cover_low (ss_hot) and divider_counts stay pending; the divider's input
  sensitivity is the next fix.
- **Acquisition at tt settles slowly.** Same CI run, loop bench to 1.2 us: from -5700 ppm the loop reached
  +900 ppm at 0.7 us and +380 ppm at 1.1 us, still settling on a slow, lightly damped mode; the filter was
  designed for 55 MHz/V and band 14 runs at about 40 MHz/V near its lock point. lock_typical stays pending
  until a whole run shows it.
- **The loop filter left 42 deg of margin as built (RV2).** `benches/design/loop_ac.py` (ngspice .ac of the pump in
  its locked state, the filter and the varactors, tt) on the first-cut filter: trimmed to fc = 1 MHz the
  loop had PM 47.7 deg with the varactors at their DC small-signal 1.22 pF and 42 deg at 1.94 pF, which
  they present while the tank oscillates (a 20 MHz tone on vctrl in an oscillating vco run). Cause: the
  filter was designed for 1.0 pF of varactor behind R3 = 13.3 kOhm, 100 uA and 55 MHz/V, with the pump's
  replica network (RF 51 kOhm, CF 2 pF) left out (it costs about 3 deg). Fix: the filter re-sized from the
  measured admittances (R1 13.5 kOhm, C1 80 pF, C2 2.1 pF, R3 3.0 kOhm, C3 0.4 pF): PM 55.0 deg at 1.00 MHz
  with the trim (20 + code) = 4920 MHz/V / Kvco.

## Release 1, second landing: the loop bench as the specification's two runs (RV2, RV4, RV7)

- **The whole deck's operating point (RV4).** Cause: at DC the self-biased inverters of cml2cmos hold ck at
  their trip point (about vdd/2), so the divider's TSPC flops sit half on, each flop B a loop of three
  inverting stages; from an all-zero start Newton must also find the detector flops' state, the pump's replica
  loop and the tank at vdd. `.ic` on the filter's and pump's capacitors alone failed the same way. Fix:
  `benches/lib/loop_nodeset.py`, a legal logic state by `.nodeset` (bias, tank at vdd, cml2cmos, the divider's
  flops, the end-of-cycle state of the mod chain, retime, the detector flops reset, the pump's nodes) and the
  divide-by-two's kick: the operating point converges directly at tt, ss_hot and ff_cold, also with the
  transistor run's `.ic` (helper runs of 3 ns and 15 ns at each corner, with and without `.ic`).
- **The settling run's first behavioural oscillator cost 10 minutes a microsecond.** An XSPICE d_osc at
  f_osc / 2 (the divider counting its edges) and a bridge of it to an analog node for the LO: ngspice took a
  breakpoint at every edge and cut its step after each, 43,000 time points a microsecond at 25 ps of maximum
  step. Fix: one d_osc cycle a divider cycle, at f_ck(vctrl) / r_k (d_osc integrates the frequency, so its
  phase is the oscillator's divided by the cycle's ratio), the LO's cycles counted exactly between the
  divider's edges; 3.5 minutes a microsecond at tt, where the detector's kit flops and its tau2 cells now
  take most of the Newton iterations (`rusage` on 100 ns: 4.6 iterations a time point, 3 ms a matrix load).
- **The transistor run's count check read the divider's convention one cycle off.** First ten-cycle run at
  tt: 4 of 9 periods "miscounted". The whole deck counts the period from fdiv edge k to k + 1 with the P that
  stands just before edge k (the retime flops change P just after each edge); the check had paired it with
  the P before edge k - 1. Fix: the check and the settling run's behavioural divider both use the P that
  stands when a cycle starts; 0 errors in 10 periods after the release.
- **The transistor run's reference was placed on the wrong divider period.** Same run: the first pass ended
  before the hold's release, while the MASH word was still 0 (the divider at 4) and then 10; its period was
  extrapolated from the ratio-4 edges, and the reference landed 6 ns from the lock point. Fix: the first pass
  holds the pump and the MASH past the release time, and the divider's first edge after it is read, not
  extrapolated. The settling run had the same fault when the first pass's last edge already lay past the
  release (start phase -2.2 ns instead of +1 ns, vcp down to 0.11 V): both read the edge now.
- **Varactor capacitance at vctrl read low.** The chain's 10 ns vctrl ramp gave 0.77 to 1.0 pF at band 14,
  0.45 V, where a 30 ns ramp gives 1.85 pF and a 20 MHz tone 1.94 pF (`benches/design/loop_ac.py`): the varactors'
  AC-coupled gate bias (21 kOhm on about 1.8 pF) follows a slow ramp, as it follows the loop. Fix: a 30 ns
  ramp.
- **The loop bench's fit read the oscillator faster than the loop runs it.** Transistor run at ff_cold started
  from the settling run's vctrl: the tank ran about 0.3 % below the fitted curve. Cause: the fit drove vctrl
  from an ideal source, while in the loop vctrl has the filter's impedance at twice the oscillation (C3 and the
  varactors' common-mode current, RV11): band 14 at 0.451 V, tt, reads 2939.7 MHz from an ideal source and
  2938.0 MHz through the filter; and the transistor run's coarser step (30 points a cycle) reads about 0.12 %
  lower than 50. Fix: `benches/lib/chain_fit.py` drives vctrl through the filter cell (released, its input from the
  DC source), for the loop's fit and the tuning bench alike; the transistor run reads the lock point at its own
  step and moves the filter's start voltages by the vctrl that makes up the difference.
- **In skew state (1,0) the divider stayed at 4 and never took a word.** Loop bench at tt, whole deck: rck
  never rose, P stayed 0 and the divider divided by 4 (27 periods of 4 ck). Cause: the retime flops start at
  P = 0 (their held node is set by leakage at DC); the divider at 4 holds fdiv high for 3 ck periods (about
  2 ns), shorter than the tau2 replica that delays rck in (1,0), so rck never fires and no word reaches the
  divider. An `.ic` of P = 10 moved the operating point to fdiv high instead. Fix: the decks hold the detector
  at (0,0) while the pump holds (rck is fdiv itself, and the MASH's reset word 10 reaches the divider in two
  cycles) and set the chosen skew at the release, as the sequencer sets it after the band search; release 2's
  sequencer keeps that order (a divider at 4 in state (1,0) would stall the same way on silicon).
- **The transistor run's phase halves did not show each sign.** First runs at tt and ff_cold: the divider
  led its lock point in both halves (the reference placed for +0.5 ns gave -0.9 ns a cycle). Causes: the hold
  ended while the retimed word was still changing from 0 to 10, so the first cycles after the release were
  not at 10, and the pairing of a reference edge with a divider edge took the first edge in its window, not
  the nearest to the lock point. Fix: a 25 ns hold (two cycles at 10 before the release) and the nearest edge;
  the correction's sign is also judged between the halves (a 1 ns step of phase), which holds whatever the
  whole deck's own lock point is.
- **The spur bench did not lock at ss_hot with the re-sized filter.** `signoff sim ... spur --corner ss_hot`:
  -60 ppm over its 36-cycle window, so no spur figure (the bench's own lock check). Cause: 30 cycles of
  settling after the preset's release were too few for the new zero (147 kHz, C1 80 pF). Fix: 100 cycles:
  -52.9 dBc at ss_hot, -52.0 at ff_cold, -52.3 at tt.
