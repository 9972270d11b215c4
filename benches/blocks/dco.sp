* DCO block bench: power-up, fine codes 0, 256 and 511 near 1 GHz, power
.include circuits/dco_core.sp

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
* 256 from 0 to 20 ns, 0 from 20 to 30 ns, 511 from 30 to 40 ns.
Vf8 f8_drive 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd})
Vf7 f7_drive 0 pwl(0 0 30n 0 30.05n {vdd})
Vf6 f6_drive 0 pwl(0 0 30n 0 30.05n {vdd})
Vf5 f5_drive 0 pwl(0 0 30n 0 30.05n {vdd})
Vf4 f4_drive 0 pwl(0 0 30n 0 30.05n {vdd})
Vf3 f3_drive 0 pwl(0 0 30n 0 30.05n {vdd})
Vf2 f2_drive 0 pwl(0 0 30n 0 30.05n {vdd})
Vf1 f1_drive 0 pwl(0 0 30n 0 30.05n {vdd})
Vf0 f0_drive 0 pwl(0 0 30n 0 30.05n {vdd})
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
Xfine vdd 0 ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 vt fine_dac
Xdco vdd_core 0 vc vt ckv ckvb dco_core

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
Cvt vt 0 10f

.tran 5p 40n 0 8p

* MEASUREMENTS
.meas tran start_time when v(ckv)={vdd/2} rise=2
.meas tran a256 when v(ckv)={vdd/2} rise=1 td=12n
.meas tran b256 when v(ckv)={vdd/2} rise=5 td=12n
.meas tran a0 when v(ckv)={vdd/2} rise=1 td=22n
.meas tran b0 when v(ckv)={vdd/2} rise=5 td=22n
.meas tran a511 when v(ckv)={vdd/2} rise=1 td=32n
.meas tran b511 when v(ckv)={vdd/2} rise=5 td=32n
.meas tran core_current avg i(Vcore) from=12n to=20n
.meas tran vt_end_v find v(vt) at=40n
.meas tran f_fine256_ghz param='4/(b256-a256)/1e9'
.meas tran f_fine0_ghz param='4/(b0-a0)/1e9'
.meas tran f_fine511_ghz param='4/(b511-a511)/1e9'
.meas tran fine_range_pct param='100*(f_fine0_ghz-f_fine511_ghz)/f_fine256_ghz'
.meas tran power_mw param='-core_current*vdd*1e3'
.meas tran start_ns param='start_time*1e9'
.end
