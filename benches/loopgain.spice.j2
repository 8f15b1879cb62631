{#- Loop gain of the unity-gain buffer by Tian's method (Tian et al., IEEE TCAS-I 48(9), 2001): the loop
    stays closed and biased; a 0 V probe source vi (driver side x = op-amp output, load side fb = inn)
    and a shunt current source ii into x are each given ac 1 in turn. With V = v(x), I = i(vi):
        T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2))
    exact for a bilateral loop (checked against a unilateral break on a behavioural amplifier).
    PM is read at the first 0 dB crossing; the deck also prints the last crossing (ugf_last, pm_last) and
    the number of 0 dB crossings up to 10 GHz (n_cross): fullrate/benches.py fails the PM row when
    n_cross > 1, since a loop that hovers about 0 dB has no single phase margin. -#}
* loopgain (Tian's method) {{ label }}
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
ac dec 40 1 10g
let v1 = v(x)
let i1 = i(vi)
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 1 10g
let t = -1/(1 - 1/(2*(ac1.i1*v(x) - ac1.v1*i(vi)) + ac1.v1 + i(vi)))
let tdb = db(t)
let tph = 180/pi*cph(t)
* sentinels: a failed meas leaves 1e99 and its RESULT line is not printed
let a0 = 1e99
let ugf = 1e99
let phu = 1e99
let gmv = 1e99
let phmin = 1e99
meas ac a0 find tdb at=1
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac gmv find tdb when tph=-180 cross=1
meas ac phmin min tph
let ugl = 1e99
let phl = 1e99
meas ac ugl when tdb=0 cross=last
meas ac phl find tph when tdb=0 cross=last
* every 0 dB crossing of the sampled magnitude
let ncross = 0
let npts = length(tdb)
let k = 1
while k < npts
let ta = tdb[k-1]
let tb = tdb[k]
if ta > 0
if tb <= 0
let ncross = ncross + 1
end
else
if tb > 0
let ncross = ncross + 1
end
end
let k = k + 1
end
echo "RESULT n_cross $&ncross"
if ugl < 1e98
let r = ugl/1e6
echo "RESULT ugf_last $&r"
end
if phl < 1e98
let r = 180 + phl
echo "RESULT pm_last $&r"
end
if a0 < 1e98
echo "RESULT dc_gain $&a0"
end
if ugf < 1e98
let r = ugf/1e6
echo "RESULT gbw $&r"
end
if phu < 1e98
let r = 180 + phu
echo "RESULT pm $&r"
end
if gmv < 1e98
let r = -gmv
echo "RESULT gain_margin $&r"
end
* no -180 crossing up to 10 GHz: the gain margin is unbounded in this range (Python reads phase_min)
if phmin < 1e98
echo "RESULT phase_min $&phmin"
end
echo "RESULT done 1"
.endc
.end
