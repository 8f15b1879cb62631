# opamp_c: Indirect compensation through a cascode node (45 corners)

> provenance: git 377e2d33143d (dirty tree); spec 1ce2b293aee0431f; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 61.3 | fs_125C_1p62V | >= 60 | >= 60 | 1.3 | 0/45 |
| Unity-gain frequency of the loop gain | MHz | 107.4 | sf_m40C_1p62V | >= 100 | >= 100 | 7.36 | 0/45 |
| Phase margin, unity-gain buffer, 2 pF | deg | 66.1 | fs_125C_1p62V | >= 60 | >= 60 | 6.11 | 0/45 |
| Linear output range (open-loop gain above half its peak) | V | 1.03 | fs_125C_1p62V | >= 1.0 | >= 1.0 | 0.0343 | 0/45 |
| Slew rate, 10-90 %, slower edge | V/us | 70.9 | sf_m40C_1p62V | >= 50 | >= 50 | 20.9 | 0/45 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 23.9 | sf_m40C_1p62V | <= 20 | <= 20 | -3.92 | 4/45 **FAIL** |
| Input offset, mismatch sigma | mV | 1.73 | tt_27C_1p80V | <= 2 | <= 2 | 0.273 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 580.7 | fs_125C_1p98V | <= 600 | <= 600 | 19.3 | 0/45 |
| Area | mm2 | 0.0137 | ff_125C_1p62V | <= 0.015 | <= 0.015 | 0.0013 | 0/45 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.727 mV over 64 samples, 95 % interval 1.471 .. 2.092 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 65.8 | 60 | 60 | 5.79 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 66.4 | 60 | 60 | 6.41 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 66.9 | 60 | 60 | 6.88 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 68.5 | 60 | 60 | 8.48 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 68.8 | 60 | 60 | 8.77 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 69.0 | 60 | 60 | 8.99 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 69.1 | 60 | 60 | 9.11 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 69.4 | 60 | 60 | 9.36 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 69.6 | 60 | 60 | 9.56 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 61.3 | 60 | 60 | 1.3 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 62.8 | 60 | 60 | 2.76 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 63.9 | 60 | 60 | 3.91 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 67.4 | 60 | 60 | 7.39 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 68.0 | 60 | 60 | 7.95 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 68.4 | 60 | 60 | 8.38 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 69.0 | 60 | 60 | 8.96 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 69.3 | 60 | 60 | 9.3 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 69.6 | 60 | 60 | 9.57 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 68.4 | 60 | 60 | 8.41 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 68.6 | 60 | 60 | 8.58 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 68.7 | 60 | 60 | 8.68 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 69.1 | 60 | 60 | 9.1 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 69.3 | 60 | 60 | 9.27 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 69.4 | 60 | 60 | 9.4 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 69.0 | 60 | 60 | 9.02 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 69.3 | 60 | 60 | 9.28 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 69.5 | 60 | 60 | 9.47 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 67.9 | 60 | 60 | 7.92 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 68.3 | 60 | 60 | 8.25 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 68.5 | 60 | 60 | 8.5 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 69.3 | 60 | 60 | 9.26 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 69.5 | 60 | 60 | 9.47 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 69.6 | 60 | 60 | 9.62 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 69.4 | 60 | 60 | 9.42 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 69.7 | 60 | 60 | 9.66 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 69.8 | 60 | 60 | 9.85 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 67.0 | 60 | 60 | 7.04 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 67.5 | 60 | 60 | 7.49 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 67.8 | 60 | 60 | 7.82 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 68.9 | 60 | 60 | 8.94 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 69.2 | 60 | 60 | 9.18 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 69.4 | 60 | 60 | 9.36 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 69.3 | 60 | 60 | 9.31 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 69.6 | 60 | 60 | 9.55 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 69.7 | 60 | 60 | 9.74 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 120.0 | 100 | 100 | 20.0 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 126.4 | 100 | 100 | 26.4 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 132.5 | 100 | 100 | 32.5 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 118.2 | 100 | 100 | 18.2 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 126.7 | 100 | 100 | 26.7 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 134.9 | 100 | 100 | 34.9 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 119.2 | 100 | 100 | 19.2 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 130.3 | 100 | 100 | 30.3 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 140.9 | 100 | 100 | 40.9 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 119.9 | 100 | 100 | 19.9 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 126.8 | 100 | 100 | 26.8 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 133.2 | 100 | 100 | 33.2 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 118.6 | 100 | 100 | 18.6 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 126.8 | 100 | 100 | 26.8 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 134.7 | 100 | 100 | 34.7 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 120.1 | 100 | 100 | 20.1 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 130.6 | 100 | 100 | 30.6 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 140.7 | 100 | 100 | 40.7 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 116.3 | 100 | 100 | 16.3 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 123.2 | 100 | 100 | 23.2 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 129.4 | 100 | 100 | 29.4 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 111.9 | 100 | 100 | 11.9 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 122.1 | 100 | 100 | 22.1 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 130.9 | 100 | 100 | 30.9 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 107.4 | 100 | 100 | 7.36 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 121.8 | 100 | 100 | 21.8 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 133.6 | 100 | 100 | 33.6 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 117.7 | 100 | 100 | 17.7 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 124.5 | 100 | 100 | 24.5 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 130.7 | 100 | 100 | 30.7 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 114.8 | 100 | 100 | 14.8 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 124.4 | 100 | 100 | 24.4 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 133.0 | 100 | 100 | 33.0 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 112.3 | 100 | 100 | 12.3 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 125.6 | 100 | 100 | 25.6 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 137.2 | 100 | 100 | 37.2 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 118.7 | 100 | 100 | 18.7 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 125.2 | 100 | 100 | 25.2 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 131.4 | 100 | 100 | 31.4 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 117.0 | 100 | 100 | 17.0 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 125.9 | 100 | 100 | 25.9 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 134.4 | 100 | 100 | 34.4 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 116.7 | 100 | 100 | 16.7 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 128.7 | 100 | 100 | 28.7 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 139.8 | 100 | 100 | 39.8 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 66.3 | 60 | 60 | 6.33 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 66.4 | 60 | 60 | 6.45 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 66.5 | 60 | 60 | 6.54 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 69.8 | 60 | 60 | 9.84 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 70.0 | 60 | 60 | 9.97 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 70.1 | 60 | 60 | 10.1 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 72.9 | 60 | 60 | 12.9 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 73.0 | 60 | 60 | 13.0 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 73.1 | 60 | 60 | 13.1 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 66.1 | 60 | 60 | 6.11 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 66.1 | 60 | 60 | 6.13 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 66.2 | 60 | 60 | 6.17 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | 69.2 | 60 | 60 | 9.17 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | 69.3 | 60 | 60 | 9.3 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | 69.4 | 60 | 60 | 9.43 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | 72.1 | 60 | 60 | 12.1 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | 72.2 | 60 | 60 | 12.2 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | 72.3 | 60 | 60 | 12.3 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | 67.4 | 60 | 60 | 7.41 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | 67.5 | 60 | 60 | 7.54 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | 67.6 | 60 | 60 | 7.63 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | 71.7 | 60 | 60 | 11.7 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | 71.8 | 60 | 60 | 11.8 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | 71.9 | 60 | 60 | 11.9 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 75.3 | 60 | 60 | 15.3 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | 75.3 | 60 | 60 | 15.3 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | 75.3 | 60 | 60 | 15.3 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 67.2 | 60 | 60 | 7.18 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | 67.4 | 60 | 60 | 7.35 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | 67.5 | 60 | 60 | 7.5 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | 71.2 | 60 | 60 | 11.2 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | 71.4 | 60 | 60 | 11.4 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | 74.7 | 60 | 60 | 14.7 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | 74.7 | 60 | 60 | 14.7 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | 74.7 | 60 | 60 | 14.7 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | 66.8 | 60 | 60 | 6.82 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | 67.0 | 60 | 60 | 6.97 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | 67.1 | 60 | 60 | 7.1 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | 70.5 | 60 | 60 | 10.5 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 70.6 | 60 | 60 | 10.6 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | 70.8 | 60 | 60 | 10.8 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | 73.8 | 60 | 60 | 13.8 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | 73.9 | 60 | 60 | 13.9 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | 74.0 | 60 | 60 | 14.0 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.07 | 1.0 | 1.0 | 0.0651 | PASS | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.225 | PASS | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.387 | PASS | opamp_c ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.16 | 1.0 | 1.0 | 0.161 | PASS | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.32 | 1.0 | 1.0 | 0.325 | PASS | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.49 | 1.0 | 1.0 | 0.49 | PASS | opamp_c ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.229 | PASS | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.395 | PASS | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.56 | 1.0 | 1.0 | 0.562 | PASS | opamp_c ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.0343 | PASS | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.192 | PASS | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.352 | PASS | opamp_c fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.144 | PASS | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.308 | PASS | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.47 | 1.0 | 1.0 | 0.472 | PASS | opamp_c fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.216 | PASS | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.382 | PASS | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.55 | 1.0 | 1.0 | 0.548 | PASS | opamp_c fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.0977 | PASS | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.26 | 1.0 | 1.0 | 0.259 | PASS | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.422 | PASS | opamp_c sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.186 | PASS | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.35 | PASS | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.52 | 1.0 | 1.0 | 0.516 | PASS | opamp_c sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.25 | 1.0 | 1.0 | 0.252 | PASS | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.419 | PASS | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.59 | 1.0 | 1.0 | 0.586 | PASS | opamp_c sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.08 | 1.0 | 1.0 | 0.0827 | PASS | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.24 | 1.0 | 1.0 | 0.244 | PASS | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.41 | 1.0 | 1.0 | 0.406 | PASS | opamp_c ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.17 | 1.0 | 1.0 | 0.174 | PASS | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.339 | PASS | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.5 | 1.0 | 1.0 | 0.504 | PASS | opamp_c ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.24 | 1.0 | 1.0 | 0.243 | PASS | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.41 | 1.0 | 1.0 | 0.409 | PASS | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.58 | 1.0 | 1.0 | 0.576 | PASS | opamp_c ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.08 | 1.0 | 1.0 | 0.0755 | PASS | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.24 | 1.0 | 1.0 | 0.236 | PASS | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.4 | 1.0 | 1.0 | 0.398 | PASS | opamp_c tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.17 | 1.0 | 1.0 | 0.168 | PASS | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.33 | 1.0 | 1.0 | 0.332 | PASS | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.5 | 1.0 | 1.0 | 0.497 | PASS | opamp_c tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.24 | 1.0 | 1.0 | 0.236 | PASS | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.4 | 1.0 | 1.0 | 0.402 | PASS | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.57 | 1.0 | 1.0 | 0.569 | PASS | opamp_c tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 109.2 | 50 | 50 | 59.2 | PASS | opamp_c ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 115.6 | 50 | 50 | 65.6 | PASS | opamp_c ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 121.9 | 50 | 50 | 71.9 | PASS | opamp_c ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 90.9 | 50 | 50 | 40.9 | PASS | opamp_c ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 97.8 | 50 | 50 | 47.8 | PASS | opamp_c ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 104.6 | 50 | 50 | 54.6 | PASS | opamp_c ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 77.2 | 50 | 50 | 27.2 | PASS | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 84.2 | 50 | 50 | 34.2 | PASS | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 91.2 | 50 | 50 | 41.2 | PASS | opamp_c ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 114.1 | 50 | 50 | 64.1 | PASS | opamp_c fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 120.9 | 50 | 50 | 70.9 | PASS | opamp_c fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 127.6 | 50 | 50 | 77.6 | PASS | opamp_c fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 92.9 | 50 | 50 | 42.9 | PASS | opamp_c fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 99.7 | 50 | 50 | 49.7 | PASS | opamp_c fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 106.4 | 50 | 50 | 56.4 | PASS | opamp_c fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 78.8 | 50 | 50 | 28.8 | PASS | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 85.6 | 50 | 50 | 35.6 | PASS | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 92.3 | 50 | 50 | 42.3 | PASS | opamp_c fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 99.2 | 50 | 50 | 49.2 | PASS | opamp_c sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 105.6 | 50 | 50 | 55.6 | PASS | opamp_c sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 111.9 | 50 | 50 | 61.9 | PASS | opamp_c sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 84.7 | 50 | 50 | 34.7 | PASS | opamp_c sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 91.9 | 50 | 50 | 41.9 | PASS | opamp_c sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 99.1 | 50 | 50 | 49.1 | PASS | opamp_c sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 70.9 | 50 | 50 | 20.9 | PASS | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 78.2 | 50 | 50 | 28.2 | PASS | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 85.6 | 50 | 50 | 35.6 | PASS | opamp_c sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 102.2 | 50 | 50 | 52.2 | PASS | opamp_c ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 108.7 | 50 | 50 | 58.7 | PASS | opamp_c ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 115.0 | 50 | 50 | 65.0 | PASS | opamp_c ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 86.7 | 50 | 50 | 36.7 | PASS | opamp_c ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 93.8 | 50 | 50 | 43.8 | PASS | opamp_c ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 100.9 | 50 | 50 | 50.9 | PASS | opamp_c ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 72.6 | 50 | 50 | 22.6 | PASS | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 79.8 | 50 | 50 | 29.8 | PASS | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 87.1 | 50 | 50 | 37.1 | PASS | opamp_c ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 104.9 | 50 | 50 | 54.9 | PASS | opamp_c tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 111.4 | 50 | 50 | 61.4 | PASS | opamp_c tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 117.7 | 50 | 50 | 67.7 | PASS | opamp_c tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 88.7 | 50 | 50 | 38.7 | PASS | opamp_c tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 95.7 | 50 | 50 | 45.7 | PASS | opamp_c tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 102.7 | 50 | 50 | 52.7 | PASS | opamp_c tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 75.0 | 50 | 50 | 25.0 | PASS | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 82.1 | 50 | 50 | 32.1 | PASS | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 89.2 | 50 | 50 | 39.2 | PASS | opamp_c tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | 15.5 | 20 | 20 | 4.48 | PASS | opamp_c ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | 14.6 | 20 | 20 | 5.37 | PASS | opamp_c ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | 13.9 | 20 | 20 | 6.14 | PASS | opamp_c ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | 16.7 | 20 | 20 | 3.35 | PASS | opamp_c ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | 15.4 | 20 | 20 | 4.55 | PASS | opamp_c ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | 14.5 | 20 | 20 | 5.55 | PASS | opamp_c ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 18.3 | 20 | 20 | 1.66 | PASS | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | 16.7 | 20 | 20 | 3.33 | PASS | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 15.4 | 20 | 20 | 4.63 | PASS | opamp_c ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | 15.2 | 20 | 20 | 4.79 | PASS | opamp_c fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | 14.4 | 20 | 20 | 5.64 | PASS | opamp_c fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | 13.6 | 20 | 20 | 6.37 | PASS | opamp_c fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | 16.6 | 20 | 20 | 3.45 | PASS | opamp_c fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | 15.4 | 20 | 20 | 4.57 | PASS | opamp_c fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | 14.5 | 20 | 20 | 5.52 | PASS | opamp_c fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | 18.1 | 20 | 20 | 1.91 | PASS | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | 16.6 | 20 | 20 | 3.42 | PASS | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | 17.2 | 20 | 20 | 2.85 | PASS | opamp_c fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | 17.1 | 20 | 20 | 2.88 | PASS | opamp_c sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | 15.9 | 20 | 20 | 4.08 | PASS | opamp_c sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | 14.9 | 20 | 20 | 5.05 | PASS | opamp_c sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | 18.8 | 20 | 20 | 1.15 | PASS | opamp_c sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | 16.8 | 20 | 20 | 3.22 | PASS | opamp_c sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | 15.5 | 20 | 20 | 4.52 | PASS | opamp_c sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | 23.9 | 20 | 20 | -3.92 | FAIL | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | 21.1 | 20 | 20 | -1.09 | FAIL | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | 19.0 | 20 | 20 | 1.02 | PASS | opamp_c sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 17.0 | 20 | 20 | 2.99 | PASS | opamp_c ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | 15.9 | 20 | 20 | 4.11 | PASS | opamp_c ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | 15.0 | 20 | 20 | 5.01 | PASS | opamp_c ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | 18.4 | 20 | 20 | 1.62 | PASS | opamp_c ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | 18.7 | 20 | 20 | 1.35 | PASS | opamp_c ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | 17.4 | 20 | 20 | 2.59 | PASS | opamp_c ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | 22.7 | 20 | 20 | -2.69 | FAIL | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | 20.7 | 20 | 20 | -0.681 | FAIL | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | 18.8 | 20 | 20 | 1.2 | PASS | opamp_c ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | 16.3 | 20 | 20 | 3.67 | PASS | opamp_c tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | 15.3 | 20 | 20 | 4.66 | PASS | opamp_c tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | 14.5 | 20 | 20 | 5.5 | PASS | opamp_c tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | 17.4 | 20 | 20 | 2.58 | PASS | opamp_c tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | 16.0 | 20 | 20 | 3.97 | PASS | opamp_c tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | 14.9 | 20 | 20 | 5.06 | PASS | opamp_c tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | 19.6 | 20 | 20 | 0.401 | PASS | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | 19.6 | 20 | 20 | 0.431 | PASS | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | 18.0 | 20 | 20 | 2.04 | PASS | opamp_c tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.73 | 2 | 2 | 0.273 | PASS | opamp_c tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 495.9 | 600 | 600 | 104.1 | PASS | opamp_c ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 523.4 | 600 | 600 | 76.6 | PASS | opamp_c ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 550.4 | 600 | 600 | 49.6 | PASS | opamp_c ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 396.7 | 600 | 600 | 203.3 | PASS | opamp_c ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 425.0 | 600 | 600 | 175.0 | PASS | opamp_c ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 453.1 | 600 | 600 | 146.9 | PASS | opamp_c ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 329.8 | 600 | 600 | 270.2 | PASS | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 358.5 | 600 | 600 | 241.5 | PASS | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 386.9 | 600 | 600 | 213.1 | PASS | opamp_c ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 526.7 | 600 | 600 | 73.3 | PASS | opamp_c fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 554.0 | 600 | 600 | 46.0 | PASS | opamp_c fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 580.7 | 600 | 600 | 19.3 | PASS | opamp_c fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 407.4 | 600 | 600 | 192.6 | PASS | opamp_c fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 434.9 | 600 | 600 | 165.1 | PASS | opamp_c fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 462.1 | 600 | 600 | 137.9 | PASS | opamp_c fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 337.8 | 600 | 600 | 262.2 | PASS | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 365.3 | 600 | 600 | 234.7 | PASS | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 392.6 | 600 | 600 | 207.4 | PASS | opamp_c fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 449.2 | 600 | 600 | 150.8 | PASS | opamp_c sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 478.1 | 600 | 600 | 121.9 | PASS | opamp_c sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 506.3 | 600 | 600 | 93.7 | PASS | opamp_c sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 364.4 | 600 | 600 | 235.6 | PASS | opamp_c sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 395.1 | 600 | 600 | 204.9 | PASS | opamp_c sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 424.9 | 600 | 600 | 175.1 | PASS | opamp_c sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 296.4 | 600 | 600 | 303.6 | PASS | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 328.0 | 600 | 600 | 272.0 | PASS | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 358.6 | 600 | 600 | 241.4 | PASS | opamp_c sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 460.9 | 600 | 600 | 139.1 | PASS | opamp_c ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 489.2 | 600 | 600 | 110.8 | PASS | opamp_c ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 516.9 | 600 | 600 | 83.1 | PASS | opamp_c ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 373.9 | 600 | 600 | 226.1 | PASS | opamp_c ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 403.7 | 600 | 600 | 196.3 | PASS | opamp_c ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 432.9 | 600 | 600 | 167.1 | PASS | opamp_c ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 305.5 | 600 | 600 | 294.5 | PASS | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 336.0 | 600 | 600 | 264.0 | PASS | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 365.8 | 600 | 600 | 234.2 | PASS | opamp_c ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 474.6 | 600 | 600 | 125.4 | PASS | opamp_c tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 502.4 | 600 | 600 | 97.6 | PASS | opamp_c tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 529.7 | 600 | 600 | 70.3 | PASS | opamp_c tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 385.1 | 600 | 600 | 214.9 | PASS | opamp_c tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 414.1 | 600 | 600 | 185.9 | PASS | opamp_c tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 442.7 | 600 | 600 | 157.3 | PASS | opamp_c tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 317.9 | 600 | 600 | 282.1 | PASS | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 347.5 | 600 | 600 | 252.5 | PASS | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 376.6 | 600 | 600 | 223.4 | PASS | opamp_c tt_m40C_1p98V op |
| ff_125C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ff_125C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ff_125C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ff_27C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ff_27C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ff_27C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ff_m40C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ff_m40C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ff_m40C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| fs_125C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| fs_125C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| fs_125C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| fs_27C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| fs_27C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| fs_27C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| fs_m40C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| fs_m40C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| fs_m40C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| sf_125C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| sf_125C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| sf_125C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| sf_27C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| sf_27C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| sf_27C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| sf_m40C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| sf_m40C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| sf_m40C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ss_125C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ss_125C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ss_27C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ss_27C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ss_27C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ss_m40C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ss_m40C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| ss_m40C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| tt_125C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| tt_125C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| tt_125C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| tt_27C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| tt_27C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| tt_m40C_1p62V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| tt_m40C_1p80V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |
| tt_m40C_1p98V | area (mm2) | 0.0137 | 0.015 | 0.015 | 0.0013 | PASS | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_125C_1p62V | gain_margin | 7.77 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | ugf_last | 120.0 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | pm_last | 66.3 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | n_cross | 1 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.259 | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.32 | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 109.2 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 130.2 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | 15.5 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 8.55 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.289 | opamp_c ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 446.1 | opamp_c ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 49.8 | opamp_c ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 81.1 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 68.3 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 60.1 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 68.2 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 42.2 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 60.1 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 126.0 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 16.3 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 16.3 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 81.4 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.228 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.07 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 1 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 17.2 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 4.73e-14 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 80.8 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 7.78 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | ugf_last | 126.4 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | pm_last | 66.4 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | n_cross | 1 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.271 | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.5 | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 115.6 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 136.6 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | 14.6 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 8.15 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.303 | opamp_c ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 470.8 | opamp_c ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 52.5 | opamp_c ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 83.2 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 70.5 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 61.4 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 69.2 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 42.7 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 61.4 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 125.9 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 15.7 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 15.8 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 78.7 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.201 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.25 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 1 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 18.1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 5.72e-14 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 81.1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 7.8 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | ugf_last | 132.5 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | pm_last | 66.5 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | n_cross | 1 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.281 | opamp_c ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.67 | opamp_c ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 121.9 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 142.8 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | 13.9 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 7.8 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.315 | opamp_c ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 495.2 | opamp_c ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 55.2 | opamp_c ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 83.1 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 72.9 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 62.5 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 70.0 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 43.1 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 62.4 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 125.8 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 15.3 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 15.2 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 76.2 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.175 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.42 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 1 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 19.1 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 7.08e-14 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 81.7 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_c ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 8.19 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | ugf_last | 118.2 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | pm_last | 69.8 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | n_cross | 1 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.21 | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.37 | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 90.9 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 112.8 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | 16.7 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 8.8 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -0.00477 | opamp_c ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 356.2 | opamp_c ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 40.5 | opamp_c ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 76.1 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 70.3 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 72.8 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 70.2 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 42.0 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 71.0 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 105.9 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 13.8 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 13.8 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 68.9 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.0775 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 0.994 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 13.7 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.9e-19 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 84.6 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 8.12 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | ugf_last | 126.7 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | pm_last | 70.0 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | n_cross | 1 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.219 | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.54 | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 97.8 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 119.5 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | 15.4 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 8.32 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -0.0292 | opamp_c ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 381.7 | opamp_c ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 43.4 | opamp_c ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 78.3 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 71.1 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 73.7 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 70.8 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 42.6 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 72.3 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 105.7 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 13.2 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 13.2 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 65.9 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.0619 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.17 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 14.7 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 6.29e-19 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 85.0 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 8.07 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | ugf_last | 134.9 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | pm_last | 70.1 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | n_cross | 1 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.229 | opamp_c ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.72 | opamp_c ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 104.6 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 126.4 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | 14.5 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 7.89 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -0.0496 | opamp_c ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 406.9 | opamp_c ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 46.2 | opamp_c ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 79.3 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 71.6 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 74.0 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 71.5 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 43.2 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 72.8 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 105.4 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 12.7 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 12.6 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 63.3 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.0506 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.35 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 15.7 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.14e-18 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 85.3 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_c ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 8.72 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | ugf_last | 119.2 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | pm_last | 72.9 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | n_cross | 1 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.176 | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.41 | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 77.2 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 97.2 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 18.3 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 9.4 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | 0.119 | opamp_c ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 295.7 | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 34.1 | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 76.3 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 69.6 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 75.3 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 72.0 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 42.0 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 72.0 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 88.2 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 11.7 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 11.8 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 58.7 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.0205 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.933 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 11.4 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 7.08e-25 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 87.2 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 8.66 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | ugf_last | 130.3 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | pm_last | 73.0 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | n_cross | 1 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.185 | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.58 | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 84.2 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 104.1 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | 16.7 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 8.77 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | 0.0962 | opamp_c ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 321.4 | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 37.1 | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 79.2 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 70.2 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 77.0 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 72.5 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 42.8 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 74.2 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 87.8 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 11.1 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 11.1 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 55.6 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.0163 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.11 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 12.4 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 1.47e-21 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 87.4 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 8.65 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | ugf_last | 140.9 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | pm_last | 73.1 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | n_cross | 1 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.193 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.75 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 91.2 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 111.4 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 15.4 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 8.22 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | 0.078 | opamp_c ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 347.0 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 39.9 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 80.4 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 70.6 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 77.4 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 73.2 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 43.5 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 75.1 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 87.3 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 10.6 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 10.6 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 53.0 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.0143 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.29 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 13.4 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 4.93e-09 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 2.02 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 87.6 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_c ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 7.59 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | ugf_last | 119.9 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | pm_last | 66.1 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | n_cross | 1 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.284 | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.32 | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 114.1 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 126.9 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | 15.2 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 9.43 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -0.0813 | opamp_c fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 474.7 | opamp_c fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 52.1 | opamp_c fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 71.7 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 72.9 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 61.0 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 65.6 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 42.4 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 60.9 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 133.2 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 16.4 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 16.4 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 82.2 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.361 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.1 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 18.1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 2.56e-15 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 80.1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 7.49 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | ugf_last | 126.8 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | pm_last | 66.1 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | n_cross | 1 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.296 | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.49 | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 120.9 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 135.5 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | 14.4 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 8.76 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -0.118 | opamp_c fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 499.1 | opamp_c fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 54.8 | opamp_c fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 75.8 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 119.0 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 61.0 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 67.9 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 42.8 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 61.0 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 132.5 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 15.8 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 15.9 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 79.3 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.332 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.28 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 0 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 19.1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 3.2e-15 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 80.1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 7.44 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | ugf_last | 133.2 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | pm_last | 66.2 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | n_cross | 1 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.307 | opamp_c fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.66 | opamp_c fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 127.6 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 143.4 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | 13.6 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 8.16 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -0.143 | opamp_c fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 523.2 | opamp_c fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 57.5 | opamp_c fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 78.2 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 80.9 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 61.4 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 69.1 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 43.2 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 61.4 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 131.9 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 15.3 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 15.3 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 76.8 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.305 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.45 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 1 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 20.0 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 4.16e-15 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 80.6 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_c fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | 7.78 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | ugf_last | 118.6 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | pm_last | 69.2 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | n_cross | 1 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.219 | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.36 | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 92.9 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 114.7 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | 16.6 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 8.75 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | 0.227 | opamp_c fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 366.2 | opamp_c fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 41.2 | opamp_c fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 72.5 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 61.5 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 75.0 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 68.5 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 42.0 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 72.4 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 109.6 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 13.9 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 14.0 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 69.8 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.202 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.03 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 1 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 14.0 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.22e-20 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 84.1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | 7.71 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | ugf_last | 126.8 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | pm_last | 69.3 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | n_cross | 1 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.229 | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.54 | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 99.7 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 121.7 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | 15.4 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 8.27 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | 0.19 | opamp_c fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 390.9 | opamp_c fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 43.9 | opamp_c fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 74.9 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 63.4 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 80.6 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 69.7 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 42.6 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 76.0 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 109.2 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 13.4 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 13.4 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 66.8 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.176 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.21 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 1 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 14.9 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 2.57e-20 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 84.3 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | 7.66 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | ugf_last | 134.7 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | pm_last | 69.4 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | n_cross | 1 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.238 | opamp_c fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.71 | opamp_c fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 106.4 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 128.7 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | 14.5 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 7.86 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | 0.16 | opamp_c fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 415.4 | opamp_c fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 46.7 | opamp_c fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 76.5 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 65.0 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 90.5 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 70.6 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 43.1 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 78.8 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 108.8 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 12.8 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 12.8 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 64.2 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.152 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.38 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 1 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 15.9 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 1.04e-19 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 84.7 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_c fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | 8.26 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | ugf_last | 120.1 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | pm_last | 72.1 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | n_cross | 1 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.182 | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.4 | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 78.8 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 99.5 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | 18.1 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 9.26 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | 0.323 | opamp_c fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 303.2 | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 34.5 | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 74.9 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 64.5 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 84.9 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 70.8 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 42.0 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 75.1 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 91.1 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 11.9 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 11.9 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 59.6 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.102 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 0.976 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 11.6 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 5.85e-24 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 86.7 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | 8.18 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | ugf_last | 130.6 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | pm_last | 72.2 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | n_cross | 1 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.19 | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.57 | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 85.6 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 106.5 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | 16.6 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 8.67 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | 0.296 | opamp_c fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 328.1 | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 37.2 | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 77.4 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 65.8 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 88.6 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 71.7 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 42.8 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 77.5 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 90.6 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 11.3 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 11.3 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 56.6 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.0804 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.15 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 12.5 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 3.54e-10 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.5 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 86.8 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | 8.17 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | ugf_last | 140.7 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | pm_last | 72.3 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | n_cross | 1 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.198 | opamp_c fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.75 | opamp_c fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 92.3 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 113.6 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | 17.2 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 8.15 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | 0.273 | opamp_c fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 352.8 | opamp_c fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 39.8 | opamp_c fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 78.8 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 66.8 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 98.4 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 72.5 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 43.4 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 79.2 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 90.1 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 10.8 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 10.8 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 54.0 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.0627 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.33 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 13.5 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 1.85e-05 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.67 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 87.1 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_c fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | 7.96 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | ugf_last | 116.3 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | pm_last | 67.4 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | n_cross | 1 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.243 | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.34 | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 99.2 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 124.0 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | 17.1 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 10.4 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.18 | opamp_c sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 403.4 | opamp_c sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 45.8 | opamp_c sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 73.4 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 74.4 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 67.9 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 68.2 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 42.0 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 41.3 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 117.2 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 16.3 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 16.4 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 81.4 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.0452 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.905 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 15.7 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 7.75e-14 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 82.9 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | 8.04 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | ugf_last | 123.2 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | pm_last | 67.5 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | n_cross | 1 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.253 | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.51 | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 105.6 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 129.3 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | 15.9 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 9.9 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | -0.211 | opamp_c sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 429.6 | opamp_c sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 48.5 | opamp_c sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 76.8 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 74.5 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 69.7 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 68.5 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 42.5 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 68.8 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 117.8 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 15.7 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 15.8 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 78.5 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.0396 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.08 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 16.7 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 8.12e-14 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 83.2 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | 8.15 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | ugf_last | 129.4 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | pm_last | 67.6 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | n_cross | 1 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.263 | opamp_c sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.69 | opamp_c sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 111.9 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 135.0 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | 14.9 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 9.53 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | -0.235 | opamp_c sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 455.1 | opamp_c sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 51.2 | opamp_c sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 78.1 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 74.3 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 70.4 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 69.0 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 43.0 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 69.7 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 118.3 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 15.2 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 15.2 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 76.0 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.0353 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.26 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 17.7 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 8.5e-14 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 83.7 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_c sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | 8.45 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | ugf_last | 111.9 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | pm_last | 71.7 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | n_cross | 1 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.201 | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.39 | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 84.7 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 108.0 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 18.8 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | 9.24 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | 0.0183 | opamp_c sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 326.7 | opamp_c sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 37.7 | opamp_c sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 70.9 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 71.0 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 69.1 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 70.1 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 41.6 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 66.6 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 100.0 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 13.9 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 14.0 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 69.5 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.0111 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.814 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 12.8 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 5.21e-19 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 86.5 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | 8.4 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | ugf_last | 122.1 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | pm_last | 71.8 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | n_cross | 1 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.21 | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.56 | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 91.9 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 112.9 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | 16.8 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | 8.75 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | -0.0181 | opamp_c sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 354.5 | opamp_c sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 40.5 | opamp_c sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 76.2 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 71.3 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 72.9 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 69.9 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 42.3 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 70.9 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 100.4 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 13.2 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 13.2 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 66.0 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.01 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 0.989 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 13.8 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.79e-19 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 86.7 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | 8.38 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | ugf_last | 130.9 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | pm_last | 71.9 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | n_cross | 1 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.219 | opamp_c sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.73 | opamp_c sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 99.1 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 119.9 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | 15.5 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | 8.26 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.0425 | opamp_c sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 381.6 | opamp_c sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 43.3 | opamp_c sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 78.2 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 71.5 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 74.1 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 70.3 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 43.0 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 72.4 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 100.7 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 12.6 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 12.6 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 63.1 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.00942 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.17 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 14.9 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.31e-19 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 87.0 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_c sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 8.97 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | ugf_last | 107.4 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | pm_last | 75.3 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | n_cross | 1 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.168 | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.42 | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 70.9 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 93.4 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 23.9 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | 9.96 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | 0.151 | opamp_c sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 265.3 | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 31.1 | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 68.1 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 70.5 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 67.0 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 69.7 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 41.2 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 64.0 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 83.7 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 12.1 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 12.1 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 60.4 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.748 | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 10.5 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 4.16e-25 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 89.1 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | 8.78 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | ugf_last | 121.8 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | pm_last | 75.3 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | n_cross | 1 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.176 | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.59 | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 78.2 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 95.8 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 21.1 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | 9.44 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | 0.107 | opamp_c sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 294.0 | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 34.1 | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 75.9 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 70.9 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 73.2 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 71.5 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 42.2 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 70.6 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 83.9 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 11.3 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 11.3 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 56.3 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.924 | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 11.5 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 5.51e-25 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 89.1 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | 8.76 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | ugf_last | 133.6 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | pm_last | 75.3 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | n_cross | 1 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.184 | opamp_c sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.77 | opamp_c sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 85.6 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 103.0 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | 19.0 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | 8.79 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | 0.0835 | opamp_c sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 321.6 | opamp_c sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 36.9 | opamp_c sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 78.8 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 71.2 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 75.1 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 71.8 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 43.1 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 72.8 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 83.9 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 10.7 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 10.7 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 53.2 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.1 | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 12.6 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 6.77e-25 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 89.2 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_c sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 7.52 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | ugf_last | 117.7 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | pm_last | 67.2 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | n_cross | 1 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.251 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.33 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 102.2 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 125.9 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 17.0 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 10.1 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | 0.0123 | opamp_c ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 414.4 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 46.5 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 73.1 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 69.0 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 71.5 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 66.5 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 42.1 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | -15.9 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 120.3 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 16.3 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 16.4 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 81.6 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.115 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.941 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 16.0 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.69e-15 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 82.5 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | 7.55 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | ugf_last | 124.5 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | pm_last | 67.4 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | n_cross | 1 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.262 | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.51 | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 108.7 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 131.4 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 15.9 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 9.71 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | -0.0202 | opamp_c ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 440.0 | opamp_c ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 49.2 | opamp_c ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 76.3 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 70.2 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 72.7 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 67.6 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 42.6 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 71.2 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 120.7 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 15.8 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 15.8 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 78.7 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.0962 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.12 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 16.9 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 5.06e-15 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 82.7 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | 7.61 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | ugf_last | 130.7 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | pm_last | 67.5 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | n_cross | 1 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.272 | opamp_c ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.68 | opamp_c ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 115.0 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 137.1 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | 15.0 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 9.39 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | -0.0454 | opamp_c ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 465.1 | opamp_c ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 51.8 | opamp_c ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 77.7 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 71.1 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 72.9 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 68.3 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 43.0 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 71.8 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 120.9 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 15.3 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 15.3 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 76.2 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.0815 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.29 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 17.9 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.46e-15 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 83.2 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_c ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | 8.04 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | ugf_last | 114.8 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | pm_last | 71.1 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | n_cross | 1 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.205 | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.38 | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 86.7 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 110.1 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 18.4 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | 9.12 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | 0.202 | opamp_c ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 335.7 | opamp_c ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 38.2 | opamp_c ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 72.1 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 68.3 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 73.6 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 69.0 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 41.8 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 69.7 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 102.1 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 13.9 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 13.9 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 69.3 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.0292 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.854 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 1 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 13.0 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.44e-20 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 86.1 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | 8 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | ugf_last | 124.4 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | pm_last | 71.2 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | n_cross | 1 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.215 | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.55 | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 93.8 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 115.9 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | 18.7 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | 8.62 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | 0.168 | opamp_c ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 362.7 | opamp_c ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 41.0 | opamp_c ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 76.4 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 69.1 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 77.4 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 69.2 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 42.5 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 73.6 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 102.3 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 13.2 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 13.2 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 66.0 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.0251 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.03 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 14.0 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.74e-20 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 86.2 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | 7.98 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | ugf_last | 133.0 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | pm_last | 71.4 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | n_cross | 1 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.224 | opamp_c ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.73 | opamp_c ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 100.9 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 122.9 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | 17.4 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | 8.16 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | 0.143 | opamp_c ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 389.1 | opamp_c ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 43.8 | opamp_c ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 78.1 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 69.6 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 78.2 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 69.8 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 43.1 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 75.0 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 102.4 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 12.6 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 12.6 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 63.2 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.0224 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.21 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 15.0 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.09e-20 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 86.5 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_c ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | 8.47 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | ugf_last | 112.3 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | pm_last | 74.7 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | n_cross | 1 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.171 | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.41 | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 72.6 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 94.0 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 22.7 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | 9.84 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | 0.325 | opamp_c ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 273.9 | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 31.6 | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 70.5 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 68.9 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 71.2 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 70.5 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 41.5 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 67.4 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 85.1 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 11.9 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 12.0 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 59.8 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.00686 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.791 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 10.6 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 5.44e-27 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 88.6 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | 8.38 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | ugf_last | 125.6 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | pm_last | 74.7 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | n_cross | 1 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.179 | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.59 | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 79.8 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 98.6 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | 20.7 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | 9.24 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | 0.288 | opamp_c ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 301.5 | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 34.5 | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 76.6 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 69.4 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 77.2 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 70.8 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 42.5 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 73.1 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 85.1 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 11.2 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 11.3 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 56.1 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.00582 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 0.967 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 11.7 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 1.04e-26 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 88.7 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | 8.37 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | ugf_last | 137.2 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | pm_last | 74.7 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | n_cross | 1 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.187 | opamp_c ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.76 | opamp_c ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 87.1 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 105.9 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | 18.8 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | 8.61 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | 0.265 | opamp_c ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 328.5 | opamp_c ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 37.3 | opamp_c ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 78.9 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 69.8 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 79.0 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 71.3 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 43.3 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 75.1 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 84.9 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 10.6 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 10.6 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 53.1 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.00509 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.14 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 12.7 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.31e-26 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 88.8 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_c ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | 7.64 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | ugf_last | 118.7 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | pm_last | 66.8 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | n_cross | 1 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.254 | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.33 | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 104.9 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 127.6 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | 16.3 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 8.67 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.118 | opamp_c tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 426.8 | opamp_c tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 47.8 | opamp_c tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 75.4 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 76.7 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 66.6 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 67.3 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 42.2 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 66.1 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 122.6 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 16.3 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 16.4 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 81.5 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.163 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.01 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 1 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 16.4 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.54e-14 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 81.7 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | 7.66 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | ugf_last | 125.2 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | pm_last | 67.0 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | n_cross | 1 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.265 | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.5 | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 111.4 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 133.6 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | 15.3 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 8.3 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.144 | opamp_c tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 451.8 | opamp_c tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 50.5 | opamp_c tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 78.0 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 77.8 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 67.6 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 68.4 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 42.6 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 67.2 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 122.7 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 15.8 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 15.8 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 78.7 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.138 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.18 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 1 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 17.4 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.75e-14 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 82.0 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | 7.7 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | ugf_last | 131.4 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | pm_last | 67.1 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | n_cross | 1 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.275 | opamp_c tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.67 | opamp_c tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 117.7 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 139.5 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | 14.5 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 9.1 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.165 | opamp_c tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 476.5 | opamp_c tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 53.2 | opamp_c tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 79.0 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 78.0 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 68.1 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 69.1 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 43.1 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 67.8 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 122.8 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 15.3 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 15.3 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 76.2 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.117 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.36 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 1 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 18.3 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.01e-14 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 82.5 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_c tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | 8.12 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | ugf_last | 117.0 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | pm_last | 70.5 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | n_cross | 1 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.207 | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.38 | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 88.7 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 111.2 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | 17.4 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 8.95 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | 0.0983 | opamp_c tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 345.8 | opamp_c tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 39.3 | opamp_c tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 74.3 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 68.9 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 74.4 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 69.5 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 41.9 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 71.3 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 103.7 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 13.8 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 13.8 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 68.9 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.046 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.925 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 13.4 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 7.51e-20 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 85.4 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 1 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | 8.06 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | ugf_last | 125.9 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | pm_last | 70.6 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | n_cross | 1 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.217 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.55 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 95.7 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 117.7 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 16.0 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 8.45 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | 0.0698 | opamp_c tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 371.9 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 42.1 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 77.3 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 69.7 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 76.2 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 70.0 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 42.6 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 73.6 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 103.7 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 13.2 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 13.2 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 65.8 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.0379 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.1 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 14.3 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1.02e-19 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 85.6 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 1 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 69.2 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.002 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 116.5 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | 9.49 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 76.7 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -6.02 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.47 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 2.09 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.223 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | 8.05 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | ugf_last | 134.4 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | pm_last | 70.8 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | n_cross | 1 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.226 | opamp_c tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.72 | opamp_c tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 102.7 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 124.7 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | 14.9 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 8.01 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | 0.0473 | opamp_c tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 397.8 | opamp_c tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 44.9 | opamp_c tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 78.6 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 70.2 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 76.5 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 70.6 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 43.2 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 74.3 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 103.6 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 12.6 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 12.6 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 63.1 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.0301 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.28 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 15.3 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.42e-19 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 86.0 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 1 | opamp_c tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | 8.59 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | ugf_last | 116.7 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | pm_last | 73.8 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | n_cross | 1 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.174 | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.41 | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 75.0 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 95.1 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 19.6 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | 9.63 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | 0.218 | opamp_c tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 285.1 | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 32.9 | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 74.0 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 69.2 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 74.2 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 71.4 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 41.8 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 70.4 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 86.3 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 11.8 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 11.8 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 59.0 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.0119 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.863 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 1 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 11.0 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 5.65e-26 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 87.9 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | 8.54 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | ugf_last | 128.7 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | pm_last | 73.9 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | n_cross | 1 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.182 | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.58 | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 82.1 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 101.5 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | 19.6 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | 8.98 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | 0.19 | opamp_c tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 311.7 | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 35.7 | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 78.0 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 69.7 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 77.6 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 71.7 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 42.7 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 74.0 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 86.1 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 11.1 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 11.1 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 55.6 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.00984 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.04 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 12.0 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 2.23e-25 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 88.0 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | 8.5 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | ugf_last | 139.8 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | pm_last | 74.0 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | n_cross | 1 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.19 | opamp_c tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.76 | opamp_c tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 89.2 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 108.9 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 18.0 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | 8.39 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | 0.17 | opamp_c tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 338.0 | opamp_c tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 38.6 | opamp_c tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 79.7 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 70.2 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 78.4 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 72.3 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 43.4 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 75.3 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 85.8 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 10.6 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 10.6 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 52.8 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.00856 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.21 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 13.0 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.82e-22 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 88.2 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_c tt_m40C_1p98V startup |
