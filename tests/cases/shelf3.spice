* Shelf-packing fixture: three alike NMOS on one shelf (groups side by side). Their channels sit at the
* same heights, so the metal4 wires of the second and third group to the trunks would clash. The MIM
* cap is there to show that no group may route metal4 over a cap.
.subckt shelf3 a b c g1 g2 g3 vss
XA a g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 m=1
XB b g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 m=1
XC c g3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 m=1
XCC a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
.ends shelf3
