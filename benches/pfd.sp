pfd_sr bench: tau1, tau2, transfer curve and lock point in each skew state, re-arm margin, power
* Ideal 144 MHz reference; ideal divider pulse (50 % duty, 50 ps edges) whose edge sits at
* t_ref + s + e, e set per cycle, s = 0 in (0,0) and (1,1), +tau2 in (0,1), -tau2 in (1,0) (tau2 as measured
* in the first two states):
*   sweep run: two cycles at e = 0, then e = -1.38 .. +1.38 ns in 0.46 ns steps, one cycle each
*   check run: two cycles at the measured lock point, then e = +1.38, -1.38, +1.38 ... ns, which is
*              the worst sequence for re-arm (a late edge, then an early one: edges 4.18 ns apart).
* Figures (ns): up and dn on-time from the integral of v(up) and v(dn) over each cycle's window.
*   tau1_ns   up on-time at zero offset in (0,0): the pulse width the pump sees
*   tau2_ns   on-time at zero offset in (1,1) less tau1
*   lock_STATE_ns   offset (t_div - t_ref) where up and dn on-times are equal (line fit)
*   slope_STATE     slope of (up - dn) on-time against offset (line through the five inner points);
*                   lin_STATE_ps worst departure from that line within 1.38 ns of the lock point
*   rearm_margin_ns least time from the reset's release (both flops are released together) to the next
*                   edge of either input, over the check runs; slips = check cycles whose net on-time is
*                   off the fitted line by more than 0.3 ns or whose re-arm margin is negative
*   pfd_power_mw    worst average supply power over the check runs (lock with +-1.38 ns error)
* Loads: 10 fF on up, upb, dn, dnb (four switch gates of the pump each), 10 fF on mclk, 20 fF on rck.

.include cells/pfd_sr.sp

.param tper=6.944444n t0=1n tr=50p wd={tper/2}
.func clamp01(x) = min(max(x,0),1)
.func pl(x) = clamp01((x+tr/2)/tr)*clamp01((wd+tr/2-x)/tr)
.func off(j) = v(nlk)*1n + ((j<2) ? 0 : ((v(nmd) > 0.5) ? (1.38n - 2.76n*(j-2*floor(j/2))) : min(-1.38n+0.46n*(j-2), 1.38n)))
.func kk(t) = floor((t-t0)/tper)

vsup vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {t0-tr/2} {tr} {tr} {tper/2-tr} {tper})
bdiv div 0 v = {vdd}*max(max(pl(time-t0-(kk(time)-1)*tper-off(kk(time)-1)), pl(time-t0-kk(time)*tper-off(kk(time)))), pl(time-t0-(kk(time)+1)*tper-off(kk(time)+1)))
* control nodes: nlk = s or lock point in ns, nmd = 0 sweep, 1 check
vlk nlk 0 dc 0
vmd nmd 0 dc 0
vsr nsr 0 dc 0
vsd nsd 0 dc 0
bsr sel_r 0 v = v(vdd)*v(nsr)
bsd sel_d 0 v = v(vdd)*v(nsd)

xdut ref div sel_r sel_d vdd 0 up upb dn dnb mclk rck pfd_sr
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
cmclk mclk 0 10f
crck rck 0 20f

.options method=trap
.tran 5p 76n 0 10p

.control
set num_threads=1
* accumulators live in the const plot (defined before the first run), so every run's plot sees them
let tp = 6.944444e-9
let t0 = 1e-9
let snom = 1.95
let pwr_worst = 0
let rearm_worst = 100
let slips = 0
let nst = 0
let tau1 = -1
let ton11 = -1
let s = 0
let lock = 0
let slope = 0
let icpt = 0
* states in order: (0,0) (1,1) (0,1) (1,0)
foreach st 00 11 01 10
  if $st = 00
    alter vsr dc=0
    alter vsd dc=0
    let const.s = 0
  end
  if $st = 11
    alter vsr dc=1
    alter vsd dc=1
    let const.s = 0
  end
  if $st = 01
    alter vsr dc=0
    alter vsd dc=1
    let const.s = const.ton11 - const.tau1
  end
  if $st = 10
    alter vsr dc=1
    alter vsd dc=0
    let const.s = -(const.ton11 - const.tau1)
  end
  let sv = const.s
  alter vlk dc=$&sv
  alter vmd dc=0
  tran 5p 63n 0 10p
  let vd = v(vdd)[0]
  let vh = vd/2
  * window centre for this state: pulses of cycle j lie in [min(0,s-1.5), max(0,s+1.5)+2.9] ns (|e| <= 1.38)
  let ce = (s-1.5 lt 0) ? s-1.5 : 0
  let cl = ((s+1.5 gt 0) ? s+1.5 : 0) + 2.9
  let cc = (ce + cl)/2*1e-9
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let np = 0
  let xs = vector(7)
  let ys = vector(7)
  let j = 2
  while j lt 9
    let ta = t0 + j*tp + cc - tp/2
    let tb = ta + tp
    meas tran aup integ v(up) from=$&ta to=$&tb
    meas tran adn integ v(dn) from=$&ta to=$&tb
    let tup = aup/vd*1e9
    let tdn = adn/vd*1e9
    let ee = -1.38 + 0.46*(j-2)
    let x = s + ee
    let y = tup - tdn
    let xs[j-2] = x
    let ys[j-2] = y
    * line fit on the five inner points (e = -0.92 .. +0.92 from s, which may differ from the lock point)
    if j gt 2
      if j lt 8
        let sx = sx + x
        let sy = sy + y
        let sxx = sxx + x*x
        let sxy = sxy + x*y
        let np = np + 1
      end
    end
    echo "curve $st $&x $&tup $&tdn"
    if $st = 00
      if j = 5
        let const.tau1 = tup
      end
    end
    if $st = 11
      if j = 5
        let const.ton11 = tup
      end
    end
    let j = j + 1
  end
  let const.slope = (np*sxy - sx*sy)/(np*sxx - sx*sx)
  let const.icpt = (sy - const.slope*sx)/np
  let const.lock = -const.icpt/const.slope
  let lin = 0
  let j = 0
  while j lt 7
    * departure from the line, over the points within 1.38 ns of the lock point
    if abs(xs[j] - const.lock) le 1.39
      let dv = abs(ys[j] - (const.slope*xs[j] + const.icpt))
      if dv gt lin
        let lin = dv
      end
    end
    let j = j + 1
  end
  let lin_ps = lin*1000
  let slv = const.slope
  let lkv = const.lock
  echo "slope_{$st} = $&slv"
  echo "lock_{$st}_ns = $&lkv"
  echo "lin_{$st}_ps = $&lin_ps"

  * ---- check run: lock point, then +-1.38 ns alternating ----
  alter vlk dc=$&lkv
  alter vmd dc=1
  tran 5p 76n 0 10p
  let vd = v(vdd)[0]
  let vh = vd/2
  let lk = const.lock
  let ce = (lk-1.5 lt 0) ? lk-1.5 : 0
  let cl = ((lk+1.5 gt 0) ? lk+1.5 : 0) + 2.9
  let cc = (ce + cl)/2*1e-9
  let j = 2
  while j lt 10
    let ta = t0 + j*tp + cc - tp/2
    let tb = ta + tp
    meas tran aup integ v(up) from=$&ta to=$&tb
    meas tran adn integ v(dn) from=$&ta to=$&tb
    let ee = 1.38*(1 - 2*(j - 2*floor(j/2)))
    let ee1 = -ee
    let y = (aup - adn)/vd*1e9
    let yfit = const.slope*(lk + ee) + const.icpt
    * release of the later reset after this cycle's first edge
    let tfirst = t0 + j*tp + ((lk + ee lt 0) ? (lk + ee)*1e-9 : 0)
    meas tran trr when v(xdut.rbr)=$&vh rise=1 td=$&tfirst
    meas tran trd when v(xdut.rbd)=$&vh rise=1 td=$&tfirst
    let trel = (trr gt trd) ? trr : trd
    let tnref = t0 + (j+1)*tp
    let tndiv = t0 + (j+1)*tp + (lk + ee1)*1e-9
    let tnext = (tnref lt tndiv) ? tnref : tndiv
    let mrg = (tnext - trel)*1e9
    echo "check $st $&ee $&y $&yfit $&mrg"
    if mrg lt const.rearm_worst
      let const.rearm_worst = mrg
    end
    if abs(y - yfit) gt 0.3
      let const.slips = const.slips + 1
    end
    if mrg lt 0
      let const.slips = const.slips + 1
    end
    let j = j + 1
  end
  let ta = t0 + 2*tp
  let tb = t0 + 10*tp
  meas tran isup avg i(vsup) from=$&ta to=$&tb
  let pw = -isup*vd*1000
  echo "pfd_power_{$st}_mw = $&pw"
  if pw gt const.pwr_worst
    let const.pwr_worst = pw
  end
  * mclk and rck at the lock point (cycle 1, e = 0): delay from ref falling and from div rising
  let tf = t0 + tp + tp/2
  meas tran tmc when v(mclk)=$&vh rise=1 td=$&tf
  let mclk_dly = (tmc - tf)*1e9
  let td1 = t0 + tp + lk*1e-9
  meas tran trc when v(rck)=$&vh rise=1 td=$&td1
  let rck_dly = (trc - td1)*1e9
  echo "mclk_delay_{$st}_ns = $&mclk_dly"
  echo "rck_delay_{$st}_ns = $&rck_dly"
  let const.nst = const.nst + 1
end
let tau1v = const.tau1
let tau2v = const.ton11 - const.tau1
let rmv = const.rearm_worst
let slv = const.slips
let pwv = const.pwr_worst
let nsv = const.nst
echo "tau1_ns = $&tau1v"
echo "tau2_ns = $&tau2v"
echo "rearm_margin_ns = $&rmv"
echo "pfd_slips = $&slv"
echo "pfd_power_mw = $&pwv"
echo "pfd_states_run = $&nsv"
.endc
.end
