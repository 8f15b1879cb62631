{#- Beta-multiplier start-up from a slow supply ramp, 0 -> {{ vdd|n }} V in {{ (tramp*1e6)|n }} us, then held to
    {{ (tstop*1e6)|n }} us. Two independent copies in one deck, each a unity-gain buffer at vcm with its own supply:
      xdut  the netlist as given (with the start-up MS1..MS3);
      xoff  the same netlist with the MS3 line removed (made by fullrate/benches.py under build/, subckt
            renamed {{ subckt }}_nosu); MS1/MS2 stay but can no longer inject current.
    The bias current is MB1's drain current. Its design value is the op value of xdut at full VDD (the
    supply sources' DC value; the transient starts from the PWL's 0 V). startup_ok = 1 when xdut's MB1
    current at the end of the ramp is within {{ (startup_tol*100)|n }} % of it. off_started = 1 when xoff
    reaches the same window too (then the start-up device was not needed in this run).
    The op of xoff starts from a nodeset at the zero-current state (vbn = 0, vbp = VDD): i_off_op near 0
    means the zero-current state is a DC solution without MS3. -#}
* startup {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
.include {{ netlist_nosu }}
vdd vdd 0 dc {{ vdd|n }} pwl(0 0 {{ tramp|n }} {{ vdd|n }})
vddo vddo 0 dc {{ vdd|n }} pwl(0 0 {{ tramp|n }} {{ vdd|n }})
vin inp 0 {{ vcm|n }}
xdut inp out out vdd 0 {{ subckt }}
cl out 0 {{ cl|n }}
xoff inp outo outo vddo 0 {{ subckt }}_nosu
clo outo 0 {{ cl|n }}
.nodeset v(xoff.vbn)=0 v(xoff.vbp)={{ vdd|n }}
{% set n = "m" ~ nmos %}
.save v(out) v(outo) i(vdd) i(vddo) v(xdut.vbn) v(xoff.vbn)
.save @m.xdut.xmb1.{{ n }}[id] @m.xoff.xmb1.{{ n }}[id] @m.xdut.xms3.{{ n }}[id] @m.xdut.xms2.{{ n }}[id]
.control
* count bound: the transient stops after this many timepoints (fullrate/sim.py tran_budget)
stop after {{ startup_budget }}
op
let iop = abs(@m.xdut.xmb1.{{ n }}[id])
let r = iop*1e6
echo "RESULT i_bias_op $&r"
let r = abs(@m.xoff.xmb1.{{ n }}[id])*1e6
echo "RESULT i_off_op $&r"
let r = abs(@m.xdut.xms3.{{ n }}[id])*1e6
echo "RESULT i_ms3_op $&r"
* MS2's current is the start-up's standing draw (MS1's current through MS2 once running)
let r = abs(@m.xdut.xms2.{{ n }}[id])*1e6
echo "RESULT i_su_standing_op $&r"
tran 100n {{ tstop|n }} 0 {{ startup_maxstep|si }}
let tran_points = length(time)
echo "RESULT tran_points $&tran_points"
let ib = abs(@m.xdut.xmb1.{{ n }}[id])
let io = abs(@m.xoff.xmb1.{{ n }}[id])
let is3 = abs(@m.xdut.xms3.{{ n }}[id])
let e1 = 1e99
let e2 = 1e99
let e3 = 1e99
meas tran e1 find ib at={{ tstop|n }}
meas tran e2 find io at={{ tstop|n }}
meas tran e3 find is3 at={{ tstop|n }}
let ioop = op1.iop
if e1 < 1e98
let r = e1*1e6
echo "RESULT i_bias_end $&r"
let ok = 0
if abs(e1/ioop - 1) < {{ startup_tol|n }}
let ok = 1
end
echo "RESULT startup_ok $&ok"
* time at which the bias reaches 90 % of its op value
let t90 = 1e99
let lvl = 0.9*ioop
meas tran t90 when ib=$&lvl rise=1
if t90 < 1e98
let r = t90*1e6
echo "RESULT t_start_us $&r"
end
end
if e2 < 1e98
let r = e2*1e6
echo "RESULT i_bias_end_off $&r"
let ok = 0
if abs(e2/ioop - 1) < {{ startup_tol|n }}
let ok = 1
end
echo "RESULT off_started $&ok"
let t90 = 1e99
let lvl = 0.9*ioop
meas tran t90 when io=$&lvl rise=1
if t90 < 1e98
let r = t90*1e6
echo "RESULT t_start_off_us $&r"
end
end
if e3 < 1e98
let r = e3*1e6
echo "RESULT i_ms3_end $&r"
end
echo "RESULT done 1"
.endc
.end
