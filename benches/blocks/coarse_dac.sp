Coarse DAC: staircase through every code, both full-scale moves
$preamble

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CODE SOURCE
* Each bit reaches the DAC through a kit buffer, as from the logic's flip-flops.
$codes
Xd6 c6 d6 vdd vss sg13g2_buf_1
Xd5 c5 d5 vdd vss sg13g2_buf_1
Xd4 c4 d4 vdd vss sg13g2_buf_1
Xd3 c3 d3 vdd vss sg13g2_buf_1
Xd2 c2 d2 vdd vss sg13g2_buf_1
Xd1 c1 d1 vdd vss sg13g2_buf_1
Xd0 c0 d0 vdd vss sg13g2_buf_1
Cw6 c6 vss 15f   $$ code wires from the logic, 100 um each
Cw5 c5 vss 15f
Cw4 c4 vss 15f
Cw3 c3 vss 15f
Cw2 c2 vss 15f
Cw1 c1 vss 15f
Cw0 c0 vss 15f

* DAC AND LOAD
Xdac vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac
Cload vc vss 60f   $$ DCO PMOS load gates and wire
Iprobe vss vc dc $probe

$tran
.control
option reltol=$reltol
run
set wr_singlescale
wrdata $waves v(vc) i(Vdd)
.endc
.end
