* Planted case for the phase-margin check (written by the project; test bench only, ideal elements):
* a behavioural amplifier whose unity-gain loop crosses 0 dB three times. Stage 1: gm 1 mS into
* 1 MOhm || 1.59 pF (GBW 100 MHz). Stage 2: a series R-L-C low-pass resonant at 300 MHz with Q = 5
* (+14 dB peak), which lifts the loop back above 0 dB near 300 MHz after it first fell below at ~100 MHz.
* Subckt named opamp_b so that the project's bench renders it unchanged.
.subckt opamp_b inp inn out vdd vss
g1 0 n1 inp inn 1m
r1 n1 0 1meg
c1 n1 0 1.59p
e2 n2 0 n1 0 1
rs n2 n3 106
ls n3 n4 0.281u
cs n4 0 1p
e3 out 0 n4 0 1
.ends opamp_b
