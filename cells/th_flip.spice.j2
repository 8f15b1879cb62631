* th_flip: flip-around track-and-hold network, bottom-plate sampled. Only kit devices.
* The op-amp is not in this cell: frontend_flip places it (inp = inp, inn = inn, out = opo).
* Track (clke high): bootstrapped NMOS msw (the th_bootstrap circuit, same sizes) puts vin on the
*   bottom plate a of the 1 pF MIM; the top plate x is held at vref by S4, so the sampling current
*   C dvin/dt (61 uA at 24 MHz, 0.8 Vpp) flows into the vref pin, not into the op-amp. The op-amp runs
*   as a unity-gain follower of vin (S9: vin -> inp, S2: inn -> opo), so that its output and its Miller
*   capacitor already sit near the sample when hold starts. The load pin out is precharged from vin by S6.
* Sampling instant: clke falls first. S4 opens at a fixed-potential node (x), so its charge is
*   signal-independent; msw opens after it and the charge on x no longer changes. At the same edge the
*   op-amp's inputs leave the signal: S10 puts inp on vref and, while neither clke nor clkb is high,
*   S8 puts inn on vref (the follower's input charge is reset before inn meets x; opo floats, near vin).
* Hold (clkb high, non-overlapping with clk): S5 joins x to inn (once S8 is open), S3 connects a to opo and S7 opo to
*   out; the op-amp forces x back to vref + offset, so out = the sampled vin + offset, starting close.
* Gates at the vref node (S2, S4, S5, S8, S10) are low-Vth NMOS: a transmission gate at 0.7 V on a 1.62 V
*   supply barely conducts at -40 C (both halves near threshold).
* Clock phases: one clock pin clk (high = track, its high time the spec's switches.flip.track); the cell
*   makes clke, ck1, clkb/ckbn and clkl/ckln from it (cells/flip_clkgen.spice.j2, inlined below).
* Sizes from fullrate/trackhold.py::size_switches (bootstrap) and fullrate/flip.py.
{% import "cells/flip_clkgen.spice.j2" as ck %}
.subckt th_flip vin inp inn opo out vref clk vdd vss
* ---- clock phases from clk ----
{{ ck.devices(q) -}}
* ---- bootstrapped input switch S1 (as th_bootstrap: t/b = Cb plates, g = switch gate) ----
Xmsw a g vin vss sky130_fd_pr__nfet_01v8 w={{ p.wsw|n }} l={{ p.lsw|n }}
{% for i in range(p.cb_m) %}
Xcb{{ i }} t b sky130_fd_pr__cap_mim_m3_1 w={{ p.cb_w|n }} l={{ p.cb_w|n }}
{% endfor %}
Xmb b clkb vss vss sky130_fd_pr__nfet_01v8 w={{ p.wb|n }} l={{ p.ln|n }}
Xmpt t g vdd t sky130_fd_pr__pfet_01v8_lvt w={{ p.wpt|n }} l={{ p.lp|n }}
Xmin b g vin vss sky130_fd_pr__nfet_01v8 w={{ p.win|n }} l={{ p.ln|n }}
Xmpg g pg t t sky130_fd_pr__pfet_01v8_lvt w={{ p.wpg|n }} l={{ p.lp|n }}
Xmpp pg ck1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ p.wpp|n }} l={{ p.lp|n }}
Xmnp1 pg ck1 b vss sky130_fd_pr__nfet_01v8 w={{ p.wnp|n }} l={{ p.ln|n }}
Xmnp2 pg g b vss sky130_fd_pr__nfet_01v8 w={{ p.wnp|n }} l={{ p.ln|n }}
Xmd1 g vdd xk vss sky130_fd_pr__nfet_01v8 w={{ p.wd|n }} l={{ p.ln|n }}
Xmi1n ckn ck1 vss vss sky130_fd_pr__nfet_01v8 w={{ p.wi1n|n }} l={{ p.ln|n }}
Xmi1p ckn ck1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ p.wi1p|n }} l={{ p.lp|n }}
Xmi2n xk ckn vss vss sky130_fd_pr__nfet_01v8 w={{ p.wi2n|n }} l={{ p.ln|n }}
Xmi2p xk ckn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ p.wi2p|n }} l={{ p.lp|n }}
* ---- sampling capacitor: bottom plate (met3, c1) on a, top plate (capm, c0) on the virtual ground x ----
{% for i in range(p.ch_m) %}
Xch{{ i }} x a sky130_fd_pr__cap_mim_m3_1 w={{ p.ch_w|n }} l={{ p.ch_w|n }}
{% endfor %}
* ---- S4: x to vref while clke is high (the bottom-plate edge at a fixed potential) ----
Xs4 x clke vref vss {{ f.nlvt }} w={{ f.w4|n }} l={{ f.ln|n }}
* ---- S2 + S9: op-amp as a unity-gain follower of vin while clke is high (inn to opo, vin to inp) ----
Xs2 inn clke opo vss {{ f.nlvt }} w={{ f.w2|n }} l={{ f.ln|n }}
Xs9n vin clke inp vss sky130_fd_pr__nfet_01v8 w={{ f.w9n|n }} l={{ f.ln|n }}
Xs9p vin ckne inp vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.w9p|n }} l={{ f.lp|n }}
* ---- S10: inp to vref while clke is low; S8: inn to vref while clke and clkb are both low ----
Xs10 inp ckne vref vss {{ f.nlvt }} w={{ f.w10|n }} l={{ f.ln|n }}
Xs8 inn nov vref vss {{ f.nlvt }} w={{ f.w8|n }} l={{ f.ln|n }}
* nov = NOR(clke, clkb); ckne = not clke
Xno1p norm clke vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.wivp|n }} l={{ f.lp|n }}
Xno2p nov clkb norm vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.wivp|n }} l={{ f.lp|n }}
Xno1n nov clke vss vss sky130_fd_pr__nfet_01v8 w={{ f.wivn|n }} l={{ f.ln|n }}
Xno2n nov clkb vss vss sky130_fd_pr__nfet_01v8 w={{ f.wivn|n }} l={{ f.ln|n }}
Xie1n ckne clke vss vss sky130_fd_pr__nfet_01v8 w={{ f.wivn|n }} l={{ f.ln|n }}
Xie1p ckne clke vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.wivp|n }} l={{ f.lp|n }}
* ---- S5: x to the op-amp input in hold, break-before-make against S8: s5g = NOR(ckbn, novd), high only
* once clkb is high and S8 has opened (with S5 on clkb, S8 and S5 overlapped by the NOR's delay and tied x
* to vref while S3 drove a: 57.8 dB with an ideal fast op-amp, 73.7 dB break-before-make) ----
Xs5 x s5g inn vss {{ f.nlvt }} w={{ f.w5|n }} l={{ f.ln|n }}
Xn5p1 n5m ckbn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.wivp|n }} l={{ f.lp|n }}
Xn5p2 s5g novd n5m vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.wivp|n }} l={{ f.lp|n }}
Xn5n1 s5g ckbn vss vss sky130_fd_pr__nfet_01v8 w={{ f.wivn|n }} l={{ f.ln|n }}
Xn5n2 s5g novd vss vss sky130_fd_pr__nfet_01v8 w={{ f.wivn|n }} l={{ f.ln|n }}
* novd: nov through two inverters, so that S5 closes two gate delays after S8 has opened (36 ps at
* ff/-40/1.98 with nov itself, below the phase gate's gap_min)
Xnd1n novb nov vss vss sky130_fd_pr__nfet_01v8 w={{ f.wnd|n }} l={{ f.ln|n }}
Xnd1p novb nov vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ (2 * f.wnd)|n }} l={{ f.lp|n }}
Xnd2n novd novb vss vss sky130_fd_pr__nfet_01v8 w={{ f.wnd|n }} l={{ f.ln|n }}
Xnd2p novd novb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ (2 * f.wnd)|n }} l={{ f.lp|n }}
* ---- S3: flip gate a-opo (transmission gate), on while clkb is high ----
Xs3n a clkb opo vss sky130_fd_pr__nfet_01v8 w={{ f.w3n|n }} l={{ f.ln|n }}
Xs3p a ckbn opo vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.w3p|n }} l={{ f.lp|n }}
* ---- S7: opo to the load pin out from clkl (load_delay into hold) to the end of hold (transmission gate,
* inside the loop): the op-amp first slews only its own node and a, then the precharged 2 pF joins ----
Xs7n opo clkl out vss sky130_fd_pr__nfet_01v8 w={{ f.w7n|n }} l={{ f.ln|n }}
Xs7p opo ckln out vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.w7p|n }} l={{ f.lp|n }}
* ---- S6: load pin precharged from vin in track (transmission gate, on ck1 and its own inverter; wide so
* that out starts hold near the sample and S7 has little left to move) ----
Xs6n vin ck1 out vss sky130_fd_pr__nfet_01v8 w={{ f.w6n|n }} l={{ f.ln|n }}
Xs6p vin ck6n out vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.w6p|n }} l={{ f.lp|n }}
Xi6n ck6n ck1 vss vss sky130_fd_pr__nfet_01v8 w={{ f.wi6n|n }} l={{ f.ln|n }}
Xi6p ck6n ck1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.wi6p|n }} l={{ f.lp|n }}
.ends th_flip
