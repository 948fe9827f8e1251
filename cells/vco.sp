* vco: NMOS cross-coupled LC oscillator of lo_synth, 2.70 to 3.21 GHz designed at tt.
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
* en: high runs the oscillator; low pulls the tail cascode's gate to vss, which stops the tail current.
*
* Supply ripple (DR4): the varactor sees v(gate) - vctrl. Its gates are AC-coupled from the tank and
* biased at vdd - 0.11 V and vdd - 0.47 V (rppd from vdd, vss-referred current sink), and the loop filter
* returns to vdd, so both terminals move with vdd. Paths that break it, small: the varactor's body is vss
* (its threshold moves with the channel-to-body voltage), the pair's and the switches' junction
* capacitances see vdd - vss, and ncas follows en (a vdd-referred logic level).
*
* Device voltage rating: SG13G2 Process Specification Rev. 1.2 (IHP), section 2 "Process Control
* Parameters", 2.1 NMOS and 2.2 PMOS: V_GS <= 1.65 V at 125 C for the thin-oxide (sg13_lv) devices;
* drain junctions: BVDSSN013 >= 2.0 V (same section). Held here to 1.65 V between any two terminals:
* largest gate-source/gate-drain/drain-source 1.56 V (ff_cold, the off switch's plate against its gate),
* tank peak (drain to body) 1.62 V at ff_cold.
.subckt vco tank_p tank_n vctrl band4 band3 band2 band1 band0 en nbias vdd vss

* ---- negative resistance ---------------------------------------------------------------------------
* 800 um each at l = 0.13u: 2.8 mA at 3.5 uA/um, moderate inversion: gm 47 mS at tt, 45 mS at ss_hot.
* The tank's loss is about 8 mS differential in the lowest band (the coil: Rp = (wL)^2/Rs = 140 Ohm at
* 2.6 GHz) plus the pair's own gds/2: start-up gain (gm/2)/G 2.53 at tt, 2.29 at ss_hot (2.5 needs m=360
* on the tail, 2.50 at ss_hot, at the cost of power and of swing against the rating below). Wider buys
* little gm/Id and costs tank capacitance (the pair is already about 1.5 pF of the 2.5 to 3.5 pF).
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
* cascode gate: a weak diode (w/l 1/16 of a mirror unit) fed from en through rppd; about 8 uA gives ncas
* about 0.94 V (ss_hot), one Vgs of the cascode (0.66 V) plus 0.28 V for the mirror. en low: ncas = 0,
* tail off.
xrcas en ncas vss rppd w=0.5u l=60u                ; about 31 kOhm from en
xmcd ncas ncas vss vss sg13_lv_nmos w=0.5u l=4u     ; weak diode sets ncas
xccas ncas vss cap_cmim w=20u l=20u                  ; 0.6 pF: holds ncas against the tail's 2f ripple

* ---- fixed tank capacitance -----------------------------------------------------------------------
* 0.62 pF differential: with the pair, varactors, bank off-state and loads, code 0 at vhi sits at 3.21 GHz
xcfix tank_p tank_n cap_cmim w=20.2u l=20.2u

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
xrba1 vga1 vga vss rppd w=0.5u l=40u              ; about 21 kOhm gate bias: under 1 % of the tank's loss
xrba2 vga2 vga vss rppd w=0.5u l=40u
xrbb1 vgb1 vgb vss rppd w=0.5u l=40u
xrbb2 vgb2 vgb vss rppd w=0.5u l=40u
xrga vdd vga vss rppd w=0.5u l=10u                ; about 5.5 kOhm x 20 uA: vga = vdd - 0.11 V
xrgb vga vgb vss rppd w=0.5u l=34u                ; about 17.7 kOhm x 20 uA: vgb = vdd - 0.47 V
xmg vgb nbias vss vss sg13_lv_nmos w=2u l=1u      ; I_unit sink (vss-referred, high impedance)
xcga vga vdd cap_cmim w=15u l=15u                 ; 0.34 pF: holds vga to vdd at 20 MHz and above
xcgb vgb vdd cap_cmim w=15u l=15u
xva1 vctrl vga1 vctrl vss sg13_lv_nmos w=2u l=0.13u m=84 rfmode=1   ; group A (168 um): steps at vctrl about 0.75 V
xva2 vctrl vga2 vctrl vss sg13_lv_nmos w=2u l=0.13u m=84 rfmode=1
xvb1 vctrl vgb1 vctrl vss sg13_lv_nmos w=2u l=0.13u m=84 rfmode=1   ; group B (168 um): steps at vctrl about 0.40 V
xvb2 vctrl vgb2 vctrl vss sg13_lv_nmos w=2u l=0.13u m=84 rfmode=1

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

xcb4p tank_p b4p cap_cmim w=28u l=28u                      ; bit 4, 16 units
xcb4n tank_n b4n cap_cmim w=28u l=28u
xsb4 b4p band4 b4n vss sg13_lv_nmos w=2u l=0.13u m=96     ; 192 um
xdb4p b4p band4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb4n b4n band4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xub4p b4p band4 vdd vdd sg13_lv_pmos w=0.3u l=1u
xub4n b4n band4 vdd vdd sg13_lv_pmos w=0.3u l=1u

* ---- wire loads until the block is drawn ------------------------------------------------------------
cw_p tank_p vss 60f   ; tank node wiring
cw_n tank_n vss 60f
.ends vco
