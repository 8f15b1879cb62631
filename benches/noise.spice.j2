{#- Input-referred noise of the unity-gain buffer with 2 pF (ngspice .noise: inoise = onoise / |out/vin|;
    the closed-loop gain is ~1 over the band, so this is the op-amp's own input noise as the hold path
    sees it). Spot values in nV/rtHz; the integral over 1 Hz .. {{ fmax|n }} Hz (the hold-path band) in uVrms. -#}
* noise {{ label }}
{{ lib }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vin inp 0 dc {{ vcm|n }} ac 1
xdut inp out out vdd vss {{ subckt }}
cl out 0 {{ cl|n }}
.control
noise v(out) vin dec 40 1 {{ fmax|n }}
setplot noise1
{% for key, f in [("noise_1k", 1e3), ("noise_1M", 1e6), ("noise_10M", 1e7)] %}
let m = 1e99
meas noise m find inoise_spectrum at={{ f|n }}
if m < 1e98
let r = m*1e9
echo "RESULT {{ key }} $&r"
end
{% endfor %}
setplot noise2
let r = inoise_total*1e6
echo "RESULT noise_int $&r"
let r = onoise_total*1e6
echo "RESULT noise_out_int $&r"
echo "RESULT done 1"
.endc
.end
