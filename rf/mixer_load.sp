* mixer_load: the mixer's LO input as seen by lo_buf (outside every cell, plain R and C).
* 200 fF a side to ground: the mixer switch gates plus their routing; 2 kOhm across: the
* differential input resistance of the mixer's LO port (architecture, "Blocks and ports").
.subckt mixer_load p n
cp p 0 200f
cn n 0 200f
rpn p n 2k
.ends mixer_load
