* a block's netlist, written for the tests
.subckt block sp sn
+ vdd vss
x1 a b c
.ends
