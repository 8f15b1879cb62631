* test input: the top line of an extracted frontend_flip with Magic's own port order (permuted)
.subckt frontend_flip vdd vss clk vref vin out
Xdummy vin out vdd vss something
.ends
