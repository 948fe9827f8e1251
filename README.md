# lo_synth: fractional-N LO synthesizer for an L-band mobile TV tuner (IHP SG13G2, 1.2 V)

lo_synth is the local-oscillator synthesizer IP of an L-band mobile TV tuner on IHP SG13G2 1.2 V CMOS. An
NMOS cross-coupled LC oscillator runs at 2.88 to 3.00 GHz; a CML divide-by-two gives the mixer 1.44 to
1.50 GHz. The loop locks to a 144 MHz reference through a multi-modulus divider (three TSPC 2/3 cells with
range extension) driven by a 24-bit MASH 1-1-1, with a skewed-reset phase-frequency detector that locks on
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

<!-- results -->
(filled from the first whole sign-off run)
<!-- /results -->

Rows marked pending stand on `signoff/pending` with their reason; `docs/review.md` gives the design review's
findings with their tests, `docs/failures.md` the design failures met and their fixes.

## Two commands

    make loop            # the main job: the typical-corner transistor loop locking on channel LK (CHANNEL=LA..LW)
    make test            # what CI runs: pytest, then the whole sign-off `signoff run signoff/lo_synth.toml`

Both install the Python packages the project imports (`requirements.txt`) on first use. `make loop` runs the
loop bench through signoff at tt (`signoff sim signoff/lo_synth.toml loop --corner tt`) and prints its figures;
a channel name outside the table stops it with the valid names before anything runs. The project needs the
machine's `signoff` command, the project's sign-off, which judges every row of the specification from the
benches' figures; ngspice 45 with XSPICE d_cosim; Icarus Verilog; and the IHP SG13G2 kit under `$PDK_ROOT`.
signoff's last line is its verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that everything
that failed stands on the pending list `signoff/pending`, which CI prints.

## Release 1: what is built

- Every analog block as first-cut transistors, one block a file under `cells/`, sizes reasoned beside the
  devices, wire loads `cw_*` on their nets; the coil (`rf/coil.sp`, pi model, Q 10) and the mixer's input
  (`rf/mixer_load.sp`) outside every cell; ports and conventions in `docs/interfaces.md`.
- The MASH 1-1-1 in SystemVerilog (`rtl/mash111.sv`), its bit-exact Python twin (`model/mash111.py`) and the
  channel table (`model/channels.py`); cocotb compares RTL and twin (`tests/test_mash111.py`).
- The loop bench (`benches/loop.py`): the whole transistor loop at a corner, from preset codes, channel LK in
  fractional mode with the skew on, hold released with the divider at the lock point, lock, a 0.5 ns
  reference phase step, to 2.7 us; the MASH runs as RTL through ngspice's d_cosim. It first closed on the
  behavioural stand-ins of `benches/behav/` (`python3 benches/loop.py --behav ...`).
- Benches `tuning` (oscillator, dividers, counter: coverage, overlap, ratio changes), `retime` (word timing,
  DR1), `spur` (detector, pump and filter with the oscillator's gain, 16 mismatch samples), `pushing`
  (supply ripple, DR4), and the block benches under `benches/` used while designing.
- Not built yet (release 2 to 4, on the pending list): the logic `lo_ctrl`, the model, the layout of pfd_sr
  and cp, the logic's flow, the bring-up code and the datasheet.

## Plots

- `docs/tuning_tt.png`: tuning curves of every band at tt.
- `docs/lock_tt.png`: the loop's lock transient at tt.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file, hand-written subcircuits; `lo_synth.sp` and `mmd.sp` are parents |
| `rf/` | the coil's pi model and the mixer's input load, outside every cell |
| `rtl/` | SystemVerilog: `mash111.sv` and its d_cosim wrapper |
| `model/` | Python: channel table, bit-exact MASH twin |
| `benches/` | ngspice decks and bench scripts named in `signoff/lo_synth.toml`; `behav/` holds the behavioural stand-ins used to close the loop before the transistors |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest and cocotb tests; `cases/` own inputs, `fixtures/` inputs from elsewhere |
| `docs/`, `doc/` | interfaces, design review tables, failures, plots |
