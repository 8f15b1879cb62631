{#- Monte Carlo of the loop-gain figures (dc_gain, gbw, pm) and of the input offset, one deck per chunk of
    samples. The circuit and the measurements are those of benches/loopgain.spice.j2 (Tian's probe in the
    closed unity-gain loop, 2 pF) and benches/offset.spice.j2 (out - in at the op point, in mV); only the
    loop over samples is new. Sample k redraws every random model parameter of the section in `lib`
    (`_mm`: per-instance mismatch; `mc`: global process) with `setseed seed+1+k` + `mc_source`, the
    seeding of benches/offset.spice.j2, so the same seed gives the same samples. A sample whose measurement
    fails prints nothing for that key (the Python side counts it as a missing sample). Each sample also
    prints its number of 0 dB crossings (n_cross_k): PM is read at the first one. -#}
* Monte Carlo loopgain + offset, samples {{ k0 }}..{{ k0 + n - 1 }} {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vin inp 0 {{ vcm|n }}
xdut inp fb x vdd vss {{ subckt }}
cl x 0 {{ cl|n }}
vi x fb dc 0 ac 1
ii 0 x dc 0 ac 0
.control
{% for k in range(k0, k0 + n) %}
* sample {{ k }}: a fresh plot list, so the first ac of the sample is always ac1
destroy all
{% if mc %}
setseed {{ seed + 1 + k }}
mc_source
{% endif %}
op
let r = (v(x) - v(inp))*1000
echo "RESULT offset_{{ k }} $&r"
alter vi acmag = 1
alter ii acmag = 0
ac dec 40 1 10g
let v1 = v(x)
let i1 = i(vi)
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 1 10g
let t = -1/(1 - 1/(2*(ac1.i1*v(x) - ac1.v1*i(vi)) + ac1.v1 + i(vi)))
let tdb = db(t)
let tph = 180/pi*cph(t)
let a0 = 1e99
let ugf = 1e99
let phu = 1e99
meas ac a0 find tdb at=1
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if a0 < 1e98
echo "RESULT dc_gain_{{ k }} $&a0"
end
if ugf < 1e98
let r = ugf/1e6
echo "RESULT gbw_{{ k }} $&r"
end
if phu < 1e98
let r = 180 + phu
echo "RESULT pm_{{ k }} $&r"
end
* every 0 dB crossing of the sampled magnitude, counted as benches/loopgain.spice.j2 counts them (a sign
* change of tdb > 0 between neighbours; vector form: the interpreted loop cost 80 ms a sample): a sample
* whose loop crosses more than once has no single phase margin (fullrate/montecarlo.py fails its PM)
let tpos = tdb gt 0
let tlen = length(tpos)
let ncross = floor(mean(abs(tpos[1,tlen-1] - tpos[0,tlen-2])) * (tlen - 1) + 0.5)
echo "RESULT n_cross_{{ k }} $&ncross"
{% endfor %}
echo "RESULT mc_k0 {{ k0 }}"
echo "RESULT mc_n {{ n }}"
echo "RESULT done 1"
.endc
.end
