# Operating point at tt, 27 C, 1.8 V (unity-gain follower, vcm = 0.7 V)

> provenance: git dfaf9daf8414 (dirty tree); spec 4c54d35e70177194; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Region: off = more than 50 mV below Vth; triode = |Vds| < model Vdsat; else sat.

## opamp_a: all devices as designed

Supply current (amplifier and bias): 585.6 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 49.21 | 41.67 | +18.1 % |
| second stage M6 | 444.81 | 350.00 | +27.1 % |
| tail M3 | 98.45 | 83.33 | +18.1 % |
| bias leg MB1 | 21.02 | 16.67 | +26.1 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 21.02 | 0.770 | 0.770 | 0.591 | 0.167 | 209.1 | sat | sat |
| MB2 | 20.20 | 0.680 | 1.021 | 0.614 | 0.094 | 334.2 | sat | sat |
| MB3 | 21.02 | 0.688 | 1.029 | 0.443 | 0.220 | 161.0 | sat | sat |
| MB4 | 20.20 | 0.688 | 0.687 | 0.443 | 0.220 | 156.5 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.765 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.771 | 0.034 | 0.615 | 0.173 | 7.5 | triode | triode |
| MS3 | 0.00 | -0.737 | 0.341 | 0.767 | 0.046 | 0.0 | off | off |
| M3 | 98.45 | 0.688 | 0.521 | 0.443 | 0.220 | 764.8 | sat | sat |
| M1 | 49.21 | 0.578 | 0.514 | 0.443 | 0.143 | 542.1 | sat | sat |
| M2 | 49.24 | 0.578 | 0.506 | 0.443 | 0.143 | 542.2 | sat | sat |
| M4 | 49.21 | 0.764 | 0.764 | 0.595 | 0.163 | 505.1 | sat | sat |
| M5 | 49.24 | 0.764 | 0.771 | 0.595 | 0.163 | 505.3 | sat | sat |
| M6 | 444.81 | 0.772 | 0.700 | 0.590 | 0.167 | 4399.9 | sat | sat |
| M7 | 444.81 | 0.688 | 1.099 | 0.443 | 0.220 | 3397.8 | sat | sat |

## opamp_b: MISMATCH

- MB5 in triode, designed sat

Supply current (amplifier and bias): 600.9 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 49.21 | 41.67 | +18.1 % |
| second stage M6 | 444.81 | 350.00 | +27.1 % |
| tail M3 | 98.45 | 83.33 | +18.1 % |
| bias leg MB1 | 21.02 | 16.67 | +26.1 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 21.02 | 0.770 | 0.770 | 0.591 | 0.167 | 209.1 | sat | sat |
| MB2 | 20.20 | 0.680 | 1.021 | 0.614 | 0.094 | 334.2 | sat | sat |
| MB3 | 21.02 | 0.688 | 1.029 | 0.443 | 0.220 | 161.0 | sat | sat |
| MB4 | 20.20 | 0.688 | 0.687 | 0.443 | 0.220 | 156.5 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.765 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.771 | 0.034 | 0.615 | 0.173 | 7.5 | triode | triode |
| MS3 | 0.00 | -0.737 | 0.341 | 0.767 | 0.046 | 0.0 | off | off |
| M3 | 98.45 | 0.688 | 0.521 | 0.443 | 0.220 | 764.8 | sat | sat |
| M1 | 49.21 | 0.578 | 0.514 | 0.443 | 0.143 | 542.1 | sat | sat |
| M2 | 49.24 | 0.578 | 0.506 | 0.443 | 0.143 | 542.2 | sat | sat |
| M4 | 49.21 | 0.764 | 0.764 | 0.595 | 0.163 | 505.1 | sat | sat |
| M5 | 49.24 | 0.764 | 0.771 | 0.595 | 0.163 | 505.3 | sat | sat |
| M6 | 444.81 | 0.772 | 0.700 | 0.590 | 0.167 | 4399.9 | sat | sat |
| M7 | 444.81 | 0.688 | 1.099 | 0.443 | 0.220 | 3397.8 | sat | sat |
| MB5 | 15.32 | 0.688 | 0.175 | 0.443 | 0.220 | 105.5 | triode **!** | sat |
| MB6 | 15.32 | 0.884 | 0.883 | 0.748 | 0.154 | 178.7 | sat | sat |
| MB7 | 15.32 | 0.741 | 0.741 | 0.591 | 0.146 | 174.8 | sat | sat |
| M8 | 0.00 | 0.853 | 0.000 | 0.755 | 0.129 | 0.0 | triode | triode |

## opamp_c: all devices as designed

Supply current (amplifier and bias): 606.1 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 49.23 | 41.67 | +18.1 % |
| second stage M6 | 444.83 | 350.00 | +27.1 % |
| tail M3 | 98.45 | 83.33 | +18.1 % |
| bias leg MB1 | 21.02 | 16.67 | +26.1 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 21.02 | 0.770 | 0.770 | 0.591 | 0.167 | 209.1 | sat | sat |
| MB2 | 20.20 | 0.680 | 1.021 | 0.614 | 0.094 | 334.2 | sat | sat |
| MB3 | 21.02 | 0.688 | 1.029 | 0.443 | 0.220 | 161.0 | sat | sat |
| MB4 | 20.20 | 0.688 | 0.687 | 0.443 | 0.220 | 156.5 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.765 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.771 | 0.034 | 0.615 | 0.173 | 7.5 | triode | triode |
| MS3 | 0.00 | -0.737 | 0.341 | 0.767 | 0.046 | 0.0 | off | off |
| M3 | 98.45 | 0.688 | 0.521 | 0.443 | 0.220 | 764.8 | sat | sat |
| M1 | 49.23 | 0.578 | 0.503 | 0.443 | 0.143 | 542.1 | sat | sat |
| M2 | 49.23 | 0.578 | 0.506 | 0.443 | 0.143 | 542.1 | sat | sat |
| M4 | 49.23 | 0.775 | 0.197 | 0.595 | 0.171 | 457.8 | sat | sat |
| M5 | 49.23 | 0.775 | 0.197 | 0.595 | 0.171 | 457.8 | sat | sat |
| M4C | 49.23 | 0.808 | 0.577 | 0.643 | 0.167 | 505.0 | sat | sat |
| M5C | 49.23 | 0.808 | 0.574 | 0.643 | 0.167 | 504.9 | sat | sat |
| MB8 | 20.47 | 0.688 | 0.793 | 0.443 | 0.220 | 158.0 | sat | sat |
| MB9 | 20.47 | 1.005 | 1.004 | 0.615 | 0.336 | 92.2 | sat | sat |
| M6 | 444.83 | 0.772 | 0.699 | 0.590 | 0.167 | 4399.9 | sat | sat |
| M7 | 444.83 | 0.688 | 1.099 | 0.443 | 0.220 | 3397.9 | sat | sat |
