.subckt dco_cell vdd vss
R1 vdd vss 1k
.ends
