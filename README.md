# lo_synth: fractional-N LO synthesizer for an L-band mobile TV tuner (IHP SG13G2, 1.2 V)

lo_synth is the local-oscillator synthesizer IP of an L-band mobile TV tuner on IHP SG13G2 1.2 V CMOS. An
NMOS cross-coupled LC oscillator runs at 2.88 to 3.00 GHz; a CML divide-by-two gives the mixer 1.44 to
1.50 GHz. The loop locks to a 144 MHz reference through a multi-modulus divider (TSPC 2/3 cells, the third with the
range extension, 4 to 15) driven by a 24-bit MASH 1-1-1, with a skewed-reset phase-frequency detector that locks on
the linear part of the detector and pump curve so that the modulator's noise does not fold into the band, a
cascoded charge pump, a third-order passive filter and a 1 MHz loop. Circuits are hand-written SPICE on the
kit's sg13_lv devices, rppd and cap_cmim; the logic is SystemVerilog; the model and benches are Python.

```
 144 MHz ref                                                   coil (pi model, Q 10, outside the cell)
        |                                                              ||
 +------v------------------+ up/dn +----+ vcp +-----+ vctrl +---------+ tank +----------+ I  +--------+ LO 1.44-1.50 GHz
 | pfd_sr skewed reset      |------>| cp |---->| lpf |------>|   vco   |----->| div2_cml |--->| lo_buf |---> mixer input
 | tau1, tau1+tau2, sel_r/d |       +----+     +-----+       | 5b bank |      +----------+    +--------+
 +------^------------------+   icp[6:0] hold    preset[1:0]  | varactor|           | Q
        | fdiv (~144 MHz)                                    +---------+      +----------+
 +------+------------------+ P[3:0] +----------+                 ^ band[4:0]  | cml2cmos |--ck 1.35-1.61 GHz--+
 | mmd 3 x tspc23 + mmd_ext |<-------| retime   |<-- word[3:0]    |            +----------+                   |
 | ratio 4..15 (7..14 used) |<--ck---| 4 flops  |   (mash111)     |                                   +-------v------+
 +-------------------------+        +----------+                  |                                   | lo_count     |
 bias_beta: beta multiplier + start-up; unit current; vlo/vmid/vhi ladder -> every analog block        +--------------+
```

## Results

Figures of the clean-clone CI run of commit bb8285b (`.ci/run` with an empty HOME on 2026-12-20, 2629 s). That run
ended SIGNOFF FAIL for two slips of the project, both mended in the next commit: the planted fault's own test could
not import the model in signoff's copy of the project (benches/model.py stood in for the model package), and the
ff_cold loop rows were not on the pending list. This table was copied by hand from that run's bench logs (its
values file was overwritten before the generator `benches/plot/results_table.py` read it); the generator writes
the next one.

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| power | at most 50 mW | 14.52 | - | - | met |
| lock_typical | at most 50 ppm | 4.22 | - | - | met |
| lock_corners | at most 50 ppm | 4.22 | 6.94 | none | pending (ff_cold: the settling run stopped) |
| model_agreement | at most 20 % | none | none | none | pending |
| lock_time | at most 20 us | 18.83 | 19.33 | 18.86 | met |
| bandwidth_low | at least 0.75 MHz | 0.792 | 0.813 | 0.726 | pending |
| bandwidth_high | at most 1.25 MHz | 1.140 | 1.173 | 1.197 | met |
| phase_margin | at least 50 deg | 52.6 | 50.3 | 55.7 | met |
| jitter | at most 2 ps | 0.887 | 1.607 | 0.662 | met |
| inband_folding | at most 3 dB | 14.96 | 19.50 | 7.21 | pending |
| channels_locked | at least 23 channels | 23 | 23 | 23 | met |
| cover_low | at most 2.88 GHz | 2.680 | 2.633 | 2.730 | met |
| cover_high | at least 3 GHz | 3.169 | 3.138 | 3.201 | met |
| band_overlap | at least 25 % | 68.7 | 59.0 | 69.6 | met |
| divider_counts | at most 0 edges | 0 | 0 | 0 | met |
| supply_pushing | at most 2 ps | 0.425 | 1.198 | 0.577 | met |
| ref_spur | at most -40 dBc | -52.20 | -52.86 | -51.85 | met |
| ref_spur_mismatch | at most -40 dBc | met (16 samples) | - | - | met |
| logic_failures | at most 0 tests | 0 | - | - | met |
| flow_setup, flow_hold, flow_drc | slack 0 or more, 0 markers | none | - | - | pending (release 4) |
| ref_spur_stretch | at most -45 dBc (stretch) | -52.20 | -52.86 | -51.85 | stretch, met |
| folding_cut | at least 6 dB (stretch) | -8.43 | -5.55 | -1.83 | stretch, missed |

Project rows of the same run: loop_count_errors 0 / 0 / none and loop_correction_sign 0 / 0 / none (ff_cold:
no transistor run); div2_swing_margin 144 / 110 / 180 % (at least 30), div2_divides 0, vco_startup 2.79 / 2.61 /
2.96 (at least 2.5); ramp_agreement 3.16 / 4.34 / 2.42 % (at most 1, pending, RV10); pushing_vctrl_ripple 3.1 / 3.3
/ 3.6 % (at most 6); pushing_floor 0.12 / 0.11 / 0.17 ps (at most 0.2); retime, pfd, bias and cp rows met.

In that run the loop bench started 618 / 615 ppm off lock at tt / ss_hot, locked in 1.10 / 0.84 us, settled the
0.5 ns step in 1.18 / 1.02 us, and its transistor run counted 0 divider errors with 0 of 3 sign errors at both;
vctrl's 2 f_osc component was 18.9 / 16.4 mV (36.6 mV at tt before RV11's local return). The model bench's lock
time is the worst of the 23 channels through the logic's band search and trim and the model.

### The whole transistor loop at tt (`make loop-transistors`)

Release 2's cells, commit 4210384 (`make loop-transistors` in a clean clone, run by hand on 2026-12-21, 71 minutes
on one thread of a loaded 8-core machine): the whole transistor deck (396 transistors, the MASH through d_cosim)
on channel LK, band 13, pump code 29 (the trim rule before commit feab73b), skew (1,0), started from the fit's
vctrl 600 ppm off lock. **It does not lock within its 2.7 us.** The deck's own oscillator reads -6455 ppm at
the release (its lock point lies near vctrl 0.95 V, 0.23 V above the fit's at the same time step), dives to
-11345 ppm at 0.23 us, rises through zero at 0.65 us and holds +1100 to +1300 ppm from 0.9 to 1.8 us with
vctrl at 1.05 to 1.09 V, above the pump's window (vhi 0.91 V); after the 0.5 ns reference step at 1.2 us it
falls to -2175 ppm at 2.2 us and reads -79 ppm at 2.7 us: 916 ppm over the last 0.5 us, power 14.43 mW. Plot:
`docs/lock_transistors_tt.png`. Release 1's run (commit 224cbb3, 104 minutes) ended at 108 ppm, also inside a
step's tail. The sign-off's `lock_typical` and `lock_corners` rows read the loop bench's settling run (the
specification's two runs), whose transistor run reads the whole deck 800 to 1250 ppm below the fit while the
pump holds; the 0.23 V offset of this longer run is not understood (`docs/failures.md`).

Rows marked pending stand on `signoff/pending` with their reason; `docs/review.md` gives the design reviews'
findings (DR1 to DR12, RV1 to RV11) with their tests, `docs/failures.md` the design failures met and their fixes.

## Two commands

    make loop            # the main job: the loop bench at the typical corner on channel LK (CHANNEL=LA..LW)
    make test            # what CI runs: pytest and the whole sign-off `signoff run signoff/lo_synth.toml`, side by side

Both install the Python packages the project imports (`requirements.txt`) on first use. `make loop` runs the
loop bench through signoff at tt (`signoff sim signoff/lo_synth.toml loop --corner tt`) and prints its figures;
a channel name outside the table stops it with the valid names before anything runs. The project needs the
machine's `signoff` command, the project's sign-off, which judges every row of the specification from the
benches' figures; ngspice 45 with XSPICE and d_cosim; Icarus Verilog; and the IHP SG13G2 kit under `$PDK_ROOT`.
signoff's last line is its verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that everything
that failed stands on the pending list `signoff/pending`, which CI prints.

Longer runs, not in CI: `make loop-transistors` (the whole transistor loop at tt from preset codes to lock and a
phase step, 70 to 100 minutes, recorded above) and `make tuning-ramp` (the static tuning
curve against a slow vctrl ramp, RV10).

## The loop bench: the specification's two runs

The whole transistor loop costs 70 to 100 minutes a corner, so the sign-off's loop bench (`benches/loop.py`)
runs the specification's two runs at each corner, one after another on one thread, with one short measurement
beside the settling run (about 20 to 22 minutes a corner in a helper's `signoff sim` runs of commit bcb0304):

1. **Fit.** The oscillator's static tuning curve (`benches/lib/chain_fit.py`: bias, oscillator, coil, divide-by-two,
   buffer and cml2cmos, vctrl driven through the filter's network, each point its own operating point) in the
   bands around the channel, both neighbours of the pick read; the divider's delay and the varactors'
   capacitance at vctrl from one run of the whole chain. From these the bench picks what the sequencer will: of
   the bands that hold the lock point, the one whose vmid frequency lies nearest the target (rtl/bandsearch.sv),
   the skew direction that swings vcp toward vmid (DR8), and the pump code of the trim rule (DR3),
   `(20 + code) d = 1.76 GHz` with d the ladder's chord f(vhi) - f(vlo), or twice its half on the lock point's
   side when the lock point lies in an outer quarter of the ladder (rtl/trim.sv, rtl/seq.sv). The start: the
   filter's nodes charged, while the pump holds, to the vctrl 600 ppm off lock on vmid's side (RV2's 300 to
   1000 ppm; the ladder's presets lie 2000 to 3000 ppm apart, so no preset lands there).
2. **Settling run.** Bias, detector, pump, filter and retime flops as transistors, the MASH as RTL through
   d_cosim, the oscillator and divider behavioural and fitted to step 1 (one XSPICE d_osc cycle a divider cycle,
   at the measured f_ck(vctrl) over the cycle's ratio; the transistor divider's ratio convention and delay).
   From that start the hold is released with the divider 0.5 ns off its lock point, the loop locks, the
   reference steps by 0.5 ns, and `freq_error_ppm` is the LO's error over the last 0.5 us (the LO's cycles
   counted exactly between the divider's edges). It prints the start error, the lock time, the step's settling
   time and the step's phase response.
3. **The model's comparison.** Beside the settling run (a second ngspice process, under a minute): the bias, the
   filter's network (the model bench's own fit) and the pump's charge against phase error in the run's skew
   state at its pump code with vcp held at the lock level, with the detector's taus. The model (`model/step.py`)
   runs the same step on these blocks and the fit's oscillator and divider; `step_error_pct` is the largest
   difference of the two phase responses as a share of the settling run's peak (`docs/step_agreement.png`).
4. **Transistor run.** The whole transistor deck (`cells/lo_synth.sp`, 396 transistors, the MASH through
   d_cosim, the coil and the mixer's load) started in lock from the settling run's filter and pump voltages,
   its reference placed on the divider's edges by a short first pass (the detector at (0,0) while the pump
   holds, the chosen skew from the release, as the sequencer sets it; a divider edge left waiting in the
   detector gets its reference edge before the release): ten reference cycles, five with the
   divider placed 0.5 ns behind the settling run's lock point and five 0.5 ns ahead. It prints the divider's
   count errors against the retimed MASH words, the sign of the pump's charge in each half against the phase
   error the detector saw, and `power_mw`.

## What is built

- Every analog block as first-cut transistors, one block a file under `cells/`, sizes reasoned beside the
  devices, wire loads `cw_*` on their nets; the coil (`rf/coil.sp`, pi model, Q 10) and the mixer's input
  (`rf/mixer_load.sp`) outside every cell; ports and conventions in `docs/interfaces.md`.
- The loop filter sized from the blocks as built (RV2: `benches/design/loop_ac.py`, ngspice .ac of the pump in its
  locked state, the filter and the oscillating varactors): PM 55 deg at 1.00 MHz with the trim rule of release 1.
- The MASH 1-1-1 in SystemVerilog (`rtl/mash111.sv`), its bit-exact Python twin (`model/mash111.py`) and the
  channel table (`model/channels.py`); cocotb compares RTL and twin (`tests/test_mash111.py`).
- The logic `lo_ctrl` (`rtl/`, one module a file, synthesisable SystemVerilog): the start-up and tune sequencer,
  the band search counting the LO through `lo_count` (DR2), the trim table filled at power-up and each tune's
  band counted again, on the half window that holds the lock point when it lies in an outer quarter (DR3;
  second review, case 1), lock and loss-of-lock detection (DR12), the reference
  watchdog `refmon` on fdiv (DR9), the MASH and the serial register block with the skew select
  (`docs/registers.md`). Yosys reads it with `read_slang` and synthesises it with no latch (`make synth`).
- The edge-by-edge model (`model/`, `model/README.md`): the oscillator's phase integrating its measured frequency
  per band, the dividers' measured delays, the measured pump charge against phase error per skew state with the
  pump's compliance, the filter as its network, the MASH twin; the linear loop per band after trim, noise from
  `.noise` and the impulse sensitivity function, jitter and in-band folding, the phase-step response; and the
  plant that the logic's cocotb tests close the RTL around.
- Sign-off benches: `loop` (above), `model` (every block measured at the corner into the model's blocks, the
  model's rows, the logic around the model for the lock time and the channels), `logic` (synthesis, the reset
  test in Icarus, the cocotb cases: every channel, no band, trim out of range, no oscillator, the reference
  stopped in every sequencer state, lock timeout, drift to LOST_LOCK, the table filled cold and used hot,
  refused register values; `no_corners`), `tuning` (band array on the oscillator, coverage at the divider's
  output, ratio sequence, lo_count), `retime` (word timing, DR1), `spur` (detector, pump and filter with the
  oscillator's gain measured in the same run, 16 mismatch samples), `pushing` (supply ripple, DR4), and the
  block benches `pfd`, `bias`, `cp` with the project's own rows for the design reviews' cases.
- Planted faults (`tests/faults/`, `[[fault]]` in `signoff/lo_synth.toml`), each a patch to a copy: the logic's
  hold without the watchdog, caught by the logic bench's ref_stopped case; the divide-by-two's slave tail on the
  master's node, caught by `div2_divides` (div2_sense bench); the loop filter's R1 drawn at half width, caught
  in every run by the filter's network test (`tests/test_filter_network.py`, R1 26.7 against 13.5 kOhm) and,
  with `signoff run --release` only, by `bandwidth_high` through the model bench (1.48 to 1.63 MHz against
  1.25, a helper's runs on a copy of commit 4210384; 29 minutes, which CI's hour does not hold).
- Not built yet (releases 3 and 4, on the pending list): the layout of pfd_sr and cp, the logic's flow, the
  bring-up code and the datasheet.
