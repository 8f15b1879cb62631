* Five-transistor OTA: layout-flow fixture (PMOS lvt input pair, NMOS mirror, PMOS tail).
.subckt ota5t inp inn out vdd vss vbias
XM1 d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 m=1
XM2 out inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 m=1
XM5 tail vbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 m=1
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 m=1
XM4 out d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 m=1
.ends ota5t
