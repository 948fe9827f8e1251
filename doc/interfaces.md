# lo_synth: ports and conventions between blocks

The blocks, their ports and their budgets are those of the architecture (lo_synth architecture, "Blocks and
ports"). This page fixes what that table leaves open, so that blocks designed side by side fit together.

## Subcircuits

- One block a file: `cells/NAME.sp` holds `.subckt NAME ...`. The parents `cells/mmd.sp` and
  `cells/lo_synth.sp` are included by the decks and are not listed under `[library] cells`.
- Port order: the architecture's inputs, then its outputs, exactly as listed there; buses expanded MSB first
  (`band4 band3 band2 band1 band0`, `icp6 ... icp0`, `p3 p2 p1 p0`, `preset1 preset0`, `d3 ... d0`).
- Devices: `sg13_lv_nmos`, `sg13_lv_pmos` (instances start with `x`), `rppd`, `cap_cmim`, and kit standard
  cells `sg13g2_*` where the architecture asks for them. Nothing behavioural inside a cell.
- Wire loads until a block is drawn: `cw_*` capacitors, 2 fF per gate input on digital nets, 10 fF on CML
  nets, 60 fF on each tank node.
- Every device carries a short comment with the reason for its size.

## Supplies and levels

- One supply `vdd` (1.14 to 1.26 V) and `vss`; benches feed cells from `{vdd}`.
- Digital controls (`band*`, `icp*`, `sel_r`, `sel_d`, `preset*`, `hold`, `en`, `p*`, `d*`): CMOS, 0 or vdd.
- `en` is active high; `hold` is active high (both pump switches open).
- `en` draws no DC current, so a kit standard cell drives it. It reaches gates in bias_beta and the oscillator,
  and charges the oscillator's 3 pF start-up timer through 1 MOhm.

## Bias (bias_beta to every analog block)

The unit current I_unit is 20 uA at tt (within 30 % over corners).

| net | definition (what a block may assume) |
|---|---|
| `nbias` | gate voltage of a diode-connected `sg13_lv_nmos w=2u l=1u` (source at vss) carrying I_unit. A block mirrors it with `l=1u` and scales with `m` (one instance, `m=k`, for k x I_unit). |
| `ncas` | gate of an NMOS cascode stacked on an nbias mirror device; gives the lower device at least 0.2 V of drain voltage. |
| `pbias` | gate voltage of a diode-connected `sg13_lv_pmos w=4u l=1u` (source at vdd) carrying I_unit. |
| `pcas` | gate of a PMOS cascode stacked on a pbias mirror device; at least 0.2 V across the upper device. |

In a block's own bench, before bias_beta exists, nbias is made by an ideal 20 uA into a diode-connected
`sg13_lv_nmos w=2u l=1u`, and pbias likewise with `sg13_lv_pmos w=4u l=1u`.

## Presets and the pump window

- Pump compliance window: 0.30 V above vss to 0.29 V below vdd at ss_hot (0.30 to 0.85 V).
- `vmid` sits at the window's centre (about vdd/2), free of I_unit; `vlo` and `vhi` sit symmetrically about
  it, `vhi - vlo = I_unit x R_ladder` with R_ladder of the same rppd as R1 (trim, DR3); all three inside the
  window at every corner.
- `preset[1:0]`: 00 released (normal loop), 01 vlo, 10 vmid, 11 vhi. The preset ties the filter's nodes
  (vcp and vctrl) to the chosen voltage. `hold` is asserted whenever a preset is active.
- The filter's capacitors return to the lpf port `ref`, which the parent ties to vdd, so that vctrl follows
  vdd ripple together with the tank's common mode (DR4).

## Loop numbers (design targets)

| quantity | value |
|---|---|
| reference | 144 MHz, duty 50 % |
| oscillator / reference | 2 x (10 + F), 20.18 to 20.83 in the channel table |
| Kvco | at least 40 MHz/V in every band; about 55 MHz/V expected in the middle band |
| Icp | (20 + icp) x I_unit / 8: 50 uA at code 0, 100 uA at code 20 (nominal), 367.5 uA at code 127 |
| loop | 1 MHz, phase margin 55 to 60 deg; R1 tens of kOhm, C1 at most 80 pF, C2 for a pole near 4 MHz, R3-C3 near 10 MHz |
| skew | tau1 0.15 to 0.6 ns on the pump's switches, tau2 1.78 to 2.4 ns at every corner and crossing (at least 1.38 + 0.2 ns + the pump's 0.2 ns turn-on; re-arm: 2 tau2 + tau1 + 1.38 ns + the reset's release + 0.15 ns < 6.94 ns, read as pfd.rearm_margin_ns) |

## Skew states (pfd_sr)

| (sel_r, sel_d) | reset of the reference's flop | reset of the divider's flop | lock point of the divider edge | mclk | rck |
|---|---|---|---|---|---|
| (0,0) | tau1 | tau1 | 0 | ref falling | div |
| (1,1) | tau1 + tau2 | tau1 + tau2 | 0 | ref falling | div |
| (0,1) | tau1 | tau1 + tau2 | lags by tau2 | ref falling + tau2 replica | div |
| (1,0) | tau1 + tau2 | tau1 | leads by tau2 | ref falling | div + tau2 replica |

The MASH word changes on mclk rising; `retime` samples it on rck rising; the MMD reads P one ck period before
the end of its cycle, so P changes just after the divider edge, far from that window (DR1). The period from
fdiv edge k to k + 1 holds the P that stands just before edge k (measured in the loop bench's whole transistor
run). The MMD word below gives the exact rule.

The detector sits at (0,0) while the pump holds and while the loop acquires after the release. The
sequencer sets the chosen skew at the lock detector's first good window and counts the lock's windows again
from there. A skewed loop that slips loses the edges that meet the other flop's tau2 reset and pulls the way
of its one-sided pulse whichever way the LO is off, while (0,0) pulls toward the channel. At (0,0) rck is
fdiv itself. The retime flops start at P = 0, the divider then divides by 4, and its fdiv is high for 3 ck
periods (about 2 ns), shorter than the tau2 replica that delays rck in (1,0): started in (1,0), rck never
fires and no word reaches the divider (doc/failures.md).

## The MMD word

`word[3:0]` and `P[3:0]` are the MMD ratio in binary, 7 to 14 in use (4 to 15 possible): 10 + y, with y the
MASH 1-1-1 output in -3..+4. The overall oscillator / reference ratio is 2 x P averaged.

The Vaucher chain reads P at the ck edge that ends its cycle (p0 directly in the first cell, p1 to p3 through
latches that close just after that edge). fdiv is not taken from the chain itself. A TSPC flop on ck retimes
it, so fdiv rises at the next ck edge, one ck period after the read, and is low for one ck period a cycle. We
did this because the chain's own edge moved with p0, by 2.4 to 3.9 ps over the corners, which put the MASH's
sequence on the divider's timing (RV12). The first cell also runs on its own clock, ck through two inverters
in mmd_ext, because its flop B switches one way or the other at the edge that launches fdiv, depending on
whether p0 made it swallow. On a shared ck that kick alone moved fdiv by 2.3 ps with p0.

The ratio convention is unchanged. The period from fdiv rising edge k to k + 1 runs the P read one ck period
before edge k. The retime flops change P after edge k - 1, so that P is the word retimed after edge k - 1, as
before. What changed is the deadline. P may change from just after an fdiv rising edge to one ck period plus
0.3 ns before the next one (it was 0.3 ns before the next one). For example, with ratio 7 at 1.61 GHz the word
retimed after an edge must settle within 6 x 0.621 - 0.3 = 3.4 ns, and in skew state (1,0) rck comes up to
2.3 ns after fdiv.

| quantity | tt | ss_hot | ff_cold |
|---|---|---|---|
| ck to fdiv, 50 % to 50 %, 1.61 GHz (`mmd_delay.t_ck_fdiv_ps`) | 104.2 ps | 149.8 ps | 74.8 ps |
| fdiv edge against p0, p1, p2, p3 (`mmd_delay.t_mmd_pN_step_ps`) | 0.002, -0.011, 0.011, -0.002 ps | 0.053, 0.011, 0.029, -0.046 ps | -0.008, 0.016, 0.005, 0.002 ps |
| retiming flop's setup and hold at 1.61 GHz (`mmd_delay.mmd_flop_setup_ps`, `_hold_ps`) | 287, 334 ps | 160, 460 ps | 380, 241 ps |
| P settled before the read, 1.44 GHz, every skew state (`retime.retime_p_setup_ns`) | 1.73 ns | 1.48 ns | 2.05 ns |
| P held after the read (`retime.retime_p_hold_ns`) | 1.24 ns | 1.43 ns | 1.10 ns |

The benches are `benches/mmd_delay.sp` (every ordered transition of 7..14 at 1.61 GHz, ck from an inverter of
cml2cmos's size, the word through the retime flops) and `benches/retime.sp`.
