* Junction areas are left 0, so the kit model computes them from w (pre_layout=1).
.subckt out_buffer vdd vss ckv ckout

* INPUT STAGE
* Small, because it loads the ring's CMOS buffer. PMOS 2.2 times the NMOS to centre the threshold.
XMn1 mid ckv vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp1 mid ckv vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1

* OUTPUT STAGE
* Fanout of about six from the input stage, sized for 60 ps edges into the serializer's buffer and wire.
XMn2 ckout mid vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMp2 ckout mid vdd vdd sg13_lv_pmos w=13u l=0.13u ng=4

Cmid mid vss 1.5f   $ wire load, 10 um
Cout ckout vss 3f   $ wire load inside the block, 20 um
.ends
