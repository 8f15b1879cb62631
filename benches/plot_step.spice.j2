{#- Datasheet plot deck: the step bench's stimulus (unity gain, {{ cl|n }} F, {{ lo|n }} -> {{ hi|n }} V at 20 ns, back at
    520 ns), output and input written to step.txt (time, vin, vout). -#}
* plot_step {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
.option reltol=1e-5 vntol=1e-7 abstol=1e-13
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vin inp 0 pwl(0 {{ lo|n }} 20n {{ lo|n }} 20.05n {{ hi|n }} 520n {{ hi|n }} 520.05n {{ lo|n }})
xdut inp out out vdd vss {{ subckt }}
cl out 0 {{ cl|n }}
.control
* count bound: the transient stops after this many timepoints (fullrate/sim.py tran_budget)
stop after {{ step_budget }}
set wr_singlescale
set wr_vecnames
tran 20p {{ tend|n }} 0 {{ step_maxstep|si }}
let tran_points = length(time)
echo "RESULT tran_points $&tran_points"
let vin = v(inp)
let vout = v(out)
wrdata step.txt vin vout
echo "RESULT done 1"
.endc
.end
