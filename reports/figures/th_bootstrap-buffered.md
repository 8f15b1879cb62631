# th_bootstrap: hold-path SNDR with opamp_b as unity-gain buffer (45 corners)

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

1 pF cap_mim_m3_1 hold capacitor, 50 MS/s, 0.8 Vpp tone at 31/64 fs, coherent 64-point FFT, seeded kT/C source sized by .noise; common mode 0.7 V.

Worst: 22.5 dB at sf_m40C_1p62V (limit >= 54, brief >= 54); 45/45 corners fail.

| corner | SNDR dB | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|
| tt_m40C_1p62V | 31.2 | 54 | 54 | -22.8 | FAIL | th_bootstrap_tt_m40C_1p62V_opamp_b |
| tt_m40C_1p80V | 44.4 | 54 | 54 | -9.62 | FAIL | th_bootstrap_tt_m40C_1p80V_opamp_b |
| tt_m40C_1p98V | 44.2 | 54 | 54 | -9.75 | FAIL | th_bootstrap_tt_m40C_1p98V_opamp_b |
| tt_27C_1p62V | 39.2 | 54 | 54 | -14.8 | FAIL | th_bootstrap_tt_27C_1p62V_opamp_b |
| tt_27C_1p80V | 42.5 | 54 | 54 | -11.5 | FAIL | th_bootstrap_tt_27C_1p80V_opamp_b |
| tt_27C_1p98V | 44.4 | 54 | 54 | -9.63 | FAIL | th_bootstrap_tt_27C_1p98V_opamp_b |
| tt_125C_1p62V | 42.7 | 54 | 54 | -11.3 | FAIL | th_bootstrap_tt_125C_1p62V_opamp_b |
| tt_125C_1p80V | 44.0 | 54 | 54 | -10.0 | FAIL | th_bootstrap_tt_125C_1p80V_opamp_b |
| tt_125C_1p98V | 45.3 | 54 | 54 | -8.75 | FAIL | th_bootstrap_tt_125C_1p98V_opamp_b |
| ss_m40C_1p62V | 29.9 | 54 | 54 | -24.1 | FAIL | th_bootstrap_ss_m40C_1p62V_opamp_b |
| ss_m40C_1p80V | 40.3 | 54 | 54 | -13.7 | FAIL | th_bootstrap_ss_m40C_1p80V_opamp_b |
| ss_m40C_1p98V | 44.8 | 54 | 54 | -9.19 | FAIL | th_bootstrap_ss_m40C_1p98V_opamp_b |
| ss_27C_1p62V | 30.0 | 54 | 54 | -24.0 | FAIL | th_bootstrap_ss_27C_1p62V_opamp_b |
| ss_27C_1p80V | 43.3 | 54 | 54 | -10.7 | FAIL | th_bootstrap_ss_27C_1p80V_opamp_b |
| ss_27C_1p98V | 43.9 | 54 | 54 | -10.1 | FAIL | th_bootstrap_ss_27C_1p98V_opamp_b |
| ss_125C_1p62V | 43.6 | 54 | 54 | -10.4 | FAIL | th_bootstrap_ss_125C_1p62V_opamp_b |
| ss_125C_1p80V | 43.8 | 54 | 54 | -10.2 | FAIL | th_bootstrap_ss_125C_1p80V_opamp_b |
| ss_125C_1p98V | 45.8 | 54 | 54 | -8.2 | FAIL | th_bootstrap_ss_125C_1p98V_opamp_b |
| ff_m40C_1p62V | 34.8 | 54 | 54 | -19.2 | FAIL | th_bootstrap_ff_m40C_1p62V_opamp_b |
| ff_m40C_1p80V | 43.0 | 54 | 54 | -11.0 | FAIL | th_bootstrap_ff_m40C_1p80V_opamp_b |
| ff_m40C_1p98V | 43.9 | 54 | 54 | -10.1 | FAIL | th_bootstrap_ff_m40C_1p98V_opamp_b |
| ff_27C_1p62V | 42.5 | 54 | 54 | -11.5 | FAIL | th_bootstrap_ff_27C_1p62V_opamp_b |
| ff_27C_1p80V | 42.4 | 54 | 54 | -11.6 | FAIL | th_bootstrap_ff_27C_1p80V_opamp_b |
| ff_27C_1p98V | 45.0 | 54 | 54 | -9.01 | FAIL | th_bootstrap_ff_27C_1p98V_opamp_b |
| ff_125C_1p62V | 42.6 | 54 | 54 | -11.4 | FAIL | th_bootstrap_ff_125C_1p62V_opamp_b |
| ff_125C_1p80V | 43.9 | 54 | 54 | -10.1 | FAIL | th_bootstrap_ff_125C_1p80V_opamp_b |
| ff_125C_1p98V | 43.9 | 54 | 54 | -10.1 | FAIL | th_bootstrap_ff_125C_1p98V_opamp_b |
| sf_m40C_1p62V | 22.5 | 54 | 54 | -31.5 | FAIL | th_bootstrap_sf_m40C_1p62V_opamp_b |
| sf_m40C_1p80V | 34.3 | 54 | 54 | -19.7 | FAIL | th_bootstrap_sf_m40C_1p80V_opamp_b |
| sf_m40C_1p98V | 45.7 | 54 | 54 | -8.32 | FAIL | th_bootstrap_sf_m40C_1p98V_opamp_b |
| sf_27C_1p62V | 30.4 | 54 | 54 | -23.6 | FAIL | th_bootstrap_sf_27C_1p62V_opamp_b |
| sf_27C_1p80V | 44.5 | 54 | 54 | -9.52 | FAIL | th_bootstrap_sf_27C_1p80V_opamp_b |
| sf_27C_1p98V | 43.8 | 54 | 54 | -10.2 | FAIL | th_bootstrap_sf_27C_1p98V_opamp_b |
| sf_125C_1p62V | 42.1 | 54 | 54 | -11.9 | FAIL | th_bootstrap_sf_125C_1p62V_opamp_b |
| sf_125C_1p80V | 43.2 | 54 | 54 | -10.8 | FAIL | th_bootstrap_sf_125C_1p80V_opamp_b |
| sf_125C_1p98V | 45.4 | 54 | 54 | -8.59 | FAIL | th_bootstrap_sf_125C_1p98V_opamp_b |
| fs_m40C_1p62V | 41.6 | 54 | 54 | -12.4 | FAIL | th_bootstrap_fs_m40C_1p62V_opamp_b |
| fs_m40C_1p80V | 41.8 | 54 | 54 | -12.2 | FAIL | th_bootstrap_fs_m40C_1p80V_opamp_b |
| fs_m40C_1p98V | 43.1 | 54 | 54 | -10.9 | FAIL | th_bootstrap_fs_m40C_1p98V_opamp_b |
| fs_27C_1p62V | 41.1 | 54 | 54 | -12.9 | FAIL | th_bootstrap_fs_27C_1p62V_opamp_b |
| fs_27C_1p80V | 42.2 | 54 | 54 | -11.8 | FAIL | th_bootstrap_fs_27C_1p80V_opamp_b |
| fs_27C_1p98V | 45.0 | 54 | 54 | -9.04 | FAIL | th_bootstrap_fs_27C_1p98V_opamp_b |
| fs_125C_1p62V | 41.9 | 54 | 54 | -12.1 | FAIL | th_bootstrap_fs_125C_1p62V_opamp_b |
| fs_125C_1p80V | 41.7 | 54 | 54 | -12.3 | FAIL | th_bootstrap_fs_125C_1p80V_opamp_b |
| fs_125C_1p98V | 41.0 | 54 | 54 | -13.0 | FAIL | th_bootstrap_fs_125C_1p98V_opamp_b |
