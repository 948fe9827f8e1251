# Design review table

The project's own table of the findings of the design review of the plan (lo_synth design review, DR1 to
DR12): each with the test or run that shows its fix, and its status. Status words: **met** (the run shows it),
**measured** (the run prints it, no limit judged yet), **pending** (with the reason; the part stands on
`signoff/pending`). A second review's cases are in `doc/second_review.rst`; the review of release 1's first
landing (RV1 to RV11) follows the first table.

| id | finding | test or run | status |
|---|---|---|---|
| DR1 | MASH word changes inside the divider's sampling window | `retime` bench (mmd + retime + pfd_sr, divider edge swept over s + e in each skew state: `retime_wrong_words`, margins); the loop bench prints `retime_setup_ns` and `retime_hold_ns` | met on the retime bench at every corner (0 wrong words; margins printed: setup 0.91 / 0.71 / 0.95 ns, hold 2.01 / 1.88 / 2.16 ns at tt / ss_hot / ff_cold, clean-clone CI run of commit 759cd06); the loop bench prints `retime_setup_ns` and `retime_hold_ns` of its settling run (tt setup 1.82 ns, hold 2.19 ns; ff_cold 2.29 and 1.86 ns: `signoff sim signoff/lo_synth.toml loop` at commit 3d85149) |
| DR2 | band search cannot resolve bands by counting fdiv | `lo_count` (transistor LO counter, Gray outputs); `tuning` checks it over 1.35 to 1.61 GHz (`lo_count_errors`); the search itself with the logic and the model | met through the logic: the band search counts the LO through `lo_count` (rtl/bandsearch.sv, rtl/locount.sv); every channel locks at every corner through the logic and the model (the model bench's `channels_locked` 23 / 23 / 23); `tuning` counts lo_count at the range's ends with 0 errors at every corner (clean-clone CI run of commit 328f6df; the 12 errors at ss_hot of earlier runs were the clock gate's NAND, widened in commit 715c1d2) |
| DR3 | pump trim cannot hold 1 MHz +- 25 % | pump `Icp = (20 + icp) x I_unit / 8`, 7-bit code (cells/cp.sp); ladder `vhi - vlo = I_unit x R_ladder` in the rppd of R1 (cells/bias_beta.sp); the trim table and each tune's count again (rtl/trim.sv, rtl/seq.sv, rtl/lowin.sv; doc/registers.md, "The trim"); the model's bandwidth and phase margin rows over every band after trim at 13 lock points across the middle half of the window, each with the code the logic sets there (model/linear.py, trim_setting); tests/test_trim_rule.py (the RTL's counts and division against the model's rule, the rows on the three corners' blocks); the logic bench's channels_lock checks each tune's code against the rule | met in the model at every corner: a lock point in the ladder's inner half takes the whole ladder's chord, one in an outer quarter the chord of the half that holds it (the varactors' gain peaks near vmid at tt and ff_cold and falls across the window at ss_hot), in lambda counts, K 1.76 GHz (TRIMK 6258); bandwidth 0.852 to 1.168 / 0.873 to 1.160 / 0.783 to 1.183 MHz, PM at least 52.2 / 51.4 / 55.5 deg at tt / ss_hot / ff_cold, codes 27 to 58, none at 0 or 127 (`python3 -m model.rows tests/cases/blocks_{tt,ss_hot,ff_cold}.json`, helper run on the working tree after commit 4210384, not yet a CI run; the clean-clone CI run of commit bb8285b read 0.726 MHz at ff_cold on the first rule, doc/failures.md) |
| DR4 | supply ripple reaches the varactor through its coupling | filter capacitors and varactor gate bias referenced to vdd (cells/lpf.sp, cells/vco.sp); `pushing` bench: `dj_pp_ps`, `vctrl_ripple_pct` | met: supply pushing 0.42 / 1.20 / 0.58 ps, vctrl keeps 3.1 / 3.3 / 3.6 % of the ripple, floor 0.12 / 0.11 / 0.17 ps at tt / ss_hot / ff_cold (`pushing`, clean-clone CI run of commit bb8285b; RV3) |
| DR5 | the loop bench costs hours | loop deck at most 400 transistors (`transistors`), its CPU seconds (`cpu_s`), its rows first in the limits file; CI prints each bench's time | met by the specification's two runs (RV7): the whole deck holds 384 transistors (tests/test_loop_bench.py holds it at 400 or fewer) and runs ten reference cycles in the loop bench (the loop bench takes 18 to 24 minutes a corner on one thread: fit 3.4 to 5.6 min, settling run 8.6 to 12.3, transistor run 4.8 to 5.9 (`signoff sim` and the clean-clone CI run of commit 3d85149)); the whole transistor loop to 2.7 us took 104 minutes on one thread (`make loop-transistors`, commit 224cbb3) and stays out of CI |
| DR6 | band array covers no more than the cap_cmim spread | `tuning` at every corner: `cover_low_ghz`, `cover_high_ghz`, margins beyond 2.88 and 3.00 GHz | met: 2.680 to 3.169 / 2.633 to 3.138 / 2.730 to 3.201 GHz at tt / ss_hot / ff_cold, read at the divider's output (clean-clone CI run of commit bb8285b); the design target of 2.70 to 3.21 GHz at tt is missed at both ends by the new oscillator (the rows hold with 200 and 138 MHz of margin at the worst corner) |
| DR7 | in-band row pushed tau1 beyond the re-arm time | tau1 short, (1,1) setting (cells/pfd_sr.sp, `pfd` bench: `tau1_ns`, `tau2_ns`); the loop bench prints `rearm_margin_ns`; the in-band comparison comes with the model | met on the pfd bench (tau1, tau2, no slip, re-arm margin); the in-band comparison is in the model: fractional with skew on against integer at (1,1) 15.0 / 19.5 / 7.2 dB, not met (`inband_folding` pending: the measured pump curve's kinks and the MMD's delay by ratio fold the MASH's noise; model bench, clean-clone CI run of commit bb8285b); tau1 with the pump as load 0.62 ns at ss_hot (`pfd_tau1_loaded`) |
| DR8 | the skew's one-sided charge drives vcp out of compliance | skew direction an input (sel_r, sel_d); the loop bench prints `vcp_min_v`, `vcp_max_v`; the per-channel check comes with the model | met: the sequencer picks the skew direction per channel toward vmid (rtl/seq.sv); the loop bench's settling run keeps vcp within 0.50 to 0.77 / 0.41 to 0.67 / 0.43 to 0.66 V at tt / ss_hot / ff_cold, the model's channels within 0.40 to 0.78 V (clean-clone CI run of commit 328f6df); the (0,1) state's lock point lies within the MASH's span of a real kink of the detector at +(T/2 - tau1) at tt and ss_hot (inband_folding, pending): the (1,0) state for every channel is the next step |
| DR9 | a lost reference goes unnoticed | `hold` on the pump (cells/cp.sp, `cp` bench: `hold_leak_na`); `refmon` and its cocotb test come with the logic | met: `refmon` on fdiv forces hold within 11 reference periods of a stopped reference in every sequencer state and reports NO_REF (the logic bench's ref_stopped case, clean-clone CI run of commit bb8285b); hold leakage at most 0.14 nA (`cp`); the planted fault that leaves the watchdog out of hold is caught |
| DR10 | divider ratio changes never tested | `tuning`: pseudo-random ratio sequence 7..14 with every transition at the top frequency (`div_miscounts`, `ratio_transitions`) | met: 64 transitions, 0 miscounts in the ratio sequence at every corner, on cml2cmos and the divider driven at the measured top ck frequency, clean-clone CI run of commit 759cd06 |
| DR11 | cml2cmos and divider budgeted only for 1.44 to 1.50 GHz | `tuning` drives them over every band's range; `cml_chain` bench: duty over 1.35 to 1.61 GHz | met: every band divides at every corner (`tuning`: divider_counts 0 / 0 / 0, the lowest band 31 at every corner, clean-clone CI run of commit bb8285b); cml2cmos over 1.35 to 1.61 GHz (cml_chain bench) |
| DR12 | nothing re-selects the band when temperature drifts | comes with the logic and the model (cocotb with a drift injected) | met: the logic bench's drift case loses lock at +28450 ppm (LOST_LOCK), searches again and locks band 18 within 10 ppm (clean-clone CI run of commit bb8285b); 3 of 23 channels at tt lock within a quarter of their band's range of its edge (printed by the channels case, not judged) |

## Review of release 1 (RV1 to RV11)

The findings of the review held on release 1's first landing (lo_synth design review, "Review of release 1").
Their repairs are release 2's work; those that the loop bench's two runs needed came with release 1's second
landing. Figures name their run in the README's results (the clean-clone CI run of this commit) unless said.

| id | finding | test or run | status |
|---|---|---|---|
| RV1 | the tank's swing does not drive the divide-by-two in the lower bands | `tuning`: coverage at the divider's output at the range's ends, the lowest dividing band by bisection (`lowest_dividing_band`); a sensitivity bench is release 2's | met: the divide-by-two divides 2.6 to 3.4 GHz on 534 / 600 / 450 mV pp differential against the tank's least 1302 / 1261 / 1259 mV (margin 144 / 110 / 180 % against 30 %), start-up gain 2.79 / 2.61 / 2.96 in the lowest band (`div2_sense`); cover_low 2.680 / 2.633 / 2.730 GHz, divider_counts 0 at every corner (`tuning`; all clean-clone CI run of commit bb8285b, the same in that of commit 328f6df) |
| RV2 | the loop designed for 55 MHz/V and 100 uA, run at 40 MHz/V with the replica network outside the design | `benches/design/loop_ac.py` (ngspice .ac of the pump in its locked state, the filter, the oscillating varactors): fc and PM against Kvco with the trim rule; the loop bench's trim code from its own fit, its start error, lock time, the step's settling | met: the trim code per band from the measured gain (DR3 table, the logic); the replica network counted in the model's filter; the loop bench starts 600 ppm off lock (the filter charged while the pump holds) and prints the start error, the lock time and the step's settling: tt -618 ppm, lock 1.10 us, step settled in 1.18 us, 4.2 ppm; ss_hot -615 ppm, 0.84 us, 1.02 us, 6.9 ppm (clean-clone CI run of commit bb8285b) |
| RV3 | a third of a supply ripple reaches vctrl through the varactors' parasitics | `pushing`: `vctrl_ripple_pct`, `dj_pp_ps` | met: shared-diffusion varactors and the 1.4 pF local return; vctrl keeps 3.1 to 3.6 % of the ripple, floor 0.11 to 0.17 ps, supply pushing 0.42 to 1.20 ps over the corners (clean-clone CI runs of commits bb8285b and 328f6df) |
| RV4 | the loop deck's operating point is ill-posed | the loop bench's transistor run at every corner; `benches/lib/loop_nodeset.py` | met: a legal logic state by `.nodeset` and the divide-by-two's kick; the operating point converges directly at tt, ss_hot and ff_cold (helper runs of the whole deck, 3 and 15 ns, with and without the transistor run's `.ic`), and the transistor run ran at tt and ff_cold (at ss_hot the bench stops before it, RV1) |
| RV5 | the varactors' coupling capacitors throw away 31 % of their tuning | `tuning`: `overlap_min_pct` | met: overlap_min 68.7 / 59.0 / 69.6 % at tt / ss_hot / ff_cold (clean-clone CI runs of commits bb8285b and 328f6df) |
| RV6 | the spur bench reads the oscillator's gain from a constant | `spur` | met: `spur` measures band 0's gain in the same run (100.1 / 86.6 / 116.5 MHz/V) and prints it; spur -52.2 / -52.9 / -51.9 dBc (clean-clone CI runs of commits bb8285b and 328f6df) |
| RV7 | the whole transistor loop costs 60 to 100 minutes a corner | the loop bench as the specification's two runs (`benches/loop.py`), 30 minutes a corner; `make loop-transistors` recorded in the README | met at every corner: the loop bench's two runs (and the model's comparison beside them) in 19.7 / 18.1 / 22.0 minutes at tt / ss_hot / ff_cold, freq_error_ppm 6.5 / 10.8 / 0.12, 0 count errors and 0 of 3 sign errors at each (clean-clone CI run of commit 328f6df, 2853 s in all); ff_cold's stop was the bench's band choice and ngspice's xtrtol (doc/failures.md); `make loop-transistors` on commit 4210384 did not lock within its 2.7 us (916 ppm, recorded in the README) |
| RV8 | the tuning bench runs 110 minutes a corner | `tuning`: bands on the oscillator alone, coverage at the range's ends, the sequence on cml2cmos and the divider | met: 22.8 / 22.5 / 19.3 minutes at tt / ss_hot / ff_cold on one thread, clean-clone CI run of commit 759cd06 |
| RV9 | figures in the docs cite local run folders | read at review | done: the README and this table cite the command and commit (and the CI run); one `doc/` folder; `benches/` holds the sign-off benches at its top level, apart from `lib/` (what they include), `design/` (block benches and make targets) and `plot/` (plots and reports) |
| RV10 | the tuning bench read each vctrl level before the varactors' gate bias had settled | `tuning` and the loop bench's fit read each point from its own operating point (`benches/lib/chain_fit.py`); `make tuning-ramp` compares with a slow ramp | not met: `ramp_check` reads 2.20 / 2.09 / 2.13 % of band 16's range at tt / ss_hot / ff_cold against 1 % (clean-clone CI run of commit 328f6df), from 3.16 / 4.34 / 2.42 % once the ramp ran at the static points' step; the tuning bench's 4 + 4 ns reading stands 0.03 % of f (about 1.7 % of a band's range) above the settled frequency, and the up and down readings differ by 2 to 4 % of the range whatever the ramp's slope (three attempts in doc/failures.md; `ramp_agreement` pending) |
| RV11 | vctrl carries the tank's second harmonic | the loop bench prints `vctrl_2fosc_mv` and `vctrl_144mhz_mv` in its transistor run; the fit reads the oscillator through the filter's network | built: 1.4 pF from vctrl to vdd beside the varactors (cells/vco.sp), C3 unchanged (PM 55.2 deg at 1 MHz, benches/design/loop_ac.py); vctrl's 2 f_osc component 18.5 / 16.3 / 24.2 mV at tt / ss_hot / ff_cold in the loop bench's transistor run (clean-clone CI run of commit 328f6df), against 36.6 mV at tt before |
