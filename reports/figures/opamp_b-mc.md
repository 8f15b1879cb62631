# opamp_b: Monte Carlo over the table

> provenance: git 377e2d33143d (dirty tree); spec 1ce2b293aee0431f; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

64 samples per corner, seeds 20261217 .. 20261280 (`setseed` + `mc_source`); mismatch from the kit's `_mm` section of each corner's process; global process from the kit's `mc` section at tt/27 C/1.8 V (shown, not judged: the 45 corners bound it). Benches: benches/mc_loopgain.spice.j2, benches/mc_step.spice.j2 (the loopgain, step and offset benches with a loop over samples). A row passes when mean - 3 sigma (min rows) or mean + 3 sigma (max rows) meets the limit; the offset row when the upper end of the 95 % chi-square interval of its sigma does. Run time 600 s.

Mismatch: 22/24 rows pass.

| corner | section | why | figure | unit | mean | sigma | worst sample | 3-sigma value | limit | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1p80V | mm | tt | dc_gain | dB | 64.43 | 0.02437 | 64.38 | 64.36 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | gbw | MHz | 132.7 | 3.941 | 121.5 | 120.9 | >= 100 | PASS |
| tt_27C_1p80V | mm | tt | pm | deg | 70.31 | 0.566 | 68.86 | 68.62 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | slew | V/us | 78.33 | 2.235 | 73.87 | 71.62 | >= 50 | PASS |
| tt_27C_1p80V | mm | tt | settle | ns | 14.55 | 0.3749 | 15.27 | 15.68 | <= 20 | PASS |
| tt_27C_1p80V | mm | tt | offset_sigma | mV | -0.4581 | 1.59 (1.354 .. 1.926) | 5.315 | sigma hi95 1.926 | <= 2 | PASS |
| tt_27C_1p80V | mc | tt | dc_gain | dB | 64.44 | 0.03729 | 64.32 | 64.33 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | gbw | MHz | 133.2 | 0.82 | 131.5 | 130.7 | >= 100 | (PASS) |
| tt_27C_1p80V | mc | tt | pm | deg | 70.33 | 0.191 | 69.97 | 69.76 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | slew | V/us | 78.49 | 0.4888 | 77.54 | 77.03 | >= 50 | (PASS) |
| tt_27C_1p80V | mc | tt | settle | ns | 14.55 | 0.08226 | 14.74 | 14.8 | <= 20 | (PASS) |
| tt_27C_1p80V | mc | tt | offset_sigma | mV | -0.3632 | 0.613 (0.5222 .. 0.7424) | 1.718 | sigma hi95 0.7424 | <= 2 | (PASS) |
| fs_125C_1p62V | mm | worst dc_gain | dc_gain | dB | 60.58 | 0.06457 | 60.43 | 60.39 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | gbw | MHz | 134.4 | 3.559 | 124.2 | 123.8 | >= 100 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | pm | deg | 67.92 | 0.3846 | 66.98 | 66.76 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | slew | V/us | 92.39 | 2.135 | 88.13 | 85.99 | >= 50 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | settle | ns | 16.07 | 0.3256 | 16.76 | 17.05 | <= 20 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | offset_sigma | mV | -0.9905 | 1.586 (1.351 .. 1.921) | 5.805 | sigma hi95 1.921 | <= 2 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | dc_gain | dB | 63.99 | 0.0602 | 63.86 | 63.81 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | gbw | MHz | 113.3 | 4.308 | 101.6 | 100.4 | >= 100 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | pm | deg | 72.74 | 0.9986 | 70.46 | 69.74 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | slew | V/us | 57.2 | 2.132 | 53.06 | 50.81 | >= 50 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | settle | ns | 19.32 | 0.53 | 20.4 | 20.91 | <= 20 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | offset_sigma | mV | -0.2318 | 1.659 (1.413 .. 2.009) | 5.283 | sigma hi95 2.009 | <= 2 | FAIL |
| ss_125C_1p62V | mm | worst pm | dc_gain | dB | 63.9 | 0.009489 | 63.88 | 63.88 | >= 60 | PASS |
| ss_125C_1p62V | mm | worst pm | gbw | MHz | 129.7 | 3.668 | 119.1 | 118.7 | >= 100 | PASS |
| ss_125C_1p62V | mm | worst pm | pm | deg | 66.7 | 0.4227 | 65.76 | 65.43 | >= 60 | PASS |
| ss_125C_1p62V | mm | worst pm | slew | V/us | 83.41 | 2.123 | 79.1 | 77.04 | >= 50 | PASS |
| ss_125C_1p62V | mm | worst pm | settle | ns | 15.36 | 0.3632 | 16.09 | 16.45 | <= 20 | PASS |
| ss_125C_1p62V | mm | worst pm | offset_sigma | mV | -0.6623 | 1.568 (1.336 .. 1.9) | 5.475 | sigma hi95 1.9 | <= 2 | PASS |
