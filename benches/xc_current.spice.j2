{#- Second measurement of the supply current (fullrate/crosscheck.py), against benches/op.spice.j2 (-i(vdd)
    at the operating point): the same unity-gain buffer at vcm = {{ vcm|n }} V, 2 pF, run as a quiet transient
    (no input change) for {{ tq|n }} s; the figure is the time average of the supply current over its last
    {{ (tq - tq0)|n }} s (`meas avg`). The operating point also gives gm of the input pair and of the
    mirror for the Pelgrom estimate of the offset sigma (crosscheck.pelgrom). -#}
* xc_current (mean supply current of a quiet transient) {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vin inp 0 {{ vcm|n }}
xdut inp out out vdd vss {{ subckt }}
cl out 0 {{ cl|n }}
.control
op
{% for dev, model in gm_devices %}
let g = @m.xdut.x{{ dev|lower }}.m{{ model }}[gm]
echo "RESULT gm_{{ dev }} $&g"
{% endfor %}
* count bound: the transient stops after this many timepoints (fullrate/sim.py tran_budget)
stop after {{ budget }}
tran {{ (tmax / 10)|si }} {{ tq|si }} 0 {{ tmax|si }}
let tran_points = length(time)
echo "RESULT tran_points $&tran_points"
let iq = 1e99
meas tran iq avg i(vdd) from={{ tq0|si }} to={{ tq|si }}
if iq < 1e98
let r = -iq*1e6
echo "RESULT i_tran $&r"
end
echo "RESULT done 1"
.endc
.end
