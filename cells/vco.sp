* vco: NMOS cross-coupled LC oscillator of lo_synth, 2.70 to 3.21 GHz designed at tt (release 2 as built:
* 2.68 to 3.17 GHz at tt, 2.63 to 3.14 GHz at ss_hot at the divider's output, the tuning bench).
*
* Tank: the coil (rf/coil.sp, 1 nH differential, centre tap at vdd) sits outside this cell, between
* tank_p, tank_n and vdd. The cell holds the negative resistance, the cascoded tail, the 5-bit bank,
* the varactors and the wire loads.
*
* Band code: band[4:0] binary, band4 the MSB. A HIGHER code adds capacitance: code 0 is the highest
* frequency band, code 31 the lowest. One LSB is about 0.56 % of frequency.
* Tuning: vctrl drives the varactors' source/drain; their gates are AC-coupled to the tank and biased
* just below vdd, so a HIGHER vctrl lowers the gate-channel voltage, cuts the inversion capacitance and
* RAISES the frequency (Kvco > 0).
* en: a CMOS control (gates only). High runs the oscillator; low switches off the cascode bias's mirror and pulls
* the tail cascodes' gates to vss, which stops the tail current.
*
* Supply ripple (DR4, RV3): the varactor sees v(gate) - vctrl. Its gates are AC-coupled from the tank and
* biased at vdd - 0.11 V and vdd - 0.47 V (rppd from vdd, vss-referred current sink), and the loop filter
* returns to vdd, so both terminals move with vdd. What pulls vctrl off vdd is the varactors' capacitance to
* their body (vss): source/drain junctions and the inverted channel's depletion. Long, shared-diffusion fingers
* cut it to about a third and a local 1.3 pF to vdd holds vctrl (below): .ac of bias, vco, coil, divide-by-two
* and the filter (pump on hold) reads 2.2 to 3.4 % of a 20 MHz vdd ripple on vctrl - vdd over the corners and
* the pump's window, against 17.9 % with the first cut (ss_hot, vmid); the pushing bench reads 3.3 % at ss_hot.
* What is left comes through the body (vss): the pair's drain junctions and threshold, and the varactors'
* threshold, which moves with their channel-to-body voltage. At ss, -40 C, 1.14 V these set about 1.8 ps of
* the pushing bench's 2.1 ps (doc/crossings.md).
*
* Device voltage rating: SG13G2 Process Specification Rev. 1.2 (IHP), section 2 "Process Control
* Parameters", 2.1 NMOS and 2.2 PMOS: V_GS <= 1.65 V at 125 C for the thin-oxide (sg13_lv) devices;
* drain junctions: BVDSSN013 >= 2.0 V (same section). Held here to 1.65 V across every gate oxide and 2.0 V
* across every junction; the largest, ff_cold, band 16 at vdd - 0.29 V (the tail segment on, the largest
* swing, 1.66 V peak-to-peak): an off switch's plate against its gate 1.61 V (band 0: 1.59 V), the pair's
* gate to its channel 0.85 V, drain to drain 0.83 V, tank peak (drain junction to body) 1.69 V.
.subckt vco tank_p tank_n vctrl band4 band3 band2 band1 band0 en nbias vdd vss

* ---- negative resistance ---------------------------------------------------------------------------
* 800 um each at l = 0.13u: 2.8 mA at 3.5 uA/um, moderate inversion: gm 47 mS at tt, 45 mS at ss_hot.
* The tank's loss is about 8.4 mS differential in the lowest band (the coil: Rp = (wL)^2/Rs = 140 Ohm at
* 2.6 GHz, plus varactors, bank, gate bias and the divide-by-two) plus the pair's own gds/2: start-up gain
* (gm/2)/(G + gds/2) 2.29 at ss_hot in band 31 with the 6 mA tail alone (benches/div2_sense.py), so the
* lower half of the bank gets a tail segment (below). Wider buys little gm/Id and costs tank capacitance
* (the pair is already about 1.5 pF of the 2.5 to 3.5 pF).
xm1 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u m=400  ; left half of the pair
xm2 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u m=400  ; right half

* ---- tail: 300 x I_unit = 6 mA, cascoded --------------------------------------------------------
* mirror of the nbias diode (w=2u l=1u at 20 uA): same w and l, m = 300 -> 6 mA (7.2 mW at 1.2 V).
* 6 mA, not the 4 mA budget: with Q = 10 and 1 nH the start-up gain of 2.5 at ss_hot needs gm about
* 50 mS a device (4 mA gave 1.8). About 7 % less in operation: the mirror sits at 0.28 V, the diode at
* 0.5 V (5.6 mA measured at tt).
xmt nt nbias vss vss sg13_lv_nmos w=2u l=1u m=300
* cascode: 300 um at l=0.13u, Vgs about 0.66 V at 5.6 mA; keeps nt at about 0.28 V (mirror saturated) and
* lifts the tail's output resistance so the 2f ripple of the common source node does not modulate it
xmc tail ncas nt vss sg13_lv_nmos w=2u l=0.13u m=150
* cascode gate: a replica of the cascode at the tail's density on an rppd, fed 12 x I_unit (240 uA) from vdd by
* a PMOS mirror of nbias. The rppd's drop is the tail mirror's drain voltage and goes as I_unit x rppd, as
* bias_beta's ncas does: nt 0.18 / 0.28 / 0.39 V at ss -40 C 1.14 V / tt / ff 85 C 1.26 V.
* ncas stays a low-resistance node (about 1.5 kOhm), because the tail's 2f swing is rectified on it through
* the cascode's Cgs (RV10: a 31 kOhm feed drifted 20 mV after start-up). The mirror's gates follow vdd through
* 50 kOhm and 2 pF, so that less of the diode's lag behind vdd and of nbias's ripple reaches the 240 uA.
xmcn ncn nbias vss vss sg13_lv_nmos w=2u l=1u m=3      ; 60 uA from nbias (the interface's mirror unit x 3)
xmce ncp en ncn vss sg13_lv_nmos w=2u l=0.13u          ; en switch in the reference leg
xmcp ncp ncp vdd vdd sg13_lv_pmos w=16u l=1u m=3        ; PMOS diode, a quarter of the pbias unit's density
xmcu ncp en vdd vdd sg13_lv_pmos w=0.6u l=0.13u         ; en low: mirror gates to vdd
xrcf ncp ncf vss rppd w=0.5u l=24u b=3                 ; about 50 kOhm
xccf ncf vdd cap_cmim w=36.5u l=36.5u                 ; 2 pF to vdd: the mirror's gates follow vdd above 1.6 MHz
xmcm ncas ncf vdd vdd sg13_lv_pmos w=16u l=1u m=12      ; mirror x 4: 240 uA into the replica
xmcd ncas ncas ncr vss sg13_lv_nmos w=2u l=0.13u m=6    ; cascode replica, 20 uA/um as the tail's 5.6 mA in 300 um
xrcr ncr vss vss rppd w=2u l=9.5u                      ; about 1.3 kOhm: 0.3 V for the tail mirror's drain
* en low: no current, and ncas pulled to vss
xien enb en vss vss sg13_lv_nmos w=0.3u l=0.13u        ; en inverted (static control: minimum size)
xiep enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmoff ncas enb vss vss sg13_lv_nmos w=1u l=0.13u       ; ncas to vss while en is low
xccas ncas vss cap_cmim w=20u l=20u                  ; 0.6 pF: holds ncas against the tail's 2f ripple

* ---- tail segment for the lower half of the bank (band4 = 1): 100 x I_unit = 2 mA more, cascoded --------
* RV1: Rp = (wL)^2/Rs falls as f^2 down the bank; in bands 16 to 31 the start-up gain
* (gm/2)/(G + gds/2) read 2.29 at ss_hot in band 31 (benches/div2_sense.py, .ac of the tank with the pair
* on and off, gm and gds from the pair's operating point); 8 mA there gives 2.61 (RV1 asks 2.5).
* Switched by the band's MSB only: the upper bands keep 6 mA (their Rp is up to 40 % higher, so their swing
* and gain hold, and band 0's swing stays where the device rating was checked).
xmts nts nbias vss vss sg13_lv_nmos w=2u l=1u m=100   ; mirror of the nbias diode, same w and l as the main tail
xmcs tail ncs nts vss sg13_lv_nmos w=2u l=0.13u m=50  ; its cascode, same density as the main one (m=150 for 300)
* ncs = ncas when band4 = 1 (PMOS pass, 0.9 V of drive from ncas), vss when band4 = 0; ncas itself is 0 when
* en is low, so en stops the segment too. Static controls: minimum size but the pass (a few kOhm, no current).
xi4n band4b band4 vss vss sg13_lv_nmos w=0.3u l=0.13u ; band4 inverted
xi4p band4b band4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp4  ncs band4b ncas vdd sg13_lv_pmos w=1u l=0.13u    ; pass: ncas onto the segment's cascode gate
xn4  ncs band4b vss vss sg13_lv_nmos w=0.3u l=0.13u   ; segment off: cascode gate to vss
xccs ncs vss cap_cmim w=14u l=14u                     ; 0.3 pF: holds ncs against the tail's 2f ripple

* ---- fixed tank capacitance -----------------------------------------------------------------------
* 0.62 pF differential: with the pair, varactors, bank off-state and loads, code 0 at vhi sat at 3.21 GHz
* with the first cut's varactors (3.27 GHz with release 2's, whose fixed part is smaller)
* release 2: 0.78 pF, the array 2.8 % lower: with the first cut's 0.62 pF the array reached 3.27 GHz at tt
* and 3.25 GHz at ss_hot, where ck (1.63 GHz) left cml2cmos and the divider short of swing (DR11 budgets
* them for 1.35 to 1.61 GHz) and the ratio sequence counted one period wrong
xcfix tank_p tank_n cap_cmim w=22.8u l=22.8u

* ---- varactors (inversion-mode MOS, rfmode=1): gates AC-coupled from the tank, source/drain on vctrl ----
* Two groups with their gates at two bias levels below vdd: each group's C-V step (l=0.13u, Vt about
* 0.5 V with the body effect) is about 0.35 V wide; group A steps near the top of the pump window, group B
* near its bottom, so their sum tunes nearly linearly over the whole window (distributed bias).
* Both levels hang from vdd through rppd and a vss-referred current sink, and the filter returns to vdd,
* so gate and channel move together with vdd ripple (DR4).
xcca1 tank_p vga1 cap_cmim w=32u l=32u            ; 1.54 pF: about 5 x the group's capacitance
xcca2 tank_n vga2 cap_cmim w=32u l=32u
xccb1 tank_p vgb1 cap_cmim w=32u l=32u
xccb2 tank_n vgb2 cap_cmim w=32u l=32u
* gate bias: about 10.5 kOhm (half the first cut's 21 kOhm): the gates' mean, moved by the oscillation's own
* swing at start-up and by every band switch, comes back with tau about 20 ns (10.5 kOhm on about 1.9 pF)
* instead of 40 (RV3's pushing floor, RV10's static readings); the four load the tank with about 10.5 kOhm
* differential, about 1.2 % of its loss in band 31
xrba1 vga1 vga vss rppd w=0.5u l=20u
xrba2 vga2 vga vss rppd w=0.5u l=20u
xrbb1 vgb1 vgb vss rppd w=0.5u l=20u
xrbb2 vgb2 vgb vss rppd w=0.5u l=20u
xrga vdd vga vss rppd w=2u l=10.2u                ; about 1.4 kOhm x 80 uA: vga = vdd - 0.11 V
xrgb vga vgb vss rppd w=2u l=34.5u                ; about 4.5 kOhm x 80 uA: vgb = vdd - 0.47 V
xcga vga vdd cap_cmim w=15u l=15u                 ; 0.34 pF: holds vga to vdd at 20 MHz and above
xcgb vgb vdd cap_cmim w=15u l=15u
* sink: 4 x I_unit, so the resistors are a quarter and their noise and the sink's reach the gates halved.
* Its gate comes from a local diode of the same stacks, not from nbias: the filter's capacitor on nbias
* slowed bias_beta's start-up from 1.0 to 2.5 us at ss_hot. The diode's 80 uA is a leg of the cascode
* feed's PMOS mirror (xmcp, 60 uA from nbias). Stacks of four nbias units (w=2u l=1u), 32 times the
* diode's gate area, for flicker.
xmgp ngd ncf vdd vdd sg13_lv_pmos w=16u l=1u m=4    ; 80 uA
xmd1 ngd ngd nd1 vss sg13_lv_nmos w=2u l=1u m=16
xmd2 nd1 ngd nd2 vss sg13_lv_nmos w=2u l=1u m=16
xmd3 nd2 ngd nd3 vss sg13_lv_nmos w=2u l=1u m=16
xmd4 nd3 ngd vss vss sg13_lv_nmos w=2u l=1u m=16
xmg1 vgb ngf ng1 vss sg13_lv_nmos w=2u l=1u m=16
xmg2 ng1 ngf ng2 vss sg13_lv_nmos w=2u l=1u m=16
xmg3 ng2 ngf ng3 vss sg13_lv_nmos w=2u l=1u m=16
xmg4 ng3 ngf vss vss sg13_lv_nmos w=2u l=1u m=16
* sink gate filter (RV14): bias_beta's noise on nbias, times gm R of about 4.6 at vgb, was 95 % of the
* gates' noise at 100 kHz. 1 MOhm and 10 pF put its pole at 16 kHz, far below the loop, and the gates' own return
* through xrba/xrbb stays as fast as before (RP2).
xrf ngd ngf vss rppd w=0.5u l=160u b=11            ; about 1 MOhm
xcf ngf vss cap_cmim w=81.6u l=81.6u               ; 10 pF
* The filter's 10 us would still be settling through the trim table's fill, so xsf shorts it for 2 to
* 3 us after en rises; en reaches its gate through a 3 us RC and an inverter.
xrd en end vss rppd w=0.5u l=160u b=11             ; about 1 MOhm
xcd end vss cap_cmim w=44.7u l=44.7u               ; 3 pF
xdin nsf end vss vss sg13_lv_nmos w=0.3u l=0.13u
xdip nsf end vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsf ngd nsf ngf vss sg13_lv_nmos w=1u l=0.13u
* Geometry (RV3): 24 fingers of 2u x 0.39u sharing their source/drain diffusions (ng), 6/7 of the gate area
* of the first cut's 84 separate 2u x 0.13u devices. vctrl sees the varactors' junctions and the inverted
* channel's depletion to the body (vss) against the gate capacitance to the tank's common mode (vdd): the
* junctions scale with the width, so a third of the width at three times the length cuts them to a third
* (shared diffusions halve them again). The vdd ripple vctrl keeps (.ac at ss_hot, vmid, band 0, the filter as
* built): 17.9 % with the first cut, 11.0 % at 0.13u with shared fingers, 6.9 % at 0.26u, 5.4 % at 0.39u
* (28 fingers, before the local capacitor below). The fixed fringe and overlap capacitance scales with the
* width too, so the band's range grows (ss_hot, 28 fingers: band 0 1.33 to 1.87 %, band 31 0.90 to 1.39 % of
* frequency; RV5). 28 fingers gave Kvco 93 to 97 MHz/V at ss_hot in the upper bands and the supply pushing
* bench 2.10 ps at ss_hot (the varactors' threshold follows vdd through their channel-to-body voltage, which
* the filter's reference cannot cancel): 24 fingers. Cost: the channel's resistance grows as the length
* squared: the tank's loss in band 31 at 0.30 V rises about 5 % (8.0 to 8.4 mS at ss_hot, 28 fingers), which
* the tail segment above covers (start-up gain 2.61 in band 31 at ss_hot).
xva1 vctrl vga1 vctrl vss sg13_lv_nmos w=48u l=0.39u ng=24 rfmode=1   ; group A: steps at vctrl about 0.75 V
xva2 vctrl vga2 vctrl vss sg13_lv_nmos w=48u l=0.39u ng=24 rfmode=1
xvb1 vctrl vgb1 vctrl vss sg13_lv_nmos w=48u l=0.39u ng=24 rfmode=1   ; group B: steps at vctrl about 0.40 V
xvb2 vctrl vgb2 vctrl vss sg13_lv_nmos w=48u l=0.39u ng=24 rfmode=1

* ---- local return at vctrl (RV11, RV3) ------------------------------------------------------------------
* The varactors draw a common-mode current at twice the oscillation from vctrl; a capacitor to vdd (the filter's
* reference, the coil's centre tap) beside them returns it here instead of through the filter's C3 at the far
* end of the wire, and it holds vctrl to vdd against a supply ripple (with it the .ac ripple share at ss_hot,
* vmid, 28 fingers, 1.3 pF, falls from 5.4 % to about 3.5 %; 2.9 % with 24 fingers and 1.4 pF). It counts in the filter's third pole: R3 (C3 + Cloc + Cvar) with R3
* 3 kOhm. The varactors present about 0.6 to 0.8 pF at vctrl under oscillation (benches/lib/chain_fit.py's
* 30 ns ramp, band 14, tt: 0.77 pF at 0.45 V, 0.61 pF at 0.60 V; the first cut's 1.85 to 1.94 pF was mostly
* its junctions, and 24 fingers present about 6/7 of that), so 1.4 pF here with the filter's C3 of 0.4 pF
* keeps the pole's 2.34 pF (23 MHz).
xcvl vctrl vdd cap_cmim w=30.5u l=30.5u           ; 1.4 pF

* ---- 5-bit switched cap_cmim bank: tank_p -- C -- switch -- C -- tank_n ---------------------------
* LSB: 7u x 7u cmim (74.6 fF) a side: on, the series pair adds 37 fF differential, off about 6 fF:
* about 31 fF, 1.1 % of the tank's 2.9 pF differential capacitance, about 0.56 % of frequency.
* Switch: w scales with the bit (2u x 6 = 12 um at the LSB): Ron x C the same for every bit, switched
* branch Q about 40. On: two small NMOS tie the plates' inner nodes to vss (Vgs = vdd). Off: two weak PMOS
* tie them to vdd, so the drains' junctions stay reverse biased and Vgs = -vdd holds the switch off.
xcb0p tank_p b0p cap_cmim w=7u l=7u                        ; bit 0, 1 unit
xcb0n tank_n b0n cap_cmim w=7u l=7u
xsb0 b0p band0 b0n vss sg13_lv_nmos w=2u l=0.13u m=6      ; 12 um
xdb0p b0p band0 vss vss sg13_lv_nmos w=0.3u l=0.13u        ; plate to vss when on
xdb0n b0n band0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xub0p b0p band0 vdd vdd sg13_lv_pmos w=0.3u l=1u           ; plate to vdd when off (weak, about 100 kOhm)
xub0n b0n band0 vdd vdd sg13_lv_pmos w=0.3u l=1u

xcb1p tank_p b1p cap_cmim w=7u l=14u                       ; bit 1, 2 units
xcb1n tank_n b1n cap_cmim w=7u l=14u
xsb1 b1p band1 b1n vss sg13_lv_nmos w=2u l=0.13u m=12     ; 24 um
xdb1p b1p band1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb1n b1n band1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xub1p b1p band1 vdd vdd sg13_lv_pmos w=0.3u l=1u
xub1n b1n band1 vdd vdd sg13_lv_pmos w=0.3u l=1u

xcb2p tank_p b2p cap_cmim w=14u l=14u                      ; bit 2, 4 units
xcb2n tank_n b2n cap_cmim w=14u l=14u
xsb2 b2p band2 b2n vss sg13_lv_nmos w=2u l=0.13u m=24     ; 48 um
xdb2p b2p band2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb2n b2n band2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xub2p b2p band2 vdd vdd sg13_lv_pmos w=0.3u l=1u
xub2n b2n band2 vdd vdd sg13_lv_pmos w=0.3u l=1u

xcb3p tank_p b3p cap_cmim w=14u l=28u                      ; bit 3, 8 units
xcb3n tank_n b3n cap_cmim w=14u l=28u
xsb3 b3p band3 b3n vss sg13_lv_nmos w=2u l=0.13u m=48     ; 96 um
xdb3p b3p band3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb3n b3n band3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xub3p b3p band3 vdd vdd sg13_lv_pmos w=0.3u l=1u
xub3n b3n band3 vdd vdd sg13_lv_pmos w=0.3u l=1u

* bit 4: 14.4 units, not 16: band4 also switches the tail segment on, and the larger swing lowers the tank's
* frequency by about 1.3 (ss_hot) to 1.9 (tt) units on its own (the tuning bench: the band 15 to 16 step read
* 1.28 % at ss_hot and 1.46 % at tt against 0.56 and 0.51 % around it, overlap 27 %)
xcb4p tank_p b4p cap_cmim w=28u l=25.2u                    ; bit 4, 14.4 units
xcb4n tank_n b4n cap_cmim w=28u l=25.2u
xsb4 b4p band4 b4n vss sg13_lv_nmos w=2u l=0.13u m=96     ; 192 um
xdb4p b4p band4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb4n b4n band4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xub4p b4p band4 vdd vdd sg13_lv_pmos w=0.3u l=1u
xub4n b4n band4 vdd vdd sg13_lv_pmos w=0.3u l=1u

* ---- wire loads until the block is drawn ------------------------------------------------------------
cw_p tank_p vss 60f   ; tank node wiring
cw_n tank_n vss 60f
cw_b4 band4 vss 6f    ; band4 also drives the segment's inverter
cw_en en vss 6f       ; en drives an inverter, the mirror's two switches and the RC below
cw_end end vss 4f
cw_nsf nsf vss 2f
.ends vco
