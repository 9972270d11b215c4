TDC code against the fdiv-to-fref time
$preamble

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCKS
vfref fref_drive 0 pwl($fref_points)
rfref fref_drive fref_in 500
Xfref_buffer fref fref_in vdd vss sg13g2_buf_4
vfdiv fdiv_drive 0 pwl($fdiv_points)
rfdiv fdiv_drive fdiv_in 500
Xfdiv_buffer fdiv fdiv_in vdd vss sg13g2_buf_4
Cfdiv fdiv vss 12f
rckv ckv vss 1k
rmode mode vss 1k

* TDC AND ITS LOADS
Xtdc vdd vss fref fdiv ckv mode $q up dn ckr tdc
$loads

$tran
.control
set wr_singlescale
run
wrdata $waves v(fref) v(fdiv) v(ckr) v(up) v(dn) $qv
.endc
.end
