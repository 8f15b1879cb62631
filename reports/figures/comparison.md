# Three topologies side by side (45 corners)

> provenance: git 377e2d33143d (dirty tree); spec 1ce2b293aee0431f; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| figure | unit | limit | brief | opamp_a worst (margin) | opamp_b worst (margin) | opamp_c worst (margin) |
|---|---|---|---|---|---|---|
| DC open-loop gain | dB | >= 60 | >= 60 | 60.3 (0.317) | 60.6 (0.578) | 61.3 (1.3) |
| Unity-gain frequency of the loop gain | MHz | >= 100 | >= 100 | 123.1 (23.1) | 113.9 (13.9) | 107.4 (7.36) |
| Phase margin, unity-gain buffer, 2 pF | deg | >= 60 | >= 60 | 66.1 (6.14) | 66.6 (6.65) | 66.1 (6.11) |
| Linear output range (open-loop gain above half its peak) | V | >= 1.0 | >= 1.0 | 1.06 (0.0592) | 1.06 (0.0613) | 1.03 (0.0343) |
| Slew rate, 10-90 %, slower edge | V/us | >= 50 | >= 50 | 60.5 (10.5) | 57.4 (7.45) | 70.9 (20.9) |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | <= 20 | <= 20 | 16.0 (4.02) | 19.3 (0.72) | 23.9 (-3.92) FAIL |
| Input offset, mismatch sigma | mV | <= 2 | <= 2 | 1.5 (0.505) | 1.59 (0.41) | 1.73 (0.273) |
| Amplifier supply current (amplifier and bias) | uA | <= 600 | <= 600 | 555.5 (44.5) | 572.9 (27.1) | 580.7 (19.3) |
| Area | mm2 | <= 0.015 | <= 0.015 | 0.0140 (0.0010) | 0.0148 (0.0002) | 0.0137 (0.0013) |
