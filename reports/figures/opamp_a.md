# opamp_a: Miller, res_high_po nulling resistor (45 corners)

> provenance: git 330ddeee475e (dirty tree); spec ffe1c88ba216d7ba; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 54.3 | fs_125C_1p98V | >= 60 | >= 60 | -5.69 | 3/45 **FAIL** |
| Unity-gain frequency of the loop gain | MHz | 88.1 | sf_m40C_1p62V | >= 100 | >= 100 | -11.9 | 3/45 **FAIL** |
| Phase margin, unity-gain buffer, 2 pF | deg | 62.4 | ss_125C_1p98V | >= 60 | >= 60 | 2.42 | 0/45 |
| Linear output range (open-loop gain above half its peak) | V | 0.986 | fs_125C_1p62V | >= 1.0 | >= 1.0 | -0.0145 | 1/45 **FAIL** |
| Slew rate, 10-90 %, slower edge | V/us | 51.7 | sf_m40C_1p62V | >= 50 | >= 50 | 1.7 | 0/45 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 55.0 | sf_m40C_1p62V | <= 20 | <= 20 | -35.0 | 5/45 **FAIL** |
| Input offset, mismatch sigma | mV | 1.81 | tt_27C_1p80V | <= 2 | <= 2 | 0.191 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 556.8 | fs_125C_1p98V | <= 600 | <= 600 | 43.2 | 0/45 |
| Area | mm2 | 0.0116 | ff_125C_1p62V | <= 0.015 | <= 0.015 | 0.0034 | 0/45 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.809 mV over 64 samples, 95 % interval 1.541 .. 2.191 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 60.8 | 60 | 60 | 0.822 | PASS | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 60.8 | 60 | 60 | 0.828 | PASS | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 60.8 | 60 | 60 | 0.77 | PASS | opamp_a ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 65.2 | 60 | 60 | 5.25 | PASS | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 65.4 | 60 | 60 | 5.38 | PASS | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 65.5 | 60 | 60 | 5.47 | PASS | opamp_a ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 66.3 | 60 | 60 | 6.3 | PASS | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 66.5 | 60 | 60 | 6.53 | PASS | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 66.7 | 60 | 60 | 6.7 | PASS | opamp_a ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 54.5 | 60 | 60 | -5.49 | FAIL | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 54.4 | 60 | 60 | -5.56 | FAIL | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 54.3 | 60 | 60 | -5.69 | FAIL | opamp_a fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 64.0 | 60 | 60 | 3.99 | PASS | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 64.1 | 60 | 60 | 4.06 | PASS | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 64.1 | 60 | 60 | 4.08 | PASS | opamp_a fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 66.3 | 60 | 60 | 6.33 | PASS | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 66.5 | 60 | 60 | 6.51 | PASS | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 66.6 | 60 | 60 | 6.64 | PASS | opamp_a fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 65.6 | 60 | 60 | 5.61 | PASS | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 65.8 | 60 | 60 | 5.76 | PASS | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 65.8 | 60 | 60 | 5.83 | PASS | opamp_a sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 66.4 | 60 | 60 | 6.41 | PASS | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 66.7 | 60 | 60 | 6.66 | PASS | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 66.8 | 60 | 60 | 6.82 | PASS | opamp_a sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 66.4 | 60 | 60 | 6.43 | PASS | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 66.9 | 60 | 60 | 6.86 | PASS | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 67.1 | 60 | 60 | 7.13 | PASS | opamp_a sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 65.2 | 60 | 60 | 5.23 | PASS | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 65.3 | 60 | 60 | 5.33 | PASS | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 65.4 | 60 | 60 | 5.37 | PASS | opamp_a ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 66.8 | 60 | 60 | 6.8 | PASS | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 67.0 | 60 | 60 | 7.01 | PASS | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 67.2 | 60 | 60 | 7.16 | PASS | opamp_a ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 67.1 | 60 | 60 | 7.07 | PASS | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 67.4 | 60 | 60 | 7.42 | PASS | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 67.7 | 60 | 60 | 7.67 | PASS | opamp_a ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 63.6 | 60 | 60 | 3.58 | PASS | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 63.6 | 60 | 60 | 3.64 | PASS | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 63.6 | 60 | 60 | 3.64 | PASS | opamp_a tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 66.2 | 60 | 60 | 6.21 | PASS | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 66.4 | 60 | 60 | 6.39 | PASS | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 66.5 | 60 | 60 | 6.5 | PASS | opamp_a tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 66.8 | 60 | 60 | 6.81 | PASS | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 67.1 | 60 | 60 | 7.09 | PASS | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 67.3 | 60 | 60 | 7.3 | PASS | opamp_a tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 109.4 | 100 | 100 | 9.38 | PASS | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 116.1 | 100 | 100 | 16.1 | PASS | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 122.8 | 100 | 100 | 22.8 | PASS | opamp_a ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 106.7 | 100 | 100 | 6.71 | PASS | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 115.9 | 100 | 100 | 15.9 | PASS | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 124.9 | 100 | 100 | 24.9 | PASS | opamp_a ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 105.2 | 100 | 100 | 5.16 | PASS | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 116.9 | 100 | 100 | 16.9 | PASS | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 128.7 | 100 | 100 | 28.7 | PASS | opamp_a ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 101.0 | 100 | 100 | 0.958 | PASS | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 105.8 | 100 | 100 | 5.76 | PASS | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 110.4 | 100 | 100 | 10.4 | PASS | opamp_a fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 105.2 | 100 | 100 | 5.24 | PASS | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 113.2 | 100 | 100 | 13.2 | PASS | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 121.2 | 100 | 100 | 21.2 | PASS | opamp_a fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 105.2 | 100 | 100 | 5.18 | PASS | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 115.6 | 100 | 100 | 15.6 | PASS | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 125.9 | 100 | 100 | 25.9 | PASS | opamp_a fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 106.7 | 100 | 100 | 6.73 | PASS | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 115.6 | 100 | 100 | 15.6 | PASS | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 123.9 | 100 | 100 | 23.9 | PASS | opamp_a sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 98.9 | 100 | 100 | -1.12 | FAIL | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 111.5 | 100 | 100 | 11.5 | PASS | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 122.4 | 100 | 100 | 22.4 | PASS | opamp_a sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 88.1 | 100 | 100 | -11.9 | FAIL | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 107.3 | 100 | 100 | 7.25 | PASS | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 121.4 | 100 | 100 | 21.4 | PASS | opamp_a sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 107.0 | 100 | 100 | 7.04 | PASS | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 115.0 | 100 | 100 | 15.0 | PASS | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 122.6 | 100 | 100 | 22.6 | PASS | opamp_a ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 101.5 | 100 | 100 | 1.51 | PASS | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 112.5 | 100 | 100 | 12.5 | PASS | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 122.6 | 100 | 100 | 22.6 | PASS | opamp_a ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 94.6 | 100 | 100 | -5.4 | FAIL | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 110.2 | 100 | 100 | 10.2 | PASS | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 123.3 | 100 | 100 | 23.3 | PASS | opamp_a ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 108.4 | 100 | 100 | 8.43 | PASS | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 115.8 | 100 | 100 | 15.8 | PASS | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 123.0 | 100 | 100 | 23.0 | PASS | opamp_a tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 104.8 | 100 | 100 | 4.77 | PASS | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 114.7 | 100 | 100 | 14.7 | PASS | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 124.3 | 100 | 100 | 24.3 | PASS | opamp_a tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 101.2 | 100 | 100 | 1.24 | PASS | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 114.4 | 100 | 100 | 14.4 | PASS | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 126.8 | 100 | 100 | 26.8 | PASS | opamp_a tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 65.1 | 60 | 60 | 5.1 | PASS | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 65.1 | 60 | 60 | 5.12 | PASS | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 65.1 | 60 | 60 | 5.06 | PASS | opamp_a ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 66.9 | 60 | 60 | 6.87 | PASS | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 66.9 | 60 | 60 | 6.86 | PASS | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 66.7 | 60 | 60 | 6.72 | PASS | opamp_a ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 68.5 | 60 | 60 | 8.51 | PASS | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 68.6 | 60 | 60 | 8.56 | PASS | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 68.4 | 60 | 60 | 8.42 | PASS | opamp_a ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 67.9 | 60 | 60 | 7.91 | PASS | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 68.2 | 60 | 60 | 8.24 | PASS | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 68.5 | 60 | 60 | 8.51 | PASS | opamp_a fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | 66.5 | 60 | 60 | 6.53 | PASS | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | 66.6 | 60 | 60 | 6.6 | PASS | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | 66.5 | 60 | 60 | 6.54 | PASS | opamp_a fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | 67.8 | 60 | 60 | 7.79 | PASS | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | 67.9 | 60 | 60 | 7.88 | PASS | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | 67.8 | 60 | 60 | 7.82 | PASS | opamp_a fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | 63.2 | 60 | 60 | 3.17 | PASS | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | 63.0 | 60 | 60 | 3.01 | PASS | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | 62.8 | 60 | 60 | 2.81 | PASS | opamp_a sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | 66.8 | 60 | 60 | 6.76 | PASS | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | 66.6 | 60 | 60 | 6.6 | PASS | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | 66.4 | 60 | 60 | 6.42 | PASS | opamp_a sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 69.1 | 60 | 60 | 9.08 | PASS | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | 68.9 | 60 | 60 | 8.86 | PASS | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | 68.8 | 60 | 60 | 8.78 | PASS | opamp_a sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 62.7 | 60 | 60 | 2.66 | PASS | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | 62.6 | 60 | 60 | 2.57 | PASS | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | 62.4 | 60 | 60 | 2.42 | PASS | opamp_a ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | 65.8 | 60 | 60 | 5.83 | PASS | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | 65.7 | 60 | 60 | 5.74 | PASS | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | 65.6 | 60 | 60 | 5.58 | PASS | opamp_a ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | 68.0 | 60 | 60 | 7.95 | PASS | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | 67.8 | 60 | 60 | 7.84 | PASS | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | 67.8 | 60 | 60 | 7.75 | PASS | opamp_a ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | 63.6 | 60 | 60 | 3.6 | PASS | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | 63.6 | 60 | 60 | 3.56 | PASS | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | 63.4 | 60 | 60 | 3.44 | PASS | opamp_a tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | 66.2 | 60 | 60 | 6.24 | PASS | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 66.2 | 60 | 60 | 6.2 | PASS | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | 66.0 | 60 | 60 | 6.05 | PASS | opamp_a tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | 68.1 | 60 | 60 | 8.11 | PASS | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | 68.1 | 60 | 60 | 8.12 | PASS | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | 68.0 | 60 | 60 | 8.01 | PASS | opamp_a tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.02 | 1.0 | 1.0 | 0.0196 | PASS | opamp_a ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.177 | PASS | opamp_a ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.336 | PASS | opamp_a ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.12 | 1.0 | 1.0 | 0.121 | PASS | opamp_a ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.285 | PASS | opamp_a ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.45 | 1.0 | 1.0 | 0.45 | PASS | opamp_a ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.191 | PASS | opamp_a ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.358 | PASS | opamp_a ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.52 | 1.0 | 1.0 | 0.525 | PASS | opamp_a ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 0.986 | 1.0 | 1.0 | -0.0145 | FAIL | opamp_a fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.138 | PASS | opamp_a fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.292 | PASS | opamp_a fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.0988 | PASS | opamp_a fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.26 | 1.0 | 1.0 | 0.261 | PASS | opamp_a fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.424 | PASS | opamp_a fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.17 | 1.0 | 1.0 | 0.172 | PASS | opamp_a fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.338 | PASS | opamp_a fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.5 | 1.0 | 1.0 | 0.504 | PASS | opamp_a fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.05 | 1.0 | 1.0 | 0.0497 | PASS | opamp_a sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.21 | PASS | opamp_a sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.37 | 1.0 | 1.0 | 0.372 | PASS | opamp_a sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.144 | PASS | opamp_a sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.308 | PASS | opamp_a sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.47 | 1.0 | 1.0 | 0.473 | PASS | opamp_a sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.213 | PASS | opamp_a sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.379 | PASS | opamp_a sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.55 | 1.0 | 1.0 | 0.545 | PASS | opamp_a sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.0305 | PASS | opamp_a ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.189 | PASS | opamp_a ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.35 | PASS | opamp_a ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.127 | PASS | opamp_a ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.291 | PASS | opamp_a ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.45 | 1.0 | 1.0 | 0.455 | PASS | opamp_a ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.198 | PASS | opamp_a ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.364 | PASS | opamp_a ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.53 | PASS | opamp_a ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.0261 | PASS | opamp_a tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.184 | PASS | opamp_a tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.345 | PASS | opamp_a tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.12 | 1.0 | 1.0 | 0.124 | PASS | opamp_a tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.287 | PASS | opamp_a tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.45 | 1.0 | 1.0 | 0.452 | PASS | opamp_a tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.194 | PASS | opamp_a tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.36 | PASS | opamp_a tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.527 | PASS | opamp_a tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 101.3 | 50 | 50 | 51.3 | PASS | opamp_a ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 105.0 | 50 | 50 | 55.0 | PASS | opamp_a ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 108.3 | 50 | 50 | 58.3 | PASS | opamp_a ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 85.5 | 50 | 50 | 35.5 | PASS | opamp_a ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 92.4 | 50 | 50 | 42.4 | PASS | opamp_a ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 99.2 | 50 | 50 | 49.2 | PASS | opamp_a ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 70.8 | 50 | 50 | 20.8 | PASS | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 78.1 | 50 | 50 | 28.1 | PASS | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 85.2 | 50 | 50 | 35.2 | PASS | opamp_a ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 61.6 | 50 | 50 | 11.6 | PASS | opamp_a fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 62.7 | 50 | 50 | 12.7 | PASS | opamp_a fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 63.6 | 50 | 50 | 13.6 | PASS | opamp_a fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 87.9 | 50 | 50 | 37.9 | PASS | opamp_a fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 94.4 | 50 | 50 | 44.4 | PASS | opamp_a fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 100.8 | 50 | 50 | 50.8 | PASS | opamp_a fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 73.6 | 50 | 50 | 23.6 | PASS | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 80.4 | 50 | 50 | 30.4 | PASS | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 87.1 | 50 | 50 | 37.1 | PASS | opamp_a fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 93.2 | 50 | 50 | 43.2 | PASS | opamp_a sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 100.4 | 50 | 50 | 50.4 | PASS | opamp_a sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 107.2 | 50 | 50 | 57.2 | PASS | opamp_a sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 74.6 | 50 | 50 | 24.6 | PASS | opamp_a sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 83.2 | 50 | 50 | 33.2 | PASS | opamp_a sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 90.8 | 50 | 50 | 40.8 | PASS | opamp_a sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 51.7 | 50 | 50 | 1.7 | PASS | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 66.1 | 50 | 50 | 16.1 | PASS | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 74.5 | 50 | 50 | 24.5 | PASS | opamp_a sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 96.0 | 50 | 50 | 46.0 | PASS | opamp_a ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 102.8 | 50 | 50 | 52.8 | PASS | opamp_a ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 109.3 | 50 | 50 | 59.3 | PASS | opamp_a ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 78.2 | 50 | 50 | 28.2 | PASS | opamp_a ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 86.0 | 50 | 50 | 36.0 | PASS | opamp_a ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 93.2 | 50 | 50 | 43.2 | PASS | opamp_a ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 59.8 | 50 | 50 | 9.84 | PASS | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 69.9 | 50 | 50 | 19.9 | PASS | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 77.8 | 50 | 50 | 27.8 | PASS | opamp_a ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 99.4 | 50 | 50 | 49.4 | PASS | opamp_a tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 105.9 | 50 | 50 | 55.9 | PASS | opamp_a tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 112.3 | 50 | 50 | 62.3 | PASS | opamp_a tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 82.0 | 50 | 50 | 32.0 | PASS | opamp_a tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 89.2 | 50 | 50 | 39.2 | PASS | opamp_a tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 96.2 | 50 | 50 | 46.2 | PASS | opamp_a tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 66.2 | 50 | 50 | 16.2 | PASS | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 74.3 | 50 | 50 | 24.3 | PASS | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 81.7 | 50 | 50 | 31.7 | PASS | opamp_a tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | 14.9 | 20 | 20 | 5.1 | PASS | opamp_a ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | 14.8 | 20 | 20 | 5.19 | PASS | opamp_a ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | 14.7 | 20 | 20 | 5.28 | PASS | opamp_a ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | 14.6 | 20 | 20 | 5.35 | PASS | opamp_a ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | 13.6 | 20 | 20 | 6.42 | PASS | opamp_a ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | 12.7 | 20 | 20 | 7.29 | PASS | opamp_a ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 12.2 | 20 | 20 | 7.76 | PASS | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | 13.8 | 20 | 20 | 6.15 | PASS | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 12.9 | 20 | 20 | 7.08 | PASS | opamp_a ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | 24.3 | 20 | 20 | -4.33 | FAIL | opamp_a fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | 24.0 | 20 | 20 | -4 | FAIL | opamp_a fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | 23.7 | 20 | 20 | -3.69 | FAIL | opamp_a fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | 14.8 | 20 | 20 | 5.18 | PASS | opamp_a fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | 13.8 | 20 | 20 | 6.18 | PASS | opamp_a fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | 13.0 | 20 | 20 | 7 | PASS | opamp_a fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | 15.1 | 20 | 20 | 4.94 | PASS | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | 14.1 | 20 | 20 | 5.88 | PASS | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | 13.2 | 20 | 20 | 6.83 | PASS | opamp_a fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | 15.2 | 20 | 20 | 4.82 | PASS | opamp_a sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | 13.8 | 20 | 20 | 6.21 | PASS | opamp_a sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | 12.9 | 20 | 20 | 7.09 | PASS | opamp_a sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | 15.9 | 20 | 20 | 4.14 | PASS | opamp_a sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | 13.7 | 20 | 20 | 6.28 | PASS | opamp_a sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | 13.0 | 20 | 20 | 7.01 | PASS | opamp_a sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | 55.0 | 20 | 20 | -35.0 | FAIL | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | 11.7 | 20 | 20 | 8.31 | PASS | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | 12.0 | 20 | 20 | 7.99 | PASS | opamp_a sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 15.0 | 20 | 20 | 4.97 | PASS | opamp_a ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | 13.8 | 20 | 20 | 6.23 | PASS | opamp_a ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | 13.0 | 20 | 20 | 7.05 | PASS | opamp_a ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | 13.4 | 20 | 20 | 6.63 | PASS | opamp_a ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | 14.0 | 20 | 20 | 5.98 | PASS | opamp_a ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | 13.1 | 20 | 20 | 6.91 | PASS | opamp_a ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | 25.6 | 20 | 20 | -5.57 | FAIL | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | 11.3 | 20 | 20 | 8.69 | PASS | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | 11.6 | 20 | 20 | 8.41 | PASS | opamp_a ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | 14.5 | 20 | 20 | 5.5 | PASS | opamp_a tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | 13.5 | 20 | 20 | 6.5 | PASS | opamp_a tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | 12.7 | 20 | 20 | 7.25 | PASS | opamp_a tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | 11.5 | 20 | 20 | 8.54 | PASS | opamp_a tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | 13.8 | 20 | 20 | 6.21 | PASS | opamp_a tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | 12.9 | 20 | 20 | 7.11 | PASS | opamp_a tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | 15.0 | 20 | 20 | 4.95 | PASS | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | 12.0 | 20 | 20 | 7.99 | PASS | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | 13.0 | 20 | 20 | 6.99 | PASS | opamp_a tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.81 | 2 | 2 | 0.191 | PASS | opamp_a tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 473.9 | 600 | 600 | 126.1 | PASS | opamp_a ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 500.7 | 600 | 600 | 99.3 | PASS | opamp_a ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 527.2 | 600 | 600 | 72.8 | PASS | opamp_a ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 377.3 | 600 | 600 | 222.7 | PASS | opamp_a ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 405.0 | 600 | 600 | 195.0 | PASS | opamp_a ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 432.4 | 600 | 600 | 167.6 | PASS | opamp_a ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 312.0 | 600 | 600 | 288.0 | PASS | opamp_a ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 340.2 | 600 | 600 | 259.8 | PASS | opamp_a ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 367.8 | 600 | 600 | 232.2 | PASS | opamp_a ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 504.1 | 600 | 600 | 95.9 | PASS | opamp_a fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 530.7 | 600 | 600 | 69.3 | PASS | opamp_a fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 556.8 | 600 | 600 | 43.2 | PASS | opamp_a fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 388.2 | 600 | 600 | 211.8 | PASS | opamp_a fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 415.1 | 600 | 600 | 184.9 | PASS | opamp_a fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 441.7 | 600 | 600 | 158.3 | PASS | opamp_a fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 320.4 | 600 | 600 | 279.6 | PASS | opamp_a fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 347.4 | 600 | 600 | 252.6 | PASS | opamp_a fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 373.9 | 600 | 600 | 226.1 | PASS | opamp_a fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 427.9 | 600 | 600 | 172.1 | PASS | opamp_a sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 456.4 | 600 | 600 | 143.6 | PASS | opamp_a sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 484.0 | 600 | 600 | 116.0 | PASS | opamp_a sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 344.3 | 600 | 600 | 255.7 | PASS | opamp_a sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 375.1 | 600 | 600 | 224.9 | PASS | opamp_a sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 404.4 | 600 | 600 | 195.6 | PASS | opamp_a sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 276.5 | 600 | 600 | 323.5 | PASS | opamp_a sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 309.5 | 600 | 600 | 290.5 | PASS | opamp_a sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 339.5 | 600 | 600 | 260.5 | PASS | opamp_a sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 439.8 | 600 | 600 | 160.2 | PASS | opamp_a ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 467.6 | 600 | 600 | 132.4 | PASS | opamp_a ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 494.7 | 600 | 600 | 105.3 | PASS | opamp_a ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 354.5 | 600 | 600 | 245.5 | PASS | opamp_a ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 384.0 | 600 | 600 | 216.0 | PASS | opamp_a ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 412.6 | 600 | 600 | 187.4 | PASS | opamp_a ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 287.0 | 600 | 600 | 313.0 | PASS | opamp_a ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 317.9 | 600 | 600 | 282.1 | PASS | opamp_a ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 347.0 | 600 | 600 | 253.0 | PASS | opamp_a ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 453.2 | 600 | 600 | 146.8 | PASS | opamp_a tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 480.4 | 600 | 600 | 119.6 | PASS | opamp_a tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 507.1 | 600 | 600 | 92.9 | PASS | opamp_a tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 365.8 | 600 | 600 | 234.2 | PASS | opamp_a tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 394.3 | 600 | 600 | 205.7 | PASS | opamp_a tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 422.2 | 600 | 600 | 177.8 | PASS | opamp_a tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 300.0 | 600 | 600 | 300.0 | PASS | opamp_a tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 329.3 | 600 | 600 | 270.7 | PASS | opamp_a tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 357.7 | 600 | 600 | 242.3 | PASS | opamp_a tt_m40C_1p98V op |
| ff_125C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ff_125C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ff_125C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ff_27C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ff_27C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ff_27C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ff_m40C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ff_m40C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ff_m40C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| fs_125C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| fs_125C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| fs_125C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| fs_27C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| fs_27C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| fs_27C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| fs_m40C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| fs_m40C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| fs_m40C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| sf_125C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| sf_125C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| sf_125C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| sf_27C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| sf_27C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| sf_27C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| sf_m40C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| sf_m40C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| sf_m40C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ss_125C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ss_125C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ss_27C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ss_27C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ss_27C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ss_m40C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ss_m40C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| ss_m40C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| tt_125C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| tt_125C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| tt_125C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| tt_27C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| tt_27C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| tt_m40C_1p62V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| tt_m40C_1p80V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |
| tt_m40C_1p98V | area (mm2) | 0.0116 | 0.015 | 0.015 | 0.0034 | PASS | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_125C_1p62V | gain_margin | 10.5 | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.278 | opamp_a ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.3 | opamp_a ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 104.1 | opamp_a ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 101.3 | opamp_a ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | 14.1 | opamp_a ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 14.9 | opamp_a ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.606 | opamp_a ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 440.4 | opamp_a ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 33.5 | opamp_a ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 66.7 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 52.7 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 48.7 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 66.0 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 40.1 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 48.7 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 309.0 | opamp_a ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 24.9 | opamp_a ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 19.4 | opamp_a ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 103.6 | opamp_a ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.521 | opamp_a ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.13 | opamp_a ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 0 | opamp_a ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 17.2 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 4.73e-14 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 80.8 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 10.1 | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.292 | opamp_a ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.47 | opamp_a ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 110.4 | opamp_a ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 105.0 | opamp_a ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | 13.2 | opamp_a ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 14.8 | opamp_a ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.681 | opamp_a ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 465.5 | opamp_a ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 35.3 | opamp_a ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 68.2 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 51.2 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 47.9 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 67.2 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 40.3 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 47.9 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 308.7 | opamp_a ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 24.6 | opamp_a ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 19.0 | opamp_a ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 102.1 | opamp_a ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.525 | opamp_a ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.31 | opamp_a ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 0 | opamp_a ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 18.1 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 5.72e-14 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 81.1 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 9.68 | opamp_a ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.306 | opamp_a ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.64 | opamp_a ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 116.6 | opamp_a ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 108.3 | opamp_a ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | 12.5 | opamp_a ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 14.7 | opamp_a ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.75 | opamp_a ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 490.2 | opamp_a ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 37.0 | opamp_a ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 68.5 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 50.0 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 47.1 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 67.6 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 40.5 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 47.1 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 308.5 | opamp_a ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 24.4 | opamp_a ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 18.7 | opamp_a ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 100.7 | opamp_a ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.529 | opamp_a ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.49 | opamp_a ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 0 | opamp_a ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 19.1 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 7.08e-14 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 81.7 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_a ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 11.6 | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.22 | opamp_a ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.34 | opamp_a ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 85.5 | opamp_a ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 100.0 | opamp_a ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | 14.6 | opamp_a ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 10.6 | opamp_a ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -0.0498 | opamp_a ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 349.9 | opamp_a ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 27.4 | opamp_a ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 71.0 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 71.4 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 65.1 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 69.2 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 40.2 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 65.0 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 303.3 | opamp_a ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 22.8 | opamp_a ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 16.9 | opamp_a ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 92.4 | opamp_a ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.349 | opamp_a ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 1.04 | opamp_a ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_a ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 13.7 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.9e-19 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 84.6 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 11.0 | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.229 | opamp_a ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.51 | opamp_a ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 92.4 | opamp_a ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 107.3 | opamp_a ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | 13.6 | opamp_a ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 11.4 | opamp_a ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -0.0912 | opamp_a ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 375.7 | opamp_a ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 29.3 | opamp_a ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 74.1 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 73.3 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 65.7 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 71.0 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 40.7 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 65.6 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 302.9 | opamp_a ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 22.5 | opamp_a ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 16.5 | opamp_a ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 90.6 | opamp_a ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.352 | opamp_a ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.22 | opamp_a ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_a ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 14.7 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 6.29e-19 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 84.9 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 10.5 | opamp_a ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.238 | opamp_a ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.69 | opamp_a ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 99.2 | opamp_a ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 114.4 | opamp_a ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | 12.7 | opamp_a ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 11.6 | opamp_a ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -0.124 | opamp_a ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 401.2 | opamp_a ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 31.2 | opamp_a ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 75.1 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 75.4 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 65.4 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 71.8 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 41.1 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 65.3 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 302.5 | opamp_a ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 22.2 | opamp_a ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 16.2 | opamp_a ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 89.0 | opamp_a ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.356 | opamp_a ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.4 | opamp_a ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_a ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 15.7 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.14e-18 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 85.3 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_a ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 13.0 | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.184 | opamp_a ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.37 | opamp_a ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 70.8 | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 85.4 | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 12.2 | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 10.8 | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | 0.201 | opamp_a ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 288.7 | opamp_a ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 23.2 | opamp_a ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 70.1 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 68.3 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 67.7 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 68.6 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 40.2 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 67.4 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 290.2 | opamp_a ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 20.7 | opamp_a ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 14.6 | opamp_a ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 81.8 | opamp_a ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.245 | opamp_a ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.972 | opamp_a ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_a ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 11.4 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 7.08e-25 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 87.2 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 12.1 | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.191 | opamp_a ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.55 | opamp_a ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 78.1 | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 94.0 | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | 13.8 | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 10.2 | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | 0.159 | opamp_a ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 315.0 | opamp_a ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 25.2 | opamp_a ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 74.6 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 68.7 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 70.7 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 71.4 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 40.8 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 70.4 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 289.6 | opamp_a ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 20.4 | opamp_a ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 14.2 | opamp_a ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 79.9 | opamp_a ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.248 | opamp_a ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.15 | opamp_a ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_a ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 12.4 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 1.47e-21 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 87.4 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 11.4 | opamp_a ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.198 | opamp_a ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.72 | opamp_a ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 85.2 | opamp_a ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 102.2 | opamp_a ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 12.9 | opamp_a ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 11.6 | opamp_a ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | 0.129 | opamp_a ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 340.8 | opamp_a ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 27.0 | opamp_a ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 76.2 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 69.1 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 71.5 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 72.5 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 41.4 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 71.3 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 289.2 | opamp_a ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 20.2 | opamp_a ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 13.9 | opamp_a ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 78.4 | opamp_a ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.25 | opamp_a ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.33 | opamp_a ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_a ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 13.4 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 4.93e-09 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 2.02 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 87.7 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_a ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 10.8 | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.303 | opamp_a fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.29 | opamp_a fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 108.1 | opamp_a fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 61.6 | opamp_a fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | 14.3 | opamp_a fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 24.3 | opamp_a fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -1.31 | opamp_a fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 469.1 | opamp_a fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 35.0 | opamp_a fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 59.7 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 39.3 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 37.2 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 59.6 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 36.6 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 37.2 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 329.6 | opamp_a fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 26.1 | opamp_a fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 20.1 | opamp_a fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 108.1 | opamp_a fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.633 | opamp_a fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.16 | opamp_a fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_a fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 18.1 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 2.56e-15 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 80.1 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 10.5 | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.322 | opamp_a fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.46 | opamp_a fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 114.0 | opamp_a fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 62.7 | opamp_a fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | 16.1 | opamp_a fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 24.0 | opamp_a fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -1.48 | opamp_a fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 493.9 | opamp_a fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 36.8 | opamp_a fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 60.7 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 38.1 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 36.3 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 60.6 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 36.0 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 36.3 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 329.8 | opamp_a fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 25.9 | opamp_a fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 19.8 | opamp_a fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 106.8 | opamp_a fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.637 | opamp_a fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.34 | opamp_a fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 0 | opamp_a fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 19.1 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 3.2e-15 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 80.1 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 10.2 | opamp_a fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.341 | opamp_a fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.63 | opamp_a fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 119.8 | opamp_a fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 63.6 | opamp_a fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | 16.0 | opamp_a fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 23.7 | opamp_a fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -1.65 | opamp_a fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 518.3 | opamp_a fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 38.5 | opamp_a fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 60.8 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 37.0 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 35.5 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 60.7 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 35.4 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 35.5 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 330.0 | opamp_a fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 25.7 | opamp_a fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 19.6 | opamp_a fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 105.6 | opamp_a fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.64 | opamp_a fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.52 | opamp_a fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 0 | opamp_a fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 20.0 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 4.16e-15 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 80.6 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_a fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | 11.3 | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.232 | opamp_a fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.33 | opamp_a fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 87.9 | opamp_a fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 96.4 | opamp_a fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | 14.8 | opamp_a fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 13.0 | opamp_a fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | -0.0177 | opamp_a fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 360.3 | opamp_a fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 27.9 | opamp_a fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 70.5 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 69.5 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 64.5 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 68.8 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 40.1 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 64.4 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 314.7 | opamp_a fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 23.5 | opamp_a fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 17.3 | opamp_a fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 94.6 | opamp_a fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.457 | opamp_a fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.08 | opamp_a fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 0 | opamp_a fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 14.0 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.22e-20 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 84.1 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | 10.8 | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.244 | opamp_a fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.5 | opamp_a fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 94.4 | opamp_a fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 102.5 | opamp_a fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | 13.8 | opamp_a fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 12.8 | opamp_a fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | -0.0638 | opamp_a fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 385.4 | opamp_a fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 29.7 | opamp_a fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 72.8 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 74.3 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 63.6 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 70.4 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 40.6 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 63.5 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 314.6 | opamp_a fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 23.2 | opamp_a fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 16.9 | opamp_a fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 93.0 | opamp_a fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.46 | opamp_a fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.26 | opamp_a fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 0 | opamp_a fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 14.9 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 2.57e-20 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 84.3 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | 10.3 | opamp_a fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.254 | opamp_a fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.68 | opamp_a fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 100.8 | opamp_a fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 108.3 | opamp_a fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | 13.0 | opamp_a fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 12.7 | opamp_a fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | -0.103 | opamp_a fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 410.1 | opamp_a fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 31.6 | opamp_a fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 73.5 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 84.0 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 62.2 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 71.0 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 40.9 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 62.2 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 314.5 | opamp_a fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 23.0 | opamp_a fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 16.6 | opamp_a fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 91.5 | opamp_a fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.463 | opamp_a fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.44 | opamp_a fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 0 | opamp_a fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 15.9 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 1.04e-19 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 84.7 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_a fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | 12.4 | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.192 | opamp_a fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.36 | opamp_a fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 73.6 | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 87.5 | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | 15.1 | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 11.0 | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | 0.246 | opamp_a fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 296.9 | opamp_a fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 23.5 | opamp_a fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 71.7 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 65.1 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 74.6 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 69.7 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 40.2 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 73.8 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 300.4 | opamp_a fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 21.3 | opamp_a fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 14.9 | opamp_a fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 83.6 | opamp_a fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.353 | opamp_a fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 1.02 | opamp_a fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_a fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 11.6 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 5.85e-24 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 86.8 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | 11.7 | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.2 | opamp_a fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.54 | opamp_a fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 80.4 | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 95.3 | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | 14.1 | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 10.6 | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | 0.209 | opamp_a fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 322.1 | opamp_a fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 25.3 | opamp_a fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 75.2 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 65.6 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 78.4 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 71.7 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 40.7 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 77.3 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 300.4 | opamp_a fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 21.0 | opamp_a fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 14.5 | opamp_a fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 82.0 | opamp_a fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.355 | opamp_a fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.19 | opamp_a fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_a fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 12.5 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 3.54e-10 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.5 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 86.8 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | 11.0 | opamp_a fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.208 | opamp_a fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.71 | opamp_a fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 87.1 | opamp_a fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 103.0 | opamp_a fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | 13.2 | opamp_a fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 11.6 | opamp_a fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | 0.181 | opamp_a fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 347.0 | opamp_a fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 26.9 | opamp_a fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 76.5 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 66.0 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 78.8 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 72.7 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 41.2 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 77.8 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 300.4 | opamp_a fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 20.8 | opamp_a fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 14.2 | opamp_a fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 80.7 | opamp_a fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.357 | opamp_a fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.37 | opamp_a fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_a fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 13.5 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 1.85e-05 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.67 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 87.1 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_a fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | 11.5 | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.261 | opamp_a sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.31 | opamp_a sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 93.2 | opamp_a sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 110.6 | opamp_a sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | 15.2 | opamp_a sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 9.99 | opamp_a sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.189 | opamp_a sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 396.9 | opamp_a sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 31.0 | opamp_a sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 67.0 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 75.5 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 61.9 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 66.4 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 40.4 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 61.8 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 282.6 | opamp_a sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 23.5 | opamp_a sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 18.7 | opamp_a sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 99.1 | opamp_a sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.265 | opamp_a sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.956 | opamp_a sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_a sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 15.7 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 7.75e-14 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 82.9 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | 10.9 | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.272 | opamp_a sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.48 | opamp_a sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 100.4 | opamp_a sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 117.7 | opamp_a sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | 13.8 | opamp_a sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 9.48 | opamp_a sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | -0.246 | opamp_a sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 423.6 | opamp_a sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 32.7 | opamp_a sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 72.3 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 78.1 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 64.0 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 69.9 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 40.9 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 63.9 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 281.6 | opamp_a sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 23.1 | opamp_a sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 18.2 | opamp_a sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 96.9 | opamp_a sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.27 | opamp_a sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.13 | opamp_a sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_a sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 16.7 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 8.12e-14 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 83.2 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | 10.4 | opamp_a sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.283 | opamp_a sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.65 | opamp_a sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 107.2 | opamp_a sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 124.4 | opamp_a sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | 12.9 | opamp_a sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 9.06 | opamp_a sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | -0.284 | opamp_a sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 449.6 | opamp_a sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 34.4 | opamp_a sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 74.2 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 80.9 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 64.2 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 71.1 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 41.3 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 64.2 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 280.7 | opamp_a sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 22.8 | opamp_a sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 17.8 | opamp_a sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 95.1 | opamp_a sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.274 | opamp_a sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.31 | opamp_a sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_a sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 17.7 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 8.5e-14 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 83.7 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_a sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | 13.4 | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.213 | opamp_a sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.36 | opamp_a sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 74.6 | opamp_a sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 91.6 | opamp_a sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 15.9 | opamp_a sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | 10.7 | opamp_a sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | 0.116 | opamp_a sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 318.8 | opamp_a sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 25.6 | opamp_a sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 62.0 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 70.8 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 60.2 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 62.0 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 39.9 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 41.8 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 281.9 | opamp_a sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 21.8 | opamp_a sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 16.6 | opamp_a sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 89.6 | opamp_a sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.111 | opamp_a sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.854 | opamp_a sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_a sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 12.8 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 5.21e-19 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 86.5 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | 12.5 | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.222 | opamp_a sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.53 | opamp_a sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 83.2 | opamp_a sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 101.0 | opamp_a sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | 13.7 | opamp_a sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | 9.94 | opamp_a sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | 0.0349 | opamp_a sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 347.7 | opamp_a sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 27.4 | opamp_a sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 71.3 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 71.2 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 66.7 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 69.3 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 40.7 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 53.0 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 280.2 | opamp_a sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 21.3 | opamp_a sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 15.9 | opamp_a sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 86.6 | opamp_a sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.113 | opamp_a sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 1.03 | opamp_a sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_a sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 13.8 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.79e-19 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 86.7 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | 11.8 | opamp_a sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.23 | opamp_a sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.7 | opamp_a sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 90.8 | opamp_a sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 109.3 | opamp_a sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | 13.0 | opamp_a sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | 9.34 | opamp_a sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.0047 | opamp_a sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 375.2 | opamp_a sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 29.2 | opamp_a sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 74.5 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 71.5 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 68.5 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 71.2 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 41.2 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 44.1 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 278.9 | opamp_a sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 20.9 | opamp_a sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 15.5 | opamp_a sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 84.5 | opamp_a sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.116 | opamp_a sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.21 | opamp_a sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_a sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 14.9 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.31e-19 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 87.0 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_a sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 16.0 | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.177 | opamp_a sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.39 | opamp_a sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 51.7 | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 72.0 | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 55.0 | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | 12.0 | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | 0.413 | opamp_a sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 255.3 | opamp_a sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 21.2 | opamp_a sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 54.9 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 70.1 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 54.1 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 54.9 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 39.2 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 53.9 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 273.4 | opamp_a sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 20.2 | opamp_a sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 14.8 | opamp_a sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 81.3 | opamp_a sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | 0.0345 | opamp_a sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.78 | opamp_a sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | 0 | opamp_a sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 10.5 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 4.16e-25 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 89.0 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | 14.2 | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.184 | opamp_a sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.56 | opamp_a sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 66.1 | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 83.4 | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 11.7 | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | 10.7 | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | 0.269 | opamp_a sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 286.4 | opamp_a sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 23.1 | opamp_a sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 68.8 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 70.4 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 65.8 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 67.6 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 40.5 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 65.5 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 269.7 | opamp_a sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 19.4 | opamp_a sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 13.9 | opamp_a sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 77.0 | opamp_a sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | 0.0353 | opamp_a sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.957 | opamp_a sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | 1 | opamp_a sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 11.5 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 5.51e-25 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 89.2 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | 13.2 | opamp_a sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.192 | opamp_a sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.74 | opamp_a sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 74.5 | opamp_a sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 92.7 | opamp_a sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | 12.0 | opamp_a sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | 9.91 | opamp_a sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | 0.221 | opamp_a sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 314.5 | opamp_a sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 25.0 | opamp_a sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 73.5 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 70.8 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 68.9 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 70.7 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 41.2 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 68.7 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 267.6 | opamp_a sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 19.0 | opamp_a sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 13.3 | opamp_a sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 74.7 | opamp_a sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | 0.0389 | opamp_a sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.13 | opamp_a sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | 1 | opamp_a sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 12.6 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 6.77e-25 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 89.2 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_a sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 11.2 | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.271 | opamp_a ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.3 | opamp_a ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 96.0 | opamp_a ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 111.4 | opamp_a ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 15.0 | opamp_a ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 10.2 | opamp_a ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | -0.191 | opamp_a ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 408.3 | opamp_a ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 31.5 | opamp_a ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 67.9 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 91.0 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 60.7 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 67.0 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 40.5 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 60.6 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 288.3 | opamp_a ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 23.8 | opamp_a ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 18.8 | opamp_a ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 100.0 | opamp_a ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.369 | opamp_a ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.994 | opamp_a ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_a ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 16.0 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.69e-15 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 82.5 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | 10.7 | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.283 | opamp_a ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.47 | opamp_a ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 102.8 | opamp_a ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 118.0 | opamp_a ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 13.8 | opamp_a ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 9.8 | opamp_a ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | -0.247 | opamp_a ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 434.4 | opamp_a ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 33.2 | opamp_a ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 72.0 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 83.2 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 61.3 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 69.7 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 40.9 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 61.3 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 287.5 | opamp_a ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 23.4 | opamp_a ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 18.4 | opamp_a ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 98.0 | opamp_a ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.373 | opamp_a ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.17 | opamp_a ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_a ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 16.9 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 5.06e-15 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 82.7 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | 10.3 | opamp_a ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.295 | opamp_a ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.64 | opamp_a ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 109.3 | opamp_a ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 124.2 | opamp_a ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | 13.0 | opamp_a ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 9.52 | opamp_a ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | -0.288 | opamp_a ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 459.8 | opamp_a ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 34.9 | opamp_a ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 73.4 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 76.6 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 60.9 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 70.7 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 41.2 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 60.9 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 286.8 | opamp_a ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 23.1 | opamp_a ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 18.0 | opamp_a ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 96.3 | opamp_a ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.378 | opamp_a ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.35 | opamp_a ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_a ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 17.9 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.46e-15 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 83.2 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_a ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | 12.9 | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.22 | opamp_a ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.35 | opamp_a ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 78.2 | opamp_a ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 94.9 | opamp_a ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 13.4 | opamp_a ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | 10.5 | opamp_a ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | 0.122 | opamp_a ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 328.5 | opamp_a ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 26.0 | opamp_a ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 65.2 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 70.2 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 63.1 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 64.9 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 40.1 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 56.5 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 286.3 | opamp_a ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 22.0 | opamp_a ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 16.6 | opamp_a ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 89.8 | opamp_a ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.207 | opamp_a ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.896 | opamp_a ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 0 | opamp_a ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 13.0 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.44e-20 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 86.1 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | 12.1 | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.229 | opamp_a ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.52 | opamp_a ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 86.0 | opamp_a ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 103.7 | opamp_a ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | 14.0 | opamp_a ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | 9.84 | opamp_a ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | 0.0598 | opamp_a ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 356.3 | opamp_a ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 27.8 | opamp_a ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 72.5 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 70.8 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 68.1 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 70.0 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 40.8 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 60.5 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 285.1 | opamp_a ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 21.5 | opamp_a ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 16.0 | opamp_a ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 87.3 | opamp_a ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.21 | opamp_a ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.07 | opamp_a ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_a ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 14.0 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.74e-20 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 86.3 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | 11.5 | opamp_a ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.238 | opamp_a ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.69 | opamp_a ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 93.2 | opamp_a ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 111.6 | opamp_a ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | 13.1 | opamp_a ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | 9.28 | opamp_a ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | 0.0239 | opamp_a ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 383.0 | opamp_a ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 29.6 | opamp_a ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 75.1 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 71.4 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 69.3 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 71.5 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 41.3 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 69.1 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 284.1 | opamp_a ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 21.2 | opamp_a ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 15.6 | opamp_a ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 85.4 | opamp_a ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.213 | opamp_a ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.25 | opamp_a ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_a ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 15.0 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.09e-20 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 86.5 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_a ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | 15.0 | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.183 | opamp_a ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.38 | opamp_a ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 59.8 | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 76.7 | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 25.6 | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | 11.5 | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | 0.379 | opamp_a ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 265.4 | opamp_a ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 21.6 | opamp_a ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 59.9 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 69.8 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 58.9 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 59.9 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 39.7 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 58.7 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 275.5 | opamp_a ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 20.1 | opamp_a ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 14.6 | opamp_a ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 80.4 | opamp_a ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.105 | opamp_a ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.824 | opamp_a ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_a ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 10.6 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 5.44e-27 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 88.7 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | 13.7 | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.191 | opamp_a ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.55 | opamp_a ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 69.9 | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 86.9 | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | 11.3 | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | 10.5 | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | 0.286 | opamp_a ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 294.5 | opamp_a ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 23.4 | opamp_a ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 70.9 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 70.2 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 67.9 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 69.1 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 40.7 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 67.7 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 273.2 | opamp_a ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 19.6 | opamp_a ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 13.9 | opamp_a ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 77.3 | opamp_a ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.108 | opamp_a ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 1 | opamp_a ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_a ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 11.7 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 1.04e-26 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 88.7 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | 12.8 | opamp_a ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.198 | opamp_a ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.73 | opamp_a ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 77.8 | opamp_a ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 95.8 | opamp_a ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | 11.6 | opamp_a ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | 9.74 | opamp_a ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | 0.245 | opamp_a ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 321.8 | opamp_a ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 25.3 | opamp_a ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 74.6 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 70.5 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 70.4 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 71.4 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 41.3 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 70.1 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 271.8 | opamp_a ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 19.2 | opamp_a ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 13.4 | opamp_a ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 75.3 | opamp_a ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.11 | opamp_a ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.18 | opamp_a ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_a ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 12.7 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.31e-26 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 88.8 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_a ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | 10.8 | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.273 | opamp_a tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.3 | opamp_a tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 99.4 | opamp_a tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 109.6 | opamp_a tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | 14.5 | opamp_a tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 11.8 | opamp_a tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.334 | opamp_a tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 420.9 | opamp_a tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 32.3 | opamp_a tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 68.5 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 65.8 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 56.2 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 67.4 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 40.4 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 56.2 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 297.2 | opamp_a tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 24.3 | opamp_a tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 19.1 | opamp_a tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 101.6 | opamp_a tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.444 | opamp_a tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.07 | opamp_a tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 1 | opamp_a tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 16.4 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.54e-14 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 81.7 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | 10.4 | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.286 | opamp_a tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.47 | opamp_a tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 105.9 | opamp_a tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 115.3 | opamp_a tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | 13.5 | opamp_a tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 12.0 | opamp_a tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.393 | opamp_a tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 446.4 | opamp_a tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 34.0 | opamp_a tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 71.0 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 63.1 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 55.7 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 69.2 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 40.8 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 55.7 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 296.7 | opamp_a tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 23.9 | opamp_a tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 18.7 | opamp_a tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 99.8 | opamp_a tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.449 | opamp_a tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.24 | opamp_a tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 1 | opamp_a tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 17.4 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.75e-14 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 82.0 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | 9.98 | opamp_a tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.298 | opamp_a tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.64 | opamp_a tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 112.3 | opamp_a tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 120.7 | opamp_a tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | 12.7 | opamp_a tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 12.0 | opamp_a tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.441 | opamp_a tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 471.3 | opamp_a tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 35.7 | opamp_a tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 71.8 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 61.2 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 55.0 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 69.8 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 41.1 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 55.0 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 296.2 | opamp_a tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 23.7 | opamp_a tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 18.4 | opamp_a tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 98.3 | opamp_a tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.453 | opamp_a tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.42 | opamp_a tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 0 | opamp_a tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 18.3 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.01e-14 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 82.5 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_a tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | 12.2 | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.22 | opamp_a tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.34 | opamp_a tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 82.0 | opamp_a tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 98.0 | opamp_a tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | 11.5 | opamp_a tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 10.4 | opamp_a tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | 0.0374 | opamp_a tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 339.1 | opamp_a tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 26.7 | opamp_a tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 69.0 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 70.1 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 65.5 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 67.8 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 40.2 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 65.3 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 293.7 | opamp_a tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 22.3 | opamp_a tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 16.7 | opamp_a tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 90.7 | opamp_a tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.278 | opamp_a tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.97 | opamp_a tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_a tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 13.4 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 7.51e-20 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 85.3 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 1 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | 11.6 | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.229 | opamp_a tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.52 | opamp_a tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 89.2 | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 106.1 | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 13.8 | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 9.8 | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | -0.00968 | opamp_a tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 365.8 | opamp_a tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 28.5 | opamp_a tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 73.7 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 71.1 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 67.8 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 70.7 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 40.8 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 67.7 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 292.9 | opamp_a tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 21.9 | opamp_a tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 16.2 | opamp_a tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 88.7 | opamp_a tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.281 | opamp_a tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.15 | opamp_a tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_a tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 14.3 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1.02e-19 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 85.6 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 1 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 66.4 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.0039 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 116.0 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | -1.32 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 69.3 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -3.08 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.54 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 2.19 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.361 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | 11.0 | opamp_a tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.238 | opamp_a tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.69 | opamp_a tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 96.2 | opamp_a tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 113.6 | opamp_a tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | 12.9 | opamp_a tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 9.35 | opamp_a tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | -0.0428 | opamp_a tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 391.9 | opamp_a tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 30.3 | opamp_a tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 75.4 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 71.9 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 68.2 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 71.8 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 41.2 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 68.1 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 292.2 | opamp_a tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 21.6 | opamp_a tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 15.8 | opamp_a tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 86.9 | opamp_a tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.283 | opamp_a tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.32 | opamp_a tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_a tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 15.3 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.42e-19 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 86.0 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 1 | opamp_a tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | 13.9 | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.184 | opamp_a tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.38 | opamp_a tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 66.2 | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 81.5 | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 15.0 | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | 11.1 | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | 0.279 | opamp_a tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 277.6 | opamp_a tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 22.4 | opamp_a tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 66.1 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 69.2 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 64.4 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 65.6 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 40.1 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 64.1 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 281.4 | opamp_a tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 20.3 | opamp_a tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 14.5 | opamp_a tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 80.5 | opamp_a tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.174 | opamp_a tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.899 | opamp_a tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 0 | opamp_a tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 11.0 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 5.65e-26 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 88.0 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | 12.9 | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.191 | opamp_a tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.55 | opamp_a tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 74.3 | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 90.8 | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | 12.0 | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | 10.2 | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | 0.222 | opamp_a tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 305.0 | opamp_a tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 24.3 | opamp_a tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 73.1 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 69.6 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 69.6 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 70.5 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 40.8 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 69.4 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 280.1 | opamp_a tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 19.9 | opamp_a tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 14.0 | opamp_a tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 78.2 | opamp_a tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.177 | opamp_a tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.08 | opamp_a tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_a tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 12.0 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 2.23e-25 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 88.0 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | 12.1 | opamp_a tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.199 | opamp_a tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.73 | opamp_a tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 81.7 | opamp_a tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 99.3 | opamp_a tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 13.0 | opamp_a tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | 9.59 | opamp_a tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | 0.188 | opamp_a tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 331.5 | opamp_a tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 26.2 | opamp_a tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 75.6 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 69.9 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 71.1 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 72.0 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 41.4 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 70.9 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 279.2 | opamp_a tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 19.6 | opamp_a tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 13.6 | opamp_a tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 76.5 | opamp_a tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.179 | opamp_a tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.25 | opamp_a tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_a tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 13.0 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.82e-22 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 88.2 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_a tt_m40C_1p98V startup |
