# th_tgate: hold-path SNDR with opamp_b as unity-gain buffer (45 corners)

> provenance: git 1712f1d72b0d (dirty tree); spec 49e5a43d11ef7f4b; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

1 pF cap_mim_m3_1 hold capacitor, 50 MS/s, 0.8 Vpp tone at 31/64 fs, coherent 64-point FFT, kT/C noise from a trnoise source sized by .noise; common mode 0.7 V.

Worst: 21.6 dB at sf_m40C_1p62V (limit >= 54, brief >= 54); 45/45 corners fail.

| corner | SNDR dB | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|
| tt_m40C_1p62V | 27.5 | 54 | 54 | -26.5 | FAIL | th_tgate_tt_m40C_1p62V_opamp_b |
| tt_m40C_1p80V | 26.0 | 54 | 54 | -28.0 | FAIL | th_tgate_tt_m40C_1p80V_opamp_b |
| tt_m40C_1p98V | 25.5 | 54 | 54 | -28.5 | FAIL | th_tgate_tt_m40C_1p98V_opamp_b |
| tt_27C_1p62V | 26.9 | 54 | 54 | -27.1 | FAIL | th_tgate_tt_27C_1p62V_opamp_b |
| tt_27C_1p80V | 26.7 | 54 | 54 | -27.3 | FAIL | th_tgate_tt_27C_1p80V_opamp_b |
| tt_27C_1p98V | 25.4 | 54 | 54 | -28.6 | FAIL | th_tgate_tt_27C_1p98V_opamp_b |
| tt_125C_1p62V | 32.5 | 54 | 54 | -21.5 | FAIL | th_tgate_tt_125C_1p62V_opamp_b |
| tt_125C_1p80V | 29.1 | 54 | 54 | -24.9 | FAIL | th_tgate_tt_125C_1p80V_opamp_b |
| tt_125C_1p98V | 26.7 | 54 | 54 | -27.3 | FAIL | th_tgate_tt_125C_1p98V_opamp_b |
| ss_m40C_1p62V | 25.3 | 54 | 54 | -28.7 | FAIL | th_tgate_ss_m40C_1p62V_opamp_b |
| ss_m40C_1p80V | 25.9 | 54 | 54 | -28.1 | FAIL | th_tgate_ss_m40C_1p80V_opamp_b |
| ss_m40C_1p98V | 27.0 | 54 | 54 | -27.0 | FAIL | th_tgate_ss_m40C_1p98V_opamp_b |
| ss_27C_1p62V | 26.7 | 54 | 54 | -27.3 | FAIL | th_tgate_ss_27C_1p62V_opamp_b |
| ss_27C_1p80V | 26.7 | 54 | 54 | -27.3 | FAIL | th_tgate_ss_27C_1p80V_opamp_b |
| ss_27C_1p98V | 25.9 | 54 | 54 | -28.1 | FAIL | th_tgate_ss_27C_1p98V_opamp_b |
| ss_125C_1p62V | 30.4 | 54 | 54 | -23.6 | FAIL | th_tgate_ss_125C_1p62V_opamp_b |
| ss_125C_1p80V | 28.1 | 54 | 54 | -25.9 | FAIL | th_tgate_ss_125C_1p80V_opamp_b |
| ss_125C_1p98V | 26.4 | 54 | 54 | -27.6 | FAIL | th_tgate_ss_125C_1p98V_opamp_b |
| ff_m40C_1p62V | 26.4 | 54 | 54 | -27.6 | FAIL | th_tgate_ff_m40C_1p62V_opamp_b |
| ff_m40C_1p80V | 26.1 | 54 | 54 | -27.9 | FAIL | th_tgate_ff_m40C_1p80V_opamp_b |
| ff_m40C_1p98V | 24.8 | 54 | 54 | -29.2 | FAIL | th_tgate_ff_m40C_1p98V_opamp_b |
| ff_27C_1p62V | 29.7 | 54 | 54 | -24.3 | FAIL | th_tgate_ff_27C_1p62V_opamp_b |
| ff_27C_1p80V | 27.3 | 54 | 54 | -26.7 | FAIL | th_tgate_ff_27C_1p80V_opamp_b |
| ff_27C_1p98V | 25.4 | 54 | 54 | -28.6 | FAIL | th_tgate_ff_27C_1p98V_opamp_b |
| ff_125C_1p62V | 34.2 | 54 | 54 | -19.8 | FAIL | th_tgate_ff_125C_1p62V_opamp_b |
| ff_125C_1p80V | 30.9 | 54 | 54 | -23.1 | FAIL | th_tgate_ff_125C_1p80V_opamp_b |
| ff_125C_1p98V | 27.7 | 54 | 54 | -26.3 | FAIL | th_tgate_ff_125C_1p98V_opamp_b |
| sf_m40C_1p62V | 21.6 | 54 | 54 | -32.4 | FAIL | th_tgate_sf_m40C_1p62V_opamp_b |
| sf_m40C_1p80V | 26.2 | 54 | 54 | -27.8 | FAIL | th_tgate_sf_m40C_1p80V_opamp_b |
| sf_m40C_1p98V | 28.1 | 54 | 54 | -25.9 | FAIL | th_tgate_sf_m40C_1p98V_opamp_b |
| sf_27C_1p62V | 27.3 | 54 | 54 | -26.7 | FAIL | th_tgate_sf_27C_1p62V_opamp_b |
| sf_27C_1p80V | 26.2 | 54 | 54 | -27.8 | FAIL | th_tgate_sf_27C_1p80V_opamp_b |
| sf_27C_1p98V | 26.0 | 54 | 54 | -28.0 | FAIL | th_tgate_sf_27C_1p98V_opamp_b |
| sf_125C_1p62V | 27.9 | 54 | 54 | -26.1 | FAIL | th_tgate_sf_125C_1p62V_opamp_b |
| sf_125C_1p80V | 26.9 | 54 | 54 | -27.1 | FAIL | th_tgate_sf_125C_1p80V_opamp_b |
| sf_125C_1p98V | 25.8 | 54 | 54 | -28.2 | FAIL | th_tgate_sf_125C_1p98V_opamp_b |
| fs_m40C_1p62V | 27.8 | 54 | 54 | -26.2 | FAIL | th_tgate_fs_m40C_1p62V_opamp_b |
| fs_m40C_1p80V | 27.2 | 54 | 54 | -26.8 | FAIL | th_tgate_fs_m40C_1p80V_opamp_b |
| fs_m40C_1p98V | 25.5 | 54 | 54 | -28.5 | FAIL | th_tgate_fs_m40C_1p98V_opamp_b |
| fs_27C_1p62V | 32.3 | 54 | 54 | -21.7 | FAIL | th_tgate_fs_27C_1p62V_opamp_b |
| fs_27C_1p80V | 29.1 | 54 | 54 | -24.9 | FAIL | th_tgate_fs_27C_1p80V_opamp_b |
| fs_27C_1p98V | 26.7 | 54 | 54 | -27.3 | FAIL | th_tgate_fs_27C_1p98V_opamp_b |
| fs_125C_1p62V | 33.7 | 54 | 54 | -20.3 | FAIL | th_tgate_fs_125C_1p62V_opamp_b |
| fs_125C_1p80V | 32.6 | 54 | 54 | -21.4 | FAIL | th_tgate_fs_125C_1p80V_opamp_b |
| fs_125C_1p98V | 29.3 | 54 | 54 | -24.7 | FAIL | th_tgate_fs_125C_1p98V_opamp_b |
