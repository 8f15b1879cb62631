# Layouts

> provenance: git cd0dac901e2a (dirty tree); spec 4275ae688e531bae; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| cell | area um2 | area mm2 (limit, brief) | Magic DRC | KLayout DRC | LVS | guard rings | result |
|---|---|---|---|---|---|---|---|
| opamp_a | 14001.5 | 0.0140 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_b | 14278.7 | 0.0143 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_c | 14672.3 | 0.0147 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |

Times (s): opamp_a generate 1.5, drc_magic 0.8, drc_klayout 7.6, lvs 1.8, guardring 0.1, lef 0.0, png 3.3, pex 1.9; opamp_b generate 1.8, drc_magic 1.5, drc_klayout 7.1, lvs 1.5, guardring 0.1, lef 0.0, png 2.6, pex 1.9; opamp_c generate 4.5, drc_magic 1.7, drc_klayout 7.0, lvs 1.8, guardring 0.2, lef 0.0, png 4.0, pex 2.1
