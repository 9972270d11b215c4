bias and DACs at their operating point, and vt against fine code
$preamble
.include "$core"

vdd vdd 0 {vdd}
vss vss 0 0
Xbias vdd vss ibias bias
Xfine vdd vss ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 vt fine_dac
Xcoarse vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac
$codes

* One ring buffer with its input held finds the level that the AC-coupled
* buffers rest at, which starts them in the transients.
Xtrip trip_out trip_in vdd vss dco_buffer_first
vtrip trip_in 0 {vdd/2}

.control
$steps
.endc
.end
