Coarse DAC: transfer over all codes, step uniformity, output resistance, settling and glitch

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CODE SOURCE
* Vcode carries the code as a voltage, swept at DC and stepped in the transient. Each bit is decoded
* from it and reaches the DAC through a kit buffer, as from the logic's flip-flops. The transient moves
* across every group boundary and inside group 3, one move every 6 ns.
Vcode code 0 dc 0 pwl(
+ 0 0 4n 0 4.001n 7 10n 7 10.001n 8 16n 8 16.001n 7 22n 7
+ 22.001n 15 28n 15 28.001n 16 34n 16 34.001n 15 40n 15 40.001n 23 46n 23
+ 46.001n 24 52n 24 52.001n 23 58n 23 58.001n 31 64n 31 64.001n 32 70n 32
+ 70.001n 31 76n 31 76.001n 39 82n 39 82.001n 40 88n 40 88.001n 39 94n 39
+ 94.001n 47 100n 47 100.001n 48 106n 48 106.001n 47 112n 47 112.001n 55 118n 55
+ 118.001n 56 124n 56 124.001n 55 130n 55 130.001n 63 136n 63 136.001n 64 142n 64
+ 142.001n 63 148n 63 148.001n 71 154n 71 154.001n 72 160n 72 160.001n 71 166n 71
+ 166.001n 79 172n 79 172.001n 80 178n 80 178.001n 79 184n 79 184.001n 87 190n 87
+ 190.001n 88 196n 88 196.001n 87 202n 87 202.001n 95 208n 95 208.001n 96 214n 96
+ 214.001n 95 220n 95 220.001n 103 226n 103 226.001n 104 232n 104 232.001n 103 238n 103
+ 238.001n 111 244n 111 244.001n 112 250n 112 250.001n 111 256n 111 256.001n 119 262n 119
+ 262.001n 120 268n 120 268.001n 119 274n 119 274.001n 24 280n 24 280.001n 25 286n 25
+ 286.001n 26 292n 26 292.001n 27 298n 27 298.001n 28 304n 28 304.001n 29 310n 29
+ 310.001n 30 316n 30 316.001n 31 322n 31 322.001n 30 328n 30 328.001n 29 334n 29
+ 334.001n 28 340n 28 340.001n 27 346n 27 346.001n 26 352n 26 352.001n 25 358n 25
+ 358.001n 24 364n 24 364.001n 0 370n 0 370.001n 127 376n 127 376.001n 0)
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
* which is more than the 1 % settling band. Tighten it for the sweeps.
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

* STEP AGAINST ITS NEIGHBOURS
* Step k runs from code k to k+1. Each step from 1 to 125 is held against the mean of steps k-1 and k+1.
let deviation = 100*(step[1,125]/(0.5*(step[0,124] + step[2,126])) - 1)
let step_vs_neighbours_pct = vecmax(abs(deviation))
let k = 0
let step_vs_neighbours_at = -1
while k < 125
  if abs(deviation[$&k]) = step_vs_neighbours_pct
    let step_vs_neighbours_at = k + 1
  end
  let k = k + 1
end
let step_vs_neighbours_signed_pct = deviation[$&step_vs_neighbours_at - 1]
echo "vc_code0_v = $&vc_code0_v"
echo "vc_code64_v = $&vc_code64_v"
echo "vc_code127_v = $&vc_code127_v"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "monotonic = $&monotonic"
echo "step_vs_neighbours_pct = $&step_vs_neighbours_pct"
echo "step_vs_neighbours_signed_pct = $&step_vs_neighbours_signed_pct"
echo "step_vs_neighbours_at = $&step_vs_neighbours_at"
echo "rout_code64_ohm = $&rout_code64_ohm"
echo "rout_max_ohm = $&rout_max_ohm"
echo "supply_max_ua = $&supply_max_ua"
echo "power_max_mw = $&power_max_mw"

* MOVES
* Every move across a group boundary, both ways, every move inside group 3 (codes 24 to 31), where the
* output resistance peaks, both ways, and both full-scale moves, one every 6 ns from 4 ns. A move
* of more than one code only sets up the next one and is not judged, and a move still outside the
* band at the end of its hold reads the whole hold, 6 ns.
option reltol=1e-3
tran 5p 382n
compose codes values 0 7 8 7 15 16 15 23 24 23 31 32 31 39 40 39 47 48 47 55 56 55 63 64 63 71 72 71 79 80 79 87 88 87 95 96 95 103 104 103 111 112 111 119 120 119 24 25 26 27 28 29 30 31 30 29 28 27 26 25 24 0 127 0
let settle_code_ns = 0
let settle_code_from = -1
let settle_code_to = -1
let glitch_code_mv = 0
let settle_full_up_ns = -1
let settle_full_down_ns = -1
let n = 1
while n < length(codes)
  let previous = codes[n - 1]
  let next = codes[n]
  let start = 4n + (n - 1)*6n
  let window = (time gt start) * (time lt start + 6n)
  let target = dc1.vout[$&next]
  let origin = dc1.vout[$&previous]
  let band = 0.01*abs(origin - target)
  let late = window * (abs(v(vc) - target) gt band)
  let settle = 0
  if vecmax(late) > 0
    let settle = (vecmax(late*time) - start)*1e9
  end
  let high = target
  let low = origin
  if origin > target
    let high = origin
    let low = target
  end
  let glitch = 1000*vecmax(window*(v(vc) - high))
  let under = 1000*vecmax(window*(low - v(vc)))
  if under > glitch
    let glitch = under
  end
  if abs(next - previous) = 1
    if settle > settle_code_ns
      let settle_code_ns = settle
      let settle_code_from = previous
      let settle_code_to = next
    end
    if glitch > glitch_code_mv
      let glitch_code_mv = glitch
    end
  end
  if abs(next - previous) = 127
    if next = 127
      let settle_full_up_ns = settle
    else
      let settle_full_down_ns = settle
    end
  end
  let n = n + 1
end
echo "settle_code_ns = $&settle_code_ns"
echo "settle_code_from = $&settle_code_from"
echo "settle_code_to = $&settle_code_to"
echo "settle_full_up_ns = $&settle_full_up_ns"
echo "settle_full_down_ns = $&settle_full_down_ns"
echo "glitch_code_mv = $&glitch_code_mv"
.endc
.end
