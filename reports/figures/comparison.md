# Three topologies side by side (45 corners)

> provenance: git c66cfff6878f (dirty tree); spec ba91b1a5f89c8009; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| figure | unit | limit | brief | opamp_a worst (margin) | opamp_b worst (margin) | opamp_c worst (margin) |
|---|---|---|---|---|---|---|
| DC open-loop gain | dB | >= 60 | >= 60 | 53.6 (-6.4) FAIL | 53.6 (-6.4) FAIL | 54.3 (-5.75) FAIL |
| Unity-gain frequency of the loop gain | MHz | >= 100 | >= 100 | 82.6 (-17.4) FAIL | 91.4 (-8.57) FAIL | 108.6 (8.56) |
| Phase margin, unity-gain buffer, 2 pF | deg | >= 60 | >= 60 | 70.1 (10.1) | 68.0 (8.03) | -16.1 (-76.1) FAIL |
| Linear output range (open-loop gain above half its peak) | V | >= 1.0 | >= 1.0 | 0.989 (-0.0106) FAIL | 0.989 (-0.0106) FAIL | 0.988 (-0.0116) FAIL |
| Slew rate, 10-90 %, slower edge | V/us | >= 50 | >= 50 | 40.2 (-9.83) FAIL | 42.5 (-7.49) FAIL | — (—) FAIL |
| 0.1 % settling of a 0.5 V step, unity gain, 2 pF | ns | <= 20 | <= 20 | 39.1 (-19.1) FAIL | 40.8 (-20.8) FAIL | — (—) FAIL |
| Input offset, mismatch sigma | mV | <= 2 | <= 2 | 2.1 (-0.101) FAIL | 2.1 (-0.101) FAIL | 1.95 (0.0494) |
| Amplifier supply current (amplifier and bias) | uA | <= 600 | <= 600 | 602.7 (-2.72) FAIL | 621.7 (-21.7) FAIL | 623.0 (-23.0) FAIL |
| Area | mm2 | <= 0.015 | <= 0.015 | 0.0167 (-0.0017) FAIL | 0.0176 (-0.0026) FAIL | 0.0191 (-0.0041) FAIL |
