{#- Second measurement of slew and settling (fullrate/crosscheck.py), against benches/step.spice.j2: the same
    unity-gain buffer, 2 pF, input edges and transient (so the same waveform), measured another way.
      slew    the largest |d v(out)/dt| over each edge (ngspice `deriv`, `meas max` / `min`), V/us; the
              step bench uses the 10-90 % times.
      settle  the waveform is written out (wrdata) and scanned in Python (crosscheck.scan_settle): the
              step bench uses ngspice's `.measure`. -#}
* xc_step (deriv slew, waveform written out) {{ label }}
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
wrdata {{ data_w }} v(out)
let dvdt = deriv(v(out))
let srr = 1e99
let srf = 1e99
meas tran srr max dvdt from={{ t1|n }} to={{ t2|n }}
meas tran srf min dvdt from={{ t2|n }} to={{ tend|n }}
if srr < 1e98
let r = srr/1e6
echo "RESULT dslew_rise $&r"
end
if srf < 1e98
let r = -srf/1e6
echo "RESULT dslew_fall $&r"
end
echo "RESULT done 1"
.endc
.end
