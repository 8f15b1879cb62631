* LVS edge case (tests/test_gates_tools.py), schematic: one nfet_01v8, W = 10 um
.subckt lvs_edge d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=10 l=1
.ends lvs_edge
