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
- **First transistor loop run would not lock by 1.2 us.** Run `build/work/loop_tr1` (band 14, vmid preset,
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
  divider's edges irregular). Not fixed: lock_corners stays pending.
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
