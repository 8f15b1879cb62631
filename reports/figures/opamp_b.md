# opamp_b: Miller, tracking triode-NMOS nulling resistor (45 corners)

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 61.4 | fs_125C_1p62V | >= 60 | >= 60 | 1.36 | 0/45 |
| Unity-gain frequency of the loop gain | MHz | 121.9 | sf_27C_1p62V | >= 100 | >= 100 | 21.9 | 0/45 |
| Phase margin, unity-gain buffer, 2 pF | deg | 67.3 | ss_125C_1p62V | >= 60 | >= 60 | 7.3 | 0/45 |
| Linear output range (open-loop gain above half its peak) | V | 1.06 | fs_125C_1p62V | >= 1.0 | >= 1.0 | 0.0607 | 0/45 |
| Slew rate, 10-90 %, slower edge | V/us | 58.8 | sf_m40C_1p62V | >= 50 | >= 50 | 8.77 | 0/45 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 17.1 | sf_m40C_1p62V | <= 20 | <= 20 | 2.89 | 0/45 |
| Input offset, mismatch sigma | mV | 1.87 | tt_27C_1p80V | <= 2 | <= 2 | 0.126 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 574.4 | fs_125C_1p98V | <= 600 | <= 600 | 25.6 | 0/45 |
| Area | mm2 | 0.0143 | ff_125C_1p62V | <= 0.015 | <= 0.015 | 0.0007 | 0/45 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.547 mV over 64 samples, 95 % interval 1.318 .. 1.874 mV; the offset row holds the upper end.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 63.5 | 60 | 60 | 3.45 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 63.8 | 60 | 60 | 3.78 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 64.0 | 60 | 60 | 4.03 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 64.7 | 60 | 60 | 4.73 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 64.9 | 60 | 60 | 4.93 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 65.1 | 60 | 60 | 5.1 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 65.0 | 60 | 60 | 5.01 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 65.2 | 60 | 60 | 5.23 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 65.4 | 60 | 60 | 5.42 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 61.4 | 60 | 60 | 1.36 | PASS | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 62.2 | 60 | 60 | 2.23 | PASS | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 62.9 | 60 | 60 | 2.88 | PASS | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 64.4 | 60 | 60 | 4.44 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 64.8 | 60 | 60 | 4.77 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 65.0 | 60 | 60 | 5.02 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 65.1 | 60 | 60 | 5.09 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 65.4 | 60 | 60 | 5.35 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 65.6 | 60 | 60 | 5.57 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 64.5 | 60 | 60 | 4.47 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 64.6 | 60 | 60 | 4.59 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 64.7 | 60 | 60 | 4.69 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 64.8 | 60 | 60 | 4.78 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 65.0 | 60 | 60 | 4.95 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 65.1 | 60 | 60 | 5.09 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 64.7 | 60 | 60 | 4.67 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 64.9 | 60 | 60 | 4.94 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 65.1 | 60 | 60 | 5.14 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 64.5 | 60 | 60 | 4.54 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 64.7 | 60 | 60 | 4.73 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 64.9 | 60 | 60 | 4.87 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 65.1 | 60 | 60 | 5.05 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 65.2 | 60 | 60 | 5.23 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 65.4 | 60 | 60 | 5.38 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 65.0 | 60 | 60 | 5.03 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 65.3 | 60 | 60 | 5.27 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 65.5 | 60 | 60 | 5.47 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 64.1 | 60 | 60 | 4.09 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 64.3 | 60 | 60 | 4.33 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 64.5 | 60 | 60 | 4.52 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 64.9 | 60 | 60 | 4.93 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 65.1 | 60 | 60 | 5.12 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 65.3 | 60 | 60 | 5.27 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 65.1 | 60 | 60 | 5.05 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 65.3 | 60 | 60 | 5.28 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 65.5 | 60 | 60 | 5.47 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 130.0 | 100 | 100 | 30.0 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 133.6 | 100 | 100 | 33.6 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 138.9 | 100 | 100 | 38.9 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 133.7 | 100 | 100 | 33.7 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 139.5 | 100 | 100 | 39.5 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 146.5 | 100 | 100 | 46.5 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 141.4 | 100 | 100 | 41.4 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 149.4 | 100 | 100 | 49.4 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 158.7 | 100 | 100 | 58.7 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 150.5 | 100 | 100 | 50.5 | PASS | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 139.6 | 100 | 100 | 39.6 | PASS | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 143.7 | 100 | 100 | 43.7 | PASS | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 157.1 | 100 | 100 | 57.1 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 146.9 | 100 | 100 | 46.9 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 152.6 | 100 | 100 | 52.6 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 175.3 | 100 | 100 | 75.3 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 159.6 | 100 | 100 | 59.6 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 167.3 | 100 | 100 | 67.3 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 123.5 | 100 | 100 | 23.5 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 128.4 | 100 | 100 | 28.4 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 133.6 | 100 | 100 | 33.6 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 121.9 | 100 | 100 | 21.9 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 129.4 | 100 | 100 | 29.4 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 136.7 | 100 | 100 | 36.7 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 122.0 | 100 | 100 | 22.0 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 132.9 | 100 | 100 | 32.9 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 142.6 | 100 | 100 | 42.6 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 138.5 | 100 | 100 | 38.5 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 135.9 | 100 | 100 | 35.9 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 140.4 | 100 | 100 | 40.4 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 138.4 | 100 | 100 | 38.4 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 139.0 | 100 | 100 | 39.0 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 145.7 | 100 | 100 | 45.7 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 143.8 | 100 | 100 | 43.8 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 146.2 | 100 | 100 | 46.2 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 155.4 | 100 | 100 | 55.4 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 133.0 | 100 | 100 | 33.0 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 134.8 | 100 | 100 | 34.8 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 139.8 | 100 | 100 | 39.8 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 135.4 | 100 | 100 | 35.4 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 139.7 | 100 | 100 | 39.7 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 146.7 | 100 | 100 | 46.7 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 142.1 | 100 | 100 | 42.1 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 148.6 | 100 | 100 | 48.6 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 157.9 | 100 | 100 | 57.9 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 68.9 | 60 | 60 | 8.87 | PASS | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 68.8 | 60 | 60 | 8.77 | PASS | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 68.7 | 60 | 60 | 8.73 | PASS | opamp_b ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 71.4 | 60 | 60 | 11.4 | PASS | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 71.0 | 60 | 60 | 11.0 | PASS | opamp_b ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 73.0 | 60 | 60 | 13.0 | PASS | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 72.5 | 60 | 60 | 12.5 | PASS | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 72.3 | 60 | 60 | 12.3 | PASS | opamp_b ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 67.5 | 60 | 60 | 7.49 | PASS | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 68.6 | 60 | 60 | 8.65 | PASS | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 68.5 | 60 | 60 | 8.46 | PASS | opamp_b fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | 70.0 | 60 | 60 | 10.0 | PASS | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | 70.8 | 60 | 60 | 10.8 | PASS | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | 70.6 | 60 | 60 | 10.6 | PASS | opamp_b fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | 70.5 | 60 | 60 | 10.5 | PASS | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | 72.2 | 60 | 60 | 12.2 | PASS | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | 71.9 | 60 | 60 | 11.9 | PASS | opamp_b fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | 68.4 | 60 | 60 | 8.43 | PASS | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | 68.5 | 60 | 60 | 8.46 | PASS | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | 68.6 | 60 | 60 | 8.56 | PASS | opamp_b sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | 71.7 | 60 | 60 | 11.7 | PASS | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | 71.5 | 60 | 60 | 11.5 | PASS | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | 71.4 | 60 | 60 | 11.4 | PASS | opamp_b sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 73.8 | 60 | 60 | 13.8 | PASS | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | 73.3 | 60 | 60 | 13.3 | PASS | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | 73.1 | 60 | 60 | 13.1 | PASS | opamp_b sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 67.3 | 60 | 60 | 7.3 | PASS | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | 67.8 | 60 | 60 | 7.81 | PASS | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | 67.9 | 60 | 60 | 7.87 | PASS | opamp_b ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | 71.3 | 60 | 60 | 11.3 | PASS | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | 70.9 | 60 | 60 | 10.9 | PASS | opamp_b ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | 73.5 | 60 | 60 | 13.5 | PASS | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | 73.0 | 60 | 60 | 13.0 | PASS | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | 72.7 | 60 | 60 | 12.7 | PASS | opamp_b ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | 68.3 | 60 | 60 | 8.28 | PASS | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | 68.3 | 60 | 60 | 8.28 | PASS | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | 68.3 | 60 | 60 | 8.28 | PASS | opamp_b tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | 71.4 | 60 | 60 | 11.4 | PASS | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | 70.9 | 60 | 60 | 10.9 | PASS | opamp_b tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | 73.3 | 60 | 60 | 13.3 | PASS | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | 72.7 | 60 | 60 | 12.7 | PASS | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | 72.4 | 60 | 60 | 12.4 | PASS | opamp_b tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.08 | 1.0 | 1.0 | 0.0844 | PASS | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.25 | 1.0 | 1.0 | 0.249 | PASS | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.416 | PASS | opamp_b ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.17 | 1.0 | 1.0 | 0.17 | PASS | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.337 | PASS | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.51 | 1.0 | 1.0 | 0.505 | PASS | opamp_b ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.233 | PASS | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.4 | 1.0 | 1.0 | 0.402 | PASS | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.57 | 1.0 | 1.0 | 0.571 | PASS | opamp_b ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 1.06 | 1.0 | 1.0 | 0.0607 | PASS | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.225 | PASS | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.391 | PASS | opamp_b fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.16 | 1.0 | 1.0 | 0.156 | PASS | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.32 | 1.0 | 1.0 | 0.324 | PASS | opamp_b fs_27C_1p80V outrange |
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
| ss_125C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.0998 | PASS | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.27 | 1.0 | 1.0 | 0.265 | PASS | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.43 | 1.0 | 1.0 | 0.432 | PASS | opamp_b ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.186 | PASS | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.354 | PASS | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.52 | 1.0 | 1.0 | 0.522 | PASS | opamp_b ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.25 | 1.0 | 1.0 | 0.251 | PASS | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.421 | PASS | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.59 | 1.0 | 1.0 | 0.59 | PASS | opamp_b ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.09 | 1.0 | 1.0 | 0.0928 | PASS | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.26 | 1.0 | 1.0 | 0.258 | PASS | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.425 | PASS | opamp_b tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.178 | PASS | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.346 | PASS | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.51 | 1.0 | 1.0 | 0.514 | PASS | opamp_b tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.24 | 1.0 | 1.0 | 0.242 | PASS | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.41 | 1.0 | 1.0 | 0.412 | PASS | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.58 | 1.0 | 1.0 | 0.581 | PASS | opamp_b tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 88.5 | 50 | 50 | 38.5 | PASS | opamp_b ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 92.2 | 50 | 50 | 42.2 | PASS | opamp_b ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 96.1 | 50 | 50 | 46.1 | PASS | opamp_b ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 77.5 | 50 | 50 | 27.5 | PASS | opamp_b ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 81.7 | 50 | 50 | 31.7 | PASS | opamp_b ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 85.8 | 50 | 50 | 35.8 | PASS | opamp_b ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 68.5 | 50 | 50 | 18.5 | PASS | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 72.9 | 50 | 50 | 22.9 | PASS | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 77.3 | 50 | 50 | 27.3 | PASS | opamp_b ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 93.1 | 50 | 50 | 43.1 | PASS | opamp_b fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 96.4 | 50 | 50 | 46.4 | PASS | opamp_b fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 100.2 | 50 | 50 | 50.2 | PASS | opamp_b fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 80.4 | 50 | 50 | 30.4 | PASS | opamp_b fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 84.1 | 50 | 50 | 34.1 | PASS | opamp_b fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 88.1 | 50 | 50 | 38.1 | PASS | opamp_b fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 70.9 | 50 | 50 | 20.9 | PASS | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 74.9 | 50 | 50 | 24.9 | PASS | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 79.2 | 50 | 50 | 29.2 | PASS | opamp_b fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 80.8 | 50 | 50 | 30.8 | PASS | opamp_b sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 84.8 | 50 | 50 | 34.8 | PASS | opamp_b sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 88.7 | 50 | 50 | 38.7 | PASS | opamp_b sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 69.5 | 50 | 50 | 19.5 | PASS | opamp_b sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 74.0 | 50 | 50 | 24.0 | PASS | opamp_b sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 78.4 | 50 | 50 | 28.4 | PASS | opamp_b sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 58.8 | 50 | 50 | 8.77 | PASS | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 63.8 | 50 | 50 | 13.8 | PASS | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 68.4 | 50 | 50 | 18.4 | PASS | opamp_b sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 84.1 | 50 | 50 | 34.1 | PASS | opamp_b ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 87.9 | 50 | 50 | 37.9 | PASS | opamp_b ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 91.8 | 50 | 50 | 41.8 | PASS | opamp_b ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 72.5 | 50 | 50 | 22.5 | PASS | opamp_b ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 76.8 | 50 | 50 | 26.8 | PASS | opamp_b ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 81.1 | 50 | 50 | 31.1 | PASS | opamp_b ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 61.8 | 50 | 50 | 11.8 | PASS | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 66.5 | 50 | 50 | 16.5 | PASS | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 71.0 | 50 | 50 | 21.0 | PASS | opamp_b ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 86.0 | 50 | 50 | 36.0 | PASS | opamp_b tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 89.8 | 50 | 50 | 39.8 | PASS | opamp_b tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 93.7 | 50 | 50 | 43.7 | PASS | opamp_b tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 75.1 | 50 | 50 | 25.1 | PASS | opamp_b tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 79.3 | 50 | 50 | 29.3 | PASS | opamp_b tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 83.5 | 50 | 50 | 33.5 | PASS | opamp_b tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 65.3 | 50 | 50 | 15.3 | PASS | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 69.8 | 50 | 50 | 19.8 | PASS | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 74.3 | 50 | 50 | 24.3 | PASS | opamp_b tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | 14.3 | 20 | 20 | 5.71 | PASS | opamp_b ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | 13.6 | 20 | 20 | 6.43 | PASS | opamp_b ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | 13.0 | 20 | 20 | 6.99 | PASS | opamp_b ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | 14.5 | 20 | 20 | 5.54 | PASS | opamp_b ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | 13.6 | 20 | 20 | 6.38 | PASS | opamp_b ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | 12.9 | 20 | 20 | 7.06 | PASS | opamp_b ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 14.8 | 20 | 20 | 5.2 | PASS | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | 13.8 | 20 | 20 | 6.22 | PASS | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 13.0 | 20 | 20 | 7.03 | PASS | opamp_b ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | 15.9 | 20 | 20 | 4.09 | PASS | opamp_b fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | 14.1 | 20 | 20 | 5.89 | PASS | opamp_b fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | 13.1 | 20 | 20 | 6.87 | PASS | opamp_b fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | 15.6 | 20 | 20 | 4.38 | PASS | opamp_b fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | 13.8 | 20 | 20 | 6.16 | PASS | opamp_b fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | 13.1 | 20 | 20 | 6.92 | PASS | opamp_b fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | 15.8 | 20 | 20 | 4.16 | PASS | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | 14.0 | 20 | 20 | 5.98 | PASS | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | 13.2 | 20 | 20 | 6.83 | PASS | opamp_b fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | 14.9 | 20 | 20 | 5.13 | PASS | opamp_b sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | 14.1 | 20 | 20 | 5.95 | PASS | opamp_b sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | 13.4 | 20 | 20 | 6.57 | PASS | opamp_b sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | 15.4 | 20 | 20 | 4.55 | PASS | opamp_b sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | 14.3 | 20 | 20 | 5.73 | PASS | opamp_b sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | 13.5 | 20 | 20 | 6.53 | PASS | opamp_b sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | 17.1 | 20 | 20 | 2.89 | PASS | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | 14.8 | 20 | 20 | 5.23 | PASS | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | 13.8 | 20 | 20 | 6.23 | PASS | opamp_b sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 14.7 | 20 | 20 | 5.27 | PASS | opamp_b ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | 13.8 | 20 | 20 | 6.15 | PASS | opamp_b ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | 13.2 | 20 | 20 | 6.75 | PASS | opamp_b ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | 15.4 | 20 | 20 | 4.61 | PASS | opamp_b ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | 14.1 | 20 | 20 | 5.86 | PASS | opamp_b ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | 13.4 | 20 | 20 | 6.64 | PASS | opamp_b ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | 16.6 | 20 | 20 | 3.36 | PASS | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | 14.7 | 20 | 20 | 5.34 | PASS | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | 13.7 | 20 | 20 | 6.31 | PASS | opamp_b ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | 14.5 | 20 | 20 | 5.49 | PASS | opamp_b tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | 13.7 | 20 | 20 | 6.27 | PASS | opamp_b tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | 13.1 | 20 | 20 | 6.85 | PASS | opamp_b tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | 14.8 | 20 | 20 | 5.17 | PASS | opamp_b tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | 13.9 | 20 | 20 | 6.14 | PASS | opamp_b tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | 13.1 | 20 | 20 | 6.87 | PASS | opamp_b tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | 15.4 | 20 | 20 | 4.55 | PASS | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | 14.2 | 20 | 20 | 5.83 | PASS | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | 13.3 | 20 | 20 | 6.7 | PASS | opamp_b tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.87 | 2 | 2 | 0.126 | PASS | opamp_b tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 514.2 | 600 | 600 | 85.8 | PASS | opamp_b ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 534.2 | 600 | 600 | 65.8 | PASS | opamp_b ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 553.7 | 600 | 600 | 46.3 | PASS | opamp_b ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 442.9 | 600 | 600 | 157.1 | PASS | opamp_b ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 464.6 | 600 | 600 | 135.4 | PASS | opamp_b ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 485.8 | 600 | 600 | 114.2 | PASS | opamp_b ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 387.6 | 600 | 600 | 212.4 | PASS | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 410.6 | 600 | 600 | 189.4 | PASS | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 433.0 | 600 | 600 | 167.0 | PASS | opamp_b ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 533.5 | 600 | 600 | 66.5 | PASS | opamp_b fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 554.9 | 600 | 600 | 45.1 | PASS | opamp_b fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 574.4 | 600 | 600 | 25.6 | PASS | opamp_b fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 452.1 | 600 | 600 | 147.9 | PASS | opamp_b fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 474.5 | 600 | 600 | 125.5 | PASS | opamp_b fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 495.4 | 600 | 600 | 104.6 | PASS | opamp_b fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 394.8 | 600 | 600 | 205.2 | PASS | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 418.2 | 600 | 600 | 181.8 | PASS | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 439.9 | 600 | 600 | 160.1 | PASS | opamp_b fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 479.8 | 600 | 600 | 120.2 | PASS | opamp_b sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 500.7 | 600 | 600 | 99.3 | PASS | opamp_b sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 521.1 | 600 | 600 | 78.9 | PASS | opamp_b sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 408.2 | 600 | 600 | 191.8 | PASS | opamp_b sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 431.3 | 600 | 600 | 168.7 | PASS | opamp_b sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 453.5 | 600 | 600 | 146.5 | PASS | opamp_b sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 346.6 | 600 | 600 | 253.4 | PASS | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 371.4 | 600 | 600 | 228.6 | PASS | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 395.0 | 600 | 600 | 205.0 | PASS | opamp_b sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 492.4 | 600 | 600 | 107.6 | PASS | opamp_b ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 514.1 | 600 | 600 | 85.9 | PASS | opamp_b ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 534.3 | 600 | 600 | 65.7 | PASS | opamp_b ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 419.4 | 600 | 600 | 180.6 | PASS | opamp_b ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 442.6 | 600 | 600 | 157.4 | PASS | opamp_b ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 464.7 | 600 | 600 | 135.3 | PASS | opamp_b ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 357.4 | 600 | 600 | 242.6 | PASS | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 381.9 | 600 | 600 | 218.1 | PASS | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 405.3 | 600 | 600 | 194.7 | PASS | opamp_b ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 502.3 | 600 | 600 | 97.7 | PASS | opamp_b tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 523.0 | 600 | 600 | 77.0 | PASS | opamp_b tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 542.8 | 600 | 600 | 57.2 | PASS | opamp_b tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 431.7 | 600 | 600 | 168.3 | PASS | opamp_b tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 454.0 | 600 | 600 | 146.0 | PASS | opamp_b tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 475.6 | 600 | 600 | 124.4 | PASS | opamp_b tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 373.3 | 600 | 600 | 226.7 | PASS | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 397.0 | 600 | 600 | 203.0 | PASS | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 419.9 | 600 | 600 | 180.1 | PASS | opamp_b tt_m40C_1p98V op |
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
| ff_125C_1p62V | gain_margin | 11.0 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | ugf_last | 130.0 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | pm_last | 68.9 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | n_cross | 1 | opamp_b ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.258 | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.34 | opamp_b ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 88.5 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 118.3 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | 14.3 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 11.4 | opamp_b ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.833 | opamp_b ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 462.4 | opamp_b ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 51.8 | opamp_b ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 91.2 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 64.1 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 57.6 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 89.0 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 41.2 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 57.6 | opamp_b ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 103.0 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 13.4 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 13.2 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 66.0 | opamp_b ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.227 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.09 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 1 | opamp_b ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 17.7 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 5.28e-14 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 66.8 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_b ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 11.3 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | ugf_last | 133.6 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | pm_last | 68.8 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | n_cross | 1 | opamp_b ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.268 | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.52 | opamp_b ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 92.2 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 122.5 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | 13.6 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 10.7 | opamp_b ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.84 | opamp_b ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 480.2 | opamp_b ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 54.0 | opamp_b ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 87.2 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 67.7 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 59.2 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 85.1 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 41.6 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 59.1 | opamp_b ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 102.8 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 13.1 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 12.9 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 64.3 | opamp_b ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.2 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.27 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 1 | opamp_b ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 18.2 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 7.14e-14 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 66.5 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_b ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 11.5 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | ugf_last | 138.9 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | pm_last | 68.7 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | n_cross | 1 | opamp_b ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.276 | opamp_b ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.69 | opamp_b ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 96.1 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 126.7 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | 13.0 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 10.3 | opamp_b ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.849 | opamp_b ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 497.8 | opamp_b ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 55.9 | opamp_b ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 84.0 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 71.7 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 60.4 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 83.3 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 41.9 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 60.4 | opamp_b ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 102.5 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 12.7 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 12.5 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 62.7 | opamp_b ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.174 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.45 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 1 | opamp_b ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 18.7 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 1e-13 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 67.3 | opamp_b ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_b ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 12.0 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | ugf_last | 133.7 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | pm_last | 71.4 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | n_cross | 1 | opamp_b ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.216 | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.39 | opamp_b ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 77.5 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 109.3 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | 14.5 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 10.7 | opamp_b ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -0.32 | opamp_b ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 399.2 | opamp_b ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 43.7 | opamp_b ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 75.9 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 69.1 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 68.2 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 76.3 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 41.5 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 68.0 | opamp_b ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 89.1 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 11.1 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 10.9 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 54.7 | opamp_b ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.0708 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 0.995 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_b ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 14.7 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.75e-19 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 72.0 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_b ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 12.3 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | ugf_last | 139.5 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | pm_last | 71.1 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | n_cross | 1 | opamp_b ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.224 | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.56 | opamp_b ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 81.7 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 113.5 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | 13.6 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 10.1 | opamp_b ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -0.346 | opamp_b ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 418.6 | opamp_b ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 46.0 | opamp_b ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 77.4 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 69.1 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 69.1 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 77.5 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 42.0 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 69.0 | opamp_b ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 88.7 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 10.8 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 10.6 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 52.9 | opamp_b ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.0567 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.17 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_b ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 15.2 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 7.2e-19 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 72.5 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_b ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 12.4 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | ugf_last | 146.5 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | pm_last | 71.0 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | n_cross | 1 | opamp_b ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.232 | opamp_b ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.74 | opamp_b ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 85.8 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 118.0 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | 12.9 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 9.6 | opamp_b ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -0.369 | opamp_b ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 437.8 | opamp_b ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 48.0 | opamp_b ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 77.9 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 69.1 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 69.6 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 77.9 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 42.5 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 69.5 | opamp_b ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 88.4 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 10.4 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 10.2 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 51.2 | opamp_b ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.0465 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.35 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_b ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 15.7 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.76e-18 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 73.4 | opamp_b ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_b ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 12.7 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | ugf_last | 141.4 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | pm_last | 73.0 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | n_cross | 1 | opamp_b ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.185 | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.42 | opamp_b ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 68.5 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 99.3 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 14.8 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 10.6 | opamp_b ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | -0.0195 | opamp_b ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 350.2 | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 37.4 | opamp_b ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 75.0 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 66.9 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 70.9 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 75.1 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 42.0 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 70.7 | opamp_b ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 75.5 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 9.35 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 9.17 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 45.9 | opamp_b ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.0205 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.928 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_b ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 12.4 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 5.74e-25 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 76.4 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_b ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 13.1 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | ugf_last | 149.4 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | pm_last | 72.5 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | n_cross | 1 | opamp_b ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.192 | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.59 | opamp_b ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 72.9 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 103.9 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | 13.8 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 9.82 | opamp_b ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | -0.0472 | opamp_b ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 370.8 | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 39.7 | opamp_b ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 77.2 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 67.2 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 72.1 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 77.1 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 42.6 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 71.9 | opamp_b ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 75.1 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 8.97 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 8.78 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 44.0 | opamp_b ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.0157 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.11 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_b ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 12.9 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 2.41e-20 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 76.9 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_b ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 13.3 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | ugf_last | 158.7 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | pm_last | 72.3 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | n_cross | 1 | opamp_b ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.199 | opamp_b ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.77 | opamp_b ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 77.3 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 108.9 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 13.0 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 9.27 | opamp_b ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | -0.0708 | opamp_b ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 391.2 | opamp_b ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 41.7 | opamp_b ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 78.0 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 67.4 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 72.5 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 77.9 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 43.1 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 72.3 | opamp_b ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 74.6 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 8.64 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 8.44 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 42.3 | opamp_b ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.0139 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.29 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_b ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 13.5 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 4.43e-07 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 1.94 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 77.7 | opamp_b ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_b ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 9.22 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | ugf_last | 150.5 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | pm_last | 67.5 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | n_cross | 1 | opamp_b fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.275 | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.34 | opamp_b fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 93.1 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 110.3 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | 15.9 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 15.1 | opamp_b fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -0.662 | opamp_b fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 482.1 | opamp_b fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 51.4 | opamp_b fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 76.7 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 53.7 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 51.1 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 75.3 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 40.9 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 51.1 | opamp_b fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 105.8 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 13.4 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 13.2 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 66.0 | opamp_b fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.356 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.13 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_b fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 18.4 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 3.08e-15 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 67.3 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_b fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 10.6 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | ugf_last | 139.6 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | pm_last | 68.6 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | n_cross | 1 | opamp_b fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.284 | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.51 | opamp_b fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 96.4 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 118.4 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | 14.1 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 12.6 | opamp_b fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -0.642 | opamp_b fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 499.6 | opamp_b fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 55.2 | opamp_b fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 82.2 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 56.7 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 53.3 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 79.8 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 41.5 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 53.3 | opamp_b fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 105.3 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 13.0 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 12.8 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 64.2 | opamp_b fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.328 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.31 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 0 | opamp_b fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 18.9 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 4.34e-15 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 66.0 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_b fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 10.9 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | ugf_last | 143.7 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | pm_last | 68.5 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | n_cross | 1 | opamp_b fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.292 | opamp_b fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.68 | opamp_b fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 100.2 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 125.1 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | 13.1 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 11.5 | opamp_b fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -0.633 | opamp_b fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 517.0 | opamp_b fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 57.4 | opamp_b fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 92.8 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 59.6 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 55.2 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 84.5 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 41.9 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 55.2 | opamp_b fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 104.9 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 12.7 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 12.5 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 62.6 | opamp_b fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.302 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.48 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 1 | opamp_b fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 19.4 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 6.51e-15 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 66.3 | opamp_b fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_b fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | 9.87 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | ugf_last | 157.1 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | pm_last | 70.0 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | n_cross | 1 | opamp_b fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.222 | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.38 | opamp_b fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 80.4 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 113.7 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | 15.6 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 12.3 | opamp_b fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | 0.00247 | opamp_b fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 409.2 | opamp_b fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 42.8 | opamp_b fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 74.3 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 65.7 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 71.2 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 74.8 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 41.5 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 71.0 | opamp_b fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 90.5 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 11.1 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 11.0 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 54.8 | opamp_b fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.189 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.04 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 1 | opamp_b fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 15.0 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.18e-20 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 71.5 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_b fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | 11.4 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | ugf_last | 146.9 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | pm_last | 70.8 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | n_cross | 1 | opamp_b fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.23 | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.55 | opamp_b fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 84.1 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 116.5 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | 13.8 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 10.7 | opamp_b fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | -0.0289 | opamp_b fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 428.2 | opamp_b fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 46.4 | opamp_b fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 75.8 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 66.5 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 71.5 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 76.2 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 42.1 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 71.3 | opamp_b fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 90.1 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 10.8 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 10.6 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 53.0 | opamp_b fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.163 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.22 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 1 | opamp_b fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 15.5 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 3.11e-20 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 70.2 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_b fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | 11.6 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | ugf_last | 152.6 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | pm_last | 70.6 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | n_cross | 1 | opamp_b fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.238 | opamp_b fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.73 | opamp_b fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 88.1 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 120.9 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | 13.1 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 10.1 | opamp_b fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | -0.0565 | opamp_b fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 446.9 | opamp_b fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 48.5 | opamp_b fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 76.6 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 67.1 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 71.5 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 76.8 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 42.5 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 71.3 | opamp_b fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 89.6 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 10.4 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 10.2 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 51.4 | opamp_b fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.139 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.4 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 1 | opamp_b fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 16.0 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 4.45e-19 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 72.3 | opamp_b fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_b fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | 10.1 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | ugf_last | 175.3 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | pm_last | 70.5 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | n_cross | 1 | opamp_b fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.189 | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.41 | opamp_b fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 70.9 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 104.2 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | 15.8 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 12.1 | opamp_b fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | 0.304 | opamp_b fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 358.4 | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 36.4 | opamp_b fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 73.9 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 64.4 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 76.0 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 74.1 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 42.0 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 75.4 | opamp_b fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 76.6 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 9.37 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 9.2 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 46.0 | opamp_b fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.0954 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 0.973 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_b fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 12.6 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 5e-25 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 78.9 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_b fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | 12.0 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | ugf_last | 159.6 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | pm_last | 72.2 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | n_cross | 1 | opamp_b fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.196 | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.59 | opamp_b fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 74.9 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 107.2 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | 14.0 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 10.4 | opamp_b fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | 0.272 | opamp_b fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 378.4 | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 39.8 | opamp_b fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 75.6 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 65.1 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 76.4 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 75.7 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 42.6 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 75.9 | opamp_b fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 76.0 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 9 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 8.82 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 44.2 | opamp_b fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.074 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.15 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_b fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 13.1 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 9.96e-10 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.48 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 76.1 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_b fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | 12.3 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | ugf_last | 167.3 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | pm_last | 71.9 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | n_cross | 1 | opamp_b fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.203 | opamp_b fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.76 | opamp_b fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 79.2 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 111.9 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | 13.2 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 9.77 | opamp_b fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | 0.244 | opamp_b fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 398.2 | opamp_b fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 41.7 | opamp_b fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 76.5 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 65.7 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 76.2 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 76.5 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 43.2 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 75.8 | opamp_b fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 75.5 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 8.67 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 8.48 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 42.6 | opamp_b fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.0575 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.33 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_b fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 13.6 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 0.000146 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.6 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 76.8 | opamp_b fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_b fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | 11.4 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | ugf_last | 123.5 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | pm_last | 68.4 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | n_cross | 1 | opamp_b sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.248 | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.36 | opamp_b sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 80.8 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 114.8 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | 14.9 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 11.2 | opamp_b sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.664 | opamp_b sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 430.0 | opamp_b sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 49.8 | opamp_b sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 73.0 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 70.6 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 65.5 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 73.3 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 40.9 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 65.4 | opamp_b sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 99.3 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 13.5 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 13.3 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 66.3 | opamp_b sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.0399 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.907 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_b sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 17.2 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 6.94e-14 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 69.5 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_b sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | 11.7 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | ugf_last | 128.4 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | pm_last | 68.5 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | n_cross | 1 | opamp_b sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.257 | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.54 | opamp_b sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 84.8 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 118.4 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | 14.1 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 10.7 | opamp_b sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | -0.697 | opamp_b sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 448.9 | opamp_b sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 51.8 | opamp_b sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 75.7 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 70.3 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 67.0 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 75.9 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 41.3 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 66.9 | opamp_b sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 99.4 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 13.1 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 12.9 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 64.5 | opamp_b sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.0349 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.09 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_b sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 17.8 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 8.01e-14 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 69.6 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_b sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | 11.8 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | ugf_last | 133.6 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | pm_last | 68.6 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | n_cross | 1 | opamp_b sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.265 | opamp_b sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.71 | opamp_b sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 88.7 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 122.2 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | 13.4 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 10.3 | opamp_b sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | -0.725 | opamp_b sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 467.4 | opamp_b sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 53.7 | opamp_b sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 76.5 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 70.0 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 67.6 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 76.6 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 41.7 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 67.5 | opamp_b sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 99.5 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 12.8 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 12.6 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 62.9 | opamp_b sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.0317 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.26 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_b sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 18.3 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 9.26e-14 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 70.3 | opamp_b sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_b sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | 12.7 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | ugf_last | 121.9 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | pm_last | 71.7 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | n_cross | 1 | opamp_b sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.208 | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.4 | opamp_b sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 69.5 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 102.4 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 15.4 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | 11.0 | opamp_b sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | -0.252 | opamp_b sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 366.5 | opamp_b sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 41.7 | opamp_b sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 70.1 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 67.4 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 66.7 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 70.3 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 41.0 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 66.5 | opamp_b sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 86.9 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 11.4 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 11.2 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 55.8 | opamp_b sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.011 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.808 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_b sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 14.3 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 4.25e-19 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 75.1 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_b sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | 12.8 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | ugf_last | 129.4 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | pm_last | 71.5 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | n_cross | 1 | opamp_b sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.215 | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.58 | opamp_b sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 74.0 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 106.2 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | 14.3 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | 10.4 | opamp_b sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | -0.293 | opamp_b sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 387.4 | opamp_b sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 43.8 | opamp_b sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 74.8 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 67.6 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 69.7 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 74.9 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 41.5 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 69.4 | opamp_b sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 86.8 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 10.9 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 10.7 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 53.7 | opamp_b sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.00987 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 0.987 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_b sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 14.9 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.39e-19 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 75.5 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_b sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | 13.0 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | ugf_last | 136.7 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | pm_last | 71.4 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | n_cross | 1 | opamp_b sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.222 | opamp_b sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.76 | opamp_b sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 78.4 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 110.7 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | 13.5 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | 9.9 | opamp_b sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.323 | opamp_b sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 407.7 | opamp_b sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 45.8 | opamp_b sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 76.3 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 67.8 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 70.5 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 76.3 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 42.0 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 70.3 | opamp_b sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 86.7 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 10.6 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 10.4 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 51.9 | opamp_b sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.00916 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.17 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_b sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 15.5 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.77e-19 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 76.1 | opamp_b sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_b sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 13.6 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | ugf_last | 122.0 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | pm_last | 73.8 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | n_cross | 1 | opamp_b sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.176 | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.44 | opamp_b sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 58.8 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 90.5 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 17.1 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | 11.1 | opamp_b sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | 0.0534 | opamp_b sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 311.7 | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 35.0 | opamp_b sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 66.8 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 66.7 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 64.7 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 66.9 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 41.0 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 64.5 | opamp_b sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 74.1 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 9.73 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 9.55 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 47.6 | opamp_b sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.738 | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 11.9 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 3.01e-25 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 79.6 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_b sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | 13.8 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | ugf_last | 132.9 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | pm_last | 73.3 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | n_cross | 1 | opamp_b sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.182 | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.61 | opamp_b sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 63.8 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 93.7 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 14.8 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | 10.4 | opamp_b sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | 0.00264 | opamp_b sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 334.2 | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 37.1 | opamp_b sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 74.2 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 67.0 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 70.0 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 74.2 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 41.8 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 69.8 | opamp_b sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 73.8 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 9.25 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 9.06 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 45.3 | opamp_b sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.917 | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 12.6 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 4.76e-25 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 79.9 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_b sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | 13.9 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | ugf_last | 142.6 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | pm_last | 73.1 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | n_cross | 1 | opamp_b sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.189 | opamp_b sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.79 | opamp_b sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 68.4 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 98.7 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | 13.8 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | 9.82 | opamp_b sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | -0.0274 | opamp_b sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 355.8 | opamp_b sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 39.2 | opamp_b sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 76.4 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 67.3 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 71.3 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 76.2 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 42.4 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 71.1 | opamp_b sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 73.6 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 8.87 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 8.67 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 43.4 | opamp_b sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.1 | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_b sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 13.2 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 7.28e-25 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 80.3 | opamp_b sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_b sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 10.1 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | ugf_last | 138.5 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | pm_last | 67.3 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | n_cross | 1 | opamp_b ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.254 | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.35 | opamp_b ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 84.1 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 119.3 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 14.7 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 12.2 | opamp_b ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | -0.368 | opamp_b ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 442.8 | opamp_b ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 49.6 | opamp_b ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 73.7 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 71.2 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 65.6 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 74.3 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 41.0 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 65.5 | opamp_b ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 100.4 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 13.4 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 13.2 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 65.8 | opamp_b ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.1 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.946 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_b ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 17.6 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.15e-15 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 69.4 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_b ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | 11.0 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | ugf_last | 135.9 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | pm_last | 67.8 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | n_cross | 1 | opamp_b ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.264 | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.53 | opamp_b ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 87.9 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 121.9 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 13.8 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 11.1 | opamp_b ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | -0.399 | opamp_b ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 461.5 | opamp_b ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 52.5 | opamp_b ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 76.0 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 70.9 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 66.9 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 76.3 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 41.5 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 66.8 | opamp_b ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 100.5 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 13.0 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 12.8 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 64.0 | opamp_b ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.0841 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.12 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_b ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 18.1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 4.91e-15 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 69.1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_b ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | 11.2 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | ugf_last | 140.4 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | pm_last | 67.9 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | n_cross | 1 | opamp_b ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.272 | opamp_b ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.7 | opamp_b ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 91.8 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 125.8 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | 13.2 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 10.7 | opamp_b ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | -0.427 | opamp_b ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 479.8 | opamp_b ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 54.5 | opamp_b ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 76.7 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 70.5 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 67.5 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 76.8 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 41.8 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 67.5 | opamp_b ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 100.5 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 12.7 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 12.5 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 62.4 | opamp_b ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.0714 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.3 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_b ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 18.7 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.86e-15 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 69.7 | opamp_b ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_b ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | 11.1 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | ugf_last | 138.4 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | pm_last | 71.3 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | n_cross | 1 | opamp_b ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.212 | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.4 | opamp_b ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 72.5 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 107.1 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 15.4 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | 11.9 | opamp_b ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | 0.0548 | opamp_b ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 377.8 | opamp_b ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 41.6 | opamp_b ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 71.1 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 66.4 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 68.9 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 71.4 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 41.2 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 68.6 | opamp_b ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 87.4 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 11.2 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 11.0 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 55.1 | opamp_b ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.0261 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.85 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 1 | opamp_b ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 14.6 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.16e-20 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 74.5 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_b ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | 12.0 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | ugf_last | 139.0 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | pm_last | 71.1 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | n_cross | 1 | opamp_b ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.22 | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.57 | opamp_b ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 76.8 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 110.3 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | 14.1 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | 10.8 | opamp_b ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | 0.0152 | opamp_b ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 398.3 | opamp_b ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 44.3 | opamp_b ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 74.6 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 66.8 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 71.2 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 74.8 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 41.7 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 71.0 | opamp_b ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 87.2 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 10.8 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 10.6 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 53.1 | opamp_b ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.0229 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.03 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_b ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 15.2 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.6e-20 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 74.9 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_b ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | 12.2 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | ugf_last | 145.7 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | pm_last | 70.9 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | n_cross | 1 | opamp_b ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.227 | opamp_b ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.75 | opamp_b ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 81.1 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 114.8 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | 13.4 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | 10.2 | opamp_b ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | -0.0157 | opamp_b ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 418.3 | opamp_b ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 46.4 | opamp_b ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 75.8 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 67.0 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 71.9 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 75.9 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 42.2 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 71.6 | opamp_b ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 87.1 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 10.5 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 10.2 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 51.3 | opamp_b ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.0203 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.21 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_b ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 15.7 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.23e-20 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 75.5 | opamp_b ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_b ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | 11.7 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | ugf_last | 143.8 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | pm_last | 73.5 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | n_cross | 1 | opamp_b ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.179 | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.43 | opamp_b ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 61.8 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 94.7 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 16.6 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | 12.1 | opamp_b ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | 0.357 | opamp_b ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 322.5 | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 34.8 | opamp_b ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 68.9 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 65.9 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 67.7 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 69.0 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 41.3 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 67.4 | opamp_b ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 74.2 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 9.55 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 9.37 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 46.8 | opamp_b ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.00719 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.782 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_b ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 12.1 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 3.75e-27 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 80.6 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_b ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | 12.7 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | ugf_last | 146.2 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | pm_last | 73.0 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | n_cross | 1 | opamp_b ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.186 | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.61 | opamp_b ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 66.5 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 98.0 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | 14.7 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | 10.9 | opamp_b ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | 0.311 | opamp_b ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 344.4 | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 37.6 | opamp_b ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 74.0 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 66.3 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 71.8 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 74.0 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 42.1 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 71.5 | opamp_b ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 73.8 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 9.11 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 8.92 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 44.6 | opamp_b ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.00604 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 0.961 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_b ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 12.7 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 8.52e-27 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 79.1 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_b ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | 12.9 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | ugf_last | 155.4 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | pm_last | 72.7 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | n_cross | 1 | opamp_b ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.192 | opamp_b ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.78 | opamp_b ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 71.0 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 102.9 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | 13.7 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | 10.2 | opamp_b ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | 0.279 | opamp_b ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 365.6 | opamp_b ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 39.6 | opamp_b ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 75.7 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 66.6 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 72.9 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 75.6 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 42.7 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 72.6 | opamp_b ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 73.5 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 8.75 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 8.54 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 42.8 | opamp_b ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.00516 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.14 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_b ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 13.3 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.76e-26 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 79.6 | opamp_b ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_b ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | 10.6 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | ugf_last | 133.0 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | pm_last | 68.3 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | n_cross | 1 | opamp_b tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.256 | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.35 | opamp_b tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 86.0 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 118.8 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | 14.5 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 11.7 | opamp_b tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.581 | opamp_b tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 451.6 | opamp_b tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 50.7 | opamp_b tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 77.4 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 109.8 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 62.4 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 78.3 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 41.1 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 62.3 | opamp_b tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 101.5 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 13.4 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 13.2 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 65.9 | opamp_b tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.157 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.02 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 1 | opamp_b tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 17.6 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.5e-14 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 68.1 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_b tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | 11.2 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | ugf_last | 134.8 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | pm_last | 68.3 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | n_cross | 1 | opamp_b tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.265 | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.52 | opamp_b tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 89.8 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 122.3 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | 13.7 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 10.9 | opamp_b tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.603 | opamp_b tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 469.8 | opamp_b tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 53.1 | opamp_b tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 78.6 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 83.8 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 63.6 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 78.9 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 41.5 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 63.6 | opamp_b tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 101.4 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 13.0 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 12.8 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 64.1 | opamp_b tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.129 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.2 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 1 | opamp_b tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 18.1 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.88e-14 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 67.9 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_b tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | 11.3 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | ugf_last | 139.8 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | pm_last | 68.3 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | n_cross | 1 | opamp_b tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.274 | opamp_b tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.7 | opamp_b tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 93.7 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 126.3 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | 13.1 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 10.4 | opamp_b tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.624 | opamp_b tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 487.7 | opamp_b tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 55.0 | opamp_b tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 78.6 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 78.6 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 64.5 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 78.8 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 41.9 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 64.5 | opamp_b tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 101.3 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 12.7 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 12.5 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 62.5 | opamp_b tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.104 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.38 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 1 | opamp_b tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 18.6 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.41e-14 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 68.5 | opamp_b tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_b tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | 11.6 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | ugf_last | 135.4 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | pm_last | 71.4 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | n_cross | 1 | opamp_b tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.214 | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.39 | opamp_b tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 75.1 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 108.2 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | 14.8 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 11.2 | opamp_b tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | -0.133 | opamp_b tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 389.0 | opamp_b tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 42.7 | opamp_b tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 73.6 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 67.3 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 69.3 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 74.0 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 41.4 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 69.1 | opamp_b tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 88.1 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 11.1 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 11.0 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 54.8 | opamp_b tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.0422 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.923 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_b tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 14.6 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 6.56e-20 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 73.2 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 0 | opamp_b tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | 12.1 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | ugf_last | 139.7 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | pm_last | 71.1 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | n_cross | 1 | opamp_b tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.222 | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.57 | opamp_b tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 79.3 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 112.2 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 13.9 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 10.4 | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | -0.165 | opamp_b tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 408.9 | opamp_b tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 45.1 | opamp_b tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 75.9 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 67.6 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 70.6 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 76.1 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 41.9 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 70.4 | opamp_b tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 87.8 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 10.8 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 10.6 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 52.8 | opamp_b tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.034 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.1 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_b tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 15.2 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1.03e-19 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 73.7 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 0 | opamp_b tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 65.1 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.003 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 135.0 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | 4.71 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 77.3 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -6.27 | opamp_b tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.32 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 1.87 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.418 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | 12.3 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | ugf_last | 146.7 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | pm_last | 70.9 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | n_cross | 1 | opamp_b tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.229 | opamp_b tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.74 | opamp_b tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 83.5 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 116.7 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | 13.1 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 9.89 | opamp_b tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | -0.192 | opamp_b tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 428.5 | opamp_b tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 47.1 | opamp_b tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 76.7 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 67.7 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 71.0 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 76.8 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 42.4 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 70.9 | opamp_b tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 87.5 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 10.4 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 10.2 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 51.1 | opamp_b tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.0289 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.28 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_b tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 15.7 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.72e-19 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 74.4 | opamp_b tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 0 | opamp_b tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | 12.4 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | ugf_last | 142.1 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | pm_last | 73.3 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | n_cross | 1 | opamp_b tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.182 | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.42 | opamp_b tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 65.3 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 97.0 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 15.4 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | 11.2 | opamp_b tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | 0.163 | opamp_b tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 337.1 | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 36.2 | opamp_b tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 72.4 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 66.3 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 70.0 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 72.6 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 41.8 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 69.8 | opamp_b tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 74.7 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 9.41 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 9.23 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 46.1 | opamp_b tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.0119 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.856 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 1 | opamp_b tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 12.3 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 4.21e-26 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 77.5 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_b tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | 12.9 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | ugf_last | 148.6 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | pm_last | 72.7 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | n_cross | 1 | opamp_b tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.189 | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.6 | opamp_b tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 69.8 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 101.3 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | 14.2 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | 10.3 | opamp_b tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | 0.128 | opamp_b tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 358.3 | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 38.6 | opamp_b tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 75.7 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 66.7 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 72.2 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 75.6 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 42.4 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 72.0 | opamp_b tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 74.3 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 9 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 8.81 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 44.1 | opamp_b tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.0098 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.03 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_b tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 12.8 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 2.08e-25 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 78.0 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_b tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | 13.1 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | ugf_last | 157.9 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | pm_last | 72.4 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | n_cross | 1 | opamp_b tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.195 | opamp_b tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.78 | opamp_b tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 74.3 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 106.3 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 13.3 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | 9.7 | opamp_b tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | 0.101 | opamp_b tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 379.2 | opamp_b tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 40.7 | opamp_b tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 76.8 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 67.0 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 72.9 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 76.7 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 43.0 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 72.6 | opamp_b tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 73.9 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 8.65 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 8.45 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 42.4 | opamp_b tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.00848 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.21 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_b tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 13.4 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.24e-19 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 78.7 | opamp_b tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_b tt_m40C_1p98V startup |
