* mmd: multi-modulus divider, P = 4..15 from p3..p0 (binary), 7..14 in use; 90 transistors (not a leaf cell).
* Vaucher chain: two tspc23 cells, then mmd_ext (the third 2/3 stage with the range extension, the word
* latches for p1..p3 and the fdiv buffer). ck: rail-to-rail CMOS from cml2cmos, 1.35 to 1.61 GHz.
* fdiv = NOT mo1 (mod_out of the first cell): rises at the ck edge that ends mo1, low one ck period per cycle.
* P is taken at fdiv's rising edge and sets the cycle that starts at the next fdiv rising edge; P may change
* anywhere from just after one fdiv rising edge to just before the next (see mmd_ext, DR1).
.subckt mmd ck p3 p2 p1 p0 vdd vss fdiv
xc1 ck mo2 p0  vdd vss c2 mo1 tspc23          ; first cell at f_ck: 2/3 with p0
xc2 c2 mo3 p1l vdd vss c3 mo2 tspc23 szb=0.4 ; second cell at f_ck / 2..3: 2/3 with the latched p1, light flop B
xe  c3 mo1 p3 p2 p1 vdd vss mo3 p1l fdiv mmd_ext   ; third stage, extension, latches, output
.ends mmd
