# opamp_b: Miller, tracking triode-NMOS nulling resistor (short form)

> provenance: git 014c229b1e17 (dirty tree); spec 48f90c87d870e0be; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 64.5 | ss_125C_1p62V | >= 60 | >= 60 | 4.54 | 0/3 |
| Unity-gain frequency of the loop gain | MHz | 138.5 | ss_125C_1p62V | >= 100 | >= 100 | 38.5 | 0/3 |
| Phase margin, unity-gain buffer, 2 pF | deg | 67.3 | ss_125C_1p62V | >= 60 | >= 60 | 7.3 | 0/3 |
| Linear output range (open-loop gain above half its peak) | V | 1.1 | ss_125C_1p62V | >= 1.0 | >= 1.0 | 0.0998 | 0/3 |
| Slew rate, 10-90 %, slower edge | V/us | 77.3 | ff_m40C_1p98V | >= 50 | >= 50 | 27.3 | 0/3 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 14.7 | ss_125C_1p62V | <= 20 | <= 20 | 5.27 | 0/3 |
| Input offset, mismatch sigma | mV | 1.39 | tt_27C_1p80V | <= 2 | <= 2 | 0.605 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 492.4 | ss_125C_1p62V | <= 600 | <= 600 | 107.6 | 0/3 |
| Area | mm2 | 0.0143 | ff_m40C_1p98V | <= 0.015 | <= 0.015 | 0.0007 | 0/3 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.395 mV over 24 samples, 95 % interval 1.084 .. 1.956 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain (dB) | 65.4 | 60 | 60 | 5.42 | PASS | opamp_b ff_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 64.5 | 60 | 60 | 4.54 | PASS | opamp_b ss_125C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 65.1 | 60 | 60 | 5.12 | PASS | opamp_b tt_27C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 158.7 | 100 | 100 | 58.7 | PASS | opamp_b ff_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 138.5 | 100 | 100 | 38.5 | PASS | opamp_b ss_125C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 139.7 | 100 | 100 | 39.7 | PASS | opamp_b tt_27C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 72.3 | 60 | 60 | 12.3 | PASS | opamp_b ff_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 67.3 | 60 | 60 | 7.3 | PASS | opamp_b ss_125C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_b tt_27C_1p80V loopgain |
| ff_m40C_1p98V | out_range (V) | 1.57 | 1.0 | 1.0 | 0.571 | PASS | opamp_b ff_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.0998 | PASS | opamp_b ss_125C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.346 | PASS | opamp_b tt_27C_1p80V outrange |
| ff_m40C_1p98V | slew (V/us) | 77.3 | 50 | 50 | 27.3 | PASS | opamp_b ff_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 84.1 | 50 | 50 | 34.1 | PASS | opamp_b ss_125C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 79.3 | 50 | 50 | 29.3 | PASS | opamp_b tt_27C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 13.0 | 20 | 20 | 7.03 | PASS | opamp_b ff_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 14.7 | 20 | 20 | 5.27 | PASS | opamp_b ss_125C_1p62V step |
| tt_27C_1p80V | settle (ns) | 13.9 | 20 | 20 | 6.14 | PASS | opamp_b tt_27C_1p80V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.39 | 2 | 2 | 0.605 | PASS | opamp_b tt_27C_1p80V offset_mc |
| ff_m40C_1p98V | i_amp (uA) | 433.0 | 600 | 600 | 167.0 | PASS | opamp_b ff_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 492.4 | 600 | 600 | 107.6 | PASS | opamp_b ss_125C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 454.0 | 600 | 600 | 146.0 | PASS | opamp_b tt_27C_1p80V op |
| ff_m40C_1p98V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0143 | 0.015 | 0.015 | 0.0007 | PASS | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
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
| tt_27C_1p80V | offset_sigma_lo95 | 1.08 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 1.96 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.387 | opamp_b tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 24.0 | opamp_b tt_27C_1p80V offset_mc |
