delay of the bench's reference path
$preamble

vdd vdd 0 {vdd}
vss vss 0 0
vfref fref_drive 0 pwl(0 0 2n 0 2.06n {vdd} 5n {vdd} 5.06n 0)
rfref fref_drive fref_in 500
Xfref_buffer fref fref_in vdd vss sg13g2_buf_4
* the TDC's fref input is taken as one kit mux input
Xfref_load fref_load fref vss vss vdd vss sg13g2_mux2_1

.tran 1p 8n 0 2p
.control
set wr_singlescale
run
wrdata $waves v(fref_drive) v(fref)
.endc
.end
