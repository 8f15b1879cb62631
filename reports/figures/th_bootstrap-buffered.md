# th_bootstrap: hold-path SNDR with opamp_b as unity-gain buffer (45 corners)

> provenance: git c66cfff6878f (dirty tree); spec ba91b1a5f89c8009; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

1 pF cap_mim_m3_1 hold capacitor, 50 MS/s, 0.8 Vpp tone at 31/64 fs, coherent 64-point FFT, kT/C noise from a trnoise source sized by .noise; common mode 0.7 V.

Worst: 19.5 dB at sf_m40C_1p62V (limit >= 54, brief >= 54); 45/45 corners fail.

| corner | SNDR dB | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|
| tt_m40C_1p62V | 37.0 | 54 | 54 | -17.0 | FAIL | th_bootstrap_tt_m40C_1p62V_opamp_b |
| tt_m40C_1p80V | 39.1 | 54 | 54 | -14.9 | FAIL | th_bootstrap_tt_m40C_1p80V_opamp_b |
| tt_m40C_1p98V | 41.2 | 54 | 54 | -12.8 | FAIL | th_bootstrap_tt_m40C_1p98V_opamp_b |
| tt_27C_1p62V | 44.1 | 54 | 54 | -9.86 | FAIL | th_bootstrap_tt_27C_1p62V_opamp_b |
| tt_27C_1p80V | 46.2 | 54 | 54 | -7.83 | FAIL | th_bootstrap_tt_27C_1p80V_opamp_b |
| tt_27C_1p98V | 48.3 | 54 | 54 | -5.67 | FAIL | th_bootstrap_tt_27C_1p98V_opamp_b |
| tt_125C_1p62V | 38.8 | 54 | 54 | -15.2 | FAIL | th_bootstrap_tt_125C_1p62V_opamp_b |
| tt_125C_1p80V | 38.2 | 54 | 54 | -15.8 | FAIL | th_bootstrap_tt_125C_1p80V_opamp_b |
| tt_125C_1p98V | 38.5 | 54 | 54 | -15.5 | FAIL | th_bootstrap_tt_125C_1p98V_opamp_b |
| ss_m40C_1p62V | 23.9 | 54 | 54 | -30.1 | FAIL | th_bootstrap_ss_m40C_1p62V_opamp_b |
| ss_m40C_1p80V | 40.8 | 54 | 54 | -13.2 | FAIL | th_bootstrap_ss_m40C_1p80V_opamp_b |
| ss_m40C_1p98V | 39.5 | 54 | 54 | -14.5 | FAIL | th_bootstrap_ss_m40C_1p98V_opamp_b |
| ss_27C_1p62V | 42.8 | 54 | 54 | -11.2 | FAIL | th_bootstrap_ss_27C_1p62V_opamp_b |
| ss_27C_1p80V | 45.5 | 54 | 54 | -8.55 | FAIL | th_bootstrap_ss_27C_1p80V_opamp_b |
| ss_27C_1p98V | 48.7 | 54 | 54 | -5.31 | FAIL | th_bootstrap_ss_27C_1p98V_opamp_b |
| ss_125C_1p62V | 44.2 | 54 | 54 | -9.76 | FAIL | th_bootstrap_ss_125C_1p62V_opamp_b |
| ss_125C_1p80V | 42.7 | 54 | 54 | -11.3 | FAIL | th_bootstrap_ss_125C_1p80V_opamp_b |
| ss_125C_1p98V | 42.4 | 54 | 54 | -11.6 | FAIL | th_bootstrap_ss_125C_1p98V_opamp_b |
| ff_m40C_1p62V | 41.5 | 54 | 54 | -12.5 | FAIL | th_bootstrap_ff_m40C_1p62V_opamp_b |
| ff_m40C_1p80V | 39.4 | 54 | 54 | -14.6 | FAIL | th_bootstrap_ff_m40C_1p80V_opamp_b |
| ff_m40C_1p98V | 43.1 | 54 | 54 | -10.9 | FAIL | th_bootstrap_ff_m40C_1p98V_opamp_b |
| ff_27C_1p62V | 42.8 | 54 | 54 | -11.2 | FAIL | th_bootstrap_ff_27C_1p62V_opamp_b |
| ff_27C_1p80V | 44.4 | 54 | 54 | -9.62 | FAIL | th_bootstrap_ff_27C_1p80V_opamp_b |
| ff_27C_1p98V | 44.9 | 54 | 54 | -9.13 | FAIL | th_bootstrap_ff_27C_1p98V_opamp_b |
| ff_125C_1p62V | 33.3 | 54 | 54 | -20.7 | FAIL | th_bootstrap_ff_125C_1p62V_opamp_b |
| ff_125C_1p80V | 33.4 | 54 | 54 | -20.6 | FAIL | th_bootstrap_ff_125C_1p80V_opamp_b |
| ff_125C_1p98V | 33.8 | 54 | 54 | -20.2 | FAIL | th_bootstrap_ff_125C_1p98V_opamp_b |
| sf_m40C_1p62V | 19.5 | 54 | 54 | -34.5 | FAIL | th_bootstrap_sf_m40C_1p62V_opamp_b |
| sf_m40C_1p80V | 44.5 | 54 | 54 | -9.49 | FAIL | th_bootstrap_sf_m40C_1p80V_opamp_b |
| sf_m40C_1p98V | 38.8 | 54 | 54 | -15.2 | FAIL | th_bootstrap_sf_m40C_1p98V_opamp_b |
| sf_27C_1p62V | 36.7 | 54 | 54 | -17.3 | FAIL | th_bootstrap_sf_27C_1p62V_opamp_b |
| sf_27C_1p80V | 44.8 | 54 | 54 | -9.22 | FAIL | th_bootstrap_sf_27C_1p80V_opamp_b |
| sf_27C_1p98V | 47.5 | 54 | 54 | -6.51 | FAIL | th_bootstrap_sf_27C_1p98V_opamp_b |
| sf_125C_1p62V | 46.5 | 54 | 54 | -7.49 | FAIL | th_bootstrap_sf_125C_1p62V_opamp_b |
| sf_125C_1p80V | 46.5 | 54 | 54 | -7.51 | FAIL | th_bootstrap_sf_125C_1p80V_opamp_b |
| sf_125C_1p98V | 45.5 | 54 | 54 | -8.52 | FAIL | th_bootstrap_sf_125C_1p98V_opamp_b |
| fs_m40C_1p62V | 36.4 | 54 | 54 | -17.6 | FAIL | th_bootstrap_fs_m40C_1p62V_opamp_b |
| fs_m40C_1p80V | 37.2 | 54 | 54 | -16.8 | FAIL | th_bootstrap_fs_m40C_1p80V_opamp_b |
| fs_m40C_1p98V | 39.4 | 54 | 54 | -14.6 | FAIL | th_bootstrap_fs_m40C_1p98V_opamp_b |
| fs_27C_1p62V | 33.4 | 54 | 54 | -20.6 | FAIL | th_bootstrap_fs_27C_1p62V_opamp_b |
| fs_27C_1p80V | 34.5 | 54 | 54 | -19.5 | FAIL | th_bootstrap_fs_27C_1p80V_opamp_b |
| fs_27C_1p98V | 35.2 | 54 | 54 | -18.8 | FAIL | th_bootstrap_fs_27C_1p98V_opamp_b |
| fs_125C_1p62V | 26.0 | 54 | 54 | -28.0 | FAIL | th_bootstrap_fs_125C_1p62V_opamp_b |
| fs_125C_1p80V | 26.4 | 54 | 54 | -27.6 | FAIL | th_bootstrap_fs_125C_1p80V_opamp_b |
| fs_125C_1p98V | 26.8 | 54 | 54 | -27.2 | FAIL | th_bootstrap_fs_125C_1p98V_opamp_b |
