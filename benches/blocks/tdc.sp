TDC block bench: code at three known fdiv offsets, tap delay, ckr delay and power
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Offsets of fdiv against fref in the second to fourth reference cycles. The first cycle settles
* the phase detector and the sense amplifiers.
.param early=-300p zero=0 late=300p period=20n edge=40p
.param t1={5n + period} t2={5n + 2*period} t3={5n + 3*period}
.csparam supply={vdd}
.csparam span={late - early}

* SUPPLIES
Vdd vdd 0 pwl(0 0 2n {vdd})
Vdrive vdrive 0 pwl(0 0 2n {vdd})

* CLOCKS
Vref reference 0 pulse(0 {vdd} 5n {edge} {edge} {period/2 - edge} {period})
Vdiv divided 0 pwl(0 0 {5n - edge} 0 5n {vdd} {5n + period/2 - edge} {vdd} {5n + period/2} 0
+ {t1 + early - edge} 0 {t1 + early} {vdd} {t1 + early + period/2 - edge} {vdd} {t1 + early + period/2} 0
+ {t2 + zero - edge} 0 {t2 + zero} {vdd} {t2 + zero + period/2 - edge} {vdd} {t2 + zero + period/2} 0
+ {t3 + late - edge} 0 {t3 + late} {vdd} {t3 + late + period/2 - edge} {vdd} {t3 + late + period/2} 0)
Rref reference reference_in 200
Rdiv divided divided_in 200
Xref_driver fref reference_in vdrive 0 sg13g2_buf_4
Xdiv_driver fdiv divided_in vdrive 0 sg13g2_buf_4
Xckv_driver ckv 0 vdrive 0 sg13g2_buf_4
Rmode mode 0 1k
Cfref fref 0 15f                             $ wire from the reference pad
Cfdiv fdiv 0 30f                             $ wire from the divider

Xdut vdd 0 fref fdiv ckv mode q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24
+ q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 up dn ckr tdc

* LOADS
* One flip-flop input of the logic (5 fF) and 20 um of wire on every output.
Cq63 q63 0 8f
Cq62 q62 0 8f
Cq61 q61 0 8f
Cq60 q60 0 8f
Cq59 q59 0 8f
Cq58 q58 0 8f
Cq57 q57 0 8f
Cq56 q56 0 8f
Cq55 q55 0 8f
Cq54 q54 0 8f
Cq53 q53 0 8f
Cq52 q52 0 8f
Cq51 q51 0 8f
Cq50 q50 0 8f
Cq49 q49 0 8f
Cq48 q48 0 8f
Cq47 q47 0 8f
Cq46 q46 0 8f
Cq45 q45 0 8f
Cq44 q44 0 8f
Cq43 q43 0 8f
Cq42 q42 0 8f
Cq41 q41 0 8f
Cq40 q40 0 8f
Cq39 q39 0 8f
Cq38 q38 0 8f
Cq37 q37 0 8f
Cq36 q36 0 8f
Cq35 q35 0 8f
Cq34 q34 0 8f
Cq33 q33 0 8f
Cq32 q32 0 8f
Cq31 q31 0 8f
Cq30 q30 0 8f
Cq29 q29 0 8f
Cq28 q28 0 8f
Cq27 q27 0 8f
Cq26 q26 0 8f
Cq25 q25 0 8f
Cq24 q24 0 8f
Cq23 q23 0 8f
Cq22 q22 0 8f
Cq21 q21 0 8f
Cq20 q20 0 8f
Cq19 q19 0 8f
Cq18 q18 0 8f
Cq17 q17 0 8f
Cq16 q16 0 8f
Cq15 q15 0 8f
Cq14 q14 0 8f
Cq13 q13 0 8f
Cq12 q12 0 8f
Cq11 q11 0 8f
Cq10 q10 0 8f
Cq9 q9 0 8f
Cq8 q8 0 8f
Cq7 q7 0 8f
Cq6 q6 0 8f
Cq5 q5 0 8f
Cq4 q4 0 8f
Cq3 q3 0 8f
Cq2 q2 0 8f
Cq1 q1 0 8f
Cq0 q0 0 8f
Cup up 0 8f
Cdn dn 0 8f
Cckr ckr 0 8f

.tran 20p 85n
.control
run
let half = supply/2
let ones = (v(q63) + v(q62) + v(q61) + v(q60) + v(q59) + v(q58) + v(q57) + v(q56) + v(q55) + v(q54)
+ + v(q53) + v(q52) + v(q51) + v(q50) + v(q49) + v(q48) + v(q47) + v(q46) + v(q45) + v(q44) + v(q43)
+ + v(q42) + v(q41) + v(q40) + v(q39) + v(q38) + v(q37) + v(q36) + v(q35) + v(q34) + v(q33) + v(q32)
+ + v(q31) + v(q30) + v(q29) + v(q28) + v(q27) + v(q26) + v(q25) + v(q24) + v(q23) + v(q22) + v(q21)
+ + v(q20) + v(q19) + v(q18) + v(q17) + v(q16) + v(q15) + v(q14) + v(q13) + v(q12) + v(q11) + v(q10)
+ + v(q9) + v(q8) + v(q7) + v(q6) + v(q5) + v(q4) + v(q3) + v(q2) + v(q1) + v(q0)) / supply

* Read the codes and the sign on the second to fourth rising edges of ckr.
meas tran ckr_early when v(ckr)=half rise=2
meas tran ckr_zero when v(ckr)=half rise=3
meas tran ckr_late when v(ckr)=half rise=4
meas tran ones_early find ones at=ckr_early
meas tran ones_zero find ones at=ckr_zero
meas tran ones_late find ones at=ckr_late
meas tran dn_level find v(dn) at=ckr_early
meas tran up_level find v(up) at=ckr_late
meas tran ckr_delay trig v(fref) val=half rise=3 targ v(ckr) val=half rise=3
meas tran supply_current avg i(vdd) from=25n to=85n

let code_early = floor(ones_early + 0.5)
let code_zero = floor(ones_zero + 0.5)
let code_late = floor(ones_late + 0.5)
let tap_ps = 1e12 * span / (code_early - code_late)
let ckr_delay_ns = 1e9 * ckr_delay
let dn_early = dn_level gt half
let up_late = up_level gt half
let power_uw = -1e6 * supply * supply_current
echo "code_early = $&code_early"
echo "code_zero = $&code_zero"
echo "code_late = $&code_late"
echo "tap_ps = $&tap_ps"
echo "ckr_delay_ns = $&ckr_delay_ns"
echo "dn_early = $&dn_early"
echo "up_late = $&up_late"
echo "power_uw = $&power_uw"
.endc
.end
