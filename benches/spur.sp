spur: reference spur of the detector, pump and filter at 144 MHz, in lock with the skew on
* Transistors: pfd_sr (skew (sel_r, sel_d) = (0,1): divider lags by tau2), cp (code 20, Icp = 100 uA),
* lpf (ref = vdd), bias_beta. Behavioural: the oscillator and the divider, one phase integrator
*   d(phi)/dt = (N fref + Kvco (vctrl - vmid)) / N      [phi in reference cycles]
* (written phi = 0.587 + fref t + pdev: signoff drops .ic lines, so the operating point must hold)
* Kvco = 55 MHz/V at the oscillator, N = 20.42 (oscillator / reference); it locks at vctrl = vmid.
* div rises when phi crosses an integer (tanh edge, about 20 ps). The run starts in lock: filter preset to
* vmid (hold high) until 30 ns, phi placed so the first divider edge lags the reference by 1.87 ns (the
* lock point seen in a first run: tau2 of pfd_sr at tt is 1.89 ns).
* After 1.0 us, the 144 MHz component of vctrl over the last 72 reference cycles (0.5 us):
*   V144 = (2 / Tw) |integral of vctrl exp(-j 2 pi fref t) dt|
*   spur_dbc = 20 log10(Kvco V144 / (2 fref))   (narrow-band FM, at the oscillator's output)
* Mismatch: signoff --samples 16 (or the row ref_spur_mismatch) runs this deck once a sample at tt with the
* kit's mismatch libraries; nothing in the deck changes.
.include cells/bias_beta.sp
.include cells/pfd_sr.sp
.include cells/cp.sp
.include cells/lpf.sp

.param fref=144e6 nrat=20.42 kvco=55e6 tper={1/fref}
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta

* reference: 144 MHz, 50 % duty, 30 ps edges, first rising edge at 1 ns
vref ref 0 pulse(0 {vdd} 1n 30p 30p {tper/2-30p} {tper})

* detector, skew on: divider lags by tau2
vselr sel_r 0 0
vseld sel_d 0 {vdd}
xpfd ref div sel_r sel_d vdd 0 up upb dn dnb mclk rck pfd_sr

* pump at code 20 (0010100), hold during the preset
vhold hold 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
xcp up upb dn dnb 0 0 vc4 0 vc2 0 0 hold nbias pbias ncas pcas vdd 0 vcp cp
vc4 vc4 0 {vdd}
vc2 vc2 0 {vdd}

* filter: preset 10 (vmid) until 30 ns, then released
vp1 p1 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vp0 p0 0 0
xlpf vcp p1 p0 vlo vmid vhi vdd 0 vctrl lpf
* the oscillator's varactors on vctrl: about 1.0 pF at 1 to 10 MHz (cells/vco.sp, small-signal), to the
* tank's common mode (vdd)
cvar vctrl vdd 1p

* behavioural oscillator and divider: phi = 0.587 + fref t + pdev, pdev the integral of the frequency
* deviation (reference cycles on a 1 F integrator), held at 0 while hold is high (operating point in lock)
bpd 0 pdev i = (1 - v(hold) / {vdd}) * kvco * (v(vctrl) - v(vmid)) / nrat - v(hold) / {vdd} * 1e10 * v(pdev)
cpd pdev 0 1
bdiv div 0 v = {vdd} * 0.5 * (1 + tanh(sin(2 * pi * (0.587 + fref * time + v(pdev))) / 0.02))
cw_div div 0 2f

.options method=trap reltol=1e-4 abstol=1e-12
.control
set num_threads=1
tran 10p 1.0u 0.4u
meas tran vct_avg avg v(vctrl) from=0.5u to=1.0u
meas tran vcp_min min v(vcp) from=0.5u to=1.0u
meas tran vcp_max max v(vcp) from=0.5u to=1.0u
* last 72 reference cycles
let tw = 72 / 144e6
let ta = 1.0e-6 - tw
let wc = v(vctrl) * cos(2 * pi * 144e6 * time)
let ws = v(vctrl) * sin(2 * pi * 144e6 * time)
meas tran qc integ wc from=$&ta to=1.0u
meas tran qs integ ws from=$&ta to=1.0u
let v144 = 2 / tw * sqrt(qc * qc + qs * qs)
let spur_dbc = 20 * log10(55e6 * v144 / (2 * 144e6))
let v144_uv = v144 * 1e6
* lock check: frequency offset of the divider from its slope over the window
meas tran ph_a find v(pdev) at=$&ta
meas tran ph_b find v(pdev) at=1.0u
let fdiv_err_ppm = (ph_b - ph_a) / tw / 144e6 * 1e6
echo "vctrl_avg_v = $&vct_avg"
echo "vcp_min_v = $&vcp_min"
echo "vcp_max_v = $&vcp_max"
echo "v144_uv = $&v144_uv"
echo "fdiv_err_ppm = $&fdiv_err_ppm"
echo "spur_dbc = $&spur_dbc"
.endc
.end
