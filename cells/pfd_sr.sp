* pfd_sr: skewed-reset phase-frequency detector (lo_synth, IHP SG13G2, 1.2 V)
*
* After "An 180 nm CMOS 1.84-to-3.62 GHz fractional-N frequency synthesizer with skewed-reset PFD for
* removing noise-folding effect", section 2.A: two flops (D high) clocked by ref and div; each is reset after
* tau1 (its select 0) or tau1 + tau2 (select 1) once both have fired:
*   (0,0) both tau1, lock at 0; (1,1) both tau1 + tau2, lock at 0; (0,1) the divider's flop later by tau2,
*   divider lags by tau2 in lock; (1,0) the reference's flop later by tau2, divider leads by tau2.
* Flops and tau2 (doc/failures.md, "the detector"):
* - The flops are pfd_ff, not the kit's sg13g2_dfrbp_1, which clears Q through its master while CLK is high and
*   through the slave's keeper while CLK is low: in (0,1) the reference's falling edge met that reset inside the
*   MASH's span (a 3.4 to 5.7 fC bump). pfd_ff's clear is one PMOS on its latch node whatever the clock's level,
*   and its set and clear are two gates each (tau1 0.19 to 0.35 ns on the pump's switches, 0.30 to 0.62 before).
* - up, upb, dn and dnb are buffered (the pump's steering switches, about 40 fF on up and upb): the reset logic
*   sees the flops' own q.
* - tau2: xa falls from vdd through rppd (the switch below it, not a source follower) onto a PMOS gate, and an
*   inverter near vdd/2 detects it. The PMOS gate inverts later when |Vtp| is high (ss), so the slow corners'
*   longer logic delay meets a shorter ramp; rppd's -+10 % stays. 1.8 to 2.4 ns over the seven corners
*   (benches/pfd.sp; signoff/crossings.toml). The window: at least 1.38 + 0.2 ns (the MASH) + 0.2 ns (the
*   pump's turn-on) from the edges' coincidence, at most the re-arm bound (rearm_margin_ns >= 0.15 ns).
* Each flop's reset ends as soon as its own q has fallen, so re-arm does not wait for the C-element or the tau2
* cell.
*
* mclk (MASH clock, rising edge active): ref inverted; in state (0,1) its rising edge is delayed by a replica of
* the tau2 cell (xm). rck (retime clock): div; in state (1,0) its rising edge is delayed by a replica (xk). Both
* replicas are built as the tau2 cell (rppd above the switch, PMOS gate, inverter detector) so they track it; a
* replica delays only while its input stays high (div must stay high longer than tau2 for rck in (1,0); fdiv is
* low one ck period a cycle). Outside its delaying state two NMOS switches short the replica's rppd.
*
* Devices: 36 MOSFETs in the two flops, 64 around them (three are gate capacitors), 3 rppd (103; 141 with the kit flops).
* Drawn by layout/pfd_sr.py: the extracted wiring stands for the wire loads of the earlier releases.

* pfd_ff: the detector's flop (D high): set by the clock's rising edge, cleared while rb is low.
* Set: qb (net1) is pulled low through a 3-stack while ck is high and ckdb (ck through five inverters) is still
* high: a window of five inverter delays after each rising edge. Clear: one PMOS pulls qb high while rb is
* low, and rb's NMOS, on top of the stack, cuts the stack off net1. q = NOT qb; a weak inverter from q holds qb.
* The clear path is the same whatever the clock's level. ck sits at the stack's bottom: with it on top its
* falling edge coupled into net1 through the gate-drain capacitance and bent the (0,1) curve where the
* reference falls during the clear (lin_01 4.5 ps; 1.1 ps at tt with ck at the bottom). Three inverters were
* too short a window with ck at the bottom (edges lost).
* The latch node and the clock chain are ports, so that the benches' nodesets and probes (net1, clkneg) name
* the same nets in the schematic and in the extracted netlist, which is flat.
.subckt pfd_ff q qo ck rb net1 clkneg clkpos c3 c4 ckdb vdd vss
xi1n clkneg ck vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p clkneg ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n clkpos clkneg vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p clkpos clkneg vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi3n c3 clkpos vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3p c3 clkpos vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi4n c4 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi4p c4 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi5n ckdb c4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi5p ckdb c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs3 net1 rb s2 vss sg13_lv_nmos w=2u l=0.13u     $ rb on top: while cleared, the stack (and ck) is cut off net1
xs2 s2 ckdb s1 vss sg13_lv_nmos w=2u l=0.13u
xs1 s1 ck vss vss sg13_lv_nmos w=2u l=0.13u       $ ck at the bottom: its edges couple into s1, not net1
xr1 net1 rb vdd vdd sg13_lv_pmos w=2u l=0.13u
xqn q net1 vss vss sg13_lv_nmos w=2u l=0.13u     $ q runs to both reset paths: about 17 fF drawn
xqp q net1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xon qo net1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xop qo net1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xkn net1 q vss vss sg13_lv_nmos w=0.3u l=1u
xkp net1 q vdd vdd sg13_lv_pmos w=0.5u l=0.5u
.ends pfd_ff

.subckt pfd_sr ref div sel_r sel_d vdd vss up upb dn dnb mclk rck

* ---- the two flops (pfd_ff, D high) ----
xfr qr ur ref rbr r_net1 r_clkneg r_clkpos r_c3 r_c4 r_ckdb vdd vss pfd_ff
xfd qd dr div rbd d_net1 d_clkneg d_clkpos d_c3 d_c4 d_ckdb vdd vss pfd_ff

* ---- output buffers: the pump's switch gates off the flops' own outputs ----
xn31 upb ur vss vss sg13_lv_nmos w=1.5u l=0.13u
xp31 upb ur vdd vdd sg13_lv_pmos w=3u l=0.13u
xn32 up upb vss vss sg13_lv_nmos w=1.5u l=0.13u
xp32 up upb vdd vdd sg13_lv_pmos w=3u l=0.13u
xn34 dnb dr vss vss sg13_lv_nmos w=1u l=0.13u
xp34 dnb dr vdd vdd sg13_lv_pmos w=2u l=0.13u
xn35 dn dnb vss vss sg13_lv_nmos w=1u l=0.13u
xp35 dn dnb vdd vdd sg13_lv_pmos w=2u l=0.13u

* ---- R0: C-element of qr and qd (high when both are high, low when both are low) ----
* It starts the tau2 cell only. A plain AND would drop when the early flop resets and cancel the late
* flop's delayed reset; the C-element holds R0 until both flops are reset.
xn1a r0b qr n1s vss sg13_lv_nmos w=3u   l=0.13u $ 2-stack: its delay adds to tau2 and spreads with the
xn1b n1s qd vss vss sg13_lv_nmos w=3u   l=0.13u $ corners, so fast; drives the r0 inverter
xp1a r0b qr p1s vdd sg13_lv_pmos w=1.5u   l=0.13u $ 2-stack, ends R0 once both flops are reset
xp1b p1s qd vdd vdd sg13_lv_pmos w=1.5u   l=0.13u
xn2 r0 r0b vss vss sg13_lv_nmos w=3u l=0.13u     $ drives the tau2 stage and both reset paths (11 um of
xp2 r0 r0b vdd vdd sg13_lv_pmos w=6u l=0.13u     $ gate, 17 fF drawn): a slow r0 holds xp3 on against xn3
xp2k r0b r0 vdd vdd sg13_lv_pmos w=0.3u l=1u       $ weak half keeper: holds r0b high while one flop waits for
*   the other's edge, which may last any time (a stalled divider or a lost reference). r0b low between the two
*   resets is dynamic: it lasts at most tau2 + reset (under 3 ns), since both flops have fired. (Trim: its NMOS
*   half, 1 device, went.)

* ---- tau2 cell: R0 rising -> xa falls from vdd through rppd; fast recharge on release ----
* The timing capacitor is a PMOS gate (channel on vdd): depleted near vdd, inverted once vdd - xa passes |Vtp|,
* so it holds less charge where |Vtp| is high (ss, cold). With the NMOS gate of release 2 and xn3 as a source
* follower onto rppd, tau2 spread 1.62 to 2.46 ns over the seven corners (ss_cold longest); cap_cmim would add
* +-10 % in rppd's direction.
xp3 xa r0 vdd vdd sg13_lv_pmos w=3u l=0.13u        $ recharges xa within 0.15 ns after R0 falls: the next
*                                                    cycle starts from vdd even 4.2 ns later (e from +1.38 to -1.38)
xn3 n3s r0 vss vss sg13_lv_nmos w=4u l=0.13u        $ switch below rppd: on-resistance small against R
xr3 xa n3s vss rppd w=0.5u l=40u                   $ R (about 21 kOhm): with the gate sets tau2
xc3 vdd xa vdd vdd sg13_lv_pmos w=5u l=3u          $ PMOS gate capacitor (gate on xa, channel on vdd)
* detector: xab = NOT xa, an inverter whose threshold sits near vdd/2 at every corner (both thresholds move
* together); R0d = xab.r0 is formed in the reset gates (a 2-stack), so r0 ends it as soon as the C-element
* releases (fast re-arm). (Release 2's NMOS-strong NOR fired 0.5 ns after xa crossed vdd/2 at ss_cold.)
xn4 xab xa vss vss sg13_lv_nmos w=1.05u l=0.13u
xp4 xab xa vdd vdd sg13_lv_pmos w=3u l=0.13u

* ---- select inverters (static: minimum size) ----
xn5 selbr sel_r vss vss sg13_lv_nmos w=0.3u l=0.13u
xp5 selbr sel_r vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn6 selbd sel_d vss vss sg13_lv_nmos w=0.3u l=0.13u
xp6 selbd sel_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* ---- reset of the reference's flop: rbr = NOT( qr.(selbr.qd + xab.r0) ) ----
* tau1 path (sel_r = 0): qr.qd in one gate (3-stack). tau2 path (sel_r = 1): xab.r0 (2-stack). Either way qr
* itself ends the reset: the flop re-arms as soon as its q has fallen; the tau2 cell's recovery is off the
* re-arm path. In (0,0) both gates see qr.qd; were the other flop's q to fall first and release this reset
* early, pfd_ff's latch is already cleared (one PMOS), and a leftover q is ended by xab.r0 a tau2 later.
xn7b rbr qd n7t vss sg13_lv_nmos w=1u   l=0.13u $ tau1: 3-stack into rb, the later input (qd in (0,1)) on top:
xn7c n7t selbr n7s vss sg13_lv_nmos w=1u   l=0.13u $ the early qr has emptied the nodes below, so the delay does
xn7a n7s qr vss vss sg13_lv_nmos w=1u   l=0.13u   $ not depend on how long ago it rose
xn7d rbr xab n7u vss sg13_lv_nmos w=2u l=0.13u    $ tau2 path: xab (the last) on top
xn7e n7u r0 n7v vss sg13_lv_nmos w=2u l=0.13u
xn7f n7v qr vss vss sg13_lv_nmos w=2u l=0.13u
xp7a rbr qr vdd vdd sg13_lv_pmos w=2u   l=0.13u $ release as soon as qr has fallen
xp7d rbr xab p7s vdd sg13_lv_pmos w=0.6u l=0.13u
xp7e rbr r0 p7s vdd sg13_lv_pmos w=0.6u l=0.13u $ the rest only completes the logic (static)
xp7c p7s selbr vdd vdd sg13_lv_pmos w=0.3u   l=0.13u $ holds rbr while qr and qd are high and xab.r0 is not yet
xp7b p7s qd vdd vdd sg13_lv_pmos w=0.6u   l=0.13u
* (Tried without xp7c, rbr floating for that tau2: the early flop's reset came 9 ps late, a 10 ps step in the
* (1,1) transfer at its lock point, lin_11 1.4 -> 6.7 ps at tt. Kept.)
* ---- reset of the divider's flop: rbd = NOT( qd.(selbd.qr + xab.r0) ), as rbr ----
xn8b rbd qr n8t vss sg13_lv_nmos w=1u   l=0.13u
xn8c n8t selbd n8s vss sg13_lv_nmos w=1u   l=0.13u
xn8a n8s qd vss vss sg13_lv_nmos w=1u   l=0.13u
xn8d rbd xab n8u vss sg13_lv_nmos w=2u l=0.13u
xn8e n8u r0 n8v vss sg13_lv_nmos w=2u l=0.13u
xn8f n8v qd vss vss sg13_lv_nmos w=2u l=0.13u
xp8a rbd qd vdd vdd sg13_lv_pmos w=2u   l=0.13u
xp8d rbd xab p8s vdd sg13_lv_pmos w=0.6u l=0.13u
xp8e rbd r0 p8s vdd sg13_lv_pmos w=0.6u l=0.13u
xp8c p8s selbd vdd vdd sg13_lv_pmos w=0.3u   l=0.13u
xp8b p8s qr vdd vdd sg13_lv_pmos w=0.6u   l=0.13u

* ---- mclk = NOT xm; xm = tau2 replica of refb, its rppd shorted unless the state is (0,1) ----
* Not (0,1) is sel_r OR NOT sel_d: two parallel switches across the replica's rppd, driven by the select lines.
xn11 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u     $ ref inverted: its rising edge is ref's falling edge
xp11 refb ref vdd vdd sg13_lv_pmos w=2u l=0.13u      $ refb rising starts mclk rising: drives xn12
xp12 xm refb vdd vdd sg13_lv_pmos w=1u l=0.13u        $ recharge: half a reference period to do it
xn12 n12r refb vss vss sg13_lv_nmos w=4u l=0.13u      $ switch below rppd, as xn3
xr12 xm n12r vss rppd w=0.5u l=38u                      $ xr3 less 5 %: mclk_delay_01 about 0.95 tau2, as before
*                                                         (it sets retime's hold in (0,1))
xn12b xm sel_r n12r vss sg13_lv_nmos w=8u l=0.13u     $ shorts xr12 in (1,0), (1,1)
xn12c xm selbd n12r vss sg13_lv_nmos w=8u l=0.13u     $ shorts xr12 in (0,0), (1,0)
xc12 vdd xm vdd vdd sg13_lv_pmos w=5u l=3u            $ replica of xc3
xn13 mclk xm vss vss sg13_lv_nmos w=0.7u l=0.13u      $ the detector, an inverter as xn4/xp4
xp13 mclk xm vdd vdd sg13_lv_pmos w=2u l=0.13u        $ drives mclk for the logic (about 10 fF)

* ---- rck = NOT xk; xk = tau2 replica of div, its rppd shorted unless the state is (1,0) ----
* Not (1,0) is NOT sel_r OR sel_d.
xp15 xk div vdd vdd sg13_lv_pmos w=4u l=0.13u      $ recharges xk within the divider's low time (one ck period, 0.62 ns)
xn15 n15r div vss vss sg13_lv_nmos w=4u l=0.13u     $ switch below rppd, as xn3
xr15 xk n15r vss rppd w=0.5u l=42u                   $ xr3 plus 5 %: rck_delay_10 about 1.08 tau2, as before
xn15b xk selbr n15r vss sg13_lv_nmos w=4u l=0.13u $ shorts xr15 in (0,0), (0,1)
xn15c xk sel_d n15r vss sg13_lv_nmos w=4u l=0.13u $ shorts xr15 in (0,1), (1,1)
xc15 vdd xk vdd vdd sg13_lv_pmos w=5u l=3u         $ replica of xc3
xn16 rck xk vss vss sg13_lv_nmos w=1.2u l=0.13u    $ detector at xn4/xp4's ratio, wider: drives the
xp16 rck xk vdd vdd sg13_lv_pmos w=3.4u l=0.13u    $ four retime flops (about 30 fF)

.ends pfd_sr
