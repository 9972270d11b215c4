.subckt bias vdd vss
R1 vdd vss 1k
.ends
