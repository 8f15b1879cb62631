# Three topologies side by side (45 corners)

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| figure | unit | limit | brief | opamp_a worst (margin) | opamp_a-xc worst (margin) | opamp_b worst (margin) | opamp_b-xc worst (margin) | opamp_c worst (margin) | opamp_c-xc worst (margin) |
|---|---|---|---|---|---|---|---|---|---|
| DC open-loop gain | dB | >= 60 | >= 60 | 60.3 (0.317) | — | 61.4 (1.36) | — | 62.7 (2.73) | — |
| Unity-gain frequency of the loop gain | MHz | >= 100 | >= 100 | 123.1 (23.1) | — | 121.9 (21.9) | — | 116.4 (16.4) | — |
| Phase margin, unity-gain buffer, 2 pF | deg | >= 60 | >= 60 | 66.1 (6.14) | — | 67.3 (7.3) | — | 70.5 (10.5) | — |
| Linear output range (open-loop gain above half its peak) | V | >= 1.0 | >= 1.0 | 1.06 (0.0592) | — | 1.06 (0.0607) | — | 1.03 (0.0307) | — |
| Slew rate, 10-90 %, slower edge | V/us | >= 50 | >= 50 | 60.5 (10.5) | — | 58.8 (8.77) | — | 86.6 (36.6) | — |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | <= 20 | <= 20 | 16.0 (4.02) | — | 17.1 (2.89) | — | 17.2 (2.82) | — |
| Input offset, mismatch sigma | mV | <= 2 | <= 2 | 1.81 (0.189) | — | 1.87 (0.126) | — | 2.21 (-0.214) FAIL | — |
| Amplifier supply current (amplifier and bias) | uA | <= 600 | <= 600 | 555.5 (44.5) | — | 574.4 (25.6) | — | 590.3 (9.73) | — |
| Area | mm2 | <= 0.015 | <= 0.015 | 0.0140 (0.0010) | — | 0.0143 (0.0007) | — | 0.0147 (0.0003) | — |
