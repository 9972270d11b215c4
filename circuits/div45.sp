.subckt div45 vdd vss ck sel5 fdiv
* Junction areas are left at 0 so that the kit model computes them from w (pre_layout=1).

* FLIP-FLOP A, INPUT GATE
* The gate sets the next a to NOR(b, c AND sel5). The count is 000, 100, 110, 011, 001 in (a, b, c)
* with sel5 high and runs through a and b alone with sel5 low. Each of the eight states joins the
* count within two clocks, so the divider needs no reset.
XA1 pa1 b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1       $ three PMOS in series, counts up to 1 GHz at ss
XA2 pa2 c pa1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1       $ same width as XA1
XA3 pa2 sel5 pa1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1    $ same width as XA1
XA4 ia ck pa2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1       $ same width as XA1
XA5 ia b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ single device to ground
XA6 ia c na1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ series pair, slow fall is not critical
XA7 na1 sel5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ same width as XA6

* FLIP-FLOP A, LATCHES
XA8 ja ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       $ precharges only a few fF
XA9 ja ia na2 vss sg13_lv_nmos w=1u l=0.13u ng=1         $ evaluate pair, twice XA5 because it stacks two devices
XA10 na2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1       $ same width as XA9
XA11 a ja vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1       $ drives flip-flop bn and the output buffer
XA12 a ck na3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1       $ series pair
XA13 na3 ja vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1     $ same width as XA12

* FLIP-FLOP BN
XB1 pb1 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ series pair
XB2 ib ck pb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ same width as XB1
XB3 ib a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ half the series pair
XB4 jb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       $ precharges only a few fF
XB5 jb ib nb2 vss sg13_lv_nmos w=1u l=0.13u ng=1         $ evaluate pair
XB6 nb2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1        $ same width as XB5
XB7 bn jb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ drives flip-flop c and the inverter for b
XB8 bn ck nb3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1       $ series pair
XB9 nb3 jb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1      $ same width as XB8

* INVERTER FOR B
XB10 b bn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ drives two gates of flip-flop a
XB11 b bn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       $ half the PMOS

* FLIP-FLOP C
XC1 pc1 bn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ series pair
XC2 ic ck pc1 vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ same width as XC1
XC3 ic bn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       $ half the series pair
XC4 jc ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       $ precharges only a few fF
XC5 jc ic nc2 vss sg13_lv_nmos w=1u l=0.13u ng=1         $ evaluate pair
XC6 nc2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1        $ same width as XC5
XC7 c jc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ drives two gates of flip-flop a
XC8 c ck nc3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1        $ series pair
XC9 nc3 jc vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1      $ same width as XC8

* OUTPUT BUFFER
XF1 an a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1          $ fanout of four into the output stage
XF2 an a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1        $ half the PMOS
XF3 fdiv an vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4      $ 35 ps rise at tt into an inv_4 and 30 fF of wire
XF4 fdiv an vss vss sg13_lv_nmos w=6u l=0.13u ng=2       $ half the PMOS

* WIRE LOAD
Cck ck vss 1.5f      $ 10 um clock spine
Cia ia vss 0.75f     $ 5 um
Cja ja vss 0.75f     $ 5 um
Ca a vss 1.5f        $ 10 um
Cib ib vss 0.75f     $ 5 um
Cjb jb vss 0.75f     $ 5 um
Cbn bn vss 1.5f      $ 10 um
Cb b vss 1.5f        $ 10 um
Cic ic vss 0.75f     $ 5 um
Cjc jc vss 0.75f     $ 5 um
Cc c vss 1.5f        $ 10 um
Can an vss 0.75f     $ 5 um
Csel sel5 vss 0.75f  $ 5 um
Cpa1 pa1 vss 0.15f   $ 1 um, shared diffusion
Cpa2 pa2 vss 0.15f   $ 1 um, shared diffusion
Cna1 na1 vss 0.15f   $ 1 um, shared diffusion
Cna2 na2 vss 0.15f   $ 1 um, shared diffusion
Cna3 na3 vss 0.15f   $ 1 um, shared diffusion
Cpb1 pb1 vss 0.15f   $ 1 um, shared diffusion
Cnb2 nb2 vss 0.15f   $ 1 um, shared diffusion
Cnb3 nb3 vss 0.15f   $ 1 um, shared diffusion
Cpc1 pc1 vss 0.15f   $ 1 um, shared diffusion
Cnc2 nc2 vss 0.15f   $ 1 um, shared diffusion
Cnc3 nc3 vss 0.15f   $ 1 um, shared diffusion
.ends
