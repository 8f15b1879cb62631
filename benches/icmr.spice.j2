{#- Input common-mode range: the unity-gain follower with 2 pF, DC sweep of the input 0 .. VDD in 5 mV steps.
    A point is in range when |out - in| < {{ (icmr_err*1000)|n }} mV and the input pair M1, M2 and the tail M3 are
    saturated (|Vds| > |Vdsat| from the model). The margin
        m = min({{ icmr_err|n }} - |out - in|, |Vds1| - |Vdsat1|, |Vds2| - |Vdsat2|, |Vds3| - |Vdsat3|)   [V]
    is > 0 in range; icmr_lo/hi are its zero crossings below and above vcm = {{ vcm|n }} V (the span containing
    vcm). A missing crossing (range reaching the sweep end, or vcm itself outside) prints no value. -#}
* icmr {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vin inp 0 {{ vcm|n }}
xdut inp out out vdd vss {{ subckt }}
cl out 0 {{ cl|n }}
{% set p = "m" ~ pmos %}
.save v(inp) v(out) v(vdd) v(xdut.tail) v(xdut.n4) v(xdut.n5)
.save @m.xdut.xm1.{{ p }}[vdsat] @m.xdut.xm2.{{ p }}[vdsat] @m.xdut.xm3.{{ p }}[vdsat]
.control
dc vin 0 {{ vdd|n }} 5m
let e = {{ icmr_err|n }} - abs(v(out) - v(inp))
let s1 = abs(v(xdut.tail) - v(xdut.n4)) - abs(@m.xdut.xm1.{{ p }}[vdsat])
let s2 = abs(v(xdut.tail) - v(xdut.n5)) - abs(@m.xdut.xm2.{{ p }}[vdsat])
let s3 = abs(v(vdd) - v(xdut.tail)) - abs(@m.xdut.xm3.{{ p }}[vdsat])
* elementwise min(a, b) = (a + b - |a - b|)/2
let ma = (e + s1 - abs(e - s1))/2
let mb = (s2 + s3 - abs(s2 - s3))/2
let marg = (ma + mb - abs(ma - mb))/2
let mvcm = 1e99
meas dc mvcm find marg at={{ vcm|n }}
echo "RESULT margin_at_vcm $&mvcm"
let lo = 1e99
let hi = 1e99
meas dc lo when marg=0 rise=last from=0 to={{ vcm|n }}
meas dc hi when marg=0 fall=1 from={{ vcm|n }} to={{ vdd|n }}
if mvcm > 0
if lo < 1e98
echo "RESULT icmr_lo $&lo"
end
if hi < 1e98
echo "RESULT icmr_hi $&hi"
end
end
* which condition ends the range (for the report): each margin at the two ends
{% for v in ["e", "s1", "s2", "s3"] %}
if lo < 1e98
let r = 1e99
meas dc r find {{ v }} at=$&lo
echo "RESULT at_lo_{{ v }} $&r"
end
if hi < 1e98
let r = 1e99
meas dc r find {{ v }} at=$&hi
echo "RESULT at_hi_{{ v }} $&r"
end
{% endfor %}
echo "RESULT done 1"
.endc
.end
