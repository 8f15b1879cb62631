# opamp_a: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git c66cfff6878f (dirty tree); spec ba91b1a5f89c8009; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0167 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 66.3 | 66.3 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 64.8 | 64.8 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 66.0 | 66.0 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 120.6 | 110.0 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 102.7 | 92.9 | 100 | 100 | FAIL |
| tt_27C_1p80V | gbw | MHz | 108.4 | 98.8 | 100 | 100 | FAIL |
| ff_m40C_1p98V | pm | deg | 75.7 | 68.3 | 60 | 60 | PASS |
| ss_125C_1p62V | pm | deg | 70.1 | 62.5 | 60 | 60 | PASS |
| tt_27C_1p80V | pm | deg | 73.3 | 66.0 | 60 | 60 | PASS |
| ff_m40C_1p98V | out_range | V | 1.53 | 1.53 | 1.0 | 1.0 | PASS |
| ss_125C_1p62V | out_range | V | 1.03 | 1.04 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.29 | 1.29 | 1.0 | 1.0 | PASS |
| ff_m40C_1p98V | slew | V/us | 84.0 | 56.8 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 101.0 | 75.4 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 90.7 | 63.1 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | 13.0 | 15.2 | 20 | 20 | PASS |
| ss_125C_1p62V | settle | ns | 12.5 | 14.2 | 20 | 20 | PASS |
| tt_27C_1p80V | settle | ns | 12.3 | 14.8 | 20 | 20 | PASS |
| tt_27C_1p80V | offset_sigma | mV | 1.93 | 2.3 | 2 | 2 | FAIL |
| ff_m40C_1p98V | i_amp | uA | 401.1 | 401.3 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 477.4 | 477.1 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 428.6 | 428.6 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0167 | 0.0167 | 0.015 | 0.015 | FAIL |
| ss_125C_1p62V | area | mm2 | 0.0167 | 0.0167 | 0.015 | 0.015 | FAIL |
| tt_27C_1p80V | area | mm2 | 0.0167 | 0.0167 | 0.015 | 0.015 | FAIL |
