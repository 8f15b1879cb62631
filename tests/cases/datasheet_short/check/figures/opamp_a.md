# opamp_a: Miller, res_high_po nulling resistor (short form)

> provenance: git 014c229b1e17 (dirty tree); spec 48f90c87d870e0be; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

## Summary (worst corner of each row)

| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | 64.3 | ss_125C_1p62V | >= 60 | >= 60 | 4.31 | 0/3 |
| Unity-gain frequency of the loop gain | MHz | 126.5 | ss_125C_1p62V | >= 100 | >= 100 | 26.5 | 0/3 |
| Phase margin, unity-gain buffer, 2 pF | deg | 66.1 | ss_125C_1p62V | >= 60 | >= 60 | 6.14 | 0/3 |
| Linear output range (open-loop gain above half its peak) | V | 1.1 | ss_125C_1p62V | >= 1.0 | >= 1.0 | 0.0992 | 0/3 |
| Slew rate, 10-90 %, slower edge | V/us | 81.0 | ff_m40C_1p98V | >= 50 | >= 50 | 31.0 | 0/3 |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | 14.1 | ss_125C_1p62V | <= 20 | <= 20 | 5.87 | 0/3 |
| Input offset, mismatch sigma | mV | 1.36 | tt_27C_1p80V | <= 2 | <= 2 | 0.64 | 0/1 |
| Amplifier supply current (amplifier and bias) | uA | 477.4 | ss_125C_1p62V | <= 600 | <= 600 | 122.6 | 0/3 |
| Area | mm2 | 0.0140 | ff_m40C_1p98V | <= 0.015 | <= 0.015 | 0.0010 | 0/3 |

Monte Carlo (kit `_mm` sections, seed 20261216): sigma 1.360 mV over 24 samples, 95 % interval 1.057 .. 1.907 mV.

## Every corner

| corner | figure | value | limit | brief | margin | result | deck |
|---|---|---|---|---|---|---|---|
| ff_m40C_1p98V | dc_gain (dB) | 65.2 | 60 | 60 | 5.16 | PASS | opamp_a ff_m40C_1p98V loopgain |
| ss_125C_1p62V | dc_gain (dB) | 64.3 | 60 | 60 | 4.31 | PASS | opamp_a ss_125C_1p62V loopgain |
| tt_27C_1p80V | dc_gain (dB) | 64.9 | 60 | 60 | 4.93 | PASS | opamp_a tt_27C_1p80V loopgain |
| ff_m40C_1p98V | gbw (MHz) | 188.8 | 100 | 100 | 88.8 | PASS | opamp_a ff_m40C_1p98V loopgain |
| ss_125C_1p62V | gbw (MHz) | 126.5 | 100 | 100 | 26.5 | PASS | opamp_a ss_125C_1p62V loopgain |
| tt_27C_1p80V | gbw (MHz) | 147.4 | 100 | 100 | 47.4 | PASS | opamp_a tt_27C_1p80V loopgain |
| ff_m40C_1p98V | pm (deg) | 71.1 | 60 | 60 | 11.1 | PASS | opamp_a ff_m40C_1p98V loopgain |
| ss_125C_1p62V | pm (deg) | 66.1 | 60 | 60 | 6.14 | PASS | opamp_a ss_125C_1p62V loopgain |
| tt_27C_1p80V | pm (deg) | 70.3 | 60 | 60 | 10.3 | PASS | opamp_a tt_27C_1p80V loopgain |
| ff_m40C_1p98V | out_range (V) | 1.57 | 1.0 | 1.0 | 0.571 | PASS | opamp_a ff_m40C_1p98V outrange |
| ss_125C_1p62V | out_range (V) | 1.1 | 1.0 | 1.0 | 0.0992 | PASS | opamp_a ss_125C_1p62V outrange |
| tt_27C_1p80V | out_range (V) | 1.35 | 1.0 | 1.0 | 0.346 | PASS | opamp_a tt_27C_1p80V outrange |
| ff_m40C_1p98V | slew (V/us) | 81.0 | 50 | 50 | 31.0 | PASS | opamp_a ff_m40C_1p98V step |
| ss_125C_1p62V | slew (V/us) | 86.5 | 50 | 50 | 36.5 | PASS | opamp_a ss_125C_1p62V step |
| tt_27C_1p80V | slew (V/us) | 82.4 | 50 | 50 | 32.4 | PASS | opamp_a tt_27C_1p80V step |
| ff_m40C_1p98V | settle (ns) | 11.6 | 20 | 20 | 8.41 | PASS | opamp_a ff_m40C_1p98V step |
| ss_125C_1p62V | settle (ns) | 14.1 | 20 | 20 | 5.87 | PASS | opamp_a ss_125C_1p62V step |
| tt_27C_1p80V | settle (ns) | 13.0 | 20 | 20 | 7.02 | PASS | opamp_a tt_27C_1p80V step |
| tt_27C_1p80V | offset_sigma (mV) | 1.36 | 2 | 2 | 0.64 | PASS | opamp_a tt_27C_1p80V offset_mc |
| ff_m40C_1p98V | i_amp (uA) | 418.4 | 600 | 600 | 181.6 | PASS | opamp_a ff_m40C_1p98V op |
| ss_125C_1p62V | i_amp (uA) | 477.4 | 600 | 600 | 122.6 | PASS | opamp_a ss_125C_1p62V op |
| tt_27C_1p80V | i_amp (uA) | 439.0 | 600 | 600 | 161.0 | PASS | opamp_a tt_27C_1p80V op |
| ff_m40C_1p98V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| ss_125C_1p62V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |
| tt_27C_1p80V | area (mm2) | 0.0140 | 0.015 | 0.015 | 0.0010 | PASS | layout bounding box |

## Other measured figures (no limit in the table)

| corner | figure | value | deck |
|---|---|---|---|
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
| tt_27C_1p80V | offset_sigma_lo95 | 1.06 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_sigma_hi95 | 1.91 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p80V | offset_mc_mean | -0.391 | opamp_a tt_27C_1p80V offset_mc |
| tt_27C_1p80V | mc_n | 24.0 | opamp_a tt_27C_1p80V offset_mc |
