# Planted DRC edge (tests/test_gates_tools.py): a 1 x 1 um metal1 pad on an mcon (so the kit's
# floating-metal check sees it connected) with a 1 um metal1 tail of width $w. The wrapper sets
# $name and $w: 0.14 um (the met1.1 / m1.1 minimum width) is clean, 0.13 um is one width error.
load $name -silent
box values 0um 0um 1um 1um
paint metal1
box values 1um 0.4um 2um [expr {0.4 + $w}]um
paint metal1
box values 0.25um 0.25um 0.75um 0.75um
paint locali
box values 0.415um 0.415um 0.585um 0.585um
paint viali
save $name
gds write $name.gds
