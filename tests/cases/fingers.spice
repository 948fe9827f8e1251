* fingers: a Magic-style extraction for layout/merge_fingers.py's test (written for it): a PMOS of three fingers
* drawn alternately, two NMOS fingers on one pair of nets and one on another, a resistor and wire capacitors
.subckt fingers a b g vdd vss
X0 vdd g a vdd sg13_lv_pmos ad=0.9p pd=5.2u as=1.52p ps=8.38u w=4u l=0.5u pre_layout=0
X1 a g vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 vdd g a vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.52p ps=8.38u w=4u l=0.5u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 b g vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 b vss vss rppd l=24u w=0.5u b=0
Cw0 a b 1.3e-15
Cw1 g vss 2.1e-15
.ends
