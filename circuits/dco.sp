.subckt dco vdd vss vc ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 ckv ckvb
Xcore vdd vss vc vt ckv ckvb dco_core
Xdac vdd vss ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 vt fine_dac
.ends dco

.subckt dco_core vdd vss vc vt ckv ckvb

* RING
* Each cell takes its secondary inputs from the cell two stages back, which is
* the next cell in a ring of three. The crossing sits between cell 3 and cell 1.
X1 vdd vss r3n r3p r2n r2p r1p r1n vc vt dco_cell
X2 vdd vss r1p r1n r3n r3p r2p r2n vc vt dco_cell
X3 vdd vss r2p r2n r1p r1n r3p r3n vc vt dco_cell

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

.ends dco_core

.subckt dco_buffer_first y a vdd vss
XC a x cap_cmim w=5u l=5u                            ; about 40 fF, ten times the inverter input
XP y x vdd vdd sg13_lv_pmos w=2u l=0.13u             ; 1 um left ckv short of a full swing at -40 C once extracted
XN y x vss vss sg13_lv_nmos w=1u l=0.13u             ; half the PMOS, for a trip point near mid-supply
XPf x vss y vdd sg13_lv_pmos w=0.15u l=4u           ; feedback of some 100 kohm, a corner near 40 MHz
XNf x vdd y vss sg13_lv_nmos w=0.15u l=4u            ; the PMOS feedback's twin, so the bias sits at the trip point
.ends dco_buffer_first

.subckt dco_buffer_second y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
XN y a vss vss sg13_lv_nmos w=1u l=0.13u             ; half the PMOS, for a trip point near mid-supply
.ends dco_buffer_second

.subckt dco_keeper y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=0.4u l=0.13u          ; a fifth of the second stage, so it cannot latch the outputs
XN y a vss vss sg13_lv_nmos w=0.2u l=0.13u           ; half the PMOS, as in the second stage
.ends dco_keeper

.subckt dco_driver y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2        ; 60 fF of divider, output buffer, TDC and wire
XN y a vss vss sg13_lv_nmos w=3u l=0.13u ng=2        ; half the PMOS, for a duty cycle near 50 %
.ends dco_driver

.subckt dco_cell vdd vss inp inn secp secn outp outn vc vt

* PRIMARY PAIR
XN1 outn inp vss vss sg13_lv_nmos w=3u l=0.4u ng=2   ; must pull down against the loads at the fastest band
XN2 outp inn vss vss sg13_lv_nmos w=3u l=0.4u ng=2   ; the pair's other half

* SECONDARY PAIR
XP5 outn secp vdd vdd sg13_lv_pmos w=0.5u l=0.4u     ; small, because its pull-up does not tune and narrows the coarse range
XP6 outp secn vdd vdd sg13_lv_pmos w=0.5u l=0.4u     ; the pair's other half

* COARSE LOADS
XP1 outn vc vdd vdd sg13_lv_pmos w=8u l=0.4u ng=2    ; sets the top band at vc = 0.1 V
XP2 outp vc vdd vdd sg13_lv_pmos w=8u l=0.4u ng=2    ; the pair's other half

* TRIODE SHUNTS
XP3 outn vss vdd vdd sg13_lv_pmos w=0.3u l=1u        ; weak, keeps the ring running with the loads off
XP4 outp vss vdd vdd sg13_lv_pmos w=0.3u l=1u        ; the pair's other half

* FINE LATCH
* The tail sits in triode, because the ring's low level is about 50 mV. A weak
* tail under a wide latch keeps the latch's pull set by the tail rather than
* by the latch's own gm, which is what flattens the fine law at 125 C.
XN3 outn outp tail vss sg13_lv_nmos w=1.5u l=0.26u   ; 1 um left the law compressed at 125 C, 2 um slows the top band
XN4 outp outn tail vss sg13_lv_nmos w=1.5u l=0.26u   ; the latch's other half
XN5 tail vt vss vss sg13_lv_nmos w=3u l=1u           ; 0.3 of the DAC diode, long for flicker

.ends dco_cell

* ibias is the drain of a PMOS diode here, and the bias block sinks its current.
.subckt fine_dac vdd vss ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 vt

* REFERENCE
* Units are 0.25/1 um, which quarters the gate area on ibias against 0.5/2 um at
* the same current density. With 40 to 55 uA into 200 reference units the ibias
* node settles in tens of ns after power-up instead of some hundreds.
XR ibias ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=200  ; one unit carries ibias/200, 0.2 to 0.28 uA

* FIXED CURRENT
* The fixed current is 1.25 times full scale. Less steepens the law at the low
* codes past a 200 kHz LSB at ss and 125 C, more costs fine range at -40 C.
XF vt ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=640

* OUTPUT DIODE
XD vt vt vss vss sg13_lv_nmos w=10u l=1u              ; wide, so vt leaves the top cells their headroom

* BINARY CELLS
* Each cell steers its current either into vt or to ground, so the source
* stays in saturation and a code change does not recharge it.
XS8 source8 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=256
XA8 vt inverse8 source8 vdd sg13_lv_pmos w=8u l=0.13u    ; a 1 um switch needs 0.2 V at 64 uA, which starved the source at 125 C
XB8 vss f8 source8 vdd sg13_lv_pmos w=8u l=0.13u
XIP8 inverse8 f8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN8 inverse8 f8 vss vss sg13_lv_nmos w=0.3u l=0.13u

XS7 source7 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=128
XA7 vt inverse7 source7 vdd sg13_lv_pmos w=4u l=0.13u    ; switch width follows the cell current down to 1 um
XB7 vss f7 source7 vdd sg13_lv_pmos w=4u l=0.13u
XIP7 inverse7 f7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN7 inverse7 f7 vss vss sg13_lv_nmos w=0.3u l=0.13u

XS6 source6 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=64
XA6 vt inverse6 source6 vdd sg13_lv_pmos w=2u l=0.13u
XB6 vss f6 source6 vdd sg13_lv_pmos w=2u l=0.13u
XIP6 inverse6 f6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN6 inverse6 f6 vss vss sg13_lv_nmos w=0.3u l=0.13u

XS5 source5 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=32
XA5 vt inverse5 source5 vdd sg13_lv_pmos w=1u l=0.13u
XB5 vss f5 source5 vdd sg13_lv_pmos w=1u l=0.13u
XIP5 inverse5 f5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN5 inverse5 f5 vss vss sg13_lv_nmos w=0.3u l=0.13u

XS4 source4 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=16
XA4 vt inverse4 source4 vdd sg13_lv_pmos w=1u l=0.13u
XB4 vss f4 source4 vdd sg13_lv_pmos w=1u l=0.13u
XIP4 inverse4 f4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN4 inverse4 f4 vss vss sg13_lv_nmos w=0.3u l=0.13u

XS3 source3 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=8
XA3 vt inverse3 source3 vdd sg13_lv_pmos w=1u l=0.13u
XB3 vss f3 source3 vdd sg13_lv_pmos w=1u l=0.13u
XIP3 inverse3 f3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN3 inverse3 f3 vss vss sg13_lv_nmos w=0.3u l=0.13u

XS2 source2 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=4
XA2 vt inverse2 source2 vdd sg13_lv_pmos w=1u l=0.13u
XB2 vss f2 source2 vdd sg13_lv_pmos w=1u l=0.13u
XIP2 inverse2 f2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN2 inverse2 f2 vss vss sg13_lv_nmos w=0.3u l=0.13u

XS1 source1 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=2
XA1 vt inverse1 source1 vdd sg13_lv_pmos w=1u l=0.13u
XB1 vss f1 source1 vdd sg13_lv_pmos w=1u l=0.13u
XIP1 inverse1 f1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN1 inverse1 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u

XS0 source0 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=1
XA0 vt inverse0 source0 vdd sg13_lv_pmos w=1u l=0.13u
XB0 vss f0 source0 vdd sg13_lv_pmos w=1u l=0.13u
XIP0 inverse0 f0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN0 inverse0 f0 vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends fine_dac
