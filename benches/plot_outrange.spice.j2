{#- Datasheet plot deck: the outrange bench's open-loop DC transfer (inn at {{ vcm|n }} V, inp = inn + vid),
    coarse pass to find the transition, fine pass of {{ fine_points }} steps; writes vid, vout and the gain
    d vout / d vid to outrange.txt. -#}
* plot_outrange {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
.option reltol=1e-6 vntol=1e-9 abstol=1e-14
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vcm inn 0 {{ vcm|n }}
vid inp inn 0
xdut inp inn out vdd vss {{ subckt }}
cl out 0 {{ cl|n }}
.control
set wr_singlescale
set wr_vecnames
dc vid -50m 50m 100u
let omin = 1e99
let omax = 1e99
let va = 1e99
let vb = 1e99
meas dc omin min v(out)
meas dc omax max v(out)
let o1 = omin + 0.03*(omax - omin)
let o2 = omax - 0.03*(omax - omin)
meas dc va when v(out)=$&o1 cross=1
meas dc vb when v(out)=$&o2 cross=1
if va < 1e98
if vb < 1e98
let w = vb - va
let a = va - 0.25*w
let b = vb + 0.25*w
let st = (b - a)/{{ fine_points }}
dc vid $&a $&b $&st
let vout = v(out)
let gain = deriv(v(out))
wrdata outrange.txt vout gain
echo "RESULT done 1"
end
end
.endc
.end
