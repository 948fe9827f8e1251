* cp: cascoded current-steering charge pump with a replica amplifier (lo_synth, IHP SG13G2, 1.2 V)
*
* Icp = (20 + icp) x I_unit / 8: 50 uA at code 0, 100 uA at code 20, 367.5 uA at code 127 (DR3).
*
* Down side: a binary NMOS DAC of nbias mirrors (l=1u; I_unit per w=2u as the interface defines it; the
* three low bits narrower), each bit behind a drain switch gated by its icp bit (its drop eats headroom,
* not VGS, so the weights hold); one cascode (ncas) above the DAC; a steering pair sends the current to
* vcp (dn) or to vdum.
* Up side: one PMOS source whose gate vpg the amplifier sets, a cascode (pcas), a steering pair to vcp
* (up) or vdum.
*
* Replica: both sources always run; whenever a side is not pumping, its current goes to vdum, a node
* held at vcp's voltage. The dummy path is the replica of the output path (same devices, same voltages).
* The amplifier compares vdum with vcp and drives vpg; vdum integrates the dummy path's charge on CD, so
* in steady state that charge is zero: I_up (T - t_up) = I_dn (T - t_dn). In lock the loop makes the
* output charge zero too, I_up t_up = I_dn t_dn; together I_up = I_dn and t_up = t_dn, whatever the
* drivers' skew. The amplifier's offset moves vdum from vcp by millivolts, which the cascodes turn into a
* small current error.
* In the loop vcp jumps about 0.2 V with each one-sided pulse (Icp tau2 on C2); read directly, the
* amplifier's fast path (gm_a RZ, about 1.2) would swing vpg by as much and unbalance the pump, so the
* amplifier compares vdum with vcpf, vcp through an RC of 100 ns (outside the replica loop: no pole in it).
* Amplifier: complementary input (an NMOS pair for vcp above about 0.5 V, a PMOS pair below, outputs tied)
* so it works over 0.30 to 0.85 V at ss_hot; tails I_unit / 4 each (gm about 75 uS a pair).
* Loop: vdum integrates on CD, the amplifier's output sees RZ + CC (a PI zero):
*   crossover wu = gm_a RZ gm_p / CD: 150 uS x 7.8 kOhm x 1 mS / 20 pF = 6e7 rad/s (9 MHz) at code 20,
*   zero 1 / (RZ CC) = 2.6e7 rad/s, below the crossover; the 144 MHz doublet is averaged.
*   CD = 20 pF keeps vdum's dip (I x tau2 / CD, 10 mV at 100 uA) small: the dip's offset of the dummy
*   path from vcp is what the finite output resistance turns into mismatch.
* hold: NOR(upb, hold) and NOR(dnb, hold) make the switch drives, so hold steers both currents to vdum:
* both output switches open with vdum = vcp across them, so their leakage is tiny (DR9).
*
* Devices: 45 MOSFETs (DAC 16, cascode and steering 7, logic 12, amplifier 10), 2 rppd, 3 cap_cmim.
* Power at tt, code 20: 100 uA pump + 10 uA amplifier, about 0.13 mW (budget 0.6 mW).

.subckt cp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd vss vcp

* ---- down current DAC: nbias mirrors, l=1u, drain switches ----
xmb  nd nbias vss vss sg13_lv_nmos w=2u l=1u m=2        $ base 20 LSB = 2.5 I_unit, always on: 2 x I_unit (the
xmbh nd nbias vss vss sg13_lv_nmos w=1u l=1u            $ interface's w=2u device) + I_unit / 2
xm0  d0 nbias vss vss sg13_lv_nmos w=0.25u l=1u         $ 1 LSB = I_unit / 8 = 2.5 uA (narrow: a few % low, steps stay under 5 %)
xs0  nd icp0 d0 vss sg13_lv_nmos w=0.3u l=0.13u         $ drain switch: its drop eats headroom, not VGS
xm1  d1 nbias vss vss sg13_lv_nmos w=0.5u l=1u          $ 2 LSB
xs1  nd icp1 d1 vss sg13_lv_nmos w=0.5u l=0.13u
xm2  d2 nbias vss vss sg13_lv_nmos w=1u l=1u            $ 4 LSB
xs2  nd icp2 d2 vss sg13_lv_nmos w=1u l=0.13u
xm3  d3 nbias vss vss sg13_lv_nmos w=2u l=1u            $ 8 LSB = I_unit: the interface's device
xs3  nd icp3 d3 vss sg13_lv_nmos w=2u l=0.13u
xm4  d4 nbias vss vss sg13_lv_nmos w=2u l=1u m=2        $ 16 LSB
xs4  nd icp4 d4 vss sg13_lv_nmos w=2u l=0.13u m=2
xm5  d5 nbias vss vss sg13_lv_nmos w=2u l=1u m=4        $ 32 LSB
xs5  nd icp5 d5 vss sg13_lv_nmos w=2u l=0.13u m=4
xm6  d6 nbias vss vss sg13_lv_nmos w=2u l=1u m=8        $ 64 LSB
xs6  nd icp6 d6 vss sg13_lv_nmos w=2u l=0.13u m=8

* ---- down cascode and steering ----
xnc  nu ncas nd vss sg13_lv_nmos w=2u l=0.5u m=16       $ ncas cascode sized for up to 18 I_unit
xsn1 vcp dn_e nu vss sg13_lv_nmos w=8u l=0.13u          $ down switch to the filter
xsn2 vdum dn_eb nu vss sg13_lv_nmos w=8u l=0.13u        $ its complement to the replica node

* ---- up source, cascode and steering ----
xps  pd vpg vdd vdd sg13_lv_pmos w=4u l=0.5u m=24       $ wide: 0.2 V of headroom at 367 uA; gate set by the amplifier
xpc  pu pcas pd vdd sg13_lv_pmos w=4u l=0.5u m=16       $ pcas cascode, same width
xsp1 vcp up_eb pu vdd sg13_lv_pmos w=16u l=0.13u         $ up switch to the filter
xsp2 vdum up_e pu vdd sg13_lv_pmos w=16u l=0.13u         $ its complement to the replica node

* ---- switch drives: up_e = up and not hold, dn_e = dn and not hold ----
xl1  l1 upb vdd vdd sg13_lv_pmos w=1u l=0.13u           $ NOR(upb, hold): 2-stack PMOS at 2x
xl2  up_e hold l1 vdd sg13_lv_pmos w=1u l=0.13u
xl3  up_e upb vss vss sg13_lv_nmos w=0.5u l=0.13u
xl4  up_e hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xl5  up_eb up_e vdd vdd sg13_lv_pmos w=1u l=0.13u       $ drives the 8u up switch
xl6  up_eb up_e vss vss sg13_lv_nmos w=0.5u l=0.13u
xl7  l7 dnb vdd vdd sg13_lv_pmos w=1u l=0.13u           $ NOR(dnb, hold)
xl8  dn_e hold l7 vdd sg13_lv_pmos w=1u l=0.13u
xl9  dn_e dnb vss vss sg13_lv_nmos w=0.5u l=0.13u
xl10 dn_e hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xl11 dn_eb dn_e vdd vdd sg13_lv_pmos w=1u l=0.13u
xl12 dn_eb dn_e vss vss sg13_lv_nmos w=0.5u l=0.13u

* ---- replica amplifier: vpg follows (vdum - vcp); complementary inputs ----
xa0  ta nbias vss vss sg13_lv_nmos w=0.5u l=1u          $ tail I_unit / 4 = 5 uA
xa1  a1 vdum ta vss sg13_lv_nmos w=2u l=0.5u            $ NMOS pair, weak inversion: works for vcp above about 0.5 V
xa2  vpg vcpf ta vss sg13_lv_nmos w=2u l=0.5u
xa3  a1 a1 vdd vdd sg13_lv_pmos w=1u l=2u               $ mirror load, long for gain
xa4  vpg a1 vdd vdd sg13_lv_pmos w=1u l=2u
xa5  tb pbias vdd vdd sg13_lv_pmos w=1u l=1u            $ tail I_unit / 4 = 5 uA
xa6  a6 vdum tb vdd sg13_lv_pmos w=4u l=0.5u            $ PMOS pair: works for vcp below about 0.6 V
xa7  vpg vcpf tb vdd sg13_lv_pmos w=4u l=0.5u
xa8  a6 a6 vss vss sg13_lv_nmos w=0.5u l=2u             $ mirror load
xa9  vpg a6 vss vss sg13_lv_nmos w=0.5u l=2u

* ---- loop components ----
xrf  vcp vcpf vss rppd w=0.5u l=100u                    $ RF about 51 kOhm: the amplifier reads vcp's average
xcf  vcpf vdd cap_cmim w=36u l=36u                      $ CF 2 pF: 1.6 MHz; vcp's per-cycle doublet (0.2 V on C2) is cut 90x
xrz  vpg vz vss rppd w=0.5u l=15u                       $ RZ about 8 kOhm: the PI zero's resistor
xcc  vz vdd cap_cmim w=58u l=58u                        $ CC 5 pF to vdd (vpg is referred to the PMOS source)
xcd  vdum vdd cap_cmim w=115u l=115u                    $ CD 20 pF to vdd like the filter: vdum dips 10 mV per 100 uA x 2 ns

* wire loads: 2 fF per gate input on the digital nets
cw_up up vss 2f
cw_upb upb vss 4f
cw_dn dn vss 2f
cw_dnb dnb vss 4f
cw_hold hold vss 8f
cw_i6 icp6 vss 2f
cw_i5 icp5 vss 2f
cw_i4 icp4 vss 2f
cw_i3 icp3 vss 2f
cw_i2 icp2 vss 2f
cw_i1 icp1 vss 2f
cw_i0 icp0 vss 2f
.ends cp
