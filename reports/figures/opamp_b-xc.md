# opamp_b: every table row measured twice (45 corners)

First figure: the table's bench; second: fullrate/crosscheck.py (its module docstring gives each method and why each band is what it is). diff is second - first unless the band says otherwise.

| corner | row | check | first | second | diff | band | result | note |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1p80V | dc_gain | break | 65.12 | 65.12 | -3.924e-06 | +0 +- 0.1 dB (second - first) | PASS |  |
| tt_27C_1p80V | gbw | break | 139.7 | 143.5 | 2.7 | +2.75 +- 1 % ((second - first)/first, centred on the loading share) | PASS | loaded break 139.6 |
| tt_27C_1p80V | pm | break | 71.06 | 73.7 | 2.644 | +2.63 +- 0.5 deg (second - first, centred on the loading share) | PASS | loaded break 71.07 |
| tt_27C_1p80V | gain_margin | break | 12.14 | 11.77 | -0.3651 | -0.37 +- 0.5 dB (second - first, centred on the loading share) | PASS | loaded break 12.14 |
| tt_27C_1p80V | gbw | pz | 139.7 | 122.3 | 1.142 | +1.12 +- 0.375 x (first / (DC gain x dominant pole of .pz)) | PASS | p1 67.84 kHz, p2 407.5 MHz |
| tt_27C_1p80V | out_range | out_lo | 0.2218 | 0.2217 | -0.1212 | +0 +- 2 mV (second - first) | PASS |  |
| tt_27C_1p80V | out_range | out_hi | 1.568 | 1.568 | 0.007251 | +0 +- 2 mV (second - first) | PASS |  |
| tt_27C_1p80V | slew | rise | 79.29 | 79.29 | -6.64e-06 | +0 +- 1 % ((second - first)/first) | PASS |  |
| tt_27C_1p80V | slew | fall | 112.2 | 112.2 | 0.0007591 | +0 +- 1 % ((second - first)/first) | PASS |  |
| tt_27C_1p80V | slew | slower edge | 79.29 | 79.29 | 6.64e-06 | +0 +- 1 % ((reported - smaller scanned edge)/reported) | PASS |  |
| tt_27C_1p80V | slew | deriv rise | 79.29 | 81.95 | 1.033 | +1.05 +- 0.05 x (deriv peak over the 10-90 % span / first (a slewing plateau)) | PASS |  |
| tt_27C_1p80V | slew | deriv fall | 112.2 | 519 | 4.626 | >= 0.98 x (deriv peak over the 10-90 % span / first >= 0.98 (no plateau)) | PASS |  |
| tt_27C_1p80V | settle | rise | 13.86 | 13.86 | -0.0001129 | +0 +- 0.05 ns (second - first) | PASS |  |
| tt_27C_1p80V | settle | fall | 10.39 | 10.39 | -0.0001414 | +0 +- 0.05 ns (second - first) | PASS |  |
| tt_27C_1p80V | settle | later edge | 13.86 | 13.86 | 0.0001129 | +0 +- 0.05 ns (reported - later scanned edge) | PASS |  |
| tt_27C_1p80V | i_amp | quiet tran | 454 | 454 | 0 | +0 +- 0.5 % ((second - first)/first) | PASS |  |
| tt_27C_1p80V | offset_sigma | samples | 1.547 | 1.547 | 0 | +0 +- 0.01 mV (largest |sample difference|, same seeds) | PASS | 64 samples, seeds 20261217 .. 20261280 |
| tt_27C_1p80V | offset_sigma | pelgrom | 1.547 | 1.663 | 0.9305 | 0.667 .. 1.5 x (first / Pelgrom, within 1/1.5 .. 1.5) | PASS | gm4/gm1 0.834 |
| ss_125C_1p62V | dc_gain | break | 64.54 | 64.54 | 3.918e-05 | +0 +- 0.1 dB (second - first) | PASS |  |
| ss_125C_1p62V | gbw | break | 138.5 | 144.2 | 4.099 | +4.16 +- 1 % ((second - first)/first, centred on the loading share) | PASS | loaded break 138.4 |
| ss_125C_1p62V | pm | break | 67.3 | 69.94 | 2.65 | +2.62 +- 0.5 deg (second - first, centred on the loading share) | PASS | loaded break 67.32 |
| ss_125C_1p62V | gain_margin | break | 10.07 | 9.671 | -0.3996 | -0.405 +- 0.5 dB (second - first, centred on the loading share) | PASS | loaded break 10.08 |
| ss_125C_1p62V | gbw | pz | 138.5 | 110.8 | 1.249 | +1.12 +- 0.375 x (first / (DC gain x dominant pole of .pz)) | PASS | p1 65.74 kHz, p2 198.7 MHz |
| ss_125C_1p62V | out_range | out_lo | 0.2544 | 0.2543 | -0.1814 | +0 +- 2 mV (second - first) | PASS |  |
| ss_125C_1p62V | out_range | out_hi | 1.354 | 1.354 | 0.005078 | +0 +- 2 mV (second - first) | PASS |  |
| ss_125C_1p62V | slew | rise | 84.14 | 84.14 | -0.0001582 | +0 +- 1 % ((second - first)/first) | PASS |  |
| ss_125C_1p62V | slew | fall | 119.3 | 119.3 | 0.0006504 | +0 +- 1 % ((second - first)/first) | PASS |  |
| ss_125C_1p62V | slew | slower edge | 84.14 | 84.14 | 0.0001582 | +0 +- 1 % ((reported - smaller scanned edge)/reported) | PASS |  |
| ss_125C_1p62V | slew | deriv rise | 84.14 | 86.47 | 1.028 | +1.05 +- 0.05 x (deriv peak over the 10-90 % span / first (a slewing plateau)) | PASS |  |
| ss_125C_1p62V | slew | deriv fall | 119.3 | 474.8 | 3.981 | >= 0.98 x (deriv peak over the 10-90 % span / first >= 0.98 (no plateau)) | PASS |  |
| ss_125C_1p62V | settle | rise | 14.73 | 14.73 | -0.0002753 | +0 +- 0.05 ns (second - first) | PASS |  |
| ss_125C_1p62V | settle | fall | 12.16 | 12.16 | -3.905e-05 | +0 +- 0.05 ns (second - first) | PASS |  |
| ss_125C_1p62V | settle | later edge | 14.73 | 14.73 | 0.0002753 | +0 +- 0.05 ns (reported - later scanned edge) | PASS |  |
| ss_125C_1p62V | i_amp | quiet tran | 492.4 | 492.4 | 0 | +0 +- 0.5 % ((second - first)/first) | PASS |  |
| ff_m40C_1p98V | dc_gain | break | 65.42 | 65.42 | 4.677e-05 | +0 +- 0.1 dB (second - first) | PASS |  |
| ff_m40C_1p98V | gbw | break | 158.7 | 162.6 | 2.477 | +2.5 +- 1 % ((second - first)/first, centred on the loading share) | PASS | loaded break 158.7 |
| ff_m40C_1p98V | pm | break | 72.28 | 74.75 | 2.473 | +2.46 +- 0.5 deg (second - first, centred on the loading share) | PASS | loaded break 72.29 |
| ff_m40C_1p98V | gain_margin | break | 13.27 | 12.9 | -0.3685 | -0.373 +- 0.5 dB (second - first, centred on the loading share) | PASS | loaded break 13.27 |
| ff_m40C_1p98V | gbw | pz | 158.7 | 141.1 | 1.124 | +1.12 +- 0.375 x (first / (DC gain x dominant pole of .pz)) | PASS |  |
| ff_m40C_1p98V | out_range | out_lo | 0.1987 | 0.1986 | -0.1002 | +0 +- 2 mV (second - first) | PASS |  |
| ff_m40C_1p98V | out_range | out_hi | 1.77 | 1.77 | 0.00896 | +0 +- 2 mV (second - first) | PASS |  |
| ff_m40C_1p98V | slew | rise | 77.28 | 77.28 | 0.0001212 | +0 +- 1 % ((second - first)/first) | PASS |  |
| ff_m40C_1p98V | slew | fall | 108.9 | 108.9 | 0.001121 | +0 +- 1 % ((second - first)/first) | PASS |  |
| ff_m40C_1p98V | slew | slower edge | 77.28 | 77.28 | -0.0001212 | +0 +- 1 % ((reported - smaller scanned edge)/reported) | PASS |  |
| ff_m40C_1p98V | slew | deriv rise | 77.28 | 80.18 | 1.038 | +1.05 +- 0.05 x (deriv peak over the 10-90 % span / first (a slewing plateau)) | PASS |  |
| ff_m40C_1p98V | slew | deriv fall | 108.9 | 592.9 | 5.446 | >= 0.98 x (deriv peak over the 10-90 % span / first >= 0.98 (no plateau)) | PASS |  |
| ff_m40C_1p98V | settle | rise | 12.97 | 12.97 | 5.642e-05 | +0 +- 0.05 ns (second - first) | PASS |  |
| ff_m40C_1p98V | settle | fall | 9.272 | 9.272 | -1.861e-05 | +0 +- 0.05 ns (second - first) | PASS |  |
| ff_m40C_1p98V | settle | later edge | 12.97 | 12.97 | -5.642e-05 | +0 +- 0.05 ns (reported - later scanned edge) | PASS |  |
| ff_m40C_1p98V | i_amp | quiet tran | 433 | 433 | 0 | +0 +- 0.5 % ((second - first)/first) | PASS |  |
