* ktc_noise: .noise of the sampling network of {{ switch }} in track (switch as sized + MIM hold cap).
* Gates held at their track voltages by ideal sources; the bootstrapped gate rides on the input.
{{ lib_line }}
{{ counts }}
.temp {{ temp|n }}
Vin vin 0 DC {{ vcm|n }} AC 1
{% if switch == 'bootstrap' %}
Vg g vin DC {{ boost|n }}
Xmsw vhold g vin 0 sky130_fd_pr__nfet_01v8 w={{ p.wsw|n }} l={{ p.lsw|n }}
{% else %}
Vgn gn 0 DC {{ vdd|n }}
Vgp gp 0 DC 0
Vb vb 0 DC {{ vdd|n }}
Xmn vhold gn vin 0 sky130_fd_pr__nfet_01v8 w={{ p.wn|n }} l={{ p.ln|n }}
Xmp vhold gp vin vb sky130_fd_pr__pfet_01v8_lvt w={{ p.wp|n }} l={{ p.lp|n }}
{% endif %}
{% for i in range(p.ch_m) %}
Xch{{ i }} vhold 0 sky130_fd_pr__cap_mim_m3_1 w={{ p.ch_w|n }} l={{ p.ch_w|n }}
{% endfor %}
.control
noise v(vhold) vin dec 40 1e3 1e12
setplot noise1
wrdata {{ data }} onoise_spectrum inoise_spectrum
setplot noise2
let ot = onoise_total
echo "RESULT onoise_total $&ot"
echo "RESULT done 1"
.endc
.end
