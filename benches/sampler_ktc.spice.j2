* sampler_ktc: .noise of one side of {{ cell }} in track: input switch ({{ sw }}) as sized, MIM hold
* capacitor, bottom-plate switch to vcm. Output: the voltage across Ch, which is what the opening of
* the bottom-plate switch freezes. Gates held at their track voltages by ideal sources (bench only);
* the bootstrapped gate rides on the input.
{{ lib_line }}
{{ counts }}
.temp {{ temp|n }}
Vin vin 0 DC {{ vcm|n }} AC 1
Vcm vcm 0 DC {{ vcm|n }}
Vph1e ph1e 0 DC {{ vdd|n }}
{% if sw == 'bootstrap' %}
Vg g vin DC {{ boost|n }}
Xmsw a g vin 0 sky130_fd_pr__nfet_01v8 w={{ p.boot.wsw|n }} l={{ p.boot.lsw|n }}
{% else %}
Vgn gn 0 DC {{ vdd|n }}
Vgp gp 0 DC 0
Vb vb 0 DC {{ vdd|n }}
Xmn a gn vin 0 sky130_fd_pr__{{ p.tg.nmodel }} w={{ p.tg.wn|n }} l={{ p.tg.ln|n }}
Xmp a gp vin vb sky130_fd_pr__pfet_01v8_lvt w={{ p.tg.wp|n }} l={{ p.tg.lp|n }}
{% endif %}
{% for i in range(p.ch_m) %}
Xch{{ i }} out a sky130_fd_pr__cap_mim_m3_1 w={{ p.ch_w|n }} l={{ p.ch_w|n }}
{% endfor %}
Xms2 out ph1e vcm 0 sky130_fd_pr__nfet_01v8 w={{ p.w2|n }} l={{ p.l2|n }}
.control
noise v(a,out) vin dec 40 1e3 1e12
setplot noise1
wrdata {{ data }} onoise_spectrum inoise_spectrum
setplot noise2
let ot = onoise_total
echo "RESULT onoise_total $&ot"
echo "RESULT done 1"
.endc
.end
