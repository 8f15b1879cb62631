* sampler_fft: differential bottom-plate sampler ({{ cell }}), corner {{ corner }}. Ideal sources only here.
* One clock in (clk, high = track); the cell makes its own phases. Held differential voltage
* v(outp) - v(outn) read near the end of each hold phase.
{{ lib_line }}
{{ counts }}
.include {{ cell_path }}
.temp {{ temp|n }}
.options reltol={{ reltol|n }} method=gear
Vdd vdd 0 {{ vdd|n }}
Vss vss 0 0
* the fixed common-mode node of the bottom-plate switches (a reference in the converter)
Vcm vcm 0 {{ vcm|n }}
Vclk clk 0 PULSE(0 {{ vdd|n }} 0 {{ tr|n }} {{ tr|n }} {{ pw|n(6) }} {{ period|n(8) }})
{% if pwl_cm %}
* input common-mode step: {{ vcm_in|n }} V -> {{ (vcm_in + cm_step)|n }} V at {{ t_step|n(8) }} s, differential {{ vdiff|n }} V
Vcmin cmin 0 PWL(0 {{ vcm_in|n }} {{ t_step|n(8) }} {{ vcm_in|n }} {{ (t_step + 1e-9)|n(8) }} {{ (vcm_in + cm_step)|n }})
Bsp insp 0 V = v(cmin) + {{ (vdiff/2)|n }}
Bsn insn 0 V = v(cmin) - {{ (vdiff/2)|n }}
{% else %}
* input: {{ vpp|n }} Vpp differential ({{ (vpp/2)|n }} Vpp a side) at fin = {{ cycles }}/{{ npts }} * fs, common mode {{ vcm_in|n }} V
Vsp insp 0 SIN({{ vcm_in|n }} {{ (vpp/4)|n }} {{ fin|n(10) }} 0 0 0)
Vsn insn 0 SIN({{ vcm_in|n }} {{ (-vpp/4)|n }} {{ fin|n(10) }} 0 0 0)
{% endif %}
{% if noise_na > 0 %}
* kT/C: Gaussian values held for NT each (TRRANDOM, drawn after setseed: the same draw in every run),
* in series with each input (two independent streams of one generator); rms sized from .noise of one
* side's track network (trackhold.ktc_from_noise)
Vnp vinp insp DC 0 TRRANDOM(2 {{ noise_nt|n(8) }} 0 {{ noise_na|n }} 0)
Vnn vinn insn DC 0 TRRANDOM(2 {{ noise_nt|n(8) }} 0 {{ noise_na|n }} 0)
{% else %}
Vnp vinp insp DC 0
Vnn vinn insn DC 0
{% endif %}
Xdut vinp vinn outp outn vcm clk vdd vss {{ cell }}
.control
* count bound: the transient stops after this many timepoints (fullrate/sim.py tran_budget)
stop after {{ budget }}
{% if mc_samples %}
* mismatch Monte Carlo: sample k redraws every instance with setseed seed+1+k, mc_source
{% for k in range(mc_first, mc_first + mc_samples) %}
setseed {{ seed + 1 + k }}
mc_source
tran {{ tstep|n }} {{ tstop|n(8) }} 0 {{ maxstep|n }}
let tran_points = length(time)
echo "RESULT tran_points $&tran_points"
let vdo = v(outp) - v(outn)
let vco = (v(outp) + v(outn))/2
meas tran da{{ k }} find vdo at={{ t_before|n(10) }}
meas tran db{{ k }} find vdo at={{ t_after|n(10) }}
meas tran ca{{ k }} find vco at={{ t_before|n(10) }}
meas tran cb{{ k }} find vco at={{ t_after|n(10) }}
echo "RESULT da{{ k }} $&da{{ k }}"
echo "RESULT db{{ k }} $&db{{ k }}"
echo "RESULT ca{{ k }} $&ca{{ k }}"
echo "RESULT cb{{ k }} $&cb{{ k }}"
destroy all
{% endfor %}
echo "RESULT mc_samples {{ mc_samples }}"
{% else %}
* the kT/C draw's seed: the spec seed and this deck's bench, cell and corner (trackhold.noise_seed)
setseed {{ seed }}
tran {{ tstep|n }} {{ tstop|n(8) }} 0 {{ maxstep|n }}
let tran_points = length(time)
echo "RESULT tran_points $&tran_points"
let vdo = v(outp) - v(outn)
{% for t in sample_times %}
meas tran s{{ loop.index0 }} find vdo at={{ t|n(10) }}
{% endfor %}
{% for t in sample_times %}
echo "RESULT s{{ loop.index0 }} $&s{{ loop.index0 }}"
{% endfor %}
{% for d in devices %}
* {{ d.name }}: worst terminal voltages after the first clock period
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
{% if probe %}
* phase order at the first sampling edge after the lead-in: fall times (50 %) of ph1e, ph1, rise of ph2
meas tran t_ph1e when v(xdut.ph1e)={{ (vdd/2)|n }} fall=1 td={{ t_probe|n(8) }}
meas tran t_ph1 when v(xdut.ph1)={{ (vdd/2)|n }} fall=1 td={{ t_probe|n(8) }}
meas tran t_ph2 when v(xdut.ph2)={{ (vdd/2)|n }} rise=1 td={{ t_probe|n(8) }}
echo "RESULT t_ph1e $&t_ph1e"
echo "RESULT t_ph1 $&t_ph1"
echo "RESULT t_ph2 $&t_ph2"
{% endif %}
{% endif %}
echo "RESULT done 1"
.endc
.end
