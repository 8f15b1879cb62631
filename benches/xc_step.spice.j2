{#- Second measurement of slew and settling (fullrate/crosscheck.py), against benches/step.spice.j2: the same
    unity-gain buffer, 2 pF, input edges and transient (so the same waveform), measured another way.
      slew    the waveform and its derivative (ngspice `deriv`) are written out (wrdata); Python
              (crosscheck.scan_edge) finds each edge's 10-90 % times and the largest |dv/dt| between them.
      settle  the written waveform scanned in Python (crosscheck.scan_edge): the step bench uses
              ngspice's `.measure`. -#}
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
let dvdt = deriv(v(out))
wrdata {{ data_w }} v(out) dvdt
echo "RESULT done 1"
.endc
.end
