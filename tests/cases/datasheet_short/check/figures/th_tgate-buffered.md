# th_tgate: hold-path SNDR with opamp_b as unity-gain buffer (short form)

> provenance: git 014c229b1e17 (dirty tree); spec 48f90c87d870e0be; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

1 pF cap_mim_m3_1 hold capacitor, 50 MS/s, 0.8 Vpp tone at 31/64 fs, coherent 64-point FFT, kT/C noise from a trnoise source sized by .noise; common mode 0.7 V.

Worst: 25.2 dB at ff_m40C_1p98V (limit >= 54, brief >= 54); 3/3 corners fail.

| corner | SNDR dB | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|
| tt_27C_1p80V | 27.1 | 54 | 54 | -26.9 | FAIL | th_tgate_tt_27C_1p80V_opamp_b |
| ss_125C_1p62V | 29.0 | 54 | 54 | -25.0 | FAIL | th_tgate_ss_125C_1p62V_opamp_b |
| ff_m40C_1p98V | 25.2 | 54 | 54 | -28.8 | FAIL | th_tgate_ff_m40C_1p98V_opamp_b |
