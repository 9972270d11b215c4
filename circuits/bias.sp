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
* The pull-up of node start is kept weak and long so that the started loop can
* hold it low. At zero current ngate is low, start rises and XS3 pulls pgate down.
XS1 start vss vdd vdd sg13_lv_pmos w=0.15u l=20u
XS2 start ngate vss vss sg13_lv_nmos w=1u l=1u
XS3 pgate start vss vss sg13_lv_nmos w=0.3u l=1u

* OUTPUT
XN3 ibias ngate vss vss sg13_lv_nmos w=1u l=2u      ; one to one with XN1

* WIRE LOAD
Cngate ngate vss 2f
Cpgate pgate vss 2f
Cstart start vss 1f
Csource source vss 1f

.ends bias
