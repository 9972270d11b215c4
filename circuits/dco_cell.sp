* Junction areas are left at 0, so the kit model computes them from w (pre_layout=1).
.subckt dco_cell vdd vss inp inn secp secn outp outn vc vt

* PRIMARY PAIR
XN1 outn inp vss vss sg13_lv_nmos w=3u l=0.4u ng=2   ; must pull down against the loads at the fastest band
XN2 outp inn vss vss sg13_lv_nmos w=3u l=0.4u ng=2

* SECONDARY PAIR
XP5 outn secp vdd vdd sg13_lv_pmos w=0.5u l=0.4u     ; small, because its pull-up does not tune and narrows the coarse range
XP6 outp secn vdd vdd sg13_lv_pmos w=0.5u l=0.4u

* COARSE LOADS
XP1 outn vc vdd vdd sg13_lv_pmos w=8u l=0.4u ng=2    ; sets the top band at vc = 0.1 V
XP2 outp vc vdd vdd sg13_lv_pmos w=8u l=0.4u ng=2

* TRIODE SHUNTS
XP3 outn vss vdd vdd sg13_lv_pmos w=0.3u l=1u        ; weak, keeps the ring running with the loads off
XP4 outp vss vdd vdd sg13_lv_pmos w=0.3u l=1u

* FINE LATCH
* The tail sits in triode, because the ring's low level is about 50 mV. A weak
* tail under a wide latch keeps the latch's pull set by the tail rather than
* by the latch's own gm, which is what flattens the fine law at 125 C.
XN3 outn outp tail vss sg13_lv_nmos w=1.5u l=0.26u   ; 1 um left the law compressed at 125 C, 2 um slows the top band
XN4 outp outn tail vss sg13_lv_nmos w=1.5u l=0.26u
XN5 tail vt vss vss sg13_lv_nmos w=3u l=1u           ; 0.3 of the DAC diode, long for flicker
Ctail tail vss 1.5f                                  ; wire load, 10 um

.ends dco_cell
