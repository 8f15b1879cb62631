{#- Monte Carlo of the step figures (slew, settle), one deck per chunk of samples. Circuit, stimulus and
    measurements are those of benches/step.spice.j2 (unity gain, 2 pF, {{ step|n }} V step about vcm, slower
    edge); only the loop over samples is new, seeded as benches/mc_loopgain.spice.j2 (setseed seed+1+k,
    mc_source). A sample whose measurement fails prints nothing for that key. -#}
* Monte Carlo step, samples {{ k0 }}..{{ k0 + n - 1 }} {{ label }}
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
{% for k in range(k0, k0 + n) %}
* sample {{ k }}
destroy all
{% if mc %}
setseed {{ seed + 1 + k }}
mc_source
{% endif %}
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
echo "RESULT slew_{{ edge }}_{{ k }} $&slew_{{ edge }}"
end
end
let err = abs(v(out) - vf)
let tx = 1e99
meas tran tx when err=$&band cross=last from={{ ta|n }} to={{ (tb - 0.2e-9)|n }}
* a last exit within 20 ns of the window's end means it never settled (ringing): no value
if tx < {{ (tb - 20e-9)|n }}
let settle_{{ edge }} = (tx - {{ ta|n }})*1e9
echo "RESULT settle_{{ edge }}_{{ k }} $&settle_{{ edge }}"
end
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
echo "RESULT slew_{{ k }} $&r"
end
end
if settle_rise < 1e98
if settle_fall < 1e98
let r = settle_rise
if settle_fall > settle_rise
let r = settle_fall
end
echo "RESULT settle_{{ k }} $&r"
end
end
{% endfor %}
echo "RESULT mc_k0 {{ k0 }}"
echo "RESULT mc_n {{ n }}"
echo "RESULT done 1"
.endc
.end
