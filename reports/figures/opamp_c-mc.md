# opamp_c: Monte Carlo over the table

> provenance: git 1712f1d72b0d (dirty tree); spec 49e5a43d11ef7f4b; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

64 samples per corner, seeds 20261217 .. 20261280 (`setseed` + `mc_source`); mismatch from the kit's `_mm` section of each corner's process; global process from the kit's `mc` section at tt/27 C/1.8 V (shown, not judged: the 45 corners bound it). Benches: benches/mc_loopgain.spice.j2, benches/mc_step.spice.j2 (the loopgain, step and offset benches with a loop over samples). A row passes when mean - 3 sigma (min rows) or mean + 3 sigma (max rows) meets the limit; the offset row when the upper end of the 95 % chi-square interval of its sigma does. Run time 353 s.

Mismatch: 16/24 rows pass.

| corner | section | why | figure | unit | mean | sigma | worst sample | 3-sigma value | limit | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1p80V | mm | tt | dc_gain | dB | 68.87 | 0.07378 | 68.69 | 68.65 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | gbw | MHz | 117.8 | 3.721 | 109.7 | 106.7 | >= 100 | PASS |
| tt_27C_1p80V | mm | tt | pm | deg | 69.17 | 0.4804 | 67.78 | 67.73 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | slew | V/us | 100.9 | 5.091 | 90.42 | 85.61 | >= 50 | PASS |
| tt_27C_1p80V | mm | tt | settle | ns | 16.32 | 0.6207 | 17.62 | 18.18 | <= 20 | PASS |
| tt_27C_1p80V | mm | tt | offset_sigma | mV | -0.2145 | 1.753 (1.493 .. 2.123) | 5.205 | sigma hi95 2.123 | <= 2 | FAIL |
| tt_27C_1p80V | mc | tt | dc_gain | dB | 68.89 | 0.05975 | 68.76 | 68.71 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | gbw | MHz | 117.7 | 0.9592 | 115.9 | 114.8 | >= 100 | (PASS) |
| tt_27C_1p80V | mc | tt | pm | deg | 69.12 | 0.1821 | 68.67 | 68.58 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | slew | V/us | 100 | 1.285 | 96.77 | 96.18 | >= 50 | (PASS) |
| tt_27C_1p80V | mc | tt | settle | ns | 16.37 | 0.1603 | 16.75 | 16.85 | <= 20 | (PASS) |
| tt_27C_1p80V | mc | tt | offset_sigma | mV | -0.002677 | 0.6135 (0.5226 .. 0.7431) | 1.529 | sigma hi95 0.7431 | <= 2 | (PASS) |
| fs_125C_1p98V | mm | worst dc_gain | dc_gain | dB | 50.77 | 0.2928 | 50.12 | 49.89 | >= 60 | FAIL |
| fs_125C_1p98V | mm | worst dc_gain | gbw | MHz | 101.7 | 1.458 | 98.4 | 97.28 | >= 100 | FAIL |
| fs_125C_1p98V | mm | worst dc_gain | pm | deg | 68.95 | 0.1692 | 68.38 | 68.44 | >= 60 | PASS |
| fs_125C_1p98V | mm | worst dc_gain | slew | V/us | 93.8 | 1.741 | 90.09 | 88.58 | >= 50 | PASS |
| fs_125C_1p98V | mm | worst dc_gain | settle | ns | 17.58 | 0.373 | 18.45 | 18.7 | <= 20 | PASS |
| fs_125C_1p98V | mm | worst dc_gain | offset_sigma | mV | -1.342 | 1.793 (1.527 .. 2.171) | 6.609 | sigma hi95 2.171 | <= 2 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | dc_gain | dB | 69.79 | 0.03754 | 69.7 | 69.68 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | gbw | MHz | 95.1 | 3.65 | 87.03 | 84.15 | >= 100 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | pm | deg | 74 | 0.7318 | 71.91 | 71.81 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | slew | V/us | 75.32 | 5.312 | 64.4 | 59.39 | >= 50 | PASS |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | settle | ns | 86.65 | 6.123 | 107 | 105 | <= 20 | FAIL |
| sf_m40C_1p62V | mm | worst gbw/slew/settle | offset_sigma | mV | 0.0466 | 1.807 (1.539 .. 2.189) | 5.141 | sigma hi95 2.189 | <= 2 | FAIL |
| tt_125C_1p98V | mm | worst pm | dc_gain | dB | 63.82 | 0.202 | 63.33 | 63.21 | >= 60 | PASS |
| tt_125C_1p98V | mm | worst pm | gbw | MHz | 118.6 | 2.66 | 112.6 | 110.6 | >= 100 | PASS |
| tt_125C_1p98V | mm | worst pm | pm | deg | 66.58 | 0.3315 | 65.6 | 65.58 | >= 60 | PASS |
| tt_125C_1p98V | mm | worst pm | slew | V/us | 123.5 | 4.836 | 113.5 | 109 | >= 50 | PASS |
| tt_125C_1p98V | mm | worst pm | settle | ns | 15 | 0.4419 | 15.91 | 16.32 | <= 20 | PASS |
| tt_125C_1p98V | mm | worst pm | offset_sigma | mV | -0.4915 | 1.712 (1.458 .. 2.073) | 5.42 | sigma hi95 2.073 | <= 2 | FAIL |
