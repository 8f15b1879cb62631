{#- Front end: hold path (th_<switch>) + the central op-amp as unity-gain buffer (out fed back to inn).
    Rendered with the two cells' own netlists inlined (th_text, opamp_text) so that netgen reads one
    hierarchical file: frontend_<switch> instantiates th_<switch> and opamp_<topo>, no black boxes. -#}
* frontend_{{ switch }}: th_{{ switch }} + opamp_{{ topo }} unity-gain buffer (inn = out). Only kit devices.
{{ th_text }}
{{ opamp_text }}
.subckt frontend_{{ switch }} vin out clk clkb vdd vss
Xth vin vhold clk clkb vdd vss th_{{ switch }}
Xop vhold out out vdd vss opamp_{{ topo }}
.ends frontend_{{ switch }}
