# Operating point at tt, 27 C, 1.8 V (unity-gain follower, vcm = 0.7 V)

> provenance: git a4b0170a612c (dirty tree); spec ba91b1a5f89c8009; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Region: off = more than 50 mV below Vth; triode = |Vds| < model Vdsat; else sat.

## opamp_a: all devices as designed

Supply current (amplifier and bias): 428.6 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 33.96 | 37.50 | -9.4 % |
| second stage M6 | 330.98 | 330.00 | +0.3 % |
| tail M3 | 67.92 | 75.00 | -9.4 % |
| bias leg MB1 | 15.00 | 15.00 | +0.0 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 15.00 | 0.717 | 0.717 | 0.602 | 0.132 | 192.5 | sat | sat |
| MB2 | 13.61 | 0.639 | 1.166 | 0.621 | 0.077 | 257.9 | sat | sat |
| MB3 | 15.00 | 0.555 | 1.083 | 0.443 | 0.128 | 172.7 | sat | sat |
| MB4 | 13.61 | 0.555 | 0.555 | 0.443 | 0.128 | 161.6 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.742 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.717 | 0.056 | 0.615 | 0.135 | 10.7 | triode | triode |
| MS3 | 0.00 | -0.661 | 0.528 | 0.758 | 0.046 | 0.0 | off | off |
| M3 | 67.92 | 0.555 | 0.547 | 0.443 | 0.128 | 806.9 | sat | sat |
| M1 | 33.96 | 0.552 | 0.543 | 0.442 | 0.128 | 403.7 | sat | sat |
| M2 | 33.96 | 0.552 | 0.545 | 0.442 | 0.128 | 403.7 | sat | sat |
| M4 | 33.96 | 0.709 | 0.709 | 0.595 | 0.126 | 451.6 | sat | sat |
| M5 | 33.96 | 0.709 | 0.707 | 0.595 | 0.126 | 451.5 | sat | sat |
| M6 | 330.98 | 0.707 | 0.700 | 0.629 | 0.102 | 5054.1 | sat | sat |
| M7 | 330.98 | 0.555 | 1.100 | 0.443 | 0.128 | 3807.5 | sat | sat |

## opamp_b: all devices as designed

Supply current (amplifier and bias): 441.7 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 33.96 | 37.50 | -9.4 % |
| second stage M6 | 330.98 | 330.00 | +0.3 % |
| tail M3 | 67.92 | 75.00 | -9.4 % |
| bias leg MB1 | 15.00 | 15.00 | +0.0 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 15.00 | 0.717 | 0.717 | 0.602 | 0.132 | 192.5 | sat | sat |
| MB2 | 13.61 | 0.639 | 1.166 | 0.621 | 0.077 | 257.9 | sat | sat |
| MB3 | 15.00 | 0.555 | 1.083 | 0.443 | 0.128 | 172.7 | sat | sat |
| MB4 | 13.61 | 0.555 | 0.555 | 0.443 | 0.128 | 161.6 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.742 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.717 | 0.056 | 0.615 | 0.135 | 10.7 | triode | triode |
| MS3 | 0.00 | -0.661 | 0.528 | 0.758 | 0.046 | 0.0 | off | off |
| M3 | 67.92 | 0.555 | 0.547 | 0.443 | 0.128 | 806.9 | sat | sat |
| M1 | 33.96 | 0.552 | 0.543 | 0.442 | 0.128 | 403.7 | sat | sat |
| M2 | 33.96 | 0.552 | 0.545 | 0.442 | 0.128 | 403.7 | sat | sat |
| M4 | 33.96 | 0.709 | 0.709 | 0.595 | 0.126 | 451.6 | sat | sat |
| M5 | 33.96 | 0.709 | 0.707 | 0.595 | 0.126 | 451.5 | sat | sat |
| M6 | 330.98 | 0.707 | 0.700 | 0.629 | 0.102 | 5054.1 | sat | sat |
| M7 | 330.98 | 0.555 | 1.100 | 0.443 | 0.128 | 3807.5 | sat | sat |
| MB5 | 13.07 | 0.555 | 0.391 | 0.443 | 0.128 | 156.4 | sat | sat |
| MB6 | 13.07 | 0.702 | 0.702 | 0.608 | 0.133 | 184.7 | sat | sat |
| MB7 | 13.07 | 0.707 | 0.706 | 0.602 | 0.126 | 176.0 | sat | sat |
| M8 | 0.00 | 0.701 | 0.000 | 0.605 | 0.132 | 0.0 | triode | triode |

## opamp_c: all devices as designed

Supply current (amplifier and bias): 443.2 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 33.96 | 37.50 | -9.4 % |
| second stage M6 | 330.99 | 330.00 | +0.3 % |
| tail M3 | 67.92 | 75.00 | -9.4 % |
| bias leg MB1 | 15.00 | 15.00 | +0.0 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 15.00 | 0.717 | 0.717 | 0.602 | 0.132 | 192.5 | sat | sat |
| MB2 | 13.61 | 0.639 | 1.166 | 0.621 | 0.077 | 257.9 | sat | sat |
| MB3 | 15.00 | 0.555 | 1.083 | 0.443 | 0.128 | 172.7 | sat | sat |
| MB4 | 13.61 | 0.555 | 0.555 | 0.443 | 0.128 | 161.6 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.742 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.717 | 0.056 | 0.615 | 0.135 | 10.7 | triode | triode |
| MS3 | 0.00 | -0.661 | 0.528 | 0.758 | 0.046 | 0.0 | off | off |
| M3 | 67.92 | 0.555 | 0.547 | 0.443 | 0.128 | 806.9 | sat | sat |
| M1 | 33.96 | 0.552 | 0.533 | 0.442 | 0.128 | 403.7 | sat | sat |
| M2 | 33.96 | 0.552 | 0.545 | 0.442 | 0.128 | 403.7 | sat | sat |
| M4 | 33.96 | 0.719 | 0.149 | 0.595 | 0.132 | 409.6 | sat | sat |
| M5 | 33.96 | 0.719 | 0.149 | 0.595 | 0.132 | 409.5 | sat | sat |
| M4C | 33.96 | 0.743 | 0.569 | 0.632 | 0.128 | 452.6 | sat | sat |
| M5C | 33.96 | 0.743 | 0.558 | 0.632 | 0.128 | 452.5 | sat | sat |
| MB8 | 14.55 | 0.555 | 0.908 | 0.443 | 0.128 | 169.3 | sat | sat |
| MB9 | 14.55 | 0.891 | 0.890 | 0.611 | 0.257 | 91.2 | sat | sat |
| M6 | 330.99 | 0.707 | 0.699 | 0.629 | 0.102 | 5054.2 | sat | sat |
| M7 | 330.99 | 0.555 | 1.100 | 0.443 | 0.128 | 3807.6 | sat | sat |
