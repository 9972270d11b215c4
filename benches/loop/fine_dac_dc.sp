fine DAC output against its code at DC, with the oscillator on it
$preamble

vdd vdd 0 {vdd}
vss vss 0 0
Xbias vdd vss ibias bias
vvc vc 0 {vdd/2}
Xdco vdd vss vc ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 ckv ckvb dco
$bits

.control
$steps
.endc
.end
