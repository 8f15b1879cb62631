# opamp_c: pre-layout against post-layout (extracted R and C), short-form corners

> provenance: git c66cfff6878f (dirty tree); spec ba91b1a5f89c8009; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Area is the layout's bounding box: 0.0191 mm2.

| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain | dB | 69.2 | 69.2 | 60 | 60 | PASS |
| ss_125C_1p62V | dc_gain | dB | 67.4 | 67.4 | 60 | 60 | PASS |
| tt_27C_1p80V | dc_gain | dB | 68.8 | 68.8 | 60 | 60 | PASS |
| ff_m40C_1p98V | gbw | MHz | 239.1 | 198.3 | 100 | 100 | PASS |
| ss_125C_1p62V | gbw | MHz | 201.7 | 167.8 | 100 | 100 | PASS |
| tt_27C_1p80V | gbw | MHz | 220.8 | 182.4 | 100 | 100 | PASS |
| ff_m40C_1p98V | pm | deg | 0.579 | -1.69 | 60 | 60 | FAIL |
| ss_125C_1p62V | pm | deg | -13.6 | -13.3 | 60 | 60 | FAIL |
| tt_27C_1p80V | pm | deg | -7.4 | -6.92 | 60 | 60 | FAIL |
| ff_m40C_1p98V | out_range | V | 1.53 | — | 1.0 | 1.0 | FAIL (deck failed: timeout after 300 s) |
| ss_125C_1p62V | out_range | V | 1.03 | 1.03 | 1.0 | 1.0 | PASS |
| tt_27C_1p80V | out_range | V | 1.29 | — | 1.0 | 1.0 | FAIL (deck failed: timeout after 300 s) |
| ff_m40C_1p98V | slew | V/us | 74.9 | 96.1 | 50 | 50 | PASS |
| ss_125C_1p62V | slew | V/us | 92.5 | — | 50 | 50 | FAIL (measurement slew missing) |
| tt_27C_1p80V | slew | V/us | 75.7 | 100.8 | 50 | 50 | PASS |
| ff_m40C_1p98V | settle | ns | — | — | 20 | 20 | FAIL (measurement settle missing) |
| ss_125C_1p62V | settle | ns | — | 430.8 | 20 | 20 | FAIL |
| tt_27C_1p80V | settle | ns | 465.1 | — | 20 | 20 | FAIL (measurement settle missing) |
| tt_27C_1p80V | offset_sigma | mV | 1.74 | 2.01 | 2 | 2 | FAIL |
| ff_m40C_1p98V | i_amp | uA | 414.7 | 415.0 | 600 | 600 | PASS |
| ss_125C_1p62V | i_amp | uA | 493.6 | 493.2 | 600 | 600 | PASS |
| tt_27C_1p80V | i_amp | uA | 443.2 | 443.2 | 600 | 600 | PASS |
| ff_m40C_1p98V | area | mm2 | 0.0191 | 0.0191 | 0.015 | 0.015 | FAIL |
| ss_125C_1p62V | area | mm2 | 0.0191 | 0.0191 | 0.015 | 0.015 | FAIL |
| tt_27C_1p80V | area | mm2 | 0.0191 | 0.0191 | 0.015 | 0.015 | FAIL |
