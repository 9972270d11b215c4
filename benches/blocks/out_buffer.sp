Output buffer at 1 GHz into the serializer input

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK
* 1.00 GHz with 40 ps edges behind 300 ohm, close to the ring's CMOS buffer.
Vclock source 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
Rsource source ckv 300
Cckv ckv vss 10f   $ wire from the DCO, 60 um

* BUFFER AND LOAD
Xbuffer vdd vss ckv ckout out_buffer
Xserializer load ckout vdd vss sg13g2_buf_16
Cwire ckout vss 150f

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.tran 2p 12n

* DUTY, DELAY AND POWER OVER FIVE CYCLES
.meas tran high_s trig v(ckout) val={vdd/2} rise=6 targ v(ckout) val={vdd/2} fall=6
.meas tran five_periods_s trig v(ckout) val={vdd/2} rise=6 targ v(ckout) val={vdd/2} rise=11
.meas tran duty_pct param='500*high_s/five_periods_s'
.meas tran rise_delay_s trig v(ckv) val={vdd/2} rise=6 targ v(ckout) val={vdd/2} rise=6
.meas tran fall_delay_s trig v(ckv) val={vdd/2} fall=6 targ v(ckout) val={vdd/2} fall=6
.meas tran delay_ps param='0.5e12*(rise_delay_s + fall_delay_s)'
.meas tran supply_a avg i(Vdd) from=6.2n to=11.2n
.meas tran power_mw param='-1000*supply_a*vdd'
.end
