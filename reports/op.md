# Operating point at tt, 27 C, 1.8 V (unity-gain follower, vcm = 0.7 V)

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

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

Supply current (amplifier and bias): 446.5 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 50.39 | 53.15 | -5.2 % |
| second stage M6 | 300.64 | 288.52 | +4.2 % |
| tail M3 | 100.74 | 106.30 | -5.2 % |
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
| M3 | 100.74 | 0.572 | 0.447 | 0.470 | 0.130 | 1250.1 | sat | sat |
| M1 | 50.39 | 0.653 | 0.742 | 0.586 | 0.115 | 680.9 | sat | sat |
| M2 | 50.35 | 0.653 | 0.751 | 0.586 | 0.115 | 680.3 | sat | sat |
| M4 | 50.39 | 0.611 | 0.611 | 0.464 | 0.139 | 579.2 | sat | sat |
| M5 | 50.35 | 0.611 | 0.602 | 0.464 | 0.139 | 578.8 | sat | sat |
| M6 | 300.64 | 0.602 | 0.699 | 0.537 | 0.094 | 5002.0 | sat | sat |
| M7 | 300.64 | 0.572 | 1.100 | 0.470 | 0.130 | 3619.5 | sat | sat |
| MB5 | 14.16 | 0.572 | 0.362 | 0.470 | 0.130 | 176.1 | sat | sat |
| MB6 | 14.16 | 0.825 | 0.824 | 0.628 | 0.199 | 123.2 | sat | sat |
| MB7 | 14.16 | 0.612 | 0.612 | 0.467 | 0.139 | 162.5 | sat | sat |
| M8 | 0.00 | 0.835 | 0.000 | 0.616 | 0.206 | 0.0 | triode | triode |

## opamp_c: all devices as designed

Supply current (amplifier and bias): 474.9 uA

| branch | simulated uA | hand uA | error |
|---|---|---|---|
| input device M1 | 44.22 | 40.56 | +9.0 % |
| second stage M6 | 331.83 | 270.37 | +22.7 % |
| tail M3 | 87.96 | 81.11 | +8.4 % |
| bias leg MB1 | 13.51 | 13.52 | -0.0 % |

| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |
|---|---|---|---|---|---|---|---|---|
| MB1 | 13.51 | 0.717 | 0.717 | 0.603 | 0.133 | 173.0 | sat | sat |
| MB2 | 13.07 | 0.642 | 1.150 | 0.621 | 0.079 | 244.4 | sat | sat |
| MB3 | 13.51 | 0.574 | 1.082 | 0.463 | 0.129 | 163.4 | sat | sat |
| MB4 | 13.07 | 0.574 | 0.574 | 0.463 | 0.129 | 159.9 | sat | sat |
| MS1 | 1.13 | 1.799 | 1.742 | 0.422 | 1.061 | 1.6 | sat | sat |
| MS2 | 1.13 | 0.717 | 0.056 | 0.615 | 0.136 | 10.7 | triode | triode |
| MS3 | 0.00 | -0.662 | 0.508 | 0.758 | 0.046 | 0.0 | off | off |
| M3 | 87.96 | 0.574 | 0.431 | 0.444 | 0.139 | 990.8 | sat | sat |
| M1 | 44.22 | 0.670 | 0.746 | 0.583 | 0.127 | 573.2 | sat | sat |
| M2 | 43.74 | 0.669 | 0.746 | 0.583 | 0.127 | 568.5 | sat | sat |
| M4 | 44.22 | 0.623 | 0.247 | 0.467 | 0.146 | 485.5 | sat | sat |
| M5 | 44.28 | 0.623 | 0.253 | 0.467 | 0.146 | 486.7 | sat | sat |
| M4C | 44.22 | 0.813 | 0.375 | 0.703 | 0.122 | 583.8 | sat | sat |
| M5C | 55.50 | 0.808 | 0.368 | 0.701 | 0.119 | 743.3 | sat | sat |
| MB8 | 15.61 | 0.574 | 0.738 | 0.444 | 0.139 | 173.1 | sat | sat |
| MB9 | 15.61 | 1.060 | 1.058 | 0.603 | 0.361 | 61.0 | sat | sat |
| MCV | 0.00 | 1.061 | 0.000 | 0.529 | 0.442 | 0.0 | triode | triode |
| MKP | 11.76 | 0.574 | 1.177 | 0.463 | 0.129 | 141.9 | sat | sat |
| MKN | 11.21 | 0.717 | 0.253 | 0.590 | 0.130 | 143.2 | sat | sat |
| M6 | 331.83 | 0.622 | 0.699 | 0.550 | 0.096 | 5327.2 | sat | sat |
| M7 | 331.83 | 0.574 | 1.101 | 0.444 | 0.139 | 3605.3 | sat | sat |
