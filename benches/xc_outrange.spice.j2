{#- Second measurement of the output range (fullrate/crosscheck.py), against the open-loop DC sweep of
    benches/outrange.spice.j2: the op-amp in an inverting gain of -1 (10 MOhm input and feedback resistors,
    bench elements), inp held at vcm = {{ vcm|n }} V so the input common mode stays fixed while the loop holds
    inn there. The drive vin steps over {{ npts }} points so that out spans 0 .. VDD; at each step an
    operating point gives v(out) and a single AC point at {{ fac|n }} Hz gives the open-loop gain there,
    A = -v(out)/v(inn) (inp is at AC ground). Python (crosscheck.range_from_points) finds where A falls
    to half its peak, on each side. -#}
* xc_outrange (inverting gain -1, op + AC point per step) {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vcm inp 0 {{ vcm|n }}
vin vi 0 dc 0 ac 1
ri vi inn 10meg
rf inn out 10meg
xdut inp inn out vdd vss {{ subckt }}
cl out 0 {{ cl|n }}
.control
{% for k in range(npts) %}
alter vin dc = {{ (vstart + k * vstep)|n(6) }}
op
let vo = v(out)
echo "RESULT xo_{{ k }} $&vo"
ac lin 1 {{ fac|n }} {{ fac|n }}
let g = mag(v(out)/v(inn))
echo "RESULT xa_{{ k }} $&g"
destroy all
{% endfor %}
echo "RESULT xn {{ npts }}"
echo "RESULT done 1"
.endc
.end
