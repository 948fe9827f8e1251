mmd_delay bench: the divider's ck to fdiv delay against each word bit at its pins (RV12)
* The project's mmd (cells/mmd.sp) at the top of the ck range, 1.61 GHz, where the retiming flop has least
* setup. ck comes from two inverters of cml2cmos's output size on their own supply, fed by a 50 ps pulse, and carries
* lo_count's pin. fdiv drives 20 fF (detector, retime clock path and watchdog) and, through two small
* inverters, the retime flops' clock, as rck does in skew state (0,0). The word reaches p3..p0 through the
* retime flops (cells/retime.sp, own supply), so the pins change just after each fdiv rising edge.
* Word: a ripple counter of fdiv rising edges looks up 10, 10, 10, then the tuning bench's tour of every
* ordered transition of 7..14 (benches/tuning.py, ratio_sequence), then 7. Over the tour each ratio ends
* before each of the eight words, so every bit stands at the pins half the time, whatever the ratio that ends.
* Edges 6 to 69 are judged (the tour's 64 transitions); periods 4 to 69 are counted.
* Figures:
*   t_mmd_pN_step_ps      mean delay from the driver's input edge to fdiv with pN = 1 at the pins, minus with
*                         pN = 0 (from the driver's input, so that a kick of the divider's load on ck counts)
*   t_ck_fdiv_ps          mean ck rising to fdiv rising (50 %)
*   mmd_ratio_errors      periods whose ck count differs from the word at the pins at the period's first edge
*   mmd_flop_setup_ps     least time from fdiv_early rising to the ck edge that retimes it
*   mmd_flop_hold_ps      least time from the ck edge before that to fdiv_early rising
*   p_mmd_mw, p_ck_mw     divider supply, and the ck driver's (the divider's ck pins)

.include cells/mmd.sp
.include cells/retime.sp

.param tr=50p tck0=621.118p
* the run starts from every node at 0 V (uic): the divider settles within its first cycles, before edge 4
vsup  vdd  0 {vdd}
vsupk vddk 0 {vdd}
vsupr vddr 0 {vdd}

* ck: cml2cmos's output inverter (1u / 2u) behind one of the same size
vckin ckin 0 pulse(0 {vdd} 1n {tr} {tr} {tck0/2-tr} {tck0})
xnk1 ckb ckin 0    0    sg13_lv_nmos w=1u l=0.13u
xpk1 ckb ckin vddk vddk sg13_lv_pmos w=2u l=0.13u
xnk2 ck  ckb  0    0    sg13_lv_nmos w=1u l=0.13u
xpk2 ck  ckb  vddk vddk sg13_lv_pmos w=2u l=0.13u
cckb ckb 0 4f
cck  ck  0 6f                       ; cml2cmos's own wire and lo_count's pin

xmmd ck p3 p2 p1 p0 vdd 0 fdiv mmd
cfd  fdiv 0 20f

* rck: fdiv through two small inverters
xnr1 fdivb fdiv 0    0    sg13_lv_nmos w=0.5u l=0.13u
xpr1 fdivb fdiv vddr vddr sg13_lv_pmos w=1u   l=0.13u
xnr2 rck fdivb  0    0    sg13_lv_nmos w=1u   l=0.13u
xpr2 rck fdivb  vddr vddr sg13_lv_pmos w=2u   l=0.13u
cfdb fdivb 0 2f
xret d3 d2 d1 d0 rck vddr 0 p3 p2 p1 p0 retime

* ---- word: 7-bit ripple counter of fdiv rising edges, the table of words by count ----
aadf [fdiv] [fdivd] adc_w
.model adc_w adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
aq0 q0b fdivd NULL NULL q0 q0b dff_first
aq1 q1b q0b   NULL NULL q1 q1b dff_ripple
aq2 q2b q1b   NULL NULL q2 q2b dff_ripple
aq3 q3b q2b   NULL NULL q3 q3b dff_ripple
aq4 q4b q3b   NULL NULL q4 q4b dff_ripple
aq5 q5b q4b   NULL NULL q5 q5b dff_ripple
aq6 q6b q5b   NULL NULL q6 q6b dff_ripple
.model dff_first  d_dff(clk_delay=0.4n set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model dff_ripple d_dff(clk_delay=30p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
adac [q0 q1 q2 q3 q4 q5 q6] [n0 n1 n2 n3 n4 n5 n6] dac_w
.model dac_w dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
bcnt cnt 0 v = v(n0) + 2*v(n1) + 4*v(n2) + 8*v(n3) + 16*v(n4) + 32*v(n5) + 64*v(n6)
bd3 d3 0 v = {vdd}*pwl(v(cnt),
+ -0.5,1, -0.3,1, 0.3,1, 0.7,1, 1.3,1, 1.7,1, 2.3,1, 2.7,0, 3.3,0, 3.7,1, 4.3,1, 4.7,1,
+ 5.3,1, 5.7,1, 6.3,1, 6.7,1, 7.3,1, 7.7,1, 8.3,1, 8.7,1, 9.3,1, 9.7,1, 10.3,1, 10.7,1,
+ 11.3,1, 11.7,0, 12.3,0, 12.7,1, 13.3,1, 13.7,1, 14.3,1, 14.7,1, 15.3,1, 15.7,0, 16.3,0, 16.7,0,
+ 17.3,0, 17.7,1, 18.3,1, 18.7,1, 19.3,1, 19.7,1, 20.3,1, 20.7,1, 21.3,1, 21.7,1, 22.3,1, 22.7,0,
+ 23.3,0, 23.7,1, 24.3,1, 24.7,1, 25.3,1, 25.7,1, 26.3,1, 26.7,1, 27.3,1, 27.7,1, 28.3,1, 28.7,1,
+ 29.3,1, 29.7,1, 30.3,1, 30.7,1, 31.3,1, 31.7,1, 32.3,1, 32.7,0, 33.3,0, 33.7,1, 34.3,1, 34.7,1,
+ 35.3,1, 35.7,1, 36.3,1, 36.7,1, 37.3,1, 37.7,1, 38.3,1, 38.7,0, 39.3,0, 39.7,1, 40.3,1, 40.7,1,
+ 41.3,1, 41.7,0, 42.3,0, 42.7,1, 43.3,1, 43.7,1, 44.3,1, 44.7,1, 45.3,1, 45.7,1, 46.3,1, 46.7,1,
+ 47.3,1, 47.7,1, 48.3,1, 48.7,1, 49.3,1, 49.7,1, 50.3,1, 50.7,1, 51.3,1, 51.7,1, 52.3,1, 52.7,1,
+ 53.3,1, 53.7,1, 54.3,1, 54.7,1, 55.3,1, 55.7,1, 56.3,1, 56.7,1, 57.3,1, 57.7,1, 58.3,1, 58.7,1,
+ 59.3,1, 59.7,1, 60.3,1, 60.7,1, 61.3,1, 61.7,1, 62.3,1, 62.7,1, 63.3,1, 63.7,1, 64.3,1, 64.7,1,
+ 65.3,1, 65.7,1, 66.3,1, 66.7,0, 67.3,0, 67.7,0, 68.3,0, 68.7,0, 69.3,0, 69.7,0, 70.3,0, 70.7,0,
+ 71.3,0, 71.7,0, 72.3,0, 72.7,0, 73.3,0, 73.7,0, 74.3,0, 74.7,0, 75.3,0, 75.7,0, 76.3,0, 76.7,0,
+ 77.3,0, 77.7,0, 78.3,0, 78.7,0, 79.3,0, 80.5,0)
bd2 d2 0 v = {vdd}*pwl(v(cnt),
+ -0.5,0, -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0, 2.7,1, 3.3,1, 3.7,0, 4.3,0, 4.7,0,
+ 5.3,0, 5.7,0, 6.3,0, 6.7,0, 7.3,0, 7.7,0, 8.3,0, 8.7,0, 9.3,0, 9.7,0, 10.3,0, 10.7,0,
+ 11.3,0, 11.7,1, 12.3,1, 12.7,0, 13.3,0, 13.7,1, 14.3,1, 14.7,0, 15.3,0, 15.7,1, 16.3,1, 16.7,1,
+ 17.3,1, 17.7,0, 18.3,0, 18.7,1, 19.3,1, 19.7,0, 20.3,0, 20.7,1, 21.3,1, 21.7,0, 22.3,0, 22.7,1,
+ 23.3,1, 23.7,0, 24.3,0, 24.7,1, 25.3,1, 25.7,0, 26.3,0, 26.7,0, 27.3,0, 27.7,0, 28.3,0, 28.7,1,
+ 29.3,1, 29.7,1, 30.3,1, 30.7,0, 31.3,0, 31.7,0, 32.3,0, 32.7,1, 33.3,1, 33.7,1, 34.3,1, 34.7,1,
+ 35.3,1, 35.7,0, 36.3,0, 36.7,1, 37.3,1, 37.7,1, 38.3,1, 38.7,1, 39.3,1, 39.7,1, 40.3,1, 40.7,1,
+ 41.3,1, 41.7,1, 42.3,1, 42.7,1, 43.3,1, 43.7,1, 44.3,1, 44.7,1, 45.3,1, 45.7,0, 46.3,0, 46.7,0,
+ 47.3,0, 47.7,1, 48.3,1, 48.7,0, 49.3,0, 49.7,0, 50.3,0, 50.7,0, 51.3,0, 51.7,1, 52.3,1, 52.7,1,
+ 53.3,1, 53.7,1, 54.3,1, 54.7,0, 55.3,0, 55.7,1, 56.3,1, 56.7,0, 57.3,0, 57.7,0, 58.3,0, 58.7,1,
+ 59.3,1, 59.7,1, 60.3,1, 60.7,0, 61.3,0, 61.7,0, 62.3,0, 62.7,1, 63.3,1, 63.7,0, 64.3,0, 64.7,0,
+ 65.3,0, 65.7,1, 66.3,1, 66.7,1, 67.3,1, 67.7,1, 68.3,1, 68.7,1, 69.3,1, 69.7,1, 70.3,1, 70.7,1,
+ 71.3,1, 71.7,1, 72.3,1, 72.7,1, 73.3,1, 73.7,1, 74.3,1, 74.7,1, 75.3,1, 75.7,1, 76.3,1, 76.7,1,
+ 77.3,1, 77.7,1, 78.3,1, 78.7,1, 79.3,1, 80.5,1)
bd1 d1 0 v = {vdd}*pwl(v(cnt),
+ -0.5,1, -0.3,1, 0.3,1, 0.7,1, 1.3,1, 1.7,1, 2.3,1, 2.7,1, 3.3,1, 3.7,0, 4.3,0, 4.7,1,
+ 5.3,1, 5.7,1, 6.3,1, 6.7,1, 7.3,1, 7.7,0, 8.3,0, 8.7,1, 9.3,1, 9.7,0, 10.3,0, 10.7,0,
+ 11.3,0, 11.7,1, 12.3,1, 12.7,1, 13.3,1, 13.7,0, 14.3,0, 14.7,1, 15.3,1, 15.7,1, 16.3,1, 16.7,1,
+ 17.3,1, 17.7,0, 18.3,0, 18.7,0, 19.3,0, 19.7,0, 20.3,0, 20.7,0, 21.3,0, 21.7,0, 22.3,0, 22.7,1,
+ 23.3,1, 23.7,1, 24.3,1, 24.7,0, 25.3,0, 25.7,0, 26.3,0, 26.7,0, 27.3,0, 27.7,0, 28.3,0, 28.7,0,
+ 29.3,0, 29.7,1, 30.3,1, 30.7,1, 31.3,1, 31.7,1, 32.3,1, 32.7,1, 33.3,1, 33.7,0, 34.3,0, 34.7,0,
+ 35.3,0, 35.7,1, 36.3,1, 36.7,1, 37.3,1, 37.7,0, 38.3,0, 38.7,1, 39.3,1, 39.7,1, 40.3,1, 40.7,1,
+ 41.3,1, 41.7,1, 42.3,1, 42.7,0, 43.3,0, 43.7,0, 44.3,0, 44.7,1, 45.3,1, 45.7,1, 46.3,1, 46.7,1,
+ 47.3,1, 47.7,0, 48.3,0, 48.7,0, 49.3,0, 49.7,1, 50.3,1, 50.7,0, 51.3,0, 51.7,0, 52.3,0, 52.7,0,
+ 53.3,0, 53.7,0, 54.3,0, 54.7,1, 55.3,1, 55.7,1, 56.3,1, 56.7,0, 57.3,0, 57.7,0, 58.3,0, 58.7,1,
+ 59.3,1, 59.7,0, 60.3,0, 60.7,1, 61.3,1, 61.7,0, 62.3,0, 62.7,1, 63.3,1, 63.7,0, 64.3,0, 64.7,1,
+ 65.3,1, 65.7,0, 66.3,0, 66.7,1, 67.3,1, 67.7,1, 68.3,1, 68.7,1, 69.3,1, 69.7,1, 70.3,1, 70.7,1,
+ 71.3,1, 71.7,1, 72.3,1, 72.7,1, 73.3,1, 73.7,1, 74.3,1, 74.7,1, 75.3,1, 75.7,1, 76.3,1, 76.7,1,
+ 77.3,1, 77.7,1, 78.3,1, 78.7,1, 79.3,1, 80.5,1)
bd0 d0 0 v = {vdd}*pwl(v(cnt),
+ -0.5,0, -0.3,0, 0.3,0, 0.7,0, 1.3,0, 1.7,0, 2.3,0, 2.7,1, 3.3,1, 3.7,0, 4.3,0, 4.7,0,
+ 5.3,0, 5.7,1, 6.3,1, 6.7,0, 7.3,0, 7.7,0, 8.3,0, 8.7,1, 9.3,1, 9.7,0, 10.3,0, 10.7,1,
+ 11.3,1, 11.7,1, 12.3,1, 12.7,1, 13.3,1, 13.7,1, 14.3,1, 14.7,1, 15.3,1, 15.7,1, 16.3,1, 16.7,1,
+ 17.3,1, 17.7,1, 18.3,1, 18.7,0, 19.3,0, 19.7,0, 20.3,0, 20.7,1, 21.3,1, 21.7,0, 22.3,0, 22.7,1,
+ 23.3,1, 23.7,0, 24.3,0, 24.7,1, 25.3,1, 25.7,1, 26.3,1, 26.7,1, 27.3,1, 27.7,0, 28.3,0, 28.7,0,
+ 29.3,0, 29.7,0, 30.3,0, 30.7,0, 31.3,0, 31.7,0, 32.3,0, 32.7,1, 33.3,1, 33.7,1, 34.3,1, 34.7,1,
+ 35.3,1, 35.7,0, 36.3,0, 36.7,0, 37.3,0, 37.7,1, 38.3,1, 38.7,1, 39.3,1, 39.7,0, 40.3,0, 40.7,0,
+ 41.3,0, 41.7,1, 42.3,1, 42.7,0, 43.3,0, 43.7,1, 44.3,1, 44.7,0, 45.3,0, 45.7,1, 46.3,1, 46.7,1,
+ 47.3,1, 47.7,0, 48.3,0, 48.7,1, 49.3,1, 49.7,1, 50.3,1, 50.7,1, 51.3,1, 51.7,1, 52.3,1, 52.7,0,
+ 53.3,0, 53.7,0, 54.3,0, 54.7,1, 55.3,1, 55.7,0, 56.3,0, 56.7,0, 57.3,0, 57.7,0, 58.3,0, 58.7,0,
+ 59.3,0, 59.7,0, 60.3,0, 60.7,0, 61.3,0, 61.7,1, 62.3,1, 62.7,0, 63.3,0, 63.7,1, 64.3,1, 64.7,0,
+ 65.3,0, 65.7,0, 66.3,0, 66.7,1, 67.3,1, 67.7,1, 68.3,1, 68.7,1, 69.3,1, 69.7,1, 70.3,1, 70.7,1,
+ 71.3,1, 71.7,1, 72.3,1, 72.7,1, 73.3,1, 73.7,1, 74.3,1, 74.7,1, 75.3,1, 75.7,1, 76.3,1, 76.7,1,
+ 77.3,1, 77.7,1, 78.3,1, 78.7,1, 79.3,1, 80.5,1)

* xtrtol=7: the XSPICE counter would otherwise cut trtol to 1
.options method=trap xtrtol=7

.control
set num_threads=1
let tck = 1/1.61e9
let tstop = 1e-9 + 760*tck
tran 1p $&tstop 0 10p uic
let tck = 1/1.61e9
let tstop = 1e-9 + 760*tck
let vd = v(vdd)[0]
let vh = vd/2
let tlast = time[length(time)-1]
if tlast lt 0.999*tstop
  echo "ERROR: run stopped at $&tlast s"
  let stop_here = undefined_vector_tran_aborted
end
let kfirst = 6
let klast = 69

* fdiv edges
let tf = vector(klast + 2)*0
let k = 4
while k le klast + 1
  let tfk = -1
  meas tran tfk when v(fdiv)=$&vh rise=$&k
  if tfk le tf[k-1]
    echo "ERROR: fdiv edge $&k missing"
    let stop_here = undefined_vector_fdiv_edge_missing
  end
  let tf[k] = tfk
  let k = k + 1
end

* each edge: the ck edge that launched it, the word at the pins just before it, the flop's margins
let errors = 0
let setup_worst = 1
let hold_worst = 1
let sum1 = vector(4)*0
let num1 = vector(4)*0
let sum0 = vector(4)*0
let num0 = vector(4)*0
let dsum = 0
let k = 4
while k le klast
  let ta = tf[k] - tck
  let tb = tf[k] - 0.1e-9
  meas tran tc when v(ck)=$&vh rise=1 td=$&ta
  meas tran te when v(xmmd.xe.fdiv_early)=$&vh rise=1 td=$&ta
  meas tran x3 find v(p3) at=$&tb
  meas tran x2 find v(p2) at=$&tb
  meas tran x1 find v(p1) at=$&tb
  meas tran x0 find v(p0) at=$&tb
  let word = 8*(x3 gt vh) + 4*(x2 gt vh) + 2*(x1 gt vh) + (x0 gt vh)
  let np = floor((tf[k+1] - tf[k])/tck + 0.5)
  if np ne word
    let errors = errors + 1
    echo "period $&k: $&np ck periods, word $&word"
  end
  if k ge kfirst
    meas tran tci when v(ckin)=$&vh rise=1 td=$&ta
    let dly = tf[k] - tci
    let dsum = dsum + tf[k] - tc
    let bit = vector(4)
    let bit[0] = x0 gt vh
    let bit[1] = x1 gt vh
    let bit[2] = x2 gt vh
    let bit[3] = x3 gt vh
    let sum1 = sum1 + bit*dly
    let num1 = num1 + bit
    let sum0 = sum0 + (1 - bit)*dly
    let num0 = num0 + (1 - bit)
    let su = tc - te
    let ho = te - (tc - tck)
    if su lt setup_worst
      let setup_worst = su
    end
    if ho lt hold_worst
      let hold_worst = ho
    end
  end
  let k = k + 1
end

* figures
let st = (sum1/num1 - sum0/num0)*1e12
let dmean = dsum/(klast - kfirst + 1)*1e12
let ta = tf[kfirst]
let tb = tf[klast]
meas tran isup avg i(vsup) from=$&ta to=$&tb
meas tran isupk avg i(vsupk) from=$&ta to=$&tb
let pm = -isup*vd*1e3
let pk = -isupk*vd*1e3
let s0 = st[0]
let s1 = st[1]
let s2 = st[2]
let s3 = st[3]
let ones0 = num1[0]
let suv = setup_worst*1e12
let hov = hold_worst*1e12
echo "edges judged with p0 = 1: $&ones0 of 64"
echo "t_mmd_p0_step_ps = $&s0"
echo "t_mmd_p1_step_ps = $&s1"
echo "t_mmd_p2_step_ps = $&s2"
echo "t_mmd_p3_step_ps = $&s3"
echo "t_ck_fdiv_ps = $&dmean"
echo "mmd_ratio_errors = $&errors"
echo "mmd_flop_setup_ps = $&suv"
echo "mmd_flop_hold_ps = $&hov"
echo "p_mmd_mw = $&pm"
echo "p_ck_mw = $&pk"
.endc
.end
