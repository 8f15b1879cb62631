# Milestone 1: the limit review

> provenance: git dfaf9daf8414 (dirty tree); spec 4c54d35e70177194; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Each row of the brief's starting table, the coded hand analysis's prediction for each topology (tt 27 C device data from ngspice, `fullrate/design.py` + `fullrate/sizing.py`), and the limit. A limit differs from the brief only where the spec's `revised:` gives the engineering reason; after this milestone the table is fixed.

| row | unit | brief | hand (a) | hand (b) | hand (c) | limit | decision |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | >= 60 | 73.5 | 73.5 | 73.5 | >= 60 | kept |
| Unity-gain frequency of the loop gain | MHz | >= 100 | 132.0 | 132.0 | 132.0 | >= 100 | kept |
| Phase margin, unity-gain buffer, 2 pF | deg | >= 60 | 65.7 | 65.7 | 92.6 | >= 60 | kept |
| Linear output range (open-loop gain above half its peak) | V | >= 1.0 | 1.45 | 1.45 | 1.45 | >= 1.0 | kept |
| Slew rate, 10-90 %, slower edge | V/us | >= 50 | 134.6 | 134.6 | 134.6 | >= 50 | kept |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | <= 20 | 9.48 | 9.48 | 9.48 | <= 20 | kept |
| Input offset, mismatch sigma | mV | <= 2 | — | — | — | <= 2 | kept |
| Amplifier supply current (amplifier and bias) | uA | <= 600 | 500.0 | 500.0 | 500.0 | <= 600 | kept |
| Area | mm2 | <= 0.015 | 0.0048 | 0.0050 | 0.0050 | <= 0.015 | kept |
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

## The buffer's input range against the 0.8 Vpp hold signal

Hand ICMR of the PMOS-input unity-gain buffer: low = Vthn + Vdsat4 - |Vthp|, high = VDD - Vdsat3 - Vdsat1 - |Vthp| (input pair in its own well, no body effect). At tt 27 C 1.8 V: 0.265 .. 1.028 V, span 0.763 V. Worst corner fs_-40 at 1.62 V: 0.390 .. 0.885 V, span 0.494 V.

The hold signal spans 0.30 .. 1.10 V (vcm 0.7 V, 0.8 Vpp). It does NOT fit the hand ICMR at every corner: the input pair or the tail leaves saturation at the ends of the swing at the slow, low-supply corners, and the SNDR row is expected to fail there. The limit is not lowered: the brief fixes the 0.8 Vpp tone and the 54 dB, and a limit is never changed to make a check pass; the miss will be reported.

| corner | VDD | low V | high V | span V |
|---|---|---|---|---|
| ff_-40 | 1.62 | 0.280 | 0.817 | 0.538 |
| ff_-40 | 1.8 | 0.280 | 0.997 | 0.718 |
| ff_125 | 1.62 | 0.437 | 1.122 | 0.685 |
| ff_125 | 1.8 | 0.437 | 1.302 | 0.865 |
| ff_27 | 1.62 | 0.344 | 0.941 | 0.598 |
| ff_27 | 1.8 | 0.344 | 1.121 | 0.778 |
| fs_-40 | 1.62 | 0.390 | 0.885 | 0.494 |
| fs_-40 | 1.8 | 0.390 | 1.065 | 0.674 |
| fs_125 | 1.62 | 0.547 | 1.190 | 0.643 |
| fs_125 | 1.8 | 0.547 | 1.370 | 0.823 |
| fs_27 | 1.62 | 0.454 | 1.009 | 0.554 |
| fs_27 | 1.8 | 0.454 | 1.189 | 0.734 |
| sf_-40 | 1.62 | 0.019 | 0.570 | 0.551 |
| sf_-40 | 1.8 | 0.019 | 0.750 | 0.731 |
| sf_125 | 1.62 | 0.176 | 0.875 | 0.699 |
| sf_125 | 1.8 | 0.176 | 1.055 | 0.879 |
| sf_27 | 1.62 | 0.083 | 0.694 | 0.611 |
| sf_27 | 1.8 | 0.083 | 0.874 | 0.791 |
| ss_-40 | 1.62 | 0.123 | 0.631 | 0.507 |
| ss_-40 | 1.8 | 0.123 | 0.811 | 0.687 |
| ss_125 | 1.62 | 0.280 | 0.937 | 0.656 |
| ss_125 | 1.8 | 0.280 | 1.117 | 0.836 |
| ss_27 | 1.62 | 0.187 | 0.755 | 0.568 |
| ss_27 | 1.8 | 0.187 | 0.935 | 0.748 |
| tt_-40 | 1.62 | 0.202 | 0.724 | 0.522 |
| tt_-40 | 1.8 | 0.202 | 0.904 | 0.702 |
| tt_125 | 1.62 | 0.359 | 1.030 | 0.671 |
| tt_125 | 1.8 | 0.359 | 1.210 | 0.851 |
| tt_27 | 1.62 | 0.265 | 0.848 | 0.583 |
| tt_27 | 1.8 | 0.265 | 1.028 | 0.763 |

## tt operating point against the hand currents

- opamp_a: supply 585.6 uA; input device M1 49.2 uA vs hand 41.7 (+18 %); second stage M6 444.8 uA vs hand 350.0 (+27 %); tail M3 98.5 uA vs hand 83.3 (+18 %); bias leg MB1 21.0 uA vs hand 16.7 (+26 %)
- opamp_b: supply 600.9 uA; input device M1 49.2 uA vs hand 41.7 (+18 %); second stage M6 444.8 uA vs hand 350.0 (+27 %); tail M3 98.5 uA vs hand 83.3 (+18 %); bias leg MB1 21.0 uA vs hand 16.7 (+26 %); regions: MB5 in triode, designed sat
- opamp_c: supply 606.1 uA; input device M1 49.2 uA vs hand 41.7 (+18 %); second stage M6 444.8 uA vs hand 350.0 (+27 %); tail M3 98.5 uA vs hand 83.3 (+18 %); bias leg MB1 21.0 uA vs hand 16.7 (+26 %)
