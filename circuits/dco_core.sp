* Junction areas are left at 0, so the kit model computes them from w (pre_layout=1).
.subckt dco_core vdd vss vc vt ckv ckvb

* RING
* Each cell takes its secondary inputs from the cell two stages back, which is
* the next cell in a ring of three. The crossing sits between cell 3 and cell 1.
X1 vdd vss r3n r3p r2n r2p r1p r1n vc vt dco_cell
X2 vdd vss r1p r1n r3n r3p r2p r2n vc vt dco_cell
X3 vdd vss r2p r2n r1p r1n r3p r3n vc vt dco_cell

* RING WIRE LOAD
C1p r1p vss 12f
C1n r1n vss 12f
C2p r2p vss 12f
C2n r2n vss 12f
C3p r3p vss 12f
C3n r3n vss 12f

* CONTROL WIRE LOAD
Cvc vc vss 15f                                       ; 100 um across the three cells
Cvt vt vss 15f

* RING TO CMOS
* The ring's common mode moves from about 0.35 V in the lowest band to 0.7 V in
* the highest, so each node is AC coupled into an inverter biased at its own
* trip point. Every ring node sees the same buffer, and only the cell 3 pair
* goes on to the outputs.
XA1p s1p r1p vdd vss dco_buffer_first
XA1n s1n r1n vdd vss dco_buffer_first
XA2p s2p r2p vdd vss dco_buffer_first
XA2n s2n r2n vdd vss dco_buffer_first
XA3p s3p r3p vdd vss dco_buffer_first
XA3n s3n r3n vdd vss dco_buffer_first
XB1p t1p s1p vdd vss dco_buffer_second
XB1n t1n s1n vdd vss dco_buffer_second
XB2p t2p s2p vdd vss dco_buffer_second
XB2n t2n s2n vdd vss dco_buffer_second
XB3p t3p s3p vdd vss dco_buffer_second
XB3n t3n s3n vdd vss dco_buffer_second

* DUTY CORRECTION
* Weak back-to-back inverters hold the two output paths in antiphase, because a
* lone inverter on a ring node would follow the band-dependent swing centre.
XK1 t3n t3p vdd vss dco_keeper
XK2 t3p t3n vdd vss dco_keeper

* OUTPUT DRIVERS
XDp ckvb t3p vdd vss dco_driver
XDn ckv t3n vdd vss dco_driver

* BUFFER WIRE LOAD
Cs1p s1p vss 1f
Cs1n s1n vss 1f
Cs2p s2p vss 1f
Cs2n s2n vss 1f
Cs3p s3p vss 1f
Cs3n s3n vss 1f
Ct1p t1p vss 2f
Ct1n t1n vss 2f
Ct2p t2p vss 2f
Ct2n t2n vss 2f
Ct3p t3p vss 2f
Ct3n t3n vss 2f

.ends dco_core

.subckt dco_buffer_first y a vdd vss
XC a x cap_cmim w=5u l=5u                            ; about 40 fF, ten times the inverter input
XP y x vdd vdd sg13_lv_pmos w=2u l=0.13u             ; 1 um left ckv short of a full swing at -40 C once extracted
XN y x vss vss sg13_lv_nmos w=1u l=0.13u
XPf x vss y vdd sg13_lv_pmos w=0.15u l=4u           ; feedback of some 100 kohm, a corner near 40 MHz
XNf x vdd y vss sg13_lv_nmos w=0.15u l=4u
Cx x vss 0.5f                                        ; wire load
.ends dco_buffer_first

.subckt dco_buffer_second y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
XN y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends dco_buffer_second

.subckt dco_keeper y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=0.4u l=0.13u          ; a fifth of the second stage, so it cannot latch the outputs
XN y a vss vss sg13_lv_nmos w=0.2u l=0.13u
.ends dco_keeper

.subckt dco_driver y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2        ; 60 fF of divider, output buffer, TDC and wire
XN y a vss vss sg13_lv_nmos w=3u l=0.13u ng=2
.ends dco_driver
