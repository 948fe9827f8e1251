# model: lo_synth's edge-by-edge model

The model knows the circuits only through one corner's measured blocks (`blocks.py`, written by the model
bench `benches/model.py`). Every part below is tested on a stand-in of round numbers (`standin.py`, corner
"standin", nothing measured): `python3 -m pytest tests/test_model_plant.py tests/test_model_loop.py`.

| file | what it is |
|---|---|
| `blocks.py` | the schema of the measured blocks (fixed; added since, each optional with a default that keeps older files: `Filter.r_preset`, 0 = ideal tie; `Dividers.latency_ck`, 0 = fdiv not retimed) |
| `osc.py` | f_osc(band, vctrl): 1/f^2 = (2 pi)^2 L (C0 + C_bank(band) + C_var(vctrl)), PCHIP in vctrl through each measured band, linear in band between them; Kvco; the lock vctrl of a frequency |
| `filt.py` | the filter as its network (lpf + the pump's replica low-pass + varactors + local return at vctrl, preset source resistance), its exact modes and impedances |
| `loop.py` | the numba kernel: one step a reference, fdiv, mclk, rck, reset or correction edge; the PFD's two flops with their reset delays, the pump's current and the measured Q(e) per skew state, the MMD's ratio convention and delays, lo_count's ck count, seeded noise inputs |
| `core.py` | `Core(blocks)`: what the kernel needs from the blocks, and `advance(S, X, n, ...)` |
| `plant.py` | `Plant(blocks, seed)`: one reference period a call for the logic's cocotb tests |
| `linear.py` | the trim rule (DR3), the pump gain at the lock point, the open loop T(f), crossover and margin per band; the linear step response |
| `noise.py` | device PSDs through the loop (the oscillator's frequency noise from its gate bias and the filter's resistors among them), the MASH and folding from the edge-by-edge run, jitter and in-band; the same noise as seeded sources in the run (check) |
| `step.py` | the 0.5 ns reference phase step in lock, and `step_error_pct` (model_agreement's reading) |
| `rows.py`, `__main__.py` | `python3 -m model BLOCKS.json [--channels ...] [--json OUT]`: `name = number` lines |
| `mash111.py`, `channels.py` | the MASH's bit-exact twin, the L-band channel table |

## API

```python
from model.blocks import Blocks
from model.plant import Plant, johnson_code, johnson_count
p = Plant(Blocks.load("tests/cases/blocks_tt.json"), seed=1)
obs = p.period(dict(band=16, icp=78, hold=0, sel_r=0, sel_d=1, preset=0, vco_en=1, count_en=0, word=11))
# obs: fdiv [s after this period's reference edge], g (Johnson code at the next reference edge), f_osc,
#      vctrl, vcp, phase_err (s or None), vcp_min, vcp_max, osc_cycles (the oscillator's cycles in the period)
# ctl may carry ref=0: the reference stopped for this period (no edge, no mclk)
p.faults["osc_dead"] = True; p.faults["f_shift_ppm"] = 300.0; p.faults["blocks"] = other_blocks

from model import rows, linear, noise, step
figs, bands, per_channel = rows.rows(blocks)               # every row's figure (dict)
lin, table = linear.rows(blocks)                           # bw_min_mhz, bw_max_mhz, pm_min_deg, trim codes
r = step.step_response(blocks, channel("LK"), band, icp, (0, 1), words_before=n_words)
# r: t (s from the step), eps (LO phase against the reference, s), e (t_div - t_ref, s), ppm; per reference edge
pct = step.step_error_pct(r["t"], r["eps"], t_transistor, eps_transistor)
pct, r = step.model_agreement(blocks, channel("LK"), band, icp, (0, 1), t_x, eps_x, words_before)
b2 = step.with_fit(blocks, band, vctrl_levels, f_osc_levels, t_fdiv, c_vctrl)  # the settling run's oscillator
```

`step_response` starts in lock on the MASH's first word; `words_before` is the number of MASH words the
logic presented before the period that the late reference edge starts, so that a transistor run that started
its MASH at a known reference edge shares the word sequence (and the MASH's phase error) with the model.
`clean=True` subtracts the same run without the step.

## Conventions

- e = t_div - t_ref of a pair of edges; Q > 0 raises vcp and the frequency (blocks.py). The measured Q(e) is
  interpolated linearly between its points (the measurement as it is) and continued beyond its range along the
  line fitted to its outer 1 ns: in the skewed states the MASH's span around the lock point (tau2 + 1.38 ns)
  reaches past a -3..+3 ns sweep.
- A period of the plant runs from one reference rising edge to the next; the word of ctl is the one the logic
  registers at this period's mclk (the reference's falling edge + t_mclk of the skew state); the retime
  register takes it at rck (fdiv + t_rck); the divider's cycle from fdiv edge k to k + 1 runs the P that
  stands just before edge k (at least 4), or just before edge k - 1 under the second of
  `blocks.RATIO_CONVENTIONS`. The model refuses a convention it does not know.
- fdiv follows the ck edge that completes a cycle's count by t_div2 + t_cml2cmos + latency_ck / f_ck + t_mmd, with
  t_mmd keyed to the ratio of the cycle the edge ends. A divider retimed on ck is measured with latency_ck = 1,
  and t_mmd then runs from the retiming ck edge (equal values for every ratio when no word bit moves the edge).
- The pump's compliance: each side's current against vcp as the model bench measures it with the replica free
  (Pump.compliance, DC sweeps at seven codes), as a share of its current at vmid, interpolated in the code
  (model/loop.py). The replica holds the up current near Icp up to about vdd - 0.1 V at ss_hot. Blocks
  without the table take a square law below the window's headroom (Oscillator.vctrl_min above vss,
  vdd - vctrl_max below vdd), I = Icp x (2 - x), x = headroom / (window's headroom). Either way vcp and vctrl
  stop at vss or vdd, and a lock point pushed past the window is lost near the rail (the logic's drift case).
- An edge that sets its flop while the other flop waits for its reset is cleared with it, both sources on
  (cells/pfd_sr.sp's tau1 path): a skewed loop that slips pulls the way of its one-sided pulse, whichever way
  the LO is off (the logic's release_phases case).
- lo_count counts ck = f_osc / 2 rising edges while count_en is 1 (0 and code 0xAA while it is 0).
- Jitter is kept as time error (s^2/Hz), which the divide-by-two keeps; dBc/Hz are quoted at the LO.
