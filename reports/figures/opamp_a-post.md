# opamp_a: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0140 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 65.2 | 65.2 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 64.3 | 64.3 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 64.9 | 64.9 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 188.8 | 169.9 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 126.5 | 115.0 | 100 | 100 | PASS |
| tt_27C_1p80V | gbw | MHz | 147.4 | 134.1 | 100 | 100 | PASS |
| ff_m40C_1p98V | pm | deg | 71.1 | 64.0 | 60 | 60 | PASS |
| ss_125C_1p62V | pm | deg | 66.1 | 60.2 | 60 | 60 | PASS |
| tt_27C_1p80V | pm | deg | 70.3 | 63.9 | 60 | 60 | PASS |
| ff_m40C_1p98V | out_range | V | 1.57 | 1.57 | 1.0 | 1.0 | PASS |
| ss_125C_1p62V | out_range | V | 1.1 | 1.1 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.35 | 1.35 | 1.0 | 1.0 | PASS |
| ff_m40C_1p98V | slew | V/us | 81.0 | 68.8 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 86.5 | 74.7 | 50 | 50 | PASS |
| tt_27C_1p80V | slew | V/us | 82.4 | 70.6 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | 11.6 | 14.5 | 20 | 20 | PASS |
| ss_125C_1p62V | settle | ns | 14.1 | 17.0 | 20 | 20 | PASS |
| tt_27C_1p80V | settle | ns | 13.0 | 15.8 | 20 | 20 | PASS |
| tt_27C_1p80V | offset_sigma | mV | 1.81 | 1.54 | 2 | 2 | PASS |
| ff_m40C_1p98V | i_amp | uA | 418.4 | 418.5 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 477.4 | 477.5 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 439.0 | 439.0 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0140 | 0.0140 | 0.015 | 0.015 | PASS |
| ss_125C_1p62V | area | mm2 | 0.0140 | 0.0140 | 0.015 | 0.015 | PASS |
| tt_27C_1p80V | area | mm2 | 0.0140 | 0.0140 | 0.015 | 0.015 | PASS |
