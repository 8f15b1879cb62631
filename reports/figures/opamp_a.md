# opamp_a: Miller, res_high_po nulling resistor (45 corners)

> provenance: git a4b0170a612c (dirty tree); spec ba91b1a5f89c8009; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 53.6 | fs_125C_1p98V | >= 60 | >= 60 | -6.4 | 4/45 **FAIL** |
| Unity-gain frequency of the loop gain | MHz | 82.6 | sf_m40C_1p62V | >= 100 | >= 100 | -17.4 | 11/45 **FAIL** |
| Phase margin, unity-gain buffer, 2 pF | deg | 70.1 | ss_125C_1p62V | >= 60 | >= 60 | 10.1 | 0/45 |
| Linear output range (open-loop gain above half its peak) | V | 0.989 | fs_125C_1p62V | >= 1.0 | >= 1.0 | -0.0106 | 1/45 **FAIL** |
| Slew rate, 10-90 %, slower edge | V/us | 40.2 | sf_m40C_1p62V | >= 50 | >= 50 | -9.83 | 1/45 **FAIL** |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 39.1 | sf_m40C_1p62V | <= 20 | <= 20 | -19.1 | 5/45 **FAIL** |
| Input offset, mismatch sigma | mV | 2.1 | tt_27C_1p80V | <= 2 | <= 2 | -0.101 | 1/1 **FAIL** |
| Amplifier supply current (amplifier and bias) | uA | 602.7 | fs_125C_1p98V | <= 600 | <= 600 | -2.72 | 1/45 **FAIL** |
| Area | mm2 | 0.0167 | ff_125C_1p62V | <= 0.015 | <= 0.015 | -0.0017 | 45/45 **FAIL** |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 2.101 mV over 64 samples, 95 % interval 1.789 .. 2.544 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 60.1 | 60 | 60 | 0.0586 | PASS | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 60.0 | 60 | 60 | 0.0476 | PASS | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 60.0 | 60 | 60 | -0.0234 | FAIL | opamp_a ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 64.7 | 60 | 60 | 4.74 | PASS | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 64.9 | 60 | 60 | 4.86 | PASS | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 64.9 | 60 | 60 | 4.93 | PASS | opamp_a ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 65.9 | 60 | 60 | 5.94 | PASS | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 66.2 | 60 | 60 | 6.17 | PASS | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 66.3 | 60 | 60 | 6.33 | PASS | opamp_a ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 53.8 | 60 | 60 | -6.19 | FAIL | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 53.7 | 60 | 60 | -6.26 | FAIL | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 53.6 | 60 | 60 | -6.4 | FAIL | opamp_a fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 63.4 | 60 | 60 | 3.42 | PASS | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 63.5 | 60 | 60 | 3.47 | PASS | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 63.5 | 60 | 60 | 3.48 | PASS | opamp_a fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 66.0 | 60 | 60 | 5.99 | PASS | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 66.2 | 60 | 60 | 6.16 | PASS | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 66.3 | 60 | 60 | 6.28 | PASS | opamp_a fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 65.1 | 60 | 60 | 5.14 | PASS | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 65.3 | 60 | 60 | 5.26 | PASS | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 65.3 | 60 | 60 | 5.33 | PASS | opamp_a sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 66.1 | 60 | 60 | 6.14 | PASS | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 66.4 | 60 | 60 | 6.36 | PASS | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 66.5 | 60 | 60 | 6.51 | PASS | opamp_a sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 66.2 | 60 | 60 | 6.23 | PASS | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 66.6 | 60 | 60 | 6.64 | PASS | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 66.9 | 60 | 60 | 6.9 | PASS | opamp_a sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 64.8 | 60 | 60 | 4.75 | PASS | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 64.8 | 60 | 60 | 4.84 | PASS | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 64.9 | 60 | 60 | 4.86 | PASS | opamp_a ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 66.6 | 60 | 60 | 6.56 | PASS | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 66.8 | 60 | 60 | 6.75 | PASS | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 66.9 | 60 | 60 | 6.88 | PASS | opamp_a ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 66.9 | 60 | 60 | 6.92 | PASS | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 67.3 | 60 | 60 | 7.26 | PASS | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 67.5 | 60 | 60 | 7.5 | PASS | opamp_a ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 63.0 | 60 | 60 | 2.97 | PASS | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 63.0 | 60 | 60 | 3.01 | PASS | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 63.0 | 60 | 60 | 2.99 | PASS | opamp_a tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 65.9 | 60 | 60 | 5.86 | PASS | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 66.0 | 60 | 60 | 6.01 | PASS | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 66.1 | 60 | 60 | 6.12 | PASS | opamp_a tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 66.6 | 60 | 60 | 6.57 | PASS | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 66.8 | 60 | 60 | 6.85 | PASS | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 67.1 | 60 | 60 | 7.05 | PASS | opamp_a tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 103.8 | 100 | 100 | 3.77 | PASS | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 110.1 | 100 | 100 | 10.1 | PASS | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 116.4 | 100 | 100 | 16.4 | PASS | opamp_a ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 100.7 | 100 | 100 | 0.682 | PASS | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 109.2 | 100 | 100 | 9.24 | PASS | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 117.8 | 100 | 100 | 17.8 | PASS | opamp_a ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 98.7 | 100 | 100 | -1.32 | FAIL | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 109.7 | 100 | 100 | 9.66 | PASS | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 120.6 | 100 | 100 | 20.6 | PASS | opamp_a ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 95.0 | 100 | 100 | -4.96 | FAIL | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 99.5 | 100 | 100 | -0.516 | FAIL | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 103.8 | 100 | 100 | 3.81 | PASS | opamp_a fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 99.3 | 100 | 100 | -0.682 | FAIL | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 106.8 | 100 | 100 | 6.77 | PASS | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 114.2 | 100 | 100 | 14.2 | PASS | opamp_a fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 99.0 | 100 | 100 | -1.04 | FAIL | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 108.7 | 100 | 100 | 8.65 | PASS | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 118.3 | 100 | 100 | 18.3 | PASS | opamp_a fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 102.2 | 100 | 100 | 2.23 | PASS | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 110.8 | 100 | 100 | 10.8 | PASS | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 118.8 | 100 | 100 | 18.8 | PASS | opamp_a sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 93.5 | 100 | 100 | -6.5 | FAIL | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 105.3 | 100 | 100 | 5.26 | PASS | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 115.6 | 100 | 100 | 15.6 | PASS | opamp_a sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 82.6 | 100 | 100 | -17.4 | FAIL | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 100.1 | 100 | 100 | 0.056 | PASS | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 113.3 | 100 | 100 | 13.3 | PASS | opamp_a sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 102.7 | 100 | 100 | 2.7 | PASS | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 110.4 | 100 | 100 | 10.4 | PASS | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 117.8 | 100 | 100 | 17.8 | PASS | opamp_a ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 96.2 | 100 | 100 | -3.81 | FAIL | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 106.5 | 100 | 100 | 6.55 | PASS | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 116.1 | 100 | 100 | 16.1 | PASS | opamp_a ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 88.8 | 100 | 100 | -11.2 | FAIL | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 103.2 | 100 | 100 | 3.24 | PASS | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 115.5 | 100 | 100 | 15.5 | PASS | opamp_a ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 103.6 | 100 | 100 | 3.59 | PASS | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 110.6 | 100 | 100 | 10.6 | PASS | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 117.5 | 100 | 100 | 17.5 | PASS | opamp_a tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 99.1 | 100 | 100 | -0.898 | FAIL | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 108.4 | 100 | 100 | 8.44 | PASS | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 117.5 | 100 | 100 | 17.5 | PASS | opamp_a tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 95.0 | 100 | 100 | -5.02 | FAIL | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 107.2 | 100 | 100 | 7.21 | PASS | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 118.8 | 100 | 100 | 18.8 | PASS | opamp_a tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 72.2 | 60 | 60 | 12.2 | PASS | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 72.4 | 60 | 60 | 12.4 | PASS | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 72.5 | 60 | 60 | 12.5 | PASS | opamp_a ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 73.6 | 60 | 60 | 13.6 | PASS | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 73.9 | 60 | 60 | 13.9 | PASS | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 74.0 | 60 | 60 | 14.0 | PASS | opamp_a ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 75.1 | 60 | 60 | 15.1 | PASS | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 75.4 | 60 | 60 | 15.4 | PASS | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 75.7 | 60 | 60 | 15.7 | PASS | opamp_a ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 74.3 | 60 | 60 | 14.3 | PASS | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 74.7 | 60 | 60 | 14.7 | PASS | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 75.1 | 60 | 60 | 15.1 | PASS | opamp_a fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | 73.3 | 60 | 60 | 13.3 | PASS | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | 73.6 | 60 | 60 | 13.6 | PASS | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | 73.8 | 60 | 60 | 13.8 | PASS | opamp_a fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | 74.4 | 60 | 60 | 14.4 | PASS | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | 74.8 | 60 | 60 | 14.8 | PASS | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | 75.1 | 60 | 60 | 15.1 | PASS | opamp_a fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | 70.5 | 60 | 60 | 10.5 | PASS | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | 70.5 | 60 | 60 | 10.5 | PASS | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | 70.5 | 60 | 60 | 10.5 | PASS | opamp_a sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | 73.5 | 60 | 60 | 13.5 | PASS | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | 73.7 | 60 | 60 | 13.7 | PASS | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | 73.8 | 60 | 60 | 13.8 | PASS | opamp_a sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 75.4 | 60 | 60 | 15.4 | PASS | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | 75.6 | 60 | 60 | 15.6 | PASS | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | 76.0 | 60 | 60 | 16.0 | PASS | opamp_a sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 70.1 | 60 | 60 | 10.1 | PASS | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | 70.2 | 60 | 60 | 10.2 | PASS | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | 70.2 | 60 | 60 | 10.2 | PASS | opamp_a ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | 72.8 | 60 | 60 | 12.8 | PASS | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | 72.9 | 60 | 60 | 12.9 | PASS | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | 73.1 | 60 | 60 | 13.1 | PASS | opamp_a ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | 74.5 | 60 | 60 | 14.5 | PASS | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | 74.8 | 60 | 60 | 14.8 | PASS | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | 75.1 | 60 | 60 | 15.1 | PASS | opamp_a ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | 70.9 | 60 | 60 | 10.9 | PASS | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | 71.0 | 60 | 60 | 11.0 | PASS | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_a tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | 73.1 | 60 | 60 | 13.1 | PASS | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 73.3 | 60 | 60 | 13.3 | PASS | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | 73.5 | 60 | 60 | 13.5 | PASS | opamp_a tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | 74.7 | 60 | 60 | 14.7 | PASS | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | 75.1 | 60 | 60 | 15.1 | PASS | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | 75.3 | 60 | 60 | 15.3 | PASS | opamp_a tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.02 | 1.0 | 1.0 | 0.0237 | PASS | opamp_a ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.181 | PASS | opamp_a ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.341 | PASS | opamp_a ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.126 | PASS | opamp_a ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.29 | PASS | opamp_a ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.46 | 1.0 | 1.0 | 0.455 | PASS | opamp_a ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.197 | PASS | opamp_a ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.363 | PASS | opamp_a ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.53 | PASS | opamp_a ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 0.989 | 1.0 | 1.0 | -0.0106 | FAIL | opamp_a fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.14 | 1.0 | 1.0 | 0.142 | PASS | opamp_a fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.3 | 1.0 | 1.0 | 0.296 | PASS | opamp_a fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.103 | PASS | opamp_a fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.27 | 1.0 | 1.0 | 0.265 | PASS | opamp_a fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.43 | 1.0 | 1.0 | 0.429 | PASS | opamp_a fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.177 | PASS | opamp_a fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.343 | PASS | opamp_a fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.51 | 1.0 | 1.0 | 0.509 | PASS | opamp_a fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.05 | 1.0 | 1.0 | 0.0541 | PASS | opamp_a sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.21 | 1.0 | 1.0 | 0.215 | PASS | opamp_a sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.377 | PASS | opamp_a sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.15 | 1.0 | 1.0 | 0.149 | PASS | opamp_a sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.313 | PASS | opamp_a sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.48 | 1.0 | 1.0 | 0.479 | PASS | opamp_a sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.218 | PASS | opamp_a sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.38 | 1.0 | 1.0 | 0.384 | PASS | opamp_a sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.55 | 1.0 | 1.0 | 0.551 | PASS | opamp_a sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.035 | PASS | opamp_a ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.194 | PASS | opamp_a ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.355 | PASS | opamp_a ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.133 | PASS | opamp_a ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.3 | 1.0 | 1.0 | 0.296 | PASS | opamp_a ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.46 | 1.0 | 1.0 | 0.461 | PASS | opamp_a ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.204 | PASS | opamp_a ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.37 | 1.0 | 1.0 | 0.37 | PASS | opamp_a ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.54 | 1.0 | 1.0 | 0.536 | PASS | opamp_a ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.03 | 1.0 | 1.0 | 0.0303 | PASS | opamp_a tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.189 | PASS | opamp_a tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.349 | PASS | opamp_a tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.13 | 1.0 | 1.0 | 0.129 | PASS | opamp_a tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.29 | 1.0 | 1.0 | 0.293 | PASS | opamp_a tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.46 | 1.0 | 1.0 | 0.458 | PASS | opamp_a tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.2 | PASS | opamp_a tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.37 | 1.0 | 1.0 | 0.366 | PASS | opamp_a tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.532 | PASS | opamp_a tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 88.4 | 50 | 50 | 38.4 | PASS | opamp_a ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 90.4 | 50 | 50 | 40.4 | PASS | opamp_a ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 91.7 | 50 | 50 | 41.7 | PASS | opamp_a ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 87.7 | 50 | 50 | 37.7 | PASS | opamp_a ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 96.0 | 50 | 50 | 46.0 | PASS | opamp_a ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 103.5 | 50 | 50 | 53.5 | PASS | opamp_a ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 67.6 | 50 | 50 | 17.6 | PASS | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 76.0 | 50 | 50 | 26.0 | PASS | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 84.0 | 50 | 50 | 34.0 | PASS | opamp_a ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 56.8 | 50 | 50 | 6.85 | PASS | opamp_a fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 58.2 | 50 | 50 | 8.22 | PASS | opamp_a fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 59.5 | 50 | 50 | 9.52 | PASS | opamp_a fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 86.8 | 50 | 50 | 36.8 | PASS | opamp_a fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 92.4 | 50 | 50 | 42.4 | PASS | opamp_a fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 97.6 | 50 | 50 | 47.6 | PASS | opamp_a fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 72.8 | 50 | 50 | 22.8 | PASS | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 80.9 | 50 | 50 | 30.9 | PASS | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 88.8 | 50 | 50 | 38.8 | PASS | opamp_a fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 96.7 | 50 | 50 | 46.7 | PASS | opamp_a sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 105.5 | 50 | 50 | 55.5 | PASS | opamp_a sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 113.4 | 50 | 50 | 63.4 | PASS | opamp_a sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 69.7 | 50 | 50 | 19.7 | PASS | opamp_a sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 80.9 | 50 | 50 | 30.9 | PASS | opamp_a sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 89.5 | 50 | 50 | 39.5 | PASS | opamp_a sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 40.2 | 50 | 50 | -9.83 | FAIL | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 61.0 | 50 | 50 | 11.0 | PASS | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 69.7 | 50 | 50 | 19.7 | PASS | opamp_a sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 101.0 | 50 | 50 | 51.0 | PASS | opamp_a ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 107.4 | 50 | 50 | 57.4 | PASS | opamp_a ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 113.4 | 50 | 50 | 63.4 | PASS | opamp_a ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 76.0 | 50 | 50 | 26.0 | PASS | opamp_a ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 85.6 | 50 | 50 | 35.6 | PASS | opamp_a ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 94.1 | 50 | 50 | 44.1 | PASS | opamp_a ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 52.0 | 50 | 50 | 2.05 | PASS | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 65.6 | 50 | 50 | 15.6 | PASS | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 73.9 | 50 | 50 | 23.9 | PASS | opamp_a ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 99.5 | 50 | 50 | 49.5 | PASS | opamp_a tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 104.8 | 50 | 50 | 54.8 | PASS | opamp_a tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 109.7 | 50 | 50 | 59.7 | PASS | opamp_a tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 82.0 | 50 | 50 | 32.0 | PASS | opamp_a tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 90.7 | 50 | 50 | 40.7 | PASS | opamp_a tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 98.9 | 50 | 50 | 48.9 | PASS | opamp_a tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 61.3 | 50 | 50 | 11.3 | PASS | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 70.8 | 50 | 50 | 20.8 | PASS | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 78.9 | 50 | 50 | 28.9 | PASS | opamp_a tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | 16.6 | 20 | 20 | 3.4 | PASS | opamp_a ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | 16.4 | 20 | 20 | 3.62 | PASS | opamp_a ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | 16.2 | 20 | 20 | 3.83 | PASS | opamp_a ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | 13.0 | 20 | 20 | 6.99 | PASS | opamp_a ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | 12.6 | 20 | 20 | 7.38 | PASS | opamp_a ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | 12.3 | 20 | 20 | 7.72 | PASS | opamp_a ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 14.6 | 20 | 20 | 5.38 | PASS | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | 13.5 | 20 | 20 | 6.48 | PASS | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 13.0 | 20 | 20 | 7.01 | PASS | opamp_a ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | 26.5 | 20 | 20 | -6.46 | FAIL | opamp_a fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | 26.0 | 20 | 20 | -5.95 | FAIL | opamp_a fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | 25.5 | 20 | 20 | -5.49 | FAIL | opamp_a fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | 14.7 | 20 | 20 | 5.29 | PASS | opamp_a fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | 14.4 | 20 | 20 | 5.61 | PASS | opamp_a fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | 14.1 | 20 | 20 | 5.89 | PASS | opamp_a fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | 13.7 | 20 | 20 | 6.28 | PASS | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | 13.0 | 20 | 20 | 6.98 | PASS | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | 12.7 | 20 | 20 | 7.33 | PASS | opamp_a fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | 12.3 | 20 | 20 | 7.69 | PASS | opamp_a sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | 12.1 | 20 | 20 | 7.94 | PASS | opamp_a sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | 11.8 | 20 | 20 | 8.24 | PASS | opamp_a sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | 16.1 | 20 | 20 | 3.93 | PASS | opamp_a sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | 13.1 | 20 | 20 | 6.94 | PASS | opamp_a sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | 12.5 | 20 | 20 | 7.47 | PASS | opamp_a sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | 39.1 | 20 | 20 | -19.1 | FAIL | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | 15.5 | 20 | 20 | 4.49 | PASS | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | 13.9 | 20 | 20 | 6.11 | PASS | opamp_a sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 12.5 | 20 | 20 | 7.48 | PASS | opamp_a ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | 12.3 | 20 | 20 | 7.71 | PASS | opamp_a ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | 12.0 | 20 | 20 | 7.96 | PASS | opamp_a ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | 14.0 | 20 | 20 | 6 | PASS | opamp_a ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | 12.4 | 20 | 20 | 7.61 | PASS | opamp_a ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | 12.1 | 20 | 20 | 7.91 | PASS | opamp_a ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | 23.4 | 20 | 20 | -3.42 | FAIL | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | 14.4 | 20 | 20 | 5.59 | PASS | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | 13.3 | 20 | 20 | 6.66 | PASS | opamp_a ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | 13.6 | 20 | 20 | 6.38 | PASS | opamp_a tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | 13.4 | 20 | 20 | 6.58 | PASS | opamp_a tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | 13.3 | 20 | 20 | 6.74 | PASS | opamp_a tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | 12.9 | 20 | 20 | 7.05 | PASS | opamp_a tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | 12.3 | 20 | 20 | 7.69 | PASS | opamp_a tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | 12.2 | 20 | 20 | 7.83 | PASS | opamp_a tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | 16.3 | 20 | 20 | 3.71 | PASS | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | 13.8 | 20 | 20 | 6.19 | PASS | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | 13.1 | 20 | 20 | 6.88 | PASS | opamp_a tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 2.1 | 2 | 2 | -0.101 | FAIL | opamp_a tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 513.2 | 600 | 600 | 86.8 | PASS | opamp_a ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 542.6 | 600 | 600 | 57.4 | PASS | opamp_a ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 571.7 | 600 | 600 | 28.3 | PASS | opamp_a ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 409.8 | 600 | 600 | 190.2 | PASS | opamp_a ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 440.2 | 600 | 600 | 159.8 | PASS | opamp_a ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 470.3 | 600 | 600 | 129.7 | PASS | opamp_a ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 339.7 | 600 | 600 | 260.3 | PASS | opamp_a ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 370.6 | 600 | 600 | 229.4 | PASS | opamp_a ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 401.1 | 600 | 600 | 198.9 | PASS | opamp_a ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 545.0 | 600 | 600 | 55.0 | PASS | opamp_a fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 574.1 | 600 | 600 | 25.9 | PASS | opamp_a fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 602.7 | 600 | 600 | -2.72 | FAIL | opamp_a fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 421.1 | 600 | 600 | 178.9 | PASS | opamp_a fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 450.5 | 600 | 600 | 149.5 | PASS | opamp_a fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 479.7 | 600 | 600 | 120.3 | PASS | opamp_a fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 348.3 | 600 | 600 | 251.7 | PASS | opamp_a fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 377.8 | 600 | 600 | 222.2 | PASS | opamp_a fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 407.0 | 600 | 600 | 193.0 | PASS | opamp_a fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 464.9 | 600 | 600 | 135.1 | PASS | opamp_a sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 495.9 | 600 | 600 | 104.1 | PASS | opamp_a sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 526.2 | 600 | 600 | 73.8 | PASS | opamp_a sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 375.0 | 600 | 600 | 225.0 | PASS | opamp_a sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 408.4 | 600 | 600 | 191.6 | PASS | opamp_a sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 440.5 | 600 | 600 | 159.5 | PASS | opamp_a sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 302.5 | 600 | 600 | 297.5 | PASS | opamp_a sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 337.9 | 600 | 600 | 262.1 | PASS | opamp_a sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 370.7 | 600 | 600 | 229.3 | PASS | opamp_a sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 477.4 | 600 | 600 | 122.6 | PASS | opamp_a ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 507.8 | 600 | 600 | 92.2 | PASS | opamp_a ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 537.5 | 600 | 600 | 62.5 | PASS | opamp_a ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 385.5 | 600 | 600 | 214.5 | PASS | opamp_a ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 417.6 | 600 | 600 | 182.4 | PASS | opamp_a ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 448.9 | 600 | 600 | 151.1 | PASS | opamp_a ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 313.0 | 600 | 600 | 287.0 | PASS | opamp_a ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 346.4 | 600 | 600 | 253.6 | PASS | opamp_a ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 378.3 | 600 | 600 | 221.7 | PASS | opamp_a ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 491.6 | 600 | 600 | 108.4 | PASS | opamp_a tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 521.3 | 600 | 600 | 78.7 | PASS | opamp_a tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 550.5 | 600 | 600 | 49.5 | PASS | opamp_a tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 397.5 | 600 | 600 | 202.5 | PASS | opamp_a tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 428.6 | 600 | 600 | 171.4 | PASS | opamp_a tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 459.3 | 600 | 600 | 140.7 | PASS | opamp_a tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 326.9 | 600 | 600 | 273.1 | PASS | opamp_a tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 358.7 | 600 | 600 | 241.3 | PASS | opamp_a tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 390.0 | 600 | 600 | 210.0 | PASS | opamp_a tt_m40C_1p98V op |
| ff_125C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ff_125C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ff_125C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ff_27C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ff_27C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ff_27C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ff_m40C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ff_m40C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ff_m40C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| fs_125C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| fs_125C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| fs_125C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| fs_27C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| fs_27C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| fs_27C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| fs_m40C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| fs_m40C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| fs_m40C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| sf_125C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| sf_125C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| sf_125C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| sf_27C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| sf_27C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| sf_27C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| sf_m40C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| sf_m40C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| sf_m40C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ss_125C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ss_125C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ss_27C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ss_27C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ss_27C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ss_m40C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ss_m40C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| ss_m40C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| tt_125C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| tt_125C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| tt_125C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| tt_27C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| tt_27C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| tt_m40C_1p62V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| tt_m40C_1p80V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |
| tt_m40C_1p98V | area (mm2) | 0.0167 | 0.015 | 0.015 | -0.0017 | FAIL | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_125C_1p62V | gain_margin | 10.5 | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.278 | opamp_a ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.3 | opamp_a ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 116.1 | opamp_a ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 88.4 | opamp_a ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | 11.4 | opamp_a ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 16.6 | opamp_a ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.711 | opamp_a ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 478.3 | opamp_a ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 34.9 | opamp_a ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 67.5 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 50.9 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 47.4 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 65.8 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 39.4 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 47.4 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 396.8 | opamp_a ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 29.3 | opamp_a ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 21.3 | opamp_a ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 117.2 | opamp_a ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.524 | opamp_a ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.14 | opamp_a ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 0 | opamp_a ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 17.9 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 4.82e-14 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 81.0 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 10.1 | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.292 | opamp_a ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.47 | opamp_a ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 124.0 | opamp_a ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 90.4 | opamp_a ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | 10.8 | opamp_a ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 16.4 | opamp_a ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.78 | opamp_a ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 505.9 | opamp_a ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 36.8 | opamp_a ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 69.0 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 49.7 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 46.7 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 66.9 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 39.6 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 46.7 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 396.8 | opamp_a ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 29.0 | opamp_a ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 20.9 | opamp_a ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 115.7 | opamp_a ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.528 | opamp_a ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.31 | opamp_a ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 0 | opamp_a ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 18.9 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 5.82e-14 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 81.3 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 9.71 | opamp_a ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.306 | opamp_a ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.65 | opamp_a ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 131.8 | opamp_a ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 91.7 | opamp_a ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | 11.5 | opamp_a ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 16.2 | opamp_a ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.843 | opamp_a ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 533.0 | opamp_a ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 38.6 | opamp_a ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 69.3 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 48.7 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 46.0 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 67.3 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 39.8 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 46.0 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 396.7 | opamp_a ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 28.8 | opamp_a ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 20.6 | opamp_a ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 114.3 | opamp_a ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.531 | opamp_a ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.49 | opamp_a ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 0 | opamp_a ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 19.9 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 7.19e-14 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 81.9 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_a ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 11.7 | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.219 | opamp_a ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.35 | opamp_a ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 87.7 | opamp_a ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 89.8 | opamp_a ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | 12.4 | opamp_a ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 13.0 | opamp_a ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -0.0806 | opamp_a ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 381.2 | opamp_a ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 28.6 | opamp_a ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 72.0 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 72.8 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 64.4 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 68.1 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 39.6 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 64.3 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 389.6 | opamp_a ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 27.1 | opamp_a ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 18.6 | opamp_a ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 105.4 | opamp_a ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.35 | opamp_a ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 1.05 | opamp_a ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_a ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 14.4 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.92e-19 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 84.8 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 11.1 | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.228 | opamp_a ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.52 | opamp_a ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 96.0 | opamp_a ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 96.8 | opamp_a ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | 12.3 | opamp_a ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 12.6 | opamp_a ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -0.117 | opamp_a ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 409.6 | opamp_a ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 30.6 | opamp_a ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 75.2 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 75.0 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 64.9 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 69.5 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 40.1 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 64.8 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 389.2 | opamp_a ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 26.8 | opamp_a ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 18.2 | opamp_a ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 103.7 | opamp_a ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.354 | opamp_a ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.22 | opamp_a ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_a ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 15.4 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 6.28e-19 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 85.1 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 10.5 | opamp_a ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.237 | opamp_a ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.69 | opamp_a ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 104.2 | opamp_a ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 103.5 | opamp_a ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | 12.2 | opamp_a ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 12.3 | opamp_a ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -0.146 | opamp_a ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 437.7 | opamp_a ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 32.5 | opamp_a ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 76.3 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 77.6 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 64.6 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 70.3 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 40.5 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 64.6 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 388.8 | opamp_a ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 26.6 | opamp_a ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 17.9 | opamp_a ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 102.1 | opamp_a ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.357 | opamp_a ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.4 | opamp_a ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_a ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 16.4 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.13e-18 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 85.5 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_a ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 13.1 | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.182 | opamp_a ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.38 | opamp_a ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 67.6 | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 76.2 | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 14.6 | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 13.3 | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | 0.181 | opamp_a ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 315.5 | opamp_a ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 24.2 | opamp_a ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 71.1 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 68.3 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 67.9 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 67.7 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 39.5 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 67.8 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 374.6 | opamp_a ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 25.0 | opamp_a ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 16.3 | opamp_a ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 94.6 | opamp_a ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.246 | opamp_a ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.975 | opamp_a ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_a ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 11.9 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 7.02e-25 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 87.4 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 12.2 | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.19 | opamp_a ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.55 | opamp_a ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 76.0 | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 83.9 | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | 13.5 | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 12.7 | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | 0.144 | opamp_a ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 344.3 | opamp_a ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 26.3 | opamp_a ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 75.9 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 68.8 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 70.8 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 69.8 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 40.2 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 70.6 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 373.8 | opamp_a ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 24.7 | opamp_a ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 15.9 | opamp_a ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 92.8 | opamp_a ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.248 | opamp_a ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.15 | opamp_a ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_a ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 13.0 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 1.04e-21 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 87.6 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 11.4 | opamp_a ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.197 | opamp_a ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.73 | opamp_a ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 84.0 | opamp_a ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 91.5 | opamp_a ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 13.0 | opamp_a ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 12.2 | opamp_a ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | 0.118 | opamp_a ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 372.8 | opamp_a ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 28.2 | opamp_a ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 77.7 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 69.1 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 71.6 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 70.9 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 40.7 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 71.4 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 373.1 | opamp_a ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 24.4 | opamp_a ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 15.5 | opamp_a ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 91.3 | opamp_a ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.25 | opamp_a ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.33 | opamp_a ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_a ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 14.0 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 3.38e-09 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 2.02 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 87.8 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_a ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 10.8 | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.303 | opamp_a fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.29 | opamp_a fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 126.4 | opamp_a fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 56.8 | opamp_a fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | 12.0 | opamp_a fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 26.5 | opamp_a fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -1.58 | opamp_a fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 508.6 | opamp_a fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 36.4 | opamp_a fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 60.3 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 37.6 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 35.9 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 60.0 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 35.4 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 35.8 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 423.8 | opamp_a fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 30.9 | opamp_a fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 22.2 | opamp_a fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 122.9 | opamp_a fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.636 | opamp_a fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.17 | opamp_a fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_a fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 18.9 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 2.62e-15 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 80.3 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 10.5 | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.322 | opamp_a fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.46 | opamp_a fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 133.9 | opamp_a fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 58.2 | opamp_a fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | 11.3 | opamp_a fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 26.0 | opamp_a fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -1.75 | opamp_a fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 535.8 | opamp_a fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 38.3 | opamp_a fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 61.4 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 36.7 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 35.1 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 61.1 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 34.9 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 35.1 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 424.4 | opamp_a fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 30.7 | opamp_a fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 21.9 | opamp_a fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 121.6 | opamp_a fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.64 | opamp_a fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.34 | opamp_a fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 0 | opamp_a fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 19.9 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 3.27e-15 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 80.3 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 10.2 | opamp_a fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.341 | opamp_a fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.64 | opamp_a fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 141.2 | opamp_a fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 59.5 | opamp_a fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | 13.4 | opamp_a fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 25.5 | opamp_a fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -1.9 | opamp_a fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 562.6 | opamp_a fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 40.1 | opamp_a fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 61.6 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 35.9 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 34.5 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 61.3 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 34.4 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 34.5 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 424.9 | opamp_a fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 30.5 | opamp_a fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 21.6 | opamp_a fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 120.4 | opamp_a fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.644 | opamp_a fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.52 | opamp_a fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 0 | opamp_a fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 20.9 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 4.24e-15 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 80.8 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_a fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | 11.4 | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.232 | opamp_a fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.34 | opamp_a fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 94.4 | opamp_a fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 86.8 | opamp_a fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | 11.0 | opamp_a fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 14.7 | opamp_a fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | -0.0688 | opamp_a fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 392.0 | opamp_a fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 29.1 | opamp_a fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 71.4 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 75.4 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 62.2 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 67.9 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 39.5 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 62.2 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 404.1 | opamp_a fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 27.9 | opamp_a fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 19.0 | opamp_a fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 108.2 | opamp_a fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.459 | opamp_a fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.09 | opamp_a fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 0 | opamp_a fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 14.6 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.24e-20 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 84.3 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | 10.8 | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.243 | opamp_a fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.51 | opamp_a fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 102.5 | opamp_a fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 92.4 | opamp_a fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | 10.2 | opamp_a fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 14.4 | opamp_a fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | -0.11 | opamp_a fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 419.5 | opamp_a fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 31.0 | opamp_a fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 73.8 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 90.2 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 61.5 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 69.2 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 39.9 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 61.4 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 404.1 | opamp_a fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 27.7 | opamp_a fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 18.7 | opamp_a fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 106.6 | opamp_a fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.463 | opamp_a fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.26 | opamp_a fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 0 | opamp_a fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 15.6 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 2.62e-20 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 84.5 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | 10.3 | opamp_a fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.254 | opamp_a fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.68 | opamp_a fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 110.4 | opamp_a fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 97.6 | opamp_a fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | 11.6 | opamp_a fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 14.1 | opamp_a fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | -0.145 | opamp_a fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 446.8 | opamp_a fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 32.9 | opamp_a fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 74.5 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 80.5 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 60.4 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 69.9 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 40.3 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 60.4 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 404.1 | opamp_a fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 27.5 | opamp_a fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 18.3 | opamp_a fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 105.2 | opamp_a fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.466 | opamp_a fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.44 | opamp_a fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 0 | opamp_a fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 16.6 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 1.07e-19 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 84.9 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_a fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | 12.5 | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.191 | opamp_a fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.37 | opamp_a fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 72.8 | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 78.4 | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | 13.7 | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 13.4 | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | 0.218 | opamp_a fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 323.8 | opamp_a fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 24.5 | opamp_a fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 72.8 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 65.2 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 74.7 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 68.5 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 39.5 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 74.2 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 387.2 | opamp_a fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 25.7 | opamp_a fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 16.6 | opamp_a fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 96.9 | opamp_a fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.353 | opamp_a fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 1.02 | opamp_a fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_a fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 12.1 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 1.04e-23 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 86.9 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | 11.7 | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.199 | opamp_a fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.54 | opamp_a fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 80.9 | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 85.5 | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | 13.0 | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 12.9 | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | 0.186 | opamp_a fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 351.5 | opamp_a fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 26.4 | opamp_a fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 76.7 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 65.7 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 78.2 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 70.2 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 40.1 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 77.6 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 387.0 | opamp_a fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 25.4 | opamp_a fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 16.2 | opamp_a fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 95.3 | opamp_a fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.356 | opamp_a fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.2 | opamp_a fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_a fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 13.1 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 4.17e-10 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.5 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 87.0 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | 11.1 | opamp_a fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.207 | opamp_a fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.72 | opamp_a fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 88.8 | opamp_a fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 92.5 | opamp_a fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | 12.7 | opamp_a fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 12.4 | opamp_a fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | 0.162 | opamp_a fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 378.9 | opamp_a fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 28.1 | opamp_a fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 78.1 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 66.1 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 78.6 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 71.1 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 40.6 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 78.1 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 386.9 | opamp_a fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 25.2 | opamp_a fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 15.9 | opamp_a fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 94.0 | opamp_a fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.358 | opamp_a fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.37 | opamp_a fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_a fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 14.1 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 1.97e-05 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.67 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 87.2 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_a fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | 11.5 | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.26 | opamp_a sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.31 | opamp_a sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 96.7 | opamp_a sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 99.8 | opamp_a sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | 11.3 | opamp_a sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 12.3 | opamp_a sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.241 | opamp_a sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 432.5 | opamp_a sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 32.3 | opamp_a sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 67.9 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 78.9 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 61.5 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 66.0 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 39.8 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 61.4 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 362.8 | opamp_a sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 27.5 | opamp_a sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 20.5 | opamp_a sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 111.7 | opamp_a sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.268 | opamp_a sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.957 | opamp_a sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_a sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 16.4 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 7.79e-14 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 83.1 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | 10.9 | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.272 | opamp_a sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.49 | opamp_a sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 105.5 | opamp_a sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 106.8 | opamp_a sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | 10.3 | opamp_a sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 12.1 | opamp_a sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | -0.292 | opamp_a sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 461.8 | opamp_a sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 34.1 | opamp_a sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 73.5 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 83.0 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 63.3 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 68.6 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 40.3 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 63.2 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 361.7 | opamp_a sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 27.1 | opamp_a sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 20.0 | opamp_a sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 109.5 | opamp_a sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.272 | opamp_a sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.13 | opamp_a sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_a sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 17.4 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 8.15e-14 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 83.4 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | 10.4 | opamp_a sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.282 | opamp_a sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.66 | opamp_a sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 113.7 | opamp_a sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 113.4 | opamp_a sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | 9.64 | opamp_a sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 11.8 | opamp_a sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | -0.325 | opamp_a sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 490.3 | opamp_a sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 36.0 | opamp_a sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 75.5 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 88.3 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 63.5 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 69.6 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 40.7 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 63.4 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 360.8 | opamp_a sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 26.8 | opamp_a sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 19.6 | opamp_a sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 107.7 | opamp_a sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.276 | opamp_a sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.31 | opamp_a sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_a sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 18.5 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 8.5e-14 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 83.9 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_a sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | 13.4 | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.211 | opamp_a sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.36 | opamp_a sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 69.7 | opamp_a sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 81.0 | opamp_a sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 16.1 | opamp_a sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | 12.7 | opamp_a sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | 0.0872 | opamp_a sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 348.4 | opamp_a sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 26.7 | opamp_a sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 62.8 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 71.1 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 60.5 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 62.3 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 39.2 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 60.4 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 362.6 | opamp_a sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 25.8 | opamp_a sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 18.3 | opamp_a sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 102.0 | opamp_a sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.112 | opamp_a sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.857 | opamp_a sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_a sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 13.4 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 5.24e-19 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 86.7 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | 12.5 | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.22 | opamp_a sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.53 | opamp_a sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 80.9 | opamp_a sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 89.7 | opamp_a sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | 13.1 | opamp_a sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | 12.3 | opamp_a sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | 0.0143 | opamp_a sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 379.8 | opamp_a sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 28.6 | opamp_a sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 72.3 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 71.5 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 66.8 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 68.1 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 40.0 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 66.7 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 360.7 | opamp_a sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 25.3 | opamp_a sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 17.6 | opamp_a sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 99.0 | opamp_a sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.114 | opamp_a sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 1.03 | opamp_a sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_a sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 14.5 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.8e-19 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 86.9 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | 11.8 | opamp_a sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.228 | opamp_a sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.71 | opamp_a sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 89.5 | opamp_a sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 97.5 | opamp_a sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | 12.5 | opamp_a sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | 11.9 | opamp_a sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.0206 | opamp_a sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 409.9 | opamp_a sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 30.5 | opamp_a sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 75.7 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 71.8 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 68.4 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 69.6 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 40.6 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 64.1 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 359.2 | opamp_a sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 25.0 | opamp_a sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 17.1 | opamp_a sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 96.9 | opamp_a sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.117 | opamp_a sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.21 | opamp_a sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_a sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 15.6 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.3e-19 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 87.2 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_a sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 15.9 | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.175 | opamp_a sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.39 | opamp_a sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 40.2 | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 63.6 | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 39.1 | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | 13.5 | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | 0.383 | opamp_a sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 280.4 | opamp_a sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 22.1 | opamp_a sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 55.6 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 70.4 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 54.7 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 55.6 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 38.4 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 54.5 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 354.2 | opamp_a sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 24.3 | opamp_a sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 16.4 | opamp_a sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 93.8 | opamp_a sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | 0.0346 | opamp_a sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.783 | opamp_a sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | 0 | opamp_a sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 10.9 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 4.2e-25 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 89.2 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | 14.2 | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.183 | opamp_a sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.57 | opamp_a sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 61.0 | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 73.5 | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 15.5 | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | 13.0 | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | 0.251 | opamp_a sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 313.7 | opamp_a sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 24.1 | opamp_a sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 69.7 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 70.7 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 66.0 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 66.8 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 39.7 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 65.9 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 349.7 | opamp_a sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 23.5 | opamp_a sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 15.5 | opamp_a sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 89.5 | opamp_a sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | 0.0359 | opamp_a sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.959 | opamp_a sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | 1 | opamp_a sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 12.0 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 5.53e-25 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 89.2 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | 13.2 | opamp_a sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.19 | opamp_a sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.74 | opamp_a sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 69.7 | opamp_a sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 81.9 | opamp_a sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | 13.9 | opamp_a sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | 12.4 | opamp_a sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | 0.209 | opamp_a sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 344.6 | opamp_a sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 26.1 | opamp_a sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 74.7 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 71.0 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 69.0 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 69.2 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 40.5 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 68.9 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 347.2 | opamp_a sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 23.1 | opamp_a sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 15.0 | opamp_a sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 87.2 | opamp_a sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | 0.039 | opamp_a sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.14 | opamp_a sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | 1 | opamp_a sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 13.2 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 6.74e-25 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 89.4 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_a sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 11.2 | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.27 | opamp_a ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.3 | opamp_a ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 102.0 | opamp_a ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 101.0 | opamp_a ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 10.7 | opamp_a ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 12.5 | opamp_a ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | -0.265 | opamp_a ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 444.5 | opamp_a ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 32.9 | opamp_a ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 68.7 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 78.1 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 59.4 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 66.5 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 39.8 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 59.4 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 369.9 | opamp_a ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 27.9 | opamp_a ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 20.7 | opamp_a ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 112.8 | opamp_a ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.373 | opamp_a ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.996 | opamp_a ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_a ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 16.7 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.71e-15 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 82.7 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | 10.7 | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.283 | opamp_a ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.48 | opamp_a ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 110.4 | opamp_a ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 107.4 | opamp_a ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 9.88 | opamp_a ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 12.3 | opamp_a ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | -0.316 | opamp_a ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 473.1 | opamp_a ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 34.7 | opamp_a ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 73.0 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 73.1 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 59.8 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 68.6 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 40.2 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 59.8 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 369.1 | opamp_a ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 27.5 | opamp_a ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 20.2 | opamp_a ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 110.8 | opamp_a ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.377 | opamp_a ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.17 | opamp_a ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_a ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 17.7 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 5.06e-15 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 82.9 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | 10.3 | opamp_a ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.294 | opamp_a ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.65 | opamp_a ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 118.4 | opamp_a ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 113.4 | opamp_a ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | 9.29 | opamp_a ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 12.0 | opamp_a ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | -0.353 | opamp_a ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 501.0 | opamp_a ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 36.5 | opamp_a ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 74.5 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 70.4 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 59.5 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 69.4 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 40.6 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 59.5 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 368.4 | opamp_a ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 27.2 | opamp_a ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 19.8 | opamp_a ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 109.1 | opamp_a ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.381 | opamp_a ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.35 | opamp_a ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_a ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 18.7 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.46e-15 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 83.4 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_a ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | 12.9 | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.218 | opamp_a ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.35 | opamp_a ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 76.0 | opamp_a ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 84.3 | opamp_a ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 14.0 | opamp_a ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | 12.5 | opamp_a ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | 0.0842 | opamp_a ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 358.4 | opamp_a ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 27.1 | opamp_a ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 66.0 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 70.8 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 63.3 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 64.9 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 39.4 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | -4.29 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 368.3 | opamp_a ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 26.1 | opamp_a ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 18.3 | opamp_a ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 102.4 | opamp_a ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.209 | opamp_a ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.899 | opamp_a ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 0 | opamp_a ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 13.6 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.46e-20 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 86.2 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | 12.1 | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.228 | opamp_a ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.52 | opamp_a ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 85.6 | opamp_a ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 92.6 | opamp_a ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | 12.4 | opamp_a ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | 12.2 | opamp_a ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | 0.0284 | opamp_a ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 388.6 | opamp_a ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 29.0 | opamp_a ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 73.6 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 71.5 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 67.9 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 68.7 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 40.1 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 48.3 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 366.9 | opamp_a ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 25.6 | opamp_a ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 17.7 | opamp_a ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 99.9 | opamp_a ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.211 | opamp_a ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.08 | opamp_a ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_a ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 14.6 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.76e-20 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 86.4 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | 11.5 | opamp_a ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.236 | opamp_a ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.7 | opamp_a ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 94.1 | opamp_a ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 100.1 | opamp_a ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | 12.1 | opamp_a ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | 11.8 | opamp_a ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | -0.00289 | opamp_a ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 418.0 | opamp_a ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 30.8 | opamp_a ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 76.4 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 72.0 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 69.0 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 69.9 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 40.6 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 69.1 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 365.8 | opamp_a ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 25.3 | opamp_a ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 17.3 | opamp_a ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 98.0 | opamp_a ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.214 | opamp_a ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.25 | opamp_a ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_a ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 15.7 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.11e-20 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 86.7 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_a ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | 14.9 | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.181 | opamp_a ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.39 | opamp_a ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 52.0 | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 67.6 | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 23.4 | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | 13.1 | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | 0.343 | opamp_a ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 290.6 | opamp_a ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 22.5 | opamp_a ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 60.8 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 70.2 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 59.5 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 60.5 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 38.9 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 59.4 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 357.0 | opamp_a ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 24.3 | opamp_a ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 16.2 | opamp_a ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 93.0 | opamp_a ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.106 | opamp_a ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.827 | opamp_a ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_a ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 11.1 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 5.63e-27 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 88.8 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | 13.7 | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.189 | opamp_a ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.56 | opamp_a ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 65.6 | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 76.8 | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | 14.4 | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | 12.7 | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | 0.259 | opamp_a ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 322.0 | opamp_a ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 24.4 | opamp_a ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 72.0 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 70.5 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 68.2 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 68.0 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 39.9 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 68.0 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 354.1 | opamp_a ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 23.7 | opamp_a ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 15.5 | opamp_a ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 89.9 | opamp_a ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.108 | opamp_a ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 1 | opamp_a ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_a ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 12.2 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 1.08e-26 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 88.7 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | 12.8 | opamp_a ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.196 | opamp_a ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.73 | opamp_a ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 73.9 | opamp_a ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 84.9 | opamp_a ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | 13.3 | opamp_a ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | 12.2 | opamp_a ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | 0.224 | opamp_a ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 352.0 | opamp_a ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 26.4 | opamp_a ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 75.9 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 70.9 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 70.6 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 69.8 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 40.6 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 70.4 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 352.3 | opamp_a ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 23.3 | opamp_a ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 15.1 | opamp_a ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 87.9 | opamp_a ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.111 | opamp_a ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.18 | opamp_a ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_a ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 13.3 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.43e-26 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 89.0 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_a ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | 10.9 | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.272 | opamp_a tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.3 | opamp_a tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 107.9 | opamp_a tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 99.5 | opamp_a tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | 10.1 | opamp_a tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 13.6 | opamp_a tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.418 | opamp_a tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 457.9 | opamp_a tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 33.7 | opamp_a tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 69.2 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 62.0 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 54.7 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 66.8 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 39.8 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 54.7 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 381.5 | opamp_a tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 28.5 | opamp_a tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 20.9 | opamp_a tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 114.7 | opamp_a tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.448 | opamp_a tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.07 | opamp_a tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 1 | opamp_a tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 17.2 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.55e-14 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 81.9 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | 10.4 | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.286 | opamp_a tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.47 | opamp_a tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 116.0 | opamp_a tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 104.8 | opamp_a tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | 10.7 | opamp_a tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 13.4 | opamp_a tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.47 | opamp_a tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 485.8 | opamp_a tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 35.5 | opamp_a tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 71.9 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 60.2 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 54.3 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 68.3 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 40.1 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 54.2 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 381.1 | opamp_a tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 28.1 | opamp_a tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 20.5 | opamp_a tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 112.9 | opamp_a tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.452 | opamp_a tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.24 | opamp_a tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 0 | opamp_a tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 18.2 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.76e-14 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 82.2 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | 9.99 | opamp_a tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.298 | opamp_a tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.65 | opamp_a tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 123.8 | opamp_a tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 109.7 | opamp_a tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | 10.3 | opamp_a tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 13.3 | opamp_a tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.514 | opamp_a tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 513.2 | opamp_a tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 37.3 | opamp_a tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 72.7 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 58.9 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 53.7 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 68.9 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 40.5 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 53.6 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 380.6 | opamp_a tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 27.9 | opamp_a tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 20.2 | opamp_a tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 111.4 | opamp_a tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.456 | opamp_a tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.42 | opamp_a tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 0 | opamp_a tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 19.2 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.02e-14 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 82.7 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_a tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | 12.3 | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.219 | opamp_a tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.35 | opamp_a tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 82.0 | opamp_a tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 87.6 | opamp_a tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | 12.9 | opamp_a tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 12.7 | opamp_a tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | 0.00498 | opamp_a tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 369.7 | opamp_a tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 27.8 | opamp_a tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 69.9 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 70.9 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 65.3 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 67.1 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 39.6 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 47.8 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 377.6 | opamp_a tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 26.5 | opamp_a tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 18.4 | opamp_a tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 103.5 | opamp_a tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.279 | opamp_a tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.973 | opamp_a tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_a tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 13.9 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 7.58e-20 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 85.5 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 1 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | 11.6 | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.228 | opamp_a tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.52 | opamp_a tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 90.7 | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 95.2 | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 12.2 | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 12.3 | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | -0.0368 | opamp_a tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 398.9 | opamp_a tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 29.7 | opamp_a tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 74.9 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 71.9 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 67.4 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 69.2 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 40.1 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 42.4 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 376.7 | opamp_a tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 26.1 | opamp_a tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 17.9 | opamp_a tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 101.5 | opamp_a tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.282 | opamp_a tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.15 | opamp_a tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_a tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 15.0 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1.03e-19 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 85.8 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 1 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 66.0 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.0041 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 109.5 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | -1.1 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 75.4 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -2.02 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.79 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 2.54 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.462 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | 11.0 | opamp_a tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.237 | opamp_a tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.69 | opamp_a tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 98.9 | opamp_a tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 102.4 | opamp_a tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | 12.2 | opamp_a tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 11.9 | opamp_a tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | -0.0656 | opamp_a tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 427.6 | opamp_a tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 31.6 | opamp_a tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 76.7 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 72.8 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 67.7 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 70.2 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 40.6 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 67.6 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 375.9 | opamp_a tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 25.9 | opamp_a tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 17.5 | opamp_a tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 99.8 | opamp_a tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.284 | opamp_a tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.33 | opamp_a tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_a tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 16.1 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.42e-19 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 86.1 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 1 | opamp_a tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | 13.9 | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.182 | opamp_a tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.38 | opamp_a tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 61.3 | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 72.2 | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 16.3 | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | 13.2 | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | 0.253 | opamp_a tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 303.5 | opamp_a tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 23.3 | opamp_a tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 67.0 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 69.4 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 64.8 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 65.5 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 39.3 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 64.7 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 364.0 | opamp_a tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 24.5 | opamp_a tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 16.1 | opamp_a tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 93.2 | opamp_a tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.175 | opamp_a tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.902 | opamp_a tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 0 | opamp_a tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 11.5 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 5.75e-26 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 88.1 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | 12.9 | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.19 | opamp_a tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.56 | opamp_a tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 70.8 | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 80.7 | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | 13.8 | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | 12.7 | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | 0.202 | opamp_a tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 333.4 | opamp_a tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 25.3 | opamp_a tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 74.3 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 69.8 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 69.8 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 69.1 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 40.1 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 69.7 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 362.4 | opamp_a tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 24.1 | opamp_a tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 15.6 | opamp_a tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 91.0 | opamp_a tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.177 | opamp_a tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.08 | opamp_a tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_a tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 12.6 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 2.28e-25 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 88.3 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | 12.1 | opamp_a tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.197 | opamp_a tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.73 | opamp_a tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 78.9 | opamp_a tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 88.4 | opamp_a tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 13.1 | opamp_a tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | 12.1 | opamp_a tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | 0.173 | opamp_a tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 362.7 | opamp_a tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 27.3 | opamp_a tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 77.0 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 70.1 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 71.3 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 70.4 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 40.7 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 71.1 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 361.1 | opamp_a tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 23.8 | opamp_a tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 15.2 | opamp_a tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 89.2 | opamp_a tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.18 | opamp_a tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.26 | opamp_a tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_a tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 13.7 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.89e-22 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 88.4 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_a tt_m40C_1p98V startup |
