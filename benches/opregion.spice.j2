* Operating point of {{ cell }} at {{ corner_label }}: region of every transistor, branch currents
* unity-gain follower at vcm = {{ vcm }} V; ideal sources live only in this bench
{{ lib }}
{{ counts }}
.include {{ netlist }}
.temp {{ temp }}
vdd vdd 0 {{ vdd }}
vin inp 0 {{ vcm }}
xdut inp out out vdd 0 {{ cell }}
cl out 0 {{ cl }}
.control
op
echo RESULT i_vdd $&i(vdd)
{% for name, model in devices %}
{% set v = "@m.xdut.x" ~ name|lower ~ ".m" ~ model %}
echo RESULT {{ name }}.id $&{{ v }}[id]
echo RESULT {{ name }}.vgs $&{{ v }}[vgs]
echo RESULT {{ name }}.vds $&{{ v }}[vds]
echo RESULT {{ name }}.vth $&{{ v }}[vth]
echo RESULT {{ name }}.vdsat $&{{ v }}[vdsat]
echo RESULT {{ name }}.gm $&{{ v }}[gm]
echo RESULT {{ name }}.gds $&{{ v }}[gds]
{% endfor %}
echo RESULT done 1
.endc
.end
