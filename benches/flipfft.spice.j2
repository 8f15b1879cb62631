* flipfft: flip-around track-and-hold FFT bench ({{ cell }}), corner {{ corner }}. Ideal sources only here.
{{ lib_line }}
{{ counts }}
.include {{ cell_path }}
.temp {{ temp|n }}
.options reltol={{ reltol|n }} method=gear
Vdd vdd 0 {{ vdd|n }}
Vss vss 0 0
* op-amp input common mode (the fixed potential of the virtual ground)
Vref vref 0 {{ vref|n }}
* one clock pin: clk high = track ({{ (clk.pw*1e9)|n }} ns of {{ (period*1e9)|n }} ns); the cell makes its phases from it
Vclk clk 0 PULSE(0 {{ vdd|n }} {{ clk.td|n(6) }} {{ clk.tr|n }} {{ clk.tr|n }} {{ clk.pw|n(6) }} {{ period|n(8) }})
* input: {{ vpp|n }} Vpp at fin = {{ cycles }}/{{ npts }} * fs, common mode {{ vcm|n }} V
Vsig ins 0 SIN({{ vcm|n }} {{ (vpp/2)|n }} {{ fin|n(10) }} 0 0 0)
{% if noise_na > 0 %}
* kT/C: Gaussian values held for NT each (TRRANDOM, drawn after setseed: the same draw in every run),
* in series with the input; rms sized from .noise of the sampling network (trackhold.ktc_from_noise)
Vnoise vin ins DC 0 TRRANDOM(2 {{ noise_nt|n(8) }} 0 {{ noise_na|n }} 0)
{% else %}
Vnoise vin ins DC 0
{% endif %}
Xdut vin out vref clk vdd vss {{ cell }}
Cload out 0 {{ cload|n }}
.control
* count bound: the transient stops after this many timepoints (fullrate/sim.py tran_budget)
stop after {{ budget }}
* the kT/C draw's seed: the spec seed and this deck's bench and corner (trackhold.noise_seed)
setseed {{ seed }}
tran {{ tstep|n }} {{ tstop|n(8) }} 0 {{ maxstep|n }}
let tran_points = length(time)
echo "RESULT tran_points $&tran_points"
{% for r in reads %}
* read instant {{ r.label }}: {{ (r.dt*1e9)|n }} ns before the end of hold
{% for t in r.times %}
meas tran o{{ r.label }}_{{ loop.index0 }} find v(out) at={{ t|n(10) }}
echo "RESULT o{{ r.label }}_{{ loop.index0 }} $&o{{ r.label }}_{{ loop.index0 }}"
{% endfor %}
{% endfor %}
{% if probe %}
* op-amp recovery: worst |v(out) slope| in the hold phases (slew demand)
let dvo = abs(deriv(v(out)))
meas tran dvmax max dvo from={{ rel_from|n(8) }}
echo "RESULT dvdt_max $&dvmax"
{% endif %}
{% if budget_meas %}
* error budget: node voltages when the charge on C is frozen (hold phase at 10 %) and at the read instants
{% for m in budget_meas %}
meas tran {{ m.name }} {{ m.spec }}
echo "RESULT {{ m.name }} $&{{ m.name }}"
{% endfor %}
{% endif %}
{% if phase_probes %}
* clock phases made by the cell, 50 % crossings around period {{ (rel_from/period)|int }} (the phase gate)
{% for p in phase_probes %}
meas tran t_{{ p.key }} when v({{ p.node }})={{ (vdd/2)|n }} {{ p.edge }}=1 td={{ p.td|n(10) }}
echo "RESULT t_{{ p.key }} $&t_{{ p.key }}"
{% endfor %}
{% endif %}
echo "RESULT done 1"
.endc
.end
