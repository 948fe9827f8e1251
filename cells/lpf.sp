* lpf: third-order passive loop filter with preset switches (lo_synth, IHP SG13G2, 1.2 V)
*
* Topology: vcp -- C2 -- ref;  vcp -- R1 -- c1 -- C1 -- ref;  vcp -- R3 -- vctrl -- C3 -- ref.
* Every capacitor returns to ref, which the parent ties to vdd (DR4): vctrl then follows vdd ripple
* together with the tank's common mode.
*
* Loop (docs/interfaces.md): Icp = 100 uA, Kvco = 55 MHz/V at the oscillator, N = 20.42 (oscillator /
* reference), fc = 1 MHz. Open loop T(s) = Icp Kvco Z(s) H3(s) / (N s), with Z the impedance at vcp and
* H3 = 1 / (1 + s R3 (C3 + Cvar)); the 144 MHz sampling adds exp(-s Tref / 2).
*   R1 ~ 2 pi N fc / (Icp Kvco) = 23.3 kOhm (asymptote); exact, with the poles, for fc = 1 MHz:
*   zero  fz = 1 / (2 pi R1 C1)                      = fc / 6  = 167 kHz
*   pole  fp = (C1 + C2) / (2 pi R1 C1 C2)           = 7 fc    = 7 MHz
*   pole  f3 = 1 / (2 pi R3 (C3 + Cvar))             = 10 fc   = 10 MHz
* Cvar: the oscillator's varactors hang about 1.0 pF on vctrl (cells/vco.sp, small-signal AC at 1 to
* 10 MHz: 0.93 pF at 0.8 V to 1.3 pF at 0.4 V), so C3 + Cvar = 1.2 pF is designed for, with C3 = 0.2 pF
* of the filter's own.
* Solved numerically from these equations: R1 = 26.1 kOhm, C1 = 36.6 pF, C2 = 0.893 pF,
* R3 = 13.3 kOhm, C3 + Cvar = 1.2 pF: fc = 1.00 MHz, PM = 57.4 deg, 56.2 deg with the sampling delay;
* 59.4 deg at Cvar 0.7 pF, 54.2 deg at Cvar 1.2 pF.
* The zero and the pole sit at BW/6 and 7 BW rather than BW/4 and 4 BW: the third pole shares vcp with C2
* (C3 + Cvar is larger than C2), and at 4 and 4 only 48 deg would be left.
* BW goes as Icp R1 Kvco: the trim sets Icp per band (DR3). At code 20 +- the trim's range the margin
* holds; at Icp = 367.5 uA with the same Kvco the bandwidth would be 2.8 MHz (the trim never goes there
* at Kvco = 55 MHz/V).
* Reference spur (estimate): the skew's doublet +-Icp tau2 each cycle sees C2 + C3 + Cvar (about 530 Ohm
* at 144 MHz), R3 (C3 + Cvar) takes it down 14.4x more: about -60 dBc at 100 uA, tau2 2 ns.
*
* Presets (preset1 preset0): 00 released, 01 vlo, 10 vmid, 11 vhi. The selector ties C1's node c1 to the
* target; vcp follows through R1 and vctrl through R1 + R3 (no current flows in them while the pump holds:
* 10 nA of pump leakage is 0.3 mV on R1), so every capacitor of the filter sits at the target and nothing
* jumps at release. c1 settles through the ladder (about 19 kOhm) and two switches (a few kOhm): tau about
* 0.9 us, under 1 mV after 5 us; vcp and vctrl lag it by R1 (C2 + C3 + Cvar), about 60 ns.
* The pump is on hold during a preset (docs/interfaces.md). Each source reaches c1 only through devices
* with over 0.5 V of drive at ss_hot: vhi (about 0.77 V) through PMOS, vlo (about 0.4 V) through NMOS,
* vmid through an NMOS and a PMOS branch in parallel:
*   a  = preset1 ? vhi : vlo   (PMOS for vhi, NMOS for vlo, both gated by p1b)
*   c1 = a when preset0        (transmission gate)
*   c1 = vmid when preset1 and not preset0   (two 2-stacks in parallel)
* In 00 every path holds at least one device off.
*
* Ports: the interface's list plus vss (before the output): the switches and their decode need a ground
* and a bulk for the NMOS devices. ref doubles as the switches' supply; the parent ties it to vdd (DR4).
*
* Devices: 12 MOSFETs, 2 rppd, 3 cap_cmim. Against the first cut (22): the transmission gates that tied
* vcp and vctrl (4) went, since R1 and R3 carry no current in a preset; the decode's NOR and enable driver
* (6) went, since each source's path now decodes its own code.

.subckt lpf vcp preset1 preset0 vlo vmid vhi ref vss vctrl

* ---- filter ----
xr1 vcp c1 vss rppd w=1u l=101.3u                       $ R1 26.1 kOhm, w=1u like the bias ladder's R_ladder (DR3)
xc1 c1 ref cap_cmim w=156u l=156u                       $ C1 36.6 pF (at most 80 pF)
xc2 vcp ref cap_cmim w=24.35u l=24.35u                  $ C2 0.893 pF: pole at 7 MHz
xr3 vcp vctrl vss rppd w=0.5u l=25.9u                   $ R3 13.3 kOhm
xc3 vctrl ref cap_cmim w=11.5u l=11.5u                  $ C3 0.2 pF; with the varactors' 1.0 pF, pole at 10 MHz

* ---- preset decode: p1b, p0b (static controls: minimum size) ----
xi1  p1b preset1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2  p1b preset1 ref ref sg13_lv_pmos w=0.6u l=0.13u
xi3  p0b preset0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi4  p0b preset0 ref ref sg13_lv_pmos w=0.6u l=0.13u

* ---- vhi / vlo: a = preset1 ? vhi : vlo, then a transmission gate to c1 when preset0 ----
xs1 a p1b vhi ref sg13_lv_pmos w=4u l=0.13u             $ on when preset1 = 1: vhi gives 0.77 V of drive
xs2 a p1b vlo vss sg13_lv_nmos w=2u l=0.13u             $ on when preset1 = 0: vlo (0.38 to 0.47 V) gives 0.7 V
xs3 c1 preset0 a vss sg13_lv_nmos w=2u l=0.13u          $ transmission gate, on when preset0 = 1: NMOS for vlo,
xs4 c1 p0b a ref sg13_lv_pmos w=4u l=0.13u              $ PMOS for vhi

* ---- vmid: c1 = vmid when preset1 and not preset0 ----
xs5 c1 preset1 m1 vss sg13_lv_nmos w=4u l=0.13u         $ NMOS 2-stack (preset1, p0b): vmid 0.57 to 0.63 V,
xs6 m1 p0b vmid vss sg13_lv_nmos w=4u l=0.13u           $ about 0.55 V of drive
xs7 c1 preset0 m2 ref sg13_lv_pmos w=4u l=0.13u         $ PMOS 2-stack (p1b, preset0) in parallel: the
xs8 m2 p1b vmid ref sg13_lv_pmos w=4u l=0.13u           $ two together hold a few kOhm over the corners

* wire loads: 2 fF per gate input on the digital nets
cw_p1 preset1 vss 6f
cw_p0 preset0 vss 6f
.ends lpf
