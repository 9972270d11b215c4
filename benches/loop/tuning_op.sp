operating point of the bias and DACs at the preset codes
$preamble

vdd vdd 0 {vdd}
vss vss 0 0
Xbias vdd vss ibias bias
Xcoarse vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac
Xdco vdd vss vc ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 ckv ckvb dco
$bits

.control
op
print all
.endc
.end
