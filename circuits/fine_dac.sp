* ibias is the drain of a PMOS diode here, and the bias block sinks its current.
* Junction areas are left at 0, so the kit model computes them from w (pre_layout=1).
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
Cvt vt vss 7.5f                                       ; wire load, 50 um
Cibias ibias vss 7.5f                                 ; wire load, 50 um

* BINARY CELLS
* Each cell steers its current either into vt or to ground, so the source
* stays in saturation and a code change does not recharge it.
XS8 source8 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=256
XA8 vt inverse8 source8 vdd sg13_lv_pmos w=8u l=0.13u    ; a 1 um switch needs 0.2 V at 64 uA, which starved the source at 125 C
XB8 vss f8 source8 vdd sg13_lv_pmos w=8u l=0.13u
XIP8 inverse8 f8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN8 inverse8 f8 vss vss sg13_lv_nmos w=0.3u l=0.13u
Csource8 source8 vss 1f
Cinverse8 inverse8 vss 1f

XS7 source7 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=128
XA7 vt inverse7 source7 vdd sg13_lv_pmos w=4u l=0.13u    ; switch width follows the cell current down to 1 um
XB7 vss f7 source7 vdd sg13_lv_pmos w=4u l=0.13u
XIP7 inverse7 f7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN7 inverse7 f7 vss vss sg13_lv_nmos w=0.3u l=0.13u
Csource7 source7 vss 1f
Cinverse7 inverse7 vss 1f

XS6 source6 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=64
XA6 vt inverse6 source6 vdd sg13_lv_pmos w=2u l=0.13u
XB6 vss f6 source6 vdd sg13_lv_pmos w=2u l=0.13u
XIP6 inverse6 f6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN6 inverse6 f6 vss vss sg13_lv_nmos w=0.3u l=0.13u
Csource6 source6 vss 1f
Cinverse6 inverse6 vss 1f

XS5 source5 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=32
XA5 vt inverse5 source5 vdd sg13_lv_pmos w=1u l=0.13u
XB5 vss f5 source5 vdd sg13_lv_pmos w=1u l=0.13u
XIP5 inverse5 f5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN5 inverse5 f5 vss vss sg13_lv_nmos w=0.3u l=0.13u
Csource5 source5 vss 1f
Cinverse5 inverse5 vss 1f

XS4 source4 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=16
XA4 vt inverse4 source4 vdd sg13_lv_pmos w=1u l=0.13u
XB4 vss f4 source4 vdd sg13_lv_pmos w=1u l=0.13u
XIP4 inverse4 f4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN4 inverse4 f4 vss vss sg13_lv_nmos w=0.3u l=0.13u
Csource4 source4 vss 1f
Cinverse4 inverse4 vss 1f

XS3 source3 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=8
XA3 vt inverse3 source3 vdd sg13_lv_pmos w=1u l=0.13u
XB3 vss f3 source3 vdd sg13_lv_pmos w=1u l=0.13u
XIP3 inverse3 f3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN3 inverse3 f3 vss vss sg13_lv_nmos w=0.3u l=0.13u
Csource3 source3 vss 1f
Cinverse3 inverse3 vss 1f

XS2 source2 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=4
XA2 vt inverse2 source2 vdd sg13_lv_pmos w=1u l=0.13u
XB2 vss f2 source2 vdd sg13_lv_pmos w=1u l=0.13u
XIP2 inverse2 f2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN2 inverse2 f2 vss vss sg13_lv_nmos w=0.3u l=0.13u
Csource2 source2 vss 1f
Cinverse2 inverse2 vss 1f

XS1 source1 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=2
XA1 vt inverse1 source1 vdd sg13_lv_pmos w=1u l=0.13u
XB1 vss f1 source1 vdd sg13_lv_pmos w=1u l=0.13u
XIP1 inverse1 f1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN1 inverse1 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u
Csource1 source1 vss 1f
Cinverse1 inverse1 vss 1f

XS0 source0 ibias vdd vdd sg13_lv_pmos w=0.25u l=1u m=1
XA0 vt inverse0 source0 vdd sg13_lv_pmos w=1u l=0.13u
XB0 vss f0 source0 vdd sg13_lv_pmos w=1u l=0.13u
XIP0 inverse0 f0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIN0 inverse0 f0 vss vss sg13_lv_nmos w=0.3u l=0.13u
Csource0 source0 vss 1f
Cinverse0 inverse0 vss 1f

.ends fine_dac
