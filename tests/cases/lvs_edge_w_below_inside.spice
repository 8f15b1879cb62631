* LVS edge case (tests/test_gates_tools.py), layout side: W 0.99 % below the schematic's (lvs_edge.spice);
* netgen's sky130A setup compares W with a 1 % tolerance
.subckt lvs_edge d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=9.901 l=1
.ends lvs_edge
