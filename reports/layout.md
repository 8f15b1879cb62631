# Layouts

> provenance: git 1712f1d72b0d (dirty tree); spec 49e5a43d11ef7f4b; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| cell | area um2 | area mm2 (limit, brief) | Magic DRC | KLayout DRC | LVS | guard rings | result |
|---|---|---|---|---|---|---|---|
| opamp_a | 13347.6 | 0.0133 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_b | 14292.9 | 0.0143 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_c | 13537.4 | 0.0135 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |

Times (s): opamp_a generate 2.3, drc_magic 1.9, drc_klayout 9.0, lvs 2.2, guardring 0.2, lef 0.0, png 3.3, pex 2.3; opamp_b generate 1.9, drc_magic 1.6, drc_klayout 8.4, lvs 1.8, guardring 0.2, lef 0.0, png 3.2, pex 2.2; opamp_c generate 2.4, drc_magic 2.0, drc_klayout 8.7, lvs 2.4, guardring 0.2, lef 0.0, png 3.4, pex 2.6
