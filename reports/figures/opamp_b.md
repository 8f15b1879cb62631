# opamp_b: Miller, tracking triode-NMOS nulling resistor (45 corners)

> provenance: git a4b0170a612c (dirty tree); spec ba91b1a5f89c8009; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 53.6 | fs_125C_1p98V | >= 60 | >= 60 | -6.4 | 4/45 **FAIL** |
| Unity-gain frequency of the loop gain | MHz | 91.4 | sf_m40C_1p62V | >= 100 | >= 100 | -8.57 | 4/45 **FAIL** |
| Phase margin, unity-gain buffer, 2 pF | deg | 68.0 | ss_125C_1p98V | >= 60 | >= 60 | 8.03 | 0/45 |
| Linear output range (open-loop gain above half its peak) | V | 0.989 | fs_125C_1p62V | >= 1.0 | >= 1.0 | -0.0106 | 1/45 **FAIL** |
| Slew rate, 10-90 %, slower edge | V/us | 42.5 | sf_m40C_1p62V | >= 50 | >= 50 | -7.49 | 1/45 **FAIL** |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 40.8 | sf_m40C_1p62V | <= 20 | <= 20 | -20.8 | 5/45 **FAIL** |
| Input offset, mismatch sigma | mV | 2.1 | tt_27C_1p80V | <= 2 | <= 2 | -0.101 | 1/1 **FAIL** |
| Amplifier supply current (amplifier and bias) | uA | 621.7 | fs_125C_1p98V | <= 600 | <= 600 | -21.7 | 1/45 **FAIL** |
| Area | mm2 | 0.0176 | ff_125C_1p62V | <= 0.015 | <= 0.015 | -0.0026 | 45/45 **FAIL** |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 2.101 mV over 64 samples, 95 % interval 1.789 .. 2.544 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 60.1 | 60 | 60 | 0.0586 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 60.0 | 60 | 60 | 0.0476 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 60.0 | 60 | 60 | -0.0234 | FAIL | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 64.7 | 60 | 60 | 4.74 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 64.9 | 60 | 60 | 4.86 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 64.9 | 60 | 60 | 4.93 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 65.9 | 60 | 60 | 5.94 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 66.2 | 60 | 60 | 6.17 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 66.3 | 60 | 60 | 6.33 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 53.8 | 60 | 60 | -6.19 | FAIL | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 53.7 | 60 | 60 | -6.26 | FAIL | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 53.6 | 60 | 60 | -6.4 | FAIL | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 63.4 | 60 | 60 | 3.42 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 63.5 | 60 | 60 | 3.47 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 63.5 | 60 | 60 | 3.48 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 66.0 | 60 | 60 | 5.99 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 66.2 | 60 | 60 | 6.16 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 66.3 | 60 | 60 | 6.28 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 65.1 | 60 | 60 | 5.14 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 65.3 | 60 | 60 | 5.26 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 65.3 | 60 | 60 | 5.33 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 66.1 | 60 | 60 | 6.14 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 66.4 | 60 | 60 | 6.36 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 66.5 | 60 | 60 | 6.51 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 66.2 | 60 | 60 | 6.23 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 66.6 | 60 | 60 | 6.64 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 66.9 | 60 | 60 | 6.9 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 64.8 | 60 | 60 | 4.75 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 64.8 | 60 | 60 | 4.84 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 64.9 | 60 | 60 | 4.86 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 66.6 | 60 | 60 | 6.56 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 66.8 | 60 | 60 | 6.75 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 66.9 | 60 | 60 | 6.88 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 66.9 | 60 | 60 | 6.92 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 67.3 | 60 | 60 | 7.26 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 67.5 | 60 | 60 | 7.5 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 63.0 | 60 | 60 | 2.97 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 63.0 | 60 | 60 | 3.01 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 63.0 | 60 | 60 | 2.99 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 65.9 | 60 | 60 | 5.86 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 66.0 | 60 | 60 | 6.01 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 66.1 | 60 | 60 | 6.12 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 66.6 | 60 | 60 | 6.57 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 66.8 | 60 | 60 | 6.85 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 67.1 | 60 | 60 | 7.05 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 101.8 | 100 | 100 | 1.77 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 104.1 | 100 | 100 | 4.1 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 107.4 | 100 | 100 | 7.42 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 102.8 | 100 | 100 | 2.84 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 106.5 | 100 | 100 | 6.54 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 111.4 | 100 | 100 | 11.4 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 108.3 | 100 | 100 | 8.35 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 112.3 | 100 | 100 | 12.3 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 118.3 | 100 | 100 | 18.3 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 103.0 | 100 | 100 | 3.01 | PASS | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 98.3 | 100 | 100 | -1.72 | FAIL | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 97.7 | 100 | 100 | -2.32 | FAIL | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 111.7 | 100 | 100 | 11.7 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 106.6 | 100 | 100 | 6.61 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 110.0 | 100 | 100 | 9.97 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 133.4 | 100 | 100 | 33.4 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 115.1 | 100 | 100 | 15.1 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 121.5 | 100 | 100 | 21.5 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 102.7 | 100 | 100 | 2.67 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 107.7 | 100 | 100 | 7.73 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 112.7 | 100 | 100 | 12.7 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 97.4 | 100 | 100 | -2.59 | FAIL | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 105.6 | 100 | 100 | 5.64 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 112.4 | 100 | 100 | 12.4 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 91.4 | 100 | 100 | -8.57 | FAIL | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 106.4 | 100 | 100 | 6.44 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 115.7 | 100 | 100 | 15.7 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 108.1 | 100 | 100 | 8.13 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 109.5 | 100 | 100 | 9.47 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 113.4 | 100 | 100 | 13.4 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 106.5 | 100 | 100 | 6.55 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 109.3 | 100 | 100 | 9.33 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 114.9 | 100 | 100 | 14.9 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 110.8 | 100 | 100 | 10.8 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 113.6 | 100 | 100 | 13.6 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 120.7 | 100 | 100 | 20.7 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 105.1 | 100 | 100 | 5.07 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 107.2 | 100 | 100 | 7.18 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 110.9 | 100 | 100 | 10.9 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 105.0 | 100 | 100 | 5 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 108.4 | 100 | 100 | 8.43 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 113.6 | 100 | 100 | 13.6 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 110.5 | 100 | 100 | 10.5 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 113.8 | 100 | 100 | 13.8 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 120.3 | 100 | 100 | 20.3 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 70.2 | 60 | 60 | 10.2 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 69.7 | 60 | 60 | 9.69 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 69.5 | 60 | 60 | 9.46 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 72.5 | 60 | 60 | 12.5 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 71.7 | 60 | 60 | 11.7 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 71.3 | 60 | 60 | 11.3 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 75.0 | 60 | 60 | 15.0 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 74.1 | 60 | 60 | 14.1 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 73.4 | 60 | 60 | 13.4 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 73.9 | 60 | 60 | 13.9 | PASS | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 72.9 | 60 | 60 | 12.9 | PASS | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 71.8 | 60 | 60 | 11.8 | PASS | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | 72.7 | 60 | 60 | 12.7 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | 71.9 | 60 | 60 | 11.9 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | 71.3 | 60 | 60 | 11.3 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | 70.4 | 60 | 60 | 10.4 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | 73.7 | 60 | 60 | 13.7 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | 73.6 | 60 | 60 | 13.6 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | 69.1 | 60 | 60 | 9.07 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | 68.5 | 60 | 60 | 8.52 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | 68.2 | 60 | 60 | 8.2 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | 73.3 | 60 | 60 | 13.3 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | 72.2 | 60 | 60 | 12.2 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | 71.6 | 60 | 60 | 11.6 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 77.4 | 60 | 60 | 17.4 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | 75.4 | 60 | 60 | 15.4 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | 74.5 | 60 | 60 | 14.5 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 68.9 | 60 | 60 | 8.89 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | 68.4 | 60 | 60 | 8.37 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | 68.0 | 60 | 60 | 8.03 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | 72.8 | 60 | 60 | 12.8 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | 71.7 | 60 | 60 | 11.7 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | 75.4 | 60 | 60 | 15.4 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | 74.5 | 60 | 60 | 14.5 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | 73.7 | 60 | 60 | 13.7 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | 69.4 | 60 | 60 | 9.43 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | 68.9 | 60 | 60 | 8.89 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | 68.6 | 60 | 60 | 8.6 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | 72.6 | 60 | 60 | 12.6 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 71.7 | 60 | 60 | 11.7 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | 75.1 | 60 | 60 | 15.1 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | 74.2 | 60 | 60 | 14.2 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | 73.5 | 60 | 60 | 13.5 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.02 | 1.0 | 1.0 | 0.0237 | PASS | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.181 | PASS | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.341 | PASS | opamp_b ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.126 | PASS | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.29 | PASS | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.46 | 1.0 | 1.0 | 0.455 | PASS | opamp_b ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.197 | PASS | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.363 | PASS | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.53 | PASS | opamp_b ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 0.989 | 1.0 | 1.0 | -0.0106 | FAIL | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.142 | PASS | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.3 | 1.0 | 1.0 | 0.296 | PASS | opamp_b fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.103 | PASS | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.27 | 1.0 | 1.0 | 0.265 | PASS | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.43 | 1.0 | 1.0 | 0.429 | PASS | opamp_b fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.177 | PASS | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.343 | PASS | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.51 | 1.0 | 1.0 | 0.509 | PASS | opamp_b fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.05 | 1.0 | 1.0 | 0.0541 | PASS | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.215 | PASS | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.377 | PASS | opamp_b sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.15 | 1.0 | 1.0 | 0.149 | PASS | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.313 | PASS | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.48 | 1.0 | 1.0 | 0.479 | PASS | opamp_b sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.218 | PASS | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.384 | PASS | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.55 | 1.0 | 1.0 | 0.551 | PASS | opamp_b sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.035 | PASS | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.194 | PASS | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.355 | PASS | opamp_b ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.133 | PASS | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.3 | 1.0 | 1.0 | 0.296 | PASS | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.46 | 1.0 | 1.0 | 0.461 | PASS | opamp_b ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.204 | PASS | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.37 | 1.0 | 1.0 | 0.37 | PASS | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.54 | 1.0 | 1.0 | 0.536 | PASS | opamp_b ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.0303 | PASS | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.189 | PASS | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.349 | PASS | opamp_b tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.129 | PASS | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.293 | PASS | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.46 | 1.0 | 1.0 | 0.458 | PASS | opamp_b tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.2 | PASS | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.37 | 1.0 | 1.0 | 0.366 | PASS | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.532 | PASS | opamp_b tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 92.3 | 50 | 50 | 42.3 | PASS | opamp_b ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 96.4 | 50 | 50 | 46.4 | PASS | opamp_b ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 100.2 | 50 | 50 | 50.2 | PASS | opamp_b ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 82.2 | 50 | 50 | 32.2 | PASS | opamp_b ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 89.0 | 50 | 50 | 39.0 | PASS | opamp_b ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 95.7 | 50 | 50 | 45.7 | PASS | opamp_b ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 65.2 | 50 | 50 | 15.2 | PASS | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 72.4 | 50 | 50 | 22.4 | PASS | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 79.1 | 50 | 50 | 29.1 | PASS | opamp_b ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 57.4 | 50 | 50 | 7.42 | PASS | opamp_b fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 60.8 | 50 | 50 | 10.8 | PASS | opamp_b fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 63.0 | 50 | 50 | 13.0 | PASS | opamp_b fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 88.0 | 50 | 50 | 38.0 | PASS | opamp_b fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 92.8 | 50 | 50 | 42.8 | PASS | opamp_b fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 98.0 | 50 | 50 | 48.0 | PASS | opamp_b fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 70.1 | 50 | 50 | 20.1 | PASS | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 76.3 | 50 | 50 | 26.3 | PASS | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 82.8 | 50 | 50 | 32.8 | PASS | opamp_b fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 90.5 | 50 | 50 | 40.5 | PASS | opamp_b sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 97.8 | 50 | 50 | 47.8 | PASS | opamp_b sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 104.6 | 50 | 50 | 54.6 | PASS | opamp_b sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 67.9 | 50 | 50 | 17.9 | PASS | opamp_b sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 77.2 | 50 | 50 | 27.2 | PASS | opamp_b sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 84.5 | 50 | 50 | 34.5 | PASS | opamp_b sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 42.5 | 50 | 50 | -7.49 | FAIL | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 60.0 | 50 | 50 | 9.95 | PASS | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 67.7 | 50 | 50 | 17.7 | PASS | opamp_b sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 95.6 | 50 | 50 | 45.6 | PASS | opamp_b ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 102.4 | 50 | 50 | 52.4 | PASS | opamp_b ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 109.0 | 50 | 50 | 59.0 | PASS | opamp_b ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 73.3 | 50 | 50 | 23.3 | PASS | opamp_b ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 81.2 | 50 | 50 | 31.2 | PASS | opamp_b ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 88.3 | 50 | 50 | 38.3 | PASS | opamp_b ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 52.9 | 50 | 50 | 2.87 | PASS | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 64.0 | 50 | 50 | 14.0 | PASS | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 71.3 | 50 | 50 | 21.3 | PASS | opamp_b ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 100.1 | 50 | 50 | 50.1 | PASS | opamp_b tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 105.2 | 50 | 50 | 55.2 | PASS | opamp_b tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 110.3 | 50 | 50 | 60.3 | PASS | opamp_b tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 77.8 | 50 | 50 | 27.8 | PASS | opamp_b tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 85.0 | 50 | 50 | 35.0 | PASS | opamp_b tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 91.8 | 50 | 50 | 41.8 | PASS | opamp_b tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 60.3 | 50 | 50 | 10.3 | PASS | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 68.3 | 50 | 50 | 18.3 | PASS | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 75.3 | 50 | 50 | 25.3 | PASS | opamp_b tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | 16.6 | 20 | 20 | 3.45 | PASS | opamp_b ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | 15.7 | 20 | 20 | 4.27 | PASS | opamp_b ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | 15.2 | 20 | 20 | 4.8 | PASS | opamp_b ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | 14.6 | 20 | 20 | 5.41 | PASS | opamp_b ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | 13.8 | 20 | 20 | 6.25 | PASS | opamp_b ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | 13.0 | 20 | 20 | 6.97 | PASS | opamp_b ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 14.6 | 20 | 20 | 5.4 | PASS | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | 14.0 | 20 | 20 | 6.01 | PASS | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 13.2 | 20 | 20 | 6.79 | PASS | opamp_b ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | 27.3 | 20 | 20 | -7.31 | FAIL | opamp_b fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | 25.6 | 20 | 20 | -5.59 | FAIL | opamp_b fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | 24.7 | 20 | 20 | -4.74 | FAIL | opamp_b fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | 16.5 | 20 | 20 | 3.46 | PASS | opamp_b fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | 14.6 | 20 | 20 | 5.38 | PASS | opamp_b fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | 13.8 | 20 | 20 | 6.22 | PASS | opamp_b fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | 16.8 | 20 | 20 | 3.19 | PASS | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | 14.0 | 20 | 20 | 6 | PASS | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | 13.3 | 20 | 20 | 6.69 | PASS | opamp_b fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | 15.0 | 20 | 20 | 5.01 | PASS | opamp_b sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | 13.8 | 20 | 20 | 6.2 | PASS | opamp_b sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | 13.1 | 20 | 20 | 6.93 | PASS | opamp_b sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | 16.5 | 20 | 20 | 3.46 | PASS | opamp_b sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | 14.1 | 20 | 20 | 5.9 | PASS | opamp_b sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | 13.2 | 20 | 20 | 6.8 | PASS | opamp_b sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | 40.8 | 20 | 20 | -20.8 | FAIL | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | 14.2 | 20 | 20 | 5.77 | PASS | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | 13.0 | 20 | 20 | 6.97 | PASS | opamp_b sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 14.4 | 20 | 20 | 5.57 | PASS | opamp_b ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | 13.6 | 20 | 20 | 6.36 | PASS | opamp_b ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | 13.0 | 20 | 20 | 7 | PASS | opamp_b ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | 14.3 | 20 | 20 | 5.68 | PASS | opamp_b ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | 13.9 | 20 | 20 | 6.05 | PASS | opamp_b ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | 13.2 | 20 | 20 | 6.85 | PASS | opamp_b ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | 25.4 | 20 | 20 | -5.41 | FAIL | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | 14.1 | 20 | 20 | 5.88 | PASS | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | 13.0 | 20 | 20 | 7.01 | PASS | opamp_b ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | 14.2 | 20 | 20 | 5.76 | PASS | opamp_b tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | 13.6 | 20 | 20 | 6.43 | PASS | opamp_b tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | 13.0 | 20 | 20 | 7.02 | PASS | opamp_b tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | 14.8 | 20 | 20 | 5.23 | PASS | opamp_b tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | 13.8 | 20 | 20 | 6.16 | PASS | opamp_b tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | 13.1 | 20 | 20 | 6.92 | PASS | opamp_b tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | 15.1 | 20 | 20 | 4.85 | PASS | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | 13.6 | 20 | 20 | 6.35 | PASS | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | 13.1 | 20 | 20 | 6.92 | PASS | opamp_b tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 2.1 | 2 | 2 | -0.101 | FAIL | opamp_b tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 529.0 | 600 | 600 | 71.0 | PASS | opamp_b ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 559.8 | 600 | 600 | 40.2 | PASS | opamp_b ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 589.9 | 600 | 600 | 10.1 | PASS | opamp_b ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 422.1 | 600 | 600 | 177.9 | PASS | opamp_b ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 453.8 | 600 | 600 | 146.2 | PASS | opamp_b ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 484.9 | 600 | 600 | 115.1 | PASS | opamp_b ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 349.4 | 600 | 600 | 250.6 | PASS | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 381.6 | 600 | 600 | 218.4 | PASS | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 413.2 | 600 | 600 | 186.8 | PASS | opamp_b ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 560.1 | 600 | 600 | 39.9 | PASS | opamp_b fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 591.7 | 600 | 600 | 8.28 | PASS | opamp_b fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 621.7 | 600 | 600 | -21.7 | FAIL | opamp_b fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 432.4 | 600 | 600 | 167.6 | PASS | opamp_b fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 464.0 | 600 | 600 | 136.0 | PASS | opamp_b fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 494.4 | 600 | 600 | 105.6 | PASS | opamp_b fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 357.1 | 600 | 600 | 242.9 | PASS | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 388.8 | 600 | 600 | 211.2 | PASS | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 419.1 | 600 | 600 | 180.9 | PASS | opamp_b fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 479.4 | 600 | 600 | 120.6 | PASS | opamp_b sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 511.7 | 600 | 600 | 88.3 | PASS | opamp_b sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 543.0 | 600 | 600 | 57.0 | PASS | opamp_b sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 386.4 | 600 | 600 | 213.6 | PASS | opamp_b sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 421.0 | 600 | 600 | 179.0 | PASS | opamp_b sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 454.2 | 600 | 600 | 145.8 | PASS | opamp_b sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 311.4 | 600 | 600 | 288.6 | PASS | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 347.9 | 600 | 600 | 252.1 | PASS | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 381.9 | 600 | 600 | 218.1 | PASS | opamp_b sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 491.5 | 600 | 600 | 108.5 | PASS | opamp_b ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 523.5 | 600 | 600 | 76.5 | PASS | opamp_b ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 554.4 | 600 | 600 | 45.6 | PASS | opamp_b ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 396.4 | 600 | 600 | 203.6 | PASS | opamp_b ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 430.2 | 600 | 600 | 169.8 | PASS | opamp_b ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 462.6 | 600 | 600 | 137.4 | PASS | opamp_b ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 321.5 | 600 | 600 | 278.5 | PASS | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 356.5 | 600 | 600 | 243.5 | PASS | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 389.5 | 600 | 600 | 210.5 | PASS | opamp_b ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 506.4 | 600 | 600 | 93.6 | PASS | opamp_b tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 537.6 | 600 | 600 | 62.4 | PASS | opamp_b tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 568.0 | 600 | 600 | 32.0 | PASS | opamp_b tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 409.1 | 600 | 600 | 190.9 | PASS | opamp_b tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 441.7 | 600 | 600 | 158.3 | PASS | opamp_b tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 473.4 | 600 | 600 | 126.6 | PASS | opamp_b tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 336.0 | 600 | 600 | 264.0 | PASS | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 369.3 | 600 | 600 | 230.7 | PASS | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 401.6 | 600 | 600 | 198.4 | PASS | opamp_b tt_m40C_1p98V op |
| ff_125C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ff_125C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ff_125C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ff_27C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ff_27C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ff_27C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ff_m40C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ff_m40C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ff_m40C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| fs_125C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| fs_125C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| fs_125C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| fs_27C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| fs_27C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| fs_27C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| fs_m40C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| fs_m40C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| fs_m40C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| sf_125C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| sf_125C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| sf_125C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| sf_27C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| sf_27C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| sf_27C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| sf_m40C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| sf_m40C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| sf_m40C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ss_125C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ss_125C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ss_27C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ss_27C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ss_27C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ss_m40C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ss_m40C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| ss_m40C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| tt_125C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| tt_125C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| tt_125C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| tt_27C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| tt_27C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| tt_m40C_1p62V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| tt_m40C_1p80V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |
| tt_m40C_1p98V | area (mm2) | 0.0176 | 0.015 | 0.015 | -0.0026 | FAIL | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_125C_1p62V | gain_margin | 10.8 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.278 | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.3 | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 107.2 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 92.3 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | 14.1 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 16.6 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.711 | opamp_b ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 478.3 | opamp_b ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 50.6 | opamp_b ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 67.5 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 50.9 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 47.4 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 67.8 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 39.2 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 47.4 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 396.8 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 29.3 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 21.3 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 117.3 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.524 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.14 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 0 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 17.9 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 4.82e-14 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 81.0 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 11.0 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.292 | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.47 | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 113.7 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 96.4 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | 13.5 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 15.7 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.78 | opamp_b ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 505.9 | opamp_b ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 53.9 | opamp_b ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 69.0 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 49.7 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 46.7 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 68.1 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 39.5 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 46.7 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 396.8 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 29.0 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 20.9 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 115.7 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.528 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.31 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 0 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 18.9 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 5.82e-14 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 81.3 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 11.0 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.306 | opamp_b ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.65 | opamp_b ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 120.1 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 100.2 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | 13.0 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 15.2 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.843 | opamp_b ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 533.0 | opamp_b ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 56.8 | opamp_b ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 69.3 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 48.7 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 46.0 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 68.3 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 39.7 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 46.0 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 396.7 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 28.8 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 20.6 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 114.4 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.531 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.49 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 0 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 19.9 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 7.19e-14 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 81.9 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_b ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 11.4 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.219 | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.35 | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 82.2 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 89.8 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | 14.6 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 13.7 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -0.0806 | opamp_b ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 381.2 | opamp_b ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 40.8 | opamp_b ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 72.0 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 72.8 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 64.4 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 71.7 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 39.4 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 64.3 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 389.6 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 27.1 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 18.6 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 105.5 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.35 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 1.05 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 14.4 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.92e-19 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 84.8 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 11.6 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.228 | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.52 | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 89.0 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 95.9 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | 13.8 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 12.7 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -0.117 | opamp_b ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 409.6 | opamp_b ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 44.1 | opamp_b ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 75.2 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 75.0 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 64.9 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 71.9 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 39.9 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 64.9 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 389.2 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 26.8 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 18.2 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 103.7 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.354 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.22 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 15.4 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 6.28e-19 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 85.1 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 11.5 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.237 | opamp_b ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.69 | opamp_b ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 95.7 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 102.0 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | 13.0 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 12.0 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -0.146 | opamp_b ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 437.7 | opamp_b ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 47.2 | opamp_b ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 76.3 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 77.6 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 64.6 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 72.3 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 40.4 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 64.6 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 388.8 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 26.6 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 17.9 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 102.2 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.357 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.4 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 16.4 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.13e-18 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 85.5 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_b ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 11.6 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.182 | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.38 | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 65.2 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 76.6 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 11.4 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 14.6 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | 0.181 | opamp_b ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 315.5 | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 34.0 | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 71.1 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 68.3 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 67.9 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 70.8 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 39.3 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 67.8 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 374.6 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 25.0 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 16.3 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 94.7 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.246 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.975 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 11.9 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 7.02e-25 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 87.4 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 11.9 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.19 | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.55 | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 72.4 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 83.5 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | 14.0 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 13.3 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | 0.144 | opamp_b ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 344.3 | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 37.3 | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 75.9 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 68.8 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 70.8 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 72.2 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 40.0 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 70.6 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 373.8 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 24.7 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 15.9 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 92.8 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.248 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.15 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 13.0 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 1.04e-21 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 87.6 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 11.9 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.197 | opamp_b ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.73 | opamp_b ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 79.1 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 90.1 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 13.2 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 12.4 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | 0.118 | opamp_b ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 372.8 | opamp_b ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 40.4 | opamp_b ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 77.7 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 69.1 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 71.6 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 73.0 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 40.6 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 71.5 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 373.1 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 24.4 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 15.5 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 91.3 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.25 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.33 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 14.0 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 3.38e-09 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 2.02 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 87.9 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_b ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 9.8 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.303 | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.29 | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 118.7 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 57.4 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | 15.5 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 27.3 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -1.58 | opamp_b fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 508.6 | opamp_b fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 51.6 | opamp_b fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 60.3 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 37.6 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 35.9 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 60.5 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 35.2 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 35.8 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 423.8 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 30.9 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 22.2 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 123.0 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.636 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.17 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 18.9 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 2.62e-15 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 80.3 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 10.8 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.322 | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.46 | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 124.5 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 60.8 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | 14.0 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 25.6 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -1.75 | opamp_b fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 535.8 | opamp_b fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 55.9 | opamp_b fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 61.4 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 36.7 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 35.1 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 61.6 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 34.8 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 35.1 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 424.4 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 30.7 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 21.9 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 121.7 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.64 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.34 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 0 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 19.9 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 3.27e-15 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 80.3 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 11.4 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.341 | opamp_b fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.64 | opamp_b fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 130.6 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 63.0 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | 13.5 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 24.7 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -1.9 | opamp_b fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 562.6 | opamp_b fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 59.1 | opamp_b fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 61.6 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 35.9 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 34.5 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 61.6 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 34.4 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 34.5 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 424.9 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 30.5 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 21.6 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 120.5 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.644 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.52 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 0 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 20.9 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 4.24e-15 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 80.8 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_b fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | 9.89 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.232 | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.34 | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 88.3 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 88.0 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | 14.1 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 16.5 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | -0.0688 | opamp_b fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 392.0 | opamp_b fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 40.4 | opamp_b fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 71.4 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 75.4 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 62.2 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 70.2 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 39.1 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 62.2 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 404.1 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 27.9 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 19.1 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 108.2 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.459 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.09 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 0 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 14.6 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.24e-20 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 84.3 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | 10.9 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.243 | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.51 | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 94.6 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 92.8 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | 13.9 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 14.6 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | -0.11 | opamp_b fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 419.5 | opamp_b fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 44.5 | opamp_b fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 73.8 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 90.2 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 61.5 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 72.4 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 39.8 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 61.4 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 404.1 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 27.7 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 18.7 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 106.7 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.463 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.26 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 0 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 15.6 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 2.62e-20 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 84.5 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | 11.0 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.254 | opamp_b fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.68 | opamp_b fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 101.1 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 98.0 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | 13.2 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 13.8 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | -0.145 | opamp_b fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 446.8 | opamp_b fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 47.6 | opamp_b fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 74.5 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 80.5 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 60.4 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 71.9 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 40.2 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 60.4 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 404.1 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 27.5 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 18.3 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 105.3 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.466 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.44 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 0 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 16.6 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 1.07e-19 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 84.9 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_b fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | 9.32 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.191 | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.37 | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 70.1 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 80.3 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | 12.6 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 16.8 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | 0.218 | opamp_b fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 323.8 | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 33.3 | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 72.8 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 65.2 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 74.7 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 69.7 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 39.0 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 74.3 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 387.2 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 25.7 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 16.6 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 96.9 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.353 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 1.02 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 12.1 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 1.04e-23 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 86.8 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | 11.0 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.199 | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.54 | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 76.3 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 85.5 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | 14.0 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 13.8 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | 0.186 | opamp_b fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 351.5 | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 37.3 | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 76.7 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 65.7 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 78.2 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 74.0 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 39.9 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 77.6 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 387.0 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 25.4 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 16.2 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 95.4 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.356 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.2 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 13.1 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 4.17e-10 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.5 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 86.9 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | 10.8 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.207 | opamp_b fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.72 | opamp_b fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 82.8 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 91.7 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | 13.3 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 12.8 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | 0.162 | opamp_b fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 378.9 | opamp_b fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 40.2 | opamp_b fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 78.1 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 66.1 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 78.6 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 73.5 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 40.4 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 78.1 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 386.9 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 25.2 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 15.9 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 94.1 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.358 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.37 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 14.1 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 1.97e-05 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.67 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 87.2 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_b fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | 11.3 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.26 | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.31 | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 90.5 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 99.5 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | 15.0 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 13.0 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.241 | opamp_b sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 432.5 | opamp_b sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 46.8 | opamp_b sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 67.9 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 78.9 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 61.5 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 67.6 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 39.6 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 61.4 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 362.8 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 27.5 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 20.5 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 111.8 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.268 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.957 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 16.4 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 7.79e-14 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 83.1 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | 11.3 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.272 | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.49 | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 97.8 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 106.0 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | 13.8 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 12.1 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | -0.292 | opamp_b sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 461.8 | opamp_b sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 49.9 | opamp_b sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 73.5 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 83.0 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 63.3 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 70.7 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 40.1 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 63.2 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 361.7 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 27.1 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 20.0 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 109.6 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.272 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.13 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 17.4 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 8.15e-14 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 83.4 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | 11.2 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.282 | opamp_b sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.66 | opamp_b sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 104.6 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 112.1 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | 13.1 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 11.5 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | -0.325 | opamp_b sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 490.3 | opamp_b sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 52.8 | opamp_b sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 75.5 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 88.3 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 63.5 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 71.6 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 40.5 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 63.4 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 360.8 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 26.8 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 19.6 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 107.7 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.276 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.31 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 18.5 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 8.5e-14 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 83.9 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_b sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | 12.6 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.211 | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.36 | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 67.9 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 81.2 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 16.5 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | 14.1 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | 0.0872 | opamp_b sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 348.4 | opamp_b sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 38.1 | opamp_b sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 62.8 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 71.1 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 60.5 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 62.9 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 39.1 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 60.4 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 362.6 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 25.8 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 18.3 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 102.0 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.112 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.857 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 13.4 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 5.24e-19 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 86.7 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | 12.4 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.22 | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.53 | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 77.2 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 89.2 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | 14.1 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | 12.9 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | 0.0143 | opamp_b sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 379.8 | opamp_b sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 41.2 | opamp_b sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 72.3 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 71.5 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 66.8 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 69.9 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 39.9 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 66.7 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 360.7 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 25.3 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 17.6 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 99.1 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.114 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 1.03 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 14.5 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.8e-19 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 86.9 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | 12.3 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.228 | opamp_b sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.71 | opamp_b sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 84.5 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 96.3 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | 13.2 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | 12.0 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.0206 | opamp_b sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 409.9 | opamp_b sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 44.2 | opamp_b sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 75.7 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 71.8 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 68.4 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 71.5 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 40.4 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 68.3 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 359.2 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 25.0 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 17.1 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 97.0 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.117 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.21 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 15.6 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.3e-19 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 87.2 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_b sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 13.6 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.175 | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.39 | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 42.5 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 64.4 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 40.8 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | 16.0 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | 0.383 | opamp_b sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 280.4 | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 31.0 | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 55.6 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 70.4 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 54.7 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 55.7 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 38.2 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 54.5 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 354.2 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 24.3 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 16.4 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 93.8 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | 0.0346 | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.783 | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | 0 | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 10.9 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 4.2e-25 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 89.2 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | 13.1 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.183 | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.57 | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 60.0 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 73.6 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 12.9 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | 14.2 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | 0.251 | opamp_b sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 313.7 | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 34.2 | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 69.7 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 70.7 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 66.0 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 68.2 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 39.6 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 65.9 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 349.7 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 23.5 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 15.5 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 89.6 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | 0.0359 | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.959 | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | 1 | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 12.0 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 5.53e-25 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 89.3 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | 13.0 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.19 | opamp_b sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.74 | opamp_b sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 67.7 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 81.3 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | 9.25 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | 13.0 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | 0.209 | opamp_b sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 344.6 | opamp_b sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 37.2 | opamp_b sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 74.7 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 71.0 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 69.0 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 71.0 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 40.3 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 68.9 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 347.2 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 23.1 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 15.0 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 87.2 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | 0.039 | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.14 | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | 1 | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 13.2 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 6.74e-25 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 89.3 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_b sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 10.4 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.27 | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.3 | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 95.6 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 101.6 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 14.4 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 13.7 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | -0.266 | opamp_b ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 444.5 | opamp_b ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 46.9 | opamp_b ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 68.7 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 78.0 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 59.4 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 69.3 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 39.5 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 59.4 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 369.9 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 27.9 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 20.7 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 112.9 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.373 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.996 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 16.7 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.71e-15 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 82.7 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | 10.8 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.283 | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.48 | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 102.4 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 107.2 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 13.6 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 12.6 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | -0.316 | opamp_b ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 473.1 | opamp_b ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 50.5 | opamp_b ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 73.0 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 73.1 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 59.8 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 71.2 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 40.1 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 59.8 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 369.1 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 27.5 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 20.2 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 110.9 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.377 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.17 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 17.7 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 5.06e-15 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 82.9 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | 10.8 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.294 | opamp_b ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.65 | opamp_b ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 109.0 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 112.8 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | 13.0 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 12.0 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | -0.353 | opamp_b ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 501.0 | opamp_b ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 53.4 | opamp_b ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 74.5 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 70.4 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 59.5 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 71.4 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 40.5 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 59.5 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 368.4 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 27.2 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 19.8 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 109.2 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.381 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.35 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 18.7 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.46e-15 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 83.4 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_b ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | 11.3 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.218 | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.35 | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 73.3 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 85.4 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 11.6 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | 14.3 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | 0.0842 | opamp_b ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 358.4 | opamp_b ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 38.0 | opamp_b ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 66.0 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 70.8 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 63.3 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 66.4 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 39.1 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 63.2 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 368.3 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 26.1 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 18.3 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 102.5 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.209 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.899 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 0 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 13.6 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.46e-20 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 86.3 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | 11.7 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.228 | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.52 | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 81.2 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 92.4 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | 13.9 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | 13.0 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | 0.0284 | opamp_b ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 388.6 | opamp_b ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 41.6 | opamp_b ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 73.6 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 71.5 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 67.9 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 71.2 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 39.9 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 67.8 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 366.9 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 25.6 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 17.7 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 100.0 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.211 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.08 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 14.6 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.76e-20 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 86.4 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | 11.7 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.236 | opamp_b ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.7 | opamp_b ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 88.3 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 99.1 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | 13.2 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | 12.2 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | -0.00288 | opamp_b ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 418.0 | opamp_b ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 44.6 | opamp_b ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 76.4 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 72.0 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 69.0 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 72.1 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 40.5 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 68.9 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 365.8 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 25.3 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 17.3 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 98.1 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.214 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.25 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 15.7 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.11e-20 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 86.7 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_b ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | 11.5 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.181 | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.39 | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 52.9 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 69.2 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 25.4 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | 15.9 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | 0.343 | opamp_b ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 290.6 | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 30.9 | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 60.8 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 70.2 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 59.5 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 60.8 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 38.6 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 59.4 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 357.0 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 24.3 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 16.2 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 93.1 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.106 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.827 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 11.1 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 5.63e-27 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 88.8 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | 12.2 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.189 | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.56 | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 64.0 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 77.3 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | 12.4 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | 14.1 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | 0.259 | opamp_b ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 322.0 | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 34.5 | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 72.0 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 70.5 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 68.2 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 70.1 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 39.8 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 68.1 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 354.1 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 23.7 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 15.5 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 90.0 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.108 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 1 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 12.2 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 1.08e-26 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 88.9 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | 12.2 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.196 | opamp_b ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.73 | opamp_b ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 71.3 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 84.5 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | 10.0 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | 13.0 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | 0.224 | opamp_b ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 352.0 | opamp_b ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 37.5 | opamp_b ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 75.9 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 70.9 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 70.6 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 71.9 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 40.5 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 70.4 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 352.3 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 23.3 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 15.1 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 87.9 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.111 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.18 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 13.3 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.43e-26 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 89.0 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_b ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | 10.6 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.272 | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.3 | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 100.3 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 100.1 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | 14.2 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 14.2 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.418 | opamp_b tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 457.9 | opamp_b tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 48.5 | opamp_b tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 69.2 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 62.0 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 54.7 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 69.8 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 39.5 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 54.7 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 381.5 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 28.5 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 20.9 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 114.8 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.448 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.07 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 1 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 17.2 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.55e-14 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 81.9 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | 10.9 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.286 | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.47 | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 106.8 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 105.2 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | 13.6 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 13.3 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.47 | opamp_b tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 485.8 | opamp_b tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 51.8 | opamp_b tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 71.9 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 60.2 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 54.3 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 70.3 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 40.0 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 54.2 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 381.1 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 28.1 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 20.5 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 113.0 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.452 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.24 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 0 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 18.2 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.76e-14 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 82.2 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | 10.9 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.298 | opamp_b tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.65 | opamp_b tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 113.3 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 110.3 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | 13.0 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 12.7 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.514 | opamp_b tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 513.2 | opamp_b tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 54.8 | opamp_b tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 72.7 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 58.9 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 53.7 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 70.5 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 40.3 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 53.6 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 380.6 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 27.9 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 20.2 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 111.5 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.456 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.42 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 0 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 19.2 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.02e-14 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 82.7 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_b tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | 11.3 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.219 | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.35 | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 77.8 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 88.1 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | 14.8 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 13.9 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | 0.00498 | opamp_b tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 369.7 | opamp_b tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 39.4 | opamp_b tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 69.9 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 70.9 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 65.3 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 70.2 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 39.3 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 65.2 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 377.6 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 26.5 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 18.4 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 103.6 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.279 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.973 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 13.9 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 7.58e-20 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 85.5 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 1 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | 11.6 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.228 | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.52 | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 85.0 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 94.6 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 13.8 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 12.8 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | -0.0368 | opamp_b tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 398.9 | opamp_b tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 42.8 | opamp_b tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 74.9 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 71.9 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 67.4 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 71.8 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 40.0 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 67.3 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 376.7 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 26.1 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 17.9 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 101.5 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.282 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.15 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 15.0 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1.03e-19 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 85.8 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 1 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 66.0 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.0041 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 110.0 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | -1.56 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 73.7 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -1.97 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.79 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 2.54 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.462 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | 11.6 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.237 | opamp_b tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.69 | opamp_b tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 91.8 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 101.0 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | 13.1 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 12.0 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | -0.0656 | opamp_b tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 427.6 | opamp_b tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 45.8 | opamp_b tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 76.7 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 72.8 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 67.7 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 72.3 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 40.5 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 67.6 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 375.9 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 25.9 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 17.5 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 99.8 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.284 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.33 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 16.1 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.42e-19 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 86.1 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 1 | opamp_b tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | 11.6 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.182 | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.38 | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 60.3 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 73.3 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 14.7 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | 15.1 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | 0.253 | opamp_b tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 303.5 | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 32.5 | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 67.0 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 69.4 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 64.8 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 67.2 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 39.1 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 64.7 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 364.0 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 24.5 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 16.1 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 93.3 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.175 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.902 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 0 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 11.5 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 5.74e-26 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 88.2 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | 12.0 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.19 | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.56 | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 68.3 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 80.6 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | 10.8 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | 13.6 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | 0.202 | opamp_b tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 333.4 | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 35.9 | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 74.3 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 69.8 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 69.8 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 71.4 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 40.0 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 69.7 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 362.4 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 24.1 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 15.6 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 91.0 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.177 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.08 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 12.6 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 2.28e-25 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 88.2 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | 12.0 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.197 | opamp_b tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.73 | opamp_b tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 75.3 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 87.6 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 13.1 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | 12.6 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | 0.173 | opamp_b tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 362.7 | opamp_b tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 38.9 | opamp_b tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 77.0 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 70.1 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 71.3 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 72.5 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 40.6 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 71.1 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 361.1 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 23.8 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 15.2 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 89.3 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.18 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.26 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 13.7 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.89e-22 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 88.4 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_b tt_m40C_1p98V startup |
