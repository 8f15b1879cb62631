{#- Plain open-loop AC for the one-off cross-check of the loop-gain bench: the loop is closed at DC by a
    1 MH inductor (the buffer biases itself) and opened for AC by 1 F from inn to ground, so
    A(f) = v(out)/v(inp) with inn at AC ground and the 2 pF load on out. -#}
* openloop (inductor loop break) {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vin inp 0 dc {{ vcm|n }} ac 1
xdut inp fb out vdd vss {{ subckt }}
lb out fb 1e6
cb fb 0 1
cl out 0 {{ cl|n }}
.control
ac dec 40 1 10g
let g = db(v(out))
let ph = 180/pi*cph(v(out))
let a0 = 1e99
let ugf = 1e99
let phu = 1e99
let gmv = 1e99
meas ac a0 find g at=1
meas ac ugf when g=0 fall=1
meas ac phu find ph when g=0 fall=1
meas ac gmv find g when ph=-180 cross=1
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
echo "RESULT done 1"
.endc
.end
