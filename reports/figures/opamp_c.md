# opamp_c: Indirect compensation through a cascode node (45 corners)

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 62.7 | fs_125C_1p62V | >= 60 | >= 60 | 2.73 | 0/45 |
| Unity-gain frequency of the loop gain | MHz | 116.4 | sf_125C_1p62V | >= 100 | >= 100 | 16.4 | 0/45 |
| Phase margin, unity-gain buffer, 2 pF | deg | 70.5 | ff_125C_1p62V | >= 60 | >= 60 | 10.5 | 0/45 |
| Linear output range (open-loop gain above half its peak) | V | 1.03 | fs_125C_1p62V | >= 1.0 | >= 1.0 | 0.0307 | 0/45 |
| Slew rate, 10-90 %, slower edge | V/us | 86.6 | sf_m40C_1p62V | >= 50 | >= 50 | 36.6 | 0/45 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 17.2 | fs_125C_1p62V | <= 20 | <= 20 | 2.82 | 0/45 |
| Input offset, mismatch sigma | mV | 2.21 | tt_27C_1p80V | <= 2 | <= 2 | -0.214 | 1/1 **FAIL** |
| Amplifier supply current (amplifier and bias) | uA | 590.3 | fs_125C_1p98V | <= 600 | <= 600 | 9.73 | 0/45 |
| Area | mm2 | 0.0147 | ff_125C_1p62V | <= 0.015 | <= 0.015 | 0.0003 | 0/45 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.828 mV over 64 samples, 95 % interval 1.557 .. 2.214 mV; the offset row holds the upper end.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 65.7 | 60 | 60 | 5.74 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 66.2 | 60 | 60 | 6.18 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 66.5 | 60 | 60 | 6.49 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 67.7 | 60 | 60 | 7.69 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 67.9 | 60 | 60 | 7.93 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 68.1 | 60 | 60 | 8.11 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 68.2 | 60 | 60 | 8.24 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 68.5 | 60 | 60 | 8.47 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 68.7 | 60 | 60 | 8.65 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 62.7 | 60 | 60 | 2.73 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 63.9 | 60 | 60 | 3.94 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 64.8 | 60 | 60 | 4.84 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 67.2 | 60 | 60 | 7.21 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 67.6 | 60 | 60 | 7.63 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 67.9 | 60 | 60 | 7.95 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 68.3 | 60 | 60 | 8.34 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 68.6 | 60 | 60 | 8.62 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 68.8 | 60 | 60 | 8.84 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 67.1 | 60 | 60 | 7.06 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 67.2 | 60 | 60 | 7.19 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 67.3 | 60 | 60 | 7.27 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 67.7 | 60 | 60 | 7.73 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 67.9 | 60 | 60 | 7.92 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 68.1 | 60 | 60 | 8.05 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 67.7 | 60 | 60 | 7.74 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 68.0 | 60 | 60 | 8.03 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 68.2 | 60 | 60 | 8.23 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 67.1 | 60 | 60 | 7.1 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 67.3 | 60 | 60 | 7.34 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 67.5 | 60 | 60 | 7.51 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 68.0 | 60 | 60 | 8.03 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 68.2 | 60 | 60 | 8.23 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 68.4 | 60 | 60 | 8.37 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 68.2 | 60 | 60 | 8.19 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 68.4 | 60 | 60 | 8.44 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 68.6 | 60 | 60 | 8.63 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 66.6 | 60 | 60 | 6.56 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 66.9 | 60 | 60 | 6.88 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 67.1 | 60 | 60 | 7.1 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 67.9 | 60 | 60 | 7.92 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 68.1 | 60 | 60 | 8.13 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 68.3 | 60 | 60 | 8.29 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 68.3 | 60 | 60 | 8.27 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 68.5 | 60 | 60 | 8.5 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 68.7 | 60 | 60 | 8.68 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 118.2 | 100 | 100 | 18.2 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 123.3 | 100 | 100 | 23.3 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 128.1 | 100 | 100 | 28.1 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 124.4 | 100 | 100 | 24.4 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 131.6 | 100 | 100 | 31.6 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 138.4 | 100 | 100 | 38.4 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 132.8 | 100 | 100 | 32.8 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 142.7 | 100 | 100 | 42.7 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 152.0 | 100 | 100 | 52.0 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 116.8 | 100 | 100 | 16.8 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 122.2 | 100 | 100 | 22.2 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 127.2 | 100 | 100 | 27.2 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 123.7 | 100 | 100 | 23.7 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 130.5 | 100 | 100 | 30.5 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 137.1 | 100 | 100 | 37.1 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 132.2 | 100 | 100 | 32.2 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 141.4 | 100 | 100 | 41.4 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 150.2 | 100 | 100 | 50.2 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 116.4 | 100 | 100 | 16.4 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 122.1 | 100 | 100 | 22.1 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 126.9 | 100 | 100 | 26.9 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 117.6 | 100 | 100 | 17.6 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 126.8 | 100 | 100 | 26.8 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 134.1 | 100 | 100 | 34.1 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 118.5 | 100 | 100 | 18.5 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 132.7 | 100 | 100 | 32.7 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 143.1 | 100 | 100 | 43.1 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 117.6 | 100 | 100 | 17.6 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 123.1 | 100 | 100 | 23.1 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 128.0 | 100 | 100 | 28.0 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 120.3 | 100 | 100 | 20.3 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 128.7 | 100 | 100 | 28.7 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 135.9 | 100 | 100 | 35.9 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 123.6 | 100 | 100 | 23.6 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 136.0 | 100 | 100 | 36.0 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 146.1 | 100 | 100 | 46.1 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 118.1 | 100 | 100 | 18.1 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 123.4 | 100 | 100 | 23.4 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 128.2 | 100 | 100 | 28.2 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 123.1 | 100 | 100 | 23.1 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 130.8 | 100 | 100 | 30.8 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 137.8 | 100 | 100 | 37.8 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 129.6 | 100 | 100 | 29.6 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 140.4 | 100 | 100 | 40.4 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 150.1 | 100 | 100 | 50.1 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 70.5 | 60 | 60 | 10.5 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 70.9 | 60 | 60 | 10.9 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 71.3 | 60 | 60 | 11.3 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 73.3 | 60 | 60 | 13.3 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 73.8 | 60 | 60 | 13.8 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 74.3 | 60 | 60 | 14.3 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 75.7 | 60 | 60 | 15.7 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 76.2 | 60 | 60 | 16.2 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 76.6 | 60 | 60 | 16.6 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 70.7 | 60 | 60 | 10.7 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 71.4 | 60 | 60 | 11.4 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | 73.2 | 60 | 60 | 13.2 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | 73.7 | 60 | 60 | 13.7 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | 74.1 | 60 | 60 | 14.1 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | 75.4 | 60 | 60 | 15.4 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | 75.9 | 60 | 60 | 15.9 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | 76.4 | 60 | 60 | 16.4 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | 71.6 | 60 | 60 | 11.6 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | 71.9 | 60 | 60 | 11.9 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | 74.7 | 60 | 60 | 14.7 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | 75.3 | 60 | 60 | 15.3 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | 75.7 | 60 | 60 | 15.7 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 77.3 | 60 | 60 | 17.3 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | 77.9 | 60 | 60 | 17.9 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | 78.4 | 60 | 60 | 18.4 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 71.4 | 60 | 60 | 11.4 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | 71.8 | 60 | 60 | 11.8 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | 72.3 | 60 | 60 | 12.3 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | 74.7 | 60 | 60 | 14.7 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | 75.2 | 60 | 60 | 15.2 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | 75.7 | 60 | 60 | 15.7 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | 77.2 | 60 | 60 | 17.2 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | 77.8 | 60 | 60 | 17.8 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | 78.3 | 60 | 60 | 18.3 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | 71.0 | 60 | 60 | 11.0 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | 71.4 | 60 | 60 | 11.4 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | 71.8 | 60 | 60 | 11.8 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | 74.1 | 60 | 60 | 14.1 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 74.6 | 60 | 60 | 14.6 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | 75.0 | 60 | 60 | 15.0 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | 76.5 | 60 | 60 | 16.5 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | 77.1 | 60 | 60 | 17.1 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | 77.6 | 60 | 60 | 17.6 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.06 | 1.0 | 1.0 | 0.0562 | PASS | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.218 | PASS | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.383 | PASS | opamp_c ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.142 | PASS | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.307 | PASS | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.47 | 1.0 | 1.0 | 0.474 | PASS | opamp_c ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.205 | PASS | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.37 | 1.0 | 1.0 | 0.373 | PASS | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.54 | 1.0 | 1.0 | 0.541 | PASS | opamp_c ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.0307 | PASS | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.192 | PASS | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.356 | PASS | opamp_c fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.128 | PASS | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.293 | PASS | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.46 | 1.0 | 1.0 | 0.459 | PASS | opamp_c fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.194 | PASS | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.361 | PASS | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.529 | PASS | opamp_c fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.08 | 1.0 | 1.0 | 0.0827 | PASS | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.25 | 1.0 | 1.0 | 0.246 | PASS | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.41 | 1.0 | 1.0 | 0.411 | PASS | opamp_c sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.17 | 1.0 | 1.0 | 0.166 | PASS | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.33 | 1.0 | 1.0 | 0.332 | PASS | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.5 | 1.0 | 1.0 | 0.499 | PASS | opamp_c sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.231 | PASS | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.4 | 1.0 | 1.0 | 0.399 | PASS | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.57 | 1.0 | 1.0 | 0.568 | PASS | opamp_c sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.07 | 1.0 | 1.0 | 0.0692 | PASS | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.232 | PASS | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.4 | 1.0 | 1.0 | 0.397 | PASS | opamp_c ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.16 | 1.0 | 1.0 | 0.156 | PASS | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.32 | 1.0 | 1.0 | 0.321 | PASS | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.49 | 1.0 | 1.0 | 0.488 | PASS | opamp_c ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.222 | PASS | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.39 | PASS | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.56 | 1.0 | 1.0 | 0.558 | PASS | opamp_c ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.06 | 1.0 | 1.0 | 0.0634 | PASS | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.226 | PASS | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.39 | PASS | opamp_c tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.15 | 1.0 | 1.0 | 0.149 | PASS | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.314 | PASS | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.48 | 1.0 | 1.0 | 0.481 | PASS | opamp_c tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.214 | PASS | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.381 | PASS | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.55 | 1.0 | 1.0 | 0.549 | PASS | opamp_c tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 113.0 | 50 | 50 | 63.0 | PASS | opamp_c ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 118.2 | 50 | 50 | 68.2 | PASS | opamp_c ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 123.2 | 50 | 50 | 73.2 | PASS | opamp_c ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 104.0 | 50 | 50 | 54.0 | PASS | opamp_c ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 109.8 | 50 | 50 | 59.8 | PASS | opamp_c ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 115.6 | 50 | 50 | 65.6 | PASS | opamp_c ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 95.0 | 50 | 50 | 45.0 | PASS | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 101.2 | 50 | 50 | 51.2 | PASS | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 107.5 | 50 | 50 | 57.5 | PASS | opamp_c ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 113.4 | 50 | 50 | 63.4 | PASS | opamp_c fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 119.4 | 50 | 50 | 69.4 | PASS | opamp_c fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 124.7 | 50 | 50 | 74.7 | PASS | opamp_c fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 104.4 | 50 | 50 | 54.4 | PASS | opamp_c fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 110.1 | 50 | 50 | 60.1 | PASS | opamp_c fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 115.7 | 50 | 50 | 65.7 | PASS | opamp_c fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 95.1 | 50 | 50 | 45.1 | PASS | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 101.0 | 50 | 50 | 51.0 | PASS | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 107.0 | 50 | 50 | 57.0 | PASS | opamp_c fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 107.4 | 50 | 50 | 57.4 | PASS | opamp_c sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 112.5 | 50 | 50 | 62.5 | PASS | opamp_c sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 117.5 | 50 | 50 | 67.5 | PASS | opamp_c sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 98.8 | 50 | 50 | 48.8 | PASS | opamp_c sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 104.9 | 50 | 50 | 54.9 | PASS | opamp_c sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 111.1 | 50 | 50 | 61.1 | PASS | opamp_c sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 86.6 | 50 | 50 | 36.6 | PASS | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 93.4 | 50 | 50 | 43.4 | PASS | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 100.2 | 50 | 50 | 50.2 | PASS | opamp_c sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 109.7 | 50 | 50 | 59.7 | PASS | opamp_c ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 114.8 | 50 | 50 | 64.8 | PASS | opamp_c ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 119.8 | 50 | 50 | 69.8 | PASS | opamp_c ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 100.1 | 50 | 50 | 50.1 | PASS | opamp_c ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 106.2 | 50 | 50 | 56.2 | PASS | opamp_c ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 112.2 | 50 | 50 | 62.2 | PASS | opamp_c ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 88.4 | 50 | 50 | 38.4 | PASS | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 94.9 | 50 | 50 | 44.9 | PASS | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 101.5 | 50 | 50 | 51.5 | PASS | opamp_c ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 111.3 | 50 | 50 | 61.3 | PASS | opamp_c tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 116.4 | 50 | 50 | 66.4 | PASS | opamp_c tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 121.4 | 50 | 50 | 71.4 | PASS | opamp_c tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 102.4 | 50 | 50 | 52.4 | PASS | opamp_c tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 108.3 | 50 | 50 | 58.3 | PASS | opamp_c tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 114.2 | 50 | 50 | 64.2 | PASS | opamp_c tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 92.2 | 50 | 50 | 42.2 | PASS | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 98.6 | 50 | 50 | 48.6 | PASS | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 105.0 | 50 | 50 | 55.0 | PASS | opamp_c tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | 15.0 | 20 | 20 | 5 | PASS | opamp_c ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | 14.3 | 20 | 20 | 5.68 | PASS | opamp_c ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | 13.7 | 20 | 20 | 6.27 | PASS | opamp_c ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | 14.7 | 20 | 20 | 5.32 | PASS | opamp_c ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | 15.7 | 20 | 20 | 4.32 | PASS | opamp_c ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | 15.0 | 20 | 20 | 5.04 | PASS | opamp_c ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 14.7 | 20 | 20 | 5.27 | PASS | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | 15.4 | 20 | 20 | 4.57 | PASS | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 14.6 | 20 | 20 | 5.39 | PASS | opamp_c ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | 17.2 | 20 | 20 | 2.82 | PASS | opamp_c fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | 16.4 | 20 | 20 | 3.57 | PASS | opamp_c fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | 15.8 | 20 | 20 | 4.22 | PASS | opamp_c fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | 16.8 | 20 | 20 | 3.2 | PASS | opamp_c fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | 16.0 | 20 | 20 | 4.02 | PASS | opamp_c fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | 15.2 | 20 | 20 | 4.75 | PASS | opamp_c fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | 16.6 | 20 | 20 | 3.4 | PASS | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | 15.7 | 20 | 20 | 4.31 | PASS | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | 14.9 | 20 | 20 | 5.14 | PASS | opamp_c fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | 15.8 | 20 | 20 | 4.15 | PASS | opamp_c sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | 15.1 | 20 | 20 | 4.95 | PASS | opamp_c sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | 14.4 | 20 | 20 | 5.64 | PASS | opamp_c sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | 15.9 | 20 | 20 | 4.06 | PASS | opamp_c sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | 15.5 | 20 | 20 | 4.54 | PASS | opamp_c sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | 15.7 | 20 | 20 | 4.27 | PASS | opamp_c sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | 15.0 | 20 | 20 | 4.98 | PASS | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | 15.6 | 20 | 20 | 4.45 | PASS | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | 15.6 | 20 | 20 | 4.45 | PASS | opamp_c sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 15.9 | 20 | 20 | 4.06 | PASS | opamp_c ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | 15.1 | 20 | 20 | 4.85 | PASS | opamp_c ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | 14.5 | 20 | 20 | 5.53 | PASS | opamp_c ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | 15.8 | 20 | 20 | 4.16 | PASS | opamp_c ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | 16.8 | 20 | 20 | 3.2 | PASS | opamp_c ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | 15.9 | 20 | 20 | 4.09 | PASS | opamp_c ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | 16.5 | 20 | 20 | 3.48 | PASS | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | 16.7 | 20 | 20 | 3.32 | PASS | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | 15.6 | 20 | 20 | 4.38 | PASS | opamp_c ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | 15.5 | 20 | 20 | 4.54 | PASS | opamp_c tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | 14.7 | 20 | 20 | 5.26 | PASS | opamp_c tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | 14.1 | 20 | 20 | 5.9 | PASS | opamp_c tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | 15.2 | 20 | 20 | 4.82 | PASS | opamp_c tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | 16.2 | 20 | 20 | 3.8 | PASS | opamp_c tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | 15.4 | 20 | 20 | 4.6 | PASS | opamp_c tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | 15.4 | 20 | 20 | 4.62 | PASS | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | 16.0 | 20 | 20 | 4 | PASS | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | 15.1 | 20 | 20 | 4.94 | PASS | opamp_c tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 2.21 | 2 | 2 | -0.214 | FAIL | opamp_c tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 536.0 | 600 | 600 | 64.0 | PASS | opamp_c ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 557.8 | 600 | 600 | 42.2 | PASS | opamp_c ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 579.3 | 600 | 600 | 20.7 | PASS | opamp_c ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 469.5 | 600 | 600 | 130.5 | PASS | opamp_c ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 493.6 | 600 | 600 | 106.4 | PASS | opamp_c ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 517.3 | 600 | 600 | 82.7 | PASS | opamp_c ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 418.9 | 600 | 600 | 181.1 | PASS | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 444.8 | 600 | 600 | 155.2 | PASS | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 470.1 | 600 | 600 | 129.9 | PASS | opamp_c ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 548.2 | 600 | 600 | 51.8 | PASS | opamp_c fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 569.4 | 600 | 600 | 30.6 | PASS | opamp_c fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 590.3 | 600 | 600 | 9.73 | PASS | opamp_c fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 472.9 | 600 | 600 | 127.1 | PASS | opamp_c fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 495.9 | 600 | 600 | 104.1 | PASS | opamp_c fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 518.6 | 600 | 600 | 81.4 | PASS | opamp_c fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 420.7 | 600 | 600 | 179.3 | PASS | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 445.1 | 600 | 600 | 154.9 | PASS | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 468.9 | 600 | 600 | 131.1 | PASS | opamp_c fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 509.1 | 600 | 600 | 90.9 | PASS | opamp_c sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 532.9 | 600 | 600 | 67.1 | PASS | opamp_c sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 555.9 | 600 | 600 | 44.1 | PASS | opamp_c sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 440.7 | 600 | 600 | 159.3 | PASS | opamp_c sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 467.5 | 600 | 600 | 132.5 | PASS | opamp_c sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 493.0 | 600 | 600 | 107.0 | PASS | opamp_c sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 381.6 | 600 | 600 | 218.4 | PASS | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 411.1 | 600 | 600 | 188.9 | PASS | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 438.6 | 600 | 600 | 161.4 | PASS | opamp_c sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 515.7 | 600 | 600 | 84.3 | PASS | opamp_c ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 538.7 | 600 | 600 | 61.3 | PASS | opamp_c ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 561.0 | 600 | 600 | 39.0 | PASS | opamp_c ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 447.1 | 600 | 600 | 152.9 | PASS | opamp_c ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 472.7 | 600 | 600 | 127.3 | PASS | opamp_c ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 497.3 | 600 | 600 | 102.7 | PASS | opamp_c ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 388.8 | 600 | 600 | 211.2 | PASS | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 416.6 | 600 | 600 | 183.4 | PASS | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 443.1 | 600 | 600 | 156.9 | PASS | opamp_c ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 525.0 | 600 | 600 | 75.0 | PASS | opamp_c tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 547.3 | 600 | 600 | 52.7 | PASS | opamp_c tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 569.2 | 600 | 600 | 30.8 | PASS | opamp_c tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 459.2 | 600 | 600 | 140.8 | PASS | opamp_c tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 483.9 | 600 | 600 | 116.1 | PASS | opamp_c tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 508.0 | 600 | 600 | 92.0 | PASS | opamp_c tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 405.3 | 600 | 600 | 194.7 | PASS | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 432.1 | 600 | 600 | 167.9 | PASS | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 458.1 | 600 | 600 | 141.9 | PASS | opamp_c tt_m40C_1p98V op |
| ff_125C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ff_125C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ff_125C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ff_27C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ff_27C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ff_27C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ff_m40C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ff_m40C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ff_m40C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| fs_125C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| fs_125C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| fs_125C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| fs_27C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| fs_27C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| fs_27C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| fs_m40C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| fs_m40C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| fs_m40C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| sf_125C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| sf_125C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| sf_125C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| sf_27C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| sf_27C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| sf_27C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| sf_m40C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| sf_m40C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| sf_m40C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ss_125C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ss_125C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ss_27C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ss_27C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ss_27C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ss_m40C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ss_m40C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ss_m40C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| tt_125C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| tt_125C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| tt_125C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| tt_27C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| tt_27C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| tt_m40C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| tt_m40C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| tt_m40C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_125C_1p62V | gain_margin | 7.34 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | ugf_last | 118.2 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | pm_last | 70.5 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | n_cross | 1 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.262 | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.32 | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 113.0 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 119.6 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | 15.0 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 9.02 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.316 | opamp_c ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 473.2 | opamp_c ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 62.7 | opamp_c ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 74.1 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 66.4 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 62.0 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 66.9 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 42.1 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 61.9 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 190.0 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 18.4 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 17.0 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 87.3 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.236 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.06 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 1 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 15.7 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 5.26e-14 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 66.8 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 7.28 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | ugf_last | 123.3 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | pm_last | 70.9 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | n_cross | 1 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.272 | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.49 | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 118.2 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 123.9 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | 14.3 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 8.69 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.286 | opamp_c ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 492.9 | opamp_c ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 65.0 | opamp_c ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 76.8 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 69.9 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 63.5 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 68.5 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 42.4 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 63.4 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 187.2 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 17.9 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 16.5 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 84.8 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.208 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.24 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 1 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 16.2 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 7.11e-14 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 66.4 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 7.25 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | ugf_last | 128.1 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | pm_last | 71.3 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | n_cross | 1 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.281 | opamp_c ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.66 | opamp_c ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 123.2 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 128.2 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | 13.7 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 8.4 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.263 | opamp_c ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 512.1 | opamp_c ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 67.2 | opamp_c ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 79.2 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 73.2 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 64.7 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 69.5 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 42.8 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 64.6 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 184.6 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 17.5 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 16.1 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 82.5 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.181 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.41 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 1 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 16.6 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 1e-13 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 67.1 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_c ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 7.66 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | ugf_last | 124.4 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | pm_last | 73.3 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | n_cross | 1 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.22 | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.36 | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 104.0 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 113.5 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | 14.7 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 8.51 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -1.08 | opamp_c ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 416.2 | opamp_c ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 53.4 | opamp_c ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 71.6 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 72.8 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 81.9 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 67.7 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 42.4 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 75.2 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 169.9 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 15.4 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 14.0 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 72.2 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.0865 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 0.966 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 13.1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.72e-19 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 71.8 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 7.52 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | ugf_last | 131.6 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | pm_last | 73.8 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | n_cross | 1 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.229 | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.54 | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 109.8 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 118.1 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | 15.7 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 8.18 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -1.04 | opamp_c ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 437.8 | opamp_c ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 55.8 | opamp_c ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 73.4 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 72.4 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 85.6 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 68.8 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 42.9 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 77.6 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 166.3 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 14.8 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 13.4 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 69.5 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.0704 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.14 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 13.5 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 7.13e-19 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 72.4 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 7.4 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | ugf_last | 138.4 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | pm_last | 74.3 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | n_cross | 1 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.238 | opamp_c ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.71 | opamp_c ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 115.6 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 123.0 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | 15.0 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 7.86 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -1.01 | opamp_c ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 459.1 | opamp_c ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 58.1 | opamp_c ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 74.8 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 72.3 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 90.0 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 69.7 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 43.4 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 79.2 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 163.1 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 14.4 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 12.9 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 67.1 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.0582 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.32 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 14.0 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.74e-18 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 73.1 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_c ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 8.33 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | ugf_last | 132.8 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | pm_last | 75.7 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | n_cross | 1 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.189 | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.39 | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 95.0 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 104.9 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 14.7 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 8.59 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | -1.19 | opamp_c ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 372.8 | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 46.1 | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 69.3 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 68.3 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 69.3 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 67.3 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 43.0 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 68.4 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 148.8 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 13.0 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 11.6 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 60.2 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.0295 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.9 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 11.0 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 5.55e-25 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 76.2 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 8.16 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | ugf_last | 142.7 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | pm_last | 76.2 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | n_cross | 1 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.197 | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.57 | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 101.2 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 109.8 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | 15.4 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 8.21 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | -1.13 | opamp_c ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 396.1 | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 48.7 | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 71.5 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 68.5 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 71.5 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 68.5 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 43.6 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 70.7 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 144.4 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 12.4 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 11.0 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 57.4 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.0237 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.08 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 11.5 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 1.32e-20 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 76.7 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 8.05 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | ugf_last | 152.0 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | pm_last | 76.6 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | n_cross | 1 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.205 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.75 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 107.5 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 115.1 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 14.6 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 7.85 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | -1.09 | opamp_c ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 419.1 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 51.0 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 73.0 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 68.7 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 73.1 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 69.8 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 44.2 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 72.3 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 140.8 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 11.9 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 10.5 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 55.1 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.0192 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.26 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 11.9 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 3.66e-07 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 1.95 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 77.4 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_c ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 6.9 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | ugf_last | 116.8 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | pm_last | 70.7 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | n_cross | 1 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.283 | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.31 | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 113.8 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 113.4 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | 17.2 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 9.23 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -0.105 | opamp_c fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 483.9 | opamp_c fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 64.3 | opamp_c fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 74.8 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 68.4 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 60.6 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 64.9 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 42.1 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 60.6 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 197.3 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 18.8 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 17.4 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 89.0 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.362 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.1 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 16.3 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 3.05e-15 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 67.3 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 6.77 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | ugf_last | 122.2 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | pm_last | 71.1 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | n_cross | 1 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.293 | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.49 | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 119.4 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 119.8 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | 16.4 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 9.25 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -0.0783 | opamp_c fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 502.8 | opamp_c fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 66.6 | opamp_c fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 78.3 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 70.9 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 62.0 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 67.7 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 42.3 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 61.9 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 194.1 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 18.3 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 16.8 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 86.5 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.334 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.27 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 0 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 16.8 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 4.29e-15 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 66.0 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 6.66 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | ugf_last | 127.2 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | pm_last | 71.4 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | n_cross | 1 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.302 | opamp_c fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.66 | opamp_c fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 124.7 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 125.4 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | 15.8 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 8.87 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -0.0592 | opamp_c fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 521.5 | opamp_c fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 68.8 | opamp_c fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 80.6 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 73.3 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 63.1 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 69.0 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 42.7 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 63.1 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 191.1 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 17.8 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 16.4 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 84.1 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.307 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.45 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 1 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 17.2 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 6.43e-15 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 66.2 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_c fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | 7.11 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | ugf_last | 123.7 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | pm_last | 73.2 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | n_cross | 1 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.227 | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.35 | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 104.4 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 113.3 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | 16.8 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 8.58 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | -0.767 | opamp_c fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 419.0 | opamp_c fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 53.9 | opamp_c fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 74.6 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 66.2 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 72.5 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 67.9 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 42.3 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 71.1 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 175.8 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 15.8 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 14.2 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 73.7 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.21 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.01 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 1 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 13.3 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.13e-20 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 71.5 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | 6.95 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | ugf_last | 130.5 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | pm_last | 73.7 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | n_cross | 1 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.236 | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.53 | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 110.1 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 118.3 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | 16.0 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 8.22 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | -0.736 | opamp_c fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 439.6 | opamp_c fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 56.3 | opamp_c fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 76.0 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 67.4 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 75.5 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 69.1 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 42.8 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 73.8 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 172.0 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 15.2 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 13.7 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 71.0 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.184 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.19 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 1 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 13.8 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 2.92e-20 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 71.6 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | 6.85 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | ugf_last | 137.1 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | pm_last | 74.1 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | n_cross | 1 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.244 | opamp_c fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.7 | opamp_c fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 115.7 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 123.2 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | 15.2 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 7.9 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | -0.709 | opamp_c fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 459.9 | opamp_c fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 58.6 | opamp_c fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 77.1 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 68.4 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 78.4 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 69.8 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 43.2 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 76.0 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 168.7 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 14.7 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 13.2 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 68.6 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.159 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.37 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 1 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 14.2 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 3.32e-19 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 72.4 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_c fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | 7.76 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | ugf_last | 132.2 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | pm_last | 75.4 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | n_cross | 1 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.193 | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.39 | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 95.1 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 105.1 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | 16.6 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 8.58 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | -0.841 | opamp_c fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 374.2 | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 46.5 | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 72.1 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 65.9 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 68.6 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 68.2 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 42.9 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 68.0 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 154.4 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 13.3 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 11.8 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 61.7 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.114 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 0.946 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 11.2 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 1.69e-25 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 77.4 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | 7.62 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | ugf_last | 141.4 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | pm_last | 75.9 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | n_cross | 1 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.201 | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.56 | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 101.0 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 110.0 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | 15.7 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 8.21 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | -0.8 | opamp_c fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 396.3 | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 48.8 | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 73.8 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 66.6 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 70.5 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 69.5 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 43.4 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 69.9 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 150.0 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 12.8 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 11.3 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 59.0 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.091 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.12 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 11.6 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 4.66e-10 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.5 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 75.9 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | 7.52 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | ugf_last | 150.2 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | pm_last | 76.4 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | n_cross | 1 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.208 | opamp_c fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.74 | opamp_c fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 107.0 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 115.2 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | 14.9 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 7.86 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | -0.766 | opamp_c fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 418.0 | opamp_c fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 50.9 | opamp_c fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 74.8 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 67.3 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 72.0 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 70.3 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 44.0 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 71.4 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 146.3 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 12.3 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 10.8 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 56.6 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.0726 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.3 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 12.1 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 9.22e-05 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.61 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 76.6 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_c fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | 7.9 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | ugf_last | 116.4 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | pm_last | 71.1 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | n_cross | 1 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.251 | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.33 | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 107.4 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 116.8 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | 15.8 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 9.21 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.00541 | opamp_c sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 448.5 | opamp_c sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 60.6 | opamp_c sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 89.3 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 92.0 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 67.2 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 69.1 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 42.0 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 66.2 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 187.8 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 18.5 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 17.2 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 87.7 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.0525 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.879 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 15.3 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 6.92e-14 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 69.6 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | 7.87 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | ugf_last | 122.1 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | pm_last | 71.6 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | n_cross | 1 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.261 | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.51 | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 112.5 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 120.1 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | 15.1 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 8.94 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | 0.0044 | opamp_c sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 470.1 | opamp_c sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 62.9 | opamp_c sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 84.1 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 91.2 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 69.2 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 69.0 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 42.4 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 68.5 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 184.8 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 18.0 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 16.6 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 84.9 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.0444 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.06 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 15.8 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 7.99e-14 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 69.6 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | 7.91 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | ugf_last | 126.9 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | pm_last | 71.9 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | n_cross | 1 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.269 | opamp_c sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.68 | opamp_c sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 117.5 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 123.9 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | 14.4 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 8.67 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | 0.0152 | opamp_c sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 490.8 | opamp_c sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 65.0 | opamp_c sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 85.1 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 84.7 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 69.9 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 69.5 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 42.7 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 69.3 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 182.4 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 17.5 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 16.1 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 82.6 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.0396 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.24 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 16.3 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 9.23e-14 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 70.2 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_c sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | 8.35 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | ugf_last | 117.6 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | pm_last | 74.7 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | n_cross | 1 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.213 | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.38 | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 98.8 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 110.8 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 15.9 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | 8.8 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | -0.892 | opamp_c sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 389.3 | opamp_c sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 51.4 | opamp_c sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 72.4 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 74.7 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 97.1 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 69.3 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 42.0 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 70.3 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 173.0 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 15.9 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 14.4 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 74.2 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.0141 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.784 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 12.8 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 4.19e-19 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 75.1 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | 8.1 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | ugf_last | 126.8 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | pm_last | 75.3 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | n_cross | 1 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.222 | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.55 | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 104.9 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 113.0 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | 15.5 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | 8.49 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | -0.852 | opamp_c sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 413.7 | opamp_c sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 53.8 | opamp_c sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 73.7 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 73.8 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 101.8 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 68.7 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 42.6 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 75.7 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 167.9 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 15.2 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 13.7 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 70.7 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.0124 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 0.962 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 13.3 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.3e-19 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 75.4 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | 7.98 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | ugf_last | 134.1 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | pm_last | 75.7 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | n_cross | 1 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.23 | opamp_c sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.73 | opamp_c sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 111.1 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 117.7 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | 15.7 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | 8.15 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.818 | opamp_c sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 436.8 | opamp_c sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 56.1 | opamp_c sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 75.2 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 73.4 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 101.2 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 69.3 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 43.1 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 77.8 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 164.5 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 14.6 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 13.1 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 68.1 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.0115 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.14 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 13.8 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.66e-19 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 76.0 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_c sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 9.18 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | ugf_last | 118.5 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | pm_last | 77.3 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | n_cross | 1 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.181 | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.41 | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 86.6 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 101.5 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 15.0 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | 8.95 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | -1.11 | opamp_c sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 338.0 | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 43.6 | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 65.4 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 70.3 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 67.3 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 64.9 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 42.0 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 64.2 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 156.9 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 13.8 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 12.3 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 63.9 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.717 | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 10.6 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 2.91e-25 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 79.4 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | 8.74 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | ugf_last | 132.7 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | pm_last | 77.9 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | n_cross | 1 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.189 | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.59 | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 93.4 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 101.1 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 15.6 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | 8.79 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | -1.04 | opamp_c sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 364.9 | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 46.1 | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 70.1 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 70.0 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 72.7 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 67.8 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 43.0 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 70.7 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 149.1 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 12.9 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 11.4 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 59.5 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.895 | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 11.2 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 4.6e-25 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 79.7 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | 8.59 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | ugf_last | 143.1 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | pm_last | 78.4 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | n_cross | 1 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.196 | opamp_c sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.76 | opamp_c sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 100.2 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 106.1 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | 15.6 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | 8.38 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | -0.988 | opamp_c sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 389.9 | opamp_c sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 48.6 | opamp_c sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 72.3 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 70.0 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 75.3 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 69.1 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 43.6 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 73.3 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 144.6 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 12.3 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 10.9 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 56.7 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.07 | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 11.7 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 6.99e-25 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 80.2 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_c sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 7.25 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | ugf_last | 117.6 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | pm_last | 71.4 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | n_cross | 1 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.258 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.33 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 109.7 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 117.1 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 15.9 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 9.22 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | 0.225 | opamp_c ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 454.3 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 61.4 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 84.1 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 90.8 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 69.1 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 66.4 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 42.1 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 68.0 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 191.1 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 18.7 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 17.3 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 88.3 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.121 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.919 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 15.6 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.1e-15 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 69.5 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | 7.19 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | ugf_last | 123.1 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | pm_last | 71.8 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | n_cross | 1 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.268 | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.5 | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 114.8 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 120.5 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 15.1 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 8.97 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | 0.236 | opamp_c ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 475.0 | opamp_c ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 63.7 | opamp_c ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 84.8 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 82.1 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 70.7 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 67.9 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 42.4 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 69.8 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 188.0 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 18.1 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 16.7 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 85.6 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.102 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.1 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 16.1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 4.86e-15 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 69.1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | 7.17 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | ugf_last | 128.0 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | pm_last | 72.3 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | n_cross | 1 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.277 | opamp_c ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.67 | opamp_c ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 119.8 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 124.3 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | 14.5 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 8.72 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | 0.246 | opamp_c ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 495.1 | opamp_c ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 65.9 | opamp_c ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 86.3 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 80.3 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 71.2 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 68.8 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 42.7 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 70.4 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 185.5 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 17.6 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 16.2 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 83.3 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.0866 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.28 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 16.6 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.79e-15 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 69.6 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_c ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | 7.74 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | ugf_last | 120.3 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | pm_last | 74.7 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | n_cross | 1 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.217 | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.37 | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 100.1 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 111.4 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 15.8 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | 8.76 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | -0.549 | opamp_c ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 395.1 | opamp_c ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 52.0 | opamp_c ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 75.0 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 72.8 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 99.2 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 68.9 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 42.1 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 72.3 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 175.1 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 15.9 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 14.4 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 74.3 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.0342 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.826 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 1 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 13.0 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.11e-20 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 74.5 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | 7.54 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | ugf_last | 128.7 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | pm_last | 75.2 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | n_cross | 1 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.226 | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.55 | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 106.2 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 114.7 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | 16.8 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | 8.42 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | -0.518 | opamp_c ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 418.3 | opamp_c ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 54.4 | opamp_c ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 75.7 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 72.4 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 95.9 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 68.7 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 42.7 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 76.5 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 170.4 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 15.2 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 13.7 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 71.0 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.0294 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 13.5 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.53e-20 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 74.7 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | 7.42 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | ugf_last | 135.9 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | pm_last | 75.7 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | n_cross | 1 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.234 | opamp_c ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.72 | opamp_c ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 112.2 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 119.6 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | 15.9 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | 8.09 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | -0.491 | opamp_c ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 440.6 | opamp_c ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 56.7 | opamp_c ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 77.0 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 72.4 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 114.0 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 69.3 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 43.2 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 78.4 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 166.9 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 14.7 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 13.2 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 68.5 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.0248 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.18 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 14.0 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.12e-20 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 75.4 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_c ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | 8.48 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | ugf_last | 123.6 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | pm_last | 77.2 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | n_cross | 1 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.184 | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.41 | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 88.4 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 100.8 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 16.5 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | 8.89 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | -0.695 | opamp_c ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 344.7 | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 44.1 | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 70.2 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 69.6 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 72.0 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 68.5 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 42.3 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 68.0 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 157.3 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 13.7 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 12.2 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 63.3 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.00976 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.76 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 10.8 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 3.45e-27 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 79.0 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | 8.2 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | ugf_last | 136.0 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | pm_last | 77.8 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | n_cross | 1 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.192 | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.58 | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 94.9 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 102.7 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | 16.7 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | 8.64 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | -0.648 | opamp_c ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 370.0 | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 46.6 | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 72.9 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 69.6 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 74.9 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 69.0 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 43.1 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 72.5 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 150.7 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 12.9 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 11.4 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 59.6 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.00883 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 0.939 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 11.3 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 7.59e-27 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 79.0 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | 8.08 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | ugf_last | 146.1 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | pm_last | 78.3 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | n_cross | 1 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.199 | opamp_c ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.76 | opamp_c ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 101.5 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 107.9 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | 15.6 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | 8.24 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | -0.611 | opamp_c ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 394.0 | opamp_c ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 49.1 | opamp_c ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 74.6 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 69.7 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 76.8 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 69.8 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 43.8 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 74.6 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 146.3 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 12.4 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 10.9 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 56.9 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.00729 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.12 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 11.9 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.23e-26 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 79.5 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_c ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | 7.28 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | ugf_last | 118.1 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | pm_last | 71.0 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | n_cross | 1 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.26 | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.32 | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 111.3 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 118.6 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | 15.5 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 9.06 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.0413 | opamp_c tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 463.1 | opamp_c tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 61.9 | opamp_c tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 78.5 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 80.0 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 66.9 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 66.9 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 42.1 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 66.4 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 190.0 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 18.5 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 17.1 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 87.6 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.167 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 0.989 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 1 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 15.6 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.49e-14 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 68.1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | 7.21 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | ugf_last | 123.4 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | pm_last | 71.4 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | n_cross | 1 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.27 | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.5 | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 116.4 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 122.5 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | 14.7 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 8.78 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.0229 | opamp_c tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 483.2 | opamp_c tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 64.2 | opamp_c tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 81.0 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 90.0 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 68.1 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 68.5 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 42.4 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 67.7 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 187.1 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 18.0 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 16.6 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 85.1 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.143 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.17 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 1 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 16.1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.87e-14 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 67.8 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | 7.21 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | ugf_last | 128.2 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | pm_last | 71.8 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | n_cross | 1 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.279 | opamp_c tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.67 | opamp_c tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 121.4 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 126.4 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | 14.1 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 8.53 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.00869 | opamp_c tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 502.8 | opamp_c tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 66.3 | opamp_c tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 83.2 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 103.1 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 68.8 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 69.4 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 42.8 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 68.4 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 184.6 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 17.5 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 16.1 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 82.8 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.122 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.35 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 1 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 16.6 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.39e-14 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 68.4 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_c tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | 7.7 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | ugf_last | 123.1 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | pm_last | 74.1 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | n_cross | 1 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.218 | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.37 | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 102.4 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 112.5 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | 15.2 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 8.58 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | -0.82 | opamp_c tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 406.5 | opamp_c tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 52.7 | opamp_c tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 72.8 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 72.3 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 83.1 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 68.1 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 42.3 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 74.1 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 171.7 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 15.6 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 14.1 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 72.9 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.0542 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.897 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 13.0 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 6.39e-20 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 73.2 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 0 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | 7.54 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | ugf_last | 130.8 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | pm_last | 74.6 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | n_cross | 1 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.227 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.54 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 108.3 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 116.8 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 16.2 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 8.24 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | -0.783 | opamp_c tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 428.8 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 55.1 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 74.5 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 72.0 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 86.6 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 68.8 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 42.8 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 77.1 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 167.7 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 15.0 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 13.5 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 70.0 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.0444 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.08 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 13.5 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1e-19 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 73.6 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 0 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 68.1 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.0002 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 121.3 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | 9.46 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 80.0 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -5.41 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.56 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 2.21 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -1.07 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | 7.44 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | ugf_last | 137.8 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | pm_last | 75.0 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | n_cross | 1 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.236 | opamp_c tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.72 | opamp_c tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 114.2 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 121.7 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | 15.4 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 7.92 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | -0.752 | opamp_c tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 450.6 | opamp_c tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 57.4 | opamp_c tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 75.9 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 72.0 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 91.8 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 69.6 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 43.3 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 78.8 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 164.4 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 14.5 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 13.0 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 67.5 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.038 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.25 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 14.0 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.66e-19 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 74.3 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 1 | opamp_c tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | 8.36 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | ugf_last | 129.6 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | pm_last | 76.5 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | n_cross | 1 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.187 | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.4 | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 92.2 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 102.5 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 15.4 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | 8.76 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | -0.941 | opamp_c tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 360.1 | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 45.2 | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 69.6 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 68.9 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 70.3 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 67.6 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 42.7 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 68.7 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 151.7 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 13.3 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 11.8 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 61.3 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.0174 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.831 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 1 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 10.9 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 3.96e-26 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 77.5 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | 8.17 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | ugf_last | 140.4 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | pm_last | 77.1 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | n_cross | 1 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.195 | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.58 | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 98.6 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 106.6 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | 16.0 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | 8.39 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | -0.89 | opamp_c tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 384.4 | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 47.7 | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 72.1 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 69.0 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 72.9 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 68.9 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 43.4 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 71.6 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 146.6 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 12.6 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 11.2 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 58.2 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.0142 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.01 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 11.4 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 1.81e-25 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 77.8 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | 8.07 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | ugf_last | 150.1 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | pm_last | 77.6 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | n_cross | 1 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.202 | opamp_c tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.75 | opamp_c tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 105.0 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 112.0 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 15.1 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | 8.01 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | -0.85 | opamp_c tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 407.9 | opamp_c tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 50.1 | opamp_c tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 73.8 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 69.2 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 74.7 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 69.7 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 44.0 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 73.4 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 142.7 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 12.1 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 10.6 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 55.6 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.012 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.19 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 11.9 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.56e-20 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 78.5 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_c tt_m40C_1p98V startup |
