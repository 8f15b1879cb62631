* th_bootstrap: bootstrapped NMOS sampling switch (clock-boosting after Abo/Gray) + 1 pF MIM hold capacitor.
* Sizes from fullrate/trackhold.py::size_switches. Only kit devices.
* clk high = track, clkb high = hold (non-overlapping, from the bench).
* Nodes: t/b = bootstrap cap top/bottom, g = switch gate, p = gate of the t->g PMOS, ckn/x = clock buffer.
.subckt th_bootstrap vin vhold clk clkb vdd vss
* sampling switch: Vgs = V(t)-V(b) ~ VDD*Cb/(Cb+Cpar) in track, independent of vin
Xmsw vhold g vin vss sky130_fd_pr__nfet_01v8 w={{ p.wsw|n }} l={{ p.lsw|n }}
* bootstrap capacitor, charged to VDD in hold (t via mpt, b via mb)
{% for i in range(p.cb_m) %}
Xcb{{ i }} t b sky130_fd_pr__cap_mim_m3_1 w={{ p.cb_w|n }} l={{ p.cb_w|n }}
{% endfor %}
Xmb b clkb vss vss sky130_fd_pr__nfet_01v8 w={{ p.wb|n }} l={{ p.ln|n }}
* mpt: gate = g, so it is on in hold (g = 0) and off in track (g = t); well tied to t (t >= VDD)
Xmpt t g vdd t sky130_fd_pr__pfet_01v8_lvt w={{ p.wpt|n }} l={{ p.lp|n }}
* track: b follows vin through min, t = vin + VDD is passed to g through mpg
Xmin b g vin vss sky130_fd_pr__nfet_01v8 w={{ p.win|n }} l={{ p.ln|n }}
Xmpg g p t t sky130_fd_pr__pfet_01v8_lvt w={{ p.wpg|n }} l={{ p.lp|n }}
* p: VDD in hold (mpg off); pulled to b in track (mnp1 starts it, mnp2 keeps it at vin) so |Vgs(mpg)| = VDD, not VDD + vin
Xmpp p clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ p.wpp|n }} l={{ p.lp|n }}
Xmnp1 p clk b vss sky130_fd_pr__nfet_01v8 w={{ p.wnp|n }} l={{ p.ln|n }}
Xmnp2 p g b vss sky130_fd_pr__nfet_01v8 w={{ p.wnp|n }} l={{ p.ln|n }}
* strong turn-off: g discharged through md1 (gate at VDD: protection) into x = buffered clk.
* x sits at VDD in track, so Vds(md1) = V(g) - VDD = vin, never VDD + vin.
Xmd1 g vdd x vss sky130_fd_pr__nfet_01v8 w={{ p.wd|n }} l={{ p.ln|n }}
Xmi1n ckn clk vss vss sky130_fd_pr__nfet_01v8 w={{ p.wi1n|n }} l={{ p.ln|n }}
Xmi1p ckn clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ p.wi1p|n }} l={{ p.lp|n }}
Xmi2n x ckn vss vss sky130_fd_pr__nfet_01v8 w={{ p.wi2n|n }} l={{ p.ln|n }}
Xmi2p x ckn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ p.wi2p|n }} l={{ p.lp|n }}
* hold capacitor: parallel MIM units (each below the ~30x30 um maximum)
{% for i in range(p.ch_m) %}
Xch{{ i }} vhold vss sky130_fd_pr__cap_mim_m3_1 w={{ p.ch_w|n }} l={{ p.ch_w|n }}
{% endfor %}
.ends th_bootstrap
