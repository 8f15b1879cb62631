# opamp_c: Monte Carlo over the table

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

64 samples per corner, seeds 20261217 .. 20261280 (`setseed` + `mc_source`); mismatch from the kit's `_mm` section of each corner's process; global process from the kit's `mc` section at tt/27 C/1.8 V (shown, not judged: the 45 corners bound it). Benches: benches/mc_loopgain.spice.j2, benches/mc_step.spice.j2 (the loopgain, step and offset benches with a loop over samples). A row passes when mean - 3 sigma (min rows) or mean + 3 sigma (max rows) meets the limit; the offset row when the upper end of the 95 % chi-square interval of its sigma does. Run time 153 s.

Mismatch: 25/30 rows pass.

| corner | section | why | figure | unit | mean | sigma | worst sample | 3-sigma value | limit | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1p80V | mm | tt | dc_gain | dB | 68.12 | 0.02935 | 68.04 | 68.04 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | gbw | MHz | 130.4 | 3.117 | 123.2 | 121 | >= 100 | PASS |
| tt_27C_1p80V | mm | tt | pm | deg | 74.64 | 0.3986 | 73.88 | 73.44 | >= 60 | PASS |
| tt_27C_1p80V | mm | tt | slew | V/us | 108.3 | 3.186 | 102.3 | 98.76 | >= 50 | PASS |
| tt_27C_1p80V | mm | tt | settle | ns | 16.22 | 0.3392 | 16.96 | 17.24 | <= 20 | PASS |
| tt_27C_1p80V | mm | tt | offset_sigma | mV | -1.072 | 1.828 (1.557 .. 2.214) | 6.615 | sigma hi95 2.214 | <= 2 | FAIL |
| tt_27C_1p80V | mc | tt | dc_gain | dB | 68.12 | 0.0374 | 68.06 | 68.01 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | gbw | MHz | 130.7 | 0.7851 | 128.9 | 128.4 | >= 100 | (PASS) |
| tt_27C_1p80V | mc | tt | pm | deg | 74.61 | 0.1658 | 74.2 | 74.12 | >= 60 | (PASS) |
| tt_27C_1p80V | mc | tt | slew | V/us | 108.3 | 0.7635 | 106.3 | 106 | >= 50 | (PASS) |
| tt_27C_1p80V | mc | tt | settle | ns | 16.2 | 0.09097 | 16.42 | 16.48 | <= 20 | (PASS) |
| tt_27C_1p80V | mc | tt | offset_sigma | mV | -0.93 | 0.4374 (0.3726 .. 0.5297) | 1.985 | sigma hi95 0.5297 | <= 2 | (PASS) |
| fs_125C_1p62V | mm | worst dc_gain/settle | dc_gain | dB | 62.73 | 0.1075 | 62.43 | 62.41 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/settle | gbw | MHz | 116.5 | 1.881 | 112.1 | 110.9 | >= 100 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/settle | pm | deg | 70.79 | 0.2975 | 70.22 | 69.9 | >= 60 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/settle | slew | V/us | 112.5 | 2.132 | 107.9 | 106.1 | >= 50 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/settle | settle | ns | 17.19 | 0.2741 | 17.79 | 18.01 | <= 20 | PASS |
| fs_125C_1p62V | mm | worst dc_gain/settle | offset_sigma | mV | -0.3921 | 1.867 (1.591 .. 2.262) | 6.066 | sigma hi95 2.262 | <= 2 | FAIL |
| sf_125C_1p62V | mm | worst gbw | dc_gain | dB | 67.05 | 0.02063 | 66.98 | 66.99 | >= 60 | PASS |
| sf_125C_1p62V | mm | worst gbw | gbw | MHz | 116.1 | 2.339 | 110.5 | 109.1 | >= 100 | PASS |
| sf_125C_1p62V | mm | worst gbw | pm | deg | 71.16 | 0.3893 | 70.29 | 70 | >= 60 | PASS |
| sf_125C_1p62V | mm | worst gbw | slew | V/us | 107.4 | 2.704 | 102.2 | 99.32 | >= 50 | PASS |
| sf_125C_1p62V | mm | worst gbw | settle | ns | 15.86 | 0.3059 | 16.54 | 16.77 | <= 20 | PASS |
| sf_125C_1p62V | mm | worst gbw | offset_sigma | mV | -0.2875 | 1.85 (1.576 .. 2.241) | 5.913 | sigma hi95 2.241 | <= 2 | FAIL |
| ff_125C_1p62V | mm | worst pm | dc_gain | dB | 65.73 | 0.04576 | 65.57 | 65.59 | >= 60 | PASS |
| ff_125C_1p62V | mm | worst pm | gbw | MHz | 118 | 2.071 | 113.2 | 111.8 | >= 100 | PASS |
| ff_125C_1p62V | mm | worst pm | pm | deg | 70.52 | 0.3308 | 69.86 | 69.53 | >= 60 | PASS |
| ff_125C_1p62V | mm | worst pm | slew | V/us | 113 | 2.631 | 108 | 105.1 | >= 50 | PASS |
| ff_125C_1p62V | mm | worst pm | settle | ns | 15.02 | 0.2564 | 15.56 | 15.79 | <= 20 | PASS |
| ff_125C_1p62V | mm | worst pm | offset_sigma | mV | -0.6035 | 1.837 (1.565 .. 2.225) | 6.169 | sigma hi95 2.225 | <= 2 | FAIL |
| sf_m40C_1p62V | mm | worst slew | dc_gain | dB | 67.73 | 0.06364 | 67.55 | 67.53 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst slew | gbw | MHz | 118.1 | 3.845 | 109.1 | 106.5 | >= 100 | PASS |
| sf_m40C_1p62V | mm | worst slew | pm | deg | 77.35 | 0.5359 | 76.3 | 75.75 | >= 60 | PASS |
| sf_m40C_1p62V | mm | worst slew | slew | V/us | 85.39 | 5.11 | 55.23 | 70.06 | >= 50 | PASS |
| sf_m40C_1p62V | mm | worst slew | settle | ns | 15.32 | 0.9025 | 18.17 | 18.03 | <= 20 | PASS |
| sf_m40C_1p62V | mm | worst slew | offset_sigma | mV | -1.408 | 1.906 (1.624 .. 2.309) | 7.094 | sigma hi95 2.309 | <= 2 | FAIL |
