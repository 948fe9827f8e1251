* vco_tune: the vco with its coil over all 32 bands, vctrl stepped vlo -> vmid -> vhi
*
* Each band is one transient from the operating point: a 0.1 ns differential current kick starts the
* oscillator, vctrl steps by PWL through vlo, vmid and vhi. In each step the frequency is read from the
* differential tank's rising zero crossings: the first NSET crossings after the step are settling, the
* next NMEAS crossings are measured (counts of cycles, no time windows). method=trap, 6.25 ps maximum step
* (50 points a cycle at 3.2 GHz).
* vctrl: 0.30 / 0.575 / 0.85 V at ss_hot (the pump window), vdd/2 -/+ 0.275 V at the other corners.
* Loads on the tank besides the cell's own wire loads: 40 fF a side, the div2_cml input budget.
* Prints: f_lo_bNN_ghz, f_mid_bNN_ghz, f_hi_bNN_ghz, kvco_bNN_mhz_v (least of the two segments),
* kvco_min_mhz_v, kvco_max_mhz_v, cover_low_ghz, cover_high_ghz, overlap_min_pct, step_min_pct,
* step_max_pct, amp_min_vpp, amp_max_vpp, idd_ma, vdev_max_v (largest gate-source, gate-drain or
* drain-source voltage of any device), vjn_max_v (largest drain-body voltage: the tank's peak),
* gm_pair_bNN_ms, gain_start_b31, gain_start_b0, gain_min.
.include cells/vco.sp
.include rf/coil.sp

.param code=16
.param vmid={ vdd < 1.15 ? 0.575 : vdd/2 }
.param vlo={vmid-0.275} vhi={vmid+0.275}
* vctrl steps at t1 and t2, run to 60 ns: each step >= NSET + NMEAS + 2 cycles at 2.5 GHz; the first
* step is longer by the start-up of about 4 ns (the .control block uses the same numbers)
.param t1=24n t2=42n
* band bits from the code, band4 the MSB
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

vsup vdd 0 {vdd}                 ; the vco's supply (its current is the reported idd)
vref vddr 0 {vdd}                ; supply of the ideal bias stand-in
ven en 0 {vdd}
vb4 band4 0 {vdd*b4}
vb3 band3 0 {vdd*b3}
vb2 band2 0 {vdd*b2}
vb1 band1 0 {vdd*b1}
vb0 band0 0 {vdd*b0}
vctl vctrl 0 pwl(0 {vlo} {t1} {vlo} {t1+0.2n} {vmid} {t2} {vmid} {t2+0.2n} {vhi})

* nbias stand-in (interfaces page): ideal 20 uA into a diode w=2u l=1u
ib vddr nbias 20u
xmb nbias nbias 0 0 sg13_lv_nmos w=2u l=1u

x1 tank_p tank_n vctrl band4 band3 band2 band1 band0 en nbias vdd 0 vco
xl tank_p tank_n vdd coil
cdp tank_p 0 40f                 ; div2_cml input, budget
cdn tank_n 0 40f
ikick tank_n tank_p pulse(0 1m 0.2n 20p 20p 100p)   ; start-up kick

.options method=trap maxord=2 reltol=1e-4 abstol=1e-12 vntol=1e-6
.control
set num_threads=1
set nset=12
set nmeas=30
let nb = 32
let flo = vector(32)
let fmid = vector(32)
let fhi = vector(32)
let kv = vector(32)
let app = vector(32)
let idd = vector(32)
let vdev = vector(32)
let vjn = vector(32)
let nfail = 0
let vcs = vector(3)
save v(tank_p) v(tank_n) v(vctrl) i(vsup) v(x1.tail) v(x1.nt) v(x1.b4p) v(x1.b0p) v(x1.ncas) v(x1.vga1) v(x1.vgb1)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  tran 6.25p 60n 0 6.25p
  let vd = v(tank_p) - v(tank_n)
  let t1v = 24e-9
  let t2v = 42e-9
  let ka = $nset + 1
  let kb = $nset + $nmeas + 1
  meas tran ta0 when vd=0 rise=$&ka td=2n
  meas tran tb0 when vd=0 rise=$&kb td=2n
  meas tran ta1 when vd=0 rise=$&ka td=$&t1v
  meas tran tb1 when vd=0 rise=$&kb td=$&t1v
  meas tran ta2 when vd=0 rise=$&ka td=$&t2v
  meas tran tb2 when vd=0 rise=$&kb td=$&t2v
  if ( tb0 > t1v ) or ( tb1 > t2v ) or ( tb2 = 0 )
    echo "band $c: a measuring window ran past its step"
    let nfail = nfail + 1
  end
  let flo[$c] = $nmeas / (tb0 - ta0) / 1e9
  let fmid[$c] = $nmeas / (tb1 - ta1) / 1e9
  let fhi[$c] = $nmeas / (tb2 - ta2) / 1e9
  meas tran vclo avg v(vctrl) from=$&ta0 to=$&tb0
  meas tran vcmid avg v(vctrl) from=$&ta1 to=$&tb1
  meas tran vchi avg v(vctrl) from=$&ta2 to=$&tb2
  let vcs[0] = vclo
  let vcs[1] = vcmid
  let vcs[2] = vchi
  let kvlo = (fmid[$c] - flo[$c]) * 1e3 / (vcmid - vclo)
  let kvhi = (fhi[$c] - fmid[$c]) * 1e3 / (vchi - vcmid)
  let kv[$c] = (kvlo + kvhi - abs(kvlo - kvhi)) / 2
  meas tran vdmax max vd from=$&ta0 to=$&tb2
  meas tran vdmin min vd from=$&ta0 to=$&tb2
  meas tran vppa pp vd from=$&ta0 to=$&tb0
  meas tran vppb pp vd from=$&ta1 to=$&tb1
  meas tran vppc pp vd from=$&ta2 to=$&tb2
  let t3 = vector(3)
  let t3[0] = vppa
  let t3[1] = vppb
  let t3[2] = vppc
  let app[$c] = vecmin(t3)
  meas tran iavg avg i(vsup) from=$&ta1 to=$&tb1
  let idd[$c] = -iavg * 1e3
  * largest voltage across two terminals of a device (gate-source, gate-drain, drain-source):
  * pair Vgd = differential swing, pair Vds and Vgs, varactor gate-channel (both groups), switch
  * plates against the off gate (0 V), cascode Vds. vjn: drain-body junction of the pair (tank to vss).
  let vdsp = v(tank_p) - v(x1.tail)
  meas tran vdsmax max vdsp from=$&ta0 to=$&tb2
  let vgsp = v(tank_n) - v(x1.tail)
  meas tran vgsmax max vgsp from=$&ta0 to=$&tb2
  let vga = v(x1.vga1) - v(vctrl)
  meas tran vgamax max vga from=$&ta0 to=$&tb2
  let vgb = v(x1.vgb1) - v(vctrl)
  meas tran vgbmax max vgb from=$&ta0 to=$&tb2
  meas tran vsw4 max v(x1.b4p) from=$&ta0 to=$&tb2
  meas tran vsw0 max v(x1.b0p) from=$&ta0 to=$&tb2
  let vdsc = v(x1.tail) - v(x1.nt)
  meas tran vdscmax max vdsc from=$&ta0 to=$&tb2
  meas tran vpmax max v(tank_p) from=$&ta0 to=$&tb2
  let t9 = vector(9)
  let t9[0] = vgsmax
  let t9[1] = vgbmax
  let t9[2] = vdmax
  let t9[3] = -vdmin
  let t9[4] = vdsmax
  let t9[5] = vgamax
  let t9[6] = vsw4
  let t9[7] = vsw0
  let t9[8] = vdscmax
  let vdev[$c] = vecmax(t9)
  let vjn[$c] = vpmax
  if $c < 10
    set cc = "0"
  else
    set cc = ""
  end
  let f_lo = flo[$c]
  let f_mid = fmid[$c]
  let f_hi = fhi[$c]
  let k_b = kv[$c]
  let a_b = app[$c]
  echo "f_lo_b$cc{$c}_ghz = $&f_lo"
  echo "f_mid_b$cc{$c}_ghz = $&f_mid"
  echo "f_hi_b$cc{$c}_ghz = $&f_hi"
  echo "kvco_b$cc{$c}_mhz_v = $&k_b"
  echo "amp_b$cc{$c}_vpp = $&a_b"
  destroy tran1
end
if nfail > 0
  echo "measurement failed in $&nfail bands"
  let undefined_vector_stops_the_bench = no_such_vector
end
* coverage: a higher code is a lower band; overlap of band c and c+1
let ovl = vector(31)
let stp = vector(31)
let k = 0
while k < 31
  let lo_hi = fhi[k+1]
  let hi_lo = flo[k]
  let ra = fhi[k] - flo[k]
  let rb = fhi[k+1] - flo[k+1]
  let rng = (ra + rb - abs(ra - rb)) / 2
  let ovl[k] = 100 * (lo_hi - hi_lo) / rng
  let stp[k] = 100 * (flo[k] - flo[k+1]) / flo[k+1]
  let k = k + 1
end
let kvco_min_mhz_v = vecmin(kv)
let kvco_max_mhz_v = vecmax(kv)
let cover_low_ghz = vecmin(flo)
let cover_high_ghz = vecmax(fhi)
let overlap_min_pct = vecmin(ovl)
let step_min_pct = vecmin(stp)
let step_max_pct = vecmax(stp)
let amp_min_vpp = vecmin(app)
let amp_max_vpp = vecmax(app)
let idd_ma = mean(idd)
let vdev_max_v = vecmax(vdev)
let vjn_max_v = vecmax(vjn)
let vcl = vcs[0]
let vcm = vcs[1]
let vch = vcs[2]
echo "vctrl_lo_v = $&vcl"
echo "vctrl_mid_v = $&vcm"
echo "vctrl_hi_v = $&vch"
echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
echo "cover_low_ghz = $&cover_low_ghz"
echo "cover_high_ghz = $&cover_high_ghz"
echo "overlap_min_pct = $&overlap_min_pct"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "amp_min_vpp = $&amp_min_vpp"
echo "amp_max_vpp = $&amp_max_vpp"
echo "idd_ma = $&idd_ma"
echo "vdev_max_v = $&vdev_max_v"
echo "vjn_max_v = $&vjn_max_v"

* start-up gain: small-signal, at the balanced operating point, lowest band (31) and highest (0) at vlo.
* Y = differential admittance of the whole tank with the pair on; at resonance (Im Y = 0)
* Re Y = G_tank - gm/2, so gain = (gm/2) / (Re Y + gm/2), gm of one pair device from its operating point.
let gmv = vector(2)
let gains = vector(2)
let ig = 0
foreach c 31 0
  alterparam code=$c
  reset
  alter ikick ac=1
  op
  let gmv[0] = @n.x1.xm1.nsg13_lv_nmos[gm]
  ac lin 1601 2.2g 3.8g
  let y = 1 / (v(tank_p) - v(tank_n))
  let yi = imag(y)
  let yr = real(y)
  meas ac f0 when yi=0 cross=1
  meas ac gr find yr at=$&f0
  let gm1 = gmv[0]
  let gain = (gm1/2) / (gr + gm1/2)
  let gains[ig] = gain
  let ig = ig + 1
  let gmms = gm1 * 1e3
  let f0g = f0 / 1e9
  echo "gm_pair_b{$c}_ms = $&gmms"
  echo "f0_ss_b{$c}_ghz = $&f0g"
  echo "gain_start_b{$c} = $&gain"
end
let gain_min = vecmin(gains)
echo "gain_min = $&gain_min"
.endc
.end
