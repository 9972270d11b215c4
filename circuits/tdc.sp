.subckt tdc vdd vss fref fdiv ckv mode q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24
+ q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ up dn ckr
* Junction areas are left at 0 so that the kit model computes them from w (pre_layout=1).

* LINE INPUT
Xline_mux line_in fdiv ckv mode vdd vss sg13g2_mux2_1
Xref_buffer ref_in fref vdd vss sg13g2_buf_2          $ two stages like the mux, one size up to centre the zero
Cline_in line_in vss 0.75f                            $ wire load, 5 um
Cref_in ref_in vss 0.75f                              $ wire load, 5 um

* DELAY LINE
Xt0 vdd vss line_in t0 tdc_inverter
Xp0 vdd vss clock_a tail_b vhold t0 t2 q0 q1 tdc_pair
Xp1 vdd vss clock_a tail_b vhold t2 t4 q2 q3 tdc_pair
Xp2 vdd vss clock_a tail_b vhold t4 t6 q4 q5 tdc_pair
Xp3 vdd vss clock_a tail_b vhold t6 t8 q6 q7 tdc_pair
Xp4 vdd vss clock_a tail_b vhold t8 t10 q8 q9 tdc_pair
Xp5 vdd vss clock_a tail_b vhold t10 t12 q10 q11 tdc_pair
Xp6 vdd vss clock_a tail_b vhold t12 t14 q12 q13 tdc_pair
Xp7 vdd vss clock_a tail_b vhold t14 t16 q14 q15 tdc_pair
Xp8 vdd vss clock_a tail_b vhold t16 t18 q16 q17 tdc_pair
Xp9 vdd vss clock_a tail_b vhold t18 t20 q18 q19 tdc_pair
Xp10 vdd vss clock_a tail_b vhold t20 t22 q20 q21 tdc_pair
Xp11 vdd vss clock_a tail_b vhold t22 t24 q22 q23 tdc_pair
Xp12 vdd vss clock_a tail_b vhold t24 t26 q24 q25 tdc_pair
Xp13 vdd vss clock_a tail_b vhold t26 t28 q26 q27 tdc_pair
Xp14 vdd vss clock_a tail_b vhold t28 t30 q28 q29 tdc_pair
Xp15 vdd vss clock_a tail_b vhold t30 t32 q30 q31 tdc_pair
Xp16 vdd vss clock_a tail_b vhold t32 t34 q32 q33 tdc_pair
Xp17 vdd vss clock_a tail_b vhold t34 t36 q34 q35 tdc_pair
Xp18 vdd vss clock_a tail_b vhold t36 t38 q36 q37 tdc_pair
Xp19 vdd vss clock_a tail_b vhold t38 t40 q38 q39 tdc_pair
Xp20 vdd vss clock_a tail_b vhold t40 t42 q40 q41 tdc_pair
Xp21 vdd vss clock_a tail_b vhold t42 t44 q42 q43 tdc_pair
Xp22 vdd vss clock_a tail_b vhold t44 t46 q44 q45 tdc_pair
Xp23 vdd vss clock_a tail_b vhold t46 t48 q46 q47 tdc_pair
Xp24 vdd vss clock_a tail_b vhold t48 t50 q48 q49 tdc_pair
Xp25 vdd vss clock_a tail_b vhold t50 t52 q50 q51 tdc_pair
Xp26 vdd vss clock_a tail_b vhold t52 t54 q52 q53 tdc_pair
Xp27 vdd vss clock_a tail_b vhold t54 t56 q54 q55 tdc_pair
Xp28 vdd vss clock_a tail_b vhold t56 t58 q56 q57 tdc_pair
Xp29 vdd vss clock_a tail_b vhold t58 t60 q58 q59 tdc_pair
Xp30 vdd vss clock_a tail_b vhold t60 t62 q60 q61 tdc_pair
Xp31 vdd vss clock_a tail_b vhold t62 t64 q62 q63 tdc_pair
Ct0 t0 vss 1.2f                                       $ wire load, 8 um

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

* SAMPLING CLOCK
* tail_b opens the input pairs for a short pulse, and vhold then feeds the latches. A latch fed
* through its inputs would stall at mid-rail whenever its taps reverse before it resolves.
XMa_p clock_a r23 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3     $ 128 reset gates and 320 um of wire
XMa_n clock_a r23 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMb_p sclk clock_a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4    $ the pulse gate, its delay and the ckr filter
XMb_n sclk clock_a vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMd_p late_b sclk vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1     $ long channel sets the pulse width
XMd_n late_b sclk vss vss sg13_lv_nmos w=0.6u l=0.5u ng=1
XMt_p1 tail_b sclk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4    $ 64 tail gates and 320 um of wire
XMt_p2 tail_b late_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMt_n1 tail_b sclk pulse_s vss sg13_lv_nmos w=16u l=0.13u ng=8   $ the falling edge starts every sense amplifier
XMt_n2 pulse_s late_b vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMhold vhold late_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20    $ feeds 64 latches as they resolve together
Cclock_a clock_a vss 48f                                     $ wire load, 320 um along the column
Csclk sclk vss 3f                                            $ wire load, 20 um
Clate_b late_b vss 1.5f                                      $ wire load, 10 um
Ctail_b tail_b vss 48f                                       $ wire load, 320 um along the column
Cpulse_s pulse_s vss 0.3f                                    $ wire load, 2 um
Cvhold vhold vss 48f                                         $ wire load, 320 um along the column

* PHASE DETECTOR
* The fdiv flip-flop is cleared from the sampling edge until fref falls, so it reports an fdiv edge
* that came while fref was low. The sign flip-flop keeps that report for a whole cycle. It is clocked
* from replica tap r5 rather than fref, which covers the other flip-flop's clock-to-output time and
* brings the change of sign close to code 32.
Xfdiv_seen fdiv_seen fdiv vdd clock_a vdd vss sg13g2_dfrbpq_1
Xsign dn up r5 fdiv_seen vdd vdd vss sg13g2_dfrbp_1
Cfdiv_seen fdiv_seen vss 1.5f                               $ wire load, 10 um

* RETIMED CLOCK
* The filter capacitor is emptied while clock_a is high, so every ckr edge starts from 0 V whatever
* the duty cycle of fref or the length of the previous cycle.
XRckr sclk ckr_rc vss rppd w=0.5u l=50u b=0                 $ with the capacitor, ckr 3.9 ns after fref at ff
XCckr ckr_rc vss cap_cmim w=12u l=12u
XMckr_reset ckr_rc clock_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ empties 220 fF in well under 1 ns
Xckr0 ckr_b ckr_rc vdd vss sg13g2_inv_1
Xckr1 ckr ckr_b vdd vss sg13g2_inv_2
Cckr_rc ckr_rc vss 0.75f                                    $ wire load, 5 um
Cckr_b ckr_b vss 0.75f                                      $ wire load, 5 um
.ends tdc

.subckt tdc_inverter vdd vss a y
XMp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        $ twice the NMOS for equal rise and fall
XMn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2        $ near its intrinsic delay, so under 40 ps a tap at ss
.ends tdc_inverter

* Even taps fall and odd taps rise with the edge of fdiv. Each sense amplifier compares a tap with
* the next one and takes the even tap on its inp side, so q rises once the two have crossed.
.subckt tdc_pair vdd vss clock_a tail_b vhold even next q_even q_odd
Xodd vdd vss even odd tdc_inverter
Xnext vdd vss odd next tdc_inverter
Xsense_even vdd vss even odd clock_a tail_b vhold q_even tdc_sense
Xsense_odd vdd vss next odd clock_a tail_b vhold q_odd tdc_sense
Codd odd vss 1.2f                                     $ wire load, 8 um
Cnext next vss 1.2f                                   $ wire load, 8 um
.ends tdc_pair

.subckt tdc_replica_pair vdd vss a odd
Xeven vdd vss a even tdc_inverter
Xodd vdd vss even odd tdc_inverter
XMeven vss even vss vdd sg13_lv_pmos w=0.9u l=0.13u ng=1   $ two sense inputs, held off as before sampling
XModd vss odd vss vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
Ceven even vss 1.2f                                        $ wire load, 8 um
Codd odd vss 1.2f                                          $ wire load, 8 um
.ends tdc_replica_pair

* The input pair charges q and qn during the tail pulse, and the cross-coupled pair, fed from vhold
* once the pulse ends, brings the outputs to the rails and holds them while fref is high.
.subckt tdc_sense vdd vss inp inn clock_a tail_b vhold q
XMtail tail tail_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    $ wider than an input, so the input pair sets the current
XMin_p q inp tail vdd sg13_lv_pmos w=0.45u l=0.13u ng=1      $ light load on the tap
XMin_n qn inn tail vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMx_p q qn vhold vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMx_n qn q vhold vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMy_p q qn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMy_n qn q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMr_p q clock_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     $ reset while fref is low
XMr_n qn clock_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Ctail tail vss 0.3f                                          $ wire load, 2 um
Cqn qn vss 0.75f                                             $ wire load, 5 um
Cq q vss 0.75f                                               $ wire load, 5 um to the pin
.ends tdc_sense
