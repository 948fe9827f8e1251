* lo_count: LO-cycle counter for band search (DR2): an 8-stage Johnson counter in TSPC at the LO clock,
* modulus 16, unit-distance (one output changes per LO cycle), so the reference domain may sample it at any time
* and be off by at most one count, which does not accumulate; 90 transistors.
* The reference domain samples g7..g0 every 6.94 ns: at most 11.2 LO cycles at 1.61 GHz, so differences
* modulo 16 are unambiguous (11.2 + 2 sampling steps < 16).
* Ring: eight inverting TSPC flops (q = NOT d at ck's rising edge) and one inverter: nine inversions, so the ring
* is a Johnson counter of 2 x 8 states. Output code: with j_k = g_k XOR (k odd), j7..j0 is the Johnson code
* 00000000, 00000001, 00000011, ..., 11111111, 11111110, ..., 10000000 (count = number of ones if j7 = 0,
* else 16 - number of ones). Off (en low): ck is gated low, so no node toggles; the flops are forced to count 0
* (even g low, odd g high) and start from there when en rises.
* Sizes: near minimum (one ck period of 0.62 ns per stage is easy; power budget 0.5 mW); the clock gate and its
* driver are the only wide devices (the driver drives 8 flops x 4 clocked gates).
* Wire loads cw_*: 2 fF per gate input (a flop's clock pin, or a complementary input pair, counts as one input).
.subckt lo_count ck en vdd vss g7 g6 g5 g4 g3 g2 g1 g0
* ---- clock gate: ckg = ck AND en ----
* NAND(ck, en) at 2u: it drives the clock driver's 4.5u of gate within ck's low phase. With 0.6u pMOS and 0.8u
* nMOS, ck from cml2cmos at ss_hot (1.57 GHz, 250 ps edges) left ckgb short of vdd, ckg fell only to 0.12 to
* 0.44 V, the flops' precharge (b) stopped part-way and the ring lost 12 of 48 counts (the tuning bench's end run
* at the top of the range); at 2u ckg swings rail to rail there and the count is right. ck's load grows by about
* 3 fF.
xpg1 ckgb ck   vdd  vdd sg13_lv_pmos w=2u l=0.13u
xpg2 ckgb en   vdd  vdd sg13_lv_pmos w=2u l=0.13u
xng1 ckgb ck   ng1  vss sg13_lv_nmos w=2u l=0.13u
xng2 ng1  en   vss  vss sg13_lv_nmos w=2u l=0.13u
xpg3 ckg  ckgb vdd  vdd sg13_lv_pmos w=3u   l=0.13u  ; clock driver: 32 clocked gates plus wire, sharp edges
xng3 ckg  ckgb vss  vss sg13_lv_nmos w=1.5u l=0.13u
xpe  enb  en   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u  ; NOT en for the nMOS clears (static)
xne  enb  en   vss  vss sg13_lv_nmos w=0.3u l=0.13u
* ---- ring: g0 -> g1 -> ... -> g7 -> NOT -> g0 ----
xf0 g7b ckg g0 vdd vss tspc_dff
xf1 g0  ckg g1 vdd vss tspc_dff
xf2 g1  ckg g2 vdd vss tspc_dff
xf3 g2  ckg g3 vdd vss tspc_dff
xf4 g3  ckg g4 vdd vss tspc_dff
xf5 g4  ckg g5 vdd vss tspc_dff
xf6 g5  ckg g6 vdd vss tspc_dff
xf7 g6  ckg g7 vdd vss tspc_dff
xpi  g7b  g7   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u  ; the ring's ninth inversion
xni  g7b  g7   vss  vss sg13_lv_nmos w=0.3u l=0.13u
* ---- clears while en low (ckg low then, so the flop outputs are not driven): count 0 ----
xc0  g0 enb vss vss sg13_lv_nmos w=0.3u l=0.13u      ; even outputs low
xc2  g2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc4  g4 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc6  g6 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1  g1 en  vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; odd outputs high
xc3  g3 en  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc5  g5 en  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc7  g7 en  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* ---- wire loads ----
ccw_ck  ck   vss 2f
ccw_en  en   vss 6f    ; NAND, inverter, four clear pMOS (counted as three pins)
ccw_enb enb  vss 4f
ccw_cg  ckgb vss 2f
ccw_ckg ckg  vss 16f   ; eight clock pins
ccw_g7b g7b  vss 2f
.ends lo_count

* TSPC positive-edge flop, inverting: q = NOT d at the rising edge of ck; 9 transistors (Yuan-Svensson).
* Each output drives the next flop, the ring's taps and the reference domain's sampling flop.
.subckt tspc_dff d ck q vdd vss
xp1  n1  d   vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; input stage, transparent while ck low
xp2  a   ck  n1  vdd sg13_lv_pmos w=0.6u l=0.13u  ; clocked device next to a: no charge sharing onto a
xn1  a   d   vss vss sg13_lv_nmos w=0.3u l=0.13u
xp3  b   ck  vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; precharge
xn2  b   a   n2  vss sg13_lv_nmos w=0.6u l=0.13u  ; evaluate
xn3  n2  ck  vss vss sg13_lv_nmos w=0.6u l=0.13u
xp4  q   b   vdd vdd sg13_lv_pmos w=0.8u l=0.13u  ; output stage
xn4  q   ck  n4  vss sg13_lv_nmos w=0.4u l=0.13u  ; weak n stack: small dip of a held high q at ck's rising edge
xn5  n4  b   vss vss sg13_lv_nmos w=0.4u l=0.13u
ccw_d  d   vss 2f
ccw_q  q   vss 2f   ; the reference domain's sampling pin (the next flop's pin is its own d load)
.ends tspc_dff
