* pfd_sr: skewed-reset phase-frequency detector (lo_synth, IHP SG13G2, 1.2 V)
*
* After "An 180 nm CMOS 1.84-to-3.62 GHz fractional-N frequency synthesizer with skewed-reset PFD for
* removing noise-folding effect", section 2.A: two D flip-flops (D high) clocked by ref and div; each is
* reset after tau1 (its select 0) or tau1 + tau2 (select 1) once both have fired:
*   (0,0) both tau1, lock at 0; (1,1) both tau1 + tau2, lock at 0; (0,1) the divider's flop later by tau2,
*   divider lags by tau2 in lock; (1,0) the reference's flop later by tau2, divider leads by tau2.
* tau1 is the flops' own reset loop (clock-to-q, one complex gate from up and dn, reset-to-q): no dead zone,
*   0.30 to 0.58 ns over corners.
* tau2: R0, a C-element of up and dn (set when both are high, held until both are low), discharges node xa
*   from vdd through rppd onto an NMOS gate capacitor; an NMOS-strong NOR detects it (R0d). 1.62 to 2.24 ns
*   over corners: the gate oxide (thicker at ss) offsets part of rppd's spread; cap_cmim would add its own
*   +-10 % in the same direction as rppd's.
* Each flop's reset ends as soon as its own output has fallen, so re-arm does not wait for the C-element or
*   the tau2 cell (2 tau2 + tau1 + 1.38 ns + clock-to-q + release must stay under 6.94 ns).
*
* mclk (MASH clock, rising edge active): ref inverted; in state (0,1) its rising edge is delayed by a
* replica of the tau2 cell (xm). rck (retime clock): div; in state (1,0) its rising edge is delayed by a
* replica (xk). A replica delays only while its input stays high: div must stay high longer than tau2
* (2.3 ns at ss_hot) for rck in state (1,0); mmd's fdiv is low one ck period a cycle, high otherwise.
* Each clock always runs through its replica; outside its delaying state two NMOS switches short the
* replica's rppd, so the clock is the plain inverted input with about 0.1 ns more delay (mclk 0.25 ns, rck
* 0.26 ns at tt; 0.12 and 0.19 ns before). This replaces the
* state decode (two NORs) and the gating of the output stages: the select lines reach the replica directly.
*
* Devices: 68 in the two kit flops, 50 around them (118; 141 before the trim, see the notes by each block).
* Wire loads cw_*: 2 fF per gate input on each digital net.

.subckt pfd_sr ref div sel_r sel_d vdd vss up upb dn dnb mclk rck

* ---- phase-frequency flops (kit cells, D tied high) ----
xfr up upb ref vdd rbr vdd vss sg13g2_dfrbp_1
xfd dn dnb div vdd rbd vdd vss sg13g2_dfrbp_1

* ---- R0: C-element of up and dn (high when both are high, low when both are low) ----
* It starts the tau2 cell only. A plain AND would drop when the early flop resets and cancel the late
* flop's delayed reset; the C-element holds R0 until both flops are reset.
xn1a r0b up n1s vss sg13_lv_nmos w=1.5u l=0.13u    $ 2-stack: its delay adds to tau2 and spreads with the
xn1b n1s dn vss vss sg13_lv_nmos w=1.5u l=0.13u    $ corners, so fast; drives r0 inverter and NOR release
xp1a r0b up p1s vdd sg13_lv_pmos w=1.5u l=0.13u    $ 2-stack, ends R0 once both flops are reset
xp1b p1s dn vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn2 r0 r0b vss vss sg13_lv_nmos w=1.5u l=0.13u     $ drives the tau2 stage (7 um of gate)
xp2 r0 r0b vdd vdd sg13_lv_pmos w=3u l=0.13u
xp2k r0b r0 vdd vdd sg13_lv_pmos w=0.3u l=1u       $ weak half keeper: holds r0b high while one flop waits for
*   the other's edge, which may last any time (a stalled divider or a lost reference). r0b low between the two
*   resets is dynamic: it lasts at most tau2 + reset (under 3 ns), since both flops have fired. (Trim: its NMOS
*   half, 1 device, went.)

* ---- tau2 cell: R0 rising -> xa falls from vdd through rppd; fast recharge on release ----
* The timing capacitor is an NMOS gate in inversion (gate on xa): its oxide is thicker at ss (toxo 1.04)
* and thinner at ff, against rppd's wcs/bcs resistance, so R x C spreads less than rppd with cap_cmim
* (both +-10 %, same direction). Falling from vdd to a threshold near 0.5 V: low vdd (ss_hot) shortens it.
xp3 xa r0 vdd vdd sg13_lv_pmos w=3u l=0.13u        $ recharges xa within 0.15 ns after R0 falls: the next
*                                                    cycle starts from vdd even 4.2 ns later (e from +1.38 to -1.38)
xn3 xa r0 n3s vss sg13_lv_nmos w=4u l=0.13u        $ on-resistance (about 0.3 kOhm) small against R
xr3 n3s vss vss rppd w=0.5u l=10.1u                 $ R: with the gate capacitor sets tau2 (10.1u: tau2
*                                                    1.62 ns at ff_cold, re-arm 0.1 ns at ss_hot; 10.2u: 0.07 ns)
xc3 vss xa vss vss sg13_lv_nmos w=5u l=3u          $ gate capacitor, about 0.2 pF in inversion (gate on xa)
* detector R0d = NOR(xa, r0b): xa's NMOS-strong input (threshold about 0.5 V) gave the least spread of tau2
* over corners among the sizes tried; r0b ends R0d as soon as the C-element releases (fast re-arm).
xn4 r0d xa vss vss sg13_lv_nmos w=2u l=0.13u       $ threshold device
xn4r r0d r0b vss vss sg13_lv_nmos w=1u l=0.13u     $ release
xp4r p4s r0b vdd vdd sg13_lv_pmos w=2u l=0.13u     $ on while R0 is held
xp4 r0d xa p4s vdd sg13_lv_pmos w=1u l=0.13u       $ weak against xn4: sets the threshold

* ---- select inverters (static: minimum size) ----
xn5 selbr sel_r vss vss sg13_lv_nmos w=0.3u l=0.13u
xp5 selbr sel_r vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn6 selbd sel_d vss vss sg13_lv_nmos w=0.3u l=0.13u
xp6 selbd sel_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* ---- reset of the reference's flop: rbr = NOT( up.(selbr.dn + R0d) ) ----
* tau1 path (sel_r = 0): up.dn in one gate (3-stack) into RESET_B. tau2 path (sel_r = 1): R0d. Either way
* up itself ends the reset: the flop re-arms as soon as its output has fallen, and the tau2 cell's recovery is
* off the re-arm path.
* Trim: the hold by R0 in parallel with dn (and its PMOS, 2 devices a gate) went. It mattered only in (0,0),
* where both gates see the same up.dn and reset both flops at once; were the other flop's output to fall first
* and release this reset early, the master latch (reset in the first stage after RESET_B, well before Q
* falls) already holds 0, and any leftover up is ended by R0d a tau2 later (R0 stays set while up is high).
* In (0,1) dn stays high for tau2 after this reset, so it needs no hold there.
xn7a rbr up n7s vss sg13_lv_nmos w=1u   l=0.13u   $ 3-stack into RESET_B (6 gates): 1u sets tau1 0.3..0.6 ns
xn7c n7s selbr n7t vss sg13_lv_nmos w=1u   l=0.13u
xn7b n7t dn vss vss sg13_lv_nmos w=1u   l=0.13u
xn7d n7s r0d vss vss sg13_lv_nmos w=0.8u l=0.13u   $ tau2 path, not critical
xp7a rbr up vdd vdd sg13_lv_pmos w=1u l=0.13u      $ release as soon as up has fallen
xp7d rbr r0d p7s vdd sg13_lv_pmos w=0.6u l=0.13u   $ the rest only completes the logic (static)
xp7c p7s selbr vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds rbr while up and dn are high and R0d is not yet
xp7b p7s dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* (Tried without xp7c, rbr floating for that tau2: the early flop's reset came 9 ps late, a 10 ps step in the
* (1,1) transfer at its lock point, lin_11 1.4 -> 6.7 ps at tt. Kept.)
* ---- reset of the divider's flop: rbd = NOT( dn.(selbd.up + R0d) ), as rbr ----
xn8a rbd dn n8s vss sg13_lv_nmos w=1u   l=0.13u
xn8c n8s selbd n8t vss sg13_lv_nmos w=1u   l=0.13u
xn8b n8t up vss vss sg13_lv_nmos w=1u   l=0.13u
xn8d n8s r0d vss vss sg13_lv_nmos w=0.8u l=0.13u
xp8a rbd dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xp8d rbd r0d p8s vdd sg13_lv_pmos w=0.6u l=0.13u
xp8c p8s selbd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp8b p8s up vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* ---- mclk = NOT xm; xm = tau2 replica of refb, its rppd shorted unless the state is (0,1) ----
* Trim: was NOT( xm.(ref + s01) ) with the state decoded by two NORs (13 + 8 devices; now 9). Not (0,1) is
* sel_r OR NOT sel_d: two parallel switches across the replica's rppd, driven by the select lines as they are.
xn11 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u     $ ref inverted: its rising edge is ref's falling edge
xp11 refb ref vdd vdd sg13_lv_pmos w=2u l=0.13u      $ refb rising starts mclk rising: drives xn12
xp12 xm refb vdd vdd sg13_lv_pmos w=1u l=0.13u        $ recharge: half a reference period to do it
xn12 xm refb n12r vss sg13_lv_nmos w=4u l=0.13u       $ as xn3: it works as a source follower onto xr12 at first,
*                                                       so its width sets the delay too (8u gave 0.12 ns less)
xr12 n12r vss vss rppd w=0.5u l=11.5u                   $ xr3 plus 14 %: mclk_delay_01 1.79 ns at tt (1.75 before),
*                                                         which sets retime's hold in (0,1)
xn12b n12r sel_r vss vss sg13_lv_nmos w=8u l=0.13u    $ shorts xr12 in (1,0), (1,1): about 0.15 kOhm
xn12c n12r selbd vss vss sg13_lv_nmos w=8u l=0.13u    $ shorts xr12 in (0,0), (1,0)
xc12 vss xm vss vss sg13_lv_nmos w=5u l=3u            $ replica of xc3
xn13 mclk xm vss vss sg13_lv_nmos w=4u l=0.13u        $ the detector, NMOS-strong as xn4 against xp4 in series with
*                                                       xp4r (threshold near 0.5 V): 4u against 1.5u
xp13 mclk xm vdd vdd sg13_lv_pmos w=1.5u l=0.13u      $ drives mclk for the logic (about 10 fF)

* ---- rck = NOT xk; xk = tau2 replica of div, its rppd shorted unless the state is (1,0) ----
* Trim: was NOT( xk.(divb + s10) ) with divb and s10 (13 + shared decode; now 7). Not (1,0) is NOT sel_r OR sel_d.
xp15 xk div vdd vdd sg13_lv_pmos w=4u l=0.13u      $ recharges xk within the divider's low time (one ck period, 0.62 ns)
xn15 xk div n15r vss sg13_lv_nmos w=4u l=0.13u     $ as xn3
xr15 n15r vss vss rppd w=0.5u l=12.1u               $ xr3 plus 20 %: rck in (1,0) keeps the setup margin of
*                                                    retime it had before the trim (mclk now 0.1 ns later in (1,0))
xn15b n15r selbr vss vss sg13_lv_nmos w=4u l=0.13u $ shorts xr15 in (0,0), (0,1)
xn15c n15r sel_d vss vss sg13_lv_nmos w=4u l=0.13u $ shorts xr15 in (0,1), (1,1)
xc15 vss xk vss vss sg13_lv_nmos w=5u l=3u         $ replica of xc3
xn16 rck xk vss vss sg13_lv_nmos w=5.4u l=0.13u    $ detector at xn13/xp13's ratio, wider: drives the
xp16 rck xk vdd vdd sg13_lv_pmos w=2u l=0.13u      $ four retime flops (about 30 fF)

* ---- wire loads: 2 fF per gate input ----
cw_ref ref vss 6f
cw_div div vss 6f
cw_up up vss 6f
cw_dn dn vss 6f
cw_r0b r0b vss 6f
cw_r0 r0 vss 6f
cw_r0d r0d vss 4f
cw_rbr rbr vss 2f
cw_rbd rbd vss 2f
cw_selr sel_r vss 4f
cw_seld sel_d vss 4f
cw_selbr selbr vss 6f
cw_selbd selbd vss 6f
cw_refb refb vss 4f
cw_xa xa vss 2f
cw_xm xm vss 2f
cw_xk xk vss 2f
.ends pfd_sr
