# opamp_c: Indirect compensation through a cascode node (45 corners)

> provenance: git 330ddeee475e (dirty tree); spec ffe1c88ba216d7ba; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 55.0 | fs_125C_1p98V | >= 60 | >= 60 | -5 | 3/45 **FAIL** |
| Unity-gain frequency of the loop gain | MHz | 116.7 | fs_125C_1p62V | >= 100 | >= 100 | 16.7 | 0/45 |
| Phase margin, unity-gain buffer, 2 pF | deg | -15.2 | ss_27C_1p80V | >= 60 | >= 60 | -75.2 | 42/45 **FAIL** |
| Linear output range (open-loop gain above half its peak) | V | 0.985 | fs_125C_1p62V | >= 1.0 | >= 1.0 | -0.0155 | 1/45 **FAIL** |
| Slew rate, 10-90 %, slower edge | V/us | — | fs_125C_1p80V | >= 50 | >= 50 | — | 6/45 **FAIL** |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | — | ff_125C_1p62V | <= 20 | <= 20 | — | 45/45 **FAIL** |
| Input offset, mismatch sigma | mV | 1.78 | tt_27C_1p80V | <= 2 | <= 2 | 0.221 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 575.8 | fs_125C_1p98V | <= 600 | <= 600 | 24.2 | 0/45 |
| Area | mm2 | 0.0141 | ff_125C_1p62V | <= 0.015 | <= 0.015 | 0.0009 | 0/45 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.779 mV over 64 samples, 95 % interval 1.515 .. 2.155 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 62.4 | 60 | 60 | 2.43 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 62.4 | 60 | 60 | 2.42 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 62.3 | 60 | 60 | 2.34 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 67.7 | 60 | 60 | 7.71 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 67.8 | 60 | 60 | 7.84 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 67.9 | 60 | 60 | 7.92 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 69.0 | 60 | 60 | 8.96 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 69.2 | 60 | 60 | 9.19 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 69.4 | 60 | 60 | 9.37 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 55.2 | 60 | 60 | -4.77 | FAIL | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 55.2 | 60 | 60 | -4.85 | FAIL | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 55.0 | 60 | 60 | -5 | FAIL | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 66.0 | 60 | 60 | 5.96 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 66.0 | 60 | 60 | 6.01 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 66.0 | 60 | 60 | 6.01 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 68.8 | 60 | 60 | 8.83 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 69.0 | 60 | 60 | 9.01 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 69.1 | 60 | 60 | 9.13 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 68.3 | 60 | 60 | 8.32 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 68.5 | 60 | 60 | 8.46 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 68.5 | 60 | 60 | 8.54 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 69.1 | 60 | 60 | 9.12 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 69.4 | 60 | 60 | 9.37 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 69.5 | 60 | 60 | 9.55 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 69.1 | 60 | 60 | 9.1 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 69.5 | 60 | 60 | 9.52 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 69.8 | 60 | 60 | 9.8 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 67.6 | 60 | 60 | 7.63 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 67.7 | 60 | 60 | 7.72 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 67.7 | 60 | 60 | 7.75 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 69.5 | 60 | 60 | 9.46 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 69.7 | 60 | 60 | 9.68 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 69.8 | 60 | 60 | 9.82 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 69.7 | 60 | 60 | 9.74 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 70.1 | 60 | 60 | 10.1 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 70.3 | 60 | 60 | 10.3 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 65.7 | 60 | 60 | 5.66 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 65.7 | 60 | 60 | 5.71 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 65.7 | 60 | 60 | 5.69 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 68.8 | 60 | 60 | 8.81 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 69.0 | 60 | 60 | 8.98 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 69.1 | 60 | 60 | 9.1 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 69.5 | 60 | 60 | 9.49 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 69.8 | 60 | 60 | 9.78 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 70.0 | 60 | 60 | 9.99 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 193.7 | 100 | 100 | 93.7 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 200.8 | 100 | 100 | 100.8 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 205.8 | 100 | 100 | 105.8 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 204.6 | 100 | 100 | 104.6 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 215.2 | 100 | 100 | 115.2 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 225.3 | 100 | 100 | 125.3 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 205.6 | 100 | 100 | 105.6 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 219.7 | 100 | 100 | 119.7 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 232.0 | 100 | 100 | 132.0 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 116.7 | 100 | 100 | 16.7 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 119.0 | 100 | 100 | 19.0 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 121.2 | 100 | 100 | 21.2 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 206.9 | 100 | 100 | 106.9 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 216.1 | 100 | 100 | 116.1 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 225.3 | 100 | 100 | 125.3 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 211.7 | 100 | 100 | 111.7 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 224.2 | 100 | 100 | 124.2 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 235.1 | 100 | 100 | 135.1 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 190.3 | 100 | 100 | 90.3 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 199.3 | 100 | 100 | 99.3 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 206.1 | 100 | 100 | 106.1 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 192.8 | 100 | 100 | 92.8 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 207.8 | 100 | 100 | 107.8 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 218.9 | 100 | 100 | 118.9 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 180.6 | 100 | 100 | 80.6 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 207.0 | 100 | 100 | 107.0 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 222.9 | 100 | 100 | 122.9 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 192.0 | 100 | 100 | 92.0 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 200.1 | 100 | 100 | 100.1 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 206.2 | 100 | 100 | 106.2 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 198.1 | 100 | 100 | 98.1 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 210.8 | 100 | 100 | 110.8 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 220.6 | 100 | 100 | 120.6 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 192.9 | 100 | 100 | 92.9 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 212.7 | 100 | 100 | 112.7 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 226.5 | 100 | 100 | 126.5 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 194.3 | 100 | 100 | 94.3 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 201.7 | 100 | 100 | 101.7 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 207.8 | 100 | 100 | 107.8 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 202.7 | 100 | 100 | 102.7 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 214.0 | 100 | 100 | 114.0 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 224.2 | 100 | 100 | 124.2 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 202.0 | 100 | 100 | 102.0 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 217.2 | 100 | 100 | 117.2 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 230.3 | 100 | 100 | 130.3 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 12.3 | 60 | 60 | -47.7 | FAIL | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 12.1 | 60 | 60 | -47.9 | FAIL | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 14.5 | 60 | 60 | -45.5 | FAIL | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 1.32 | 60 | 60 | -58.7 | FAIL | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 0.126 | 60 | 60 | -59.9 | FAIL | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | -1.56 | 60 | 60 | -61.6 | FAIL | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 4.82 | 60 | 60 | -55.2 | FAIL | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 3.04 | 60 | 60 | -57.0 | FAIL | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 2.56 | 60 | 60 | -57.4 | FAIL | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 71.3 | 60 | 60 | 11.3 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 71.8 | 60 | 60 | 11.8 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 72.1 | 60 | 60 | 12.1 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | -4.15 | 60 | 60 | -64.2 | FAIL | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | -4.37 | 60 | 60 | -64.4 | FAIL | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | -5.95 | 60 | 60 | -65.9 | FAIL | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | -7.23 | 60 | 60 | -67.2 | FAIL | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | -8.03 | 60 | 60 | -68.0 | FAIL | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | -7.31 | 60 | 60 | -67.3 | FAIL | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | -4.9 | 60 | 60 | -64.9 | FAIL | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | -5.5 | 60 | 60 | -65.5 | FAIL | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | -3.08 | 60 | 60 | -63.1 | FAIL | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | -3.52 | 60 | 60 | -63.5 | FAIL | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | -6.58 | 60 | 60 | -66.6 | FAIL | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | -6.86 | 60 | 60 | -66.9 | FAIL | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 9.35 | 60 | 60 | -50.6 | FAIL | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | -1.23 | 60 | 60 | -61.2 | FAIL | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | -3.97 | 60 | 60 | -64.0 | FAIL | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | -9.4 | 60 | 60 | -69.4 | FAIL | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | -9.72 | 60 | 60 | -69.7 | FAIL | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | -7.04 | 60 | 60 | -67.0 | FAIL | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | -13.5 | 60 | 60 | -73.5 | FAIL | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | -15.2 | 60 | 60 | -75.2 | FAIL | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | -14.1 | 60 | 60 | -74.1 | FAIL | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | -6.64 | 60 | 60 | -66.6 | FAIL | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | -11.6 | 60 | 60 | -71.6 | FAIL | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | -11.5 | 60 | 60 | -71.5 | FAIL | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | -2.23 | 60 | 60 | -62.2 | FAIL | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | -2.09 | 60 | 60 | -62.1 | FAIL | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | -0.636 | 60 | 60 | -60.6 | FAIL | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | -7.48 | 60 | 60 | -67.5 | FAIL | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | -8.7 | 60 | 60 | -68.7 | FAIL | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | -10.3 | 60 | 60 | -70.3 | FAIL | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | -3.69 | 60 | 60 | -63.7 | FAIL | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | -4.63 | 60 | 60 | -64.6 | FAIL | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | -5.19 | 60 | 60 | -65.2 | FAIL | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.02 | 1.0 | 1.0 | 0.0185 | PASS | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.175 | PASS | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.33 | 1.0 | 1.0 | 0.334 | PASS | opamp_c ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.12 | 1.0 | 1.0 | 0.121 | PASS | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.28 | 1.0 | 1.0 | 0.285 | PASS | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.45 | 1.0 | 1.0 | 0.449 | PASS | opamp_c ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.191 | PASS | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.358 | PASS | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.52 | 1.0 | 1.0 | 0.525 | PASS | opamp_c ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 0.985 | 1.0 | 1.0 | -0.0155 | FAIL | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.136 | PASS | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.289 | PASS | opamp_c fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.0981 | PASS | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.26 | 1.0 | 1.0 | 0.259 | PASS | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.422 | PASS | opamp_c fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.17 | 1.0 | 1.0 | 0.172 | PASS | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.337 | PASS | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.5 | 1.0 | 1.0 | 0.504 | PASS | opamp_c fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.05 | 1.0 | 1.0 | 0.0494 | PASS | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.209 | PASS | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.37 | 1.0 | 1.0 | 0.371 | PASS | opamp_c sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.144 | PASS | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.308 | PASS | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.47 | 1.0 | 1.0 | 0.473 | PASS | opamp_c sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.213 | PASS | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.379 | PASS | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.55 | 1.0 | 1.0 | 0.545 | PASS | opamp_c sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.03 | PASS | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.188 | PASS | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.349 | PASS | opamp_c ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.127 | PASS | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.29 | PASS | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.45 | 1.0 | 1.0 | 0.455 | PASS | opamp_c ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.198 | PASS | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.364 | PASS | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.53 | PASS | opamp_c ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.0254 | PASS | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.183 | PASS | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.343 | PASS | opamp_c tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.12 | 1.0 | 1.0 | 0.124 | PASS | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.287 | PASS | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.45 | 1.0 | 1.0 | 0.452 | PASS | opamp_c tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.194 | PASS | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.36 | PASS | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.527 | PASS | opamp_c tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 92.0 | 50 | 50 | 42.0 | PASS | opamp_c ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 101.9 | 50 | 50 | 51.9 | PASS | opamp_c ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 105.5 | 50 | 50 | 55.5 | PASS | opamp_c ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 95.2 | 50 | 50 | 45.2 | PASS | opamp_c ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 95.9 | 50 | 50 | 45.9 | PASS | opamp_c ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 109.2 | 50 | 50 | 59.2 | PASS | opamp_c ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 82.5 | 50 | 50 | 32.5 | PASS | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 75.4 | 50 | 50 | 25.4 | PASS | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 96.6 | 50 | 50 | 46.6 | PASS | opamp_c ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 85.1 | 50 | 50 | 35.1 | PASS | opamp_c fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 101.9 | 50 | 50 | 51.9 | PASS | opamp_c fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 94.8 | 50 | 50 | 44.8 | PASS | opamp_c fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 84.4 | 50 | 50 | 34.4 | PASS | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 73.5 | 50 | 50 | 23.5 | PASS | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 97.8 | 50 | 50 | 47.8 | PASS | opamp_c fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 106.0 | 50 | 50 | 56.0 | PASS | opamp_c sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 120.4 | 50 | 50 | 70.4 | PASS | opamp_c sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 90.6 | 50 | 50 | 40.6 | PASS | opamp_c sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 98.3 | 50 | 50 | 48.3 | PASS | opamp_c sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 105.7 | 50 | 50 | 55.7 | PASS | opamp_c sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 76.6 | 50 | 50 | 26.6 | PASS | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 84.8 | 50 | 50 | 34.8 | PASS | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 93.0 | 50 | 50 | 43.0 | PASS | opamp_c sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 104.0 | 50 | 50 | 54.0 | PASS | opamp_c ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 116.1 | 50 | 50 | 66.1 | PASS | opamp_c ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 93.2 | 50 | 50 | 43.2 | PASS | opamp_c ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 100.6 | 50 | 50 | 50.6 | PASS | opamp_c ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 108.1 | 50 | 50 | 58.1 | PASS | opamp_c ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 79.1 | 50 | 50 | 29.1 | PASS | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 86.7 | 50 | 50 | 36.7 | PASS | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 87.9 | 50 | 50 | 37.9 | PASS | opamp_c ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 108.2 | 50 | 50 | 58.2 | PASS | opamp_c tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 99.1 | 50 | 50 | 49.1 | PASS | opamp_c tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 103.1 | 50 | 50 | 53.1 | PASS | opamp_c tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 94.4 | 50 | 50 | 44.4 | PASS | opamp_c tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 89.8 | 50 | 50 | 39.8 | PASS | opamp_c tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 81.0 | 50 | 50 | 31.0 | PASS | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 72.6 | 50 | 50 | 22.6 | PASS | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 76.4 | 50 | 50 | 26.4 | PASS | opamp_c tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 237.4 | 20 | 20 | -217.4 | FAIL | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.78 | 2 | 2 | 0.221 | PASS | opamp_c tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 490.2 | 600 | 600 | 109.8 | PASS | opamp_c ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 518.0 | 600 | 600 | 82.0 | PASS | opamp_c ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 545.4 | 600 | 600 | 54.6 | PASS | opamp_c ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 390.4 | 600 | 600 | 209.6 | PASS | opamp_c ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 419.1 | 600 | 600 | 180.9 | PASS | opamp_c ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 447.4 | 600 | 600 | 152.6 | PASS | opamp_c ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 322.9 | 600 | 600 | 277.1 | PASS | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 352.0 | 600 | 600 | 248.0 | PASS | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 380.7 | 600 | 600 | 219.3 | PASS | opamp_c ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 521.2 | 600 | 600 | 78.8 | PASS | opamp_c fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 548.8 | 600 | 600 | 51.2 | PASS | opamp_c fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 575.8 | 600 | 600 | 24.2 | PASS | opamp_c fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 401.4 | 600 | 600 | 198.6 | PASS | opamp_c fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 429.3 | 600 | 600 | 170.7 | PASS | opamp_c fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 456.8 | 600 | 600 | 143.2 | PASS | opamp_c fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 331.4 | 600 | 600 | 268.6 | PASS | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 359.3 | 600 | 600 | 240.7 | PASS | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 386.8 | 600 | 600 | 213.2 | PASS | opamp_c fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 442.7 | 600 | 600 | 157.3 | PASS | opamp_c sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 472.2 | 600 | 600 | 127.8 | PASS | opamp_c sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 500.7 | 600 | 600 | 99.3 | PASS | opamp_c sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 356.5 | 600 | 600 | 243.5 | PASS | opamp_c sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 388.2 | 600 | 600 | 211.8 | PASS | opamp_c sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 418.5 | 600 | 600 | 181.5 | PASS | opamp_c sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 286.4 | 600 | 600 | 313.6 | PASS | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 320.5 | 600 | 600 | 279.5 | PASS | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 351.4 | 600 | 600 | 248.6 | PASS | opamp_c sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 454.8 | 600 | 600 | 145.2 | PASS | opamp_c ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 483.6 | 600 | 600 | 116.4 | PASS | opamp_c ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 511.6 | 600 | 600 | 88.4 | PASS | opamp_c ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 366.7 | 600 | 600 | 233.3 | PASS | opamp_c ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 397.3 | 600 | 600 | 202.7 | PASS | opamp_c ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 426.8 | 600 | 600 | 173.2 | PASS | opamp_c ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 297.0 | 600 | 600 | 303.0 | PASS | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 328.9 | 600 | 600 | 271.1 | PASS | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 359.0 | 600 | 600 | 241.0 | PASS | opamp_c ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 468.8 | 600 | 600 | 131.2 | PASS | opamp_c tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 496.9 | 600 | 600 | 103.1 | PASS | opamp_c tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 524.5 | 600 | 600 | 75.5 | PASS | opamp_c tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 378.5 | 600 | 600 | 221.5 | PASS | opamp_c tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 407.9 | 600 | 600 | 192.1 | PASS | opamp_c tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 436.8 | 600 | 600 | 163.2 | PASS | opamp_c tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 310.5 | 600 | 600 | 289.5 | PASS | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 340.7 | 600 | 600 | 259.3 | PASS | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 370.1 | 600 | 600 | 229.9 | PASS | opamp_c tt_m40C_1p98V op |
| ff_125C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ff_125C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ff_125C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ff_27C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ff_27C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ff_27C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ff_m40C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ff_m40C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ff_m40C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| fs_125C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| fs_125C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| fs_125C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| fs_27C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| fs_27C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| fs_27C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| fs_m40C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| fs_m40C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| fs_m40C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| sf_125C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| sf_125C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| sf_125C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| sf_27C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| sf_27C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| sf_27C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| sf_m40C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| sf_m40C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| sf_m40C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ss_125C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ss_125C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ss_27C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ss_27C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ss_27C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ss_m40C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ss_m40C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| ss_m40C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| tt_125C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| tt_125C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| tt_125C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| tt_27C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| tt_27C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| tt_m40C_1p62V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| tt_m40C_1p80V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |
| tt_m40C_1p98V | area (mm2) | 0.0141 | 0.015 | 0.015 | 0.0009 | PASS | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_125C_1p62V | gain_margin | 1.17 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.28 | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.3 | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 109.4 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 92.0 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 16.1 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.684 | opamp_c ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 440.4 | opamp_c ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 49.8 | opamp_c ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 67.7 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 49.1 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 46.6 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 64.3 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 40.5 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 46.6 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 274.2 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 23.1 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 18.9 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 100.7 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.526 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.13 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 0 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 17.2 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 4.73e-14 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 80.8 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 1.28 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.296 | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.47 | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 115.7 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 101.9 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 15.8 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.752 | opamp_c ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 465.5 | opamp_c ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 52.5 | opamp_c ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 69.0 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 48.0 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 45.9 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 65.3 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 40.5 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 45.9 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 274.7 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 22.8 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 18.6 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 99.1 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.53 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.31 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 0 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 18.1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 5.72e-14 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 81.1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 1.57 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.31 | opamp_c ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.64 | opamp_c ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 121.1 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 105.5 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 15.2 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.815 | opamp_c ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 490.2 | opamp_c ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 55.2 | opamp_c ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 69.3 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 47.1 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 45.2 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 65.7 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 40.6 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 45.1 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 275.3 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 22.6 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 18.3 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 97.7 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.534 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.49 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 0 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 19.1 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 7.08e-14 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 81.7 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_c ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 0.131 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.221 | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.34 | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 95.2 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 110.7 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 89.3 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -0.134 | opamp_c ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 349.9 | opamp_c ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 40.5 | opamp_c ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 73.3 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 105.9 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 64.1 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 68.0 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 40.9 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 63.5 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 264.1 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 20.8 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 16.3 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 88.5 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.354 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 1.04 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 13.7 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.9e-19 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 84.6 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 0.0151 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.231 | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.52 | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 101.8 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 95.9 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 83.3 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -0.166 | opamp_c ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 375.7 | opamp_c ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 43.4 | opamp_c ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 76.4 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 85.2 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 64.3 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 68.6 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 41.4 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 63.9 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 263.7 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 20.5 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 15.9 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 86.5 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.358 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.22 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 14.7 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 6.29e-19 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 84.9 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | -0.244 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.24 | opamp_c ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.69 | opamp_c ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 109.2 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 135.1 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 63.9 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -0.192 | opamp_c ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 401.2 | opamp_c ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 46.2 | opamp_c ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 77.4 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 79.4 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 63.8 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 69.1 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 41.8 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 63.6 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 263.7 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 20.3 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 15.6 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 84.9 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.362 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.4 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 15.7 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.14e-18 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 85.3 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_c ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 0.419 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.184 | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.38 | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 82.5 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 107.7 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 237.4 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 228.8 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | 0.0599 | opamp_c ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 288.8 | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 34.1 | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 72.6 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 72.6 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 68.9 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 69.4 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 40.8 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 66.9 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 249.8 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 18.7 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 14.1 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 77.5 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.245 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.972 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 11.4 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 7.08e-25 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 87.2 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 0.251 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.192 | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.55 | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 89.7 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 75.4 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 227.6 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | 0.0289 | opamp_c ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 315.0 | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 37.1 | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 77.3 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 73.5 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 71.3 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 70.0 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 41.4 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 69.6 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 248.6 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 18.3 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 13.6 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 75.4 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.248 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.15 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 12.4 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 1.47e-21 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 87.4 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 0.231 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.199 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.72 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 96.6 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 131.5 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 222.6 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | 0.00695 | opamp_c ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 340.8 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 39.9 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 79.0 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 74.2 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 71.8 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 70.6 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 42.0 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 70.4 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 248.1 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 18.1 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 13.3 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 73.7 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.25 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.33 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 13.4 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 4.93e-09 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 2.02 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 87.7 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_c ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 5.09 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.305 | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.29 | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 110.3 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 85.1 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 24.5 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -1.62 | opamp_c fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 469.1 | opamp_c fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 52.1 | opamp_c fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 59.8 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 36.4 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 34.9 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 58.5 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 35.0 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 34.9 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 299.1 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 24.6 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 19.8 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 106.3 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.637 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.16 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 18.1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 2.56e-15 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 80.1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 6.07 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.325 | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.46 | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 115.7 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | — FAILED measurement slew_fall missing | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 23.7 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -1.79 | opamp_c fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 493.9 | opamp_c fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 54.8 | opamp_c fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 60.7 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 35.4 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 34.2 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 59.6 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 34.3 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 34.2 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 300.2 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 24.4 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 19.6 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 105.1 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.641 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.34 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 0 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 19.1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 3.2e-15 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 80.1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 18.3 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.345 | opamp_c fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.63 | opamp_c fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 125.0 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 101.9 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 23.2 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -1.96 | opamp_c fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 518.3 | opamp_c fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 57.5 | opamp_c fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 60.7 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 34.6 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 33.5 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 59.9 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 33.7 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 33.5 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 301.1 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 24.2 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 19.3 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 103.9 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.645 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.52 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 0 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 20.0 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 4.16e-15 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 80.6 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_c fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | -0.37 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.235 | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.33 | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 96.1 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | — FAILED measurement slew_fall missing | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 27.6 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | -0.133 | opamp_c fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 360.3 | opamp_c fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 41.2 | opamp_c fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 72.1 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 72.9 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 60.2 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 66.5 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 40.8 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 60.0 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 280.2 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 21.7 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 16.9 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 91.7 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.462 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.08 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 0 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 14.0 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.22e-20 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 84.1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | -0.514 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.246 | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.51 | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 102.2 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | — FAILED measurement slew_fall missing | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 26.6 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | -0.172 | opamp_c fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 385.4 | opamp_c fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 43.9 | opamp_c fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 74.3 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 68.2 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 59.3 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 67.4 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 41.2 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 59.2 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 280.3 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 21.5 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 16.5 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 90.0 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.465 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.26 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 0 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 14.9 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 2.57e-20 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 84.3 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | -0.564 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.258 | opamp_c fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.68 | opamp_c fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 108.5 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 94.8 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 25.9 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | -0.205 | opamp_c fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 410.1 | opamp_c fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 46.7 | opamp_c fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 74.9 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 65.4 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 58.3 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 68.0 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 41.5 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 58.2 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 280.4 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 21.2 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 16.2 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 88.4 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.469 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.44 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 0 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 15.9 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 1.04e-19 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 84.7 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_c fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | -0.534 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.193 | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.37 | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 84.4 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 98.6 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 140.0 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | 0.0937 | opamp_c fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 296.9 | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 34.5 | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 74.1 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 69.4 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 73.2 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 68.7 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 40.8 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 69.9 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 264.4 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 19.5 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 14.5 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 80.3 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.353 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 1.02 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 11.6 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 5.85e-24 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 86.7 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | -0.608 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.202 | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.54 | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 91.3 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 73.5 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 131.1 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | 0.0657 | opamp_c fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 322.1 | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 37.2 | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 77.7 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 70.4 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 74.7 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 69.4 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 41.3 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 72.0 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 264.0 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 19.2 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 14.1 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 78.5 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.355 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.19 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 12.5 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 3.54e-10 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.5 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 86.8 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | -0.607 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.21 | opamp_c fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.71 | opamp_c fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 97.8 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 137.2 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 113.9 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | 0.044 | opamp_c fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 347.0 | opamp_c fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 39.8 | opamp_c fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 78.9 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 71.3 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 74.3 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 69.9 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 41.8 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 72.3 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 263.8 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 19.0 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 13.8 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 76.9 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.357 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.37 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 13.5 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 1.85e-05 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.67 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 87.1 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_c fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | -0.626 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.262 | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.31 | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 106.0 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 109.4 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 378.1 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.212 | opamp_c sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 396.9 | opamp_c sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 45.8 | opamp_c sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 69.6 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 97.0 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 62.7 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 66.1 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 41.2 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 61.9 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 254.9 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 22.0 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 18.4 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 97.8 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.271 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.956 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 15.7 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 7.75e-14 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 82.9 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | -0.536 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.274 | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.48 | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 112.5 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | — FAILED measurement slew_fall missing | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 310.9 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | -0.255 | opamp_c sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 423.6 | opamp_c sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 48.5 | opamp_c sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 75.0 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 84.3 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 64.2 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 66.7 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 41.6 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 63.7 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 254.2 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 21.7 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 18.0 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 95.5 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.275 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.13 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 16.7 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 8.12e-14 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 83.2 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | -0.408 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.285 | opamp_c sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.66 | opamp_c sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 120.4 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 128.7 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 256.1 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | -0.283 | opamp_c sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 449.6 | opamp_c sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 51.2 | opamp_c sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 77.0 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 80.3 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 64.3 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 67.1 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 42.0 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 63.9 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 253.9 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 21.4 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 17.6 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 93.6 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.279 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.31 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 17.7 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 8.5e-14 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 83.7 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_c sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | -0.439 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.213 | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.36 | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 90.6 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 103.7 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 151.4 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | — FAILED measurement settle_fall missing | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | 0.0131 | opamp_c sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 318.8 | opamp_c sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 37.7 | opamp_c sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 64.5 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 75.0 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 62.3 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 64.8 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 40.6 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 60.3 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 251.1 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 20.2 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 16.3 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 87.5 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.111 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.854 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 12.8 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 5.21e-19 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 86.5 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | -0.761 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.222 | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.53 | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 98.3 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 103.6 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | — FAILED measurement settle_fall missing | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | -0.0468 | opamp_c sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 347.7 | opamp_c sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 40.5 | opamp_c sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 74.0 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 75.9 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 68.4 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 68.0 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 41.3 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 66.8 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 248.4 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 19.7 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 15.6 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 84.1 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.114 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 1.03 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 13.8 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.79e-19 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 86.7 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | -0.91 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.231 | opamp_c sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.7 | opamp_c sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 105.7 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 108.3 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | — FAILED measurement settle_fall missing | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.0755 | opamp_c sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 375.2 | opamp_c sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 43.3 | opamp_c sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 77.4 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 76.5 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 69.9 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 68.4 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 41.9 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 68.6 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 247.3 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 19.3 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 15.1 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 81.8 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.116 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.21 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 14.9 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.31e-19 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 87.0 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_c sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 0.806 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.177 | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.39 | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 76.6 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 100.9 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 82.4 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | — FAILED measurement settle_fall missing | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | 0.229 | opamp_c sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 255.3 | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 31.1 | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 57.4 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 73.2 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 56.6 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 56.9 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 39.8 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 54.3 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 243.2 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 18.7 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 14.6 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 79.5 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | 0.0341 | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.78 | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | 0 | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 10.5 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 4.16e-25 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 89.0 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | -0.138 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.185 | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.56 | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 84.8 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 106.9 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 255.1 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | — FAILED measurement settle_fall missing | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | 0.122 | opamp_c sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 286.4 | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 34.1 | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 71.5 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 73.9 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 68.0 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 68.7 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 41.1 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 65.9 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 236.5 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 17.8 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 13.5 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 74.1 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | 0.0364 | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.957 | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | 1 | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 11.5 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 5.51e-25 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 89.1 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | -0.384 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.192 | opamp_c sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.74 | opamp_c sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 93.0 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 95.9 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | — FAILED measurement settle_fall missing | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | 0.0874 | opamp_c sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 314.5 | opamp_c sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 36.9 | opamp_c sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 76.4 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 74.4 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 70.9 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 69.4 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 41.8 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 69.1 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 234.1 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 17.3 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 12.9 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 71.4 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | 0.0386 | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.13 | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | 1 | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 12.6 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 6.77e-25 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 89.2 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_c sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | -1.19 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.272 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.3 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 108.4 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 104.0 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 102.3 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | -0.223 | opamp_c ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 408.3 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 46.5 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 70.1 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 72.5 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 60.3 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 64.6 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 41.3 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 59.9 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 264.8 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 22.6 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 18.7 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 99.7 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.374 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.994 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 16.0 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.69e-15 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 82.5 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | -1.04 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.286 | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.47 | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 116.1 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 126.2 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 88.2 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | -0.266 | opamp_c ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 434.4 | opamp_c ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 49.2 | opamp_c ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 74.2 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 69.4 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 60.5 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 65.7 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 41.6 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 60.3 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 264.4 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 22.2 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 18.3 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 97.6 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.378 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.17 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 16.9 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 5.06e-15 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 82.7 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | -1 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.298 | opamp_c ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.65 | opamp_c ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 120.9 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | — FAILED measurement slew_fall missing | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 75.6 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | -0.298 | opamp_c ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 459.8 | opamp_c ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 51.8 | opamp_c ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 75.6 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 67.4 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 60.0 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 66.3 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 41.9 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 59.9 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 264.2 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 22.0 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 17.9 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 95.8 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.382 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.35 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 17.9 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.46e-15 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 83.2 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_c ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | -1.38 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.221 | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.35 | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 93.2 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 107.6 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 351.7 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | — FAILED measurement settle_fall missing | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | 0.0209 | opamp_c ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 328.5 | opamp_c ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 38.2 | opamp_c ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 67.7 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 74.6 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 65.0 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 66.4 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 40.8 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 63.1 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 259.2 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 20.6 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 16.4 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 88.5 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.207 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.896 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 0 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 13.0 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.44e-20 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 86.1 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | -1.64 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.23 | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.52 | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 100.6 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 128.3 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | — FAILED measurement settle_fall missing | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | -0.0255 | opamp_c ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 356.3 | opamp_c ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 41.0 | opamp_c ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 75.2 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 75.9 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 69.3 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 67.3 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 41.4 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 67.8 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 257.6 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 20.1 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 15.8 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 85.7 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.21 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.07 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 14.0 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.74e-20 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 86.2 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | -1.88 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.239 | opamp_c ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.69 | opamp_c ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 108.1 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 134.4 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | — FAILED measurement settle_fall missing | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | -0.0517 | opamp_c ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 383.0 | opamp_c ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 43.8 | opamp_c ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 77.9 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 76.9 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 70.2 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 67.8 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 41.9 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 69.0 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 256.7 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 19.8 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 15.4 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 83.6 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.213 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.25 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 15.0 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.09e-20 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 86.5 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_c ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | -0.881 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.184 | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.38 | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 79.1 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 99.7 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 103.2 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | — FAILED measurement settle_fall missing | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | 0.207 | opamp_c ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 265.4 | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 31.6 | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 62.5 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 72.8 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 61.4 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 62.7 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 40.3 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 59.1 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 247.9 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 18.8 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 14.4 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 79.0 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.105 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.824 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 10.6 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 5.44e-27 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 88.6 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | -1.26 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.191 | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.56 | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 86.7 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 109.3 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | — FAILED measurement settle_fall missing | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | 0.138 | opamp_c ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 294.5 | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 34.5 | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 73.6 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 73.5 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 70.2 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 68.4 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 41.3 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 67.9 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 244.1 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 18.1 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 13.6 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 75.2 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.108 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 1 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 11.7 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 1.04e-26 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 88.7 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | -1.42 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.199 | opamp_c ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.73 | opamp_c ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 95.6 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 87.9 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | — FAILED measurement settle_fall missing | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | 0.109 | opamp_c ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 321.8 | opamp_c ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 37.3 | opamp_c ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 77.4 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 74.0 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 72.4 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 68.9 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 41.9 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 70.4 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 242.4 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 17.7 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 13.1 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 72.8 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.11 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.18 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 12.7 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.31e-26 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 88.8 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_c ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | -0.251 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.275 | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.3 | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 109.1 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 108.2 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 33.8 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.374 | opamp_c tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 420.9 | opamp_c tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 47.8 | opamp_c tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 70.2 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 59.8 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 54.7 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 64.9 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 41.1 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 54.6 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 268.7 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 22.8 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 18.8 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 100.1 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.449 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.07 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 1 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 16.4 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.54e-14 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 81.7 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | -0.325 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.289 | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.47 | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 113.9 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 99.1 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 32.5 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.421 | opamp_c tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 446.4 | opamp_c tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 50.5 | opamp_c tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 72.6 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 58.3 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 54.1 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 65.9 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 41.4 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 54.1 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 268.8 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 22.5 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 18.4 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 98.3 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.454 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.24 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 0 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 17.4 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.75e-14 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 82.0 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | -0.0648 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.302 | opamp_c tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.64 | opamp_c tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 120.1 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 103.1 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 27.2 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.461 | opamp_c tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 471.3 | opamp_c tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 53.2 | opamp_c tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 73.3 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 57.1 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 53.4 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 66.5 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 41.7 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 53.4 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 268.9 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 22.3 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 18.1 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 96.7 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.457 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.42 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 0 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 18.3 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.01e-14 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 82.5 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_c tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | -0.928 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.221 | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.34 | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 94.4 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 111.2 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | — FAILED measurement settle_fall missing | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | -0.0522 | opamp_c tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 339.1 | opamp_c tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 39.3 | opamp_c tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 71.4 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 77.0 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 66.2 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 67.5 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 40.9 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 64.9 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 261.1 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 20.7 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 16.3 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 88.2 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.279 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.97 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 13.3 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 7.56e-20 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 85.4 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 1 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | -0.994 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.23 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.52 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 101.5 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 89.8 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | — FAILED measurement settle_fall missing | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | -0.0874 | opamp_c tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 365.8 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 42.1 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 76.3 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 79.4 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 67.9 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 68.0 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 41.4 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 67.0 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 260.2 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 20.3 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 15.8 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 85.9 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.283 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.15 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 14.3 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1.02e-19 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 85.6 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 1 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 69.0 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.0041 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 239.3 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | -25.3 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 4.14 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -12.8 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.52 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 2.15 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.435 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | -0.963 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.239 | opamp_c tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.69 | opamp_c tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 108.8 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | — FAILED measurement slew_fall missing | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 462.8 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | -0.112 | opamp_c tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 391.9 | opamp_c tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 44.9 | opamp_c tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 78.0 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 82.1 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 68.0 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 68.5 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 41.9 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 67.3 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 259.8 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 20.0 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 15.4 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 84.0 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.286 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.32 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 15.4 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.39e-19 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 85.9 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 1 | opamp_c tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | -0.572 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.184 | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.38 | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 81.0 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 105.2 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 171.0 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | — FAILED measurement settle_fall missing | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | 0.126 | opamp_c tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 277.7 | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 32.9 | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 68.7 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 72.7 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 66.5 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 67.8 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 40.7 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 64.3 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 247.8 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 18.6 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 14.2 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 77.7 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.174 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.899 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 0 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 11.0 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 5.65e-26 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 88.0 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | -0.615 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.192 | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.55 | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 88.4 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 72.6 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | — FAILED measurement settle_fall missing | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | 0.0845 | opamp_c tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 305.0 | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 35.7 | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 75.9 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 73.4 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 71.4 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 69.3 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 41.4 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 69.3 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 245.7 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 18.2 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 13.6 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 75.0 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.177 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.08 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 12.0 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 2.23e-25 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 88.1 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | -0.71 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.199 | opamp_c tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.73 | opamp_c tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 96.4 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 76.4 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | — FAILED measurement settle_fall missing | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | 0.06 | opamp_c tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 331.5 | opamp_c tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 38.6 | opamp_c tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 78.4 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 73.9 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 72.6 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 69.8 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 42.0 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 70.7 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 244.6 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 17.9 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 13.2 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 73.0 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.179 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.25 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 13.0 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.82e-22 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 88.2 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_c tt_m40C_1p98V startup |
