.subckt div2 vdd vss
R1 vdd vss 1k
.ends
