# opamp_b: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git c66cfff6878f (dirty tree); spec ba91b1a5f89c8009; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0176 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 66.3 | 66.3 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 64.8 | 64.8 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 66.0 | 66.0 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 118.3 | 107.2 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 108.1 | 97.1 | 100 | 100 | FAIL |
| tt_27C_1p80V | gbw | MHz | 108.4 | 98.4 | 100 | 100 | FAIL |
| ff_m40C_1p98V | pm | deg | 73.4 | 66.2 | 60 | 60 | PASS |
| ss_125C_1p62V | pm | deg | 68.9 | 60.9 | 60 | 60 | PASS |
| tt_27C_1p80V | pm | deg | 71.7 | 64.3 | 60 | 60 | PASS |
| ff_m40C_1p98V | out_range | V | 1.53 | 1.53 | 1.0 | 1.0 | PASS |
| ss_125C_1p62V | out_range | V | 1.03 | 1.04 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.29 | 1.29 | 1.0 | 1.0 | PASS |
| ff_m40C_1p98V | slew | V/us | 79.1 | 56.6 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 95.6 | 72.5 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 85.0 | 62.3 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | 13.2 | 18.2 | 20 | 20 | PASS |
| ss_125C_1p62V | settle | ns | 14.4 | 18.7 | 20 | 20 | PASS |
| tt_27C_1p80V | settle | ns | 13.8 | 18.3 | 20 | 20 | PASS |
| tt_27C_1p80V | offset_sigma | mV | 1.93 | 2.31 | 2 | 2 | FAIL |
| ff_m40C_1p98V | i_amp | uA | 413.2 | 413.4 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 491.5 | 491.1 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 441.7 | 441.7 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0176 | 0.0176 | 0.015 | 0.015 | FAIL |
| ss_125C_1p62V | area | mm2 | 0.0176 | 0.0176 | 0.015 | 0.015 | FAIL |
| tt_27C_1p80V | area | mm2 | 0.0176 | 0.0176 | 0.015 | 0.015 | FAIL |
