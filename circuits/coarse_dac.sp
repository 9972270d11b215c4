* SWITCH AND LOGIC CELLS

* Minimum length on every switch. No switch carries DC current, because vc drives only gates, so the
* switches set the output resistance and the settling but never a step.
* Junction areas are left 0, so the kit model computes them from w (pre_layout=1).
.subckt coarse_dac_pass vdd vss a b on off wn=4u wp=8u ngn=1 ngp=1
XMn a on b vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}   $ carries the lower part of the range
XMp a off b vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}   $ carries the upper part, where the NMOS fades
.ends

* The PMOS well follows node b, a group or super line within 0.17 V of node a, so the PMOS keeps its
* drive near mid-supply at the cold slow corner. Its junctions then see at most 0.17 V forward, a few pA.
.subckt coarse_dac_wpass vdd vss a b on off wn=4u wp=8u ngn=1 ngp=1
XMn a on b vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}   $ carries the lower part of the range
XMp a off b b sg13_lv_pmos w={wp} l=0.13u ng={ngp}   $ well on b, so no body effect
.ends

.subckt coarse_dac_npass vdd vss a b on wn=4u ngn=1
XMn a on b vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}   $ alone below about 0.4 V, where an NMOS is strong
.ends

.subckt coarse_dac_inv vdd vss y a wn=1u wp=2u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1   $ twice the NMOS for even edges
.ends

* Active-high select from the complements of its two literals, and its active-low copy. The copy must
* follow within an inverter delay: with a 1/2 um inverter the PMOS gates of the top switches lagged the
* NMOS gates by 0.4 ns at ss, and the charge of that skew kicked vc by 7 steps.
.subckt coarse_dac_nor2 vdd vss select deselect a b
XMn1 select a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMn2 select b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMp1 x a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2   $ two in series, twice the inverter's PMOS
XMp2 select b x vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xinvert vdd vss deselect select coarse_dac_inv wn=4u wp=8u   $ PMOS gates of up to four switches
.ends

* Active-low select from its three literals, and its active-high copy
.subckt coarse_dac_nand3 vdd vss select deselect a b c
XMn1 deselect a x1 vss sg13_lv_nmos w=3u l=0.13u ng=1   $ three in series, three times the inverter's NMOS
XMn2 x1 b x2 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMn3 x2 c vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMp1 deselect a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMp2 deselect b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMp3 deselect c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xinvert vdd vss select deselect coarse_dac_inv wn=2u wp=4u   $ NMOS gates of sixteen leaf switches
.ends

* Column literal for the snake order, y = a xor s, from two gates steered by s and its complement
.subckt coarse_dac_xor vdd vss y a an s sn
XMn1 an s y vss sg13_lv_nmos w=1u l=0.13u ng=1   $ passes the complement while s is high
XMp1 an sn y vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMn2 a sn y vss sg13_lv_nmos w=1u l=0.13u ng=1   $ passes a while s is low
XMp2 a s y vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends

.subckt coarse_dac vdd vss c6 c5 c4 c3 c2 c1 c0 vc

* STRING
* 128 equal units of 0.87 ohm carry 6 mA, so one unit is one band step (5.1 mV at 1.2 V). Tap k is code k.
* The end resistors set the span (code 0 at 0.75 V, code 127 at 0.10 V).
* The string's source resistance, about 45 ohm at mid-scale, sets how fast the taps give back the charge
* that the switch tree moves on a code change. At 0.5 mA (20 um units, 0.56 kohm) that tail lasted 16 ns.
* The end resistors are narrower than the units to keep their capacitance off the string.
XRtop vdd t0 vss rppd w=24u l=6.76u b=0   $ upper end, 88 units, 24 um wide for 6 mA
XRu0 t0 t1 vss rppd w=240u l=0.53u b=0   $ unit
XRu1 t1 t2 vss rppd w=240u l=0.53u b=0   $ unit
XRu2 t2 t3 vss rppd w=240u l=0.53u b=0   $ unit
XRu3 t3 t4 vss rppd w=240u l=0.53u b=0   $ unit
XRu4 t4 t5 vss rppd w=240u l=0.53u b=0   $ unit
XRu5 t5 t6 vss rppd w=240u l=0.53u b=0   $ unit
XRu6 t6 t7 vss rppd w=240u l=0.53u b=0   $ unit
XRu7 t7 t8 vss rppd w=240u l=0.53u b=0   $ unit
XRu8 t8 t9 vss rppd w=240u l=0.53u b=0   $ unit
XRu9 t9 t10 vss rppd w=240u l=0.53u b=0   $ unit
XRu10 t10 t11 vss rppd w=240u l=0.53u b=0   $ unit
XRu11 t11 t12 vss rppd w=240u l=0.53u b=0   $ unit
XRu12 t12 t13 vss rppd w=240u l=0.53u b=0   $ unit
XRu13 t13 t14 vss rppd w=240u l=0.53u b=0   $ unit
XRu14 t14 t15 vss rppd w=240u l=0.53u b=0   $ unit
XRu15 t15 t16 vss rppd w=240u l=0.53u b=0   $ unit
XRu16 t16 t17 vss rppd w=240u l=0.53u b=0   $ unit
XRu17 t17 t18 vss rppd w=240u l=0.53u b=0   $ unit
XRu18 t18 t19 vss rppd w=240u l=0.53u b=0   $ unit
XRu19 t19 t20 vss rppd w=240u l=0.53u b=0   $ unit
XRu20 t20 t21 vss rppd w=240u l=0.53u b=0   $ unit
XRu21 t21 t22 vss rppd w=240u l=0.53u b=0   $ unit
XRu22 t22 t23 vss rppd w=240u l=0.53u b=0   $ unit
XRu23 t23 t24 vss rppd w=240u l=0.53u b=0   $ unit
XRu24 t24 t25 vss rppd w=240u l=0.53u b=0   $ unit
XRu25 t25 t26 vss rppd w=240u l=0.53u b=0   $ unit
XRu26 t26 t27 vss rppd w=240u l=0.53u b=0   $ unit
XRu27 t27 t28 vss rppd w=240u l=0.53u b=0   $ unit
XRu28 t28 t29 vss rppd w=240u l=0.53u b=0   $ unit
XRu29 t29 t30 vss rppd w=240u l=0.53u b=0   $ unit
XRu30 t30 t31 vss rppd w=240u l=0.53u b=0   $ unit
XRu31 t31 t32 vss rppd w=240u l=0.53u b=0   $ unit
XRu32 t32 t33 vss rppd w=240u l=0.53u b=0   $ unit
XRu33 t33 t34 vss rppd w=240u l=0.53u b=0   $ unit
XRu34 t34 t35 vss rppd w=240u l=0.53u b=0   $ unit
XRu35 t35 t36 vss rppd w=240u l=0.53u b=0   $ unit
XRu36 t36 t37 vss rppd w=240u l=0.53u b=0   $ unit
XRu37 t37 t38 vss rppd w=240u l=0.53u b=0   $ unit
XRu38 t38 t39 vss rppd w=240u l=0.53u b=0   $ unit
XRu39 t39 t40 vss rppd w=240u l=0.53u b=0   $ unit
XRu40 t40 t41 vss rppd w=240u l=0.53u b=0   $ unit
XRu41 t41 t42 vss rppd w=240u l=0.53u b=0   $ unit
XRu42 t42 t43 vss rppd w=240u l=0.53u b=0   $ unit
XRu43 t43 t44 vss rppd w=240u l=0.53u b=0   $ unit
XRu44 t44 t45 vss rppd w=240u l=0.53u b=0   $ unit
XRu45 t45 t46 vss rppd w=240u l=0.53u b=0   $ unit
XRu46 t46 t47 vss rppd w=240u l=0.53u b=0   $ unit
XRu47 t47 t48 vss rppd w=240u l=0.53u b=0   $ unit
XRu48 t48 t49 vss rppd w=240u l=0.53u b=0   $ unit
XRu49 t49 t50 vss rppd w=240u l=0.53u b=0   $ unit
XRu50 t50 t51 vss rppd w=240u l=0.53u b=0   $ unit
XRu51 t51 t52 vss rppd w=240u l=0.53u b=0   $ unit
XRu52 t52 t53 vss rppd w=240u l=0.53u b=0   $ unit
XRu53 t53 t54 vss rppd w=240u l=0.53u b=0   $ unit
XRu54 t54 t55 vss rppd w=240u l=0.53u b=0   $ unit
XRu55 t55 t56 vss rppd w=240u l=0.53u b=0   $ unit
XRu56 t56 t57 vss rppd w=240u l=0.53u b=0   $ unit
XRu57 t57 t58 vss rppd w=240u l=0.53u b=0   $ unit
XRu58 t58 t59 vss rppd w=240u l=0.53u b=0   $ unit
XRu59 t59 t60 vss rppd w=240u l=0.53u b=0   $ unit
XRu60 t60 t61 vss rppd w=240u l=0.53u b=0   $ unit
XRu61 t61 t62 vss rppd w=240u l=0.53u b=0   $ unit
XRu62 t62 t63 vss rppd w=240u l=0.53u b=0   $ unit
XRu63 t63 t64 vss rppd w=240u l=0.53u b=0   $ unit
XRu64 t64 t65 vss rppd w=240u l=0.53u b=0   $ unit
XRu65 t65 t66 vss rppd w=240u l=0.53u b=0   $ unit
XRu66 t66 t67 vss rppd w=240u l=0.53u b=0   $ unit
XRu67 t67 t68 vss rppd w=240u l=0.53u b=0   $ unit
XRu68 t68 t69 vss rppd w=240u l=0.53u b=0   $ unit
XRu69 t69 t70 vss rppd w=240u l=0.53u b=0   $ unit
XRu70 t70 t71 vss rppd w=240u l=0.53u b=0   $ unit
XRu71 t71 t72 vss rppd w=240u l=0.53u b=0   $ unit
XRu72 t72 t73 vss rppd w=240u l=0.53u b=0   $ unit
XRu73 t73 t74 vss rppd w=240u l=0.53u b=0   $ unit
XRu74 t74 t75 vss rppd w=240u l=0.53u b=0   $ unit
XRu75 t75 t76 vss rppd w=240u l=0.53u b=0   $ unit
XRu76 t76 t77 vss rppd w=240u l=0.53u b=0   $ unit
XRu77 t77 t78 vss rppd w=240u l=0.53u b=0   $ unit
XRu78 t78 t79 vss rppd w=240u l=0.53u b=0   $ unit
XRu79 t79 t80 vss rppd w=240u l=0.53u b=0   $ unit
XRu80 t80 t81 vss rppd w=240u l=0.53u b=0   $ unit
XRu81 t81 t82 vss rppd w=240u l=0.53u b=0   $ unit
XRu82 t82 t83 vss rppd w=240u l=0.53u b=0   $ unit
XRu83 t83 t84 vss rppd w=240u l=0.53u b=0   $ unit
XRu84 t84 t85 vss rppd w=240u l=0.53u b=0   $ unit
XRu85 t85 t86 vss rppd w=240u l=0.53u b=0   $ unit
XRu86 t86 t87 vss rppd w=240u l=0.53u b=0   $ unit
XRu87 t87 t88 vss rppd w=240u l=0.53u b=0   $ unit
XRu88 t88 t89 vss rppd w=240u l=0.53u b=0   $ unit
XRu89 t89 t90 vss rppd w=240u l=0.53u b=0   $ unit
XRu90 t90 t91 vss rppd w=240u l=0.53u b=0   $ unit
XRu91 t91 t92 vss rppd w=240u l=0.53u b=0   $ unit
XRu92 t92 t93 vss rppd w=240u l=0.53u b=0   $ unit
XRu93 t93 t94 vss rppd w=240u l=0.53u b=0   $ unit
XRu94 t94 t95 vss rppd w=240u l=0.53u b=0   $ unit
XRu95 t95 t96 vss rppd w=240u l=0.53u b=0   $ unit
XRu96 t96 t97 vss rppd w=240u l=0.53u b=0   $ unit
XRu97 t97 t98 vss rppd w=240u l=0.53u b=0   $ unit
XRu98 t98 t99 vss rppd w=240u l=0.53u b=0   $ unit
XRu99 t99 t100 vss rppd w=240u l=0.53u b=0   $ unit
XRu100 t100 t101 vss rppd w=240u l=0.53u b=0   $ unit
XRu101 t101 t102 vss rppd w=240u l=0.53u b=0   $ unit
XRu102 t102 t103 vss rppd w=240u l=0.53u b=0   $ unit
XRu103 t103 t104 vss rppd w=240u l=0.53u b=0   $ unit
XRu104 t104 t105 vss rppd w=240u l=0.53u b=0   $ unit
XRu105 t105 t106 vss rppd w=240u l=0.53u b=0   $ unit
XRu106 t106 t107 vss rppd w=240u l=0.53u b=0   $ unit
XRu107 t107 t108 vss rppd w=240u l=0.53u b=0   $ unit
XRu108 t108 t109 vss rppd w=240u l=0.53u b=0   $ unit
XRu109 t109 t110 vss rppd w=240u l=0.53u b=0   $ unit
XRu110 t110 t111 vss rppd w=240u l=0.53u b=0   $ unit
XRu111 t111 t112 vss rppd w=240u l=0.53u b=0   $ unit
XRu112 t112 t113 vss rppd w=240u l=0.53u b=0   $ unit
XRu113 t113 t114 vss rppd w=240u l=0.53u b=0   $ unit
XRu114 t114 t115 vss rppd w=240u l=0.53u b=0   $ unit
XRu115 t115 t116 vss rppd w=240u l=0.53u b=0   $ unit
XRu116 t116 t117 vss rppd w=240u l=0.53u b=0   $ unit
XRu117 t117 t118 vss rppd w=240u l=0.53u b=0   $ unit
XRu118 t118 t119 vss rppd w=240u l=0.53u b=0   $ unit
XRu119 t119 t120 vss rppd w=240u l=0.53u b=0   $ unit
XRu120 t120 t121 vss rppd w=240u l=0.53u b=0   $ unit
XRu121 t121 t122 vss rppd w=240u l=0.53u b=0   $ unit
XRu122 t122 t123 vss rppd w=240u l=0.53u b=0   $ unit
XRu123 t123 t124 vss rppd w=240u l=0.53u b=0   $ unit
XRu124 t124 t125 vss rppd w=240u l=0.53u b=0   $ unit
XRu125 t125 t126 vss rppd w=240u l=0.53u b=0   $ unit
XRu126 t126 t127 vss rppd w=240u l=0.53u b=0   $ unit
XRbottom t127 vss vss rppd w=24u l=1.28u b=0   $ lower end, 19.35 units

* CODE BUFFERS
* The decoder takes both literals of every bit from its own inverters. Driven straight from the code
* wires, the snake order's exclusive-or glitched for 0.4 ns at group boundaries, where c3 rises slower
* than c2..c0 fall, and the glitch on the column PMOS gates kicked the whole string by 18 mV.
Xi6 vdd vss c6n c6 coarse_dac_inv
Xi5 vdd vss c5n c5 coarse_dac_inv
Xi4 vdd vss c4n c4 coarse_dac_inv
Xi3 vdd vss c3n c3 coarse_dac_inv
Xi2 vdd vss c2n c2 coarse_dac_inv
Xi1 vdd vss c1n c1 coarse_dac_inv
Xi0 vdd vss c0n c0 coarse_dac_inv
Xb6 vdd vss c6p c6n coarse_dac_inv
Xb5 vdd vss c5p c5n coarse_dac_inv
Xb4 vdd vss c4p c4n coarse_dac_inv
Xb3 vdd vss c3p c3n coarse_dac_inv
Xb2 vdd vss c2p c2n coarse_dac_inv
Xb1 vdd vss c1p c1n coarse_dac_inv
Xb0 vdd vss c0p c0n coarse_dac_inv

* SNAKE ORDER
* Odd groups take their taps in reverse, so the column holds across a group boundary and a move inside
* a group moves even and odd group lines by one step each in opposite directions. The string then carries
* no common-mode charge on a one-code move.
Xx2 vdd vss x2 c2p c2n c3p c3n coarse_dac_xor
Xx2n vdd vss x2n c2n c2p c3p c3n coarse_dac_xor
Xx1 vdd vss x1 c1p c1n c3p c3n coarse_dac_xor
Xx1n vdd vss x1n c1n c1p c3p c3n coarse_dac_xor
Xx0 vdd vss x0 c0p c0n c3p c3n coarse_dac_xor
Xx0n vdd vss x0n c0n c0p c3p c3n coarse_dac_xor

* Odd super lines take their groups in reverse in the same way, so a move across a super line boundary
* keeps the row and changes only the top switch. With rows in plain order the move from 31 to 32 swung
* every super line across three groups, and the string took over 15 ns to give that charge back.
Xy4 vdd vss y4 c4p c4n c5p c5n coarse_dac_xor
Xy4n vdd vss y4n c4n c4p c5p c5n coarse_dac_xor
Xy3 vdd vss y3 c3p c3n c5p c5n coarse_dac_xor
Xy3n vdd vss y3n c3n c3p c5p c5n coarse_dac_xor

* COLUMN SELECT
Xcol0 vdd vss col0 colb0 x2n x1n x0n coarse_dac_nand3
Xcol1 vdd vss col1 colb1 x2n x1n x0 coarse_dac_nand3
Xcol2 vdd vss col2 colb2 x2n x1 x0n coarse_dac_nand3
Xcol3 vdd vss col3 colb3 x2n x1 x0 coarse_dac_nand3
Xcol4 vdd vss col4 colb4 x2 x1n x0n coarse_dac_nand3
Xcol5 vdd vss col5 colb5 x2 x1n x0 coarse_dac_nand3
Xcol6 vdd vss col6 colb6 x2 x1 x0n coarse_dac_nand3
Xcol7 vdd vss col7 colb7 x2 x1 x0 coarse_dac_nand3

* ROW SELECT (y4 y3) AND TOP SELECT (c6p c5p)
Xrow0 vdd vss row0 rowb0 y4 y3 coarse_dac_nor2
Xrow1 vdd vss row1 rowb1 y4 y3n coarse_dac_nor2
Xrow2 vdd vss row2 rowb2 y4n y3 coarse_dac_nor2
Xrow3 vdd vss row3 rowb3 y4n y3n coarse_dac_nor2
Xtop0 vdd vss top0 topb0 c6p c5p coarse_dac_nor2
Xtop1 vdd vss top1 topb1 c6p c5n coarse_dac_nor2
Xtop2 vdd vss top2 topb2 c6n c5p coarse_dac_nor2
Xtop3 vdd vss top3 topb3 c6n c5n coarse_dac_nor2

* TAP SWITCHES
* Tap 8g+i reaches group line g through column i, or 7-i in an odd group. Transmission gates serve taps 0 to 71
* (0.75 to 0.39 V), NMOS alone the rest, at 8 um so that the path through g9 is not the slowest at ss.
* The gates are 12/24 um because they set most of the output resistance near mid-supply at the cold slow
* corner, while wider leaves load the column lines. Balanced 24/24 um leaves slowed tt and ss at 125 C by
* 0.5 to 0.75 ns.
Xleaf0 vdd vss t0 g0 col0 colb0 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf1 vdd vss t1 g0 col1 colb1 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf2 vdd vss t2 g0 col2 colb2 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf3 vdd vss t3 g0 col3 colb3 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf4 vdd vss t4 g0 col4 colb4 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf5 vdd vss t5 g0 col5 colb5 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf6 vdd vss t6 g0 col6 colb6 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf7 vdd vss t7 g0 col7 colb7 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf8 vdd vss t8 g1 col7 colb7 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf9 vdd vss t9 g1 col6 colb6 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf10 vdd vss t10 g1 col5 colb5 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf11 vdd vss t11 g1 col4 colb4 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf12 vdd vss t12 g1 col3 colb3 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf13 vdd vss t13 g1 col2 colb2 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf14 vdd vss t14 g1 col1 colb1 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf15 vdd vss t15 g1 col0 colb0 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf16 vdd vss t16 g2 col0 colb0 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf17 vdd vss t17 g2 col1 colb1 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf18 vdd vss t18 g2 col2 colb2 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf19 vdd vss t19 g2 col3 colb3 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf20 vdd vss t20 g2 col4 colb4 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf21 vdd vss t21 g2 col5 colb5 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf22 vdd vss t22 g2 col6 colb6 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf23 vdd vss t23 g2 col7 colb7 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf24 vdd vss t24 g3 col7 colb7 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf25 vdd vss t25 g3 col6 colb6 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf26 vdd vss t26 g3 col5 colb5 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf27 vdd vss t27 g3 col4 colb4 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf28 vdd vss t28 g3 col3 colb3 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf29 vdd vss t29 g3 col2 colb2 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf30 vdd vss t30 g3 col1 colb1 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf31 vdd vss t31 g3 col0 colb0 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf32 vdd vss t32 g4 col0 colb0 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf33 vdd vss t33 g4 col1 colb1 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf34 vdd vss t34 g4 col2 colb2 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf35 vdd vss t35 g4 col3 colb3 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf36 vdd vss t36 g4 col4 colb4 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf37 vdd vss t37 g4 col5 colb5 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf38 vdd vss t38 g4 col6 colb6 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf39 vdd vss t39 g4 col7 colb7 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf40 vdd vss t40 g5 col7 colb7 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf41 vdd vss t41 g5 col6 colb6 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf42 vdd vss t42 g5 col5 colb5 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf43 vdd vss t43 g5 col4 colb4 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf44 vdd vss t44 g5 col3 colb3 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf45 vdd vss t45 g5 col2 colb2 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf46 vdd vss t46 g5 col1 colb1 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf47 vdd vss t47 g5 col0 colb0 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf48 vdd vss t48 g6 col0 colb0 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf49 vdd vss t49 g6 col1 colb1 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf50 vdd vss t50 g6 col2 colb2 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf51 vdd vss t51 g6 col3 colb3 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf52 vdd vss t52 g6 col4 colb4 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf53 vdd vss t53 g6 col5 colb5 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf54 vdd vss t54 g6 col6 colb6 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf55 vdd vss t55 g6 col7 colb7 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf56 vdd vss t56 g7 col7 colb7 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf57 vdd vss t57 g7 col6 colb6 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf58 vdd vss t58 g7 col5 colb5 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf59 vdd vss t59 g7 col4 colb4 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf60 vdd vss t60 g7 col3 colb3 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf61 vdd vss t61 g7 col2 colb2 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf62 vdd vss t62 g7 col1 colb1 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf63 vdd vss t63 g7 col0 colb0 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf64 vdd vss t64 g8 col0 colb0 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf65 vdd vss t65 g8 col1 colb1 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf66 vdd vss t66 g8 col2 colb2 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf67 vdd vss t67 g8 col3 colb3 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf68 vdd vss t68 g8 col4 colb4 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf69 vdd vss t69 g8 col5 colb5 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf70 vdd vss t70 g8 col6 colb6 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf71 vdd vss t71 g8 col7 colb7 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=4
Xleaf72 vdd vss t72 g9 col7 coarse_dac_npass wn=8u ngn=2
Xleaf73 vdd vss t73 g9 col6 coarse_dac_npass wn=8u ngn=2
Xleaf74 vdd vss t74 g9 col5 coarse_dac_npass wn=8u ngn=2
Xleaf75 vdd vss t75 g9 col4 coarse_dac_npass wn=8u ngn=2
Xleaf76 vdd vss t76 g9 col3 coarse_dac_npass wn=8u ngn=2
Xleaf77 vdd vss t77 g9 col2 coarse_dac_npass wn=8u ngn=2
Xleaf78 vdd vss t78 g9 col1 coarse_dac_npass wn=8u ngn=2
Xleaf79 vdd vss t79 g9 col0 coarse_dac_npass wn=8u ngn=2
Xleaf80 vdd vss t80 g10 col0 coarse_dac_npass wn=8u ngn=2
Xleaf81 vdd vss t81 g10 col1 coarse_dac_npass wn=8u ngn=2
Xleaf82 vdd vss t82 g10 col2 coarse_dac_npass wn=8u ngn=2
Xleaf83 vdd vss t83 g10 col3 coarse_dac_npass wn=8u ngn=2
Xleaf84 vdd vss t84 g10 col4 coarse_dac_npass wn=8u ngn=2
Xleaf85 vdd vss t85 g10 col5 coarse_dac_npass wn=8u ngn=2
Xleaf86 vdd vss t86 g10 col6 coarse_dac_npass wn=8u ngn=2
Xleaf87 vdd vss t87 g10 col7 coarse_dac_npass wn=8u ngn=2
Xleaf88 vdd vss t88 g11 col7 coarse_dac_npass wn=8u ngn=2
Xleaf89 vdd vss t89 g11 col6 coarse_dac_npass wn=8u ngn=2
Xleaf90 vdd vss t90 g11 col5 coarse_dac_npass wn=8u ngn=2
Xleaf91 vdd vss t91 g11 col4 coarse_dac_npass wn=8u ngn=2
Xleaf92 vdd vss t92 g11 col3 coarse_dac_npass wn=8u ngn=2
Xleaf93 vdd vss t93 g11 col2 coarse_dac_npass wn=8u ngn=2
Xleaf94 vdd vss t94 g11 col1 coarse_dac_npass wn=8u ngn=2
Xleaf95 vdd vss t95 g11 col0 coarse_dac_npass wn=8u ngn=2
Xleaf96 vdd vss t96 g12 col0 coarse_dac_npass wn=8u ngn=2
Xleaf97 vdd vss t97 g12 col1 coarse_dac_npass wn=8u ngn=2
Xleaf98 vdd vss t98 g12 col2 coarse_dac_npass wn=8u ngn=2
Xleaf99 vdd vss t99 g12 col3 coarse_dac_npass wn=8u ngn=2
Xleaf100 vdd vss t100 g12 col4 coarse_dac_npass wn=8u ngn=2
Xleaf101 vdd vss t101 g12 col5 coarse_dac_npass wn=8u ngn=2
Xleaf102 vdd vss t102 g12 col6 coarse_dac_npass wn=8u ngn=2
Xleaf103 vdd vss t103 g12 col7 coarse_dac_npass wn=8u ngn=2
Xleaf104 vdd vss t104 g13 col7 coarse_dac_npass wn=8u ngn=2
Xleaf105 vdd vss t105 g13 col6 coarse_dac_npass wn=8u ngn=2
Xleaf106 vdd vss t106 g13 col5 coarse_dac_npass wn=8u ngn=2
Xleaf107 vdd vss t107 g13 col4 coarse_dac_npass wn=8u ngn=2
Xleaf108 vdd vss t108 g13 col3 coarse_dac_npass wn=8u ngn=2
Xleaf109 vdd vss t109 g13 col2 coarse_dac_npass wn=8u ngn=2
Xleaf110 vdd vss t110 g13 col1 coarse_dac_npass wn=8u ngn=2
Xleaf111 vdd vss t111 g13 col0 coarse_dac_npass wn=8u ngn=2
Xleaf112 vdd vss t112 g14 col0 coarse_dac_npass wn=8u ngn=2
Xleaf113 vdd vss t113 g14 col1 coarse_dac_npass wn=8u ngn=2
Xleaf114 vdd vss t114 g14 col2 coarse_dac_npass wn=8u ngn=2
Xleaf115 vdd vss t115 g14 col3 coarse_dac_npass wn=8u ngn=2
Xleaf116 vdd vss t116 g14 col4 coarse_dac_npass wn=8u ngn=2
Xleaf117 vdd vss t117 g14 col5 coarse_dac_npass wn=8u ngn=2
Xleaf118 vdd vss t118 g14 col6 coarse_dac_npass wn=8u ngn=2
Xleaf119 vdd vss t119 g14 col7 coarse_dac_npass wn=8u ngn=2
Xleaf120 vdd vss t120 g15 col7 coarse_dac_npass wn=8u ngn=2
Xleaf121 vdd vss t121 g15 col6 coarse_dac_npass wn=8u ngn=2
Xleaf122 vdd vss t122 g15 col5 coarse_dac_npass wn=8u ngn=2
Xleaf123 vdd vss t123 g15 col4 coarse_dac_npass wn=8u ngn=2
Xleaf124 vdd vss t124 g15 col3 coarse_dac_npass wn=8u ngn=2
Xleaf125 vdd vss t125 g15 col2 coarse_dac_npass wn=8u ngn=2
Xleaf126 vdd vss t126 g15 col1 coarse_dac_npass wn=8u ngn=2
Xleaf127 vdd vss t127 g15 col0 coarse_dac_npass wn=8u ngn=2

* ROW SWITCHES
* Group line g reaches super line g/4 through row g%4, or row 3 - g%4 on an odd super line. The gates are
* 12/24 um, because on a group boundary their gate charge costs more settling than their resistance does.
Xrowsw0 vdd vss g0 s0 row0 rowb0 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=2
Xrowsw1 vdd vss g1 s0 row1 rowb1 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=2
Xrowsw2 vdd vss g2 s0 row2 rowb2 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=2
Xrowsw3 vdd vss g3 s0 row3 rowb3 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=2
Xrowsw4 vdd vss g4 s1 row3 rowb3 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=2
Xrowsw5 vdd vss g5 s1 row2 rowb2 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=2
Xrowsw6 vdd vss g6 s1 row1 rowb1 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=2
Xrowsw7 vdd vss g7 s1 row0 rowb0 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=2
Xrowsw8 vdd vss g8 s2 row0 rowb0 coarse_dac_wpass wn=12u wp=24u ngn=2 ngp=2
Xrowsw9 vdd vss g9 s2 row1 coarse_dac_npass wn=8u ngn=2
Xrowsw10 vdd vss g10 s2 row2 coarse_dac_npass wn=8u ngn=2
Xrowsw11 vdd vss g11 s2 row3 coarse_dac_npass wn=8u ngn=2
Xrowsw12 vdd vss g12 s3 row3 coarse_dac_npass wn=8u ngn=2
Xrowsw13 vdd vss g13 s3 row2 coarse_dac_npass wn=8u ngn=2
Xrowsw14 vdd vss g14 s3 row1 coarse_dac_npass wn=8u ngn=2
Xrowsw15 vdd vss g15 s3 row0 coarse_dac_npass wn=8u ngn=2

* TOP SWITCHES
* 24/48 um, because their junctions and gate charge land on vc itself. 48/96 um gates settled the cold
* mid-scale moves 2 to 3 ns later.
Xtopsw0 vdd vss vc s0 top0 topb0 coarse_dac_wpass wn=24u wp=48u ngn=2 ngp=4   $ well on s0, which never lies below vc
Xtopsw1 vdd vss s1 vc top1 topb1 coarse_dac_pass wn=24u wp=48u ngn=2 ngp=4
Xtopsw2 vdd vss s2 vc top2 topb2 coarse_dac_pass wn=24u wp=48u ngn=2 ngp=4
Xtopsw3 vdd vss s3 vc top3 coarse_dac_npass wn=8u ngn=2

* WIRE LOAD
Ct0 t0 vss 1.5f   $ taps, 10 um each
Ct1 t1 vss 1.5f
Ct2 t2 vss 1.5f
Ct3 t3 vss 1.5f
Ct4 t4 vss 1.5f
Ct5 t5 vss 1.5f
Ct6 t6 vss 1.5f
Ct7 t7 vss 1.5f
Ct8 t8 vss 1.5f
Ct9 t9 vss 1.5f
Ct10 t10 vss 1.5f
Ct11 t11 vss 1.5f
Ct12 t12 vss 1.5f
Ct13 t13 vss 1.5f
Ct14 t14 vss 1.5f
Ct15 t15 vss 1.5f
Ct16 t16 vss 1.5f
Ct17 t17 vss 1.5f
Ct18 t18 vss 1.5f
Ct19 t19 vss 1.5f
Ct20 t20 vss 1.5f
Ct21 t21 vss 1.5f
Ct22 t22 vss 1.5f
Ct23 t23 vss 1.5f
Ct24 t24 vss 1.5f
Ct25 t25 vss 1.5f
Ct26 t26 vss 1.5f
Ct27 t27 vss 1.5f
Ct28 t28 vss 1.5f
Ct29 t29 vss 1.5f
Ct30 t30 vss 1.5f
Ct31 t31 vss 1.5f
Ct32 t32 vss 1.5f
Ct33 t33 vss 1.5f
Ct34 t34 vss 1.5f
Ct35 t35 vss 1.5f
Ct36 t36 vss 1.5f
Ct37 t37 vss 1.5f
Ct38 t38 vss 1.5f
Ct39 t39 vss 1.5f
Ct40 t40 vss 1.5f
Ct41 t41 vss 1.5f
Ct42 t42 vss 1.5f
Ct43 t43 vss 1.5f
Ct44 t44 vss 1.5f
Ct45 t45 vss 1.5f
Ct46 t46 vss 1.5f
Ct47 t47 vss 1.5f
Ct48 t48 vss 1.5f
Ct49 t49 vss 1.5f
Ct50 t50 vss 1.5f
Ct51 t51 vss 1.5f
Ct52 t52 vss 1.5f
Ct53 t53 vss 1.5f
Ct54 t54 vss 1.5f
Ct55 t55 vss 1.5f
Ct56 t56 vss 1.5f
Ct57 t57 vss 1.5f
Ct58 t58 vss 1.5f
Ct59 t59 vss 1.5f
Ct60 t60 vss 1.5f
Ct61 t61 vss 1.5f
Ct62 t62 vss 1.5f
Ct63 t63 vss 1.5f
Ct64 t64 vss 1.5f
Ct65 t65 vss 1.5f
Ct66 t66 vss 1.5f
Ct67 t67 vss 1.5f
Ct68 t68 vss 1.5f
Ct69 t69 vss 1.5f
Ct70 t70 vss 1.5f
Ct71 t71 vss 1.5f
Ct72 t72 vss 1.5f
Ct73 t73 vss 1.5f
Ct74 t74 vss 1.5f
Ct75 t75 vss 1.5f
Ct76 t76 vss 1.5f
Ct77 t77 vss 1.5f
Ct78 t78 vss 1.5f
Ct79 t79 vss 1.5f
Ct80 t80 vss 1.5f
Ct81 t81 vss 1.5f
Ct82 t82 vss 1.5f
Ct83 t83 vss 1.5f
Ct84 t84 vss 1.5f
Ct85 t85 vss 1.5f
Ct86 t86 vss 1.5f
Ct87 t87 vss 1.5f
Ct88 t88 vss 1.5f
Ct89 t89 vss 1.5f
Ct90 t90 vss 1.5f
Ct91 t91 vss 1.5f
Ct92 t92 vss 1.5f
Ct93 t93 vss 1.5f
Ct94 t94 vss 1.5f
Ct95 t95 vss 1.5f
Ct96 t96 vss 1.5f
Ct97 t97 vss 1.5f
Ct98 t98 vss 1.5f
Ct99 t99 vss 1.5f
Ct100 t100 vss 1.5f
Ct101 t101 vss 1.5f
Ct102 t102 vss 1.5f
Ct103 t103 vss 1.5f
Ct104 t104 vss 1.5f
Ct105 t105 vss 1.5f
Ct106 t106 vss 1.5f
Ct107 t107 vss 1.5f
Ct108 t108 vss 1.5f
Ct109 t109 vss 1.5f
Ct110 t110 vss 1.5f
Ct111 t111 vss 1.5f
Ct112 t112 vss 1.5f
Ct113 t113 vss 1.5f
Ct114 t114 vss 1.5f
Ct115 t115 vss 1.5f
Ct116 t116 vss 1.5f
Ct117 t117 vss 1.5f
Ct118 t118 vss 1.5f
Ct119 t119 vss 1.5f
Ct120 t120 vss 1.5f
Ct121 t121 vss 1.5f
Ct122 t122 vss 1.5f
Ct123 t123 vss 1.5f
Ct124 t124 vss 1.5f
Ct125 t125 vss 1.5f
Ct126 t126 vss 1.5f
Ct127 t127 vss 1.5f
Cg0 g0 vss 3f   $ group lines, 20 um each
Cg1 g1 vss 3f
Cg2 g2 vss 3f
Cg3 g3 vss 3f
Cg4 g4 vss 3f
Cg5 g5 vss 3f
Cg6 g6 vss 3f
Cg7 g7 vss 3f
Cg8 g8 vss 3f
Cg9 g9 vss 3f
Cg10 g10 vss 3f
Cg11 g11 vss 3f
Cg12 g12 vss 3f
Cg13 g13 vss 3f
Cg14 g14 vss 3f
Cg15 g15 vss 3f
Cs0 s0 vss 9f   $ super lines, 60 um each
Cs1 s1 vss 9f
Cs2 s2 vss 9f
Cs3 s3 vss 9f
Cvc vc vss 4.5f   $ output inside the block, 30 um
Ccol0 col0 vss 12f   $ column lines run past all 16 groups, 80 um each
Ccolb0 colb0 vss 12f
Ccol1 col1 vss 12f
Ccolb1 colb1 vss 12f
Ccol2 col2 vss 12f
Ccolb2 colb2 vss 12f
Ccol3 col3 vss 12f
Ccolb3 colb3 vss 12f
Ccol4 col4 vss 12f
Ccolb4 colb4 vss 12f
Ccol5 col5 vss 12f
Ccolb5 colb5 vss 12f
Ccol6 col6 vss 12f
Ccolb6 colb6 vss 12f
Ccol7 col7 vss 12f
Ccolb7 colb7 vss 12f
Crow0 row0 vss 6f   $ row and top lines, 40 um each
Crowb0 rowb0 vss 6f
Crow1 row1 vss 6f
Crowb1 rowb1 vss 6f
Crow2 row2 vss 6f
Crowb2 rowb2 vss 6f
Crow3 row3 vss 6f
Crowb3 rowb3 vss 6f
Ctop0 top0 vss 6f
Ctopb0 topb0 vss 6f
Ctop1 top1 vss 6f
Ctopb1 topb1 vss 6f
Ctop2 top2 vss 6f
Ctopb2 topb2 vss 6f
Ctop3 top3 vss 6f
Ctopb3 topb3 vss 6f
Cc6n c6n vss 6f   $ code lines, 40 um each
Cc5n c5n vss 6f
Cc4n c4n vss 6f
Cc3n c3n vss 6f
Cc2n c2n vss 6f
Cc1n c1n vss 6f
Cc0n c0n vss 6f
Cx2 x2 vss 6f   $ column literals, 40 um each
Cx2n x2n vss 6f
Cx1 x1 vss 6f
Cx1n x1n vss 6f
Cx0 x0 vss 6f
Cx0n x0n vss 6f
Cy4 y4 vss 6f   $ row literals, 40 um each
Cy4n y4n vss 6f
Cy3 y3 vss 6f
Cy3n y3n vss 6f
.ends
