{#- Large-signal step of the unity-gain buffer with 2 pF: vin steps {{ lo|n }} -> {{ hi|n }} V (a {{ step|n }} V step
    centred on vcm) at t1 with a 50 ps edge, and back at t2. Per edge:
      slew   = 0.8 x (out swing) / (t90 - t10), 10 % and 90 % of the output's own initial and final
               levels (the offset is not counted as error); V/us.
      settle = time from the input step to the last exit of out from final +- {{ settle_tol|n }} x {{ step|n }} V; ns.
               Final = out 0.2 ns before the window's end (500 ns per edge); a last exit in the window's
               last 20 ns counts as not settled and prints nothing (a FAIL row).
    `slew` is the slower edge's (the smaller), `settle` the slower edge's (the larger). -#}
* step {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
.option reltol=1e-5 vntol=1e-7 abstol=1e-13
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
{% set t1 = 20e-9 %}{% set t2 = 520e-9 %}{% set tr = 50e-12 %}
vin inp 0 pwl(0 {{ lo|n }} {{ t1|n }} {{ lo|n }} {{ (t1+tr)|n }} {{ hi|n }} {{ t2|n }} {{ hi|n }} {{ (t2+tr)|n }} {{ lo|n }})
xdut inp out out vdd vss {{ subckt }}
cl out 0 {{ cl|n }}
.control
* count bound: the transient stops after this many timepoints (fullrate/sim.py tran_budget)
stop after {{ step_budget }}
tran 20p {{ tend|n }} 0 {{ step_maxstep|si }}
let tran_points = length(time)
echo "RESULT tran_points $&tran_points"
let band = {{ (settle_tol * step)|n }}
let slew_rise = 1e99
let slew_fall = 1e99
let settle_rise = 1e99
let settle_fall = 1e99
{% for edge, ta, tb, dirn in [("rise", t1, t2, "rise"), ("fall", t2, tend, "fall")] %}
* {{ edge }} edge: initial level just before the step, final level at the end of its window
let v0 = 1e99
let vf = 1e99
meas tran v0 find v(out) at={{ (ta - 1e-9)|n }}
meas tran vf find v(out) at={{ (tb - 0.2e-9)|n }}
if v0 < 1e98
if vf < 1e98
let v10 = v0 + 0.1*(vf - v0)
let v90 = v0 + 0.9*(vf - v0)
let t10 = 1e99
let t90 = 1e99
meas tran t10 when v(out)=$&v10 {{ dirn }}=1 from={{ ta|n }} to={{ tb|n }}
meas tran t90 when v(out)=$&v90 {{ dirn }}=1 from={{ ta|n }} to={{ tb|n }}
if t90 < 1e98
if t10 < 1e98
let slew_{{ edge }} = 0.8*abs(vf - v0)/(t90 - t10)/1e6
echo "RESULT slew_{{ edge }} $&slew_{{ edge }}"
end
end
let err = abs(v(out) - vf)
let tx = 1e99
meas tran tx when err=$&band cross=last from={{ ta|n }} to={{ (tb - 0.2e-9)|n }}
* a last exit within 20 ns of the window's end means it never settled (ringing): no value
if tx < {{ (tb - 20e-9)|n }}
let settle_{{ edge }} = (tx - {{ ta|n }})*1e9
echo "RESULT settle_{{ edge }} $&settle_{{ edge }}"
end
echo "RESULT v0_{{ edge }} $&v0"
echo "RESULT vf_{{ edge }} $&vf"
end
end
{% endfor %}
* the slower edge, only when both edges were measured
if slew_rise < 1e98
if slew_fall < 1e98
let r = slew_rise
if slew_fall < slew_rise
let r = slew_fall
end
echo "RESULT slew $&r"
end
end
if settle_rise < 1e98
if settle_fall < 1e98
let r = settle_rise
if settle_fall > settle_rise
let r = settle_fall
end
echo "RESULT settle $&r"
end
end
echo "RESULT done 1"
.endc
.end
