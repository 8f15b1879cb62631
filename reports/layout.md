# Layouts

> provenance: git 5056709285c8 (dirty tree); spec 94307f16a721094a; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| cell | area um2 | area mm2 (limit, brief) | Magic DRC | KLayout DRC | LVS | guard rings | result |
|---|---|---|---|---|---|---|---|
| opamp_a | 14001.5 | 0.0140 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_b | 14278.7 | 0.0143 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_c | 14778.3 | 0.0148 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |

Times (s): opamp_a generate 3.3, drc_magic 3.4, drc_klayout 18.6, lvs 3.4, guardring 0.2, lef 0.0, png 4.5, pex 3.8; opamp_b generate 3.8, drc_magic 3.7, drc_klayout 16.4, lvs 4.3, guardring 0.3, lef 0.0, png 5.6, pex 4.0; opamp_c generate 10.1, drc_magic 3.2, drc_klayout 20.0, lvs 3.1, guardring 0.3, lef 0.0, png 4.9, pex 3.3
