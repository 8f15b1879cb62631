{#- Flip-around front end: th_flip + the chosen op-amp in its loop (inp = vref, inn = inn, out = opo; the load pin out is
    reached through th_flip's gate S7 in hold).
    The two cells' netlists are inlined so that netgen reads one hierarchical file. -#}
* frontend_flip: th_flip + {{ opamp }} (inp = vref, inn = inn, out = opo). Only kit devices.
{{ th_text }}
{{ opamp_text }}
.subckt frontend_flip vin out vref clk clke clkb vdd vss
Xth vin inn opo out vref clk clke clkb vdd vss th_flip
Xop vref inn opo vdd vss {{ opamp }}
.ends frontend_flip
