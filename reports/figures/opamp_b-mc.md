# opamp_b: Monte Carlo over the table

> provenance: git 1712f1d72b0d (dirty tree); spec 49e5a43d11ef7f4b; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

64 samples per corner, seeds 20261217 .. 20261280 (`setseed` + `mc_source`); mismatch from the kit's `_mm` section of each corner's process; global process from the kit's `mc` section at tt/27 C/1.8 V (shown, not judged: the 45 corners bound it). Benches: benches/mc_loopgain.spice.j2, benches/mc_step.spice.j2 (the loopgain, step and offset benches with a loop over samples). A row passes when mean - 3 sigma (min rows) or mean + 3 sigma (max rows) meets the limit; the offset row when the upper end of the 95 % chi-square interval of its sigma does. Run time 353 s.

Mismatch: 15/24 rows pass.

| corner | section | why | figure | unit | mean | sigma | worst sample | 3-sigma value | limit | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1p80V | mm | tt | dc_gain | dB | 65.24 | 0.02164 | 65.19 | 65.18 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | gbw | MHz | 125.1 | 4.441 | 112.8 | 111.8 | >= 100 | PASS |
| tt_27C_1p80V | mm | tt | pm | deg | 62.58 | 0.5844 | 61.18 | 60.82 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | slew | V/us | 79.91 | 3.356 | 72.82 | 69.84 | >= 50 | PASS |
| tt_27C_1p80V | mm | tt | settle | ns | 14.65 | 0.4869 | 15.66 | 16.11 | <= 20 | PASS |
| tt_27C_1p80V | mm | tt | offset_sigma | mV | -0.3002 | 1.939 (1.652 .. 2.349) | 6.235 | sigma hi95 2.349 | <= 2 | FAIL |
| tt_27C_1p80V | mc | tt | dc_gain | dB | 65.24 | 0.03129 | 65.17 | 65.15 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | gbw | MHz | 125.2 | 0.9186 | 123.3 | 122.4 | >= 100 | (PASS) |
| tt_27C_1p80V | mc | tt | pm | deg | 62.58 | 0.214 | 62.12 | 61.94 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | slew | V/us | 79.83 | 0.6761 | 78.43 | 77.8 | >= 50 | (PASS) |
| tt_27C_1p80V | mc | tt | settle | ns | 14.68 | 0.09625 | 14.93 | 14.97 | <= 20 | (PASS) |
| tt_27C_1p80V | mc | tt | offset_sigma | mV | -0.1518 | 0.6235 (0.5311 .. 0.7552) | 1.485 | sigma hi95 0.7552 | <= 2 | (PASS) |
| fs_125C_1p62V | mm | worst dc_gain | dc_gain | dB | 60.99 | 0.1198 | 60.7 | 60.63 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | gbw | MHz | 128.3 | 3.883 | 117.7 | 116.6 | >= 100 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | pm | deg | 59.29 | 0.5551 | 57.91 | 57.62 | >= 60 | FAIL |
| fs_125C_1p62V | mm | worst dc_gain | slew | V/us | 101.1 | 3.263 | 94.35 | 91.27 | >= 50 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | settle | ns | 14.64 | 0.7335 | 17.07 | 16.84 | <= 20 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | offset_sigma | mV | -0.7214 | 1.926 (1.64 .. 2.332) | 6.576 | sigma hi95 2.332 | <= 2 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | dc_gain | dB | 64.74 | 0.08296 | 64.55 | 64.49 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | gbw | MHz | 105.9 | 5.422 | 91.93 | 89.59 | >= 100 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | pm | deg | 66.71 | 0.9113 | 64.43 | 63.97 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | slew | V/us | 54.4 | 3.144 | 47.73 | 44.97 | >= 50 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | settle | ns | 19.36 | 0.7912 | 21.2 | 21.73 | <= 20 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | offset_sigma | mV | -0.06483 | 2.031 (1.73 .. 2.46) | 6.263 | sigma hi95 2.46 | <= 2 | FAIL |
| ss_125C_1p62V | mm | worst pm | dc_gain | dB | 64.6 | 0.02999 | 64.52 | 64.51 | >= 60 | PASS |
| ss_125C_1p62V | mm | worst pm | gbw | MHz | 124.4 | 4.177 | 113.2 | 111.9 | >= 100 | PASS |
| ss_125C_1p62V | mm | worst pm | pm | deg | 57.99 | 0.6009 | 56.67 | 56.19 | >= 60 | FAIL |
| ss_125C_1p62V | mm | worst pm | slew | V/us | 89.38 | 3.349 | 82.28 | 79.33 | >= 50 | PASS |
| ss_125C_1p62V | mm | worst pm | settle | ns | 14.89 | 0.4544 | 15.92 | 16.25 | <= 20 | PASS |
| ss_125C_1p62V | mm | worst pm | offset_sigma | mV | -0.4904 | 1.904 (1.622 .. 2.306) | 6.347 | sigma hi95 2.306 | <= 2 | FAIL |
