# opamp_a: every table row measured twice (45 corners)

First figure: the table's bench; second: fullrate/crosscheck.py (its module docstring gives each method and why each band is what it is). diff is second - first unless the band says otherwise.

| corner | row | check | first | second | diff | band | result | note |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1p80V | dc_gain | break | 64.93 | 64.93 | -4.834e-06 | +0 +- 0.1 dB (second - first) | PASS |  |
| tt_27C_1p80V | gbw | break | 147.4 | 152.7 | 3.609 | +3.67 +- 1 % ((second - first)/first, centred on the loading share) | PASS | loaded break 147.3 |
| tt_27C_1p80V | pm | break | 70.35 | 73.33 | 2.979 | +2.96 +- 0.5 deg (second - first, centred on the loading share) | PASS | loaded break 70.37 |
| tt_27C_1p80V | gain_margin | break | 10.46 | 10.02 | -0.436 | -0.442 +- 0.5 dB (second - first, centred on the loading share) | PASS | loaded break 10.46 |
| tt_27C_1p80V | gbw | pz | 147.4 | 120.1 | 1.227 | +1.12 +- 0.375 x (first / (DC gain x dominant pole of .pz)) | PASS | p1 68.09 kHz, p2 395.5 MHz |
| tt_27C_1p80V | out_range | out_lo | 0.2222 | 0.222 | -0.1407 | +0 +- 2 mV (second - first) | PASS |  |
| tt_27C_1p80V | out_range | out_hi | 1.568 | 1.568 | 0.006042 | +0 +- 2 mV (second - first) | PASS |  |
| tt_27C_1p80V | slew | rise | 82.36 | 82.36 | -5.296e-05 | +0 +- 1 % ((second - first)/first) | PASS |  |
| tt_27C_1p80V | slew | fall | 116.1 | 116.1 | -0.000511 | +0 +- 1 % ((second - first)/first) | PASS |  |
| tt_27C_1p80V | slew | slower edge | 82.36 | 82.36 | 5.296e-05 | +0 +- 1 % ((reported - smaller scanned edge)/reported) | PASS |  |
| tt_27C_1p80V | slew | deriv rise | 82.36 | 82.99 | 1.008 | +1.05 +- 0.05 x (deriv peak over the 10-90 % span / first (a slewing plateau)) | PASS |  |
| tt_27C_1p80V | slew | deriv fall | 116.1 | 498.1 | 4.29 | >= 0.98 x (deriv peak over the 10-90 % span / first >= 0.98 (no plateau)) | PASS |  |
| tt_27C_1p80V | settle | rise | 12.98 | 12.98 | 0.0001016 | +0 +- 0.05 ns (second - first) | PASS |  |
| tt_27C_1p80V | settle | fall | 11.33 | 11.33 | 0.0001248 | +0 +- 0.05 ns (second - first) | PASS |  |
| tt_27C_1p80V | settle | later edge | 12.98 | 12.98 | -0.0001016 | +0 +- 0.05 ns (reported - later scanned edge) | PASS |  |
| tt_27C_1p80V | i_amp | quiet tran | 439 | 439 | 0 | +0 +- 0.5 % ((second - first)/first) | PASS |  |
| tt_27C_1p80V | offset_sigma | samples | 1.495 | 1.495 | 1e-06 | +0 +- 0.01 mV (largest |sample difference|, same seeds) | PASS | 64 samples, seeds 20261217 .. 20261280 |
| tt_27C_1p80V | offset_sigma | pelgrom | 1.495 | 1.616 | 0.9252 | 0.667 .. 1.5 x (first / Pelgrom, within 1/1.5 .. 1.5) | PASS | gm4/gm1 0.849 |
| ss_125C_1p62V | dc_gain | break | 64.31 | 64.31 | 2.384e-05 | +0 +- 0.1 dB (second - first) | PASS |  |
| ss_125C_1p62V | gbw | break | 126.5 | 131.1 | 3.657 | +3.7 +- 1 % ((second - first)/first, centred on the loading share) | PASS | loaded break 126.4 |
| ss_125C_1p62V | pm | break | 66.14 | 69.35 | 3.209 | +3.18 +- 0.5 deg (second - first, centred on the loading share) | PASS | loaded break 66.17 |
| ss_125C_1p62V | gain_margin | break | 10.26 | 9.833 | -0.4238 | -0.432 +- 0.5 dB (second - first, centred on the loading share) | PASS | loaded break 10.26 |
| ss_125C_1p62V | gbw | pz | 126.5 | 109.9 | 1.151 | +1.12 +- 0.375 x (first / (DC gain x dominant pole of .pz)) | PASS | p1 66.89 kHz, p2 196.7 MHz |
| ss_125C_1p62V | out_range | out_lo | 0.2552 | 0.255 | -0.2069 | +0 +- 2 mV (second - first) | PASS |  |
| ss_125C_1p62V | out_range | out_hi | 1.354 | 1.354 | -0.005194 | +0 +- 2 mV (second - first) | PASS |  |
| ss_125C_1p62V | slew | rise | 86.47 | 86.47 | 2.257e-05 | +0 +- 1 % ((second - first)/first) | PASS |  |
| ss_125C_1p62V | slew | fall | 118.2 | 118.2 | 0.0001059 | +0 +- 1 % ((second - first)/first) | PASS |  |
| ss_125C_1p62V | slew | slower edge | 86.47 | 86.47 | -2.257e-05 | +0 +- 1 % ((reported - smaller scanned edge)/reported) | PASS |  |
| ss_125C_1p62V | slew | deriv rise | 86.47 | 87.99 | 1.018 | +1.05 +- 0.05 x (deriv peak over the 10-90 % span / first (a slewing plateau)) | PASS |  |
| ss_125C_1p62V | slew | deriv fall | 118.2 | 411.2 | 3.479 | >= 0.98 x (deriv peak over the 10-90 % span / first >= 0.98 (no plateau)) | PASS |  |
| ss_125C_1p62V | settle | rise | 14.13 | 14.13 | -1.054e-05 | +0 +- 0.05 ns (second - first) | PASS |  |
| ss_125C_1p62V | settle | fall | 11.44 | 11.44 | -0.0001193 | +0 +- 0.05 ns (second - first) | PASS |  |
| ss_125C_1p62V | settle | later edge | 14.13 | 14.13 | 1.054e-05 | +0 +- 0.05 ns (reported - later scanned edge) | PASS |  |
| ss_125C_1p62V | i_amp | quiet tran | 477.4 | 477.4 | 0 | +0 +- 0.5 % ((second - first)/first) | PASS |  |
| ff_m40C_1p98V | dc_gain | break | 65.16 | 65.16 | 3.158e-05 | +0 +- 0.1 dB (second - first) | PASS |  |
| ff_m40C_1p98V | gbw | break | 188.8 | 197.5 | 4.602 | +4.63 +- 1 % ((second - first)/first, centred on the loading share) | PASS | loaded break 188.7 |
| ff_m40C_1p98V | pm | break | 71.08 | 73.59 | 2.506 | +2.48 +- 0.5 deg (second - first, centred on the loading share) | PASS | loaded break 71.1 |
| ff_m40C_1p98V | gain_margin | break | 10.21 | 9.765 | -0.4489 | -0.453 +- 0.5 dB (second - first, centred on the loading share) | PASS | loaded break 10.22 |
| ff_m40C_1p98V | gbw | pz | 188.8 | 137.6 | 1.372 | +1.12 +- 0.375 x (first / (DC gain x dominant pole of .pz)) | PASS | p1 75.96 kHz, p2 655.8 MHz |
| ff_m40C_1p98V | out_range | out_lo | 0.1989 | 0.1988 | -0.1113 | +0 +- 2 mV (second - first) | PASS |  |
| ff_m40C_1p98V | out_range | out_hi | 1.77 | 1.77 | -0.002974 | +0 +- 2 mV (second - first) | PASS |  |
| ff_m40C_1p98V | slew | rise | 80.98 | 80.98 | 5.299e-05 | +0 +- 1 % ((second - first)/first) | PASS |  |
| ff_m40C_1p98V | slew | fall | 116.1 | 116.1 | -0.001166 | +0 +- 1 % ((second - first)/first) | PASS |  |
| ff_m40C_1p98V | slew | slower edge | 80.98 | 80.98 | -5.299e-05 | +0 +- 1 % ((reported - smaller scanned edge)/reported) | PASS |  |
| ff_m40C_1p98V | slew | deriv rise | 80.98 | 81.37 | 1.005 | +1.05 +- 0.05 x (deriv peak over the 10-90 % span / first (a slewing plateau)) | PASS |  |
| ff_m40C_1p98V | slew | deriv fall | 116.1 | 606.4 | 5.224 | >= 0.98 x (deriv peak over the 10-90 % span / first >= 0.98 (no plateau)) | PASS |  |
| ff_m40C_1p98V | settle | rise | 11.59 | 11.59 | 3.263e-06 | +0 +- 0.05 ns (second - first) | PASS |  |
| ff_m40C_1p98V | settle | fall | 11.3 | 11.3 | -0.0001139 | +0 +- 0.05 ns (second - first) | PASS |  |
| ff_m40C_1p98V | settle | later edge | 11.59 | 11.59 | -3.263e-06 | +0 +- 0.05 ns (reported - later scanned edge) | PASS |  |
| ff_m40C_1p98V | i_amp | quiet tran | 418.4 | 418.4 | 0 | +0 +- 0.5 % ((second - first)/first) | PASS |  |
