# opamp_b: Miller, tracking triode-NMOS nulling resistor (45 corners)

> provenance: git 1712f1d72b0d (dirty tree); spec 49e5a43d11ef7f4b; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 61.0 | fs_125C_1p62V | >= 60 | >= 60 | 0.997 | 0/45 |
| Unity-gain frequency of the loop gain | MHz | 105.9 | sf_m40C_1p62V | >= 100 | >= 100 | 5.94 | 0/45 |
| Phase margin, unity-gain buffer, 2 pF | deg | 58.0 | ss_125C_1p62V | >= 60 | >= 60 | -2.04 | 14/45 **FAIL** |
| Linear output range (open-loop gain above half its peak) | V | 1.04 | fs_125C_1p62V | >= 1.0 | >= 1.0 | 0.0361 | 0/45 |
| Slew rate, 10-90 %, slower edge | V/us | 54.4 | sf_m40C_1p62V | >= 50 | >= 50 | 4.38 | 0/45 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 19.4 | sf_m40C_1p62V | <= 20 | <= 20 | 0.641 | 0/45 |
| Input offset, mismatch sigma | mV | 1.94 | tt_27C_1p80V | <= 2 | <= 2 | 0.0608 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 550.9 | fs_125C_1p98V | <= 600 | <= 600 | 49.1 | 0/45 |
| Area | mm2 | 0.0143 | ff_125C_1p62V | <= 0.015 | <= 0.015 | 0.0007 | 0/45 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.939 mV over 64 samples, 95 % interval 1.652 .. 2.349 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 63.5 | 60 | 60 | 3.45 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 63.8 | 60 | 60 | 3.85 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 64.1 | 60 | 60 | 4.15 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 64.9 | 60 | 60 | 4.87 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 65.1 | 60 | 60 | 5.11 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 65.3 | 60 | 60 | 5.3 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 65.1 | 60 | 60 | 5.12 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 65.4 | 60 | 60 | 5.39 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 65.6 | 60 | 60 | 5.61 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 61.0 | 60 | 60 | 0.997 | PASS | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 61.9 | 60 | 60 | 1.91 | PASS | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 62.6 | 60 | 60 | 2.61 | PASS | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 64.4 | 60 | 60 | 4.42 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 64.8 | 60 | 60 | 4.79 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 65.1 | 60 | 60 | 5.07 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 65.1 | 60 | 60 | 5.13 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 65.4 | 60 | 60 | 5.43 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 65.7 | 60 | 60 | 5.68 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 64.8 | 60 | 60 | 4.76 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 64.9 | 60 | 60 | 4.91 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 65.0 | 60 | 60 | 5.01 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 65.0 | 60 | 60 | 4.97 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 65.2 | 60 | 60 | 5.15 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 65.3 | 60 | 60 | 5.3 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 64.7 | 60 | 60 | 4.74 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 65.0 | 60 | 60 | 5.04 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 65.3 | 60 | 60 | 5.28 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 64.6 | 60 | 60 | 4.6 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 64.8 | 60 | 60 | 4.83 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 65.0 | 60 | 60 | 5 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 65.1 | 60 | 60 | 5.13 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 65.3 | 60 | 60 | 5.32 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 65.5 | 60 | 60 | 5.48 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 65.0 | 60 | 60 | 5.02 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 65.3 | 60 | 60 | 5.3 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 65.5 | 60 | 60 | 5.53 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 64.1 | 60 | 60 | 4.14 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 64.4 | 60 | 60 | 4.43 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 64.6 | 60 | 60 | 4.65 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 65.0 | 60 | 60 | 5.04 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 65.2 | 60 | 60 | 5.25 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 65.4 | 60 | 60 | 5.42 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 65.1 | 60 | 60 | 5.1 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 65.4 | 60 | 60 | 5.37 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 65.6 | 60 | 60 | 5.59 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 119.9 | 100 | 100 | 19.9 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 125.2 | 100 | 100 | 25.2 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 131.1 | 100 | 100 | 31.1 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 117.1 | 100 | 100 | 17.1 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 124.2 | 100 | 100 | 24.2 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 131.7 | 100 | 100 | 31.7 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 118.3 | 100 | 100 | 18.3 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 127.4 | 100 | 100 | 27.4 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 136.8 | 100 | 100 | 36.8 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 128.4 | 100 | 100 | 28.4 | PASS | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 128.5 | 100 | 100 | 28.5 | PASS | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 134.1 | 100 | 100 | 34.1 | PASS | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 125.8 | 100 | 100 | 25.8 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 128.7 | 100 | 100 | 28.7 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 135.7 | 100 | 100 | 35.7 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 130.6 | 100 | 100 | 30.6 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 134.3 | 100 | 100 | 34.3 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 143.1 | 100 | 100 | 43.1 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 116.8 | 100 | 100 | 16.8 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 123.0 | 100 | 100 | 23.0 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 129.1 | 100 | 100 | 29.1 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 110.6 | 100 | 100 | 10.6 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 119.0 | 100 | 100 | 19.0 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 126.9 | 100 | 100 | 26.9 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 105.9 | 100 | 100 | 5.94 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 117.6 | 100 | 100 | 17.6 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 127.8 | 100 | 100 | 27.8 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 124.5 | 100 | 100 | 24.5 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 127.9 | 100 | 100 | 27.9 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 133.7 | 100 | 100 | 33.7 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 119.4 | 100 | 100 | 19.4 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 125.6 | 100 | 100 | 25.6 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 133.4 | 100 | 100 | 33.4 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 118.5 | 100 | 100 | 18.5 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 127.5 | 100 | 100 | 27.5 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 137.4 | 100 | 100 | 37.4 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 121.8 | 100 | 100 | 21.8 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 126.5 | 100 | 100 | 26.5 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 132.4 | 100 | 100 | 32.4 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 118.4 | 100 | 100 | 18.4 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 125.3 | 100 | 100 | 25.3 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 132.9 | 100 | 100 | 32.9 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 118.8 | 100 | 100 | 18.8 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 127.9 | 100 | 100 | 27.9 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 137.7 | 100 | 100 | 37.7 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 60.1 | 60 | 60 | 0.0645 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 59.8 | 60 | 60 | -0.189 | FAIL | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 59.5 | 60 | 60 | -0.474 | FAIL | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 63.3 | 60 | 60 | 3.34 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 62.9 | 60 | 60 | 2.91 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 62.5 | 60 | 60 | 2.53 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 65.6 | 60 | 60 | 5.6 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 65.0 | 60 | 60 | 4.96 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 64.4 | 60 | 60 | 4.42 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 59.2 | 60 | 60 | -0.755 | FAIL | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 59.6 | 60 | 60 | -0.44 | FAIL | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 59.2 | 60 | 60 | -0.844 | FAIL | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | 62.5 | 60 | 60 | 2.45 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | 62.3 | 60 | 60 | 2.3 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | 61.9 | 60 | 60 | 1.88 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | 64.4 | 60 | 60 | 4.37 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | 64.2 | 60 | 60 | 4.25 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | 63.7 | 60 | 60 | 3.69 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | 59.3 | 60 | 60 | -0.66 | FAIL | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | 59.2 | 60 | 60 | -0.848 | FAIL | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | 59.0 | 60 | 60 | -1.02 | FAIL | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | 63.7 | 60 | 60 | 3.67 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | 63.2 | 60 | 60 | 3.19 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | 62.8 | 60 | 60 | 2.8 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 66.8 | 60 | 60 | 6.77 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | 65.9 | 60 | 60 | 5.87 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | 65.3 | 60 | 60 | 5.26 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 58.0 | 60 | 60 | -2.04 | FAIL | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | 58.1 | 60 | 60 | -1.86 | FAIL | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | 58.0 | 60 | 60 | -2.04 | FAIL | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | 62.7 | 60 | 60 | 2.69 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | 62.3 | 60 | 60 | 2.3 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | 61.9 | 60 | 60 | 1.88 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | 65.7 | 60 | 60 | 5.7 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | 64.9 | 60 | 60 | 4.94 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | 64.3 | 60 | 60 | 4.28 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | 59.1 | 60 | 60 | -0.918 | FAIL | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | 59.0 | 60 | 60 | -1.03 | FAIL | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | 58.7 | 60 | 60 | -1.27 | FAIL | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | 63.0 | 60 | 60 | 3.02 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 62.6 | 60 | 60 | 2.58 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | 62.2 | 60 | 60 | 2.17 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | 65.6 | 60 | 60 | 5.62 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | 64.9 | 60 | 60 | 4.9 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | 64.3 | 60 | 60 | 4.3 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.06 | 1.0 | 1.0 | 0.0575 | PASS | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.222 | PASS | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.387 | PASS | opamp_b ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.16 | 1.0 | 1.0 | 0.156 | PASS | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.32 | 1.0 | 1.0 | 0.323 | PASS | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.49 | 1.0 | 1.0 | 0.491 | PASS | opamp_b ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.227 | PASS | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.4 | 1.0 | 1.0 | 0.396 | PASS | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.57 | 1.0 | 1.0 | 0.565 | PASS | opamp_b ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 1.04 | 1.0 | 1.0 | 0.0361 | PASS | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.2 | PASS | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.365 | PASS | opamp_b fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.143 | PASS | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.31 | PASS | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.48 | 1.0 | 1.0 | 0.478 | PASS | opamp_b fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.217 | PASS | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.386 | PASS | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.56 | 1.0 | 1.0 | 0.555 | PASS | opamp_b fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.09 | 1.0 | 1.0 | 0.0864 | PASS | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.25 | 1.0 | 1.0 | 0.252 | PASS | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.418 | PASS | opamp_b sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.181 | PASS | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.349 | PASS | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.52 | 1.0 | 1.0 | 0.517 | PASS | opamp_b sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.25 | 1.0 | 1.0 | 0.252 | PASS | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.421 | PASS | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.59 | 1.0 | 1.0 | 0.591 | PASS | opamp_b sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.07 | 1.0 | 1.0 | 0.0743 | PASS | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.24 | 1.0 | 1.0 | 0.239 | PASS | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.41 | 1.0 | 1.0 | 0.405 | PASS | opamp_b ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.17 | 1.0 | 1.0 | 0.172 | PASS | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.34 | PASS | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.51 | 1.0 | 1.0 | 0.508 | PASS | opamp_b ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.24 | 1.0 | 1.0 | 0.245 | PASS | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.41 | 1.0 | 1.0 | 0.414 | PASS | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.58 | 1.0 | 1.0 | 0.583 | PASS | opamp_b ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.07 | 1.0 | 1.0 | 0.0669 | PASS | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.231 | PASS | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.4 | 1.0 | 1.0 | 0.397 | PASS | opamp_b tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.16 | 1.0 | 1.0 | 0.164 | PASS | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.33 | 1.0 | 1.0 | 0.332 | PASS | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.5 | 1.0 | 1.0 | 0.5 | PASS | opamp_b tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.24 | 1.0 | 1.0 | 0.236 | PASS | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.41 | 1.0 | 1.0 | 0.405 | PASS | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.57 | 1.0 | 1.0 | 0.575 | PASS | opamp_b tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 94.4 | 50 | 50 | 44.4 | PASS | opamp_b ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 99.3 | 50 | 50 | 49.3 | PASS | opamp_b ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 104.2 | 50 | 50 | 54.2 | PASS | opamp_b ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 77.0 | 50 | 50 | 27.0 | PASS | opamp_b ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 82.1 | 50 | 50 | 32.1 | PASS | opamp_b ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 87.2 | 50 | 50 | 37.2 | PASS | opamp_b ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 63.6 | 50 | 50 | 13.6 | PASS | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 68.8 | 50 | 50 | 18.8 | PASS | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 74.0 | 50 | 50 | 24.0 | PASS | opamp_b ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 101.0 | 50 | 50 | 51.0 | PASS | opamp_b fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 105.3 | 50 | 50 | 55.3 | PASS | opamp_b fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 110.1 | 50 | 50 | 60.1 | PASS | opamp_b fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 80.3 | 50 | 50 | 30.3 | PASS | opamp_b fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 85.1 | 50 | 50 | 35.1 | PASS | opamp_b fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 90.1 | 50 | 50 | 40.1 | PASS | opamp_b fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 66.4 | 50 | 50 | 16.4 | PASS | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 71.4 | 50 | 50 | 21.4 | PASS | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 76.5 | 50 | 50 | 26.5 | PASS | opamp_b fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 85.6 | 50 | 50 | 35.6 | PASS | opamp_b sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 90.9 | 50 | 50 | 40.9 | PASS | opamp_b sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 96.1 | 50 | 50 | 46.1 | PASS | opamp_b sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 68.9 | 50 | 50 | 18.9 | PASS | opamp_b sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 74.7 | 50 | 50 | 24.7 | PASS | opamp_b sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 80.2 | 50 | 50 | 30.2 | PASS | opamp_b sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 54.4 | 50 | 50 | 4.38 | PASS | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 60.8 | 50 | 50 | 10.8 | PASS | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 66.4 | 50 | 50 | 16.4 | PASS | opamp_b sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 89.3 | 50 | 50 | 39.3 | PASS | opamp_b ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 94.4 | 50 | 50 | 44.4 | PASS | opamp_b ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 99.6 | 50 | 50 | 49.6 | PASS | opamp_b ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 72.1 | 50 | 50 | 22.1 | PASS | opamp_b ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 77.7 | 50 | 50 | 27.7 | PASS | opamp_b ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 83.1 | 50 | 50 | 33.1 | PASS | opamp_b ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 57.7 | 50 | 50 | 7.69 | PASS | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 63.6 | 50 | 50 | 13.6 | PASS | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 69.1 | 50 | 50 | 19.1 | PASS | opamp_b ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 91.4 | 50 | 50 | 41.4 | PASS | opamp_b tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 96.4 | 50 | 50 | 46.4 | PASS | opamp_b tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 101.5 | 50 | 50 | 51.5 | PASS | opamp_b tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 74.6 | 50 | 50 | 24.6 | PASS | opamp_b tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 79.9 | 50 | 50 | 29.9 | PASS | opamp_b tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 85.1 | 50 | 50 | 35.1 | PASS | opamp_b tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 60.8 | 50 | 50 | 10.8 | PASS | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 66.3 | 50 | 50 | 16.3 | PASS | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 71.6 | 50 | 50 | 21.6 | PASS | opamp_b tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | 14.4 | 20 | 20 | 5.59 | PASS | opamp_b ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | 13.7 | 20 | 20 | 6.26 | PASS | opamp_b ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | 13.1 | 20 | 20 | 6.87 | PASS | opamp_b ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | 15.3 | 20 | 20 | 4.66 | PASS | opamp_b ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | 14.4 | 20 | 20 | 5.58 | PASS | opamp_b ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | 13.6 | 20 | 20 | 6.36 | PASS | opamp_b ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 16.4 | 20 | 20 | 3.64 | PASS | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | 15.2 | 20 | 20 | 4.83 | PASS | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 14.2 | 20 | 20 | 5.81 | PASS | opamp_b ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | 14.9 | 20 | 20 | 5.07 | PASS | opamp_b fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | 13.3 | 20 | 20 | 6.68 | PASS | opamp_b fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | 12.8 | 20 | 20 | 7.24 | PASS | opamp_b fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | 14.9 | 20 | 20 | 5.06 | PASS | opamp_b fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | 14.2 | 20 | 20 | 5.79 | PASS | opamp_b fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | 13.5 | 20 | 20 | 6.53 | PASS | opamp_b fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | 16.1 | 20 | 20 | 3.89 | PASS | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | 15.0 | 20 | 20 | 4.96 | PASS | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | 14.1 | 20 | 20 | 5.89 | PASS | opamp_b fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | 15.5 | 20 | 20 | 4.53 | PASS | opamp_b sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | 14.5 | 20 | 20 | 5.52 | PASS | opamp_b sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | 13.7 | 20 | 20 | 6.26 | PASS | opamp_b sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | 13.2 | 20 | 20 | 6.77 | PASS | opamp_b sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | 15.2 | 20 | 20 | 4.82 | PASS | opamp_b sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | 14.2 | 20 | 20 | 5.75 | PASS | opamp_b sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | 19.4 | 20 | 20 | 0.641 | PASS | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | 13.5 | 20 | 20 | 6.45 | PASS | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | 14.5 | 20 | 20 | 5.46 | PASS | opamp_b sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 14.9 | 20 | 20 | 5.1 | PASS | opamp_b ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | 14.1 | 20 | 20 | 5.86 | PASS | opamp_b ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | 13.5 | 20 | 20 | 6.54 | PASS | opamp_b ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | 16.3 | 20 | 20 | 3.71 | PASS | opamp_b ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | 15.0 | 20 | 20 | 5.05 | PASS | opamp_b ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | 14.0 | 20 | 20 | 5.95 | PASS | opamp_b ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | 16.3 | 20 | 20 | 3.75 | PASS | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | 16.1 | 20 | 20 | 3.93 | PASS | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | 14.9 | 20 | 20 | 5.13 | PASS | opamp_b ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | 14.7 | 20 | 20 | 5.32 | PASS | opamp_b tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | 14.0 | 20 | 20 | 6.03 | PASS | opamp_b tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | 13.3 | 20 | 20 | 6.68 | PASS | opamp_b tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | 15.7 | 20 | 20 | 4.28 | PASS | opamp_b tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | 14.7 | 20 | 20 | 5.33 | PASS | opamp_b tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | 13.8 | 20 | 20 | 6.16 | PASS | opamp_b tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | 17.0 | 20 | 20 | 3 | PASS | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | 15.6 | 20 | 20 | 4.41 | PASS | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | 14.5 | 20 | 20 | 5.48 | PASS | opamp_b tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.94 | 2 | 2 | 0.0608 | PASS | opamp_b tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 483.4 | 600 | 600 | 116.6 | PASS | opamp_b ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 506.7 | 600 | 600 | 93.3 | PASS | opamp_b ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 529.5 | 600 | 600 | 70.5 | PASS | opamp_b ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 396.3 | 600 | 600 | 203.7 | PASS | opamp_b ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 420.5 | 600 | 600 | 179.5 | PASS | opamp_b ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 444.4 | 600 | 600 | 155.6 | PASS | opamp_b ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 331.6 | 600 | 600 | 268.4 | PASS | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 356.2 | 600 | 600 | 243.8 | PASS | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 380.5 | 600 | 600 | 219.5 | PASS | opamp_b ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 504.1 | 600 | 600 | 95.9 | PASS | opamp_b fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 528.0 | 600 | 600 | 72.0 | PASS | opamp_b fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 550.9 | 600 | 600 | 49.1 | PASS | opamp_b fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 405.3 | 600 | 600 | 194.7 | PASS | opamp_b fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 429.5 | 600 | 600 | 170.5 | PASS | opamp_b fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 453.0 | 600 | 600 | 147.0 | PASS | opamp_b fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 338.8 | 600 | 600 | 261.2 | PASS | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 363.0 | 600 | 600 | 237.0 | PASS | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 386.5 | 600 | 600 | 213.5 | PASS | opamp_b fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 454.9 | 600 | 600 | 145.1 | PASS | opamp_b sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 479.7 | 600 | 600 | 120.3 | PASS | opamp_b sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 504.0 | 600 | 600 | 96.0 | PASS | opamp_b sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 372.6 | 600 | 600 | 227.4 | PASS | opamp_b sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 399.0 | 600 | 600 | 201.0 | PASS | opamp_b sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 424.9 | 600 | 600 | 175.1 | PASS | opamp_b sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 305.3 | 600 | 600 | 294.7 | PASS | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 332.7 | 600 | 600 | 267.3 | PASS | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 359.2 | 600 | 600 | 240.8 | PASS | opamp_b sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 465.5 | 600 | 600 | 134.5 | PASS | opamp_b ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 490.5 | 600 | 600 | 109.5 | PASS | opamp_b ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 514.7 | 600 | 600 | 85.3 | PASS | opamp_b ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 381.6 | 600 | 600 | 218.4 | PASS | opamp_b ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 407.8 | 600 | 600 | 192.2 | PASS | opamp_b ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 433.4 | 600 | 600 | 166.6 | PASS | opamp_b ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 313.7 | 600 | 600 | 286.3 | PASS | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 340.5 | 600 | 600 | 259.5 | PASS | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 366.7 | 600 | 600 | 233.3 | PASS | opamp_b ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 472.7 | 600 | 600 | 127.3 | PASS | opamp_b tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 496.7 | 600 | 600 | 103.3 | PASS | opamp_b tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 520.2 | 600 | 600 | 79.8 | PASS | opamp_b tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 389.1 | 600 | 600 | 210.9 | PASS | opamp_b tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 414.2 | 600 | 600 | 185.8 | PASS | opamp_b tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 438.9 | 600 | 600 | 161.1 | PASS | opamp_b tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 323.1 | 600 | 600 | 276.9 | PASS | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 348.7 | 600 | 600 | 251.3 | PASS | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 374.0 | 600 | 600 | 226.0 | PASS | opamp_b tt_m40C_1p98V op |
| ff_125C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ff_125C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ff_125C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ff_27C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ff_27C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ff_27C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ff_m40C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ff_m40C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ff_m40C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| fs_125C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| fs_125C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| fs_125C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| fs_27C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| fs_27C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| fs_27C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| fs_m40C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| fs_m40C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| fs_m40C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| sf_125C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| sf_125C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| sf_125C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| sf_27C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| sf_27C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| sf_27C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| sf_m40C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| sf_m40C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| sf_m40C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ss_125C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ss_125C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ss_27C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ss_27C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ss_27C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ss_m40C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ss_m40C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ss_m40C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| tt_125C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| tt_125C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| tt_125C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| tt_27C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| tt_27C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| tt_m40C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| tt_m40C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| tt_m40C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_125C_1p62V | gain_margin | 9.73 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | ugf_last | 119.9 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | pm_last | 60.1 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | n_cross | 1 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.272 | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.33 | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 94.4 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 120.3 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | 14.4 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 9.73 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.493 | opamp_b ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 434.9 | opamp_b ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 48.5 | opamp_b ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 80.7 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 71.4 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 59.7 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 81.3 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 40.9 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 59.7 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 131.2 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 16.6 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 16.4 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 82.1 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.243 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.11 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 1 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 16.7 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 5.17e-14 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 77.6 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 9.89 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | ugf_last | 125.2 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | pm_last | 59.8 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | n_cross | 1 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.282 | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.5 | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 99.3 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 125.7 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | 13.7 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 9.26 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.508 | opamp_b ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 455.6 | opamp_b ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 51.1 | opamp_b ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 81.6 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 75.5 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 61.0 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 79.0 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 41.4 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 61.0 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 130.9 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 16.1 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 15.9 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 79.6 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.215 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.29 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 1 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 17.5 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 6.49e-14 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 78.2 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 9.95 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | ugf_last | 131.1 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | pm_last | 59.5 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | n_cross | 1 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.29 | opamp_b ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.68 | opamp_b ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 104.2 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 131.1 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | 13.1 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 8.87 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.523 | opamp_b ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 476.1 | opamp_b ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 53.5 | opamp_b ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 81.1 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 81.3 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 62.0 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 78.8 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 41.8 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 62.0 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 130.6 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 15.7 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 15.4 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 77.3 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.19 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.46 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 1 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 18.3 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 8.39e-14 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 79.0 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_b ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 10.9 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | ugf_last | 117.1 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | pm_last | 63.3 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | n_cross | 1 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.221 | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.38 | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 77.0 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 104.1 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | 15.3 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 9.93 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -0.0667 | opamp_b ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 356.3 | opamp_b ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 40.1 | opamp_b ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 74.9 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 67.7 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 69.4 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 75.0 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 40.9 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 69.2 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 112.5 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 14.1 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 13.9 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 69.7 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.0844 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 1.02 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 13.7 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.9e-19 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 82.0 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 11.1 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | ugf_last | 124.2 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | pm_last | 62.9 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | n_cross | 1 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.229 | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.55 | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 82.1 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 109.4 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | 14.4 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 9.44 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -0.0951 | opamp_b ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 377.8 | opamp_b ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 42.7 | opamp_b ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 76.9 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 68.1 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 70.3 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 76.0 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 41.4 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 70.1 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 112.0 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 13.6 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 13.4 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 66.9 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.0694 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.2 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 14.6 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 6.66e-19 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 82.5 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 11.1 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | ugf_last | 131.7 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | pm_last | 62.5 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | n_cross | 1 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.236 | opamp_b ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.73 | opamp_b ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 87.2 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 114.9 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | 13.6 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 9.01 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -0.12 | opamp_b ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 399.3 | opamp_b ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 45.2 | opamp_b ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 77.7 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 68.4 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 70.6 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 76.6 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 42.0 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 70.5 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 111.6 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 13.1 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 12.9 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 64.5 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.0582 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.37 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 15.4 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.32e-18 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 83.1 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_b ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 11.8 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | ugf_last | 118.3 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | pm_last | 65.6 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | n_cross | 1 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.185 | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.41 | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 63.6 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 88.7 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 16.4 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 10.5 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | 0.187 | opamp_b ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 297.9 | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 33.7 | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 74.2 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 66.7 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 70.9 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 73.9 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 40.9 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 70.7 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 94.9 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 12.1 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 11.9 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 59.7 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.0272 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.951 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 11.5 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 6.69e-25 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 85.0 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 11.9 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | ugf_last | 127.4 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | pm_last | 65.0 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | n_cross | 1 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.191 | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.59 | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 68.8 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 94.3 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | 15.2 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 9.86 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | 0.158 | opamp_b ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 319.8 | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 36.4 | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 76.9 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 67.1 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 72.4 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 75.7 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 41.6 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 72.2 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 94.3 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 11.5 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 11.4 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 56.8 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.0236 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.13 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 12.3 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 3.95e-21 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 85.4 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 12.1 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | ugf_last | 136.8 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | pm_last | 64.4 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | n_cross | 1 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.198 | opamp_b ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.76 | opamp_b ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 74.0 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 100.0 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 14.2 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 9.3 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | 0.134 | opamp_b ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 341.7 | opamp_b ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 38.8 | opamp_b ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 78.0 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 67.5 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 72.9 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 76.6 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 42.3 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 72.7 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 93.7 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 11.0 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 10.8 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 54.3 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.0209 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.31 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 13.2 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 2.5e-08 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 1.99 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 85.8 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_b ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 8.72 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | ugf_last | 128.4 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | pm_last | 59.2 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | n_cross | 1 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.286 | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.32 | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 101.0 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 118.0 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | 14.9 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 13.5 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -0.406 | opamp_b fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 455.0 | opamp_b fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 49.1 | opamp_b fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 90.2 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 60.3 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 54.5 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 77.1 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 40.7 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 54.5 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 136.4 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 16.7 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 16.5 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 82.6 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.373 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.15 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 17.4 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 2.99e-15 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 77.0 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 9.35 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | ugf_last | 128.5 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | pm_last | 59.6 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | n_cross | 1 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.296 | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.5 | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 105.3 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 125.4 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | 13.3 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 11.9 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -0.412 | opamp_b fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 475.5 | opamp_b fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 52.5 | opamp_b fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 90.0 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 62.6 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 56.1 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 83.4 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 41.3 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 56.1 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 135.7 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 16.2 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 16.0 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 80.0 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.345 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.32 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 1 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 18.2 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 3.9e-15 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 77.4 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 9.46 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | ugf_last | 134.1 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | pm_last | 59.2 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | n_cross | 1 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.304 | opamp_b fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.67 | opamp_b fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 110.1 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 132.3 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | 12.8 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 11.0 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -0.419 | opamp_b fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 495.8 | opamp_b fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 55.0 | opamp_b fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 86.7 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 65.1 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 57.4 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 80.6 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 41.8 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 57.4 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 135.1 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 15.7 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 15.5 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 77.7 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.319 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.5 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 1 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 19.0 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 5.33e-15 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 78.1 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_b fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | 9.7 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | ugf_last | 125.8 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | pm_last | 62.5 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | n_cross | 1 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.227 | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.37 | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 80.3 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 107.3 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | 14.9 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 12.7 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | 0.133 | opamp_b fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 365.2 | opamp_b fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 40.1 | opamp_b fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 73.4 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 64.0 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 74.6 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 74.1 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 40.7 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 74.1 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 115.2 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 14.2 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 14.0 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 70.1 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.2 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.06 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 1 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 14.0 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.22e-20 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 81.4 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | 10.3 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | ugf_last | 128.7 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | pm_last | 62.3 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | n_cross | 1 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.234 | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.54 | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 85.1 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 112.2 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | 14.2 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 9.43 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | 0.0979 | opamp_b fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 386.3 | opamp_b fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 43.2 | opamp_b fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 75.3 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 65.2 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 74.1 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 75.2 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 41.4 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 73.8 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 114.6 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 13.7 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 13.4 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 67.4 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.173 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.24 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 1 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 14.8 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 2.78e-20 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 81.9 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | 10.4 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | ugf_last | 135.7 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | pm_last | 61.9 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | n_cross | 1 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.242 | opamp_b fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.72 | opamp_b fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 90.1 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 117.7 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | 13.5 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 8.98 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | 0.0695 | opamp_b fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 407.3 | opamp_b fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 45.7 | opamp_b fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 76.3 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 66.0 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 73.5 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 75.8 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 41.9 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 73.3 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 114.0 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 13.2 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 12.9 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 65.0 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.149 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.42 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 1 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 15.6 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 1.51e-19 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 82.5 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_b fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | 10.2 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | ugf_last | 130.6 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | pm_last | 64.4 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | n_cross | 1 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.188 | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.41 | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 66.4 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 92.7 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | 16.1 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 13.0 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | 0.385 | opamp_b fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 305.1 | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 33.7 | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 73.5 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 64.3 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 76.4 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 74.1 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 40.9 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 75.6 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 96.7 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 12.2 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 12.0 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 60.0 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.0954 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 0.996 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 11.7 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 2.19e-24 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 84.4 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | 10.9 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | ugf_last | 134.3 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | pm_last | 64.2 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | n_cross | 1 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.195 | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.58 | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 71.4 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 97.6 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | 15.0 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 9.75 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | 0.352 | opamp_b fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 326.5 | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 36.5 | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 75.7 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 65.1 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 77.0 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 75.1 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 41.7 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 76.4 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 96.0 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 11.6 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 11.4 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 57.2 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.0748 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.17 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 12.5 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 4.5e-10 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.5 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 84.8 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | 11.1 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | ugf_last | 143.1 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | pm_last | 63.7 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | n_cross | 1 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.201 | opamp_b fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.76 | opamp_b fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 76.5 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 103.2 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | 14.1 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 9.21 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | 0.324 | opamp_b fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 347.7 | opamp_b fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 38.8 | opamp_b fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 76.8 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 65.7 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 76.7 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 75.9 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 42.3 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 76.2 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 95.3 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 11.1 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 10.9 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 54.8 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.0593 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.35 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 13.3 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 3.3e-05 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.65 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 85.2 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_b fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | 10.0 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | ugf_last | 116.8 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | pm_last | 59.3 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | n_cross | 1 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.263 | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.35 | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 85.6 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 116.8 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | 15.5 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 9.72 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.341 | opamp_b sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 408.8 | opamp_b sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 46.0 | opamp_b sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 72.0 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 70.0 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 65.8 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 72.4 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 40.8 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 65.7 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 125.1 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 16.5 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 16.3 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 81.3 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.0597 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.928 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 15.8 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 7.48e-14 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 80.0 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | 10.1 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | ugf_last | 123.0 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | pm_last | 59.2 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | n_cross | 1 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.272 | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.52 | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 90.9 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 121.8 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | 14.5 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 9.33 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | -0.377 | opamp_b sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 431.2 | opamp_b sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 48.5 | opamp_b sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 75.3 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 70.0 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 67.5 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 74.8 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 41.3 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 67.4 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 125.4 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 16.0 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 15.7 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 78.7 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.0551 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.11 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 16.7 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 8.06e-14 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 80.6 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | 10.2 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | ugf_last | 129.1 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | pm_last | 59.0 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | n_cross | 1 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.28 | opamp_b sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.7 | opamp_b sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 96.1 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 127.0 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | 13.7 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 8.98 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | -0.406 | opamp_b sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 453.1 | opamp_b sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 50.9 | opamp_b sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 76.4 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 69.9 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 68.1 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 75.6 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 41.8 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 68.0 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 125.6 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 15.5 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 15.3 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 76.3 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.0519 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.28 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 17.5 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 8.68e-14 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 81.2 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_b sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | 11.4 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | ugf_last | 110.6 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | pm_last | 63.7 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | n_cross | 1 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.214 | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.4 | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 68.9 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 99.2 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 13.2 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | 10.3 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | 0.00431 | opamp_b sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 334.7 | opamp_b sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 37.9 | opamp_b sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 68.8 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 67.4 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 66.0 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 69.0 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 40.5 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 65.8 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 108.9 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 14.2 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 14.0 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 69.8 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.0204 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.83 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 13.0 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 4.85e-19 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 84.2 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | 11.5 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | ugf_last | 119.0 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | pm_last | 63.2 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | n_cross | 1 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.222 | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.57 | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 74.7 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 104.3 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | 15.2 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | 9.77 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | -0.041 | opamp_b sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 358.6 | opamp_b sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 40.5 | opamp_b sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 74.4 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 67.7 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 69.6 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 73.8 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 41.2 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 69.4 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 109.0 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 13.6 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 13.3 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 66.7 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.0193 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 1.01 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 13.9 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.61e-19 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 84.6 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | 11.6 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | ugf_last | 126.9 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | pm_last | 62.8 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | n_cross | 1 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.229 | opamp_b sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.75 | opamp_b sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 80.2 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 110.0 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | 14.2 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | 9.28 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.0713 | opamp_b sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 381.9 | opamp_b sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 43.0 | opamp_b sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 76.3 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 68.0 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 70.6 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 75.2 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 41.7 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 70.4 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 109.0 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 13.0 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 12.8 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 64.2 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.0185 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.18 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 14.8 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.37e-19 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 85.0 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_b sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 12.5 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | ugf_last | 105.9 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | pm_last | 66.8 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | n_cross | 1 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.177 | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.43 | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 54.4 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 83.0 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 19.4 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | 11.1 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | 0.272 | opamp_b sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 274.2 | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 31.2 | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 64.7 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 66.8 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 63.0 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 64.9 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 40.1 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 62.8 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 93.1 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 12.4 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 12.2 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 61.0 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.76 | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 10.7 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 3.72e-25 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 87.2 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | 12.5 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | ugf_last | 117.6 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | pm_last | 65.9 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | n_cross | 1 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.183 | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.6 | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 60.8 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 87.5 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 13.5 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | 10.5 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | 0.212 | opamp_b sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 298.9 | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 33.8 | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 73.5 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 67.2 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 69.5 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 72.8 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 41.1 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 69.3 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 92.8 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 11.7 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 11.5 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 57.5 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.937 | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 11.6 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 5.2e-25 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 87.4 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | 12.6 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | ugf_last | 127.8 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | pm_last | 65.3 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | n_cross | 1 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.19 | opamp_b sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.78 | opamp_b sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 66.4 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 93.5 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | 14.5 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | 9.79 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | 0.18 | opamp_b sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 322.9 | opamp_b sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 36.4 | opamp_b sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 76.2 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 67.5 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 71.1 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 74.9 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 41.8 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 70.9 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 92.6 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 11.2 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 10.9 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 54.7 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.11 | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 12.6 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 6.78e-25 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 87.6 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_b sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 9.14 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | ugf_last | 124.5 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | pm_last | 58.0 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | n_cross | 1 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.268 | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.34 | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 89.3 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 119.8 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 14.9 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 13.1 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | -0.176 | opamp_b ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 419.3 | opamp_b ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 46.3 | opamp_b ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 72.7 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 69.5 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 66.3 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 73.6 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 40.8 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 66.2 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 127.4 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 16.5 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 16.3 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 81.2 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.124 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.967 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 16.1 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.52e-15 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 79.6 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | 9.53 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | ugf_last | 127.9 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | pm_last | 58.1 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | n_cross | 1 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.278 | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.52 | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 94.4 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 124.8 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 14.1 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 12.3 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | -0.211 | opamp_b ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 441.3 | opamp_b ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 49.2 | opamp_b ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 75.4 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 69.8 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 67.6 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 75.4 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 41.4 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 67.5 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 127.5 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 15.9 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 15.7 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 78.6 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.107 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.14 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 17.0 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 5e-15 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 80.1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | 9.64 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | ugf_last | 133.7 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | pm_last | 58.0 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | n_cross | 1 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.286 | opamp_b ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.69 | opamp_b ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 99.6 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 130.1 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | 13.5 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 11.7 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | -0.239 | opamp_b ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 463.1 | opamp_b ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 51.6 | opamp_b ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 76.4 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 69.9 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 68.1 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 75.8 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 41.8 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 68.0 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 127.6 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 15.5 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 15.2 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 76.3 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.0932 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.32 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 17.8 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.55e-15 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 80.8 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_b ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | 10.4 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | ugf_last | 119.4 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | pm_last | 62.7 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | n_cross | 1 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.217 | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.39 | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 72.1 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 102.8 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 16.3 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | 12.7 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | 0.177 | opamp_b ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 343.5 | opamp_b ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 38.1 | opamp_b ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 70.3 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 66.4 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 68.4 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 70.9 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 40.6 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 68.2 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 110.3 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 14.1 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 13.9 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 69.3 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.0384 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.872 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 1 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 13.2 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.33e-20 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 83.7 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | 10.7 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | ugf_last | 125.6 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | pm_last | 62.3 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | n_cross | 1 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.225 | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.56 | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 77.7 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 107.8 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | 15.0 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | 9.59 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | 0.136 | opamp_b ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 366.9 | opamp_b ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 40.9 | opamp_b ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 74.5 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 66.8 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 71.2 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 74.1 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 41.3 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 71.0 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 110.2 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 13.5 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 13.3 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 66.4 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.0348 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.05 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 14.1 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.66e-20 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 84.2 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | 10.8 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | ugf_last | 133.4 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | pm_last | 61.9 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | n_cross | 1 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.233 | opamp_b ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.74 | opamp_b ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 83.1 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 113.5 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | 14.0 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | 9.12 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | 0.105 | opamp_b ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 389.9 | opamp_b ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 43.4 | opamp_b ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 76.0 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 67.2 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 72.0 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 75.2 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 41.9 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 71.7 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 110.0 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 13.0 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 12.7 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 63.9 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.0322 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.23 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 15.0 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.07e-20 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 84.6 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_b ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | 11.1 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | ugf_last | 118.5 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | pm_last | 65.7 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | n_cross | 1 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.18 | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.42 | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 57.7 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 86.3 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 16.3 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | 13.3 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | 0.439 | opamp_b ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 282.3 | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 31.4 | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 67.6 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 66.0 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 66.4 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 67.8 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 40.4 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 66.1 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 93.6 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 12.2 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 12.1 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 60.2 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.0129 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.803 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 10.9 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 4.7e-27 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 86.8 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | 11.5 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | ugf_last | 127.5 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | pm_last | 64.9 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | n_cross | 1 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.186 | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.6 | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 63.6 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 91.2 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | 16.1 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | 10.2 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | 0.389 | opamp_b ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 306.3 | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 34.2 | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 73.8 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 66.5 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 71.3 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 73.2 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 41.3 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 71.0 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 93.2 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 11.6 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 11.4 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 56.9 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.0117 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 0.981 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 11.8 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 9.34e-27 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 87.0 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | 11.6 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | ugf_last | 137.4 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | pm_last | 64.3 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | n_cross | 1 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.193 | opamp_b ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.78 | opamp_b ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 69.1 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 97.3 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | 14.9 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | 9.59 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | 0.357 | opamp_b ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 329.9 | opamp_b ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 36.8 | opamp_b ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 75.9 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 66.8 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 72.6 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 74.8 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 42.0 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 72.3 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 92.8 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 11.0 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 10.8 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 54.2 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.0109 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.16 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 12.7 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.24e-26 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 87.3 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_b ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | 9.47 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | ugf_last | 121.8 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | pm_last | 59.1 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | n_cross | 1 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.27 | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.34 | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 91.4 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 120.0 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | 14.7 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 9.63 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.318 | opamp_b tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 425.4 | opamp_b tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 47.3 | opamp_b tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 75.4 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 76.7 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 63.8 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 76.7 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 40.9 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 63.8 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 128.9 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 16.5 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 16.3 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 81.6 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.173 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.04 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 1 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 16.4 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.56e-14 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 78.7 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | 9.72 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | ugf_last | 126.5 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | pm_last | 59.0 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | n_cross | 1 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.279 | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.51 | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 96.4 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 125.1 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | 14.0 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 9.23 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.345 | opamp_b tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 446.8 | opamp_b tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 50.0 | opamp_b tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 77.3 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 75.6 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 64.9 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 76.7 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 41.4 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 64.8 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 128.8 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 16.0 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 15.8 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 79.1 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.15 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.22 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 1 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 17.2 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.82e-14 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 79.2 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | 9.8 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | ugf_last | 132.4 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | pm_last | 58.7 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | n_cross | 1 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.288 | opamp_b tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.69 | opamp_b tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 101.5 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 130.4 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | 13.3 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 8.87 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.368 | opamp_b tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 467.8 | opamp_b tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 52.3 | opamp_b tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 77.9 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 74.6 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 65.6 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 76.9 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 41.8 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 65.5 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 128.7 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 15.6 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 15.3 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 76.8 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.13 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.39 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 1 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 18.0 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.16e-14 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 79.9 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_b tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | 10.7 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | ugf_last | 118.4 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | pm_last | 63.0 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | n_cross | 1 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.219 | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.38 | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 74.6 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 103.4 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | 15.7 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 9.99 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | 0.0553 | opamp_b tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 350.0 | opamp_b tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 39.1 | opamp_b tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 72.9 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 66.8 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 69.6 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 73.4 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 40.8 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 69.4 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 111.2 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 14.1 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 13.9 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 69.3 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.0532 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.946 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 13.5 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 7.17e-20 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 83.0 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 0 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | 10.9 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | ugf_last | 125.3 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | pm_last | 62.6 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | n_cross | 1 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.227 | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.56 | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 79.9 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 108.7 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 14.7 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 9.5 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | 0.0215 | opamp_b tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 372.4 | opamp_b tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 41.8 | opamp_b tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 75.7 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 67.3 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 71.1 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 75.0 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 41.4 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 70.9 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 110.9 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 13.5 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 13.3 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 66.5 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.0449 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.12 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 14.3 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1.02e-19 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 83.4 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 0 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 65.2 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.0028 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 122.5 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | 2.71 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 67.6 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -5.04 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.65 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 2.35 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.3 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | 11.0 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | ugf_last | 132.9 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | pm_last | 62.2 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | n_cross | 1 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.234 | opamp_b tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.73 | opamp_b tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 85.1 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 114.3 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | 13.8 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 9.05 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | -0.006 | opamp_b tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 394.7 | opamp_b tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 44.3 | opamp_b tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 76.8 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 67.6 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 71.5 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 75.9 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 42.0 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 71.4 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 110.5 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 13.0 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 12.8 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 64.0 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.0407 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.3 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 15.2 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.48e-19 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 83.8 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 0 | opamp_b tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | 11.5 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | ugf_last | 118.8 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | pm_last | 65.6 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | n_cross | 1 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.182 | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.42 | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 60.8 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 87.4 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 17.0 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | 10.7 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | 0.308 | opamp_b tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 290.5 | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 32.6 | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 71.5 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 66.4 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 69.4 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 71.6 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 40.7 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 69.1 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 94.0 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 12.1 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 11.9 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 59.6 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.0186 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.878 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 1 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 11.2 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 5.07e-26 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 85.9 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | 11.7 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | ugf_last | 127.9 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | pm_last | 64.9 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | n_cross | 1 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.189 | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.59 | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 66.3 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 92.9 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | 15.6 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | 10.0 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | 0.272 | opamp_b tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 313.4 | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 35.3 | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 75.5 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 66.8 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 72.1 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 74.6 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 41.5 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 71.8 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 93.5 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 11.5 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 11.3 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 56.6 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.0165 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.06 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 12.1 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 2.1e-25 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 86.3 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | 11.9 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | ugf_last | 137.7 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | pm_last | 64.3 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | n_cross | 1 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.195 | opamp_b tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.77 | opamp_b tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 71.6 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 98.8 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 14.5 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | 9.41 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | 0.244 | opamp_b tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 336.2 | opamp_b tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 37.8 | opamp_b tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 77.0 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 67.2 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 72.8 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 75.8 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 42.2 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 72.6 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 93.0 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 11.0 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 10.8 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 54.0 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.0149 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.23 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 13.0 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 5.84e-22 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 86.5 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_b tt_m40C_1p98V startup |
