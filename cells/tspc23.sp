* tspc23: Vaucher 2/3 divider cell in true single-phase clock (TSPC) logic, 26 transistors.
* Two positive-edge TSPC flops (Yuan-Svensson, 3 stages: the first stage a static complex gate g behind a
* clocked pMOS, transparent while ck_in is low; then a precharged n stage; then the output stage). Each flop
* holds q = g(inputs at the rising edge), g the first stage's (inverting) gate, so the logic costs no extra stage.
*   state B  (ck_out):   B'   = NOR(B, mo AND p)   -> B is high one ck_in period per output cycle; the output
*                                                     cycle lasts 2 periods, or 3 when mo AND p (one swallow)
*   state mo (mod_out):  mob' = NAND(mod_in, B)    -> mod_out is high one ck_in period in each output cycle
*                                                     that mod_in marks as the last of the next cell's cycle
* ck_out = B clocks the next cell on its rising edge; B is never high at two edges in a row, so the TSPC
* output stage never sees the 1 -> 1 case that dips a held high output (the next cell's clock stays clean).
* p is read only at the ck_in edge that follows mod_out rising (the swallow edge): mmd latches p1..p3 for that.
* Critical path (first cell): ck_out rising -> next cell's mo flop -> its mod_out -> this mo flop's input, within
* one ck_in period. Fixed ratios divide right to 2.6 GHz at ss_hot and fail at 2.8 GHz with these sizes.
* Sizes: L = 0.13 um everywhere (speed); widths set so that cell 1 toggles at 2.4 GHz at ss_hot (1.14 V, 85 C)
* with 2 fF per gate input of wire, and no wider (power, and the load the cell puts on ck_in).
* Wire loads cw_*: 2 fF per gate input (a flop's clock pin, or a complementary input pair, counts as one input).
* szb scales flop B (the output clock's flop): 1 in the first cell; the second cell runs at f_ck / 2..3 and its
* B only clocks mmd_ext, so it takes szb = 0.4, which also halves the load its clock pins put on the first cell's B.
.subckt tspc23 ck_in mod_in p vdd vss ck_out mod_out szb=1
* ---- flop B: a1 = NOR(B, mo AND p) while ck_in low ----
xp1b  n1b  ck_out vdd  vdd sg13_lv_pmos w={1.5u*szb} l=0.13u  ; series B pull-up (3 pMOS in series: wide, a1 charges in a half period)
xp1m  n1c  mod_out n1b vdd sg13_lv_pmos w={1.5u*szb} l=0.13u  ; mo || p pull-up pair
xp1p  n1c  p      n1b  vdd sg13_lv_pmos w={1.5u*szb} l=0.13u
xp1c  a1   ck_in  n1c  vdd sg13_lv_pmos w={1.5u*szb} l=0.13u  ; clocked device next to a1: with ck_in high it cuts a1 off the
*                                                          stack's inner nodes (no charge sharing onto a1)
xn1b  a1   ck_out vss  vss sg13_lv_nmos w={0.5u*szb} l=0.13u  ; B pull-down: one device, small
xn1m  a1   mod_out n1s vss sg13_lv_nmos w={0.6u*szb} l=0.13u  ; mo AND p pull-down: two in series
xn1p  n1s  p      vss  vss sg13_lv_nmos w={0.6u*szb} l=0.13u
xp2   b1   ck_in  vdd  vdd sg13_lv_pmos w={0.8u*szb} l=0.13u  ; precharge of the n stage while ck_in low
xn2a  b1   a1     n2s  vss sg13_lv_nmos w={1.5u*szb} l=0.13u  ; evaluate: b1 = NOT a1 while ck_in high
xn2c  n2s  ck_in  vss  vss sg13_lv_nmos w={1.5u*szb} l=0.13u
xp3   ck_out b1   vdd  vdd sg13_lv_pmos w={3u*szb}   l=0.13u  ; output stage: drives the next cell's clock
xn3c  ck_out ck_in n3s vss sg13_lv_nmos w={2u*szb}   l=0.13u
xn3b  n3s  b1     vss  vss sg13_lv_nmos w={2u*szb}   l=0.13u
* ---- flop mo: a2 = NAND(mod_in, B) while ck_in low; q = mob ----
xp4m  n4c  mod_in vdd  vdd sg13_lv_pmos w=1u   l=0.13u  ; parallel pull-ups
xp4b  n4c  ck_out vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xp4c  a2   ck_in  n4c  vdd sg13_lv_pmos w=1u   l=0.13u  ; clocked device next to a2 (as xp1c)
xn4m  a2   mod_in n4s  vss sg13_lv_nmos w=0.6u l=0.13u  ; series pull-down
xn4b  n4s  ck_out vss  vss sg13_lv_nmos w=0.6u l=0.13u
xp5   b2   ck_in  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u  ; precharge
xn5a  b2   a2     n5s  vss sg13_lv_nmos w=1.5u l=0.13u  ; evaluate
xn5c  n5s  ck_in  vss  vss sg13_lv_nmos w=1.5u l=0.13u
xp6   mob  b2     vdd  vdd sg13_lv_pmos w=2u   l=0.13u  ; output stage; small n stack keeps the 1 -> 1 dip of mob small
xn6c  mob  ck_in  n6s  vss sg13_lv_nmos w=1u   l=0.13u
xn6b  n6s  b2     vss  vss sg13_lv_nmos w=1u   l=0.13u
* ---- mod_out = NOT mob: static, restores the dip, drives this flop B and the previous cell ----
xp7   mod_out mob vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xn7   mod_out mob vss  vss sg13_lv_nmos w=1u   l=0.13u
* ---- wire loads: 2 fF per gate input ----
* (each cell loads its own input ports; the nets inside carry their inner inputs)
ccw_ck   ck_in   vss 4f   ; clock pins of the two flops
ccw_p    p       vss 2f   ; flop B
ccw_mi   mod_in  vss 2f   ; flop mo
ccw_b    ck_out  vss 4f   ; flop B and flop mo here (the next cell's clock pins are its ck_in load)
ccw_mo   mod_out vss 2f   ; flop B here (the previous cell's pin is its mod_in load)
ccw_mob  mob     vss 2f   ; inverter
.ends tspc23
