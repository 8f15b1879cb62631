{#- Differential bottom-plate sampler. sw = 'bootstrap' (cell sampler_diff_bs) or 'tgate'
    (sampler_diff_tg, the rival). Sizes from fullrate/sampler.py::size_sampler: the input switch is the
    single-ended study's (fullrate/trackhold.py::size_switches), the bootstrap loop is th_bootstrap's
    (cells/th_bootstrap.spice.j2) with its pins mapped vin -> vin<s>, vhold -> a<s>, clk -> ph1,
    clkb -> ph2 and its internal nodes suffixed by the side (mi1p narrower than th_bootstrap's: see
    size_sampler). Only kit devices. -#}
{% import "cells/sampler_clkgen.spice.j2" as ck %}
{% macro bootstrap(s, b) %}
* --- side {{ s }}: bootstrapped input switch (th_bootstrap's loop), vin{{ s }} -> a{{ s }}
Xmsw{{ s }} a{{ s }} g{{ s }} vin{{ s }} vss sky130_fd_pr__nfet_01v8 w={{ b.wsw|n }} l={{ b.lsw|n }}
{% for i in range(b.cb_m) %}
Xcb{{ i }}{{ s }} t{{ s }} bb{{ s }} sky130_fd_pr__cap_mim_m3_1 w={{ b.cb_w|n }} l={{ b.cb_w|n }}
{% endfor %}
Xmb{{ s }} bb{{ s }} ph2 vss vss sky130_fd_pr__nfet_01v8 w={{ b.wb|n }} l={{ b.ln|n }}
Xmpt{{ s }} t{{ s }} g{{ s }} vdd t{{ s }} sky130_fd_pr__pfet_01v8_lvt w={{ b.wpt|n }} l={{ b.lp|n }}
Xmin{{ s }} bb{{ s }} g{{ s }} vin{{ s }} vss sky130_fd_pr__nfet_01v8 w={{ b.win|n }} l={{ b.ln|n }}
Xmpg{{ s }} g{{ s }} p{{ s }} t{{ s }} t{{ s }} sky130_fd_pr__pfet_01v8_lvt w={{ b.wpg|n }} l={{ b.lp|n }}
Xmpp{{ s }} p{{ s }} ph1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ b.wpp|n }} l={{ b.lp|n }}
Xmnp1{{ s }} p{{ s }} ph1 bb{{ s }} vss sky130_fd_pr__nfet_01v8 w={{ b.wnp|n }} l={{ b.ln|n }}
Xmnp2{{ s }} p{{ s }} g{{ s }} bb{{ s }} vss sky130_fd_pr__nfet_01v8 w={{ b.wnp|n }} l={{ b.ln|n }}
Xmd1{{ s }} g{{ s }} vdd x{{ s }} vss sky130_fd_pr__nfet_01v8 w={{ b.wd|n }} l={{ b.ln|n }}
Xmi1n{{ s }} ckn{{ s }} ph1 vss vss sky130_fd_pr__nfet_01v8 w={{ b.wi1n|n }} l={{ b.ln|n }}
Xmi1p{{ s }} ckn{{ s }} ph1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ b.wi1p|n }} l={{ b.lp|n }}
Xmi2n{{ s }} x{{ s }} ckn{{ s }} vss vss sky130_fd_pr__nfet_01v8 w={{ b.wi2n|n }} l={{ b.ln|n }}
Xmi2p{{ s }} x{{ s }} ckn{{ s }} vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ b.wi2p|n }} l={{ b.lp|n }}
{% endmacro %}
{% macro tgate(s, t) %}
* --- side {{ s }}: transmission-gate input switch, vin{{ s }} -> a{{ s }} (low-Vt NMOS and wider PMOS than
*     th_tgate: the cold, low-supply corners leave a conduction gap near the top of the swing)
Xmn{{ s }} a{{ s }} ph1 vin{{ s }} vss sky130_fd_pr__{{ t.nmodel }} w={{ t.wn|n }} l={{ t.ln|n }}
Xmp{{ s }} a{{ s }} ph1b vin{{ s }} vdd sky130_fd_pr__pfet_01v8_lvt w={{ t.wp|n }} l={{ t.lp|n }}
{% endmacro %}
{% macro side(s) %}
{% if sw == 'bootstrap' %}
{{ bootstrap(s, p.boot) -}}
{% else %}
{{ tgate(s, p.tg) -}}
{% endif %}
* hold capacitor: c0 (MIM top plate, capm: least parasitic) = out{{ s }}, the sampled node; c1 (metal3) = a{{ s }}
{% for i in range(p.ch_m) %}
{% set cw = p.ch_w_n if (s == 'n' and p.ch_w_n is defined) else p.ch_w %}
Xch{{ i }}{{ s }} out{{ s }} a{{ s }} sky130_fd_pr__cap_mim_m3_1 w={{ cw|n }} l={{ cw|n }}
{% endfor %}
* bottom-plate switch: out{{ s }} to vcm while ph1e is high; its fall is the sampling instant
Xms2{{ s }} out{{ s }} ph1e vcm vss sky130_fd_pr__nfet_01v8 w={{ p.w2|n }} l={{ p.l2|n }}
* hold: a{{ s }} to vcm, so out{{ s }} = vcm - (sampled vin{{ s }} - vcm) * Ch/(Ch + Cpar(o))
Xms3{{ s }} a{{ s }} ph2 vcm vss sky130_fd_pr__nfet_01v8 w={{ p.w3|n }} l={{ p.l2|n }}
{% endmacro %}
* {{ cell }}: differential bottom-plate sampler, {{ 'bootstrapped NMOS' if sw == 'bootstrap' else 'transmission-gate' }} input switches,
* two 1 pF cap_mim_m3_1 hold capacitors, bottom-plate switches to vcm, clock phases made on chip
* from clk (high = track). Outputs outp/outn are the sampled (MIM top-plate) nodes; the differential
* held voltage is -(vinp - vinn) at the sampling instant times Ch/(Ch + Cpar). Halves mirror (p/n).
.subckt {{ cell }} vinp vinn outp outn vcm clk vdd vss
{{ ck.devices(p.ck[sw]) -}}
{{ side('p') -}}
{{ side('n') -}}
.ends {{ cell }}
