{#- Input offset of the unity-gain buffer at vcm: out - in, in mV.
    mc_samples = 0: systematic offset at this corner (plain corner section).
    mc_samples = N: mismatch Monte Carlo on the kit's `_mm` section; sample i redraws every instance's
    mismatch with `setseed seed+i` + `mc_source` and reruns op. Seed 0 is avoided (ngspice treats it as
    unseeded): the seeds are seed+1 .. seed+N. The same seed gives the same samples. -#}
* offset {{ "Monte Carlo, %d samples" % mc_samples if mc_samples else "systematic" }} {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vin inp 0 {{ vcm|n }}
xdut inp out out vdd vss {{ subckt }}
.control
{% if mc_samples %}
* seeds written out: `$&vec` would print a large seed in floating-point form
{% for k in range(mc_samples) %}
setseed {{ seed + 1 + k }}
mc_source
op
let r = (v(out) - v(inp))*1000
echo "RESULT os_{{ k }} $&r"
{% endfor %}
echo "RESULT mc_samples {{ mc_samples }}"
{% else %}
op
let r = (v(out) - v(inp))*1000
echo "RESULT offset_sys $&r"
{% endif %}
echo "RESULT done 1"
.endc
.end
