coarse and fine DAC steps with the oscillator running on them
$preamble
.include "$root/circuits/dco_core.sp"

vdd vdd 0 {vdd}
vss vss 0 0

* TUNING AND OSCILLATOR
Xbias vdd vss ibias bias
Xfine vdd vss ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 vt fine_dac
Xcoarse vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac
Xcore vdd vss vc vt ckv ckvb dco_core
Cibias ibias vss 4.5f
Cvt vt vss 9f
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
.ic v(xcore.r1p)=0.6 v(xcore.r1n)=0.6 v(xcore.r2p)=1.0 v(xcore.r2n)=0.1 v(xcore.r3p)=1.0 v(xcore.r3n)=0.1
$tran
.control
set wr_singlescale
run
wrdata $waves v(vc) v(vt) v(ckv)
.endc
.end
