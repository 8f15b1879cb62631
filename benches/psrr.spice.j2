{#- PSRR+ / PSRR- in the closed unity-gain loop, CMRR with the loop broken by an inductor.
    PSRR: the buffer at vcm with 2 pF; three AC runs drive vin, vdd, vss in turn. Closed loop,
    out/vin = A/(1+T) and out/vsupply = Ad/(1+T), so their ratio A/Ad is the input-referred PSRR with
    the loop still closed (no error from the loop gain). psrr_p/n = 20 log10 |A/Ad|, DC at 1 Hz.
    CMRR: a second copy of the buffer closed at DC by 1 MH and opened for AC by 1 F from inn to node cm;
    Adm from vid (inp only), Acm from vcmsrc (inp and, through 1 F, inn together); cmrr = 20 log |Adm/Acm|. -#}
* psrr and cmrr {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 dc {{ vdd|n }} ac 0
vss vss 0 dc 0 ac 0
vin inp 0 dc {{ vcm|n }} ac 1
xdut inp out out vdd vss {{ subckt }}
cl out 0 {{ cl|n }}
* CMRR copy, own supply (dc only)
vdd2 vdd2 0 {{ vdd|n }}
vcmsrc cm 0 dc {{ vcm|n }} ac 0
vid inp2 cm dc 0 ac 1
xcm inp2 fb2 out2 vdd2 0 {{ subckt }}
lb out2 fb2 1e6
cb fb2 cm 1
cl2 out2 0 {{ cl|n }}
.control
ac dec 20 1 1g
let ain = v(out)
let adm = v(out2)
alter vin acmag = 0
alter vid acmag = 0
alter vdd acmag = 1
ac dec 20 1 1g
let pp = db(ac1.ain/v(out))
alter vdd acmag = 0
alter vss acmag = 1
ac dec 20 1 1g
let pn = db(ac1.ain/v(out))
alter vss acmag = 0
alter vcmsrc acmag = 1
ac dec 20 1 1g
let cmr = db(ac1.adm/v(out2))
{% for key, vec in [("psrr_p", "ac2.pp"), ("psrr_n", "ac3.pn"), ("cmrr", "cmr")] %}
let v_{{ key }} = {{ vec }}
{% for tag, f in [("", 1), ("_1k", 1e3), ("_100k", 1e5), ("_1M", 1e6), ("_10M", 1e7)] %}
let m = 1e99
meas ac m find v_{{ key }} at={{ f|n }}
if m < 1e98
echo "RESULT {{ key }}{{ tag }} $&m"
end
{% endfor %}
{% endfor %}
echo "RESULT done 1"
.endc
.end
