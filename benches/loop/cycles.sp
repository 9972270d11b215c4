ten reference cycles on transistors: the analog top with the logic in d_cosim
$preamble
.include "$root/circuits/divider.sp"
.include "$top"

* SUPPLIES
vdd_top vdd_top 0 {vdd}
vdd vdd 0 {vdd}
vss vss 0 0

* BRIDGES
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p

* RESET, SETUP CLOCK AND LOGIC
vreset reset_drive 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})
vsetup setup_drive 0 pulse(0 {vdd} 1n 20p 20p 30p 100p $setup_pulses)
asetup [reset_drive setup_drive] [rst_n setup_clock] clock_in
alogic [rst_n setup_clock ckr_d ck4_d $q_d up_d dn_d]
+ [c6_d c5_d c4_d c3_d c2_d c1_d c0_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d mode_d sel5_d lock_d done_d]
+ shell
.model shell d_cosim simulation="ivlng" sim_args=["shell.vvp"] delay=1p
atdc_out [$q up dn ckr ck4] [$q_d up_d dn_d ckr_d ck4_d] clock_in

* CODES
acodes_out [c6_d c5_d c4_d c3_d c2_d c1_d c0_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d mode_d sel5_d]
+ [c6_drive c5_drive c4_drive c3_drive c2_drive c1_drive c0_drive f8_drive f7_drive f6_drive f5_drive f4_drive
+ f3_drive f2_drive f1_drive f0_drive mode_drive sel5_drive] logic_out
$code_resistors

* REFERENCE
$fref_source
rfref fref_drive fref_in 500
Xfref_buffer fref fref_in vdd vss sg13g2_buf_4

* ANALOG TOP
Xtop vdd_top vss fref sel5 mode c6 c5 c4 c3 c2 c1 c0 f8 f7 f6 f5 f4 f3 f2 f1 f0 ckout ck4
+ $q up dn ckr baftune

* LOADS
Xserializer serial_in ckout vdd vss sg13g2_buf_16
Cserializer ckout vss 150f
Xck4_flop ck4_q ck4_qn ck4 vss vdd vdd vss sg13g2_dfrbp_1
Cck4 ck4 vss 6f
$loads
$initial

$tran
.control
set wr_singlescale
run
$save
wrdata $waves v(fref) v(xtop.fdiv) v(xtop.ckv) v($vt) v(ckr) i(vdd_top) $probes
.endc
.end
