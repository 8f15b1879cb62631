# opamp_b: Miller, tracking triode-NMOS nulling resistor (45 corners)

> provenance: git 330ddeee475e (dirty tree); spec ffe1c88ba216d7ba; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 54.3 | fs_125C_1p98V | >= 60 | >= 60 | -5.69 | 3/45 **FAIL** |
| Unity-gain frequency of the loop gain | MHz | 98.3 | sf_m40C_1p62V | >= 100 | >= 100 | -1.72 | 1/45 **FAIL** |
| Phase margin, unity-gain buffer, 2 pF | deg | 59.3 | fs_m40C_1p62V | >= 60 | >= 60 | -0.707 | 1/45 **FAIL** |
| Linear output range (open-loop gain above half its peak) | V | 0.986 | fs_125C_1p62V | >= 1.0 | >= 1.0 | -0.0145 | 1/45 **FAIL** |
| Slew rate, 10-90 %, slower edge | V/us | 50.7 | sf_m40C_1p62V | >= 50 | >= 50 | 0.721 | 0/45 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 51.1 | sf_m40C_1p62V | <= 20 | <= 20 | -31.1 | 6/45 **FAIL** |
| Input offset, mismatch sigma | mV | 1.81 | tt_27C_1p80V | <= 2 | <= 2 | 0.191 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 575.0 | fs_125C_1p98V | <= 600 | <= 600 | 25.0 | 0/45 |
| Area | mm2 | 0.0125 | ff_125C_1p62V | <= 0.015 | <= 0.015 | 0.0025 | 0/45 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.809 mV over 64 samples, 95 % interval 1.541 .. 2.191 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 60.8 | 60 | 60 | 0.822 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 60.8 | 60 | 60 | 0.828 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 60.8 | 60 | 60 | 0.77 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 65.2 | 60 | 60 | 5.25 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 65.4 | 60 | 60 | 5.38 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 65.5 | 60 | 60 | 5.47 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 66.3 | 60 | 60 | 6.3 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 66.5 | 60 | 60 | 6.53 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 66.7 | 60 | 60 | 6.7 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 54.5 | 60 | 60 | -5.49 | FAIL | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 54.4 | 60 | 60 | -5.56 | FAIL | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 54.3 | 60 | 60 | -5.69 | FAIL | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 64.0 | 60 | 60 | 3.99 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 64.1 | 60 | 60 | 4.06 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 64.1 | 60 | 60 | 4.08 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 66.3 | 60 | 60 | 6.33 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 66.5 | 60 | 60 | 6.51 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 66.6 | 60 | 60 | 6.64 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 65.6 | 60 | 60 | 5.61 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 65.8 | 60 | 60 | 5.76 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 65.8 | 60 | 60 | 5.83 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 66.4 | 60 | 60 | 6.41 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 66.7 | 60 | 60 | 6.66 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 66.8 | 60 | 60 | 6.82 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 66.4 | 60 | 60 | 6.43 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 66.9 | 60 | 60 | 6.86 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 67.1 | 60 | 60 | 7.13 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 65.2 | 60 | 60 | 5.23 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 65.3 | 60 | 60 | 5.33 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 65.4 | 60 | 60 | 5.37 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 66.8 | 60 | 60 | 6.8 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 67.0 | 60 | 60 | 7.01 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 67.2 | 60 | 60 | 7.16 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 67.1 | 60 | 60 | 7.07 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 67.4 | 60 | 60 | 7.42 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 67.7 | 60 | 60 | 7.67 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 63.6 | 60 | 60 | 3.58 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 63.6 | 60 | 60 | 3.64 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 63.6 | 60 | 60 | 3.64 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 66.2 | 60 | 60 | 6.21 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 66.4 | 60 | 60 | 6.39 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 66.5 | 60 | 60 | 6.5 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 66.8 | 60 | 60 | 6.81 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 67.1 | 60 | 60 | 7.09 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 67.3 | 60 | 60 | 7.3 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 106.9 | 100 | 100 | 6.86 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 108.9 | 100 | 100 | 8.86 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 112.0 | 100 | 100 | 12.0 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 108.8 | 100 | 100 | 8.77 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 112.0 | 100 | 100 | 12.0 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 116.7 | 100 | 100 | 16.7 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 116.0 | 100 | 100 | 16.0 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 119.0 | 100 | 100 | 19.0 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 124.7 | 100 | 100 | 24.7 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 106.2 | 100 | 100 | 6.24 | PASS | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 103.7 | 100 | 100 | 3.7 | PASS | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 102.7 | 100 | 100 | 2.72 | PASS | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 119.8 | 100 | 100 | 19.8 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 112.5 | 100 | 100 | 12.5 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 115.6 | 100 | 100 | 15.6 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 143.6 | 100 | 100 | 43.6 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 122.4 | 100 | 100 | 22.4 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 128.1 | 100 | 100 | 28.1 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 107.0 | 100 | 100 | 7.03 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 111.9 | 100 | 100 | 11.9 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 116.8 | 100 | 100 | 16.8 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 102.9 | 100 | 100 | 2.89 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 111.2 | 100 | 100 | 11.2 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 117.8 | 100 | 100 | 17.8 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 98.3 | 100 | 100 | -1.72 | FAIL | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 113.8 | 100 | 100 | 13.8 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 122.9 | 100 | 100 | 22.9 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 113.1 | 100 | 100 | 13.1 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 113.8 | 100 | 100 | 13.8 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 117.6 | 100 | 100 | 17.6 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 113.2 | 100 | 100 | 13.2 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 115.1 | 100 | 100 | 15.1 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 120.4 | 100 | 100 | 20.4 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 120.1 | 100 | 100 | 20.1 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 121.4 | 100 | 100 | 21.4 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 128.1 | 100 | 100 | 28.1 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 110.1 | 100 | 100 | 10.1 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 111.7 | 100 | 100 | 11.7 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 115.3 | 100 | 100 | 15.3 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 111.2 | 100 | 100 | 11.2 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 114.0 | 100 | 100 | 14.0 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 119.0 | 100 | 100 | 19.0 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 119.0 | 100 | 100 | 19.0 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 121.0 | 100 | 100 | 21.0 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 127.2 | 100 | 100 | 27.2 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 63.2 | 60 | 60 | 3.17 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 62.8 | 60 | 60 | 2.79 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 62.6 | 60 | 60 | 2.6 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 65.4 | 60 | 60 | 5.4 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 64.8 | 60 | 60 | 4.76 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 64.3 | 60 | 60 | 4.28 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 67.2 | 60 | 60 | 7.23 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 66.8 | 60 | 60 | 6.75 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 66.2 | 60 | 60 | 6.19 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 66.3 | 60 | 60 | 6.29 | PASS | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 66.3 | 60 | 60 | 6.32 | PASS | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 65.5 | 60 | 60 | 5.53 | PASS | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | 64.1 | 60 | 60 | 4.11 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | 64.7 | 60 | 60 | 4.67 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | 64.2 | 60 | 60 | 4.2 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | 59.3 | 60 | 60 | -0.707 | FAIL | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | 65.9 | 60 | 60 | 5.9 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | 65.9 | 60 | 60 | 5.87 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | 61.6 | 60 | 60 | 1.62 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | 61.1 | 60 | 60 | 1.14 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | 60.8 | 60 | 60 | 0.796 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | 66.0 | 60 | 60 | 6.04 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | 64.9 | 60 | 60 | 4.94 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | 64.3 | 60 | 60 | 4.31 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 70.1 | 60 | 60 | 10.1 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | 67.8 | 60 | 60 | 7.82 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | 66.9 | 60 | 60 | 6.89 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 60.8 | 60 | 60 | 0.799 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | 60.7 | 60 | 60 | 0.681 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | 60.4 | 60 | 60 | 0.405 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | 64.6 | 60 | 60 | 4.58 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | 64.1 | 60 | 60 | 4.09 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | 63.5 | 60 | 60 | 3.53 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | 65.7 | 60 | 60 | 5.73 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | 66.2 | 60 | 60 | 6.25 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | 65.6 | 60 | 60 | 5.65 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | 61.9 | 60 | 60 | 1.85 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | 61.6 | 60 | 60 | 1.56 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | 61.3 | 60 | 60 | 1.3 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | 65.0 | 60 | 60 | 4.98 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 64.4 | 60 | 60 | 4.36 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | 63.9 | 60 | 60 | 3.86 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | 66.5 | 60 | 60 | 6.53 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | 66.4 | 60 | 60 | 6.42 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | 65.9 | 60 | 60 | 5.86 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.02 | 1.0 | 1.0 | 0.0196 | PASS | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.177 | PASS | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.336 | PASS | opamp_b ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.12 | 1.0 | 1.0 | 0.121 | PASS | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.285 | PASS | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.45 | 1.0 | 1.0 | 0.45 | PASS | opamp_b ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.191 | PASS | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.358 | PASS | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.52 | 1.0 | 1.0 | 0.525 | PASS | opamp_b ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 0.986 | 1.0 | 1.0 | -0.0145 | FAIL | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.138 | PASS | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.292 | PASS | opamp_b fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.0988 | PASS | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.26 | 1.0 | 1.0 | 0.261 | PASS | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.424 | PASS | opamp_b fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.17 | 1.0 | 1.0 | 0.172 | PASS | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.338 | PASS | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.5 | 1.0 | 1.0 | 0.504 | PASS | opamp_b fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.05 | 1.0 | 1.0 | 0.0497 | PASS | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.21 | PASS | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.37 | 1.0 | 1.0 | 0.372 | PASS | opamp_b sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.144 | PASS | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.308 | PASS | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.47 | 1.0 | 1.0 | 0.473 | PASS | opamp_b sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.213 | PASS | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.379 | PASS | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.55 | 1.0 | 1.0 | 0.545 | PASS | opamp_b sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.0305 | PASS | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.189 | PASS | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.35 | PASS | opamp_b ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.127 | PASS | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.291 | PASS | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.45 | 1.0 | 1.0 | 0.455 | PASS | opamp_b ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.198 | PASS | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.364 | PASS | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.53 | PASS | opamp_b ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.0261 | PASS | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.184 | PASS | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.345 | PASS | opamp_b tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.12 | 1.0 | 1.0 | 0.124 | PASS | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.287 | PASS | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.45 | 1.0 | 1.0 | 0.452 | PASS | opamp_b tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.194 | PASS | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.36 | PASS | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.527 | PASS | opamp_b tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 98.9 | 50 | 50 | 48.9 | PASS | opamp_b ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 104.7 | 50 | 50 | 54.7 | PASS | opamp_b ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 110.3 | 50 | 50 | 60.3 | PASS | opamp_b ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 80.4 | 50 | 50 | 30.4 | PASS | opamp_b ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 86.7 | 50 | 50 | 36.7 | PASS | opamp_b ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 92.8 | 50 | 50 | 42.8 | PASS | opamp_b ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 66.2 | 50 | 50 | 16.2 | PASS | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 72.8 | 50 | 50 | 22.8 | PASS | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 79.2 | 50 | 50 | 29.2 | PASS | opamp_b ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 62.5 | 50 | 50 | 12.5 | PASS | opamp_b fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 66.8 | 50 | 50 | 16.8 | PASS | opamp_b fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 69.2 | 50 | 50 | 19.2 | PASS | opamp_b fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 83.5 | 50 | 50 | 33.5 | PASS | opamp_b fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 89.4 | 50 | 50 | 39.4 | PASS | opamp_b fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 95.3 | 50 | 50 | 45.3 | PASS | opamp_b fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 69.2 | 50 | 50 | 19.2 | PASS | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 75.3 | 50 | 50 | 25.3 | PASS | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 81.5 | 50 | 50 | 31.5 | PASS | opamp_b fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 87.7 | 50 | 50 | 37.7 | PASS | opamp_b sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 94.2 | 50 | 50 | 44.2 | PASS | opamp_b sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 100.3 | 50 | 50 | 50.3 | PASS | opamp_b sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 69.9 | 50 | 50 | 19.9 | PASS | opamp_b sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 77.7 | 50 | 50 | 27.7 | PASS | opamp_b sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 84.5 | 50 | 50 | 34.5 | PASS | opamp_b sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 50.7 | 50 | 50 | 0.721 | PASS | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 62.3 | 50 | 50 | 12.3 | PASS | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 69.5 | 50 | 50 | 19.5 | PASS | opamp_b sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 90.8 | 50 | 50 | 40.8 | PASS | opamp_b ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 96.9 | 50 | 50 | 46.9 | PASS | opamp_b ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 102.8 | 50 | 50 | 52.8 | PASS | opamp_b ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 73.5 | 50 | 50 | 23.5 | PASS | opamp_b ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 80.5 | 50 | 50 | 30.5 | PASS | opamp_b ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 87.0 | 50 | 50 | 37.0 | PASS | opamp_b ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 56.9 | 50 | 50 | 6.88 | PASS | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 65.6 | 50 | 50 | 15.6 | PASS | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 72.5 | 50 | 50 | 22.5 | PASS | opamp_b ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 94.1 | 50 | 50 | 44.1 | PASS | opamp_b tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 100.0 | 50 | 50 | 50.0 | PASS | opamp_b tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 105.8 | 50 | 50 | 55.8 | PASS | opamp_b tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 77.0 | 50 | 50 | 27.0 | PASS | opamp_b tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 83.6 | 50 | 50 | 33.6 | PASS | opamp_b tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 89.9 | 50 | 50 | 39.9 | PASS | opamp_b tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 62.1 | 50 | 50 | 12.1 | PASS | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 69.3 | 50 | 50 | 19.3 | PASS | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 75.9 | 50 | 50 | 25.9 | PASS | opamp_b tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | 15.8 | 20 | 20 | 4.19 | PASS | opamp_b ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | 15.1 | 20 | 20 | 4.87 | PASS | opamp_b ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | 14.5 | 20 | 20 | 5.48 | PASS | opamp_b ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | 16.8 | 20 | 20 | 3.23 | PASS | opamp_b ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | 15.6 | 20 | 20 | 4.38 | PASS | opamp_b ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | 14.8 | 20 | 20 | 5.22 | PASS | opamp_b ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 18.4 | 20 | 20 | 1.61 | PASS | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | 16.4 | 20 | 20 | 3.6 | PASS | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 15.3 | 20 | 20 | 4.74 | PASS | opamp_b ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | 25.2 | 20 | 20 | -5.25 | FAIL | opamp_b fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | 23.5 | 20 | 20 | -3.47 | FAIL | opamp_b fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | 22.7 | 20 | 20 | -2.69 | FAIL | opamp_b fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | 16.4 | 20 | 20 | 3.57 | PASS | opamp_b fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | 15.6 | 20 | 20 | 4.36 | PASS | opamp_b fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | 14.9 | 20 | 20 | 5.11 | PASS | opamp_b fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | 17.6 | 20 | 20 | 2.37 | PASS | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | 16.3 | 20 | 20 | 3.69 | PASS | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | 15.3 | 20 | 20 | 4.71 | PASS | opamp_b fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | 17.3 | 20 | 20 | 2.68 | PASS | opamp_b sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | 15.7 | 20 | 20 | 4.26 | PASS | opamp_b sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | 14.9 | 20 | 20 | 5.11 | PASS | opamp_b sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | 18.5 | 20 | 20 | 1.46 | PASS | opamp_b sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | 16.5 | 20 | 20 | 3.5 | PASS | opamp_b sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | 15.3 | 20 | 20 | 4.72 | PASS | opamp_b sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | 51.1 | 20 | 20 | -31.1 | FAIL | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | 18.1 | 20 | 20 | 1.87 | PASS | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | 16.1 | 20 | 20 | 3.87 | PASS | opamp_b sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 16.7 | 20 | 20 | 3.34 | PASS | opamp_b ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | 15.5 | 20 | 20 | 4.47 | PASS | opamp_b ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | 14.8 | 20 | 20 | 5.21 | PASS | opamp_b ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | 19.1 | 20 | 20 | 0.918 | PASS | opamp_b ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | 16.3 | 20 | 20 | 3.71 | PASS | opamp_b ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | 15.2 | 20 | 20 | 4.81 | PASS | opamp_b ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | 29.4 | 20 | 20 | -9.45 | FAIL | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | 17.7 | 20 | 20 | 2.27 | PASS | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | 16.0 | 20 | 20 | 4.04 | PASS | opamp_b ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | 16.2 | 20 | 20 | 3.84 | PASS | opamp_b tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | 15.3 | 20 | 20 | 4.66 | PASS | opamp_b tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | 14.7 | 20 | 20 | 5.33 | PASS | opamp_b tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | 17.5 | 20 | 20 | 2.47 | PASS | opamp_b tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | 15.9 | 20 | 20 | 4.1 | PASS | opamp_b tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | 15.0 | 20 | 20 | 5.03 | PASS | opamp_b tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | 20.6 | 20 | 20 | -0.609 | FAIL | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | 16.9 | 20 | 20 | 3.1 | PASS | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | 15.6 | 20 | 20 | 4.43 | PASS | opamp_b tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.81 | 2 | 2 | 0.191 | PASS | opamp_b tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 488.9 | 600 | 600 | 111.1 | PASS | opamp_b ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 517.2 | 600 | 600 | 82.8 | PASS | opamp_b ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 544.6 | 600 | 600 | 55.4 | PASS | opamp_b ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 389.0 | 600 | 600 | 211.0 | PASS | opamp_b ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 418.0 | 600 | 600 | 182.0 | PASS | opamp_b ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 446.4 | 600 | 600 | 153.6 | PASS | opamp_b ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 321.3 | 600 | 600 | 278.7 | PASS | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 350.7 | 600 | 600 | 249.3 | PASS | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 379.4 | 600 | 600 | 220.6 | PASS | opamp_b ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 518.5 | 600 | 600 | 81.5 | PASS | opamp_b fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 547.6 | 600 | 600 | 52.4 | PASS | opamp_b fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 575.0 | 600 | 600 | 25.0 | PASS | opamp_b fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 399.0 | 600 | 600 | 201.0 | PASS | opamp_b fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 428.0 | 600 | 600 | 172.0 | PASS | opamp_b fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 455.7 | 600 | 600 | 144.3 | PASS | opamp_b fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 328.8 | 600 | 600 | 271.2 | PASS | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 357.8 | 600 | 600 | 242.2 | PASS | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 385.5 | 600 | 600 | 214.5 | PASS | opamp_b fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 441.7 | 600 | 600 | 158.3 | PASS | opamp_b sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 471.4 | 600 | 600 | 128.6 | PASS | opamp_b sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 500.1 | 600 | 600 | 99.9 | PASS | opamp_b sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 355.3 | 600 | 600 | 244.7 | PASS | opamp_b sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 387.2 | 600 | 600 | 212.8 | PASS | opamp_b sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 417.5 | 600 | 600 | 182.5 | PASS | opamp_b sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 285.0 | 600 | 600 | 315.0 | PASS | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 319.2 | 600 | 600 | 280.8 | PASS | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 350.2 | 600 | 600 | 249.8 | PASS | opamp_b sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 453.2 | 600 | 600 | 146.8 | PASS | opamp_b ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 482.7 | 600 | 600 | 117.3 | PASS | opamp_b ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 510.9 | 600 | 600 | 89.1 | PASS | opamp_b ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 364.9 | 600 | 600 | 235.1 | PASS | opamp_b ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 396.1 | 600 | 600 | 203.9 | PASS | opamp_b ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 425.7 | 600 | 600 | 174.3 | PASS | opamp_b ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 295.0 | 600 | 600 | 305.0 | PASS | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 327.5 | 600 | 600 | 272.5 | PASS | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 357.7 | 600 | 600 | 242.3 | PASS | opamp_b ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 467.4 | 600 | 600 | 132.6 | PASS | opamp_b tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 496.1 | 600 | 600 | 103.9 | PASS | opamp_b tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 523.8 | 600 | 600 | 76.2 | PASS | opamp_b tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 376.9 | 600 | 600 | 223.1 | PASS | opamp_b tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 406.8 | 600 | 600 | 193.2 | PASS | opamp_b tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 435.7 | 600 | 600 | 164.3 | PASS | opamp_b tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 308.8 | 600 | 600 | 291.2 | PASS | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 339.4 | 600 | 600 | 260.6 | PASS | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 368.8 | 600 | 600 | 231.2 | PASS | opamp_b tt_m40C_1p98V op |
| ff_125C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ff_125C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ff_125C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ff_27C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ff_27C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ff_27C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ff_m40C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ff_m40C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ff_m40C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| fs_125C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| fs_125C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| fs_125C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| fs_27C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| fs_27C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| fs_27C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| fs_m40C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| fs_m40C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| fs_m40C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| sf_125C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| sf_125C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| sf_125C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| sf_27C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| sf_27C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| sf_27C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| sf_m40C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| sf_m40C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| sf_m40C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ss_125C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ss_125C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ss_27C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ss_27C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ss_27C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ss_m40C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ss_m40C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| ss_m40C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| tt_125C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| tt_125C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| tt_125C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| tt_27C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| tt_27C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| tt_m40C_1p62V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| tt_m40C_1p80V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |
| tt_m40C_1p98V | area (mm2) | 0.0125 | 0.015 | 0.015 | 0.0025 | PASS | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_125C_1p62V | gain_margin | 10.6 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.278 | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.3 | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 98.9 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 103.1 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | 15.8 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 14.8 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.605 | opamp_b ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 440.4 | opamp_b ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 48.5 | opamp_b ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 66.7 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 52.7 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 48.7 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 67.1 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 39.9 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 48.7 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 309.0 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 24.9 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 19.4 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 103.7 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.521 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.13 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 0 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 17.2 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 4.73e-14 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 80.8 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 10.8 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.292 | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.47 | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 104.7 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 107.6 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | 15.1 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 13.9 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.681 | opamp_b ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 465.5 | opamp_b ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 51.7 | opamp_b ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 68.2 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 51.2 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 47.9 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 68.0 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 40.2 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 47.9 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 308.7 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 24.6 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 19.1 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 102.1 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.525 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.31 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 0 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 18.1 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 5.72e-14 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 81.1 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 10.9 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.306 | opamp_b ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.64 | opamp_b ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 110.3 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 111.8 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | 14.5 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 13.4 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.75 | opamp_b ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 490.2 | opamp_b ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 54.5 | opamp_b ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 68.5 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 50.0 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 47.1 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 68.2 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 40.4 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 47.1 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 308.5 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 24.4 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 18.7 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 100.7 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.529 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.49 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 0 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 19.1 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 7.08e-14 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 81.7 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_b ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 11.1 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.22 | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.34 | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 80.4 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 99.8 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | 16.8 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 10.8 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -0.0498 | opamp_b ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 349.9 | opamp_b ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 39.1 | opamp_b ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 71.0 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 71.4 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 65.1 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 71.3 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 40.0 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 65.0 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 303.3 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 22.8 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 16.9 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 92.5 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.349 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 1.04 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 13.7 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.9e-19 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 84.6 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 11.4 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.229 | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.51 | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 86.7 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 106.1 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | 15.6 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 10.1 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -0.0912 | opamp_b ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 375.7 | opamp_b ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 42.3 | opamp_b ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 74.1 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 73.3 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 65.7 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 72.9 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 40.6 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 65.6 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 302.9 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 22.5 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 16.5 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 90.6 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.352 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.22 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 14.7 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 6.29e-19 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 84.9 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 11.3 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.238 | opamp_b ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.69 | opamp_b ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 92.8 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 112.4 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | 14.8 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 9.65 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -0.124 | opamp_b ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 401.2 | opamp_b ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 45.2 | opamp_b ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 75.1 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 75.4 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 65.4 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 73.5 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 41.0 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 65.3 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 302.5 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 22.2 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 16.2 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 89.1 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.356 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.4 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 15.7 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.14e-18 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 85.3 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_b ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 11.3 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.184 | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.37 | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 66.2 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 86.1 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 18.4 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 14.2 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | 0.201 | opamp_b ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 288.7 | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 32.5 | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 70.1 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 68.3 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 67.7 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 70.2 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 40.0 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 67.4 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 290.2 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 20.7 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 14.7 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 81.8 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.245 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.972 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 11.4 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 7.08e-25 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 87.2 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 11.7 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.191 | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.55 | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 72.8 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 93.2 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | 16.4 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 12.7 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | 0.159 | opamp_b ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 315.0 | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 35.8 | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 74.6 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 68.7 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 70.7 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 73.3 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 40.7 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 70.4 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 289.6 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 20.4 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 14.2 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 79.9 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.248 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.15 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 12.4 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 1.47e-21 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 87.4 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 11.7 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.198 | opamp_b ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.72 | opamp_b ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 79.2 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 100.3 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 15.3 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 9.69 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | 0.129 | opamp_b ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 340.8 | opamp_b ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 38.6 | opamp_b ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 76.2 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 69.1 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 71.5 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 74.3 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 41.3 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 71.3 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 289.2 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 20.2 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 13.9 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 78.4 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.25 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.33 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 13.4 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 4.93e-09 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 2.02 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 87.7 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_b ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 10.0 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.303 | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.29 | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 104.7 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 62.5 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | 15.5 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 25.2 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -1.31 | opamp_b fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 469.1 | opamp_b fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 49.4 | opamp_b fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 59.7 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 39.3 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 37.2 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 59.7 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 36.4 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 37.2 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 329.6 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 26.1 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 20.2 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 108.2 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.633 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.16 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 18.1 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 2.56e-15 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 80.1 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 10.7 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.322 | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.46 | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 110.0 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 66.8 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | 15.2 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 23.5 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -1.48 | opamp_b fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 493.9 | opamp_b fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 53.7 | opamp_b fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 60.7 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 38.1 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 36.3 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 60.9 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 35.9 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 36.3 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 329.8 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 25.9 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 19.8 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 106.9 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.637 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.34 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 0 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 19.1 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 3.2e-15 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 80.1 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 11.3 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.341 | opamp_b fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.63 | opamp_b fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 115.3 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 69.2 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | 14.7 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 22.7 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -1.65 | opamp_b fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 518.3 | opamp_b fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 56.7 | opamp_b fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 60.8 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 37.0 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 35.5 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 60.9 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 35.4 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 35.5 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 330.0 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 25.7 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 19.6 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 105.7 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.64 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.52 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 0 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 20.0 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 4.16e-15 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 80.6 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_b fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | 9.44 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.232 | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.33 | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 83.5 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 97.8 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | 16.4 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 15.0 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | -0.0177 | opamp_b fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 360.3 | opamp_b fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 38.7 | opamp_b fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 70.5 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 69.5 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 64.5 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 68.8 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 39.7 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 64.4 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 314.7 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 23.5 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 17.3 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 94.7 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.457 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.08 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 0 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 14.0 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.22e-20 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 84.1 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | 10.7 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.244 | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.5 | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 89.4 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 102.5 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | 15.6 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 13.1 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | -0.0638 | opamp_b fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 385.4 | opamp_b fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 42.7 | opamp_b fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 72.8 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 74.3 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 63.6 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 72.6 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 40.4 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 63.5 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 314.6 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 23.2 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 16.9 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 93.0 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.46 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.26 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 0 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 14.9 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 2.57e-20 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 84.3 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | 10.8 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.254 | opamp_b fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.68 | opamp_b fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 95.3 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 107.8 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | 14.9 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 12.2 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | -0.103 | opamp_b fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 410.1 | opamp_b fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 45.6 | opamp_b fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 73.5 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 84.0 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 62.2 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 72.5 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 40.8 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 62.2 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 314.5 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 23.0 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 16.6 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 91.6 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.463 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.44 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 0 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 15.9 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 1.04e-19 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 84.7 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_b fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | 8.64 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.192 | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.36 | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 69.2 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 90.6 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | 17.6 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 14.6 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | 0.246 | opamp_b fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 296.9 | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 31.9 | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 71.7 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 65.1 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 74.6 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 68.4 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 39.7 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 73.8 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 300.4 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 21.3 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 14.9 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 83.7 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.353 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 1.02 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 11.6 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 5.85e-24 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 86.7 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | 10.7 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.2 | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.54 | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 75.3 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 95.3 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | 16.3 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 13.2 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | 0.209 | opamp_b fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 322.1 | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 35.8 | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 75.2 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 65.6 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 78.4 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 74.6 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 40.6 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 77.3 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 300.4 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 21.0 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 14.5 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 82.1 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.355 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.19 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 12.5 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 3.54e-10 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.5 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 86.8 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | 10.6 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.208 | opamp_b fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.71 | opamp_b fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 81.5 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 101.7 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | 15.3 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 12.0 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | 0.181 | opamp_b fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 347.0 | opamp_b fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 38.5 | opamp_b fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 76.5 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 66.0 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 78.8 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 74.7 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 41.1 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 77.8 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 300.4 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 20.8 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 14.2 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 80.7 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.357 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.37 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 13.5 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 1.85e-05 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.67 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 87.1 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_b fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | 11.1 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.261 | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.31 | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 87.7 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 110.4 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | 17.3 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 11.3 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.189 | opamp_b sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 396.9 | opamp_b sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 44.8 | opamp_b sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 67.0 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 75.5 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 61.9 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 67.2 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 40.2 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 61.8 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 282.6 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 23.5 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 18.7 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 99.2 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.265 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.956 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 15.7 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 7.75e-14 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 82.9 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | 11.1 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.272 | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.48 | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 94.2 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 116.9 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | 15.7 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 9.78 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | -0.246 | opamp_b sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 423.6 | opamp_b sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 47.8 | opamp_b sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 72.3 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 78.1 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 64.0 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 71.4 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 40.8 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 63.9 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 281.6 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 23.1 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 18.2 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 97.0 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.27 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.13 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 16.7 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 8.12e-14 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 83.2 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | 11.1 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.283 | opamp_b sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.65 | opamp_b sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 100.3 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 123.1 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | 14.9 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 10.4 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | -0.284 | opamp_b sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 449.6 | opamp_b sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 50.5 | opamp_b sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 74.2 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 80.9 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 64.2 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 72.6 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 41.2 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 64.2 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 280.7 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 22.8 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 17.8 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 95.2 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.274 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.31 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 17.7 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 8.5e-14 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 83.7 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_b sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | 12.3 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.213 | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.36 | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 69.9 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 91.9 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 18.5 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | 10.9 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | 0.116 | opamp_b sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 318.8 | opamp_b sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 36.5 | opamp_b sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 62.0 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 70.8 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 60.2 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 62.1 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 39.8 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 60.0 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 281.9 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 21.8 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 16.6 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 89.7 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.111 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.854 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 12.8 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 5.21e-19 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 86.5 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | 12.2 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.222 | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.53 | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 77.7 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 100.2 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | 16.5 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | 10.2 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | 0.0349 | opamp_b sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 347.7 | opamp_b sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 39.5 | opamp_b sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 71.3 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 71.2 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 66.7 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 70.5 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 40.6 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 66.6 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 280.2 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 21.3 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 15.9 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 86.7 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.113 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 1.03 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 13.8 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.79e-19 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 86.7 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | 12.1 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.23 | opamp_b sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.7 | opamp_b sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 84.5 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 107.6 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | 15.3 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | 9.6 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.0047 | opamp_b sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 375.2 | opamp_b sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 42.3 | opamp_b sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 74.5 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 71.5 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 68.5 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 72.8 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 41.1 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 68.3 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 278.9 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 20.9 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 15.5 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 84.6 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.116 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.21 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 14.9 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.31e-19 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 87.0 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_b sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 13.4 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.177 | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.39 | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 50.7 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 73.0 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 51.1 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | 15.6 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | 0.413 | opamp_b sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 255.3 | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 29.7 | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 54.9 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 70.1 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 54.1 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 54.9 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 39.0 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 53.9 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 273.4 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 20.2 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 14.8 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 81.4 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | 0.0345 | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.78 | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | 0 | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 10.5 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 4.16e-25 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 89.0 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | 12.9 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.184 | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.56 | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 62.3 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 83.6 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 18.1 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | 13.6 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | 0.269 | opamp_b sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 286.4 | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 32.8 | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 68.8 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 70.4 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 65.8 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 68.4 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 40.3 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 65.5 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 269.7 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 19.4 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 13.9 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 77.1 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | 0.0353 | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.957 | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | 1 | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 11.5 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 5.51e-25 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 89.1 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | 12.8 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.192 | opamp_b sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.74 | opamp_b sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 69.5 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 91.8 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | 16.1 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | 10.1 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | 0.221 | opamp_b sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 314.5 | opamp_b sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 35.7 | opamp_b sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 73.5 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 70.8 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 68.9 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 72.1 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 41.1 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 68.7 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 267.6 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 19.0 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 13.3 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 74.7 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | 0.0389 | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.13 | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | 1 | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 12.6 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 6.77e-25 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 89.2 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_b sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 10.1 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.271 | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.3 | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 90.8 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 112.0 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 16.7 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 13.6 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | -0.191 | opamp_b ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 408.3 | opamp_b ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 44.9 | opamp_b ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 67.9 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 90.9 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 60.7 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 68.0 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 40.1 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 60.6 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 288.3 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 23.8 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 18.8 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 100.1 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.369 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.994 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 16.0 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.69e-15 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 82.5 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | 10.6 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.283 | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.47 | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 96.9 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 117.7 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 15.5 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 10.0 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | -0.246 | opamp_b ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 434.4 | opamp_b ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 48.3 | opamp_b ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 72.0 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 83.3 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 61.3 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 71.6 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 40.7 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 61.3 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 287.5 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 23.4 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 18.4 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 98.1 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.373 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.17 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 16.9 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 5.06e-15 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 82.7 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | 10.6 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.295 | opamp_b ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.64 | opamp_b ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 102.8 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 123.4 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | 14.8 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 9.63 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | -0.287 | opamp_b ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 459.8 | opamp_b ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 51.1 | opamp_b ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 73.4 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 76.6 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 60.9 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 72.2 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 41.1 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 60.9 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 286.8 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 23.1 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 18.0 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 96.4 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.378 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.35 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 17.9 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.46e-15 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 83.2 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_b ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | 10.9 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.22 | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.35 | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 73.5 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 96.4 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 19.1 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | 14.3 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | 0.122 | opamp_b ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 328.5 | opamp_b ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 36.4 | opamp_b ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 65.2 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 70.2 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 63.1 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 65.1 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 39.8 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 62.9 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 286.3 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 22.0 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 16.6 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 89.9 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.207 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.896 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 0 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 13.0 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.44e-20 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 86.1 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | 11.5 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.229 | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.52 | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 80.5 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 103.5 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | 16.3 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | 10.1 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | 0.0598 | opamp_b ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 356.3 | opamp_b ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 39.8 | opamp_b ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 72.5 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 70.8 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 68.1 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 71.9 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 40.6 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 67.9 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 285.1 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 21.5 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 16.0 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 87.4 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.21 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.07 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 14.0 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.74e-20 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 86.3 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | 11.5 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.238 | opamp_b ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.69 | opamp_b ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 87.0 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 110.4 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | 15.2 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | 9.54 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | 0.0239 | opamp_b ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 383.0 | opamp_b ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 42.7 | opamp_b ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 75.1 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 71.4 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 69.3 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 73.3 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 41.1 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 69.1 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 284.1 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 21.2 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 15.6 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 85.4 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.213 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.25 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 15.0 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.09e-20 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 86.5 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_b ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | 11.0 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.183 | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.38 | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 56.9 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 79.0 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 29.4 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | 15.4 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | 0.379 | opamp_b ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 265.4 | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 29.6 | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 59.9 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 69.8 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 58.9 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 59.7 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 39.4 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 58.7 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 275.5 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 20.1 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 14.6 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 80.5 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.105 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.824 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 10.6 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 5.44e-27 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 88.5 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | 11.8 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.191 | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.55 | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 65.6 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 87.6 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | 17.7 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | 13.8 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | 0.286 | opamp_b ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 294.5 | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 33.1 | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 70.9 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 70.2 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 67.9 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 70.4 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 40.5 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 67.7 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 273.2 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 19.6 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 13.9 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 77.4 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.108 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 1 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 11.7 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 1.04e-26 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 88.7 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | 11.9 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.198 | opamp_b ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.73 | opamp_b ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 72.5 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 95.3 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | 16.0 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | 12.7 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | 0.245 | opamp_b ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 321.8 | opamp_b ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 36.0 | opamp_b ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 74.6 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 70.5 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 70.4 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 73.0 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 41.2 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 70.1 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 271.8 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 19.2 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 13.4 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 75.3 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.11 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.18 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 12.7 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.31e-26 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 88.7 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_b ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | 10.4 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.273 | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.3 | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 94.1 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 110.1 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | 16.2 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 12.7 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.335 | opamp_b tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 420.9 | opamp_b tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 46.4 | opamp_b tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 68.5 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 65.8 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 56.2 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 68.8 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 40.1 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 56.2 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 297.2 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 24.3 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 19.1 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 101.7 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.444 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.07 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 1 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 16.4 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.54e-14 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 81.7 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | 10.7 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.286 | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.47 | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 100.0 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 115.2 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | 15.3 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 11.2 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.392 | opamp_b tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 446.4 | opamp_b tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 49.7 | opamp_b tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 71.0 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 63.1 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 55.7 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 70.6 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 40.6 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 55.7 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 296.7 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 23.9 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 18.7 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 99.9 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.449 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.24 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 1 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 17.4 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.75e-14 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 82.0 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | 10.7 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.298 | opamp_b tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.64 | opamp_b tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 105.8 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 120.4 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | 14.7 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 10.7 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.441 | opamp_b tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 471.3 | opamp_b tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 52.4 | opamp_b tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 71.8 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 61.2 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 55.0 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 71.0 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 41.0 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 55.0 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 296.2 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 23.7 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 18.4 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 98.4 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.453 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.42 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 0 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 18.3 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.01e-14 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 82.5 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_b tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | 11.0 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.22 | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.34 | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 77.0 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 98.6 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | 17.5 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 13.7 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | 0.0374 | opamp_b tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 339.1 | opamp_b tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 37.8 | opamp_b tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 69.0 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 70.1 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 65.5 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 69.2 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 40.0 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 65.3 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 293.7 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 22.3 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 16.7 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 90.8 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.278 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.97 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 13.4 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 7.51e-20 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 85.4 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 1 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | 11.4 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.229 | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.52 | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 83.6 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 105.3 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 15.9 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 10.0 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | -0.00967 | opamp_b tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 365.8 | opamp_b tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 41.0 | opamp_b tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 73.7 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 71.1 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 67.8 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 72.7 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 40.6 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 67.7 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 292.9 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 21.9 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 16.2 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 88.7 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.281 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.15 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 14.3 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1.02e-19 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 85.5 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 1 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 66.4 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.0039 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 115.9 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | -1.88 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 67.3 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -2.96 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.54 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 2.19 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.361 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | 11.4 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.238 | opamp_b tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.69 | opamp_b tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 89.9 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 111.9 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | 15.0 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 9.5 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | -0.0428 | opamp_b tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 391.9 | opamp_b tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 43.9 | opamp_b tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 75.4 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 71.9 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 68.2 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 73.6 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 41.1 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 68.1 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 292.2 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 21.6 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 15.8 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 87.0 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.283 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.32 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 15.3 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.42e-19 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 86.0 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 1 | opamp_b tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | 11.2 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.184 | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.38 | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 62.1 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 83.0 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 20.6 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | 14.7 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | 0.279 | opamp_b tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 277.6 | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 31.1 | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 66.1 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 69.2 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 64.4 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 66.1 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 39.8 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 64.1 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 281.4 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 20.3 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 14.5 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 80.6 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.174 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.899 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 0 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 11.0 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 5.65e-26 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 88.0 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | 11.8 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.191 | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.55 | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 69.3 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 90.7 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | 16.9 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | 13.3 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | 0.222 | opamp_b tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 305.0 | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 34.4 | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 73.1 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 69.6 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 69.6 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 72.2 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 40.7 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 69.4 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 280.1 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 19.9 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 14.0 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 78.3 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.177 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.08 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 12.0 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 2.23e-25 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 88.1 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | 11.8 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.199 | opamp_b tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.73 | opamp_b tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 75.9 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 98.1 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 15.6 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | 12.2 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | 0.188 | opamp_b tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 331.5 | opamp_b tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 37.3 | opamp_b tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 75.6 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 69.9 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 71.1 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 73.7 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 41.3 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 70.9 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 279.2 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 19.6 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 13.6 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 76.5 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.179 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.25 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 13.0 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.82e-22 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 88.3 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_b tt_m40C_1p98V startup |
