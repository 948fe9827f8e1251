spur: reference spur of the detector, pump and filter at 144 MHz, in lock with the skew on
* Two circuits of one deck, chosen by the parameter osc (alterparam and reset between them):
*  osc = 1, the oscillator's gain (RV6): bias_beta, vco in band 0 (the band of highest Kvco: its fixed
*    capacitance is least, so the varactor's share of the tank is largest), the coil, div2_cml as the
*    tank's load; vctrl through the filter as built (lpf released, its input a DC source). Two runs, each
*    from its own operating point (the varactors' AC-coupled gate bias is at its DC value at t = 0),
*    vctrl at the ladder's vlo and then vhi, the trim table's two counts (DR3); the tank's frequency from
*    its zero crossings over 18 cycles after 6 ns of start-up (the loop bench's reading through
*    benches/lib/chain_fit.py), at 50 time points a cycle of 3.5 GHz. About 30 s of the run at tt. Kvco = (f(vhi) - f(vlo)) / (vhi - vlo), the chord that
*    the loop's lock point at vmid (the middle of vlo and vhi) sees; the pump code is the trim table's,
*    (20 + code) (f(vhi) - f(vlo)) = K_TRIM = 1.711 GHz (benches/loop.py, DR3).
*  osc = 0, the spur: transistors pfd_sr (skew (sel_r, sel_d) = (0,1): divider lags by tau2), cp, lpf
*    (ref = vdd), bias_beta. Behavioural: the oscillator and the divider, one phase integrator
*      d(phi)/dt = (N fref + Kvco (vctrl - vmid)) / N      [phi in reference cycles]
*    with the Kvco measured above, written phi = ph0 + fref t + pdev (signoff drops .ic lines, so the
*    operating point must hold); N = 20.42 (oscillator / reference); it locks at vctrl = vmid. div rises
*    when phi crosses an integer (tanh edge, about 40 ps, as sharp as the reference's and no sharper).
* The gain and the code it used are printed with the two frequencies they came from (spur_kvco_mhz_v,
* spur_f_vlo_ghz, spur_f_vhi_ghz, spur_icp_code): every figure of a run comes from that run.
*
* Finding lock by itself, at every corner (by counts of reference cycles, not by time):
*  1. and 2. a short run, the oscillator at N fref: in its 3rd reference cycle, the widths of up and dn.
*     In lock their charges cancel; the up width grows one for one with the divider's lag while dn's does
*     not, so the lag moves by (w_dn - w_up). This is each corner's own tau2 (plus the flops' skew),
*     measured in the deck.
*  3. the run: the pump runs from the operating point with the filter preset to vmid (C1 held there,
*     vcp through R1) for NSRV = 40 cycles while a phase servo, the bench's and not the loop's, moves the
*     divider edge by the pump's low-passed net charge until the cycle's charge is zero: the lock point
*     of this pump at this corner, its offsets and charge injection included, with its replica loop
*     settled (0.15 of the error a cycle). Then the preset is released, the servo stops and the
*     oscillator's phase integrates its frequency from there: the loop starts at its own lock point with
*     C1 at vmid, so no slow tail of the filter's zero is left. It runs NSET = 100 cycles (30 left ss_hot
*     at -60 ppm over the window with the re-sized filter of RV2: its zero is at 147 kHz), then the window
*     of NWIN = 36. Unlike the sequencer (doc/interfaces.md), the bench does not hold the pump during
*     this preset: the servo reads the pump's charge into the filter.
* Lock check over the window: the divider's frequency error from the slope of its phase,
*   spur_lock_ppm = (pdev(end) - pdev(start)) / NWIN x 1e6,
* within 50 ppm (the lock rows' bound), and the phase's spread over the window under 0.05 cycle. An
* unlocked run prints no spur figure and exits with an error.
* Spur: the 144 MHz component of vctrl over the window,
*   V144 = (2 / Tw) |integral of vctrl exp(-j 2 pi fref t) dt|
*   spur_dbc = 20 log10(Kvco V144 / (2 fref))   (narrow-band FM, at the oscillator's output)
* Mismatch: signoff --samples 16 (the row ref_spur_mismatch) runs this deck once a sample at tt with the
* kit's mismatch libraries; nothing in the deck changes (a sample keeps its mismatch across alterparam and
* reset, so the gain and the spur come from the same sample).
.include cells/bias_beta.sp
.include cells/pfd_sr.sp
.include cells/cp.sp
.include cells/lpf.sp
.include cells/vco.sp
.include cells/div2_cml.sp
.include rf/coil.sp

* osc: which circuit (1 the oscillator's gain, 0 the spur); kvco: replaced by the measured gain before the
* spur's circuit is built (its value here is never used for a figure)
.param osc=1 kvco=1
.param fref=144e6 nrat=20.42 tper={1/fref}
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta

.if (osc == 1)
* ---- the oscillator's gain: band 0, vctrl through the filter (released), tank loaded by the divide-by-two ----
vvc vset 0 0.6
xlpfo vset 0 0 vlo vmid vhi vdd 0 vctrlo lpf
xvco tank_p tank_n vctrlo 0 0 0 0 0 vdd nbias vdd 0 vco
xl tank_p tank_n vdd coil
xd2 tank_p tank_n nbias vdd 0 i_p i_n q_p q_n div2_cml
* start-up: a 0.1 ns, 1 mA kick across the tank; a 10 uA kick into one latch output of the divide-by-two
* (its balanced state is a solution of the symmetric netlist)
ikick tank_n tank_p pulse(0 1m 0.1n 10p 10p 0.1n 1)
ikd2 0 i_p pulse(0 10u 0.3n 20p 20p 100p 1)
.else

* reference: 144 MHz, 50 % duty, 30 ps edges, first rising edge at 1 ns
vref ref 0 pulse(0 {vdd} 1n 30p 30p {tper/2-30p} {tper})

* detector, skew on: divider lags by tau2
vselr sel_r 0 0
vseld sel_d 0 {vdd}
xpfd ref div sel_r sel_d vdd 0 up upb dn dnb mclk rck pfd_sr

* pump: code set in .control, never on hold; preset 10 (vmid) and the phase servo for 40 cycles, to tsrv
* in the middle of a reference cycle; vmeas reads the pump's current into the filter
.param tsrv={1n + 40.5 * tper}
vhold hold 0 0
vsrv srv 0 pwl(0 1 {tsrv} 1 {tsrv+0.1n} 0)
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xcp up upb dn dnb b6 b5 b4 b3 b2 b1 b0 hold nbias pbias ncas pcas vdd 0 vcpo cp
vmeas vcpo vcp 0

vp1 p1 0 pwl(0 {vdd} {tsrv} {vdd} {tsrv+0.1n} 0)
vp0 p0 0 0
xlpf vcp p1 p0 vlo vmid vhi vdd 0 vctrl lpf
* the oscillator's varactors on vctrl, to the tank's common mode (vdd): 1.94 pF while oscillating (band 14,
* tt, vctrl 0.6 V, a 10 mV 20 MHz tone on vctrl, 100 ns read after 50 ns; 1.22 pF small-signal at the DC
* operating point)
cvar vctrl vdd 1.94p

* behavioural oscillator and divider: phi = ph0 + fref t + pdev, pdev on a 1 F integrator (reference
* cycles). ph0 (a source, so .control can move it) places the divider's first edge 1.87 ns after the
* reference's, then step 2's lag. pdev: clamped to 0 by fz for the operating point (an integrator has
* none; rpd, 1e9 s on 1 F, keeps it defined while the operating point's source stepping scales fz), then
* while srv is high, the servo:
*   d(pdev)/dt = ks x (pump current low-passed over 20 ns: 10 kOhm, 2 pF),  ks = 0.15 fref / (72 uA)
* (a net charge Icp dt per cycle moves the edge by 0.15 dt; the up-dn doublet leaves about 2 ps of
* ripple); then the oscillator's frequency deviation
*   d(pdev)/dt = Kvco (vctrl - vmid) / N.
vph ph0 0 0.587
fip 0 ipf vmeas 1
rip ipf 0 10k
cip ipf 0 2p
vfz fz 0 pwl(0 1 0.5n 1 0.6n 0)
bpd 0 pdev i = (1 - v(fz)) * ((1 - v(srv)) * kvco * (v(vctrl) - v(vmid)) / nrat + v(srv) * 3e7 * v(ipf)) - v(fz) * 1e10 * v(pdev)
cpd pdev 0 1
rpd pdev 0 1e9
bdiv div 0 v = {vdd} * 0.5 * (1 + tanh(sin(2 * pi * (v(ph0) + fref * time + v(pdev))) / 0.04))
cw_div div 0 2f
.endif

* Accuracy: trap, reltol 1e-3 (ngspice's default, as benches/lib/chain_fit.py reads the oscillator), at most
* 100 ps a step in the spur's run (300 ps stopped on "timestep too small"). The first cut ran reltol 1e-4:
* release 1's deck as signoff wrote it at tt, run by hand twice (`ngspice -b run.sp` with `rusage`), took 200 s
* with 34 % of its time points rejected at 1e-4 and 92 s at 1e-3, reading spur_dbc -52.27 and -52.12 dBc,
* spur_lock_ppm -15.7 and -0.6, vcp 0.548 to 0.685 V and 0.548 to 0.686 V.
.options method=trap abstol=1e-12
.control
set num_threads=1
* figures kept across the runs live in the const plot, declared before the first run
let vdd_v = 0
let vlo_v = 0
let vhi_v = 0
let f_vlo = 0
let f_vhi = 0
let lag_ns = 0
* ---- 0. the oscillator's gain (osc = 1): band 0 at vlo, then at vhi, each from its own operating point ----
op
let const.vdd_v = v(vdd)
let const.vlo_v = v(vlo)
let const.vhi_v = v(vhi)
destroy all
setplot const
let dlad = vhi_v - vlo_v
* 50 time points a cycle at 3.5 GHz, above band 0's top at every corner
* The step's error is left in the gain. Both readings run at this one step, about 55 points a cycle, where the
* trapezoidal rule reads band 0 low by about 1040 to 1160 ppm at tt (c 0.99 at 0.30 V, 1.12 at 0.91 V), so the chord
* reads under 1 % low. That is under 0.1 dB of spur_dbc, and a fit of c would cost a fine run longer than both.
let tstep = 1 / (50 * 3.5e9)
foreach lvl 0 1
  if $lvl = 0
    alter vvc dc=$&const.vlo_v
  else
    alter vvc dc=$&const.vhi_v
  end
  tran $&const.tstep 14n 5n $&const.tstep
  let dif = v(tank_p) - v(tank_n)
  meas tran ta when dif=0 rise=1 td=6n
  meas tran tb when dif=0 rise=19 td=6n
  if $lvl = 0
    let const.f_vlo = 18 / (tb - ta)
  else
    let const.f_vhi = 18 / (tb - ta)
  end
  destroy all
end
setplot const
let kv = (f_vhi - f_vlo) / dlad
let kv_mhz = kv / 1e6
let code = floor(1.711e9 / (f_vhi - f_vlo) - 20 + 0.5)
if code < 0
  let code = 0
end
if code > 127
  let code = 127
end
let f_vlo_ghz = f_vlo / 1e9
let f_vhi_ghz = f_vhi / 1e9
echo "spur: band 0, f(vlo $&vlo_v V) = $&f_vlo_ghz GHz, f(vhi $&vhi_v V) = $&f_vhi_ghz GHz: Kvco $&kv_mhz MHz/V, pump code $&code (two transients of this run, each from its own operating point)"
* ---- the spur's circuit (osc = 0) with the measured gain ----
alterparam kvco = $&kv
alterparam osc = 0
reset
* ---- 1. and 2.: one short run, the oscillator at N fref; the pump's code does not change the
* detector's pulses. The lock lag from the widths of up and dn in the 3rd cycle ----
let tp = 1 / 144e6
let tm0 = 1e-9 + 2 * tp - 0.5e-9
let tm1 = 1e-9 + 3 * tp - 0.5e-9
tran 20p $&const.tm1
let vh = const.vdd_v / 2
meas tran tur when v(up)=$&vh rise=1 td=$&const.tm0
meas tran tuf when v(up)=$&vh fall=1 td=$&const.tm0
meas tran tdr when v(dn)=$&vh rise=1 td=$&const.tm0
meas tran tdf when v(dn)=$&vh fall=1 td=$&const.tm0
let wu = tuf - tur
let wd = tdf - tdr
let lag0 = tdr - tur
let const.lag_ns = (lag0 + wd - wu) * 1e9
let ph0 = 0.587 - (wd - wu) * 144e6
alter vph dc=$&ph0
let wu_ns = wu * 1e9
let wd_ns = wd * 1e9
echo "spur: up $&wu_ns ns, dn $&wd_ns ns wide at the first lag; lock lag $&const.lag_ns ns"
destroy all
setplot const
let rest = code
let bw = 64
foreach bit 6 5 4 3 2 1 0
  let bv = 0
  if rest >= bw
    let bv = vdd_v
    let rest = rest - bw
  end
  alter vb$bit dc=$&bv
  let bw = bw / 2
end

* ---- 3. the run ----
let tw0 = 1e-9 + (40.5 + 100) * tp
let tw1 = tw0 + 36 * tp
let tsv = tw0 - 2e-9
tran 100p $&tw1 $&tsv
meas tran vct_avg avg v(vctrl) from=$&const.tw0 to=$&const.tw1
meas tran vcp_min min v(vcp) from=$&const.tw0 to=$&const.tw1
meas tran vcp_max max v(vcp) from=$&const.tw0 to=$&const.tw1
meas tran ph_min min v(pdev) from=$&const.tw0 to=$&const.tw1
meas tran ph_max max v(pdev) from=$&const.tw0 to=$&const.tw1
meas tran ph_a find v(pdev) at=$&const.tw0
meas tran ph_b find v(pdev) at=$&const.tw1
let wc = v(vctrl) * cos(2 * pi * 144e6 * time)
let ws = v(vctrl) * sin(2 * pi * 144e6 * time)
meas tran qc integ wc from=$&const.tw0 to=$&const.tw1
meas tran qs integ ws from=$&const.tw0 to=$&const.tw1
let tw = const.tw1 - const.tw0
let v144 = 2 / tw * sqrt(qc * qc + qs * qs)
let spur_dbc = 20 * log10(const.kv * v144 / (2 * 144e6))
let v144_uv = v144 * 1e6
let lock_ppm = (ph_b - ph_a) / 36 * 1e6
let ph_spread = ph_max - ph_min
let npts = length(time)
echo "spur: $&npts time points saved in the window"
echo "spur_kvco_mhz_v = $&const.kv_mhz"
echo "spur_f_vlo_ghz = $&const.f_vlo_ghz"
echo "spur_f_vhi_ghz = $&const.f_vhi_ghz"
echo "spur_ladder_v = $&const.dlad"
echo "spur_icp_code = $&const.code"
echo "spur_lag_ns = $&const.lag_ns"
echo "vctrl_avg_v = $&vct_avg"
echo "vcp_min_v = $&vcp_min"
echo "vcp_max_v = $&vcp_max"
echo "spur_phase_spread_cyc = $&ph_spread"
echo "spur_lock_ppm = $&lock_ppm"
if abs(lock_ppm) < 50
  if ph_spread < 0.05
    echo "v144_uv = $&v144_uv"
    echo "spur_dbc = $&spur_dbc"
  else
    echo "spur: not locked in the window (phase spread), no spur figure"
    print not_locked_no_spur_figure
  end
else
  echo "spur: not locked in the window (frequency), no spur figure"
  print not_locked_no_spur_figure
end
.endc
.end
