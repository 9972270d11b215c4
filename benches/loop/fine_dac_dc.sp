fine DAC output against its code at DC
$preamble

vdd vdd 0 {vdd}
vss vss 0 0
Xbias vdd vss ibias bias
Xfine vdd vss ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 vt fine_dac
$bits

.control
$steps
.endc
.end
