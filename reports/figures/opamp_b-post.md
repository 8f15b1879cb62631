# opamp_b: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git dc18ed529120 (dirty tree); spec 4c54d35e70177194; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0127 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | -6.02 | 67.8 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | -6.02 | 64.5 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | -6.02 | 66.8 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | — | 103.8 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 228.9 | 136.5 | 100 | 100 | PASS |
| tt_27C_1p80V | gbw | MHz | 215.1 | 105.2 | 100 | 100 | PASS |
| ff_m40C_1p98V | pm | deg | — | 51.1 | 60 | 60 | FAIL |
| ss_125C_1p62V | pm | deg | 477.5 | 15.9 | 60 | 60 | FAIL |
| tt_27C_1p80V | pm | deg | 223.8 | 48.2 | 60 | 60 | FAIL |
| ff_m40C_1p98V | out_range | V | 1.4 | 1.4 | 1.0 | 1.0 | PASS |
| ss_125C_1p62V | out_range | V | 0.868 | 0.868 | 1.0 | 1.0 | FAIL |
| tt_27C_1p80V | out_range | V | 1.15 | 1.15 | 1.0 | 1.0 | PASS |
| ff_m40C_1p98V | slew | V/us | 85.5 | 66.5 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 111.5 | 91.8 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 93.5 | 74.3 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | 15.8 | 19.9 | 20 | 20 | PASS |
| ss_125C_1p62V | settle | ns | 38.6 | 46.6 | 20 | 20 | FAIL |
| tt_27C_1p80V | settle | ns | 15.8 | 19.4 | 20 | 20 | PASS |
| tt_27C_1p80V | offset_sigma | mV | 1.88 | 2.08 | 2 | 2 | FAIL |
| ff_m40C_1p98V | i_amp | uA | 434.1 | 434.3 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 536.1 | 535.9 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 476.5 | 476.5 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0127 | 0.0127 | 0.015 | 0.015 | PASS |
| ss_125C_1p62V | area | mm2 | 0.0127 | 0.0127 | 0.015 | 0.015 | PASS |
| tt_27C_1p80V | area | mm2 | 0.0127 | 0.0127 | 0.015 | 0.015 | PASS |
