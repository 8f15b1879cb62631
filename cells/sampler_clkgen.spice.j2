{#- sampler_clkgen: the differential bottom-plate sampler's clock phases from one clock, kit devices only.
    `devices(q, s)` writes the devices with instance/internal-node suffix `s`, so the sampler cell
    inlines the same devices (one flat cell for layout and LVS); rendered alone this template gives the
    subcircuit sampler_clkgen. Sizes q from fullrate/sampler.py::size_clkgen. -#}
{% macro inv(name, inp, out, wn, wp, q) %}
X{{ name }}n {{ out }} {{ inp }} vss vss sky130_fd_pr__nfet_01v8 w={{ wn|n }} l={{ q.ln|n }}
X{{ name }}p {{ out }} {{ inp }} vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ wp|n }} l={{ q.lp|n }}
{% endmacro %}
{% macro nor2(name, a, b, out, q) %}
X{{ name }}na {{ out }} {{ a }} vss vss sky130_fd_pr__nfet_01v8 w={{ q.wnor_n|n }} l={{ q.ln|n }}
X{{ name }}nb {{ out }} {{ b }} vss vss sky130_fd_pr__nfet_01v8 w={{ q.wnor_n|n }} l={{ q.ln|n }}
X{{ name }}pa {{ name }}_m {{ a }} vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ q.wnor_p|n }} l={{ q.lp|n }}
X{{ name }}pb {{ out }} {{ b }} {{ name }}_m vdd sky130_fd_pr__pfet_01v8_lvt w={{ q.wnor_p|n }} l={{ q.lp|n }}
{% endmacro %}
{% macro devices(q) %}
* Non-overlapping phases from clk (high = track), cross-coupled NOR pair with inverter chains:
*   clk falls: ckb rises -> na falls -> ph1e falls (3 gates) -> ph1b rises -> ph1 falls (5 gates)
*              -> nb rises -> ph2 rises (8 gates): the bottom-plate phase ph1e falls first, then the
*              input-switch phase ph1, and the hold phase ph2 rises only after ph1 is low (ph1 feeds nb).
*   clk rises: nb falls -> ph2 falls (3 gates) -> na rises -> ph1e, ph1 rise (ph2 feeds na).
{{ inv("ck0", "clk", "ck_b", q.w0n, q.w0p, q) -}}
{{ nor2("ckna", "ck_b", "ph2", "ck_na", q) -}}
{{ inv("cka1", "ck_na", "ck_a1", q.w1n, q.w1p, q) -}}
{{ inv("cka2", "ck_a1", "ph1e", q.wen, q.wep, q) -}}
{{ inv("cka3", "ph1e", "ph1b", q.wbn, q.wbp, q) -}}
{{ inv("cka4", "ph1b", "ph1", q.w1on, q.w1op, q) -}}
{{ nor2("cknb", "clk", "ph1", "ck_nb", q) -}}
{{ inv("ckb1", "ck_nb", "ck_b1", q.w1n, q.w1p, q) -}}
{{ inv("ckb2", "ck_b1", "ph2", q.w2n, q.w2p, q) -}}
{% endmacro %}
{% if q is defined %}
* sampler_clkgen: ph1e (bottom-plate switches), ph1/ph1b (input switch), ph2 (hold) from clk.
.subckt sampler_clkgen clk ph1e ph1 ph1b ph2 vdd vss
{{ devices(q) -}}
.ends sampler_clkgen
{% endif %}
