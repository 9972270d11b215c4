.subckt fine_dac vdd vss
R1 vdd vss 1k
.ends
