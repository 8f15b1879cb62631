# th_bootstrap: hold-path SNDR with opamp_b as unity-gain buffer (45 corners)

> provenance: git 1712f1d72b0d (dirty tree); spec 49e5a43d11ef7f4b; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

1 pF cap_mim_m3_1 hold capacitor, 50 MS/s, 0.8 Vpp tone at 31/64 fs, coherent 64-point FFT, kT/C noise from a trnoise source sized by .noise; common mode 0.7 V.

Worst: 22.5 dB at sf_m40C_1p62V (limit >= 54, brief >= 54); 45/45 corners fail.

| corner | SNDR dB | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|
| tt_m40C_1p62V | 35.9 | 54 | 54 | -18.1 | FAIL | th_bootstrap_tt_m40C_1p62V_opamp_b |
| tt_m40C_1p80V | 45.9 | 54 | 54 | -8.11 | FAIL | th_bootstrap_tt_m40C_1p80V_opamp_b |
| tt_m40C_1p98V | 45.9 | 54 | 54 | -8.05 | FAIL | th_bootstrap_tt_m40C_1p98V_opamp_b |
| tt_27C_1p62V | 44.7 | 54 | 54 | -9.29 | FAIL | th_bootstrap_tt_27C_1p62V_opamp_b |
| tt_27C_1p80V | 44.9 | 54 | 54 | -9.06 | FAIL | th_bootstrap_tt_27C_1p80V_opamp_b |
| tt_27C_1p98V | 48.2 | 54 | 54 | -5.8 | FAIL | th_bootstrap_tt_27C_1p98V_opamp_b |
| tt_125C_1p62V | 47.3 | 54 | 54 | -6.67 | FAIL | th_bootstrap_tt_125C_1p62V_opamp_b |
| tt_125C_1p80V | 49.1 | 54 | 54 | -4.9 | FAIL | th_bootstrap_tt_125C_1p80V_opamp_b |
| tt_125C_1p98V | 48.3 | 54 | 54 | -5.66 | FAIL | th_bootstrap_tt_125C_1p98V_opamp_b |
| ss_m40C_1p62V | 29.3 | 54 | 54 | -24.7 | FAIL | th_bootstrap_ss_m40C_1p62V_opamp_b |
| ss_m40C_1p80V | 42.9 | 54 | 54 | -11.1 | FAIL | th_bootstrap_ss_m40C_1p80V_opamp_b |
| ss_m40C_1p98V | 46.4 | 54 | 54 | -7.62 | FAIL | th_bootstrap_ss_m40C_1p98V_opamp_b |
| ss_27C_1p62V | 35.4 | 54 | 54 | -18.6 | FAIL | th_bootstrap_ss_27C_1p62V_opamp_b |
| ss_27C_1p80V | 45.2 | 54 | 54 | -8.76 | FAIL | th_bootstrap_ss_27C_1p80V_opamp_b |
| ss_27C_1p98V | 47.5 | 54 | 54 | -6.47 | FAIL | th_bootstrap_ss_27C_1p98V_opamp_b |
| ss_125C_1p62V | 47.3 | 54 | 54 | -6.68 | FAIL | th_bootstrap_ss_125C_1p62V_opamp_b |
| ss_125C_1p80V | 49.5 | 54 | 54 | -4.47 | FAIL | th_bootstrap_ss_125C_1p80V_opamp_b |
| ss_125C_1p98V | 49.6 | 54 | 54 | -4.41 | FAIL | th_bootstrap_ss_125C_1p98V_opamp_b |
| ff_m40C_1p62V | 38.2 | 54 | 54 | -15.8 | FAIL | th_bootstrap_ff_m40C_1p62V_opamp_b |
| ff_m40C_1p80V | 44.5 | 54 | 54 | -9.46 | FAIL | th_bootstrap_ff_m40C_1p80V_opamp_b |
| ff_m40C_1p98V | 45.6 | 54 | 54 | -8.38 | FAIL | th_bootstrap_ff_m40C_1p98V_opamp_b |
| ff_27C_1p62V | 44.4 | 54 | 54 | -9.57 | FAIL | th_bootstrap_ff_27C_1p62V_opamp_b |
| ff_27C_1p80V | 45.4 | 54 | 54 | -8.63 | FAIL | th_bootstrap_ff_27C_1p80V_opamp_b |
| ff_27C_1p98V | 49.2 | 54 | 54 | -4.83 | FAIL | th_bootstrap_ff_27C_1p98V_opamp_b |
| ff_125C_1p62V | 47.8 | 54 | 54 | -6.22 | FAIL | th_bootstrap_ff_125C_1p62V_opamp_b |
| ff_125C_1p80V | 47.5 | 54 | 54 | -6.48 | FAIL | th_bootstrap_ff_125C_1p80V_opamp_b |
| ff_125C_1p98V | 46.9 | 54 | 54 | -7.09 | FAIL | th_bootstrap_ff_125C_1p98V_opamp_b |
| sf_m40C_1p62V | 22.5 | 54 | 54 | -31.5 | FAIL | th_bootstrap_sf_m40C_1p62V_opamp_b |
| sf_m40C_1p80V | 37.1 | 54 | 54 | -16.9 | FAIL | th_bootstrap_sf_m40C_1p80V_opamp_b |
| sf_m40C_1p98V | 47.5 | 54 | 54 | -6.54 | FAIL | th_bootstrap_sf_m40C_1p98V_opamp_b |
| sf_27C_1p62V | 34.5 | 54 | 54 | -19.5 | FAIL | th_bootstrap_sf_27C_1p62V_opamp_b |
| sf_27C_1p80V | 46.7 | 54 | 54 | -7.35 | FAIL | th_bootstrap_sf_27C_1p80V_opamp_b |
| sf_27C_1p98V | 46.7 | 54 | 54 | -7.26 | FAIL | th_bootstrap_sf_27C_1p98V_opamp_b |
| sf_125C_1p62V | 48.9 | 54 | 54 | -5.13 | FAIL | th_bootstrap_sf_125C_1p62V_opamp_b |
| sf_125C_1p80V | 48.6 | 54 | 54 | -5.38 | FAIL | th_bootstrap_sf_125C_1p80V_opamp_b |
| sf_125C_1p98V | 50.5 | 54 | 54 | -3.51 | FAIL | th_bootstrap_sf_125C_1p98V_opamp_b |
| fs_m40C_1p62V | 43.5 | 54 | 54 | -10.5 | FAIL | th_bootstrap_fs_m40C_1p62V_opamp_b |
| fs_m40C_1p80V | 43.4 | 54 | 54 | -10.6 | FAIL | th_bootstrap_fs_m40C_1p80V_opamp_b |
| fs_m40C_1p98V | 45.2 | 54 | 54 | -8.78 | FAIL | th_bootstrap_fs_m40C_1p98V_opamp_b |
| fs_27C_1p62V | 43.2 | 54 | 54 | -10.8 | FAIL | th_bootstrap_fs_27C_1p62V_opamp_b |
| fs_27C_1p80V | 45.9 | 54 | 54 | -8.07 | FAIL | th_bootstrap_fs_27C_1p80V_opamp_b |
| fs_27C_1p98V | 49.9 | 54 | 54 | -4.05 | FAIL | th_bootstrap_fs_27C_1p98V_opamp_b |
| fs_125C_1p62V | 46.4 | 54 | 54 | -7.62 | FAIL | th_bootstrap_fs_125C_1p62V_opamp_b |
| fs_125C_1p80V | 45.0 | 54 | 54 | -8.99 | FAIL | th_bootstrap_fs_125C_1p80V_opamp_b |
| fs_125C_1p98V | 45.1 | 54 | 54 | -8.89 | FAIL | th_bootstrap_fs_125C_1p98V_opamp_b |
