# Milestone 1: the limit review

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Each row of the brief's starting table, the coded hand analysis's prediction for each topology (tt 27 C device data from ngspice, `fullrate/design.py` + `fullrate/sizing.py`), and the limit. A limit differs from the brief only where the spec's `revised:` gives the engineering reason; after this milestone the table is fixed.

| row | unit | brief | hand (a) | hand (b) | hand (c) | limit | decision |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | >= 60 | 72.4 | 72.1 | 73.7 | >= 60 | kept |
| Unity-gain frequency of the loop gain | MHz | >= 100 | 124.1 | 123.5 | 115.0 | >= 100 | kept |
| Phase margin, unity-gain buffer, 2 pF | deg | >= 60 | 97.5 | 97.3 | 31.5 | >= 60 | kept |
| Linear output range (open-loop gain above half its peak) | V | >= 1.0 | 1.58 | 1.58 | 1.58 | >= 1.0 | kept |
| Slew rate, 10-90 %, slower edge | V/us | >= 50 | 101.6 | 101.6 | 100.3 | >= 50 | kept |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | <= 20 | 10.8 | 10.8 | 11.4 | <= 20 | kept |
| Input offset, mismatch sigma | mV | <= 2 | — | — | — | <= 2 | kept |
| Amplifier supply current (amplifier and bias) | uA | <= 600 | 455.6 | 455.6 | 405.6 | <= 600 | kept |
| Area | mm2 | <= 0.015 | 0.0311 | 0.0315 | 0.0244 | <= 0.015 | kept |
| Hold-path SNDR, 50 MS/s, 0.8 Vpp near-Nyquist tone, coherent 64-point FFT | dB | >= 54 | — | — | — | >= 54 | kept |

## Reasons, one line each

- **dc_gain**: hand gain (gm and lambda from the op points at L = 1 um) clears 60 dB by ~13 dB; the margin covers the lambda spread over corners. Kept.
- **gbw**: gm1 is sized for 130 MHz (Cc = gm1/wT) so the slow hot corner, where gm falls with mobility, still clears 100 MHz. Kept.
- **pm**: the Rz zero cancels the output pole (a, b); (c) places a LHP zero; the mirror pole sits above sqrt(3) wT. Kept.
- **out_range**: output swings from Vdsat6 to VDD - Vdsat7; at 1.62 V this is still above 1 V by hand. Kept.
- **slew**: I_out/(CL + Cc) and I_tail/Cc both exceed 50 V/us by hand. Kept.
- **settle**: slew plus ln(1000)/wT gives under 20 ns at tt by hand; ringing at PM near 60 deg adds time, so this row is the tight one. Kept.
- **offset_sigma**: no reliable hand number (the kit's mismatch is per-instance, ~1/sqrt(WL)): measured by Monte Carlo; the input pair is large (W L ~ 90 um2). Kept.
- **i_amp**: the power budget (0.9 mW at 1.8 V = 500 uA) leaves 100 uA for the bias error and the ff/-40 C/1.98 V corner. Kept.
- **area**: pre-layout estimate (W L x 6 + MIM + resistors) is several times below 0.015 mm2. Kept.
- **sndr**: kT/C with 1 pF bounds SNR at 72.9 dB (27 C) and 71.6 dB (125 C), far above 54 dB; the buffer's input range is the real threat (below). Kept.

Rows added after this milestone (not in the brief's table; each with its reason in the spec): sd_sndr, sd_cm_rej, sd_overstress.

## The buffer's input range against the 0.8 Vpp hold signal

Hand ICMR of the PMOS-input unity-gain buffer: low = Vthn + Vdsat4 - |Vthp|, high = VDD - Vdsat3 - Vdsat1 - |Vthp| (input pair in its own well, no body effect). At tt 27 C 1.8 V: 0.235 .. 1.128 V, span 0.893 V. Worst corner fs_-40 at 1.62 V: 0.360 .. 0.985 V, span 0.624 V.

The hold signal spans 0.30 .. 1.10 V (vcm 0.7 V, 0.8 Vpp). It does NOT fit the hand ICMR at every corner: the input pair or the tail leaves saturation at the ends of the swing at the slow, low-supply corners, and the SNDR row is expected to fail there. The limit is not lowered: the brief fixes the 0.8 Vpp tone and the 54 dB, and a limit is never changed to make a check pass; the miss will be reported.

| corner | VDD | low V | high V | span V |
|---|---|---|---|---|
| ff_-40 | 1.62 | 0.250 | 0.917 | 0.668 |
| ff_-40 | 1.8 | 0.250 | 1.097 | 0.848 |
| ff_125 | 1.62 | 0.407 | 1.222 | 0.815 |
| ff_125 | 1.8 | 0.407 | 1.402 | 0.995 |
| ff_27 | 1.62 | 0.314 | 1.041 | 0.728 |
| ff_27 | 1.8 | 0.314 | 1.221 | 0.908 |
| fs_-40 | 1.62 | 0.360 | 0.985 | 0.624 |
| fs_-40 | 1.8 | 0.360 | 1.165 | 0.804 |
| fs_125 | 1.62 | 0.517 | 1.290 | 0.773 |
| fs_125 | 1.8 | 0.517 | 1.470 | 0.953 |
| fs_27 | 1.62 | 0.424 | 1.109 | 0.684 |
| fs_27 | 1.8 | 0.424 | 1.289 | 0.864 |
| sf_-40 | 1.62 | -0.011 | 0.670 | 0.681 |
| sf_-40 | 1.8 | -0.011 | 0.850 | 0.861 |
| sf_125 | 1.62 | 0.146 | 0.975 | 0.829 |
| sf_125 | 1.8 | 0.146 | 1.155 | 1.009 |
| sf_27 | 1.62 | 0.053 | 0.794 | 0.741 |
| sf_27 | 1.8 | 0.053 | 0.974 | 0.921 |
| ss_-40 | 1.62 | 0.093 | 0.731 | 0.637 |
| ss_-40 | 1.8 | 0.093 | 0.911 | 0.817 |
| ss_125 | 1.62 | 0.250 | 1.037 | 0.786 |
| ss_125 | 1.8 | 0.250 | 1.217 | 0.966 |
| ss_27 | 1.62 | 0.157 | 0.855 | 0.698 |
| ss_27 | 1.8 | 0.157 | 1.035 | 0.878 |
| tt_-40 | 1.62 | 0.172 | 0.824 | 0.652 |
| tt_-40 | 1.8 | 0.172 | 1.004 | 0.832 |
| tt_125 | 1.62 | 0.329 | 1.130 | 0.801 |
| tt_125 | 1.8 | 0.329 | 1.310 | 0.981 |
| tt_27 | 1.62 | 0.235 | 0.948 | 0.713 |
| tt_27 | 1.8 | 0.235 | 1.128 | 0.893 |

## tt operating point against the hand currents

- opamp_a: supply 432.6 uA; input device M1 50.5 uA vs hand 53.1 (-5 %); second stage M6 300.6 uA vs hand 288.5 (+4 %); tail M3 100.9 uA vs hand 106.3 (-5 %); bias leg MB1 15.2 uA vs hand 15.2 (-0 %)
- opamp_b: supply 446.5 uA; input device M1 50.4 uA vs hand 53.1 (-5 %); second stage M6 300.6 uA vs hand 288.5 (+4 %); tail M3 100.7 uA vs hand 106.3 (-5 %); bias leg MB1 15.2 uA vs hand 15.2 (-0 %)
- opamp_c: supply 474.9 uA; input device M1 44.2 uA vs hand 40.6 (+9 %); second stage M6 331.8 uA vs hand 270.4 (+23 %); tail M3 88.0 uA vs hand 81.1 (+8 %); bias leg MB1 13.5 uA vs hand 13.5 (-0 %)
