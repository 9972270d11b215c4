* SWITCH LIBRARY

* Minimum length on every switch. The switches carry little or no DC current, so their flicker noise
* hardly reaches vc, and twice the length would double the width needed for the same on-resistance.
* Junction areas are left 0 in this file, so the kit model computes them from w (pre_layout=1).

.subckt coarse_dac_pass vdd vss a b on off wn=20u wp=20u
XMn a on b vss sg13_lv_nmos w={wn} l=0.13u ng=4
XMp a off b vdd sg13_lv_pmos w={wp} l=0.13u ng=4
.ends

.subckt coarse_dac_npass vdd vss a b on wn=20u
XMn a on b vss sg13_lv_nmos w={wn} l=0.13u ng=4
.ends

* LOGIC LIBRARY

.subckt coarse_dac_inv vdd vss y a wn=1u wp=2u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends

.subckt coarse_dac_nand2 vdd vss y a b
XMn1 y a x vss sg13_lv_nmos w=1u l=0.13u ng=1
XMn2 x b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt coarse_dac_nand3 vdd vss y a b c
XMn1 y a x1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMn2 x1 b x2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMn3 x2 c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMp3 y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends

* Active-high select from two active-low predecoded lines
.subckt coarse_dac_nor2 vdd vss y a b
XMn1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMn2 y b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp1 x a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMp2 y b x vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends

* SEGMENT CELLS

* One cell for each ladder segment. It joins the fine string's head to the segment's upper node and its
* tail to the lower node. The switch type follows the node voltage, because near 0.6 V only a wide
* transmission gate conducts well (NMOS and PMOS both lose about 0.3 V of drive to body effect there).

.subckt coarse_dac_segment vdd vss upper lower head tail high low wn=20u wp=20u
Xselect vdd vss select high low coarse_dac_nor2
Xinvert vdd vss deselect select coarse_dac_inv wn=2u wp=4u
Xupper vdd vss upper head select deselect coarse_dac_pass wn={wn} wp={wp}
Xlower vdd vss lower tail select deselect coarse_dac_pass wn={wn} wp={wp}
Cselect select vss 4.5f   $ wire load, 30 um
Cdeselect deselect vss 4.5f   $ wire load, 30 um
.ends

* Low ladder, below about 0.4 V, where an NMOS alone is strong
.subckt coarse_dac_segment_low vdd vss upper lower head tail high low wn=12u
Xselect vdd vss select high low coarse_dac_nor2
Xupper vdd vss upper head select coarse_dac_npass wn={wn}
Xlower vdd vss lower tail select coarse_dac_npass wn={wn}
Cselect select vss 4.5f   $ wire load, 30 um
.ends

* Fine tap: selected when all three literals are high
* The pass gate is 26 um. Its junctions and those of the segment switches are the charge that the
* string carries from one segment to the next, and that charge sets the settling across a segment
* boundary. At 22 um the output resistance at ss comes within 0.1 kohm of its 2 kohm limit.
.subckt coarse_dac_tap vdd vss tap out a b c wn=26u wp=26u
Xdecode vdd vss deselect a b c coarse_dac_nand3
Xinvert vdd vss select deselect coarse_dac_inv wn=2u wp=4u
Xpass vdd vss tap out select deselect coarse_dac_pass wn={wn} wp={wp}
Cselect select vss 3f   $ wire load, 20 um
Cdeselect deselect vss 3f   $ wire load, 20 um
.ends

.subckt coarse_dac vdd vss c6 c5 c4 c3 c2 c1 c0 vc

* LADDER
* rppd is about 257 ohm/sq plus 70 ohm um of heads. Segments are 82 ohm for a 41 mV step at 500 uA,
* which keeps the ladder's own source resistance near 600 ohm at mid-supply. The end resistors set
* the span (code 0 at 0.75 V, code 127 at 0.10 V at 1.2 V).
XRtop vdd n0 vss rppd w=4u l=13.64u b=0
XRs0 n0 n1 vss rppd w=4u l=1.0u b=0
XRs1 n1 n2 vss rppd w=4u l=1.0u b=0
XRs2 n2 n3 vss rppd w=4u l=1.0u b=0
XRs3 n3 n4 vss rppd w=4u l=1.0u b=0
XRs4 n4 n5 vss rppd w=4u l=1.0u b=0
XRs5 n5 n6 vss rppd w=4u l=1.0u b=0
XRs6 n6 n7 vss rppd w=4u l=1.0u b=0
XRs7 n7 n8 vss rppd w=4u l=1.0u b=0
XRs8 n8 n9 vss rppd w=4u l=1.0u b=0
XRs9 n9 n10 vss rppd w=4u l=1.0u b=0
XRs10 n10 n11 vss rppd w=4u l=1.0u b=0
XRs11 n11 n12 vss rppd w=4u l=1.0u b=0
XRs12 n12 n13 vss rppd w=4u l=1.0u b=0
XRs13 n13 n14 vss rppd w=4u l=1.0u b=0
XRs14 n14 n15 vss rppd w=4u l=1.0u b=0
XRs15 n15 n16 vss rppd w=4u l=1.0u b=0
XRbottom n16 vss vss rppd w=4u l=2.75u b=0

* FINE STRING
* Seven units of 320 ohm between taps and none below the last. The two segment switches and the
* shunted segment stand in for the eighth unit, so the step across a segment boundary is up to 1.75
* times the mean step at ss. Longer units even the steps out but raise the output resistance.
XRf0 t0 t1 vss rppd w=2u l=2.22u b=0
XRf1 t1 t2 vss rppd w=2u l=2.22u b=0
XRf2 t2 t3 vss rppd w=2u l=2.22u b=0
XRf3 t3 t4 vss rppd w=2u l=2.22u b=0
XRf4 t4 t5 vss rppd w=2u l=2.22u b=0
XRf5 t5 t6 vss rppd w=2u l=2.22u b=0
XRf6 t6 t7 vss rppd w=2u l=2.22u b=0

* CODE INVERTERS
Xi6 vdd vss c6n c6 coarse_dac_inv
Xi5 vdd vss c5n c5 coarse_dac_inv
Xi4 vdd vss c4n c4 coarse_dac_inv
Xi3 vdd vss c3n c3 coarse_dac_inv
Xi2 vdd vss c2n c2 coarse_dac_inv
Xi1 vdd vss c1n c1 coarse_dac_inv
Xi0 vdd vss c0n c0 coarse_dac_inv

* PREDECODE, ACTIVE LOW
Xh0 vdd vss h0 c6n c5n coarse_dac_nand2
Xh1 vdd vss h1 c6n c5 coarse_dac_nand2
Xh2 vdd vss h2 c6 c5n coarse_dac_nand2
Xh3 vdd vss h3 c6 c5 coarse_dac_nand2
Xl0 vdd vss l0 c4n c3n coarse_dac_nand2
Xl1 vdd vss l1 c4n c3 coarse_dac_nand2
Xl2 vdd vss l2 c4 c3n coarse_dac_nand2
Xl3 vdd vss l3 c4 c3 coarse_dac_nand2

* SEGMENT SELECT
* Transmission gates run from the top node (0.75 V) down to 0.39 V, because a PMOS alone is too weak
* below about 0.8 V at ss. NMOS alone serves from segment 9 down. Widths follow the node voltage and
* set the step at each segment boundary.
Xs0 vdd vss n0 n1 t0 t7 h0 l0 coarse_dac_segment wn=16u wp=40u
Xs1 vdd vss n1 n2 t0 t7 h0 l1 coarse_dac_segment wn=24u wp=40u
Xs2 vdd vss n2 n3 t0 t7 h0 l2 coarse_dac_segment wn=28u wp=34u
Xs3 vdd vss n3 n4 t0 t7 h0 l3 coarse_dac_segment wn=30u wp=24u
Xs4 vdd vss n4 n5 t0 t7 h1 l0 coarse_dac_segment wn=30u wp=18u
Xs5 vdd vss n5 n6 t0 t7 h1 l1 coarse_dac_segment wn=24u wp=12u
Xs6 vdd vss n6 n7 t0 t7 h1 l2 coarse_dac_segment wn=18u wp=6u
Xs7 vdd vss n7 n8 t0 t7 h1 l3 coarse_dac_segment wn=16u wp=4u
Xs8 vdd vss n8 n9 t0 t7 h2 l0 coarse_dac_segment wn=14u wp=2u
Xs9 vdd vss n9 n10 t0 t7 h2 l1 coarse_dac_segment_low wn=12u
Xs10 vdd vss n10 n11 t0 t7 h2 l2 coarse_dac_segment_low wn=10u
Xs11 vdd vss n11 n12 t0 t7 h2 l3 coarse_dac_segment_low wn=9u
Xs12 vdd vss n12 n13 t0 t7 h3 l0 coarse_dac_segment_low wn=8u
Xs13 vdd vss n13 n14 t0 t7 h3 l1 coarse_dac_segment_low wn=8u
Xs14 vdd vss n14 n15 t0 t7 h3 l2 coarse_dac_segment_low wn=8u
Xs15 vdd vss n15 n16 t0 t7 h3 l3 coarse_dac_segment_low wn=8u

* TAP SELECT
Xf0 vdd vss t0 vc c2n c1n c0n coarse_dac_tap
Xf1 vdd vss t1 vc c2n c1n c0 coarse_dac_tap
Xf2 vdd vss t2 vc c2n c1 c0n coarse_dac_tap
Xf3 vdd vss t3 vc c2n c1 c0 coarse_dac_tap
Xf4 vdd vss t4 vc c2 c1n c0n coarse_dac_tap
Xf5 vdd vss t5 vc c2 c1n c0 coarse_dac_tap
Xf6 vdd vss t6 vc c2 c1 c0n coarse_dac_tap
Xf7 vdd vss t7 vc c2 c1 c0 coarse_dac_tap

* WIRE LOAD
Cn0 n0 vss 1.5f   $ ladder nodes, 10 um each
Cn1 n1 vss 1.5f
Cn2 n2 vss 1.5f
Cn3 n3 vss 1.5f
Cn4 n4 vss 1.5f
Cn5 n5 vss 1.5f
Cn6 n6 vss 1.5f
Cn7 n7 vss 1.5f
Cn8 n8 vss 1.5f
Cn9 n9 vss 1.5f
Cn10 n10 vss 1.5f
Cn11 n11 vss 1.5f
Cn12 n12 vss 1.5f
Cn13 n13 vss 1.5f
Cn14 n14 vss 1.5f
Cn15 n15 vss 1.5f
Cn16 n16 vss 1.5f
Ct0 t0 vss 12f   $ string head, runs past all 16 segments, 80 um
Ctail t7 vss 12f   $ string tail, 80 um
Ct1 t1 vss 1.5f   $ taps, 10 um each
Ct2 t2 vss 1.5f
Ct3 t3 vss 1.5f
Ct4 t4 vss 1.5f
Ct5 t5 vss 1.5f
Ct6 t6 vss 1.5f
Cvc vc vss 4.5f   $ output inside the block, 30 um
Cc6n c6n vss 3f   $ code lines, 20 um each
Cc5n c5n vss 3f
Cc4n c4n vss 3f
Cc3n c3n vss 3f
Cc2n c2n vss 6f   $ fine code lines, 40 um each
Cc1n c1n vss 6f
Cc0n c0n vss 6f
Ch0 h0 vss 6f   $ predecoded lines, 40 um each
Ch1 h1 vss 6f
Ch2 h2 vss 6f
Ch3 h3 vss 6f
Cl0 l0 vss 6f
Cl1 l1 vss 6f
Cl2 l2 vss 6f
Cl3 l3 vss 6f
.ends
