# Operating point at tt, 27 C, 1.8 V (unity-gain follower, vcm = 0.7 V)

> provenance: git c19b5093a18f (dirty tree); spec 4c54d35e70177194; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Region: off = more than 50 mV below Vth; triode = |Vds| < model Vdsat; else sat.

## opamp_a: all devices as designed

Supply current (amplifier and bias): 463.4 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 38.90 | 41.67 | -6.6 % |
| second stage M6 | 351.89 | 350.00 | +0.5 % |
| tail M3 | 77.83 | 83.33 | -6.6 % |
| bias leg MB1 | 16.66 | 16.67 | -0.0 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 16.66 | 0.748 | 0.748 | 0.591 | 0.151 | 183.6 | sat | sat |
| MB2 | 15.85 | 0.664 | 1.057 | 0.612 | 0.086 | 277.5 | sat | sat |
| MB3 | 16.66 | 0.658 | 1.051 | 0.443 | 0.199 | 138.9 | sat | sat |
| MB4 | 15.85 | 0.658 | 0.658 | 0.443 | 0.199 | 134.1 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.758 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.748 | 0.040 | 0.615 | 0.157 | 8.6 | triode | triode |
| MS3 | 0.00 | -0.708 | 0.393 | 0.763 | 0.046 | 0.0 | off | off |
| M3 | 77.83 | 0.658 | 0.542 | 0.443 | 0.199 | 660.3 | sat | sat |
| M1 | 38.90 | 0.558 | 0.515 | 0.443 | 0.130 | 458.5 | sat | sat |
| M2 | 38.93 | 0.558 | 0.508 | 0.443 | 0.130 | 458.6 | sat | sat |
| M4 | 38.90 | 0.742 | 0.742 | 0.595 | 0.148 | 441.5 | sat | sat |
| M5 | 38.93 | 0.742 | 0.749 | 0.595 | 0.148 | 441.7 | sat | sat |
| M6 | 351.89 | 0.749 | 0.700 | 0.590 | 0.152 | 3862.5 | sat | sat |
| M7 | 351.89 | 0.658 | 1.099 | 0.443 | 0.199 | 2926.6 | sat | sat |

## opamp_b: all devices as designed

Supply current (amplifier and bias): 476.5 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 38.90 | 41.67 | -6.6 % |
| second stage M6 | 351.89 | 350.00 | +0.5 % |
| tail M3 | 77.83 | 83.33 | -6.6 % |
| bias leg MB1 | 16.66 | 16.67 | -0.0 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 16.66 | 0.748 | 0.748 | 0.591 | 0.151 | 183.6 | sat | sat |
| MB2 | 15.85 | 0.664 | 1.057 | 0.612 | 0.086 | 277.5 | sat | sat |
| MB3 | 16.66 | 0.658 | 1.051 | 0.443 | 0.199 | 138.9 | sat | sat |
| MB4 | 15.85 | 0.658 | 0.658 | 0.443 | 0.199 | 134.1 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.758 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.748 | 0.040 | 0.615 | 0.157 | 8.6 | triode | triode |
| MS3 | 0.00 | -0.708 | 0.393 | 0.763 | 0.046 | 0.0 | off | off |
| M3 | 77.83 | 0.658 | 0.542 | 0.443 | 0.199 | 660.3 | sat | sat |
| M1 | 38.90 | 0.558 | 0.515 | 0.443 | 0.130 | 458.5 | sat | sat |
| M2 | 38.93 | 0.558 | 0.508 | 0.443 | 0.130 | 458.6 | sat | sat |
| M4 | 38.90 | 0.742 | 0.742 | 0.595 | 0.148 | 441.5 | sat | sat |
| M5 | 38.93 | 0.742 | 0.749 | 0.595 | 0.148 | 441.7 | sat | sat |
| M6 | 351.89 | 0.749 | 0.700 | 0.590 | 0.152 | 3862.5 | sat | sat |
| M7 | 351.89 | 0.658 | 1.099 | 0.443 | 0.199 | 2926.6 | sat | sat |
| MB5 | 13.10 | 0.658 | 0.203 | 0.443 | 0.199 | 103.8 | sat | sat |
| MB6 | 13.10 | 0.868 | 0.868 | 0.746 | 0.145 | 162.8 | sat | sat |
| MB7 | 13.10 | 0.728 | 0.727 | 0.591 | 0.137 | 159.2 | sat | sat |
| M8 | 0.00 | 0.847 | 0.000 | 0.751 | 0.128 | 0.0 | triode | triode |

## opamp_c: all devices as designed

Supply current (amplifier and bias): 479.6 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 38.92 | 41.67 | -6.6 % |
| second stage M6 | 351.90 | 350.00 | +0.5 % |
| tail M3 | 77.83 | 83.33 | -6.6 % |
| bias leg MB1 | 16.66 | 16.67 | -0.0 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 16.66 | 0.748 | 0.748 | 0.591 | 0.151 | 183.6 | sat | sat |
| MB2 | 15.85 | 0.664 | 1.057 | 0.612 | 0.086 | 277.5 | sat | sat |
| MB3 | 16.66 | 0.658 | 1.051 | 0.443 | 0.199 | 138.9 | sat | sat |
| MB4 | 15.85 | 0.658 | 0.658 | 0.443 | 0.199 | 134.1 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.758 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.748 | 0.040 | 0.615 | 0.157 | 8.6 | triode | triode |
| MS3 | 0.00 | -0.708 | 0.393 | 0.763 | 0.046 | 0.0 | off | off |
| M3 | 77.83 | 0.658 | 0.542 | 0.443 | 0.199 | 660.3 | sat | sat |
| M1 | 38.92 | 0.558 | 0.505 | 0.443 | 0.130 | 458.5 | sat | sat |
| M2 | 38.91 | 0.558 | 0.508 | 0.443 | 0.130 | 458.5 | sat | sat |
| M4 | 38.92 | 0.753 | 0.176 | 0.595 | 0.156 | 398.7 | sat | sat |
| M5 | 38.91 | 0.753 | 0.176 | 0.595 | 0.156 | 398.6 | sat | sat |
| M4C | 38.92 | 0.782 | 0.576 | 0.638 | 0.151 | 441.9 | sat | sat |
| M5C | 38.91 | 0.782 | 0.573 | 0.638 | 0.151 | 441.9 | sat | sat |
| MB8 | 16.25 | 0.658 | 0.841 | 0.443 | 0.199 | 136.5 | sat | sat |
| MB9 | 16.25 | 0.957 | 0.956 | 0.615 | 0.305 | 83.3 | sat | sat |
| M6 | 351.90 | 0.749 | 0.699 | 0.590 | 0.152 | 3862.6 | sat | sat |
| M7 | 351.90 | 0.658 | 1.100 | 0.443 | 0.199 | 2926.7 | sat | sat |
