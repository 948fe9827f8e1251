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

## Release 2: the edge-by-edge model (model/)

- **Oscillator noise 5 orders too large in the model's jitter.** First `python3 -m model.rows` on the stand-in
  blocks: jitter_osc_ps 2.7e5. Cause: the oscillator's L(f) table (dBc/Hz, negative) went through the log-log
  interpolation meant for PSDs, which clips values at or below zero. Fix: dB tables are interpolated in dB
  against log f (`model/noise.py`, table_db); 0.37 ps on the stand-in.
- **Seeded oscillator noise read 56 dB high at 10 kHz in the time-domain check.** The run with the devices'
  noise as seeded sources against the linear sum, one source at a time: reference and pump within 1.3 dB, the
  oscillator +56 dB at 10 kHz and -23 dB at 5 MHz. Cause: the oscillator's phase steps moved the divider's
  phase but were not counted in the cycles a period that the spectrum is read from, so the run read the
  loop's correction without the disturbance. Fix: the kernel counts the injected phase as oscillator cycles
  (and as lo_count's ck edges); all three sources then agree within 0.7 dB and the jitter within 2 %.

## Release 2: the loop bench, the spur, pump and retime benches

- **The loop bench's transistor run read the pump's correction with the wrong sign at ff_cold.** Clean-clone
  CI run of commit 3d85149, ff_cold: 2 of 3 sign checks wrong, -1.05 pC with the divider 1.2 ns behind its
  lock point, vcp pulled from 0.52 to 0.39 V in ten cycles. Its run folder read edge by edge: dn was high for
  4.8 ns of every cycle and up for 0.3 ns. Cause: the reference moves its phase during the hold (the early
  edges, then the placed ones); the gap left the divider's edge at 19.55 ns unanswered, so the detector paired
  each later divider edge with the next reference edge and read the divider 4.8 ns ahead, a phase one period
  off the one the bench placed. Fix: before the release the bench follows the detector's state on the first
  pass's divider edges (`pfd_clear` in benches/loop.py) and gives an unanswered divider edge a reference edge of
  its own, 1 ns after it (a waiting reference edge is dropped); both runs of the bench do this.
- **No ladder preset starts the loop 300 to 1000 ppm off lock.** Loop bench, tt: +2027 ppm from vhi (lock
  time nan: the 200 ns windows were not within 50 ppm by the step), ff_cold +261 ppm. Cause: the presets lie
  2000 to 3000 ppm apart at 40 to 100 MHz/V, and a band's lock point can sit anywhere between them. Fix: the
  settling run starts from its preset codes with the filter's and the replica's capacitor nodes charged by
  `.ic` to the vctrl 600 ppm off lock on the side of the vmid preset, the pump holding until the release.
- **The spur bench's oscillator run, first try: no gain measured.** `signoff sim ... spur --corner tt`:
  "&const.vhi_v: no such variable". Cause: `let const.x = ...` does nothing when x is not yet a vector of the
  const plot. Fix: the deck declares the values it keeps across runs before the first analysis.
- **The spur run with a 300 ps maximum step stopped.** By-hand run of the spur deck at tt: "Timestep too
  small ... trouble with node pbias" at 172 ns (not studied further). Cause: the larger step itself, the only
  change against a run that passed. Fix: the step stays at most 100 ps; the time saved comes from reltol 1e-3
  (ngspice's default; 1e-4 rejected a third of the time points).

## Release 2: the logic (lo_ctrl)

- **The automatic skew picked the wrong direction.** First cocotb tune of LK on the stand-in blocks: band 16,
  skew (0,1), the loop locked at vctrl 0.68 V, above vmid (0.60 V), where DR8 asks for (1,0). Cause: the
  direction came from the search's vmid count over 64 periods, which read 653 against a target of 653 (one count
  is 0.15 %, about 0.09 V of vctrl there). Fix: the sequencer reads the side from the trim's counts of the same
  band, finer and taken just before the release: the lock point is above vmid when the channel's count is nearer
  the vhi count than the vlo count (vmid is the ladder's centre).
- **Tunes took 16 to 21 us.** `benches/logic.py` (channels_lock, stand-in tt): 9 of 23 channels over the 20 us
  of the lock_time row. Cause: the tune's count again of its band (design review, SR1) used the fill's
  512-period windows, 7.6 us of the tune, and every search window waited the full 32-period settle. Fix: the
  count again has its own window (WRETRIM, 256 periods by default, 3.7 us; its count error 4 % at code 40
  against the fill's 2 %), and the search's windows after the first wait half the settle (only the band moves):
  23 of 23 within 20 us, worst 17.8 us on the stand-in and 16.6 us on tests/cases/blocks_tt.json.
- **A channel between two bands was refused with NO_BAND.** channels_lock, LC on the stand-in blocks: the
  search's nearest band (64-period counts, one count 0.15 %) did not hold the channel at its vlo..vhi counts,
  though its neighbour did (the stand-in's bands overlap about 5 %, against 45 % designed). Fix: when the
  channel's count lies outside the chosen band, the neighbour on its side is counted once more; NO_BAND only if
  that one does not hold it either.
- **sdo's bit count was unknown after reset.** Icarus reset test: a STATUS read returned 0 with sen low from
  time 0. Cause: the bit count was cleared only by sen falling, an edge that a pin low from power-up never
  makes. Fix: the count clears while sen or rst_n is low.
- **The watchdog let vctrl fall for 17 reference periods.** cocotb ref_stopped with the plant's stopped
  reference (`ref` = 0): locked on LK, hold came 17 periods after the stop, and the plant's vctrl had fallen
  from 0.70 V to -1.8 V (the plant has no rail). Cause: refmon waited 16 fdiv edges with no change of the
  reference's divide-by-four. Fix: 10 edges, the least that a running reference never reaches at the divider's
  least ratio (rtl/refmon.sv): hold 11 periods after the stop.
- **The LO's frequency read from the plant's f_osc was 240 ppm low in lock.** cocotb, LK locked (stand-in tt):
  f_osc averaged -238 ppm while the divider's phase stood still. Cause: the plant gives f_osc at the period's
  end, after the pump's pulses early in the period; vctrl's mean over the period is higher. Fix: the harness
  reads the LO's error from the divider's phase (e = t_div - t_ref averaged over 32 periods at each end of a
  128-period span), within 25 ppm in lock.

## Release 2: the model bench (benches/model.py)

- **The pump's charge curve depended on the sweep's order.** First pump run at tt, vcp held at vmid, e swept
  down and back up: at e = +3 ns in (0,1) (1 ns behind the lock point) the charge read -9 fC on the way up
  against +100 fC expected. Cause: the replica loop (about 9 MHz) follows the one-sided pulses of the sweep
  within a few cycles and moves the up current with them. Fix: the run holds the replica at its lock point (vpg
  at its locked steady-state value, vdum on vcp); the curve is then the pump's charge with the replica as lock
  leaves it, free of history, and one monotonic sweep a state suffices.
- **Holding vpg alone put 80 fC on every cycle.** Same run with vpg held: +80 fC at e = 0 in (0,0) with equal
  up and down widths. Cause: with the amplifier overridden, vdum integrated the dummy path's imbalance on CD and
  drifted off vcp, and the steering switches dumped the difference each cycle. Fix: vdum held on vmid too
  (both through a resistor that is open for the first operating point): -3.9 fC at e = 0, 95 fC/ns.
- **The pump's up source read 1.05 mA in its noise run.** Up steered to vcp for the .noise operating point:
  the dummy path then sees the down current alone and the amplifier drives vpg to its rail. Fix: vpg held at
  the locked steady state's value (94.7 uA up, 94.7 uA down at tt).
- **A deck's title failed the bench.** The log check (any line with "error") matched the pump deck's title
  ("... against phase error"). Fix: titles and echoed names avoid the word.
- **The pump runs took 3.3 minutes a state.** Cause: reltol 1e-4 (copied from benches/cp.sp) and a 5 ps
  maximum step over 37 cycles. Fix: reltol at ngspice's default, 20 ps maximum step (the edges are found by the
  truncation error), one lead-in cycle and one monotonic sweep: about 30 s a state.
- **The ISF's kicks covered two thirds of the cycle.** The kicks are spaced by (6 + 1/24) periods of an
  estimated frequency; 1 % off, their phases advance 6 % of a cycle too far each and left a 2.1 rad gap, which
  a periodic interpolation filled with a straight line. Fix: the ISF is fitted as a Fourier series to the third
  harmonic (residual 1.3 % at tt) and the kicks are spaced from the bench's own measured frequency.
- **The edge jitter read 0.9 ps from the reference path.** .noise at the flop's second clock inverter with
  both inverters at their trip point: the first inverter's noise is multiplied by the second's small-signal
  gain there, which no edge sees for longer than its transition. Fix: the first inverter's output alone, its
  white noise integrated only within the edge's bandwidth (0.35 / t_r) and folded at the reference rate.

## Release 2: the oscillator and the divide-by-two (vco, div2_cml; RV1, RV3, RV5, RV10, RV11)

- **The divide-by-two needed 1.2 to 1.6 V of tank swing (RV1).** `benches/div2_sense.py` probes, ss_hot, 3.0 GHz:
  the first cut (1.0 mA tails, 420 Ohm loads) divided at 1.6 V peak-to-peak differential and not at 1.2 V; with
  its inputs at rest it stayed balanced and drifted off only slowly (its own ring frequency near 3.1 GHz at the
  output). Cause: the latch ring's own frequency sat at twice the output band, so the clock had to switch the
  tails outright. Fix: less tail current into a larger load, same swing, so that the ring runs by itself near
  the output band: 0.5 mA into 980 Ohm (rppd l=7u) ran at 1.46 (ss_hot) to 1.67 GHz (ff_cold) and divided
  2.6 to 3.4 GHz on at most 0.28 V at ss_hot (0.21 V at tt), but see the next entry: 0.7 mA into 700 Ohm.
- **The ratio sequence counted one period wrong at ss_hot with the 0.5 mA divide-by-two.** `signoff sim
  signoff/lo_synth.toml tuning --corner ss_hot`: 1 miscount in 66 periods (14 ck edges for 13, at a 7 to 13
  transition, 195 ns), divider_counts 1; ck swung only 0.09 to 1.0 V at 1.63 GHz (tt: rail to rail, 0 errors).
  Cause: the slower Q edges of the 0.5 mA latches (980 Ohm on about 70 fF) left cml2cmos short of swing with the
  divider's clock pin; a slow falling edge of ck clocked the first TSPC stage twice. A probe of divide-by-two,
  cml2cmos and the divider at P = 7 (3.27 GHz, 1.3 V): ck 0.04 to 1.07 V at 0.5 mA, 0.00 to 1.13 V at 0.7 mA
  into 700 Ohm and with the first cut. Fix: 0.7 mA into 700 Ohm (rppd l=5u): the ring runs by itself near
  2.0 GHz at ss_hot and 2.3 GHz at ff_cold, and still divides on 0.6 V or less.
- **Hold pairs narrower than the data pairs stopped the divide-by-two.** Same probes, hold pairs 8u against
  16u: no output at any swing up to 1.2 V at 2.6, 3.0 and 3.4 GHz (the latch outputs stayed balanced to 1 mV).
  Cause: at half the tail current each hold pair's gain fell below one, so the ring's balanced state became
  stable and a clock too small to switch the tails could not leave it. Fix: hold pairs equal to the data pairs;
  the ring's frequency is set by the tail current and the load instead (above).
- **Start-up gain 2.29 in band 31 at ss_hot (RV1).** `benches/div2_sense.py`, gain part, the first cut's tail
  (6 mA): (gm/2) / (G + gds/2) = 2.29 (gm 44.9 mS, gds 3.7 mS from the pair's operating point, G 8.0 mS from
  .ac of the tank with the pair off). Fix: a 2 mA tail segment switched by band4 (cascode gate from ncas through
  a PMOS pass): 2.55 at ss_hot with the varactors below; the upper bands keep 6 mA, so band 0's swing, the
  largest against the device rating at ff_cold, does not grow.
- **vctrl kept 18 % of a supply ripple (RV3).** .ac of bias, vco, coil, divide-by-two and the filter at ss_hot
  (pump on hold, vmid): 17.9 % of a 20 MHz vdd ripple on vctrl - vdd. Cause: 84 separate 2u x 0.13u varactor
  devices per group, each with its own source/drain junctions to vss on vctrl. Fix: 28 fingers of 2u x 0.39u
  sharing their diffusions (same gate area), and 1.3 pF from vctrl to vdd beside the varactors (RV11): 2.6 to
  4.0 % over the corners and the window; the pushing bench at ss_hot read 3.8 % (before the next fix). The
  longer channel costs 5 % of the tank's loss in band 31 and widens each band's range by about 40 %.
- **The tuning bench's reading drifted after it (RV10).** One transient of the tuning chain, band 16 at
  vdd - 0.29 V, tt, frequency in 4 ns windows: the tank rose 1.4 MHz (3 % of the band's range) from 6 to 94 ns
  and was still rising. Cause: the tail's 2f swing, rectified on the cascode's gate through its Cgs, pulled
  ncas down 20 mV with a time constant of about 25 ns (8 uA through 31 kOhm), and the mirror's drain, the tank's
  swing and its frequency with it; the varactors' gate bias (then 21 kOhm, about 40 ns) added a slower part.
  Fix: ncas fed with 60 uA through 3.9 kOhm and the gate bias halved to 10.5 kOhm: the frequency stays within
  50 kHz from 10 to 60 ns (2.4 pF on ncas instead settled slower, 0.33 MHz over 6 to 54 ns).
- **The settling run's charged start drifted off before the release.** Loop bench at tt, first run of the
  charged start: start_error_ppm read -137 against -600, and vctrl rose from 0.64 to 0.98 V in the first 60 ns
  after the release. Cause: the `.ic` held the replica's nodes (vcpf, vdum) at vcp as well; at that operating
  point the replica amplifier sat at its rail, and from t = 0 vcpf ran to 1.05 V in 5 ns and pulled vcp up
  through RF. Fix: the `.ic` holds the filter's nodes only (C1's node, vcp, vctrl); the replica takes its own
  operating point (vcpf = vcp through RF).
- **Bands 15 and 16 overlapped 27 % with the tail segment.** `signoff sim signoff/lo_synth.toml tuning` at tt and
  ss_hot: 27.6 and 27.3 % between bands 15 and 16 against 67 to 76 % elsewhere; the 15 to 16 step read 1.46 %
  (tt) and 1.28 % (ss_hot) against about 0.5 % around it. Cause: band4 switches the tail segment with the bank's
  MSB, and the larger swing alone lowers the tank's frequency by 1.3 to 1.9 LSB (the varactors' mean
  capacitance grows with the swing). Fix: bit 4 of 14.4 units instead of 16.
- **The pump's noise gave 3.8 ps of jitter.** First blocks at tt: each source's noise by .noise with it steered
  to vcp for good (vpg held), the two summed as independent and weighted by the on-time; the model's rows read
  jitter_ps 3.78, 3.59 of it from the pump (27 pA/rtHz at 1 MHz in (0,1), the nbias mirror's flicker). Cause:
  the replica loop makes the up current follow the down current within its bandwidth (about 9 MHz), so their
  common flicker cancels at vcp; and noise slow against the on-time gives a charge i t_on a period, an average
  current i d (PSD times d^2, not d). Fix: .noise of the two sources' difference current in the locked steady
  state, the replica loop closed (the current through CD, vdum against vcpf), white weighted by d and the
  low-frequency excess by d^2: 3.6 pA/rtHz at 1 MHz in (0,1) at ss_hot, jitter_ps 0.74 there.
- **The pump's curve stopped at +3 ns, short of the skewed lock points' reach.** Lock at +1.90 ns in (0,1) at
  tt (2.27 ns at ss_hot) plus the MASH's 1.38 ns reaches 3.3 to 3.7 ns, and the curve's last step (2.5 to 3 ns)
  is 8 % steeper than the rest in (0,0) and (0,1): the reference's falling edge (3.47 ns) meets the flops'
  reset there (the up pulse ends 50 ps later). Fix: the sweep runs over -3.5..+3.5 ns; the last window ends
  before the next reference edge.

## Release 2: the edge-by-edge model, second pass (pump compliance, folding)

- **The plant's vcp followed the loop anywhere, so the drift case could not lose lock.** vctrl 0.169 V at
  +16000 ppm with the tt blocks, -1.8 V within 11 periods of a stopped reference. Cause: the kernel's pump gave
  +-Icp whatever vcp. Fix: each source falls off as a square-law device in triode once vcp leaves the pump's
  window (Oscillator.vctrl_min, vdd - vctrl_max), I = Icp x (2 - x), to zero at the rail (model/loop.py);
  outside the window the current is looked at every 20 mV of vcp. With the tt blocks and an ideal preset tie
  (the logic bench's drift case on a copy of the tt blocks with r_preset 0, a run not committed) the lock went at
  +25852 ppm, vctrl 0.076 V, and the new search locked band 23 within 3.2 ppm; the case's drift bound rose
  from 8000 to 32000 periods, since below the window the loop still follows the oscillator's continued curve.
- **Every tune stopped at TRIM_RANGE once the blocks carried the preset's source resistance.** Logic bench on
  tests/cases/blocks_*.json as regenerated (r_preset 16.9 kOhm at tt, 19.4 at ss_hot): failures = 8, the
  same with the compliance off. Cause: C1's node settles through the ladder with tau about 1.5 to 1.7 us
  (cells/lpf.sp's own note), against the logic's settle of 32 periods (0.22 us) and windows of 256 or 512
  periods; the tune's recount at band 17 (tt) saw vctrl 0.58 -> 0.47 V at vlo (0.425) and 0.50 -> 0.69 V at
  vhi (0.773), d about a fifth of the rule's, code 164 against the rule's 31.6 (a check script run on the plant, not committed).
  With r_preset = 0 the same count gives 33.3 at ss_hot (rule 31.7). Not fixed in the model (the plant reads
  the preset as built); the preset, or the logic's settle, must change (report of h_model2).
- **In-band folding 9.9 dB at ss_hot: a kink of the pump sweep's stimulus, the MMD's delay per ratio, and
  the curve's point scatter; not the pump's smooth curvature.** Runs of one channel with the skew state's Q(e)
  altered (check scripts on the model, not committed; 2^16 periods, the ss_hot blocks with 0.25 ns steps); devices -121.5 dBc/Hz
  in-band at ss_hot. (1,0), LH: the MASH-and-fold part reads -104.4 dBc/Hz; the one point at e = -2.75 ns
  (-3.4 fC off the line) moved onto the line gives -119.8. That kink sits at -(T/2 - tau1): the sweep's divider
  is high half a period, and its falling edge meets the divider flop's reset there; fdiv is low only one ck
  period before its rise, so the loop has no such edge (an artefact of the stimulus). (0,1), LW: -108.6; the
  point at +2.75 ns on the line, -113.1: the reference's falling edge meets the reference flop's reset at
  +(T/2 - tau1), which the 50 % reference also does in the loop (real). The curve as its line: -121.1, of which
  the MMD's measured delay per ratio (7, 9, 13, 14 at 279.7 ps, 8, 11, 12 at 283.5 ps) is the whole: with that
  delay flat, -136.9. A degree-2 fit of the points folds to -137.0; the line plus 0.25 fC rms of seeded scatter
  per point to -116 to -122. Fix: pending in the measurement (the sweep's divider shaped as fdiv, finer and
  averaged points near T/2 - tau1, the MMD's delay per pair of ratios) and the divider (a retime on ck if the
  delay spread holds); the model keeps the curve as measured.

## Release 2: the filter's preset (bias_beta's ladder, lpf's switches, the sequencer's settle)

- **No channel locked with the preset as built: C1's node settled through 14 to 19 kOhm (tau 1.5 to 1.7 us)
  against the logic's 32-period settle (0.22 us).** The ladder's nodes were high-impedance (vmid from a
  20 kOhm + 20 kOhm divider, vlo and vhi 9 kOhm further) and two switches of a few kOhm stood in series.
  Fix: the ladder and its divider scaled by 10 (ten parallel copies of each rppd, 10 I_unit; vhi - vlo and
  the ratio to R1 unchanged), the switches six and twelve times wider: r_preset 1.6 to 2.0 kOhm over the
  corners (ladder 0.38 to 0.47 V, vhi 0.77 V; a settling deck run by hand, not committed). Cost: bias_beta's supply
  0.13 -> 0.58 mA at tt (0.70 mW; 0.79 mW at ff_cold), always on: bias_beta has no preset input to gate it.
- **One wide PMOS switch read more resistance than its fingers: w=96u gave 4.6 kOhm on the vhi path at
  ss_hot, w=8u m=12 (the same 96u) 0.15 kOhm** (w=32u 1.9 kOhm). Cause: not traced; the kit's devices are
  used as single fingers of at most 8u elsewhere here. Fix: switches drawn as w=8u (PMOS) or w=4u (NMOS)
  fingers with m.
- **With the preset settled, the trim code moved from 36..39 to 31..32 (the rule's value) and the lock time
  rose 3 us.** The 32-period settle had counted vhi about 12 % short (d too small, code too large). A preset
  settle of its own (PSETTLE, 160 periods, 6.9 tau at ss_hot) put the worst channel at 20.41 us on
  the tt blocks (LF, LI over 20 us): each tune has up to four preset steps (to vmid for the search, vlo, vhi,
  the release). Fix: 128 periods (5.5 tau at ss_hot), the search's start waits half of it, the release none
  when its preset is the trim's last (vhi): worst channel 18.85 us (benches/logic.py --lock-rows, tt blocks
  with r_preset 1.83 kOhm).
- **The supply pushing bench read 2.10 ps at ss_hot with 28 varactor fingers.** `signoff sim signoff/lo_synth.toml
  pushing --corner ss_hot`: dj_pp_ps 2.10, of which the tank's own 1.79 (dj_tank_pp_ps), with vctrl keeping only
  3.7 % of the ripple. Cause: the longer varactors raised Kvco to 93 to 97 MHz/V in the upper bands at ss_hot,
  and their threshold follows vdd through the channel-to-body voltage whatever vctrl does; a stiff ncas fed
  through 3.9 kOhm from en had doubled the tank's share before (1.6 to 3.0 ps in a 105 ns cut of the bench).
  Fix: ncas from a current mirrored off nbias, 24 fingers, and 0.78 pF fixed (the array 3.5 % lower, which also
  keeps ck within cml2cmos's range at ss_hot): 1.21 ps at ss_hot (tank 0.79 ps).
- **RV10's ramp check misses at tt (open).** `benches/ramp_check.py` at tt, band 16 (46.7 MHz range): the static
  4 + 4 ns points read 0.8 to 3.2 % of the range above the mean of the up and down ramp readings (limit 1 %);
  up alone -5.1 %, down alone -1.9 %, so the gates' lag (about +-1.6 %) cancels and a common -3.4 % remains.
  The start-up settling left after the ncas fix is 0.35 % of the range (40 ns run, vdd - 0.29 V). Cause not
  found in this session: the next runs are one long static run (150 ns) at the five levels, and the ramp at
  half the slope.

## Release 2: integration (the lead's runs)

- **The planted fault's own test could not run in signoff's copy of the project.** Clean-clone CI run of commit
  bb8285b: faults check error, "the command fails without the fault": cocotb left no results. Cause: the cocotb
  runner hands the script's sys.path to the simulator, and `python3 benches/logic.py` puts `benches/` on it, where
  `benches/model.py` (the model bench) stood in for the `model` package; in the main tree the project's root came
  first by chance of the path's order. Fix: benches/logic.py puts the project's root and the harness first and
  leaves its own folder out (`signoff run signoff/lo_synth.toml --only faults` on that clone: PASS).
- **The loop bench's ff_cold settling run stopped at 2.69 us** (ngspice: time step too small, trouble with node
  nbias), same CI run, band 16 locking at vctrl 0.779 V. Not understood; the rows stand pending for ff_cold.
- **A model bench test read the regenerated ff_cold blocks' (1,0) pump curve from -2.0 ns** (the sweep's cycles
  from -3.5 to -2.25 ns lost): a listed miss in tests/test_model_bench.py, pending as `pump_sweep`.

## Release 2: the trim over the window (rtl/trim.sv, rtl/seq.sv, rtl/lowin.sv, model/linear.py)

- **bandwidth_low missed at ff_cold: 0.726 MHz against 0.75** (model bench, clean-clone CI run of commit bb8285b;
  `python3 -m model.rows tests/cases/blocks_ff_cold.json` on the first rule). Cause: the trim held
  (20 + code) (f(vhi) - f(vlo)) constant, the gain of the whole ladder, but the MOS varactors' gain is not flat:
  in ff_cold's band 0 it reads about 85 MHz/V at the window's lower quarter (0.467 V) against 129 near vmid, so
  the local gain against the ladder's chord spread 0.77 to 1.15 (tt 0.78 to 1.14, ss_hot 0.79 to 1.16, where it
  falls across the window instead of peaking); beside it the code's step with whole counts over 256 periods
  (0.96 to 1.04 at ff_cold), while the filter's network (the crossover against Icp R1 Kvco / 2 pi N: 0.70 to
  0.86, lowest at ss_hot) and R1 / R_ladder (0.762 to 0.788) set each corner's centre. Fix: the chord of the
  part of the ladder that holds the lock point. The sequencer reads the lock point's place from the search's
  vmid count and the table's code; a lock point in an outer quarter is counted at vmid and its end and takes
  twice that half's chord, one in the inner half the whole ladder's as before; the counts are lambda counts
  (a half ladder is 11 to 15 whole counts over 256 periods); K 1.711 to 1.76 GHz (TRIMK 6258) centred on the
  three corners. `python3 -m model.rows` (13 lock points a band): 0.852 to 1.168 / 0.873 to 1.160 / 0.783 to
  1.183 MHz at tt / ss_hot / ff_cold, PM at least 52.2 / 51.4 / 55.5 deg, codes 27 to 58, none saturated.
- **The search picked band 16 for LJ and LK at ff_cold, locking at 0.739 and 0.779 V** (beyond vhi, 0.774 V)
  where band 15 holds them at 0.53 and 0.56 V (benches/logic.py --lock-rows tests/cases/blocks_ff_cold.json on
  the first rule). Cause: the vmid counts of bands 15 and 16 (22.6 MHz apart at the tail segment's switch)
  stood 2 and 3 whole counts from the target over 64 periods, a tie within a count, which the first window
  (band 16) kept; the trim's whole counts then read the target inside band 16's vlo..vhi. Fix (with the trim
  above): the outer quarter's count at vhi in lambda counts reads the target beyond vhi, and the retry takes
  band 15.
- **LU at ff_cold missed channels_lock after the trim's change (22 of 23), locked at -9.9 ppm** (benches/logic.py
  --lock-rows tests/cases/blocks_ff_cold.json). Cause: the harness read the LO's error as the difference of
  32-period means of the divider's phase 128 periods apart; in a steady lock the MASH's phase pattern left
  those means wandering +-25 ps, so windows read up to 62 ppm (64.7 ppm for LU on the first rule too): whether
  the check's last window fell under 50 ppm was chance of the timing, which the trim's new windows moved. Fix
  (tests/cocotb/lo_harness.py, freq_err_ppm): the slope of the least-squares line through the same 160
  periods, 37 ppm at most in LU's steady lock. The lock times read lower with it: worst channel 14.48 / 13.97 /
  14.51 us at tt / ss_hot / ff_cold, against 18.76 / 18.76 us at tt / ss_hot (and ff_cold's miss) with the
  two means on the same logic.
- **RV10's ramp check: three attempts, still over 1 % (open).** Runs of `signoff sim signoff/lo_synth.toml
  ramp_check --corner tt` on copies of commit 4210384 with benches/ramp_check.py changed as named; band 16, range
  46.8 MHz. (1) Twice the time points a cycle in both the static points and the ramp: 2.58 % (from 3.16 %), so
  the integrator's own frequency error (trap, 50 points a cycle, about 0.04 % of f, 2.6 % of a band's range)
  differs between the two readings by about 0.6 % of the range: the ramp ran at tuning.tmax_of's step, the
  static points at chain_fit's, 7 % finer. (2) The ramp at the static points' step and the static points read
  after 8 ns of start-up instead of 4: 1.44 %. A 104 ns static run at each level (the same bench, its run cut by
  the bench's time-out) shows why: the tank's frequency falls by 0.4 to 0.8 MHz (0.9 to 1.7 % of the range) from
  the 4 to 8 ns window to 20 ns, with a time constant of about 5 ns, and rises again by about 0.1 MHz over the
  next 80 ns: the tuning bench's 4 + 4 ns reading stands 0.03 % of f above the settled one, which is small for
  coverage and overlap but not against 1 % of a band's range. (3) As (2) with the ramp twice as slow (240 ns each
  way): 1.11 %; the difference of the up and the down reading at each level (2.0, 4.0, 3.9, 2.8, 0.8 % of the range
  at the five levels) did not change with the slope, so it is not the gates' 20 ns lag, which would halve; what
  holds the oscillator's frequency to the direction vctrl came from is not found. The row stays pending with its
  figure from the CI run; the ramp now runs at the static points' step (benches/ramp_check.py), and the tuning
  bench keeps its 4 + 4 ns reading (8 + 4 ns would add about 3.7 minutes at tt to a 17 to 22 minute bench for
  0.4 MHz).

## Release 2: the planted circuit faults (tests/faults/, [[fault]] in signoff/lo_synth.toml)

- **channels_locked cannot be the row that catches a circuit fault in the model bench.** A slip that stops
  any channel from locking leaves the logic's lock rows without lock_time_us (printed only when every channel
  locks); benches/model.py owes that figure and then exits non-zero, signoff voids the run, and a run that
  failed is no catch (the faults check counts only an item that went from pass to fail). The preset switches
  at minimum width, the project's own failure (r_preset 14 to 19 kOhm, every tune stopped at TRIM_RANGE),
  would have ended so. Fix: the model fault is a slip that keeps every channel locking and moves a row that
  the clean design meets at every corner: R1 drawn at w=0.5u (tests/faults/lpf_r1_half_width.patch), caught
  by bandwidth_high (bw_max_mhz 1.485 / 1.478 / 1.625 at tt / ss_hot / ff_cold, 23 channels locked; `signoff
  run signoff/lo_synth.toml --only =spec --items=bandwidth_high -j 2` on a patched copy of commit 4210384).
- **`make loop-transistors` on commit 4210384 did not lock within its 2.7 us (open).** Channel LK at tt, band 13,
  pump code 29 (the trim rule before commit feab73b), skew (1,0), 396 transistors, 71 minutes on one thread. The
  fit (the oscillator's static curve at the deck's own step, 20 points a cycle) put the lock at vctrl 0.720 V and
  the start at 0.700 V (-600 ppm); the whole deck read -6455 ppm at the release, dived to -11345 ppm at 0.23 us,
  crossed zero at 0.65 us and 2.0 us, and held +1100 to +1300 ppm from 0.9 to 1.8 us with vctrl at 1.05 to
  1.09 V, above the pump's window (vhi 0.91 V), where the varactors' gain falls and the pump's up source has
  about 0.1 V of headroom; after the 0.5 ns step at 1.2 us it fell to -2175 ppm at 2.2 us and read -79 ppm at
  2.7 us (freq_error_ppm 916 over the last 0.5 us; power 14.43 mW). The whole deck's own lock point lies near
  vctrl 0.95 V, 0.23 V (about 6500 ppm) above the fit's at the same step, while the loop bench's transistor run
  (30 points a cycle, started in lock) reads the whole deck's held frequency 800 to 1200 ppm below its fit. Cause
  of the difference not found.

## Release 2: the loop bench at ff_cold and the model's comparison (benches/loop.py, model/step.py)

- **The ff_cold settling run stopped at 2.69 us (time step too small, trouble with node nbias).** Reproduced with
  `signoff sim signoff/lo_synth.toml loop --corner ff_cold` on commit 4210384: band 16, lock at vctrl 0.779 V,
  skew (1,0), pump code 41, the stop at 2.69281 us; the same deck with `itl4=100` stopped at the same time. Two
  causes. (1) The band: the fit read bands 16 to 18 (its first guess, 17, and its neighbours) and stopped
  walking once one of them held the target inside the window, so band 15, whose vmid frequency lay 2660 ppm above
  the target against band 16's 5100 ppm below, was never read, though it is the sequencer's pick
  (rtl/bandsearch.sv: the band whose vmid count lies nearest the target); at tt and ss_hot the same rule picks
  bands 13 and 10. (2) The solver: the settling deck ran with `xtrtol=50` (ngspice's trtol is 7, cut to 1 with
  XSPICE devices), so the truncation-error control let the step run at its 100 ps cap into the reference flop's
  reset edge (up's fall, an edge inside the detector that no source breakpoint marks): the last accepted point
  lay on that edge (up at 0.20 V after a full 100 ps step), and no smaller step converged. With `xtrtol=7` the
  same band-16 deck ran through 2.75 us (the LO 26.6 ppm off over 2.25 to 2.75 us); with `xtrtol=7` and a 200 ps
  cap it stopped the same way at 0.86 us, again a full step into up's fall (up at 0.61 V). Fix: the fit reads
  both neighbours of its pick and picks by the sequencer's rule (first guesses 13, 10, 15 at tt, ss_hot,
  ff_cold), and the settling deck runs at `xtrtol=7` (about a quarter more time points; 11.1 to 13.4 minutes a
  settling run on the loaded machine). `signoff sim signoff/lo_synth.toml loop --corner ff_cold` then ran band 15
  (lock at vctrl 0.554 V, skew (0,1), code 32) to freq_error_ppm 0.12, count_errors 0, sign_errors 0 (21.7
  minutes for the whole bench, three corners side by side).
- **The model's step response drifted from its own start.** First comparisons on the tt and ff_cold runs (check
  script on the runs' folders, not committed): the model's response drifted 0.05 to 0.09 ns from 0 over the 2 us
  after the step (10 to 18 % of the peak) while the settling run's returned. Cause: the model's run starts in lock
  on the MASH's first word; in (1,0) its first divider edge paired with the reference edge before it (e = +5.16 ns
  at tt, a kick to +3700 ppm), and the loop's slow zero had not cleared that 1.4 us later; each response's
  frequency before the step was also read from two edges only. Fix (model/step.py): model_agreement takes the run
  with the step less the same run without it, the run starts at the measured curve's lock point, and both
  responses' frequencies are least-squares fits over the 0.5 us before the step.
- **The loop bench's pump sweep at ss_hot found the replica amplifier railed.** First ss_hot run of the sweep
  (vcp held at 0.572 V, (1,0), code 31): the operating point put vpg at 1.140 V (the up source off), the charge
  read -77 fC at e = 0 where +259 fC was due, and step_error_pct read 905 %. Cause: the replica's loop has a second
  operating point with vpg at the rail (cells/cp.sp notes such a latch); the model bench's sweep
  (benches/lib/model_pump.sp, vcp at vmid) has the same open start and found vpg 0.70 V at ss_hot. Fix: the
  sweep starts the replica balanced by `.nodeset`, as the whole deck does (benches/lib/loop_nodeset.py): vpg
  0.689 V, +259 fC at e = 0, lock at -2.12 ns; it fails when vpg lies within 0.1 V of a rail or the charge keeps
  one sign.
- **The ff_cold transistor run's operating point failed at pump code 32.** `signoff sim signoff/lo_synth.toml loop
  --corner ff_cold` after the trim rule's new constant (K_TRIM 1.76 GHz, code 32 where 30 had run): trans_pre.sp
  stopped in its operating point (dynamic gmin, true gmin and source stepping failed, then "Transient op failed,
  timestep too small"); the .ic of the filter and the pump moved by under 3 mV from the run at code 30, which
  converged. Cause: the whole deck's operating point (RV4) needs more Newton iterations than ngspice's ITL1 of 100
  allows from the nodeset's start, and the stepping fallbacks do not recover it. Fix: `.options itl1=400` in the
  whole deck (the manual's DC iteration limit): the same deck, run to 0.2 ns, converged without stepping;
  `.nodeset` of the pump DAC's switched-off drains (d0 to d6 at 0 V) alone did not.
- **model_agreement reads 17.6 % at ss_hot against 8.8 % at tt and 8.0 % at ff_cold (open, cause not settled).** The settling run's
  response was the faster and less damped one at ss_hot (overshoot 0.158 ns against the model's 0.093 ns). A
  candidate: the model's pump curve is read as the model bench reads it, with the replica amplifier held at its lock
  point, while in the loop the replica holds I_up (T - t_up) = I_dn (T - t_dn) within its own loop (about 20 ns), so
  a phase error held longer moves I_up too, and near a skewed lock point the settled charge grows as
  I (e - e_lock) T / (T - t_on), t_on = tau1 + tau2 on both sides: 1.39 at ff_cold, 1.50 at tt, 1.70 at ss_hot.
  On the first runs' folders (pump codes 30 and 31; check script, not committed) the held curve scaled by 1.2 read
  11.3 % at ss_hot (from 17.4) and 6.0 % at ff_cold (from 11.9), but 10.5 % at tt (from 10.3), and the curve read with the replica free
  and each error held 8 cycles (1.4 times the held slope at ff_cold's lock point) read 10.2 % at ff_cold: the
  replica is not the whole cause. The model has no state for the replica; its bandwidth and margin rows read the
  held curve too.
- **lo_count lost 12 of 48 counts at ss_hot at the top of the range** (the tuning bench's end run, clean-clone
  CI run of commit bb8285b; an ngspice run of that run's deck with the cells of commit 2b47ab1 at ss_hot gave
  the same 12). Cause: the clock gate's NAND (0.6u pMOS, 0.8u nMOS) could not lift ckgb, the clock driver's
  4.5u of gate, to vdd within ck's low phase when ck comes from cml2cmos at 1.57 GHz with 250 ps edges: ckg fell
  only to 0.12 to 0.44 V, the flops' precharge node stopped part-way and the ring stood still for a cycle now
  and then (the ideal 40 ps clock of benches/design/lo_count.sp never showed it). Fix: the NAND at 2u: the same
  deck counts all 48 right, ckg swings rail to rail; the design bench reads 0 errors at tt and ss_hot.

## Release 2: in-band folding and the pump sweep (benches/model.py, benches/lib/model_pump.sp; inband_folding)

- **The pump sweep's (1,0) kink came from its own divider stimulus.** The sweep drove the divider with a 50 % square
  wave whose falling edge met the divider flop's reset at e = -(T/2 - tau1) (a point 3.4 fC off the line at ss_hot;
  at ff_cold the (1,0) cycles from -3.5 to -2.25 ns were lost). fdiv is low one ck period before it rises and has no
  such edge. Fix: the sweep's divider shaped as fdiv (low 1/f_ck, 0.69 to 0.71 ns, before each rising edge): the
  (1,0) curve lies within 0.20 / 0.29 / 0.21 fC of its line over the lock point -+ 1.38 ns at tt / ss_hot / ff_cold
  (curve_10_span_dev_fc) and ff_cold loses no cycle. Attempt 1, with 0.125 ns steps in the skewed states, out and
  back: inband_delta_db 12.28 / 14.13 / 7.11 dB (`signoff sim signoff/lo_synth.toml model --corner C --out
  build/h_fold/model_C`; the clean-clone CI run of bb8285b read 14.96 / 19.50 / 7.21).
- **The reference's falling edge meeting the reference flop's reset is a real kink in (0,1), inside the MASH's span
  at tt and ss_hot.** The kit flop (sg13g2_dfrbp_1) clears Q through its master and the open slave gate while CLK is
  high, through the slave's keeper while CLK is low; in (0,1) the reset that ends the up pulse comes at e + tau1 and
  the reference falls at T/2. In 20 ps steps: a bump of +3.8 fC about 100 ps wide at 3.00 ns (tt), +5.7 fC about 140
  ps wide at 2.81 ns (ss_hot), then about -1.2 fC recovering over 0.3 ns; T/2 - tau1 is 3.03 / 2.85 / 3.15 ns and
  the span from the (0,1) lock point reaches 0.25 / 0.80 ns past it at tt / ss_hot and stops 0.15 ns short at
  ff_cold (kink_01_margin_ns). The same edge meets the (1,1) reset at T/2 - tau1 - tau2 (0.6 ns at ss_hot; skew off
  only). The (1,0) state has none: its reference flop resets at tau1 + tau2, 0.6 to 1.5 ns before T/2 whatever e,
  and fdiv falls one ck period before it rises. A 0.15 ns grid sampled the bump by chance (0.81 fC at tt, row 5.47
  dB: `--out build/h_fold/model3_tt`), so the bench now reads (0,1) again at T/2 - tau1 -+ 0.12 ns in 20 ps steps (a
  second deck): the row reads 11.27 / 20.17 / 7.03 dB (attempt 2, the bench as left here, `signoff sim
  signoff/lo_synth.toml model --corner C --out build/h_fold/model5_C`; jitter at ss_hot 1.93 ps, from 0.89 without
  the bump). Not fixed in the circuit: the sequencer picking (1,0) at every lock point keeps the span off it
  (attempt 3 below); pulsed flop clocks in the detector (clock high for three slow inverters after each rising edge,
  so that it is always low at the reset) removed the bump in the pump deck at ss_hot (check run, cells/pfd_sr.sp
  unchanged, the pfd bench not run).
- **Numerical scatter of the pump sweep folded the MASH's noise by itself.** At reltol 1e-3 the (1,0) curve's second
  difference read 0.146 fC rms at tt, at reltol 1e-4 0.035, with abstol 1e-13 and chgtol 1e-16 as well 0.019 (the
  pump deck alone, check runs), at about 1.25 and 2.6 times the time a period. With the sequencer on (1,0) and the
  MMD's delay flat (model check, below) the tt row read 3.04 dB on the 1e-3 curve, 1.57 on the 1e-4 curve. Fix:
  reltol 1e-4 in model_pump.sp. The two reads of a fine point (out and back) then differ by 0.02 to 0.03 fC rms
  except in (0,1) at ss_hot (0.19 fC rms, 0.44 at most, after the kink): only (0,1) is swept back. The reference
  path's edge slope (its edge jitter) was the difference of two adjacent time points and moved 16 % with reltol at
  ss_hot (integer mode's in-band 0.8 dB): now the slope between the vdd/2 -+ 0.1 vdd crossings.
- **The MMD's delay follows the LSB of the word at its pins, not the ratio of the cycle it ends.** The bench's MMD
  deck with 33 words, each ratio followed by an even and an odd word, at ss_hot (check script
  build/h_fold/mmd_parity.py): 279.74 ps (sd 0.11 ps, 18 edges) with p0 = 0 at the pins during the edge, 283.62 ps
  (sd 0.06, 16) with p0 = 1, whatever the ratio; t_mmd_p0_step_ps 2.90 / 3.88 / 2.39 at tt / ss_hot / ff_cold. p0
  reaches the first 2/3 cell directly (cells/mmd.sp); p1..p3 are latched. The kernel keys the delay to the ending
  cycle's ratio (model/loop.py), the same spread on another sequence; keyed to the word at the pins (a patched copy
  of the kernel) the row reads 2.2 to 3.0 dB higher. Not fixed (cells/mmd.sp, model/loop.py).
- **Attempts on the row, as model checks of design changes on the bench's blocks** (build/h_fold/rows_variant.py
  build/h_fold/model5_C/spec/model/C/blocks.json VARIANT; all 23 channels as model.rows; tt / ss_hot / ff_cold):
  attempt 3, the sequencer picks (1,0) at every lock point (DR8 changed): 5.56 / 4.80 / 8.10 dB, vcp 0.432..0.731 /
  0.384..0.748 / 0.431..0.786 V (inside the window); attempt 4, that and an MMD whose edge does not see p0 (its
  delay flat): 1.93 / 1.08 / 4.58 dB; the MMD flat with DR8 as built: 10.72 / 20.47 / 4.38 dB; (1,0) with the delay
  keyed to the word at the pins: 8.53 / 7.57 / 10.28 dB. With both changes the row is met at tt and ss_hot; at
  ff_cold tau2 (1.62 ns) leaves the span 0.24 ns from e = 0, where the skewed curves bend (0.21 fC from the line in
  (1,0)), and the row stays over 3 dB: a longer tau2 at ff_cold is the next step (pfd_tau2 allows 1.6 to 2.3 ns).
  The bench took 16.8 / 16.7 / 12.4 minutes (measure, model, logic; model5 runs).

## Release 2 closed: frequencies without the step's error

- **One c a run does not hold over the band array.** benches/design/trap_spread.py at tt, each point fitted
  alone from 40 and 200 points a cycle: c is 0.99 at band 0's bottom (0.30 V), 1.12 at its top and 1.15 to 1.22
  over bands 8 to 31. Cause not found. With band 16's top as the run's c, a reading at 50 points a cycle keeps
  208 ppm at band 0's bottom (the tuning bench read 195 ppm there against the point's own fit), 80 ppm at
  cover_high's point and within 50 ppm from band 8 down. Fix: the run's c is fitted on band 16's top, among the
  channels' bands, and the benches stay at 50 points a cycle, because the residual grows with the step squared.
- **A step set by the truncation control is not corrected by c e.** Bands 0, 16 and 31 at tt with the maximum
  step at 25 and 15 points a cycle, where the truncation control sets 28 to 39 points and shortens the steps
  where the waveform bends: corrected with each point's own c they still missed the step-free frequency by -186
  to +320 ppm, against -52 to +10 ppm at 37 points a cycle under tmax. Fix: every corrected reading keeps tmax
  in control of the step.
- **The tuning bench stays over 15 minutes.** `signoff sim signoff/lo_synth.toml tuning --corner tt` took 19.4
  minutes beside seven other workers (bands 8.6, the fit 0.4, ends 4.1, sequence 6.3). The end runs now stop
  on their last owed fdiv edge (48 ns against 52.5 at band 0), and the fit reuses the bands' own reading of its
  point. A coarser step is ruled out by the residual above. Not fixed: on signoff/pending as tuning_time.
- **The ramp check is not a step effect.** ramp_check at tt with every reading corrected: 2.20 %, as before; the
  error taken out of a ramp reading and out of its static point differ by 3.3 ppm at most. ramp_agreement stays
  pending with its cause open.

## Release 2 closed: the skew choice and the in-band budget

Model checks on `tests/cases/blocks_{tt,ss_hot,ff_cold}.json` with the divider's delay flat and the (0,1) curve
replaced by the (1,0) curve mirrored; the figures and their bounds are in `doc/inband_budget.md`.

- **A straight detector and a flat divider still leave 1.7 dB at ff_cold.** With both skewed curves exactly
  straight the row reads 0.58 / 0.54 / 1.73 dB at tt / ss_hot / ff_cold, 2.00 dB at ff_cold with tau2 at 2.1 ns.
  Integer mode is quietest at ff_cold (-128.0 dBc/Hz), so the skewed pump's own noise and the oscillator's and
  the MASH's residues count most there. Fix: none in the sequencer; the detector's and the divider's bounds
  are set at ff_cold, where about 1 dB is left for them.
- **tau2 of 1.8 ns misses the row at ss_hot and ff_cold with today's knee.** The (1,0) curve leaves its line 0.5
  to 0.8 ns before e = 0, inside the span once tau2 is under about 1.9 ns: 3.29 / 3.30 dB at ss_hot / ff_cold
  with tau2 1.8 ns, 1.47 / 2.01 dB with 2.1 ns. Fix: tau2 of 2.0 ns (ss_hot) to 2.1 ns (ff_cold), or a knee
  sharper than today's, since RP4's re-arm bound caps tau2 near 1.95 ns at ss_hot.
- **A curve's largest departure from its line does not predict the row.** A parabola departing 0.1 fC reads
  3.21 dB at ff_cold, while the measured (1,0) curve departing 0.10 fC (mostly scatter) reads 2.01 dB against the
  straight line's 2.00. Fix: the bounds are given per shape (smooth bend 0.06 fC, kink 0.08 fC, word-dependent
  divider delay 0.4 ps allocated), and every redesigned curve is judged by the row itself.
- **The sequencer always at (1,0) (attempt 3) gives up the pump's margin at the window's lower quarter.** At a
  lock point a quarter of the window above its bottom, (1,0) leaves vcp 0.033 / 0.029 / 0.033 V inside the
  window at tt / ss_hot / ff_cold against 0.070 / 0.052 / 0.081 V in (0,1); at the upper quarter, (0,1) leaves
  0.003 V at ss_hot. Fix: DR8 kept in `rtl/seq.sv` now that both skewed states are linear; the model prints
  `vcp_margin_v` over the 23 channels.
- **The model would have put a retimed divider's edge one ck period early.** `model/loop.py` scheduled fdiv
  t_mmd after the ck edge that completes the count, and a retimed MMD's deck reads t_mmd from the retiming edge,
  one ck later. Fix: `Dividers.latency_ck` (default 0, so today's blocks files load as they are) adds that
  many ck periods, and the second of `blocks.RATIO_CONVENTIONS` covers a divider that takes its word one cycle
  later.

## Release 2 closed: the oscillator's whole noise

- **The varactors' gate bias was the loudest source on the tank's tuning (RV14).** A .noise of `xosc.vgb1` on
  bias_beta, vco (band 0) and the coil at ss_hot, vctrl 0.573 V, read 530 nV/rtHz at 100 kHz and 135 at 1 MHz.
  Of that, 95 % at 100 kHz was bias_beta's own devices (xmp1, xmp2, xmn1) on nbias, which the I_unit sink
  carried onto vgb with a gain gm (Rga + Rgb) of about 4.6. The sink's flicker gave 127 nV and the resistors 10
  to 18 nV. Fix in cells/vco.sp: the sink's gate now comes through 1 MOhm and 10 pF (16 kHz), and the sink is
  4 x I_unit with the resistors at a quarter, so the resistors' and the sink's own noise reach the gates halved.
  Its devices are stacks of four nbias units, with 32 times the diode's gate area for flicker. The same .noise
  reads 87 nV at 100 kHz and 25 at 1 MHz at vgb1 (vga1: 123 to 25 nV at 100 kHz). What is left at 1 MHz is
  mostly each gate's own 10.4 kOhm return (15 nV), which sets how fast the gates recover and stays.
- **One long sink device did not track the nbias diode.** A w=32u l=4u sink (W/L of four units) carried 6.7,
  7.4 and 8.1 I_unit at ss_hot, tt and ff_cold instead of 4, so vgb would have moved by up to 0.4 V. Cause: the
  1 um unit's short-channel current is not that of a 4 um device at the same W/L. Fix: 16 strings of four
  w=2u l=1u units in series. The gate levels then sit within 11 mV of release 2's at ss_hot and ff_cold and
  within 1 mV at tt (rppd lengths trimmed at tt: vdd - 0.110 and vdd - 0.476 V).
- **The filter's capacitor on nbias slowed bias_beta's start-up.** With the filter fed from nbias and a bypass
  switch to it, nbias had 10 pF more to charge, and vgb stood 258 mV from its final level 1 us after en rose at
  ss_hot (7.7 mV before). Fix: the filter is fed from a local diode of the same stacks, carrying 80 uA from a new
  leg of the cascode feed's PMOS mirror (xmcp), so nbias sees one more gate only. vgb is now 23.5 mV off 1 us
  after en and 2.5 mV off after 1.5 us (0.4 mV before), before the fill's first count at about 1.9 us.
- **The 10 us filter would still be settling through the trim table's fill.** Fix: xsf shorts the filter
  resistor until en, delayed through 1 MOhm and 3 pF, trips an inverter, 1.9 / 2.3 / 2.8 us after en rises at
  ff_cold / tt / ss_hot (transient of bias_beta and vco with the tank held).
- **The gates' share of a vctrl change (RP2).** `signoff sim signoff/lo_synth.toml gate_share --corner ss_hot`
  (benches/gate_share.sp, new row gate_share): the share at 1 MHz less the share over a tune's window, the
  larger group, reads 0.31 % (0.29 at tt, 0.25 at ff_cold) against the row's 1 %. Release 2's bias read 1.47 %
  at ss_hot, from group B through Rga + Rgb and the 0.34 pF. The windows' share is 0.001 % or less in both. The
  deck runs the oscillator stopped. Under oscillation the step's share is larger (about 12 % against 9 % here),
  but the return is the same RC.
- **The gate gains depend on when the chain is read.** The model bench's gains at ss_hot with the chain read at
  6 + 6 ns against 4 + 4 ns moved by up to 24 % at the upper level (group A, -43.6 against -54.0 MHz/V), because
  the gates' mean still returns from the start-up's swing (tau about 20 ns). They are read at 6 + 6 ns, the
  window of the tuning curves they are scaled with.
- **The model's jitter had no frequency-noise term (RV14).** model/noise.py now adds the gates' noise through
  each group's measured gain and vctrl's thermal noise from R1, R3 and the replica's resistor, shaped by
  |1 - H|^2 like the oscillator's own (doc/model_noise_fm_ss_hot.png, channel LK). `signoff sim
  signoff/lo_synth.toml model --corner ss_hot --out build/model_ss` (commit 66e7686): jitter_ps 1.929
  (channel 9) with jitter_fm_ps 0.158 beside jitter_osc_ps 0.089 and jitter_mash_fold_ps 1.873; the seeded
  check jitter_td_ps 1.934. Gains at vctrl 0.437 / 0.712 V: group A -26.1 / -46.7 MHz/V, group B -54.2 /
  -13.0 MHz/V; gate noise at 100 kHz 23.0 nV (A) and 86.5 nV (B). The two new steps took 1.15 and 0.02
  minutes of the bench's 18.0 (measurement 14.6, model 2.2, logic 1.3). The same at tt / ff_cold (same
  commit, `--out build/model_tt`, `build/model_ff`): jitter_ps 0.749 / 0.678, jitter_fm_ps 0.159 / 0.125,
  jitter_osc_ps 0.076 / 0.061, kvga_mhz_per_v -35.2 / -31.6 and kvgb_mhz_per_v -35.7 / -44.2 at the window's
  middle, vga_noise_nv 24.6 / 26.2, vgb_noise_nv 97.5 / 107.3; the new steps 1.24 / 1.21 minutes of 17.8 /
  20.8 (ff_cold's measurement took 17.7 minutes on the loaded machine, its curves 4.4 and cvar 3.5).
- **The static gains hold for the running oscillator.** `SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_CORNER=
  ss_hot SIGNOFF_VDD=1.14 python3 benches/design/gate_fm.py --dir build/gate_fm_ss` (the model bench's header
  and netlist of the run above): the chain at vctrl 0.575 V with seeded trrandom currents into vga and vgb,
  sized from the gates' .noise at 1 MHz times 2000, read in 40 blocks of 10 ns. The gates moved 47.5 and
  73.4 mV rms (correlation 0.63), and the frequency 4.03 MHz rms against 4.39 MHz from the static gains
  (-36.2 and -42.3 MHz/V): the model's term reads 9 % high in rms. A regression of the blocks gives -37.3 and
  -35.7 MHz/V. The sources were larger than meant (the gates swing a fifth of the varactors' C-V step), so the
  check includes some of the C-V curve's bend.
- **The gate bias still sets the in-band floor at 100 kHz.** The same blocks with the frequency-noise term
  switched off in the model (tt / ss_hot): jitter_ps 0.732 / 1.922 against 0.749 / 1.929 with it; integer mode's
  in-band (inband_int11_dbc) -124.7 / -121.0 against -119.7 / -118.5 dBc/Hz. Because the row compares
  fractional with integer mode, inband_delta_db falls from 11.45 / 19.95 to 7.28 / 17.53 dB with the term:
  a higher common floor, not less folding. At 100 kHz the filter's 16 kHz pole leaves xrf's own thermal noise
  (55 nV at vgb1 at ss_hot) and the rest of bias_beta's, which is above the oscillator's own noise inside the
  loop. A lower pole (a larger xrf or xcf) is the next step; it was not made in this pass.

## Release 2 closed: the detector, first pass (cells/pfd_sr.sp, benches/pfd.sp, benches/pfd_post.py)

After "An 180 nm CMOS 1.84-to-3.62 GHz fractional-N frequency synthesizer with skewed-reset PFD for removing
noise-folding effect", section 2.A (the skewed reset); the task: both skewed curves linear over the lock point
-+ 1.58 ns (the MASH's 1.38 ns and 0.2 ns) at every corner and crossing, tau2 inside its window there, the
detector loaded with the pump. Runs: `signoff sim signoff/lo_synth.toml pfd --corner C --out build/f2_C` (tt,
ss_hot, ff_cold) and `signoff sim signoff/crossings.toml pfd --corner C --out build/f2_C` (ss_cold,
ff_hot_low, ss_hot_bcs, ff_cold_wcs); design checks in build/q (the bench's deck at fewer cycles, headers of
the seven corners).

- **The bench's loads were 10 fF; the pump's switches are about 40 fF on up and upb.** The bench now
  instantiates cells/cp.sp at code 20 with bias_beta, vcp held at vmid and the replica loop at its lock point
  (as benches/lib/model_pump.sp), and reads the pump's charge a cycle. The divider is shaped as fdiv (low one ck
  period before each rising edge). With the kit flops and these loads tau1 read 0.29 / 0.40 / 0.56 ns at ff_cold
  / tt / ss_hot; outputs buffered (two inverters from each flop) and the reset logic on the flops' own q.
- **Pulsed or stretched clocks in front of the kit flop cost re-arm.** A stretched reference clock (ref OR ref
  delayed by 1.4 to 2.3 ns, so the clock is always high at a reset inside the span; a matched NAND on div) keeps
  the kit flop's clear on one path, but its two gates and the kit flop's five-stage set and clear left 1.08 ns
  at ss_hot from the later edge to the later reset's release beyond tau2 (0.98 ns in release 2): the re-arm
  bound put tau2 under 2.17 ns at ss_hot, while rppd alone spreads tau2 by 1.25 between ss_hot and ff_cold.
  No RC delay fits such a window at all seven corners.
- **A flop of our own (pfd_ff): set and clear in two gates, the clear one PMOS on the latch node whatever the
  clock's level.** Set: a 3-stack (ck, ck through five inverters, rb) pulls the latch node low in a window of
  five inverter delays after each rising edge; clear: one PMOS; a weak keeper. tau1 0.18 to 0.35 ns on the
  pump's switches (0.30 to 0.62 ns before); the later edge to the later reset's release beyond tau2 0.38 to
  0.53 ns. The operating point found the flops' q at 0.55 V (a solution of the loop q -> rb -> latch) unless
  nodesets start them cleared: the bench sets them, and the loop bench's nodesets (benches/lib/loop_nodeset.py)
  set the latch node net1 high already.
- **With ck on top of the stack, ck's falling edge coupled into the latch node through the gate-drain
  capacitance:** in (0,1) the reference falls while the reference flop clears at e = T/2 - tau1, the old kink's
  place; lin_01 read 4.5 ps at tt, ss_cold and ff_cold (0.4 fC). With rb on top and ck at the bottom (the
  window widened from three to five inverters: three lost the set at tt) lin_01 reads 1.1 / 2.1 / 2.1 ps at tt
  / ss_cold / ff_cold (check runs build/q/w3_C).
- **The reset gates' stacks remembered how long ago the early input rose.** rbr = NOT(qr.qd) with qr on top: the
  early qr charged the stack's inner nodes for e, so the later qd's reset came sooner for small e, and both
  skewed curves bent within about 0.5 ns of the edges' coincidence (0.36 to 0.46 fC at 0.4 ns, tt). The later
  input now sits on top (qd for rbr in (0,1), qr for rbd in (1,0); the tau2 branch xab.r0.q its own 3-stack):
  the early input empties the nodes below it.
- **tau2's spread came from its logic, not from rppd.** With release 2's cell (xn3 a source follower onto rppd,
  an NMOS gate, an NMOS-strong NOR) tau2 read 1.62 (ff_cold) to 2.46 ns (ss_cold); at ss_cold the NOR fired 0.5
  ns after xa crossed vdd/2 and an inverter detector still 0.44 ns. Now rppd sits above the switch (an RC
  discharge), the gate is a PMOS (depleted near vdd, inverted once vdd - xa passes |Vtp|: less charge where
  |Vtp| is high, which offsets the slow corners' logic), and the detector is an inverter whose output forms
  xab.r0 in the reset gates: 1.82 to 2.35 ns over the seven corners in the check runs (ratio 1.29, of which
  rppd's -+10 % is 1.25).
- **The bench as left here** (commit of this section; `build/f2_C`, post re-read with the committed
  benches/pfd_post.py): 7 corners, 4 to 8 minutes a corner on a loaded machine.

  | figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
  |---|---|---|---|---|---|---|---|
  | tau1_ns | 0.242 | 0.334 | 0.182 | 0.329 | 0.226 | 0.334 | 0.182 |
  | tau2_ns | 2.01 | 2.30 | 1.82 | 2.35 | 1.91 | 1.99 | 2.15 |
  | lock_01_ns | 2.00 | 2.21 | 1.86 | 2.33 | 1.84 | 1.90 | 2.16 |
  | lock_10_ns | -1.87 | -2.23 | -1.67 | -2.15 | -1.85 | -1.92 | -2.02 |
  | lin_01_ps | 1.00 | 2.60 | 2.14 | 2.08 | 0.71 | 1.35 * | 1.62 |
  | lin_10_ps | 2.03 | 1.87 | 52.9 | 1.47 | 3.83 | 1.72 * | 0.65 |
  | kink_margin_ns | 0.64 | 1.01 | 0.39 | 1.05 | 0.53 | 0.70 | 0.72 |
  | rearm_margin_ns | 0.92 | 0.18 | 1.41 | 0.10 | 1.15 | 0.80 | 0.76 |
  | dz_ps | 21.2 | 29.5 | 22.2 | 30.9 | 17.3 | 16.8 * | 10.8 |
  | lost_edges, pfd_slips | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
  | mclk_delay_01_ns / rck_delay_10_ns | 1.86 / 2.14 | 2.10 / 2.43 | 1.69 / 1.96 | 2.12 / 2.45 | 1.76 / 2.04 | 1.80 / 2.07 | 2.02 / 2.33 |

  tt, ss_hot and ff_hot_low re-read with the bench's last change (build/q/w5_C, the same deck): the operating
  point that fixes the pump's vpg had found both flops at a mid-level solution of q -> rb -> latch (q 0.55 V,
  up and dn high) at the hot 1.14 V corners and put vpg at vdd, the up source off (a constant -247 fC a cycle
  at ss_hot); it is now taken with the latch nodes tied to vdd (rclr, rcld, then opened). \* ss_hot_bcs not
  re-read: its figures are the on-times at the pump's switches, up's less dn's. Open, with their causes:
  - lin_10 at ff_cold: the (1,0) lock point sits 0.15 ns nearer 0 than -tau2 (lock_10 -1.67 against tau2 1.82),
    so the span's inner end comes 0.09 ns from the edges' coincidence, into the bend. The detector's own offset:
    (lock_01 + lock_10) / 2 is +0.06 to +0.10 ns (up's and dn's buffers and switches differ); tau2 at ff_cold
    would need about 0.15 ns more, which ss_cold's re-arm (0.10 ns, against 0.15) cannot give: the offset must
    go (matched up and dn paths), and tau2's spread (1.29) leaves no room otherwise.
  - lin_01 2.1 / 2.1 / 2.6 ps at ff_cold / ss_cold / ss_hot, lin_10 3.8 ps at ff_hot_low: the remaining coupling
    of the reference's falling edge at the (0,1) span's far end; (1,0) near its inner end.
  - the flops' mid-level DC solution is a property of the cell: any deck's operating point may find it (the
    loop bench's nodesets set the latch nodes high; whether they hold at ss_hot is not checked).
  - dz_ps: the (0,0) curve bends near e = 0 (the charge at e = +0.1 ns lies 11 to 31 ps off the line through
    0.1 -+ 1.38 ns); integer mode sits at (1,1) e = 0, whose curve near 0 the bench does not sweep.
  - the retime bench at tt with this cell's mclk and rck (before the last stack change, which does not touch
    them): 0 wrong words, setup 0.91 ns, hold 2.08 ns (`build/rt_tt`); the other corners not run.

## Release 2 closed: the loop bench's time step

- **The held whole deck read 813 to 1183 ppm below its fit.** The transistor run's start was moved by the fit's
  lock point read with a 30-point cap, where the chain (no XSPICE device, trtol 7) ran at the truncation control's
  36.9 points a cycle and read -2949 ppm of step error, while the whole deck (xtrtol 50) ran at its own cap, 31.3
  points a cycle, -4100 ppm (tt, from the runs' own time points). The 1150 ppm between them is the offset. Fix:
  every frequency of the fit is step-free (c e from each reading's own time points, c fitted once from the lock
  point read at 50 and 200 points a cycle), the deck's start is moved by its predicted error at its cap
  (held_shift), and the held deck is compared with the fit after both are corrected (the row `loop_held_fit`).
- **One c does not correct both steps.** The error's next term is not negligible at the whole deck's step: at tt,
  band 13, c read 1.213 between 56 and 226 points a cycle and 1.227 between 31 and 226. With the first c the held
  deck read -154 ppm from its fit. Fix: the fit reads the same point at the whole deck's cap and truncation control
  (trtol 50) and corrects the deck with that c (`trap_c_deck`). The held deck then read -113 ppm from its fit
  (-124 ppm over 10 ns to the release, so not the start-up), against 100: open, on the pending list. At ff_cold
  (c 1.179 and 1.189) it read +78 ppm, at ss_hot (c 1.235 and 1.230) -68 ppm.
- **make loop-transistors' lock point lay above the pump's window.** At its 20-point cap the deck ran at about 23
  points a cycle, about -8000 ppm (the review's reading), so its loop had to hold vctrl higher than the step-free
  lock point by c e f / Kvco, about 0.24 V at 98 MHz/V, at the window's top (release 2's run: no lock, its lock
  point 0.23 V above the fit's, which had read its own points at about 37 points a cycle). Fix: the deck at 50 points a cycle (about
  -1500 ppm, 0.05 V), started at the fit's start plus held_shift, and a first pass that prints the held deck
  against its fit before the 2.7 us run (`--first-pass` stops there). At tt the first pass (8.7 minutes) started
  the deck -417 ppm off in its own cycles (-400 planned, vctrl moved by 45 mV) and read it -136 ppm from its fit;
  the whole run has not been made on this basis.
- **A shorter settling run broke the model's comparison.** With the start at 400 ppm, the step at 1.2 us and the
  stop at 2.8 us, step_error_pct read 30.4 % at tt (10.3 % before). The 0.5 ns release offset, not the start's
  frequency error, drives the lock (+1667 ppm at 0.19 us from a -398 ppm start, within 50 ppm at 1.06 us), and
  its tail (about -70 ppm over 0.7 to 1.2 us) was read as the LO's frequency before the step, so the response
  drifted after it. Fix: the step back at 1.4 us, the stop at 3.0 us.
- **The settling run stopped at 1.42 us with a 200 ps step cap at tt** (timestep too small, the same fault as the
  ff_cold record above). A 0.4 us check deck had run 22 % faster at 200 ps. Fix: the cap back at 100 ps.
- **RP4: the bench's offsets lay on the re-arm side.** The release offset in (0,1) and the reference step in (1,0)
  moved the divider's edge toward the next edge, and re-arm was read against the next reference edge only. Fix:
  both offsets move e = t_div - t_ref toward 0 in each skew state (long_side), re-arm is read against the next
  edge of either input, and every input edge that does not set its flop is counted (`loop_lost_edges`). At tt,
  (1,0): re-arm 1.29 ns against the next divider edge, 0 lost edges.
- **The release used fixed lock offsets of an earlier detector** (LOCK_NS). Fix: the model's blocks are measured
  before the settling run, one simulation at a time, and the pump sweep's zero places the release (tt: -1.79 ns
  from the sweep, -1.88 ns read in the run).
- **The transistor run's lag half read no charge at tt.** With the start now at the deck's own lock frequency
  (its own cycles -46 ppm off while held, where release 2's read 800 to 1200 ppm slow), the half placed 0.5 ns
  behind the settling run's lock point in (1,0) summed +2.40 ns of phase error and -9 fC of charge, the half
  0.5 ns ahead -3.42 ns and -276 fC: the whole deck's own zero lies near e = -1.4 ns, about 0.5 ns nearer 0 than
  the settling run's -1.89 ns. The deck runs with vcp and vctrl 125 mV above the settling run's (held_shift, the
  step's error at 31 points a cycle), where the pump's balance differs; that is a candidate, not a finding.
  loop_correction_sign reads 1 of 3; open, on the pending list.
- **The bench's time is not within 15 minutes.** At tt on the loaded machine (load 11 to 12 on 8 cores): 26.2
  minutes (fit 4.2, the model's blocks 0.7, settling run 16.4, transistor run 4.9). The settling run cannot be
  shortened much: the lock's tail sets the step's time, the step's settling and the 0.5 us window set the stop,
  and the 100 ps cap is the largest that ran through.
- **The step-free curves change ff_cold's band.** The uncorrected curves put band 15 nearest the target at vmid;
  corrected, the sequencer's rule picks band 16 (vmid -3869 ppm, lock at vctrl 0.741 V, (1,0), code 41), since the
  step error moves every static point up by about 1245 ppm. The ff_cold run locked it to 11.2 ppm with
  step_error_pct 9.2 %, 0 sign errors and 0 lost edges in 27.8 minutes.

## Release 2 closed: the divider's edge

- **fdiv retimed on ck still moved 2.3 ps with p0.** With fdiv taken from a TSPC flop on ck (one ck period after
  the chain's own edge) and ck driven by an inverter of cml2cmos's output size, the edge read 2.32 ps later with
  p0 = 1 at the pins than with p0 = 0 (tt, 1.61 GHz, ck pin to fdiv, `signoff sim signoff/lo_synth.toml mmd_delay
  --corner tt`, the bench's first form with runs at 1.61 and 1.35 GHz: 2.32 and 2.32 ps). p3 read -1.33 ps only
  because p3 = 0 comes with p0 = 1 (ratio 7). Cause: at the edge that launches fdiv, the first cell's flop B rises
  or falls as p0 made it swallow or not, and its clocked devices kick ck through the driver's impedance. The
  model bench's deck drives ck from an ideal source and could not see it. Fix: the first cell on its own clock ck1,
  two inverters from ck in mmd_ext, so that ck carries only the buffer's input and the retiming flop, whose
  activity is the same every cycle: 0.002 ps at tt from the driver's input (commit b092010's cells and bench with
  its 1.35 GHz run left out, run by signoff sim from a copy of the deck).
- **The bench's operating point did not converge with a resistor choosing ck's source.** The divider's TSPC loops
  needed source stepping even in the plain deck, and the variant failed ("timestep too small"). Fix: the bench
  starts its transient from 0 V on every node (uic) and judges edges from the fourth on.
- **The retime bench lost its centring in state (1,0).** With the retimed divider the (1,0) runs at tt read e from
  0.58 to 5.04 ns, and three centring runs moved the reference by 5.2 ns without settling (`signoff sim
  signoff/lo_synth.toml retime --corner tt`, commits b092010 and 8580f9f). The divider's ratios followed the
  pattern, but the pattern started one word off: the divider's edges lay 4 ns later against the reference than the
  deck meant. Cause: every run started from 0 V with the retime flops at P = 0, and the divider's first edges raced
  the first rck. How the race came out depended on where the reference was placed (the detector's load on fdiv),
  so the start-up phase that the deck assumes common to all states was not (runs by hand at tt: the second fdiv
  edge at 5.67 ns in (1,0) against 3.58 ns in (0,0)). Starting each run in (0,0) and setting the state at 10 ns
  (attempt, commit 8580f9f) left it unchanged. Fix: the retime flops start at P = 10 (.ic with uic); both states
  then put every fdiv edge at the same time (m0 1.12 ns, then 1.82 ns with the fix below).
- **In (1,0) the retime bench's fast-word runs (tcw 0.3 ns) took a word twice.** With the start fixed, tt's (1,0)
  run with tcw 1.2 ns was centred and clean while the one with 0.3 ns, at the same reference, read e up to 4.5 ns
  and 3 wrong words (commit bb6837f). Cause: the pattern started one word apart for the two word delays. mclk gives
  two edges within the first ns after the start from 0 V, and the slow counter, still busy with the first, missed
  the second. The walk then left the centre, rck came 0.3 ns before a word change, and the word was taken twice.
  Holding the counters reset until 20 ns (a run by hand) made both start on the same word but on one that the
  reference's place still decided. Fix: the counters start at the first rck after 20 ns. The next mclk edge then
  comes half a reference period later in every state, so every run starts the pattern on the same word.
- **The loop deck holds 411 transistors against the budget of 400 (tests/test_loop_bench.py).** The retiming flop
  with fdiv's inverter (11) and the first cell's clock buffer (4) come on top of 396. Not met: no stage of the
  divider can go without bringing back a word-dependent edge or a dynamic node on fdiv, and the budget is the
  plan's. Recorded in signoff/pending.

## Release 2 closed: the detector, second pass (the pfd bench's windows)

- **lin_10 at ff_cold (52.9 ps) was the post's window, not the detector.** A cycle's charge ran to 0.15 ns
  after the next cycle's first input edge, but at ff_cold the pump's switch gates move 0.12 ns after that edge
  (dnb, upb). Each window therefore took in the start of the next cycle's gate feedthrough, +1 fC when div
  leads and -6 fC when ref leads. In the (1,0) sweep only the last cycle is followed by a cycle where ref leads
  (e = -tau2 + 1.87 ns = +0.05 ns), so that point dropped 7 fC. The (0,0) and (1,1) check cycles alternate
  too (cycles 3 and 5, both at e = -1.28 ns, read 7 fC apart at ff_cold). Fix: each window ends at the next
  cycle's first edge, and the pump's tail has died out (0.01 fC) long before it (benches/pfd_post.py,
  tests/test_pfd_post.py). On the same waveforms of the committed deck at ff_cold, lin_10 reads 53.2 ps with
  the old windows and 3.08 ps with the new ones, and dz_ps 1.5 and 18.3 ps. The old dead-zone figure there
  was a cancellation of the split feedthrough.
- **At the 2 ps level the figures depend on where a cycle's window ends.** Ending halfway to the next
  cycle's first switch-gate edge read lin_10 3.59 ps at ff_cold (3.08 at the input edge) because the next
  cycle's feedthrough starts before the gate's mid-level. It read 1.86 ps at ss_cold (2.17 at the input edge)
  because the pump's tail of the sweep's first cycle (e = -3.95 ns, outside the span, its pulse ending 0.33 ns
  before the next edge) spills 0.03 fC into the first cycle of the span. We keep the end at the next input
  edge. Nothing of the next cycle can start before it, and only a tail past it is misplaced.
- **The up and dn paths are already matched in on-time. The offset is the pump's charge.** At the pump's
  switch gates, up's and dn's on-times in (1,1) at e = 0 agree within 2 ps at tt and 1 ps at ff_cold. The
  (0,0) and (1,1) lock points in on-time lie within 0.004 ns of 0, and (lock_01 + lock_10) / 2 in on-time is
  -0.005 to -0.006 ns at tt and ff_cold. The charge's lock points sit +0.06 ns (tt) and +0.02 ns (ff_cold)
  away because the pump gives a fixed charge of -6.6 fC (tt) and -2.3 fC (ff_cold) a cycle with equal up and
  dn slopes (94.7 and 90.0 uA). That belongs to cells/cp.sp and its held vpg, not to the detector. The +0.10
  ns at ff_cold in the first pass came from a deck before the operating-point fix of vpg, where the pump's up
  slope was 86 uA against 90.
- **What is left of lin_10 is the knee at the shortest dn pulse.** At ff_cold the (1,0) span's inner end
  reaches e = -0.22 ns, where dn is 0.41 ns long. That point lies 0.29 fC off the line. dn's on-time step
  into it is 268.6 ps against 266.8 ps for the steps before, so the detector accounts for 0.16 fC and the
  pump's turn-on at so short a pulse for the rest. No change to the cell was tried, because a change could
  not be checked at the seven corners in the time left.
- **dz_ps has a share of the detector and a share of the pump.** In (0,0) at e = +0.1 ns, up's on-time less
  dn's is 13.5 ps (tt) and 8.9 ps (ff_cold) above the line through the check cycles, because the early flop's
  reset stack has not yet emptied 0.1 ns after its input rose. The rest is the pump's fixed charge, which at
  tt is -5.5 fC where up is the long pulse and -7.2 fC where dn is. A shared reset node for both flops in
  (0,0) would end both pulses together and remove the detector's share. Not tried here.
- **The bench as left here.** The cell and the deck are as committed in the first pass, and the post is that of
  this section. The runs are `signoff sim signoff/lo_synth.toml pfd --corner C --out build/g/C` (tt, ss_hot,
  ff_cold) and `signoff sim signoff/crossings.toml pfd --corner C --out build/g/C` (the crossings). The offset
  is (lock_01 + lock_10) / 2, read from the charge and from up's on-time less dn's at the switch gates.

  | figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
  |---|---|---|---|---|---|---|---|
  | tau1_ns | 0.242 | 0.333 | 0.182 | 0.329 | 0.225 | 0.333 | 0.182 |
  | tau2_ns | 2.01 | 2.30 | 1.82 | 2.35 | 1.91 | 1.99 | 2.15 |
  | lock_01_ns | 2.00 | 2.33 | 1.79 | 2.33 | 1.91 | 2.02 | 2.09 |
  | lock_10_ns | -1.87 | -2.08 | -1.74 | -2.15 | -1.77 | -1.77 | -2.09 |
  | offset in charge / in on-time (ns) | +0.063 / -0.006 | +0.126 / -0.008 | +0.020 / -0.005 | +0.091 / -0.011 | +0.069 / -0.006 | +0.129 / -0.008 | +0.003 / -0.005 |
  | (0,0) / (1,1) lock in on-time (ns) | -0.001 / +0.004 | -0.004 / +0.008 | -0.000 / +0.003 | -0.007 / +0.005 | +0.000 / +0.005 | -0.004 / +0.005 | -0.000 / +0.004 |
  | lin_01_ps | 1.25 | 2.63 | 1.74 | 1.23 | 0.80 | 3.62 | 1.53 |
  | lin_10_ps | 2.04 | 1.88 | 3.08 | 2.17 | 2.96 | 2.12 | 0.57 |
  | kink_margin_ns | 0.64 | 1.01 | 0.39 | 1.05 | 0.53 | 0.70 | 0.72 |
  | rearm_margin_ns | 0.92 | 0.18 | 1.41 | 0.10 | 1.15 | 0.79 | 0.75 |
  | dz_ps | 23.0 | 29.1 | 18.3 | 30.4 | 20.3 | 26.6 | 20.0 |
  | lost_edges, pfd_slips | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
  | mclk_delay_01_ns / rck_delay_10_ns | 1.86 / 2.14 | 2.10 / 2.43 | 1.69 / 1.96 | 2.12 / 2.45 | 1.76 / 2.04 | 1.80 / 2.07 | 2.02 / 2.33 |

  The old windows on the same waveforms, in the table's order:

  | figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
  |---|---|---|---|---|---|---|---|
  | lin_01_ps | 1.00 | 2.60 | 1.90 | 1.62 | 0.71 | 3.62 | 1.97 |
  | lin_10_ps | 2.03 | 1.87 | 53.2 | 1.82 | 3.83 | 2.12 | 0.82 |
  | dz_ps | 21.2 | 29.5 | 1.5 | 30.9 | 17.3 | 26.9 | 6.1 |

## Release 2 closed: the crossings

- **lo_count counted nothing at ss_cold: ck swung 0.42 to 0.69 V.** `signoff sim signoff/crossings.toml
  lo_count_ends --corner ss_cold` read 47 errors of 48 reads at both ends of the range. At ss_cold the
  self-biased inverters of cml2cmos rest at a 0.58 V trip point with both devices near threshold, so each
  gains about 1 at 1.6 GHz, and I_unit (12.6 uA) left the input stage 0.31 V peak-to-peak to give them. The
  clock gate of lo_count never switched. div2_sense passed there because it counts ck's crossings of vdd/2 and
  does not ask for a rail-to-rail swing. Fix: input-stage loads 1.1 kOhm (rppd l=4.05u, from 730 Ohm) and
  all four inverters twice as wide (2u/4u). ck then swings rail to rail at ss_cold, both ends, and at
  ff_hot_low, ss_hot_bcs, ss_hot and tt (chain decks by hand), with a duty of 49 to 50 %. The inverters' static
  current at tt rises from 88 to 189 uA.
- **The pump bench read 119 nA of hold leakage at ss_cold, from the simulator.** The hold operating points end
  in dynamic gmin stepping, and with vcp forced through 1 mOhm a node residue far inside vntol reads as
  hundreds of nA through vmeas. The same point read 0.002 nA at reltol 1e-5 and, at other vcp, 138 or 267 nA
  at 1e-4 and 1e-6. Fix (benches/cp.sp): vcp forced through 100 kOhm for the hold points, and a point is taken
  only when the currents at vcp (vmeas, the forcing resistor's, the filter's through a probe) sum to zero within
  0.5 nA, with reltol tightened up to 1e-8 until they do; otherwise the bench fails. A first version left the
  filter out of the sum and refused every point at vcp 0.30 V at ff_hot_low and ss_hot_bcs, where the filter's
  junctions leak about 1 nA.
- **The whole chain's operating point does not converge at ss_cold with the MMD on ck.** Gmin and source
  stepping fail and the transient's operating point ends in NaN. cml2cmos is self-biased, so ck rests at its
  trip point and the MMD's TSPC stages sit half switched. The crossing bench for lo_count
  (benches/lo_count_ends.py) puts the MMD's pin load (10 fF) on ck instead, as div2_sense does. The deck that
  stopped was the tuning bench's own end run (benches/lib/tuning_seq.sp with the MMD), so the tuning bench can
  be expected to stop the same way at ss_cold. It was not run there.

## Release 2 closed: integration (the new detector and the retimed divider in the loop and model benches)

- **The chain's operating point at ff_cold.** With fdiv retimed on ck, the fit chain (bias to the MMD, ck at
  mid from the balanced divide-by-two) had no operating point at ff_cold (gmin and source stepping failed at
  the first cell's flop B). Fix: the MMD's supply comes up in the transient's first ns in `chain_fit.chain()`
  and `benches/lib/tuning_chain.sp`; the chain then divides by 10 from 2 ns on.
- **The pump sweep's vpg railed.** The new flop has a mid-level solution (q 0.55 V, up and dn high) that the
  operating point found at tt and ff_cold too, railing the replica's vpg. Fix: both flops held cleared through
  the operating point that fixes vpg (their latch nodes tied to vdd through 1 Ohm, then opened), in the model
  bench's `model_pump.sp`, the loop bench's own pump deck and, as nodesets, the spur bench.
- **A divider edge just before the release.** The behavioural divider runs at 4 through the preset, and with
  one more ck of latency an edge fell 0.5 ns before the release with no room to answer it (tt and ss_hot).
  Answered at the latest allowed time; the added reference edges then delay the MASH's first word by one
  divider cycle, the first cycle after the release runs at 4 and vctrl swings to 0.96 V at tt before the loop
  locks. The step's response then starts inside the lock's tail: step_error_pct 21.2 % at tt (clean-clone CI
  run of commit 67ec01f). Not fixed: the release needs a placement that leaves the MASH's clock alone.
- **rck never clocked at ss_hot.** The behavioural fdiv was low 10 % of a cycle (0.27 ns at the preset's ratio of
  4), too short for the new rck replica to recharge at ss_hot, so the retime flops never clocked. Fix: fdiv low
  a quarter of a cycle (one ck period at 4, as the transistor divider).
- **The whole deck at ss_hot and ff_cold.** At ff_cold the whole transistor deck's operating point has no
  solution with the retimed MMD, even with the mod chain and the retiming flop given as .ic. With the detector's
  flops and resets given as .ic as well, the first pass's deck converged (a check of that deck alone). That
  change is not in the bench: the whole bench at ff_cold could not be rerun on it in this release. At ss_hot the
  transistor run's first pass finds no divider edge near the lock point. Both are on the pending list
  (lock_corners); the settling runs lock at every corner.

### The model bench's time

- **The ISF read at 50 points a cycle.** `signoff sim signoff/lo_synth.toml model --corner tt` with ISF_PPC 50
  (commit 53626d9): isf_dc_rel read 0.0396 against 0.0115 at 100 points, osc_l_100khz_dbc rose from -93.8 to
  -82.7 dBc/Hz, and inband_delta_db fell from 7.66 to 3.33 dB through integer mode's higher floor. Cause: the
  ISF's average is about 1 % of its peak, and the step's error in the kicked run is of that order. Fix: the
  ISF run stays at 100 points a cycle.
- **A coarser step in the pump sweep adds folding.** The (0,1) state at a 40 ps maximum step against 20 ps
  (tt): 1.53 times faster, points 0.06 fC rms apart (0.12 at most), and the model on that curve read
  inband_delta_db 7.71 against 7.66 and jitter_ps 0.736 against 0.729, where the out and back reads of the
  20 ps run alone give 7.658 to 7.661 and 0.728 to 0.730. Not taken. KLU in place of Sparse gave no gain on
  the pump deck (49.8 against 50.9 s for (1,1)): loading the devices took 8.2 of an oscillator point's
  9.8 s of analysis (ngspice rusage).
### The retime bench's 6 wrong words at ss_hot

- **Each ss_hot run judged the held word once.** The clean-clone CI run of commit 67ec01f read 6 wrong words at
  ss_hot. In a rerun (`signoff sim signoff/lo_synth.toml retime --corner ss_hot`, commit 5de03c0) every sample
  took the right word with 0.85 ns of setup and 2.03 ns of hold, and each of the six runs read the ratios
  10 14 7 11 9 13 7 11, so the first judged period ran the held 10 where the pattern's 8 was due. Cause: the
  divider started from 0 V. Its first cycle came out 6 ck periods long at tt and 9 at ss_hot, so at ss_hot its
  edges stood 2 ck later than the start m0 (read at tt) assumed. State 00's centring then missed by 3.6 ns, moved
  the reference by a whole period in three runs, and the judged cycles began before the pattern did. The
  detector's replicas and the retime flops were not at fault. Fix: the divider starts from a legal state of its
  count at P = 10 (the state its start from 0 V reaches at tt after 20 ck periods). Its edges then stand at
  1.50 / 1.53 / 1.48 ns + k x 6.94 ns at tt / ss_hot / ff_cold, and state 00 centres in its first run at every
  corner.
- **The bench took 14 to 19 minutes.** Each state ran the two word delays as two runs of 95 ns, and a centring
  miss cost a whole run. Now one run a state carries both: the slow counter's word through cycle 12, then the
  fast counter's, switched 4 ns after mclk 12 when both hold the same count. The run pauses after cycle 12 for
  the centring check (ngspice `stop when`, then `resume`), and each state's judged miss moves the later states'
  start. The judged cycles and samples are the same 48. State 10 now centres within 0.01 ns at every corner,
  where it had missed by up to 0.12 ns.
### The pushing bench's floor at ff_cold and its run time

- **The floor read the start-up's drift, not the chain.** `signoff sim signoff/lo_synth.toml pushing --corner
  ff_cold` read tie_floor_pp_ps 0.238 against 0.2 and took 28 to 29 minutes a corner in CI. A run with the inner
  nodes saved showed the LO still drifting by about 1 kHz/ns in the floor window (90 to 140 ns) and in the
  ripple window. vctrl was still coming back from the oscillator's first swing through the filter (about 8 mV
  at start-up, 0.7 mV over the floor window, tau about 30 ns). nbias, ncas and the sink's diode also moved
  together, with a time constant near 160 ns. The sink's filtered gate (ngf) moved by 0.01 mV, and the
  varactors' gate mean had settled, so the new gate bias is not the cause. The same drift made a line-only fit
  of one ripple period read 0.44 to 0.81 ps depending on where the window sat, and the two-period window read
  0.46 to 0.67 ps. Fix in benches/pushing.sp and benches/pushing_post.py: until 20 ns the bench ties the
  filter's nodes to vmid and the gate pairs' common mode to their bias through conductances that fade out over
  1 ns. The TIE fit gets a parabola for the drift that is left, so one ripple period is enough (0.60 to 0.62 ps
  at any position). The floor then reads 0.103 ps at ff_cold (0.280 without the drift term), and a corner
  takes under 10 minutes on this machine. bias_beta's slow settling after the oscillator starts is left in
  the deck. Starting it at its oscillating state would need a much longer run.
- **vctrl's ripple share reads higher on one period.** pushing_vctrl_ripple read 3.4 % at ff_cold on two periods
  and reads 4.25 % on the new single period. vctrl's own drift after the ripple's onset is about half the
  ripple's amplitude on vctrl, so a line does not fully take it out. The row still holds at 6 %.
- **The floor row keeps the line-only fit.** The lead kept `pushing_floor` on the floor window less a line and
  the sinusoid (`tie_floor_line_pp_ps`): with the parabola the row would pass only because the fit takes out
  the bench's own settling, which is what the row is there to show. It reads 0.100 / 0.228 / 0.280 ps in the
  clean-clone CI run of commit b2167d5 and stands on the pending list; supply_pushing is read with the
  parabola (0.41 / 1.18 / 0.61 ps; 0.56 / 1.30 / 0.53 without it).

## Release 2 closed, second pass: the loop bench at every corner and its time

- **The settling run's start at tt.** The behavioural divider's duty of 0.9 left fdiv low 0.27 ns at the preset's
  ratio of 4, too short for the rck replica, so P stayed 0 and the divider ran at 4 through the preset; at the
  release vctrl swung to 0.98 V before the loop locked (clean-clone CI run of commit 67ec01f). With the duty of
  0.75 (commit 0bfe30e) the divider runs at 10 through the preset, the lock's tail is over by 1.1 us and
  step_error_pct reads 11.7 % at tt (21.2 % before).
- **No divider edge near the lock point at ss_hot.** The transistor run paired each reference edge with the
  divider edge nearest its lock point. The MASH's first words after its reset (10 five times, then 8, 8, 11)
  moved ss_hot's divider edge up to 4.1 ns from the lock point, past half a period, and one reference edge had
  no partner. Fix: the k-th reference edge of the counted cycles pairs with the k-th divider edge, as the
  detector pairs them once pfd_clear has cleared it.
- **The correction's sign at tt and ff_cold.** The charge of a cycle was read between points 0.3 ns before
  successive reference edges. In (1,0) the divider's edge and dn come 1.5 to 3.6 ns before the reference's, so
  the bound split dn's pulse between two cycles and the lag half read about zero charge (the whole deck's own
  zero seemed to lie 0.5 ns off the settling run's). Fix: a cycle is read from 0.3 ns before its earlier edge.
  Per cycle the charge then follows the phase error at about the pump's current (for example +53 fC at
  +0.49 ns, -139 fC at -1.21 ns at tt), and no check has the wrong sign at any corner.
- **The whole deck's operating point at ff_cold.** Fix: the detector's flops and resets are given as .ic with
  the mod chain (loop_nodeset.mmd_ic), as the check of the first pass's deck found.
- **The held deck 106 to 142 ppm below its fit at tt.** The fit read each static point against its vctrl
  source, but the oscillator's start-up pumps charge onto C3 through the varactors, and vctrl stood 4.0 mV
  above the source over the reading's 6 to 12 ns (0.7615 against 0.7575 V at band 13, tt); the MMD's load on ck
  moved the frequency by 0.4 ppm only. Fix: the fit's table is laid on vctrl's own mean over each reading
  (chain_fit.curves, read_vctrl). The held deck then read -1 ppm at tt and +43 ppm at ss_hot. At ff_cold it read
  +136 ppm: c had been read on the provisional band 15 while the deck ran on band 16. Fix: c is read again on
  the band picked when the two differ.
- **The first counted reference edge inside the hold.** With the hold cut to 21 ns, ss_hot's first reference
  edge (2.9 ns before its divider edge in (0,1)) fell before the release, the first cycle's up pulse started
  under the hold and its charge had the wrong sign. Fix: the release follows the first counted pair, 1 ns
  before its earlier edge; the first pass stops just after 21 ns and the divider's later edges in the hold
  follow from its last period at 10.
- **The bench's time.** The loop bench took 26.8 minutes at tt beside seven workers (fit 6.0, settling run 13.7,
  transistor run 6.2). A 200 ps cap on the settling run's step saved nothing (ngspice's truncation control set
  the step); its transistor retime flops took a third of its time, so they are behaviour there (clocked by
  the detector's rck, loaded as the flops load it); trtol 15 took 13 % more off it with vctrl within 2 mV over
  the first 0.5 us; the transistor run's hold is 21 ns and its first pass stops there.

### The tuning bench's time (tuning_time)

- **The sequence run took 122 time points a ck cycle.** Its Q sources were PWL with 24 corners a cycle, and
  ngspice cuts the step after every breakpoint, so the run ignored its 50-point cap: xtrtol 50 gave 85 462 points
  against 85 971 at 7 (tt). Fix: the Q cycle as Fourier series to the 8th harmonic (1.5 mV from the averaged
  cycle), with no breakpoints: 36 442 points, 3.9 against 6.9 minutes, the same counts and fdiv edges within
  1.1 ps.
- **A larger start-up kick gives no settled start.** Bands 0, 8, 15, 16 and 31 at tt with 12 and 24 mA kicks
  against 1 mA: the kick and the fast start-up move the varactor gates' mean, which returns over about 20 ns,
  so bands 0 to 15 read -900 to +3200 ppm from the 4 + 4 ns points in the first 3 ns. Not taken.
- **Small-signal resonances do not stand in for transient points.** The ratio of each point's transient
  frequency to its .ac resonance at the operating point runs from -0.02 to 1.8 % over the array and does not
  follow the bank's bits. A quadratic in the resonance over each half of the array still leaves 30 to 200 ppm.
  Not taken.
- **The band read was shortened only to 3 ns.** The tank's frequency falls about 200 ppm from 4 to 8 ns after
  the kick. A 4 + 3 ns read moves the curves 29 to 36 ppm and the least overlap by 0.06 to 0.15 %, and reads
  that end earlier move them further (4 + 2 ns: 83 to 103 ppm). With this and the band points set by alter,
  the bench takes 15.4 / 16.6 / 14.3 minutes at tt / ss_hot / ff_cold beside the other workers' runs, against
  13 aimed at (pending tuning_time).
- **C(vctrl) follows the chain run's step.** Run at its 25-point cap (trtol 50) to save 45 s of the fit, the chain
  read the varactors' capacitance 2.00 pF at tt against 2.11 at the truncation control's own step (about 37
  points a cycle), and 1.75 against 2.09 pF at ff_cold. The chain run keeps its own step; the time went back.
### The spur bench on the new detector

- **The servo did not lock at tt and ff_cold.** At tt the spur circuit's operating point still found both
  detector flops at the mid-level solution (q 0.57 V, up and dn high) despite the nodesets, so vcp started at
  1.14 V. The servo then chased the filter and the pump's replica, and 100 settle cycles left the loop at 107 ppm.
  Fix: the flops' latch nodes are pulled to vdd through the operating point and let go at 0.6 ns. The clamps and
  the behavioural integrators are gated by sources that are 0 at the operating point, because with gates that
  source stepping scaled the integrators ran to huge values and ss_hot had no operating point.
- **pfd_ff lost divider edges at ff_cold.** The behavioural divider edge was taken in one 100 ps step, which
  stepped over the flop's set window (five inverter delays after its clock's edge), and the divider's flop
  missed the edge (600 fC of up in one cycle, then the servo ran away). A tighter chgtol did not help and
  trtol=1 cost 240 points a cycle. A grid of breakpoints around the edge resolved it, but its first-order steps
  gave a charge error that depended on where the edge fell in the grid, and tt then drifted 35 ps after the
  release. Fix: a dummy switch whose control is the divider's phase. ngspice limits each step to 3/4 of the way
  to a switch's threshold, so the steps close in on every divider edge wherever it lies (152 points a cycle
  against 125).
- **The preset's release kicked the oscillator.** The behavioural oscillator's centre was the ladder's vmid,
  which the release kicks by up to 60 mV for 7 ns, a 6 ps phase step that the loop took 100 cycles to pull
  back. Fix: the centre is vmid's operating-point value, a constant.
- **The servo was slow to settle.** The continuous servo on the low-passed pump current took about 40 cycles.
  Started at one fixed lag and corrected on charge alone, a once-a-cycle servo took 25 cycles at ss_hot, whose
  lock lies 0.5 ns later than tt's. Fix: the first update moves the edge by dn's width less up's in the first
  cycle, and the following updates by 0.35 of each cycle's net charge over Icp. It settles in about 13 cycles
  at ss_hot.
- **A measure at the run's end failed.** With a longer settle, `meas find at=tw1` failed because tw1 as
  printed had rounded up past the last time point. Fix: the run ends 0.2 ns after the window.

### The drawn detector (release 3, layout/pfd_sr.py)

Runs: `signoff sim signoff/pfd_sr.toml pfd --corner tt,ss_hot,ff_cold -j 3 --out /work/runs/pfd-extN` on the
extracted detector, with the pump and its bias as schematics. Figures are tt / ss_hot / ff_cold; the schematic
read tau2 2.008 / 2.302 / 1.819 ns and rearm_margin 0.921 / 0.176 / 1.405 ns.

- **The first drawing slipped cycles at ss_hot** (commit e75abfb). Extracted, tau2 read 2.237 / 2.622 / 1.981 ns,
  and at ss_hot the later reset was released after the next input edge in both skewed states (rearm_margin
  -4.85 ns, 15 slips, 3 lost edges). The drawn wiring was far above the schematic's wire loads on the reset
  paths: qr and qd 20 fF against 6, r0 21 against 6, xab 13 against 4, xa 9.1 against 2. Two schematic runs with
  those loads as grounded capacitors split the cause. xa's 9.1 fF alone gave tau2 2.418 ns and rearm -0.056 ns at
  ss_hot, and the other nets' loads with xa at 2 fF gave tau2 2.589 ns and tau1 0.491 ns. Most of the growth
  was the reset chain, not the RC.
- **qr and qd were coupled by 6.1 fF** (commit a39959f). Their tracks were neighbours in both reset channels and
  their risers ran 0.8 um apart across the band. Fix: the static select lines now lie between the two flops' q
  and r0, and qd rises 4.3 um away from qr (1.3 fF between them; qr 16.7, qd 18.2, r0 17.2, xab 10.3 fF). tau2
  read 2.173 / 2.531 / 1.934 ns, and ss_hot still slipped.
- **The reset chain's drivers were sized for 2 fF a gate** (commit db569f1). Fix: the drivers of the long nets
  are doubled (the flop's q inverter 2/4 um, the C-element's NMOS stack 3 um, r0's inverter 3/6 um, the tau2
  reset stacks 2 um, the release PMOS xp7a and xp8a 2 um), and the xab detector is 1.05/3 um at its old ratio.
  Extracted: tau2 1.993 / 2.279 / 1.804 ns, rearm_margin 0.907 / 0.169 / 1.402 ns, kink_margin 0.658 / 1.044 /
  0.405 ns, no slip and no lost edge. rppd was left as drawn, because a shorter tau2 buys re-arm at ss_hot only
  with tau2's floor at ff_cold.

### The pump's matching (release 3, cells/cp.sp and layout/cp.py)

The schematics of commit 74915d2 read cp_mismatch_pct 2.6 / 3.2 / 6.0 % at tt / ss_hot / ff_cold against 3 %.
Three causes were found and fixed in commit 2a0261e before the pump was drawn; the figures of the causes below are
those the schematic's comments record from that work.

- **The amplifier's output device sat in triode at code 0.** With the PMOS pair's drain on vpg, vdum stood 47 to
  84 mV above vcp at vcp = 0.30 V (2.6 / 3.0 % at tt / ss_hot). Fix: the PMOS pair works into its own NMOS diodes
  and a copy of one adds to the NMOS half, so vpg is driven by the PMOS mirror from vdd in both halves.
- **The dummy path missed the hold gate's drop.** The pump's currents pass the hold gate into vcp, and the dummy
  currents went straight into vdum, so at ss_hot the up path's 0.29 V of headroom lost 45 mV on one side only
  (-7.2 % at code 127). Fix: the replica switches meet at vdo, which an always-on copy of the hold gate joins to
  vdum.
- **vdum swung out of the dummy path's range at code 127.** Each one-sided interval puts about 2 ns of current into
  vdum, and with CF at 2 pF vdum swung 0.48 to 0.13 V (vcp 0.30 V, ff_cold), where the down side's dummy current
  fell in triode: 289 against 307 uA (-5.9 %). Fix: CF 10 pF and RF 100 kOhm, the same 1 us, so vdum swings about
  60 mV.

Drawn (the DAC's bits interleaved about one centre, the output and replica switches side by side on each cascode's
drain, dummies at the ends of each row) and extracted, `signoff run signoff/cp.toml -j 3` on the files of commit d4e9402 read the
worst mismatch 1.05 / 2.89 / 1.01 % at tt / ss_hot / ff_cold (matching met), the worst at ss_hot being code 0 with vcp
at 0.30 V.

### The filter's fit with the pump's new replica branch (release 3)

With the pump's RF 100 kOhm and CF 10 pF (commit 2a0261e), the replica's branch on vcp has RF CF = 1.0 us beside
R1 C1 = 1.08 us, and two series RC branches of one time constant in parallel look like one. The free seven-value
fit of benches/model.py read R1 11.9 kOhm and C1 90.5 pF at tt (R1 parallel RF, C1 plus CF), and
tests/test_filter_network.py failed on a filter drawn as designed. Fix: the fit holds the replica's branch at its
drawn ratios to R1 and C1 (the same rppd and cmim), which leaves five values. At tt it reads R1 13.48 kOhm, C1
80.2 pF, RF 103.1 kOhm and CF 10.1 pF, and the planted R1 fault still reads 26.7 kOhm (pytest on commit b9f27e1).
The loop itself does see the branch. From the branches' admittances at 1 MHz, it takes R1's 13.5 kOhm to about
11.9 kOhm in parallel, against about 12.4 kOhm with the first cut's 51 kOhm and 2 pF. The model bench's bandwidth
rows read the change.

### The model's replica state (release 3)

Runs: `signoff sim signoff/lo_synth.toml loop --corner C -j 1 --out /work/runs/helper-model-N` on the extracted
detector and pump. Runs 1 to 3 were the first pass and runs 4 to 6 were on commit 084b29c. The model's comparison
was repeated on their settling runs with later fits (check scripts, not committed). Runs 14 to 16 are on commit
9174e61. Figures are tt / ss_hot / ff_cold.

- **The filter fit folded the replica's CF into C1.** On the extracted pump at tt the fit read R1 11.9 kOhm, C1
  90.4 pF and a replica branch of 10.8 MOhm and 5 fF (run helper-model-1), the failure that main's commit b9f27e1
  fixed at the same time ("The filter's fit with the pump's new replica branch" above). This branch had fixed it by
  a second .ac run that drives vcpf (commit 684f798: R1 13.49 kOhm, C1 80.1 pF, RF 102.5 kOhm, CF 10.3 pF on the
  schematic at tt), and took main's fit in the merge. Runs 1 to 6 used the .ac fit, and runs 11 and later use main's.
- **The replica as a state over-read the loop.** The open loop measured by model_replica.sp was fitted as the
  amplifier's gain, output pole, zero and high poles. At tt that gives 7.6 MHz crossover, 41 degrees of margin,
  the pole at 101 kHz, the zero at 3.9 MHz, and a fit within 7.4 % up to 30 MHz. With it, step_error_pct read
  20.0 / 18.5 / 12.6 % with the pump's curve read on the filter, and 29.2 / 31.6 / 21.6 % with the held curve. The
  held curve without the state read 8.2 / 6.6 / 5.5 % (runs 4 to 6). The model recovered too early: at 0.25 us
  it was 0.10 ns ahead of the settling run at tt.
- **The replica checked on its own.** A 0.3 ns phase error was held 60 cycles at tt with the replica free and
  vcp held (loop_pump.sp with the replica's ties opened by switches after 30 cycles). The transistors settled at
  -52.0 fC a period, 1.45 times the held -35.9 fC, and the model settled at -53.0 fC. The transistors rose in
  about 12 cycles with a 6 % overshoot, while the model overshot to -63.7 fC. On the filter, the same check gave
  only 1.23 times the held replica's charge. With the replica held, the charge a period moved by 0.23 fC for
  each mV between vcp and vdum.
- **Cause: the switches' inner nodes carry charge between vcp and vdum.** At every switching each inner node
  moves from one level to the other, so the pump moves C (vcp - vdum) from the output into the dummy path each
  period, with C about 0.23 pF. In the loop vdum sits on vcpf, the 1 us mean of vcp, and the replica answers
  that charge with the up current. Put into the network as a plain resistor beside RF, it made every reading
  worse (16.1 % at tt with the state), because the charge reaches the replica's integrator through vdum. Fix:
  the kernel moves g_share (vcp - vcpf) from the output current into the dummy current (Pump.g_share,
  model/replica.py). g_share is measured by benches/loop.py's pump_share with the replica held and vcp held
  -40, 0 and +40 mV from vdum, and reads 34.0 / 33.5 / 34.7 uS. Runs 14 to 16 read step_error_pct 5.84 / 4.85 /
  2.64 %, and step_error_held_pct (no state) 8.26 / 6.62 / 5.47 %. The bench took 12.6 / 12.3 / 13.8 minutes.
  pump_share took 0.55 / 0.58 / 0.55 of them, measure_replica 0.01 to 0.02, and the second comparison about 0.04.
- **The share deck's first cycles.** The first three cycles after the operating point move up to 0.6 pC, and
  with only two cycles skipped they put q(-40 mV) at +25 fC instead of +5.9 fC at ss_hot, which made g_share
  68 uS. Fix: lead cycles that are not read (three since commit 9174e61, with the first cycle of each segment
  skipped).
- **What ss_hot's 17.6 % was.** That figure came from the schematics of release 2. The release-3 schematics
  (drawn detector and pump as schematics, run helper-model-7 on commit 084b29c with a scratch configuration
  without their layout keys) read 9.36 % at ss_hot with the held curve. The extracted blocks read 6.60 %. The pump's replica path and
  RF CF changes of release 3 are the likely cause, but the release-2 pump was not rerun.

### The whole transistor loop on the drawn blocks (release 3)

`make loop-transistors` on commit 5c66007 (a clean clone, 85.9 minutes on one thread) ran the whole transistor
deck with the extracted detector and pump. It locked, but with a slow tail that the run of commit 5de03c0 did
not have. Its sliding 100 ns windows read 16.8 to 71.6 ppm from 0.6 us to the 0.5 ns step at 1.2 us, all of one
sign, so no lock time is printed. After the step they read -56.7 to 16.4 ppm from 1.9 us on, mostly negative, and
the last 0.5 us read 38.7 ppm against 0.16 ppm in the earlier run. The loop bench's settling runs show the same tail: freq_error_ppm 25.6 / 34.2 / 32.6 at tt / ss_hot /
ff_cold in the runs of commit 9174e61, against 8.3 / 30.9 / 7.6 in the clean-clone CI run of commit b2167d5.

Cause: the pump's replica compares vdum with vcpf, vcp through RF CF = 1 us since commit 2a0261e (0.1 us
before). After any move of vcp, vcpf lags for about a microsecond. Over that time the switches' inner nodes move
g_share (vcp - vcpf) from the output into the dummy path (34 uS, the model's Pump.g_share), and the replica
answers it with the up current. That is a pole and zero near 160 kHz, beside the loop's zero at 147 kHz, and it
settles with the 1 us time constant. Not changed until the static replica (below), which does not read the
dummy path. RF CF was raised so that vdum does not swing out of the dummy path's range at code 127 (the pump's matching, above), and a shorter RF CF needs either a smaller RF,
which loads vcp in parallel with R1, or a smaller CF, which brings the swing back. The lock rows hold with the
tail (at most 50 ppm).

### CI's verdict of a passing block (release 3)

The clean-clone CI run of commit 82abb3f ended in a failure although every sign-off had ended well: `.ci/run` read
each configuration's verdict with `SIGNOFF (PASS|OPEN|...) NAME( |$)`, and a passing verdict is written
`SIGNOFF PASS cp: ...`, with a colon after the name. No configuration had passed before cp. Fix: the name may be
followed by a colon. In the same run the loop bench took 17.1 / 16.5 / 18.3 minutes at tt / ss_hot / ff_cold (20 in
CI), and 12.6 / 12.3 / 13.8 on its own in the runs of commit 9174e61 (15), so its pending entry is closed.

## Release 3: the pump's gain in a skewed lock (cells/cp.sp; bandwidth_high, phase_margin, pump_free_gain)

Figures are tt / ss_hot / ff_cold.

- **The replica loop raised the detector's gain in a skewed lock.** The pump's replica amplifier held the dummy
  path's charge of every period at zero, I_up (T - t_up) = I_dn (T - t_dn), and crossed over at 3 to 18 MHz. In
  a skewed lock each side is on for about tau1 + tau2, so a change of phase error changed the output charge by
  about T / (T - t_on) times the held curve's. The linear loop read the held curve, so the bandwidth, margin,
  jitter and in-band rows missed the gain, while the model's replica state kept the step agreement. The model
  bench's new check (`measure_pump_free`: the replica's ties opened, a 0.2 ns step of the phase error from the
  lock point) read free over held 1.31 / 1.60 / 1.09 in (0,1) and 1.45 / 1.55 / 1.25 in (1,0), pump_free_gain
  44.97 / 60.27 / 25.11 % against 5, and with that gain in the linear loop bandwidth_high 1.745 / 2.005 /
  1.601 MHz and phase_margin 46.1 / 35.2 / 52.4 deg (`signoff sim signoff/lo_synth.toml model --corner C` on
  commit f7f3cbc).
- **Fix: a static replica** (commit 527783f). A full-size copy of each side's output path (source, cascode,
  switch held on, hold gate) carries its own current into vrep, and the replica amplifier sets the up source's
  gate so that the copies balance at vcpf. Nothing in that loop sees the detector's timing, so the charge a
  period is the held curve's at every phase error. A holder amplifier keeps the dummy node on vcp, because the
  switches' inner nodes carry 21 to 80 uS x (vdum - vcp) between the output and the dummy path, and that would
  enter the output otherwise. The model drops its replica state (model/replica.py) and scales the curve's slope
  by the measured free gain (Pump.free_gain). In the clean-clone CI run of commit 3fe2b1b the model bench read at tt / ss_hot
  pump_free_gain 0.44 / 0.68 %, bandwidth_high 1.219 / 1.212 MHz, phase_margin 55.4 / 54.2 deg and
  inband_folding 0.99 / -0.17 dB (its command logs; at ff_cold it ran past its 30 minutes).
- **The zero's resistor on the vpg side.** The first cut put RZ in series with CC on vpg, where the two up
  sources' gates (about 2 pF) shunt it, and the zero did not form. Fix: RZ on the vrep side, where only the
  copies' junctions load it, with CR 10 pF from vz to vcpf.
- **CC 5 pF.** The replica loop had 45 deg of margin at ff_cold and code 127. Fix: CC 7.5 pF (0.8 to 17 MHz
  crossover over codes, corners and the window, at least 51 deg).
- **DIBL in the amplifier's NMOS mirrors.** In weak inversion a mirror whose drain sits 0.5 V above its diode
  carried 40 % more current, 13 mV of offset at vrep. Fix: the mirrors long and narrow (0.5 / 2 um).
- **An RC at the holder's input.** It was meant to keep the 144 MHz ripple out of the holder, but it made vdum
  lag vcp, and the lag enters the output through the inner nodes' charge. It was not kept: the holder reads vcp
  directly and crosses over at 15 to 44 MHz, with CD 20 pF taking each period's dummy charge.
- **The free check read too early.** With 5 free cycles before the step, the check read 1.07 at ss_hot. The
  holder's zero (about 20 ns) was still settling vdum after the ties opened. Fix: 12 free cycles before the
  step (the last 4 read) and 16 after it (the first 6 not read).
- **The pump's switching nets reached the replica through neighbouring tracks.** The first drawing of the
  static replica read cp_mismatch_pct 0.96 / 0.67 / 0.81 % extracted, against the schematic's 0.34 / 0.52 /
  0.22 %. At tt the same netlist with every coupling capacitor moved to ground read 0.34 %. With only the
  couplings between the replica loop or the biases and the other nets kept, it read 0.72 % at code 0 and
  -0.72 % at code 127 (vcp 0.575 V). The largest were vdo to vod and nd to rnd (23 fF each), pu to rpd (15 fF)
  and vo to rpu (14 fF), 226 fF in all, from tracks that were neighbours in every row and trunks that were
  neighbours on the spine. Fix (commit 795e56d): the trunks run in groups (pump, static controls, holder,
  biases, replica loop), a supply track lies between the pump's tracks and the replica's in every row, and vdd
  and vss gate tracks keep dn and upb off ncas and pcas. Those couplings total 91 fF, and `signoff run
  signoff/cp.toml -j 3` read 0.30 / 0.45 / 0.29 %.
- **The switch drives ran past both cascodes.** With the replica's cascodes beside the pump's, the up/upb and
  dn/dnb gate tracks ran 0.45 um apart past both of them (up to upb 13.0 fF, dn to dnb 7.9 fF, upb to vss
  12.0 fF). Each drive's complement swings the other way, so each pair slowed its own edges, and the pump's fixed
  charge went from about -6 fC to -16 fC a period at tt. In the clean-clone CI run of commit 1d8405f the pfd
  bench read pfd_no_slip 4 cycles at ss_hot (the (0,0) and (1,1) check cycles 0.3 ns off e = 0), pfd_lin_10
  2.65 ps at ss_hot and pfd_deadzone 38.3 / 50.6 / 27.7 ps. With only the up/upb and dn/dnb couplings taken out
  of the extracted netlist, the (1,1) cycle at e = 0 read -8.7 fC (the extracted pump under the schematic
  detector, tt). Fix (commit 2f49f2d): the switches sit next to the spine, so the drive tracks are short (up to
  upb 1.6 fF, dn to dnb 1.9 fF), and the same cycle reads -8.4 fC. In the clean-clone CI run of commit
  5237fe1 the pfd bench read no slip and no lost edge at any corner, and pfd_deadzone 17.2 / 23.5 / 11.1 ps
  (pending, as before the static replica).
- **The copies' cascode gates on the pump's bias lines (closed).** In the clean-clone CI run of commit 5237fe1 the
  pfd bench read pfd_lin_10 1.87 / 3.59 / 1.45 ps on the extracted detector and pump (2.02 / 1.46 / 1.37 with
  the pump before the static replica, the clean-clone CI run of commit 7533227). On the schematics at ss_hot
  (`signoff sim` with `--schematic`, commit 5237fe1 against commit 19be248) it read 3.21 ps against 0.53, the
  lock points 0.004 ns apart: each (1,0) cycle's charge fell short of the old pump's by 0.33 fC with a long dn
  pulse and by 0.96 fC with the shortest, while in (0,1) it fell short by 1.0 fC at every width. vpg and vdum
  are held in that bench, and the cycle averages of nbias, ncas and pcas read the same for both pumps. With the
  copies' gates and the holder's sink fed from ideal copies of nbias, ncas and pcas it read 0.55 ps; pcas alone
  1.13, ncas alone 2.88, nbias alone 3.21. The copies' cascodes double the gate capacitance on pcas and ncas,
  whose source is bias_beta's RCP or RCN and diode (about 13 kOhm), so each switching's kick recovers more
  slowly, and a short dn pulse's charge bends away from the line. Tried and not kept:
  - the copies' cascode gates through 20 kOhm of rppd (drawn, DRC and LVS clean): 0.83 ps on the schematics at
    ss_hot, but 2.92 / 2.14 / 2.001 ps extracted (`signoff sim signoff/pfd_sr.toml pfd`), where the (1,0)
    curve's bow at tt grew (a line through the 13 sweep cycles left -0.29 to +0.14 fC against -0.18 to +0.10)
    and with either pump up's on-time fell 4 ps at the shortest dn pulse, the detector's knee (release 2
    closed: the detector);
  - 2 pF and 5 pF from pcas to vdd and ncas to vss (ideal capacitors): 5.31 and 5.60 ps on the schematics at
    ss_hot, so the line's slower recovery, not the size of the kick, is what bends the curve.
  With the wide devices drawn with 8u fingers (commit 3fe2b1b, below) its clean-clone CI run read 1.58 / 3.14 /
  1.31 ps, and 1.33 / 2.98 / 1.11 with the fingers merged (that of commit 9e487e9).
  Fix (commit 7aade2b), the third attempt: the copies' cascodes take their gates from local lines, bias_beta's
  ncas and pcas generators drawn again in the pump at 4 I_unit (a quarter of the impedance, 160 uA more), so
  the pump's own ncas and pcas carry only the pump's cascodes, as before the static replica. On the schematics at
  ss_hot it read 0.59 ps against 3.21. In the clean-clone CI run of commit 52942a3, extracted: pfd_lin_10 1.70 /
  1.72 / 1.11 ps, met at each corner. It costs the (0,0) curve: pfd_deadzone 21.2 / 27.0 / 14.2 ps against
  17.5 / 24.1 / 11.6 (pending, 2 ps), pfd_lin_01 3.00 / 5.10 / 1.92 against 3.12 / 5.05 / 2.17 (pending), the
  pump's area 62620 um2 against 62233 and the loop deck 452 transistors against 448.
- **What the static replica costs.** The up source no longer follows the down source's noise through the
  dummy path, and the copies' own sources add theirs through the amplifier, so the pump's flicker noise
  reaches vcp from four sources instead of two. In the clean-clone CI run of commit 3fe2b1b jitter read 0.889 / 0.979 ps at tt /
  ss_hot against 0.751 / 0.810 with the pump before (the clean-clone CI run of commit 7533227). The pump's area grew from 43013 to 62233 um2, and the
  loop deck from 410 to 448 transistors (loop_transistor_budget).
- **The benches that hold the extracted pump run 1.4 to 1.8 times longer.** The extraction gives each finger
  its own device, so the static replica took the pump's extracted netlist to 428 MOSFET instances. In
  `signoff sim ... --corner tt` runs of commit 5237fe1 on a lightly loaded machine the loop bench took 28.8
  minutes, the model bench 23.4 (its pump sweep 11.8 and the free check 5.6) and the pump's bench 20.8,
  against 16.4, 11.5 and 9.4 in the clean-clone CI run of commit 7533227. In the clean-clone CI run of commit
  5237fe1, beside a `make loop-transistors` run, the loop and model benches at tt and the pump's bench at tt
  ran past their 30 minutes. ngspice's KLU solver was tried and not kept: 136 s against 175 s for one of the pump
  bench's runs, but its net charge read 2.57 % against 0.35 %. A run of the pump's bench with 300 ns switching
  runs in place of 500 ns was stopped before it ended, to free the cores for CI. Fix (commit 3fe2b1b): the wide
  devices drawn with 8u fingers (4u for the down cascodes), 292 instances, DRC clean and LVS matched. In its clean-clone CI run the pump's
  bench took about 13 minutes a corner, the model bench 21 minutes at tt and ss_hot, the loop bench 25 to 27, and
  the loop and model benches at ff_cold ran past their 30 minutes: not enough yet (bench_time).
  The settling run of that CI run at tt, rerun alone by ngspice with `rusage`, spent 482 s of its 667 in the
  devices' evaluation, against 135 s in the matrix's factorisation. Second fix (commit 9e487e9): signoff
  simulates Magic's extraction with each device's fingers as one instance (`layout/merge_fingers.py`, the cells'
  `extracted`): the pump's 292 MOSFETs become 79 instances and the detector's 121 become 102, every wiring
  capacitor kept, the junction areas averaged, so the circuit is the same to the devices' equations (held to
  1 ppm by `tests/test_merge_fingers.py`). The same settling run took 474 s with it (292 s in the devices),
  beside four other runs; its fdiv edges stayed within 5.3 ps of the fingers' run over 3 us. The synthesizer's
  sign-off now runs on six cores, so that with the two blocks' configurations and the tests CI's runs do not
  outnumber the 8 cores. In the clean-clone CI run of commit 9e487e9 (2041 s) the loop bench took 13.3 / 12.9 /
  14.5 minutes at tt / ss_hot / ff_cold, the model bench 12.6 / 12.0 / 14.1, the pump's bench 8 to 16 (its
  three corners one after another) and the detector's 4 to 7; every row that the loop and model benches feed had
  its figure at each corner, and the rows of both runs read alike within the benches' own scatter
  (model_agreement 7.07 / 7.06 % at tt / ss_hot against 5.98 / 8.52, pfd_lin_10 1.33 / 2.98 / 1.11 ps against
  1.58 / 3.14 / 1.31, the pump's matching 0.29 / 0.43 / 0.18 % against 0.30 / 0.45 / 0.19).
- **The spur bench's loop not yet settled in its window.** In the clean-clone CI run of commit 3fe2b1b mismatch
  sample 9 at tt, and in that of commit 9e487e9 the run at ss_hot, drifted 77.5 and 85.5 ppm in the 36-cycle
  window (limit 50), so the bench printed no spur figure and the sign-off failed. Cause: with the static
  replica the pump's lock point still moves while vcp and the replica's filtered copy of it settle; at ss_hot the
  servo's edge moved 0.006 cycle between its 21st and 30th update and then stayed within 0.0001, so after 24
  updates the loop was released off its lock point and the 1 MHz loop could not pull it in before the window.
  Fix (commit fd1e634): 40 servo updates. Rerun of the ss_hot deck of that CI run: 1.57 ppm, -53.28 dBc; with 64
  updates 0.25 ppm, -53.28 dBc. `signoff sim signoff/lo_synth.toml spur --corner tt,ss_hot,ff_cold --samples 16`
  on commit fd1e634: all 51 runs locked (drift -26.5 to +6.3 ppm), spur -53.98 to -50.86 dBc.


## Release 3: the oscillator's en and cascode bias (cells/vco.sp; supply_pushing at the crossings)

- **en was a supply pin, and its ripple reached the tail.** `signoff sim benches/crossings.toml pushing --corner
  C` with en and the band bits from kit buffers (sg13g2_buf_2): 3.56 ps at ss_cold (band 12) and 6.61 ps at
  ff_hot_high (band 18) against 2 ps; 3.77 ps at tt in band 0, where the bench with en on the ideal supply had
  read 0.42. Cause: the PMOS mirror that fed the cascode's gate diode and the varactors' sink diode had its
  sources on en, 0.23 to 0.45 mA, so the buffer held en at 0.89 to 0.98 V. ncas followed en's ripple, and the
  tail mirror sat at 0.10 V of drain voltage at ss_cold (its gate diode, 8u x 4u, did not track the cascode)
  and the cascode at 0.31 V at ff_hot_high. Ripple on en alone gave 1.61 ps at ss_cold and 4.71 ps at
  ff_hot_high (band 12), in phase with the tank's own path at ss_cold and against it at tt and ff_hot_high.
- **Attempt 1: the mirror on vdd, en on gates, a replica of the cascode on an rppd.** ncas = VGS of a cascode
  replica at the tail's density plus 240 uA x 1.3 kOhm, so the tail mirror's drain follows I_unit x rppd (0.18
  / 0.28 / 0.39 V at ss_cold / tt / ff_hot_high). Band 12: 2.14 ps at ss_cold, 1.69 ps at ff_hot_high, and
  3.12 ps in band 18 there. A DC step of vdd still moved ncas by 0.52 of itself at ff_hot_high, where the 4u
  PMOS mirror was in triode (0.73 V from gate to source, 0.31 V across it).
- **Attempt 2: the PMOS mirror at a quarter of the density (16u).** 2.14 / 0.81 / 0.91 ps at ss_cold / tt /
  ff_hot_high in band 12, 1.93 ps in band 18. .ac at the operating point put 26 % of a vdd ripple on ncas at
  tt, and 22 % with nbias held by an ideal source.
- **Attempt 3: filters.** ncas behind 20 kOhm and 2 pF: 2.03 / 1.18 / 0.51 ps (0.98 in band 18), but the
  bench's floor rose from 0.04 to 0.27 ps at tt, because the pole settles with the tail's rectified 2f after
  start-up (RV10), and 5 kOhm with 4 pF read 2.01 / 1.27 / 0.68 ps with a floor of 0.23 ps at ff_hot_high.
  Kept: the mirror's gates held to vdd through 50 kOhm and 2 pF, which leaves ncas a low-resistance node:
  2.08 / 0.92 / 0.70 ps, floor 0.07 ps at tt; 1.60 ps in band 18 at ff_hot_high (not in use there). At the main
  corners in band 0 the bench reads 0.99 / 0.71 / 0.72 ps, floor 0.132 / 0.199 / 0.072 ps (pushing_floor is met).
- **What is left at ss_cold is the tank.** The deck with the supply split into groups, one rippling at a time
  (phasors add to the whole within 0.1 ps), and ncas held by an ideal source: 2.01 ps at ss_cold, of which the
  tank's own path 1.78 ps and the divide-by-two and buffer 0.40 ps. Rippling the bodies of a device group with
  the tank's supply takes out that group's path: the pair 0.98 ps (its drain junctions 0.43, from a run with
  them set to zero), the varactors 0.67 ps, the bank 0.18 ps. Bands 8 / 12 / 14 read 2.12 / 2.03 / 1.96 ps
  with the filtered ncas of attempt 3, and 1.25 times the tail current 1.97 ps. The row stays on the pending
  list (crossings:spec:supply_pushing).

## Release 3: integer mode's targets (rtl/seq.sv; the logic bench's integer_after_fractional)

- **Integer mode with FRAC left at a channel's value never locked.** `python3 benches/logic.py --case
  integer_after_fractional` on commit b680579 (LM locked fractional, then MODE 0 and NINT 10 with FRAC left,
  and TUNE): LOCK_TIMEOUT, the plant's LO 23,602 ppm above 1440 MHz, in band 12, LM's. Cause: the sequencer
  computed the search's, trim's and lock detector's targets from NINT and FRAC whatever the mode, while the MASH
  gives word = NINT in integer mode; the band search and the trim aimed at LM and the lock detector at a
  frequency the divider did not run. The overrides case tunes integer mode from reset, with FRAC at its reset
  value of 0, so it did not see it. Fix: the tune's copy of the channel takes a fraction of 0 in integer mode,
  so the targets use NINT alone. The case then locks in band 16 within 0.1 ppm of 1440 MHz.

## Release 3: lock from any phase at the release (rtl/seq.sv, rtl/lockdet.sv; release_misses)

- **A skewed loop that slipped could run to the window's top and stay.** At ss_hot, LS picks band 9, code 35
  and skew (1,0) and releases from vhi, about 2,700 ppm above the channel. The release meets the divider at
  whatever phase stands. A long first pulse kicks the LO up to about 10,000 ppm, and the loop slips cycles. In
  a skewed state a slipping detector loses every edge that sets its flop while the other flop waits for its
  tau2 reset: the tau1 path clears the new one at once with both sources on. Its mean current then takes the
  sign of the skew's one-sided pulse whichever way the LO is off. The extracted detector and pump at ss_hot,
  code 20, the divider 4 % off: (1,0) fast +16.8 uA and (0,1) slow -18.1 uA, the wrong way, against (0,0)
  fast -46.0 uA. Near the top the static replica holds the up current at or above its vmid value up to
  1.08 V (code 32: 124 uA at vmid, 163 uA at 1.04 V, 0 only at 1.14 V), so the loop rests near the rail.
- **Why the benches passed.** The model kept such an edge's flop set until the next pair, which pulled the
  right way, and took the up current down as a square law from vdd - 0.29 V. The loop bench releases 0.5 ns
  from the lock point and never slips, and the logic bench releases each channel once.
- **The fault shown (commit 7a88550).** The model bench now measures each side's current against vcp with the
  replica free and the model loses the edges as the circuit does (a unit test holds the signs above). Its new
  logic case tunes LS from the power-up fill 64 times, each release at another phase of the divider.
  `signoff sim signoff/lo_synth.toml model --corner ss_hot,ff_cold` on that commit: at ss_hot the release at
  phase 0.369 never locked (LOCK_TIMEOUT, vcp up to 1.147 V), and channels_lock lost LC as well (band 12,
  LOCK_TIMEOUT), so the bench gave no lock_time_us; at ff_cold all 64 locked, the worst in 18.78 us.
- **Fix: acquire at (0,0).** The sequencer releases at (0,0), which pulls toward the channel from any phase,
  and sets the chosen skew at the lock detector's first good window, whose count of good windows then starts
  again. The step to the skewed lock point is a phase step of tau2 that the loop follows. The skewed-reset
  detector, its select and DR8's choice of skew are unchanged. `signoff sim signoff/lo_synth.toml model
  --corner tt,ss_hot,ff_cold` on commit 762bb5b: every one of the 64 releases locked at each corner (the
  worst in 15.31 / 14.69 / 15.31 us at tt / ss_hot / ff_cold), and so did every channel (lock_time_us 15.36 /
  15.74 / 14.90 us, against 14.51 / 14.66 / 14.50 in the clean-clone CI run of commit de86335). The
  acquisition at (0,0) and the step to the skewed lock point cost about 1 us of lock time.
