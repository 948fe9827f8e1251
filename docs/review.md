# Design review table

The project's own table of the findings of the design review of the plan (lo_synth design review, DR1 to
DR12): each with the test or run that shows its fix, and its status. Status words: **met** (the run shows it),
**measured** (the run prints it, no limit judged yet), **pending** (with the reason; the part stands on
`signoff/pending`). A second review's cases are in `docs/second_review.rst`; the review of release 1's first
landing (RV1 to RV11) follows the first table.

| id | finding | test or run | status |
|---|---|---|---|
| DR1 | MASH word changes inside the divider's sampling window | `retime` bench (mmd + retime + pfd_sr, divider edge swept over s + e in each skew state: `retime_wrong_words`, margins); the loop bench prints `retime_setup_ns` and `retime_hold_ns` | met on the retime bench at every corner (0 wrong words; margins printed: setup 0.91 / 0.71 / 0.95 ns, hold 2.01 / 1.88 / 2.16 ns at tt / ss_hot / ff_cold, clean-clone CI run of commit 759cd06); the loop bench prints `retime_setup_ns` and `retime_hold_ns` of its settling run (tt setup 1.82 ns, hold 2.19 ns; ff_cold 2.29 and 1.86 ns: `signoff sim signoff/lo_synth.toml loop` at commit 3d85149) |
| DR2 | band search cannot resolve bands by counting fdiv | `lo_count` (transistor LO counter, Gray outputs); `tuning` checks it over 1.35 to 1.61 GHz (`lo_count_errors`); the search itself with the logic and the model | measured: `tuning` judges lo_count at the top band (window top) and band 31 (window bottom): 0 errors at ff_cold; at tt band 31 gives no ck run long enough (96 errors, RV1), at ss_hot 54 of 96 wrong at the top band as well (150 in all; not yet explained), clean-clone CI run of commit 759cd06; the band search itself is release 2 logic (pending) |
| DR3 | pump trim cannot hold 1 MHz +- 25 % | pump `Icp = (20 + icp) x I_unit / 8`, 7-bit code (cells/cp.sp); ladder `vhi - vlo = I_unit x R_ladder` in the rppd of R1 (cells/bias_beta.sp); bandwidth rows after the table come with the model | pending: pump code and ladder are built (Icp 94.6 uA at code 20, tt, benches/cp.sp; ladder span 0.35 V, benches/bias.sp); the table and the bandwidth rows come with the model |
| DR4 | supply ripple reaches the varactor through its coupling | filter capacitors and varactor gate bias referenced to vdd (cells/lpf.sp, cells/vco.sp); `pushing` bench: `dj_pp_ps`, `vctrl_ripple_pct` | not met: pushing 1.13 / 2.34 / 1.30 ps at tt / ss_hot / ff_cold (pushing bench, clean-clone CI run of commit 1e28b56); the ripple at vctrl is 25 to 30 %, not 6 %: the varactors' body at vss couples it; pending with the supply_pushing row |
| DR5 | the loop bench costs hours | loop deck at most 400 transistors (`transistors`), its CPU seconds (`cpu_s`), its rows first in the limits file; CI prints each bench's time | met by the specification's two runs (RV7): the whole deck holds 384 transistors (tests/test_loop_bench.py holds it at 400 or fewer) and runs ten reference cycles in the loop bench (the loop bench takes 18 to 24 minutes a corner on one thread: fit 3.4 to 5.6 min, settling run 8.6 to 12.3, transistor run 4.8 to 5.9 (`signoff sim` and the clean-clone CI run of commit 3d85149)); the whole transistor loop to 2.7 us took 104 minutes on one thread (`make loop-transistors`, commit 224cbb3) and stays out of CI |
| DR6 | band array covers no more than the cap_cmim spread | `tuning` at every corner: `cover_low_ghz`, `cover_high_ghz`, margins beyond 2.88 and 3.00 GHz | met at tt (2.803 to 3.207 GHz) and ff_cold (2.750 to 3.219 GHz), not at ss_hot (2.925 to 3.193 GHz: the lowest band that divides there is 12, RV1), read at the divider's output, clean-clone CI run of commit 759cd06; see RV1 |
| DR7 | in-band row pushed tau1 beyond the re-arm time | tau1 short, (1,1) setting (cells/pfd_sr.sp, `pfd` bench: `tau1_ns`, `tau2_ns`); the loop bench prints `rearm_margin_ns`; the in-band comparison comes with the model | met on the pfd bench: tau1, tau2, no slip at the lock point +- 1.38 ns, re-arm margin (tau1 0.41 / 0.58 / 0.30 ns, tau2 1.88 / 2.24 / 1.62 ns, re-arm margin 1.09 / 0.10 / 1.82 ns at tt / ss_hot / ff_cold, clean-clone CI run of commit 759cd06); the loop bench prints `rearm_margin_ns`; the in-band comparison is the model's (pending) |
| DR8 | the skew's one-sided charge drives vcp out of compliance | skew direction an input (sel_r, sel_d); the loop bench prints `vcp_min_v`, `vcp_max_v`; the per-channel check comes with the model | measured: the loop bench picks the skew direction toward vmid and prints vcp's range in its settling run (0.45 to 0.76 V at tt and 0.32 to 0.65 V at ff_cold after the release, `signoff sim` at commit 3d85149; the window is 0.30 to vdd - 0.29 V); with the re-sized filter the one-sided charge moves vcp about 0.23 V a cycle at 40 MHz/V (benches/design/loop_ac.py), over DR8's 0.15 V (`loop_pump_jump` on the pending list); the per-channel check is the model's (pending) |
| DR9 | a lost reference goes unnoticed | `hold` on the pump (cells/cp.sp, `cp` bench: `hold_leak_na`); `refmon` and its cocotb test come with the logic | measured: hold leakage 0.011 nA at tt (benches/cp.sp); refmon is release 2 logic (pending) |
| DR10 | divider ratio changes never tested | `tuning`: pseudo-random ratio sequence 7..14 with every transition at the top frequency (`div_miscounts`, `ratio_transitions`) | met: 64 transitions, 0 miscounts in the ratio sequence at every corner, on cml2cmos and the divider driven at the measured top ck frequency, clean-clone CI run of commit 759cd06 |
| DR11 | cml2cmos and divider budgeted only for 1.44 to 1.50 GHz | `tuning` drives them over every band's range; `cml_chain` bench: duty over 1.35 to 1.61 GHz | not met: cml2cmos keeps its duty over 1.35 to 1.61 GHz (cml_chain bench), but the divide-by-two does not divide the tank's swing in band 31 at tt (the lowest dividing band is 23) and below band 12 at ss_hot (clean-clone CI run of commit 759cd06); pending with divider_counts and cover_low (RV1) |
| DR12 | nothing re-selects the band when temperature drifts | comes with the logic and the model (cocotb with a drift injected) | pending: the logic and the model are release 2 |

## Review of release 1 (RV1 to RV11)

The findings of the review held on release 1's first landing (lo_synth design review, "Review of release 1").
Their repairs are release 2's work; those that the loop bench's two runs needed came with release 1's second
landing. Figures name their run in the README's results (the clean-clone CI run of this commit) unless said.

| id | finding | test or run | status |
|---|---|---|---|
| RV1 | the tank's swing does not drive the divide-by-two in the lower bands | `tuning`: coverage at the divider's output at the range's ends, the lowest dividing band by bisection (`lowest_dividing_band`); a sensitivity bench is release 2's | not met: the lowest band that divides at 0.30 V is 23 at tt, 12 at ss_hot, 31 at ff_cold; cover_low 2.925 GHz at ss_hot, divider_counts 15 at tt and ss_hot (clean-clone CI run of commit 759cd06); the loop bench stops at ss_hot (band 13 does not divide); the repair (more swing, a more sensitive divider, its sensitivity bench) is release 2's |
| RV2 | the loop designed for 55 MHz/V and 100 uA, run at 40 MHz/V with the replica network outside the design | `benches/design/loop_ac.py` (ngspice .ac of the pump in its locked state, the filter, the oscillating varactors): fc and PM against Kvco with the trim rule; the loop bench's trim code from its own fit, its start error, lock time, the step's settling | met in design: the filter re-sized (R1 13.5 kOhm, C1 80 pF, C2 2.1 pF, R3 3.0 kOhm, C3 0.4 pF): PM 55.0 deg at 1.00 MHz for 35 to 60 MHz/V with `(20 + code) = 4920 MHz/V / Kvco` (`python3 benches/design/loop_ac.py`, tt); the loop bench prints `start_error_ppm`, `lock_time_us`, `step_peak_ppm`, `step_settle_us`: tt: pump code 49 at 62.4 MHz/V, start +2027 ppm, lock within 50 ppm (200 ns windows) 1.32 us after the release, the step's peak 2558 ppm and settling 1.18 us, 12.2 ppm over the last 0.5 us; ff_cold: code 44 at 96.2 MHz/V, +261 ppm, 1.08 us, 2489 ppm, 1.18 us, 8.7 ppm (`signoff sim signoff/lo_synth.toml loop` at commit 3d85149); the start window of 300 to 1000 ppm is not reached at tt or ff_cold (`start_window` on the pending list) |
| RV3 | a third of a supply ripple reaches vctrl through the varactors' parasitics | `pushing`: `vctrl_ripple_pct`, `dj_pp_ps` | not met (release 2): vctrl keeps 18 % of the ripple at ss_hot; supply_pushing 1.00 / 2.18 / 1.06 ps at tt / ss_hot / ff_cold, clean-clone CI run of commit 759cd06 |
| RV4 | the loop deck's operating point is ill-posed | the loop bench's transistor run at every corner; `benches/lib/loop_nodeset.py` | met: a legal logic state by `.nodeset` and the divide-by-two's kick; the operating point converges directly at tt, ss_hot and ff_cold (helper runs of the whole deck, 3 and 15 ns, with and without the transistor run's `.ic`), and the transistor run ran at tt and ff_cold (at ss_hot the bench stops before it, RV1) |
| RV5 | the varactors' coupling capacitors throw away 31 % of their tuning | `tuning`: `overlap_min_pct` | not met (release 2): met with the static reading: overlap_min 62.0 / 43.6 / 73.3 % at tt / ss_hot / ff_cold, clean-clone CI run of commit 759cd06 (the 19.5 % of the first landing was the stepped reading of RV10); the coupling itself is unchanged |
| RV6 | the spur bench reads the oscillator's gain from a constant | `spur` | not built: the spur bench's pump code now follows the trim rule at tt's gain (K of RV2), still a constant; release 2 (`rv6_spur_gain` on the pending list) |
| RV7 | the whole transistor loop costs 60 to 100 minutes a corner | the loop bench as the specification's two runs (`benches/loop.py`), 30 minutes a corner; `make loop-transistors` recorded in the README | met: the loop bench runs the fit, the settling run and ten transistor cycles in 18 to 24 minutes a corner (`signoff sim` at commit 3d85149 and the CI runs); lock_typical 12.2 ppm and power 14.5 mW at tt; the whole transistor loop took 104 minutes (`make loop-transistors`, commit 224cbb3, in the README); the correction-sign row fails at ff_cold (pending) |
| RV8 | the tuning bench runs 110 minutes a corner | `tuning`: bands on the oscillator alone, coverage at the range's ends, the sequence on cml2cmos and the divider | met: 22.8 / 22.5 / 19.3 minutes at tt / ss_hot / ff_cold on one thread, clean-clone CI run of commit 759cd06 |
| RV9 | figures in the docs cite local run folders | read at review | done: the README and this table cite the command and commit (and the CI run); one `docs/` folder; `benches/` holds the sign-off benches at its top level, apart from `lib/` (what they include), `design/` (block benches and make targets) and `plot/` (plots and reports) |
| RV10 | the tuning bench read each vctrl level before the varactors' gate bias had settled | `tuning` and the loop bench's fit read each point from its own operating point (`benches/lib/chain_fit.py`); `make tuning-ramp` compares with a slow ramp | partly: no step of vctrl any more; the static reading at 4 + 4 ns is 0.6 to 3.6 % of band 16's range from a 1 us ramp at tt, against 1 % (the gate bias settles for about 150 ns after start-up; `make tuning-ramp`, run by a helper on the bench's first rework) |
| RV11 | vctrl carries the tank's second harmonic | the loop bench prints `vctrl_2fosc_mv` and `vctrl_144mhz_mv` in its transistor run; the fit reads the oscillator through the filter's network | not met (release 2): vctrl carries 36.6 mV at 2 f_osc and 19.3 mV at 144 MHz at tt in the transistor run (CI run of commit 759cd06); the fit reads the oscillator through the filter's network, which moves its frequency by about 600 ppm at band 14 |
