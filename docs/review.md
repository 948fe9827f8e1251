# Design review table

The project's own table of the findings of the design review of the plan (lo_synth design review, DR1 to
DR12): each with the test or run that shows its fix, and its status. Status words: **met** (the run shows it),
**measured** (the run prints it, no limit judged yet), **pending** (with the reason; the part stands on
`signoff/pending`). A second review's cases are in `doc/design_review.rst`.

| id | finding | test or run | status |
|---|---|---|---|
| DR1 | MASH word changes inside the divider's sampling window | `retime` bench (mmd + retime + pfd_sr, divider edge swept over s + e in each skew state: `retime_wrong_words`, margins); the loop bench prints `retime_setup_ns` and `retime_hold_ns` | DR1_STATUS |
| DR2 | band search cannot resolve bands by counting fdiv | `lo_count` (transistor LO counter, Gray outputs); `tuning` checks it over 1.35 to 1.61 GHz (`lo_count_errors`); the search itself with the logic and the model | DR2_STATUS |
| DR3 | pump trim cannot hold 1 MHz +- 25 % | pump `Icp = (20 + icp) x I_unit / 8`, 7-bit code (cells/cp.sp); ladder `vhi - vlo = I_unit x R_ladder` in the rppd of R1 (cells/bias_beta.sp); bandwidth rows after the table come with the model | DR3_STATUS |
| DR4 | supply ripple reaches the varactor through its coupling | filter capacitors and varactor gate bias referenced to vdd (cells/lpf.sp, cells/vco.sp); `pushing` bench: `dj_pp_ps`, `vctrl_ripple_pct` | DR4_STATUS |
| DR5 | the loop bench costs hours | loop deck at most 400 transistors (`transistors`), its CPU seconds (`cpu_s`), its rows first in the limits file; CI prints each bench's time | DR5_STATUS |
| DR6 | band array covers no more than the cap_cmim spread | `tuning` at every corner: `cover_low_ghz`, `cover_high_ghz`, margins beyond 2.88 and 3.00 GHz | DR6_STATUS |
| DR7 | in-band row pushed tau1 beyond the re-arm time | tau1 short, (1,1) setting (cells/pfd_sr.sp, `pfd` bench: `tau1_ns`, `tau2_ns`); the loop bench prints `rearm_margin_ns`; the in-band comparison comes with the model | DR7_STATUS |
| DR8 | the skew's one-sided charge drives vcp out of compliance | skew direction an input (sel_r, sel_d); the loop bench prints `vcp_min_v`, `vcp_max_v`; the per-channel check comes with the model | DR8_STATUS |
| DR9 | a lost reference goes unnoticed | `hold` on the pump (cells/cp.sp, `cp` bench: `hold_leak_na`); `refmon` and its cocotb test come with the logic | DR9_STATUS |
| DR10 | divider ratio changes never tested | `tuning`: pseudo-random ratio sequence 7..14 with every transition at the top frequency (`div_miscounts`, `ratio_transitions`) | DR10_STATUS |
| DR11 | cml2cmos and divider budgeted only for 1.44 to 1.50 GHz | `tuning` drives them over every band's range; `cml_chain` bench: duty over 1.35 to 1.61 GHz | DR11_STATUS |
| DR12 | nothing re-selects the band when temperature drifts | comes with the logic and the model (cocotb with a drift injected) | pending: the logic and the model are release 2 |
