# opamp_c: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git 5056709285c8 (dirty tree); spec 94307f16a721094a; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0148 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 68.5 | 68.5 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 66.5 | 66.5 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 67.9 | 67.9 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 147.7 | 143.4 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 114.4 | 109.0 | 100 | 100 | PASS |
| tt_27C_1p80V | gbw | MHz | 127.3 | 122.5 | 100 | 100 | PASS |
| ff_m40C_1p98V | pm | deg | 75.8 | 68.1 | 60 | 60 | PASS |
| ss_125C_1p62V | pm | deg | 70.4 | 62.4 | 60 | 60 | PASS |
| tt_27C_1p80V | pm | deg | 73.6 | 66.0 | 60 | 60 | PASS |
| ff_m40C_1p98V | out_range | V | 1.54 | 1.54 | 1.0 | 1.0 | PASS |
| ss_125C_1p62V | out_range | V | 1.07 | 1.07 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.31 | 1.31 | 1.0 | 1.0 | PASS |
| ff_m40C_1p98V | slew | V/us | 107.5 | 94.9 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 109.5 | 96.2 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 108.2 | 95.4 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | 14.7 | 17.1 | 20 | 20 | PASS |
| ss_125C_1p62V | settle | ns | 16.1 | 21.9 | 20 | 20 | FAIL |
| tt_27C_1p80V | settle | ns | 16.4 | 19.3 | 20 | 20 | PASS |
| tt_27C_1p80V | offset_sigma | mV | 1.75 | 1.5 | 2 | 2 | PASS |
| ff_m40C_1p98V | i_amp | uA | 470.3 | 473.8 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 516.0 | 513.0 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 484.1 | 484.1 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0148 | 0.0148 | 0.015 | 0.015 | PASS |
| ss_125C_1p62V | area | mm2 | 0.0148 | 0.0148 | 0.015 | 0.015 | PASS |
| tt_27C_1p80V | area | mm2 | 0.0148 | 0.0148 | 0.015 | 0.015 | PASS |
