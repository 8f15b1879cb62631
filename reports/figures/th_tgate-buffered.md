# th_tgate: hold-path SNDR with opamp_b as unity-gain buffer (45 corners)

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

1 pF cap_mim_m3_1 hold capacitor, 50 MS/s, 0.8 Vpp tone at 31/64 fs, coherent 64-point FFT, seeded kT/C source sized by .noise; common mode 0.7 V.

Worst: 21.7 dB at sf_m40C_1p62V (limit >= 54, brief >= 54); 45/45 corners fail.

| corner | SNDR dB | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|
| tt_m40C_1p62V | 27.0 | 54 | 54 | -27.0 | FAIL | th_tgate_tt_m40C_1p62V_opamp_b |
| tt_m40C_1p80V | 26.3 | 54 | 54 | -27.7 | FAIL | th_tgate_tt_m40C_1p80V_opamp_b |
| tt_m40C_1p98V | 25.8 | 54 | 54 | -28.2 | FAIL | th_tgate_tt_m40C_1p98V_opamp_b |
| tt_27C_1p62V | 24.9 | 54 | 54 | -29.1 | FAIL | th_tgate_tt_27C_1p62V_opamp_b |
| tt_27C_1p80V | 27.1 | 54 | 54 | -26.9 | FAIL | th_tgate_tt_27C_1p80V_opamp_b |
| tt_27C_1p98V | 25.8 | 54 | 54 | -28.2 | FAIL | th_tgate_tt_27C_1p98V_opamp_b |
| tt_125C_1p62V | 33.1 | 54 | 54 | -20.9 | FAIL | th_tgate_tt_125C_1p62V_opamp_b |
| tt_125C_1p80V | 29.6 | 54 | 54 | -24.4 | FAIL | th_tgate_tt_125C_1p80V_opamp_b |
| tt_125C_1p98V | 27.2 | 54 | 54 | -26.8 | FAIL | th_tgate_tt_125C_1p98V_opamp_b |
| ss_m40C_1p62V | 25.9 | 54 | 54 | -28.1 | FAIL | th_tgate_ss_m40C_1p62V_opamp_b |
| ss_m40C_1p80V | 25.4 | 54 | 54 | -28.6 | FAIL | th_tgate_ss_m40C_1p80V_opamp_b |
| ss_m40C_1p98V | 27.3 | 54 | 54 | -26.7 | FAIL | th_tgate_ss_m40C_1p98V_opamp_b |
| ss_27C_1p62V | 25.3 | 54 | 54 | -28.7 | FAIL | th_tgate_ss_27C_1p62V_opamp_b |
| ss_27C_1p80V | 26.9 | 54 | 54 | -27.1 | FAIL | th_tgate_ss_27C_1p80V_opamp_b |
| ss_27C_1p98V | 26.1 | 54 | 54 | -27.9 | FAIL | th_tgate_ss_27C_1p98V_opamp_b |
| ss_125C_1p62V | 29.0 | 54 | 54 | -25.0 | FAIL | th_tgate_ss_125C_1p62V_opamp_b |
| ss_125C_1p80V | 28.4 | 54 | 54 | -25.6 | FAIL | th_tgate_ss_125C_1p80V_opamp_b |
| ss_125C_1p98V | 26.8 | 54 | 54 | -27.2 | FAIL | th_tgate_ss_125C_1p98V_opamp_b |
| ff_m40C_1p62V | 24.7 | 54 | 54 | -29.3 | FAIL | th_tgate_ff_m40C_1p62V_opamp_b |
| ff_m40C_1p80V | 26.5 | 54 | 54 | -27.5 | FAIL | th_tgate_ff_m40C_1p80V_opamp_b |
| ff_m40C_1p98V | 25.2 | 54 | 54 | -28.8 | FAIL | th_tgate_ff_m40C_1p98V_opamp_b |
| ff_27C_1p62V | 28.8 | 54 | 54 | -25.2 | FAIL | th_tgate_ff_27C_1p62V_opamp_b |
| ff_27C_1p80V | 27.7 | 54 | 54 | -26.3 | FAIL | th_tgate_ff_27C_1p80V_opamp_b |
| ff_27C_1p98V | 25.8 | 54 | 54 | -28.2 | FAIL | th_tgate_ff_27C_1p98V_opamp_b |
| ff_125C_1p62V | 35.3 | 54 | 54 | -18.7 | FAIL | th_tgate_ff_125C_1p62V_opamp_b |
| ff_125C_1p80V | 31.6 | 54 | 54 | -22.4 | FAIL | th_tgate_ff_125C_1p80V_opamp_b |
| ff_125C_1p98V | 28.3 | 54 | 54 | -25.7 | FAIL | th_tgate_ff_125C_1p98V_opamp_b |
| sf_m40C_1p62V | 21.7 | 54 | 54 | -32.3 | FAIL | th_tgate_sf_m40C_1p62V_opamp_b |
| sf_m40C_1p80V | 25.6 | 54 | 54 | -28.4 | FAIL | th_tgate_sf_m40C_1p80V_opamp_b |
| sf_m40C_1p98V | 28.4 | 54 | 54 | -25.6 | FAIL | th_tgate_sf_m40C_1p98V_opamp_b |
| sf_27C_1p62V | 26.7 | 54 | 54 | -27.3 | FAIL | th_tgate_sf_27C_1p62V_opamp_b |
| sf_27C_1p80V | 26.1 | 54 | 54 | -27.9 | FAIL | th_tgate_sf_27C_1p80V_opamp_b |
| sf_27C_1p98V | 26.3 | 54 | 54 | -27.7 | FAIL | th_tgate_sf_27C_1p98V_opamp_b |
| sf_125C_1p62V | 25.2 | 54 | 54 | -28.8 | FAIL | th_tgate_sf_125C_1p62V_opamp_b |
| sf_125C_1p80V | 27.2 | 54 | 54 | -26.8 | FAIL | th_tgate_sf_125C_1p80V_opamp_b |
| sf_125C_1p98V | 26.0 | 54 | 54 | -28.0 | FAIL | th_tgate_sf_125C_1p98V_opamp_b |
| fs_m40C_1p62V | 26.0 | 54 | 54 | -28.0 | FAIL | th_tgate_fs_m40C_1p62V_opamp_b |
| fs_m40C_1p80V | 27.6 | 54 | 54 | -26.4 | FAIL | th_tgate_fs_m40C_1p80V_opamp_b |
| fs_m40C_1p98V | 25.9 | 54 | 54 | -28.1 | FAIL | th_tgate_fs_m40C_1p98V_opamp_b |
| fs_27C_1p62V | 32.7 | 54 | 54 | -21.3 | FAIL | th_tgate_fs_27C_1p62V_opamp_b |
| fs_27C_1p80V | 29.6 | 54 | 54 | -24.4 | FAIL | th_tgate_fs_27C_1p80V_opamp_b |
| fs_27C_1p98V | 27.1 | 54 | 54 | -26.9 | FAIL | th_tgate_fs_27C_1p98V_opamp_b |
| fs_125C_1p62V | 34.9 | 54 | 54 | -19.1 | FAIL | th_tgate_fs_125C_1p62V_opamp_b |
| fs_125C_1p80V | 33.8 | 54 | 54 | -20.2 | FAIL | th_tgate_fs_125C_1p80V_opamp_b |
| fs_125C_1p98V | 30.4 | 54 | 54 | -23.6 | FAIL | th_tgate_fs_125C_1p98V_opamp_b |
