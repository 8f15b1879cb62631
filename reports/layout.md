# Layouts

> provenance: git de1518a56182 (dirty tree); spec ba91b1a5f89c8009; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| cell | area um2 | area mm2 (limit, brief) | Magic DRC | KLayout DRC | LVS | guard rings | result |
|---|---|---|---|---|---|---|---|
| opamp_a | 11548.7 | 0.0115 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_b | 12465.4 | 0.0125 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |
| opamp_c | 13505.0 | 0.0135 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |

Times (s): opamp_a generate 1.4, drc_magic 1.2, drc_klayout 5.5, lvs 1.3, guardring 0.1, lef 0.0, png 2.1, pex 1.4; opamp_b generate 1.5, drc_magic 1.3, drc_klayout 6.3, lvs 1.4, guardring 0.1, lef 0.0, png 2.2, pex 1.5; opamp_c generate 1.7, drc_magic 1.3, drc_klayout 5.8, lvs 1.5, guardring 0.1, lef 0.0, png 2.1, pex 1.5
