* holdfft: track-and-hold FFT bench ({{ cell }}), corner {{ corner }}. Ideal sources only here.
* {{ 'buffer: ' ~ buffer ~ ' (unity gain, inn = out)' if buffer else 'SWITCH-ONLY CASE: no buffer, samples read directly at vhold' }}
{{ lib_line }}
{{ counts }}
.include {{ cell_path }}
{% if buffer and buffer_path != cell_path %}
.include {{ buffer_path }}
{% endif %}
.temp {{ temp|n }}
.options reltol={{ reltol|n }} method=gear
Vdd vdd 0 {{ vdd|n }}
Vss vss 0 0
* clk high = track ({{ fs|n }} S/s); clkb high = hold
Vclk clk 0 PULSE(0 {{ vdd|n }} {{ clk.td|n(6) }} {{ clk.tr|n }} {{ clk.tr|n }} {{ clk.pw|n(6) }} {{ period|n(8) }})
Vclkb clkb 0 PULSE({{ clkb.v0|n }} {{ clkb.v1|n }} {{ clkb.td|n(6) }} {{ clk.tr|n }} {{ clk.tr|n }} {{ clkb.pw|n(6) }} {{ period|n(8) }})
* input: {{ vpp|n }} Vpp at fin = {{ cycles }}/{{ npts }} * fs, common mode {{ vcm|n }} V
Vsig ins 0 SIN({{ vcm|n }} {{ (vpp/2)|n }} {{ fin|n(10) }} 0 0 0)
{% if noise_na > 0 %}
* kT/C: Gaussian values held for NT each (TRRANDOM, drawn after setseed: the same draw in every run),
* in series with the input; rms sized from .noise of the sampling network (trackhold.ktc_from_noise)
Vnoise vin ins DC 0 TRRANDOM(2 {{ noise_nt|n(8) }} 0 {{ noise_na|n }} 0)
{% else %}
Vnoise vin ins DC 0
{% endif %}
Xdut vin vhold clk clkb vdd vss {{ cell }}
{% if buffer %}
Xbuf vhold out out vdd vss {{ buffer }}
Cload out 0 {{ cload|n }}
{% endif %}
.control
* count bound: the transient stops after this many timepoints (fullrate/sim.py tran_budget)
stop after {{ budget }}
* the kT/C draw's seed: the spec seed and this deck's bench, cell and corner (trackhold.noise_seed)
setseed {{ seed }}
tran {{ tstep|n }} {{ tstop|n(8) }} 0 {{ maxstep|n }}
let tran_points = length(time)
echo "RESULT tran_points $&tran_points"
{% for t in sample_times %}
meas tran s{{ loop.index0 }} find v({{ 'out' if buffer else 'vhold' }}) at={{ t|n(10) }}
{% endfor %}
{% for t in sample_times %}
echo "RESULT s{{ loop.index0 }} $&s{{ loop.index0 }}"
{% endfor %}
{% for d in devices %}
* {{ d.name }}: worst terminal voltages after the lead-in start-up
let e_{{ d.name }}_gs = abs({{ d.vg }} - {{ d.vs }})
let e_{{ d.name }}_gd = abs({{ d.vg }} - {{ d.vd }})
let e_{{ d.name }}_ds = abs({{ d.vd }} - {{ d.vs }})
let e_{{ d.name }}_gb = abs({{ d.vg }} - {{ d.vb }})
meas tran r_{{ d.name }}_gs max e_{{ d.name }}_gs from={{ rel_from|n(8) }}
meas tran r_{{ d.name }}_gd max e_{{ d.name }}_gd from={{ rel_from|n(8) }}
meas tran r_{{ d.name }}_ds max e_{{ d.name }}_ds from={{ rel_from|n(8) }}
meas tran r_{{ d.name }}_gb max e_{{ d.name }}_gb from={{ rel_from|n(8) }}
echo "RESULT rel_{{ d.name }}_gs $&r_{{ d.name }}_gs"
echo "RESULT rel_{{ d.name }}_gd $&r_{{ d.name }}_gd"
echo "RESULT rel_{{ d.name }}_ds $&r_{{ d.name }}_ds"
echo "RESULT rel_{{ d.name }}_gb $&r_{{ d.name }}_gb"
{% endfor %}
{% if probe_gate %}
* switch overdrive in track: V(g) - V(vin) just before the sampling edge
{% for t in probe_times %}
meas tran vg{{ loop.index0 }} find v(xdut.g) at={{ t|n(10) }}
meas tran vi{{ loop.index0 }} find v(vin) at={{ t|n(10) }}
let ov{{ loop.index0 }} = vg{{ loop.index0 }} - vi{{ loop.index0 }}
echo "RESULT vgs_sw{{ loop.index0 }} $&ov{{ loop.index0 }}"
{% endfor %}
{% endif %}
echo "RESULT done 1"
.endc
.end
