# opamp_c: every table row measured twice (45 corners)

First figure: the table's bench; second: fullrate/crosscheck.py (its module docstring gives each method and why each band is what it is). diff is second - first unless the band says otherwise.

| corner | row | check | first | second | diff | band | result | note |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1p80V | dc_gain | break | 68.13 | 68.13 | 3.893e-05 | +0 +- 0.1 dB (second - first) | PASS |  |
| tt_27C_1p80V | gbw | break | 130.8 | 129.7 | -0.8311 | -0.761 +- 1 % ((second - first)/first, centred on the loading share) | PASS | loaded break 130.7 |
| tt_27C_1p80V | pm | break | 74.57 | 75.73 | 1.154 | +1.14 +- 0.5 deg (second - first, centred on the loading share) | PASS | loaded break 74.59 |
| tt_27C_1p80V | gain_margin | break | 7.541 | 7.457 | -0.08484 | -0.0918 +- 0.5 dB (second - first, centred on the loading share) | PASS | loaded break 7.548 |
| tt_27C_1p80V | gbw | pz | 130.8 | 130.8 | 0.9997 | +1.12 +- 0.375 x (first / (DC gain x dominant pole of .pz)) | PASS | p1 51.29 kHz, p2 268.4 MHz |
| tt_27C_1p80V | out_range | out_lo | 0.2274 | 0.2273 | -0.09982 | +0 +- 2 mV (second - first) | PASS |  |
| tt_27C_1p80V | out_range | out_hi | 1.542 | 1.542 | -0.0007768 | +0 +- 2 mV (second - first) | PASS |  |
| tt_27C_1p80V | slew | rise | 108.3 | 108.3 | 7.354e-05 | +0 +- 1 % ((second - first)/first) | PASS |  |
| tt_27C_1p80V | slew | fall | 116.8 | 116.8 | -0.0007474 | +0 +- 1 % ((second - first)/first) | PASS |  |
| tt_27C_1p80V | slew | slower edge | 108.3 | 108.3 | -7.354e-05 | +0 +- 1 % ((reported - smaller scanned edge)/reported) | PASS |  |
| tt_27C_1p80V | slew | deriv rise | 108.3 | 112.3 | 1.037 | +1.05 +- 0.05 x (deriv peak over the 10-90 % span / first (a slewing plateau)) | PASS |  |
| tt_27C_1p80V | slew | deriv fall | 116.8 | 616.1 | 5.275 | >= 0.98 x (deriv peak over the 10-90 % span / first >= 0.98 (no plateau)) | PASS |  |
| tt_27C_1p80V | settle | rise | 16.2 | 16.2 | -5.181e-05 | +0 +- 0.05 ns (second - first) | PASS |  |
| tt_27C_1p80V | settle | fall | 8.244 | 8.244 | -4.16e-05 | +0 +- 0.05 ns (second - first) | PASS |  |
| tt_27C_1p80V | settle | later edge | 16.2 | 16.2 | 5.181e-05 | +0 +- 0.05 ns (reported - later scanned edge) | PASS |  |
| tt_27C_1p80V | i_amp | quiet tran | 483.9 | 483.9 | 0 | +0 +- 0.5 % ((second - first)/first) | PASS |  |
| tt_27C_1p80V | offset_sigma | samples | 1.828 | 1.828 | 0 | +0 +- 0.01 mV (largest |sample difference|, same seeds) | PASS | 64 samples, seeds 20261217 .. 20261280 |
| tt_27C_1p80V | offset_sigma | pelgrom | 1.828 | 1.714 | 1.067 | 0.667 .. 1.5 x (first / Pelgrom, within 1/1.5 .. 1.5) | PASS | gm4/gm1 0.83 |
| ss_125C_1p62V | dc_gain | break | 67.1 | 67.1 | 1.977e-05 | +0 +- 0.1 dB (second - first) | PASS |  |
| ss_125C_1p62V | gbw | break | 117.6 | 116.5 | -0.9264 | -0.859 +- 1 % ((second - first)/first, centred on the loading share) | PASS | loaded break 117.5 |
| ss_125C_1p62V | pm | break | 71.35 | 72.8 | 1.446 | +1.42 +- 0.5 deg (second - first, centred on the loading share) | PASS | loaded break 71.37 |
| ss_125C_1p62V | gain_margin | break | 7.245 | 7.122 | -0.1236 | -0.132 +- 0.5 dB (second - first, centred on the loading share) | PASS | loaded break 7.254 |
| ss_125C_1p62V | gbw | pz | 117.6 | 116.8 | 1.007 | +1.12 +- 0.375 x (first / (DC gain x dominant pole of .pz)) | PASS | p1 51.54 kHz, p2 230.8 MHz |
| ss_125C_1p62V | out_range | out_lo | 0.2584 | 0.2583 | -0.1497 | +0 +- 2 mV (second - first) | PASS |  |
| ss_125C_1p62V | out_range | out_hi | 1.328 | 1.328 | -0.007533 | +0 +- 2 mV (second - first) | PASS |  |
| ss_125C_1p62V | slew | rise | 109.7 | 109.7 | 0.0003626 | +0 +- 1 % ((second - first)/first) | PASS |  |
| ss_125C_1p62V | slew | fall | 117.1 | 117.1 | -0.0007572 | +0 +- 1 % ((second - first)/first) | PASS |  |
| ss_125C_1p62V | slew | slower edge | 109.7 | 109.7 | -0.0003626 | +0 +- 1 % ((reported - smaller scanned edge)/reported) | PASS |  |
| ss_125C_1p62V | slew | deriv rise | 109.7 | 111.2 | 1.014 | +1.05 +- 0.05 x (deriv peak over the 10-90 % span / first (a slewing plateau)) | PASS |  |
| ss_125C_1p62V | slew | deriv fall | 117.1 | 547 | 4.673 | >= 0.98 x (deriv peak over the 10-90 % span / first >= 0.98 (no plateau)) | PASS |  |
| ss_125C_1p62V | settle | rise | 15.94 | 15.94 | -8.245e-06 | +0 +- 0.05 ns (second - first) | PASS |  |
| ss_125C_1p62V | settle | fall | 9.218 | 9.218 | 2.164e-05 | +0 +- 0.05 ns (second - first) | PASS |  |
| ss_125C_1p62V | settle | later edge | 15.94 | 15.94 | 8.245e-06 | +0 +- 0.05 ns (reported - later scanned edge) | PASS |  |
| ss_125C_1p62V | i_amp | quiet tran | 515.7 | 515.7 | 0 | +0 +- 0.5 % ((second - first)/first) | PASS |  |
| ff_m40C_1p98V | dc_gain | break | 68.65 | 68.65 | -3.371e-05 | +0 +- 0.1 dB (second - first) | PASS |  |
| ff_m40C_1p98V | gbw | break | 152 | 150.8 | -0.7944 | -0.734 +- 1 % ((second - first)/first, centred on the loading share) | PASS | loaded break 151.9 |
| ff_m40C_1p98V | pm | break | 76.65 | 77.7 | 1.051 | +1.04 +- 0.5 deg (second - first, centred on the loading share) | PASS | loaded break 76.66 |
| ff_m40C_1p98V | gain_margin | break | 8.049 | 7.996 | -0.05299 | -0.059 +- 0.5 dB (second - first, centred on the loading share) | PASS | loaded break 8.055 |
| ff_m40C_1p98V | gbw | pz | 152 | 153.5 | 0.9904 | +1.12 +- 0.375 x (first / (DC gain x dominant pole of .pz)) | PASS | p1 56.69 kHz, p2 308.7 MHz |
| ff_m40C_1p98V | out_range | out_lo | 0.2047 | 0.2046 | -0.09367 | +0 +- 2 mV (second - first) | PASS |  |
| ff_m40C_1p98V | out_range | out_hi | 1.745 | 1.745 | -0.01376 | +0 +- 2 mV (second - first) | PASS |  |
| ff_m40C_1p98V | slew | rise | 107.5 | 107.5 | 0.0004782 | +0 +- 1 % ((second - first)/first) | PASS |  |
| ff_m40C_1p98V | slew | fall | 115.1 | 115.1 | -0.001694 | +0 +- 1 % ((second - first)/first) | PASS |  |
| ff_m40C_1p98V | slew | slower edge | 107.5 | 107.5 | -0.0004782 | +0 +- 1 % ((reported - smaller scanned edge)/reported) | PASS |  |
| ff_m40C_1p98V | slew | deriv rise | 107.5 | 111.3 | 1.035 | +1.05 +- 0.05 x (deriv peak over the 10-90 % span / first (a slewing plateau)) | PASS |  |
| ff_m40C_1p98V | slew | deriv fall | 115.1 | 683.7 | 5.938 | >= 0.98 x (deriv peak over the 10-90 % span / first >= 0.98 (no plateau)) | PASS |  |
| ff_m40C_1p98V | settle | rise | 14.61 | 14.61 | 6.912e-06 | +0 +- 0.05 ns (second - first) | PASS |  |
| ff_m40C_1p98V | settle | fall | 7.847 | 7.847 | 3.153e-05 | +0 +- 0.05 ns (second - first) | PASS |  |
| ff_m40C_1p98V | settle | later edge | 14.61 | 14.61 | -6.912e-06 | +0 +- 0.05 ns (reported - later scanned edge) | PASS |  |
| ff_m40C_1p98V | i_amp | quiet tran | 470.1 | 470.1 | 0 | +0 +- 0.5 % ((second - first)/first) | PASS |  |
