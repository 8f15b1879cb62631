# opamp_b: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0143 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 65.4 | 65.4 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 64.5 | 64.5 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 65.1 | 65.1 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 158.7 | 144.9 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 138.5 | 126.3 | 100 | 100 | PASS |
| tt_27C_1p80V | gbw | MHz | 139.7 | 128.2 | 100 | 100 | PASS |
| ff_m40C_1p98V | pm | deg | 72.3 | 66.8 | 60 | 60 | PASS |
| ss_125C_1p62V | pm | deg | 67.3 | 61.9 | 60 | 60 | PASS |
| tt_27C_1p80V | pm | deg | 71.1 | 65.8 | 60 | 60 | PASS |
| ff_m40C_1p98V | out_range | V | 1.57 | 1.57 | 1.0 | 1.0 | PASS |
| ss_125C_1p62V | out_range | V | 1.1 | 1.1 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.35 | 1.35 | 1.0 | 1.0 | PASS |
| ff_m40C_1p98V | slew | V/us | 77.3 | 66.3 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 84.1 | 73.1 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 79.3 | 68.5 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | 13.0 | 15.2 | 20 | 20 | PASS |
| ss_125C_1p62V | settle | ns | 14.7 | 16.9 | 20 | 20 | PASS |
| tt_27C_1p80V | settle | ns | 13.9 | 16.2 | 20 | 20 | PASS |
| tt_27C_1p80V | offset_sigma | mV | 1.87 | 1.97 | 2 | 2 | PASS |
| ff_m40C_1p98V | i_amp | uA | 433.0 | 433.1 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 492.4 | 492.4 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 454.0 | 454.1 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0143 | 0.0143 | 0.015 | 0.015 | PASS |
| ss_125C_1p62V | area | mm2 | 0.0143 | 0.0143 | 0.015 | 0.015 | PASS |
| tt_27C_1p80V | area | mm2 | 0.0143 | 0.0143 | 0.015 | 0.015 | PASS |
