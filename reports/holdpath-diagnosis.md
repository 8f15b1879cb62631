# Why the buffered hold path misses 54 dB: diagnosis (tt, noiseless, opamp_b buffer)

Measured on netlist copies under build/diag (not committed); the figure reports/figures/holdpath_kickback_err.png shows v(hold) - v(in), buffered against switch-only, with the switch gate.


All runs: the project's holdfft bench made by trackhold.fft_job, with the deck changed under build/diag/
(extra `meas` of v(vhold) and v(ins) at the same 64 sampling instants, plus wrdata waveform dumps). Nothing
tracked was edited. Scripts: build/diag/{diag,r1,r2,var,var2,vcm,kick,hold_an,oh,plot1,plot2}.py.
Run a script with `cd build/diag && ../../.venv/bin/python <script>`.
NOTE: /tmp/thq.py passes no noise_na, so its runs are **noiseless** (fft_job defaults to noise_na=0), not
"noise on". My runs are noiseless too. That is why the switch alone gives 72.1 dB here, not 69.

## 1. The held value is already wrong. The buffer's readout of it is not the problem.
SNDR of the same 64 instants read at v(out) and at v(vhold) (31/64 fs, 0.8 Vpp):
| case | SNDR at out | SNDR at vhold | rms(out - vhold) |
|---|---|---|---|
| switch alone | - | 72.1 | - |
| opamp_b buffer | 46.2 | **47.0** | 0.44 mV |
At 3/64 fs: switch alone 91.8, buffered out 56.4, vhold 60.7 dB.

## 2. Mechanism at 31/64 fs: input-pair kickback onto the floating hold node during hold
- During track, vhold with the buffer matches the switch-only vhold within 0.19 mV rms up to switch-off at 9.5 ns.
  So the bootstrap's gate boost and the tracking are not affected by the load: v(xdut.g) overlaps (build/diag/err.png).
- After switch-off, vhold moves in the buffered case: rms(buffered - switch-only) is 1.7 mV at 9.8 ns,
  5.2 mV at 10.5 ns, 8.8 mV at 12 ns and 10.3 mV at 19.4 ns (the sampling instant). The worst period moves 17.5 mV.
- Cause: at switch-off the follower lags the input (out - vhold = 72 mV rms, 114 mV max). That matches the
  linear tracking lag slope/(2 pi GBW) = 61 V/us / (2 pi 108 MHz) ~ 90 mV, plus some slewing.
  During hold the loop settles. The tail (source of M2, whose gate is vhold) moves by about -0.6 x lag.
  The change in Vgs2 pulls charge through M2's Cgs from the floating 1 pF node.
  Fit over the 64 periods: kick = 0.2205 x d(tail), residual 0.37 mV rms (kick = -0.137 x lag, residual 0.53 mV).
  0.22 = Cgs2/(Ch + Cgs2), so Cgs2 is about 0.28 pF. The coefficient scales with the pair's area:
  W=162.8/L=1: 0.314. W=81.4/L=1 (as designed): 0.22. W=20.35/L=0.5: 0.043.
- The linear part of the kick only changes the fundamental's amplitude and phase. The distortion comes
  from its nonlinear part. The lag (up to 114 mV) is near or beyond the PMOS pair's linear range
  (about sqrt(2) Vov = 0.14 V), so d(tail) is a nonlinear function of the signal (tanh steering, plus
  slewing after the near-Nyquist steps of up to 0.8 V at the start of track at 85 V/us).
- A shorter track phase (30 %, measured by the lead at 29.6 dB) fits this: the buffer has less time to slew,
  so the lag at switch-off grows, and so does the kick. I did not rerun that case.
- Figures: build/diag/b31.png (vin, vhold, out, tail, n4, n5, g, clk over 5 periods) and build/diag/err.png.

## 3. Second mechanism, dominant at low fin: the ICMR low edge and the -20 mV pedestal
- The switch's charge injection gives a -20.8 mV pedestal, so the held swing is 0.28..1.08 V, not 0.3..1.1 V.
  opamp_b's ICMR at tt is 0.282..1.149 V, so the bottom of the swing sits at the edge.
- out - vhold at the lowest held values is +0.8 mV, against 0.02 mV mid-swing and 0.14 mV at the top (3/64 fs).
  That explains out 56.4 dB against vhold 60.7 dB at 3/64, and 76 dB at 0.4 Vpp.
- Moving the common mode up improves the low-fin figure (orig, vcm 0.735: 3/64 gives 58.7 dB instead of 56.4).
  It barely changes the 31/64 figure (46.5 dB), where the kick dominates.

## 4. Candidates ruled out or ranked
| candidate | measured | verdict |
|---|---|---|
| kickback of M2's Cgs during hold (after lag) | 10 mV rms on vhold, 0.22 x d(tail) | **dominant at 31/64** |
| buffer slewing in track | sets the size and nonlinearity of the lag that drives the kick | cause of the kick's nonlinearity |
| bootstrap gate boost changed by the load | g and vhold identical to switch-only in track (<0.2 mV) | no |
| ICMR low edge (+ pedestal) | 0.8-1.3 mV static out error at 0.28 V | dominant at 3/64; about 56-58 dB ceiling |
| buffer settling error in hold | out - vhold 0.44 mV rms at 31/64 | minor at the nominal size |

## 5. Fix attempts (netlist copies under build/diag/nl/, loopgain/step/icmr/offset MC (24) with the project benches, tt)
| variant (M1/M2 W/L; M3, M7 units) | SNDR out 31/64 | vhold 31/64 | out 3/64 | GBW MHz | PM | gain dB | slew | ICMR V | offset sigma mV |
|---|---|---|---|---|---|---|---|---|---|
| as built 81.4/1 | 46.2 | 47.0 | 56.4 | 108.4 | 71.7 | 66.0 | 85.0 | 0.282..1.149 | 1.93 |
| 40.7/1 | 49.6 | 52.6 | 56.7 | 84.0 | 78.9 | 65.7 | 79.3 | 0.281..1.105 | 2.53 |
| 40.7/0.5 | 48.9 | 60.2 | 53.8 | 102.1 | 80.2 | 59.0 | 81.6 | 0.365..1.238 | 3.01 |
| 20.35/0.5 | 45.3 | 65.5 | 53.1 | 74.5 | 84.4 | 58.2 | 73.0 | 0.377..1.197 | 4.00 |
| 40.7/2 (same area, 2x Vov) | 42.8 | 42.5 | 50.0 | 60.1 | 73.0 | 67.4 | 79.9 | 0.249..1.006 | 2.66 |
| 57.6/1.41 (same area) | 44.5 | 45.5 | 54.1 | 81.9 | 72.9 | 68.0 | 84.8 | 0.270..1.084 | 2.20 |
| 162.8/1 | 41.7 | 42.0 | 55.0 | - | - | - | - | - | - |
| tail m3 5->7, M7 22->20 | 38.0 | 40.7 | 46.6 | 134.8 | 63.5 | 66.2 | 95.5 | 0.304..1.122 | 1.89 |
With the common mode moved into the ICMR centre (spec design.vcm, holdfft only):
| 40.7/0.5, vcm 0.80 | **57.3** | 60.8 | 64.9 | (as above) |
| 40.7/0.5, vcm 0.82 | 57.5 | 60.7 | 65.0 | |
| 20.35/0.5, vcm 0.82 | 55.3 | 66.2 | 60.6 | |
| 40.7/1, vcm 0.715 | 50.3 | 52.8 | 57.4 | |
| as built, vcm 0.735 | 46.5 | 47.2 | 58.7 | |

Conclusion: the only variant tried that passes SNDR >= 54 dB is a pair of a quarter of the area
(W=40.7, L=0.5, same W/L) together with vcm moved to about 0.80 V: 57.3 dB. It costs the op-amp rows: offset sigma
1.93 -> 3.0 mV (limit 2), DC gain 66 -> 59 dB (limit 60), GBW 102 MHz (2 % margin, tt only). It also needs a
vcm change, and at ss/125/1.62 the ICMR was already only 0.375..0.99 V. **No variant tried fixes it within
all the op-amp limits.** The trade is structural: the kick is Cgs/(Ch+Cgs) x the pair's large-signal Vgs change.
Cgs is fixed by the offset area (sigma ~ 1/sqrt(WL)), and Ch = 1 pF is set by kT/C.
Directions not tried (outside the listed knobs): a larger Ch; a buffer that is reset or held near the input
before hold; cutting the track lag (GBW well above 108 MHz at this load); an NMOS-input or rail-to-rail pair for
the ICMR edge; an input stage whose Vgs stays fixed while the loop settles (for example a constant-current source-follower front, so the Cgs on vhold carries no charge);
sampling instant/track fraction longer than 50 %.
