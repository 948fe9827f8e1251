cp: up and down currents, mismatch over the compliance window, hold leakage, filter presets
* bias_beta feeds the pump. up/dn run the locked skew pattern at 144 MHz (divider lags by tau2):
*   up high 0 .. tau1 + tau2 (2.45 ns), dn high tau2 .. 2 tau2 + tau1, period 6.944 ns, both moved as the
*   loop would by a lock servo (below) until the cycle's net charge is zero. The pump's static replica sets
*   the two currents whatever the pattern, so the servo does not move them; it keeps the pattern at the lock
*   point, where the switches' charge and vdum's ripple sit as they do in the loop.
* Read in the last cycle of a 500 ns run: the up current at the
* end of the up-only interval, the down current at the end of the down-only interval, vcp forced through
* rforce at 0.30, 0.575 and 0.85 V (the window's ends and centre), codes 0, 20, 127:
*   mismatch = (I_up - I_dn) / ((I_up + I_dn) / 2); cp_mismatch_pct is the worst magnitude.
* qnet_pct: the cycle's net charge over Icp x 2 ns (the servo's residue), same points.
* Hold: hold high with dn stuck high, then up stuck high, code 127, vcp 0.30 and 0.85 V: hold_leak_na is the
* largest |current| into vcp (operating point, checked against the forcing resistor's current).
* Presets: rforce opened, hold high, the filter starts at vmid (preset 10), then 01, 10, 11 for 5 us each,
* then 00: preset_err_mv is the worst |vctrl - target|, |vcp - target| and |c1 - target| (C1's node) at
* each segment's end;
* release_jump_mv is vctrl's move in the 0.5 us after the release (hold still high).
* preset_settle_mv: the worst |c1 - target| and |vctrl - target| 128 reference periods (0.889 us, the reset value
* of the sequencer's PSETTLE) after each preset change, the target read at the segment's end: what a count or a
* release that follows the logic's wait sees.
* Time step (the runs' length counted in cycles is the first cut's): the switching runs step at most 50 ps
* (trap; ngspice's truncation-error control cuts the step at the pattern's 15 ps edges), the first cut at 10 ps:
* the point code 20, vcp 0.30 V at tt read up 91.51 / 91.54 uA, dn 90.58 / 90.50 uA, mismatch 1.03 / 1.15 %,
* qnet -0.10 / -0.14 % (10 / 50 ps, by hand on this deck as signoff wrote it in the CI run of commit 3d85149;
* 20 ps read 1.12 % and -0.01 %: the servo's residue, not the step) in 95 s against 41 s. The preset run,
* where nothing switches but the preset's four steps (breakpoints of its PWL sources), steps at most 10 ns
* against the filter's settling (tau 0.16 us at ss_hot since the ladder was scaled; 1.7 us before).
.include cells/bias_beta.sp
.include cells/cp.sp
.include cells/lpf.sp

.param tper=6.944n
vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta

* detector outputs: locked skew pattern (divider lags by tau2), 30 ps edges. A lock servo moves the divider
* edge x as the loop would: it integrates the pump's net charge (fsrv on csrv, filtered by rsf-csf,
* tau 20 ns; csrv scales with the code for 0.2 of the error a cycle) so that the cycle's net charge is zero. up: 0.5 ns .. 2.95 ns + x; dn: 2.5 ns + x .. 4.95 ns + x.
.param tr=15p
.func ph() {time - tper * floor(time / tper)}
.func st(a) {0.5 * (1 + tanh(a / tr))}
fsrv srv 0 vmeas 1
csrv srv 0 1p
rsrv srv 0 1e9
rsf srv srvf 20k
csf srvf 0 1p
bup  up  0 v = {vdd} * min(1, v(kup) + v(krun) * st(ph() - 0.5n) * st(2.95n + 1n * v(srvf) - ph()))
bupb upb 0 v = {vdd} - v(up)
bdn  dn  0 v = {vdd} * min(1, v(kdn) + v(krun) * st(ph() - 2.5n - 1n * v(srvf)) * st(4.95n + 1n * v(srvf) - ph()))
bdnb dnb 0 v = {vdd} - v(dn)
* controls: krun runs the pattern, kup / kdn hold up / dn high (hold test)
vkrun krun 0 1
vkup kup 0 0
vkdn kdn 0 0
vhold hold 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 {vdd}
vb1 b1 0 0
vb0 b0 0 0

xcp up upb dn dnb b6 b5 b4 b3 b2 b1 b0 hold nbias pbias ncas pcas vddcp 0 vcpx cp
vmeas vcpx vcp 0
vforce vf 0 0.575
rforce vf vcp 1m

vp1 p1 0 pwl(0 0 1 0)
vp0 p0 0 pwl(0 0 1 0)
vlpf vcp vcpl 0
xlpf vcpl p1 p0 vlo vmid vhi vdd 0 vctrl lpf

.options method=trap reltol=1e-4
.control
set num_threads=1
op
setplot const
let vdd_v = op1.v(vdd)
let worst_mm = 0
let worst_q = 0
let npts = 0
let icode20 = 0
let cp_power_mw = 0
let worst_leak = 0
let hold_ok = 0
* last full cycle of the run starts at 0.5 ns + 70 periods
let t0 = 0.5e-9 + 70 * 6.944e-9
let tq1 = t0 - 0.3e-9
let tq2 = tq1 + 6.944e-9
destroy op1
foreach code 0 20 127
  if $code = 0
    alter vb4 dc=0
    alter vb2 dc=0
    alter csrv c=0.25p
  end
  if $code = 20
    alter vb4 dc=$&const.vdd_v
    alter vb2 dc=$&const.vdd_v
    alter csrv c=0.5p
  end
  if $code = 127
    alter csrv c=1.8p
    alter vb6 dc=$&const.vdd_v
    alter vb5 dc=$&const.vdd_v
    alter vb3 dc=$&const.vdd_v
    alter vb1 dc=$&const.vdd_v
    alter vb0 dc=$&const.vdd_v
  end
  foreach vc 0.30 0.575 0.85
    alter vforce dc=$vc
    tran 10p 500n 475n 50p
    meas tran xs find v(srvf) at=$&const.t0
    let tu1 = const.t0 + 1.3e-9 + xs * 1e-9
    let tu2 = const.t0 + 1.9e-9 + xs * 1e-9
    let td1 = const.t0 + 3.8e-9 + xs * 1e-9
    let td2 = const.t0 + 4.4e-9 + xs * 1e-9
    meas tran iup avg i(vmeas) from=$&tu1 to=$&tu2
    meas tran idn avg i(vmeas) from=$&td1 to=$&td2
    meas tran qnet integ i(vmeas) from=$&const.tq1 to=$&const.tq2
    meas tran icp_sup avg i(vddcp) from=$&const.tq1 to=$&const.tq2
    let mm = 100 * (iup + idn) / ((iup - idn) / 2)
    let qn = 100 * qnet / (iup * 2.0e-9)
    let uua = iup * 1e6
    let dua = -idn * 1e6
    let xps = xs * 1000
    echo "code $code vcp $vc: up_ua $&uua dn_ua $&dua mismatch_pct $&mm qnet_pct $&qn servo_ps $&xps"
    if abs(mm) > const.worst_mm
      let const.worst_mm = abs(mm)
    end
    if abs(qn) > const.worst_q
      let const.worst_q = abs(qn)
    end
    if $code = 20
      if $vc = 0.575
        let const.icode20 = (iup - idn) / 2
        let const.cp_power_mw = -icp_sup * const.vdd_v * 1e3
      end
    end
    let const.npts = const.npts + 1
    destroy all
  end
end

* ---- hold leakage, code 127: dn stuck high, then up stuck high ----
* These operating points end in dynamic gmin stepping, and with vcp forced through 1 mOhm a residue well
* inside vntol read 119 nA through vmeas at ss_cold (0.002 nA at tighter reltol). So vcp is forced through
* 100 kOhm here (1 mV at 10 nA), and a point counts only once the currents at vcp sum to zero within 0.5 nA
* (vmeas, rforce's, and the filter's through vlpf, about 1 nA of junction leakage at 85 C), reltol tightened
* until they do.
alter vhold dc=$&const.vdd_v
alter vkrun dc=0
alter rforce r=100k
foreach stuck 1 2
  if $stuck = 1
    alter vkdn dc=1
    alter vkup dc=0
  else
    alter vkdn dc=0
    alter vkup dc=1
  end
  foreach vc 0.30 0.85
    alter vforce dc=$vc
    let const.hold_ok = 0
    foreach tol 1e-4 1e-6 1e-8
      if const.hold_ok = 0
        option reltol=$tol
        op
        let lk = abs(i(vmeas)) * 1e9
        let kcl = (i(vmeas) - i(vlpf)) * 1e9 - (v(vcp) - v(vf)) * 1e4
        if abs(kcl) < 0.5
          let const.hold_ok = 1
          echo "hold, stuck case $stuck (1: dn high, 2: up high), vcp $vc: leak_na $&lk (reltol $tol)"
          if lk > const.worst_leak
            let const.worst_leak = lk
          end
          let const.npts = const.npts + 1
        else
          echo "hold, stuck case $stuck, vcp $vc, reltol $tol: vmeas $&lk nA, currents at vcp sum to $&kcl nA, not taken"
        end
        destroy all
      end
    end
  end
end
option reltol=1e-4

* ---- presets: rforce open, hold high; preset 10 at the start (operating point at vmid), then 01, 10, 11 ----
alter rforce r=1e12
alter vkup dc=0
alter vkdn dc=0
alter @vp1[pwl] = [ 0 $&const.vdd_v 0.1u $&const.vdd_v 0.101u 0 5.1u 0 5.101u $&const.vdd_v 15.1u $&const.vdd_v 15.101u 0 ]
alter @vp0[pwl] = [ 0 0 0.1u 0 0.101u $&const.vdd_v 5.1u $&const.vdd_v 5.101u 0 10.1u 0 10.101u $&const.vdd_v 15.1u $&const.vdd_v 15.101u 0 ]
tran 1n 15.6u 0 10n
meas tran e_lo1 find v(vctrl) at=5.09u
meas tran e_lo2 find v(vlo) at=5.09u
meas tran e_lo3 find v(vcp) at=5.09u
meas tran e_lo4 find v(xlpf.c1) at=5.09u
meas tran e_mid1 find v(vctrl) at=10.09u
meas tran e_mid2 find v(vmid) at=10.09u
meas tran e_mid3 find v(vcp) at=10.09u
meas tran e_mid4 find v(xlpf.c1) at=10.09u
meas tran e_hi1 find v(vctrl) at=15.09u
meas tran e_hi2 find v(vhi) at=15.09u
meas tran e_hi3 find v(vcp) at=15.09u
meas tran e_hi4 find v(xlpf.c1) at=15.09u
let pse = 0
foreach tb 0.101 5.101 10.101
  let tps = ($tb + 0.889) * 1e-6
  let tes = ($tb + 4.989) * 1e-6
  meas tran ps_c1 find v(xlpf.c1) at=$&tps
  meas tran ps_ct find v(vctrl) at=$&tps
  meas tran ps_c1e find v(xlpf.c1) at=$&tes
  if abs(ps_c1 - ps_c1e) > pse
    let pse = abs(ps_c1 - ps_c1e)
  end
  if abs(ps_ct - ps_c1e) > pse
    let pse = abs(ps_ct - ps_c1e)
  end
end
let pse = pse * 1e3
meas tran v_rel0 find v(vctrl) at=15.099u
meas tran v_rel1 find v(vctrl) at=15.6u
let perr = abs(e_lo1 - e_lo2)
foreach ee e_lo3-e_lo2 e_lo4-e_lo2 e_mid1-e_mid2 e_mid3-e_mid2 e_mid4-e_mid2 e_hi1-e_hi2 e_hi3-e_hi2 e_hi4-e_hi2
  if abs($ee) > perr
    let perr = abs($ee)
  end
end
let perr = perr * 1e3
let rjump = 1e3 * abs(v_rel1 - v_rel0)
echo "preset targets: vlo $&e_lo2 vmid $&e_mid2 vhi $&e_hi2; vctrl $&e_lo1 $&e_mid1 $&e_hi1; vcp $&e_lo3 $&e_mid3 $&e_hi3"

setplot const
if npts < 13
  echo "cp bench: missing points"
  print undefined_vector
end
let icp_code20_ua = icode20 * 1e6
echo "icp_code20_ua = $&icp_code20_ua"
echo "cp_mismatch_pct = $&worst_mm"
echo "cp_qnet_pct = $&worst_q"
echo "cp_power_mw = $&cp_power_mw"
echo "hold_leak_na = $&worst_leak"
echo "preset_err_mv = $&tran1.perr"
echo "release_jump_mv = $&tran1.rjump"
echo "preset_settle_mv = $&tran1.pse"
.endc
.end
