# th_bootstrap: hold-path SNDR with opamp_b as unity-gain buffer (45 corners)

> provenance: git 330ddeee475e (dirty tree); spec ffe1c88ba216d7ba; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

1 pF cap_mim_m3_1 hold capacitor, 50 MS/s, 0.8 Vpp tone at 31/64 fs, coherent 64-point FFT, kT/C noise from a trnoise source sized by .noise; common mode 0.7 V.

Worst: 22.2 dB at sf_m40C_1p62V (limit >= 54, brief >= 54); 45/45 corners fail.

| corner | SNDR dB | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|
| tt_m40C_1p62V | 31.9 | 54 | 54 | -22.1 | FAIL | th_bootstrap_tt_m40C_1p62V_opamp_b |
| tt_m40C_1p80V | 34.9 | 54 | 54 | -19.1 | FAIL | th_bootstrap_tt_m40C_1p80V_opamp_b |
| tt_m40C_1p98V | 36.5 | 54 | 54 | -17.5 | FAIL | th_bootstrap_tt_m40C_1p98V_opamp_b |
| tt_27C_1p62V | 35.9 | 54 | 54 | -18.1 | FAIL | th_bootstrap_tt_27C_1p62V_opamp_b |
| tt_27C_1p80V | 39.0 | 54 | 54 | -15.0 | FAIL | th_bootstrap_tt_27C_1p80V_opamp_b |
| tt_27C_1p98V | 41.8 | 54 | 54 | -12.2 | FAIL | th_bootstrap_tt_27C_1p98V_opamp_b |
| tt_125C_1p62V | 36.6 | 54 | 54 | -17.4 | FAIL | th_bootstrap_tt_125C_1p62V_opamp_b |
| tt_125C_1p80V | 35.4 | 54 | 54 | -18.6 | FAIL | th_bootstrap_tt_125C_1p80V_opamp_b |
| tt_125C_1p98V | 34.0 | 54 | 54 | -20.0 | FAIL | th_bootstrap_tt_125C_1p98V_opamp_b |
| ss_m40C_1p62V | 29.4 | 54 | 54 | -24.6 | FAIL | th_bootstrap_ss_m40C_1p62V_opamp_b |
| ss_m40C_1p80V | 32.8 | 54 | 54 | -21.2 | FAIL | th_bootstrap_ss_m40C_1p80V_opamp_b |
| ss_m40C_1p98V | 35.6 | 54 | 54 | -18.4 | FAIL | th_bootstrap_ss_m40C_1p98V_opamp_b |
| ss_27C_1p62V | 29.2 | 54 | 54 | -24.8 | FAIL | th_bootstrap_ss_27C_1p62V_opamp_b |
| ss_27C_1p80V | 39.1 | 54 | 54 | -14.9 | FAIL | th_bootstrap_ss_27C_1p80V_opamp_b |
| ss_27C_1p98V | 41.3 | 54 | 54 | -12.7 | FAIL | th_bootstrap_ss_27C_1p98V_opamp_b |
| ss_125C_1p62V | 40.9 | 54 | 54 | -13.1 | FAIL | th_bootstrap_ss_125C_1p62V_opamp_b |
| ss_125C_1p80V | 39.0 | 54 | 54 | -15.0 | FAIL | th_bootstrap_ss_125C_1p80V_opamp_b |
| ss_125C_1p98V | 37.1 | 54 | 54 | -16.9 | FAIL | th_bootstrap_ss_125C_1p98V_opamp_b |
| ff_m40C_1p62V | 30.5 | 54 | 54 | -23.5 | FAIL | th_bootstrap_ff_m40C_1p62V_opamp_b |
| ff_m40C_1p80V | 34.9 | 54 | 54 | -19.1 | FAIL | th_bootstrap_ff_m40C_1p80V_opamp_b |
| ff_m40C_1p98V | 37.6 | 54 | 54 | -16.4 | FAIL | th_bootstrap_ff_m40C_1p98V_opamp_b |
| ff_27C_1p62V | 37.7 | 54 | 54 | -16.3 | FAIL | th_bootstrap_ff_27C_1p62V_opamp_b |
| ff_27C_1p80V | 38.9 | 54 | 54 | -15.1 | FAIL | th_bootstrap_ff_27C_1p80V_opamp_b |
| ff_27C_1p98V | 40.7 | 54 | 54 | -13.3 | FAIL | th_bootstrap_ff_27C_1p98V_opamp_b |
| ff_125C_1p62V | 31.9 | 54 | 54 | -22.1 | FAIL | th_bootstrap_ff_125C_1p62V_opamp_b |
| ff_125C_1p80V | 31.4 | 54 | 54 | -22.6 | FAIL | th_bootstrap_ff_125C_1p80V_opamp_b |
| ff_125C_1p98V | 30.5 | 54 | 54 | -23.5 | FAIL | th_bootstrap_ff_125C_1p98V_opamp_b |
| sf_m40C_1p62V | 22.2 | 54 | 54 | -31.8 | FAIL | th_bootstrap_sf_m40C_1p62V_opamp_b |
| sf_m40C_1p80V | 32.6 | 54 | 54 | -21.4 | FAIL | th_bootstrap_sf_m40C_1p80V_opamp_b |
| sf_m40C_1p98V | 35.4 | 54 | 54 | -18.6 | FAIL | th_bootstrap_sf_m40C_1p98V_opamp_b |
| sf_27C_1p62V | 30.0 | 54 | 54 | -24.0 | FAIL | th_bootstrap_sf_27C_1p62V_opamp_b |
| sf_27C_1p80V | 39.7 | 54 | 54 | -14.3 | FAIL | th_bootstrap_sf_27C_1p80V_opamp_b |
| sf_27C_1p98V | 41.0 | 54 | 54 | -13.0 | FAIL | th_bootstrap_sf_27C_1p98V_opamp_b |
| sf_125C_1p62V | 42.5 | 54 | 54 | -11.5 | FAIL | th_bootstrap_sf_125C_1p62V_opamp_b |
| sf_125C_1p80V | 41.2 | 54 | 54 | -12.8 | FAIL | th_bootstrap_sf_125C_1p80V_opamp_b |
| sf_125C_1p98V | 39.5 | 54 | 54 | -14.5 | FAIL | th_bootstrap_sf_125C_1p98V_opamp_b |
| fs_m40C_1p62V | 31.4 | 54 | 54 | -22.6 | FAIL | th_bootstrap_fs_m40C_1p62V_opamp_b |
| fs_m40C_1p80V | 33.1 | 54 | 54 | -20.9 | FAIL | th_bootstrap_fs_m40C_1p80V_opamp_b |
| fs_m40C_1p98V | 35.6 | 54 | 54 | -18.4 | FAIL | th_bootstrap_fs_m40C_1p98V_opamp_b |
| fs_27C_1p62V | 31.0 | 54 | 54 | -23.0 | FAIL | th_bootstrap_fs_27C_1p62V_opamp_b |
| fs_27C_1p80V | 32.7 | 54 | 54 | -21.3 | FAIL | th_bootstrap_fs_27C_1p80V_opamp_b |
| fs_27C_1p98V | 34.3 | 54 | 54 | -19.7 | FAIL | th_bootstrap_fs_27C_1p98V_opamp_b |
| fs_125C_1p62V | 25.1 | 54 | 54 | -28.9 | FAIL | th_bootstrap_fs_125C_1p62V_opamp_b |
| fs_125C_1p80V | 25.5 | 54 | 54 | -28.5 | FAIL | th_bootstrap_fs_125C_1p80V_opamp_b |
| fs_125C_1p98V | 25.6 | 54 | 54 | -28.4 | FAIL | th_bootstrap_fs_125C_1p98V_opamp_b |
