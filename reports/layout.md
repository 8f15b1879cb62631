# Layouts

> provenance: git 330ddeee475e (dirty tree); spec ffe1c88ba216d7ba; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| cell | area um2 | area mm2 (limit, brief) | Magic DRC | KLayout DRC | LVS | guard rings | result |
|---|---|---|---|---|---|---|---|
| opamp_a | 11578.4 | 0.0116 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_b | 12468.8 | 0.0125 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_c | 14076.1 | 0.0141 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |

Times (s): opamp_a generate 1.3, drc_magic 1.0, drc_klayout 3.7, lvs 1.0, guardring 0.1, lef 0.0, png 1.6, pex 1.1; opamp_b generate 1.1, drc_magic 0.9, drc_klayout 3.4, lvs 0.9, guardring 0.1, lef 0.0, png 1.6, pex 1.1; opamp_c generate 1.0, drc_magic 0.9, drc_klayout 3.5, lvs 1.0, guardring 0.1, lef 0.0, png 1.5, pex 1.1
