{#- flip_clkgen: the flip-around hold's clock phases from its one clock pin, kit devices only.
    `devices(q)` writes the devices; th_flip inlines them (one flat cell for layout and LVS); rendered
    alone this template gives the subcircuit flip_clkgen (the phase-order bench). Sizes q from
    fullrate/flip.py::size_clkgen (RC delays from the spec's hold_delay and load_delay). -#}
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
* Phases from clk (high = track; its high time is the spec's switches.flip.track):
*   clke  track, bottom-plate edge (S4, S2, S9): clk via a NOR with the hold phase (track starts only
*         once hold has ended) and two inverters;
*   ck1   track, input switch (the bootstrap loop's clock, S6): clke delayed by four inverters, so that
*         the input switch opens after the bottom-plate edge;
*   clkb  hold (S3, S5, the bootstrap's Cb recharge): ck_nb = NOR(clk, ck1) ANDed with its copy delayed
*         by res_high_po R1 into MIM C1 (the spec's hold_delay): rises about hold_delay after the input
*         switch opened, falls at once when clk rises; ckbn is its complement;
*   clkl  load join (S7): clkb ANDed with its copy delayed by R2 into C2 (the spec's load_delay; C2 reset
*         to VDD by a PMOS in track): the 2 pF joins the loop about load_delay into hold and leaves it
*         when hold ends; ckln its complement.
{{ inv("ck0", "clk", "ck_b", q.w0n, q.w0p, q) -}}
{{ nor2("ckna", "ck_b", "clkb", "ck_na", q) -}}
{{ inv("cka1", "ck_na", "ck_a1", q.w1n, q.w1p, q) -}}
{{ inv("cka2", "ck_a1", "clke", q.wen, q.wep, q) -}}
{{ inv("cka3", "clke", "ck_a3", q.w0n, q.w0p, q) -}}
{{ inv("cka4", "ck_a3", "ck_a4", q.w1n, q.w1p, q) -}}
{{ inv("cka5", "ck_a4", "ck_a5", q.w5n, q.w5p, q) -}}
{{ inv("cka6", "ck_a5", "ck1", q.w6n, q.w6p, q) -}}
{{ nor2("cknb", "clk", "ck1", "ck_nb", q) -}}
{{ inv("ckb1", "ck_nb", "ck_nbn", q.w1n, q.w1p, q) -}}
XR1 ck_nbn ck_r1 vss sky130_fd_pr__res_high_po w={{ q.r1_w|n }} l={{ q.r1_l|n }}
XC1 ck_r1 vss sky130_fd_pr__cap_mim_m3_1 w={{ q.c1_w|n }} l={{ q.c1_w|n }}
{{ inv("ckb2", "ck_r1", "ck_r1i", q.w0n, q.w0p, q) -}}
{{ inv("ckb5", "ck_r1i", "ck_r1b", q.w0n, q.w0p, q) -}}
{{ nor2("ckbh", "ck_nbn", "ck_r1b", "ck_h", q) -}}
{{ inv("ckb3", "ck_h", "ckbn", q.w3n, q.w3p, q) -}}
{{ inv("ckb4", "ckbn", "clkb", q.w4n, q.w4p, q) -}}
XR2 ckbn ck_r2 vss sky130_fd_pr__res_high_po w={{ q.r2_w|n }} l={{ q.r2_l|n }}
XC2 ck_r2 vss sky130_fd_pr__cap_mim_m3_1 w={{ q.c2_w|n }} l={{ q.c2_w|n }}
* R2 C2 (several ns) would not recharge in the short track: a PMOS resets ck_r2 to VDD while clkb is low
Xckr2 ck_r2 clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ q.wr2|n }} l={{ q.lp|n }}
{{ inv("ckl1", "ck_r2", "ck_r2i", q.w0n, q.w0p, q) -}}
{{ inv("ckl4", "ck_r2i", "ck_r2b", q.w0n, q.w0p, q) -}}
{{ nor2("ckll", "ckbn", "ck_r2b", "ck_l", q) -}}
{{ inv("ckl2", "ck_l", "ckln", q.w3n, q.w3p, q) -}}
{{ inv("ckl3", "ckln", "clkl", q.w4n, q.w4p, q) -}}
{% endmacro %}
{% if q is defined %}
* flip_clkgen: clke, ck1, clkb/ckbn, clkl/ckln from clk.
.subckt flip_clkgen clk clke ck1 clkb ckbn clkl ckln vdd vss
{{ devices(q) -}}
.ends flip_clkgen
{% endif %}
