# opamp_c: Indirect compensation through a cascode node (45 corners)

> provenance: git 1712f1d72b0d (dirty tree); spec 49e5a43d11ef7f4b; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 50.8 | fs_125C_1p98V | >= 60 | >= 60 | -9.2 | 4/45 **FAIL** |
| Unity-gain frequency of the loop gain | MHz | 95.1 | sf_m40C_1p62V | >= 100 | >= 100 | -4.94 | 3/45 **FAIL** |
| Phase margin, unity-gain buffer, 2 pF | deg | 66.5 | tt_125C_1p98V | >= 60 | >= 60 | 6.55 | 0/45 |
| Linear output range (open-loop gain above half its peak) | V | 0.955 | fs_125C_1p62V | >= 1.0 | >= 1.0 | -0.0452 | 2/45 **FAIL** |
| Slew rate, 10-90 %, slower edge | V/us | 74.4 | sf_m40C_1p62V | >= 50 | >= 50 | 24.4 | 0/45 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 87.4 | sf_m40C_1p62V | <= 20 | <= 20 | -67.4 | 5/45 **FAIL** |
| Input offset, mismatch sigma | mV | 1.75 | tt_27C_1p80V | <= 2 | <= 2 | 0.247 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 574.9 | fs_125C_1p98V | <= 600 | <= 600 | 25.1 | 0/45 |
| Area | mm2 | 0.0135 | ff_125C_1p62V | <= 0.015 | <= 0.015 | 0.0015 | 0/45 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.753 mV over 64 samples, 95 % interval 1.493 .. 2.123 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 60.3 | 60 | 60 | 0.268 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 60.1 | 60 | 60 | 0.123 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 59.9 | 60 | 60 | -0.0747 | FAIL | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 67.6 | 60 | 60 | 7.62 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 67.6 | 60 | 60 | 7.64 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 67.6 | 60 | 60 | 7.62 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 69.5 | 60 | 60 | 9.48 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 69.6 | 60 | 60 | 9.6 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 69.7 | 60 | 60 | 9.68 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 51.2 | 60 | 60 | -8.79 | FAIL | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 51.0 | 60 | 60 | -8.97 | FAIL | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 50.8 | 60 | 60 | -9.2 | FAIL | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 64.7 | 60 | 60 | 4.67 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 64.6 | 60 | 60 | 4.59 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 64.5 | 60 | 60 | 4.46 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 68.7 | 60 | 60 | 8.71 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 68.8 | 60 | 60 | 8.76 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 68.8 | 60 | 60 | 8.76 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 68.1 | 60 | 60 | 8.08 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 68.1 | 60 | 60 | 8.11 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 68.1 | 60 | 60 | 8.08 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 69.6 | 60 | 60 | 9.55 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 69.7 | 60 | 60 | 9.7 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 69.8 | 60 | 60 | 9.78 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 69.8 | 60 | 60 | 9.8 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 70.1 | 60 | 60 | 10.1 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 70.3 | 60 | 60 | 10.3 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 66.5 | 60 | 60 | 6.53 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 66.5 | 60 | 60 | 6.48 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 66.4 | 60 | 60 | 6.38 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 69.5 | 60 | 60 | 9.54 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 69.6 | 60 | 60 | 9.64 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 69.7 | 60 | 60 | 9.68 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 70.2 | 60 | 60 | 10.2 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 70.5 | 60 | 60 | 10.5 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 70.6 | 60 | 60 | 10.6 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 64.1 | 60 | 60 | 4.08 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 64.0 | 60 | 60 | 3.99 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 63.8 | 60 | 60 | 3.84 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 68.8 | 60 | 60 | 8.82 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 68.9 | 60 | 60 | 8.88 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 68.9 | 60 | 60 | 8.9 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 70.0 | 60 | 60 | 9.98 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 70.1 | 60 | 60 | 10.1 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 70.3 | 60 | 60 | 10.3 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 107.8 | 100 | 100 | 7.82 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 111.6 | 100 | 100 | 11.6 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 115.0 | 100 | 100 | 15.0 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 110.3 | 100 | 100 | 10.3 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 116.4 | 100 | 100 | 16.4 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 121.7 | 100 | 100 | 21.7 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 111.1 | 100 | 100 | 11.1 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 119.4 | 100 | 100 | 19.4 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 126.4 | 100 | 100 | 26.4 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 96.9 | 100 | 100 | -3.06 | FAIL | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 99.4 | 100 | 100 | -0.57 | FAIL | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 101.6 | 100 | 100 | 1.65 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 108.3 | 100 | 100 | 8.28 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 113.5 | 100 | 100 | 13.5 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 118.2 | 100 | 100 | 18.2 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 110.3 | 100 | 100 | 10.3 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 117.4 | 100 | 100 | 17.4 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 123.7 | 100 | 100 | 23.7 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 111.0 | 100 | 100 | 11.0 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 117.4 | 100 | 100 | 17.4 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 122.3 | 100 | 100 | 22.3 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 105.8 | 100 | 100 | 5.82 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 117.5 | 100 | 100 | 17.5 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 124.8 | 100 | 100 | 24.8 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 95.1 | 100 | 100 | -4.94 | FAIL | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 117.2 | 100 | 100 | 17.2 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 127.5 | 100 | 100 | 27.5 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 111.0 | 100 | 100 | 11.0 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 116.5 | 100 | 100 | 16.5 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 120.9 | 100 | 100 | 20.9 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 108.8 | 100 | 100 | 8.82 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 118.1 | 100 | 100 | 18.1 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 124.7 | 100 | 100 | 24.7 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 103.6 | 100 | 100 | 3.59 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 119.2 | 100 | 100 | 19.2 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 128.4 | 100 | 100 | 28.4 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 110.0 | 100 | 100 | 10.0 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 114.6 | 100 | 100 | 14.6 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 118.5 | 100 | 100 | 18.5 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 110.5 | 100 | 100 | 10.5 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 117.7 | 100 | 100 | 17.7 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 123.6 | 100 | 100 | 23.6 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 109.5 | 100 | 100 | 9.52 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 120.1 | 100 | 100 | 20.1 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 128.0 | 100 | 100 | 28.0 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 67.0 | 60 | 60 | 7.04 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 66.8 | 60 | 60 | 6.85 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 66.7 | 60 | 60 | 6.65 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 68.8 | 60 | 60 | 8.84 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 68.4 | 60 | 60 | 8.36 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 67.9 | 60 | 60 | 7.93 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 71.4 | 60 | 60 | 11.4 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 70.7 | 60 | 60 | 10.7 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 70.1 | 60 | 60 | 10.1 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 69.0 | 60 | 60 | 8.98 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 69.0 | 60 | 60 | 8.95 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 68.9 | 60 | 60 | 8.91 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | 68.4 | 60 | 60 | 8.39 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | 68.0 | 60 | 60 | 7.97 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | 67.6 | 60 | 60 | 7.58 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | 70.5 | 60 | 60 | 10.5 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | 69.9 | 60 | 60 | 9.89 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | 69.3 | 60 | 60 | 9.32 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | 67.7 | 60 | 60 | 7.72 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | 67.4 | 60 | 60 | 7.39 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | 67.1 | 60 | 60 | 7.06 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | 71.0 | 60 | 60 | 11.0 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | 70.5 | 60 | 60 | 10.5 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | 70.0 | 60 | 60 | 10.0 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 73.9 | 60 | 60 | 13.9 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | 73.8 | 60 | 60 | 13.8 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | 73.1 | 60 | 60 | 13.1 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 67.3 | 60 | 60 | 7.34 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | 67.0 | 60 | 60 | 7.02 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | 66.7 | 60 | 60 | 6.71 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | 70.4 | 60 | 60 | 10.4 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | 69.9 | 60 | 60 | 9.89 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | 69.4 | 60 | 60 | 9.37 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | 73.6 | 60 | 60 | 13.6 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | 73.0 | 60 | 60 | 13.0 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | 72.3 | 60 | 60 | 12.3 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | 67.1 | 60 | 60 | 7.08 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | 66.8 | 60 | 60 | 6.81 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | 66.5 | 60 | 60 | 6.55 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | 69.6 | 60 | 60 | 9.65 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 69.1 | 60 | 60 | 9.12 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | 68.6 | 60 | 60 | 8.64 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | 72.6 | 60 | 60 | 12.6 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | 71.9 | 60 | 60 | 11.9 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | 71.2 | 60 | 60 | 11.2 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 0.991 | 1.0 | 1.0 | -0.00857 | FAIL | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.141 | PASS | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.291 | PASS | opamp_c ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.103 | PASS | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.26 | 1.0 | 1.0 | 0.263 | PASS | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.424 | PASS | opamp_c ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.178 | PASS | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.342 | PASS | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.51 | 1.0 | 1.0 | 0.507 | PASS | opamp_c ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 0.955 | 1.0 | 1.0 | -0.0452 | FAIL | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.097 | PASS | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.24 | 1.0 | 1.0 | 0.24 | PASS | opamp_c fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.08 | 1.0 | 1.0 | 0.0797 | PASS | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.24 | 1.0 | 1.0 | 0.236 | PASS | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.394 | PASS | opamp_c fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.16 | 1.0 | 1.0 | 0.161 | PASS | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.32 | 1.0 | 1.0 | 0.324 | PASS | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.49 | 1.0 | 1.0 | 0.488 | PASS | opamp_c fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.04 | 1.0 | 1.0 | 0.0353 | PASS | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.192 | PASS | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.351 | PASS | opamp_c sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.132 | PASS | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.294 | PASS | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.46 | 1.0 | 1.0 | 0.457 | PASS | opamp_c sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.204 | PASS | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.37 | 1.0 | 1.0 | 0.369 | PASS | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.534 | PASS | opamp_c sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.02 | 1.0 | 1.0 | 0.0157 | PASS | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.17 | 1.0 | 1.0 | 0.17 | PASS | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.33 | 1.0 | 1.0 | 0.326 | PASS | opamp_c ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.12 | 1.0 | 1.0 | 0.117 | PASS | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.28 | 1.0 | 1.0 | 0.279 | PASS | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.44 | 1.0 | 1.0 | 0.441 | PASS | opamp_c ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.192 | PASS | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.356 | PASS | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.52 | 1.0 | 1.0 | 0.521 | PASS | opamp_c ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.01 | 1.0 | 1.0 | 0.00626 | PASS | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.16 | 1.0 | 1.0 | 0.159 | PASS | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.313 | PASS | opamp_c tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.11 | 1.0 | 1.0 | 0.111 | PASS | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.27 | 1.0 | 1.0 | 0.272 | PASS | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.43 | 1.0 | 1.0 | 0.434 | PASS | opamp_c tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.185 | PASS | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.35 | PASS | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.51 | 1.0 | 1.0 | 0.515 | PASS | opamp_c tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 113.2 | 50 | 50 | 63.2 | PASS | opamp_c ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 119.6 | 50 | 50 | 69.6 | PASS | opamp_c ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 125.8 | 50 | 50 | 75.8 | PASS | opamp_c ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 95.1 | 50 | 50 | 45.1 | PASS | opamp_c ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 102.0 | 50 | 50 | 52.0 | PASS | opamp_c ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 108.8 | 50 | 50 | 58.8 | PASS | opamp_c ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 81.2 | 50 | 50 | 31.2 | PASS | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 88.4 | 50 | 50 | 38.4 | PASS | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 95.4 | 50 | 50 | 45.4 | PASS | opamp_c ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 89.4 | 50 | 50 | 39.4 | PASS | opamp_c fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 91.6 | 50 | 50 | 41.6 | PASS | opamp_c fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 93.8 | 50 | 50 | 43.8 | PASS | opamp_c fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 95.7 | 50 | 50 | 45.7 | PASS | opamp_c fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 102.2 | 50 | 50 | 52.2 | PASS | opamp_c fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 108.5 | 50 | 50 | 58.5 | PASS | opamp_c fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 82.3 | 50 | 50 | 32.3 | PASS | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 89.1 | 50 | 50 | 39.1 | PASS | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 95.8 | 50 | 50 | 45.8 | PASS | opamp_c fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 106.4 | 50 | 50 | 56.4 | PASS | opamp_c sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 113.6 | 50 | 50 | 63.6 | PASS | opamp_c sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 120.4 | 50 | 50 | 70.4 | PASS | opamp_c sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 88.8 | 50 | 50 | 38.8 | PASS | opamp_c sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 96.8 | 50 | 50 | 46.8 | PASS | opamp_c sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 104.2 | 50 | 50 | 54.2 | PASS | opamp_c sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 74.4 | 50 | 50 | 24.4 | PASS | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 82.8 | 50 | 50 | 32.8 | PASS | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 90.5 | 50 | 50 | 40.5 | PASS | opamp_c sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 107.8 | 50 | 50 | 57.8 | PASS | opamp_c ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 114.6 | 50 | 50 | 64.6 | PASS | opamp_c ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 121.2 | 50 | 50 | 71.2 | PASS | opamp_c ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 90.7 | 50 | 50 | 40.7 | PASS | opamp_c ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 98.3 | 50 | 50 | 48.3 | PASS | opamp_c ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 105.4 | 50 | 50 | 55.4 | PASS | opamp_c ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 76.4 | 50 | 50 | 26.4 | PASS | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 84.4 | 50 | 50 | 34.4 | PASS | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 91.9 | 50 | 50 | 41.9 | PASS | opamp_c ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 109.8 | 50 | 50 | 59.8 | PASS | opamp_c tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 116.4 | 50 | 50 | 66.4 | PASS | opamp_c tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 122.8 | 50 | 50 | 72.8 | PASS | opamp_c tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 92.9 | 50 | 50 | 42.9 | PASS | opamp_c tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 100.1 | 50 | 50 | 50.1 | PASS | opamp_c tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 107.1 | 50 | 50 | 57.1 | PASS | opamp_c tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 78.9 | 50 | 50 | 28.9 | PASS | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 86.4 | 50 | 50 | 36.4 | PASS | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 93.7 | 50 | 50 | 43.7 | PASS | opamp_c tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | 16.0 | 20 | 20 | 4.05 | PASS | opamp_c ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | 15.2 | 20 | 20 | 4.81 | PASS | opamp_c ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | 14.5 | 20 | 20 | 5.46 | PASS | opamp_c ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | 17.1 | 20 | 20 | 2.89 | PASS | opamp_c ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | 15.9 | 20 | 20 | 4.11 | PASS | opamp_c ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | 15.0 | 20 | 20 | 4.98 | PASS | opamp_c ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 19.1 | 20 | 20 | 0.881 | PASS | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | 16.8 | 20 | 20 | 3.16 | PASS | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 15.7 | 20 | 20 | 4.33 | PASS | opamp_c ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | 18.3 | 20 | 20 | 1.67 | PASS | opamp_c fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | 17.9 | 20 | 20 | 2.05 | PASS | opamp_c fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | 17.6 | 20 | 20 | 2.41 | PASS | opamp_c fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | 17.1 | 20 | 20 | 2.87 | PASS | opamp_c fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | 16.1 | 20 | 20 | 3.92 | PASS | opamp_c fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | 15.3 | 20 | 20 | 4.73 | PASS | opamp_c fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | 18.6 | 20 | 20 | 1.44 | PASS | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | 16.9 | 20 | 20 | 3.11 | PASS | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | 15.8 | 20 | 20 | 4.17 | PASS | opamp_c fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | 17.4 | 20 | 20 | 2.63 | PASS | opamp_c sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | 16.1 | 20 | 20 | 3.89 | PASS | opamp_c sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | 15.3 | 20 | 20 | 4.72 | PASS | opamp_c sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | 24.7 | 20 | 20 | -4.7 | FAIL | opamp_c sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | 17.0 | 20 | 20 | 2.96 | PASS | opamp_c sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | 15.7 | 20 | 20 | 4.3 | PASS | opamp_c sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | 87.4 | 20 | 20 | -67.4 | FAIL | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | 19.6 | 20 | 20 | 0.391 | PASS | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | 16.7 | 20 | 20 | 3.29 | PASS | opamp_c sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 17.2 | 20 | 20 | 2.82 | PASS | opamp_c ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | 16.2 | 20 | 20 | 3.8 | PASS | opamp_c ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | 15.4 | 20 | 20 | 4.58 | PASS | opamp_c ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | 20.8 | 20 | 20 | -0.755 | FAIL | opamp_c ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | 16.9 | 20 | 20 | 3.09 | PASS | opamp_c ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | 15.8 | 20 | 20 | 4.24 | PASS | opamp_c ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | 57.9 | 20 | 20 | -37.9 | FAIL | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | 18.6 | 20 | 20 | 1.42 | PASS | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | 16.6 | 20 | 20 | 3.4 | PASS | opamp_c ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | 16.6 | 20 | 20 | 3.4 | PASS | opamp_c tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | 15.7 | 20 | 20 | 4.26 | PASS | opamp_c tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | 15.0 | 20 | 20 | 4.97 | PASS | opamp_c tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | 18.1 | 20 | 20 | 1.87 | PASS | opamp_c tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | 16.4 | 20 | 20 | 3.64 | PASS | opamp_c tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | 15.4 | 20 | 20 | 4.61 | PASS | opamp_c tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | 23.0 | 20 | 20 | -3 | FAIL | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | 17.5 | 20 | 20 | 2.51 | PASS | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | 16.1 | 20 | 20 | 3.91 | PASS | opamp_c tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.75 | 2 | 2 | 0.247 | PASS | opamp_c tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 489.2 | 600 | 600 | 110.8 | PASS | opamp_c ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 517.1 | 600 | 600 | 82.9 | PASS | opamp_c ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 544.5 | 600 | 600 | 55.5 | PASS | opamp_c ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 389.4 | 600 | 600 | 210.6 | PASS | opamp_c ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 418.3 | 600 | 600 | 181.7 | PASS | opamp_c ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 446.6 | 600 | 600 | 153.4 | PASS | opamp_c ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 321.9 | 600 | 600 | 278.1 | PASS | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 351.3 | 600 | 600 | 248.7 | PASS | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 379.9 | 600 | 600 | 220.1 | PASS | opamp_c ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 520.1 | 600 | 600 | 79.9 | PASS | opamp_c fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 547.8 | 600 | 600 | 52.2 | PASS | opamp_c fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 574.9 | 600 | 600 | 25.1 | PASS | opamp_c fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 400.5 | 600 | 600 | 199.5 | PASS | opamp_c fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 428.5 | 600 | 600 | 171.5 | PASS | opamp_c fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 456.0 | 600 | 600 | 144.0 | PASS | opamp_c fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 330.5 | 600 | 600 | 269.5 | PASS | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 358.6 | 600 | 600 | 241.4 | PASS | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 386.1 | 600 | 600 | 213.9 | PASS | opamp_c fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 441.4 | 600 | 600 | 158.6 | PASS | opamp_c sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 471.3 | 600 | 600 | 128.7 | PASS | opamp_c sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 499.9 | 600 | 600 | 100.1 | PASS | opamp_c sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 354.5 | 600 | 600 | 245.5 | PASS | opamp_c sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 387.3 | 600 | 600 | 212.7 | PASS | opamp_c sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 417.7 | 600 | 600 | 182.3 | PASS | opamp_c sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 283.4 | 600 | 600 | 316.6 | PASS | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 319.6 | 600 | 600 | 280.4 | PASS | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 350.7 | 600 | 600 | 249.3 | PASS | opamp_c sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 453.6 | 600 | 600 | 146.4 | PASS | opamp_c ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 482.7 | 600 | 600 | 117.3 | PASS | opamp_c ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 510.8 | 600 | 600 | 89.2 | PASS | opamp_c ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 365.2 | 600 | 600 | 234.8 | PASS | opamp_c ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 396.4 | 600 | 600 | 203.6 | PASS | opamp_c ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 426.0 | 600 | 600 | 174.0 | PASS | opamp_c ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 295.0 | 600 | 600 | 305.0 | PASS | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 328.1 | 600 | 600 | 271.9 | PASS | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 358.4 | 600 | 600 | 241.6 | PASS | opamp_c ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 467.7 | 600 | 600 | 132.3 | PASS | opamp_c tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 496.0 | 600 | 600 | 104.0 | PASS | opamp_c tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 523.7 | 600 | 600 | 76.3 | PASS | opamp_c tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 377.3 | 600 | 600 | 222.7 | PASS | opamp_c tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 407.1 | 600 | 600 | 192.9 | PASS | opamp_c tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 436.0 | 600 | 600 | 164.0 | PASS | opamp_c tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 309.3 | 600 | 600 | 290.7 | PASS | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 340.0 | 600 | 600 | 260.0 | PASS | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 369.4 | 600 | 600 | 230.6 | PASS | opamp_c tt_m40C_1p98V op |
| ff_125C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ff_125C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ff_125C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ff_27C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ff_27C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ff_27C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ff_m40C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ff_m40C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ff_m40C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| fs_125C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| fs_125C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| fs_125C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| fs_27C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| fs_27C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| fs_27C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| fs_m40C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| fs_m40C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| fs_m40C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| sf_125C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| sf_125C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| sf_125C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| sf_27C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| sf_27C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| sf_27C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| sf_m40C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| sf_m40C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| sf_m40C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ss_125C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ss_125C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ss_27C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ss_27C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ss_27C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ss_m40C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ss_m40C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| ss_m40C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| tt_125C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| tt_125C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| tt_125C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| tt_27C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| tt_27C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| tt_m40C_1p62V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| tt_m40C_1p80V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |
| tt_m40C_1p98V | area (mm2) | 0.0135 | 0.015 | 0.015 | 0.0015 | PASS | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_125C_1p62V | gain_margin | 10.6 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | ugf_last | 107.8 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | pm_last | 67.0 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | n_cross | 1 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.327 | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.32 | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 113.2 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 117.9 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | 16.0 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 7.21 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.281 | opamp_c ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 439.4 | opamp_c ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 49.8 | opamp_c ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 64.8 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 57.8 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 51.0 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 63.8 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 41.4 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 50.9 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 289.3 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 25.1 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 20.6 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 108.0 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.541 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.08 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 0 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 17.2 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 4.73e-14 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 80.8 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 10.5 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | ugf_last | 111.6 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | pm_last | 66.8 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | n_cross | 1 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.35 | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.49 | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 119.6 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 122.4 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | 15.2 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 7.19 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.373 | opamp_c ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 464.6 | opamp_c ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 52.5 | opamp_c ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 66.5 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 54.2 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 49.3 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 65.0 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 41.6 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 49.3 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 289.9 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 24.8 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 20.2 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 106.3 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.546 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.25 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 0 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 18.1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 5.72e-14 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 81.1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 10.5 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | ugf_last | 115.0 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | pm_last | 66.7 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | n_cross | 1 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.372 | opamp_c ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.66 | opamp_c ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 125.8 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 126.8 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | 14.5 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 7.12 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.457 | opamp_c ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 489.3 | opamp_c ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 55.2 | opamp_c ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 66.8 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 51.8 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 47.9 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 65.3 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 41.6 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 47.9 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 290.5 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 24.5 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 19.9 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 104.9 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.551 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.43 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 0 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 19.1 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 7.08e-14 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 81.7 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_c ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 10.8 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | ugf_last | 110.3 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | pm_last | 68.8 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | n_cross | 1 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.253 | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.36 | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 95.1 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 121.6 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | 17.1 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 8.69 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | 0.112 | opamp_c ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 348.9 | opamp_c ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 40.5 | opamp_c ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 71.9 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 66.0 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 75.5 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 69.6 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 41.5 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 70.5 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 275.0 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 22.3 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 17.7 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 94.1 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.371 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 0.993 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 13.7 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.9e-19 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 84.6 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 10.6 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | ugf_last | 116.4 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | pm_last | 68.4 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | n_cross | 1 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.267 | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.53 | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 102.0 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 128.6 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | 15.9 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 8.3 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | 0.0758 | opamp_c ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 374.9 | opamp_c ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 43.4 | opamp_c ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 75.6 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 67.1 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 77.2 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 70.1 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 42.0 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 73.0 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 275.0 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 22.0 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 17.2 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 92.0 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.373 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.17 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 14.7 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 6.29e-19 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 84.9 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 10.4 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | ugf_last | 121.7 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | pm_last | 67.9 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | n_cross | 1 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.28 | opamp_c ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.7 | opamp_c ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 108.8 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 135.6 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | 15.0 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 7.95 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | 0.0484 | opamp_c ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 400.4 | opamp_c ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 46.2 | opamp_c ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 76.8 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 68.2 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 75.5 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 70.4 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 42.4 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 72.9 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 275.3 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 21.7 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 16.8 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 90.4 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.376 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.34 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 15.7 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.14e-18 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 85.3 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_c ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 11.9 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | ugf_last | 111.1 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | pm_last | 71.4 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | n_cross | 1 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.21 | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.39 | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 81.2 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 106.4 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 19.1 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 8.87 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | 0.233 | opamp_c ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 287.8 | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 34.1 | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 71.6 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 68.0 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 73.9 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 71.4 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 41.5 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 68.8 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 256.6 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 19.8 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 15.2 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 82.0 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.264 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.931 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 0 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 11.4 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 7.08e-25 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 87.2 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 11.4 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | ugf_last | 119.4 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | pm_last | 70.7 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | n_cross | 1 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.22 | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.56 | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 88.4 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 114.4 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | 16.8 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 8.34 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | 0.2 | opamp_c ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 314.2 | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 37.1 | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 77.2 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 68.4 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 81.2 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 72.1 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 42.1 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 73.9 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 256.1 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 19.5 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 14.7 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 79.8 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.266 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.11 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 12.4 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 1.47e-21 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 87.4 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 11.1 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | ugf_last | 126.4 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | pm_last | 70.1 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | n_cross | 1 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.23 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.74 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 95.4 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 123.1 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 15.7 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 7.86 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | 0.178 | opamp_c ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 340.1 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 39.9 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 79.1 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 68.6 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 83.3 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 72.4 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 42.6 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 75.6 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 256.1 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 19.2 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 14.3 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 78.1 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.269 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.28 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 13.4 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 4.93e-09 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 2.02 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 87.7 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_c ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 11.5 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | ugf_last | 96.9 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | pm_last | 69.0 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | n_cross | 1 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.358 | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.31 | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 116.2 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 89.4 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | 16.0 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 18.3 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -0.539 | opamp_c fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 468.0 | opamp_c fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 52.1 | opamp_c fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 56.6 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 48.5 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 42.0 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 56.4 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 40.2 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 42.0 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 319.9 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 27.0 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 21.9 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 115.2 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.652 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.1 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 18.1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 2.56e-15 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 80.1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 11.5 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | ugf_last | 99.4 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | pm_last | 69.0 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | n_cross | 1 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.388 | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.48 | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 122.3 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 91.6 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | 15.3 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 17.9 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -0.784 | opamp_c fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 493.0 | opamp_c fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 54.8 | opamp_c fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 57.9 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 44.0 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 39.7 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 57.8 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 39.3 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 39.7 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 321.1 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 26.8 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 21.5 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 113.7 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.657 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.28 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 0 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 19.1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 3.2e-15 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 80.1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 11.4 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | ugf_last | 101.6 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | pm_last | 68.9 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | n_cross | 1 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.418 | opamp_c fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.66 | opamp_c fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 128.2 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 93.8 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | 14.7 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 17.6 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -1.01 | opamp_c fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 517.4 | opamp_c fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 57.5 | opamp_c fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 58.0 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 41.3 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 37.9 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 58.0 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 38.2 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 37.9 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 322.2 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 26.6 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 21.2 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 112.4 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.662 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.46 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 0 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 20.0 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 4.16e-15 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 80.6 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_c fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | 10.4 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | ugf_last | 108.3 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | pm_last | 68.4 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | n_cross | 1 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.271 | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.35 | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 95.7 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 113.8 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | 17.1 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 9.41 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | 0.228 | opamp_c fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 359.4 | opamp_c fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 41.2 | opamp_c fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 71.1 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 56.6 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 64.2 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 67.9 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 41.2 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 63.8 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 293.1 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 23.4 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 18.3 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 97.7 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.48 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.03 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 0 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 14.0 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.22e-20 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 84.1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | 10.2 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | ugf_last | 113.5 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | pm_last | 68.0 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | n_cross | 1 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.288 | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.52 | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 102.2 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 119.9 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | 16.1 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 9.13 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | 0.187 | opamp_c fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 384.5 | opamp_c fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 43.9 | opamp_c fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 74.0 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 57.6 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 65.5 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 68.8 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 41.6 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 65.1 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 293.5 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 23.1 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 17.8 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 95.8 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.483 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.21 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 0 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 14.9 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 2.57e-20 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 84.3 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | 10.1 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | ugf_last | 118.2 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | pm_last | 67.6 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | n_cross | 1 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.305 | opamp_c fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.7 | opamp_c fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 108.5 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 125.9 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | 15.3 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 8.88 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | 0.153 | opamp_c fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 409.3 | opamp_c fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 46.7 | opamp_c fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 74.8 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 58.5 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 67.8 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 69.3 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 42.0 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 67.3 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 294.0 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 22.8 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 17.5 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 94.2 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.485 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.38 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 0 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 15.9 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 1.04e-19 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 84.7 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_c fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | 11.0 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | ugf_last | 110.3 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | pm_last | 70.5 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | n_cross | 1 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.219 | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.38 | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 82.3 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 107.3 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | 18.6 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 8.98 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | 0.302 | opamp_c fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 296.0 | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 34.5 | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 73.5 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 62.0 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 73.4 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 71.0 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 41.4 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 69.9 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 273.9 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 20.8 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 15.7 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 85.3 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.372 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 0.974 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 11.6 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 5.85e-24 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 86.7 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | 10.7 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | ugf_last | 117.4 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | pm_last | 69.9 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | n_cross | 1 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.231 | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.55 | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 89.1 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 115.1 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | 16.9 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 8.49 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | 0.273 | opamp_c fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 321.4 | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 37.2 | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 78.0 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 62.3 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 71.2 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 71.3 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 41.9 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 69.9 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 273.9 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 20.5 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 15.3 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 83.4 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.374 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.15 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 12.5 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 3.54e-10 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.5 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 86.9 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | 10.4 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | ugf_last | 123.7 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | pm_last | 69.3 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | n_cross | 1 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.241 | opamp_c fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.73 | opamp_c fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 95.8 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 123.0 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | 15.8 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 8.06 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | 0.253 | opamp_c fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 346.3 | opamp_c fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 39.8 | opamp_c fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 79.5 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 62.5 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 71.1 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 71.7 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 42.4 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 70.1 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 274.3 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 20.2 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 14.9 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 81.8 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.377 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.33 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 13.5 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 1.85e-05 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.67 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 87.1 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_c fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | 11.0 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | ugf_last | 111.0 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | pm_last | 67.7 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | n_cross | 1 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.293 | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.33 | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 106.4 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 132.8 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | 17.4 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 10.7 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | 0.00595 | opamp_c sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 395.6 | opamp_c sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 45.8 | opamp_c sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 67.1 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 71.6 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 64.8 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 67.1 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 41.8 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 63.2 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 264.5 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 23.7 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 19.9 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 103.4 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.292 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.907 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 0 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 15.7 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 7.75e-14 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 82.9 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | 10.7 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | ugf_last | 117.4 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | pm_last | 67.4 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | n_cross | 1 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.309 | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.5 | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 113.6 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 138.2 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | 16.1 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 10.1 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | -0.0475 | opamp_c sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 422.8 | opamp_c sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 48.5 | opamp_c sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 73.4 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 74.0 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 67.8 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 68.1 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 42.2 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 66.7 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 263.9 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 23.2 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 19.3 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 100.8 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.295 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.08 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 16.7 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 8.12e-14 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 83.2 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | 10.6 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | ugf_last | 122.3 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | pm_last | 67.1 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | n_cross | 1 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.323 | opamp_c sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.67 | opamp_c sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 120.4 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 144.8 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | 15.3 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 9.71 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | -0.0809 | opamp_c sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 448.8 | opamp_c sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 51.2 | opamp_c sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 75.6 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 76.3 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 67.8 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 68.4 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 42.6 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 67.1 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 263.9 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 22.9 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 18.9 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 98.9 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.298 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.26 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 17.7 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 8.5e-14 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 83.7 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_c sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | 12.7 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | ugf_last | 105.8 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | pm_last | 71.0 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | n_cross | 1 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.239 | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.37 | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 88.8 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 121.4 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 24.7 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | 12.7 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | 0.204 | opamp_c sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 316.8 | opamp_c sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 37.7 | opamp_c sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 62.1 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 71.2 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 61.5 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 62.7 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 41.4 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 59.0 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 256.9 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 21.5 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 17.4 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 91.7 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.136 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.813 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 12.8 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 5.21e-19 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 86.5 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | 11.8 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | ugf_last | 117.5 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | pm_last | 70.5 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | n_cross | 1 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.251 | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.54 | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 96.8 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 126.1 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | 17.0 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | 9.99 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | 0.131 | opamp_c sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 346.8 | opamp_c sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 40.5 | opamp_c sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 73.0 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 71.6 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 70.9 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 70.1 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 42.2 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 68.4 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 254.3 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 20.8 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 16.5 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 87.9 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.139 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 0.988 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 13.8 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.79e-19 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 86.7 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | 11.5 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | ugf_last | 124.8 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | pm_last | 70.0 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | n_cross | 1 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.262 | opamp_c sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.72 | opamp_c sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 104.2 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 133.6 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | 15.7 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | 9.5 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | 0.0997 | opamp_c sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 374.4 | opamp_c sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 43.3 | opamp_c sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 77.0 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 71.9 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 73.5 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 70.1 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 42.7 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 71.2 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 253.7 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 20.4 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 16.0 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 85.6 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.142 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.16 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 14.9 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.31e-19 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 87.0 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_c sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 16.9 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | ugf_last | 95.1 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | pm_last | 73.9 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | n_cross | 1 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.199 | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.4 | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 74.4 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 106.7 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 87.4 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | 15.2 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | 0.39 | opamp_c sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 252.3 | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 31.1 | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 55.1 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 72.1 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 54.7 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 53.8 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 40.6 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 52.0 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 244.1 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 19.6 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 15.5 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 82.8 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | 0.0498 | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.745 | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | 0 | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 10.5 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 4.16e-25 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 89.1 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | 13.9 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | ugf_last | 117.2 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | pm_last | 73.8 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | n_cross | 1 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.209 | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.58 | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 82.8 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 107.2 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 19.6 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | 10.2 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | 0.258 | opamp_c sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 285.5 | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 34.1 | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 70.8 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 72.1 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 69.1 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 70.8 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 42.1 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 66.5 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 236.8 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 18.4 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 14.2 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 76.4 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | 0.0538 | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.921 | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | 0 | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 11.5 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 5.51e-25 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 89.0 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | 13.2 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | ugf_last | 127.5 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | pm_last | 73.1 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | n_cross | 1 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.218 | opamp_c sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.75 | opamp_c sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 90.5 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 115.2 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | 16.7 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | 8.14 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | 0.223 | opamp_c sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 313.8 | opamp_c sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 36.9 | opamp_c sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 76.6 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 72.3 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 73.5 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 71.7 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 42.8 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 70.9 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 235.2 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 17.9 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 13.6 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 73.8 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | 0.0568 | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.1 | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | 1 | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 12.6 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 6.77e-25 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 89.2 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_c sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 10.6 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | ugf_last | 111.0 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | pm_last | 67.3 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | n_cross | 1 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.306 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.32 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 107.8 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 132.2 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 17.2 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 8.51 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | 0.058 | opamp_c ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 407.1 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 46.5 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 67.6 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 66.5 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 67.7 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 65.8 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 41.8 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 65.7 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 275.3 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 24.3 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 20.1 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 105.2 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.396 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.944 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 0 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 16.0 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.69e-15 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 82.5 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | 10.4 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | ugf_last | 116.5 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | pm_last | 67.0 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | n_cross | 1 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.324 | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.49 | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 114.6 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 137.5 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 16.2 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 8.23 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | 0.00404 | opamp_c ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 433.5 | opamp_c ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 49.2 | opamp_c ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 72.7 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 69.4 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 68.7 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 66.9 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 42.2 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 67.6 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 275.1 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 23.9 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 19.6 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 102.9 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.399 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.12 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 16.9 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 5.06e-15 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 82.7 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | 10.3 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | ugf_last | 120.9 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | pm_last | 66.7 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | n_cross | 1 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.341 | opamp_c ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.67 | opamp_c ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 121.2 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 143.6 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | 15.4 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 7.98 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | -0.0335 | opamp_c ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 459.0 | opamp_c ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 51.8 | opamp_c ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 74.3 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 72.5 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 67.2 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 67.3 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 42.5 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 66.6 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 275.2 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 23.5 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 19.2 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 101.1 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.402 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.3 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 17.9 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.46e-15 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 83.2 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_c ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | 11.7 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | ugf_last | 108.8 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | pm_last | 70.4 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | n_cross | 1 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.246 | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.36 | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 90.7 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 121.6 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 20.8 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | 10.7 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | 0.229 | opamp_c ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 327.0 | opamp_c ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 38.2 | opamp_c ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 65.5 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 68.5 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 66.3 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 66.7 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 41.5 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 63.1 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 266.0 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 21.9 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 17.5 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 92.7 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.234 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.853 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 0 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 13.0 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.44e-20 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 86.1 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | 11.1 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | ugf_last | 118.1 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | pm_last | 69.9 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | n_cross | 1 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.259 | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.54 | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 98.3 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 127.4 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | 16.9 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | 9.94 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | 0.174 | opamp_c ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 355.4 | opamp_c ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 41.0 | opamp_c ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 74.5 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 69.1 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 75.6 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 69.3 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 42.2 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 71.2 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 264.7 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 21.3 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 16.8 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 89.6 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.238 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.03 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 14.0 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.74e-20 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 86.3 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | 10.9 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | ugf_last | 124.7 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | pm_last | 69.4 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | n_cross | 1 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.27 | opamp_c ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.71 | opamp_c ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 105.4 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 134.7 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | 15.8 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | 9.49 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | 0.146 | opamp_c ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 382.3 | opamp_c ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 43.8 | opamp_c ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 77.6 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 69.4 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 78.3 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 69.4 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 42.6 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 73.8 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 264.3 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 20.9 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 16.3 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 87.5 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.241 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.2 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 15.0 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.09e-20 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 86.5 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_c ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | 14.2 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | ugf_last | 103.6 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | pm_last | 73.6 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | n_cross | 1 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.205 | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.4 | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 76.4 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 109.3 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 57.9 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | 13.2 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | 0.368 | opamp_c ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 263.4 | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 31.6 | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 60.4 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 70.5 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 60.3 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 60.3 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 41.1 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 57.4 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 249.8 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 19.6 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 15.3 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 82.0 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.129 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.788 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 10.6 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 5.44e-27 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 88.7 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | 12.7 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | ugf_last | 119.2 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | pm_last | 73.0 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | n_cross | 1 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.215 | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.57 | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 84.4 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 110.5 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | 18.6 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | 9.89 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | 0.288 | opamp_c ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 293.7 | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 34.5 | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 73.3 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 70.8 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 72.9 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 70.9 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 42.2 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 69.3 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 246.2 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 18.9 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 14.4 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 77.8 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.132 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 0.964 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 11.7 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 1.04e-26 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 88.7 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | 12.2 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | ugf_last | 128.4 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | pm_last | 72.3 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | n_cross | 1 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.224 | opamp_c ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.75 | opamp_c ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 91.9 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 119.4 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | 16.6 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | 9.29 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | 0.258 | opamp_c ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 321.1 | opamp_c ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 37.3 | opamp_c ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 77.7 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 70.9 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 77.0 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 71.1 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 42.8 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 73.1 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 245.3 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 18.5 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 13.9 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 75.5 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.135 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.14 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 12.7 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.31e-26 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 88.8 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_c ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | 10.5 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | ugf_last | 110.0 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | pm_last | 67.1 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | n_cross | 1 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.314 | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.32 | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 109.8 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 127.0 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | 16.6 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 9.3 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.0521 | opamp_c tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 419.9 | opamp_c tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 47.8 | opamp_c tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 67.6 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 74.3 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 61.4 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 65.5 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 41.7 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 61.1 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 281.2 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 24.6 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 20.3 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 106.4 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.464 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.01 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 0 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 16.4 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.54e-14 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 81.7 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | 10.4 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | ugf_last | 114.6 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | pm_last | 66.8 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | n_cross | 1 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.333 | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.49 | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 116.4 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 132.2 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | 15.7 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 9.09 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.113 | opamp_c tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 445.5 | opamp_c tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 50.5 | opamp_c tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 70.7 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 81.7 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 59.9 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 66.7 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 42.0 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 59.8 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 281.3 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 24.3 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 19.9 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 104.4 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.469 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.19 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 0 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 17.4 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.75e-14 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 82.0 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | 10.3 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | ugf_last | 118.5 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | pm_last | 66.5 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | n_cross | 1 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.352 | opamp_c tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.67 | opamp_c tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 122.8 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 137.5 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | 15.0 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 8.91 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.163 | opamp_c tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 470.5 | opamp_c tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 53.2 | opamp_c tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 71.5 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 69.9 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 58.2 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 67.2 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 42.3 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 58.1 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 281.6 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 24.0 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 19.5 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 102.8 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.475 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.36 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 0 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 18.3 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.01e-14 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 82.5 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_c tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | 11.2 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | ugf_last | 110.5 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | pm_last | 69.6 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | n_cross | 1 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.249 | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.36 | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 92.9 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 122.2 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | 18.1 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 10.3 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | 0.165 | opamp_c tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 338.0 | opamp_c tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 39.3 | opamp_c tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 69.7 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 67.3 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 71.9 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 69.1 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 41.6 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 67.7 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 269.8 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 22.0 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 17.5 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 93.0 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.302 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.924 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 0 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 13.4 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 7.51e-20 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 85.5 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 1 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | 10.9 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | ugf_last | 117.7 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | pm_last | 69.1 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | n_cross | 1 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.262 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.53 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 100.1 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 129.0 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 16.4 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 9.7 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | 0.125 | opamp_c tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 365.0 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 42.1 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 75.6 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 68.0 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 78.0 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 69.7 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 42.1 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 72.9 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 269.3 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 21.6 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 17.0 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 90.6 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.305 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.1 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 14.3 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1.02e-19 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 85.6 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 1 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 68.9 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.0017 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 117.0 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | 0.688 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 73.6 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -4.52 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.49 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 2.12 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.215 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | 10.7 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | ugf_last | 123.6 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | pm_last | 68.6 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | n_cross | 1 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.274 | opamp_c tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.71 | opamp_c tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 107.1 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 136.2 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | 15.4 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 9.33 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | 0.0994 | opamp_c tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 391.1 | opamp_c tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 44.9 | opamp_c tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 77.6 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 68.5 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 78.7 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 70.0 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 42.5 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 74.2 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 269.2 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 21.3 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 16.5 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 88.7 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.308 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.28 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 15.3 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.42e-19 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 85.9 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 1 | opamp_c tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | 12.7 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | ugf_last | 109.5 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | pm_last | 72.6 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | n_cross | 1 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.207 | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.39 | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 78.9 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 106.4 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 23.0 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | 10.6 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | 0.286 | opamp_c tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 276.4 | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 32.9 | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 67.2 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 69.5 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 67.6 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 68.2 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 41.5 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 64.1 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 252.0 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 19.6 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 15.1 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 81.3 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.195 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.86 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 0 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 11.0 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 5.65e-26 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 88.0 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | 12.0 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | ugf_last | 120.1 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | pm_last | 71.9 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | n_cross | 1 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.217 | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.57 | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 86.4 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 112.5 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | 17.5 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | 8.44 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | 0.24 | opamp_c tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 304.2 | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 35.7 | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 75.8 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 69.8 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 76.6 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 71.6 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 42.2 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 71.9 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 250.4 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 19.1 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 14.5 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 78.5 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.198 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.04 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 12.0 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 2.23e-25 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 88.1 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | 11.7 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | ugf_last | 128.0 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | pm_last | 71.2 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | n_cross | 1 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.226 | opamp_c tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.74 | opamp_c tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 93.7 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 121.6 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 16.1 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | 9.01 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | 0.216 | opamp_c tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 330.8 | opamp_c tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 38.6 | opamp_c tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 78.6 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 70.0 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 79.5 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 71.8 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 42.8 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 74.4 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 250.0 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 18.8 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 14.0 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 76.6 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.201 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.21 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 13.0 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.82e-22 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 88.2 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_c tt_m40C_1p98V startup |
