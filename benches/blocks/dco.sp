* DCO block bench: power-up and bias settling, fine codes 0, 256 and 511 near 1 GHz, power

* SUPPLIES
* Both supplies ramp from zero, so the bias start-up and the ring start-up are
* part of every run.
Vcore vdd_core 0 pwl(0 0 1n {vdd})
Vsupply vdd 0 pwl(0 0 1n {vdd})

* COARSE SETTING
* The coarse DAC is not in this bench. Its code 64 output (0.49 V at tt) comes
* from a source behind 2 kohm, the DAC's largest output resistance.
Vvc vc_drive 0 0.49
Rvc vc_drive vc 2k

* FINE CODE
* 256 from 0 to 80 ns, 0 from 80 to 100 ns, 511 from 100 to 120 ns.
Vf8 f8_drive 0 pwl(0 {vdd} 80n {vdd} 80.05n 0 100n 0 100.05n {vdd})
Vf7 f7_drive 0 pwl(0 0 100n 0 100.05n {vdd})
Vf6 f6_drive 0 pwl(0 0 100n 0 100.05n {vdd})
Vf5 f5_drive 0 pwl(0 0 100n 0 100.05n {vdd})
Vf4 f4_drive 0 pwl(0 0 100n 0 100.05n {vdd})
Vf3 f3_drive 0 pwl(0 0 100n 0 100.05n {vdd})
Vf2 f2_drive 0 pwl(0 0 100n 0 100.05n {vdd})
Vf1 f1_drive 0 pwl(0 0 100n 0 100.05n {vdd})
Vf0 f0_drive 0 pwl(0 0 100n 0 100.05n {vdd})
Rf8 f8_drive f8 1k
Rf7 f7_drive f7 1k
Rf6 f6_drive f6 1k
Rf5 f5_drive f5 1k
Rf4 f4_drive f4 1k
Rf3 f3_drive f3 1k
Rf2 f2_drive f2 1k
Rf1 f1_drive f1 1k
Rf0 f0_drive f0 1k

* BLOCKS
Xbias vdd 0 ibias bias
Xdco vdd_core 0 vc ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 ckv ckvb dco

* LOADS
Xdivider vdd 0 ckv ck2 ck2b div2
Cdivider ck2 0 5f
Xoutput vdd 0 ckv ckout out_buffer
Xserializer serial ckout vdd 0 sg13g2_buf_16
Cserializer ckout 0 150f
Xtdc tdc_line ckv vdd 0 sg13g2_inv_2
Ctdc ckv 0 20f
Cwire ckv 0 15f
Cwireb ckvb 0 15f
Cvc vc 0 20f

* START FROM ZERO CURRENT
* A second bias and dco on a steady supply begin with the bias loop off and the
* start-up node low.
Vsteady vdd_steady 0 {vdd}
Xbias_zero vdd_steady 0 ibias_zero bias
Xdco_zero vdd_steady 0 vc ibias_zero f8 f7 f6 f5 f4 f3 f2 f1 f0 ckv_zero ckvb_zero dco
.ic v(xbias_zero.ngate)=0 v(xbias_zero.pgate)={vdd} v(xbias_zero.start)=0 v(ibias_zero)={vdd}
.ic v(xdco_zero.vt)=0

.tran 5p 120n 0 8p

* MEASUREMENTS
.meas tran start_time when v(ckv)={vdd/2} rise=2
* vt is averaged over 5 ns windows, because the ring puts a ripple of some
* 5 mV on it through the tail devices.
.meas tran vt_early avg v(xdco.vt) from=50n to=55n
.meas tran vt_final avg v(xdco.vt) from=65n to=70n
.meas tran zero_time when v(xdco_zero.vt)=0.3 rise=1
.meas tran zero_final avg v(xdco_zero.vt) from=65n to=70n
* Each code's four periods must end before the next code arrives, which at
* ss, 1.14 V and -40 C (0.41 GHz) needs 15 ns windows. An edge outside its
* window fails the measure instead of timing across a code change.
.meas tran a256 when v(ckv)={vdd/2} rise=1 from=62n to=80n
.meas tran b256 when v(ckv)={vdd/2} rise=5 from=62n to=80n
.meas tran a0 when v(ckv)={vdd/2} rise=1 from=85n to=100n
.meas tran b0 when v(ckv)={vdd/2} rise=5 from=85n to=100n
.meas tran a511 when v(ckv)={vdd/2} rise=1 from=105n to=120n
.meas tran b511 when v(ckv)={vdd/2} rise=5 from=105n to=120n
.meas tran core_current avg i(Vcore) from=62n to=70n
.meas tran f_fine256_ghz param='4/(b256-a256)/1e9'
.meas tran f_fine0_ghz param='4/(b0-a0)/1e9'
.meas tran f_fine511_ghz param='4/(b511-a511)/1e9'
.meas tran fine_range_pct param='100*(f_fine0_ghz-f_fine511_ghz)/f_fine256_ghz'
.meas tran power_mw param='-core_current*vdd*1e3'
.meas tran start_ns param='start_time*1e9'
.meas tran vt_settle_pct param='100*abs(vt_early-vt_final)/vt_final'
.meas tran zero_start_ns param='zero_time*1e9'
.meas tran zero_vt_ratio param='zero_final/vt_final'
.end
