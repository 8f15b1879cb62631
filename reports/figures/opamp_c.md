# opamp_c: Indirect compensation through a cascode node (45 corners)

> provenance: git a4b0170a612c (dirty tree); spec ba91b1a5f89c8009; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 54.3 | fs_125C_1p98V | >= 60 | >= 60 | -5.75 | 3/45 **FAIL** |
| Unity-gain frequency of the loop gain | MHz | 108.6 | fs_125C_1p62V | >= 100 | >= 100 | 8.56 | 0/45 |
| Phase margin, unity-gain buffer, 2 pF | deg | -16.1 | ss_m40C_1p98V | >= 60 | >= 60 | -76.1 | 42/45 **FAIL** |
| Linear output range (open-loop gain above half its peak) | V | 0.988 | fs_125C_1p62V | >= 1.0 | >= 1.0 | -0.0116 | 1/45 **FAIL** |
| Slew rate, 10-90 %, slower edge | V/us | — | ff_125C_1p62V | >= 50 | >= 50 | — | 11/45 **FAIL** |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | — | ff_125C_1p62V | <= 20 | <= 20 | — | 45/45 **FAIL** |
| Input offset, mismatch sigma | mV | 1.95 | tt_27C_1p80V | <= 2 | <= 2 | 0.0494 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 623.0 | fs_125C_1p98V | <= 600 | <= 600 | -23.0 | 1/45 **FAIL** |
| Area | mm2 | 0.0191 | ff_125C_1p62V | <= 0.015 | <= 0.015 | -0.0041 | 45/45 **FAIL** |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.951 mV over 64 samples, 95 % interval 1.662 .. 2.362 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 61.7 | 60 | 60 | 1.73 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 61.7 | 60 | 60 | 1.7 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 61.6 | 60 | 60 | 1.61 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 67.4 | 60 | 60 | 7.37 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 67.5 | 60 | 60 | 7.49 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 67.6 | 60 | 60 | 7.56 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 68.8 | 60 | 60 | 8.79 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 69.0 | 60 | 60 | 9.01 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 69.2 | 60 | 60 | 9.19 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 54.5 | 60 | 60 | -5.51 | FAIL | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 54.4 | 60 | 60 | -5.6 | FAIL | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 54.3 | 60 | 60 | -5.75 | FAIL | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 65.5 | 60 | 60 | 5.49 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 65.5 | 60 | 60 | 5.52 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 65.5 | 60 | 60 | 5.51 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 68.6 | 60 | 60 | 8.63 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 68.8 | 60 | 60 | 8.8 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 68.9 | 60 | 60 | 8.92 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 68.1 | 60 | 60 | 8.11 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 68.2 | 60 | 60 | 8.24 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 68.3 | 60 | 60 | 8.31 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 69.1 | 60 | 60 | 9.14 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 69.4 | 60 | 60 | 9.37 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 69.5 | 60 | 60 | 9.53 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 69.2 | 60 | 60 | 9.15 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 69.5 | 60 | 60 | 9.55 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 69.8 | 60 | 60 | 9.82 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 67.4 | 60 | 60 | 7.39 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 67.5 | 60 | 60 | 7.47 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 67.5 | 60 | 60 | 7.49 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 69.5 | 60 | 60 | 9.5 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 69.7 | 60 | 60 | 9.7 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 69.8 | 60 | 60 | 9.84 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 69.8 | 60 | 60 | 9.83 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 70.2 | 60 | 60 | 10.2 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 70.4 | 60 | 60 | 10.4 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 65.2 | 60 | 60 | 5.19 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 65.2 | 60 | 60 | 5.22 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 65.2 | 60 | 60 | 5.19 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 68.7 | 60 | 60 | 8.68 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 68.8 | 60 | 60 | 8.84 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 69.0 | 60 | 60 | 8.95 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 69.5 | 60 | 60 | 9.47 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 69.7 | 60 | 60 | 9.75 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 70.0 | 60 | 60 | 9.96 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 194.9 | 100 | 100 | 94.9 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 202.8 | 100 | 100 | 102.8 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 211.1 | 100 | 100 | 111.1 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 208.1 | 100 | 100 | 108.1 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 218.8 | 100 | 100 | 118.8 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 229.0 | 100 | 100 | 129.0 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 212.2 | 100 | 100 | 112.2 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 226.0 | 100 | 100 | 126.0 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 239.1 | 100 | 100 | 139.1 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 108.6 | 100 | 100 | 8.56 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 111.0 | 100 | 100 | 11.0 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 113.2 | 100 | 100 | 13.2 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 214.0 | 100 | 100 | 114.0 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 224.6 | 100 | 100 | 124.6 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 233.3 | 100 | 100 | 133.3 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 218.8 | 100 | 100 | 118.8 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 232.0 | 100 | 100 | 132.0 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 244.2 | 100 | 100 | 144.2 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 196.4 | 100 | 100 | 96.4 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 205.7 | 100 | 100 | 105.7 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 214.4 | 100 | 100 | 114.4 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 200.4 | 100 | 100 | 100.4 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 214.4 | 100 | 100 | 114.4 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 226.3 | 100 | 100 | 126.3 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 191.3 | 100 | 100 | 91.3 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 214.6 | 100 | 100 | 114.6 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 230.1 | 100 | 100 | 130.1 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 201.7 | 100 | 100 | 101.7 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 210.6 | 100 | 100 | 110.6 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 218.2 | 100 | 100 | 118.2 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 207.0 | 100 | 100 | 107.0 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 219.9 | 100 | 100 | 119.9 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 231.0 | 100 | 100 | 131.0 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 203.0 | 100 | 100 | 103.0 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 221.9 | 100 | 100 | 121.9 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 237.0 | 100 | 100 | 137.0 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 201.2 | 100 | 100 | 101.2 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 209.3 | 100 | 100 | 109.3 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 216.7 | 100 | 100 | 116.7 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 209.4 | 100 | 100 | 109.4 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 220.8 | 100 | 100 | 120.8 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 231.3 | 100 | 100 | 131.3 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 209.7 | 100 | 100 | 109.7 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 225.5 | 100 | 100 | 125.5 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 239.3 | 100 | 100 | 139.3 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 17.6 | 60 | 60 | -42.4 | FAIL | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 17.0 | 60 | 60 | -43.0 | FAIL | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 15.2 | 60 | 60 | -44.8 | FAIL | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 4.54 | 60 | 60 | -55.5 | FAIL | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 3.89 | 60 | 60 | -56.1 | FAIL | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 2.99 | 60 | 60 | -57.0 | FAIL | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 1.88 | 60 | 60 | -58.1 | FAIL | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 1.52 | 60 | 60 | -58.5 | FAIL | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 0.579 | 60 | 60 | -59.4 | FAIL | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 73.8 | 60 | 60 | 13.8 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 74.2 | 60 | 60 | 14.2 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 74.5 | 60 | 60 | 14.5 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | -2.43 | 60 | 60 | -62.4 | FAIL | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | -4.32 | 60 | 60 | -64.3 | FAIL | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | -3.75 | 60 | 60 | -63.7 | FAIL | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | -6.34 | 60 | 60 | -66.3 | FAIL | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | -7.22 | 60 | 60 | -67.2 | FAIL | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | -7.84 | 60 | 60 | -67.8 | FAIL | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | -6 | 60 | 60 | -66.0 | FAIL | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | -6.17 | 60 | 60 | -66.2 | FAIL | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | -7.15 | 60 | 60 | -67.1 | FAIL | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | -6.45 | 60 | 60 | -66.5 | FAIL | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | -6.54 | 60 | 60 | -66.5 | FAIL | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | -7.55 | 60 | 60 | -67.6 | FAIL | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | -1.61 | 60 | 60 | -61.6 | FAIL | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | -5.03 | 60 | 60 | -65.0 | FAIL | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | -5.42 | 60 | 60 | -65.4 | FAIL | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | -13.6 | 60 | 60 | -73.6 | FAIL | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | -14.6 | 60 | 60 | -74.6 | FAIL | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | -13.9 | 60 | 60 | -73.9 | FAIL | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | -14.1 | 60 | 60 | -74.1 | FAIL | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | -14.9 | 60 | 60 | -74.9 | FAIL | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | -15.4 | 60 | 60 | -75.4 | FAIL | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | -12.7 | 60 | 60 | -72.7 | FAIL | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | -14.5 | 60 | 60 | -74.5 | FAIL | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | -16.1 | 60 | 60 | -76.1 | FAIL | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | -2.88 | 60 | 60 | -62.9 | FAIL | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | -3.35 | 60 | 60 | -63.4 | FAIL | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | -3.14 | 60 | 60 | -63.1 | FAIL | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | -6.89 | 60 | 60 | -66.9 | FAIL | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | -7.4 | 60 | 60 | -67.4 | FAIL | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | -7.71 | 60 | 60 | -67.7 | FAIL | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | -6.91 | 60 | 60 | -66.9 | FAIL | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | -7.93 | 60 | 60 | -67.9 | FAIL | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | -8.5 | 60 | 60 | -68.5 | FAIL | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.02 | 1.0 | 1.0 | 0.0225 | PASS | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.179 | PASS | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.338 | PASS | opamp_c ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.126 | PASS | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.29 | PASS | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.45 | 1.0 | 1.0 | 0.454 | PASS | opamp_c ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.196 | PASS | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.363 | PASS | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.53 | PASS | opamp_c ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 0.988 | 1.0 | 1.0 | -0.0116 | FAIL | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.14 | PASS | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.294 | PASS | opamp_c fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.102 | PASS | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.26 | 1.0 | 1.0 | 0.264 | PASS | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.43 | 1.0 | 1.0 | 0.427 | PASS | opamp_c fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.177 | PASS | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.342 | PASS | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.51 | 1.0 | 1.0 | 0.509 | PASS | opamp_c fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.05 | 1.0 | 1.0 | 0.0538 | PASS | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.214 | PASS | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.376 | PASS | opamp_c sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.15 | 1.0 | 1.0 | 0.149 | PASS | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.313 | PASS | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.48 | 1.0 | 1.0 | 0.478 | PASS | opamp_c sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.218 | PASS | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.384 | PASS | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.55 | 1.0 | 1.0 | 0.551 | PASS | opamp_c sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.0344 | PASS | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.193 | PASS | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.354 | PASS | opamp_c ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.133 | PASS | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.3 | 1.0 | 1.0 | 0.296 | PASS | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.46 | 1.0 | 1.0 | 0.461 | PASS | opamp_c ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.204 | PASS | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.37 | 1.0 | 1.0 | 0.37 | PASS | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.54 | 1.0 | 1.0 | 0.536 | PASS | opamp_c ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.0294 | PASS | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.188 | PASS | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.347 | PASS | opamp_c tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.129 | PASS | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.292 | PASS | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.46 | 1.0 | 1.0 | 0.457 | PASS | opamp_c tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.2 | PASS | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.37 | 1.0 | 1.0 | 0.366 | PASS | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.532 | PASS | opamp_c tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 99.7 | 50 | 50 | 49.7 | PASS | opamp_c ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 97.9 | 50 | 50 | 47.9 | PASS | opamp_c ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 117.6 | 50 | 50 | 67.6 | PASS | opamp_c ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 118.2 | 50 | 50 | 68.2 | PASS | opamp_c ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 72.2 | 50 | 50 | 22.2 | PASS | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 72.6 | 50 | 50 | 22.6 | PASS | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 74.9 | 50 | 50 | 24.9 | PASS | opamp_c ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 100.0 | 50 | 50 | 50.0 | PASS | opamp_c fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 78.4 | 50 | 50 | 28.4 | PASS | opamp_c fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 83.4 | 50 | 50 | 33.4 | PASS | opamp_c fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 121.4 | 50 | 50 | 71.4 | PASS | opamp_c fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 99.4 | 50 | 50 | 49.4 | PASS | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 67.8 | 50 | 50 | 17.8 | PASS | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 125.7 | 50 | 50 | 75.7 | PASS | opamp_c sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 102.4 | 50 | 50 | 52.4 | PASS | opamp_c sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 105.1 | 50 | 50 | 55.1 | PASS | opamp_c sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 95.9 | 50 | 50 | 45.9 | PASS | opamp_c sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 90.7 | 50 | 50 | 40.7 | PASS | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 69.3 | 50 | 50 | 19.3 | PASS | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 79.0 | 50 | 50 | 29.0 | PASS | opamp_c sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 92.5 | 50 | 50 | 42.5 | PASS | opamp_c ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 108.1 | 50 | 50 | 58.1 | PASS | opamp_c ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 103.2 | 50 | 50 | 53.2 | PASS | opamp_c ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 110.1 | 50 | 50 | 60.1 | PASS | opamp_c ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 80.4 | 50 | 50 | 30.4 | PASS | opamp_c ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 93.6 | 50 | 50 | 43.6 | PASS | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | — | 50 | 50 | — | FAIL (measurement slew missing) | opamp_c tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 128.4 | 50 | 50 | 78.4 | PASS | opamp_c tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 104.2 | 50 | 50 | 54.2 | PASS | opamp_c tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 111.3 | 50 | 50 | 61.3 | PASS | opamp_c tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 75.7 | 50 | 50 | 25.7 | PASS | opamp_c tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 113.2 | 50 | 50 | 63.2 | PASS | opamp_c tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 68.5 | 50 | 50 | 18.5 | PASS | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 69.8 | 50 | 50 | 19.8 | PASS | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 74.4 | 50 | 50 | 24.4 | PASS | opamp_c tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c ff_m40C_1p62V step |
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
| ss_125C_1p80V | settle (ns) | 440.9 | 20 | 20 | -420.9 | FAIL | opamp_c ss_125C_1p80V step |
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
| tt_27C_1p80V | settle (ns) | 465.1 | 20 | 20 | -445.1 | FAIL | opamp_c tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | — | 20 | 20 | — | FAIL (measurement settle missing) | opamp_c tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.95 | 2 | 2 | 0.0494 | PASS | opamp_c tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 530.7 | 600 | 600 | 69.3 | PASS | opamp_c ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 561.0 | 600 | 600 | 39.0 | PASS | opamp_c ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 591.1 | 600 | 600 | 8.95 | PASS | opamp_c ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 423.8 | 600 | 600 | 176.2 | PASS | opamp_c ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 455.2 | 600 | 600 | 144.8 | PASS | opamp_c ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 486.3 | 600 | 600 | 113.7 | PASS | opamp_c ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 351.3 | 600 | 600 | 248.7 | PASS | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 383.2 | 600 | 600 | 216.8 | PASS | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 414.7 | 600 | 600 | 185.3 | PASS | opamp_c ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 563.4 | 600 | 600 | 36.6 | PASS | opamp_c fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 593.4 | 600 | 600 | 6.57 | PASS | opamp_c fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 623.0 | 600 | 600 | -23.0 | FAIL | opamp_c fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 435.3 | 600 | 600 | 164.7 | PASS | opamp_c fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 465.7 | 600 | 600 | 134.3 | PASS | opamp_c fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 495.9 | 600 | 600 | 104.1 | PASS | opamp_c fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 360.1 | 600 | 600 | 239.9 | PASS | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 390.6 | 600 | 600 | 209.4 | PASS | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 420.7 | 600 | 600 | 179.3 | PASS | opamp_c fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 480.7 | 600 | 600 | 119.3 | PASS | opamp_c sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 512.8 | 600 | 600 | 87.2 | PASS | opamp_c sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 544.2 | 600 | 600 | 55.8 | PASS | opamp_c sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 388.0 | 600 | 600 | 212.0 | PASS | opamp_c sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 422.4 | 600 | 600 | 177.6 | PASS | opamp_c sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 455.6 | 600 | 600 | 144.4 | PASS | opamp_c sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 313.1 | 600 | 600 | 286.9 | PASS | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 349.5 | 600 | 600 | 250.5 | PASS | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 383.5 | 600 | 600 | 216.5 | PASS | opamp_c sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 493.6 | 600 | 600 | 106.4 | PASS | opamp_c ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 524.9 | 600 | 600 | 75.1 | PASS | opamp_c ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 555.6 | 600 | 600 | 44.4 | PASS | opamp_c ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 398.6 | 600 | 600 | 201.4 | PASS | opamp_c ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 431.8 | 600 | 600 | 168.2 | PASS | opamp_c ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 464.1 | 600 | 600 | 135.9 | PASS | opamp_c ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 323.8 | 600 | 600 | 276.2 | PASS | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 358.2 | 600 | 600 | 241.8 | PASS | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 391.2 | 600 | 600 | 208.8 | PASS | opamp_c ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 508.2 | 600 | 600 | 91.8 | PASS | opamp_c tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 538.9 | 600 | 600 | 61.1 | PASS | opamp_c tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 569.2 | 600 | 600 | 30.8 | PASS | opamp_c tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 411.1 | 600 | 600 | 188.9 | PASS | opamp_c tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 443.2 | 600 | 600 | 156.8 | PASS | opamp_c tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 474.9 | 600 | 600 | 125.1 | PASS | opamp_c tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 338.1 | 600 | 600 | 261.9 | PASS | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 371.0 | 600 | 600 | 229.0 | PASS | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 403.2 | 600 | 600 | 196.8 | PASS | opamp_c tt_m40C_1p98V op |
| ff_125C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ff_125C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ff_125C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ff_27C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ff_27C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ff_27C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ff_m40C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ff_m40C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ff_m40C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| fs_125C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| fs_125C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| fs_125C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| fs_27C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| fs_27C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| fs_27C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| fs_m40C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| fs_m40C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| fs_m40C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| sf_125C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| sf_125C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| sf_125C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| sf_27C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| sf_27C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| sf_27C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| sf_m40C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| sf_m40C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| sf_m40C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ss_125C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ss_125C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ss_27C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ss_27C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ss_27C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ss_m40C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ss_m40C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| ss_m40C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| tt_125C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| tt_125C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| tt_125C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| tt_27C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| tt_27C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| tt_m40C_1p62V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| tt_m40C_1p80V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |
| tt_m40C_1p98V | area (mm2) | 0.0191 | 0.015 | 0.015 | -0.0041 | FAIL | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_125C_1p62V | gain_margin | 1.59 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.281 | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.3 | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 127.5 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | — FAILED measurement slew_fall missing | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 15.7 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -1.14 | opamp_c ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 478.4 | opamp_c ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 52.3 | opamp_c ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 66.6 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 43.5 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 42.0 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 65.3 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 39.1 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 42.0 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 278.3 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 22.8 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 18.2 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 97.5 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.54 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.13 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 0 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 17.9 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 4.82e-14 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 81.0 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 1.62 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.296 | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.48 | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 134.8 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 99.7 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 15.6 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -1.22 | opamp_c ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 505.9 | opamp_c ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 55.2 | opamp_c ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 68.1 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 42.8 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 41.5 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 66.3 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 39.0 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 41.4 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 278.9 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 22.6 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 17.9 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 96.1 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.543 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.31 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 0 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 18.9 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 5.82e-14 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 81.3 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 1.49 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.311 | opamp_c ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.65 | opamp_c ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 142.9 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | — FAILED measurement slew_fall missing | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 14.8 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -1.29 | opamp_c ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 533.1 | opamp_c ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 58.0 | opamp_c ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 68.5 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 42.2 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 40.9 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 66.7 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 38.9 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 40.9 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 279.7 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 22.4 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 17.7 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 94.9 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.547 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.49 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 0 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 19.9 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 7.19e-14 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 81.9 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_c ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 0.301 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.221 | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.35 | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 110.7 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 97.9 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 61.3 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -0.284 | opamp_c ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 381.2 | opamp_c ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 42.6 | opamp_c ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 73.0 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 69.0 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 59.9 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 70.0 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 40.7 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 59.7 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 278.3 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 21.2 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 16.1 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 87.9 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.365 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 1.05 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 14.4 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.92e-19 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 84.8 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 0.305 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.23 | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.52 | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 119.7 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 117.6 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 56.7 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -0.317 | opamp_c ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 409.6 | opamp_c ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 45.5 | opamp_c ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 76.4 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 67.3 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 59.9 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 70.8 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 41.2 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 59.8 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 276.9 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 20.9 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 15.7 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 85.9 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.369 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.22 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 15.4 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 6.28e-19 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 85.1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 0.294 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.24 | opamp_c ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.69 | opamp_c ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 127.4 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 118.2 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 54.4 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -0.342 | opamp_c ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 437.7 | opamp_c ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 48.5 | opamp_c ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 77.6 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 66.0 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 59.6 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 71.3 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 41.6 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 59.5 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 276.3 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 20.6 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 15.3 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 84.4 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.372 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.4 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 16.4 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.13e-18 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 85.6 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_c ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 0.245 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.183 | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.38 | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 97.5 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 72.2 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 173.1 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | -0.0368 | opamp_c ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 315.5 | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 35.8 | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 72.8 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 77.7 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 66.7 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 71.0 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 40.5 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 65.5 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 272.9 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 19.6 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 14.2 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 79.2 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.246 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.975 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 11.9 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 7.02e-25 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 87.4 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 0.191 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.191 | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.55 | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 105.9 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 72.6 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 172.4 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | -0.0668 | opamp_c ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 344.3 | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 38.9 | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 77.8 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 79.7 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 68.4 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 72.3 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 41.1 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 67.5 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 269.7 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 19.2 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 13.7 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 76.9 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.249 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.15 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 13.0 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 1.04e-21 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 87.6 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 0.0774 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.198 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.73 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 113.8 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 74.9 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 169.8 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | -0.0874 | opamp_c ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 372.8 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 41.9 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 79.6 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 81.6 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 68.7 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 72.9 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 41.7 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 68.0 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 267.8 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 18.9 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 13.4 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 75.2 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.253 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.33 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 14.0 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 3.38e-09 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 2.02 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 87.8 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_c ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 5.17 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.305 | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.29 | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 131.8 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | — FAILED measurement slew_fall missing | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 29.6 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -2.8 | opamp_c fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 508.6 | opamp_c fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 54.7 | opamp_c fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 58.6 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 31.3 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 30.4 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 58.4 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 30.8 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 30.4 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 309.5 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 24.6 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 19.3 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 104.3 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.65 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.17 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 18.9 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 2.62e-15 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 80.3 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 5.81 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.325 | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.47 | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 140.9 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 100.0 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 29.0 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -3 | opamp_c fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 535.9 | opamp_c fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 57.6 | opamp_c fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 59.5 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 30.7 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 29.9 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 59.3 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 30.3 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 29.9 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 310.9 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 24.5 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 19.1 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 103.2 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.654 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.34 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 0 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 19.9 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 3.27e-15 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 80.3 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 6.5 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.345 | opamp_c fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.64 | opamp_c fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 146.4 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | — FAILED measurement slew_fall missing | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 27.8 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -3.19 | opamp_c fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 562.7 | opamp_c fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 60.4 | opamp_c fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 59.7 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 30.2 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 29.4 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 59.5 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 29.8 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 29.4 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 312.4 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 24.4 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 18.9 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 102.2 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.657 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.52 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 0 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 20.9 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 4.24e-15 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 80.8 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_c fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | -0.287 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.234 | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.34 | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 111.1 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 78.4 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 26.3 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | -0.338 | opamp_c fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 392.0 | opamp_c fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 43.2 | opamp_c fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 71.4 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 58.4 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 54.0 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 68.6 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 40.4 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 53.9 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 299.2 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 22.4 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 16.7 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 91.9 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.472 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.09 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 0 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 14.6 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.24e-20 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 84.3 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | -0.335 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.246 | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.51 | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 118.4 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 83.4 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 21.4 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | -0.38 | opamp_c fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 419.5 | opamp_c fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 46.2 | opamp_c fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 73.7 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 57.0 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 53.4 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 69.6 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 40.8 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 53.3 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 298.6 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 22.1 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 16.3 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 90.2 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.476 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.26 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 0 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 15.6 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 2.62e-20 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 84.5 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | -0.305 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.258 | opamp_c fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.68 | opamp_c fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 128.8 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 121.4 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 20.1 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | -0.415 | opamp_c fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 446.8 | opamp_c fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 49.1 | opamp_c fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 74.4 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 55.9 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 52.7 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 70.0 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 41.1 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 52.7 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 298.4 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 21.9 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 16.0 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 88.8 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.479 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.44 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 0 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 16.6 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 1.07e-19 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 84.9 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_c fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | -0.612 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.192 | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.37 | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 99.4 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 108.2 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 112.5 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | -0.0125 | opamp_c fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 323.8 | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 36.3 | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 74.3 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 76.5 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 67.7 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 71.1 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 40.4 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 66.6 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 291.4 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 20.7 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 14.7 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 82.5 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.353 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 1.02 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 12.1 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 1.04e-23 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 86.8 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | -0.718 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.201 | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.54 | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 106.7 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 67.8 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 106.7 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | -0.0395 | opamp_c fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 351.5 | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 39.1 | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 78.1 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 80.0 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 68.2 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 71.9 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 40.9 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 67.5 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 289.4 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 20.3 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 14.3 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 80.6 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.356 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.2 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 13.1 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 4.17e-10 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.5 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 87.0 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | -0.877 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.209 | opamp_c fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.72 | opamp_c fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 115.4 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | — FAILED measurement slew_fall missing | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 95.2 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | -0.0601 | opamp_c fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 378.9 | opamp_c fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 41.8 | opamp_c fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 79.5 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 84.4 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 67.9 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 72.5 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 41.4 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 67.3 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 288.2 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 20.1 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 14.0 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 79.1 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.359 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.37 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 14.1 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 1.97e-05 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.67 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 87.3 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_c fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | -0.655 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.262 | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.32 | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 123.8 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | — FAILED measurement slew_fall missing | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 200.0 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.381 | opamp_c sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 432.5 | opamp_c sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 48.2 | opamp_c sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 69.3 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 70.1 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 59.6 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 68.1 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 41.0 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 59.2 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 264.9 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 22.1 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 18.0 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 95.9 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.284 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.957 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 16.4 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 7.79e-14 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 83.1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | -0.82 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.273 | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.49 | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 133.0 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 125.7 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 202.0 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | -0.423 | opamp_c sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 461.8 | opamp_c sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 51.1 | opamp_c sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 75.5 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 68.6 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 60.7 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 69.6 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 41.5 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 60.5 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 263.1 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 21.7 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 17.5 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 93.5 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.288 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.13 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 17.4 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 8.15e-14 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 83.4 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | -0.908 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.284 | opamp_c sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.66 | opamp_c sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 137.9 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 102.4 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 210.3 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | -0.449 | opamp_c sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 490.3 | opamp_c sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 53.9 | opamp_c sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 77.9 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 67.6 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 60.7 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 70.0 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 41.8 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 60.5 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 262.7 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 21.4 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 17.1 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 91.8 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.292 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.31 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 18.5 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 8.5e-14 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 83.9 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_c sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | -0.583 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.212 | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.36 | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 106.8 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 105.1 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | — FAILED measurement settle_fall missing | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | -0.0904 | opamp_c sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 348.4 | opamp_c sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 39.6 | opamp_c sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 64.5 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 80.6 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 61.4 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 64.9 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 40.2 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 60.0 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 273.9 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 21.1 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 16.2 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 88.3 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.112 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.857 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 13.4 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 5.24e-19 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 86.7 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | -0.822 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.221 | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.53 | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 115.4 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | — FAILED measurement slew_fall missing | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | — FAILED measurement settle_fall missing | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | -0.149 | opamp_c sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 379.8 | opamp_c sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 42.6 | opamp_c sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 74.4 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 83.0 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 66.7 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 70.4 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 41.0 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 65.7 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 267.8 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 20.4 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 15.5 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 84.6 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.115 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 1.03 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 14.5 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.8e-19 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 86.9 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | -0.874 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.229 | opamp_c sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.71 | opamp_c sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 122.8 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 95.9 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | — FAILED measurement settle_fall missing | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.176 | opamp_c sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 410.0 | opamp_c sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 45.6 | opamp_c sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 78.1 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 84.8 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 68.0 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 71.0 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 41.6 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 67.1 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 265.4 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 20.0 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 15.0 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 82.4 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.118 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.21 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 15.6 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.3e-19 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 87.2 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_c sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | -0.184 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.176 | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.39 | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 90.7 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 93.6 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 119.5 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | — FAILED measurement settle_fall missing | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | 0.145 | opamp_c sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 280.4 | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 32.7 | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 57.7 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 75.2 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 56.6 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 57.1 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 39.2 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 54.6 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 279.0 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 20.3 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 14.9 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 82.9 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | 0.0339 | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.783 | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | 0 | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 10.9 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 4.2e-25 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 89.2 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | -0.76 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.183 | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.57 | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 100.2 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 69.3 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | — FAILED measurement settle_fall missing | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | 0.0419 | opamp_c sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 313.8 | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 35.8 | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 71.9 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 76.3 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 67.2 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 70.4 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 40.6 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 65.6 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 265.1 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 19.1 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 13.8 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 76.9 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | 0.0367 | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.959 | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | 1 | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 12.0 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 5.53e-25 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 89.3 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | -0.75 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.191 | opamp_c sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.74 | opamp_c sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 109.4 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 79.0 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | — FAILED measurement settle_fall missing | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | 0.00896 | opamp_c sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 344.7 | opamp_c sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 38.8 | opamp_c sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 77.0 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 77.0 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 69.8 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 71.7 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 41.4 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 68.4 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 260.3 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 18.5 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 13.2 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 74.1 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | 0.0385 | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.14 | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | 1 | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 13.2 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 6.74e-25 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 89.4 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_c sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | -1.46 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.272 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.31 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 124.7 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 92.5 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 83.9 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | -0.426 | opamp_c ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 444.6 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 49.0 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 69.8 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 61.5 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 56.0 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 67.6 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 40.9 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 55.8 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 278.8 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 22.9 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 18.4 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 98.4 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.387 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.996 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 16.7 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.71e-15 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 82.7 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | -1.64 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.285 | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.48 | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 134.4 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 108.1 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 440.9 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 76.0 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | -0.47 | opamp_c ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 473.1 | opamp_c ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 51.8 | opamp_c ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 74.3 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 60.2 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 56.0 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 68.7 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 41.2 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 55.9 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 277.9 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 22.6 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 18.0 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 96.4 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.391 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.17 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 17.7 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 5.06e-15 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 82.9 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | -1.74 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.297 | opamp_c ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.65 | opamp_c ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 140.7 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 103.2 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 73.5 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | -0.501 | opamp_c ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 501.0 | opamp_c ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 54.6 | opamp_c ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 75.9 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 59.3 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 55.6 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 69.2 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 41.6 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 55.5 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 277.8 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 22.3 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 17.6 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 94.8 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.395 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.35 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 18.7 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.46e-15 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 83.4 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_c ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | -1.69 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.219 | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.35 | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 110.1 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 119.2 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | — FAILED measurement settle_fall missing | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | -0.0889 | opamp_c ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 358.4 | opamp_c ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 40.2 | opamp_c ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 67.9 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 82.9 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 63.5 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 67.9 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 40.3 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 62.3 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 284.7 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 21.6 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 16.4 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 89.9 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.213 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.899 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 0 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 13.6 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.46e-20 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 86.2 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | -1.86 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.229 | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.52 | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 117.7 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 80.4 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | — FAILED measurement settle_fall missing | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | -0.133 | opamp_c ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 388.6 | opamp_c ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 43.1 | opamp_c ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 75.7 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 88.1 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 66.9 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 70.3 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 41.0 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 66.1 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 280.7 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 21.1 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 15.8 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 86.9 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.217 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.08 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 14.6 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.76e-20 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 86.4 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | -1.87 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.238 | opamp_c ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.7 | opamp_c ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 125.7 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | — FAILED measurement slew_fall missing | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | — FAILED measurement settle_fall missing | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | -0.158 | opamp_c ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 418.0 | opamp_c ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 46.1 | opamp_c ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 78.6 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 94.9 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 67.5 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 70.7 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 41.5 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 66.9 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 279.0 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 20.7 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 15.4 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 84.8 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.221 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.25 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 15.7 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.11e-20 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 86.7 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_c ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | -1.34 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.182 | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.39 | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 93.6 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 96.1 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 172.7 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | — FAILED measurement settle_fall missing | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | 0.119 | opamp_c ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 290.6 | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 33.2 | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 62.9 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 75.0 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 61.3 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 63.1 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 39.7 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 59.4 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 283.7 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 20.4 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 14.8 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 82.6 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.106 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.827 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 11.1 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 5.63e-27 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 88.8 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | -1.68 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.19 | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.56 | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 102.9 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | — FAILED measurement slew_fall missing | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | — FAILED measurement settle_fall missing | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | 0.0546 | opamp_c ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 322.0 | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 36.2 | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 74.2 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 76.1 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 69.2 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 71.0 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 40.7 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 67.5 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 275.4 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 19.6 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 14.0 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 78.4 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.108 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 1 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 12.2 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 1.08e-26 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 88.8 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | -1.76 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.197 | opamp_c ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.73 | opamp_c ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 111.7 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | — FAILED measurement slew_fall missing | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | — FAILED measurement settle_fall missing | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | 0.0278 | opamp_c ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 352.0 | opamp_c ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 39.2 | opamp_c ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 78.3 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 76.8 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 71.1 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 71.7 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 41.4 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 69.6 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 271.8 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 19.1 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 13.5 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 76.0 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.111 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.18 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 13.3 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.43e-26 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 89.0 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_c ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | -0.371 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.275 | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.3 | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 126.1 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | — FAILED measurement slew_fall missing | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 26.7 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.655 | opamp_c tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 457.9 | opamp_c tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 50.3 | opamp_c tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 69.5 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 52.7 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 49.9 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 67.2 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 40.7 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 49.9 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 277.4 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 22.8 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 18.3 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 97.8 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.463 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.07 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 0 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 17.2 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.55e-14 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 81.9 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | -0.303 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.289 | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.48 | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 136.0 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 128.4 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 26.1 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.705 | opamp_c tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 485.8 | opamp_c tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 53.1 | opamp_c tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 72.2 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 51.8 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 49.5 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 68.3 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 41.0 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 49.5 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 277.3 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 22.5 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 17.9 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 96.1 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.467 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.24 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 0 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 18.2 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.76e-14 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 82.2 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | -0.393 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.302 | opamp_c tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.65 | opamp_c tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 140.7 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 104.2 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 26.0 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.747 | opamp_c tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 513.2 | opamp_c tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 55.9 | opamp_c tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 73.1 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 51.1 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 49.0 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 68.7 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 41.2 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 48.9 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 277.7 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 22.3 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 17.6 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 94.7 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.47 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.42 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 0 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 19.2 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.02e-14 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 82.7 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_c tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | -0.609 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.22 | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.35 | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 111.3 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 115.0 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 229.6 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | -0.175 | opamp_c tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 369.7 | opamp_c tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 41.3 | opamp_c tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 71.5 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 86.5 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 63.3 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 69.6 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 40.6 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 62.7 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 280.8 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 21.3 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 16.2 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 88.6 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.289 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.973 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 13.9 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 7.58e-20 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 85.5 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 1 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | -0.734 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.23 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.52 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 118.3 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 75.7 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 465.1 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 246.8 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | -0.209 | opamp_c tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 398.9 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 44.3 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 76.7 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 80.6 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 64.4 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 70.6 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 41.1 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 64.0 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 278.4 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 20.9 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 15.7 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 86.2 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.293 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.15 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 15.0 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1.03e-19 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 85.8 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 1 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 68.8 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.0058 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 237.2 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | -16.4 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 0.215 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -7.61 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.66 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 2.36 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.588 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | -0.927 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.239 | opamp_c tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.7 | opamp_c tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 127.6 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 113.2 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 245.0 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | -0.232 | opamp_c tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 427.6 | opamp_c tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 47.2 | opamp_c tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 78.6 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 77.8 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 64.4 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 71.1 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 41.6 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 64.1 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 277.3 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 20.6 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 15.3 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 84.5 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.296 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.33 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 16.1 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.42e-19 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 86.2 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 1 | opamp_c tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | -0.599 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.183 | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.38 | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 95.9 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 68.5 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | — FAILED measurement settle_fall missing | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | 0.0377 | opamp_c tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 303.6 | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 34.5 | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 69.0 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 75.7 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 65.6 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 68.9 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 40.2 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 63.9 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 277.0 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 19.9 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 14.4 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 80.3 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.175 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.902 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 0 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 11.5 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 5.74e-26 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 88.1 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | -0.803 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.19 | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.56 | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 104.4 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 69.8 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | — FAILED measurement settle_rise missing | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | — FAILED measurement settle_fall missing | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | -0.00208 | opamp_c tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 333.4 | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 37.6 | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 76.5 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 76.9 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 69.6 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 71.7 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 41.0 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 68.2 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 272.0 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 19.3 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 13.8 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 77.4 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.177 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.08 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 12.6 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 2.28e-25 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 88.2 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | -0.904 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.198 | opamp_c tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.73 | opamp_c tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 113.5 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 74.4 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 150.2 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | — FAILED measurement settle_fall missing | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | -0.0247 | opamp_c tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 362.7 | opamp_c tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 40.6 | opamp_c tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 79.2 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 77.8 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 70.5 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 72.3 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 41.6 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 69.4 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 269.4 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 19.0 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 13.4 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 75.4 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.18 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.26 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 13.7 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.89e-22 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 88.4 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_c tt_m40C_1p98V startup |
