# Verilog-A op-amp model against the transistor level (tt/27 C/1.8 V)

> provenance: git e0fe8115a433 (dirty tree); spec ba91b1a5f89c8009; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

Model `models/opamp.va` (module `opamp_beh`, compiled by OpenVAF), parameters fitted by `fullrate/vamodel.py` from the transistor-level bench figures (none typed). The same bench decks (fullrate/benches.py) ran on both. Error = model - transistor (abs) or (model - transistor)/transistor (rel). Two-pole fit (a repeated second pole when pm < 10 deg) at the benches' 2 pF load: gain margin, pole-zero doublets and behaviour at other loads are not modelled. Role: `fitted` figures were fit targets (the row checks that the model, the fit and the benches agree); `predicted` figures were never given to the fit.

## opamp_a: all within tolerance

netlist `build/netlists/opamp_a.spice`

| figure | role | unit | transistor | model | error | tolerance | result |
|---|---|---|---|---|---|---|---|
| dc_gain | fitted | dB | 65.86 | 65.86 | +0 | ± 0.5 | PASS |
| gbw | fitted | MHz | 108.3 | 108.4 | +0.03 % | ± 5 % | PASS |
| pm | fitted | deg | 73.32 | 73.24 | -0.0823 | ± 3 | PASS |
| slew | predicted | V/us | 90.59 | 89.85 | -0.82 % | ± 10 % | PASS |
| slew_rise | fitted | V/us | 90.59 | 89.85 | -0.82 % | ± 10 % | PASS |
| slew_fall | fitted | V/us | 95.24 | 93.65 | -1.67 % | ± 10 % | PASS |
| settle | predicted | ns | 12.3 | 9.697 | -21.17 % | ± 30 % | PASS |
| out_lo | fitted | V | 0.2279 | 0.2279 | +0 | ± 0.03 | PASS |
| out_hi | fitted | V | 1.521 | 1.521 | +0 | ± 0.03 | PASS |
| out_range | predicted | V | 1.293 | 1.293 | -1e-05 | ± 0.05 | PASS |
| offset_sys | fitted | mV | -0.03652 | -0.03652 | +0 | ± 0.05 | PASS |
| i_amp | fitted | uA | 428.6 | 428.6 | +0.00 % | ± 2 % | PASS |
| noise_1k | fitted | nV/rtHz | 376.7 | 376.7 | +0.00 % | ± 10 % | PASS |
| noise_1M | fitted | nV/rtHz | 26.16 | 26.16 | +0.00 % | ± 10 % | PASS |
| noise_10M | fitted | nV/rtHz | 17.92 | 17.92 | +0.00 % | ± 30 % | PASS |
| noise_int | predicted | uVrms | 101.5 | 101.4 | -0.09 % | ± 20 % | PASS |

Fitted parameters: a0=1964, fp1=5.76e+04, fp2=3.609e+08, fp3=0, fz=0, sr_rise=1.063e+08, sr_fall=1.179e+08, out_lo=0.2279, out_hi=1.521, vzero=0.7, vos=-3.652e-05, en2=2.601e-16, kf=4.732e-11, af=0.8413, iq=0.0004286

## opamp_b: all within tolerance

netlist `build/netlists/opamp_b.spice`

| figure | role | unit | transistor | model | error | tolerance | result |
|---|---|---|---|---|---|---|---|
| dc_gain | fitted | dB | 65.86 | 65.86 | +0 | ± 0.5 | PASS |
| gbw | fitted | MHz | 108.3 | 108.4 | +0.03 % | ± 5 % | PASS |
| pm | fitted | deg | 71.67 | 71.59 | -0.0823 | ± 3 | PASS |
| slew | predicted | V/us | 84.94 | 84.5 | -0.52 % | ± 10 % | PASS |
| slew_rise | fitted | V/us | 84.94 | 84.5 | -0.52 % | ± 10 % | PASS |
| slew_fall | fitted | V/us | 94.66 | 93.31 | -1.43 % | ± 10 % | PASS |
| settle | predicted | ns | 13.85 | 10.27 | -25.84 % | ± 30 % | PASS |
| out_lo | fitted | V | 0.2279 | 0.2279 | +0 | ± 0.03 | PASS |
| out_hi | fitted | V | 1.521 | 1.521 | +0 | ± 0.03 | PASS |
| out_range | predicted | V | 1.293 | 1.293 | -1e-05 | ± 0.05 | PASS |
| offset_sys | fitted | mV | -0.03652 | -0.03652 | +0 | ± 0.05 | PASS |
| i_amp | fitted | uA | 441.7 | 441.7 | +0.00 % | ± 2 % | PASS |
| noise_1k | fitted | nV/rtHz | 376.7 | 376.7 | +0.00 % | ± 10 % | PASS |
| noise_1M | fitted | nV/rtHz | 26.16 | 26.16 | +0.00 % | ± 10 % | PASS |
| noise_10M | fitted | nV/rtHz | 17.93 | 17.93 | +0.00 % | ± 30 % | PASS |
| noise_int | predicted | uVrms | 101.6 | 101.4 | -0.15 % | ± 20 % | PASS |

Fitted parameters: a0=1964, fp1=5.812e+04, fp2=3.264e+08, fp3=0, fz=0, sr_rise=9.719e+07, sr_fall=1.159e+08, out_lo=0.2279, out_hi=1.521, vzero=0.7, vos=-3.652e-05, en2=2.602e-16, kf=4.734e-11, af=0.8413, iq=0.0004417

## opamp_c: 1 figure(s) outside tolerance

netlist `build/netlists/opamp_c.spice`

| figure | role | unit | transistor | model | error | tolerance | result |
|---|---|---|---|---|---|---|---|
| dc_gain | fitted | dB | 68.63 | 68.63 | +0 | ± 0.5 | PASS |
| gbw | fitted | MHz | 220.7 | 220.7 | +0.02 % | ± 5 % | PASS |
| pm | fitted | deg | -7.254 | -7.403 | -0.148 | ± 3 | PASS |
| slew | predicted | V/us | 75.81 | 75.67 | -0.18 % | ± 10 % | PASS |
| slew_rise | fitted | V/us | 118.4 | 117.6 | -0.74 % | ± 10 % | PASS |
| slew_fall | fitted | V/us | 75.81 | 75.67 | -0.18 % | ± 10 % | PASS |
| settle | predicted | ns | 480 | — | — | ± 30 % | **FAIL** |
| out_lo | fitted | V | 0.2292 | 0.2292 | +2.4e-05 | ± 0.03 | PASS |
| out_hi | fitted | V | 1.522 | 1.522 | -2e-05 | ± 0.03 | PASS |
| out_range | predicted | V | 1.292 | 1.292 | -4e-05 | ± 0.05 | PASS |
| offset_sys | fitted | mV | -0.2134 | -0.2134 | +0 | ± 0.05 | PASS |
| i_amp | fitted | uA | 443.2 | 443.2 | +0.00 % | ± 2 % | PASS |
| noise_1k | fitted | nV/rtHz | 278.5 | 278.5 | +0.00 % | ± 10 % | PASS |
| noise_1M | fitted | nV/rtHz | 20.94 | 20.94 | +0.00 % | ± 10 % | PASS |
| noise_10M | fitted | nV/rtHz | 15.74 | 15.74 | +0.00 % | ± 30 % | PASS |
| noise_int | predicted | uVrms | 86.31 | 85.48 | -0.95 % | ± 20 % | PASS |

Fitted parameters: a0=2702, fp1=1.871e+05, fp2=1.942e+08, fp3=1.942e+08, fz=0, sr_rise=1.383e+08, sr_fall=7.915e+07, out_lo=0.2292, out_hi=1.522, vzero=0.6998, vos=-0.0002134, en2=2.161e-16, kf=2.689e-11, af=0.8471, iq=0.0004432

Bench errors: model settle: measurement settle missing

