* ibias sinks current out of the fine DAC's PMOS diode into this block.
* Junction areas are left at 0, so the kit model computes them from w (pre_layout=1).
.subckt bias vdd vss ibias

* PMOS MIRROR
XP1 ngate pgate vdd vdd sg13_lv_pmos w=8u l=2u
XP2 pgate pgate vdd vdd sg13_lv_pmos w=8u l=2u

* NMOS PAIR AND REFERENCE RESISTOR
XN1 ngate ngate vss vss sg13_lv_nmos w=1u l=2u
XN2 pgate ngate source vss sg13_lv_nmos w=4u l=2u   ; four times XN1, sets the current with XR1
XR1 source vss vss rppd w=0.5u l=30u b=0              ; about 20 kohm

* START-UP
* At zero current ngate is low, XS1 lifts start and XS3 pulls pgate down. Once
* the loop runs, XS2 holds start near 10 mV, far below XS3's threshold.
XS1 start vss vdd vdd sg13_lv_pmos w=0.15u l=4u       ; weak, yet lifts start within a few ns of the supply
XS2 start ngate vss vss sg13_lv_nmos w=1u l=1u        ; far stronger than XS1 once ngate is up
XS3 pgate start vss vss sg13_lv_nmos w=1u l=0.5u      ; strong kick into the PMOS mirror gates

* OUTPUT
* XN3 repeats XN1 rather than widening it, because one 4 um device carried 14 %
* more than four times XN1 and shifted every fine code.
XN3 ibias ngate vss vss sg13_lv_nmos w=1u l=2u m=4  ; four copies of XN1, about 40 to 55 uA so the fine DAC settles fast

* WIRE LOAD
Cngate ngate vss 2f
Cpgate pgate vss 2f
Cstart start vss 1f
Csource source vss 1f

.ends bias
