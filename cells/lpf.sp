* lpf: third-order passive loop filter with preset switches (lo_synth, IHP SG13G2, 1.2 V)
*
* Topology: vcp -- C2 -- ref;  vcp -- R1 -- c1 -- C1 -- ref;  vcp -- R3 -- vctrl -- C3 -- ref.
* Every capacitor returns to ref, which the parent ties to vdd (DR4): vctrl then follows vdd ripple
* together with the tank's common mode.
*
* Loop, as built (benches/design/loop_ac.py: ngspice .ac of the pump in its locked state, this filter and the
* varactors, tt): Icp = (20 + code) I_unit / 8, N = 20.42 (oscillator / reference), fc = 1 MHz.
* Open loop T(s) = Icp Kvco Z(s) H3(s) / (N s) exp(-s Tref / 2), Z the impedance at vcp, H3 = vctrl / vcp.
* Z counts what hangs on vcp besides this cell: the pump's output and its replica network (RF 100 kOhm to vcpf,
* CF 10 pF) and, through R3, the varactors: 1.94 pF while the tank oscillates
* (band 14, vctrl 0.6 V; 1.22 pF small-signal at the DC operating point, 1.15 to 1.68 pF over 0.85 to 0.3 V).
* T goes as the product Icp Kvco only: the trim is (20 + code) = K / Kvco with K = 4920 MHz/V at
* I_unit 19.9 uA (1.22e4 A Hz/V); K / 35 MHz/V is code 121, K / 60 MHz/V code 62.
*   zero  fz = 1 / (2 pi R1 C1)                      = 147 kHz (fc / 6.8)
*   pole  fp = (C1 + C2) / (2 pi R1 C1 C2)           = 5.7 MHz
*   pole  f3 = 1 / (2 pi R3 (C3 + Cvar))             = 23 MHz (C3 + Cvar = 2.34 pF)
* PM 55.0 deg at 1.00 MHz with the sampling delay (57.9 deg with the varactors at 1.22 pF); the linear
* loop takes a 0.5 ns reference step (peak 2450 ppm) to within 50 ppm in 1.0 us, and a 1000 ppm
* offset in 1.1 us.
* The first cut (R1 26.1 kOhm, C1 36.6 pF, C2 0.89 pF, R3 13.3 kOhm, C3 0.2 pF, for 100 uA, 55 MHz/V and
* 1.0 pF of varactor) gave, as built and trimmed, 42 deg: the replica network and the oscillating
* varactors (1.94 pF behind 13.3 kOhm) were outside its design.
* Sizes, against three limits that pull apart:
*   C1 at its 80 pF limit: the zero sits at fc / 6.8 with R1 small enough for the trim's range (K under
*   about 4950 MHz/V keeps code 127 above 35 MHz/V).
*   C2: the skew's one-sided charge Icp tau2 lands on C2 (and, through R3, part on C3 + Cvar): vcp moves
*   0.23 V a cycle at 40 MHz/V (306 uA), 0.26 V at 35 MHz/V, 0.15 V at 60, tau2 = 2 ns. Under 0.15 V
*   (DR8) at 40 MHz/V needs C2 about 5 pF, which leaves 50 deg: C1 / C2 = fp / fz is bounded by the
*   excursion whatever R1.
*   R3 (C3 + Cvar): lower R3 buys margin (the third pole leaves vcp) and costs reference spur; 3 kOhm
*   with 0.4 pF: the spur bench reads -52.3 dBc at tt (77.4 MHz/V, code 44), -59.2 on the first cut at
*   its old trim (code 9). A larger C3 for the tank's second harmonic on vctrl (RV11: 0.2 pF is 135 Ohm
*   at 5.88 GHz) costs margin: 1.0 pF leaves 53.8 deg; 0.4 pF halves that impedance.
* Reference spur: the skew's doublet +-Icp tau2 each cycle sees C2 + C3 + Cvar (about 250 Ohm at 144 MHz)
* and R3 (C3 + Cvar) takes it down 6.5x more.
*
* Presets (preset1 preset0): 00 released, 01 vlo, 10 vmid, 11 vhi. The selector ties C1's node c1 to the
* target; vcp follows through R1 and vctrl through R1 + R3 (no current flows in them while the pump holds:
* 10 nA of pump leakage is 0.14 mV on R1), so every capacitor of the filter sits at the target and nothing
* jumps at release. c1 settles through bias_beta's ladder (scaled by 10: 0.9 kOhm to vmid plus vmid's 1 kOhm)
* and the switches (0.1 to 0.9 kOhm): r_preset 1.1 to 2.0 kOhm over corners and presets, tau 0.16 us at
* ss_hot, so a full vlo-to-vhi step (0.385 V at ss_hot) comes within 1 mV at c1 in 1.2 us (tt 1.0, ff_cold
* 0.8 us; the first cut's ladder and switches: 16 to 18 kOhm, 9 us); vcp and vctrl lag it by R1 (C2 + C3 +
* Cvar), about 0.1 us. The sequencer waits PSETTLE reference periods after each preset change
* (doc/registers.md). The cp bench (pump held, its replica network on vcp) reads every node within 0.002 mV
* of the ladder's node 5 us into each preset at every corner (preset_err_mv 0.0018 ss_hot, 0.0004 tt, 0.0011
* ff_cold), and within preset_settle_mv of it 128 periods after each 0.19 V step (7.6 mV at ss_hot, 3.2 at
* tt, 1.1 at ff_cold: vcp and vctrl lag c1 through R1 while the replica's RF CF charge).
* The pump is on hold during a preset (doc/interfaces.md). Each source reaches c1 only through devices
* with over 0.5 V of drive at ss_hot: vhi (about 0.77 V) through PMOS, vlo (about 0.4 V) through NMOS,
* vmid through an NMOS and a PMOS branch in parallel:
*   a  = preset1 ? vhi : vlo   (PMOS for vhi, NMOS for vlo, both gated by p1b)
*   c1 = a when preset0        (transmission gate)
*   c1 = vmid when preset1 and not preset0   (two 2-stacks in parallel)
* In 00 every path holds at least one device off.
*
* Ports: the interface's list plus vss (before the output): the switches and their decode need a ground
* and a bulk for the NMOS devices. ref doubles as the switches' supply; the parent ties it to vdd (DR4).
*
* Devices: 12 MOSFETs, 2 rppd, 3 cap_cmim. Against the first cut (22): the transmission gates that tied
* vcp and vctrl (4) went, since R1 and R3 carry no current in a preset; the decode's NOR and enable driver
* (6) went, since each source's path now decodes its own code.

.subckt lpf vcp preset1 preset0 vlo vmid vhi ref vss vctrl

* ---- filter ----
xr1 vcp c1 vss rppd w=1u l=52.3u                        $ R1 13.5 kOhm, w=1u like R_ladder (DR3); K 4920 MHz/V
xc1 c1 ref cap_cmim w=230.9u l=230.9u                   $ C1 80 pF, the limit: zero at 147 kHz (fc / 6.8)
xc2 vcp ref cap_cmim w=37.35u l=37.35u                  $ C2 2.1 pF: pole at 5.7 MHz; Icp tau2 / C2: vcp's jump
xr3 vcp vctrl vss rppd w=0.5u l=5.63u                   $ R3 3.0 kOhm
xc3 vctrl ref cap_cmim w=16.3u l=16.3u                  $ C3 0.4 pF; with the varactors' 1.94 pF: 23 MHz

* ---- preset decode: p1b, p0b (static controls: minimum size; 0.1 pF of switch gates each, a few ns at the
*      release, whose step on vctrl the cp bench reads as release_jump_mv 0.31 at ss_hot) ----
xi1  p1b preset1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2  p1b preset1 ref ref sg13_lv_pmos w=0.6u l=0.13u
xi3  p0b preset0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi4  p0b preset0 ref ref sg13_lv_pmos w=0.6u l=0.13u

* ---- vhi / vlo: a = preset1 ? vhi : vlo, then a transmission gate to c1 when preset0 ----
xs1 a p1b vhi ref sg13_lv_pmos w=8u l=0.13u m=12        $ on when preset1 = 1: vhi gives 0.77 V of drive, less
*                                                          the body effect (n-well at ref): 96u for about 0.1 kOhm
xs2 a p1b vlo vss sg13_lv_nmos w=4u l=0.13u m=6         $ on when preset1 = 0: vlo (0.38 to 0.47 V) gives 0.7 V
xs3 c1 preset0 a vss sg13_lv_nmos w=4u l=0.13u m=6      $ transmission gate, on when preset0 = 1: NMOS for vlo,
xs4 c1 p0b a ref sg13_lv_pmos w=8u l=0.13u m=12         $ PMOS for vhi
*   (fingers of at most 8u: one w=32u or w=96u device read a higher resistance than w=8u m=4 or m=12, 4.6 kOhm
*   for the vhi path at ss_hot against 0.15. Twelve and six times the first cut's widths with the ladder at
*   k = 10: the vlo path 0.13 to 0.22 kOhm, vhi 0.11 to 0.15 kOhm. Off, each path keeps a device with its
*   gate driven past its source by 0.4 V or more; the drains' junctions leak 0.2 to 0.7 nA into c1 at ss_hot
*   (vcp 0.85 to 0.30 V; the first cut 22 to 86 pA), under a tenth of the pump's hold leakage limit.)

* ---- vmid: c1 = vmid when preset1 and not preset0 ----
xs5 c1 preset1 m1 vss sg13_lv_nmos w=4u l=0.13u m=6     $ NMOS 2-stack (preset1, p0b): vmid 0.57 to 0.63 V,
xs6 m1 p0b vmid vss sg13_lv_nmos w=4u l=0.13u m=6       $ about 0.55 V of drive
xs7 c1 preset0 m2 ref sg13_lv_pmos w=4u l=0.13u m=6     $ PMOS 2-stack (p1b, preset0) in parallel: the
xs8 m2 p1b vmid ref sg13_lv_pmos w=4u l=0.13u m=6       $ two together 0.46 kOhm at tt, 0.94 at ss_hot

* wire loads: 2 fF per gate input on the digital nets
cw_p1 preset1 vss 6f
cw_p0 preset0 vss 6f
.ends lpf
