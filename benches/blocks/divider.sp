Divider block testbench
.include circuits/divider.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The top frequency follows the supply (1.6 GHz at ss, 1.8 GHz at tt, 2.0 GHz at ff), because a deck
* is not told the name of its corner.
.param fck=1g select=1
.param ftop={vdd < 1.17 ? 1.6g : (vdd > 1.23 ? 2.0g : 1.8g)}
.csparam supply={vdd}
.csparam top={ftop}

* SUPPLIES
* Ramp the supplies up from zero. A TSPC divider has floating nodes while the clock stands still, so
* an operating point at full supply may not converge, and a ramp is a power-up from an unknown state.
Vdd vdd 0 pwl(0 0 2n {vdd})
Vdrive vdrive 0 pwl(0 0 2n {vdd})

* CLOCK SOURCE
Vclock source 0 pulse(0 {vdd} 3n 30p 30p {0.5/fck-30p} {1/fck})
Rclock source clock 200
Xdriver ckv clock vdrive 0 sg13g2_inv_4
Cckv ckv 0 10f                               $ wire from the DCO

* MODE
Vselect select 0 pwl(0 0 2n {select*vdd})
Rselect select sel5 1k

Xdut vdd 0 ckv sel5 ck4 fdiv divider

* LOADS
Xlogic state state_n ck4 state_n vdrive vdrive 0 sg13g2_dfrbp_1
Cck4 ck4 0 40f                               $ wire to the logic
Xline line fdiv vdrive 0 sg13g2_inv_4
Cfdiv fdiv 0 30f                             $ wire to the TDC line

.control
set runs = ( n20 n16 top low )
let frequencies = vector(4)
let frequencies[0] = 1g
let frequencies[1] = 0.8g
let frequencies[2] = top
let frequencies[3] = 0.5g
let ratios = vector(4)
let ratios[0] = 20
let ratios[1] = 16
let ratios[2] = 20
let ratios[3] = 16
let half = supply/2
let lower = 0.2*supply
let upper = 0.8*supply
let k = 0

foreach run $runs
  let fnow = frequencies[k]
  let nnow = ratios[k]
  let selnow = nnow gt 18
  let tmax = 0.005/fnow
  let tstop = 8*nnow/fnow
  alterparam fck = $&fnow
  alterparam select = $&selnow
  reset
  tran $&tmax $&tstop 0 $&tmax

  * CLOCK PERIOD
  meas tran ckv_a_$run when v(ckv)=half rise=10 >> measures.log
  meas tran ckv_b_$run when v(ckv)=half rise=30 >> measures.log
  let period = (ckv_b_$run - ckv_a_$run)/20

  * RATIO OVER FOUR FDIV PERIODS
  meas tran edge3_$run when v(fdiv)=half rise=3 >> measures.log
  meas tran edge4_$run when v(fdiv)=half rise=4 >> measures.log
  meas tran edge5_$run when v(fdiv)=half rise=5 >> measures.log
  meas tran edge6_$run when v(fdiv)=half rise=6 >> measures.log
  meas tran edge7_$run when v(fdiv)=half rise=7 >> measures.log
  let periods = vector(4)
  let periods[0] = edge4_$run - edge3_$run
  let periods[1] = edge5_$run - edge4_$run
  let periods[2] = edge6_$run - edge5_$run
  let periods[3] = edge7_$run - edge6_$run
  let ratio = mean(periods)/period
  let spread = (vecmax(periods) - vecmin(periods))/period
  echo "ratio_$run = $&ratio"
  echo "spread_$run = $&spread"

  * Walk back one stage at a time, so each edge is the one that launched the next.
  meas tran ck4_$run when v(ck4)=half rise=last to=edge5_$run >> measures.log
  meas tran ck2_$run when v(xdut.ck2)=half rise=last to=ck4_$run >> measures.log
  meas tran ckv_$run when v(ckv)=half rise=last to=ck2_$run >> measures.log
  let delay = (edge5_$run - ckv_$run)*1e12
  echo "delay_{$run}_ps = $&delay"

  * FDIV RISE TIME
  let middle = (edge4_$run + edge5_$run)/2
  meas tran rise_$run trig v(fdiv) val=lower rise=1 td=middle targ v(fdiv) val=upper rise=1 td=middle >> measures.log
  let rise = rise_$run*1e12
  echo "rise_{$run}_ps = $&rise"

  * POWER
  meas tran current_$run avg i(vdd) from=edge3_$run to=edge7_$run >> measures.log
  let power = -current_$run*supply*1e3
  echo "power_{$run}_mw = $&power"

  let k = k + 1
end

* CPU TIME
shell sh $ROOT/scripts/deck_cpu.sh
.endc
.end
