* cp: cascoded current-steering charge pump with a replica amplifier (lo_synth, IHP SG13G2, 1.2 V)
*
* Icp = (20 + icp) x I_unit / 8: 50 uA at code 0, 100 uA at code 20, 367.5 uA at code 127 (DR3).
*
* Down side: a binary NMOS DAC of nbias mirrors (l=1u; I_unit per w=2u as the interface defines it; the
* three low bits narrower), each bit behind a drain switch gated by its icp bit (its drop eats headroom,
* not VGS, so the weights hold); one cascode (ncas) above the DAC; a steering pair sends the current to
* the output vo (dn), which the hold gate joins to vcp, or to vdum.
* Up side: one PMOS source whose gate vpg the amplifier sets, a cascode (pcas), a steering pair to vo
* (up) or vdum.
*
* Replica: both sources always run; whenever a side is not pumping, its current goes to vdum, a node
* held at vcp's voltage. The dummy path is the replica of the output path (same devices, same voltages):
* the replica switches meet at vdo, which an always-on copy of the hold gate (xrn, xrp) joins to vdum, so
* the dummy currents see the same drop as the pump's (45 mV at 330 uA near vcp = 0.85 V with the gate's
* PMOS half at 32u; at ss_hot the up path has 0.29 V in all, and without the copy that drop alone read
* -7.2 % at code 127).
* The amplifier compares vdum with vcp and drives vpg; vdum integrates the dummy path's charge on CD, so
* in steady state that charge is zero: I_up (T - t_up) = I_dn (T - t_dn). In lock the loop makes the
* output charge zero too, I_up t_up = I_dn t_dn; together I_up = I_dn and t_up = t_dn, whatever the
* drivers' skew. The amplifier's offset moves vdum from vcp by millivolts, which the cascodes turn into a
* small current error: its gain need not be high, only its sign and range right.
* In the loop vcp jumps about 0.2 V with each one-sided pulse (Icp tau2 on C2); read directly, the
* amplifier's fast path (gm_a RZ, about 1.2) would swing vpg by as much and unbalance the pump, so the
* amplifier compares vdum with vcpf, vcp through an RC of 1 us (outside the replica loop: no pole in it).
* Amplifier: complementary input (an NMOS pair for vcp above about 0.5 V, a PMOS pair below) so it works
* over 0.30 to 0.85 V at ss_hot. Each pair's tail is an rppd, not a current source: the
* NMOS pair's tail current rises with the input's common mode while the PMOS pair's falls, so their sum
* (about 10 uA) stays nearly flat over the window, and the two tail transistors are saved. The mirror
* loads are wide (VGS near threshold): with the first cut's narrow, long loads the input pair sat in
* triode at the window's ends, and with vdum at a rail the amplifier latched with its output reversed.
* vpg's range: at low vcp only the PMOS pair drives, and at code 0 the wide up source needs vpg near
* vdd - 0.35 V, above the pair's tail node tb. The PMOS pair therefore works into its own NMOS diodes
* (a6, a7), and a7's copy (xa11) adds to a1, so the output vpg is driven by the PMOS mirror from vdd in
* both halves. With the pair's drain on vpg (the first cut) its output device sat in triode at code 0 and
* vdum stood 47 to 84 mV above vcp at vcp = 0.30 V (2.6 / 3.0 % at tt / ss_hot).
* Loop: vdum integrates on CD, the amplifier's output sees RZ + CC (a PI zero):
*   crossover wu = gm_a RZ gm_p / CD: 150 uS x 7.8 kOhm x 1 mS / 20 pF = 6e7 rad/s (9 MHz) at code 20,
*   zero 1 / (RZ CC) = 2.6e7 rad/s, below the crossover; the 144 MHz doublet is averaged.
*   Each one-sided interval puts about 2 ns of the other side's current into vdum, and that charge lands on
*   CD in series with CF. With CF at 2 pF vdum swung 0.48 to 0.13 V at code 127 (vcp 0.30 V, ff_cold), the
*   down side's dummy current fell in triode near the bottom of the swing, and the pump read 289 against
*   307 uA (-5.9 %). CF is now 10 pF and RF 100 kOhm (the same 1 MHz loop: RF in series with CF loads vcp
*   less than before at the crossover, and RF CF = 1 us settles a preset step within 0.3 mV in 5 us), and
*   vdum swings about 60 mV at code 127.
*   CD sits between vdum and vcpf, not vdd: with CD to vdd, vdum could follow a move of vcp only by a
*   dummy charge CD dv, which the amplifier got by raising the up current, and the output path took
*   t_up / (T - t_up) of that too: a negative capacitance of about 10 pF on vcp (through RF CF) that made
*   the loop ring without lock. Across the inputs, CD carries vcpf's moves to vdum by itself. The dummy
*   path's per-cycle charge then lands on CF (0.1 V at 100 uA, averaged to nothing by RF into vcp).
* Switch drives: the steering switches take the detector's outputs directly (up, upb, dn, dnb: one
* switch gate each, about 15 fF, on the kit flops' Q and QN), no gates of the pump's own.
* hold: the two output switches meet at vo, which a transmission gate (xtn, xtp) joins to vcp; hold opens
* it and joins vo to vdum instead (xhd), so both currents run on into vdum whatever up and dn do, the
* replica stays balanced, and the open gate sees vo = vdum = vcp (its leakage is picoamps) (DR9). The gate
* is static while the loop runs (no charge injected) and adds 10 to 20 mV of drop at 367 uA.
* Devices: 38 MOSFETs (DAC 15, cascodes, source and steering 7, hold and its replica 6, amplifier 10),
* 5 rppd, 3 cap_cmim of 58u units (the PCell holds at most 8 pF).
* Merged against the first cut (45): the DAC's 2 I_unit and I_unit / 2 base devices, in parallel between
* nd and vss with one gate, are one instance (w=2.5u m=2); the 12 gates of the drive logic became the
* transmission gate, the hold switch and one inverter device with an rppd load; the amplifier's two tail
* sources became rppd.
* Power at tt, code 20: 100 uA pump + about 10 uA amplifier, about 0.13 mW; 0.42 mW at code 127, ff_cold
* (budget 0.6 mW).

.subckt cp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd vss vcp

* ---- down current DAC: nbias mirrors, l=1u, drain switches ----
xmb  nd nbias vss vss sg13_lv_nmos w=2.5u l=1u m=2      $ base 20 LSB = 2.5 I_unit, always on: the first cut's
*                                                         2 x (w=2u) + (w=1u) in parallel, merged as 2 x 2.5u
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
xsn1 vo dn nu vss sg13_lv_nmos w=8u l=0.13u             $ down switch to the output (gate: the detector's dn)
xsn2 vdo dnb nu vss sg13_lv_nmos w=8u l=0.13u           $ its complement to the replica path

* ---- up source, cascode and steering ----
xps  pd vpg vdd vdd sg13_lv_pmos w=4u l=0.5u m=40       $ wide: at ss_hot, vcp = 0.85 V leaves 0.29 V for the whole up
*                                                         path; m=24 with m=16 below gave 11 % low at 367 uA (see notes)
xpc  pu pcas pd vdd sg13_lv_pmos w=4u l=0.5u m=32       $ pcas cascode, nearly as wide
xsp1 vo upb pu vdd sg13_lv_pmos w=16u l=0.13u           $ up switch to the output (gate: the detector's upb)
xsp2 vdo up pu vdd sg13_lv_pmos w=16u l=0.13u           $ its complement to the replica path

* ---- hold: vo to vcp through a transmission gate, or to vdum ----
xtn  vcp holdb vo vss sg13_lv_nmos w=8u l=0.13u m=4     $ NMOS half, carries the down current near vcp = 0.30 V:
*                                                         32u for about 10 mV at 367 uA
xtp  vcp hold vo vdd sg13_lv_pmos w=16u l=0.13u m=4     $ PMOS half, carries the up current near vcp = 0.85 V:
*                                                         64u for about 25 mV at 330 uA
xrn  vdum vdd vdo vss sg13_lv_nmos w=8u l=0.13u m=4      $ the gate's always-on copy in the replica path
xrp  vdum vss vdo vdd sg13_lv_pmos w=16u l=0.13u m=4
xhd  vdum hold vo vss sg13_lv_nmos w=8u l=0.13u         $ in hold, vo joins vdum: both currents run on into the
*                                                         replica node, which stays balanced
xhi  holdb hold vss vss sg13_lv_nmos w=1u l=0.13u       $ holdb: NMOS against an rppd pull-up (a static control;
xrh  vdd holdb vss rppd w=0.5u l=230u                   $ 120 kOhm, 10 uA only while hold is high)

* ---- replica amplifier: vpg follows (vdum - vcp); complementary inputs, rppd tails, one output mirror ----
xa1  a1 vdum ta vss sg13_lv_nmos w=2u l=0.5u            $ NMOS pair, weak inversion: works for vcp above about 0.5 V
xa2  vpg vcpf ta vss sg13_lv_nmos w=2u l=0.5u
xrta ta vss vss rppd w=0.5u l=96u                       $ tail about 50 kOhm: 0 at vcp 0.30 V, about 10 uA at 0.85 V
xa3  a1 a1 vdd vdd sg13_lv_pmos w=8u l=1u               $ mirror load, wide: a1 stays within |VGS| (about 0.45 V) of vdd,
xa4  vpg a1 vdd vdd sg13_lv_pmos w=8u l=1u              $ so the pair's drains stay above its source up to vcp = 0.85 V
xa6  a6 vdum tb vdd sg13_lv_pmos w=1u l=0.5u            $ PMOS pair: works for vcp below about 0.6 V; narrow, so its
xa7  a7 vcpf tb vdd sg13_lv_pmos w=1u l=0.5u            $ VSG lifts tb above vcp at 0.30 V
xrtb vdd tb vss rppd w=0.5u l=96u                       $ tail about 50 kOhm: about 10 uA at vcp 0.30 V, 0 at 0.85 V
xa8  a6 a6 vss vss sg13_lv_nmos w=4u l=1u               $ mirror load, wide for the same reason at vcp = 0.30 V
xa9  vpg a6 vss vss sg13_lv_nmos w=4u l=1u
xa10 a7 a7 vss vss sg13_lv_nmos w=4u l=1u               $ the PMOS pair's other drain, folded into the PMOS
xa11 a1 a7 vss vss sg13_lv_nmos w=4u l=1u               $ mirror so that vpg can reach vdd - 0.2 V (see notes)

* ---- loop components ----
xrf  vcp vcpf vss rppd w=0.5u l=200u                    $ RF about 100 kOhm: the amplifier reads vcp's average
xcf  vcpf vdd cap_cmim w=58u l=58u m=2                  $ CF 10 pF: 160 kHz; it takes the dummy path's charge
xrz  vpg vz vss rppd w=0.5u l=15u                       $ RZ about 8 kOhm: the PI zero's resistor
xcc  vz vdd cap_cmim w=58u l=58u                        $ CC 5 pF to vdd (vpg is referred to the PMOS source)
xcd  vdum vcpf cap_cmim w=58u l=58u m=4                  $ CD 20 pF across the amplifier's inputs: vdum - vcpf is the dummy
*                                                         path's integrated charge alone (10 mV per 100 uA x 2 ns), and vdum
*                                                         follows vcpf with no dummy current (see the loop notes)

.ends cp
