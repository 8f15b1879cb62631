{#- Flip-around front end: th_flip + the chosen op-amp in its loop (inp = vref, inn = x, out = out).
    The two cells' netlists are inlined so that netgen reads one hierarchical file. -#}
* frontend_flip: th_flip + {{ opamp }} (inp = vref, inn = x). Only kit devices.
{{ th_text }}
{{ opamp_text }}
.subckt frontend_flip vin out vref clk clke clkb vdd vss
Xth vin x out clk clke clkb vdd vss th_flip
Xop vref x out vdd vss {{ opamp }}
.ends frontend_flip
