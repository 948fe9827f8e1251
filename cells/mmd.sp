* mmd: multi-modulus divider, P = 4..15 from p3..p0 (binary), 7..14 in use; 105 transistors (not a leaf cell).
* Vaucher chain: two tspc23 cells, then mmd_ext (the third 2/3 stage with the range extension, the word
* latches for p1..p3, the retiming flop and the first cell's clock buffer). ck: rail-to-rail CMOS from
* cml2cmos, 1.35 to 1.61 GHz.
* fdiv is NOT mo1 (mod_out of the first cell) retimed on ck: it rises at the ck edge one period after the edge
* that ends mo1, and is low one ck period a cycle.
* The period from fdiv rising edge k to k + 1 runs the P that stands one ck period before edge k, where the
* chain reads it. P may change from just after one fdiv rising edge to one ck period plus 0.3 ns before the
* next (see mmd_ext, DR1).
.subckt mmd ck p3 p2 p1 p0 vdd vss fdiv
xc1 ck1 mo2 p0 vdd vss c2 mo1 tspc23          ; first cell at f_ck on its own clock ck1: 2/3 with p0
xc2 c2 mo3 p1l vdd vss c3 mo2 tspc23 szb=0.4 ; second cell at f_ck / 2..3: 2/3 with the latched p1, light flop B
xe  ck c3 mo1 p3 p2 p1 vdd vss mo3 p1l ck1 fdiv mmd_ext   ; third stage, extension, latches, output
.ends mmd
