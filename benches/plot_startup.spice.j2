{#- Datasheet plot deck: supply ramp 0 -> {{ vdd|n }} V in {{ (tramp*1e6)|n }} us (as the startup bench, the netlist as
    given with its start-up device), unity-gain buffer at {{ vcm|n }} V; writes time, VDD, the bias
    current (MB1 drain, A) and the output to startup.txt. -#}
* plot_startup {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 dc {{ vdd|n }} pwl(0 0 {{ tramp|n }} {{ vdd|n }})
vin inp 0 {{ vcm|n }}
xdut inp out out vdd 0 {{ subckt }}
cl out 0 {{ cl|n }}
{% set n = "m" ~ nmos %}
.save v(out) v(vdd) @m.xdut.xmb1.{{ n }}[id]
.control
* count bound: the transient stops after this many timepoints (fullrate/sim.py tran_budget)
stop after {{ startup_budget }}
set wr_singlescale
set wr_vecnames
tran 100n {{ tstop|n }} 0 {{ startup_maxstep|si }}
let tran_points = length(time)
echo "RESULT tran_points $&tran_points"
let vsup = v(vdd)
let ibias = abs(@m.xdut.xmb1.{{ n }}[id])
let vout = v(out)
wrdata startup.txt vsup ibias vout
echo "RESULT done 1"
.endc
.end
