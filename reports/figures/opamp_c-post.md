# opamp_c: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git 330ddeee475e (dirty tree); spec ffe1c88ba216d7ba; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0141 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 69.4 | 69.4 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 67.6 | 67.6 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 69.0 | 69.0 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 232.0 | 195.0 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 192.0 | 164.3 | 100 | 100 | PASS |
| tt_27C_1p80V | gbw | MHz | 214.0 | 180.6 | 100 | 100 | PASS |
| ff_m40C_1p98V | pm | deg | 2.56 | 2.88 | 60 | 60 | FAIL |
| ss_125C_1p62V | pm | deg | -9.4 | -6.89 | 60 | 60 | FAIL |
| tt_27C_1p80V | pm | deg | -8.7 | -3.8 | 60 | 60 | FAIL |
| ff_m40C_1p98V | out_range | V | 1.52 | — | 1.0 | 1.0 | FAIL (deck failed: timeout after 300 s) |
| ss_125C_1p62V | out_range | V | 1.03 | 1.03 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.29 | — | 1.0 | 1.0 | FAIL (deck failed: timeout after 300 s) |
| ff_m40C_1p98V | slew | V/us | 96.6 | 84.5 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 104.0 | 94.8 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 89.8 | 88.8 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | — | — | 20 | 20 | FAIL (measurement settle missing) |
| ss_125C_1p62V | settle | ns | — | — | 20 | 20 | FAIL (measurement settle missing) |
| tt_27C_1p80V | settle | ns | — | — | 20 | 20 | FAIL (measurement settle missing) |
| tt_27C_1p80V | offset_sigma | mV | 1.58 | 1.79 | 2 | 2 | PASS |
| ff_m40C_1p98V | i_amp | uA | 380.7 | 380.9 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 454.8 | 454.4 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 407.9 | 407.9 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0141 | 0.0141 | 0.015 | 0.015 | PASS |
| ss_125C_1p62V | area | mm2 | 0.0141 | 0.0141 | 0.015 | 0.015 | PASS |
| tt_27C_1p80V | area | mm2 | 0.0141 | 0.0141 | 0.015 | 0.015 | PASS |
