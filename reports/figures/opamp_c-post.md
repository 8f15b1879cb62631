# opamp_c: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git 377e2d33143d (dirty tree); spec 1ce2b293aee0431f; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0137 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 69.6 | 69.6 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 67.9 | 67.9 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 69.2 | 69.2 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 140.9 | 136.7 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 117.7 | 113.0 | 100 | 100 | PASS |
| tt_27C_1p80V | gbw | MHz | 125.9 | 121.6 | 100 | 100 | PASS |
| ff_m40C_1p98V | pm | deg | 73.1 | 67.1 | 60 | 60 | PASS |
| ss_125C_1p62V | pm | deg | 67.2 | 61.1 | 60 | 60 | PASS |
| tt_27C_1p80V | pm | deg | 70.6 | 64.8 | 60 | 60 | PASS |
| ff_m40C_1p98V | out_range | V | 1.56 | — | 1.0 | 1.0 | FAIL (deck failed: timeout after 1200 s) |
| ss_125C_1p62V | out_range | V | 1.08 | 1.08 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.33 | 1.33 | 1.0 | 1.0 | PASS |
| ff_m40C_1p98V | slew | V/us | 91.2 | 78.4 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 102.2 | 89.3 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 95.7 | 83.0 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | 15.4 | 22.4 | 20 | 20 | FAIL |
| ss_125C_1p62V | settle | ns | 17.0 | 25.5 | 20 | 20 | FAIL |
| tt_27C_1p80V | settle | ns | 16.0 | 23.7 | 20 | 20 | FAIL |
| tt_27C_1p80V | offset_sigma | mV | 1.6 | 1.98 | 2 | 2 | PASS |
| ff_m40C_1p98V | i_amp | uA | 386.9 | 387.2 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 460.9 | 460.6 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 414.1 | 414.1 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0137 | 0.0137 | 0.015 | 0.015 | PASS |
| ss_125C_1p62V | area | mm2 | 0.0137 | 0.0137 | 0.015 | 0.015 | PASS |
| tt_27C_1p80V | area | mm2 | 0.0137 | 0.0137 | 0.015 | 0.015 | PASS |
