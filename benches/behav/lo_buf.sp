* Behavioural stand-in for lo_buf (loop development only): unity follower into the mixer load.
.subckt lo_buf i_p i_n nbias vdd vss lo_p lo_n
ep lo_p 0 i_p 0 1
en lo_n 0 i_n 0 1
.ends lo_buf
