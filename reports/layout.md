# Layouts

> provenance: git 6c432e003c35 (dirty tree); spec c91eba2b5faa5771; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| cell | area um2 | area mm2 (limit, brief) | Magic DRC | KLayout DRC | LVS | guard rings | result |
|---|---|---|---|---|---|---|---|
| opamp_a | 14001.5 | 0.0140 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_b | 14278.7 | 0.0143 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_c | 14672.3 | 0.0147 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |

Times (s): opamp_a generate 1.4, drc_magic 0.9, drc_klayout 7.6, lvs 1.5, guardring 0.1, lef 0.0, png 2.5, pex 1.3; opamp_b generate 2.2, drc_magic 1.5, drc_klayout 7.5, lvs 1.3, guardring 0.2, lef 0.0, png 3.2, pex 1.5; opamp_c generate 4.7, drc_magic 1.3, drc_klayout 8.1, lvs 1.1, guardring 0.2, lef 0.0, png 2.7, pex 1.3
