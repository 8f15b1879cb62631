# opamp_c: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git 1712f1d72b0d (dirty tree); spec 49e5a43d11ef7f4b; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0135 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 69.7 | 69.7 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 66.5 | 66.5 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 68.9 | 68.9 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 126.4 | 125.6 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 111.0 | 109.9 | 100 | 100 | PASS |
| tt_27C_1p80V | gbw | MHz | 117.7 | 116.8 | 100 | 100 | PASS |
| ff_m40C_1p98V | pm | deg | 70.1 | 60.1 | 60 | 60 | PASS |
| ss_125C_1p62V | pm | deg | 67.3 | 57.0 | 60 | 60 | FAIL |
| tt_27C_1p80V | pm | deg | 69.1 | 59.1 | 60 | 60 | FAIL |
| ff_m40C_1p98V | out_range | V | 1.51 | 1.51 | 1.0 | 1.0 | PASS |
| ss_125C_1p62V | out_range | V | 1.02 | 1.02 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.27 | 1.27 | 1.0 | 1.0 | PASS |
| ff_m40C_1p98V | slew | V/us | 95.4 | 82.5 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 107.8 | 94.3 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 100.1 | 87.2 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | 15.7 | 22.2 | 20 | 20 | FAIL |
| ss_125C_1p62V | settle | ns | 17.2 | 24.8 | 20 | 20 | FAIL |
| tt_27C_1p80V | settle | ns | 16.4 | 23.3 | 20 | 20 | FAIL |
| tt_27C_1p80V | offset_sigma | mV | 1.58 | 2.22 | 2 | 2 | FAIL |
| ff_m40C_1p98V | i_amp | uA | 379.9 | 380.2 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 453.6 | 453.3 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 407.1 | 407.1 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0135 | 0.0135 | 0.015 | 0.015 | PASS |
| ss_125C_1p62V | area | mm2 | 0.0135 | 0.0135 | 0.015 | 0.015 | PASS |
| tt_27C_1p80V | area | mm2 | 0.0135 | 0.0135 | 0.015 | 0.015 | PASS |
