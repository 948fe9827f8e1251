* cp: cascoded current-steering charge pump with a static replica (lo_synth, IHP SG13G2, 1.2 V)
*
* Icp = (20 + icp) x I_unit / 8: 50 uA at code 0, 100 uA at code 20, 367.5 uA at code 127 (DR3).
*
* Both sources run all the time. The down source is a binary NMOS DAC of nbias mirrors behind drain switches,
* under one cascode (ncas). The up source is one wide PMOS (gate vpg) under a cascode (pcas). Each side's steering
* pair sends its current to vo while that side pumps and to vdo otherwise. The hold gate (xtn, xtp) joins vo to
* vcp, and an always-on copy of it (xrn, xrp) joins vdo to the dummy node vdum, so the dummy currents see the
* same drops as the pumped ones (45 mV at 330 uA near vcp = 0.85 V).
*
* Matching: a static copy of each side's output path (source, cascode, switch held on, hold gate), each carrying
* its own current, meets the other at vrep. The replica amplifier compares vrep with vcpf (vcp through RF CF,
* 1 us, so it does not see the 144 MHz ripple on vcp) and sets vpg so that both copies carry the same current at
* vcp's voltage. Nothing in this loop sees the detector's timing, so the pump's charge per period is its held
* curve at every phase error. The copies are full size: the currents match as far as identical devices at
* identical voltages do.
* Replica loop: vpg integrates on CC and the two up sources' gates (about 10 pF), and vrep reaches vcpf through
* RZ and CR, whose zero (about 2 MHz) sits below the crossover. Crossover 0.8 to 17 MHz over codes, corners and
* the window, phase margin at least 51 deg. The zero's resistor is on the vrep side, where only the copies'
* junctions load it; on the vpg side the two source gates (about 2 pF) would shunt it.
*
* Dummy node: the holder keeps vdum on vcp itself. At every switching the inner nodes (pd, pu, nd, nu) carry
* their charge between vdum's level and vcp's, about 21 uS x (vdum - vcp) at vmid and 80 uS at 0.80 V at ss_hot,
* and the dummy path's average imbalance equals the pump's average output current. So vdum must follow vcp within
* the PLL's band with a transconductance of several mS: the holder crosses over at 15 to 44 MHz with at least
* 54 deg of margin and gives 9 to 30 mS at 1 MHz. CD takes each period's dummy charge (vdum swings 10 mV at
* code 20 and 35 mV at code 127). The holder sources several hundred uA but sinks only 60 uA (xhs). Beyond that
* vdum rises until the up dummy current collapses, and it comes back within 0.5 us once the pulses balance.
*
* Amplifiers: complementary inputs (an NMOS pair for vcp above about 0.5 V, a PMOS pair below), each pair's tail
* an rppd, so that the NMOS tail current rises with the common mode while the PMOS one falls and no tail
* transistors are needed. At ss_hot and code 127 vpg sits only 0.11 V above the NMOS pair's tail node, so in the
* replica amplifier both pairs fold into mirrors and vpg is driven by xa4 and xa9 alone. Its NMOS mirrors are
* long and narrow, because in weak inversion a mirror whose drain sits 0.5 V above its diode carries 40 % more
* current (DIBL), 13 mV of offset.
*
* Hold: hold opens the hold gate and joins vo to vdum instead (xhd), so both currents run on into vdum whatever
* up and dn do, and the open gate sees vo = vdum = vcp within the holder's offset (DR9). The gate is static while the loop runs and adds 10 to 20 mV of drop at 367 uA.
* Switch drives: the steering switches take the detector's outputs directly (up, upb, dn, dnb: one switch gate
* each, about 15 fF).
* Devices: 82 MOSFETs (DAC 15, cascodes, source and steering 7, hold and its copy 6, replica amplifier 12, static
* replica 24 and its cascode biases 6, holder 12), 10 rppd, 5 cap_cmim (48.8 pF; a PCell holds at most 8 pF, a
* 58u square is 5 pF).
* Supply at tt, vmid: 0.43 mA at code 20, 0.90 mA at code 127 (pump and replica each carry Icp; the copies'
* cascode biases 8 I_unit).

.subckt cp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd vss vcp

* ---- down current DAC: nbias mirrors, l=1u, drain switches ----
xmb  nd nbias vss vss sg13_lv_nmos w=2.5u l=1u m=2      $ base 20 LSB = 2.5 I_unit, always on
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
xsn2 vdo dnb nu vss sg13_lv_nmos w=8u l=0.13u           $ its complement to the dummy path

* ---- up source, cascode and steering ----
xps  pd vpg vdd vdd sg13_lv_pmos w=4u l=0.5u m=40       $ wide: at ss_hot, vcp = 0.85 V leaves 0.29 V for the whole
*                                                         up path (m=24 read 11 % low at 367 uA)
xpc  pu pcas pd vdd sg13_lv_pmos w=4u l=0.5u m=32       $ pcas cascode, nearly as wide
xsp1 vo upb pu vdd sg13_lv_pmos w=16u l=0.13u           $ up switch to the output (gate: the detector's upb)
xsp2 vdo up pu vdd sg13_lv_pmos w=16u l=0.13u           $ its complement to the dummy path

* ---- hold: vo to vcp through a transmission gate, or to vdum ----
xtn  vcp holdb vo vss sg13_lv_nmos w=8u l=0.13u m=4     $ NMOS half, carries the down current near vcp = 0.30 V:
*                                                         32u for about 10 mV at 367 uA
xtp  vcp hold vo vdd sg13_lv_pmos w=16u l=0.13u m=4     $ PMOS half, carries the up current near vcp = 0.85 V:
*                                                         64u for about 25 mV at 330 uA
xrn  vdum vdd vdo vss sg13_lv_nmos w=8u l=0.13u m=4     $ the gate's always-on copy in the dummy path
xrp  vdum vss vdo vdd sg13_lv_pmos w=16u l=0.13u m=4
xhd  vdum hold vo vss sg13_lv_nmos w=8u l=0.13u         $ in hold, vo joins vdum
xhi  holdb hold vss vss sg13_lv_nmos w=1u l=0.13u       $ holdb: NMOS against an rppd pull-up (a static control;
xrh  vdd holdb vss rppd w=0.5u l=230u                   $ 120 kOhm, 10 uA only while hold is high)

* ---- static replica, up side: source, cascode, switch held on, hold gate ----
xqps rpd vpg vdd vdd sg13_lv_pmos w=4u l=0.5u m=40      $ all full copies of the up path
xqpc rpu qpcas rpd vdd sg13_lv_pmos w=4u l=0.5u m=32
xqsp vou vss rpu vdd sg13_lv_pmos w=16u l=0.13u
xqun vrep vdd vou vss sg13_lv_nmos w=8u l=0.13u m=4     $ its own hold gate copy: it carries the up current
xqup vrep vss vou vdd sg13_lv_pmos w=16u l=0.13u m=4    $ alone, as xtn/xtp do while up pumps

* ---- static replica, down side: the whole DAC on the same icp nets, cascode, switch, hold gate ----
xqmb rnd nbias vss vss sg13_lv_nmos w=2.5u l=1u m=2
xqm0 rd0 nbias vss vss sg13_lv_nmos w=0.25u l=1u
xqs0 rnd icp0 rd0 vss sg13_lv_nmos w=0.3u l=0.13u
xqm1 rd1 nbias vss vss sg13_lv_nmos w=0.5u l=1u
xqs1 rnd icp1 rd1 vss sg13_lv_nmos w=0.5u l=0.13u
xqm2 rd2 nbias vss vss sg13_lv_nmos w=1u l=1u
xqs2 rnd icp2 rd2 vss sg13_lv_nmos w=1u l=0.13u
xqm3 rd3 nbias vss vss sg13_lv_nmos w=2u l=1u
xqs3 rnd icp3 rd3 vss sg13_lv_nmos w=2u l=0.13u
xqm4 rd4 nbias vss vss sg13_lv_nmos w=2u l=1u m=2
xqs4 rnd icp4 rd4 vss sg13_lv_nmos w=2u l=0.13u m=2
xqm5 rd5 nbias vss vss sg13_lv_nmos w=2u l=1u m=4
xqs5 rnd icp5 rd5 vss sg13_lv_nmos w=2u l=0.13u m=4
xqm6 rd6 nbias vss vss sg13_lv_nmos w=2u l=1u m=8
xqs6 rnd icp6 rd6 vss sg13_lv_nmos w=2u l=0.13u m=8
xqnc rnu qncas rnd vss sg13_lv_nmos w=2u l=0.5u m=16
xqsn vod vdd rnu vss sg13_lv_nmos w=8u l=0.13u
xqdn vrep vdd vod vss sg13_lv_nmos w=8u l=0.13u m=4
xqdp vrep vss vod vdd sg13_lv_pmos w=16u l=0.13u m=4

* ---- the copies' cascode biases: bias_beta's ncas and pcas generators again, at 4 I_unit ----
* The copies' cascodes take their gates from these lines, at a quarter of bias_beta's impedance, so that their
* gate capacitance stays off ncas and pcas, whose recovery from each switching's kick sets a short pulse's charge.
xlp1 qncas pbias vdd vdd sg13_lv_pmos w=4u l=1u m=4     $ 4 I_unit from pbias
xlr1 qncas qn3 vss rppd w=0.5u l=5.8u                   $ RCN / 4 (its heads included)
xln1 qn3 qn3 vss vss sg13_lv_nmos w=2u l=1u m=4         $ nbias density: VGS equals the cascode's
xlp2 qp4 qp4 vdd vdd sg13_lv_pmos w=4u l=1u m=4         $ pbias density: |VGS| equals the cascode's
xlr2 qp4 qpcas vss rppd w=0.5u l=5.3u                   $ RCP / 4
xln2 qpcas nbias vss vss sg13_lv_nmos w=2u l=1u m=4     $ 4 I_unit sink

* ---- replica amplifier: vpg follows vrep - vcpf ----
xa1  a1 vrep ta vss sg13_lv_nmos w=2u l=0.5u            $ NMOS pair, weak inversion: works for vcp above about 0.5 V
xa2  a2 vcpf ta vss sg13_lv_nmos w=2u l=0.5u
xrta ta vss vss rppd w=0.5u l=288u                      $ tail 150 kOhm: 0 at vcp 0.30 V, about 3 uA at 0.85 V
xa5  a2 a2 vdd vdd sg13_lv_pmos w=1u l=1u               $ fold: xa2's current reaches vpg through a6's mirror
xa12 a6 a2 vdd vdd sg13_lv_pmos w=1u l=1u
xa3  a1 a1 vdd vdd sg13_lv_pmos w=1u l=1u               $ a1 and a2 sit one |VGS| below vdd, above the pair's
xa4  vpg a1 vdd vdd sg13_lv_pmos w=1u l=1u              $ tail up to vcp = 0.85 V
xa6  a6 vrep tb vdd sg13_lv_pmos w=1u l=0.5u            $ PMOS pair: works for vcp below about 0.6 V; narrow, so its
xa7  a7 vcpf tb vdd sg13_lv_pmos w=1u l=0.5u            $ VSG lifts tb above vcp at 0.30 V
xrtb vdd tb vss rppd w=0.5u l=288u                      $ tail 150 kOhm: about 2.5 uA at vcp 0.30 V, 0 at 0.85 V
xa8  a6 a6 vss vss sg13_lv_nmos w=0.5u l=2u             $ long and narrow against DIBL (see the notes), and small
xa9  vpg a6 vss vss sg13_lv_nmos w=0.5u l=2u            $ for the mirror poles
xa10 a7 a7 vss vss sg13_lv_nmos w=0.5u l=2u             $ the PMOS pair's other drain, into a1's mirror
xa11 a1 a7 vss vss sg13_lv_nmos w=0.5u l=2u

* ---- replica loop ----
xrf  vcp vcpf vss rppd w=0.5u l=200u                    $ RF about 100 kOhm: the amplifiers read vcp's average
xcf  vcpf vdd cap_cmim w=58u l=58u m=2                  $ CF 10 pF: 160 kHz
xcc  vpg vdd cap_cmim w=71u l=71u                       $ CC 7.5 pF to vdd (vpg is referred to the PMOS source):
*                                                         with 5 pF the margin at ff_cold, code 127 was 45 deg
xrz  vrep vz vss rppd w=0.5u l=14.5u                    $ RZ about 7.5 kOhm: the zero
xcr  vz vcpf cap_cmim w=58u l=58u m=2                   $ CR 10 pF across the amplifier's inputs: vrep follows vcpf's
*                                                         moves with no current from the copies

* ---- holder: vdum follows vcp ----
xh1  ha1 vdum hta vss sg13_lv_nmos w=5u l=0.5u          $ the complementary amplifier again, wider pairs and 25 kOhm
xh2  hg vcp hta vss sg13_lv_nmos w=5u l=0.5u            $ tails (10 to 20 uA) for the gain at 1 MHz
xhta hta vss vss rppd w=0.5u l=48u
xh3  ha1 ha1 vdd vdd sg13_lv_pmos w=12u l=0.5u          $ wide: ha1 sits at hg's level, which cancels the offset of
xh4  hg ha1 vdd vdd sg13_lv_pmos w=12u l=0.5u           $ the NMOS mirrors' unequal drains (5 mV with 4u)
xh6  ha6 vdum htb vdd sg13_lv_pmos w=3u l=0.5u
xh7  ha7 vcp htb vdd sg13_lv_pmos w=3u l=0.5u
xhtb vdd htb vss rppd w=0.5u l=48u
xh8  ha6 ha6 vss vss sg13_lv_nmos w=3u l=1u
xh9  hg ha6 vss vss sg13_lv_nmos w=3u l=1u
xh10 ha7 ha7 vss vss sg13_lv_nmos w=3u l=1u
xh11 ha1 ha7 vss vss sg13_lv_nmos w=3u l=1u
xho  vdum hg vdd vdd sg13_lv_pmos w=16u l=0.13u m=3     $ output: short for little gate load on hg, wide so that hg
*                                                         stays 0.19 V above the NMOS pair's tail at ss_hot, 0.85 V
xhs  vdum nbias vss vss sg13_lv_nmos w=2u l=1u m=3      $ sink 3 I_unit (60 uA): the holder's range the other way
xrzh hg hz vss rppd w=0.5u l=46u                        $ PI zero at hg: 24 kOhm, 0.86 pF (about 8 MHz)
xczh hz vdd cap_cmim w=24u l=24u
xcd  vdum vss cap_cmim w=58u l=58u m=4                  $ CD 20 pF: each period's dummy charge

.ends cp
