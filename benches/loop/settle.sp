settling run: behavioural oscillator and divider, transistor TDC, DACs and bias
$preamble

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BRIDGES
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p
.model divider_out dac_bridge out_low=0 out_high={vdd} t_rise=$fdiv_ramp t_fall=$fdiv_ramp

* RESET, SETUP CLOCK AND LOGIC
vreset reset_drive 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})
vsetup setup_drive 0 pulse(0 {vdd} 2n 40p 40p 60p 200p $setup_pulses)
asetup [reset_drive setup_drive] [rst_n setup_clock] clock_in
alogic [rst_n setup_clock ckr_d ck4_d $q_d up_d dn_d]
+ [c6_d c5_d c4_d c3_d c2_d c1_d c0_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d mode_d sel5_d lock_d done_d]
+ shell
.model shell d_cosim simulation="ivlng" sim_args=["shell.vvp"] delay=1p
adone_out [done_d] [done] logic_out
atdc_out [$q up dn ckr] [$q_d up_d dn_d ckr_d] clock_in

* CODES
acodes_out [c6_d c5_d c4_d c3_d c2_d c1_d c0_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d mode_d]
+ [c6_drive c5_drive c4_drive c3_drive c2_drive c1_drive c0_drive f8_drive f7_drive f6_drive f5_drive f4_drive
+ f3_drive f2_drive f1_drive f0_drive mode_drive] logic_out
$code_resistors

* TUNING, TRANSISTORS
Xbias vdd vss ibias bias
$dac_include
Xfine vdd vss ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 vt $dac
Xcoarse vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac
Cibias ibias vss 4.5f
* The behavioural oscillator presents no gates, so the core's are added: three latch tails of 8 um by 1 um
* on vt and six loads of 8 um by 0.4 um on vc, at about 6.5 fF/um2 in saturation, plus the core's wire.
Cvt vt vss 170f
Cvc vc vss 140f

* OSCILLATOR AND DIVIDER, BEHAVIOURAL
* One d_osc runs at the oscillator's frequency over 20, so that no 1 GHz event holds the time step down.
bcontrol control 0 v = v(vt) + $vc_weight * (v(vc) - $vc_preset)
aoscillator control fdiv_d oscillator
.model oscillator d_osc cntl_array=[$vt_points] freq_array=[$f_points] duty_cycle=0.4 init_phase=0
+ rise_delay=$fdiv_delay fall_delay=$fdiv_delay
afdiv_out [fdiv_d] [fdiv_drive] divider_out
rfdiv fdiv_drive fdiv 100
Cfdiv fdiv vss 12f
* ck4 feeds only the band-search counter, which this logic does not have yet
vck4 ck4 0 0
ack4 [ck4] [ck4_d] clock_in

* REFERENCE AND TDC
$tdc

$tran
.control
set wr_singlescale
stop when v(done) > $half
run
wrdata $waves v(fref) v(fdiv) v(vt) v(vc) v(ckr) v(done)
.endc
.end
