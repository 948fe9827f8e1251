* pfd_sr: skewed-reset phase-frequency detector (lo_synth, IHP SG13G2, 1.2 V)
*
* After "An 180 nm CMOS 1.84-to-3.62 GHz fractional-N frequency synthesizer with skewed-reset PFD for
* removing noise-folding effect", section 2.A: two D flip-flops (D high) clocked by ref and div; each is
* reset after tau1 (its select 0) or tau1 + tau2 (select 1) once both have fired:
*   (0,0) both tau1, lock at 0; (1,1) both tau1 + tau2, lock at 0; (0,1) the divider's flop later by tau2,
*   divider lags by tau2 in lock; (1,0) the reference's flop later by tau2, divider leads by tau2.
* tau1 is the flops' own reset loop (clock-to-q, one complex gate from up and dn, reset-to-q): no dead zone,
*   0.30 to 0.59 ns over corners.
* tau2: R0, a C-element of up and dn (set when both are high, held until both are low), discharges node xa
*   from vdd through rppd onto an NMOS gate capacitor; an NMOS-strong NOR detects it (R0d). 1.62 to 2.25 ns
*   over corners: the gate oxide (thicker at ss) offsets part of rppd's spread; cap_cmim would add its own
*   +-10 % in the same direction as rppd's.
* Each flop's reset ends as soon as its own output has fallen, so re-arm does not wait for the C-element or
*   the tau2 cell (2 tau2 + tau1 + 1.38 ns + clock-to-q + release must stay under 6.94 ns).
*
* mclk (MASH clock, rising edge active): ref inverted; in state (0,1) its rising edge is delayed by a
* replica of the tau2 cell (xm). rck (retime clock): div; in state (1,0) its rising edge is delayed by a
* replica (xk). A replica delays only while its input stays high: div must stay high longer than tau2
* (2.3 ns at ss_hot) for rck in state (1,0); mmd's fdiv is low one ck period a cycle, high otherwise.
*
* Devices: 68 in the two kit flops, 73 around them (141).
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
xn2k r0b r0 vss vss sg13_lv_nmos w=0.3u l=1u       $ weak keeper: holds r0b while up and dn differ
xp2k r0b r0 vdd vdd sg13_lv_pmos w=0.3u l=1u       $ weak keeper

* ---- tau2 cell: R0 rising -> xa falls from vdd through rppd; fast recharge on release ----
* The timing capacitor is an NMOS gate in inversion (gate on xa): its oxide is thicker at ss (toxo 1.04)
* and thinner at ff, against rppd's wcs/bcs resistance, so R x C spreads less than rppd with cap_cmim
* (both +-10 %, same direction). Falling from vdd to a threshold near 0.5 V: low vdd (ss_hot) shortens it.
xp3 xa r0 vdd vdd sg13_lv_pmos w=3u l=0.13u        $ recharges xa within 0.15 ns after R0 falls: the next
*                                                    cycle starts from vdd even 4.2 ns later (e from +1.38 to -1.38)
xn3 xa r0 n3s vss sg13_lv_nmos w=4u l=0.13u        $ on-resistance (about 0.3 kOhm) small against R
xr3 n3s vss vss rppd w=0.5u l=10u                   $ R: with the gate capacitor sets tau2
xc3 vss xa vss vss sg13_lv_nmos w=5u l=3u          $ gate capacitor, about 0.2 pF in inversion (gate on xa)
* detector R0d = NOR(xa, r0b): xa's NMOS-strong input (threshold about 0.5 V) gave the least spread of tau2
* over corners among the sizes tried; r0b ends R0d as soon as the C-element releases (fast re-arm).
xn4 r0d xa vss vss sg13_lv_nmos w=2u l=0.13u       $ threshold device
xn4r r0d r0b vss vss sg13_lv_nmos w=1u l=0.13u     $ release
xp4r p4s r0b vdd vdd sg13_lv_pmos w=2u l=0.13u     $ on while R0 is held
xp4 r0d xa p4s vdd sg13_lv_pmos w=1u l=0.13u       $ weak against xn4: sets the threshold

* ---- select inverters ----
xn5 selbr sel_r vss vss sg13_lv_nmos w=0.3u l=0.13u   $ static controls: minimum size
xp5 selbr sel_r vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn6 selbd sel_d vss vss sg13_lv_nmos w=0.3u l=0.13u
xp6 selbd sel_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* ---- reset of the reference's flop: rbr = NOT( up.(selbr.(dn + R0) + R0d) ) ----
* tau1 path (sel_r = 0): up.dn in one gate (3-stack) into RESET_B; R0 (the C-element) holds it until the
* flop is reset even if dn falls first. tau2 path (sel_r = 1): R0d. Either way up itself ends the reset:
* the flop re-arms as soon as its output has fallen, and the tau2 cell's recovery is off the re-arm path.
xn7a rbr up n7s vss sg13_lv_nmos w=1u   l=0.13u   $ 3-stack into RESET_B (6 gates): 1u sets tau1 0.3..0.6 ns
xn7c n7s selbr n7t vss sg13_lv_nmos w=1u   l=0.13u
xn7b n7t dn vss vss sg13_lv_nmos w=1u   l=0.13u
xn7e n7t r0 vss vss sg13_lv_nmos w=0.4u l=0.13u    $ hold only
xn7d n7s r0d vss vss sg13_lv_nmos w=0.8u l=0.13u   $ tau2 path, not critical
xp7a rbr up vdd vdd sg13_lv_pmos w=1u l=0.13u      $ release as soon as up has fallen
xp7d rbr r0d p7s vdd sg13_lv_pmos w=0.6u l=0.13u   $ the rest only completes the logic (static)
xp7c p7s selbr vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp7b p7s dn p7u vdd sg13_lv_pmos w=0.6u l=0.13u
xp7e p7u r0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* ---- reset of the divider's flop: rbd = NOT( dn.(selbd.(up + R0) + R0d) ) ----
xn8a rbd dn n8s vss sg13_lv_nmos w=1u   l=0.13u
xn8c n8s selbd n8t vss sg13_lv_nmos w=1u   l=0.13u
xn8b n8t up vss vss sg13_lv_nmos w=1u   l=0.13u
xn8e n8t r0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xn8d n8s r0d vss vss sg13_lv_nmos w=0.8u l=0.13u
xp8a rbd dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xp8d rbd r0d p8s vdd sg13_lv_pmos w=0.6u l=0.13u
xp8c p8s selbd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp8b p8s up p8u vdd sg13_lv_pmos w=0.6u l=0.13u
xp8e p8u r0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* ---- state decode: s01 = (0,1), s10 = (1,0) ----
xn9a s01 sel_r vss vss sg13_lv_nmos w=0.3u l=0.13u    $ NOR(sel_r, selbd), static: minimum size
xn9b s01 selbd vss vss sg13_lv_nmos w=0.3u l=0.13u
xp9a p9s sel_r vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp9b s01 selbd p9s vdd sg13_lv_pmos w=0.3u l=0.13u
xn10a s10 selbr vss vss sg13_lv_nmos w=0.3u l=0.13u   $ NOR(selbr, sel_d)
xn10b s10 sel_d vss vss sg13_lv_nmos w=0.3u l=0.13u
xp10a p10s selbr vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp10b s10 sel_d p10s vdd sg13_lv_pmos w=0.3u l=0.13u

* ---- mclk = NOT( xm.(ref + s01) ); xm = tau2 replica of refb, discharging only in state (0,1) ----
xn11 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u     $ ref inverted: its rising edge is ref's falling edge
xp11 refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xp12a xm s01 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ recharge: half a reference period to do it
xp12b xm refb vdd vdd sg13_lv_pmos w=1u l=0.13u
xn12a xm refb n12s vss sg13_lv_nmos w=8u l=0.13u      $ 2-stack of twice xn3's width: same on-resistance
xn12b n12s s01 n12r vss sg13_lv_nmos w=8u l=0.13u
xr12 n12r vss vss rppd w=0.5u l=10u                     $ replica of xr3
xc12 vss xm vss vss sg13_lv_nmos w=5u l=3u            $ replica of xc3
xn13a mclk xm n13s vss sg13_lv_nmos w=4u l=0.13u      $ xm input is the detector: 2-stack of twice xn4
xn13b n13s ref vss vss sg13_lv_nmos w=4u l=0.13u
xn13c n13s s01 vss vss sg13_lv_nmos w=4u l=0.13u
xp13a mclk xm vdd vdd sg13_lv_pmos w=1u l=0.13u       $ as xp4
xp13b mclk ref p13s vdd sg13_lv_pmos w=2u l=0.13u     $ drives mclk for the logic (about 10 fF)
xp13c p13s s01 vdd vdd sg13_lv_pmos w=2u l=0.13u

* ---- rck = NOT( xk.(divb + s10) ); xk = tau2 replica of div, discharging only in state (1,0) ----
xn14 divb div vss vss sg13_lv_nmos w=0.5u l=0.13u     $ div inverted
xp14 divb div vdd vdd sg13_lv_pmos w=1u l=0.13u
xp15a xk s10 vdd vdd sg13_lv_pmos w=1u l=0.13u
xp15b xk div vdd vdd sg13_lv_pmos w=4u l=0.13u      $ recharges xk within the divider's low time (one ck period, 0.62 ns)
xn15a xk div n15s vss sg13_lv_nmos w=8u l=0.13u
xn15b n15s s10 n15r vss sg13_lv_nmos w=8u l=0.13u
xr15 n15r vss vss rppd w=0.5u l=10u   
xc15 vss xk vss vss sg13_lv_nmos w=5u l=3u
xn16a rck xk n16s vss sg13_lv_nmos w=4u l=0.13u       $ as xn13a; drives the four retime flops (about 40 fF)
xn16b n16s divb vss vss sg13_lv_nmos w=4u l=0.13u
xn16c n16s s10 vss vss sg13_lv_nmos w=4u l=0.13u
xp16a rck xk vdd vdd sg13_lv_pmos w=1u l=0.13u       $ as xp4
xp16b rck divb p16s vdd sg13_lv_pmos w=4u l=0.13u
xp16c p16s s10 vdd vdd sg13_lv_pmos w=4u l=0.13u

* ---- wire loads: 2 fF per gate input ----
cw_ref ref vss 6f
cw_div div vss 6f
cw_up up vss 6f
cw_dn dn vss 6f
cw_r0b r0b vss 6f
cw_r0 r0 vss 8f
cw_r0d r0d vss 4f
cw_rbr rbr vss 2f
cw_rbd rbd vss 2f
cw_selr sel_r vss 4f
cw_seld sel_d vss 4f
cw_selbr selbr vss 6f
cw_selbd selbd vss 6f
cw_s01 s01 vss 8f
cw_s10 s10 vss 8f
cw_refb refb vss 4f
cw_divb divb vss 4f
cw_xa xa vss 2f
cw_xm xm vss 2f
cw_xk xk vss 2f
.ends pfd_sr
