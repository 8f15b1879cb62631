# opamp_a: Miller, res_high_po nulling resistor (45 corners)

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 60.3 | fs_125C_1p62V | >= 60 | >= 60 | 0.317 | 0/45 |
| Unity-gain frequency of the loop gain | MHz | 123.1 | sf_m40C_1p62V | >= 100 | >= 100 | 23.1 | 0/45 |
| Phase margin, unity-gain buffer, 2 pF | deg | 66.1 | ss_125C_1p62V | >= 60 | >= 60 | 6.14 | 0/45 |
| Linear output range (open-loop gain above half its peak) | V | 1.06 | fs_125C_1p62V | >= 1.0 | >= 1.0 | 0.0592 | 0/45 |
| Slew rate, 10-90 %, slower edge | V/us | 60.5 | sf_m40C_1p62V | >= 50 | >= 50 | 10.5 | 0/45 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 16.0 | sf_m40C_1p62V | <= 20 | <= 20 | 4.02 | 0/45 |
| Input offset, mismatch sigma | mV | 1.81 | tt_27C_1p80V | <= 2 | <= 2 | 0.189 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 555.5 | fs_125C_1p98V | <= 600 | <= 600 | 44.5 | 0/45 |
| Area | mm2 | 0.0140 | ff_125C_1p62V | <= 0.015 | <= 0.015 | 0.0010 | 0/45 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.495 mV over 64 samples, 95 % interval 1.274 .. 1.811 mV; the offset row holds the upper end.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_125C_1p62V | dc_gain (dB) | 62.9 | 60 | 60 | 2.91 | PASS | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p80V | dc_gain (dB) | 63.3 | 60 | 60 | 3.33 | PASS | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p98V | dc_gain (dB) | 63.7 | 60 | 60 | 3.66 | PASS | opamp_a ff_125C_1p98V loopgain |
| ff_27C_1p62V | dc_gain (dB) | 64.4 | 60 | 60 | 4.42 | PASS | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p80V | dc_gain (dB) | 64.7 | 60 | 60 | 4.66 | PASS | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p98V | dc_gain (dB) | 64.8 | 60 | 60 | 4.85 | PASS | opamp_a ff_27C_1p98V loopgain |
| ff_m40C_1p62V | dc_gain (dB) | 64.7 | 60 | 60 | 4.72 | PASS | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | dc_gain (dB) | 65.0 | 60 | 60 | 4.96 | PASS | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | dc_gain (dB) | 65.2 | 60 | 60 | 5.16 | PASS | opamp_a ff_m40C_1p98V loopgain |
| fs_125C_1p62V | dc_gain (dB) | 60.3 | 60 | 60 | 0.317 | PASS | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p80V | dc_gain (dB) | 61.3 | 60 | 60 | 1.34 | PASS | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p98V | dc_gain (dB) | 62.1 | 60 | 60 | 2.12 | PASS | opamp_a fs_125C_1p98V loopgain |
| fs_27C_1p62V | dc_gain (dB) | 63.9 | 60 | 60 | 3.93 | PASS | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p80V | dc_gain (dB) | 64.3 | 60 | 60 | 4.33 | PASS | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p98V | dc_gain (dB) | 64.6 | 60 | 60 | 4.65 | PASS | opamp_a fs_27C_1p98V loopgain |
| fs_m40C_1p62V | dc_gain (dB) | 64.7 | 60 | 60 | 4.73 | PASS | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | dc_gain (dB) | 65.0 | 60 | 60 | 5.02 | PASS | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | dc_gain (dB) | 65.3 | 60 | 60 | 5.27 | PASS | opamp_a fs_m40C_1p98V loopgain |
| sf_125C_1p62V | dc_gain (dB) | 64.4 | 60 | 60 | 4.39 | PASS | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p80V | dc_gain (dB) | 64.5 | 60 | 60 | 4.54 | PASS | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p98V | dc_gain (dB) | 64.7 | 60 | 60 | 4.66 | PASS | opamp_a sf_125C_1p98V loopgain |
| sf_27C_1p62V | dc_gain (dB) | 64.7 | 60 | 60 | 4.7 | PASS | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p80V | dc_gain (dB) | 64.9 | 60 | 60 | 4.88 | PASS | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p98V | dc_gain (dB) | 65.0 | 60 | 60 | 5.02 | PASS | opamp_a sf_27C_1p98V loopgain |
| sf_m40C_1p62V | dc_gain (dB) | 64.5 | 60 | 60 | 4.51 | PASS | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | dc_gain (dB) | 64.8 | 60 | 60 | 4.77 | PASS | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | dc_gain (dB) | 65.0 | 60 | 60 | 4.98 | PASS | opamp_a sf_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 64.3 | 60 | 60 | 4.31 | PASS | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p80V | dc_gain (dB) | 64.6 | 60 | 60 | 4.56 | PASS | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p98V | dc_gain (dB) | 64.7 | 60 | 60 | 4.75 | PASS | opamp_a ss_125C_1p98V loopgain |
| ss_27C_1p62V | dc_gain (dB) | 64.9 | 60 | 60 | 4.93 | PASS | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p80V | dc_gain (dB) | 65.1 | 60 | 60 | 5.13 | PASS | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p98V | dc_gain (dB) | 65.3 | 60 | 60 | 5.28 | PASS | opamp_a ss_27C_1p98V loopgain |
| ss_m40C_1p62V | dc_gain (dB) | 64.9 | 60 | 60 | 4.87 | PASS | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | dc_gain (dB) | 65.1 | 60 | 60 | 5.12 | PASS | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | dc_gain (dB) | 65.3 | 60 | 60 | 5.32 | PASS | opamp_a ss_m40C_1p98V loopgain |
| tt_125C_1p62V | dc_gain (dB) | 63.7 | 60 | 60 | 3.72 | PASS | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p80V | dc_gain (dB) | 64.0 | 60 | 60 | 4.04 | PASS | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p98V | dc_gain (dB) | 64.3 | 60 | 60 | 4.28 | PASS | opamp_a tt_125C_1p98V loopgain |
| tt_27C_1p62V | dc_gain (dB) | 64.7 | 60 | 60 | 4.72 | PASS | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 64.9 | 60 | 60 | 4.93 | PASS | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p98V | dc_gain (dB) | 65.1 | 60 | 60 | 5.1 | PASS | opamp_a tt_27C_1p98V loopgain |
| tt_m40C_1p62V | dc_gain (dB) | 64.8 | 60 | 60 | 4.83 | PASS | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | dc_gain (dB) | 65.1 | 60 | 60 | 5.07 | PASS | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | dc_gain (dB) | 65.3 | 60 | 60 | 5.27 | PASS | opamp_a tt_m40C_1p98V loopgain |
| ff_125C_1p62V | gbw (MHz) | 133.1 | 100 | 100 | 33.1 | PASS | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p80V | gbw (MHz) | 143.0 | 100 | 100 | 43.0 | PASS | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p98V | gbw (MHz) | 153.3 | 100 | 100 | 53.3 | PASS | opamp_a ff_125C_1p98V loopgain |
| ff_27C_1p62V | gbw (MHz) | 139.4 | 100 | 100 | 39.4 | PASS | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p80V | gbw (MHz) | 152.9 | 100 | 100 | 52.9 | PASS | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p98V | gbw (MHz) | 167.2 | 100 | 100 | 67.2 | PASS | opamp_a ff_27C_1p98V loopgain |
| ff_m40C_1p62V | gbw (MHz) | 149.2 | 100 | 100 | 49.2 | PASS | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | gbw (MHz) | 168.2 | 100 | 100 | 68.2 | PASS | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 188.8 | 100 | 100 | 88.8 | PASS | opamp_a ff_m40C_1p98V loopgain |
| fs_125C_1p62V | gbw (MHz) | 131.3 | 100 | 100 | 31.3 | PASS | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p80V | gbw (MHz) | 141.8 | 100 | 100 | 41.8 | PASS | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p98V | gbw (MHz) | 152.5 | 100 | 100 | 52.5 | PASS | opamp_a fs_125C_1p98V loopgain |
| fs_27C_1p62V | gbw (MHz) | 139.0 | 100 | 100 | 39.0 | PASS | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p80V | gbw (MHz) | 152.0 | 100 | 100 | 52.0 | PASS | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p98V | gbw (MHz) | 165.8 | 100 | 100 | 65.8 | PASS | opamp_a fs_27C_1p98V loopgain |
| fs_m40C_1p62V | gbw (MHz) | 149.7 | 100 | 100 | 49.7 | PASS | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | gbw (MHz) | 167.7 | 100 | 100 | 67.7 | PASS | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | gbw (MHz) | 187.3 | 100 | 100 | 87.3 | PASS | opamp_a fs_m40C_1p98V loopgain |
| sf_125C_1p62V | gbw (MHz) | 124.9 | 100 | 100 | 24.9 | PASS | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p80V | gbw (MHz) | 134.3 | 100 | 100 | 34.3 | PASS | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p98V | gbw (MHz) | 143.7 | 100 | 100 | 43.7 | PASS | opamp_a sf_125C_1p98V loopgain |
| sf_27C_1p62V | gbw (MHz) | 124.4 | 100 | 100 | 24.4 | PASS | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p80V | gbw (MHz) | 137.4 | 100 | 100 | 37.4 | PASS | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p98V | gbw (MHz) | 150.3 | 100 | 100 | 50.3 | PASS | opamp_a sf_27C_1p98V loopgain |
| sf_m40C_1p62V | gbw (MHz) | 123.1 | 100 | 100 | 23.1 | PASS | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | gbw (MHz) | 141.2 | 100 | 100 | 41.2 | PASS | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | gbw (MHz) | 159.0 | 100 | 100 | 59.0 | PASS | opamp_a sf_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 126.5 | 100 | 100 | 26.5 | PASS | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p80V | gbw (MHz) | 135.8 | 100 | 100 | 35.8 | PASS | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p98V | gbw (MHz) | 145.1 | 100 | 100 | 45.1 | PASS | opamp_a ss_125C_1p98V loopgain |
| ss_27C_1p62V | gbw (MHz) | 127.9 | 100 | 100 | 27.9 | PASS | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p80V | gbw (MHz) | 140.6 | 100 | 100 | 40.6 | PASS | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p98V | gbw (MHz) | 153.6 | 100 | 100 | 53.6 | PASS | opamp_a ss_27C_1p98V loopgain |
| ss_m40C_1p62V | gbw (MHz) | 129.4 | 100 | 100 | 29.4 | PASS | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | gbw (MHz) | 146.9 | 100 | 100 | 46.9 | PASS | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | gbw (MHz) | 164.9 | 100 | 100 | 64.9 | PASS | opamp_a ss_m40C_1p98V loopgain |
| tt_125C_1p62V | gbw (MHz) | 129.9 | 100 | 100 | 29.9 | PASS | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p80V | gbw (MHz) | 139.4 | 100 | 100 | 39.4 | PASS | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p98V | gbw (MHz) | 149.2 | 100 | 100 | 49.2 | PASS | opamp_a tt_125C_1p98V loopgain |
| tt_27C_1p62V | gbw (MHz) | 134.3 | 100 | 100 | 34.3 | PASS | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 147.4 | 100 | 100 | 47.4 | PASS | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p98V | gbw (MHz) | 161.1 | 100 | 100 | 61.1 | PASS | opamp_a tt_27C_1p98V loopgain |
| tt_m40C_1p62V | gbw (MHz) | 140.3 | 100 | 100 | 40.3 | PASS | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | gbw (MHz) | 158.5 | 100 | 100 | 58.5 | PASS | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | gbw (MHz) | 177.9 | 100 | 100 | 77.9 | PASS | opamp_a tt_m40C_1p98V loopgain |
| ff_125C_1p62V | pm (deg) | 67.4 | 60 | 60 | 7.42 | PASS | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p80V | pm (deg) | 67.2 | 60 | 60 | 7.21 | PASS | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p98V | pm (deg) | 66.8 | 60 | 60 | 6.85 | PASS | opamp_a ff_125C_1p98V loopgain |
| ff_27C_1p62V | pm (deg) | 70.8 | 60 | 60 | 10.8 | PASS | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p80V | pm (deg) | 70.5 | 60 | 60 | 10.5 | PASS | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p98V | pm (deg) | 69.9 | 60 | 60 | 9.89 | PASS | opamp_a ff_27C_1p98V loopgain |
| ff_m40C_1p62V | pm (deg) | 73.0 | 60 | 60 | 13.0 | PASS | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p80V | pm (deg) | 72.3 | 60 | 60 | 12.3 | PASS | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_a ff_m40C_1p98V loopgain |
| fs_125C_1p62V | pm (deg) | 67.7 | 60 | 60 | 7.7 | PASS | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p80V | pm (deg) | 67.3 | 60 | 60 | 7.25 | PASS | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p98V | pm (deg) | 66.7 | 60 | 60 | 6.68 | PASS | opamp_a fs_125C_1p98V loopgain |
| fs_27C_1p62V | pm (deg) | 70.1 | 60 | 60 | 10.1 | PASS | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p80V | pm (deg) | 69.8 | 60 | 60 | 9.76 | PASS | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p98V | pm (deg) | 69.2 | 60 | 60 | 9.17 | PASS | opamp_a fs_27C_1p98V loopgain |
| fs_m40C_1p62V | pm (deg) | 72.1 | 60 | 60 | 12.1 | PASS | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p80V | pm (deg) | 71.5 | 60 | 60 | 11.5 | PASS | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p98V | pm (deg) | 70.3 | 60 | 60 | 10.3 | PASS | opamp_a fs_m40C_1p98V loopgain |
| sf_125C_1p62V | pm (deg) | 66.8 | 60 | 60 | 6.81 | PASS | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p80V | pm (deg) | 67.0 | 60 | 60 | 6.96 | PASS | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p98V | pm (deg) | 67.0 | 60 | 60 | 6.96 | PASS | opamp_a sf_125C_1p98V loopgain |
| sf_27C_1p62V | pm (deg) | 71.2 | 60 | 60 | 11.2 | PASS | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p80V | pm (deg) | 71.3 | 60 | 60 | 11.3 | PASS | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p98V | pm (deg) | 71.2 | 60 | 60 | 11.2 | PASS | opamp_a sf_27C_1p98V loopgain |
| sf_m40C_1p62V | pm (deg) | 74.0 | 60 | 60 | 14.0 | PASS | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p80V | pm (deg) | 74.1 | 60 | 60 | 14.1 | PASS | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p98V | pm (deg) | 73.7 | 60 | 60 | 13.7 | PASS | opamp_a sf_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 66.1 | 60 | 60 | 6.14 | PASS | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p80V | pm (deg) | 66.2 | 60 | 60 | 6.23 | PASS | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p98V | pm (deg) | 66.2 | 60 | 60 | 6.17 | PASS | opamp_a ss_125C_1p98V loopgain |
| ss_27C_1p62V | pm (deg) | 70.2 | 60 | 60 | 10.2 | PASS | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p80V | pm (deg) | 70.3 | 60 | 60 | 10.3 | PASS | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p98V | pm (deg) | 70.1 | 60 | 60 | 10.1 | PASS | opamp_a ss_27C_1p98V loopgain |
| ss_m40C_1p62V | pm (deg) | 73.0 | 60 | 60 | 13.0 | PASS | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p80V | pm (deg) | 72.9 | 60 | 60 | 12.9 | PASS | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p98V | pm (deg) | 72.4 | 60 | 60 | 12.4 | PASS | opamp_a ss_m40C_1p98V loopgain |
| tt_125C_1p62V | pm (deg) | 66.7 | 60 | 60 | 6.71 | PASS | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p80V | pm (deg) | 66.7 | 60 | 60 | 6.68 | PASS | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p98V | pm (deg) | 66.5 | 60 | 60 | 6.5 | PASS | opamp_a tt_125C_1p98V loopgain |
| tt_27C_1p62V | pm (deg) | 70.5 | 60 | 60 | 10.5 | PASS | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 70.3 | 60 | 60 | 10.3 | PASS | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p98V | pm (deg) | 70.0 | 60 | 60 | 9.95 | PASS | opamp_a tt_27C_1p98V loopgain |
| tt_m40C_1p62V | pm (deg) | 73.0 | 60 | 60 | 13.0 | PASS | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p80V | pm (deg) | 72.6 | 60 | 60 | 12.6 | PASS | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p98V | pm (deg) | 71.8 | 60 | 60 | 11.8 | PASS | opamp_a tt_m40C_1p98V loopgain |
| ff_125C_1p62V | out_range (V) | 1.08 | 1.0 | 1.0 | 0.0834 | PASS | opamp_a ff_125C_1p62V outrange |
| ff_125C_1p80V | out_range (V) | 1.25 | 1.0 | 1.0 | 0.248 | PASS | opamp_a ff_125C_1p80V outrange |
| ff_125C_1p98V | out_range (V) | 1.41 | 1.0 | 1.0 | 0.415 | PASS | opamp_a ff_125C_1p98V outrange |
| ff_27C_1p62V | out_range (V) | 1.17 | 1.0 | 1.0 | 0.169 | PASS | opamp_a ff_27C_1p62V outrange |
| ff_27C_1p80V | out_range (V) | 1.34 | 1.0 | 1.0 | 0.337 | PASS | opamp_a ff_27C_1p80V outrange |
| ff_27C_1p98V | out_range (V) | 1.5 | 1.0 | 1.0 | 0.505 | PASS | opamp_a ff_27C_1p98V outrange |
| ff_m40C_1p62V | out_range (V) | 1.23 | 1.0 | 1.0 | 0.233 | PASS | opamp_a ff_m40C_1p62V outrange |
| ff_m40C_1p80V | out_range (V) | 1.4 | 1.0 | 1.0 | 0.402 | PASS | opamp_a ff_m40C_1p80V outrange |
| ff_m40C_1p98V | out_range (V) | 1.57 | 1.0 | 1.0 | 0.571 | PASS | opamp_a ff_m40C_1p98V outrange |
| fs_125C_1p62V | out_range (V) | 1.06 | 1.0 | 1.0 | 0.0592 | PASS | opamp_a fs_125C_1p62V outrange |
| fs_125C_1p80V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.224 | PASS | opamp_a fs_125C_1p80V outrange |
| fs_125C_1p98V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.389 | PASS | opamp_a fs_125C_1p98V outrange |
| fs_27C_1p62V | out_range (V) | 1.16 | 1.0 | 1.0 | 0.156 | PASS | opamp_a fs_27C_1p62V outrange |
| fs_27C_1p80V | out_range (V) | 1.32 | 1.0 | 1.0 | 0.323 | PASS | opamp_a fs_27C_1p80V outrange |
| fs_27C_1p98V | out_range (V) | 1.49 | 1.0 | 1.0 | 0.491 | PASS | opamp_a fs_27C_1p98V outrange |
| fs_m40C_1p62V | out_range (V) | 1.22 | 1.0 | 1.0 | 0.222 | PASS | opamp_a fs_m40C_1p62V outrange |
| fs_m40C_1p80V | out_range (V) | 1.39 | 1.0 | 1.0 | 0.391 | PASS | opamp_a fs_m40C_1p80V outrange |
| fs_m40C_1p98V | out_range (V) | 1.56 | 1.0 | 1.0 | 0.56 | PASS | opamp_a fs_m40C_1p98V outrange |
| sf_125C_1p62V | out_range (V) | 1.11 | 1.0 | 1.0 | 0.113 | PASS | opamp_a sf_125C_1p62V outrange |
| sf_125C_1p80V | out_range (V) | 1.28 | 1.0 | 1.0 | 0.279 | PASS | opamp_a sf_125C_1p80V outrange |
| sf_125C_1p98V | out_range (V) | 1.45 | 1.0 | 1.0 | 0.446 | PASS | opamp_a sf_125C_1p98V outrange |
| sf_27C_1p62V | out_range (V) | 1.2 | 1.0 | 1.0 | 0.196 | PASS | opamp_a sf_27C_1p62V outrange |
| sf_27C_1p80V | out_range (V) | 1.36 | 1.0 | 1.0 | 0.364 | PASS | opamp_a sf_27C_1p80V outrange |
| sf_27C_1p98V | out_range (V) | 1.53 | 1.0 | 1.0 | 0.533 | PASS | opamp_a sf_27C_1p98V outrange |
| sf_m40C_1p62V | out_range (V) | 1.26 | 1.0 | 1.0 | 0.26 | PASS | opamp_a sf_m40C_1p62V outrange |
| sf_m40C_1p80V | out_range (V) | 1.43 | 1.0 | 1.0 | 0.43 | PASS | opamp_a sf_m40C_1p80V outrange |
| sf_m40C_1p98V | out_range (V) | 1.6 | 1.0 | 1.0 | 0.599 | PASS | opamp_a sf_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.0992 | PASS | opamp_a ss_125C_1p62V outrange |
| ss_125C_1p80V | out_range (V) | 1.26 | 1.0 | 1.0 | 0.265 | PASS | opamp_a ss_125C_1p80V outrange |
| ss_125C_1p98V | out_range (V) | 1.43 | 1.0 | 1.0 | 0.432 | PASS | opamp_a ss_125C_1p98V outrange |
| ss_27C_1p62V | out_range (V) | 1.19 | 1.0 | 1.0 | 0.186 | PASS | opamp_a ss_27C_1p62V outrange |
| ss_27C_1p80V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.354 | PASS | opamp_a ss_27C_1p80V outrange |
| ss_27C_1p98V | out_range (V) | 1.52 | 1.0 | 1.0 | 0.522 | PASS | opamp_a ss_27C_1p98V outrange |
| ss_m40C_1p62V | out_range (V) | 1.25 | 1.0 | 1.0 | 0.251 | PASS | opamp_a ss_m40C_1p62V outrange |
| ss_m40C_1p80V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.421 | PASS | opamp_a ss_m40C_1p80V outrange |
| ss_m40C_1p98V | out_range (V) | 1.59 | 1.0 | 1.0 | 0.59 | PASS | opamp_a ss_m40C_1p98V outrange |
| tt_125C_1p62V | out_range (V) | 1.09 | 1.0 | 1.0 | 0.0921 | PASS | opamp_a tt_125C_1p62V outrange |
| tt_125C_1p80V | out_range (V) | 1.26 | 1.0 | 1.0 | 0.257 | PASS | opamp_a tt_125C_1p80V outrange |
| tt_125C_1p98V | out_range (V) | 1.42 | 1.0 | 1.0 | 0.424 | PASS | opamp_a tt_125C_1p98V outrange |
| tt_27C_1p62V | out_range (V) | 1.18 | 1.0 | 1.0 | 0.178 | PASS | opamp_a tt_27C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.346 | PASS | opamp_a tt_27C_1p80V outrange |
| tt_27C_1p98V | out_range (V) | 1.51 | 1.0 | 1.0 | 0.514 | PASS | opamp_a tt_27C_1p98V outrange |
| tt_m40C_1p62V | out_range (V) | 1.24 | 1.0 | 1.0 | 0.242 | PASS | opamp_a tt_m40C_1p62V outrange |
| tt_m40C_1p80V | out_range (V) | 1.41 | 1.0 | 1.0 | 0.412 | PASS | opamp_a tt_m40C_1p80V outrange |
| tt_m40C_1p98V | out_range (V) | 1.58 | 1.0 | 1.0 | 0.581 | PASS | opamp_a tt_m40C_1p98V outrange |
| ff_125C_1p62V | slew (V/us) | 91.7 | 50 | 50 | 41.7 | PASS | opamp_a ff_125C_1p62V step |
| ff_125C_1p80V | slew (V/us) | 96.0 | 50 | 50 | 46.0 | PASS | opamp_a ff_125C_1p80V step |
| ff_125C_1p98V | slew (V/us) | 100.3 | 50 | 50 | 50.3 | PASS | opamp_a ff_125C_1p98V step |
| ff_27C_1p62V | slew (V/us) | 80.4 | 50 | 50 | 30.4 | PASS | opamp_a ff_27C_1p62V step |
| ff_27C_1p80V | slew (V/us) | 85.1 | 50 | 50 | 35.1 | PASS | opamp_a ff_27C_1p80V step |
| ff_27C_1p98V | slew (V/us) | 89.7 | 50 | 50 | 39.7 | PASS | opamp_a ff_27C_1p98V step |
| ff_m40C_1p62V | slew (V/us) | 71.1 | 50 | 50 | 21.1 | PASS | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p80V | slew (V/us) | 76.0 | 50 | 50 | 26.0 | PASS | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p98V | slew (V/us) | 81.0 | 50 | 50 | 31.0 | PASS | opamp_a ff_m40C_1p98V step |
| fs_125C_1p62V | slew (V/us) | 94.8 | 50 | 50 | 44.8 | PASS | opamp_a fs_125C_1p62V step |
| fs_125C_1p80V | slew (V/us) | 99.3 | 50 | 50 | 49.3 | PASS | opamp_a fs_125C_1p80V step |
| fs_125C_1p98V | slew (V/us) | 103.8 | 50 | 50 | 53.8 | PASS | opamp_a fs_125C_1p98V step |
| fs_27C_1p62V | slew (V/us) | 82.5 | 50 | 50 | 32.5 | PASS | opamp_a fs_27C_1p62V step |
| fs_27C_1p80V | slew (V/us) | 87.1 | 50 | 50 | 37.1 | PASS | opamp_a fs_27C_1p80V step |
| fs_27C_1p98V | slew (V/us) | 91.6 | 50 | 50 | 41.6 | PASS | opamp_a fs_27C_1p98V step |
| fs_m40C_1p62V | slew (V/us) | 73.0 | 50 | 50 | 23.0 | PASS | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p80V | slew (V/us) | 77.8 | 50 | 50 | 27.8 | PASS | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p98V | slew (V/us) | 82.5 | 50 | 50 | 32.5 | PASS | opamp_a fs_m40C_1p98V step |
| sf_125C_1p62V | slew (V/us) | 83.7 | 50 | 50 | 33.7 | PASS | opamp_a sf_125C_1p62V step |
| sf_125C_1p80V | slew (V/us) | 88.2 | 50 | 50 | 38.2 | PASS | opamp_a sf_125C_1p80V step |
| sf_125C_1p98V | slew (V/us) | 92.6 | 50 | 50 | 42.6 | PASS | opamp_a sf_125C_1p98V step |
| sf_27C_1p62V | slew (V/us) | 71.9 | 50 | 50 | 21.9 | PASS | opamp_a sf_27C_1p62V step |
| sf_27C_1p80V | slew (V/us) | 76.9 | 50 | 50 | 26.9 | PASS | opamp_a sf_27C_1p80V step |
| sf_27C_1p98V | slew (V/us) | 81.8 | 50 | 50 | 31.8 | PASS | opamp_a sf_27C_1p98V step |
| sf_m40C_1p62V | slew (V/us) | 60.5 | 50 | 50 | 10.5 | PASS | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p80V | slew (V/us) | 66.1 | 50 | 50 | 16.1 | PASS | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p98V | slew (V/us) | 71.3 | 50 | 50 | 21.3 | PASS | opamp_a sf_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 86.5 | 50 | 50 | 36.5 | PASS | opamp_a ss_125C_1p62V step |
| ss_125C_1p80V | slew (V/us) | 90.9 | 50 | 50 | 40.9 | PASS | opamp_a ss_125C_1p80V step |
| ss_125C_1p98V | slew (V/us) | 95.3 | 50 | 50 | 45.3 | PASS | opamp_a ss_125C_1p98V step |
| ss_27C_1p62V | slew (V/us) | 74.6 | 50 | 50 | 24.6 | PASS | opamp_a ss_27C_1p62V step |
| ss_27C_1p80V | slew (V/us) | 79.4 | 50 | 50 | 29.4 | PASS | opamp_a ss_27C_1p80V step |
| ss_27C_1p98V | slew (V/us) | 84.2 | 50 | 50 | 34.2 | PASS | opamp_a ss_27C_1p98V step |
| ss_m40C_1p62V | slew (V/us) | 63.5 | 50 | 50 | 13.5 | PASS | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p80V | slew (V/us) | 68.8 | 50 | 50 | 18.8 | PASS | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p98V | slew (V/us) | 73.9 | 50 | 50 | 23.9 | PASS | opamp_a ss_m40C_1p98V step |
| tt_125C_1p62V | slew (V/us) | 88.9 | 50 | 50 | 38.9 | PASS | opamp_a tt_125C_1p62V step |
| tt_125C_1p80V | slew (V/us) | 93.3 | 50 | 50 | 43.3 | PASS | opamp_a tt_125C_1p80V step |
| tt_125C_1p98V | slew (V/us) | 97.6 | 50 | 50 | 47.6 | PASS | opamp_a tt_125C_1p98V step |
| tt_27C_1p62V | slew (V/us) | 77.6 | 50 | 50 | 27.6 | PASS | opamp_a tt_27C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 82.4 | 50 | 50 | 32.4 | PASS | opamp_a tt_27C_1p80V step |
| tt_27C_1p98V | slew (V/us) | 87.1 | 50 | 50 | 37.1 | PASS | opamp_a tt_27C_1p98V step |
| tt_m40C_1p62V | slew (V/us) | 67.5 | 50 | 50 | 17.5 | PASS | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p80V | slew (V/us) | 72.6 | 50 | 50 | 22.6 | PASS | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p98V | slew (V/us) | 77.6 | 50 | 50 | 27.6 | PASS | opamp_a tt_m40C_1p98V step |
| ff_125C_1p62V | settle (ns) | 13.8 | 20 | 20 | 6.24 | PASS | opamp_a ff_125C_1p62V step |
| ff_125C_1p80V | settle (ns) | 14.7 | 20 | 20 | 5.28 | PASS | opamp_a ff_125C_1p80V step |
| ff_125C_1p98V | settle (ns) | 14.3 | 20 | 20 | 5.73 | PASS | opamp_a ff_125C_1p98V step |
| ff_27C_1p62V | settle (ns) | 13.9 | 20 | 20 | 6.13 | PASS | opamp_a ff_27C_1p62V step |
| ff_27C_1p80V | settle (ns) | 12.9 | 20 | 20 | 7.15 | PASS | opamp_a ff_27C_1p80V step |
| ff_27C_1p98V | settle (ns) | 13.5 | 20 | 20 | 6.51 | PASS | opamp_a ff_27C_1p98V step |
| ff_m40C_1p62V | settle (ns) | 13.8 | 20 | 20 | 6.17 | PASS | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p80V | settle (ns) | 12.6 | 20 | 20 | 7.41 | PASS | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 11.6 | 20 | 20 | 8.41 | PASS | opamp_a ff_m40C_1p98V step |
| fs_125C_1p62V | settle (ns) | 15.7 | 20 | 20 | 4.33 | PASS | opamp_a fs_125C_1p62V step |
| fs_125C_1p80V | settle (ns) | 15.0 | 20 | 20 | 4.97 | PASS | opamp_a fs_125C_1p80V step |
| fs_125C_1p98V | settle (ns) | 14.4 | 20 | 20 | 5.58 | PASS | opamp_a fs_125C_1p98V step |
| fs_27C_1p62V | settle (ns) | 14.5 | 20 | 20 | 5.54 | PASS | opamp_a fs_27C_1p62V step |
| fs_27C_1p80V | settle (ns) | 14.3 | 20 | 20 | 5.7 | PASS | opamp_a fs_27C_1p80V step |
| fs_27C_1p98V | settle (ns) | 13.8 | 20 | 20 | 6.2 | PASS | opamp_a fs_27C_1p98V step |
| fs_m40C_1p62V | settle (ns) | 14.1 | 20 | 20 | 5.9 | PASS | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p80V | settle (ns) | 12.9 | 20 | 20 | 7.07 | PASS | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p98V | settle (ns) | 13.4 | 20 | 20 | 6.64 | PASS | opamp_a fs_m40C_1p98V step |
| sf_125C_1p62V | settle (ns) | 14.3 | 20 | 20 | 5.67 | PASS | opamp_a sf_125C_1p62V step |
| sf_125C_1p80V | settle (ns) | 13.4 | 20 | 20 | 6.62 | PASS | opamp_a sf_125C_1p80V step |
| sf_125C_1p98V | settle (ns) | 12.6 | 20 | 20 | 7.37 | PASS | opamp_a sf_125C_1p98V step |
| sf_27C_1p62V | settle (ns) | 14.8 | 20 | 20 | 5.2 | PASS | opamp_a sf_27C_1p62V step |
| sf_27C_1p80V | settle (ns) | 13.4 | 20 | 20 | 6.63 | PASS | opamp_a sf_27C_1p80V step |
| sf_27C_1p98V | settle (ns) | 12.4 | 20 | 20 | 7.59 | PASS | opamp_a sf_27C_1p98V step |
| sf_m40C_1p62V | settle (ns) | 16.0 | 20 | 20 | 4.02 | PASS | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p80V | settle (ns) | 13.2 | 20 | 20 | 6.76 | PASS | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p98V | settle (ns) | 12.2 | 20 | 20 | 7.82 | PASS | opamp_a sf_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 14.1 | 20 | 20 | 5.87 | PASS | opamp_a ss_125C_1p62V step |
| ss_125C_1p80V | settle (ns) | 13.3 | 20 | 20 | 6.73 | PASS | opamp_a ss_125C_1p80V step |
| ss_125C_1p98V | settle (ns) | 12.6 | 20 | 20 | 7.45 | PASS | opamp_a ss_125C_1p98V step |
| ss_27C_1p62V | settle (ns) | 14.5 | 20 | 20 | 5.47 | PASS | opamp_a ss_27C_1p62V step |
| ss_27C_1p80V | settle (ns) | 13.3 | 20 | 20 | 6.72 | PASS | opamp_a ss_27C_1p80V step |
| ss_27C_1p98V | settle (ns) | 12.4 | 20 | 20 | 7.62 | PASS | opamp_a ss_27C_1p98V step |
| ss_m40C_1p62V | settle (ns) | 14.9 | 20 | 20 | 5.07 | PASS | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p80V | settle (ns) | 13.4 | 20 | 20 | 6.6 | PASS | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p98V | settle (ns) | 12.3 | 20 | 20 | 7.68 | PASS | opamp_a ss_m40C_1p98V step |
| tt_125C_1p62V | settle (ns) | 13.9 | 20 | 20 | 6.14 | PASS | opamp_a tt_125C_1p62V step |
| tt_125C_1p80V | settle (ns) | 13.1 | 20 | 20 | 6.94 | PASS | opamp_a tt_125C_1p80V step |
| tt_125C_1p98V | settle (ns) | 12.3 | 20 | 20 | 7.66 | PASS | opamp_a tt_125C_1p98V step |
| tt_27C_1p62V | settle (ns) | 14.0 | 20 | 20 | 5.96 | PASS | opamp_a tt_27C_1p62V step |
| tt_27C_1p80V | settle (ns) | 13.0 | 20 | 20 | 7.02 | PASS | opamp_a tt_27C_1p80V step |
| tt_27C_1p98V | settle (ns) | 12.1 | 20 | 20 | 7.91 | PASS | opamp_a tt_27C_1p98V step |
| tt_m40C_1p62V | settle (ns) | 14.4 | 20 | 20 | 5.65 | PASS | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p80V | settle (ns) | 12.9 | 20 | 20 | 7.06 | PASS | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p98V | settle (ns) | 11.9 | 20 | 20 | 8.08 | PASS | opamp_a tt_m40C_1p98V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.81 | 2 | 2 | 0.189 | PASS | opamp_a tt_27C_1p80V offset_mc |
| ff_125C_1p62V | i_amp (uA) | 497.5 | 600 | 600 | 102.5 | PASS | opamp_a ff_125C_1p62V op |
| ff_125C_1p80V | i_amp (uA) | 516.4 | 600 | 600 | 83.6 | PASS | opamp_a ff_125C_1p80V op |
| ff_125C_1p98V | i_amp (uA) | 535.1 | 600 | 600 | 64.9 | PASS | opamp_a ff_125C_1p98V op |
| ff_27C_1p62V | i_amp (uA) | 428.4 | 600 | 600 | 171.6 | PASS | opamp_a ff_27C_1p62V op |
| ff_27C_1p80V | i_amp (uA) | 449.0 | 600 | 600 | 151.0 | PASS | opamp_a ff_27C_1p80V op |
| ff_27C_1p98V | i_amp (uA) | 469.4 | 600 | 600 | 130.6 | PASS | opamp_a ff_27C_1p98V op |
| ff_m40C_1p62V | i_amp (uA) | 374.8 | 600 | 600 | 225.2 | PASS | opamp_a ff_m40C_1p62V op |
| ff_m40C_1p80V | i_amp (uA) | 396.8 | 600 | 600 | 203.2 | PASS | opamp_a ff_m40C_1p80V op |
| ff_m40C_1p98V | i_amp (uA) | 418.4 | 600 | 600 | 181.6 | PASS | opamp_a ff_m40C_1p98V op |
| fs_125C_1p62V | i_amp (uA) | 518.2 | 600 | 600 | 81.8 | PASS | opamp_a fs_125C_1p62V op |
| fs_125C_1p80V | i_amp (uA) | 536.9 | 600 | 600 | 63.1 | PASS | opamp_a fs_125C_1p80V op |
| fs_125C_1p98V | i_amp (uA) | 555.5 | 600 | 600 | 44.5 | PASS | opamp_a fs_125C_1p98V op |
| fs_27C_1p62V | i_amp (uA) | 438.9 | 600 | 600 | 161.1 | PASS | opamp_a fs_27C_1p62V op |
| fs_27C_1p80V | i_amp (uA) | 459.1 | 600 | 600 | 140.9 | PASS | opamp_a fs_27C_1p80V op |
| fs_27C_1p98V | i_amp (uA) | 479.1 | 600 | 600 | 120.9 | PASS | opamp_a fs_27C_1p98V op |
| fs_m40C_1p62V | i_amp (uA) | 383.4 | 600 | 600 | 216.6 | PASS | opamp_a fs_m40C_1p62V op |
| fs_m40C_1p80V | i_amp (uA) | 404.6 | 600 | 600 | 195.4 | PASS | opamp_a fs_m40C_1p80V op |
| fs_m40C_1p98V | i_amp (uA) | 425.4 | 600 | 600 | 174.6 | PASS | opamp_a fs_m40C_1p98V op |
| sf_125C_1p62V | i_amp (uA) | 463.9 | 600 | 600 | 136.1 | PASS | opamp_a sf_125C_1p62V op |
| sf_125C_1p80V | i_amp (uA) | 484.0 | 600 | 600 | 116.0 | PASS | opamp_a sf_125C_1p80V op |
| sf_125C_1p98V | i_amp (uA) | 503.6 | 600 | 600 | 96.4 | PASS | opamp_a sf_125C_1p98V op |
| sf_27C_1p62V | i_amp (uA) | 394.6 | 600 | 600 | 205.4 | PASS | opamp_a sf_27C_1p62V op |
| sf_27C_1p80V | i_amp (uA) | 416.8 | 600 | 600 | 183.2 | PASS | opamp_a sf_27C_1p80V op |
| sf_27C_1p98V | i_amp (uA) | 438.2 | 600 | 600 | 161.8 | PASS | opamp_a sf_27C_1p98V op |
| sf_m40C_1p62V | i_amp (uA) | 335.0 | 600 | 600 | 265.0 | PASS | opamp_a sf_m40C_1p62V op |
| sf_m40C_1p80V | i_amp (uA) | 358.9 | 600 | 600 | 241.1 | PASS | opamp_a sf_m40C_1p80V op |
| sf_m40C_1p98V | i_amp (uA) | 381.7 | 600 | 600 | 218.3 | PASS | opamp_a sf_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 477.4 | 600 | 600 | 122.6 | PASS | opamp_a ss_125C_1p62V op |
| ss_125C_1p80V | i_amp (uA) | 497.3 | 600 | 600 | 102.7 | PASS | opamp_a ss_125C_1p80V op |
| ss_125C_1p98V | i_amp (uA) | 516.7 | 600 | 600 | 83.3 | PASS | opamp_a ss_125C_1p98V op |
| ss_27C_1p62V | i_amp (uA) | 406.4 | 600 | 600 | 193.6 | PASS | opamp_a ss_27C_1p62V op |
| ss_27C_1p80V | i_amp (uA) | 428.1 | 600 | 600 | 171.9 | PASS | opamp_a ss_27C_1p80V op |
| ss_27C_1p98V | i_amp (uA) | 449.3 | 600 | 600 | 150.7 | PASS | opamp_a ss_27C_1p98V op |
| ss_m40C_1p62V | i_amp (uA) | 346.3 | 600 | 600 | 253.7 | PASS | opamp_a ss_m40C_1p62V op |
| ss_m40C_1p80V | i_amp (uA) | 369.5 | 600 | 600 | 230.5 | PASS | opamp_a ss_m40C_1p80V op |
| ss_m40C_1p98V | i_amp (uA) | 391.9 | 600 | 600 | 208.1 | PASS | opamp_a ss_m40C_1p98V op |
| tt_125C_1p62V | i_amp (uA) | 486.3 | 600 | 600 | 113.7 | PASS | opamp_a tt_125C_1p62V op |
| tt_125C_1p80V | i_amp (uA) | 505.7 | 600 | 600 | 94.3 | PASS | opamp_a tt_125C_1p80V op |
| tt_125C_1p98V | i_amp (uA) | 524.7 | 600 | 600 | 75.3 | PASS | opamp_a tt_125C_1p98V op |
| tt_27C_1p62V | i_amp (uA) | 417.8 | 600 | 600 | 182.2 | PASS | opamp_a tt_27C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 439.0 | 600 | 600 | 161.0 | PASS | opamp_a tt_27C_1p80V op |
| tt_27C_1p98V | i_amp (uA) | 459.7 | 600 | 600 | 140.3 | PASS | opamp_a tt_27C_1p98V op |
| tt_m40C_1p62V | i_amp (uA) | 361.3 | 600 | 600 | 238.7 | PASS | opamp_a tt_m40C_1p62V op |
| tt_m40C_1p80V | i_amp (uA) | 383.8 | 600 | 600 | 216.2 | PASS | opamp_a tt_m40C_1p80V op |
| tt_m40C_1p98V | i_amp (uA) | 405.9 | 600 | 600 | 194.1 | PASS | opamp_a tt_m40C_1p98V op |
| ff_125C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ff_125C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ff_125C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ff_27C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ff_27C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ff_27C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ff_m40C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ff_m40C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ff_m40C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| fs_125C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| fs_125C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| fs_125C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| fs_27C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| fs_27C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| fs_27C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| fs_m40C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| fs_m40C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| fs_m40C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| sf_125C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| sf_125C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| sf_125C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| sf_27C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| sf_27C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| sf_27C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| sf_m40C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| sf_m40C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| sf_m40C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ss_125C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ss_125C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ss_27C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ss_27C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ss_27C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ss_m40C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ss_m40C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ss_m40C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| tt_125C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| tt_125C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| tt_125C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| tt_27C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| tt_27C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| tt_m40C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| tt_m40C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| tt_m40C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_125C_1p62V | gain_margin | 9.62 | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p62V | ugf_last | 133.1 | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p62V | pm_last | 67.4 | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p62V | n_cross | 1 | opamp_a ff_125C_1p62V loopgain |
| ff_125C_1p62V | out_lo | 0.26 | opamp_a ff_125C_1p62V outrange |
| ff_125C_1p62V | out_hi | 1.34 | opamp_a ff_125C_1p62V outrange |
| ff_125C_1p62V | slew_rise | 91.7 | opamp_a ff_125C_1p62V step |
| ff_125C_1p62V | slew_fall | 119.0 | opamp_a ff_125C_1p62V step |
| ff_125C_1p62V | settle_rise | 13.8 | opamp_a ff_125C_1p62V step |
| ff_125C_1p62V | settle_fall | 12.1 | opamp_a ff_125C_1p62V step |
| ff_125C_1p62V | offset_sys | -0.918 | opamp_a ff_125C_1p62V offset |
| ff_125C_1p62V | i_stages | 461.7 | opamp_a ff_125C_1p62V op |
| ff_125C_1p62V | i_bias | 35.8 | opamp_a ff_125C_1p62V op |
| ff_125C_1p62V | psrr_p | 89.0 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n | 59.6 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr | 55.2 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_p_1M | 81.7 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | psrr_n_1M | 41.0 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | cmrr_1M | 55.2 | opamp_a ff_125C_1p62V psrr |
| ff_125C_1p62V | noise_1k | 102.6 | opamp_a ff_125C_1p62V noise |
| ff_125C_1p62V | noise_1M | 13.5 | opamp_a ff_125C_1p62V noise |
| ff_125C_1p62V | noise_10M | 13.3 | opamp_a ff_125C_1p62V noise |
| ff_125C_1p62V | noise_int | 66.6 | opamp_a ff_125C_1p62V noise |
| ff_125C_1p62V | icmr_lo | 0.244 | opamp_a ff_125C_1p62V icmr |
| ff_125C_1p62V | icmr_hi | 1.11 | opamp_a ff_125C_1p62V icmr |
| ff_125C_1p62V | step_in_icmr | 1 | opamp_a ff_125C_1p62V icmr |
| ff_125C_1p62V | startup_ok | 1 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | i_bias_startup | 17.7 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_branch | 5.28e-14 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | i_startup_standing | 1.01 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | t_start | 66.8 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p62V | startup_off_ok | 1 | opamp_a ff_125C_1p62V startup |
| ff_125C_1p80V | gain_margin | 9.44 | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p80V | ugf_last | 143.0 | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p80V | pm_last | 67.2 | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p80V | n_cross | 1 | opamp_a ff_125C_1p80V loopgain |
| ff_125C_1p80V | out_lo | 0.269 | opamp_a ff_125C_1p80V outrange |
| ff_125C_1p80V | out_hi | 1.52 | opamp_a ff_125C_1p80V outrange |
| ff_125C_1p80V | slew_rise | 96.0 | opamp_a ff_125C_1p80V step |
| ff_125C_1p80V | slew_fall | 124.4 | opamp_a ff_125C_1p80V step |
| ff_125C_1p80V | settle_rise | 14.7 | opamp_a ff_125C_1p80V step |
| ff_125C_1p80V | settle_fall | 11.8 | opamp_a ff_125C_1p80V step |
| ff_125C_1p80V | offset_sys | -0.914 | opamp_a ff_125C_1p80V offset |
| ff_125C_1p80V | i_stages | 479.5 | opamp_a ff_125C_1p80V op |
| ff_125C_1p80V | i_bias | 36.9 | opamp_a ff_125C_1p80V op |
| ff_125C_1p80V | psrr_p | 103.4 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n | 62.4 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr | 56.9 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_p_1M | 84.0 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | psrr_n_1M | 41.4 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | cmrr_1M | 56.9 | opamp_a ff_125C_1p80V psrr |
| ff_125C_1p80V | noise_1k | 102.1 | opamp_a ff_125C_1p80V noise |
| ff_125C_1p80V | noise_1M | 13.1 | opamp_a ff_125C_1p80V noise |
| ff_125C_1p80V | noise_10M | 13.0 | opamp_a ff_125C_1p80V noise |
| ff_125C_1p80V | noise_int | 64.7 | opamp_a ff_125C_1p80V noise |
| ff_125C_1p80V | icmr_lo | 0.216 | opamp_a ff_125C_1p80V icmr |
| ff_125C_1p80V | icmr_hi | 1.29 | opamp_a ff_125C_1p80V icmr |
| ff_125C_1p80V | step_in_icmr | 1 | opamp_a ff_125C_1p80V icmr |
| ff_125C_1p80V | startup_ok | 1 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | i_bias_startup | 18.2 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_branch | 7.14e-14 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | i_startup_standing | 1.33 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | t_start | 66.5 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p80V | startup_off_ok | 1 | opamp_a ff_125C_1p80V startup |
| ff_125C_1p98V | gain_margin | 9.26 | opamp_a ff_125C_1p98V loopgain |
| ff_125C_1p98V | ugf_last | 153.3 | opamp_a ff_125C_1p98V loopgain |
| ff_125C_1p98V | pm_last | 66.8 | opamp_a ff_125C_1p98V loopgain |
| ff_125C_1p98V | n_cross | 1 | opamp_a ff_125C_1p98V loopgain |
| ff_125C_1p98V | out_lo | 0.278 | opamp_a ff_125C_1p98V outrange |
| ff_125C_1p98V | out_hi | 1.69 | opamp_a ff_125C_1p98V outrange |
| ff_125C_1p98V | slew_rise | 100.3 | opamp_a ff_125C_1p98V step |
| ff_125C_1p98V | slew_fall | 129.6 | opamp_a ff_125C_1p98V step |
| ff_125C_1p98V | settle_rise | 14.3 | opamp_a ff_125C_1p98V step |
| ff_125C_1p98V | settle_fall | 11.6 | opamp_a ff_125C_1p98V step |
| ff_125C_1p98V | offset_sys | -0.916 | opamp_a ff_125C_1p98V offset |
| ff_125C_1p98V | i_stages | 497.0 | opamp_a ff_125C_1p98V op |
| ff_125C_1p98V | i_bias | 38.1 | opamp_a ff_125C_1p98V op |
| ff_125C_1p98V | psrr_p | 92.7 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n | 65.4 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr | 58.3 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_p_1M | 85.0 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | psrr_n_1M | 41.8 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | cmrr_1M | 58.3 | opamp_a ff_125C_1p98V psrr |
| ff_125C_1p98V | noise_1k | 101.7 | opamp_a ff_125C_1p98V noise |
| ff_125C_1p98V | noise_1M | 12.8 | opamp_a ff_125C_1p98V noise |
| ff_125C_1p98V | noise_10M | 12.6 | opamp_a ff_125C_1p98V noise |
| ff_125C_1p98V | noise_int | 63.0 | opamp_a ff_125C_1p98V noise |
| ff_125C_1p98V | icmr_lo | 0.189 | opamp_a ff_125C_1p98V icmr |
| ff_125C_1p98V | icmr_hi | 1.47 | opamp_a ff_125C_1p98V icmr |
| ff_125C_1p98V | step_in_icmr | 1 | opamp_a ff_125C_1p98V icmr |
| ff_125C_1p98V | startup_ok | 1 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | i_bias_startup | 18.7 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_branch | 1e-13 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | i_startup_standing | 1.65 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | t_start | 67.3 | opamp_a ff_125C_1p98V startup |
| ff_125C_1p98V | startup_off_ok | 1 | opamp_a ff_125C_1p98V startup |
| ff_27C_1p62V | gain_margin | 10.3 | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p62V | ugf_last | 139.4 | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p62V | pm_last | 70.8 | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p62V | n_cross | 1 | opamp_a ff_27C_1p62V loopgain |
| ff_27C_1p62V | out_lo | 0.217 | opamp_a ff_27C_1p62V outrange |
| ff_27C_1p62V | out_hi | 1.39 | opamp_a ff_27C_1p62V outrange |
| ff_27C_1p62V | slew_rise | 80.4 | opamp_a ff_27C_1p62V step |
| ff_27C_1p62V | slew_fall | 112.8 | opamp_a ff_27C_1p62V step |
| ff_27C_1p62V | settle_rise | 13.9 | opamp_a ff_27C_1p62V step |
| ff_27C_1p62V | settle_fall | 11.7 | opamp_a ff_27C_1p62V step |
| ff_27C_1p62V | offset_sys | -0.345 | opamp_a ff_27C_1p62V offset |
| ff_27C_1p62V | i_stages | 398.3 | opamp_a ff_27C_1p62V op |
| ff_27C_1p62V | i_bias | 30.0 | opamp_a ff_27C_1p62V op |
| ff_27C_1p62V | psrr_p | 75.9 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n | 70.2 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr | 66.9 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_p_1M | 75.9 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | psrr_n_1M | 41.4 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | cmrr_1M | 66.8 | opamp_a ff_27C_1p62V psrr |
| ff_27C_1p62V | noise_1k | 89.0 | opamp_a ff_27C_1p62V noise |
| ff_27C_1p62V | noise_1M | 11.2 | opamp_a ff_27C_1p62V noise |
| ff_27C_1p62V | noise_10M | 11.1 | opamp_a ff_27C_1p62V noise |
| ff_27C_1p62V | noise_int | 55.4 | opamp_a ff_27C_1p62V noise |
| ff_27C_1p62V | icmr_lo | 0.0759 | opamp_a ff_27C_1p62V icmr |
| ff_27C_1p62V | icmr_hi | 1.01 | opamp_a ff_27C_1p62V icmr |
| ff_27C_1p62V | step_in_icmr | 1 | opamp_a ff_27C_1p62V icmr |
| ff_27C_1p62V | startup_ok | 1 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | i_bias_startup | 14.7 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_branch | 3.75e-19 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | i_startup_standing | 1.09 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | t_start | 72.0 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p62V | startup_off_ok | 1 | opamp_a ff_27C_1p62V startup |
| ff_27C_1p80V | gain_margin | 10.0 | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p80V | ugf_last | 152.9 | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p80V | pm_last | 70.5 | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p80V | n_cross | 1 | opamp_a ff_27C_1p80V loopgain |
| ff_27C_1p80V | out_lo | 0.225 | opamp_a ff_27C_1p80V outrange |
| ff_27C_1p80V | out_hi | 1.56 | opamp_a ff_27C_1p80V outrange |
| ff_27C_1p80V | slew_rise | 85.1 | opamp_a ff_27C_1p80V step |
| ff_27C_1p80V | slew_fall | 118.4 | opamp_a ff_27C_1p80V step |
| ff_27C_1p80V | settle_rise | 12.9 | opamp_a ff_27C_1p80V step |
| ff_27C_1p80V | settle_fall | 11.5 | opamp_a ff_27C_1p80V step |
| ff_27C_1p80V | offset_sys | -0.37 | opamp_a ff_27C_1p80V offset |
| ff_27C_1p80V | i_stages | 417.7 | opamp_a ff_27C_1p80V op |
| ff_27C_1p80V | i_bias | 31.3 | opamp_a ff_27C_1p80V op |
| ff_27C_1p80V | psrr_p | 77.5 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n | 70.0 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr | 67.9 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_p_1M | 77.4 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | psrr_n_1M | 41.9 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | cmrr_1M | 67.8 | opamp_a ff_27C_1p80V psrr |
| ff_27C_1p80V | noise_1k | 88.4 | opamp_a ff_27C_1p80V noise |
| ff_27C_1p80V | noise_1M | 10.8 | opamp_a ff_27C_1p80V noise |
| ff_27C_1p80V | noise_10M | 10.7 | opamp_a ff_27C_1p80V noise |
| ff_27C_1p80V | noise_int | 53.5 | opamp_a ff_27C_1p80V noise |
| ff_27C_1p80V | icmr_lo | 0.0601 | opamp_a ff_27C_1p80V icmr |
| ff_27C_1p80V | icmr_hi | 1.19 | opamp_a ff_27C_1p80V icmr |
| ff_27C_1p80V | step_in_icmr | 1 | opamp_a ff_27C_1p80V icmr |
| ff_27C_1p80V | startup_ok | 1 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | i_bias_startup | 15.2 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_branch | 7.2e-19 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | i_startup_standing | 1.47 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | t_start | 72.5 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p80V | startup_off_ok | 1 | opamp_a ff_27C_1p80V startup |
| ff_27C_1p98V | gain_margin | 9.78 | opamp_a ff_27C_1p98V loopgain |
| ff_27C_1p98V | ugf_last | 167.2 | opamp_a ff_27C_1p98V loopgain |
| ff_27C_1p98V | pm_last | 69.9 | opamp_a ff_27C_1p98V loopgain |
| ff_27C_1p98V | n_cross | 1 | opamp_a ff_27C_1p98V loopgain |
| ff_27C_1p98V | out_lo | 0.232 | opamp_a ff_27C_1p98V outrange |
| ff_27C_1p98V | out_hi | 1.74 | opamp_a ff_27C_1p98V outrange |
| ff_27C_1p98V | slew_rise | 89.7 | opamp_a ff_27C_1p98V step |
| ff_27C_1p98V | slew_fall | 124.1 | opamp_a ff_27C_1p98V step |
| ff_27C_1p98V | settle_rise | 13.5 | opamp_a ff_27C_1p98V step |
| ff_27C_1p98V | settle_fall | 11.3 | opamp_a ff_27C_1p98V step |
| ff_27C_1p98V | offset_sys | -0.393 | opamp_a ff_27C_1p98V offset |
| ff_27C_1p98V | i_stages | 436.9 | opamp_a ff_27C_1p98V op |
| ff_27C_1p98V | i_bias | 32.6 | opamp_a ff_27C_1p98V op |
| ff_27C_1p98V | psrr_p | 78.0 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n | 69.9 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr | 68.5 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_p_1M | 77.9 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | psrr_n_1M | 42.3 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | cmrr_1M | 68.4 | opamp_a ff_27C_1p98V psrr |
| ff_27C_1p98V | noise_1k | 87.9 | opamp_a ff_27C_1p98V noise |
| ff_27C_1p98V | noise_1M | 10.5 | opamp_a ff_27C_1p98V noise |
| ff_27C_1p98V | noise_10M | 10.3 | opamp_a ff_27C_1p98V noise |
| ff_27C_1p98V | noise_int | 51.7 | opamp_a ff_27C_1p98V noise |
| ff_27C_1p98V | icmr_lo | 0.0483 | opamp_a ff_27C_1p98V icmr |
| ff_27C_1p98V | icmr_hi | 1.37 | opamp_a ff_27C_1p98V icmr |
| ff_27C_1p98V | step_in_icmr | 1 | opamp_a ff_27C_1p98V icmr |
| ff_27C_1p98V | startup_ok | 1 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | i_bias_startup | 15.7 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_branch | 1.76e-18 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | i_startup_standing | 1.84 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | t_start | 73.4 | opamp_a ff_27C_1p98V startup |
| ff_27C_1p98V | startup_off_ok | 1 | opamp_a ff_27C_1p98V startup |
| ff_m40C_1p62V | gain_margin | 10.9 | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | ugf_last | 149.2 | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | pm_last | 73.0 | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | n_cross | 1 | opamp_a ff_m40C_1p62V loopgain |
| ff_m40C_1p62V | out_lo | 0.185 | opamp_a ff_m40C_1p62V outrange |
| ff_m40C_1p62V | out_hi | 1.42 | opamp_a ff_m40C_1p62V outrange |
| ff_m40C_1p62V | slew_rise | 71.1 | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p62V | slew_fall | 103.2 | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_rise | 13.8 | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p62V | settle_fall | 11.7 | opamp_a ff_m40C_1p62V step |
| ff_m40C_1p62V | offset_sys | -0.0283 | opamp_a ff_m40C_1p62V offset |
| ff_m40C_1p62V | i_stages | 349.2 | opamp_a ff_m40C_1p62V op |
| ff_m40C_1p62V | i_bias | 25.6 | opamp_a ff_m40C_1p62V op |
| ff_m40C_1p62V | psrr_p | 74.5 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n | 66.7 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr | 70.3 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_p_1M | 74.5 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | psrr_n_1M | 41.8 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | cmrr_1M | 70.1 | opamp_a ff_m40C_1p62V psrr |
| ff_m40C_1p62V | noise_1k | 75.5 | opamp_a ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_1M | 9.48 | opamp_a ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_10M | 9.33 | opamp_a ff_m40C_1p62V noise |
| ff_m40C_1p62V | noise_int | 46.7 | opamp_a ff_m40C_1p62V noise |
| ff_m40C_1p62V | icmr_lo | 0.0211 | opamp_a ff_m40C_1p62V icmr |
| ff_m40C_1p62V | icmr_hi | 0.936 | opamp_a ff_m40C_1p62V icmr |
| ff_m40C_1p62V | step_in_icmr | 1 | opamp_a ff_m40C_1p62V icmr |
| ff_m40C_1p62V | startup_ok | 1 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_bias_startup | 12.4 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_branch | 5.74e-25 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | i_startup_standing | 1.23 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | t_start | 76.4 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p62V | startup_off_ok | 0 | opamp_a ff_m40C_1p62V startup |
| ff_m40C_1p80V | gain_margin | 10.5 | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | ugf_last | 168.2 | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | pm_last | 72.3 | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | n_cross | 1 | opamp_a ff_m40C_1p80V loopgain |
| ff_m40C_1p80V | out_lo | 0.192 | opamp_a ff_m40C_1p80V outrange |
| ff_m40C_1p80V | out_hi | 1.59 | opamp_a ff_m40C_1p80V outrange |
| ff_m40C_1p80V | slew_rise | 76.0 | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p80V | slew_fall | 109.5 | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_rise | 12.6 | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p80V | settle_fall | 11.5 | opamp_a ff_m40C_1p80V step |
| ff_m40C_1p80V | offset_sys | -0.0572 | opamp_a ff_m40C_1p80V offset |
| ff_m40C_1p80V | i_stages | 369.8 | opamp_a ff_m40C_1p80V op |
| ff_m40C_1p80V | i_bias | 27.0 | opamp_a ff_m40C_1p80V op |
| ff_m40C_1p80V | psrr_p | 76.9 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n | 67.0 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr | 71.6 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_p_1M | 76.7 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | psrr_n_1M | 42.4 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | cmrr_1M | 71.4 | opamp_a ff_m40C_1p80V psrr |
| ff_m40C_1p80V | noise_1k | 74.9 | opamp_a ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_1M | 9.07 | opamp_a ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_10M | 8.92 | opamp_a ff_m40C_1p80V noise |
| ff_m40C_1p80V | noise_int | 44.6 | opamp_a ff_m40C_1p80V noise |
| ff_m40C_1p80V | icmr_lo | 0.0176 | opamp_a ff_m40C_1p80V icmr |
| ff_m40C_1p80V | icmr_hi | 1.12 | opamp_a ff_m40C_1p80V icmr |
| ff_m40C_1p80V | step_in_icmr | 1 | opamp_a ff_m40C_1p80V icmr |
| ff_m40C_1p80V | startup_ok | 1 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_bias_startup | 12.9 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_branch | 2.41e-20 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | i_startup_standing | 1.68 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | t_start | 76.9 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p80V | startup_off_ok | 0 | opamp_a ff_m40C_1p80V startup |
| ff_m40C_1p98V | gain_margin | 10.2 | opamp_a ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | ugf_last | 188.8 | opamp_a ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | pm_last | 71.1 | opamp_a ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | n_cross | 1 | opamp_a ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.199 | opamp_a ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.77 | opamp_a ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 81.0 | opamp_a ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 116.1 | opamp_a ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 11.6 | opamp_a ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 11.3 | opamp_a ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | -0.0814 | opamp_a ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 390.2 | opamp_a ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 28.2 | opamp_a ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 77.8 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 67.3 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 72.1 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 77.5 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 42.9 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 71.9 | opamp_a ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 74.2 | opamp_a ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 8.71 | opamp_a ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 8.54 | opamp_a ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 42.9 | opamp_a ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.0148 | opamp_a ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.29 | opamp_a ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_a ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 13.5 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 4.43e-07 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 1.94 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 77.7 | opamp_a ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_a ff_m40C_1p98V startup |
| fs_125C_1p62V | gain_margin | 9.49 | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p62V | ugf_last | 131.3 | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p62V | pm_last | 67.7 | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p62V | n_cross | 1 | opamp_a fs_125C_1p62V loopgain |
| fs_125C_1p62V | out_lo | 0.277 | opamp_a fs_125C_1p62V outrange |
| fs_125C_1p62V | out_hi | 1.34 | opamp_a fs_125C_1p62V outrange |
| fs_125C_1p62V | slew_rise | 94.8 | opamp_a fs_125C_1p62V step |
| fs_125C_1p62V | slew_fall | 108.5 | opamp_a fs_125C_1p62V step |
| fs_125C_1p62V | settle_rise | 15.7 | opamp_a fs_125C_1p62V step |
| fs_125C_1p62V | settle_fall | 14.2 | opamp_a fs_125C_1p62V step |
| fs_125C_1p62V | offset_sys | -0.779 | opamp_a fs_125C_1p62V offset |
| fs_125C_1p62V | i_stages | 481.3 | opamp_a fs_125C_1p62V op |
| fs_125C_1p62V | i_bias | 36.9 | opamp_a fs_125C_1p62V op |
| fs_125C_1p62V | psrr_p | 72.0 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n | 51.0 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr | 49.1 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_p_1M | 70.9 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | psrr_n_1M | 40.6 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | cmrr_1M | 49.1 | opamp_a fs_125C_1p62V psrr |
| fs_125C_1p62V | noise_1k | 106.7 | opamp_a fs_125C_1p62V noise |
| fs_125C_1p62V | noise_1M | 13.6 | opamp_a fs_125C_1p62V noise |
| fs_125C_1p62V | noise_10M | 13.4 | opamp_a fs_125C_1p62V noise |
| fs_125C_1p62V | noise_int | 67.1 | opamp_a fs_125C_1p62V noise |
| fs_125C_1p62V | icmr_lo | 0.372 | opamp_a fs_125C_1p62V icmr |
| fs_125C_1p62V | icmr_hi | 1.15 | opamp_a fs_125C_1p62V icmr |
| fs_125C_1p62V | step_in_icmr | 0 | opamp_a fs_125C_1p62V icmr |
| fs_125C_1p62V | startup_ok | 1 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | i_bias_startup | 18.4 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_branch | 3.08e-15 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | i_startup_standing | 0.982 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | t_start | 67.3 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p62V | startup_off_ok | 1 | opamp_a fs_125C_1p62V startup |
| fs_125C_1p80V | gain_margin | 9.27 | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p80V | ugf_last | 141.8 | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p80V | pm_last | 67.3 | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p80V | n_cross | 1 | opamp_a fs_125C_1p80V loopgain |
| fs_125C_1p80V | out_lo | 0.286 | opamp_a fs_125C_1p80V outrange |
| fs_125C_1p80V | out_hi | 1.51 | opamp_a fs_125C_1p80V outrange |
| fs_125C_1p80V | slew_rise | 99.3 | opamp_a fs_125C_1p80V step |
| fs_125C_1p80V | slew_fall | 117.3 | opamp_a fs_125C_1p80V step |
| fs_125C_1p80V | settle_rise | 15.0 | opamp_a fs_125C_1p80V step |
| fs_125C_1p80V | settle_fall | 13.2 | opamp_a fs_125C_1p80V step |
| fs_125C_1p80V | offset_sys | -0.741 | opamp_a fs_125C_1p80V offset |
| fs_125C_1p80V | i_stages | 498.9 | opamp_a fs_125C_1p80V op |
| fs_125C_1p80V | i_bias | 38.0 | opamp_a fs_125C_1p80V op |
| fs_125C_1p80V | psrr_p | 75.8 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n | 53.7 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr | 51.2 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_p_1M | 74.3 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | psrr_n_1M | 41.2 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | cmrr_1M | 51.2 | opamp_a fs_125C_1p80V psrr |
| fs_125C_1p80V | noise_1k | 105.8 | opamp_a fs_125C_1p80V noise |
| fs_125C_1p80V | noise_1M | 13.2 | opamp_a fs_125C_1p80V noise |
| fs_125C_1p80V | noise_10M | 13.0 | opamp_a fs_125C_1p80V noise |
| fs_125C_1p80V | noise_int | 65.1 | opamp_a fs_125C_1p80V noise |
| fs_125C_1p80V | icmr_lo | 0.344 | opamp_a fs_125C_1p80V icmr |
| fs_125C_1p80V | icmr_hi | 1.32 | opamp_a fs_125C_1p80V icmr |
| fs_125C_1p80V | step_in_icmr | 0 | opamp_a fs_125C_1p80V icmr |
| fs_125C_1p80V | startup_ok | 1 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | i_bias_startup | 18.9 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_branch | 4.34e-15 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | i_startup_standing | 1.29 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | t_start | 66.0 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p80V | startup_off_ok | 1 | opamp_a fs_125C_1p80V startup |
| fs_125C_1p98V | gain_margin | 9.07 | opamp_a fs_125C_1p98V loopgain |
| fs_125C_1p98V | ugf_last | 152.5 | opamp_a fs_125C_1p98V loopgain |
| fs_125C_1p98V | pm_last | 66.7 | opamp_a fs_125C_1p98V loopgain |
| fs_125C_1p98V | n_cross | 1 | opamp_a fs_125C_1p98V loopgain |
| fs_125C_1p98V | out_lo | 0.294 | opamp_a fs_125C_1p98V outrange |
| fs_125C_1p98V | out_hi | 1.68 | opamp_a fs_125C_1p98V outrange |
| fs_125C_1p98V | slew_rise | 103.8 | opamp_a fs_125C_1p98V step |
| fs_125C_1p98V | slew_fall | 125.0 | opamp_a fs_125C_1p98V step |
| fs_125C_1p98V | settle_rise | 14.4 | opamp_a fs_125C_1p98V step |
| fs_125C_1p98V | settle_fall | 12.5 | opamp_a fs_125C_1p98V step |
| fs_125C_1p98V | offset_sys | -0.719 | opamp_a fs_125C_1p98V offset |
| fs_125C_1p98V | i_stages | 516.3 | opamp_a fs_125C_1p98V op |
| fs_125C_1p98V | i_bias | 39.2 | opamp_a fs_125C_1p98V op |
| fs_125C_1p98V | psrr_p | 81.0 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n | 56.3 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr | 53.1 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_p_1M | 78.3 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | psrr_n_1M | 41.7 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | cmrr_1M | 53.1 | opamp_a fs_125C_1p98V psrr |
| fs_125C_1p98V | noise_1k | 105.1 | opamp_a fs_125C_1p98V noise |
| fs_125C_1p98V | noise_1M | 12.8 | opamp_a fs_125C_1p98V noise |
| fs_125C_1p98V | noise_10M | 12.7 | opamp_a fs_125C_1p98V noise |
| fs_125C_1p98V | noise_int | 63.4 | opamp_a fs_125C_1p98V noise |
| fs_125C_1p98V | icmr_lo | 0.316 | opamp_a fs_125C_1p98V icmr |
| fs_125C_1p98V | icmr_hi | 1.5 | opamp_a fs_125C_1p98V icmr |
| fs_125C_1p98V | step_in_icmr | 1 | opamp_a fs_125C_1p98V icmr |
| fs_125C_1p98V | startup_ok | 1 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | i_bias_startup | 19.4 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_branch | 6.51e-15 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | i_startup_standing | 1.61 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | t_start | 66.3 | opamp_a fs_125C_1p98V startup |
| fs_125C_1p98V | startup_off_ok | 1 | opamp_a fs_125C_1p98V startup |
| fs_27C_1p62V | gain_margin | 10.0 | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p62V | ugf_last | 139.0 | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p62V | pm_last | 70.1 | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p62V | n_cross | 1 | opamp_a fs_27C_1p62V loopgain |
| fs_27C_1p62V | out_lo | 0.223 | opamp_a fs_27C_1p62V outrange |
| fs_27C_1p62V | out_hi | 1.38 | opamp_a fs_27C_1p62V outrange |
| fs_27C_1p62V | slew_rise | 82.5 | opamp_a fs_27C_1p62V step |
| fs_27C_1p62V | slew_fall | 113.7 | opamp_a fs_27C_1p62V step |
| fs_27C_1p62V | settle_rise | 14.5 | opamp_a fs_27C_1p62V step |
| fs_27C_1p62V | settle_fall | 11.8 | opamp_a fs_27C_1p62V step |
| fs_27C_1p62V | offset_sys | -0.00723 | opamp_a fs_27C_1p62V offset |
| fs_27C_1p62V | i_stages | 408.4 | opamp_a fs_27C_1p62V op |
| fs_27C_1p62V | i_bias | 30.5 | opamp_a fs_27C_1p62V op |
| fs_27C_1p62V | psrr_p | 73.8 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n | 65.4 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr | 70.3 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_p_1M | 74.0 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | psrr_n_1M | 41.3 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | cmrr_1M | 70.1 | opamp_a fs_27C_1p62V psrr |
| fs_27C_1p62V | noise_1k | 91.2 | opamp_a fs_27C_1p62V noise |
| fs_27C_1p62V | noise_1M | 11.3 | opamp_a fs_27C_1p62V noise |
| fs_27C_1p62V | noise_10M | 11.2 | opamp_a fs_27C_1p62V noise |
| fs_27C_1p62V | noise_int | 55.8 | opamp_a fs_27C_1p62V noise |
| fs_27C_1p62V | icmr_lo | 0.197 | opamp_a fs_27C_1p62V icmr |
| fs_27C_1p62V | icmr_hi | 1.05 | opamp_a fs_27C_1p62V icmr |
| fs_27C_1p62V | step_in_icmr | 1 | opamp_a fs_27C_1p62V icmr |
| fs_27C_1p62V | startup_ok | 1 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | i_bias_startup | 15.0 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_branch | 1.18e-20 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | i_startup_standing | 1.07 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | t_start | 71.6 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p62V | startup_off_ok | 1 | opamp_a fs_27C_1p62V startup |
| fs_27C_1p80V | gain_margin | 9.78 | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p80V | ugf_last | 152.0 | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p80V | pm_last | 69.8 | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p80V | n_cross | 1 | opamp_a fs_27C_1p80V loopgain |
| fs_27C_1p80V | out_lo | 0.231 | opamp_a fs_27C_1p80V outrange |
| fs_27C_1p80V | out_hi | 1.55 | opamp_a fs_27C_1p80V outrange |
| fs_27C_1p80V | slew_rise | 87.1 | opamp_a fs_27C_1p80V step |
| fs_27C_1p80V | slew_fall | 119.6 | opamp_a fs_27C_1p80V step |
| fs_27C_1p80V | settle_rise | 14.3 | opamp_a fs_27C_1p80V step |
| fs_27C_1p80V | settle_fall | 11.5 | opamp_a fs_27C_1p80V step |
| fs_27C_1p80V | offset_sys | -0.0402 | opamp_a fs_27C_1p80V offset |
| fs_27C_1p80V | i_stages | 427.3 | opamp_a fs_27C_1p80V op |
| fs_27C_1p80V | i_bias | 31.8 | opamp_a fs_27C_1p80V op |
| fs_27C_1p80V | psrr_p | 75.5 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n | 66.4 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr | 70.5 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_p_1M | 75.6 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | psrr_n_1M | 41.8 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | cmrr_1M | 70.4 | opamp_a fs_27C_1p80V psrr |
| fs_27C_1p80V | noise_1k | 90.5 | opamp_a fs_27C_1p80V noise |
| fs_27C_1p80V | noise_1M | 10.9 | opamp_a fs_27C_1p80V noise |
| fs_27C_1p80V | noise_10M | 10.8 | opamp_a fs_27C_1p80V noise |
| fs_27C_1p80V | noise_int | 53.9 | opamp_a fs_27C_1p80V noise |
| fs_27C_1p80V | icmr_lo | 0.17 | opamp_a fs_27C_1p80V icmr |
| fs_27C_1p80V | icmr_hi | 1.23 | opamp_a fs_27C_1p80V icmr |
| fs_27C_1p80V | step_in_icmr | 1 | opamp_a fs_27C_1p80V icmr |
| fs_27C_1p80V | startup_ok | 1 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | i_bias_startup | 15.5 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_branch | 3.11e-20 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | i_startup_standing | 1.44 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | t_start | 71.7 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p80V | startup_off_ok | 1 | opamp_a fs_27C_1p80V startup |
| fs_27C_1p98V | gain_margin | 9.55 | opamp_a fs_27C_1p98V loopgain |
| fs_27C_1p98V | ugf_last | 165.8 | opamp_a fs_27C_1p98V loopgain |
| fs_27C_1p98V | pm_last | 69.2 | opamp_a fs_27C_1p98V loopgain |
| fs_27C_1p98V | n_cross | 1 | opamp_a fs_27C_1p98V loopgain |
| fs_27C_1p98V | out_lo | 0.239 | opamp_a fs_27C_1p98V outrange |
| fs_27C_1p98V | out_hi | 1.73 | opamp_a fs_27C_1p98V outrange |
| fs_27C_1p98V | slew_rise | 91.6 | opamp_a fs_27C_1p98V step |
| fs_27C_1p98V | slew_fall | 125.4 | opamp_a fs_27C_1p98V step |
| fs_27C_1p98V | settle_rise | 13.8 | opamp_a fs_27C_1p98V step |
| fs_27C_1p98V | settle_fall | 11.3 | opamp_a fs_27C_1p98V step |
| fs_27C_1p98V | offset_sys | -0.0689 | opamp_a fs_27C_1p98V offset |
| fs_27C_1p98V | i_stages | 446.0 | opamp_a fs_27C_1p98V op |
| fs_27C_1p98V | i_bias | 33.1 | opamp_a fs_27C_1p98V op |
| fs_27C_1p98V | psrr_p | 76.3 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n | 67.1 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr | 70.6 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_p_1M | 76.4 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | psrr_n_1M | 42.3 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | cmrr_1M | 70.4 | opamp_a fs_27C_1p98V psrr |
| fs_27C_1p98V | noise_1k | 89.8 | opamp_a fs_27C_1p98V noise |
| fs_27C_1p98V | noise_1M | 10.6 | opamp_a fs_27C_1p98V noise |
| fs_27C_1p98V | noise_10M | 10.4 | opamp_a fs_27C_1p98V noise |
| fs_27C_1p98V | noise_int | 52.1 | opamp_a fs_27C_1p98V noise |
| fs_27C_1p98V | icmr_lo | 0.144 | opamp_a fs_27C_1p98V icmr |
| fs_27C_1p98V | icmr_hi | 1.41 | opamp_a fs_27C_1p98V icmr |
| fs_27C_1p98V | step_in_icmr | 1 | opamp_a fs_27C_1p98V icmr |
| fs_27C_1p98V | startup_ok | 1 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | i_bias_startup | 16.0 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_branch | 4.45e-19 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | i_startup_standing | 1.83 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | t_start | 72.5 | opamp_a fs_27C_1p98V startup |
| fs_27C_1p98V | startup_off_ok | 1 | opamp_a fs_27C_1p98V startup |
| fs_m40C_1p62V | gain_margin | 10.5 | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | ugf_last | 149.7 | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | pm_last | 72.1 | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | n_cross | 1 | opamp_a fs_m40C_1p62V loopgain |
| fs_m40C_1p62V | out_lo | 0.189 | opamp_a fs_m40C_1p62V outrange |
| fs_m40C_1p62V | out_hi | 1.41 | opamp_a fs_m40C_1p62V outrange |
| fs_m40C_1p62V | slew_rise | 73.0 | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p62V | slew_fall | 105.4 | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_rise | 14.1 | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p62V | settle_fall | 11.7 | opamp_a fs_m40C_1p62V step |
| fs_m40C_1p62V | offset_sys | 0.312 | opamp_a fs_m40C_1p62V offset |
| fs_m40C_1p62V | i_stages | 357.4 | opamp_a fs_m40C_1p62V op |
| fs_m40C_1p62V | i_bias | 26.0 | opamp_a fs_m40C_1p62V op |
| fs_m40C_1p62V | psrr_p | 73.0 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n | 63.6 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr | 76.8 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_p_1M | 73.1 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | psrr_n_1M | 41.8 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | cmrr_1M | 76.0 | opamp_a fs_m40C_1p62V psrr |
| fs_m40C_1p62V | noise_1k | 77.1 | opamp_a fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_1M | 9.54 | opamp_a fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_10M | 9.4 | opamp_a fs_m40C_1p62V noise |
| fs_m40C_1p62V | noise_int | 47.0 | opamp_a fs_m40C_1p62V noise |
| fs_m40C_1p62V | icmr_lo | 0.0974 | opamp_a fs_m40C_1p62V icmr |
| fs_m40C_1p62V | icmr_hi | 0.981 | opamp_a fs_m40C_1p62V icmr |
| fs_m40C_1p62V | step_in_icmr | 1 | opamp_a fs_m40C_1p62V icmr |
| fs_m40C_1p62V | startup_ok | 1 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_bias_startup | 12.6 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_branch | 5e-25 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | i_startup_standing | 1.22 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | t_start | 78.7 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p62V | startup_off_ok | 0 | opamp_a fs_m40C_1p62V startup |
| fs_m40C_1p80V | gain_margin | 10.2 | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | ugf_last | 167.7 | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | pm_last | 71.5 | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | n_cross | 1 | opamp_a fs_m40C_1p80V loopgain |
| fs_m40C_1p80V | out_lo | 0.196 | opamp_a fs_m40C_1p80V outrange |
| fs_m40C_1p80V | out_hi | 1.59 | opamp_a fs_m40C_1p80V outrange |
| fs_m40C_1p80V | slew_rise | 77.8 | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p80V | slew_fall | 111.6 | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_rise | 12.9 | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p80V | settle_fall | 11.4 | opamp_a fs_m40C_1p80V step |
| fs_m40C_1p80V | offset_sys | 0.277 | opamp_a fs_m40C_1p80V offset |
| fs_m40C_1p80V | i_stages | 377.4 | opamp_a fs_m40C_1p80V op |
| fs_m40C_1p80V | i_bias | 27.2 | opamp_a fs_m40C_1p80V op |
| fs_m40C_1p80V | psrr_p | 75.0 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n | 64.5 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr | 77.1 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_p_1M | 75.0 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | psrr_n_1M | 42.4 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | cmrr_1M | 76.4 | opamp_a fs_m40C_1p80V psrr |
| fs_m40C_1p80V | noise_1k | 76.4 | opamp_a fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_1M | 9.15 | opamp_a fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_10M | 8.99 | opamp_a fs_m40C_1p80V noise |
| fs_m40C_1p80V | noise_int | 45.1 | opamp_a fs_m40C_1p80V noise |
| fs_m40C_1p80V | icmr_lo | 0.0749 | opamp_a fs_m40C_1p80V icmr |
| fs_m40C_1p80V | icmr_hi | 1.16 | opamp_a fs_m40C_1p80V icmr |
| fs_m40C_1p80V | step_in_icmr | 1 | opamp_a fs_m40C_1p80V icmr |
| fs_m40C_1p80V | startup_ok | 1 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_bias_startup | 13.1 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_branch | 9.96e-10 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | i_startup_standing | 1.48 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | t_start | 76.1 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p80V | startup_off_ok | 0 | opamp_a fs_m40C_1p80V startup |
| fs_m40C_1p98V | gain_margin | 9.93 | opamp_a fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | ugf_last | 187.3 | opamp_a fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | pm_last | 70.3 | opamp_a fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | n_cross | 1 | opamp_a fs_m40C_1p98V loopgain |
| fs_m40C_1p98V | out_lo | 0.203 | opamp_a fs_m40C_1p98V outrange |
| fs_m40C_1p98V | out_hi | 1.76 | opamp_a fs_m40C_1p98V outrange |
| fs_m40C_1p98V | slew_rise | 82.5 | opamp_a fs_m40C_1p98V step |
| fs_m40C_1p98V | slew_fall | 118.1 | opamp_a fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_rise | 13.4 | opamp_a fs_m40C_1p98V step |
| fs_m40C_1p98V | settle_fall | 11.2 | opamp_a fs_m40C_1p98V step |
| fs_m40C_1p98V | offset_sys | 0.247 | opamp_a fs_m40C_1p98V offset |
| fs_m40C_1p98V | i_stages | 397.2 | opamp_a fs_m40C_1p98V op |
| fs_m40C_1p98V | i_bias | 28.2 | opamp_a fs_m40C_1p98V op |
| fs_m40C_1p98V | psrr_p | 76.0 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n | 65.1 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr | 76.6 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_p_1M | 75.9 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | psrr_n_1M | 42.9 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | cmrr_1M | 76.1 | opamp_a fs_m40C_1p98V psrr |
| fs_m40C_1p98V | noise_1k | 75.6 | opamp_a fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_1M | 8.79 | opamp_a fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_10M | 8.63 | opamp_a fs_m40C_1p98V noise |
| fs_m40C_1p98V | noise_int | 43.3 | opamp_a fs_m40C_1p98V noise |
| fs_m40C_1p98V | icmr_lo | 0.0574 | opamp_a fs_m40C_1p98V icmr |
| fs_m40C_1p98V | icmr_hi | 1.34 | opamp_a fs_m40C_1p98V icmr |
| fs_m40C_1p98V | step_in_icmr | 1 | opamp_a fs_m40C_1p98V icmr |
| fs_m40C_1p98V | startup_ok | 1 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_bias_startup | 13.6 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_branch | 0.000146 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | i_startup_standing | 1.6 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | t_start | 76.8 | opamp_a fs_m40C_1p98V startup |
| fs_m40C_1p98V | startup_off_ok | 0 | opamp_a fs_m40C_1p98V startup |
| sf_125C_1p62V | gain_margin | 10.4 | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p62V | ugf_last | 124.9 | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p62V | pm_last | 66.8 | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p62V | n_cross | 1 | opamp_a sf_125C_1p62V loopgain |
| sf_125C_1p62V | out_lo | 0.249 | opamp_a sf_125C_1p62V outrange |
| sf_125C_1p62V | out_hi | 1.36 | opamp_a sf_125C_1p62V outrange |
| sf_125C_1p62V | slew_rise | 83.7 | opamp_a sf_125C_1p62V step |
| sf_125C_1p62V | slew_fall | 116.2 | opamp_a sf_125C_1p62V step |
| sf_125C_1p62V | settle_rise | 14.3 | opamp_a sf_125C_1p62V step |
| sf_125C_1p62V | settle_fall | 11.5 | opamp_a sf_125C_1p62V step |
| sf_125C_1p62V | offset_sys | -0.692 | opamp_a sf_125C_1p62V offset |
| sf_125C_1p62V | i_stages | 429.3 | opamp_a sf_125C_1p62V op |
| sf_125C_1p62V | i_bias | 34.7 | opamp_a sf_125C_1p62V op |
| sf_125C_1p62V | psrr_p | 73.3 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n | 73.4 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr | 64.4 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_p_1M | 73.6 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | psrr_n_1M | 40.9 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | cmrr_1M | 64.3 | opamp_a sf_125C_1p62V psrr |
| sf_125C_1p62V | noise_1k | 97.5 | opamp_a sf_125C_1p62V noise |
| sf_125C_1p62V | noise_1M | 13.4 | opamp_a sf_125C_1p62V noise |
| sf_125C_1p62V | noise_10M | 13.3 | opamp_a sf_125C_1p62V noise |
| sf_125C_1p62V | noise_int | 66.1 | opamp_a sf_125C_1p62V noise |
| sf_125C_1p62V | icmr_lo | 0.0444 | opamp_a sf_125C_1p62V icmr |
| sf_125C_1p62V | icmr_hi | 0.929 | opamp_a sf_125C_1p62V icmr |
| sf_125C_1p62V | step_in_icmr | 1 | opamp_a sf_125C_1p62V icmr |
| sf_125C_1p62V | startup_ok | 1 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | i_bias_startup | 17.2 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_branch | 6.94e-14 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | i_startup_standing | 0.623 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | t_start | 69.5 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p62V | startup_off_ok | 1 | opamp_a sf_125C_1p62V startup |
| sf_125C_1p80V | gain_margin | 10.2 | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p80V | ugf_last | 134.3 | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p80V | pm_last | 67.0 | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p80V | n_cross | 1 | opamp_a sf_125C_1p80V loopgain |
| sf_125C_1p80V | out_lo | 0.258 | opamp_a sf_125C_1p80V outrange |
| sf_125C_1p80V | out_hi | 1.54 | opamp_a sf_125C_1p80V outrange |
| sf_125C_1p80V | slew_rise | 88.2 | opamp_a sf_125C_1p80V step |
| sf_125C_1p80V | slew_fall | 120.7 | opamp_a sf_125C_1p80V step |
| sf_125C_1p80V | settle_rise | 13.4 | opamp_a sf_125C_1p80V step |
| sf_125C_1p80V | settle_fall | 11.4 | opamp_a sf_125C_1p80V step |
| sf_125C_1p80V | offset_sys | -0.724 | opamp_a sf_125C_1p80V offset |
| sf_125C_1p80V | i_stages | 448.2 | opamp_a sf_125C_1p80V op |
| sf_125C_1p80V | i_bias | 35.8 | opamp_a sf_125C_1p80V op |
| sf_125C_1p80V | psrr_p | 76.2 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n | 72.7 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr | 65.8 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_p_1M | 76.1 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | psrr_n_1M | 41.3 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | cmrr_1M | 65.7 | opamp_a sf_125C_1p80V psrr |
| sf_125C_1p80V | noise_1k | 97.5 | opamp_a sf_125C_1p80V noise |
| sf_125C_1p80V | noise_1M | 13.1 | opamp_a sf_125C_1p80V noise |
| sf_125C_1p80V | noise_10M | 12.9 | opamp_a sf_125C_1p80V noise |
| sf_125C_1p80V | noise_int | 64.2 | opamp_a sf_125C_1p80V noise |
| sf_125C_1p80V | icmr_lo | 0.0392 | opamp_a sf_125C_1p80V icmr |
| sf_125C_1p80V | icmr_hi | 1.11 | opamp_a sf_125C_1p80V icmr |
| sf_125C_1p80V | step_in_icmr | 1 | opamp_a sf_125C_1p80V icmr |
| sf_125C_1p80V | startup_ok | 1 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | i_bias_startup | 17.8 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_branch | 8.01e-14 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | i_startup_standing | 0.818 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | t_start | 69.6 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p80V | startup_off_ok | 1 | opamp_a sf_125C_1p80V startup |
| sf_125C_1p98V | gain_margin | 10.1 | opamp_a sf_125C_1p98V loopgain |
| sf_125C_1p98V | ugf_last | 143.7 | opamp_a sf_125C_1p98V loopgain |
| sf_125C_1p98V | pm_last | 67.0 | opamp_a sf_125C_1p98V loopgain |
| sf_125C_1p98V | n_cross | 1 | opamp_a sf_125C_1p98V loopgain |
| sf_125C_1p98V | out_lo | 0.266 | opamp_a sf_125C_1p98V outrange |
| sf_125C_1p98V | out_hi | 1.71 | opamp_a sf_125C_1p98V outrange |
| sf_125C_1p98V | slew_rise | 92.6 | opamp_a sf_125C_1p98V step |
| sf_125C_1p98V | slew_fall | 125.3 | opamp_a sf_125C_1p98V step |
| sf_125C_1p98V | settle_rise | 12.6 | opamp_a sf_125C_1p98V step |
| sf_125C_1p98V | settle_fall | 11.2 | opamp_a sf_125C_1p98V step |
| sf_125C_1p98V | offset_sys | -0.75 | opamp_a sf_125C_1p98V offset |
| sf_125C_1p98V | i_stages | 466.7 | opamp_a sf_125C_1p98V op |
| sf_125C_1p98V | i_bias | 36.9 | opamp_a sf_125C_1p98V op |
| sf_125C_1p98V | psrr_p | 76.9 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n | 72.0 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr | 66.4 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_p_1M | 76.8 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | psrr_n_1M | 41.7 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | cmrr_1M | 66.4 | opamp_a sf_125C_1p98V psrr |
| sf_125C_1p98V | noise_1k | 97.5 | opamp_a sf_125C_1p98V noise |
| sf_125C_1p98V | noise_1M | 12.7 | opamp_a sf_125C_1p98V noise |
| sf_125C_1p98V | noise_10M | 12.5 | opamp_a sf_125C_1p98V noise |
| sf_125C_1p98V | noise_int | 62.6 | opamp_a sf_125C_1p98V noise |
| sf_125C_1p98V | icmr_lo | 0.0352 | opamp_a sf_125C_1p98V icmr |
| sf_125C_1p98V | icmr_hi | 1.29 | opamp_a sf_125C_1p98V icmr |
| sf_125C_1p98V | step_in_icmr | 1 | opamp_a sf_125C_1p98V icmr |
| sf_125C_1p98V | startup_ok | 1 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | i_bias_startup | 18.3 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_branch | 9.26e-14 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | i_startup_standing | 1.01 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | t_start | 70.3 | opamp_a sf_125C_1p98V startup |
| sf_125C_1p98V | startup_off_ok | 1 | opamp_a sf_125C_1p98V startup |
| sf_27C_1p62V | gain_margin | 11.5 | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p62V | ugf_last | 124.4 | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p62V | pm_last | 71.2 | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p62V | n_cross | 1 | opamp_a sf_27C_1p62V loopgain |
| sf_27C_1p62V | out_lo | 0.208 | opamp_a sf_27C_1p62V outrange |
| sf_27C_1p62V | out_hi | 1.4 | opamp_a sf_27C_1p62V outrange |
| sf_27C_1p62V | slew_rise | 71.9 | opamp_a sf_27C_1p62V step |
| sf_27C_1p62V | slew_fall | 105.1 | opamp_a sf_27C_1p62V step |
| sf_27C_1p62V | settle_rise | 14.8 | opamp_a sf_27C_1p62V step |
| sf_27C_1p62V | settle_fall | 11.6 | opamp_a sf_27C_1p62V step |
| sf_27C_1p62V | offset_sys | -0.267 | opamp_a sf_27C_1p62V offset |
| sf_27C_1p62V | i_stages | 365.6 | opamp_a sf_27C_1p62V op |
| sf_27C_1p62V | i_bias | 29.0 | opamp_a sf_27C_1p62V op |
| sf_27C_1p62V | psrr_p | 69.8 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n | 67.6 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr | 66.2 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_p_1M | 70.0 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | psrr_n_1M | 40.9 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | cmrr_1M | 63.6 | opamp_a sf_27C_1p62V psrr |
| sf_27C_1p62V | noise_1k | 85.6 | opamp_a sf_27C_1p62V noise |
| sf_27C_1p62V | noise_1M | 11.4 | opamp_a sf_27C_1p62V noise |
| sf_27C_1p62V | noise_10M | 11.2 | opamp_a sf_27C_1p62V noise |
| sf_27C_1p62V | noise_int | 55.9 | opamp_a sf_27C_1p62V noise |
| sf_27C_1p62V | icmr_lo | 0.013 | opamp_a sf_27C_1p62V icmr |
| sf_27C_1p62V | icmr_hi | 0.825 | opamp_a sf_27C_1p62V icmr |
| sf_27C_1p62V | step_in_icmr | 0 | opamp_a sf_27C_1p62V icmr |
| sf_27C_1p62V | startup_ok | 1 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | i_bias_startup | 14.3 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_branch | 4.25e-19 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | i_startup_standing | 0.618 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | t_start | 75.1 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p62V | startup_off_ok | 0 | opamp_a sf_27C_1p62V startup |
| sf_27C_1p80V | gain_margin | 11.2 | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p80V | ugf_last | 137.4 | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p80V | pm_last | 71.3 | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p80V | n_cross | 1 | opamp_a sf_27C_1p80V loopgain |
| sf_27C_1p80V | out_lo | 0.216 | opamp_a sf_27C_1p80V outrange |
| sf_27C_1p80V | out_hi | 1.58 | opamp_a sf_27C_1p80V outrange |
| sf_27C_1p80V | slew_rise | 76.9 | opamp_a sf_27C_1p80V step |
| sf_27C_1p80V | slew_fall | 110.0 | opamp_a sf_27C_1p80V step |
| sf_27C_1p80V | settle_rise | 13.4 | opamp_a sf_27C_1p80V step |
| sf_27C_1p80V | settle_fall | 11.5 | opamp_a sf_27C_1p80V step |
| sf_27C_1p80V | offset_sys | -0.309 | opamp_a sf_27C_1p80V offset |
| sf_27C_1p80V | i_stages | 386.5 | opamp_a sf_27C_1p80V op |
| sf_27C_1p80V | i_bias | 30.2 | opamp_a sf_27C_1p80V op |
| sf_27C_1p80V | psrr_p | 74.7 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n | 67.8 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr | 69.2 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_p_1M | 74.6 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | psrr_n_1M | 41.4 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | cmrr_1M | 69.0 | opamp_a sf_27C_1p80V psrr |
| sf_27C_1p80V | noise_1k | 85.4 | opamp_a sf_27C_1p80V noise |
| sf_27C_1p80V | noise_1M | 10.9 | opamp_a sf_27C_1p80V noise |
| sf_27C_1p80V | noise_10M | 10.8 | opamp_a sf_27C_1p80V noise |
| sf_27C_1p80V | noise_int | 53.7 | opamp_a sf_27C_1p80V noise |
| sf_27C_1p80V | icmr_lo | 0.0117 | opamp_a sf_27C_1p80V icmr |
| sf_27C_1p80V | icmr_hi | 1 | opamp_a sf_27C_1p80V icmr |
| sf_27C_1p80V | step_in_icmr | 1 | opamp_a sf_27C_1p80V icmr |
| sf_27C_1p80V | startup_ok | 1 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | i_bias_startup | 14.9 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_branch | 5.39e-19 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | i_startup_standing | 0.833 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | t_start | 75.5 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p80V | startup_off_ok | 0 | opamp_a sf_27C_1p80V startup |
| sf_27C_1p98V | gain_margin | 10.9 | opamp_a sf_27C_1p98V loopgain |
| sf_27C_1p98V | ugf_last | 150.3 | opamp_a sf_27C_1p98V loopgain |
| sf_27C_1p98V | pm_last | 71.2 | opamp_a sf_27C_1p98V loopgain |
| sf_27C_1p98V | n_cross | 1 | opamp_a sf_27C_1p98V loopgain |
| sf_27C_1p98V | out_lo | 0.223 | opamp_a sf_27C_1p98V outrange |
| sf_27C_1p98V | out_hi | 1.76 | opamp_a sf_27C_1p98V outrange |
| sf_27C_1p98V | slew_rise | 81.8 | opamp_a sf_27C_1p98V step |
| sf_27C_1p98V | slew_fall | 115.6 | opamp_a sf_27C_1p98V step |
| sf_27C_1p98V | settle_rise | 12.4 | opamp_a sf_27C_1p98V step |
| sf_27C_1p98V | settle_fall | 11.3 | opamp_a sf_27C_1p98V step |
| sf_27C_1p98V | offset_sys | -0.339 | opamp_a sf_27C_1p98V offset |
| sf_27C_1p98V | i_stages | 406.8 | opamp_a sf_27C_1p98V op |
| sf_27C_1p98V | i_bias | 31.4 | opamp_a sf_27C_1p98V op |
| sf_27C_1p98V | psrr_p | 76.2 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n | 68.0 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr | 70.0 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_p_1M | 76.0 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | psrr_n_1M | 41.9 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | cmrr_1M | 69.8 | opamp_a sf_27C_1p98V psrr |
| sf_27C_1p98V | noise_1k | 85.3 | opamp_a sf_27C_1p98V noise |
| sf_27C_1p98V | noise_1M | 10.6 | opamp_a sf_27C_1p98V noise |
| sf_27C_1p98V | noise_10M | 10.4 | opamp_a sf_27C_1p98V noise |
| sf_27C_1p98V | noise_int | 51.9 | opamp_a sf_27C_1p98V noise |
| sf_27C_1p98V | icmr_lo | 0.0107 | opamp_a sf_27C_1p98V icmr |
| sf_27C_1p98V | icmr_hi | 1.18 | opamp_a sf_27C_1p98V icmr |
| sf_27C_1p98V | step_in_icmr | 1 | opamp_a sf_27C_1p98V icmr |
| sf_27C_1p98V | startup_ok | 1 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | i_bias_startup | 15.5 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_branch | 6.77e-19 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | i_startup_standing | 1.04 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | t_start | 76.2 | opamp_a sf_27C_1p98V startup |
| sf_27C_1p98V | startup_off_ok | 0 | opamp_a sf_27C_1p98V startup |
| sf_m40C_1p62V | gain_margin | 12.6 | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | ugf_last | 123.1 | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | pm_last | 74.0 | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | n_cross | 1 | opamp_a sf_m40C_1p62V loopgain |
| sf_m40C_1p62V | out_lo | 0.176 | opamp_a sf_m40C_1p62V outrange |
| sf_m40C_1p62V | out_hi | 1.44 | opamp_a sf_m40C_1p62V outrange |
| sf_m40C_1p62V | slew_rise | 60.5 | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p62V | slew_fall | 93.0 | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_rise | 16.0 | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p62V | settle_fall | 11.9 | opamp_a sf_m40C_1p62V step |
| sf_m40C_1p62V | offset_sys | 0.0479 | opamp_a sf_m40C_1p62V offset |
| sf_m40C_1p62V | i_stages | 310.6 | opamp_a sf_m40C_1p62V op |
| sf_m40C_1p62V | i_bias | 24.4 | opamp_a sf_m40C_1p62V op |
| sf_m40C_1p62V | psrr_p | 66.0 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n | 66.6 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr | 64.1 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_p_1M | 66.1 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | psrr_n_1M | 40.8 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | cmrr_1M | 63.8 | opamp_a sf_m40C_1p62V psrr |
| sf_m40C_1p62V | noise_1k | 73.3 | opamp_a sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_1M | 9.78 | opamp_a sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_10M | 9.63 | opamp_a sf_m40C_1p62V noise |
| sf_m40C_1p62V | noise_int | 48.0 | opamp_a sf_m40C_1p62V noise |
| sf_m40C_1p62V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_a sf_m40C_1p62V icmr |
| sf_m40C_1p62V | icmr_hi | 0.75 | opamp_a sf_m40C_1p62V icmr |
| sf_m40C_1p62V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_a sf_m40C_1p62V icmr |
| sf_m40C_1p62V | startup_ok | 1 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_bias_startup | 11.9 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_branch | 3.01e-25 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | i_startup_standing | 0.642 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | t_start | 79.6 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p62V | startup_off_ok | 0 | opamp_a sf_m40C_1p62V startup |
| sf_m40C_1p80V | gain_margin | 12.1 | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | ugf_last | 141.2 | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | pm_last | 74.1 | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | n_cross | 1 | opamp_a sf_m40C_1p80V loopgain |
| sf_m40C_1p80V | out_lo | 0.182 | opamp_a sf_m40C_1p80V outrange |
| sf_m40C_1p80V | out_hi | 1.61 | opamp_a sf_m40C_1p80V outrange |
| sf_m40C_1p80V | slew_rise | 66.1 | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p80V | slew_fall | 97.3 | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_rise | 13.2 | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p80V | settle_fall | 11.7 | opamp_a sf_m40C_1p80V step |
| sf_m40C_1p80V | offset_sys | -0.00602 | opamp_a sf_m40C_1p80V offset |
| sf_m40C_1p80V | i_stages | 333.2 | opamp_a sf_m40C_1p80V op |
| sf_m40C_1p80V | i_bias | 25.7 | opamp_a sf_m40C_1p80V op |
| sf_m40C_1p80V | psrr_p | 73.9 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n | 66.9 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr | 69.7 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_p_1M | 73.8 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | psrr_n_1M | 41.6 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | cmrr_1M | 69.5 | opamp_a sf_m40C_1p80V psrr |
| sf_m40C_1p80V | noise_1k | 72.9 | opamp_a sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_1M | 9.28 | opamp_a sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_10M | 9.12 | opamp_a sf_m40C_1p80V noise |
| sf_m40C_1p80V | noise_int | 45.6 | opamp_a sf_m40C_1p80V noise |
| sf_m40C_1p80V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_a sf_m40C_1p80V icmr |
| sf_m40C_1p80V | icmr_hi | 0.929 | opamp_a sf_m40C_1p80V icmr |
| sf_m40C_1p80V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_a sf_m40C_1p80V icmr |
| sf_m40C_1p80V | startup_ok | 1 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_bias_startup | 12.6 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_branch | 4.76e-25 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | i_startup_standing | 0.884 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | t_start | 79.9 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p80V | startup_off_ok | 0 | opamp_a sf_m40C_1p80V startup |
| sf_m40C_1p98V | gain_margin | 11.6 | opamp_a sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | ugf_last | 159.0 | opamp_a sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | pm_last | 73.7 | opamp_a sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | n_cross | 1 | opamp_a sf_m40C_1p98V loopgain |
| sf_m40C_1p98V | out_lo | 0.189 | opamp_a sf_m40C_1p98V outrange |
| sf_m40C_1p98V | out_hi | 1.79 | opamp_a sf_m40C_1p98V outrange |
| sf_m40C_1p98V | slew_rise | 71.3 | opamp_a sf_m40C_1p98V step |
| sf_m40C_1p98V | slew_fall | 103.5 | opamp_a sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_rise | 12.2 | opamp_a sf_m40C_1p98V step |
| sf_m40C_1p98V | settle_fall | 11.4 | opamp_a sf_m40C_1p98V step |
| sf_m40C_1p98V | offset_sys | -0.037 | opamp_a sf_m40C_1p98V offset |
| sf_m40C_1p98V | i_stages | 354.8 | opamp_a sf_m40C_1p98V op |
| sf_m40C_1p98V | i_bias | 26.9 | opamp_a sf_m40C_1p98V op |
| sf_m40C_1p98V | psrr_p | 76.2 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n | 67.2 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr | 71.0 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_p_1M | 75.9 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | psrr_n_1M | 42.2 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | cmrr_1M | 70.8 | opamp_a sf_m40C_1p98V psrr |
| sf_m40C_1p98V | noise_1k | 72.6 | opamp_a sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_1M | 8.89 | opamp_a sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_10M | 8.71 | opamp_a sf_m40C_1p98V noise |
| sf_m40C_1p98V | noise_int | 43.6 | opamp_a sf_m40C_1p98V noise |
| sf_m40C_1p98V | icmr_lo | — FAILED measurement icmr_lo missing | opamp_a sf_m40C_1p98V icmr |
| sf_m40C_1p98V | icmr_hi | 1.11 | opamp_a sf_m40C_1p98V icmr |
| sf_m40C_1p98V | step_in_icmr | — FAILED measurement icmr_lo missing | opamp_a sf_m40C_1p98V icmr |
| sf_m40C_1p98V | startup_ok | 1 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_bias_startup | 13.2 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_branch | 7.28e-25 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | i_startup_standing | 1.1 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | t_start | 80.3 | opamp_a sf_m40C_1p98V startup |
| sf_m40C_1p98V | startup_off_ok | 0 | opamp_a sf_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 10.3 | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p62V | ugf_last | 126.5 | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p62V | pm_last | 66.1 | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p62V | n_cross | 1 | opamp_a ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.255 | opamp_a ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.35 | opamp_a ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 86.5 | opamp_a ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 118.2 | opamp_a ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 14.1 | opamp_a ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 11.4 | opamp_a ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | -0.395 | opamp_a ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 442.1 | opamp_a ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 35.3 | opamp_a ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 74.1 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 74.8 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 64.1 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 74.4 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 41.0 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 64.0 | opamp_a ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 99.3 | opamp_a ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 13.4 | opamp_a ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 13.2 | opamp_a ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 65.9 | opamp_a ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.111 | opamp_a ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.967 | opamp_a ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_a ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 17.6 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.15e-15 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 69.4 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_a ss_125C_1p62V startup |
| ss_125C_1p80V | gain_margin | 10.1 | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p80V | ugf_last | 135.8 | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p80V | pm_last | 66.2 | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p80V | n_cross | 1 | opamp_a ss_125C_1p80V loopgain |
| ss_125C_1p80V | out_lo | 0.264 | opamp_a ss_125C_1p80V outrange |
| ss_125C_1p80V | out_hi | 1.53 | opamp_a ss_125C_1p80V outrange |
| ss_125C_1p80V | slew_rise | 90.9 | opamp_a ss_125C_1p80V step |
| ss_125C_1p80V | slew_fall | 122.9 | opamp_a ss_125C_1p80V step |
| ss_125C_1p80V | settle_rise | 13.3 | opamp_a ss_125C_1p80V step |
| ss_125C_1p80V | settle_fall | 11.3 | opamp_a ss_125C_1p80V step |
| ss_125C_1p80V | offset_sys | -0.425 | opamp_a ss_125C_1p80V offset |
| ss_125C_1p80V | i_stages | 460.8 | opamp_a ss_125C_1p80V op |
| ss_125C_1p80V | i_bias | 36.5 | opamp_a ss_125C_1p80V op |
| ss_125C_1p80V | psrr_p | 76.5 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n | 73.9 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr | 65.4 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_p_1M | 76.5 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | psrr_n_1M | 41.4 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | cmrr_1M | 65.3 | opamp_a ss_125C_1p80V psrr |
| ss_125C_1p80V | noise_1k | 99.2 | opamp_a ss_125C_1p80V noise |
| ss_125C_1p80V | noise_1M | 13.0 | opamp_a ss_125C_1p80V noise |
| ss_125C_1p80V | noise_10M | 12.8 | opamp_a ss_125C_1p80V noise |
| ss_125C_1p80V | noise_int | 64.1 | opamp_a ss_125C_1p80V noise |
| ss_125C_1p80V | icmr_lo | 0.0927 | opamp_a ss_125C_1p80V icmr |
| ss_125C_1p80V | icmr_hi | 1.15 | opamp_a ss_125C_1p80V icmr |
| ss_125C_1p80V | step_in_icmr | 1 | opamp_a ss_125C_1p80V icmr |
| ss_125C_1p80V | startup_ok | 1 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | i_bias_startup | 18.1 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_branch | 4.91e-15 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | i_startup_standing | 0.807 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | t_start | 69.1 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p80V | startup_off_ok | 1 | opamp_a ss_125C_1p80V startup |
| ss_125C_1p98V | gain_margin | 9.91 | opamp_a ss_125C_1p98V loopgain |
| ss_125C_1p98V | ugf_last | 145.1 | opamp_a ss_125C_1p98V loopgain |
| ss_125C_1p98V | pm_last | 66.2 | opamp_a ss_125C_1p98V loopgain |
| ss_125C_1p98V | n_cross | 1 | opamp_a ss_125C_1p98V loopgain |
| ss_125C_1p98V | out_lo | 0.273 | opamp_a ss_125C_1p98V outrange |
| ss_125C_1p98V | out_hi | 1.7 | opamp_a ss_125C_1p98V outrange |
| ss_125C_1p98V | slew_rise | 95.3 | opamp_a ss_125C_1p98V step |
| ss_125C_1p98V | slew_fall | 127.6 | opamp_a ss_125C_1p98V step |
| ss_125C_1p98V | settle_rise | 12.6 | opamp_a ss_125C_1p98V step |
| ss_125C_1p98V | settle_fall | 11.1 | opamp_a ss_125C_1p98V step |
| ss_125C_1p98V | offset_sys | -0.451 | opamp_a ss_125C_1p98V offset |
| ss_125C_1p98V | i_stages | 479.1 | opamp_a ss_125C_1p98V op |
| ss_125C_1p98V | i_bias | 37.6 | opamp_a ss_125C_1p98V op |
| ss_125C_1p98V | psrr_p | 77.2 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n | 73.0 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr | 66.1 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_p_1M | 77.1 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | psrr_n_1M | 41.8 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | cmrr_1M | 66.1 | opamp_a ss_125C_1p98V psrr |
| ss_125C_1p98V | noise_1k | 99.0 | opamp_a ss_125C_1p98V noise |
| ss_125C_1p98V | noise_1M | 12.7 | opamp_a ss_125C_1p98V noise |
| ss_125C_1p98V | noise_10M | 12.5 | opamp_a ss_125C_1p98V noise |
| ss_125C_1p98V | noise_int | 62.4 | opamp_a ss_125C_1p98V noise |
| ss_125C_1p98V | icmr_lo | 0.0779 | opamp_a ss_125C_1p98V icmr |
| ss_125C_1p98V | icmr_hi | 1.32 | opamp_a ss_125C_1p98V icmr |
| ss_125C_1p98V | step_in_icmr | 1 | opamp_a ss_125C_1p98V icmr |
| ss_125C_1p98V | startup_ok | 1 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | i_bias_startup | 18.7 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_branch | 5.86e-15 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | i_startup_standing | 1 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | t_start | 69.7 | opamp_a ss_125C_1p98V startup |
| ss_125C_1p98V | startup_off_ok | 1 | opamp_a ss_125C_1p98V startup |
| ss_27C_1p62V | gain_margin | 11.2 | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p62V | ugf_last | 127.9 | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p62V | pm_last | 70.2 | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p62V | n_cross | 1 | opamp_a ss_27C_1p62V loopgain |
| ss_27C_1p62V | out_lo | 0.212 | opamp_a ss_27C_1p62V outrange |
| ss_27C_1p62V | out_hi | 1.4 | opamp_a ss_27C_1p62V outrange |
| ss_27C_1p62V | slew_rise | 74.6 | opamp_a ss_27C_1p62V step |
| ss_27C_1p62V | slew_fall | 107.9 | opamp_a ss_27C_1p62V step |
| ss_27C_1p62V | settle_rise | 14.5 | opamp_a ss_27C_1p62V step |
| ss_27C_1p62V | settle_fall | 11.4 | opamp_a ss_27C_1p62V step |
| ss_27C_1p62V | offset_sys | 0.0466 | opamp_a ss_27C_1p62V offset |
| ss_27C_1p62V | i_stages | 376.9 | opamp_a ss_27C_1p62V op |
| ss_27C_1p62V | i_bias | 29.5 | opamp_a ss_27C_1p62V op |
| ss_27C_1p62V | psrr_p | 70.8 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n | 66.3 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr | 68.6 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_p_1M | 71.0 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | psrr_n_1M | 41.1 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | cmrr_1M | 68.3 | opamp_a ss_27C_1p62V psrr |
| ss_27C_1p62V | noise_1k | 86.7 | opamp_a ss_27C_1p62V noise |
| ss_27C_1p62V | noise_1M | 11.3 | opamp_a ss_27C_1p62V noise |
| ss_27C_1p62V | noise_10M | 11.1 | opamp_a ss_27C_1p62V noise |
| ss_27C_1p62V | noise_int | 55.4 | opamp_a ss_27C_1p62V noise |
| ss_27C_1p62V | icmr_lo | 0.0298 | opamp_a ss_27C_1p62V icmr |
| ss_27C_1p62V | icmr_hi | 0.866 | opamp_a ss_27C_1p62V icmr |
| ss_27C_1p62V | step_in_icmr | 1 | opamp_a ss_27C_1p62V icmr |
| ss_27C_1p62V | startup_ok | 1 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | i_bias_startup | 14.6 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_branch | 1.16e-20 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | i_startup_standing | 0.625 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | t_start | 74.6 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p62V | startup_off_ok | 0 | opamp_a ss_27C_1p62V startup |
| ss_27C_1p80V | gain_margin | 10.9 | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p80V | ugf_last | 140.6 | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p80V | pm_last | 70.3 | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p80V | n_cross | 1 | opamp_a ss_27C_1p80V loopgain |
| ss_27C_1p80V | out_lo | 0.22 | opamp_a ss_27C_1p80V outrange |
| ss_27C_1p80V | out_hi | 1.57 | opamp_a ss_27C_1p80V outrange |
| ss_27C_1p80V | slew_rise | 79.4 | opamp_a ss_27C_1p80V step |
| ss_27C_1p80V | slew_fall | 113.2 | opamp_a ss_27C_1p80V step |
| ss_27C_1p80V | settle_rise | 13.3 | opamp_a ss_27C_1p80V step |
| ss_27C_1p80V | settle_fall | 11.3 | opamp_a ss_27C_1p80V step |
| ss_27C_1p80V | offset_sys | 0.00592 | opamp_a ss_27C_1p80V offset |
| ss_27C_1p80V | i_stages | 397.4 | opamp_a ss_27C_1p80V op |
| ss_27C_1p80V | i_bias | 30.7 | opamp_a ss_27C_1p80V op |
| ss_27C_1p80V | psrr_p | 74.5 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n | 66.7 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr | 71.0 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_p_1M | 74.5 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | psrr_n_1M | 41.6 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | cmrr_1M | 70.7 | opamp_a ss_27C_1p80V psrr |
| ss_27C_1p80V | noise_1k | 86.4 | opamp_a ss_27C_1p80V noise |
| ss_27C_1p80V | noise_1M | 10.8 | opamp_a ss_27C_1p80V noise |
| ss_27C_1p80V | noise_10M | 10.7 | opamp_a ss_27C_1p80V noise |
| ss_27C_1p80V | noise_int | 53.3 | opamp_a ss_27C_1p80V noise |
| ss_27C_1p80V | icmr_lo | 0.026 | opamp_a ss_27C_1p80V icmr |
| ss_27C_1p80V | icmr_hi | 1.04 | opamp_a ss_27C_1p80V icmr |
| ss_27C_1p80V | step_in_icmr | 1 | opamp_a ss_27C_1p80V icmr |
| ss_27C_1p80V | startup_ok | 1 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | i_bias_startup | 15.2 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_branch | 1.6e-20 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | i_startup_standing | 0.846 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | t_start | 74.8 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p80V | startup_off_ok | 0 | opamp_a ss_27C_1p80V startup |
| ss_27C_1p98V | gain_margin | 10.6 | opamp_a ss_27C_1p98V loopgain |
| ss_27C_1p98V | ugf_last | 153.6 | opamp_a ss_27C_1p98V loopgain |
| ss_27C_1p98V | pm_last | 70.1 | opamp_a ss_27C_1p98V loopgain |
| ss_27C_1p98V | n_cross | 1 | opamp_a ss_27C_1p98V loopgain |
| ss_27C_1p98V | out_lo | 0.227 | opamp_a ss_27C_1p98V outrange |
| ss_27C_1p98V | out_hi | 1.75 | opamp_a ss_27C_1p98V outrange |
| ss_27C_1p98V | slew_rise | 84.2 | opamp_a ss_27C_1p98V step |
| ss_27C_1p98V | slew_fall | 118.8 | opamp_a ss_27C_1p98V step |
| ss_27C_1p98V | settle_rise | 12.4 | opamp_a ss_27C_1p98V step |
| ss_27C_1p98V | settle_fall | 11.1 | opamp_a ss_27C_1p98V step |
| ss_27C_1p98V | offset_sys | -0.0255 | opamp_a ss_27C_1p98V offset |
| ss_27C_1p98V | i_stages | 417.4 | opamp_a ss_27C_1p98V op |
| ss_27C_1p98V | i_bias | 31.9 | opamp_a ss_27C_1p98V op |
| ss_27C_1p98V | psrr_p | 75.7 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n | 67.0 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr | 71.6 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_p_1M | 75.6 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | psrr_n_1M | 42.1 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | cmrr_1M | 71.4 | opamp_a ss_27C_1p98V psrr |
| ss_27C_1p98V | noise_1k | 86.1 | opamp_a ss_27C_1p98V noise |
| ss_27C_1p98V | noise_1M | 10.5 | opamp_a ss_27C_1p98V noise |
| ss_27C_1p98V | noise_10M | 10.3 | opamp_a ss_27C_1p98V noise |
| ss_27C_1p98V | noise_int | 51.5 | opamp_a ss_27C_1p98V noise |
| ss_27C_1p98V | icmr_lo | 0.0231 | opamp_a ss_27C_1p98V icmr |
| ss_27C_1p98V | icmr_hi | 1.22 | opamp_a ss_27C_1p98V icmr |
| ss_27C_1p98V | step_in_icmr | 1 | opamp_a ss_27C_1p98V icmr |
| ss_27C_1p98V | startup_ok | 1 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | i_bias_startup | 15.7 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_branch | 2.23e-20 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | i_startup_standing | 1.06 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | t_start | 75.5 | opamp_a ss_27C_1p98V startup |
| ss_27C_1p98V | startup_off_ok | 0 | opamp_a ss_27C_1p98V startup |
| ss_m40C_1p62V | gain_margin | 12.2 | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | ugf_last | 129.4 | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | pm_last | 73.0 | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | n_cross | 1 | opamp_a ss_m40C_1p62V loopgain |
| ss_m40C_1p62V | out_lo | 0.179 | opamp_a ss_m40C_1p62V outrange |
| ss_m40C_1p62V | out_hi | 1.43 | opamp_a ss_m40C_1p62V outrange |
| ss_m40C_1p62V | slew_rise | 63.5 | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p62V | slew_fall | 95.5 | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_rise | 14.9 | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p62V | settle_fall | 11.7 | opamp_a ss_m40C_1p62V step |
| ss_m40C_1p62V | offset_sys | 0.362 | opamp_a ss_m40C_1p62V offset |
| ss_m40C_1p62V | i_stages | 321.5 | opamp_a ss_m40C_1p62V op |
| ss_m40C_1p62V | i_bias | 24.8 | opamp_a ss_m40C_1p62V op |
| ss_m40C_1p62V | psrr_p | 68.2 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n | 65.6 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr | 67.3 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_p_1M | 68.3 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | psrr_n_1M | 41.2 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | cmrr_1M | 67.0 | opamp_a ss_m40C_1p62V psrr |
| ss_m40C_1p62V | noise_1k | 73.7 | opamp_a ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_1M | 9.63 | opamp_a ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_10M | 9.48 | opamp_a ss_m40C_1p62V noise |
| ss_m40C_1p62V | noise_int | 47.3 | opamp_a ss_m40C_1p62V noise |
| ss_m40C_1p62V | icmr_lo | 0.0088 | opamp_a ss_m40C_1p62V icmr |
| ss_m40C_1p62V | icmr_hi | 0.793 | opamp_a ss_m40C_1p62V icmr |
| ss_m40C_1p62V | step_in_icmr | 0 | opamp_a ss_m40C_1p62V icmr |
| ss_m40C_1p62V | startup_ok | 1 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_bias_startup | 12.1 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_branch | 3.75e-27 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | i_startup_standing | 0.667 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | t_start | 80.4 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p62V | startup_off_ok | 0 | opamp_a ss_m40C_1p62V startup |
| ss_m40C_1p80V | gain_margin | 11.7 | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | ugf_last | 146.9 | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | pm_last | 72.9 | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | n_cross | 1 | opamp_a ss_m40C_1p80V loopgain |
| ss_m40C_1p80V | out_lo | 0.186 | opamp_a ss_m40C_1p80V outrange |
| ss_m40C_1p80V | out_hi | 1.61 | opamp_a ss_m40C_1p80V outrange |
| ss_m40C_1p80V | slew_rise | 68.8 | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p80V | slew_fall | 100.8 | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_rise | 13.4 | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p80V | settle_fall | 11.4 | opamp_a ss_m40C_1p80V step |
| ss_m40C_1p80V | offset_sys | 0.311 | opamp_a ss_m40C_1p80V offset |
| ss_m40C_1p80V | i_stages | 343.4 | opamp_a ss_m40C_1p80V op |
| ss_m40C_1p80V | i_bias | 26.1 | opamp_a ss_m40C_1p80V op |
| ss_m40C_1p80V | psrr_p | 73.7 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n | 66.0 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr | 71.7 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_p_1M | 73.6 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | psrr_n_1M | 41.9 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | cmrr_1M | 71.4 | opamp_a ss_m40C_1p80V psrr |
| ss_m40C_1p80V | noise_1k | 73.3 | opamp_a ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_1M | 9.17 | opamp_a ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_10M | 9.01 | opamp_a ss_m40C_1p80V noise |
| ss_m40C_1p80V | noise_int | 45.0 | opamp_a ss_m40C_1p80V noise |
| ss_m40C_1p80V | icmr_lo | 0.00747 | opamp_a ss_m40C_1p80V icmr |
| ss_m40C_1p80V | icmr_hi | 0.972 | opamp_a ss_m40C_1p80V icmr |
| ss_m40C_1p80V | step_in_icmr | 1 | opamp_a ss_m40C_1p80V icmr |
| ss_m40C_1p80V | startup_ok | 1 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_bias_startup | 12.7 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_branch | 8.52e-27 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | i_startup_standing | 0.924 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | t_start | 79.2 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p80V | startup_off_ok | 0 | opamp_a ss_m40C_1p80V startup |
| ss_m40C_1p98V | gain_margin | 11.3 | opamp_a ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | ugf_last | 164.9 | opamp_a ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | pm_last | 72.4 | opamp_a ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | n_cross | 1 | opamp_a ss_m40C_1p98V loopgain |
| ss_m40C_1p98V | out_lo | 0.192 | opamp_a ss_m40C_1p98V outrange |
| ss_m40C_1p98V | out_hi | 1.78 | opamp_a ss_m40C_1p98V outrange |
| ss_m40C_1p98V | slew_rise | 73.9 | opamp_a ss_m40C_1p98V step |
| ss_m40C_1p98V | slew_fall | 107.1 | opamp_a ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_rise | 12.3 | opamp_a ss_m40C_1p98V step |
| ss_m40C_1p98V | settle_fall | 11.2 | opamp_a ss_m40C_1p98V step |
| ss_m40C_1p98V | offset_sys | 0.278 | opamp_a ss_m40C_1p98V offset |
| ss_m40C_1p98V | i_stages | 364.6 | opamp_a ss_m40C_1p98V op |
| ss_m40C_1p98V | i_bias | 27.3 | opamp_a ss_m40C_1p98V op |
| ss_m40C_1p98V | psrr_p | 75.5 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n | 66.3 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr | 72.9 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_p_1M | 75.3 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | psrr_n_1M | 42.5 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | cmrr_1M | 72.6 | opamp_a ss_m40C_1p98V psrr |
| ss_m40C_1p98V | noise_1k | 72.9 | opamp_a ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_1M | 8.79 | opamp_a ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_10M | 8.61 | opamp_a ss_m40C_1p98V noise |
| ss_m40C_1p98V | noise_int | 43.2 | opamp_a ss_m40C_1p98V noise |
| ss_m40C_1p98V | icmr_lo | 0.00649 | opamp_a ss_m40C_1p98V icmr |
| ss_m40C_1p98V | icmr_hi | 1.15 | opamp_a ss_m40C_1p98V icmr |
| ss_m40C_1p98V | step_in_icmr | 1 | opamp_a ss_m40C_1p98V icmr |
| ss_m40C_1p98V | startup_ok | 1 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_bias_startup | 13.3 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_branch | 2.76e-26 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | i_startup_standing | 1.16 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | t_start | 79.7 | opamp_a ss_m40C_1p98V startup |
| ss_m40C_1p98V | startup_off_ok | 0 | opamp_a ss_m40C_1p98V startup |
| tt_125C_1p62V | gain_margin | 9.95 | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p62V | ugf_last | 129.9 | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p62V | pm_last | 66.7 | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p62V | n_cross | 1 | opamp_a tt_125C_1p62V loopgain |
| tt_125C_1p62V | out_lo | 0.257 | opamp_a tt_125C_1p62V outrange |
| tt_125C_1p62V | out_hi | 1.35 | opamp_a tt_125C_1p62V outrange |
| tt_125C_1p62V | slew_rise | 88.9 | opamp_a tt_125C_1p62V step |
| tt_125C_1p62V | slew_fall | 118.9 | opamp_a tt_125C_1p62V step |
| tt_125C_1p62V | settle_rise | 13.9 | opamp_a tt_125C_1p62V step |
| tt_125C_1p62V | settle_fall | 11.7 | opamp_a tt_125C_1p62V step |
| tt_125C_1p62V | offset_sys | -0.629 | opamp_a tt_125C_1p62V offset |
| tt_125C_1p62V | i_stages | 450.9 | opamp_a tt_125C_1p62V op |
| tt_125C_1p62V | i_bias | 35.5 | opamp_a tt_125C_1p62V op |
| tt_125C_1p62V | psrr_p | 79.4 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n | 73.5 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr | 60.3 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_p_1M | 79.2 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | psrr_n_1M | 41.1 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | cmrr_1M | 60.2 | opamp_a tt_125C_1p62V psrr |
| tt_125C_1p62V | noise_1k | 100.7 | opamp_a tt_125C_1p62V noise |
| tt_125C_1p62V | noise_1M | 13.4 | opamp_a tt_125C_1p62V noise |
| tt_125C_1p62V | noise_10M | 13.3 | opamp_a tt_125C_1p62V noise |
| tt_125C_1p62V | noise_int | 66.2 | opamp_a tt_125C_1p62V noise |
| tt_125C_1p62V | icmr_lo | 0.174 | opamp_a tt_125C_1p62V icmr |
| tt_125C_1p62V | icmr_hi | 1.04 | opamp_a tt_125C_1p62V icmr |
| tt_125C_1p62V | step_in_icmr | 1 | opamp_a tt_125C_1p62V icmr |
| tt_125C_1p62V | startup_ok | 1 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | i_bias_startup | 17.6 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_branch | 1.5e-14 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | i_startup_standing | 0.8 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | t_start | 68.1 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p62V | startup_off_ok | 1 | opamp_a tt_125C_1p62V startup |
| tt_125C_1p80V | gain_margin | 9.77 | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p80V | ugf_last | 139.4 | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p80V | pm_last | 66.7 | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p80V | n_cross | 1 | opamp_a tt_125C_1p80V loopgain |
| tt_125C_1p80V | out_lo | 0.266 | opamp_a tt_125C_1p80V outrange |
| tt_125C_1p80V | out_hi | 1.52 | opamp_a tt_125C_1p80V outrange |
| tt_125C_1p80V | slew_rise | 93.3 | opamp_a tt_125C_1p80V step |
| tt_125C_1p80V | slew_fall | 123.9 | opamp_a tt_125C_1p80V step |
| tt_125C_1p80V | settle_rise | 13.1 | opamp_a tt_125C_1p80V step |
| tt_125C_1p80V | settle_fall | 11.5 | opamp_a tt_125C_1p80V step |
| tt_125C_1p80V | offset_sys | -0.647 | opamp_a tt_125C_1p80V offset |
| tt_125C_1p80V | i_stages | 469.1 | opamp_a tt_125C_1p80V op |
| tt_125C_1p80V | i_bias | 36.6 | opamp_a tt_125C_1p80V op |
| tt_125C_1p80V | psrr_p | 80.6 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n | 79.2 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr | 61.6 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_p_1M | 80.1 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | psrr_n_1M | 41.5 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | cmrr_1M | 61.6 | opamp_a tt_125C_1p80V psrr |
| tt_125C_1p80V | noise_1k | 100.4 | opamp_a tt_125C_1p80V noise |
| tt_125C_1p80V | noise_1M | 13.1 | opamp_a tt_125C_1p80V noise |
| tt_125C_1p80V | noise_10M | 12.9 | opamp_a tt_125C_1p80V noise |
| tt_125C_1p80V | noise_int | 64.3 | opamp_a tt_125C_1p80V noise |
| tt_125C_1p80V | icmr_lo | 0.145 | opamp_a tt_125C_1p80V icmr |
| tt_125C_1p80V | icmr_hi | 1.22 | opamp_a tt_125C_1p80V icmr |
| tt_125C_1p80V | step_in_icmr | 1 | opamp_a tt_125C_1p80V icmr |
| tt_125C_1p80V | startup_ok | 1 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | i_bias_startup | 18.1 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_branch | 1.88e-14 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | i_startup_standing | 1.05 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | t_start | 67.9 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p80V | startup_off_ok | 1 | opamp_a tt_125C_1p80V startup |
| tt_125C_1p98V | gain_margin | 9.6 | opamp_a tt_125C_1p98V loopgain |
| tt_125C_1p98V | ugf_last | 149.2 | opamp_a tt_125C_1p98V loopgain |
| tt_125C_1p98V | pm_last | 66.5 | opamp_a tt_125C_1p98V loopgain |
| tt_125C_1p98V | n_cross | 1 | opamp_a tt_125C_1p98V loopgain |
| tt_125C_1p98V | out_lo | 0.275 | opamp_a tt_125C_1p98V outrange |
| tt_125C_1p98V | out_hi | 1.7 | opamp_a tt_125C_1p98V outrange |
| tt_125C_1p98V | slew_rise | 97.6 | opamp_a tt_125C_1p98V step |
| tt_125C_1p98V | slew_fall | 128.8 | opamp_a tt_125C_1p98V step |
| tt_125C_1p98V | settle_rise | 12.3 | opamp_a tt_125C_1p98V step |
| tt_125C_1p98V | settle_fall | 11.3 | opamp_a tt_125C_1p98V step |
| tt_125C_1p98V | offset_sys | -0.664 | opamp_a tt_125C_1p98V offset |
| tt_125C_1p98V | i_stages | 487.0 | opamp_a tt_125C_1p98V op |
| tt_125C_1p98V | i_bias | 37.7 | opamp_a tt_125C_1p98V op |
| tt_125C_1p98V | psrr_p | 80.2 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n | 90.6 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr | 62.6 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_p_1M | 79.8 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | psrr_n_1M | 41.8 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | cmrr_1M | 62.6 | opamp_a tt_125C_1p98V psrr |
| tt_125C_1p98V | noise_1k | 100.1 | opamp_a tt_125C_1p98V noise |
| tt_125C_1p98V | noise_1M | 12.7 | opamp_a tt_125C_1p98V noise |
| tt_125C_1p98V | noise_10M | 12.5 | opamp_a tt_125C_1p98V noise |
| tt_125C_1p98V | noise_int | 62.6 | opamp_a tt_125C_1p98V noise |
| tt_125C_1p98V | icmr_lo | 0.117 | opamp_a tt_125C_1p98V icmr |
| tt_125C_1p98V | icmr_hi | 1.4 | opamp_a tt_125C_1p98V icmr |
| tt_125C_1p98V | step_in_icmr | 1 | opamp_a tt_125C_1p98V icmr |
| tt_125C_1p98V | startup_ok | 1 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | i_bias_startup | 18.6 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_branch | 2.41e-14 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | i_startup_standing | 1.3 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | t_start | 68.5 | opamp_a tt_125C_1p98V startup |
| tt_125C_1p98V | startup_off_ok | 1 | opamp_a tt_125C_1p98V startup |
| tt_27C_1p62V | gain_margin | 10.7 | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p62V | ugf_last | 134.3 | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p62V | pm_last | 70.5 | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p62V | n_cross | 1 | opamp_a tt_27C_1p62V loopgain |
| tt_27C_1p62V | out_lo | 0.214 | opamp_a tt_27C_1p62V outrange |
| tt_27C_1p62V | out_hi | 1.39 | opamp_a tt_27C_1p62V outrange |
| tt_27C_1p62V | slew_rise | 77.6 | opamp_a tt_27C_1p62V step |
| tt_27C_1p62V | slew_fall | 110.6 | opamp_a tt_27C_1p62V step |
| tt_27C_1p62V | settle_rise | 14.0 | opamp_a tt_27C_1p62V step |
| tt_27C_1p62V | settle_fall | 11.5 | opamp_a tt_27C_1p62V step |
| tt_27C_1p62V | offset_sys | -0.147 | opamp_a tt_27C_1p62V offset |
| tt_27C_1p62V | i_stages | 388.1 | opamp_a tt_27C_1p62V op |
| tt_27C_1p62V | i_bias | 29.8 | opamp_a tt_27C_1p62V op |
| tt_27C_1p62V | psrr_p | 73.4 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n | 67.5 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr | 68.6 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_p_1M | 73.5 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | psrr_n_1M | 41.3 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | cmrr_1M | 68.4 | opamp_a tt_27C_1p62V psrr |
| tt_27C_1p62V | noise_1k | 87.6 | opamp_a tt_27C_1p62V noise |
| tt_27C_1p62V | noise_1M | 11.2 | opamp_a tt_27C_1p62V noise |
| tt_27C_1p62V | noise_10M | 11.1 | opamp_a tt_27C_1p62V noise |
| tt_27C_1p62V | noise_int | 55.3 | opamp_a tt_27C_1p62V noise |
| tt_27C_1p62V | icmr_lo | 0.0444 | opamp_a tt_27C_1p62V icmr |
| tt_27C_1p62V | icmr_hi | 0.938 | opamp_a tt_27C_1p62V icmr |
| tt_27C_1p62V | step_in_icmr | 1 | opamp_a tt_27C_1p62V icmr |
| tt_27C_1p62V | startup_ok | 1 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | i_bias_startup | 14.6 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_branch | 6.56e-20 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | i_startup_standing | 0.839 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | t_start | 73.3 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p62V | startup_off_ok | 0 | opamp_a tt_27C_1p62V startup |
| tt_27C_1p80V | gain_margin | 10.5 | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p80V | ugf_last | 147.4 | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p80V | pm_last | 70.3 | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p80V | n_cross | 1 | opamp_a tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.222 | opamp_a tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.57 | opamp_a tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 82.4 | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 116.1 | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 13.0 | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 11.3 | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | -0.18 | opamp_a tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 408.0 | opamp_a tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 31.0 | opamp_a tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 75.8 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 67.8 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 69.9 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 75.8 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 41.8 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 69.7 | opamp_a tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 87.2 | opamp_a tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 10.8 | opamp_a tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 10.6 | opamp_a tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 53.2 | opamp_a tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.0348 | opamp_a tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.12 | opamp_a tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_a tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 15.2 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1.03e-19 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 73.6 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 0 | opamp_a tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 64.9 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.0032 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 141.7 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | 5.7 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 78.2 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -7.81 | opamp_a tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.27 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 1.81 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.425 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 64.0 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p98V | gain_margin | 10.2 | opamp_a tt_27C_1p98V loopgain |
| tt_27C_1p98V | ugf_last | 161.1 | opamp_a tt_27C_1p98V loopgain |
| tt_27C_1p98V | pm_last | 70.0 | opamp_a tt_27C_1p98V loopgain |
| tt_27C_1p98V | n_cross | 1 | opamp_a tt_27C_1p98V loopgain |
| tt_27C_1p98V | out_lo | 0.23 | opamp_a tt_27C_1p98V outrange |
| tt_27C_1p98V | out_hi | 1.74 | opamp_a tt_27C_1p98V outrange |
| tt_27C_1p98V | slew_rise | 87.1 | opamp_a tt_27C_1p98V step |
| tt_27C_1p98V | slew_fall | 121.8 | opamp_a tt_27C_1p98V step |
| tt_27C_1p98V | settle_rise | 12.1 | opamp_a tt_27C_1p98V step |
| tt_27C_1p98V | settle_fall | 11.2 | opamp_a tt_27C_1p98V step |
| tt_27C_1p98V | offset_sys | -0.208 | opamp_a tt_27C_1p98V offset |
| tt_27C_1p98V | i_stages | 427.6 | opamp_a tt_27C_1p98V op |
| tt_27C_1p98V | i_bias | 32.2 | opamp_a tt_27C_1p98V op |
| tt_27C_1p98V | psrr_p | 76.7 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n | 68.0 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr | 70.4 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_p_1M | 76.6 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | psrr_n_1M | 42.2 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | cmrr_1M | 70.2 | opamp_a tt_27C_1p98V psrr |
| tt_27C_1p98V | noise_1k | 86.8 | opamp_a tt_27C_1p98V noise |
| tt_27C_1p98V | noise_1M | 10.4 | opamp_a tt_27C_1p98V noise |
| tt_27C_1p98V | noise_10M | 10.3 | opamp_a tt_27C_1p98V noise |
| tt_27C_1p98V | noise_int | 51.5 | opamp_a tt_27C_1p98V noise |
| tt_27C_1p98V | icmr_lo | 0.0301 | opamp_a tt_27C_1p98V icmr |
| tt_27C_1p98V | icmr_hi | 1.3 | opamp_a tt_27C_1p98V icmr |
| tt_27C_1p98V | step_in_icmr | 1 | opamp_a tt_27C_1p98V icmr |
| tt_27C_1p98V | startup_ok | 1 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | i_bias_startup | 15.7 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_branch | 1.72e-19 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | i_startup_standing | 1.41 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | t_start | 74.4 | opamp_a tt_27C_1p98V startup |
| tt_27C_1p98V | startup_off_ok | 0 | opamp_a tt_27C_1p98V startup |
| tt_m40C_1p62V | gain_margin | 11.5 | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | ugf_last | 140.3 | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | pm_last | 73.0 | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | n_cross | 1 | opamp_a tt_m40C_1p62V loopgain |
| tt_m40C_1p62V | out_lo | 0.182 | opamp_a tt_m40C_1p62V outrange |
| tt_m40C_1p62V | out_hi | 1.42 | opamp_a tt_m40C_1p62V outrange |
| tt_m40C_1p62V | slew_rise | 67.5 | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p62V | slew_fall | 99.5 | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_rise | 14.4 | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p62V | settle_fall | 11.7 | opamp_a tt_m40C_1p62V step |
| tt_m40C_1p62V | offset_sys | 0.161 | opamp_a tt_m40C_1p62V offset |
| tt_m40C_1p62V | i_stages | 336.1 | opamp_a tt_m40C_1p62V op |
| tt_m40C_1p62V | i_bias | 25.2 | opamp_a tt_m40C_1p62V op |
| tt_m40C_1p62V | psrr_p | 71.8 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n | 66.0 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr | 69.6 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_p_1M | 71.9 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | psrr_n_1M | 41.5 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | cmrr_1M | 69.4 | opamp_a tt_m40C_1p62V psrr |
| tt_m40C_1p62V | noise_1k | 74.4 | opamp_a tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_1M | 9.51 | opamp_a tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_10M | 9.36 | opamp_a tt_m40C_1p62V noise |
| tt_m40C_1p62V | noise_int | 46.7 | opamp_a tt_m40C_1p62V noise |
| tt_m40C_1p62V | icmr_lo | 0.0138 | opamp_a tt_m40C_1p62V icmr |
| tt_m40C_1p62V | icmr_hi | 0.866 | opamp_a tt_m40C_1p62V icmr |
| tt_m40C_1p62V | step_in_icmr | 1 | opamp_a tt_m40C_1p62V icmr |
| tt_m40C_1p62V | startup_ok | 1 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_bias_startup | 12.3 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_branch | 4.21e-26 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | i_startup_standing | 0.919 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | t_start | 77.5 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p62V | startup_off_ok | 0 | opamp_a tt_m40C_1p62V startup |
| tt_m40C_1p80V | gain_margin | 11.1 | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | ugf_last | 158.5 | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | pm_last | 72.6 | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | n_cross | 1 | opamp_a tt_m40C_1p80V loopgain |
| tt_m40C_1p80V | out_lo | 0.189 | opamp_a tt_m40C_1p80V outrange |
| tt_m40C_1p80V | out_hi | 1.6 | opamp_a tt_m40C_1p80V outrange |
| tt_m40C_1p80V | slew_rise | 72.6 | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p80V | slew_fall | 105.5 | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_rise | 12.9 | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p80V | settle_fall | 11.4 | opamp_a tt_m40C_1p80V step |
| tt_m40C_1p80V | offset_sys | 0.124 | opamp_a tt_m40C_1p80V offset |
| tt_m40C_1p80V | i_stages | 357.3 | opamp_a tt_m40C_1p80V op |
| tt_m40C_1p80V | i_bias | 26.5 | opamp_a tt_m40C_1p80V op |
| tt_m40C_1p80V | psrr_p | 75.4 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n | 66.4 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr | 72.0 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_p_1M | 75.2 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | psrr_n_1M | 42.2 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | cmrr_1M | 71.7 | opamp_a tt_m40C_1p80V psrr |
| tt_m40C_1p80V | noise_1k | 73.9 | opamp_a tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_1M | 9.08 | opamp_a tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_10M | 8.92 | opamp_a tt_m40C_1p80V noise |
| tt_m40C_1p80V | noise_int | 44.6 | opamp_a tt_m40C_1p80V noise |
| tt_m40C_1p80V | icmr_lo | 0.0116 | opamp_a tt_m40C_1p80V icmr |
| tt_m40C_1p80V | icmr_hi | 1.04 | opamp_a tt_m40C_1p80V icmr |
| tt_m40C_1p80V | step_in_icmr | 1 | opamp_a tt_m40C_1p80V icmr |
| tt_m40C_1p80V | startup_ok | 1 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_bias_startup | 12.8 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_branch | 2.08e-25 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | i_startup_standing | 1.26 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | t_start | 78.1 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p80V | startup_off_ok | 0 | opamp_a tt_m40C_1p80V startup |
| tt_m40C_1p98V | gain_margin | 10.8 | opamp_a tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | ugf_last | 177.9 | opamp_a tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | pm_last | 71.8 | opamp_a tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | n_cross | 1 | opamp_a tt_m40C_1p98V loopgain |
| tt_m40C_1p98V | out_lo | 0.195 | opamp_a tt_m40C_1p98V outrange |
| tt_m40C_1p98V | out_hi | 1.78 | opamp_a tt_m40C_1p98V outrange |
| tt_m40C_1p98V | slew_rise | 77.6 | opamp_a tt_m40C_1p98V step |
| tt_m40C_1p98V | slew_fall | 112.0 | opamp_a tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_rise | 11.9 | opamp_a tt_m40C_1p98V step |
| tt_m40C_1p98V | settle_fall | 11.2 | opamp_a tt_m40C_1p98V step |
| tt_m40C_1p98V | offset_sys | 0.0961 | opamp_a tt_m40C_1p98V offset |
| tt_m40C_1p98V | i_stages | 378.1 | opamp_a tt_m40C_1p98V op |
| tt_m40C_1p98V | i_bias | 27.8 | opamp_a tt_m40C_1p98V op |
| tt_m40C_1p98V | psrr_p | 76.6 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n | 66.7 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr | 72.7 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_p_1M | 76.4 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | psrr_n_1M | 42.8 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | cmrr_1M | 72.4 | opamp_a tt_m40C_1p98V psrr |
| tt_m40C_1p98V | noise_1k | 73.3 | opamp_a tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_1M | 8.71 | opamp_a tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_10M | 8.54 | opamp_a tt_m40C_1p98V noise |
| tt_m40C_1p98V | noise_int | 42.8 | opamp_a tt_m40C_1p98V noise |
| tt_m40C_1p98V | icmr_lo | 0.00979 | opamp_a tt_m40C_1p98V icmr |
| tt_m40C_1p98V | icmr_hi | 1.22 | opamp_a tt_m40C_1p98V icmr |
| tt_m40C_1p98V | step_in_icmr | 1 | opamp_a tt_m40C_1p98V icmr |
| tt_m40C_1p98V | startup_ok | 1 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_bias_startup | 13.4 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_branch | 1.24e-19 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | i_startup_standing | 1.58 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | t_start | 78.6 | opamp_a tt_m40C_1p98V startup |
| tt_m40C_1p98V | startup_off_ok | 0 | opamp_a tt_m40C_1p98V startup |
