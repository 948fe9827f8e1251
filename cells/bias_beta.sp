* bias_beta: beta-multiplier bias with start-up, cascode biases and the preset ladder (lo_synth, IHP SG13G2)
*
* Core: MN1 (w=2u l=1u, diode, the nbias reference of doc/interfaces.md) and MN2 (K = 4 of the same, rppd
* RS in its source) share a gate; MP1 and MP2 (w=4u l=1u, MP2 the pbias diode) force equal currents.
*   I_unit = 2 / (un Cox (W/L)1 RS^2) (1 - 1/sqrt(K))^2   (strong inversion)
* with K = 4 this is 1 / (2 un Cox (W/L)1 RS^2); RS set by simulation for 20 uA at tt. un falls with
* temperature and RS has tc1 = 170 ppm/K, so I_unit rises toward hot; wcs rppd (+10 %) at ss_hot and bcs
* (-10 %) at ff_cold act against it (benches/bias.sp prints the three corners).
*
* Start-up: MS1 (long PMOS, always on, about 1 uA) pulls x high while nbias is low; MS3 then draws current
* from pbias into nbias, which starts the core; once nbias rises MS2 pulls x down and MS3 turns off.
* en low: MD1 pulls nbias to vss, MD2 pulls pbias to vdd, MD3 holds x low (no start-up current).
*
* Cascode biases (each one more I_unit branch):
*   ncas = VGS(MN3, w=2u l=1u at I_unit) + I_unit RCN: an nbias-density cascode keeps its lower device at
*          about I_unit RCN less the cascode's body effect: 0.21 to 0.28 V over the corners (benches/bias.sp).
*   pcas = vdd - |VGS(MP4, w=4u l=1u at I_unit)| - I_unit RCP, likewise for PMOS.
* Ladder (DR3, DR4): vmid from an rppd divider of vdd (RD1 = RD2), free of I_unit, at vdd/2, the pump
* window's centre ((0.30 + vdd - 0.29) / 2). An I_unit source (MP5) into vhi and an I_unit sink (MN5) out of
* vlo, with R_ladder = RL1 + RL2 of the filter's R1 rppd (w=1u) between them, tapped at vmid:
*   vhi - vlo = I_unit R_ladder,  vhi - vmid = vmid - vlo = I_unit R_ladder / 2.
* The source and sink cancel at vmid; their mismatch lands on RD1 || RD2 (10 kOhm): 1 uA moves vmid 10 mV.
* R_ladder = 18.0 kOhm: vhi - vlo = 0.36 V at tt, inside the window with margin at every corner.
* Scaled by k = 10 for the filter's preset (C1, 80 pF, ties to these nodes through lpf's switches): k I_unit
* through R_ladder / k (ten parallel copies of the same w=1u rppd, so vhi - vlo = I_unit R_ladder and the ratio
* with R1 hold, ends included), the divider ten copies too (RD / 10). Source resistance into C1's node, ladder
* and switches, 1.1 to 2.0 kOhm over the corners and presets (the three presets' mean 1.46 kOhm at ff_cold,
* 1.67 at tt, 1.96 at ss_hot) against 14 to 19 kOhm at k = 1: tau 0.16 us at ss_hot, C1
* within 1 mV of a full vlo-to-vhi step in 1.2 us (the first cut's 9 us); r_preset as benches/lib/model_preset.sp
* reads it (1 uA into C1's node).
* Source and sink mismatch now lands k times larger on a k times lower Thevenin: vmid moves as before.
*
* Devices: 18 MOSFETs, 7 rppd (three with m = 10), 2 cap_cmim. Core 2 I_unit, cascodes 2 I_unit, ladder
* 10 I_unit, divider about 300 uA: 0.58 mA at tt (benches/bias.sp: bias_power_mw 0.70; 0.61 at ss_hot, 0.79
* at ff_cold; 0.13 mA at k = 1). The ladder and divider run always: bias_beta has no preset input to switch
* them off while the filter is released.

.subckt bias_beta vdd vss en nbias pbias ncas pcas vlo vmid vhi

* ---- beta-multiplier core ----
xmn1 nbias nbias vss vss sg13_lv_nmos w=2u l=1u         $ the nbias diode of the interface: w=2u l=1u at I_unit
xmn2 pbias nbias ns vss sg13_lv_nmos w=2u l=1u m=4         $ K = 4: VGS difference across RS
xrs ns vss vss rppd w=1u l=23u                          $ RS about 6.0 kOhm: sets I_unit = 20 uA at tt
xmp1 nbias pbias vdd vdd sg13_lv_pmos w=4u l=1u         $ mirrors MP2 into MN1
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u         $ the pbias diode of the interface: w=4u l=1u at I_unit
xcn nbias vss cap_cmim w=20u l=20u                      $ 0.6 pF: holds nbias against the blocks' switching
xcp pbias vdd cap_cmim w=20u l=20u                      $ 0.6 pF: likewise pbias, returned to vdd

* ---- start-up and enable ----
xms1 x vss vdd vdd sg13_lv_pmos w=0.3u l=10u            $ long and narrow: about 1 uA, always on
xms2 x nbias vss vss sg13_lv_nmos w=1u l=1u             $ sinks several uA once nbias is up: x goes low
xms3 pbias x nbias vss sg13_lv_nmos w=1u l=0.5u         $ injects start-up current, off when x is low
xmi1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u         $ enable inverter, static: minimum size
xmi2 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmd1 nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u      $ en low: nbias to vss
xmd2 pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ en low: pbias to vdd
xmd3 x enb vss vss sg13_lv_nmos w=0.5u l=0.13u          $ en low: no start-up current

* ---- ncas: I_unit through RCN onto an nbias diode ----
xmp3 ncas pbias vdd vdd sg13_lv_pmos w=4u l=1u          $ I_unit from pbias
xrcn ncas n3 vss rppd w=0.5u l=24u                      $ RCN about 12.5 kOhm: I_unit RCN about 0.25 V
xmn3 n3 n3 vss vss sg13_lv_nmos w=2u l=1u               $ nbias density: VGS equals the cascode's

* ---- pcas: I_unit through RCP below a pbias diode ----
xmp4 p4 p4 vdd vdd sg13_lv_pmos w=4u l=1u               $ pbias density: |VGS| equals the cascode's
xrcp p4 pcas vss rppd w=0.5u l=22u                      $ RCP about 11.5 kOhm
xmn4 pcas nbias vss vss sg13_lv_nmos w=2u l=1u          $ I_unit sink

* ---- preset ladder ----
xrd1 vdd vmid vss rppd w=0.5u l=38u m=10                $ RD1 = RD2 about 2 kOhm (10 x 20k): vmid = vdd/2, 300 uA
xrd2 vmid vss vss rppd w=0.5u l=38u m=10                $ Thevenin 1 kOhm at vmid
xmp5 vhi pbias vdd vdd sg13_lv_pmos w=4u l=1u m=10      $ 10 I_unit into vhi (VDS 0.37 V at ss_hot)
xrl1 vhi vmid vss rppd w=1u l=34.5u m=10                $ R_ladder / 2k = 0.9 kOhm: ten of the 9.0 kOhm, R1's rppd (w=1u)
xrl2 vmid vlo vss rppd w=1u l=34.5u m=10                $ R_ladder / 2k
xmn5 vlo nbias vss vss sg13_lv_nmos w=2u l=1u m=10      $ 10 I_unit out of vlo (VDS 0.38 V at ss_hot)

* wire loads: 2 fF per gate input on the digital net en
cw_en en vss 4f
.ends bias_beta
