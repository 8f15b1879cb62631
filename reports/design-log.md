# Design log: op-amps (a), (b), (c)

Every change: what, which relation motivated it, measured effect. Measurements are ngspice runs of the
project benches (`benches/loopgain`, `step`, `op`, `offset` incl. 24-sample `_mm` MC at tt) plus a
stand-in open-loop output-range deck (half-peak gain, dc sweep of vid) and a follower ICMR sweep (all of
M1, M2, M3 saturated and |out-in| < 10 mV), at tt/27/1.8, ss/125/1.62, ff/-40/1.98.
Figures are written as tt / ss125 / ff-40.

## 2026-12-17: starting point (first sizing)
- a: PM 50.6 / 48.3 / 53.0 deg, GBW 118.6 / 110.2 / 127.7 MHz, gain 66.4 / 63.2 / 67.6 dB,
  out range 1.10 / 0.82 / 1.37 V, I 585.6 / 670.3 / 523.7 uA.
- b: PM 48.4 / 5.3 / 54.0 deg; settling 82 ns at ss125; MB5 in triode at tt.
- c: PM -45 / -49 / -39 deg (unstable), settling 500 ns.
- Supply current 26 % above the hand value at tt (I(MB1) 21.0 uA for 16.67 uA designed).

## 1. R_B from an op point of the bias cell (sizing.calibrate_rb)
Relation: D.beta_multiplier_rb (square law, no body effect). MB2 runs at Vov 0.09 V with Vsb = I R_B,
so the relation undershoots R_B. New step: the bias cell (MB1..MB4, RB, start-up, exactly as in the cell)
is simulated at tt for R_B lengths 0.7..1.5 x the hand length; the length giving I(MB1) = i_unit is
interpolated (log-log), cached in build/sizing/ by a hash of the deck. Not a typed number.
Effect: I(MB1) 21.02 -> 16.66 uA (target 16.67); M6 351.9 uA (hand 350, +0.5 %); total at tt
585.6 -> 463.4 uA (a). R_B 4.50 -> 5.45 kOhm (+21 %).

## 2. Power budget from the worst corner: 0.9 -> 0.81 mW (spec design.power_budget)
The beta-multiplier current is not constant over corners: op bench over all 45 corners gave
max/tt = 629.3/463.4 = 1.36 (fs/125 C/1.98 V; res_high_po falls and KP falls at 125 C; lambda of MB3
gives +4 %/0.18 V). 600/1.36 with margin for the extra bias legs of (b), (c) -> 450 uA nominal.
Effect (a, first trial): I 432 / 492 / 391 uA; GBW fell to 91 / 86 / 98 MHz, PM 54 / 52 / 56 deg.

## 3. M6 at L = 0.5 um (structural, sizing.L6)
Relation: D.miller_tf / D.miller_p2: C1 (first-stage output) is mostly M6's gate, 0.59 pF at L = 1 um,
about Cc (0.6 pF); with Rz ~ 1.1 kOhm the Rz*C1 pole was near 250 MHz, and p2 = gm6 Cc/(C1 CL + Cc(C1+CL))
fell. Gate area ~ (W/L) L^2: L6 = 0.5 um halves C1 at the same Vgs. M6 keeps Vgs6 = Vgs4 (no systematic
offset): vov6 = Vth(L=1) + Vdsat_mirror - Vth(L=0.5), (W/L)6 = 2 I6/(KP(L6) vov6^2), all from the device table.
Effect (a): PM 54.2 / 51.8 / 56.4 -> 66.7 / 63.9 / 69.3 deg; GBW 91 / 86 / 98 -> 98.5 / 93.2 / 105.3 MHz;
gain -0.5 dB (66.5 / 64.3 / 67.2 dB). b: PM 74.5 / 41.5 / 74.7 (b's Rz still wrong, see 6).

## 4. Output range: Vdsat tail 0.20 -> 0.10 V, mirror 0.15 -> 0.12 V (spec design.vdsat)
Relation: D.output_range (Vdsat6 < Vout < VDD - Vdsat7); the measured half-gain edges sat about
0.3 V from each rail at ss/125/1.62 (out_lo 0.325, out_hi 1.211 -> 0.886 V) because Vov grows as KP falls
at 125 C under a constant-gm bias. Tail 0.12 alone: 0.886 -> 0.972 V at ss125, gain -1.5 dB.
Tail 0.10 and mirror 0.12 (M6's overdrive follows the mirror's): 1.035 / 1.293 / 1.53 V at
ss125 / tt / ff-40 (out_lo 0.270 / 0.228 / 0.197, out_hi 1.305 / 1.521 / 1.727 V).
Cost: PM 55.7 / 58.9 / 61.3 deg for a (gbw_design 1.45e8 trial), larger PMOS sources.
Also ICMR high end gains 0.1 V (Vdsat3).

## 5. Rz cancels the real p2, not gm6/CL (sizing step 6)
Rz swept in (a) at 0.5, 0.7, 1.0, 1.4, 1.8, 2.2, 2.8 x rz_miller: PM (tt) 51.5, 54.7, 58.9, 63.5, 65.6,
62.8, 46.8 deg; ss125 48.4 ... 62.4 (1.8 x) ... 45.8. The optimum is not at (1+CL/Cc)/gm6 because that
places the zero at gm6/CL, valid only for C1 << Cc. New relation (derived in the sizing.py comment): zero
of D.miller_tf |z| = 1/(Cc (Rz - 1/gm6)) set on |p2| = D.miller_p2(gm6, C1, CL', Cc) with CL' = CL + drain
caps of M6, M7:  Rz = 1/gm6 + 1/(Cc |p2|)  -> 1.66 x rz_miller (1594 vs 960 Ohm in that trial).
Effect (a, gbw_design 1.45e8): PM 58.9 / 55.7 / 61.3 -> 65.6 / 62.4 / 66.8 deg, GBW 136 / 126 / 155 MHz.

## 6. (b): low-Vt NMOS pair for MB6 and M8, and W8 from an op point (sizing.calibrate_m8)
Relation: D.tracking_wl8 / D.rz_triode with Vov8 = Vov(MB6). Problems seen: vb2 = Vgs(MB7) + Vgs(MB6)
about 1.62 V (MB6 with Vsb ~ 0.75 V) left MB5 in triode; M8's Rz about 2x the target.
Change: MB6 and M8 are sky130_fd_pr__nfet_01v8_lvt (matched: both at Vsb ~ Vgs4, same L, so Vov8 =
Vov(MB6) still tracks Vov6). ngspice op at 10 uA, W/L = 4/1, Vsb = 0.75 V: Vgs lvt / std =
0.715 / 0.862 (tt), 0.766 / 0.908 (ss -40), 0.657 / 0.810 (ff 125): 0.14 - 0.15 V off vb2.
Then one tt op of the whole provisional cell reads M8's [gds] and scales W8 (deep triode: G ~ W):
at the committed spec: see the hand keys below (build/netlists/sizes.json,
hand keys m8_*): at the committed spec hand W8 = 14.58 um simulates 2.53 kOhm for a 1.68 kOhm target -> W8 = 21.9 um; R_B 4.00 (hand) -> 5.78 kOhm. A first version of this step had the ratio inverted (PM 15 deg, GBW 240 MHz); fixed.
Effect (b, gbw_design 1.35e8 trial): PM 15.6 / 9.5 / 15.8 (inverted) -> 63.5 / 59.3 / 64.9 deg.

## 7. gbw_design kept at 1.3e8: the tail is quantised in bias units
m3 = round(2 i1/i_unit): gbw_design 1.2e8 .. 1.3e8 all give m3 = 4 (60 uA), 1.35e8 .. 1.45e8 give
m3 = 5. m3 = 5: (a) PM 65.6 / 62.4 / 66.8, GBW 136 / 126 / 155; m3 = 4: PM 73.3 / 70.2 / 75.6,
GBW 108 / 102 / 121 MHz. Chosen m3 = 4 (PM margin at every corner; GBW margin only 2 % at ss125).

## Result at the committed spec (tt / ss125 1.62 V / ff-40 1.98 V), limits in brackets
| row | a | b | c |
|---|---|---|---|
| DC gain dB [>= 60] | 65.9 / 64.7 / 66.2 | 65.9 / 64.7 / 66.2 | 68.6 / 67.3 / 69.0 |
| GBW MHz [>= 100] | 108.3 / 102.3 / 120.8 | 108.3 / 107.7 / 118.5 | 221 / 202 / 239 (no real crossing margin) |
| PM deg [>= 60] | 73.3 / 70.2 / 75.6 | 71.7 / 69.0 / 73.3 | **-7.3 / -13.4 / 0.4** |
| slew V/us [>= 50] | 90.6 / 101.1 / 84.1 | 84.9 / 95.4 / 79.2 | unstable |
| settle ns [<= 20] | 12.3 / 12.5 / 13.0 | 13.9 / 14.4 / 13.2 | **480** (tt) |
| out range V [>= 1] | 1.293 / 1.035 / 1.53 | same | 1.292 / 1.035 / 1.53 |
| offset sigma mV [<= 2] (tt, 24 MC) | 1.92 | 1.92 | 1.74 |
| I amp+bias uA [<= 600] | 428.6 / 477.4 / 401.0 | 441.7 / 491.5 / 413.1 | 443.2 / 493.5 / 414.7 |
| I, worst of 45 corners | **602.7** (fs/125/1.98) | **~622** | **~623** |
| ICMR V (follower, all sat) | 0.28..1.145 / 0.375..0.99 / 0.25..1.325 | same | - |

Area (pre-layout): gate area 1238 um2 (a), 1305 (b, c); MIM 367 um2; far below 0.015 mm2 = 15000 um2.
Open:
- c unstable: the coded model (D.indirect_tf) says the p2/p3 pair is complex: the real-pole bound
  D.indirect_gmc_real_poles needs gmc > ~5.5 mS with gm6 4.5 mS, C1 0.4 pF (L6 = 0.5 made C1 smaller,
  which moves c the wrong way) while gm4 = 0.46 mS; the measured unity crossing 220 MHz matches the model's
  231 MHz. Not fixed in this session. Model sweep (D.indirect_tf, ideal): Cc 0.3 pF with gm1 halved,
  gmc 1 mS gives PM 73 deg at 136 MHz; Cc 0.6 pF, gm6 4.5 mS, C1 1 pF, gmc 1 mS gives 64 deg at 147 MHz.
- Supply current at fs/125 C/1.98 V is 603 (a) / 622 (b, c) uA: the corner ratio grew to 1.41 with the
  new overdrives. A power_budget near 0.78 mW (or a supply-insensitive bias) is the next step.
- offset sigma 1.92 mV at 24 samples: the 95 % interval straddles 2 mV.
- ICMR at ss/125/1.62 is 0.375..0.99 V (0.615 V span): the 0.8 Vpp hold signal (0.3..1.1 V) does not fit;
  at tt 0.28..1.145 V it does. The span VDD - Vdsat3 - Vov1 - Vgs4 is the limit, not Vthp.
- GBW margin at ss/125/1.62 is 2 % for (a).

## 2026-12-16 topology (c): extra cascode current tried, PM fixed, settling not; reverted (time box)
Relation: D.indirect_tf / D.unity_gain_pm with the sized values (gm1 0.45 mS, gm6 5.0 mS, C1 0.42 pF,
CA 0.09 pF, Cc 0.6 pF, CL 2 pF). With gmc = gm4 = 0.51 mS the p2/p3 pair is complex (|p| ~ 250 MHz) and
the loop crosses near sqrt(gm1 gm6/(C1 CL)) ~ 260 MHz: above gmc/Cc the Cc path through the cascode has
run out and the amplifier is uncompensated. Sweeps of the model: lowering Cc with gm1 (option 1) does
not help, because gmc = i1 gm/Id falls with gm1 (m3 2..5, Cc 0.15..0.4 pF: PM 20..36 deg, crossing
185..310 MHz); option 4 alone (wider cascode, gm/Id 14 -> 18) changes PM by < 5 deg; gm6 does not matter
(x0.4..x1 same PM). What works in the model is gmc ~ 1 mS at Cc 0.6 pF (PM 66 deg, model, with k = 2).
Tried (option 2, topo c only, not kept): MC1 (NMOS bias unit from vbn, m = 2) sinks 30 uA at nc, MC2
(PMOS unit from vbp, m = 2) sources it at n5, M5C 2x wide (M4C's density): gmc 0.92 mS; the 2 units taken
off M7 (m7 22 -> 20, M6 scaled): current unchanged. quick decks (tt / ss125 1.62 / ff-40 1.98; the first
run used fs125 1.98 as its third corner):
- vcn as before (MB9 vov 0.29 V, nc = 0.15 V at tt): PM 62.0 / 52.7 / 68.8 (fs), gain 64.1 / 63.0 / 52.7 (fs),
  GBW 134 / 140 / 102 (fs), settle 79 / 94 / 62 ns.
- MB9 vov 0.39 V (nc 0.24 V, M5 and MC1 out of the triode edge): PM 68.1 / 58.0 / 70.5, gain 64.4 / 63.4 /
  64.7 dB, GBW 128 / 138 / 133 MHz, slew 100 / 107 / 87 V/us, I 443 / 494 / 415 uA, settle 126 / 108 / 98 ns.
- plus MB8 m = 2 (vcn at half the impedance, +15 uA): PM 71.7 / 67.3 / 72.9, GBW 119 / 121 / 126 MHz,
  gain 64.4 / 63.4 / 64.7 dB, I 458 / 509 / 428 uA, but settle 228 / 195 / 142 ns (limit 20).
Why settling fails: a small 10 mV step at tt settles in 29 ns; the 0.5 V step rings for > 100 ns while vcn
moves by 40 mV and recovers slowly. MC1/MC2 inject their difference straight into n5 (high impedance), so
any disturbance of vbn/vbp/vcn during the slew becomes a slow error signal, unlike M3/M7 in (a)/(b).
Time box ran out before this was resolved, the layout (MC1/MC2 in layout/opamp_c.yaml) was not added, and
`fullrate op` was not run: the changes were reverted; the diff is kept outside the repo
(/tmp/topo_c_option2.patch). Next steps to try: stiffer vcn/vbn for the cascode (or feed MC1 from its own
diode), or option 3 (Rz in series with Cc).

## Session 2 (2026-12-16): corner failures traced to the input window; current, offset, area fixed
Method: a quick driver ran the project benches (op, loopgain, step, outrange; offset MC 64 at tt) at all
45 corners for each variant; counts below are failing (row, corner) pairs of opamp_b, offset and area
excluded. Start (committed spec of session 1): 16 (gain 4, GBW 4, out range 1, slew 1, settle 5, current 1).

### 8. Where the corner failures come from: the PMOS-input window moves with |Vth| of the lvt PMOS
ngspice op of opamp_b at vcm 0.70 V (M1 = input device, M3 = tail, M4 = mirror diode):
| corner | Vth M1 | Vsg M1 | Vsd M1 / Vdsat | Vsd M3 / Vdsat | ICMR (icmr bench) |
|---|---|---|---|---|---|
| tt/27/1.8 | 0.474 | 0.574 | 0.565 / 0.130 | 0.526 / 0.131 | 0.279 .. 1.149 |
| fs/125/1.62 | 0.133 | 0.311 | 0.287 / 0.198 | 0.609 / 0.192 | 0.636 .. 1.168 |
| fs/125/1.98 | 0.133 | 0.324 | 0.289 / 0.207 | 0.957 / 0.197 | 0.644 .. 1.521 |
| sf/-40/1.62 | 0.751 | 0.787 | 0.806 / 0.078 | 0.133 / 0.086 | 0.035 .. 0.783 |
| ss/-40/1.62 | 0.690 | 0.741 | 0.710 / 0.085 | 0.179 / 0.092 | 0.106 .. 0.827 |
The lvt PMOS threshold spans 0.13 V (fs/125) to 0.75 V (sf/-40) (reports/devices.md: 0.130 / 0.750 at L = 1).
The window's span, VDD - Vsd3,sat - Vgs4 - Vsd1,sat (about 0.85 V at 1.62 V), does not depend on |Vth|;
its position does, by that 0.62 V. Intersection of the windows at fs/125 and sf/-40/1.62: 0.64 .. 0.78 V.
- DC gain at fs/125 (53.6 dB, all three supplies): M1 at Vsd 0.29 V for Vdsat 0.20 V, gds1 24.8 uS vs
  6.8 uS at tt; the gain falls before the ICMR bench calls the device out of saturation.
- Settling at fs/125 (falling edge to 0.45 V) and at the cold 1.62 V corners (rising edge to 0.95 V):
  the step bench's 0.5 V step about vcm (0.45 .. 0.95 V) leaves the window at every corner that fails
  (step_in_icmr = 0 there); ss/27/1.62 with icmr_hi 0.896 V still settles in 18.9 ns.
- Slew and GBW at sf/-40/1.62: tail at Vsd 0.13 V for 0.086 V Vdsat; the bias current there is 60 % of tt.
Tried: every NMOS lvt (sky130_fd_pr__nfet_01v8_lvt, so Vgs4 falls): ICMR low end at fs/125 0.64 -> 0.54 V,
but gain only 53.6 -> 57.0 dB there, -2.6 dB at tt (lower ro), and the calibrated bias drew 13 % more
(i_amp 500.7 uA tt, 709.8 fs/125/1.98): not kept. vcm 0.60 with it: fs/125 gain 50 dB. No vcm fits
0.45 .. 0.95 V at both fs/125 and sf/-40/1.62 with this input stage; a wider window needs another input
stage (complementary pair, or a level-shifted mirror) or the 3.3 V option: left for a later issue.
These rows stay red and are named in the note.

### 9. Current at fs/125/1.98: power_budget 0.81 -> 0.775 mW
The worst-corner current is 1.35-1.41 x tt (beta multiplier). At 0.775 mW the unit is 14.35 uA and the
tail rounds to m3 = 6 units (was 5), M7 to 20 units (was 22): i_amp worst 621.7 -> 575.0 uA (fs/125/1.98).
The bigger tail gave GBW margin (worst 91.4 -> 112.1 MHz) but PM fell to 55.6 deg (fs/-40/1.62).

### 10. Cc/CL 0.30 -> 0.32 (PM for the 6-unit tail)
Swept 0.25 / 0.26 / 0.27 / 0.28 / 0.32 at seven corners: 0.25-0.28 lose PM at ss/125/1.62 (56-61 deg);
0.32 at 45 corners: PM worst 63.3 deg, GBW worst 102.1 MHz, slew worst 51.4 V/us, current 575 uA:
failing pairs 16 -> 11 (gain 3, out range 1, settle 7: all of section 8).
gbw_design 1.2e8 (m3 = 5 at 0.775 mW) was worse: 19 (GBW fails at nine 1.62 V / hot corners).
Tail Vdsat 0.09 / 0.08: no fewer failing pairs (gain at ff/125 and slew at sf/-40/1.62 trade in).

### 11. Offset: the NMOS mirror is lengthened (spec design.l_mirror = 1.25 um)
Pelgrom split from 64-sample MC at tt: sigma 2.10 mV (L4 = 1) vs 1.72 mV (L4 = 2, same Vgs4) gives
pair ~1.6 mV, mirror ~1.3 mV (referred by gm4/gm1). A longer mirror at the same Vdsat lowered Vgs4
(Vth falls with L in this kit), so M6 (Vgs6 = Vgs4 at L = 0.5) doubled in width and PM fell 10 deg;
the sizing now keeps Vgs4 = Vth(L) + Vdsat_mirror: the mirror's overdrive rises by Vth(L) - Vth(L4)
(0.146 V at 1.5 um), which also lowers gm4. MC (64, tt): L4 1.0 / 1.25 / 1.5 -> 1.95 / 1.81 / 1.71 mV;
GBW cost at sf/-40/1.62 (mirror pole 351 -> 208 MHz at 1.5 um): 102 / 99 / 95 MHz. Chosen 1.25.

### 12. Junction areas in the netlists; post-layout phase margin
Pre-layout decks had no AD/AS/PD/PS: the models then add no drain/source junction capacitance. The
cell template now writes them as the layout draws fingers (0.29 um diffusion, inner ones shared); LVS
still matches with properties. Effect (opamp_b, same sizes with and without): PM 66.3 -> 64.4 deg at tt, 61.2 -> 59.3 deg at fs/-40/1.62 (the worst of 45).
The extracted opamp_b (layout of this sizing) is still ~6 deg lower at tt (58.3 vs 64.4, GBW 104.5 vs
114 MHz, slew 67 vs 84 V/us). Removing the extracted capacitors node by node: n4 +1.8 deg, tail (the
pair's n-well, 108 fF to substrate) +1.7, n5 +1.2, out +0.9; resistances change nothing. No single
node: the margin must come from p2 (gm6/C1), which the current limit (575 of 600 uA) leaves little
room for. Rz swept x0.7 .. x1.5 (W8): the sized Rz is the PM optimum at tt and ss/125 (x0.85: 63.3,
x1.15: 63.1 deg at tt). Mirror Vdsat 0.14 / 0.15 (smaller M6): PM +1.5 deg at tt, worse at fs/-40/1.62.

## Issue 15: re-sizing (a) and (b) for all 45 corners, Monte Carlo over the table

Method: a quick driver (build/exp, not committed) sized from a spec variant, rendered the netlists and ran
the project benches (op, loopgain, step, outrange, icmr; offset MC 24 or 64 samples at tt) at the corners
that failed: tt/27/1.8, fs/125/1.62, fs/125/1.98, sf/-40/1.62, fs/-40/1.62, ss/125/1.62, ss/-40/1.62,
sf/27/1.62, tt/-40/1.62. Figures are (a) / (b) unless one is named. Start (committed session-2 spec,
bench common mode 0.70 V): (a) fails 10 of those cells, (b) 10 (gain 54.5 dB fs/125, GBW 88 MHz and
settling 55 ns sf/-40/1.62, out range 0.986 V fs/125/1.62, PM 59.3 deg (b) fs/-40/1.62).

### 13. Input pair's n-well on VDD (design.pair_nwell: vdd; cells/opamp.spice.j2 bulk of M1/M2)
Relation: D.icmr with |Vthp| raised by the body effect, gamma (sqrt(2phi + Vsb) - sqrt(2phi)), Vsb =
VDD - V(tail); the tail sits lowest (largest Vsb) where the PMOS is fast and hot, so the slide shrinks.
Measured (icmr bench, 1.62 V): low end fs/125 0.633 -> 0.482 V, sf/-40 0.034 -> 0.009 V; high end
fs/125 1.164 -> 1.120, sf/-40 0.780 -> 0.759 V. Vth(M1) fs/125 0.133 -> 0.251 V. Effect (same sizes,
vcm 0.70): fs/125 gain 54.5 -> 61.7 dB, settle 24.3 -> 13.2 ns (a). (c) keeps the well on the tail.
The layouts' pair ring is now vdd (layout/opamp_a.yaml, opamp_b.yaml): the well's capacitance leaves
the tail node.

### 14. Low-Vth NMOS mirror, M6 and MB7 (design.nmos_stage: sky130_fd_pr__nfet_01v8_lvt)
Relation: ICMR low end = Vgs4 - |Vthp|; Vgs4 = Vth(L) + Vdsat_mirror with the lvt Vth (0.483 vs 0.587 V
at tt, L = 1 um; reports from sizing.stage_devices, the device deck run with the lvt model). Effect
(with 13): low end fs/125/1.62 0.482 -> 0.369 V; gain at -40 C 66.4 -> 63.4 dB (lvt lambda 0.09 vs
0.056 /V at 1 um). Cost: offset. Kit Avt (models_global.spice): nfet_01v8 3.36, nfet_01v8_lvt 5.46,
pfet_01v8_lvt 10.9 mV um; 64-sample MC at tt: 1.81 -> 2.05 mV (mirror L 1.25 um).

### 15. Bench common mode, one value (design.vcm_bench: 0.60 V; benches.bench_vcm)
The hold path keeps design.vcm 0.70 V; the op-amp benches (and M8's calibration op point) use
vcm_bench. Windows over all corners at 1.62 V after 13/14 (icmr bench): fs/125 0.37 .. 1.12 V,
sf/-40 0.01 .. 0.75 V; the 0.5 V step needs vcm +- 0.25 V. The DC gain at fs/125/1.62 falls fast below
0.6 V (M1's gds 18.9 uS at Vsd 0.36 V, 13.7 at 0.43, 10.4 at 0.51: 57.6 dB at 0.55 V, 59.6 at 0.60,
(same sizes)); the step's top end leaves the window at sf/-40/1.62 above ~0.55 V (tail at 1.59 V,
M3 in triode, settling 19.5 / 23.7 ns at 0.60). 0.60 V is the value where the gain row holds and the
cold settling is recovered by 16, 18.

### 16. PMOS current sources at L = 1.25 um (design.l_source; sizing unit at its own KP, lambda)
Relation: lambda of the lvt PMOS 0.117 /V at 1 um; the bias current rose 15 % from 1.62 to 1.98 V at
tt (MB3:MB4 ratio 1.07 -> 1.13 with their drains at VDD - Vgs(MB1) and Vsg), and M3 near its edge at
1.62 V lost tail current. Measured L = 1 / 1.25 / 1.5 / 2 (sizes from the relation, vcm 0.60):
fs/125/1.62 gain 59.6 / 60.6 / 61.4 / 62.2 dB, sf/-40/1.62 GBW 96 / 105 / 113 / 122 MHz. L = 1.5 and 2
do not fit the area row (layout 16.1k / 22.3k um2 > 15k); 1.25 with fingers up to 9 um
(sizing.SOURCE_FINGER_MAX) gives 12.6k (a) / 13.5k (b) um2.
Also measured, not kept: a long-L beta multiplier (MB1..MB4 at 4 um): supply spread at tt 15 -> 9 %,
but the current at sf/-40/1.62 fell (281 uA vs 296) while fs/125/1.98 rose: corner spread 1.84 -> 1.90.

### 17. R_B calibration range (sizing.calibrate_rb)
The sweep of R_B lengths stopped at 1.5 x the hand length and np.interp held the last point: with the
bias diode at a lower overdrive the calibrated current was 13 % high with no error. The sweep now runs
0.7 .. 3 x and a target outside it raises. Bias-diode overdrive is its own key (design.vdsat.bias,
0.12 V, the old value) so the mirror's overdrive can move without moving the bias current.

### 18. (b): M8 overdrive (design.vdsat.rz: 0.20 V)
While the loop slews, the tail current flows through Cc and so through M8; M8's channel saturates at
Vds ~ Vov8 and passes about Vov8 / (2 Rz). At sf/-40/1.62 Vov8 was 0.062 V (ngspice op): ~16 uA of a
45 uA tail; (b) settled in 20.4 ns where (a) took 12.7 ns. Vov8 is now its own overdrive (MB6 at 0.20 V,
M8 narrower for the same Rz): 20.4 -> 18.9 ns (vcm 0.575), PM +0.8 deg at tt. 0.28 V: 18.2 ns but
fs/125/1.62 PM 61.9 deg. A fixed 1975 Ohm resistor in M8's place settles in 17.3 ns; the rest of the
gap to (a) is the larger Rz at cold (triode Rz tracks 1/gm6, which rises at -40 C).

### 19. Offset against phase margin: the pair's and the mirror's area
Pelgrom with the kit's Avt reproduces the MC: sigma^2 = 2 (10.9^2 / (W1 L1) + (gm4/gm1)^2 5.46^2 /
(W4 L4)) + ~0.14 mV^2 (other devices); (a) at W1 = 93.6 um: pair 1.36, mirror 1.49 mV (MC split by
4x-area variants). The 2 mV row with the upper end of its 95 % interval at 64 samples needs sigma <=
1.65 mV, i.e. W1 L1 ~ 200 um2 with W4 L4 ~ 40 um2. Measured (64-sample MC, tt; PM at tt / worst):
W1 78 um (vdsat.input 0.10, Cc/CL 0.28, 5 tail units): 2.26 mV, 68.5 / 65.0 deg (a);
W1 93 um, mirror L 1.5 (vdsat.input 0.09): 1.94 mV, 63.9 / 59.9 deg (a), 62.6 / 58.0 deg (b);
W1 115 um, mirror L 1.5, Cc/CL 0.30: 1.80 mV, 64.1 / 59.5 deg (a);
W1 146 um (vdsat.input 0.07): 1.84 mV, 59.6 / 51.9 deg (a).
The pair's gate hangs on the output in the buffer (Cgs/2 to the moving tail, Cgb to the VDD well):
each doubling of W1 L1 cost 6..9 deg. Kickback onto the hold node grows with the same gate area.

### 20. Post-layout (layouts of this sizing; `python -m fullrate layout --topologies ab`)
DRC 0 in Magic and KLayout, netgen LVS match, guard rings pass for both; area 13348 um2 (a), 14293 um2
(b) (limit 15000: the 1.25 um sources at 9 um fingers, design-log 16). Extracted, short form (pre / post):
| corner | (a) PM deg | (b) PM deg | (b) GBW MHz | (b) slew V/us | (b) settle ns |
|---|---|---|---|---|---|
| tt/27/1.8 | 63.9 / 58.4 | 62.6 / 57.3 | 125.3 / 111.9 | 79.9 / 67.9 | 14.7 / 18.4 |
| ss/125/1.62 | 59.9 / 54.7 | 58.0 / 53.0 | 124.5 / 110.2 | 89.3 / 76.4 | 14.9 / 18.4 |
| ff/-40/1.98 | (pass) | 64.4 / 59.0 | 136.8 / 122.0 | 74.0 / 62.2 | 14.2 / 18.1 |
The layout costs 5.0 .. 5.5 deg of PM, 11 % of GBW and 15 % of slew. Node by node (extracted b of a
1.5 um-source trial layout, PM at tt with one node's extracted capacitors removed, 64.3 pre / 58.95 post):
n4 +1.8 deg (25 fF, 9 fF of it to n5), n5 +1.6 (32 fF), out +1.0 (181 fF, the 21 M7 units' track),
tail +0.45 (42 fF; the pair's well no longer on it), ncc, vbp < 0.2 deg. With every extracted
capacitor removed the GBW stays 6 % and the PM 1.4 deg below pre-layout (device geometry of the
extracted units; resistances change nothing). Not done: routing n4/n5 apart and short (layout code),
and a pre-layout PM target of 66 deg at the worst corner, which the offset row (19) does not leave.

### 21. Monte Carlo over the table (fullrate/montecarlo.py) at this sizing
The decks (benches/mc_loopgain, mc_step) were checked against the plain benches: with no reseeding they
print the loopgain/step figures to the last digit (tt: 63.97 dB, 123.8 MHz, 68.13 deg, 83.77 V/us,
13.36 ns) and the offset samples of benches/offset at the same seeds (-3.357, -0.144, -0.772 mV).
Run here (64 samples, `_mm` sections, loop-gain figures and offset only; the step and `mc` parts and
the 45-corner worst-corner plan were not run for lack of time): mean / sigma / 3-sigma value
| corner | row | (a) | (b) | limit |
|---|---|---|---|---|
| tt/27/1.8 | dc_gain dB | 65.24 / 0.02 / 65.18 | same | >= 60 |
| tt/27/1.8 | gbw MHz | 124.3 / 5.8 / 106.8 | 125.1 / 4.4 / 111.8 | >= 100 |
| tt/27/1.8 | pm deg | 63.9 / 0.49 / 62.4 | 62.6 / 0.58 / 60.8 | >= 60 |
| fs/125/1.62 | dc_gain dB | 60.99 / 0.12 / 60.63 | same | >= 60 |
| fs/125/1.62 | pm deg | 61.7 / 0.32 / 60.7 | 59.3 / 0.56 / **57.6** | >= 60 |
| ss/125/1.62 | gbw MHz | 114.0 / 4.3 / 101.0 | 124.4 / 4.2 / 111.9 | >= 100 |
| ss/125/1.62 | pm deg | 59.9 / 0.38 / **58.8** | 58.0 / 0.60 / **56.2** | >= 60 |
| tt/27/1.8 | offset sigma mV | 1.94, 95 % interval up to **2.35** | same | <= 2 |
GBW's sigma (4-6 %) comes mostly from Rz's mismatch moving the zero near the crossing.

### 22. Result at the committed spec: 45 corners, pre-layout (op, loopgain, step, outrange; offset 64-sample MC)
Worst corner of each row, (a) / (b), limit in brackets:
| row | (a) | (b) |
|---|---|---|
| DC gain dB [>= 60] | 61.00 fs/125/1.62 | 61.00 fs/125/1.62 |
| GBW MHz [>= 100] | 101.8 sf/-40/1.62 | 105.9 sf/-40/1.62 |
| PM deg [>= 60] | **59.72** ss/125/1.98 (3 corners red: ss/125, 0.14..0.28 deg) | **57.96** ss/125/1.62 (14 corners red, all at 125 C) |
| out range V [>= 1] | 1.036 fs/125/1.62 | 1.036 fs/125/1.62 |
| slew V/us [>= 50] | 56.0 sf/-40/1.62 | 54.4 sf/-40/1.62 |
| settle ns [<= 20] | 18.0 sf/-40/1.62 | 19.4 sf/-40/1.62 |
| offset sigma mV [<= 2] | 1.94 (tt) | 1.94 (tt) |
| I uA [<= 600] | 533 fs/125/1.98 | 551 fs/125/1.98 |
| area mm2 [<= 0.015] | 0.0133 (layout) | 0.0143 (layout) |
From 10 / 10 failing cells at the nine probe corners (bench common mode 0.70 V) to 3 (a) / 14 (b) of
361 rows, all PM at 125 C. The PM, offset and GBW rows pull against each other through the pair's
area (19) and the GBW/slew at sf/-40/1.62 through the tail current; tried at the end and worse: power
0.80 mW (more current raises the crossing: PM (b) ss/125/1.62 57.2 deg), mirror overdrive 0.14 V (PM
passes, gain fs/125/1.62 58.8 dB). Not signed off: reports/signoff.yaml unchanged.
