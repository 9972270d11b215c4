coarse DAC taps and output at DC
$preamble

vdd vdd 0 {vdd}
vss vss 0 0
$bits
Xcoarse vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac

.control
option reltol=1e-6
$steps
.endc
.end
