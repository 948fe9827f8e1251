tuning_seq_mmd: cml2cmos and the MMD at the top of the range, on a word that follows the simulated fdiv (DR10)
* Filled in by benches/tuning.py: <HEADER>, <NETLIST>, <ROOT>, <TSEQ> (counter released), <TSTOP> (a bound
* only: the run stops when the count passes <CNTSTOP>), <TMAX>, <QP> and <QN> (one cycle of the divide-by-two's
* Q outputs as Fourier series of time), <LOOKUP> (the ratio sequence as a table of the counter's value) and <RAW>.
* The tank and the divide-by-two are not simulated here: the ends stage runs them at band 0 at the window's top
* (the highest ck) and judges every fdiv period there. q_p/q_n are ideal sources standing for div2_cml's Q
* outputs at that point: one ck cycle of the end run's own q_p and q_n (band 0, vdd - 0.29 V, after lo_count's
* en), averaged over its last whole cycles on a phase grid and written as Fourier series to the 8th harmonic
* at f_ck = cover_high / 2 of the same bench run. So the levels are the divider's own: rppd loads (about 420 Ohm)
* from vdd and 1.0 mA a latch give a side high at vdd and low near vdd - 0.42 V, common mode near vdd - 0.21 V
* by design (cells/div2_cml.sp). At tt the top end run gives q_p from 0.81 to 1.16 V: 0.36 V a side about a
* common mode of 1.00 V, 20-80 % edges of 68 ps and a little ripple on the top, the high side 40 mV under vdd
* (so below the design's 0.42 V, common mode above its vdd - 0.21 V). The averaged cycle
* keeps that shape, which is what cml2cmos's input stage sees; tuning.py prints the swing and common mode it
* used and the series' largest departure from the averaged cycle (seq_q_swing_v, seq_q_cm_v, seq_q_series_dev_mv).
* Word: an XSPICE ripple counter counts fdiv rising edges after <TSEQ> (held at 0 before); P = seq[count], so the
* word changes 0.4 to 0.6 ns after each simulated fdiv edge, as the retime flops would (as benches/lib/tuning_seq.sp).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mmd.sp

.param tseq=@TSEQ@
vsup vdd 0 {vdd}
ven  en  0 {vdd}
xbias vdd 0 en nbias pbias ncas pcas vlo vmid vhi bias_beta   ; nbias for cml2cmos's input-stage tail
* the divide-by-two's Q outputs: one measured cycle as Fourier series, no breakpoints
bqp q_p 0 v = @QP@
bqn q_n 0 v = @QN@
xc2c q_p q_n nbias vdd 0 ck cml2cmos
xmmd ck p3 p2 p1 p0 vdd 0 fdiv mmd
cfd  fdiv 0 20f                       ; detector, retime clock and watchdog pins with their wires (as mmd_counts)
clc  ck 0 4f                          ; lo_count's ck pin (NAND 0.6u + 0.8u) and its wire

* ---- word source: 7-bit ripple counter of fdiv rising edges, reset until tseq ----
vrst rsta 0 pwl(0 1 {tseq} 1 {tseq+10p} 0)
aadf [fdiv rsta] [fdivd rstd] adc_w
.model adc_w adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
aq0 q0b fdivd NULL rstd q0 q0b dff_first
aq1 q1b q0b   NULL rstd q1 q1b dff_ripple
aq2 q2b q1b   NULL rstd q2 q2b dff_ripple
aq3 q3b q2b   NULL rstd q3 q3b dff_ripple
aq4 q4b q3b   NULL rstd q4 q4b dff_ripple
aq5 q5b q4b   NULL rstd q5 q5b dff_ripple
aq6 q6b q5b   NULL rstd q6 q6b dff_ripple
.model dff_first  d_dff(clk_delay=0.4n set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model dff_ripple d_dff(clk_delay=30p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
adac [q0 q1 q2 q3 q4 q5 q6] [n0 n1 n2 n3 n4 n5 n6] dac_w
.model dac_w dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
bcnt cnt 0 v = v(n0) + 2*v(n1) + 4*v(n2) + 8*v(n3) + 16*v(n4) + 32*v(n5) + 64*v(n6)
* ratio and word bits: piecewise-linear tables of the count (flat within 0.3 of each integer, so smooth)
@LOOKUP@

* xtrtol=7: XSPICE devices otherwise cut trtol to 1 and double the time points (the run counts edges only)
.options method=trap maxord=2 reltol=1e-3 abstol=1e-12 vntol=1e-6 xtrtol=7
.control
set num_threads=1
save v(fdiv) v(ck) v(ratio) v(cnt) v(q_p) v(q_n)
stop when v(cnt) > @CNTSTOP@
tran @TMAX@ @TSTOP@ 0 @TMAX@
write @RAW@ v(fdiv) v(ck) v(ratio) v(cnt) v(q_p) v(q_n)
.endc
.end
