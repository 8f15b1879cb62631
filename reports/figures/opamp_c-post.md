# opamp_c: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0147 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 68.7 | 68.7 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 67.1 | 67.1 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 68.1 | 68.1 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 152.0 | 148.7 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 117.6 | 113.0 | 100 | 100 | PASS |
| tt_27C_1p80V | gbw | MHz | 130.8 | 126.7 | 100 | 100 | PASS |
| ff_m40C_1p98V | pm | deg | 76.6 | 71.0 | 60 | 60 | PASS |
| ss_125C_1p62V | pm | deg | 71.4 | 65.5 | 60 | 60 | PASS |
| tt_27C_1p80V | pm | deg | 74.6 | 69.0 | 60 | 60 | PASS |
| ff_m40C_1p98V | out_range | V | 1.54 | 1.54 | 1.0 | 1.0 | PASS |
| ss_125C_1p62V | out_range | V | 1.07 | 1.07 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.31 | 1.31 | 1.0 | 1.0 | PASS |
| ff_m40C_1p98V | slew | V/us | 107.5 | 95.4 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 109.7 | 96.8 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 108.3 | 95.8 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | 14.6 | 16.5 | 20 | 20 | PASS |
| ss_125C_1p62V | settle | ns | 15.9 | 20.8 | 20 | 20 | FAIL |
| tt_27C_1p80V | settle | ns | 16.2 | 18.4 | 20 | 20 | PASS |
| tt_27C_1p80V | offset_sigma | mV | 2.21 | 1.98 | 2 | 2 | PASS |
| ff_m40C_1p98V | i_amp | uA | 470.1 | 473.7 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 515.7 | 512.7 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 483.9 | 483.9 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0147 | 0.0147 | 0.015 | 0.015 | PASS |
| ss_125C_1p62V | area | mm2 | 0.0147 | 0.0147 | 0.015 | 0.015 | PASS |
| tt_27C_1p80V | area | mm2 | 0.0147 | 0.0147 | 0.015 | 0.015 | PASS |
