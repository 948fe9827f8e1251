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

RESULTS_TABLE

## Two commands

    make loop            # the main job: the typical-corner transistor loop locking on channel LK (CHANNEL=LA..LW)
    make test            # what CI runs: pytest, then the whole sign-off `signoff run signoff/lo_synth.toml`

Both install the Python packages they need (`requirements.txt`) on first use. The project needs the
machine's `signoff` command (the project's sign-off), ngspice 45 with XSPICE d_cosim, Icarus Verilog and the
IHP SG13G2 kit under `$PDK_ROOT`. signoff's last line is its verdict: **only SIGNOFF PASS is signed off**;
SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, which CI prints.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file, hand-written subcircuits; `lo_synth.sp` and `mmd.sp` are parents |
| `rf/` | the coil's pi model and the mixer's input load, outside every cell |
| `rtl/` | SystemVerilog: `mash111.sv` (and its d_cosim wrapper) |
| `model/` | Python: channel table, bit-exact MASH twin |
| `benches/` | ngspice decks and bench scripts named in `signoff/lo_synth.toml`; `behav/` holds the behavioural stand-ins used to close the loop before the transistors |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest and cocotb tests; `cases/` own inputs, `fixtures/` inputs from elsewhere |
| `docs/` | interfaces, design review table, failures, plots |
