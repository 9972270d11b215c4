ring held at points of its cycle for device noise, and the tuning nodes' noise
$preamble
.include "$core"
.option sparse

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* OSCILLATOR AND TUNING
Xbias vdd vss ibias bias
Xcoarse vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac
Xdco vdd vss vc ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 ckv ckvb r1p r1n r2p r2n r3p r3n vt dco_probe
Cibias ibias vss 4.5f
* iprobe carries the AC drive of vt for the check of the ISF against the tuning
* gain. vt is one net with the DAC, so the drive is read per volt that it gives.
iprobe 0 vt dc 0 ac 1
Cvc vc vss 9f
Cckv ckv vss 15f
Cckvb ckvb vss 15f

* HELD RING
* Each source holds one ring node at its value for the phase, and the
* transresistance beside it reads its short-circuit current as a voltage.
$hold

* CODES
$codes

vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k

.control
set filetype=ascii
$steps
.endc
.end
