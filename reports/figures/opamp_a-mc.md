# opamp_a: Monte Carlo over the table

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

64 samples per corner, seeds 20261217 .. 20261280 (`setseed` + `mc_source`); mismatch from the kit's `_mm` section of each corner's process; global process from the kit's `mc` section at tt/27 C/1.8 V (shown, not judged: the 45 corners bound it). Benches: benches/mc_loopgain.spice.j2, benches/mc_step.spice.j2 (the loopgain, step and offset benches with a loop over samples). A row passes when mean - 3 sigma (min rows) or mean + 3 sigma (max rows) meets the limit; the offset row when the upper end of the 95 % chi-square interval of its sigma does. Run time 152 s.

Mismatch: 24/24 rows pass.

| corner | section | why | figure | unit | mean | sigma | worst sample | 3-sigma value | limit | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1p80V | mm | tt | dc_gain | dB | 64.93 | 0.02366 | 64.87 | 64.86 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | gbw | MHz | 146.9 | 6.172 | 132.9 | 128.4 | >= 100 | PASS |
| tt_27C_1p80V | mm | tt | pm | deg | 70.4 | 0.598 | 68.46 | 68.6 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | slew | V/us | 82.2 | 2.494 | 77.38 | 74.71 | >= 50 | PASS |
| tt_27C_1p80V | mm | tt | settle | ns | 13.03 | 0.5837 | 14.5 | 14.78 | <= 20 | PASS |
| tt_27C_1p80V | mm | tt | offset_sigma | mV | -0.4247 | 1.495 (1.274 .. 1.811) | 4.997 | sigma hi95 1.811 | <= 2 | PASS |
| tt_27C_1p80V | mc | tt | dc_gain | dB | 64.93 | 0.03686 | 64.82 | 64.82 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | gbw | MHz | 147.2 | 1.309 | 144.9 | 143.3 | >= 100 | (PASS) |
| tt_27C_1p80V | mc | tt | pm | deg | 70.37 | 0.1878 | 69.88 | 69.81 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | slew | V/us | 82.34 | 0.5492 | 81.2 | 80.69 | >= 50 | (PASS) |
| tt_27C_1p80V | mc | tt | settle | ns | 12.98 | 0.1337 | 13.28 | 13.38 | <= 20 | (PASS) |
| tt_27C_1p80V | mc | tt | offset_sigma | mV | -0.3365 | 0.5711 (0.4864 .. 0.6917) | 1.621 | sigma hi95 0.6917 | <= 2 | (PASS) |
| fs_125C_1p62V | mm | worst dc_gain | dc_gain | dB | 60.32 | 0.07691 | 60.14 | 60.09 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | gbw | MHz | 131 | 3.82 | 121.9 | 119.5 | >= 100 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | pm | deg | 67.73 | 0.3484 | 66.69 | 66.69 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | slew | V/us | 94.76 | 2.281 | 90.44 | 87.92 | >= 50 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | settle | ns | 15.58 | 0.2919 | 16.14 | 16.45 | <= 20 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | offset_sigma | mV | -1.015 | 1.491 (1.27 .. 1.806) | 5.557 | sigma hi95 1.806 | <= 2 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | dc_gain | dB | 64.5 | 0.06161 | 64.37 | 64.32 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | gbw | MHz | 122.6 | 6.226 | 109 | 104 | >= 100 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | pm | deg | 74.09 | 0.5585 | 72.62 | 72.41 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | slew | V/us | 60.17 | 2.34 | 55.57 | 53.15 | >= 50 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | settle | ns | 15.56 | 1.429 | 17.38 | 19.85 | <= 20 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | offset_sigma | mV | -0.2078 | 1.561 (1.33 .. 1.891) | 4.967 | sigma hi95 1.891 | <= 2 | PASS |
| ss_125C_1p62V | mm | worst pm | dc_gain | dB | 64.31 | 0.01149 | 64.29 | 64.28 | >= 60 | PASS |
| ss_125C_1p62V | mm | worst pm | gbw | MHz | 126.2 | 4.098 | 116.6 | 113.9 | >= 100 | PASS |
| ss_125C_1p62V | mm | worst pm | pm | deg | 66.16 | 0.394 | 65.08 | 64.98 | >= 60 | PASS |
| ss_125C_1p62V | mm | worst pm | slew | V/us | 86.36 | 2.31 | 81.9 | 79.43 | >= 50 | PASS |
| ss_125C_1p62V | mm | worst pm | settle | ns | 14.13 | 0.3699 | 14.84 | 15.24 | <= 20 | PASS |
| ss_125C_1p62V | mm | worst pm | offset_sigma | mV | -0.635 | 1.474 (1.255 .. 1.785) | 5.163 | sigma hi95 1.785 | <= 2 | PASS |
