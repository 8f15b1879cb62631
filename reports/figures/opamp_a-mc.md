# opamp_a: Monte Carlo over the table

> provenance: git 1712f1d72b0d (dirty tree); spec 49e5a43d11ef7f4b; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

64 samples per corner, seeds 20261217 .. 20261280 (`setseed` + `mc_source`); mismatch from the kit's `_mm` section of each corner's process; global process from the kit's `mc` section at tt/27 C/1.8 V (shown, not judged: the 45 corners bound it). Benches: benches/mc_loopgain.spice.j2, benches/mc_step.spice.j2 (the loopgain, step and offset benches with a loop over samples). A row passes when mean - 3 sigma (min rows) or mean + 3 sigma (max rows) meets the limit; the offset row when the upper end of the 95 % chi-square interval of its sigma does. Run time 353 s.

Mismatch: 16/24 rows pass.

| corner | section | why | figure | unit | mean | sigma | worst sample | 3-sigma value | limit | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1p80V | mm | tt | dc_gain | dB | 65.24 | 0.02164 | 65.19 | 65.18 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | gbw | MHz | 124.3 | 5.812 | 112.1 | 106.8 | >= 100 | PASS |
| tt_27C_1p80V | mm | tt | pm | deg | 63.92 | 0.4917 | 62.66 | 62.44 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | slew | V/us | 83.42 | 3.731 | 75.59 | 72.23 | >= 50 | PASS |
| tt_27C_1p80V | mm | tt | settle | ns | 13.34 | 0.4741 | 14.15 | 14.76 | <= 20 | PASS |
| tt_27C_1p80V | mm | tt | offset_sigma | mV | -0.3002 | 1.939 (1.652 .. 2.349) | 6.235 | sigma hi95 2.349 | <= 2 | FAIL |
| tt_27C_1p80V | mc | tt | dc_gain | dB | 65.24 | 0.03129 | 65.17 | 65.15 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | gbw | MHz | 124 | 1.141 | 121.8 | 120.6 | >= 100 | (PASS) |
| tt_27C_1p80V | mc | tt | pm | deg | 63.9 | 0.1951 | 63.35 | 63.32 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | slew | V/us | 83.3 | 0.7384 | 81.73 | 81.09 | >= 50 | (PASS) |
| tt_27C_1p80V | mc | tt | settle | ns | 13.43 | 0.09636 | 13.67 | 13.72 | <= 20 | (PASS) |
| tt_27C_1p80V | mc | tt | offset_sigma | mV | -0.1518 | 0.6235 (0.5311 .. 0.7552) | 1.485 | sigma hi95 0.7552 | <= 2 | (PASS) |
| fs_125C_1p62V | mm | worst dc_gain | dc_gain | dB | 60.99 | 0.1198 | 60.7 | 60.63 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | gbw | MHz | 117.4 | 3.705 | 109.3 | 106.3 | >= 100 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | pm | deg | 61.68 | 0.3205 | 60.87 | 60.72 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | slew | V/us | 104.4 | 3.517 | 97.25 | 93.88 | >= 50 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | settle | ns | 13.25 | 0.3822 | 13.99 | 14.4 | <= 20 | PASS |
| fs_125C_1p62V | mm | worst dc_gain | offset_sigma | mV | -0.7216 | 1.926 (1.64 .. 2.332) | 6.576 | sigma hi95 2.332 | <= 2 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | dc_gain | dB | 64.74 | 0.08295 | 64.55 | 64.49 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | gbw | MHz | 102.1 | 6.28 | 89.42 | 83.24 | >= 100 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | pm | deg | 66.87 | 0.5936 | 65.52 | 65.09 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | slew | V/us | 56.02 | 3.358 | 48.93 | 45.95 | >= 50 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | settle | ns | 17.96 | 0.9193 | 19.96 | 20.72 | <= 20 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | offset_sigma | mV | -0.06483 | 2.031 (1.73 .. 2.46) | 6.263 | sigma hi95 2.46 | <= 2 | FAIL |
| ss_125C_1p98V | mm | worst pm | dc_gain | dB | 64.99 | 0.02971 | 64.91 | 64.9 | >= 60 | PASS |
| ss_125C_1p98V | mm | worst pm | gbw | MHz | 130.9 | 5.014 | 120 | 115.8 | >= 100 | PASS |
| ss_125C_1p98V | mm | worst pm | pm | deg | 59.74 | 0.4687 | 58.35 | 58.33 | >= 60 | FAIL |
| ss_125C_1p98V | mm | worst pm | slew | V/us | 103.6 | 3.91 | 95.29 | 91.87 | >= 50 | PASS |
| ss_125C_1p98V | mm | worst pm | settle | ns | 12.68 | 0.4164 | 13.5 | 13.93 | <= 20 | PASS |
| ss_125C_1p98V | mm | worst pm | offset_sigma | mV | -0.5482 | 1.874 (1.596 .. 2.27) | 6.343 | sigma hi95 2.27 | <= 2 | FAIL |
