# Three topologies side by side (45 corners)

> provenance: git 330ddeee475e (dirty tree); spec ffe1c88ba216d7ba; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| figure | unit | limit | brief | opamp_a worst (margin) | opamp_b worst (margin) | opamp_c worst (margin) |
|---|---|---|---|---|---|---|
| DC open-loop gain | dB | >= 60 | >= 60 | 54.3 (-5.69) FAIL | 54.3 (-5.69) FAIL | 55.0 (-5) FAIL |
| Unity-gain frequency of the loop gain | MHz | >= 100 | >= 100 | 88.1 (-11.9) FAIL | 98.3 (-1.72) FAIL | 116.7 (16.7) |
| Phase margin, unity-gain buffer, 2 pF | deg | >= 60 | >= 60 | 62.4 (2.42) | 59.3 (-0.707) FAIL | -15.2 (-75.2) FAIL |
| Linear output range (open-loop gain above half its peak) | V | >= 1.0 | >= 1.0 | 0.986 (-0.0145) FAIL | 0.986 (-0.0145) FAIL | 0.985 (-0.0155) FAIL |
| Slew rate, 10-90 %, slower edge | V/us | >= 50 | >= 50 | 51.7 (1.7) | 50.7 (0.721) | — (—) FAIL |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | <= 20 | <= 20 | 55.0 (-35.0) FAIL | 51.1 (-31.1) FAIL | — (—) FAIL |
| Input offset, mismatch sigma | mV | <= 2 | <= 2 | 1.81 (0.191) | 1.81 (0.191) | 1.78 (0.221) |
| Amplifier supply current (amplifier and bias) | uA | <= 600 | <= 600 | 556.8 (43.2) | 575.0 (25.0) | 575.8 (24.2) |
| Area | mm2 | <= 0.015 | <= 0.015 | 0.0116 (0.0034) | 0.0125 (0.0025) | 0.0141 (0.0009) |
