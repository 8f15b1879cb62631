# Operating point at tt, 27 C, 1.8 V (unity-gain follower, vcm = 0.7 V)

> provenance: git 377e2d33143d (dirty tree); spec 1ce2b293aee0431f; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Region: off = more than 50 mV below Vth; triode = |Vds| < model Vdsat; else sat.

## opamp_a: all devices as designed

Supply current (amplifier and bias): 432.6 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 50.49 | 53.15 | -5.0 % |
| second stage M6 | 300.64 | 288.52 | +4.2 % |
| tail M3 | 100.93 | 106.30 | -5.0 % |
| bias leg MB1 | 15.18 | 15.19 | -0.0 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 15.18 | 0.717 | 0.717 | 0.601 | 0.132 | 194.9 | sat | sat |
| MB2 | 14.68 | 0.641 | 1.153 | 0.620 | 0.079 | 275.2 | sat | sat |
| MB3 | 15.18 | 0.572 | 1.083 | 0.463 | 0.127 | 185.3 | sat | sat |
| MB4 | 14.68 | 0.572 | 0.572 | 0.463 | 0.127 | 181.2 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.742 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.717 | 0.056 | 0.615 | 0.135 | 10.7 | triode | triode |
| MS3 | 0.00 | -0.661 | 0.511 | 0.758 | 0.046 | 0.0 | off | off |
| M3 | 100.93 | 0.572 | 0.458 | 0.470 | 0.130 | 1252.0 | sat | sat |
| M1 | 50.49 | 0.642 | 0.731 | 0.565 | 0.114 | 670.8 | sat | sat |
| M2 | 50.44 | 0.642 | 0.740 | 0.565 | 0.114 | 670.2 | sat | sat |
| M4 | 50.49 | 0.611 | 0.611 | 0.464 | 0.139 | 579.8 | sat | sat |
| M5 | 50.44 | 0.611 | 0.602 | 0.464 | 0.139 | 579.5 | sat | sat |
| M6 | 300.64 | 0.602 | 0.699 | 0.537 | 0.094 | 5002.0 | sat | sat |
| M7 | 300.64 | 0.572 | 1.100 | 0.470 | 0.130 | 3619.5 | sat | sat |

## opamp_b: all devices as designed

Supply current (amplifier and bias): 446.8 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 50.49 | 53.15 | -5.0 % |
| second stage M6 | 300.64 | 288.52 | +4.2 % |
| tail M3 | 100.93 | 106.30 | -5.1 % |
| bias leg MB1 | 15.18 | 15.19 | -0.0 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 15.18 | 0.717 | 0.717 | 0.601 | 0.132 | 194.9 | sat | sat |
| MB2 | 14.68 | 0.641 | 1.153 | 0.620 | 0.079 | 275.2 | sat | sat |
| MB3 | 15.18 | 0.572 | 1.083 | 0.463 | 0.127 | 185.3 | sat | sat |
| MB4 | 14.68 | 0.572 | 0.572 | 0.463 | 0.127 | 181.2 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.742 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.717 | 0.056 | 0.615 | 0.135 | 10.7 | triode | triode |
| MS3 | 0.00 | -0.661 | 0.511 | 0.758 | 0.046 | 0.0 | off | off |
| M3 | 100.93 | 0.572 | 0.457 | 0.470 | 0.130 | 1251.9 | sat | sat |
| M1 | 50.49 | 0.643 | 0.731 | 0.565 | 0.114 | 669.4 | sat | sat |
| M2 | 50.44 | 0.642 | 0.740 | 0.565 | 0.114 | 668.8 | sat | sat |
| M4 | 50.49 | 0.611 | 0.611 | 0.467 | 0.138 | 585.5 | sat | sat |
| M5 | 50.44 | 0.611 | 0.602 | 0.467 | 0.138 | 585.1 | sat | sat |
| M6 | 300.64 | 0.602 | 0.699 | 0.537 | 0.094 | 5002.0 | sat | sat |
| M7 | 300.64 | 0.572 | 1.100 | 0.470 | 0.130 | 3619.5 | sat | sat |
| MB5 | 14.29 | 0.572 | 0.409 | 0.470 | 0.130 | 177.6 | sat | sat |
| MB6 | 14.29 | 0.777 | 0.777 | 0.595 | 0.197 | 132.4 | sat | sat |
| MB7 | 14.29 | 0.613 | 0.613 | 0.470 | 0.139 | 164.8 | sat | sat |
| M8 | 0.00 | 0.789 | 0.000 | 0.589 | 0.203 | 0.0 | triode | triode |

## opamp_c: all devices as designed

Supply current (amplifier and bias): 406.0 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 38.06 | 43.06 | -11.6 % |
| second stage M6 | 287.75 | 287.04 | +0.2 % |
| tail M3 | 76.12 | 86.11 | -11.6 % |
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
| M3 | 76.12 | 0.554 | 0.438 | 0.443 | 0.128 | 909.0 | sat | sat |
| M1 | 38.06 | 0.662 | 0.756 | 0.559 | 0.127 | 472.4 | sat | sat |
| M2 | 38.06 | 0.662 | 0.752 | 0.559 | 0.127 | 472.4 | sat | sat |
| M4 | 38.06 | 0.605 | 0.265 | 0.468 | 0.134 | 457.0 | sat | sat |
| M5 | 38.06 | 0.605 | 0.265 | 0.468 | 0.134 | 457.1 | sat | sat |
| M4C | 38.06 | 0.748 | 0.340 | 0.705 | 0.085 | 678.3 | sat | sat |
| M5C | 38.06 | 0.748 | 0.344 | 0.705 | 0.085 | 678.5 | sat | sat |
| MB8 | 13.63 | 0.554 | 0.786 | 0.443 | 0.128 | 159.7 | sat | sat |
| MB9 | 13.63 | 1.012 | 1.010 | 0.605 | 0.333 | 59.8 | sat | sat |
| MCV | 0.00 | 1.013 | 0.000 | 0.529 | 0.405 | 0.0 | triode | triode |
| M6 | 287.75 | 0.609 | 0.700 | 0.550 | 0.090 | 4873.1 | sat | sat |
| M7 | 287.75 | 0.554 | 1.100 | 0.443 | 0.128 | 3311.8 | sat | sat |
