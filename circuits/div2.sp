.subckt div2 vdd vss ck q qb
* Junction areas are left at 0 so that the kit model computes them from w (pre_layout=1).

* INPUT LATCH
XM1 n1 x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ series pair, toggles up to 4 GHz at ss
XM2 a ck n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ same width as XM1
XM3 a x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ single device, half the series pair

* PRECHARGE STAGE
XM4 b ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ precharges only a few fF, kept small for the ckv load
XM5 b a n2 vss sg13_lv_nmos w=1u l=0.13u ng=1         $ evaluate pair, twice XM3 because it stacks two devices
XM6 n2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ same width as XM5

* OUTPUT LATCH
XM7 x b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1      $ drives the input latch and the buffer
XM8 x ck n3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1      $ series pair, matches the fall of x to its rise
XM9 n3 b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1     $ same width as XM8

* OUTPUT BUFFER
XM10 qb x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    $ light load on the dynamic node x
XM11 qb x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    $ half the PMOS for a mid-rail threshold
XM12 q qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1      $ ck4 load: flip-flop clock, div45 and 45 fF of wire
XM13 q qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1      $ half the PMOS

* WIRE LOAD
Ca a vss 0.75f       $ 5 um
Cb b vss 0.75f       $ 5 um
Cx x vss 1.2f        $ 8 um
Cn1 n1 vss 0.15f     $ 1 um, shared diffusion
Cn2 n2 vss 0.15f     $ 1 um, shared diffusion
Cn3 n3 vss 0.15f     $ 1 um, shared diffusion
.ends
