coarse DAC output at every code at DC
$preamble

vdd vdd 0 {vdd}
vss vss 0 0

* CODE BITS
* Vcode carries the code as a voltage and each bit is decoded from it behind 1 kohm, as from the logic.
Vcode code 0 0
Bc6 d6 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
Bc5 d5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bc4 d4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bc3 d3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bc2 d2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bc1 d1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bc0 d0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
Rc6 d6 c6 1k
Rc5 d5 c5 1k
Rc4 d4 c4 1k
Rc3 d3 c3 1k
Rc2 d2 c2 1k
Rc1 d1 c1 1k
Rc0 d0 c0 1k

Xcoarse vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac

.control
option reltol=1e-6
dc Vcode 0 127 1
set wr_singlescale
wrdata $waves v(vc)
.endc
.end
