retime bench: mmd + retime + pfd_sr, the divider edge swept over s + e in each skew state (DR1)
* The divider is the project's mmd (cells/mmd.sp) on an ideal rail-to-rail ck at 10 x 144 MHz (1.44 GHz,
* 50 ps edges); its ratio P is the retime flops' q; retime samples the word on pfd_sr's rck; the word
* changes on pfd_sr's mclk. The reference is ideal, 144 MHz.
* The word is an ideal pattern of the MASH's range, P = 10 + y, y = -2 +4 -3 +1 -1 +3 -3 +1 (period 8, sum 0,
* never the same word twice in a row): a 3-bit counter on mclk rising, its output delay tcw = 1.2 ns (worst
* for setup) for cycles 5 to 12 and 0.3 ns (worst for hold) for cycles 13 to 20 of one run. Two counters count
* the same edges, and the word switches from the slow one to the fast one 4 ns after mclk 12, when both hold
* the same count. With the ratio's mean exactly 10 the divider edge walks over e = Tck x (running sum of y),
* a span of 4 Tck = 2.78 ns: every cycle of a pattern period sits at a different e.
* The word is held at 10 for the first 25 ns, and the retime flops start at P = 10, so the divider's phase is
* the same in every run; each state's runs delay the reference so that the divider edges' mean offset m0 from
* the undelayed reference sits on the lock point (s = +1.87 ns (0,1), 0 (0,0), -1.87 ns (1,0): tau2 and lock
* points of benches/pfd.sp at tt).
* Each cycle's e is the pfd's up-minus-dn on-time (transfer slope 1).
* Each run is centred on the lock point: if the middle of the e span of cycles 5 to 12 misses 0 by more than
* 0.15 ns, the reference moves by the miss and the run is repeated, at most three runs for each state
* (retime_runs counts the judged runs only). The run pauses after cycle 12 for that check and resumes only
* when it is judged, so a miss costs 13 reference cycles, not the whole run. The start: m0 = 1.82 ns, read
* at tt with the retimed divider, the flops starting at P = 10 and the counters at the first rck after 20 ns
* (the state 00 runs of commit 89ce5c1 centred at 1.824 ns after one miss of 0.704 ns from 1.12 ns); the
* divider's legal start (below) keeps it at every corner. A miss in state 00 is the start-up phase,
* common to every state (rdc); a further miss in state 01 is the skew's tau2 against 1.87 ns, which state 10
* takes with the opposite sign (dts).
* Time step: trap, 20 ps at most: against 10 ps the divider's edges of release 1's calibration run at tt (its
* deck as signoff wrote it, run by hand) moved by at most 1.3 ps, against setup and hold margins of 0.9 and
* 2.0 ns, and the run took 7486 time points against 11610.
* Figures:
*   retime_wrong_words  judged divider cycles whose length is not the pattern's ratio (a word repeated,
*                       skipped or sampled while changing), plus samples where q after rck differs from
*                       the word before rck
*   retime_setup_ns     least time from the last word change to rck rising (50 % points)
*   retime_hold_ns      least time from rck rising to the next word change
*   retime_p_setup_ns   least time from the last change of q (the MMD's P) to the next ck edge at which the
*                       MMD reads P (one ck period before the fdiv edge that the reading launches)
*   retime_p_hold_ns    least time from the ck edge at which the MMD read P to the first change of q after it
*   retime_e_min_ns, retime_e_max_ns   range of e covered by the judged cycles
*   retime_power_mw     average supply power of retime alone (own supply source), worst pattern period

.include cells/pfd_sr.sp
.include cells/retime.sp
.include cells/mmd.sp

.param tper=6.944444n tck={tper/10} t0=1n tr=50p wd={tper/2}
.func clamp01(x) = min(max(x,0),1)
.func pl(x) = clamp01((x+tr/2)/tr)*clamp01((wd+tr/2-x)/tr)
.func kk(t) = floor((t-t0-v(nrd)*1n)/tper)
.func ph(t) = t-t0-v(nrd)*1n

vsup vdd 0 {vdd}
vsupr vddr 0 {vdd}
* reference: ideal pulses, delayed by v(nrd) ns
bref ref 0 v = {vdd}*max(pl(ph(time)-kk(time)*tper), pl(ph(time)-(kk(time)+1)*tper))
vrd nrd 0 dc 0
vck ck 0 pulse(0 {vdd} 0 {tr} {tr} {tck/2-tr} {tck})
vsr nsr 0 dc 0
vsd nsd 0 dc 0
bsr sel_r 0 v = v(vdd)*v(nsr)
bsd sel_d 0 v = v(vdd)*v(nsd)

xmmd ck q3 q2 q1 q0 vdd 0 fdiv mmd
xpfd ref fdiv sel_r sel_d vdd 0 up upb dn dnb mclk rck pfd_sr
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
cmclk mclk 0 10f
xret d3 d2 d1 d0 rck vddr 0 q3 q2 q1 q0 retime
* The retime flops hold P = 10 from the start (their nodes set with uic, 1.1 V for a high node at every corner).
* From 0 V they held P = 0 until the first rck, and the divider's start from every node at 0 V then raced that
* rck and came out 3 ck periods apart in runs whose reference was placed differently.
.ic v(q3)=1.1 v(xret.xb3.qb)=0 v(xret.xb3.n2)=1.1 v(xret.xb3.n1)=0
.ic v(q2)=0 v(xret.xb2.qb)=1.1 v(xret.xb2.n2)=1.1 v(xret.xb2.n1)=1.1
.ic v(q1)=1.1 v(xret.xb1.qb)=0 v(xret.xb1.n2)=1.1 v(xret.xb1.n1)=0
.ic v(q0)=0 v(xret.xb0.qb)=1.1 v(xret.xb0.n2)=1.1 v(xret.xb0.n1)=1.1
* The divider starts in a legal state of its count at P = 10 (ck low, fdiv high, cells 2 and 3 at the end of
* their cycle), the state its own start from 0 V reached at tt after 20 ck periods. From 0 V its first cycle
* came out 6 ck periods long at tt and 9 at ss_hot, so its edges stood 2 ck later at ss_hot, the centring moved
* the reference by a whole period and the judged cycles took in the held word. From this state the edges fall
* at 1.50 ns + k tper at tt (as from 0 V), 1.53 ns at ss_hot and 1.48 ns at ff_cold.
.ic v(fdiv)={vdd} v(xmmd.xe.fdiv_early)={vdd} v(xmmd.xe.b4)={vdd} v(xmmd.mo2)={vdd} v(xmmd.mo3)={vdd}
.ic v(xmmd.c2)={vdd} v(xmmd.p1l)={vdd} v(xmmd.xe.p3l)={vdd} v(xmmd.xe.ckn)={vdd}
.ic v(xmmd.xc1.b1)={vdd} v(xmmd.xc1.b2)={vdd} v(xmmd.xc1.mob)={vdd} v(xmmd.xc2.b1)={vdd} v(xmmd.xc2.b2)={vdd}
.ic v(xmmd.xe.a1)={vdd} v(xmmd.xe.a2)={vdd} v(xmmd.xe.b1)={vdd} v(xmmd.xe.b2)={vdd}

* ---- ideal MASH word: two identical 3-bit counters on mclk, word delay 1.2 ns (s) and 0.3 ns (f) ----
* clk_delay + half the 50 ps DAC edge = tcw at the 50 % point. Counter bit 0 toggles at each word change.
* Both counters are held reset until the first rck after 20 ns. Counting from 0 V, they took mclk's two edges
* of the first ns differently (the slow counter, still busy with the first one, missed the second), and the
* pattern's first word then hung on where the reference sat. From an rck edge, the next mclk edge comes half a
* reference period later in every state (DR1), so the first word retimed is the same in every run.
aadc [mclk rck ngo] [dmclk drck dgo] adcm
vgo ngo 0 pwl(0 0 20n 0 20.05n {vdd})
agate dgo drck nul nul go crst gatem
.model gatem d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model adcm adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model xorm d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model andm d_and(rise_delay=1e-12 fall_delay=1e-12)
.model ffs d_dff(clk_delay=1.175n set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model fff d_dff(clk_delay=0.275n set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model dacm dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
as0 sc0b dmclk nul crst sc0 sc0b ffs
axs1 [sc1 sc0] sd1 xorm
as1 sd1 dmclk nul crst sc1 sc1b ffs
aas [sc1 sc0] sa01 andm
axs2 [sc2 sa01] sd2 xorm
as2 sd2 dmclk nul crst sc2 sc2b ffs
af0 fc0b dmclk nul crst fc0 fc0b fff
axf1 [fc1 fc0] fd1 xorm
af1 fd1 dmclk nul crst fc1 fc1b fff
aaf [fc1 fc0] fa01 andm
axf2 [fc2 fa01] fd2 xorm
af2 fd2 dmclk nul crst fc2 fc2b fff
adacs [sc2 sc1 sc0] [cs2 cs1 cs0] dacm
adacf [fc2 fc1 fc0] [cf2 cf1 cf0] dacm
* nw = 1 selects the slow counter (tcw 1.2 ns), 0 the fast one (0.3 ns) from v(nsw) ns on; c = count 0..7
vsw nsw 0 dc 1000
bnw nw 0 v = clamp01((v(nsw)*1n - time)/50p + 0.5)
bc2 c2 0 v = v(nw)*v(cs2) + (1-v(nw))*v(cf2)
bc1 c1 0 v = v(nw)*v(cs1) + (1-v(nw))*v(cf1)
bc0 c0 0 v = v(nw)*v(cs0) + (1-v(nw))*v(cf0)
* pattern by count: 8 14 7 11 9 13 7 11 = 1000 1110 0111 1011 1001 1101 0111 1011 (P3..P0)
* bit3 = NOT(c1 AND NOT c0); bit2 = c1 XOR c0; bit1 = c1 OR (NOT c2 AND c0); bit0 = c2 OR c1
.func w3(a,b,c) = 1 - b*(1-c)
.func w2(a,b,c) = b + c - 2*b*c
.func w1(a,b,c) = b + (1-a)*(1-b)*c
.func w0(a,b,c) = a + b - a*b
* The word is 10 (1010) until ten = 25 ns, so the divider's phase at the pattern's start is the same in
* every run whatever tcw and the reference delay; from then on it follows the words the retime flops take.
.param ten=25n
bd3 d3 0 v = {vdd}*((time < ten) ? 1 : w3(v(c2),v(c1),v(c0)))
bd2 d2 0 v = {vdd}*((time < ten) ? 0 : w2(v(c2),v(c1),v(c0)))
bd1 d1 0 v = {vdd}*((time < ten) ? 1 : w1(v(c2),v(c1),v(c0)))
bd0 d0 0 v = {vdd}*((time < ten) ? 0 : w0(v(c2),v(c1),v(c0)))
btg dtg 0 v = {vdd}*v(c0)

.options method=trap
.tran 5p 152n 0 20p

.control
set num_threads=1
let tp = 6.944444e-9
let tck = tp/10
let t0 = 1e-9
let snom = 1.87
* pattern of ratios by count 0..7
let pat = vector(8)
let pat[0] = 8
let pat[1] = 14
let pat[2] = 7
let pat[3] = 11
let pat[4] = 9
let pat[5] = 13
let pat[6] = 7
let pat[7] = 11
let wrong = 0
let judged = 0
let setup_worst = 100
let hold_worst = 100
let psetup_worst = 100
let phold_worst = 100
let emin = 100
let emax = -100
let pwr_worst = 0
let nruns = 0
let miss = 1
let ncen = 0
let rdc = 0
let s = 0
let rd = 0
let cc = 0
let dm = 0
* ---- the start: the divider edges' mean offset from the undelayed reference (see the header) ----
let rd0 = 0
let m0 = 1.82
let dts = 0
foreach st 00 01 10
  if $st = 00
    alter vsr dc=0
    alter vsd dc=0
    let const.s = 0
  end
  if $st = 01
    alter vsr dc=0
    alter vsd dc=1
    let const.s = const.snom
  end
  if $st = 10
    alter vsr dc=1
    alter vsd dc=0
    let const.s = -const.snom
  end
  * the run's start: the start-up phase learned so far (rdc), and in state 10 the skew's correction learned in
  * state 01 with its sign turned (dts)
  let const.rdc = const.rdc + const.dts
  let const.dts = 0
  * window for cycle j: its pulses lie in [min(0, s-1.5), max(0, s+1.5) + 2.9] ns from the ref edge
  let ce = (s-1.5 lt 0) ? s-1.5 : 0
  let cl = ((s+1.5 gt 0) ? s+1.5 : 0) + 2.9
  let cc = (ce + cl)/2*1e-9
  let const.cc = cc
  * reference phase for this state: the middle of the divider edges' span put on the lock point (s); the
  * pattern's running sums (-2 2 -1 0 -1 2 -1 0) average 1/8 ck period below the middle of their span
  * (plus the centring correction found so far, rdc: the start-up phase is the same in each state)
  let const.rd = const.rd0 + const.m0 + 0.125*tck*1e9 - s + const.rdc
  let rdv = const.rd
  alter vrd dc=$&rdv
  echo "phase $st rd $&rdv"
  * ---- one run: tcw 1.2 ns for cycles 5 to 12, then 0.3 ns for cycles 13 to 20 ----
  * centring: the divider's start-up phase and the pattern's rotation at ten (how many mclk edges come
  * before it) depend on the cells, on rd and on tcw, so the calibration may miss; a run whose judged
  * edges (e from up and dn, taken from the lock point) miss 0 by more than 0.15 ns in the middle of
  * their span moves the reference by the miss and runs again: at most three runs, the last one judged
  let const.dm = (const.s gt 0) ? const.snom : 0
  let const.miss = 1
  let const.ncen = 0
  while const.miss gt 0.15
    let rdv = const.rd
    alter vrd dc=$&rdv
    let tswv = (t0 + const.rd*1e-9 + 12.5*tp + const.dm*1e-9 + 4e-9)*1e9
    alter vsw dc=$&tswv
    let tcen = t0 + const.rd*1e-9 + 12.5*tp + const.cc + 0.1e-9
    let tend = t0 + const.rd*1e-9 + 21*tp + const.s*1e-9 + 2.5e-9
    delete all
    stop when time > $&tcen
    tran 5p $&tend 0 20p uic
    let vd = v(vdd)[0]
    let emn = 100
    let emx = -100
    let j = 5
    while j lt 13
      let ta = t0 + const.rd*1e-9 + j*tp + const.cc - tp/2
      let tb = ta + tp
      meas tran aup integ v(up) from=$&ta to=$&tb
      meas tran adn integ v(dn) from=$&ta to=$&tb
      let ea = (aup - adn)/vd*1e9
      if ea lt emn
        let emn = ea
      end
      if ea gt emx
        let emx = ea
      end
      let j = j + 1
    end
    let mid = (emn + emx)/2
    let const.miss = abs(mid)
    let const.ncen = const.ncen + 1
    let ncv = const.ncen
    let rdw = const.rd
    echo "centring $st run $&ncv rd $&rdw e $&emn .. $&emx miss $&mid"
    if const.ncen ge 3
      let const.miss = 0
    end
    if const.miss gt 0.15
      let const.rd = const.rd + mid
      if $st = 01
        let const.dts = const.dts - 2 * mid
      end
      let const.rdc = const.rdc + mid
    end
  end
  * the judged run's own miss moves the next states' start too (it is left in this state's run)
  if $st = 01
    let const.dts = const.dts - 2 * mid
  end
  let const.rdc = const.rdc + mid
  delete all
  resume
  let vd = v(vdd)[0]
  let vh = vd/2
  foreach w 1 0
    if $w = 1
      let j0 = 5
    else
      let j0 = 13
    end
    let j1 = j0 + 8
    * divider periods in ck periods, one pattern period, against the pattern at its best rotation
    let np = vector(8)
    let j = j0
    while j lt j1
      let tr0 = t0 + const.rd*1e-9 + j*tp
      let tsa = tr0 + const.s*1e-9 - 2.5e-9
      let tsb = tsa + tp
      meas tran f1 when v(fdiv)=$&vh rise=1 td=$&tsa
      meas tran f2 when v(fdiv)=$&vh rise=1 td=$&tsb
      let np[j-j0] = floor((f2 - f1)/tck + 0.5)
      let j = j + 1
    end
    let bestm = 100
    let r = 0
    while r lt 8
      let m = 0
      let k = 0
      while k lt 8
        let ix = r + k - 8*floor((r + k)/8)
        if np[k] ne pat[ix]
          let m = m + 1
        end
        let k = k + 1
      end
      if m lt bestm
        let bestm = m
      end
      let r = r + 1
    end
    let const.wrong = const.wrong + bestm
    let npv0 = np[0]
    let npv1 = np[1]
    let npv2 = np[2]
    let npv3 = np[3]
    let npv4 = np[4]
    let npv5 = np[5]
    let npv6 = np[6]
    let npv7 = np[7]
    echo "ratios $st tcw$w $&npv0 $&npv1 $&npv2 $&npv3 $&npv4 $&npv5 $&npv6 $&npv7 mismatches $&bestm"
    * each sample: q after rck against the word before it; setup, hold and e
    let j = j0
    while j lt j1
      let tr0 = t0 + const.rd*1e-9 + j*tp
      let tsearch = tr0 + const.s*1e-9 - 2.5e-9
      meas tran trk when v(rck)=$&vh rise=1 td=$&tsearch
      let ta = tr0 + const.cc - tp/2
      let tb = ta + tp
      meas tran aup integ v(up) from=$&ta to=$&tb
      meas tran adn integ v(dn) from=$&ta to=$&tb
      let eact = (aup - adn)/vd*1e9
      let tdb = trk - 0.05e-9
      let tqa = trk + 1.0e-9
      meas tran x3 find v(d3) at=$&tdb
      meas tran x2 find v(d2) at=$&tdb
      meas tran x1 find v(d1) at=$&tdb
      meas tran x0 find v(d0) at=$&tdb
      meas tran y3 find v(q3) at=$&tqa
      meas tran y2 find v(q2) at=$&tqa
      meas tran y1 find v(q1) at=$&tqa
      meas tran y0 find v(q0) at=$&tqa
      let wdv = 8*(x3 gt vh) + 4*(x2 gt vh) + 2*(x1 gt vh) + (x0 gt vh)
      let wqv = 8*(y3 gt vh) + 4*(y2 gt vh) + 2*(y1 gt vh) + (y0 gt vh)
      let bad = (wqv ne wdv) ? 1 : 0
      let tsb = trk - tp + 0.05e-9
      meas tran twp when v(dtg)=$&vh cross=1 td=$&tsb
      meas tran twn when v(dtg)=$&vh cross=1 td=$&trk
      let su = (trk - twp)*1e9
      let ho = (twn - trk)*1e9
      * P at the MMD: q's changes after this rck against the ck edges where the MMD reads P, one ck
      * period before the fdiv edge that each reading launches (the one before rck and the next one)
      let tsa = trk - 3e-9
      meas tran tfc when v(fdiv)=$&vh rise=1 td=$&tsa
      meas tran tfn when v(fdiv)=$&vh rise=1 td=$&trk
      let tsa = tfc - 1.5*tck
      meas tran trp when v(ck)=$&vh rise=1 td=$&tsa
      let tsa = tfn - 1.5*tck
      meas tran trn when v(ck)=$&vh rise=1 td=$&tsa
      let tqb = trk - 0.05e-9
      meas tran z3 find v(q3) at=$&tqb
      meas tran z2 find v(q2) at=$&tqb
      meas tran z1 find v(q1) at=$&tqb
      meas tran z0 find v(q0) at=$&tqb
      let tql = trk
      let tqf = tqa
      if (z3 gt vh) ne (y3 gt vh)
        meas tran tq3 when v(q3)=$&vh cross=1 td=$&trk
        let tql = (tq3 gt tql) ? tq3 : tql
        let tqf = (tq3 lt tqf) ? tq3 : tqf
      end
      if (z2 gt vh) ne (y2 gt vh)
        meas tran tq2 when v(q2)=$&vh cross=1 td=$&trk
        let tql = (tq2 gt tql) ? tq2 : tql
        let tqf = (tq2 lt tqf) ? tq2 : tqf
      end
      if (z1 gt vh) ne (y1 gt vh)
        meas tran tq1 when v(q1)=$&vh cross=1 td=$&trk
        let tql = (tq1 gt tql) ? tq1 : tql
        let tqf = (tq1 lt tqf) ? tq1 : tqf
      end
      if (z0 gt vh) ne (y0 gt vh)
        meas tran tq0 when v(q0)=$&vh cross=1 td=$&trk
        let tql = (tq0 gt tql) ? tq0 : tql
        let tqf = (tq0 lt tqf) ? tq0 : tqf
      end
      let psu = (trn - tql)*1e9
      let pho = (tqf - trp)*1e9
      echo "sample $st tcw$w $&eact $&wdv $&wqv $&bad $&su $&ho $&psu $&pho"
      if psu lt const.psetup_worst
        let const.psetup_worst = psu
      end
      if pho lt const.phold_worst
        let const.phold_worst = pho
      end
      let const.judged = const.judged + 1
      let const.wrong = const.wrong + bad
      if su lt const.setup_worst
        let const.setup_worst = su
      end
      if ho lt const.hold_worst
        let const.hold_worst = ho
      end
      if eact lt const.emin
        let const.emin = eact
      end
      if eact gt const.emax
        let const.emax = eact
      end
      let j = j + 1
    end
    let ta = t0 + j0*tp
    let tb = t0 + j1*tp
    meas tran isup avg i(vsupr) from=$&ta to=$&tb
    let pw = -isup*vd*1000
    if pw gt const.pwr_worst
      let const.pwr_worst = pw
    end
  end
  let const.nruns = const.nruns + 1
end
let wv = const.wrong
let jv = const.judged
let suv = const.setup_worst
let hov = const.hold_worst
let psv = const.psetup_worst
let phv = const.phold_worst
let e1v = const.emin
let e2v = const.emax
let pwv = const.pwr_worst
let nrv = const.nruns
echo "retime_wrong_words = $&wv"
echo "retime_judged_samples = $&jv"
echo "retime_setup_ns = $&suv"
echo "retime_hold_ns = $&hov"
echo "retime_p_setup_ns = $&psv"
echo "retime_p_hold_ns = $&phv"
echo "retime_e_min_ns = $&e1v"
echo "retime_e_max_ns = $&e2v"
echo "retime_power_mw = $&pwv"
echo "retime_runs = $&nrv"
.endc
.end
