{#- Datasheet plot deck (not a table bench): loop gain of the unity-gain buffer with {{ cl|n }} F, Tian's
    method as in benches/loopgain.spice.j2; writes frequency, |T| dB and phase deg to loopgain.txt. -#}
* plot_loopgain {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vin inp 0 {{ vcm|n }}
xdut inp fb x vdd vss {{ subckt }}
cl x 0 {{ cl|n }}
vi x fb dc 0 ac 1
ii 0 x dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 10g
let v1 = v(x)
let i1 = i(vi)
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 1 10g
let t = -1/(1 - 1/(2*(ac1.i1*v(x) - ac1.v1*i(vi)) + ac1.v1 + i(vi)))
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loopgain.txt tdb tph
* the crossing and the phase there, for the PM marker (same measures as the loopgain bench)
let ugf = 1e99
let phu = 1e99
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if ugf < 1e98
echo "RESULT ugf $&ugf"
end
if phu < 1e98
let r = 180 + phu
echo "RESULT pm $&r"
end
echo "RESULT done 1"
.endc
.end
