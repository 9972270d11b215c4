coarse and fine DAC steps with the oscillator running on them
$preamble

vdd vdd 0 {vdd}
vss vss 0 0

* TUNING AND OSCILLATOR
Xbias vdd vss ibias bias
Xcoarse vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac
Xdco vdd vss vc ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 ckv ckvb dco
Cibias ibias vss 4.5f
Cvc vc vss 9f
Cckv ckv vss 15f
Cckvb ckvb vss 15f

* LOADS ON CKV
Xdivider vdd vss ckv ck2 ck2b div2
Cck2 ck2 vss 5f
Xout vdd vss ckv ckout out_buffer
Xserializer serial_in ckout vdd vss sg13g2_buf_16
Cserializer ckout vss 150f

* CODES
$codes

* The ring is released from one of its running states, because from the symmetric point it
* would start only on numerical noise.
$ring
$tran
.control
set wr_singlescale
run
wrdata $waves v(vc) v($vt) v(ckv)
.endc
.end
