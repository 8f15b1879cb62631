# Operating point at tt, 27 C, 1.8 V (unity-gain follower, vcm = 0.7 V)

> provenance: git 330ddeee475e (dirty tree); spec ffe1c88ba216d7ba; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Region: off = more than 50 mV below Vth; triode = |Vds| < model Vdsat; else sat.

## opamp_a: all devices as designed

Supply current (amplifier and bias): 394.3 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 39.01 | 43.06 | -9.4 % |
| second stage M6 | 287.75 | 287.04 | +0.2 % |
| tail M3 | 78.02 | 86.11 | -9.4 % |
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
| M3 | 78.02 | 0.554 | 0.545 | 0.443 | 0.128 | 926.8 | sat | sat |
| M1 | 39.01 | 0.555 | 0.546 | 0.443 | 0.128 | 463.6 | sat | sat |
| M2 | 39.01 | 0.555 | 0.546 | 0.443 | 0.128 | 463.6 | sat | sat |
| M4 | 39.01 | 0.709 | 0.709 | 0.574 | 0.134 | 500.6 | sat | sat |
| M5 | 39.01 | 0.709 | 0.709 | 0.574 | 0.134 | 500.6 | sat | sat |
| M6 | 287.75 | 0.709 | 0.700 | 0.629 | 0.102 | 4386.8 | sat | sat |
| M7 | 287.75 | 0.554 | 1.100 | 0.443 | 0.128 | 3311.8 | sat | sat |

## opamp_b: all devices as designed

Supply current (amplifier and bias): 406.8 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 39.01 | 43.06 | -9.4 % |
| second stage M6 | 287.75 | 287.04 | +0.2 % |
| tail M3 | 78.02 | 86.11 | -9.4 % |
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
| M3 | 78.02 | 0.554 | 0.545 | 0.443 | 0.128 | 926.8 | sat | sat |
| M1 | 39.01 | 0.555 | 0.546 | 0.443 | 0.128 | 463.6 | sat | sat |
| M2 | 39.01 | 0.555 | 0.546 | 0.443 | 0.128 | 463.6 | sat | sat |
| M4 | 39.01 | 0.709 | 0.709 | 0.574 | 0.134 | 500.6 | sat | sat |
| M5 | 39.01 | 0.709 | 0.709 | 0.574 | 0.134 | 500.6 | sat | sat |
| M6 | 287.75 | 0.709 | 0.700 | 0.629 | 0.102 | 4386.8 | sat | sat |
| M7 | 287.75 | 0.554 | 1.100 | 0.443 | 0.128 | 3311.8 | sat | sat |
| MB5 | 12.51 | 0.554 | 0.388 | 0.443 | 0.128 | 149.7 | sat | sat |
| MB6 | 12.51 | 0.703 | 0.703 | 0.609 | 0.133 | 176.7 | sat | sat |
| MB7 | 12.51 | 0.709 | 0.709 | 0.581 | 0.133 | 161.3 | sat | sat |
| M8 | 0.00 | 0.703 | 0.000 | 0.606 | 0.133 | 0.0 | triode | triode |

## opamp_c: all devices as designed

Supply current (amplifier and bias): 407.9 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 39.01 | 43.06 | -9.4 % |
| second stage M6 | 287.76 | 287.04 | +0.3 % |
| tail M3 | 78.02 | 86.11 | -9.4 % |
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
| M3 | 78.02 | 0.554 | 0.545 | 0.443 | 0.128 | 926.8 | sat | sat |
| M1 | 39.01 | 0.555 | 0.541 | 0.443 | 0.128 | 463.6 | sat | sat |
| M2 | 39.01 | 0.555 | 0.546 | 0.443 | 0.128 | 463.6 | sat | sat |
| M4 | 39.01 | 0.714 | 0.239 | 0.574 | 0.137 | 489.2 | sat | sat |
| M5 | 39.01 | 0.714 | 0.239 | 0.574 | 0.137 | 489.2 | sat | sat |
| M4C | 39.01 | 0.774 | 0.474 | 0.652 | 0.137 | 491.9 | sat | sat |
| M5C | 39.01 | 0.774 | 0.469 | 0.652 | 0.137 | 491.8 | sat | sat |
| MB8 | 13.63 | 0.554 | 0.786 | 0.443 | 0.128 | 159.7 | sat | sat |
| MB9 | 13.63 | 1.012 | 1.010 | 0.605 | 0.333 | 59.8 | sat | sat |
| M6 | 287.76 | 0.709 | 0.700 | 0.629 | 0.102 | 4386.8 | sat | sat |
| M7 | 287.76 | 0.554 | 1.100 | 0.443 | 0.128 | 3311.8 | sat | sat |
