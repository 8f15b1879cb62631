# opamp_b: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git 377e2d33143d (dirty tree); spec 1ce2b293aee0431f; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0148 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 64.7 | 64.7 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 63.9 | 63.9 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 64.4 | 64.4 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 148.3 | 134.9 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 130.2 | 117.9 | 100 | 100 | PASS |
| tt_27C_1p80V | gbw | MHz | 133.3 | 121.6 | 100 | 100 | PASS |
| ff_m40C_1p98V | pm | deg | 71.5 | 65.7 | 60 | 60 | PASS |
| ss_125C_1p62V | pm | deg | 66.6 | 60.9 | 60 | 60 | PASS |
| tt_27C_1p80V | pm | deg | 70.3 | 64.6 | 60 | 60 | PASS |
| ff_m40C_1p98V | out_range | V | 1.57 | 1.57 | 1.0 | 1.0 | PASS |
| ss_125C_1p62V | out_range | V | 1.1 | 1.1 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.35 | 1.35 | 1.0 | 1.0 | PASS |
| ff_m40C_1p98V | slew | V/us | 76.3 | 65.3 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 83.5 | 72.3 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 78.5 | 67.6 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | 13.5 | 16.0 | 20 | 20 | PASS |
| ss_125C_1p62V | settle | ns | 15.4 | 17.9 | 20 | 20 | PASS |
| tt_27C_1p80V | settle | ns | 14.6 | 17.2 | 20 | 20 | PASS |
| tt_27C_1p80V | offset_sigma | mV | 1.45 | 1.45 | 2 | 2 | PASS |
| ff_m40C_1p98V | i_amp | uA | 430.9 | 431.0 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 491.4 | 491.4 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 452.2 | 452.3 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0148 | 0.0148 | 0.015 | 0.015 | PASS |
| ss_125C_1p62V | area | mm2 | 0.0148 | 0.0148 | 0.015 | 0.015 | PASS |
| tt_27C_1p80V | area | mm2 | 0.0148 | 0.0148 | 0.015 | 0.015 | PASS |
