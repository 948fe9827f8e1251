spur: reference spur of the detector, pump and filter at 144 MHz, in lock with the skew on
* The deck holds two circuits, chosen by the parameter osc (alterparam and reset between them).
*
* osc = 1 measures the oscillator's gain (RV6) on bias_beta, vco in band 0 (the highest Kvco), the coil and
* div2_cml as the tank's load, with vctrl through the filter as built. Two transients, each from its own
* operating point, hold vctrl at the ladder's vlo and vhi and read the tank's frequency from its zero
* crossings over 18 cycles after 6 ns. Kvco = (f(vhi) - f(vlo)) / (vhi - vlo) is the chord that the lock
* point at vmid sees, and the pump code is the trim table's, (20 + code) (f(vhi) - f(vlo)) = 1.711 GHz (DR3).
*
* osc = 0 is the spur's circuit, with pfd_sr in state (0,1), cp, lpf (ref = vdd) and bias_beta as
* transistors. Oscillator and divider are one phase, phi = ph0 + fref t + psrv + pdev in reference cycles
* (N = 20.42), and div rises when phi crosses an integer. The run has three parts, counted in cycles.
* 1. Servo (nsrv). The filter is preset to vmid and the pump runs. The bench's own servo moves the divider's
*    edge once a cycle, first by the difference of the pulses' widths, then on each cycle's net charge, so it
*    finds the lock point of this detector and pump at this corner or sample, offsets included.
* 2. Settle (nset). The preset opens, the servo stops and pdev integrates Kvco (vctrl - vmid0) / N, vmid0 being
*    vmid at the operating point. The loop starts at its own lock point with C1 at vmid, so only the release's
*    kick has to die out.
* 3. Window (nwin). The loop is locked when spur_lock_ppm = (pdev(end) - pdev(start)) / nwin x 1e6 lies
*    within 50 ppm and pdev spreads less than 0.05 cycle. Otherwise no spur figure is printed. The spur is
*    the 144 MHz component of vctrl as narrow-band FM at the oscillator's output:
*      V144 = (2 / Tw) |integral of vctrl exp(-j 2 pi fref t) dt|,  spur_dbc = 20 log10(Kvco V144 / (2 fref))
* A mismatch sample keeps its mismatch across alterparam and reset, so its gain and spur come from one sample.
.include cells/bias_beta.sp
.include cells/pfd_sr.sp
.include cells/cp.sp
.include cells/lpf.sp
.include cells/vco.sp
.include cells/div2_cml.sp
.include rf/coil.sp

* osc: which circuit (1 the oscillator's gain, 0 the spur); kvco, vmid0 (the ladder's vmid at the operating
* point), ksrv and nsrv are set in .control before the spur's circuit is built
.param osc=1 kvco=1 vmid0=0.6 ksrv=1 nsrv=1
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

* Both flops are held cleared through the operating point (latch nodes pulled to vdd until go rises). With
* nodesets alone the operating point found them at a mid-level solution at tt (q 0.57 V, up and dn high), which
* put vcp at 1.14 V and left the servo chasing the filter and the replica for hundreds of cycles.
bclr vdd xpfd.r_net1 i = (1 - v(go)) * 0.01 * (v(vdd) - v(xpfd.r_net1))
bcld vdd xpfd.d_net1 i = (1 - v(go)) * 0.01 * (v(vdd) - v(xpfd.d_net1))
.nodeset v(xpfd.r_net1)=1.1 v(xpfd.d_net1)=1.1 v(xpfd.qr)=0 v(xpfd.qd)=0 v(xpfd.rbr)=1.1 v(xpfd.rbd)=1.1
+ v(xpfd.r0b)=1.1 v(xpfd.r0)=0 v(xpfd.xa)=1.1 v(up)=0 v(dn)=0

* pump: code set in .control, never on hold; vmeas reads its current into the filter
vhold hold 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xcp up upb dn dnb b6 b5 b4 b3 b2 b1 b0 hold nbias pbias ncas pcas vdd 0 vcpo cp
vmeas vcpo vcp 0

* filter: preset to vmid while the servo runs, released at tsrv (the middle of a reference cycle)
.param tsrv={1n + (nsrv + 0.5) * tper}
vrel rel 0 pwl(0 0 {tsrv} 0 {tsrv+0.1n} 1)
vp1 p1 0 pwl(0 {vdd} {tsrv} {vdd} {tsrv+0.1n} 0)
vp0 p0 0 0
xlpf vcp p1 p0 vlo vmid vhi vdd 0 vctrl lpf
* the oscillator's varactors on vctrl, to the tank's common mode (vdd): 1.94 pF while oscillating (band 14,
* tt, vctrl 0.6 V, a 10 mV 20 MHz tone on vctrl, 100 ns read after 50 ns; 1.22 pF small-signal at the DC
* operating point)
cvar vctrl vdd 1.94p

* behavioural oscillator and divider, phi = ph0 + fref t + psrv + pdev in reference cycles
* ph0 puts the divider's first edge 1.87 ns after the reference's.
vph ph0 0 0.587
* go, rel and the gates below are 0 at the operating point, so source stepping leaves the integrators clamped
vgo go 0 pwl(0 0 0.5n 0 0.6n 1)

* Phase servo, once a cycle, in a 0.4 ns window that ends 0.15 ns before each reference edge (both pulses are
* over by then). The first update moves the divider's edge by dn's width less up's in the first cycle, since up
* grows one for one with the lag (qw, in ns). From then on qacc holds the pump's charge (1 fC reads 1 mV), and
* each cycle's net charge Q moves the next edge by a further 0.35 Q / Icp. Started at one fixed lag and
* corrected on charge alone, the servo took 25 cycles at ss_hot, whose lock lies 0.5 ns later.
vwg wg 0 pwl(0 0 0.6n 0 0.7n 1 {1n + tper - 0.7n} 1 {1n + tper - 0.6n} 0)
bqw 0 qw i = v(wg) * (v(dn) - v(up)) / {vdd}
cqw qw 0 1n
rqw qw 0 1e12
vqg qg 0 pwl(0 0 {1n + tper - 0.1n} 0 {1n + tper} 1)
bq 0 qacc i = v(qg) * i(vmeas) - (1 - v(go)) * 1e3 * v(qacc)
cq qacc 0 1p
rq qacc 0 1e12
vwin win 0 pulse(0 1 {1n + tper - 0.6n} 25p 25p 0.4n {tper})
bsrv 0 psrv i = (1 - v(rel)) * v(win) * 2e10 * (ksrv * v(qacc) - fref * 1e-9 * v(qw) - v(psrv))
csrv psrv 0 1
rsrv psrv 0 1e9

* after the release, the oscillator's frequency deviation: d(pdev)/dt = Kvco (vctrl - vmid0) / N
* The oscillator's centre is a constant. The preset's release kicks the ladder's vmid by up to 60 mV for 7 ns,
* and read from that node it put a 6 ps step of phase into the loop, which took 100 cycles to pull it back.
bpd 0 pdev i = v(rel) * kvco * (v(vctrl) - vmid0) / nrat
cpd pdev 0 1
rpd pdev 0 1e9
bdiv div 0 v = {vdd} * 0.5 * (1 + tanh(sin(2 * pi * (v(ph0) + fref * time + v(psrv) + v(pdev))) / 0.04))
cw_div div 0 2f

* Step control at the divider's edge. pfd_ff sets in a window of five inverter delays after its clock's edge,
* and when the behavioural edge was taken in one 100 ps step the window was stepped over (at ff_cold the
* divider's flop missed edges, 600 fC of up in one cycle). A switch limits each step to 3/4 of the way to its
* threshold, so a dummy switch on the divider's phase closes in on each edge, and the steps then grow from a few
* ps. A grid of breakpoints did resolve the edge, but its first-order steps gave a charge error that depended
* on where the edge fell in the grid, and the loop drifted 35 ps after the release at tt.
bsw swc 0 v = 20 * sin(2 * pi * (v(ph0) + fref * time + v(psrv) + v(pdev)))
ssw swx 0 swc 0 swedge
rsw swx 0 1k
.model swedge sw vt=0 vh=0.5 ron=1k roff=1meg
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
let vmid_v = 0
let f_vlo = 0
let f_vhi = 0
* ---- 0. the oscillator's gain (osc = 1): band 0 at vlo, then at vhi, each from its own operating point ----
op
let const.vdd_v = v(vdd)
let const.vlo_v = v(vlo)
let const.vhi_v = v(vhi)
let const.vmid_v = v(vmid)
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
* Cycle counts: the servo's updates, the settle after the release, the window. 40 updates: the lock point moves
* while vcp and the replica's filtered copy of it settle (at ss_hot the edge still moves 0.006 cycle between the
* 21st and the 30th update, then under 0.0001).
let nsrv = 40
let nset = 8
let nwin = 36
* servo gain: 0.35 of the edge move that cancels a cycle's charge at the pump's nominal Icp (I_unit 19.9 uA)
let icp = (20 + code) * 19.9e-6 / 8
let ksrv = 0.35 * 1e-12 / (icp / 144e6)
alterparam kvco = $&kv
alterparam vmid0 = $&vmid_v
alterparam ksrv = $&ksrv
alterparam nsrv = $&nsrv
alterparam osc = 0
reset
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

* ---- the run: servo, release, settle, window ----
let tp = 1 / 144e6
let tw0 = 1e-9 + (nsrv + 0.5 + nset) * tp
let tw1 = tw0 + nwin * tp
let tsv = tw0 - 2e-9
* The run goes 0.2 ns past the window: the measures read tw1 as printed, and rounded up it can fall past the run's
* last point (a find at tw1 failed in a run with a longer settle).
let tend = tw1 + 0.2e-9
tran 100p $&tend $&tsv
meas tran psrv_end find v(psrv) at=$&const.tw0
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
let lock_ppm = (ph_b - ph_a) / const.nwin * 1e6
let ph_spread = ph_max - ph_min
let lag_ns = ((1 - 0.587 - psrv_end) / 144e6 - 1e-9) * 1e9
let npts = length(time)
echo "spur: $&npts time points saved in the window"
echo "spur_kvco_mhz_v = $&const.kv_mhz"
echo "spur_f_vlo_ghz = $&const.f_vlo_ghz"
echo "spur_f_vhi_ghz = $&const.f_vhi_ghz"
echo "spur_ladder_v = $&const.dlad"
echo "spur_icp_code = $&const.code"
echo "spur_lag_ns = $&lag_ns"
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
