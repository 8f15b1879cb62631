# opamp_c: Indirect compensation through a cascode node (short form)

> provenance: git 014c229b1e17 (dirty tree); spec 48f90c87d870e0be; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 67.1 | ss_125C_1p62V | >= 60 | >= 60 | 7.1 | 0/3 |
| Unity-gain frequency of the loop gain | MHz | 117.6 | ss_125C_1p62V | >= 100 | >= 100 | 17.6 | 0/3 |
| Phase margin, unity-gain buffer, 2 pF | deg | 71.4 | ss_125C_1p62V | >= 60 | >= 60 | 11.4 | 0/3 |
| Linear output range (open-loop gain above half its peak) | V | 1.07 | ss_125C_1p62V | >= 1.0 | >= 1.0 | 0.0692 | 0/3 |
| Slew rate, 10-90 %, slower edge | V/us | 107.5 | ff_m40C_1p98V | >= 50 | >= 50 | 57.5 | 0/3 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 16.2 | tt_27C_1p80V | <= 20 | <= 20 | 3.8 | 0/3 |
| Input offset, mismatch sigma | mV | 1.72 | tt_27C_1p80V | <= 2 | <= 2 | 0.28 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 515.7 | ss_125C_1p62V | <= 600 | <= 600 | 84.3 | 0/3 |
| Area | mm2 | 0.0147 | ff_m40C_1p98V | <= 0.015 | <= 0.015 | 0.0003 | 0/3 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.720 mV over 24 samples, 95 % interval 1.337 .. 2.413 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain (dB) | 68.7 | 60 | 60 | 8.65 | PASS | opamp_c ff_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 67.1 | 60 | 60 | 7.1 | PASS | opamp_c ss_125C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 68.1 | 60 | 60 | 8.13 | PASS | opamp_c tt_27C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 152.0 | 100 | 100 | 52.0 | PASS | opamp_c ff_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 117.6 | 100 | 100 | 17.6 | PASS | opamp_c ss_125C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 130.8 | 100 | 100 | 30.8 | PASS | opamp_c tt_27C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 76.6 | 60 | 60 | 16.6 | PASS | opamp_c ff_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 71.4 | 60 | 60 | 11.4 | PASS | opamp_c ss_125C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 74.6 | 60 | 60 | 14.6 | PASS | opamp_c tt_27C_1p80V loopgain |
| ff_m40C_1p98V | out_range (V) | 1.54 | 1.0 | 1.0 | 0.541 | PASS | opamp_c ff_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.07 | 1.0 | 1.0 | 0.0692 | PASS | opamp_c ss_125C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.31 | 1.0 | 1.0 | 0.314 | PASS | opamp_c tt_27C_1p80V outrange |
| ff_m40C_1p98V | slew (V/us) | 107.5 | 50 | 50 | 57.5 | PASS | opamp_c ff_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 109.7 | 50 | 50 | 59.7 | PASS | opamp_c ss_125C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 108.3 | 50 | 50 | 58.3 | PASS | opamp_c tt_27C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 14.6 | 20 | 20 | 5.39 | PASS | opamp_c ff_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 15.9 | 20 | 20 | 4.06 | PASS | opamp_c ss_125C_1p62V step |
| tt_27C_1p80V | settle (ns) | 16.2 | 20 | 20 | 3.8 | PASS | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.72 | 2 | 2 | 0.28 | PASS | opamp_c tt_27C_1p80V offset_mc |
| ff_m40C_1p98V | i_amp (uA) | 470.1 | 600 | 600 | 129.9 | PASS | opamp_c ff_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 515.7 | 600 | 600 | 84.3 | PASS | opamp_c ss_125C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 483.9 | 600 | 600 | 116.1 | PASS | opamp_c tt_27C_1p80V op |
| ff_m40C_1p98V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0147 | 0.015 | 0.015 | 0.0003 | PASS | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
| ff_m40C_1p98V | gain_margin | 8.05 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | ugf_last | 152.0 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | pm_last | 76.6 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | n_cross | 1 | opamp_c ff_m40C_1p98V loopgain |
| ff_m40C_1p98V | out_lo | 0.205 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | out_hi | 1.75 | opamp_c ff_m40C_1p98V outrange |
| ff_m40C_1p98V | slew_rise | 107.5 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | slew_fall | 115.1 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_rise | 14.6 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | settle_fall | 7.85 | opamp_c ff_m40C_1p98V step |
| ff_m40C_1p98V | offset_sys | -1.09 | opamp_c ff_m40C_1p98V offset |
| ff_m40C_1p98V | i_stages | 419.1 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | i_bias | 51.0 | opamp_c ff_m40C_1p98V op |
| ff_m40C_1p98V | psrr_p | 73.0 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n | 68.7 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr | 73.1 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_p_1M | 69.8 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | psrr_n_1M | 44.2 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | cmrr_1M | 72.3 | opamp_c ff_m40C_1p98V psrr |
| ff_m40C_1p98V | noise_1k | 140.8 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_1M | 11.9 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_10M | 10.5 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | noise_int | 55.1 | opamp_c ff_m40C_1p98V noise |
| ff_m40C_1p98V | icmr_lo | 0.0192 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | icmr_hi | 1.26 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | step_in_icmr | 1 | opamp_c ff_m40C_1p98V icmr |
| ff_m40C_1p98V | startup_ok | 1 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_bias_startup | 11.9 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_branch | 3.66e-07 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | i_startup_standing | 1.95 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | t_start | 77.4 | opamp_c ff_m40C_1p98V startup |
| ff_m40C_1p98V | startup_off_ok | 0 | opamp_c ff_m40C_1p98V startup |
| ss_125C_1p62V | gain_margin | 7.25 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | ugf_last | 117.6 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | pm_last | 71.4 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | n_cross | 1 | opamp_c ss_125C_1p62V loopgain |
| ss_125C_1p62V | out_lo | 0.258 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | out_hi | 1.33 | opamp_c ss_125C_1p62V outrange |
| ss_125C_1p62V | slew_rise | 109.7 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | slew_fall | 117.1 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_rise | 15.9 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | settle_fall | 9.22 | opamp_c ss_125C_1p62V step |
| ss_125C_1p62V | offset_sys | 0.225 | opamp_c ss_125C_1p62V offset |
| ss_125C_1p62V | i_stages | 454.3 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | i_bias | 61.4 | opamp_c ss_125C_1p62V op |
| ss_125C_1p62V | psrr_p | 84.1 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n | 90.8 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr | 69.1 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_p_1M | 66.4 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | psrr_n_1M | 42.1 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | cmrr_1M | 68.0 | opamp_c ss_125C_1p62V psrr |
| ss_125C_1p62V | noise_1k | 191.1 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_1M | 18.7 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_10M | 17.3 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | noise_int | 88.3 | opamp_c ss_125C_1p62V noise |
| ss_125C_1p62V | icmr_lo | 0.121 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | icmr_hi | 0.919 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | step_in_icmr | 1 | opamp_c ss_125C_1p62V icmr |
| ss_125C_1p62V | startup_ok | 1 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_bias_startup | 15.6 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_branch | 4.1e-15 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | i_startup_standing | 0.615 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | t_start | 69.5 | opamp_c ss_125C_1p62V startup |
| ss_125C_1p62V | startup_off_ok | 1 | opamp_c ss_125C_1p62V startup |
| tt_27C_1p80V | gain_margin | 7.54 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | ugf_last | 130.8 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | pm_last | 74.6 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | n_cross | 1 | opamp_c tt_27C_1p80V loopgain |
| tt_27C_1p80V | out_lo | 0.227 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | out_hi | 1.54 | opamp_c tt_27C_1p80V outrange |
| tt_27C_1p80V | slew_rise | 108.3 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | slew_fall | 116.8 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_rise | 16.2 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | settle_fall | 8.24 | opamp_c tt_27C_1p80V step |
| tt_27C_1p80V | offset_sys | -0.783 | opamp_c tt_27C_1p80V offset |
| tt_27C_1p80V | i_stages | 428.8 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | i_bias | 55.1 | opamp_c tt_27C_1p80V op |
| tt_27C_1p80V | psrr_p | 74.5 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n | 72.0 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr | 86.6 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_p_1M | 68.8 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | psrr_n_1M | 42.8 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | cmrr_1M | 77.1 | opamp_c tt_27C_1p80V psrr |
| tt_27C_1p80V | noise_1k | 167.7 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_1M | 15.0 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_10M | 13.5 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | noise_int | 70.0 | opamp_c tt_27C_1p80V noise |
| tt_27C_1p80V | icmr_lo | 0.0444 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | icmr_hi | 1.08 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | step_in_icmr | 1 | opamp_c tt_27C_1p80V icmr |
| tt_27C_1p80V | startup_ok | 1 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_bias_startup | 13.5 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_branch | 1e-19 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | i_startup_standing | 1.13 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | t_start | 73.6 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | startup_off_ok | 0 | opamp_c tt_27C_1p80V startup |
| tt_27C_1p80V | ol_dc_gain | 68.1 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | dc_gain_diff | -0.0002 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_gbw | 121.3 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | gbw_diff | 9.46 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | ol_pm | 80.0 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | pm_diff | -5.41 | opamp_c tt_27C_1p80V openloop |
| tt_27C_1p80V | offset_sigma_lo95 | 1.34 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 2.41 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -1.01 | opamp_c tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 24.0 | opamp_c tt_27C_1p80V offset_mc |
