* th_ron: on-resistance, boosted gate drive and hold capacitance of the rendered track-and-hold cells,
* read from the cells themselves (not from the per-um device data the sizing used). Written for
* tests/test_trackhold.py; ideal sources only here.
*   bootstrap: one instance per input level v_k, clocked as in the hold-path bench (clk high = track,
*              non-overlapping clkb); vhold held by a source at v_k + {{ dv|n }} V, so in track the switch
*              carries {{ dv|n }} V / Ron. Read {{ (t_probe*1e9)|n(6) }} ns in ({{ n_lead }} periods, 0.2 ns
*              before the track phase ends): Ron_k = dv / |i| and the switch's gate drive v(g) - v_k.
*   tgate:     the same levels with the gates held in track (n gate at VDD, p gate at 0).
*   hold cap:  a bootstrap instance, clocked, input at vcm, whose vhold is ramped by {{ ramp_v|n }} V in
*              {{ (ramp_t*1e9)|n }} ns inside a hold phase: C = |i| / (dv/dt), the hold capacitor plus the
*              open switch's drain overlap.
{{ lib_line }}
{{ counts }}
.include {{ boot_path }}
.include {{ tgate_path }}
.temp {{ temp|n }}
.options reltol=1e-4 method=gear
Vdd vdd 0 {{ vdd|n }}
Vclk clk 0 PULSE(0 {{ vdd|n }} {{ clk.td|n(6) }} {{ clk.tr|n }} {{ clk.tr|n }} {{ clk.pw|n(6) }} {{ period|n(8) }})
Vclkb clkb 0 PULSE({{ clkb.v0|n }} {{ clkb.v1|n }} {{ clkb.td|n(6) }} {{ clk.tr|n }} {{ clk.tr|n }} {{ clkb.pw|n(6) }} {{ period|n(8) }})
Vton ton 0 {{ vdd|n }}
Vtoff toff 0 0
{% for v in levels %}
Vin{{ loop.index0 }} in{{ loop.index0 }} 0 {{ v|n }}
Vhb{{ loop.index0 }} hb{{ loop.index0 }} 0 {{ (v + dv)|n }}
Xb{{ loop.index0 }} in{{ loop.index0 }} hb{{ loop.index0 }} clk clkb vdd 0 th_bootstrap
Vht{{ loop.index0 }} ht{{ loop.index0 }} 0 {{ (v + dv)|n }}
Xt{{ loop.index0 }} in{{ loop.index0 }} ht{{ loop.index0 }} ton toff vdd 0 th_tgate
{% endfor %}
Vcin cin 0 {{ vcm|n }}
Vch ch 0 PWL(0 {{ vcm|n }} {{ ramp_t0|n(8) }} {{ vcm|n }} {{ (ramp_t0 + ramp_t)|n(8) }} {{ (vcm + ramp_v)|n }})
Xc cin ch clk clkb vdd 0 th_bootstrap
.control
* count bound: the transient stops after this many timepoints (fullrate/sim.py tran_budget)
stop after {{ budget }}
tran 10p {{ tstop|n(8) }} 0 {{ maxstep|si }}
let tran_points = length(time)
echo "RESULT tran_points $&tran_points"
{% for v in levels %}
meas tran ib{{ loop.index0 }} find i(vhb{{ loop.index0 }}) at={{ t_probe|n(10) }}
meas tran it{{ loop.index0 }} find i(vht{{ loop.index0 }}) at={{ t_probe|n(10) }}
meas tran vg{{ loop.index0 }} find v(xb{{ loop.index0 }}.g) at={{ t_probe|n(10) }}
let r = {{ dv|n }}/abs(ib{{ loop.index0 }})
echo "RESULT ron_boot_{{ loop.index0 }} $&r"
let r = {{ dv|n }}/abs(it{{ loop.index0 }})
echo "RESULT ron_tgate_{{ loop.index0 }} $&r"
let r = vg{{ loop.index0 }} - {{ v|n }}
echo "RESULT vgs_boot_{{ loop.index0 }} $&r"
{% endfor %}
meas tran ic find i(vch) at={{ (ramp_t0 + ramp_t / 2)|n(10) }}
let r = abs(ic)/({{ ramp_v|n }}/{{ ramp_t|n }})
echo "RESULT c_hold $&r"
echo "RESULT done 1"
.endc
.end
