# opamp_c: Indirect compensation through a cascode node (45 corners)

> provenance: git 5056709285c8 (dirty tree); spec 94307f16a721094a; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 60.4 | fs_125C_1p62V | >= 60 | >= 60 | 0.383 | 0/45 |
| Unity-gain frequency of the loop gain | MHz | 111.2 | fs_125C_1p62V | >= 100 | >= 100 | 11.2 | 0/45 |
| Phase margin, unity-gain buffer, 2 pF | deg | 69.5 | ff_125C_1p62V | >= 60 | >= 60 | 9.54 | 0/45 |
| Linear output range (open-loop gain above half its peak) | V | 1.03 | fs_125C_1p62V | >= 1.0 | >= 1.0 | 0.0276 | 0/45 |
| Slew rate, 10-90 %, slower edge | V/us | 86.9 | sf_m40C_1p62V | >= 50 | >= 50 | 36.9 | 0/45 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 17.5 | fs_125C_1p62V | <= 20 | <= 20 | 2.45 | 0/45 |
| Input offset, mismatch sigma | mV | 1.85 | tt_27C_1p80V | <= 2 | <= 2 | 0.146 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 590.4 | fs_125C_1p98V | <= 600 | <= 600 | 9.61 | 0/45 |
| Area | mm2 | 0.0148 | ff_125C_1p62V | <= 0.015 | <= 0.015 | 0.0002 | 0/45 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.854 mV over 64 samples, 95 % interval 1.579 .. 2.245 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 64.5 | 60 | 60 | 4.52 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 65.2 | 60 | 60 | 5.16 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 65.6 | 60 | 60 | 5.63 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 67.2 | 60 | 60 | 7.22 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 67.5 | 60 | 60 | 7.53 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 67.8 | 60 | 60 | 7.77 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 68.0 | 60 | 60 | 8 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 68.3 | 60 | 60 | 8.25 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 68.5 | 60 | 60 | 8.46 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 60.4 | 60 | 60 | 0.383 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 61.9 | 60 | 60 | 1.9 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 63.1 | 60 | 60 | 3.07 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 66.2 | 60 | 60 | 6.22 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 66.8 | 60 | 60 | 6.81 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 67.3 | 60 | 60 | 7.26 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 67.9 | 60 | 60 | 7.87 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 68.2 | 60 | 60 | 8.23 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 68.5 | 60 | 60 | 8.51 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 66.8 | 60 | 60 | 6.8 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 67.0 | 60 | 60 | 6.98 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 67.1 | 60 | 60 | 7.09 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 67.7 | 60 | 60 | 7.69 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 67.9 | 60 | 60 | 7.89 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 68.0 | 60 | 60 | 8.03 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 67.8 | 60 | 60 | 7.76 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 68.0 | 60 | 60 | 8.04 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 68.2 | 60 | 60 | 8.23 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 66.5 | 60 | 60 | 6.52 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 66.9 | 60 | 60 | 6.87 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 67.1 | 60 | 60 | 7.12 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 67.9 | 60 | 60 | 7.91 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 68.1 | 60 | 60 | 8.14 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 68.3 | 60 | 60 | 8.31 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 68.2 | 60 | 60 | 8.19 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 68.5 | 60 | 60 | 8.45 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 68.6 | 60 | 60 | 8.64 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 65.7 | 60 | 60 | 5.69 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 66.2 | 60 | 60 | 6.16 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 66.5 | 60 | 60 | 6.51 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 67.6 | 60 | 60 | 7.65 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 67.9 | 60 | 60 | 7.91 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 68.1 | 60 | 60 | 8.1 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 68.2 | 60 | 60 | 8.16 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 68.4 | 60 | 60 | 8.41 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 68.6 | 60 | 60 | 8.6 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 114.3 | 100 | 100 | 14.3 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 119.5 | 100 | 100 | 19.5 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 124.4 | 100 | 100 | 24.4 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 120.7 | 100 | 100 | 20.7 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 127.8 | 100 | 100 | 27.8 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 134.6 | 100 | 100 | 34.6 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 128.7 | 100 | 100 | 28.7 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 138.5 | 100 | 100 | 38.5 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 147.7 | 100 | 100 | 47.7 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 111.2 | 100 | 100 | 11.2 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 117.0 | 100 | 100 | 17.0 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 122.3 | 100 | 100 | 22.3 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 119.0 | 100 | 100 | 19.0 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 125.9 | 100 | 100 | 25.9 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 132.6 | 100 | 100 | 32.6 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 127.3 | 100 | 100 | 27.3 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 136.4 | 100 | 100 | 36.4 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 145.3 | 100 | 100 | 45.3 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 113.9 | 100 | 100 | 13.9 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 119.5 | 100 | 100 | 19.5 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 124.4 | 100 | 100 | 24.4 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 115.4 | 100 | 100 | 15.4 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 124.2 | 100 | 100 | 24.2 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 131.5 | 100 | 100 | 31.5 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 116.5 | 100 | 100 | 16.5 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 130.0 | 100 | 100 | 30.0 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 140.2 | 100 | 100 | 40.2 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 114.4 | 100 | 100 | 14.4 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 119.8 | 100 | 100 | 19.8 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 124.8 | 100 | 100 | 24.8 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 117.3 | 100 | 100 | 17.3 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 125.5 | 100 | 100 | 25.5 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 132.6 | 100 | 100 | 32.6 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 120.6 | 100 | 100 | 20.6 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 132.6 | 100 | 100 | 32.6 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 142.5 | 100 | 100 | 42.5 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 114.7 | 100 | 100 | 14.7 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 119.9 | 100 | 100 | 19.9 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 124.8 | 100 | 100 | 24.8 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 119.7 | 100 | 100 | 19.7 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 127.3 | 100 | 100 | 27.3 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 134.3 | 100 | 100 | 34.3 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 125.9 | 100 | 100 | 25.9 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 136.6 | 100 | 100 | 36.6 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 146.3 | 100 | 100 | 46.3 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 69.5 | 60 | 60 | 9.54 | PASS | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 70.0 | 60 | 60 | 9.98 | PASS | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 70.4 | 60 | 60 | 10.4 | PASS | opamp_c ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 72.4 | 60 | 60 | 12.4 | PASS | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 72.9 | 60 | 60 | 12.9 | PASS | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 73.4 | 60 | 60 | 13.4 | PASS | opamp_c ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 74.7 | 60 | 60 | 14.7 | PASS | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 75.3 | 60 | 60 | 15.3 | PASS | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 75.8 | 60 | 60 | 15.8 | PASS | opamp_c ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 69.9 | 60 | 60 | 9.94 | PASS | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 70.3 | 60 | 60 | 10.3 | PASS | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 70.6 | 60 | 60 | 10.6 | PASS | opamp_c fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | 72.1 | 60 | 60 | 12.1 | PASS | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | 72.6 | 60 | 60 | 12.6 | PASS | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | 73.1 | 60 | 60 | 13.1 | PASS | opamp_c fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | 74.4 | 60 | 60 | 14.4 | PASS | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | 74.9 | 60 | 60 | 14.9 | PASS | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | 75.4 | 60 | 60 | 15.4 | PASS | opamp_c fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | 70.2 | 60 | 60 | 10.2 | PASS | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | 70.7 | 60 | 60 | 10.7 | PASS | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_c sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | 73.9 | 60 | 60 | 13.9 | PASS | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | 74.4 | 60 | 60 | 14.4 | PASS | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | 74.9 | 60 | 60 | 14.9 | PASS | opamp_c sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 76.6 | 60 | 60 | 16.6 | PASS | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | 77.3 | 60 | 60 | 17.3 | PASS | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | 77.8 | 60 | 60 | 17.8 | PASS | opamp_c sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 70.4 | 60 | 60 | 10.4 | PASS | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | 70.9 | 60 | 60 | 10.9 | PASS | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | 71.3 | 60 | 60 | 11.3 | PASS | opamp_c ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | 73.7 | 60 | 60 | 13.7 | PASS | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | 74.3 | 60 | 60 | 14.3 | PASS | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | 74.8 | 60 | 60 | 14.8 | PASS | opamp_c ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | 76.5 | 60 | 60 | 16.5 | PASS | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | 77.1 | 60 | 60 | 17.1 | PASS | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | 77.6 | 60 | 60 | 17.6 | PASS | opamp_c ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | 70.0 | 60 | 60 | 10 | PASS | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | 70.5 | 60 | 60 | 10.5 | PASS | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | 70.9 | 60 | 60 | 10.9 | PASS | opamp_c tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | 73.1 | 60 | 60 | 13.1 | PASS | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 73.6 | 60 | 60 | 13.6 | PASS | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | 74.1 | 60 | 60 | 14.1 | PASS | opamp_c tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | 75.7 | 60 | 60 | 15.7 | PASS | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | 76.3 | 60 | 60 | 16.3 | PASS | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | 76.8 | 60 | 60 | 16.8 | PASS | opamp_c tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.05 | 1.0 | 1.0 | 0.0542 | PASS | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.216 | PASS | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.38 | PASS | opamp_c ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.141 | PASS | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.306 | PASS | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.47 | 1.0 | 1.0 | 0.473 | PASS | opamp_c ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.205 | PASS | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.37 | 1.0 | 1.0 | 0.372 | PASS | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.54 | 1.0 | 1.0 | 0.54 | PASS | opamp_c ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.0276 | PASS | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.188 | PASS | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.351 | PASS | opamp_c fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.126 | PASS | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.291 | PASS | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.46 | 1.0 | 1.0 | 0.457 | PASS | opamp_c fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.193 | PASS | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.361 | PASS | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.528 | PASS | opamp_c fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.08 | 1.0 | 1.0 | 0.0823 | PASS | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.25 | 1.0 | 1.0 | 0.246 | PASS | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.41 | 1.0 | 1.0 | 0.411 | PASS | opamp_c sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.17 | 1.0 | 1.0 | 0.166 | PASS | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.33 | 1.0 | 1.0 | 0.332 | PASS | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.5 | 1.0 | 1.0 | 0.499 | PASS | opamp_c sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.231 | PASS | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.4 | 1.0 | 1.0 | 0.399 | PASS | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.57 | 1.0 | 1.0 | 0.567 | PASS | opamp_c sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.07 | 1.0 | 1.0 | 0.0682 | PASS | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.231 | PASS | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.4 | 1.0 | 1.0 | 0.395 | PASS | opamp_c ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.16 | 1.0 | 1.0 | 0.155 | PASS | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.32 | 1.0 | 1.0 | 0.321 | PASS | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.49 | 1.0 | 1.0 | 0.488 | PASS | opamp_c ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.221 | PASS | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.389 | PASS | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.56 | 1.0 | 1.0 | 0.558 | PASS | opamp_c ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.06 | 1.0 | 1.0 | 0.062 | PASS | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.224 | PASS | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.389 | PASS | opamp_c tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.15 | 1.0 | 1.0 | 0.148 | PASS | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.314 | PASS | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.48 | 1.0 | 1.0 | 0.48 | PASS | opamp_c tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.213 | PASS | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.381 | PASS | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.55 | 1.0 | 1.0 | 0.549 | PASS | opamp_c tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 112.5 | 50 | 50 | 62.5 | PASS | opamp_c ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 117.8 | 50 | 50 | 67.8 | PASS | opamp_c ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 122.9 | 50 | 50 | 72.9 | PASS | opamp_c ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 103.8 | 50 | 50 | 53.8 | PASS | opamp_c ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 109.6 | 50 | 50 | 59.6 | PASS | opamp_c ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 115.4 | 50 | 50 | 65.4 | PASS | opamp_c ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 95.0 | 50 | 50 | 45.0 | PASS | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 101.2 | 50 | 50 | 51.2 | PASS | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 107.5 | 50 | 50 | 57.5 | PASS | opamp_c ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 110.1 | 50 | 50 | 60.1 | PASS | opamp_c fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 116.9 | 50 | 50 | 66.9 | PASS | opamp_c fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 123.0 | 50 | 50 | 73.0 | PASS | opamp_c fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 104.0 | 50 | 50 | 54.0 | PASS | opamp_c fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 109.7 | 50 | 50 | 59.7 | PASS | opamp_c fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 115.4 | 50 | 50 | 65.4 | PASS | opamp_c fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 95.0 | 50 | 50 | 45.0 | PASS | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 101.0 | 50 | 50 | 51.0 | PASS | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 107.0 | 50 | 50 | 57.0 | PASS | opamp_c fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 107.6 | 50 | 50 | 57.6 | PASS | opamp_c sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 112.7 | 50 | 50 | 62.7 | PASS | opamp_c sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 117.7 | 50 | 50 | 67.7 | PASS | opamp_c sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 98.7 | 50 | 50 | 48.7 | PASS | opamp_c sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 104.9 | 50 | 50 | 54.9 | PASS | opamp_c sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 111.1 | 50 | 50 | 61.1 | PASS | opamp_c sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 86.9 | 50 | 50 | 36.9 | PASS | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 93.7 | 50 | 50 | 43.7 | PASS | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 100.4 | 50 | 50 | 50.4 | PASS | opamp_c sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 109.5 | 50 | 50 | 59.5 | PASS | opamp_c ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 114.7 | 50 | 50 | 64.7 | PASS | opamp_c ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 119.7 | 50 | 50 | 69.7 | PASS | opamp_c ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 100.1 | 50 | 50 | 50.1 | PASS | opamp_c ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 106.1 | 50 | 50 | 56.1 | PASS | opamp_c ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 112.1 | 50 | 50 | 62.1 | PASS | opamp_c ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 88.5 | 50 | 50 | 38.5 | PASS | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 95.0 | 50 | 50 | 45.0 | PASS | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 101.6 | 50 | 50 | 51.6 | PASS | opamp_c ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 111.0 | 50 | 50 | 61.0 | PASS | opamp_c tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 116.2 | 50 | 50 | 66.2 | PASS | opamp_c tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 121.3 | 50 | 50 | 71.3 | PASS | opamp_c tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 102.2 | 50 | 50 | 52.2 | PASS | opamp_c tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 108.2 | 50 | 50 | 58.2 | PASS | opamp_c tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 114.1 | 50 | 50 | 64.1 | PASS | opamp_c tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 92.2 | 50 | 50 | 42.2 | PASS | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 98.6 | 50 | 50 | 48.6 | PASS | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 105.0 | 50 | 50 | 55.0 | PASS | opamp_c tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | 15.2 | 20 | 20 | 4.76 | PASS | opamp_c ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | 14.5 | 20 | 20 | 5.47 | PASS | opamp_c ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | 13.9 | 20 | 20 | 6.08 | PASS | opamp_c ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | 14.8 | 20 | 20 | 5.16 | PASS | opamp_c ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | 15.9 | 20 | 20 | 4.15 | PASS | opamp_c ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | 15.1 | 20 | 20 | 4.88 | PASS | opamp_c ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 14.9 | 20 | 20 | 5.15 | PASS | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | 15.5 | 20 | 20 | 4.47 | PASS | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 14.7 | 20 | 20 | 5.28 | PASS | opamp_c ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | 17.5 | 20 | 20 | 2.45 | PASS | opamp_c fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | 16.8 | 20 | 20 | 3.24 | PASS | opamp_c fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | 16.1 | 20 | 20 | 3.94 | PASS | opamp_c fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | 17.0 | 20 | 20 | 2.97 | PASS | opamp_c fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | 16.2 | 20 | 20 | 3.81 | PASS | opamp_c fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | 15.4 | 20 | 20 | 4.56 | PASS | opamp_c fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | 16.8 | 20 | 20 | 3.25 | PASS | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | 15.9 | 20 | 20 | 4.14 | PASS | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | 15.0 | 20 | 20 | 4.99 | PASS | opamp_c fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | 16.0 | 20 | 20 | 3.98 | PASS | opamp_c sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | 15.2 | 20 | 20 | 4.79 | PASS | opamp_c sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | 14.5 | 20 | 20 | 5.49 | PASS | opamp_c sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | 16.0 | 20 | 20 | 4.01 | PASS | opamp_c sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | 15.5 | 20 | 20 | 4.45 | PASS | opamp_c sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | 15.8 | 20 | 20 | 4.15 | PASS | opamp_c sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | 14.9 | 20 | 20 | 5.14 | PASS | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | 15.6 | 20 | 20 | 4.4 | PASS | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | 15.6 | 20 | 20 | 4.36 | PASS | opamp_c sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 16.1 | 20 | 20 | 3.86 | PASS | opamp_c ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | 15.3 | 20 | 20 | 4.66 | PASS | opamp_c ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | 14.6 | 20 | 20 | 5.35 | PASS | opamp_c ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | 15.9 | 20 | 20 | 4.05 | PASS | opamp_c ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | 17.0 | 20 | 20 | 3.05 | PASS | opamp_c ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | 16.1 | 20 | 20 | 3.94 | PASS | opamp_c ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | 16.5 | 20 | 20 | 3.51 | PASS | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | 16.8 | 20 | 20 | 3.22 | PASS | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | 15.7 | 20 | 20 | 4.26 | PASS | opamp_c ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | 15.7 | 20 | 20 | 4.32 | PASS | opamp_c tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | 14.9 | 20 | 20 | 5.07 | PASS | opamp_c tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | 14.3 | 20 | 20 | 5.72 | PASS | opamp_c tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | 15.3 | 20 | 20 | 4.68 | PASS | opamp_c tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | 16.4 | 20 | 20 | 3.64 | PASS | opamp_c tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | 15.6 | 20 | 20 | 4.44 | PASS | opamp_c tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | 15.5 | 20 | 20 | 4.54 | PASS | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | 16.1 | 20 | 20 | 3.89 | PASS | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | 15.2 | 20 | 20 | 4.82 | PASS | opamp_c tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.85 | 2 | 2 | 0.146 | PASS | opamp_c tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 536.2 | 600 | 600 | 63.8 | PASS | opamp_c ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 558.0 | 600 | 600 | 42.0 | PASS | opamp_c ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 579.5 | 600 | 600 | 20.5 | PASS | opamp_c ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 469.7 | 600 | 600 | 130.3 | PASS | opamp_c ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 493.8 | 600 | 600 | 106.2 | PASS | opamp_c ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 517.4 | 600 | 600 | 82.6 | PASS | opamp_c ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 419.1 | 600 | 600 | 180.9 | PASS | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 445.0 | 600 | 600 | 155.0 | PASS | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 470.3 | 600 | 600 | 129.7 | PASS | opamp_c ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 548.3 | 600 | 600 | 51.7 | PASS | opamp_c fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 569.6 | 600 | 600 | 30.4 | PASS | opamp_c fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 590.4 | 600 | 600 | 9.61 | PASS | opamp_c fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 473.0 | 600 | 600 | 127.0 | PASS | opamp_c fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 496.0 | 600 | 600 | 104.0 | PASS | opamp_c fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 518.7 | 600 | 600 | 81.3 | PASS | opamp_c fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 420.8 | 600 | 600 | 179.2 | PASS | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 445.2 | 600 | 600 | 154.8 | PASS | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 469.0 | 600 | 600 | 131.0 | PASS | opamp_c fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 509.5 | 600 | 600 | 90.5 | PASS | opamp_c sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 533.2 | 600 | 600 | 66.8 | PASS | opamp_c sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 556.1 | 600 | 600 | 43.9 | PASS | opamp_c sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 441.1 | 600 | 600 | 158.9 | PASS | opamp_c sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 467.7 | 600 | 600 | 132.3 | PASS | opamp_c sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 493.2 | 600 | 600 | 106.8 | PASS | opamp_c sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 382.1 | 600 | 600 | 217.9 | PASS | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 411.3 | 600 | 600 | 188.7 | PASS | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 438.8 | 600 | 600 | 161.2 | PASS | opamp_c sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 516.0 | 600 | 600 | 84.0 | PASS | opamp_c ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 538.9 | 600 | 600 | 61.1 | PASS | opamp_c ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 561.2 | 600 | 600 | 38.8 | PASS | opamp_c ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 447.4 | 600 | 600 | 152.6 | PASS | opamp_c ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 472.9 | 600 | 600 | 127.1 | PASS | opamp_c ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 497.5 | 600 | 600 | 102.5 | PASS | opamp_c ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 389.1 | 600 | 600 | 210.9 | PASS | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 416.8 | 600 | 600 | 183.2 | PASS | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 443.3 | 600 | 600 | 156.7 | PASS | opamp_c ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 525.2 | 600 | 600 | 74.8 | PASS | opamp_c tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 547.5 | 600 | 600 | 52.5 | PASS | opamp_c tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 569.3 | 600 | 600 | 30.7 | PASS | opamp_c tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 459.4 | 600 | 600 | 140.6 | PASS | opamp_c tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 484.1 | 600 | 600 | 115.9 | PASS | opamp_c tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 508.2 | 600 | 600 | 91.8 | PASS | opamp_c tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 405.5 | 600 | 600 | 194.5 | PASS | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 432.2 | 600 | 600 | 167.8 | PASS | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 458.2 | 600 | 600 | 141.8 | PASS | opamp_c tt_m40C_1p98V op |
| ff_125C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ff_125C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ff_125C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ff_27C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ff_27C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ff_27C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ff_m40C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ff_m40C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ff_m40C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| fs_125C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| fs_125C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| fs_125C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| fs_27C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| fs_27C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| fs_27C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| fs_m40C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| fs_m40C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| fs_m40C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| sf_125C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| sf_125C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| sf_125C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| sf_27C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| sf_27C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| sf_27C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| sf_m40C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| sf_m40C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| sf_m40C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ss_125C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ss_125C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ss_27C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ss_27C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ss_27C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ss_m40C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ss_m40C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| ss_m40C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| tt_125C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| tt_125C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| tt_125C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| tt_27C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| tt_27C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| tt_m40C_1p62V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| tt_m40C_1p80V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |
| tt_m40C_1p98V | area (mm2) | 0.0148 | 0.015 | 0.015 | 0.0002 | PASS | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_125C_1p62V | gain_margin | 7.1 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | ugf_last | 114.3 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | pm_last | 69.5 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | n_cross | 1 | opamp_c ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.266 | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.32 | opamp_c ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 112.5 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 118.0 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | 15.2 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 9.26 | opamp_c ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.375 | opamp_c ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 473.4 | opamp_c ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 62.7 | opamp_c ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 71.7 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 61.0 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 58.3 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 65.9 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 41.7 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 58.2 | opamp_c ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 196.4 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 18.9 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 17.5 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 89.5 | opamp_c ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.247 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.07 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 1 | opamp_c ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 15.7 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 5.26e-14 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 66.8 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_c ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 7.03 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | ugf_last | 119.5 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | pm_last | 70.0 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | n_cross | 1 | opamp_c ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.275 | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.49 | opamp_c ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 117.8 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 122.6 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | 14.5 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 8.86 | opamp_c ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.334 | opamp_c ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 493.0 | opamp_c ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 65.0 | opamp_c ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 74.2 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 63.7 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 59.9 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 67.7 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 42.1 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 59.9 | opamp_c ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 193.1 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 18.4 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 16.9 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 86.9 | opamp_c ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.218 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.25 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 1 | opamp_c ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 16.2 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 7.11e-14 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 66.4 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_c ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 6.97 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | ugf_last | 124.4 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | pm_last | 70.4 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | n_cross | 1 | opamp_c ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.284 | opamp_c ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.66 | opamp_c ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 122.9 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 127.1 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | 13.9 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 8.54 | opamp_c ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.304 | opamp_c ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 512.3 | opamp_c ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 67.2 | opamp_c ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 76.5 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 66.2 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 61.3 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 68.8 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 42.5 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 61.2 | opamp_c ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 190.1 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 17.9 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 16.4 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 84.5 | opamp_c ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.19 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.43 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 1 | opamp_c ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 16.6 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 1e-13 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 67.1 | opamp_c ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_c ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 7.36 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | ugf_last | 120.7 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | pm_last | 72.4 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | n_cross | 1 | opamp_c ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.221 | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.36 | opamp_c ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 103.8 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 112.8 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | 14.8 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 8.61 | opamp_c ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -1.13 | opamp_c ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 416.4 | opamp_c ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 53.4 | opamp_c ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 70.9 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 73.7 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 84.8 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 67.2 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 42.1 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 75.6 | opamp_c ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 175.5 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 15.8 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 14.3 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 73.9 | opamp_c ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.0912 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 0.977 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_c ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 13.1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.72e-19 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 71.8 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_c ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 7.22 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | ugf_last | 127.8 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | pm_last | 72.9 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | n_cross | 1 | opamp_c ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.23 | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.54 | opamp_c ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 109.6 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 117.6 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | 15.9 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 8.26 | opamp_c ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -1.08 | opamp_c ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 438.0 | opamp_c ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 55.8 | opamp_c ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 72.6 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 73.3 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 90.2 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 68.3 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 42.6 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 77.9 | opamp_c ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 171.4 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 15.2 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 13.7 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 71.1 | opamp_c ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.0737 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.16 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_c ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 13.5 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 7.13e-19 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 72.4 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_c ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 7.12 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | ugf_last | 134.6 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | pm_last | 73.4 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | n_cross | 1 | opamp_c ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.239 | opamp_c ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.71 | opamp_c ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 115.4 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 122.5 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | 15.1 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 7.94 | opamp_c ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -1.04 | opamp_c ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 459.3 | opamp_c ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 58.1 | opamp_c ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 74.0 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 73.1 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 98.8 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 69.2 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 43.1 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 79.3 | opamp_c ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 167.8 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 14.7 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 13.2 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 68.5 | opamp_c ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.0605 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.33 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_c ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 14.0 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.74e-18 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 73.1 | opamp_c ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_c ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 8.11 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | ugf_last | 128.7 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | pm_last | 74.7 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | n_cross | 1 | opamp_c ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.19 | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.39 | opamp_c ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 95.0 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 104.5 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 14.9 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 8.66 | opamp_c ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | -1.23 | opamp_c ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 372.9 | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 46.1 | opamp_c ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 68.6 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 67.9 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 68.5 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 66.7 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 42.6 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 67.8 | opamp_c ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 153.7 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 13.3 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 11.8 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 61.6 | opamp_c ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.0299 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.909 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_c ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 11.0 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 5.55e-25 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 76.1 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_c ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 7.96 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | ugf_last | 138.5 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | pm_last | 75.3 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | n_cross | 1 | opamp_c ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.198 | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.57 | opamp_c ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 101.2 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 109.5 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | 15.5 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 8.27 | opamp_c ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | -1.17 | opamp_c ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 396.3 | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 48.7 | opamp_c ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 70.8 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 68.2 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 70.7 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 67.9 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 43.3 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 70.0 | opamp_c ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 148.9 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 12.7 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 11.2 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 58.7 | opamp_c ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.024 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.09 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_c ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 11.5 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 1.32e-20 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 76.7 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_c ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 7.85 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | ugf_last | 147.7 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | pm_last | 75.8 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | n_cross | 1 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.205 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.75 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 107.5 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 114.9 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 14.7 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 7.9 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | -1.12 | opamp_c ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 419.2 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 51.0 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 72.2 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 68.5 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 72.3 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 69.3 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 43.9 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 71.5 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 144.8 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 12.2 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 10.7 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 56.2 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.0195 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.27 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 11.9 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 3.66e-07 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 1.95 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 77.4 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_c ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 6.76 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | ugf_last | 111.2 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | pm_last | 69.9 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | n_cross | 1 | opamp_c fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.289 | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.32 | opamp_c fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 112.7 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 110.1 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | 17.5 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 8.5 | opamp_c fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -0.149 | opamp_c fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 484.0 | opamp_c fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 64.3 | opamp_c fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 73.7 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 63.6 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 57.0 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 64.4 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 41.6 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 57.0 | opamp_c fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 206.0 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 19.5 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 18.0 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 92.2 | opamp_c fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.373 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.11 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_c fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 16.3 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 3.05e-15 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 67.3 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_c fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 6.57 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | ugf_last | 117.0 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | pm_last | 70.3 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | n_cross | 1 | opamp_c fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.3 | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.49 | opamp_c fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 118.4 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 116.9 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | 16.8 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 9.52 | opamp_c fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -0.118 | opamp_c fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 503.0 | opamp_c fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 66.6 | opamp_c fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 76.6 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 65.3 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 58.4 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 67.1 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 41.9 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 58.4 | opamp_c fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 201.9 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 18.9 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 17.4 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 89.3 | opamp_c fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.343 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.29 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 0 | opamp_c fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 16.8 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 4.29e-15 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 66.0 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_c fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 6.46 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | ugf_last | 122.3 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | pm_last | 70.6 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | n_cross | 1 | opamp_c fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.309 | opamp_c fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.66 | opamp_c fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 123.9 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 123.0 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | 16.1 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 9.19 | opamp_c fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -0.0941 | opamp_c fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 521.6 | opamp_c fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 68.8 | opamp_c fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 78.4 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 66.8 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 59.7 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 68.4 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 42.3 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 59.6 | opamp_c fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 198.3 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 18.3 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 16.8 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 86.7 | opamp_c fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.315 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.47 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 1 | opamp_c fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 17.2 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 6.43e-15 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 66.2 | opamp_c fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_c fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | 6.86 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | ugf_last | 119.0 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | pm_last | 72.1 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | n_cross | 1 | opamp_c fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.23 | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.36 | opamp_c fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 104.0 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 112.1 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | 17.0 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 8.73 | opamp_c fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | -0.79 | opamp_c fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 419.1 | opamp_c fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 53.9 | opamp_c fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 75.1 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 63.7 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 69.3 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 67.7 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 42.0 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 68.6 | opamp_c fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 182.8 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 16.2 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 14.6 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 75.9 | opamp_c fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.217 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.02 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 1 | opamp_c fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 13.3 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.13e-20 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 71.5 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_c fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | 6.72 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | ugf_last | 125.9 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | pm_last | 72.6 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | n_cross | 1 | opamp_c fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.239 | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.53 | opamp_c fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 109.7 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 117.2 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | 16.2 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 8.35 | opamp_c fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | -0.76 | opamp_c fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 439.7 | opamp_c fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 56.3 | opamp_c fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 76.1 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 65.4 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 72.4 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 68.9 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 42.4 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 71.4 | opamp_c fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 178.5 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 15.7 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 14.1 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 73.0 | opamp_c fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.19 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.2 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 1 | opamp_c fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 13.8 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 2.92e-20 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 71.6 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_c fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | 6.6 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | ugf_last | 132.6 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | pm_last | 73.1 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | n_cross | 1 | opamp_c fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.247 | opamp_c fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.7 | opamp_c fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 115.4 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 122.3 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | 15.4 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 8.01 | opamp_c fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | -0.733 | opamp_c fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 460.0 | opamp_c fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 58.6 | opamp_c fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 76.9 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 66.8 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 75.5 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 69.5 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 42.9 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 74.0 | opamp_c fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 174.6 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 15.1 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 13.6 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 70.5 | opamp_c fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.164 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.38 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 1 | opamp_c fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 14.2 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 3.32e-19 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 72.4 | opamp_c fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_c fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | 7.48 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | ugf_last | 127.3 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | pm_last | 74.4 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | n_cross | 1 | opamp_c fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.194 | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.39 | opamp_c fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 95.0 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 104.6 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | 16.8 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 8.66 | opamp_c fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | -0.875 | opamp_c fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 374.3 | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 46.5 | opamp_c fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 71.8 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 64.1 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 66.5 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 67.8 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 42.5 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 66.1 | opamp_c fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 160.5 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 13.7 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 12.2 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 63.5 | opamp_c fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.118 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 0.954 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_c fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 11.2 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 1.69e-25 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 77.4 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_c fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | 7.35 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | ugf_last | 136.4 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | pm_last | 74.9 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | n_cross | 1 | opamp_c fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.202 | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.56 | opamp_c fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 101.0 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 109.6 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | 15.9 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 8.28 | opamp_c fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | -0.833 | opamp_c fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 396.4 | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 48.8 | opamp_c fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 73.3 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 65.1 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 68.4 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 69.1 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 43.1 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 68.0 | opamp_c fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 155.6 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 13.1 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 11.6 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 60.6 | opamp_c fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.0944 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.13 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_c fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 11.6 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 4.66e-10 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.5 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 75.9 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_c fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | 7.25 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | ugf_last | 145.3 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | pm_last | 75.4 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | n_cross | 1 | opamp_c fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.21 | opamp_c fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.74 | opamp_c fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 107.0 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 114.9 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | 15.0 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 7.92 | opamp_c fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | -0.796 | opamp_c fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 418.1 | opamp_c fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 50.9 | opamp_c fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 74.2 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 66.1 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 70.0 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 69.9 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 43.7 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 69.6 | opamp_c fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 151.3 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 12.6 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 11.1 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 58.1 | opamp_c fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.0751 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.31 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_c fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 12.1 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 9.22e-05 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.61 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 76.6 | opamp_c fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_c fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | 7.63 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | ugf_last | 113.9 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | pm_last | 70.2 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | n_cross | 1 | opamp_c sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.252 | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.33 | opamp_c sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 107.6 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 116.2 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | 16.0 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 9.28 | opamp_c sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.012 | opamp_c sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 448.9 | opamp_c sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 60.6 | opamp_c sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 84.9 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 81.0 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 66.2 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 68.5 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 41.7 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 65.4 | opamp_c sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 192.4 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 18.9 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 17.4 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 89.2 | opamp_c sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.0543 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.897 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_c sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 15.3 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 6.92e-14 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 69.6 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_c sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | 7.61 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | ugf_last | 119.5 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | pm_last | 70.7 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | n_cross | 1 | opamp_c sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.261 | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.51 | opamp_c sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 112.7 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 119.7 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | 15.2 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 9 | opamp_c sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | 0.000693 | opamp_c sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 470.3 | opamp_c sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 62.9 | opamp_c sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 82.5 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 90.2 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 67.9 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 68.7 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 42.1 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 67.3 | opamp_c sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 189.0 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 18.3 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 16.9 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 86.3 | opamp_c sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.0475 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.08 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_c sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 15.8 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 7.99e-14 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 69.6 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_c sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | 7.64 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | ugf_last | 124.4 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | pm_last | 71.1 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | n_cross | 1 | opamp_c sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.269 | opamp_c sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.68 | opamp_c sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 117.7 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 123.6 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | 14.5 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 8.72 | opamp_c sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | 0.0133 | opamp_c sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 491.0 | opamp_c sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 65.0 | opamp_c sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 83.9 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 104.8 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 68.6 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 69.2 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 42.5 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 68.1 | opamp_c sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 186.3 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 17.8 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 16.4 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 83.9 | opamp_c sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.0418 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.25 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_c sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 16.3 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 9.23e-14 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 70.2 | opamp_c sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_c sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | 8.11 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | ugf_last | 115.4 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | pm_last | 73.9 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | n_cross | 1 | opamp_c sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.213 | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.38 | opamp_c sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 98.7 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 109.8 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 16.0 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | 8.87 | opamp_c sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | -0.917 | opamp_c sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 389.7 | opamp_c sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 51.4 | opamp_c sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 71.6 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 75.0 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 90.9 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 68.5 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 41.8 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 70.6 | opamp_c sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 176.7 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 16.1 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 14.6 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 75.3 | opamp_c sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.0156 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.798 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_c sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 12.8 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 4.19e-19 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 75.1 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_c sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | 7.86 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | ugf_last | 124.2 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | pm_last | 74.4 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | n_cross | 1 | opamp_c sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.222 | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.55 | opamp_c sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 104.9 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 112.6 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | 15.5 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | 8.54 | opamp_c sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | -0.873 | opamp_c sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 413.9 | opamp_c sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 53.8 | opamp_c sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 73.1 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 74.1 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 96.9 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 68.3 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 42.4 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 75.6 | opamp_c sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 171.5 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 15.4 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 13.9 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 71.7 | opamp_c sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.0142 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 0.976 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_c sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 13.3 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.3e-19 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 75.4 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_c sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | 7.75 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | ugf_last | 131.5 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | pm_last | 74.9 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | n_cross | 1 | opamp_c sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.23 | opamp_c sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.73 | opamp_c sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 111.1 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 117.5 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | 15.8 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | 8.2 | opamp_c sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.837 | opamp_c sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 437.0 | opamp_c sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 56.1 | opamp_c sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 74.6 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 73.8 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 104.9 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 68.9 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 42.9 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 77.7 | opamp_c sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 167.8 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 14.8 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 13.3 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 69.0 | opamp_c sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.0131 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.15 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_c sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 13.8 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.66e-19 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 75.9 | opamp_c sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_c sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 9.04 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | ugf_last | 116.5 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | pm_last | 76.6 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | n_cross | 1 | opamp_c sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.181 | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.41 | opamp_c sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 86.9 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 100.2 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 14.9 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | 9.06 | opamp_c sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | -1.14 | opamp_c sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 338.5 | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 43.6 | opamp_c sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 65.3 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 70.2 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 67.0 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 64.7 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 41.9 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 64.3 | opamp_c sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 159.9 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 14.0 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 12.4 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 64.6 | opamp_c sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.728 | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 10.6 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 2.91e-25 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 79.3 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_c sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | 8.61 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | ugf_last | 130.0 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | pm_last | 77.3 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | n_cross | 1 | opamp_c sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.189 | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.59 | opamp_c sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 93.7 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 100.9 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 15.6 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | 8.84 | opamp_c sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | -1.07 | opamp_c sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 365.2 | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 46.1 | opamp_c sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 69.6 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 70.0 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 72.0 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 67.4 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 42.8 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 70.2 | opamp_c sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 152.1 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 13.1 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 11.6 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 60.3 | opamp_c sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.906 | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 11.2 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 4.6e-25 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 79.7 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_c sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | 8.49 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | ugf_last | 140.2 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | pm_last | 77.8 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | n_cross | 1 | opamp_c sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.196 | opamp_c sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.76 | opamp_c sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 100.4 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 106.0 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | 15.6 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | 8.42 | opamp_c sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | -1.01 | opamp_c sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 390.1 | opamp_c sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 48.6 | opamp_c sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 71.8 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 69.9 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 74.5 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 68.7 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 43.4 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 72.8 | opamp_c sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 147.5 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 12.5 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 11.0 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 57.4 | opamp_c sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.09 | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_c sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 11.7 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 6.99e-25 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 80.2 | opamp_c sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_c sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 6.99 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | ugf_last | 114.4 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | pm_last | 70.4 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | n_cross | 1 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.26 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.33 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 109.5 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 116.3 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 16.1 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 9.29 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | 0.227 | opamp_c ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 454.6 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 61.4 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 83.1 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 96.0 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 68.3 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 66.0 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 41.8 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 67.3 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 196.8 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 19.1 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 17.6 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 90.2 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.129 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.936 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 15.6 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.1e-15 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 69.5 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | 6.93 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | ugf_last | 119.8 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | pm_last | 70.9 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | n_cross | 1 | opamp_c ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.27 | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.5 | opamp_c ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 114.7 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 120.0 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 15.3 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 9.04 | opamp_c ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | 0.239 | opamp_c ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 475.2 | opamp_c ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 63.7 | opamp_c ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 84.2 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 85.0 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 69.5 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 67.6 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 42.1 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 68.8 | opamp_c ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 193.4 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 18.5 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 17.1 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 87.4 | opamp_c ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.108 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.11 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_c ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 16.1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 4.86e-15 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 69.1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_c ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | 6.91 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | ugf_last | 124.8 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | pm_last | 71.3 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | n_cross | 1 | opamp_c ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.279 | opamp_c ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.67 | opamp_c ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 119.7 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 123.8 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | 14.6 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 8.79 | opamp_c ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | 0.249 | opamp_c ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 495.3 | opamp_c ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 65.9 | opamp_c ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 85.8 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 83.0 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 70.0 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 68.5 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 42.5 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 69.4 | opamp_c ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 190.5 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 18.0 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 16.6 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 85.0 | opamp_c ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.0912 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.29 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_c ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 16.6 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.79e-15 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 69.6 | opamp_c ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_c ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | 7.54 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | ugf_last | 117.3 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | pm_last | 73.7 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | n_cross | 1 | opamp_c ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.217 | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.37 | opamp_c ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 100.1 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 110.7 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 15.9 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | 8.84 | opamp_c ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | -0.572 | opamp_c ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 395.4 | opamp_c ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 52.0 | opamp_c ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 74.1 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 71.8 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 86.0 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 68.2 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 41.9 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 72.3 | opamp_c ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 179.9 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 16.2 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 14.6 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 75.7 | opamp_c ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.0358 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.839 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 1 | opamp_c ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 13.0 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.11e-20 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 74.5 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_c ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | 7.34 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | ugf_last | 125.5 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | pm_last | 74.3 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | n_cross | 1 | opamp_c ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.226 | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.55 | opamp_c ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 106.1 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 114.4 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | 17.0 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | 8.48 | opamp_c ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | -0.538 | opamp_c ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 418.5 | opamp_c ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 54.4 | opamp_c ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 75.1 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 71.8 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 87.6 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 68.3 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 42.5 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 76.1 | opamp_c ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 174.9 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 15.5 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 14.0 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 72.4 | opamp_c ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.0309 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.02 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_c ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 13.5 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.53e-20 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 74.8 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_c ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | 7.23 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | ugf_last | 132.6 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | pm_last | 74.8 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | n_cross | 1 | opamp_c ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.234 | opamp_c ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.72 | opamp_c ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 112.1 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 119.2 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | 16.1 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | 8.15 | opamp_c ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | -0.509 | opamp_c ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 440.8 | opamp_c ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 56.7 | opamp_c ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 76.3 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 72.0 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 93.5 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 69.0 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 43.0 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 78.0 | opamp_c ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 171.1 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 15.0 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 13.4 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 69.7 | opamp_c ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.0275 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.2 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_c ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 14.0 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.12e-20 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 75.3 | opamp_c ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_c ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | 8.35 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | ugf_last | 120.6 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | pm_last | 76.5 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | n_cross | 1 | opamp_c ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.184 | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.41 | opamp_c ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 88.5 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 99.9 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 16.5 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | 8.99 | opamp_c ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | -0.727 | opamp_c ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 345.0 | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 44.1 | opamp_c ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 69.6 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 69.1 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 70.6 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 67.8 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 42.1 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 67.5 | opamp_c ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 161.3 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 14.0 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 12.4 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 64.4 | opamp_c ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.0113 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.771 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_c ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 10.8 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 3.45e-27 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 79.0 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_c ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | 8.04 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | ugf_last | 132.6 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | pm_last | 77.1 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | n_cross | 1 | opamp_c ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.192 | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.58 | opamp_c ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 95.0 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 102.5 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | 16.8 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | 8.69 | opamp_c ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | -0.676 | opamp_c ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 370.2 | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 46.6 | opamp_c ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 72.2 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 69.2 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 73.4 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 68.5 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 42.9 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 71.5 | opamp_c ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 154.6 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 13.2 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 11.6 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 60.6 | opamp_c ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.00969 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 0.949 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_c ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 11.3 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 7.59e-27 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 79.0 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_c ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | 7.93 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | ugf_last | 142.5 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | pm_last | 77.6 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | n_cross | 1 | opamp_c ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.199 | opamp_c ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.76 | opamp_c ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 101.6 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 107.7 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | 15.7 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | 8.28 | opamp_c ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | -0.636 | opamp_c ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 394.2 | opamp_c ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 49.1 | opamp_c ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 73.9 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 69.4 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 75.3 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 69.4 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 43.5 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 73.5 | opamp_c ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 149.9 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 12.6 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 11.1 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 57.8 | opamp_c ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.00868 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.13 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_c ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 11.9 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.23e-26 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 79.6 | opamp_c ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_c ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | 7.04 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | ugf_last | 114.7 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | pm_last | 70.0 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | n_cross | 1 | opamp_c tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.262 | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.32 | opamp_c tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 111.0 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 117.6 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | 15.7 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 9.17 | opamp_c tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.0603 | opamp_c tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 463.3 | opamp_c tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 61.9 | opamp_c tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 77.1 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 72.6 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 64.2 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 66.4 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 41.8 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 64.0 | opamp_c tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 196.0 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 19.0 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 17.5 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 89.7 | opamp_c tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.177 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.01 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 1 | opamp_c tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 15.6 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.49e-14 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 68.1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_c tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | 6.99 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | ugf_last | 119.9 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | pm_last | 70.5 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | n_cross | 1 | opamp_c tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.272 | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.5 | opamp_c tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 116.2 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 121.6 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | 14.9 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 8.88 | opamp_c tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.0384 | opamp_c tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 483.4 | opamp_c tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 64.2 | opamp_c tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 79.4 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 76.4 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 65.4 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 68.0 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 42.1 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 65.2 | opamp_c tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 192.7 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 18.4 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 17.0 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 87.0 | opamp_c tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.15 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.18 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 1 | opamp_c tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 16.1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.87e-14 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 67.8 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_c tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | 6.96 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | ugf_last | 124.8 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | pm_last | 70.9 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | n_cross | 1 | opamp_c tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.281 | opamp_c tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.67 | opamp_c tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 121.3 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 125.7 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | 14.3 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 8.61 | opamp_c tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.0213 | opamp_c tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 503.0 | opamp_c tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 66.3 | opamp_c tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 81.5 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 80.2 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 66.3 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 69.0 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 42.5 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 66.1 | opamp_c tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 189.7 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 17.9 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 16.5 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 84.6 | opamp_c tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.128 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.36 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 1 | opamp_c tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 16.6 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.39e-14 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 68.4 | opamp_c tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_c tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | 7.46 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | ugf_last | 119.7 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | pm_last | 73.1 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | n_cross | 1 | opamp_c tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.219 | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.37 | opamp_c tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 102.2 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 111.9 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | 15.3 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 8.66 | opamp_c tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | -0.85 | opamp_c tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 406.7 | opamp_c tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 52.7 | opamp_c tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 72.2 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 71.8 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 81.3 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 67.6 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 42.1 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 73.8 | opamp_c tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 176.9 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 15.9 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 14.4 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 74.5 | opamp_c tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.0571 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.909 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_c tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 13.0 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 6.39e-20 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 73.2 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 0 | opamp_c tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | 7.31 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | ugf_last | 127.3 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | pm_last | 73.6 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | n_cross | 1 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.228 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.54 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 108.2 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 116.4 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 16.4 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 8.31 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | -0.809 | opamp_c tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 429.0 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 55.1 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 73.8 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 71.9 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 84.9 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 68.4 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 42.6 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 76.7 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 172.5 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 15.3 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 13.8 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 71.5 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.0468 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.09 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 13.5 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1e-19 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 73.5 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 0 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 67.9 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | 0 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 118.2 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | 9.09 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 79.1 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -5.46 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.58 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 2.25 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -1.1 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | 7.2 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | ugf_last | 134.3 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | pm_last | 74.1 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | n_cross | 1 | opamp_c tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.237 | opamp_c tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.72 | opamp_c tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 114.1 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 121.3 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | 15.6 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 7.98 | opamp_c tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | -0.776 | opamp_c tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 450.8 | opamp_c tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 57.4 | opamp_c tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 75.2 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 72.0 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 90.0 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 69.2 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 43.1 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 78.5 | opamp_c tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 168.8 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 14.8 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 13.3 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 68.9 | opamp_c tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.0389 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.27 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_c tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 14.0 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.67e-19 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 74.2 | opamp_c tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 1 | opamp_c tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | 8.21 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | ugf_last | 125.9 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | pm_last | 75.7 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | n_cross | 1 | opamp_c tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.187 | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.4 | opamp_c tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 92.2 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 102.0 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 15.5 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | 8.83 | opamp_c tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | -0.977 | opamp_c tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 360.4 | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 45.2 | opamp_c tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 69.0 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 68.4 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 69.3 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 67.1 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 42.5 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 67.9 | opamp_c tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 156.2 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 13.5 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 12.0 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 62.6 | opamp_c tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.017 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.841 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 1 | opamp_c tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 10.9 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 3.96e-26 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 77.5 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_c tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | 8 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | ugf_last | 136.6 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | pm_last | 76.3 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | n_cross | 1 | opamp_c tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.195 | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.58 | opamp_c tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 98.6 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 106.4 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | 16.1 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | 8.44 | opamp_c tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | -0.923 | opamp_c tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 384.5 | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 47.7 | opamp_c tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 71.4 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 68.6 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 71.7 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 68.3 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 43.2 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 70.7 | opamp_c tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 150.7 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 12.9 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 11.4 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 59.3 | opamp_c tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.0146 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.02 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_c tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 11.4 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 1.81e-25 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 77.8 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_c tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | 7.88 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | ugf_last | 146.3 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | pm_last | 76.8 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | n_cross | 1 | opamp_c tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.202 | opamp_c tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.75 | opamp_c tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 105.0 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 111.8 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 15.2 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | 8.06 | opamp_c tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | -0.879 | opamp_c tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 408.1 | opamp_c tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 50.1 | opamp_c tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 73.0 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 68.9 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 73.5 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 69.2 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 43.8 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 72.4 | opamp_c tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 146.4 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 12.3 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 10.8 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 56.6 | opamp_c tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.0126 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.2 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_c tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 11.9 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.56e-20 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 78.5 | opamp_c tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_c tt_m40C_1p98V startup |
