{#- Flip-around front end: th_flip + the chosen op-amp in its loop (inp, inn and out = opo switched by th_flip: a
    follower of vin in track, the flip-around loop at vref in hold; the load pin out is reached through S7).
    The two cells' netlists are inlined so that netgen reads one hierarchical file. -#}
* frontend_flip: th_flip + {{ opamp }} (inp, inn, out = opo from th_flip). Only kit devices.
{{ th_text }}
{{ opamp_text }}
.subckt frontend_flip vin out vref clk vdd vss
Xth vin inp inn opo out vref clk vdd vss th_flip
Xop inp inn opo vdd vss {{ opamp }}
.ends frontend_flip
