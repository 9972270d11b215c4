oscillator and divider at stepped codes
$preamble
.include "$root/circuits/divider.sp"

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* OSCILLATOR AND TUNING
Xbias vdd vss ibias bias
$coarse
Xdco vdd vss vc ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 ckv ckvb dco
Cibias ibias vss 4.5f
Cvc vc vss 9f
Cckv ckv vss 15f
Cckvb ckvb vss 15f

* LOADS ON CKV
Xdivider vdd vss ckv vdd ck4 fdiv divider
Xout vdd vss ckv ckout out_buffer
Xserializer serial_in ckout vdd vss sg13g2_buf_16
Cserializer ckout vss 150f
* one kit inverter stands in for the TDC's ckv input
Xtdc_ckv tdc_ckv_out ckv vdd vss sg13g2_inv_2
Ctdc_ckv ckv vss 20f
Xflop ck4_q ck4_qn ck4 vss vdd vdd vss sg13g2_dfrbp_1
Cck4 ck4 vss 6f
* the TDC's line input is a kit inverter behind the fdiv route
Xline line_out fdiv vdd vss sg13g2_inv_4
Cfdiv fdiv vss 12f

* CODES
$codes
$initial

$tran
.control
set wr_singlescale
run
wrdata $waves v(ckv) v(fdiv) v(ck4) v($vt) v(vc) i(vdd)
.endc
.end
