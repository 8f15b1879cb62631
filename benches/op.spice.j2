{#- Supply currents at the operating point: unity-gain buffer at vcm, 2 pF load (no DC effect), no output
    current. i_amp = everything drawn from vdd (both stages + bias, the table's row);
    i_stages = M3 (tail) + M7 (output stage); i_bias = i_amp - i_stages (beta multiplier, start-up and
    the extra bias branches of b and c). -#}
* op (supply currents) {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vin inp 0 {{ vcm|n }}
xdut inp out out vdd vss {{ subckt }}
cl out 0 {{ cl|n }}
.control
op
let r = -i(vdd)*1e6
echo "RESULT i_amp $&r"
let r3 = abs(@m.xdut.xm3.m{{ pmos }}[id])*1e6
let r7 = abs(@m.xdut.xm7.m{{ pmos }}[id])*1e6
let r = r3 + r7
echo "RESULT i_stages $&r"
let r = -i(vdd)*1e6 - r3 - r7
echo "RESULT i_bias $&r"
let r = abs(@m.xdut.xmb1.m{{ nmos }}[id])*1e6
echo "RESULT i_mb1 $&r"
let r = abs(@m.xdut.xms3.m{{ nmos }}[id])*1e6
echo "RESULT i_ms3 $&r"
echo "RESULT done 1"
.endc
.end
