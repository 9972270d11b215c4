ring released from its running state with charge kicks at one half-stage output
$preamble
.include "$core"
.include "$root/circuits/divider.sp"

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* OSCILLATOR
* The bias and the coarse DAC are left out. From any start they settle over
* hundreds of ns, which would drift the period across the kicks, so ibias is
* held at its operating point and the fine DAC starts there. A source behind
* the DAC's own output resistance shares vt with it, and with the one on vc it
* carries the steps of the tuning-gain segments.
Vibias ibias 0 dc $ibias
Vvt vt_source 0 $vt_source
Rvt vt_source vt $vt_resistance
Vvc vc_source 0 $vc_source
Rvc vc_source vc $vc_resistance
Xdco vdd vss vc ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 ckv ckvb r1p r1n r2p r2n r3p r3n vt dco_probe
Cvc vc vss 9f
Cckv ckv vss 15f
Cckvb ckvb vss 15f

* LOADS ON CKV
Xdivider vdd vss ckv vdd ck4 fdiv divider
Xout vdd vss ckv ckout out_buffer
Xserializer serial_in ckout vdd vss sg13g2_buf_16
Cserializer ckout vss 150f
Xtdc_ckv tdc_ckv_out ckv vdd vss sg13g2_inv_2
Ctdc_ckv ckv vss 20f
Xflop ck4_q ck4_qn ck4 vss vdd vdd vss sg13g2_dfrbp_1
Cck4 ck4 vss 6f
Xline line_out fdiv vdd vss sg13g2_inv_4
Cfdiv fdiv vss 12f

* CODES
$codes

* KICKS
$kicks

$initial
$tran
.control
set wr_singlescale
run
wrdata $waves v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(vt) v(vc) v($buffer)
.endc
.end
