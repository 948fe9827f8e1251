mmd_counts: the MMD through every ratio transition of 7..14 (DR10), word 0.5 / 2.3 ns after fdiv (DR1), 2.4 GHz toggle
* ck: an ideal rail-to-rail pulse source (40 ps edges, 50 % duty), 1.61 GHz (top of the range, DR11) and 1.35 GHz.
* P: the PWLs of benches/design/mmd_seq.inc (made by benches/design/gen_mmd_seq.py), a seeded random chain of tours that each
* hold all 64 transitions; the word changes a fixed time after each expected fdiv rising edge, as the retime
* flops would. Each output period is compared with ratio x ck period.
* Runs (one tran each, selected by the weights w1..w5): r1 1.61 GHz 0.5 ns (3 tours), r2 1.61 GHz 2.3 ns, r3 1.35 GHz 0.5 ns,
* r4 1.35 GHz 2.3 ns (one tour each), r5 2.4 GHz 0.5 ns (one tour: the toggle check, meant for ss_hot).
* Figures: div_miscounts (r1..r4), ratio_transitions (fewest distinct transitions judged in any of r1..r4),
* p_mmd_mw (divider supply at 1.61 GHz, r1), p_mmd_1g35_mw (r3), ck_to_fdiv_ps (r1), toggle_2g4_ok (r5).
.include cells/tspc23.sp
.include cells/mmd_ext.sp
.include cells/mmd.sp
.include $ROOT/benches/design/mmd_seq.inc

.options method=trap minbreak=1e-13   ; breakpoints of the idle runs' PWLs closer than 0.1 ps are merged

vddm vddm 0 {vdd}                 ; divider supply, measured
* run select: weight sources, 1 for the selected run and 0 for the others (altered by the control block);
* the word is a weighted sum (smooth, unlike a switch)
vw1 w1 0 1
vw2 w2 0 0
vw3 w3 0 0
vw4 w4 0 0
vw5 w5 0 0

* ideal CMOS clock: low for mmd_tidle after the .ic start, then rising edges (50 %) at mmd_tidle + T/2 + k T;
* one source, its period set per run by the control block (two idle pulse sources whose edges fall on the same
* instant to within rounding stop the run: "timestep too small")
vck ck 0 pulse(0 {vdd} {mmd_tidle+r1_tck/2-20p} 40p 40p {r1_tck/2-40p} {r1_tck})

* the word of the selected run
bp0 p0 0 v = v(r1_p0)*v(w1) + v(r2_p0)*v(w2) + v(r3_p0)*v(w3) + v(r4_p0)*v(w4) + v(r5_p0)*v(w5)
bp1 p1 0 v = v(r1_p1)*v(w1) + v(r2_p1)*v(w2) + v(r3_p1)*v(w3) + v(r4_p1)*v(w4) + v(r5_p1)*v(w5)
bp2 p2 0 v = v(r1_p2)*v(w1) + v(r2_p2)*v(w2) + v(r3_p2)*v(w3) + v(r4_p2)*v(w4) + v(r5_p2)*v(w5)
bp3 p3 0 v = v(r1_p3)*v(w1) + v(r2_p3)*v(w2) + v(r3_p3)*v(w3) + v(r4_p3)*v(w4) + v(r5_p3)*v(w5)

* run constants as node voltages, for the control block
vtid tidlen 0 {mmd_tidle}
vr1t r1_tckn 0 {r1_tck}
vr1n r1_nn 0 {r1_n}
vr1s r1_tstopn 0 {r1_tstop}
vr2t r2_tckn 0 {r2_tck}
vr2n r2_nn 0 {r2_n}
vr2s r2_tstopn 0 {r2_tstop}
vr3t r3_tckn 0 {r3_tck}
vr3n r3_nn 0 {r3_n}
vr3s r3_tstopn 0 {r3_tstop}
vr4t r4_tckn 0 {r4_tck}
vr4n r4_nn 0 {r4_n}
vr4s r4_tstopn 0 {r4_tstop}
vr5t r5_tckn 0 {r5_tck}
vr5n r5_nn 0 {r5_n}
vr5s r5_tstopn 0 {r5_tstop}

xdut ck p3 p2 p1 p0 vddm 0 fdiv mmd
cfd fdiv 0 20f                     ; detector clock pin, retime clock path and watchdog with their wires

* start just after an fdiv rising edge with ratio 7 latched (state from the divider's logic: B1 = 0, mo1 = 0,
* B2 = 0, mo2 = 1, B3 = 0, mo3 = 1; p1..p3 latched 1 1 0), ck low: so the expected edges are known.
* (1.1 V for a high node at every corner: the op settles it to the rail once released)
.ic v(xdut.c2)=0 v(xdut.mo1)=0 v(xdut.xc1.mob)=1.1 v(fdiv)=1.1
.ic v(xdut.c3)=0 v(xdut.mo2)=1.1 v(xdut.xc2.mob)=0
.ic v(xdut.xe.b3)=0 v(xdut.mo3)=1.1 v(xdut.xe.mob3)=0
.ic v(xdut.p1l)=1.1 v(xdut.xe.p2l)=1.1 v(xdut.xe.p3l)=0

.control
set num_threads=1
set miscount = 0
set mintrans = 64
let s = 0
foreach r r1 r2 r3 r4 r5
  alter vw1 dc = 0
  alter vw2 dc = 0
  alter vw3 dc = 0
  alter vw4 dc = 0
  alter vw5 dc = 0
  let wi = s + 1
  alter vw$&wi dc = 1
  op
  let tckp = v({$r}_tckn)
  let vdp = v(vddm)
  let tdp = v(tidlen) + tckp/2 - 20e-12
  let pwp = tckp/2 - 40e-12
  alter @vck[pulse] = [ 0 $&vdp $&tdp 40e-12 40e-12 $&pwp $&tckp ]
  let tstop = v({$r}_tstopn)
  let tmax = v({$r}_tckn)/25
  tran 1p $&tstop 0 $&tmax
  let tck = v({$r}_tckn)[0]
  let n = v({$r}_nn)[0]
  let vd = v(vddm)[0]
  let tidle = v(tidlen)[0]
  let vmid = vd/2
  let seen = vector(64)*0
  let mis = 0
  let fail = 0
  let tlast = time[length(time)-1]
  let tend = v({$r}_tstopn)[0]
  if tlast < 0.999*tend
    echo "ERROR: run $r stopped at $&tlast s"
    let stop_here = undefined_vector_tran_aborted
    let fail = 1
  end
  let k = 1
  meas tran tprev when v(fdiv)=$&vmid rise=1
  meas tran rprev find v({$r}_rexp) at=$&tprev
  let tfirst = tprev
  while k <= n
    let kk = k + 1
    meas tran tk when v(fdiv)=$&vmid rise=$&kk
    meas tran rk find v({$r}_rexp) at=$&tk
    if tk <= tprev
      let fail = 1
    end
    let per = (tk - tprev)/tck
    if abs(per - rprev) > 0.5
      let mis = mis + 1
    end
    if k > 1
      let code = (rlast - 7)*8 + (rprev - 7)
      let seen[code] = 1
    end
    let rlast = rprev
    let tprev = tk
    let rprev = rk
    let k = k + 1
  end
  if fail > 0
    echo "ERROR: run $r lost fdiv edges (a measure failed)"
    let stop_here = undefined_vector_fdiv_edges_missing
  end
  let ntrans = mean(seen)*length(seen)
  meas tran iavg avg i(vddm) from=$&tfirst to=$&tprev
  let pmw = -iavg*vd*1e3
  let dly = (tfirst - tidle - 6.5*tck)*1e12
  echo "run $r: $&n periods judged, $&mis miscounted, $&ntrans transitions, $&pmw mW, ck to fdiv $&dly ps"
  if s < 3.5
    let acc = $miscount + mis
    set miscount = "$&acc"
    let acc = $mintrans
    if ntrans < acc
      set mintrans = "$&ntrans"
    end
  end
  if s = 0
    set p161 = "$&pmw"
    set d_fdiv = "$&dly"
  end
  if s = 2
    set p135 = "$&pmw"
  end
  if s = 4
    let tog = (mis = 0) & (fail = 0)
    set tog = "$&tog"
    set p240 = "$&pmw"
  end
  let s = s + 1
end
echo "div_miscounts = $miscount"
echo "ratio_transitions = $mintrans"
echo "p_mmd_mw = $p161"
echo "p_mmd_1g35_mw = $p135"
echo "p_mmd_2g4_mw = $p240"
echo "ck_to_fdiv_ps = $d_fdiv"
echo "toggle_2g4_ok = $tog"
.endc
.end
