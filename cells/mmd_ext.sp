* mmd_ext: range extension of the multi-modulus divider (4..15 from three 2/3 stages), its word latches and
* the retimed output fdiv with the first cell's clock buffer; 53 transistors.
* 1) The third 2/3 stage, with the extension merged into its flops (TSPC as in tspc23, q = g(inputs) at the
*    rising edge of ck_in, which is the second cell's ck_out):
*      B3'  = NOR(B3, mo3 AND p2)                  (as tspc23, mod_in tied high)
*      mob3'= NOR(B3, mo3 AND NOT p3)  -> mo3' = B3 OR (mo3 AND NOT p3)
*    With p3 = 1 the stage is a plain last cell (ratios 8..15). With p3 = 0 (ratios 4..7, p2 = 1 there) it stays
*    in its end-of-cycle state (mo3 = 1, B3 = 0): the second cell becomes the last one, and the stage leaves
*    that state, through its normal cycle, only when p3 returns high. So 7 -> 8 starts the three-stage cycle
*    in step (DR10). p2 and p3 are read only at the edge that leaves the end-of-cycle state.
* 2) Word latches for p1, p2, p3: transmission gates open while mo1 (the first cell's mod_out) is high, the last
*    ck period of each divider cycle, and closed as fdiv_early = NOT mo1 rises. p0 needs no latch: cell 1 reads it
*    at the ck edge that ends mo1. The stored nodes are dynamic (held one divider cycle, < 11 ns).
* 3) fdiv is fdiv_early retimed by a TSPC flop on ck, one ck period later. fdiv_early's edge moves with the load
*    that p0 puts on mo1 (cell 1's flop B: 2.4 to 3.9 ps over the corners); the flop samples it a quarter of a ck
*    period or more after it has settled (160 ps at ss_hot, 1.61 GHz), so its rising edge is launched by ck alone.
* 4) The first cell runs on ck1, ck through two inverters. At the edge that launches fdiv its flop B rises or
*    falls as p0 made it swallow or not; on ck itself that kick moved fdiv by 2.3 ps with p0 (tt, 1.61 GHz,
*    ck from an inverter of cml2cmos's size). Behind the buffer it lands on ck1.
* Wire loads cw_*: 2 fF per gate input (see tspc23).
.subckt mmd_ext ck ck_in mo1 p3 p2 p1 vdd vss mod_out p1l ck1 fdiv
* ---- flop B3: a1 = NOR(B3, mo3 AND p2l) while ck_in low (ck_in at f_ck / 4 or less: minimum-ish sizes) ----
xp1b  n1b  b3    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xp1m  n1c  mod_out n1b vdd sg13_lv_pmos w=1u   l=0.13u
xp1p  n1c  p2l   n1b   vdd sg13_lv_pmos w=1u   l=0.13u
xp1c  a1   ck_in n1c   vdd sg13_lv_pmos w=1u   l=0.13u  ; clocked device next to a1: no charge sharing onto a1 while ck_in high
xn1b  a1   b3    vss   vss sg13_lv_nmos w=0.4u l=0.13u
xn1m  a1   mod_out n1s vss sg13_lv_nmos w=0.5u l=0.13u
xn1p  n1s  p2l   vss   vss sg13_lv_nmos w=0.5u l=0.13u
xp2   b1   ck_in vdd   vdd sg13_lv_pmos w=0.4u l=0.13u  ; precharge
xn2a  b1   a1    n2s   vss sg13_lv_nmos w=0.6u l=0.13u  ; evaluate
xn2c  n2s  ck_in vss   vss sg13_lv_nmos w=0.6u l=0.13u
xp3   b3   b1    vdd   vdd sg13_lv_pmos w=0.8u l=0.13u  ; output stage (B3 is used inside only)
xn3c  b3   ck_in n3s   vss sg13_lv_nmos w=0.5u l=0.13u
xn3b  n3s  b1    vss   vss sg13_lv_nmos w=0.5u l=0.13u
* ---- flop mo3: a2 = NOR(B3, mo3 AND p3b) while ck_in low; q = mob3 ----
xp4b  n4b  b3    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xp4m  n4c  mod_out n4b vdd sg13_lv_pmos w=1u   l=0.13u
xp4p  n4c  p3b   n4b   vdd sg13_lv_pmos w=1u   l=0.13u
xp4c  a2   ck_in n4c   vdd sg13_lv_pmos w=1u   l=0.13u  ; clocked device next to a2
xn4b  a2   b3    vss   vss sg13_lv_nmos w=0.4u l=0.13u
xn4m  a2   mod_out n4s vss sg13_lv_nmos w=0.5u l=0.13u
xn4p  n4s  p3b   vss   vss sg13_lv_nmos w=0.5u l=0.13u
xp5   b2   ck_in vdd   vdd sg13_lv_pmos w=0.4u l=0.13u
xn5a  b2   a2    n5s   vss sg13_lv_nmos w=0.6u l=0.13u
xn5c  n5s  ck_in vss   vss sg13_lv_nmos w=0.6u l=0.13u
xp6   mob3 b2    vdd   vdd sg13_lv_pmos w=0.8u l=0.13u
xn6c  mob3 ck_in n6s   vss sg13_lv_nmos w=0.5u l=0.13u
xn6b  n6s  b2    vss   vss sg13_lv_nmos w=0.5u l=0.13u
* ---- mod_out = mo3 = NOT mob3, to the second cell's mod_in ----
xp7   mod_out mob3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn7   mod_out mob3 vss vss sg13_lv_nmos w=0.4u l=0.13u
* ---- NOT p3 for the mo3 flop (static after the latch) ----
xp8   p3b  p3l   vdd   vdd sg13_lv_pmos w=0.3u l=0.13u  ; minimum: p3l moves once a cycle at most
xn8   p3b  p3l   vss   vss sg13_lv_nmos w=0.3u l=0.13u
* ---- ck1: the first cell's own clock, two inverters from ck ----
xpc1  ckn  ck    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xnc1  ckn  ck    vss   vss sg13_lv_nmos w=0.5u l=0.13u
xpc2  ck1  ckn   vdd   vdd sg13_lv_pmos w=3u   l=0.13u  ; 10 um of clock gates in the first cell, 30 ps edges
xnc2  ck1  ckn   vss   vss sg13_lv_nmos w=1.5u l=0.13u
* ---- word latches: open while mo1 high (nMOS on mo1, pMOS on fdiv_early = NOT mo1) ----
xnl1  p1   mo1   p1l   vss sg13_lv_nmos w=0.3u l=0.13u  ; a few fF in a 0.4 ns open time: minimum devices
xpl1  p1   fdiv_early p1l vdd sg13_lv_pmos w=0.3u l=0.13u
xnl2  p2   mo1   p2l   vss sg13_lv_nmos w=0.3u l=0.13u
xpl2  p2   fdiv_early p2l vdd sg13_lv_pmos w=0.3u l=0.13u
xnl3  p3   mo1   p3l   vss sg13_lv_nmos w=0.3u l=0.13u
xpl3  p3   fdiv_early p3l vdd sg13_lv_pmos w=0.3u l=0.13u
* ---- fdiv_early = NOT mo1: latch gates and the retiming flop only ----
xp9   fdiv_early mo1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn9   fdiv_early mo1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* ---- retiming flop on ck: a4 = NOT fdiv_early while ck low ----
xp10d n10  fdiv_early vdd vdd sg13_lv_pmos w=1u l=0.13u
xp10c a4   ck    n10   vdd sg13_lv_pmos w=1u   l=0.13u  ; clocked device next to a4 (as tspc23)
xn10  a4   fdiv_early vss vss sg13_lv_nmos w=0.5u l=0.13u
xp11  b4   ck    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u  ; precharge: b4 falls at most once a divider cycle
xn11a b4   a4    n11   vss sg13_lv_nmos w=1u   l=0.13u  ; b4 must fall before fdiv_early rises (hold, about 100 ps at ff_cold)
xn11c n11  ck    vss   vss sg13_lv_nmos w=1u   l=0.13u
xp12  fdiv_b b4  vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xn12c fdiv_b ck  n12   vss sg13_lv_nmos w=1.5u l=0.13u  ; ck next to the output: n12 sits at vss, so ck rising alone
xn12b n12  b4    vss   vss sg13_lv_nmos w=1.5u l=0.13u  ; pulls fdiv_b down (the fdiv edge the detector uses)
* fdiv_b never holds high across a rising ck edge (fdiv_early is low at one edge a cycle), so it has no dip
* ---- fdiv = NOT fdiv_b: drives the detector, the retime clock path and the watchdog ----
xp13  fdiv fdiv_b vdd  vdd sg13_lv_pmos w=2u   l=0.13u  ; a sharp edge into some 20 fF outside
xn13  fdiv fdiv_b vss  vss sg13_lv_nmos w=1u   l=0.13u
* ---- wire loads: 2 fF per gate input ----
ccw_ck   ck_in   vss 4f   ; clock pins of the two flops
ccw_ckr  ck      vss 4f   ; retiming flop's clock pin and the buffer
ccw_ckn  ckn     vss 2f
ccw_b3   b3      vss 4f   ; both flops
ccw_mo   mod_out vss 4f   ; both flops
ccw_mob  mob3    vss 2f   ; inverter
ccw_p1l  p1l     vss 2f   ; cell 2's flop B (its p pin load stands beside it)
ccw_p2l  p2l     vss 2f   ; flop B3
ccw_p3l  p3l     vss 2f   ; inverter
ccw_p3b  p3b     vss 2f   ; flop mo3
ccw_m1   mo1     vss 8f   ; three latch gates and the fdiv_early inverter
ccw_fde  fdiv_early vss 8f ; three latch gates and the retiming flop
ccw_a4   a4      vss 2f
ccw_b4   b4      vss 4f
ccw_fdb  fdiv_b  vss 2f   ; output inverter
ccw_p    p1      vss 2f   ; latch inputs
ccw_p2   p2      vss 2f
ccw_p3   p3      vss 2f
.ends mmd_ext
