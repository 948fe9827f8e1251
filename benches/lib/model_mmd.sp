* model_mmd: the multi-modulus divider's delay per ratio at the corner (benches/model.py)
* cells/mmd.sp (two tspc23, mmd_ext) on an ideal ck at the oscillator's ck frequency (@FCK@ Hz, 30 ps edges, as
* cml2cmos drives it), fdiv loaded by the detector, retime clock and watchdog pins (20 fF). The word P (p3..p0)
* from PWL sources: 10 until the anchor edge, then the sequence, each word set 0.3 ns after an fdiv rising
* edge (P may change from just after fdiv rising to one ck period plus 0.3 ns before the next: doc/interfaces.md,
* The MMD word).
.include @HEADER@
.include @NETLIST@
.include @MMD@
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/@FCK@-30p} {1/@FCK@})
vp3 p3 0 pwl(@P3@)
vp2 p2 0 pwl(@P2@)
vp1 p1 0 pwl(@P1@)
vp0 p0 0 pwl(@P0@)
xmmd ck p3 p2 p1 p0 vdd 0 fdiv mmd
cfd fdiv 0 20f
.options method=trap
.control
set num_threads=1
tran 10p @TSTOP@ 0 10p
write @RAW@ v(ck) v(fdiv) v(p3) v(p2) v(p1) v(p0)
.endc
.end
