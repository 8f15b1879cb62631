# opamp_a: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git 330ddeee475e (dirty tree); spec ffe1c88ba216d7ba; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0116 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 66.7 | 66.7 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 65.2 | 65.2 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 66.4 | 66.4 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 128.7 | 118.7 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 107.0 | 98.2 | 100 | 100 | FAIL |
| tt_27C_1p80V | gbw | MHz | 114.7 | 105.7 | 100 | 100 | PASS |
| ff_m40C_1p98V | pm | deg | 68.4 | 61.9 | 60 | 60 | PASS |
| ss_125C_1p62V | pm | deg | 62.7 | 56.7 | 60 | 60 | FAIL |
| tt_27C_1p80V | pm | deg | 66.2 | 60.0 | 60 | 60 | PASS |
| ff_m40C_1p98V | out_range | V | 1.52 | 1.52 | 1.0 | 1.0 | PASS |
| ss_125C_1p62V | out_range | V | 1.03 | 1.03 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.29 | 1.29 | 1.0 | 1.0 | PASS |
| ff_m40C_1p98V | slew | V/us | 85.2 | 65.5 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 96.0 | 79.4 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 89.2 | 71.3 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | 12.9 | 14.2 | 20 | 20 | PASS |
| ss_125C_1p62V | settle | ns | 15.0 | 18.9 | 20 | 20 | PASS |
| tt_27C_1p80V | settle | ns | 13.8 | 17.4 | 20 | 20 | PASS |
| tt_27C_1p80V | offset_sigma | mV | 1.63 | 1.91 | 2 | 2 | PASS |
| ff_m40C_1p98V | i_amp | uA | 367.8 | 368.1 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 439.8 | 439.5 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 394.3 | 394.3 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0116 | 0.0116 | 0.015 | 0.015 | PASS |
| ss_125C_1p62V | area | mm2 | 0.0116 | 0.0116 | 0.015 | 0.015 | PASS |
| tt_27C_1p80V | area | mm2 | 0.0116 | 0.0116 | 0.015 | 0.015 | PASS |
