* test input: an extracted frontend_flip in the shape Magic writes (unit subcells with their own port
* order, th_flip's internal nets as its ports, top nets named <instance>/<net>); devices cut down
.subckt sky130_fd_pr__nfet_01v8_7235D9 a_n33_491# a_n73_n531# a_15_n531# w_n73_n557#
X0 a_15_n531# a_n33_491# a_n73_n531# w_n73_n557# sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
.ends
.subckt sky130_fd_pr__cap_mim_m3_1_XM7A6Z c1_n2367_n2221# w_n2407_n2261# m3_n2407_n2261#
X0 c1_n2367_n2221# m3_n2407_n2261# sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
.ends
.subckt th_flip vin inp inn opo out vref clk vdd vss m1_44_32058# m1_91_23084#
+ m1_91_36432#
Xnsw_Xs3n_2_0 m1_44_32058# opo m1_91_23084# vss sky130_fd_pr__nfet_01v8_7235D9
Xhold_Xch0_0_0 m1_91_36432# vss m1_91_23084# sky130_fd_pr__cap_mim_m3_1_XM7A6Z
Xnsw_Xs4_4_0 m1_44_38406# vref m1_91_36432# vss sky130_fd_pr__nfet_01v8_7235D9
Xnsw_Xs6n_3_0 m1_44_35412# vin out vss sky130_fd_pr__nfet_01v8_7235D9
Xnsw_Xs7n_2_2 m1_5_5# opo out vss sky130_fd_pr__nfet_01v8_7235D9
Xnsw_Xs8_4_6 m1_6_6# vref inn vss sky130_fd_pr__nfet_01v8_7235D9
Xnsw_Xs5_4_4 m1_1188_38406# inn m1_91_36432# vss sky130_fd_pr__nfet_01v8_7235D9
.ends
.subckt frontend_flip vin out vref clk vdd vss
Xxth_flip vin inp inn opo out vref clk vdd vss xth_flip/m1_44_32058# xth_flip/m1_91_23084#
+ xth_flip/m1_91_36432# th_flip
C1 xth_flip/m1_91_36432# vss 0.5f
R1 xth_flip/m1_91_23084# xth_flip/m1_91_23084#.n1 2.0
.ends
