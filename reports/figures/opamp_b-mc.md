# opamp_b: Monte Carlo over the table

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

64 samples per corner, seeds 20261217 .. 20261280 (`setseed` + `mc_source`); mismatch from the kit's `_mm` section of each corner's process; global process from the kit's `mc` section at tt/27 C/1.8 V (shown, not judged: the 45 corners bound it). Benches: benches/mc_loopgain.spice.j2, benches/mc_step.spice.j2 (the loopgain, step and offset benches with a loop over samples). A row passes when mean - 3 sigma (min rows) or mean + 3 sigma (max rows) meets the limit; the offset row when the upper end of the 95 % chi-square interval of its sigma does. Run time 153 s.

Mismatch: 30/30 rows pass.

| corner | section | why | figure | unit | mean | sigma | worst sample | 3-sigma value | limit | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1p80V | mm | tt | dc_gain | dB | 65.11 | 0.02856 | 65.04 | 65.03 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | gbw | MHz | 138.9 | 5.14 | 124.9 | 123.5 | >= 100 | PASS |
| tt_27C_1p80V | mm | tt | pm | deg | 70.98 | 0.6192 | 69.4 | 69.13 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | slew | V/us | 79.1 | 2.248 | 74.57 | 72.36 | >= 50 | PASS |
| tt_27C_1p80V | mm | tt | settle | ns | 13.84 | 0.4144 | 14.77 | 15.08 | <= 20 | PASS |
| tt_27C_1p80V | mm | tt | offset_sigma | mV | -0.4176 | 1.547 (1.318 .. 1.874) | 5.194 | sigma hi95 1.874 | <= 2 | PASS |
| tt_27C_1p80V | mc | tt | dc_gain | dB | 65.12 | 0.03524 | 65.01 | 65.01 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | gbw | MHz | 139.6 | 1.011 | 137.1 | 136.5 | >= 100 | (PASS) |
| tt_27C_1p80V | mc | tt | pm | deg | 71.06 | 0.1997 | 70.66 | 70.46 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | slew | V/us | 79.27 | 0.4932 | 78.28 | 77.79 | >= 50 | (PASS) |
| tt_27C_1p80V | mc | tt | settle | ns | 13.85 | 0.08734 | 14.06 | 14.11 | <= 20 | (PASS) |
| tt_27C_1p80V | mc | tt | offset_sigma | mV | -0.3099 | 0.5327 (0.4537 .. 0.6452) | 1.445 | sigma hi95 0.6452 | <= 2 | (PASS) |
| fs_125C_1p62V | mm | worst dc_gain | dc_gain | dB | 61.36 | 0.0675 | 61.21 | 61.16 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | gbw | MHz | 149.7 | 5.524 | 134.4 | 133.1 | >= 100 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | pm | deg | 67.56 | 0.7639 | 65.36 | 65.26 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | slew | V/us | 92.95 | 2.181 | 88.59 | 86.41 | >= 50 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | settle | ns | 15.88 | 0.286 | 16.45 | 16.74 | <= 20 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | offset_sigma | mV | -0.9069 | 1.533 (1.306 .. 1.857) | 5.636 | sigma hi95 1.857 | <= 2 | PASS |
| sf_27C_1p62V | mm | worst gbw | dc_gain | dB | 64.78 | 0.03963 | 64.69 | 64.66 | >= 60 | PASS |
| sf_27C_1p62V | mm | worst gbw | gbw | MHz | 121.3 | 4.495 | 109.1 | 107.8 | >= 100 | PASS |
| sf_27C_1p62V | mm | worst gbw | pm | deg | 71.64 | 0.782 | 69.76 | 69.29 | >= 60 | PASS |
| sf_27C_1p62V | mm | worst gbw | slew | V/us | 69.33 | 2.122 | 65.13 | 62.97 | >= 50 | PASS |
| sf_27C_1p62V | mm | worst gbw | settle | ns | 15.3 | 0.5808 | 16.49 | 17.04 | <= 20 | PASS |
| sf_27C_1p62V | mm | worst gbw | offset_sigma | mV | -0.5105 | 1.585 (1.35 .. 1.92) | 5.401 | sigma hi95 1.92 | <= 2 | PASS |
| ss_125C_1p62V | mm | worst pm | dc_gain | dB | 64.53 | 0.01084 | 64.51 | 64.5 | >= 60 | PASS |
| ss_125C_1p62V | mm | worst pm | gbw | MHz | 137.8 | 4.949 | 124 | 122.9 | >= 100 | PASS |
| ss_125C_1p62V | mm | worst pm | pm | deg | 67.34 | 0.5619 | 65.7 | 65.66 | >= 60 | PASS |
| ss_125C_1p62V | mm | worst pm | slew | V/us | 84 | 2.158 | 79.62 | 77.53 | >= 50 | PASS |
| ss_125C_1p62V | mm | worst pm | settle | ns | 14.94 | 0.7038 | 16.75 | 17.05 | <= 20 | PASS |
| ss_125C_1p62V | mm | worst pm | offset_sigma | mV | -0.6163 | 1.533 (1.306 .. 1.856) | 5.363 | sigma hi95 1.856 | <= 2 | PASS |
| sf_m40C_1p62V | mm | worst slew/settle | dc_gain | dB | 64.67 | 0.06488 | 64.52 | 64.47 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst slew/settle | gbw | MHz | 121.3 | 5.751 | 106.2 | 104 | >= 100 | PASS |
| sf_m40C_1p62V | mm | worst slew/settle | pm | deg | 73.61 | 1.138 | 71.08 | 70.2 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst slew/settle | slew | V/us | 58.53 | 2.164 | 54.38 | 52.04 | >= 50 | PASS |
| sf_m40C_1p62V | mm | worst slew/settle | settle | ns | 17.11 | 0.5711 | 18.52 | 18.82 | <= 20 | PASS |
| sf_m40C_1p62V | mm | worst slew/settle | offset_sigma | mV | -0.2097 | 1.61 (1.372 .. 1.95) | 5.168 | sigma hi95 1.95 | <= 2 | PASS |
