# Layouts

> provenance: git 9d7946a7bcdd; spec 4275ae688e531bae; seed 20261216; corners 5x3x3; ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629; netgen Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970; klayout KLayout 0.30.8; openvaf OpenVAF-reloaded unknown; open_pdks (sky130A) 3e0e31dcce8519a7dbb82590346db16d91b7244f

| cell | area um2 | area mm2 (limit, brief) | Magic DRC | KLayout DRC | LVS | guard rings | result |
|---|---|---|---|---|---|---|---|
| opamp_b | 14278.7 | 0.0143 (<= 0.015, <= 0.015) | 0 | 0 | match | pass | PASS |

Times (s): opamp_b generate 1.6, drc_magic 1.0, drc_klayout 6.1, lvs 1.2, guardring 0.1, lef 0.0, png 2.6, pex 1.6
