# Three topologies side by side (45 corners)

> provenance: git 1712f1d72b0d (dirty tree); spec 49e5a43d11ef7f4b; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| figure | unit | limit | brief | opamp_a worst (margin) | opamp_b worst (margin) | opamp_c worst (margin) |
|---|---|---|---|---|---|---|
| DC open-loop gain | dB | >= 60 | >= 60 | 61.0 (0.997) | 61.0 (0.997) | 50.8 (-9.2) FAIL |
| Unity-gain frequency of the loop gain | MHz | >= 100 | >= 100 | 101.8 (1.84) | 105.9 (5.94) | 95.1 (-4.94) FAIL |
| Phase margin, unity-gain buffer, 2 pF | deg | >= 60 | >= 60 | 59.7 (-0.281) FAIL | 58.0 (-2.04) FAIL | 66.5 (6.55) |
| Linear output range (open-loop gain above half its peak) | V | >= 1.0 | >= 1.0 | 1.04 (0.0361) | 1.04 (0.0361) | 0.955 (-0.0452) FAIL |
| Slew rate, 10-90 %, slower edge | V/us | >= 50 | >= 50 | 56.0 (6.02) | 54.4 (4.38) | 74.4 (24.4) |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | <= 20 | <= 20 | 18.0 (1.97) | 19.4 (0.641) | 87.4 (-67.4) FAIL |
| Input offset, mismatch sigma | mV | <= 2 | <= 2 | 1.94 (0.0608) | 1.94 (0.0608) | 1.75 (0.247) |
| Amplifier supply current (amplifier and bias) | uA | <= 600 | <= 600 | 533.3 (66.7) | 550.9 (49.1) | 574.9 (25.1) |
| Area | mm2 | <= 0.015 | <= 0.015 | 0.0133 (0.0017) | 0.0143 (0.0007) | 0.0135 (0.0015) |
