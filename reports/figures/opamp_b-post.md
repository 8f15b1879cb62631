# opamp_b: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git 1712f1d72b0d (dirty tree); spec 49e5a43d11ef7f4b; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0143 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 65.6 | 65.6 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 64.6 | 64.6 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 65.2 | 65.2 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 136.8 | 122.0 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 124.5 | 110.2 | 100 | 100 | PASS |
| tt_27C_1p80V | gbw | MHz | 125.3 | 111.9 | 100 | 100 | PASS |
| ff_m40C_1p98V | pm | deg | 64.4 | 59.0 | 60 | 60 | FAIL |
| ss_125C_1p62V | pm | deg | 58.0 | 53.0 | 60 | 60 | FAIL |
| tt_27C_1p80V | pm | deg | 62.6 | 57.3 | 60 | 60 | FAIL |
| ff_m40C_1p98V | out_range | V | 1.57 | 1.57 | 1.0 | 1.0 | PASS |
| ss_125C_1p62V | out_range | V | 1.07 | 1.07 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.33 | 1.33 | 1.0 | 1.0 | PASS |
| ff_m40C_1p98V | slew | V/us | 74.0 | 62.2 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 89.3 | 76.4 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 79.9 | 67.9 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | 14.2 | 18.1 | 20 | 20 | PASS |
| ss_125C_1p62V | settle | ns | 14.9 | 18.4 | 20 | 20 | PASS |
| tt_27C_1p80V | settle | ns | 14.7 | 18.4 | 20 | 20 | PASS |
| tt_27C_1p80V | offset_sigma | mV | 1.77 | 1.8 | 2 | 2 | PASS |
| ff_m40C_1p98V | i_amp | uA | 380.5 | 380.6 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 465.5 | 465.3 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 414.2 | 414.2 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0143 | 0.0143 | 0.015 | 0.015 | PASS |
| ss_125C_1p62V | area | mm2 | 0.0143 | 0.0143 | 0.015 | 0.015 | PASS |
| tt_27C_1p80V | area | mm2 | 0.0143 | 0.0143 | 0.015 | 0.015 | PASS |
