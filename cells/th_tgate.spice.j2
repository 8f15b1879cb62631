* th_tgate: CMOS transmission gate sampling switch + 1 pF MIM hold capacitor.
* Sizes from fullrate/trackhold.py::size_switches (worst-case Ron over the hold swing matched to the
* bootstrapped switch). Only kit devices. clk high = track; clkb must be the exact complement of clk
* (the bench drives it so, edges aligned, so both devices open at the same instant).
.subckt th_tgate vin vhold clk clkb vdd vss
Xmn vhold clk vin vss sky130_fd_pr__nfet_01v8 w={{ p.wn|n }} l={{ p.ln|n }}
Xmp vhold clkb vin vdd sky130_fd_pr__pfet_01v8_lvt w={{ p.wp|n }} l={{ p.lp|n }}
{% for i in range(p.ch_m) %}
Xch{{ i }} vhold vss sky130_fd_pr__cap_mim_m3_1 w={{ p.ch_w|n }} l={{ p.ch_w|n }}
{% endfor %}
.ends th_tgate
