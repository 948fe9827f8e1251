* bias_beta: beta-multiplier bias with start-up, cascode biases and the preset ladder (lo_synth, IHP SG13G2)
*
* Core: MN1 (w=2u l=1u, diode, the nbias reference of docs/interfaces.md) and MN2 (K = 4 of the same, rppd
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
*
* Devices: 18 MOSFETs, 7 rppd, 2 cap_cmim. Budget 0.3 mW: core 2 I_unit, cascodes 2 I_unit, ladder I_unit,
* divider about 30 uA.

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
xrd1 vdd vmid vss rppd w=0.5u l=38u                     $ RD1 = RD2 about 20 kOhm: vmid = vdd/2, 30 uA
xrd2 vmid vss vss rppd w=0.5u l=38u
xmp5 vhi pbias vdd vdd sg13_lv_pmos w=4u l=1u           $ I_unit into vhi
xrl1 vhi vmid vss rppd w=1u l=34.5u                     $ R_ladder / 2 = 9.0 kOhm, the filter's R1 rppd (w=1u)
xrl2 vmid vlo vss rppd w=1u l=34.5u                     $ R_ladder / 2
xmn5 vlo nbias vss vss sg13_lv_nmos w=2u l=1u           $ I_unit out of vlo

* wire loads: 2 fF per gate input on the digital net en
cw_en en vss 4f
.ends bias_beta
