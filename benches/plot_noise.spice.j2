{#- Datasheet plot deck: input-referred noise density of the unity-gain buffer with {{ cl|n }} F (as the
    noise bench), 1 Hz .. {{ fmax|n }} Hz; writes frequency and inoise (V/rtHz) to noise.txt. -#}
* plot_noise {{ label }}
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
set wr_singlescale
set wr_vecnames
noise v(out) vin dec {{ ppd }} 1 {{ fmax|n }}
setplot noise1
let inoise = inoise_spectrum
wrdata noise.txt inoise
echo "RESULT done 1"
.endc
.end
