.subckt divider vdd vss ckv sel5 ck4 fdiv
Xfirst vdd vss ckv ck2 ck2b div2
Xsecond vdd vss ck2 ck4 ck4b div2
Xcount vdd vss ck4 sel5 fdiv div45

* WIRE LOAD
Cck2 ck2 vss 3f        $ 20 um between the two div2 cells
Cck2b ck2b vss 0.3f    $ 2 um stub, unused output
Cck4 ck4 vss 3f        $ 20 um into div45, the route to the logic is outside
Cck4b ck4b vss 0.3f    $ 2 um stub, unused output
.ends
