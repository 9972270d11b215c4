.subckt baftune vdd vss fref sel5 mode c6 c5 c4 c3 c2 c1 c0 f8 f7 f6 f5 f4 f3 f2 f1 f0 ckout ck4
+ q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39
+ q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14
+ q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 up dn ckr

* OSCILLATOR AND TUNING
Xbias vdd vss ibias bias
Xcoarse vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac
Xdco vdd vss vc ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 ckv ckvb dco

* DIVIDER, TDC AND OUTPUT
Xdivider vdd vss ckv sel5 ck4 fdiv divider
Xtdc vdd vss fref fdiv ckv mode
+ q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39
+ q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14
+ q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 up dn ckr tdc
Xout vdd vss ckv ckout out_buffer

* WIRE LOAD
Cibias ibias vss 4.5f      $ 30 um from bias to the fine DAC
Cvc vc vss 9f              $ 60 um, coarse DAC to the six load gates
Cckv ckv vss 15f           $ 100 um, core to divider, output buffer and TDC
Cckvb ckvb vss 15f         $ unused output, loaded like ckv so that the two buffer outputs stay balanced
Cfdiv fdiv vss 12f         $ 80 um, divider to the TDC line input
.ends
