# opamp_c: Monte Carlo over the table

> provenance: git 5056709285c8 (dirty tree); spec 94307f16a721094a; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

64 samples per corner, seeds 20261217 .. 20261280 (`setseed` + `mc_source`); mismatch from the kit's `_mm` section of each corner's process; global process from the kit's `mc` section at tt/27 C/1.8 V (shown, not judged: the 45 corners bound it). Benches: benches/mc_loopgain.spice.j2, benches/mc_step.spice.j2 (the loopgain, step and offset benches with a loop over samples). A row passes when mean - 3 sigma (min rows) or mean + 3 sigma (max rows) meets the limit; the offset row when the upper end of the 95 % chi-square interval of its sigma does. Run time 143 s.

Mismatch: 20/24 rows pass.

| corner | section | why | figure | unit | mean | sigma | worst sample | 3-sigma value | limit | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1p80V | mm | tt | dc_gain | dB | 67.9 | 0.02537 | 67.83 | 67.82 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | gbw | MHz | 126.9 | 2.978 | 120 | 118 | >= 100 | PASS |
| tt_27C_1p80V | mm | tt | pm | deg | 73.7 | 0.4048 | 72.93 | 72.49 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | slew | V/us | 108.2 | 3.192 | 102.2 | 98.61 | >= 50 | PASS |
| tt_27C_1p80V | mm | tt | settle | ns | 16.38 | 0.3396 | 17.13 | 17.4 | <= 20 | PASS |
| tt_27C_1p80V | mm | tt | offset_sigma | mV | -1.102 | 1.854 (1.579 .. 2.245) | 6.689 | sigma hi95 2.245 | <= 2 | FAIL |
| tt_27C_1p80V | mc | tt | dc_gain | dB | 67.89 | 0.04141 | 67.81 | 67.77 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | gbw | MHz | 127.2 | 0.7888 | 125.4 | 124.8 | >= 100 | (PASS) |
| tt_27C_1p80V | mc | tt | pm | deg | 73.68 | 0.1665 | 73.26 | 73.18 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | slew | V/us | 108.2 | 0.7659 | 106.2 | 105.9 | >= 50 | (PASS) |
| tt_27C_1p80V | mc | tt | settle | ns | 16.36 | 0.09242 | 16.59 | 16.64 | <= 20 | (PASS) |
| tt_27C_1p80V | mc | tt | offset_sigma | mV | -0.9731 | 0.4979 (0.4241 .. 0.603) | 2.223 | sigma hi95 0.603 | <= 2 | (PASS) |
| fs_125C_1p62V | mm | worst dc_gain/gbw/settle | dc_gain | dB | 60.38 | 0.1256 | 60.03 | 60.01 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/gbw/settle | gbw | MHz | 111 | 1.713 | 107 | 105.9 | >= 100 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/gbw/settle | pm | deg | 69.98 | 0.2879 | 69.43 | 69.12 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/gbw/settle | slew | V/us | 109.7 | 2.054 | 104.9 | 103.5 | >= 50 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/gbw/settle | settle | ns | 17.56 | 0.2763 | 18.16 | 18.39 | <= 20 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/gbw/settle | offset_sigma | mV | -0.4397 | 1.919 (1.635 .. 2.324) | 6.229 | sigma hi95 2.324 | <= 2 | FAIL |
| ff_125C_1p62V | mm | worst pm | dc_gain | dB | 64.52 | 0.06274 | 64.31 | 64.33 | >= 60 | PASS |
| ff_125C_1p62V | mm | worst pm | gbw | MHz | 114.1 | 1.961 | 109.6 | 108.2 | >= 100 | PASS |
| ff_125C_1p62V | mm | worst pm | pm | deg | 69.59 | 0.3289 | 68.94 | 68.6 | >= 60 | PASS |
| ff_125C_1p62V | mm | worst pm | slew | V/us | 112.6 | 2.616 | 107.6 | 104.7 | >= 50 | PASS |
| ff_125C_1p62V | mm | worst pm | settle | ns | 15.25 | 0.2587 | 15.8 | 16.02 | <= 20 | PASS |
| ff_125C_1p62V | mm | worst pm | offset_sigma | mV | -0.6657 | 1.872 (1.594 .. 2.267) | 6.299 | sigma hi95 2.267 | <= 2 | FAIL |
| sf_m40C_1p62V | mm | worst slew | dc_gain | dB | 67.75 | 0.05947 | 67.58 | 67.57 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst slew | gbw | MHz | 116.1 | 3.726 | 107.3 | 104.9 | >= 100 | PASS |
| sf_m40C_1p62V | mm | worst slew | pm | deg | 76.72 | 0.543 | 75.62 | 75.09 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst slew | slew | V/us | 86.15 | 3.364 | 79.52 | 76.06 | >= 50 | PASS |
| sf_m40C_1p62V | mm | worst slew | settle | ns | 15.22 | 0.9528 | 18 | 18.08 | <= 20 | PASS |
| sf_m40C_1p62V | mm | worst slew | offset_sigma | mV | -1.442 | 1.925 (1.64 .. 2.332) | 7.155 | sigma hi95 2.332 | <= 2 | FAIL |
