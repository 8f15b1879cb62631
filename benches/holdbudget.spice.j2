* holdbudget: hold-path error-budget bench ({{ cell }} + {{ buffer }}), corner {{ corner }}, mode {{ mode }}.
* DIAGNOSTIC BENCH: ideal elements allowed here only (sources, and in mode iso one VCVS), never in a block.
* mode iso : the hold node drives only an ideal copy (Ecopy, infinite input impedance); the buffer reads
*            the copy. v(vhold) = switch and cap alone (term i); v(out) = follower window and dynamics (term ii).
* mode real: the buffer's input is the hold node itself. v(out) = real path (term iii); v(vhold) shows the
*            kickback of the buffer's input onto the floating node.
* Noiseless (no kT/C source): the figures are repeatable to the solver's tolerance.
{{ lib_line }}
{{ counts }}
.include {{ cell_path }}
.include {{ buffer_path }}
.temp {{ temp|n }}
.options reltol={{ reltol|n }} method=gear
Vdd vdd 0 {{ vdd|n }}
Vss vss 0 0
* clk high = track ({{ fs|n }} S/s); clkb high = hold
Vclk clk 0 PULSE(0 {{ vdd|n }} {{ clk.td|n(6) }} {{ clk.tr|n }} {{ clk.tr|n }} {{ clk.pw|n(6) }} {{ period|n(8) }})
Vclkb clkb 0 PULSE({{ clkb.v0|n }} {{ clkb.v1|n }} {{ clkb.td|n(6) }} {{ clk.tr|n }} {{ clk.tr|n }} {{ clkb.pw|n(6) }} {{ period|n(8) }})
* input: {{ vpp|n }} Vpp at fin = {{ cycles }}/{{ npts }} * fs, common mode {{ vcm|n }} V
Vsig vin 0 SIN({{ vcm|n }} {{ (vpp/2)|n }} {{ fin|n(10) }} 0 0 0)
Xdut vin vhold clk clkb vdd vss {{ cell }}
{% if mode == 'iso' %}
Ecopy vcopy 0 vhold 0 1
Xbuf vcopy out out vdd vss {{ buffer }}
{% else %}
Xbuf vhold out out vdd vss {{ buffer }}
{% endif %}
Cload out 0 {{ cload|n }}
.control
* count bound: the transient stops after this many timepoints (fullrate/sim.py tran_budget)
stop after {{ budget }}
tran {{ tstep|n }} {{ tstop|n(8) }} 0 {{ maxstep|n }}
let tran_points = length(time)
echo "RESULT tran_points $&tran_points"
{% for r in reads %}
* read instant {{ r.label }}: {{ (r.dt*1e9)|n }} ns before the end of hold
{% for t in r.times %}
meas tran h{{ r.label }}_{{ loop.index0 }} find v(vhold) at={{ t|n(10) }}
meas tran o{{ r.label }}_{{ loop.index0 }} find v(out) at={{ t|n(10) }}
echo "RESULT h{{ r.label }}_{{ loop.index0 }} $&h{{ r.label }}_{{ loop.index0 }}"
echo "RESULT o{{ r.label }}_{{ loop.index0 }} $&o{{ r.label }}_{{ loop.index0 }}"
{% endfor %}
{% endfor %}
echo "RESULT done 1"
.endc
.end
