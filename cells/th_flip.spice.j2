* th_flip: flip-around track-and-hold network, bottom-plate sampled. Only kit devices.
* The op-amp is not in this cell: frontend_flip places it (inp = vref, inn = x, out = out).
* Track (clk high): bootstrapped NMOS msw (the th_bootstrap circuit, same sizes) puts vin on the
*   bottom plate a of the 1 pF MIM; the top plate x is shorted to out through the reset gate S2
*   (clke high), so the op-amp sits in unity gain and x = vref + offset.
* Sampling instant: clke falls first. S2 opens at a fixed-potential node (x), so its charge is
*   signal-independent; msw opens after it and the charge on x no longer changes.
* Hold (clkb high, non-overlapping with clk): S3 connects a to out; the op-amp forces x back to
*   vref + offset, so out = the sampled vin (offset cancelled).
* Sizes from fullrate/trackhold.py::size_switches (bootstrap, tgate) and fullrate/flip.py.
.subckt th_flip vin x out clk clke clkb vdd vss
* ---- bootstrapped input switch S1 (as th_bootstrap: t/b = Cb plates, g = switch gate) ----
Xmsw a g vin vss sky130_fd_pr__nfet_01v8 w={{ p.wsw|n }} l={{ p.lsw|n }}
{% for i in range(p.cb_m) %}
Xcb{{ i }} t b sky130_fd_pr__cap_mim_m3_1 w={{ p.cb_w|n }} l={{ p.cb_w|n }}
{% endfor %}
Xmb b clkb vss vss sky130_fd_pr__nfet_01v8 w={{ p.wb|n }} l={{ p.ln|n }}
Xmpt t g vdd t sky130_fd_pr__pfet_01v8_lvt w={{ p.wpt|n }} l={{ p.lp|n }}
Xmin b g vin vss sky130_fd_pr__nfet_01v8 w={{ p.win|n }} l={{ p.ln|n }}
Xmpg g pg t t sky130_fd_pr__pfet_01v8_lvt w={{ p.wpg|n }} l={{ p.lp|n }}
Xmpp pg clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ p.wpp|n }} l={{ p.lp|n }}
Xmnp1 pg clk b vss sky130_fd_pr__nfet_01v8 w={{ p.wnp|n }} l={{ p.ln|n }}
Xmnp2 pg g b vss sky130_fd_pr__nfet_01v8 w={{ p.wnp|n }} l={{ p.ln|n }}
Xmd1 g vdd xk vss sky130_fd_pr__nfet_01v8 w={{ p.wd|n }} l={{ p.ln|n }}
Xmi1n ckn clk vss vss sky130_fd_pr__nfet_01v8 w={{ p.wi1n|n }} l={{ p.ln|n }}
Xmi1p ckn clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ p.wi1p|n }} l={{ p.lp|n }}
Xmi2n xk ckn vss vss sky130_fd_pr__nfet_01v8 w={{ p.wi2n|n }} l={{ p.ln|n }}
Xmi2p xk ckn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ p.wi2p|n }} l={{ p.lp|n }}
* ---- sampling capacitor: bottom plate (met3, c1) on a, top plate (capm, c0) on the virtual ground x ----
{% for i in range(p.ch_m) %}
Xch{{ i }} x a sky130_fd_pr__cap_mim_m3_1 w={{ p.ch_w|n }} l={{ p.ch_w|n }}
{% endfor %}
* ---- S2: reset gate x-out (transmission gate), on while clke is high ----
Xs2n x clke out vss sky130_fd_pr__nfet_01v8 w={{ f.w2n|n }} l={{ f.ln|n }}
Xs2p x cken out vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.w2p|n }} l={{ f.lp|n }}
Xie1n cken clke vss vss sky130_fd_pr__nfet_01v8 w={{ f.wivn|n }} l={{ f.ln|n }}
Xie1p cken clke vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.wivp|n }} l={{ f.lp|n }}
* ---- S3: flip gate a-out (transmission gate), on while clkb is high ----
Xs3n a clkb out vss sky130_fd_pr__nfet_01v8 w={{ f.w3n|n }} l={{ f.ln|n }}
Xs3p a ckbn out vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.w3p|n }} l={{ f.lp|n }}
Xib1n ckbn clkb vss vss sky130_fd_pr__nfet_01v8 w={{ f.wivn|n }} l={{ f.ln|n }}
Xib1p ckbn clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ f.wivp|n }} l={{ f.lp|n }}
.ends th_flip
