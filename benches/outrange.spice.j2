{#- Linear output range: open-loop DC transfer with both inputs near vcm = {{ vcm|n }} V. inn is held at vcm,
    inp = vcm + vid; vid is swept finely so that the output crosses its whole range; the open-loop DC gain
    at each output level is A = d v(out) / d vid. The brief's linear output range is the output span over
    which A stays above half its peak: out_lo/out_hi are v(out) where A first rises through and last falls
    through Apk/2; out_range = out_hi - out_lo. Two passes: a coarse sweep (100 uV steps) finds the vid span where
    out crosses 3 % .. 97 % of its own swing; the fine sweep covers that span +- 25 % in {{ fine_points }} steps. 2 pF load (no DC effect). -#}
* outrange {{ label }}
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
dc vid -50m 50m 100u
let va = 1e99
let vb = 1e99
let omin = 1e99
let omax = 1e99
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
let g = deriv(v(out))
let gpk = 1e99
meas dc gpk max g
let half = gpk/2
let xlo = 1e99
let xhi = 1e99
meas dc xlo when g=$&half rise=1
meas dc xhi when g=$&half fall=last
let pk = db(gpk)
echo "RESULT gain_peak_db $&pk"
if xlo < 1e98
if xhi < 1e98
let olo = 1e99
let ohi = 1e99
meas dc olo find v(out) at=$&xlo
meas dc ohi find v(out) at=$&xhi
echo "RESULT out_lo $&olo"
echo "RESULT out_hi $&ohi"
let r = ohi - olo
echo "RESULT out_range $&r"
end
end
end
end
echo "RESULT done 1"
.endc
.end
