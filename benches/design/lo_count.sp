lo_count: the LO counter at 1.35 and 1.61 GHz, off while en low
* ck: ideal rail-to-rail pulse source (40 ps edges, 50 % duty; rising edges at (j + 1/2) T). en low for 5 periods
* (ck running: nothing may toggle), rising and falling in ck's low phase, high for 200 rising edges, then low again for 10 ns (nothing may toggle after the last edge settles).
* Each run reads g7..g0 once a ck period, 0.75 T after each rising edge (outputs settled, next edge not come), and
* decodes the Johnson code: it must equal the number of rising edges since en rose, modulo 16. It also reads the
* code at 144 MHz steps (the reference domain's sampling, at any phase): the code must be the count or the count
* less one (one output in motion), never another value.
* Figures: lo_count_errors (both checks, both frequencies), lo_count_off_toggles (output edges while en low),
* p_lo_count_mw (counting at 1.61 GHz), p_lo_count_off_uw (en low, ck running, 1.61 GHz).
.include cells/lo_count.sp

.options method=trap
.param tck1=0.621118e-9 tck2=0.740741e-9 nen=5 ncyc=200

vddc vddc 0 {vdd}                  ; counter supply, measured
vsel sel 0 0
vck1 ck1 0 pulse(0 {vdd} {tck1/2-20p} 40p 40p {tck1/2-40p} {tck1})
vck2 ck2 0 pulse(0 {vdd} {tck2/2-20p} 40p 40p {tck2/2-40p} {tck2})
bck ck 0 v = v(sel) < 0.5 ? v(ck1) : v(ck2)
* en rises at (nen + 1/4) T, in the middle of a ck-low phase, and falls ncyc periods later
ven1 en1 0 pwl(0 0 {tck1*(nen+0.25)-20p} 0 {tck1*(nen+0.25)+20p} {vdd} {tck1*(nen+ncyc+0.25)-20p} {vdd} {tck1*(nen+ncyc+0.25)+20p} 0)
ven2 en2 0 pwl(0 0 {tck2*(nen+0.25)-20p} 0 {tck2*(nen+0.25)+20p} {vdd} {tck2*(nen+ncyc+0.25)-20p} {vdd} {tck2*(nen+ncyc+0.25)+20p} 0)
ben en 0 v = v(sel) < 0.5 ? v(en1) : v(en2)
vt1 tck1n 0 {tck1}
vt2 tck2n 0 {tck2}
vtn nenn 0 {nen}
vnc ncycn 0 {ncyc}

xdut ck en vddc 0 g7 g6 g5 g4 g3 g2 g1 g0 lo_count
cg7 g7 0 5f                        ; the reference domain's sampling flop and wire, each output
cg6 g6 0 5f
cg5 g5 0 5f
cg4 g4 0 5f
cg3 g3 0 5f
cg2 g2 0 5f
cg1 g1 0 5f
cg0 g0 0 5f

* Johnson code (odd outputs inverted), decoded as a voltage: count = ones if j7 = 0, else 16 - ones
bj j 0 v = (v(g0)>{vdd/2}) + (v(g1)<{vdd/2}) + (v(g2)>{vdd/2}) + (v(g3)<{vdd/2}) + (v(g4)>{vdd/2}) + (v(g5)<{vdd/2}) + (v(g6)>{vdd/2}) + (v(g7)<{vdd/2})
bcnt cnt 0 v = (v(g7)<{vdd/2}) ? 16 - v(j) : v(j)

.control
set num_threads=1
set errors = 0
set toggles = 0
let s = 0
foreach r f161 f135
  alter vsel dc = $&s
  op
  let tck = v(tck1n)
  if s = 1
    let tck = v(tck2n)
  end
  let tstop = (v(nenn) + v(ncycn) + 1)*tck + 10e-9
  let tmax = tck/40
  tran 1p $&tstop 0 $&tmax
  let tck = v(tck1n)[0]
  if s = 1
    let tck = v(tck2n)[0]
  end
  let nen = v(nenn)[0]
  let tlast = time[length(time)-1]
  let ncyc = v(ncycn)[0]
  let vm = v(vddc)[0]/2
  * the k-th rising edge of ck after en rose is at (nen + k - 1/2) T; read 3/4 T after it
  let k = 1
  let err = 0
  while k <= ncyc
    let ts = (nen + k + 0.25)*tck
    meas tran c find v(cnt) at=$&ts
    let want = k - 16*floor(k/16)
    if abs(c - want) > 0.1
      let err = err + 1
    end
    let k = k + 1
  end
  * 144 MHz sampling at any phase: count or count - 1
  let tref = 6.944444e-9
  let m = 1
  let aerr = 0
  while m*tref < ncyc*tck
    let ts = nen*tck + 0.37e-9 + m*tref
    let nk = floor(ts/tck - nen + 0.5)
    let want = nk - 16*floor(nk/16)
    let want1 = (nk - 1) - 16*floor((nk - 1)/16)
    * each output read by a threshold at vdd/2, as a sampling flop would, then decoded
    let ones = 0
    let odd = 0
    foreach g g0 g1 g2 g3 g4 g5 g6 g7
      meas tran gv find v($g) at=$&ts
      let bit = gv gt vm
      if odd = 1
        let bit = 1 - bit
      end
      let ones = ones + bit
      let odd = 1 - odd
    end
    let c = ones
    if bit = 1
      let c = 16 - ones
    end
    if abs(c - want) > 0.1
      if abs(c - want1) > 0.1
        let aerr = aerr + 1
        echo "read at $&ts s: code $&c, count $&want"
      end
    end
    let m = m + 1
  end
  * no output edge while en low: before en rose, and from 1 ns after it fell
  let ten = (nen + 0.25)*tck
  let toff = (nen + ncyc + 0.25)*tck + 1e-9
  let tog = 0
  foreach g g0 g1 g2 g3 g4 g5 g6 g7
    meas tran mx1 max v($g) from=1e-10 to=$&ten
    meas tran mn1 min v($g) from=1e-10 to=$&ten
    meas tran mx2 max v($g) from=$&toff to=$&tlast
    meas tran mn2 min v($g) from=$&toff to=$&tlast
    if (mx1 gt vm) & (mn1 lt vm)
      let tog = tog + 1
    end
    if (mx2 gt vm) & (mn2 lt vm)
      let tog = tog + 1
    end
  end
  let ton = ten + 2*tck
  let tend = ten + (ncyc - 1)*tck
  meas tran ion avg i(vddc) from=$&ton to=$&tend
  meas tran ioff avg i(vddc) from=$&toff to=$&tlast
  let pon = -ion*2*vm*1e3
  let poff = -ioff*2*vm*1e6
  echo "run $r: $&err errors at settled reads, $&aerr at 144 MHz reads, $&tog outputs moving while off, $&pon mW on, $&poff uW off"
  let errors = $errors + err + aerr
  let toggles = $toggles + tog
  set errors = "$&errors"
  set toggles = "$&toggles"
  if s = 0
    set p161 = "$&pon"
    set poff161 = "$&poff"
  end
  let s = s + 1
end
echo "lo_count_errors = $errors"
echo "lo_count_off_toggles = $toggles"
echo "p_lo_count_mw = $p161"
echo "p_lo_count_off_uw = $poff161"
.endc
.end
