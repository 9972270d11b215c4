Coarse DAC: transfer over all codes, output resistance, settling and glitch

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CODE SOURCE
* Vcode carries the code as a voltage, 0 to 127, swept at DC and stepped in the transient. Each bit
* is decoded from it and reaches the DAC through a kit buffer, as from the logic's flip-flops.
Vcode code 0 dc 63 pwl(0 63 2n 63 2.001n 64 12n 64 12.001n 65 22n 65 22.001n 0 32n 0 32.001n 127 42n 127 42.001n 15 52n 15 52.001n 16 62n 16 62.001n 111 72n 111 72.001n 112 82n 112)
Bb6 b6 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
Bb5 b5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bb4 b4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bb3 b3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bb2 b2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bb1 b1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bb0 b0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
Rb6 b6 d6 1k
Rb5 b5 d5 1k
Rb4 b4 d4 1k
Rb3 b3 d3 1k
Rb2 b2 d2 1k
Rb1 b1 d1 1k
Rb0 b0 d0 1k
Xd6 c6 d6 vdd vss sg13g2_buf_1
Xd5 c5 d5 vdd vss sg13g2_buf_1
Xd4 c4 d4 vdd vss sg13g2_buf_1
Xd3 c3 d3 vdd vss sg13g2_buf_1
Xd2 c2 d2 vdd vss sg13g2_buf_1
Xd1 c1 d1 vdd vss sg13g2_buf_1
Xd0 c0 d0 vdd vss sg13g2_buf_1
Cw6 c6 vss 15f   $ code wires from the logic, 100 um each
Cw5 c5 vss 15f
Cw4 c4 vss 15f
Cw3 c3 vss 15f
Cw2 c2 vss 15f
Cw1 c1 vss 15f
Cw0 c0 vss 15f

* DAC AND LOAD
Xdac vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac
Cload vc vss 60f   $ DCO PMOS load gates and wire
Iprobe vss vc dc 0

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set noaskquit

* The default reltol leaves DC sweep points up to 0.3 mV apart depending on the sweep direction,
* which is more than the 1 % settling band. Tighten it for the sweeps only.
option reltol=1e-6

* TRANSFER
dc Vcode 0 127 1
let vout = v(vc)
let supply = -i(Vdd)

* OUTPUT RESISTANCE
alter Iprobe dc = 1u
dc Vcode 0 127 1
let rout = (v(vc) - dc1.vout)/1u
alter Iprobe dc = 0

* FIGURES FROM THE SWEEP
setplot dc1
let lsb = (vout[0] - vout[127])/127
let step = vout[0,126] - vout[1,127]
let vc_code0_v = vout[0]
let vc_code64_v = vout[64]
let vc_code127_v = vout[127]
let step_min_mv = vecmin(step)*1000
let step_max_mv = vecmax(step)*1000
let dnl_min_lsb = vecmin(step)/lsb - 1
let dnl_max_lsb = vecmax(step)/lsb - 1
let monotonic = vecmin(step) gt 0
let rout_code64_ohm = dc2.rout[64]
let rout_max_ohm = vecmax(dc2.rout)
let supply_max_ua = vecmax(supply)*1e6
let power_max_mw = vecmax(supply*v(vdd))*1000
echo "vc_code0_v = $&vc_code0_v"
echo "vc_code64_v = $&vc_code64_v"
echo "vc_code127_v = $&vc_code127_v"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "monotonic = $&monotonic"
echo "rout_code64_ohm = $&rout_code64_ohm"
echo "rout_max_ohm = $&rout_max_ohm"
echo "supply_max_ua = $&supply_max_ua"
echo "power_max_mw = $&power_max_mw"
let v63 = vout[63]
let v64 = vout[64]
let v65 = vout[65]
let v0 = vout[0]
let v127 = vout[127]
let v15 = vout[15]
let v16 = vout[16]
let v111 = vout[111]
let v112 = vout[112]

* STEPS
option reltol=1e-3
tran 5p 82n
let window = (time gt 2n) * (time lt 12n)
let band = 0.01*abs(dc1.v63 - dc1.v64)
let late = window * (abs(v(vc) - dc1.v64) gt band)
let settle_lsb_boundary_ns = (vecmax(late*time) - 2n)*1e9
let window = (time gt 12n) * (time lt 22n)
let band = 0.01*abs(dc1.v64 - dc1.v65)
let late = window * (abs(v(vc) - dc1.v65) gt band)
let settle_lsb_ns = (vecmax(late*time) - 12n)*1e9
let window = (time gt 22n) * (time lt 32n)
let band = 0.01*abs(dc1.v65 - dc1.v0)
let late = window * (abs(v(vc) - dc1.v0) gt band)
let settle_full_up_ns = (vecmax(late*time) - 22n)*1e9
let window = (time gt 32n) * (time lt 42n)
let band = 0.01*abs(dc1.v0 - dc1.v127)
let late = window * (abs(v(vc) - dc1.v127) gt band)
let settle_full_down_ns = (vecmax(late*time) - 32n)*1e9
let window = (time gt 52n) * (time lt 62n)
let band = 0.01*abs(dc1.v15 - dc1.v16)
let late = window * (abs(v(vc) - dc1.v16) gt band)
let settle_lsb_boundary_high_ns = (vecmax(late*time) - 52n)*1e9
let window = (time gt 72n) * (time lt 82n)
let band = 0.01*abs(dc1.v111 - dc1.v112)
let late = window * (abs(v(vc) - dc1.v112) gt band)
let settle_lsb_boundary_low_ns = (vecmax(late*time) - 72n)*1e9

* GLITCH AT THE SEGMENT BOUNDARY
* Excursion of vc beyond the span between codes 63 and 64, while it moves between them.
let window = (time gt 2n) * (time lt 12n)
let above = vecmax(window*(v(vc) - dc1.v63))
let below = vecmax(window*(dc1.v64 - v(vc)))
echo "settle_lsb_boundary_ns = $&settle_lsb_boundary_ns"
echo "settle_lsb_ns = $&settle_lsb_ns"
echo "settle_full_up_ns = $&settle_full_up_ns"
echo "settle_full_down_ns = $&settle_full_down_ns"
echo "settle_lsb_boundary_high_ns = $&settle_lsb_boundary_high_ns"
echo "settle_lsb_boundary_low_ns = $&settle_lsb_boundary_low_ns"
let glitch_above_mv = 1000*above
let glitch_below_mv = 1000*below
echo "glitch_above_mv = $&glitch_above_mv"
echo "glitch_below_mv = $&glitch_below_mv"
wrdata coarse_dac_steps.txt v(vc) v(c3) v(c0)
.endc
.end
