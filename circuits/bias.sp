* ibias sinks current out of the fine DAC's PMOS diode into this block.
* Junction areas are left at 0, so the kit model computes them from w (pre_layout=1).
.subckt bias vdd vss ibias

* CORE
* The core's noise current, copied by XN3, set most of the noise on vt. Sixteen
* parallel units of every core device keep each node voltage, and so the output
* current, as they were, and quarter that noise current. The core now draws 0.3
* to 0.5 mA.
XP1 ngate pgate vdd vdd sg13_lv_pmos w=8u l=2u m=16       ; 16 units quarter the noise voltage on ngate
XP2 pgate pgate vdd vdd sg13_lv_pmos w=8u l=2u m=16       ; as XP1
XN1 ngate ngate vss vss sg13_lv_nmos w=1u l=2u m=16       ; 16 units, so XN3's four carry a quarter of its current
XN2 pgate ngate source vss sg13_lv_nmos w=4u l=2u m=16    ; four times XN1, sets the current with XR1
XR1 source vss vss rppd w=0.5u l=30u b=0 m=16             ; about 20 kohm a unit, 1.2 kohm in all

* START-UP
* At zero current ngate is low, XS1 lifts start and XS3 pulls pgate down. Once
* the loop runs, XS2 holds start near 10 mV, far below XS3's threshold.
XS1 start vss vdd vdd sg13_lv_pmos w=0.15u l=4u       ; weak, yet lifts start within a few ns of the supply
XS2 start ngate vss vss sg13_lv_nmos w=1u l=1u        ; far stronger than XS1 once ngate is up
XS3 pgate start vss vss sg13_lv_nmos w=1u l=0.5u      ; strong kick into the PMOS mirror gates

* OUTPUT
* XN3 repeats the unit of XN1 rather than widening it, because one 4 um device
* carried 14 % more than four units and shifted every fine code.
XN3 ibias ngate vss vss sg13_lv_nmos w=1u l=2u m=4  ; four units of XN1, about 40 to 55 uA so the fine DAC settles fast

* WIRE LOAD
Cngate ngate vss 10f     ; five times the single-unit net, as the sixteen units spread the core
Cpgate pgate vss 10f     ; as ngate
Cstart start vss 1f
Csource source vss 5f    ; as ngate, across sixteen resistor units

.ends bias
