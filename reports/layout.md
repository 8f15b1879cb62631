# Layouts

> provenance: git 377e2d33143d (dirty tree); spec 1ce2b293aee0431f; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| cell | area um2 | area mm2 (limit, brief) | Magic DRC | KLayout DRC | LVS | guard rings | result |
|---|---|---|---|---|---|---|---|
| opamp_a | 14001.5 | 0.0140 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_b | 14779.4 | 0.0148 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_c | 13665.5 | 0.0137 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |

Times (s): opamp_a generate 1.2, drc_magic 1.0, drc_klayout 7.7, lvs 1.7, guardring 0.1, lef 0.0, png 3.7, pex 1.2; opamp_b generate 1.9, drc_magic 1.3, drc_klayout 5.9, lvs 1.4, guardring 0.2, lef 0.0, png 1.5, pex 1.1; opamp_c generate 1.7, drc_magic 0.9, drc_klayout 5.1, lvs 1.0, guardring 0.1, lef 0.0, png 1.6, pex 0.9
