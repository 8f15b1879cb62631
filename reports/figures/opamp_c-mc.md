# opamp_c: Monte Carlo over the table

> provenance: git 377e2d33143d (dirty tree); spec 1ce2b293aee0431f; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

64 samples per corner, seeds 20261217 .. 20261280 (`setseed` + `mc_source`); mismatch from the kit's `_mm` section of each corner's process; global process from the kit's `mc` section at tt/27 C/1.8 V (shown, not judged: the 45 corners bound it). Benches: benches/mc_loopgain.spice.j2, benches/mc_step.spice.j2 (the loopgain, step and offset benches with a loop over samples). A row passes when mean - 3 sigma (min rows) or mean + 3 sigma (max rows) meets the limit; the offset row when the upper end of the 95 % chi-square interval of its sigma does. Run time 600 s.

Mismatch: 13/18 rows pass.

| corner | section | why | figure | unit | mean | sigma | worst sample | 3-sigma value | limit | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1p80V | mm | tt | dc_gain | dB | 69.17 | 0.02412 | 69.11 | 69.1 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | gbw | MHz | 126.1 | 4.296 | 116.7 | 113.2 | >= 100 | PASS |
| tt_27C_1p80V | mm | tt | pm | deg | 70.71 | 0.5987 | 69.58 | 68.91 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | slew | V/us | 96.5 | 4.556 | 87.6 | 82.83 | >= 50 | PASS |
| tt_27C_1p80V | mm | tt | settle | ns | 16.28 | 0.9806 | 19.18 | 19.22 | <= 20 | PASS |
| tt_27C_1p80V | mm | tt | offset_sigma | mV | -0.2231 | 1.727 (1.471 .. 2.092) | 5.412 | sigma hi95 2.092 | <= 2 | FAIL |
| tt_27C_1p80V | mc | tt | dc_gain | dB | 69.17 | 0.0484 | 69.03 | 69.03 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | gbw | MHz | 126 | 1.053 | 123.9 | 122.8 | >= 100 | (PASS) |
| tt_27C_1p80V | mc | tt | pm | deg | 70.66 | 0.1813 | 70.23 | 70.11 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | slew | V/us | 95.75 | 1.114 | 92.99 | 92.41 | >= 50 | (PASS) |
| tt_27C_1p80V | mc | tt | settle | ns | 16.03 | 0.1593 | 16.43 | 16.51 | <= 20 | (PASS) |
| tt_27C_1p80V | mc | tt | offset_sigma | mV | -0.09046 | 0.5328 (0.4539 .. 0.6453) | 1.344 | sigma hi95 0.6453 | <= 2 | (PASS) |
| fs_125C_1p62V | mm | worst dc_gain/pm | dc_gain | dB | 61.27 | 0.1644 | 60.88 | 60.78 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/pm | gbw | MHz | 119.9 | 2.446 | 114.4 | 112.6 | >= 100 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/pm | pm | deg | 66.16 | 0.4036 | 65.41 | 64.95 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/pm | slew | V/us | 114.7 | 3.738 | 107.3 | 103.5 | >= 50 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/pm | settle | ns | 15.17 | 0.3925 | 16.06 | 16.35 | <= 20 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/pm | offset_sigma | mV | -0.3687 | 1.73 (1.473 .. 2.095) | 5.538 | sigma hi95 2.095 | <= 2 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | dc_gain | dB | 69.02 | 0.09676 | 68.8 | 68.73 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | gbw | MHz | 107.5 | 5.42 | 95.76 | 91.22 | >= 100 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | pm | deg | 75.36 | 0.8052 | 73.85 | 72.95 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | slew | V/us | 71.71 | 4.629 | 62.62 | 57.83 | >= 50 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | settle | ns | 24.39 | 1.408 | 27.96 | 28.61 | <= 20 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | offset_sigma | mV | -0.1521 | 1.788 (1.523 .. 2.166) | 5.519 | sigma hi95 2.166 | <= 2 | FAIL |
