# Layouts

> provenance: git 7d49d079fc97 (dirty tree); spec 48f90c87d870e0be; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| cell | area um2 | area mm2 (limit, brief) | Magic DRC | KLayout DRC | LVS | guard rings | result |
|---|---|---|---|---|---|---|---|
| opamp_a | 14001.5 | 0.0140 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_b | 14278.7 | 0.0143 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_c | 14672.3 | 0.0147 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |

Times (s): opamp_a generate 1.7, drc_magic 2.3, drc_klayout 9.2, lvs 1.2, guardring 0.2, lef 0.0, png 2.8, pex 1.5; opamp_b generate 1.8, drc_magic 1.5, drc_klayout 8.2, lvs 1.6, guardring 0.1, lef 0.0, png 3.4, pex 2.0; opamp_c generate 4.2, drc_magic 1.2, drc_klayout 6.5, lvs 1.1, guardring 0.1, lef 0.0, png 1.9, pex 1.6
