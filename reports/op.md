# Operating point at tt, 27 C, 1.8 V (unity-gain follower, vcm = 0.7 V)

> provenance: git 1712f1d72b0d (dirty tree); spec 49e5a43d11ef7f4b; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Region: off = more than 50 mV below Vth; triode = |Vds| < model Vdsat; else sat.

## opamp_a: all devices as designed

Supply current (amplifier and bias): 396.3 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 32.74 | 35.88 | -8.7 % |
| second stage M6 | 302.02 | 301.39 | +0.2 % |
| tail M3 | 65.48 | 71.76 | -8.7 % |
| bias leg MB1 | 14.35 | 14.35 | -0.0 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 14.35 | 0.717 | 0.717 | 0.602 | 0.133 | 184.1 | sat | sat |
| MB2 | 13.33 | 0.640 | 1.154 | 0.621 | 0.078 | 251.5 | sat | sat |
| MB3 | 14.35 | 0.568 | 1.083 | 0.470 | 0.128 | 174.6 | sat | sat |
| MB4 | 13.33 | 0.568 | 0.568 | 0.470 | 0.128 | 166.3 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.742 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.717 | 0.056 | 0.615 | 0.136 | 10.7 | triode | triode |
| MS3 | 0.00 | -0.661 | 0.514 | 0.758 | 0.046 | 0.0 | off | off |
| M3 | 65.48 | 0.568 | 0.460 | 0.470 | 0.128 | 820.7 | sat | sat |
| M1 | 32.74 | 0.639 | 0.730 | 0.565 | 0.112 | 437.7 | sat | sat |
| M2 | 32.74 | 0.639 | 0.730 | 0.565 | 0.112 | 437.7 | sat | sat |
| M4 | 32.74 | 0.609 | 0.609 | 0.468 | 0.137 | 384.5 | sat | sat |
| M5 | 32.74 | 0.609 | 0.609 | 0.468 | 0.137 | 384.5 | sat | sat |
| M6 | 302.02 | 0.609 | 0.700 | 0.518 | 0.110 | 4524.7 | sat | sat |
| M7 | 302.02 | 0.568 | 1.100 | 0.470 | 0.128 | 3673.2 | sat | sat |

## opamp_b: all devices as designed

Supply current (amplifier and bias): 409.3 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 32.74 | 35.88 | -8.7 % |
| second stage M6 | 302.02 | 301.39 | +0.2 % |
| tail M3 | 65.48 | 71.76 | -8.7 % |
| bias leg MB1 | 14.35 | 14.35 | -0.0 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 14.35 | 0.717 | 0.717 | 0.602 | 0.133 | 184.1 | sat | sat |
| MB2 | 13.33 | 0.640 | 1.154 | 0.621 | 0.078 | 251.5 | sat | sat |
| MB3 | 14.35 | 0.568 | 1.083 | 0.470 | 0.128 | 174.6 | sat | sat |
| MB4 | 13.33 | 0.568 | 0.568 | 0.470 | 0.128 | 166.3 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.742 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.717 | 0.056 | 0.615 | 0.136 | 10.7 | triode | triode |
| MS3 | 0.00 | -0.661 | 0.514 | 0.758 | 0.046 | 0.0 | off | off |
| M3 | 65.48 | 0.568 | 0.460 | 0.470 | 0.128 | 820.7 | sat | sat |
| M1 | 32.74 | 0.639 | 0.730 | 0.565 | 0.112 | 437.7 | sat | sat |
| M2 | 32.74 | 0.639 | 0.730 | 0.565 | 0.112 | 437.7 | sat | sat |
| M4 | 32.74 | 0.609 | 0.609 | 0.468 | 0.137 | 384.5 | sat | sat |
| M5 | 32.74 | 0.609 | 0.609 | 0.468 | 0.137 | 384.5 | sat | sat |
| M6 | 302.02 | 0.609 | 0.700 | 0.518 | 0.110 | 4524.7 | sat | sat |
| M7 | 302.02 | 0.568 | 1.100 | 0.470 | 0.128 | 3673.2 | sat | sat |
| MB5 | 12.99 | 0.568 | 0.416 | 0.470 | 0.128 | 163.1 | sat | sat |
| MB6 | 12.99 | 0.773 | 0.773 | 0.595 | 0.194 | 122.4 | sat | sat |
| MB7 | 12.99 | 0.610 | 0.610 | 0.471 | 0.137 | 152.1 | sat | sat |
| M8 | 0.00 | 0.775 | 0.000 | 0.592 | 0.195 | 0.0 | triode | triode |

## opamp_c: all devices as designed

Supply current (amplifier and bias): 407.1 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 38.61 | 43.06 | -10.3 % |
| second stage M6 | 287.75 | 287.04 | +0.2 % |
| tail M3 | 77.21 | 86.11 | -10.3 % |
| bias leg MB1 | 14.35 | 14.35 | -0.0 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 14.35 | 0.717 | 0.717 | 0.602 | 0.133 | 184.1 | sat | sat |
| MB2 | 13.03 | 0.639 | 1.167 | 0.621 | 0.077 | 246.7 | sat | sat |
| MB3 | 14.35 | 0.554 | 1.083 | 0.443 | 0.128 | 165.3 | sat | sat |
| MB4 | 13.03 | 0.554 | 0.554 | 0.443 | 0.128 | 154.7 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.742 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.717 | 0.056 | 0.615 | 0.136 | 10.7 | triode | triode |
| MS3 | 0.00 | -0.661 | 0.528 | 0.758 | 0.046 | 0.0 | off | off |
| M3 | 77.21 | 0.554 | 0.497 | 0.443 | 0.128 | 919.5 | sat | sat |
| M1 | 38.61 | 0.602 | 0.561 | 0.443 | 0.154 | 398.8 | sat | sat |
| M2 | 38.61 | 0.602 | 0.552 | 0.443 | 0.154 | 398.7 | sat | sat |
| M4 | 38.61 | 0.741 | 0.261 | 0.563 | 0.164 | 412.4 | sat | sat |
| M5 | 38.61 | 0.741 | 0.262 | 0.563 | 0.164 | 412.4 | sat | sat |
| M4C | 38.61 | 0.751 | 0.479 | 0.702 | 0.088 | 668.5 | sat | sat |
| M5C | 38.61 | 0.751 | 0.488 | 0.702 | 0.088 | 668.7 | sat | sat |
| MB8 | 13.63 | 0.554 | 0.786 | 0.443 | 0.128 | 159.7 | sat | sat |
| MB9 | 13.63 | 1.012 | 1.010 | 0.605 | 0.333 | 59.8 | sat | sat |
| MCV | 0.00 | 1.013 | 0.000 | 0.530 | 0.401 | 0.0 | triode | triode |
| M6 | 287.75 | 0.750 | 0.699 | 0.642 | 0.115 | 3909.3 | sat | sat |
| M7 | 287.75 | 0.554 | 1.100 | 0.443 | 0.128 | 3311.8 | sat | sat |
