# opamp_b: Miller, tracking triode-NMOS nulling resistor (45 corners)

> provenance: git 377e2d33143d (dirty tree); spec 1ce2b293aee0431f; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 60.6 | fs_125C_1p62V | >= 60 | >= 60 | 0.578 | 0/45 |
| Unity-gain frequency of the loop gain | MHz | 113.9 | sf_m40C_1p62V | >= 100 | >= 100 | 13.9 | 0/45 |
| Phase margin, unity-gain buffer, 2 pF | deg | 66.6 | ss_125C_1p62V | >= 60 | >= 60 | 6.65 | 0/45 |
| Linear output range (open-loop gain above half its peak) | V | 1.06 | fs_125C_1p62V | >= 1.0 | >= 1.0 | 0.0613 | 0/45 |
| Slew rate, 10-90 %, slower edge | V/us | 57.4 | sf_m40C_1p62V | >= 50 | >= 50 | 7.45 | 0/45 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 19.3 | sf_m40C_1p62V | <= 20 | <= 20 | 0.72 | 0/45 |
| Input offset, mismatch sigma | mV | 1.59 | tt_27C_1p80V | <= 2 | <= 2 | 0.41 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 572.9 | fs_125C_1p98V | <= 600 | <= 600 | 27.1 | 0/45 |
| Area | mm2 | 0.0148 | ff_125C_1p62V | <= 0.015 | <= 0.015 | 0.0002 | 0/45 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.590 mV over 64 samples, 95 % interval 1.354 .. 1.926 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 62.7 | 60 | 60 | 2.66 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 63.0 | 60 | 60 | 3.02 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 63.3 | 60 | 60 | 3.31 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 64.0 | 60 | 60 | 3.96 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 64.2 | 60 | 60 | 4.18 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 64.4 | 60 | 60 | 4.37 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 64.2 | 60 | 60 | 4.22 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 64.5 | 60 | 60 | 4.46 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 64.7 | 60 | 60 | 4.66 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 60.6 | 60 | 60 | 0.578 | PASS | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 61.4 | 60 | 60 | 1.44 | PASS | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 62.1 | 60 | 60 | 2.11 | PASS | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 63.6 | 60 | 60 | 3.62 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 64.0 | 60 | 60 | 3.98 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 64.3 | 60 | 60 | 4.26 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 64.3 | 60 | 60 | 4.28 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 64.6 | 60 | 60 | 4.56 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 64.8 | 60 | 60 | 4.8 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 63.9 | 60 | 60 | 3.9 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 64.0 | 60 | 60 | 4.04 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 64.2 | 60 | 60 | 4.16 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 64.2 | 60 | 60 | 4.17 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 64.4 | 60 | 60 | 4.35 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 64.5 | 60 | 60 | 4.49 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 64.0 | 60 | 60 | 4 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 64.3 | 60 | 60 | 4.27 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 64.5 | 60 | 60 | 4.48 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 63.9 | 60 | 60 | 3.91 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 64.1 | 60 | 60 | 4.13 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 64.3 | 60 | 60 | 4.3 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 64.4 | 60 | 60 | 4.43 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 64.6 | 60 | 60 | 4.62 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 64.8 | 60 | 60 | 4.78 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 64.4 | 60 | 60 | 4.36 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 64.6 | 60 | 60 | 4.61 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 64.8 | 60 | 60 | 4.82 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 63.4 | 60 | 60 | 3.38 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 63.7 | 60 | 60 | 3.66 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 63.9 | 60 | 60 | 3.87 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 64.2 | 60 | 60 | 4.24 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 64.4 | 60 | 60 | 4.44 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 64.6 | 60 | 60 | 4.6 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 64.3 | 60 | 60 | 4.33 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 64.6 | 60 | 60 | 4.57 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 64.8 | 60 | 60 | 4.77 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 125.2 | 100 | 100 | 25.2 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 128.2 | 100 | 100 | 28.2 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 133.8 | 100 | 100 | 33.8 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 125.0 | 100 | 100 | 25.0 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 131.7 | 100 | 100 | 31.7 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 138.9 | 100 | 100 | 38.9 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 130.3 | 100 | 100 | 30.3 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 139.0 | 100 | 100 | 39.0 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 148.3 | 100 | 100 | 48.3 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 134.9 | 100 | 100 | 34.9 | PASS | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 133.9 | 100 | 100 | 33.9 | PASS | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 139.4 | 100 | 100 | 39.4 | PASS | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 139.0 | 100 | 100 | 39.0 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 139.5 | 100 | 100 | 39.5 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 146.2 | 100 | 100 | 46.2 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 150.5 | 100 | 100 | 50.5 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 150.4 | 100 | 100 | 50.4 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 159.1 | 100 | 100 | 59.1 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 119.0 | 100 | 100 | 19.0 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 124.6 | 100 | 100 | 24.6 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 130.2 | 100 | 100 | 30.2 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 115.9 | 100 | 100 | 15.9 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 123.8 | 100 | 100 | 23.8 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 131.1 | 100 | 100 | 31.1 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 113.9 | 100 | 100 | 13.9 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 125.2 | 100 | 100 | 25.2 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 134.7 | 100 | 100 | 34.7 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 130.2 | 100 | 100 | 30.2 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 132.8 | 100 | 100 | 32.8 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 138.2 | 100 | 100 | 38.2 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 129.1 | 100 | 100 | 29.1 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 134.3 | 100 | 100 | 34.3 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 141.5 | 100 | 100 | 41.5 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 132.4 | 100 | 100 | 32.4 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 140.2 | 100 | 100 | 40.2 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 149.6 | 100 | 100 | 49.6 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 126.3 | 100 | 100 | 26.3 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 130.5 | 100 | 100 | 30.5 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 136.1 | 100 | 100 | 36.1 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 127.0 | 100 | 100 | 27.0 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 133.3 | 100 | 100 | 33.3 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 140.6 | 100 | 100 | 40.6 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 131.5 | 100 | 100 | 31.5 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 140.1 | 100 | 100 | 40.1 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 149.5 | 100 | 100 | 49.5 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 68.4 | 60 | 60 | 8.43 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 67.8 | 60 | 60 | 7.82 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 67.8 | 60 | 60 | 7.81 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 70.4 | 60 | 60 | 10.4 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 70.2 | 60 | 60 | 10.2 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 70.1 | 60 | 60 | 10.1 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 72.1 | 60 | 60 | 12.1 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 71.7 | 60 | 60 | 11.7 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 71.5 | 60 | 60 | 11.5 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 67.9 | 60 | 60 | 7.87 | PASS | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 67.9 | 60 | 60 | 7.95 | PASS | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 67.7 | 60 | 60 | 7.72 | PASS | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | 70.4 | 60 | 60 | 10.4 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | 70.3 | 60 | 60 | 10.3 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | 70.1 | 60 | 60 | 10.1 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | 72.2 | 60 | 60 | 12.2 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | 72.0 | 60 | 60 | 12.0 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | 71.7 | 60 | 60 | 11.7 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | 67.3 | 60 | 60 | 7.27 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | 67.3 | 60 | 60 | 7.32 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | 67.4 | 60 | 60 | 7.41 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | 70.6 | 60 | 60 | 10.6 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | 70.4 | 60 | 60 | 10.4 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | 70.4 | 60 | 60 | 10.4 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 72.8 | 60 | 60 | 12.8 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | 72.4 | 60 | 60 | 12.4 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | 72.2 | 60 | 60 | 12.2 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 66.6 | 60 | 60 | 6.65 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | 66.8 | 60 | 60 | 6.83 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | 66.8 | 60 | 60 | 6.85 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | 70.7 | 60 | 60 | 10.7 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | 70.4 | 60 | 60 | 10.4 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | 70.3 | 60 | 60 | 10.3 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | 73.4 | 60 | 60 | 13.4 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | 72.8 | 60 | 60 | 12.8 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | 72.5 | 60 | 60 | 12.5 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | 67.4 | 60 | 60 | 7.38 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | 67.3 | 60 | 60 | 7.34 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | 67.3 | 60 | 60 | 7.34 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | 70.6 | 60 | 60 | 10.6 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 70.3 | 60 | 60 | 10.3 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | 70.2 | 60 | 60 | 10.2 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | 72.8 | 60 | 60 | 12.8 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | 72.3 | 60 | 60 | 12.3 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | 72.0 | 60 | 60 | 12.0 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.08 | 1.0 | 1.0 | 0.0841 | PASS | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.25 | 1.0 | 1.0 | 0.249 | PASS | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.415 | PASS | opamp_b ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.17 | 1.0 | 1.0 | 0.17 | PASS | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.337 | PASS | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.51 | 1.0 | 1.0 | 0.505 | PASS | opamp_b ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.233 | PASS | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.4 | 1.0 | 1.0 | 0.402 | PASS | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.57 | 1.0 | 1.0 | 0.571 | PASS | opamp_b ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 1.06 | 1.0 | 1.0 | 0.0613 | PASS | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.226 | PASS | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.392 | PASS | opamp_b fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.16 | 1.0 | 1.0 | 0.156 | PASS | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.32 | 1.0 | 1.0 | 0.323 | PASS | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.49 | 1.0 | 1.0 | 0.491 | PASS | opamp_b fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.222 | PASS | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.391 | PASS | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.56 | 1.0 | 1.0 | 0.56 | PASS | opamp_b fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.11 | 1.0 | 1.0 | 0.113 | PASS | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.28 | 1.0 | 1.0 | 0.279 | PASS | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.45 | 1.0 | 1.0 | 0.446 | PASS | opamp_b sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.196 | PASS | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.364 | PASS | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.533 | PASS | opamp_b sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.26 | 1.0 | 1.0 | 0.26 | PASS | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.43 | 1.0 | 1.0 | 0.43 | PASS | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.6 | 1.0 | 1.0 | 0.599 | PASS | opamp_b sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.0995 | PASS | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.27 | 1.0 | 1.0 | 0.265 | PASS | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.43 | 1.0 | 1.0 | 0.432 | PASS | opamp_b ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.186 | PASS | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.354 | PASS | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.52 | 1.0 | 1.0 | 0.522 | PASS | opamp_b ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.25 | 1.0 | 1.0 | 0.251 | PASS | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.421 | PASS | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.59 | 1.0 | 1.0 | 0.59 | PASS | opamp_b ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.09 | 1.0 | 1.0 | 0.0926 | PASS | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.26 | 1.0 | 1.0 | 0.258 | PASS | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.424 | PASS | opamp_b tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.178 | PASS | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.346 | PASS | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.51 | 1.0 | 1.0 | 0.514 | PASS | opamp_b tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.24 | 1.0 | 1.0 | 0.242 | PASS | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.41 | 1.0 | 1.0 | 0.412 | PASS | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.58 | 1.0 | 1.0 | 0.581 | PASS | opamp_b tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 88.1 | 50 | 50 | 38.1 | PASS | opamp_b ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 91.9 | 50 | 50 | 41.9 | PASS | opamp_b ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 95.8 | 50 | 50 | 45.8 | PASS | opamp_b ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 76.8 | 50 | 50 | 26.8 | PASS | opamp_b ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 81.0 | 50 | 50 | 31.0 | PASS | opamp_b ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 85.1 | 50 | 50 | 35.1 | PASS | opamp_b ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 67.5 | 50 | 50 | 17.5 | PASS | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 71.9 | 50 | 50 | 21.9 | PASS | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 76.3 | 50 | 50 | 26.3 | PASS | opamp_b ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 92.5 | 50 | 50 | 42.5 | PASS | opamp_b fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 96.2 | 50 | 50 | 46.2 | PASS | opamp_b fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 100.1 | 50 | 50 | 50.1 | PASS | opamp_b fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 79.5 | 50 | 50 | 29.5 | PASS | opamp_b fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 83.5 | 50 | 50 | 33.5 | PASS | opamp_b fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 87.5 | 50 | 50 | 37.5 | PASS | opamp_b fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 69.8 | 50 | 50 | 19.8 | PASS | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 74.0 | 50 | 50 | 24.0 | PASS | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 78.3 | 50 | 50 | 28.3 | PASS | opamp_b fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 80.2 | 50 | 50 | 30.2 | PASS | opamp_b sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 84.3 | 50 | 50 | 34.3 | PASS | opamp_b sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 88.3 | 50 | 50 | 38.3 | PASS | opamp_b sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 68.6 | 50 | 50 | 18.6 | PASS | opamp_b sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 73.1 | 50 | 50 | 23.1 | PASS | opamp_b sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 77.5 | 50 | 50 | 27.5 | PASS | opamp_b sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 57.4 | 50 | 50 | 7.45 | PASS | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 62.7 | 50 | 50 | 12.7 | PASS | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 67.3 | 50 | 50 | 17.3 | PASS | opamp_b sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 83.5 | 50 | 50 | 33.5 | PASS | opamp_b ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 87.5 | 50 | 50 | 37.5 | PASS | opamp_b ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 91.5 | 50 | 50 | 41.5 | PASS | opamp_b ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 71.5 | 50 | 50 | 21.5 | PASS | opamp_b ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 76.0 | 50 | 50 | 26.0 | PASS | opamp_b ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 80.3 | 50 | 50 | 30.3 | PASS | opamp_b ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 60.6 | 50 | 50 | 10.6 | PASS | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 65.4 | 50 | 50 | 15.4 | PASS | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 70.0 | 50 | 50 | 20.0 | PASS | opamp_b ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 85.6 | 50 | 50 | 35.6 | PASS | opamp_b tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 89.5 | 50 | 50 | 39.5 | PASS | opamp_b tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 93.4 | 50 | 50 | 43.4 | PASS | opamp_b tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 74.2 | 50 | 50 | 24.2 | PASS | opamp_b tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 78.5 | 50 | 50 | 28.5 | PASS | opamp_b tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 82.7 | 50 | 50 | 32.7 | PASS | opamp_b tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 64.2 | 50 | 50 | 14.2 | PASS | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 68.8 | 50 | 50 | 18.8 | PASS | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 73.3 | 50 | 50 | 23.3 | PASS | opamp_b tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | 14.9 | 20 | 20 | 5.08 | PASS | opamp_b ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | 14.3 | 20 | 20 | 5.72 | PASS | opamp_b ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | 13.7 | 20 | 20 | 6.27 | PASS | opamp_b ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | 15.1 | 20 | 20 | 4.94 | PASS | opamp_b ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | 14.2 | 20 | 20 | 5.77 | PASS | opamp_b ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | 13.5 | 20 | 20 | 6.45 | PASS | opamp_b ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 15.4 | 20 | 20 | 4.63 | PASS | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | 14.3 | 20 | 20 | 5.67 | PASS | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 13.5 | 20 | 20 | 6.5 | PASS | opamp_b ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | 16.1 | 20 | 20 | 3.87 | PASS | opamp_b fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | 14.7 | 20 | 20 | 5.28 | PASS | opamp_b fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | 14.0 | 20 | 20 | 5.97 | PASS | opamp_b fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | 15.6 | 20 | 20 | 4.45 | PASS | opamp_b fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | 14.4 | 20 | 20 | 5.56 | PASS | opamp_b fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | 13.7 | 20 | 20 | 6.26 | PASS | opamp_b fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | 15.9 | 20 | 20 | 4.14 | PASS | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | 14.6 | 20 | 20 | 5.41 | PASS | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | 13.8 | 20 | 20 | 6.25 | PASS | opamp_b fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | 15.6 | 20 | 20 | 4.37 | PASS | opamp_b sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | 14.8 | 20 | 20 | 5.22 | PASS | opamp_b sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | 14.1 | 20 | 20 | 5.85 | PASS | opamp_b sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | 16.0 | 20 | 20 | 3.98 | PASS | opamp_b sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | 15.0 | 20 | 20 | 5.02 | PASS | opamp_b sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | 14.2 | 20 | 20 | 5.84 | PASS | opamp_b sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | 19.3 | 20 | 20 | 0.72 | PASS | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | 15.5 | 20 | 20 | 4.54 | PASS | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | 14.4 | 20 | 20 | 5.58 | PASS | opamp_b sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 15.4 | 20 | 20 | 4.64 | PASS | opamp_b ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | 14.6 | 20 | 20 | 5.36 | PASS | opamp_b ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | 14.0 | 20 | 20 | 5.95 | PASS | opamp_b ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | 16.2 | 20 | 20 | 3.81 | PASS | opamp_b ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | 14.9 | 20 | 20 | 5.07 | PASS | opamp_b ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | 14.1 | 20 | 20 | 5.87 | PASS | opamp_b ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | 17.9 | 20 | 20 | 2.09 | PASS | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | 15.5 | 20 | 20 | 4.47 | PASS | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | 14.5 | 20 | 20 | 5.52 | PASS | opamp_b ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | 15.1 | 20 | 20 | 4.86 | PASS | opamp_b tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | 14.5 | 20 | 20 | 5.52 | PASS | opamp_b tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | 13.9 | 20 | 20 | 6.09 | PASS | opamp_b tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | 15.5 | 20 | 20 | 4.5 | PASS | opamp_b tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | 14.6 | 20 | 20 | 5.45 | PASS | opamp_b tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | 13.8 | 20 | 20 | 6.18 | PASS | opamp_b tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | 16.2 | 20 | 20 | 3.76 | PASS | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | 14.9 | 20 | 20 | 5.13 | PASS | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | 13.9 | 20 | 20 | 6.05 | PASS | opamp_b tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.59 | 2 | 2 | 0.41 | PASS | opamp_b tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 512.8 | 600 | 600 | 87.2 | PASS | opamp_b ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 532.6 | 600 | 600 | 67.4 | PASS | opamp_b ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 552.1 | 600 | 600 | 47.9 | PASS | opamp_b ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 441.2 | 600 | 600 | 158.8 | PASS | opamp_b ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 462.7 | 600 | 600 | 137.3 | PASS | opamp_b ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 483.9 | 600 | 600 | 116.1 | PASS | opamp_b ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 385.6 | 600 | 600 | 214.4 | PASS | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 408.5 | 600 | 600 | 191.5 | PASS | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 430.9 | 600 | 600 | 169.1 | PASS | opamp_b ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 532.9 | 600 | 600 | 67.1 | PASS | opamp_b fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 553.5 | 600 | 600 | 46.5 | PASS | opamp_b fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 572.9 | 600 | 600 | 27.1 | PASS | opamp_b fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 451.2 | 600 | 600 | 148.8 | PASS | opamp_b fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 472.9 | 600 | 600 | 127.1 | PASS | opamp_b fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 493.7 | 600 | 600 | 106.3 | PASS | opamp_b fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 393.7 | 600 | 600 | 206.3 | PASS | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 416.3 | 600 | 600 | 183.7 | PASS | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 437.9 | 600 | 600 | 162.1 | PASS | opamp_b fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 478.2 | 600 | 600 | 121.8 | PASS | opamp_b sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 499.1 | 600 | 600 | 100.9 | PASS | opamp_b sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 519.4 | 600 | 600 | 80.6 | PASS | opamp_b sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 406.2 | 600 | 600 | 193.8 | PASS | opamp_b sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 429.3 | 600 | 600 | 170.7 | PASS | opamp_b sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 451.6 | 600 | 600 | 148.4 | PASS | opamp_b sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 344.1 | 600 | 600 | 255.9 | PASS | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 369.2 | 600 | 600 | 230.8 | PASS | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 392.8 | 600 | 600 | 207.2 | PASS | opamp_b sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 491.4 | 600 | 600 | 108.6 | PASS | opamp_b ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 512.6 | 600 | 600 | 87.4 | PASS | opamp_b ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 532.7 | 600 | 600 | 67.3 | PASS | opamp_b ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 417.9 | 600 | 600 | 182.1 | PASS | opamp_b ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 440.8 | 600 | 600 | 159.2 | PASS | opamp_b ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 462.8 | 600 | 600 | 137.2 | PASS | opamp_b ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 355.5 | 600 | 600 | 244.5 | PASS | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 379.9 | 600 | 600 | 220.1 | PASS | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 403.2 | 600 | 600 | 196.8 | PASS | opamp_b ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 501.0 | 600 | 600 | 99.0 | PASS | opamp_b tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 521.4 | 600 | 600 | 78.6 | PASS | opamp_b tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 541.2 | 600 | 600 | 58.8 | PASS | opamp_b tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 430.0 | 600 | 600 | 170.0 | PASS | opamp_b tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 452.2 | 600 | 600 | 147.8 | PASS | opamp_b tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 473.8 | 600 | 600 | 126.2 | PASS | opamp_b tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 371.4 | 600 | 600 | 228.6 | PASS | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 394.9 | 600 | 600 | 205.1 | PASS | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 417.8 | 600 | 600 | 182.2 | PASS | opamp_b tt_m40C_1p98V op |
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
| ff_125C_1p62V | gain_margin | 10.7 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | ugf_last | 125.2 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | pm_last | 68.4 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | n_cross | 1 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.259 | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.34 | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 88.1 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 118.5 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | 14.9 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 11.5 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.928 | opamp_b ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 460.7 | opamp_b ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 52.0 | opamp_b ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 99.1 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 62.3 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 56.4 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 97.0 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 40.9 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 56.4 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 108.1 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 13.7 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 13.5 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 67.4 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.243 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.11 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 1 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 17.7 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 5.28e-14 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 66.8 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 11.1 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | ugf_last | 128.2 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | pm_last | 67.8 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | n_cross | 1 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.268 | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.52 | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 91.9 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 123.0 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | 14.3 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 10.9 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.931 | opamp_b ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 478.5 | opamp_b ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 54.1 | opamp_b ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 91.6 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 65.4 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 57.9 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 90.8 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 41.3 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 57.9 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 107.7 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 13.3 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 13.1 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 65.5 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.215 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.29 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 1 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 18.2 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 7.14e-14 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 66.5 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 11.2 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | ugf_last | 133.8 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | pm_last | 67.8 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | n_cross | 1 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.277 | opamp_b ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.69 | opamp_b ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 95.8 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 127.4 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | 13.7 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 10.5 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.938 | opamp_b ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 496.1 | opamp_b ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 56.0 | opamp_b ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 86.3 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 68.8 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 59.2 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 86.5 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 41.7 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 59.2 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 107.2 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 12.9 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 12.7 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 63.8 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.189 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.47 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 1 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 18.7 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 1e-13 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 67.3 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_b ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 12.0 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | ugf_last | 125.0 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | pm_last | 70.4 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | n_cross | 1 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.216 | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.39 | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 76.8 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 109.1 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | 15.1 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 10.8 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -0.368 | opamp_b ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 397.3 | opamp_b ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 43.9 | opamp_b ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 75.1 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 69.1 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 66.7 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 75.6 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 41.2 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 66.7 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 93.5 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 11.4 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 11.2 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 56.1 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.0761 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 1.01 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 14.7 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.75e-19 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 72.0 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 12.3 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | ugf_last | 131.7 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | pm_last | 70.2 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | n_cross | 1 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.224 | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.56 | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 81.0 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 113.4 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | 14.2 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 10.2 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -0.396 | opamp_b ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 416.7 | opamp_b ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 46.1 | opamp_b ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 77.0 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 69.1 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 67.8 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 77.4 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 41.7 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 67.7 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 92.9 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 11.0 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 10.8 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 54.1 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.0603 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.19 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 15.2 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 7.2e-19 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 72.5 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 12.4 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | ugf_last | 138.9 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | pm_last | 70.1 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | n_cross | 1 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.232 | opamp_b ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.74 | opamp_b ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 85.1 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 118.0 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | 13.5 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 9.71 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -0.42 | opamp_b ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 435.8 | opamp_b ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 48.1 | opamp_b ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 77.6 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 69.0 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 68.4 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 77.9 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 42.2 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 68.3 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 92.3 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 10.6 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 10.4 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 52.3 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.0484 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.37 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 15.7 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.76e-18 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 73.4 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_b ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 13.0 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | ugf_last | 130.3 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | pm_last | 72.1 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | n_cross | 1 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.185 | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.42 | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 67.5 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 98.4 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 15.4 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 10.6 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | -0.0473 | opamp_b ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 348.0 | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 37.6 | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 73.8 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 66.3 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 69.5 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 74.0 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 41.6 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 69.3 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 79.2 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 9.58 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 9.41 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 47.1 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.0211 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.937 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 12.4 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 5.74e-25 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 76.3 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 13.3 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | ugf_last | 139.0 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | pm_last | 71.7 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | n_cross | 1 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.192 | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.59 | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 71.9 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 103.1 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | 14.3 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 9.84 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | -0.0778 | opamp_b ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 368.7 | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 39.8 | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 76.6 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 66.6 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 71.0 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 76.7 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 42.3 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 70.8 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 78.5 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 9.16 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 8.99 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 45.1 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.0177 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.12 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 12.9 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 2.41e-20 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 76.9 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 13.5 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | ugf_last | 148.3 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | pm_last | 71.5 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | n_cross | 1 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.199 | opamp_b ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.77 | opamp_b ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 76.3 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 108.1 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 13.5 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 9.29 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | -0.103 | opamp_b ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 389.1 | opamp_b ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 41.8 | opamp_b ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 77.5 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 66.9 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 71.5 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 77.6 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 42.8 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 71.4 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 77.8 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 8.79 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 8.61 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 43.3 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.0149 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.3 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 13.5 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 4.43e-07 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 1.94 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 77.7 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_b ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 9.51 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | ugf_last | 134.9 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | pm_last | 67.9 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | n_cross | 1 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.274 | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.34 | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 92.5 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 112.4 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | 16.1 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 14.2 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -0.737 | opamp_b fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 480.4 | opamp_b fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 52.5 | opamp_b fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 76.5 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 53.6 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 50.9 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 71.8 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 40.5 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 50.8 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 112.3 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 13.7 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 13.5 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 67.8 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.372 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.14 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 18.4 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 3.08e-15 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 67.3 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 10.2 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | ugf_last | 133.9 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | pm_last | 67.9 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | n_cross | 1 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.283 | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.51 | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 96.2 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 120.2 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | 14.7 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 12.5 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -0.715 | opamp_b fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 498.0 | opamp_b fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 55.5 | opamp_b fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 80.9 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 56.3 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 52.8 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 79.3 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 41.2 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 52.8 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 111.4 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 13.3 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 13.1 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 65.9 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.344 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.32 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 1 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 18.9 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 4.34e-15 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 66.0 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 10.4 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | ugf_last | 139.4 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | pm_last | 67.7 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | n_cross | 1 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.292 | opamp_b fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.68 | opamp_b fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 100.1 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 126.6 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | 14.0 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 11.6 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -0.704 | opamp_b fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 515.4 | opamp_b fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 57.6 | opamp_b fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 88.8 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 59.0 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 54.6 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 84.6 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 41.6 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 54.6 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 110.7 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 13.0 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 12.8 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 64.1 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.317 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.5 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 1 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 19.4 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 6.51e-15 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 66.3 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_b fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | 10.3 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | ugf_last | 139.0 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | pm_last | 70.4 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | n_cross | 1 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.222 | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.38 | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 79.5 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 112.7 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | 15.6 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 12.0 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | -0.0176 | opamp_b fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 407.4 | opamp_b fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 43.8 | opamp_b fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 73.5 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 65.3 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 69.7 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 72.4 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 41.1 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 69.5 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 95.8 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 11.4 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 11.3 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 56.5 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.197 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.05 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 1 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 15.0 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.18e-20 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 71.6 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | 11.1 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | ugf_last | 139.5 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | pm_last | 70.3 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | n_cross | 1 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.23 | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.55 | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 83.5 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 116.5 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | 14.4 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 11.0 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | -0.0514 | opamp_b fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 426.3 | opamp_b fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 46.6 | opamp_b fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 75.3 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 66.2 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 70.1 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 75.8 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 41.7 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 70.0 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 95.1 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 11.0 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 10.9 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 54.5 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.17 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.23 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 1 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 15.5 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 3.11e-20 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 71.7 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | 11.3 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | ugf_last | 146.2 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | pm_last | 70.1 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | n_cross | 1 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.238 | opamp_b fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.73 | opamp_b fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 87.5 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 121.1 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | 13.7 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 10.4 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | -0.0807 | opamp_b fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 445.0 | opamp_b fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 48.7 | opamp_b fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 76.1 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 66.7 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 70.3 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 76.5 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 42.2 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 70.1 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 94.4 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 10.7 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 10.5 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 52.7 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.145 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.41 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 1 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 16.0 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 4.45e-19 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 72.5 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_b fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | 10.8 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | ugf_last | 150.5 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | pm_last | 72.2 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | n_cross | 1 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.189 | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.41 | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 69.8 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 102.9 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | 15.9 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 11.8 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | 0.306 | opamp_b fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 356.3 | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 37.4 | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 72.8 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 63.7 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 74.5 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 72.0 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 41.5 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 74.1 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 80.9 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 9.64 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 9.48 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 47.5 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.0975 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 0.981 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 12.6 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 5e-25 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 78.8 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | 11.7 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | ugf_last | 150.4 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | pm_last | 72.0 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | n_cross | 1 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.196 | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.59 | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 74.0 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 106.8 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | 14.6 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 10.7 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | 0.27 | opamp_b fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 376.3 | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 40.0 | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 74.9 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 64.4 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 75.4 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 75.1 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 42.2 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 75.0 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 80.1 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 9.24 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 9.07 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 45.5 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.0749 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.16 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 13.1 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 9.96e-10 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.48 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 76.1 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | 12.0 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | ugf_last | 159.1 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | pm_last | 71.7 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | n_cross | 1 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.203 | opamp_b fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.76 | opamp_b fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 78.3 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 111.7 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | 13.8 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 10.1 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | 0.239 | opamp_b fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 396.1 | opamp_b fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 41.8 | opamp_b fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 75.9 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 65.0 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 75.3 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 76.0 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 42.8 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 74.9 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 79.3 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 8.88 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 8.7 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 43.8 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.0573 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.34 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 13.6 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 0.000146 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.6 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 76.8 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_b fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | 11.3 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | ugf_last | 119.0 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | pm_last | 67.3 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | n_cross | 1 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.249 | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.36 | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 80.2 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 115.2 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | 15.6 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 11.3 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.722 | opamp_b sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 428.2 | opamp_b sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 49.9 | opamp_b sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 72.2 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 71.6 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 64.1 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 72.5 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 40.8 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 64.0 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 102.8 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 13.6 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 13.4 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 66.8 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.0444 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.928 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 17.2 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 6.94e-14 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 69.5 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | 11.5 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | ugf_last | 124.6 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | pm_last | 67.3 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | n_cross | 1 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.258 | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.54 | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 84.3 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 119.0 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | 14.8 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 10.8 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | -0.757 | opamp_b sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 447.2 | opamp_b sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 51.9 | opamp_b sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 75.4 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 71.2 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 65.7 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 75.8 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 41.2 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 65.6 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 102.7 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 13.2 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 13.0 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 64.9 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.0393 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.11 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 17.8 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 8.01e-14 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 69.6 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | 11.6 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | ugf_last | 130.2 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | pm_last | 67.4 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | n_cross | 1 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.266 | opamp_b sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.71 | opamp_b sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 88.3 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 123.0 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | 14.1 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 10.5 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | -0.786 | opamp_b sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 465.7 | opamp_b sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 53.7 | opamp_b sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 76.4 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 70.7 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 66.4 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 76.7 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 41.6 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 66.3 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 102.7 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 12.8 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 12.6 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 63.2 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.0356 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.29 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 18.3 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 9.26e-14 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 70.3 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_b sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | 12.8 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | ugf_last | 115.9 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | pm_last | 70.6 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | n_cross | 1 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.208 | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.4 | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 68.6 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 102.4 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 16.0 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | 10.9 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | -0.286 | opamp_b sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 364.4 | opamp_b sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 41.9 | opamp_b sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 68.3 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 67.1 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 65.0 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 68.5 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 40.7 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 64.9 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 89.9 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 11.5 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 11.3 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 56.5 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.0132 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.824 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 14.3 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 4.25e-19 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 75.1 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | 12.9 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | ugf_last | 123.8 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | pm_last | 70.4 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | n_cross | 1 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.216 | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.58 | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 73.1 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 106.3 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | 15.0 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | 10.4 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | -0.334 | opamp_b sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 385.4 | opamp_b sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 43.9 | opamp_b sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 74.0 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 67.3 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 68.5 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 74.2 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 41.3 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 68.4 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 89.7 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 11.0 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 10.8 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 54.2 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.0119 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 1 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 14.9 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.39e-19 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 75.5 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | 13.1 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | ugf_last | 131.1 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | pm_last | 70.4 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | n_cross | 1 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.223 | opamp_b sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.76 | opamp_b sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 77.5 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 110.8 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | 14.2 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | 9.9 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.365 | opamp_b sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 405.7 | opamp_b sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 45.9 | opamp_b sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 75.8 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 67.5 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 69.4 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 75.9 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 41.8 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 69.3 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 89.5 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 10.6 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 10.4 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 52.4 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.0109 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.18 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 15.5 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.77e-19 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 76.2 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_b sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 14.1 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | ugf_last | 113.9 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | pm_last | 72.8 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | n_cross | 1 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.176 | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.44 | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 57.4 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 90.0 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 19.3 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | 11.0 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | 0.0399 | opamp_b sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 309.1 | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 35.1 | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 64.0 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 66.2 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 62.3 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 64.0 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 40.7 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 62.1 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 76.7 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 9.87 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 9.71 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 48.5 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.75 | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 11.9 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 3.01e-25 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 79.5 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | 14.1 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | ugf_last | 125.2 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | pm_last | 72.4 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | n_cross | 1 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.182 | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.61 | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 62.7 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 93.0 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 15.5 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | 10.4 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | -0.0233 | opamp_b sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 332.0 | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 37.2 | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 73.2 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 66.5 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 68.9 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 73.2 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 41.5 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 68.7 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 76.4 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 9.36 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 9.17 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 45.9 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.93 | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 12.6 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 4.76e-25 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 79.9 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | 14.3 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | ugf_last | 134.7 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | pm_last | 72.2 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | n_cross | 1 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.189 | opamp_b sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.79 | opamp_b sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 67.3 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 97.9 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | 14.4 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | 9.81 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | -0.0562 | opamp_b sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 353.6 | opamp_b sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 39.3 | opamp_b sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 75.9 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 66.8 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 70.4 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 75.8 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 42.1 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 70.3 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 76.1 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 8.96 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 8.76 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 44.0 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.11 | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 13.2 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 7.28e-25 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 80.3 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_b sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 10.1 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | ugf_last | 130.2 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | pm_last | 66.6 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | n_cross | 1 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.255 | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.35 | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 83.5 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 118.6 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 15.4 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 12.1 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | -0.407 | opamp_b ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 441.1 | opamp_b ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 50.3 | opamp_b ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 73.1 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 72.3 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 64.2 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 72.6 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 40.8 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 64.1 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 104.7 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 13.5 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 13.3 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 66.7 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.112 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.966 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 17.6 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.15e-15 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 69.4 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | 10.6 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | ugf_last | 132.8 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | pm_last | 66.8 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | n_cross | 1 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.264 | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.53 | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 87.5 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 122.4 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 14.6 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 11.5 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | -0.44 | opamp_b ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 459.8 | opamp_b ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 52.7 | opamp_b ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 75.8 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 71.8 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 65.6 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 76.3 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 41.3 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 65.5 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 104.5 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 13.1 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 12.9 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 64.8 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.093 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.15 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 18.1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 4.91e-15 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 69.1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | 10.8 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | ugf_last | 138.2 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | pm_last | 66.8 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | n_cross | 1 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.272 | opamp_b ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.7 | opamp_b ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 91.5 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 126.5 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | 14.0 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 11.1 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | -0.468 | opamp_b ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 478.1 | opamp_b ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 54.6 | opamp_b ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 76.5 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 71.3 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 66.3 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 77.0 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 41.7 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 66.2 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 104.3 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 12.8 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 12.6 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 63.1 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.0782 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.32 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 18.7 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.86e-15 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 69.7 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_b ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | 11.3 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | ugf_last | 129.1 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | pm_last | 70.7 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | n_cross | 1 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.212 | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.4 | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 71.5 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 106.9 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 16.2 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | 11.9 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | 0.0411 | opamp_b ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 375.7 | opamp_b ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 42.2 | opamp_b ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 69.7 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 66.0 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 67.5 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 69.7 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 40.9 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 67.3 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 91.0 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 11.4 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 11.2 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 56.0 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.0299 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.865 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 1 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 14.6 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.16e-20 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 74.5 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | 11.7 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | ugf_last | 134.3 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | pm_last | 70.4 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | n_cross | 1 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.22 | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.57 | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 76.0 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 110.7 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | 14.9 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | 11.1 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | -0.00329 | opamp_b ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 396.3 | opamp_b ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 44.5 | opamp_b ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 73.9 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 66.3 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 70.3 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 74.2 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 41.5 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 70.1 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 90.7 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 10.9 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 10.8 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 53.9 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.0262 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.04 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 15.2 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.6e-20 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 74.8 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | 11.9 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | ugf_last | 141.5 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | pm_last | 70.3 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | n_cross | 1 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.227 | opamp_b ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.75 | opamp_b ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 80.3 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 115.2 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | 14.1 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | 10.6 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | -0.0362 | opamp_b ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 416.3 | opamp_b ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 46.5 | opamp_b ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 75.3 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 66.6 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 71.0 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 75.5 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 42.0 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 70.8 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 90.4 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 10.6 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 10.4 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 52.1 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.0233 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.22 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 15.7 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.23e-20 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 75.5 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_b ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | 12.1 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | ugf_last | 132.4 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | pm_last | 73.4 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | n_cross | 1 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.179 | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.43 | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 60.6 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 94.2 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 17.9 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | 12.1 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | 0.362 | opamp_b ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 320.1 | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 35.3 | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 66.7 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 65.2 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 65.7 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 66.7 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 41.0 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 65.5 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 77.2 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 9.72 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 9.56 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 47.8 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.00892 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.793 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 12.1 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 3.75e-27 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 80.5 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | 12.6 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | ugf_last | 140.2 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | pm_last | 72.8 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | n_cross | 1 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.186 | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.61 | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 65.4 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 97.7 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | 15.5 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | 11.2 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | 0.308 | opamp_b ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 342.2 | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 37.7 | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 73.2 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 65.7 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 70.9 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 73.3 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 41.8 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 70.6 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 76.8 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 9.25 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 9.07 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 45.4 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.00761 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 0.972 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 12.7 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 8.52e-27 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 79.1 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | 12.8 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | ugf_last | 149.6 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | pm_last | 72.5 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | n_cross | 1 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.192 | opamp_b ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.78 | opamp_b ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 70.0 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 102.6 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | 14.5 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | 10.6 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | 0.273 | opamp_b ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 363.4 | opamp_b ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 39.8 | opamp_b ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 75.2 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 66.0 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 72.2 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 75.2 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 42.4 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 72.0 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 76.4 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 8.86 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 8.67 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 43.5 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.00665 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.15 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 13.3 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.76e-26 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 79.7 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_b ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | 10.6 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | ugf_last | 126.3 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | pm_last | 67.4 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | n_cross | 1 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.256 | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.35 | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 85.6 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 118.7 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | 15.1 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 11.8 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.644 | opamp_b tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 449.9 | opamp_b tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 51.1 | opamp_b tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 77.3 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 81.6 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 60.9 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 77.6 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 40.9 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 60.9 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 106.1 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 13.6 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 13.4 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 66.9 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.174 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.04 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 1 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 17.6 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.5e-14 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 68.1 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | 10.9 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | ugf_last | 130.5 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | pm_last | 67.3 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | n_cross | 1 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.266 | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.52 | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 89.5 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 122.8 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | 14.5 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 11.2 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.666 | opamp_b tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 468.1 | opamp_b tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 53.3 | opamp_b tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 79.0 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 108.2 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 62.2 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 79.8 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 41.3 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 62.2 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 105.8 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 13.2 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 13.0 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 65.0 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.145 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.22 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 1 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 18.1 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.88e-14 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 67.9 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | 11.0 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | ugf_last | 136.1 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | pm_last | 67.3 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | n_cross | 1 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.274 | opamp_b tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.7 | opamp_b tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 93.4 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 127.0 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | 13.9 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 10.8 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.686 | opamp_b tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 486.0 | opamp_b tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 55.2 | opamp_b tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 79.0 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 84.5 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 63.2 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 79.5 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 41.7 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 63.2 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 105.5 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 12.8 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 12.6 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 63.3 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.117 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.4 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 1 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 18.6 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.41e-14 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 68.5 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_b tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | 11.7 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | ugf_last | 127.0 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | pm_last | 70.6 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | n_cross | 1 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.214 | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.39 | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 74.2 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 108.1 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | 15.5 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 11.3 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | -0.163 | opamp_b tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 387.0 | opamp_b tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 43.0 | opamp_b tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 72.6 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 67.0 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 67.9 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 72.8 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 41.1 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 67.8 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 92.1 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 11.3 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 11.2 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 55.9 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.0444 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.937 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 14.6 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 6.56e-20 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 73.3 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 0 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | 12.0 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | ugf_last | 133.3 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | pm_last | 70.3 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | n_cross | 1 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.222 | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.57 | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 78.5 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 112.3 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 14.6 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 10.6 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | -0.198 | opamp_b tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 406.9 | opamp_b tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 45.3 | opamp_b tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 75.4 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 67.3 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 69.5 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 75.7 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 41.6 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 69.3 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 91.6 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 10.9 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 10.7 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 53.8 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.0348 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.12 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 15.2 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1.03e-19 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 73.6 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 0 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 64.4 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.0033 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 130.2 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | 3.09 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 76.0 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -5.71 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.35 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 1.93 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.458 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | 12.2 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | ugf_last | 140.6 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | pm_last | 70.2 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | n_cross | 1 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.229 | opamp_b tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.74 | opamp_b tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 82.7 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 116.8 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | 13.8 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 10.1 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | -0.227 | opamp_b tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 426.5 | opamp_b tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 47.3 | opamp_b tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 76.3 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 67.4 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 70.0 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 76.5 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 42.1 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 69.9 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 91.1 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 10.5 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 10.4 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 52.0 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.0303 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.3 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 15.7 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.72e-19 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 74.4 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 0 | opamp_b tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | 12.6 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | ugf_last | 131.5 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | pm_last | 72.8 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | n_cross | 1 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.182 | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.42 | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 64.2 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 96.3 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 16.2 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | 11.3 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | 0.152 | opamp_b tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 334.9 | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 36.5 | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 70.8 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 65.7 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 68.5 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 70.9 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 41.4 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 68.3 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 78.0 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 9.6 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 9.43 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 47.2 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.0139 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.866 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 1 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 12.3 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 4.21e-26 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 77.6 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | 13.0 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | ugf_last | 140.1 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | pm_last | 72.3 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | n_cross | 1 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.189 | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.6 | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 68.8 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 100.7 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | 14.9 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | 10.5 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | 0.112 | opamp_b tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 356.2 | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 38.8 | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 75.0 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 66.1 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 71.3 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 75.0 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 42.1 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 71.1 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 77.4 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 9.16 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 8.98 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 45.0 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.0117 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.04 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 12.8 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 2.08e-25 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 78.1 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | 13.2 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | ugf_last | 149.5 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | pm_last | 72.0 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | n_cross | 1 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.195 | opamp_b tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.78 | opamp_b tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 73.3 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 105.7 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 13.9 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | 9.89 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | 0.0829 | opamp_b tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 377.0 | opamp_b tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 40.8 | opamp_b tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 76.3 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 66.4 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 72.0 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 76.4 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 42.7 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 71.8 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 76.8 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 8.78 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 8.59 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 43.2 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.0099 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.22 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 13.4 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.24e-19 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 78.6 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_b tt_m40C_1p98V startup |
