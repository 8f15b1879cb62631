{#- Input-referred noise of the unity-gain buffer with 2 pF (ngspice .noise: inoise = onoise / |out/vin|;
    the closed-loop gain is ~1 over the band, so this is the op-amp's own input noise as the hold path
    sees it). Spot values in nV/rtHz; the integral over 1 Hz .. {{ fmax|n }} Hz (the hold-path band) in uVrms. -#}
* noise {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vin inp 0 dc {{ vcm|n }} ac 1
xdut inp out out vdd vss {{ subckt }}
cl out 0 {{ cl|n }}
.control
noise v(out) vin dec {{ ppd }} 1 {{ fmax|n }}
setplot noise1
* spot values: the dec-{{ ppd }} grid from 1 Hz puts each spot frequency on a grid point (index checked)
{% for key, f, k in noise_spots %}
let fk = frequency[{{ k }}]
if abs(fk/{{ f|n }} - 1) < 1e-3
let r = inoise_spectrum[{{ k }}]*1e9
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
