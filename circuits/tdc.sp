.subckt tdc vdd vss fref fdiv ckv mode q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24
+ q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ up dn ckr
* Junction areas are left at 0 so that the kit model computes them from w (pre_layout=1).

* LINE INPUT
Xline_mux line_in fdiv ckv mode vdd vss sg13g2_mux2_1
Xref_mux ref_in fref vss vss vdd vss sg13g2_mux2_1     $ dummy, gives fref the delay of the line input
Cline_in line_in vss 0.75f                            $ wire load, 5 um
Cref_in ref_in vss 0.75f                              $ wire load, 5 um

* DELAY LINE
Xt0 vdd vss line_in t0 tdc_inverter
Xp0 vdd vss sclk sclkb t0 t2 q0 q1 tdc_pair
Xp1 vdd vss sclk sclkb t2 t4 q2 q3 tdc_pair
Xp2 vdd vss sclk sclkb t4 t6 q4 q5 tdc_pair
Xp3 vdd vss sclk sclkb t6 t8 q6 q7 tdc_pair
Xp4 vdd vss sclk sclkb t8 t10 q8 q9 tdc_pair
Xp5 vdd vss sclk sclkb t10 t12 q10 q11 tdc_pair
Xp6 vdd vss sclk sclkb t12 t14 q12 q13 tdc_pair
Xp7 vdd vss sclk sclkb t14 t16 q14 q15 tdc_pair
Xp8 vdd vss sclk sclkb t16 t18 q16 q17 tdc_pair
Xp9 vdd vss sclk sclkb t18 t20 q18 q19 tdc_pair
Xp10 vdd vss sclk sclkb t20 t22 q20 q21 tdc_pair
Xp11 vdd vss sclk sclkb t22 t24 q22 q23 tdc_pair
Xp12 vdd vss sclk sclkb t24 t26 q24 q25 tdc_pair
Xp13 vdd vss sclk sclkb t26 t28 q26 q27 tdc_pair
Xp14 vdd vss sclk sclkb t28 t30 q28 q29 tdc_pair
Xp15 vdd vss sclk sclkb t30 t32 q30 q31 tdc_pair
Xp16 vdd vss sclk sclkb t32 t34 q32 q33 tdc_pair
Xp17 vdd vss sclk sclkb t34 t36 q34 q35 tdc_pair
Xp18 vdd vss sclk sclkb t36 t38 q36 q37 tdc_pair
Xp19 vdd vss sclk sclkb t38 t40 q38 q39 tdc_pair
Xp20 vdd vss sclk sclkb t40 t42 q40 q41 tdc_pair
Xp21 vdd vss sclk sclkb t42 t44 q42 q43 tdc_pair
Xp22 vdd vss sclk sclkb t44 t46 q44 q45 tdc_pair
Xp23 vdd vss sclk sclkb t46 t48 q46 q47 tdc_pair
Xp24 vdd vss sclk sclkb t48 t50 q48 q49 tdc_pair
Xp25 vdd vss sclk sclkb t50 t52 q50 q51 tdc_pair
Xp26 vdd vss sclk sclkb t52 t54 q52 q53 tdc_pair
Xp27 vdd vss sclk sclkb t54 t56 q54 q55 tdc_pair
Xp28 vdd vss sclk sclkb t56 t58 q56 q57 tdc_pair
Xp29 vdd vss sclk sclkb t58 t60 q58 q59 tdc_pair
Xp30 vdd vss sclk sclkb t60 t62 q60 q61 tdc_pair
Xp31 vdd vss sclk sclkb t62 t64 q62 q63 tdc_pair
Xend vdd vss t64 t65 tdc_inverter                     $ loads the last tap like every other one
Ct0 t0 vss 1.2f                                       $ wire load, 8 um
Ct65 t65 vss 1.2f                                     $ wire load, 8 um

* REPLICA LINE
Xr0 vdd vss ref_in r1 tdc_replica_pair
Xr1 vdd vss r1 r3 tdc_replica_pair
Xr2 vdd vss r3 r5 tdc_replica_pair
Xr3 vdd vss r5 r7 tdc_replica_pair
Xr4 vdd vss r7 r9 tdc_replica_pair
Xr5 vdd vss r9 r11 tdc_replica_pair
Xr6 vdd vss r11 r13 tdc_replica_pair
Xr7 vdd vss r13 r15 tdc_replica_pair
Xr8 vdd vss r15 r17 tdc_replica_pair
Xr9 vdd vss r17 r19 tdc_replica_pair
Xr10 vdd vss r19 r21 tdc_replica_pair
Xr11 vdd vss r21 r23 tdc_replica_pair
Xr12 vdd vss r23 r25 tdc_replica_pair
Xr13 vdd vss r25 r27 tdc_replica_pair

* SAMPLING CLOCK
Xclock_a vdd vss r27 clock_a tdc_inverter                   $ first stage is a tap, so r27 is loaded like t27
XMb_p sclk clock_a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6  $ 64 precharge gates, the last stage and 320 um of wire
XMb_n sclk clock_a vss vss sg13_lv_nmos w=6u l=0.13u ng=4
XMc_p sclkb sclk vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12   $ 64 sources, 32 tail gates and 64 reset gates
XMc_n sclkb sclk vss vss sg13_lv_nmos w=32u l=0.13u ng=16   $ sinks every sense current at once, so a sharp fall
Cclock_a clock_a vss 0.75f                                  $ wire load, 5 um
Csclk sclk vss 48f                                          $ wire load, 320 um along the column
Csclkb sclkb vss 48f                                        $ wire load, 320 um along the column

* PHASE DETECTOR
Xup qa qa_n fref vdd reset_b vdd vss sg13g2_dfrbp_1
Xdn qb qb_n fdiv vdd reset_b vdd vss sg13g2_dfrbp_1
Xreset reset_n qa qb vdd vss sg13g2_nand2_1
Xreset_delay0 reset_d reset_n vdd vss sg13g2_inv_1
Xreset_delay1 reset_b reset_d vdd vss sg13g2_inv_1
Cqa qa vss 1.5f                                             $ wire load, 10 um
Creset_n reset_n vss 0.75f                                  $ wire load, 5 um
Creset_d reset_d vss 0.75f                                  $ wire load, 5 um
Creset_b reset_b vss 3f                                     $ wire load, 20 um

* SIGN LATCH
XMs_tail sign_s fref vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ own tail, clocked by fref itself
XMs_in_p sign_dp qb sign_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs_in_n sign_dn qb_n sign_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs_x_p up dn sign_dp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs_x_n dn up sign_dn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs_y_p up dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMs_y_n dn up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMs_r_p up fref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMs_r_n dn fref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Cqb qb vss 1.5f                                             $ wire load, 10 um
Cqb_n qb_n vss 1.5f                                         $ wire load, 10 um
Csign_s sign_s vss 0.3f                                     $ wire load, 2 um

* RETIMED CLOCK
XRckr sclk ckr_rc vss rppd w=0.5u l=40u b=0                 $ about 3 ns with the capacitor
XCckr ckr_rc vss cap_cmim w=10u l=10u
Xckr0 ckr_b ckr_rc vdd vss sg13g2_inv_1
Xckr1 ckr ckr_b vdd vss sg13g2_inv_2
Cckr_rc ckr_rc vss 0.75f                                    $ wire load, 5 um
Cckr_b ckr_b vss 0.75f                                      $ wire load, 5 um
.ends tdc

.subckt tdc_inverter vdd vss a y
XMp y a vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2      $ twice the NMOS for equal rise and fall
XMn y a vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2      $ near its intrinsic delay, 36 ps a tap at ss
.ends tdc_inverter

* Even taps fall and odd taps rise with the edge of fdiv. Each sense amplifier compares a tap with
* the next one, so q rises once the two have crossed. An even tap crosses its successor low, where
* a PMOS pair resolves, and an odd tap crosses high, where an NMOS pair resolves.
.subckt tdc_pair vdd vss sclk sclkb even next q_even q_odd
Xodd vdd vss even odd tdc_inverter
Xnext vdd vss odd next tdc_inverter
Xsense_even vdd vss even odd sclkb q_even tdc_sense_p
Xsense_odd vdd vss odd next sclk sclkb q_odd tdc_sense_n
Codd odd vss 1.2f                                     $ wire load, 8 um
Cnext next vss 1.2f                                   $ wire load, 8 um
.ends tdc_pair

.subckt tdc_replica_pair vdd vss a odd
Xeven vdd vss a even tdc_inverter
Xodd vdd vss even odd tdc_inverter
XMeven vdd even vdd vss sg13_lv_nmos w=0.9u l=0.13u ng=1   $ one NMOS and one PMOS sense input, both off before sampling
XModd vdd odd vdd vss sg13_lv_nmos w=0.9u l=0.13u ng=1
Ceven even vss 1.2f                                        $ wire load, 8 um
Codd odd vss 1.2f                                          $ wire load, 8 um
.ends tdc_replica_pair

* The input pair returns to sclkb instead of a tail device of its own. The column driver acts as
* the tail, which saves one device in each of the 32 NMOS sense amplifiers.
.subckt tdc_sense_n vdd vss inp inn sclk sclkb q
XMin_p dp inp sclkb vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ light load on the tap
XMin_n dn inn sclkb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMx_p qn q dp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMx_n q qn dn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMy_p qn q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMy_n q qn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        $ holds q high while sclk is high
XMr_p qn sclk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     $ precharge, small because it has all of fref low
XMr_n q sclk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Cqn qn vss 0.75f                                           $ wire load, 5 um
Cq q vss 0.75f                                             $ wire load, 5 um to the pin
.ends tdc_sense_n

* Outputs are discharged while sclkb is high, and the side of the lower input rises.
.subckt tdc_sense_p vdd vss inp inn sclkb q
XMtail tail sclkb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    $ turns on with the same sclkb edge as the NMOS sources
XMin_p dp inp tail vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ twice the NMOS input for a like gain
XMin_n dn inn tail vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMx_p q qn dp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMx_n qn q dn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMy_p q qn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ holds q low for a tap that had not crossed
XMy_n qn q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMr_p q sclkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       $ reset while fref is low
XMr_n qn sclkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Ctail tail vss 0.3f                                          $ wire load, 2 um
Cqn qn vss 0.75f                                             $ wire load, 5 um
Cq q vss 0.75f                                               $ wire load, 5 um to the pin
.ends tdc_sense_p
