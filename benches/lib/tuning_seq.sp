tuning_seq: the chain at one band and vctrl, the MMD on a word that follows the simulated fdiv, lo_count on ck
* Filled in by benches/tuning.py: <HEADER>, <NETLIST>, <ROOT>, <CODE>, <VCTRL>, <TSEQ> (counter released and
* lo_count enabled), <TSTOP> (a bound only: the run stops when the fdiv count passes <CNTSTOP> or the ck cycles
* after <TSEQ> pass <CKSTOP>), <TMAX>, <LOCOUNT> (lo_count on ck, or its pin's load), <SAVE>,
* <LOOKUP> (the ratio sequence as a table of the counter's value) and <RAW>.
* The end runs of benches/tuning.py (coverage and lo_count at band 0 and band 31); the ratio sequence runs on
* cml2cmos and the MMD alone (benches/lib/tuning_seq_mmd.sp).
* Word: an XSPICE ripple counter counts fdiv rising edges after <TSEQ> (held at 0 before); P = seq[count], so the
* word changes 0.4 to 0.6 ns after each simulated fdiv edge, as the retime flops would, and follows the chain's
* own ck whatever its frequency. The ripple passes through intermediate counts for at most 0.2 ns, inside the
* window where the MMD lets P change (cells/mmd.sp: from just after one fdiv rising edge to just before the next).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mmd.sp
.include @ROOT@/rf/coil.sp
.include @ROOT@/rf/mixer_load.sp

.param code=@CODE@ vc=@VCTRL@ tseq=@TSEQ@
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

.include @ROOT@/benches/lib/tuning_chain.sp
vb4 band4 0 {vdd*b4}
vb3 band3 0 {vdd*b3}
vb2 band2 0 {vdd*b2}
vb1 band1 0 {vdd*b1}
vb0 band0 0 {vdd*b0}
* vctrl as the loop drives it: a DC source on the filter's input (released), so the varactors see the filter's
* network at vctrl, as benches/lib/chain_fit.py reads the bands (the tank's second harmonic on vctrl moves the frequency)
vctl vset 0 {vc}
xlpf vset 0 0 vlo vmid vhi vdd 0 vctrl lpf

* ---- lo_count on ck, enabled at tseq (in the lo_count runs; the sequence run has its pin's load instead) ----
vlen len 0 pwl(0 0 {tseq} 0 {tseq+40p} {vdd})
@LOCOUNT@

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

* ---- run length by count of ck cycles, read at the oscillator (two tank cycles a ck cycle): a band whose
* divider gives no fdiv, or no ck at all, stops after about as many cycles as one that divides (the fdiv count
* stops that one first) instead of running to the bound. 9-bit ripple counter of the tank's rising zero
* crossings after tseq; only bits 3..8 reach the analog side (a step every 4 ck cycles: few breakpoints) ----
btk tk 0 v = v(tank_p) - v(tank_n)
aatk [tk] [tkd] adc_tk
.model adc_tk adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
akt0 kt0b tkd  NULL rstd kt0 kt0b dff_ripple
akt1 kt1b kt0b NULL rstd kt1 kt1b dff_ripple
akt2 kt2b kt1b NULL rstd kt2 kt2b dff_ripple
akt3 kt3b kt2b NULL rstd kt3 kt3b dff_ripple
akt4 kt4b kt3b NULL rstd kt4 kt4b dff_ripple
akt5 kt5b kt4b NULL rstd kt5 kt5b dff_ripple
akt6 kt6b kt5b NULL rstd kt6 kt6b dff_ripple
akt7 kt7b kt6b NULL rstd kt7 kt7b dff_ripple
akt8 kt8b kt7b NULL rstd kt8 kt8b dff_ripple
adtk [kt3 kt4 kt5 kt6 kt7 kt8] [nk3 nk4 nk5 nk6 nk7 nk8] dac_w
bckc ckc 0 v = 4*v(nk3) + 8*v(nk4) + 16*v(nk5) + 32*v(nk6) + 64*v(nk7) + 128*v(nk8)
bstp stp 0 v = max(v(cnt) - @CNTSTOP@, v(ckc) - @CKSTOP@)

* xtrtol=7: XSPICE devices otherwise cut trtol to 1 and double the time points (the run counts edges only)
.options method=trap maxord=2 reltol=1e-3 abstol=1e-12 vntol=1e-6 xtrtol=7
.control
set num_threads=1
save @SAVE@
stop when v(stp) > 0
tran @TMAX@ @TSTOP@ 0 @TMAX@
write @RAW@ @SAVE@
.endc
.end
