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

## Session 3 (2026-12-16): differential bottom-plate sampler (next release, first part)

### 13. Cell, clock phases, benches (cells/sampler_diff.spice.j2, cells/sampler_clkgen.spice.j2, fullrate/sampler.py)
Per side: input switch vin -> a (th_bootstrap's loop with its sizes from trackhold.size_switches, pins
mapped clk -> ph1, clkb -> ph2; rival: th_tgate's Wn 75.5 / Wp 195.5 um), 1 pF MIM with its bottom plate
(metal3) on a and its top plate (capm, least parasitic) on the output node, bottom-plate switch
out -> vcm on ph1e, hold switch a -> vcm on ph2 (held out = vcm - g (vin - vcm), g = Ch/(Ch + Cpar)).
Bottom-plate switch sized to the input switch's Ron (its Vgs = VDD - vcm is fixed, so it adds only a
linear delay): Ron*W from an ngspice op point (tt) -> W 48.5 um, Ron 42.7 Ohm. Clock logic: one clock,
cross-coupled NOR pair with inverter chains (22 kit devices, no ideal element): ph1e falls 3 gates after
clk, ph1 5 gates, ph2 rises 8 gates; the phase order is measured in every FFT deck (right at 45/45
corners for both cells) and a planted exchange of the early and late taps fails it (tests/test_sampler.py).
Bench: the single-ended bench's clock edges (0.2 ns) and 64 coherent samples of v(outp) - v(outn) read
0.3 ns before each clock edge. With 0.1 ns clock edges the TG cell's logic overshot VDD by 0.17 V.
Speed: trnoise step NT = T/4.618 (4.33 ns) instead of 91.7 ps: 320 breakpoints a deck instead of
17 000 (deck 100 -> 25 s alone at tt); NA is still sized by trackhold.ktc_from_noise (sinc^4 integral),
NT <= T/2 keeps held samples independent. Static check (256 samples, tt, bootstrap/tgate): held std /
gain against sqrt(2) x .noise 0.975 / 0.996 (run of 08:20; trnoise is not repeatable), against
sqrt(2kT/C) 0.891 / 0.912; with the sources removed the check FAILS. Measured at tt without noise:
SNDR 96.9 dB (bootstrap), 70.3 dB (tgate): the bottom-plate instant removes the bootstrapped switch's
turn-off error; the TG's own Ron variation (Wp/Wn from the single-ended sizing) now limits it.

### 14. Results (45 corners pre-layout, kT/C on; limits from spec rows sd_*)
SNDR, 64-point FFT of the differential held voltage, 45 corners (limit >= 54, brief 54):
sampler_diff_bs 68.7 (ff/125/1.62) .. 74.3 dB, tt 72.4; sampler_diff_tg 46.5 (sf/-40/1.62), 49.0
(ss/-40/1.62), then 54.6 (fs/-40/1.62) .. 72.7 dB, tt 68.2: the TG misses at 2/45, both cold 1.62 V
with the slow NMOS, where its worst-case Ron (sized for the single-ended 0.8 Vpp swing) rises. Beside
the committed single-ended switch-only figures (reports/figures/th_*.md): th_bootstrap worst 63.7 dB
(fs/125/1.62), tt 69.0; th_tgate worst 25.4 dB, tt 27.3. Phase order right at 45/45 for both cells.
kT/C bound of the differential pair (2kT/C, 0.8 Vpp differential): 69.9 dB at 27 C, 68.6 dB at 125 C;
the bootstrapped cell sits at or up to 2.5 dB above it: .noise of the kit MOS gives 0.91 of kT/C (static
check) and a 64-point noise estimate spreads about +-0.8 dB. Over the 45 corners the FFT's noise (harmonic
bins left out) is 0.95 +- 0.08 of the .noise prediction and THD is -74 .. -82 dB: noise-limited.
CM step (0.1 V, 24 mismatch samples, short-form corners; limit >= 45 dB): bs 92.5 .. 95.2 dB,
tg 81.8 .. 85.8 dB; output CM follows the input CM with gain -0.98 (passive: no CM regulation). A planted
half-area hold capacitor on one side gives 34.4 dB (tests/test_sampler.py).
Device overstress (limit <= 1.98 V, gate-bulk of the boosted devices excluded): RED. bs 2.227 V worst
(fs/-40/1.98), 30/45 corners over (every 1.8 and 1.98 V corner), tt 2.032 V: Vds of the bootstrap
loop's clock inverter NMOS mi2n, i.e. node x overshoots VDD when g rises at the start of track (coupling
through the 40 um md1). The single-ended th_bootstrap has the same overshoot (1.949 V at tt,
reports/figures/th_bootstrap.md). Tried (6 samples, not kept, time box): mi2p 20 -> 40 um removes the x
overshoot at tt (worst 2.030 -> 1.976 V, then mpg/mnp2 g-p at VDD + 0.19 V at fs/-40), so the row would
stay red at the 1.98 V corners. With mnp1/mnp2 1 -> 4 um as well (p follows b faster) the worst moves to
the t node (mpt Vgd, mpg Vds 2.20 V at fs/-40/1.98, 2.22 V at tt/27/1.98): no gain. The loop needs a
slower g rise or a clamp on t/x; left for the next issue. tg 2.124 V worst, 15/45
(every 1.98 V corner): the clock logic's nodes (ckb2n, ck0n, NOR) ring above VDD by up to 0.14 V.

### 15. Layout, extraction, post-layout (layout/sampler_diff_{bs,tg}.yaml)
Flat cells from the existing generator (kit device generators, tap rings); every row lists the p half
left to right and the n half in reverse, so twins sit at equal distance from the centre line (order
mirrored, device geometry not flipped). Side-by-side MIM units needed more than the 0.7 um unit gap
(capm/via3 spacing: 12 Magic, 266 KLayout errors): placement key `unit_gap` (fullrate/layout.py, used
only where a group sets it) 4 um. The TG PMOS shared a ring with the logic PMOS and broke LU.3 (10
errors): own ring. Both cells: Magic DRC 0, KLayout DRC 0 (feol, beol, offgrid), netgen LVS match with
properties, guard rings pass, LEF pins 8/8. Area (bounding box): bs 26 921 um2, tg 11 303 um2.
Post-layout FFT (Magic R+C extraction, 680 C / 220 R for bs), same trnoise amplitude as the schematic:
bs tt 70.1 (pre 72.0), ss/125/1.62 69.6 (70.3), ff/-40/1.98 74.3 (74.0); tg 67.7 (67.7), 65.7 (67.8),
73.5 (71.3) dB. Differences are within the FFT's noise spread (trnoise is not repeatable). Post decks
take 5-13 min each: the post-layout run is `make sampler-post`, not the daily `make sampler`.
Cost of `make sampler` measured here (3 parallel decks, machine shared): 90 FFT decks 25-110 s each;
the CM Monte Carlo at all 45 corners took 180 s a deck and was cut to the short-form corners.
The sampler schematic, like th_bootstrap, carries no AD/AS/PD/PS (section 12): junction capacitance
appears only post-layout.

## Session 3 (2026-12-16): topology (c) made stable (issue 16)
Method: quick decks (project benches op, loopgain, step, icmr; offset MC at tt) on hand-edited netlists,
then the sizing coded (fullrate/sizing.py size_c, spec `design.c`), then all 45 corners with the 64-sample
MC (fullrate.check.measure), layout, DRC, LVS, extraction and post-layout at the short corners.
Figures as tt / ss125 1.62 / ff-40 1.98 unless named.

### 13. Why (c) hovered at 0 dB: the loop-gain shelf, not only the complex pair
Measured loop of the old sizing (gm1 0.46 mS, gmc = gm(M5C) 0.49 mS, Cc 0.64 pF): |T| flat within 1 dB of
0 dB from 100 to 200 MHz, then a notch. Relation (D.indirect_shelf_ratio, new): above the cascode-node
zero wc = gmc/(Cc+CA) the model's loop gain tends to wT/wc, and wc/wT = gmc Cc/(gm1 (Cc+CA)). Both gm
carry the same current i1, so the ratio is (gm/Id of the cascode)/(gm/Id of the input pair) x Cc/(Cc+CA):
with both near gm/Id 12 the shelf sits at 0 dB whatever the current. The old fix (extra cascode current
from vbn/vbp sources) raised the ratio but injected bias-node disturbances into n5.
Steps, each measured (quick decks, ad/as not yet matched to the new widths):
| change | PM deg | GM dB | GBW MHz | settle ns | offset sigma mV (24 MC) |
|---|---|---|---|---|---|
| old sizing | -8.7 / -9.4 / 2.6 | -1.0 | 214 | no settling | 1.58 |
| tail 9 units, cascode W 60 L 1 (gmc 1.0 mS) | 44.1 / 38.5 / 51.1 | 3.6 | 189 | 75 / 61 / 63 | - |
| + input pair W/4 (gm/Id 6.8, ratio 2.9), Cc 0.48 pF | 56.2 / 51.8 / 57.7 | 6.1 | 128 | 34 / 56 / 29 | 2.70 |
| + cascode L 0.35 um (CA down) | 58.7 / 55.3 / 59.8 | 7.5 | 122 | 27 / 37 / 23 | - |
| M6 L 0.5 -> 0.35 (C1 down, p2 up) | 65.4 / 62.6 | 9.5 | 115 | 16.9 / 23.5 | - |
| + vcn held by a MOS cap (ideal 100 pF first: GM +2.6 dB, settle 25.7 -> 18.6) | 66.2 / 64.1 / 66.7 | 11.8 | 113 | 12.4 / 18.1 / 11.6 | 3.33 |
Dead ends, measured: M6 L = 1 (C1 x4): PM 31.6; input pair L = 2 at the same W/L: PM 56 -> 38 (its larger
drain/gate capacitance at n5); symmetric extra cascode current from vbp (MX1/MX2 into n4/n5): PM 60 but
offset 3.8 mV and gain 61.9 dB (MX2's ro on n5); mirror at Vov 0.27 V: the ICMR low end rose (out 33 mV
off at the 0.45 V step level, ss125). Offset: pair (15.6 um2) 2.65 mV, mirror (gm4/gm1 = 2) 2.0 mV
(split from four MC runs); fixed by the mirror at L = 2 um (offset of a mirror referred to the input goes
as sqrt(I)/L at any overdrive) and a larger pair at a lower overdrive.

### 14. The coded sizing of (c) (spec design.c; fullrate/sizing.py size_c)
1. Input pair at Vsg - |Vth| = 0.15 V (width from an ngspice width sweep, fullrate.sizing.wsweep: the table's
   square-law KP overstated gm1 by ~20 % at this overdrive); gm1 read there.
2. Cc = gm1 / (2 pi gbw_design), gbw_design 160 MHz (measured GBW at tt 117 MHz: i1 in the circuit is
   38.6 uA, not 43.1, since M3 sits at Vsd 0.5 V; gm1 0.396 vs 0.445 mS).
3. Cascode M4C/M5C at L 0.35 um: gmc = D.indirect_gmc_for_shelf(gm1, Cc, CA, k = 1.5), CA = its Cgg + drain
   junctions (iterated); width from the sweep at gm/Id = gmc/i1 (17.0). k = 1.7 at 0.15 V overdrive asks
   gm/Id 26, beyond weak inversion at this L (22 max): 1.5 is the reachable choice; 0.18 V overdrive with
   k = 1.7 met it but cost 0.03 V of ICMR and 0.3 mV of offset (section 15).
4. Mirror M4/M5 at L 2 um and Vgs - Vth 0.18 V; 5. M6 at L 0.35 um with Vgs6 = Vgs4 (no systematic
   offset; L6 0.25: -2.4 dB gain at ff/125; 0.5: PM 65 -> 57); 6. vcn MOS capacitor MCV =
   D.indirect_vcn_cap(Cgs4C + Cgs5C, k 10) = 0.53 pF (14.8 x 6 um). D.indirect_bias_node: coupling of nc
   steps into vcn 0.09 (was ~1 above 95 MHz: 1/gm9 = 16.7 kOhm against ~0.1 pF), tau 9 ns.
Relations against simulation (tt, this sizing): measured gm1 0.396 mS, gmc 0.667 mS -> wc/wT 1.53 by
D.indirect_shelf_ratio with the measured gm (the sizing's k 1.5). The measured loop flattens at -9 .. -10 dB
(250 - 400 MHz), 6 dB below the relation's -3.7 dB: the node-A capacitance in the circuit is larger than
the hand CA (43 fF; M5's drain and the MIM bottom plate), and the measured loop shows no peak where the
three-node model (D.indirect_q_wn: Q 1.76 at 507 MHz) puts one: the model's PM, 43 deg, is 22 deg below the
measured 65 deg. The relations fix the direction and the ratio to size; the width sweep and the loop bench
set the numbers.

### 15. Intermediate result (sizing of section 14, superseded by 16 - 17): 45 corners, 64-sample MC, pre-layout
| row | c worst (corner) | c corners failing | b worst, failing |
|---|---|---|---|
| DC gain dB [>= 60] | 51.6 (fs/125/1.98) | 6: fs/125 x3 (51.6-51.9), ff/125 x3 (59.3-59.5) | 54.3, 3 (fs/125) |
| GBW MHz [>= 100] | 94.6 (sf/-40/1.62) | 1 | 98.3, 1 (same corner) |
| PM deg [>= 60] | 63.5 (ss/125/1.98) | 0; every corner crosses 0 dB once (n_cross = 1) | 59.3, 1 |
| out range V [>= 1] | 0.975 (fs/125/1.62) | 1 | 0.986, 1 (same corner) |
| slew V/us [>= 50] | 75.9 (sf/-40/1.62) | 0 | 50.7, 0 |
| settle ns [<= 20] | 127.2 (sf/-40/1.62) | 9, all rising edges with the 0.95 V step top at or above icmr_hi | 51.1, 7 |
| offset sigma mV [<= 2] | 1.979 (95 %: 1.685 .. 2.396) | 0 | 1.81 |
| I uA [<= 600] | 574.9 (fs/125/1.98) | 0 | 575.0 |
| area mm2 [<= 0.015] | 0.01483 (layout bounding box) | 0 | 0.0125 |
Settling failures are the input window of section 8 made narrower: the input pair's overdrive (0.15 V
against 0.10 V in a/b, the price of gmc/gm1) lowers icmr_hi by about 0.05 V; each of the nine failing corners (ff/-40/1.62, sf/125/1.62, sf/27/1.62,
sf/-40/1.62, sf/-40/1.8, ss/27/1.62, ss/-40/1.62, tt/27/1.62, tt/-40/1.62) has icmr_hi 0.749 .. 0.937 V,
below the step's 0.95 V top, and fails on the rising edge only (falling edges 12.6 - 13.9 ns). Where the step
stays inside the window c settles in 11 - 20 ns (tt 16.1). The gain rows at ff/125 miss by 0.5 - 0.7 dB
(M6 at 0.35 um; 0.5 um gives +0.8 dB but PM 57). fs/125 gain and out range are the window (section 8).
Offset passes with no margin to speak of (the 95 % interval straddles 2 mV).

What indirect compensation buys here (tt, datasheet comparison table; a/b from the committed full run):
GBW per mA 288 (c) vs 291 (a), 280 (b) MHz/mA; PM spread over 45 corners 4.5 deg (63.5 .. 67.9) vs 6.7 (a),
10.8 (b); Cc 0.44 pF vs 0.64 pF; slew worst 75.9 vs 51.7 / 50.7 V/us (smaller Cc); area 0.0148 vs 0.0116 /
0.0125 mm2 (cascodes, vcn capacitor, a longer mirror); settling where the window holds 11 - 20 ns, like a/b,
but the narrower input window fails two more corners.

### 16. Post-layout: the v15 sizing lost 10 deg; the mirror length traded for it
Extracted opamp_c of the section-15 sizing (layout 14828 um2, DRC 0/0, LVS match with properties) at tt:
PM 55.5 deg (pre 65.1), GBW 116.4 MHz, gain margin 15.1 dB, one 0 dB crossing. Removing the extracted
capacitors node by node (loop gain, tt): tail (the pair's n-well, 141 fF) +4.0 deg, n5 (38 fF) +2.2,
out +1.4, n4 +1.2, vcn +0.1, nc -0.3. The tail node costs (c) more than (b) (+1.7 deg in section 12): its
common-mode current reaches n5 through the mirror, and the L = 2 um mirror (chosen for offset) is slow.
Measured trade (pre-layout, tt): mirror L 2 -> 1.5 um: PM 65.1 -> 68.0, GBW 117 -> 132 MHz; with Cc up to
the same GBW (0.49 pF): PM 72.7, offset 1.98 -> 2.09 mV (64 MC). Offset split from these two runs: pair
1.83 mV, mirror 0.76 mV at L 2; so the pair went to L 1.25 um at the same overdrive (spec design.c.l_input):
PM 67.9 / 66.2, GBW 117.8 / 111.0, offset 1.79 mV, gain +2.7 dB (69.4 at tt). Coded as l_input 1.25,
l_mirror 1.5, gbw_design 1.4e8; the sizing gives PM 69.1 / 67.3 (ss125 1.62) / 66.7 (ff125 1.98), GBW 117.7 /
111.0 / 115.0 MHz, offset 1.753 mV, gain at ff/125/1.98 59.93 dB; layout 13537 um2, DRC 0/0, LVS match.
Extracted, this sizing at tt: PM 59.1 deg (pre 69.1), GBW 116.8 MHz, gain margin 9.2 dB, gain 68.9 dB,
slew 87.2 V/us, settle 23.3 ns (pre 16.4): still about 10 deg lost.
Two further trades measured (pre-layout tt / ss125 1.62, and with the extracted capacitances of tail,
n5, n4, out, nc added as capacitors: a proxy that read PM 61.9 where the extraction gave 59.1, and
settling 16.8 where it gave 23.3, so it is optimistic):
- mirror L 1.25 um, gbw_design 1.35e8: PM 72.9 / 71.1, settle 18.4 / 19.8, gain margin 9.1 dB, offset
  1.87 mV; proxy PM 65.5 / 63.3, settle 19.8 / 20.9: the shelf rises to -6.5 dB and the loop rings near
  400 MHz, so settling gets worse while PM gets better.
- plus input overdrive 0.18 V, k_shelf 1.7: PM 72.7 / 71.3, settle 15.8 / 17.1; proxy PM 65.0, settle
  16.8 / 17.4; but offset 2.12 mV (64 MC) and icmr_hi at tt/1.62 0.896 V (0.927 V before).
Kept: section 16's sizing (mirror 1.5 um): the only one of the three that meets offset and settles within
the limit pre-layout with margin; its post-layout PM misses by about 1 deg (section 17).

### 17. Result of the kept sizing (commit of section 16): 45 corners, 64-sample MC, and after extraction
Pre-layout, 45 corners (limits in brackets; b = committed full run of opamp_b, failing corners):
| row | c worst (corner) | c failing corners | b |
|---|---|---|---|
| DC gain dB [>= 60] | 50.8 (fs/125/1.98) | 4: fs/125 x3 (50.8 - 51.2), ff/125/1.98 59.93 | 3 |
| GBW MHz [>= 100] | 95.1 (sf/-40/1.62) | 3: + fs/125/1.62 96.9, fs/125/1.8 99.4 | 1 |
| PM deg [>= 60] | 66.5 (tt/125/1.98), max 73.9 | 0; n_cross = 1 at all 45; gain margin >= 10.1 dB | 1 |
| out range V [>= 1] | 0.955 (fs/125/1.62) | 2: + ff/125/1.62 0.991 | 1 |
| slew V/us [>= 50] | 74.4 (sf/-40/1.62) | 0 | 0 |
| settle ns [<= 20] | 87.4 (sf/-40/1.62) | 5: sf/27/1.62 24.7, sf/-40/1.62 87.4, ss/27/1.62 20.8, ss/-40/1.62 57.9, tt/-40/1.62 23.0 | 7 |
| offset sigma mV [<= 2] | 1.753 (95 %: 1.493 .. 2.123), tt | 0 | 0 |
| I uA [<= 600] | 574.9 (fs/125/1.98) | 0 | 0 |
| area mm2 [<= 0.015] | 0.0135 (layout, 13537 um2) | 0 | 0 |
All five settling failures are rising edges with icmr_hi 0.745 .. 0.86 V below the step top 0.95 V
(step_in_icmr = 0); the fs/125 gain, GBW and out-range rows sit at the window's low end (icmr_lo 0.652 V at
fs/125/1.62, above the 0.45 V step bottom), as for (a)/(b) in section 8.
Layout: DRC 0 (Magic) / 0 (KLayout, feol beol offgrid), netgen LVS "match uniquely" with properties,
guard rings present on every group, extraction done.
Post-layout (extracted R and C), short corners tt / ss125 1.62 / ff-40 1.98, pre-layout in brackets:
PM 59.1 (69.1) / 57.0 (67.3) / 60.1 (70.1) deg, FAIL at tt and ss125; GBW 116.8 / 109.9 / 125.6 MHz; gain
68.9 / 66.5 / 69.7 dB; gain margin 9.2 / 8.6 / 9.8 dB, one 0 dB crossing each; slew 87.2 / 94.3 / 82.5 V/us;
settle 23.3 (16.4) / 24.8 (17.2) / 22.2 (15.7) ns, FAIL at all three; out range 1.27 / 1.02 / 1.51 V;
offset sigma (24 MC) 2.22 mV (pre, same 24 samples: 1.58), FAIL; current 407 / 453 / 380 uA.
(b) for scale: post PM 58.3 / 54.6 / 60.1 deg, settle 19.6 / 20.0 / 19.2 ns, offset 1.94 mV.
Red and why: post-layout PM and settling lose ~10 deg and ~7 ns to the extracted capacitances (section 16:
tail n-well 4 deg, n5 2, out 1.4, n4 1.2); pre-layout settling at the cold 1.62 V corners, gain/GBW/out
range at fs/125 and gain at ff/125/1.98 (0.07 dB) are the input window. opamp_c is not added to
reports/signoff.yaml.

What indirect compensation buys here (pre-layout, datasheet table; a, b from the committed full run):
GBW per mA at tt 289 MHz/mA (a 291, b 280); PM 66.5 .. 73.9 deg over 45 corners, spread 7.4 (a 6.7, b 10.8),
and no corner below 60 (a 62.4, b 59.3); Cc 0.51 pF (a, b 0.64 pF); slew worst 74.4 V/us (a 51.7, b 50.7);
settling worst 87 ns (a 55, b 51), 5 failing corners (b 7); area 0.0135 mm2 (a 0.0116, b 0.0125): cascodes,
a longer input pair, the vcn capacitor. Price: the input pair must run at a lower gm/Id than the cascode
(gmc >= 1.5 gm1 for the shelf), which narrows the input window, and the extra nodes (nc, vcn, the slow
mirror) cost it as much phase after extraction as (b) loses.

## Session 4 (2026-12-16): topology (c) over the input window (issue 16, continued)
Method: a driver (build/exp, not committed) sized (c) from a spec variant (fullrate.sizing.size_c), rendered
the netlist and ran the project benches (op, loopgain, step, outrange, icmr; offset MC at tt) at the probe
corners tt/27/1.8, fs/125/1.62, fs/125/1.98, sf/-40/1.62, ss/125/1.62, ff/-40/1.98 (ss/-40/1.62, tt/-40/1.62,
ff/125/1.98 where named). Then the kept spec through fullrate.check.run (c only, 45 corners, all benches,
64-sample offset MC), fullrate.montecarlo (64 samples at the table's worst corners), layout, DRC, LVS,
extraction and the post-layout short form (fullrate.postlayout.post_check). Limits unchanged.

### 18. Where the failing corners come from (measured at the section-17 sizing)
fs/125 (fast hot lvt PMOS, |Vth1| 0.13 V with its well on the tail) and sf/-40 (|Vth1| 0.75 V) are the two ends
of the input window, as for (a)/(b) in Issue-15 section 13. Relation (new, D.pair_vsd): M1's source-drain
voltage at the benches' common mode is Vsd1 = vcm + Vsg1 - Vgs4 (the wide-swing cascoded mirror holds n4 at
Vgs4 like a plain diode); where Vsg1 is smallest (fs/125) the pair's ro and the first-stage gain collapse
first: gain 50.8 - 51.2 dB at fs/125 against 69 at tt. The window's top VDD - Vsd3 - Vsg1 is lowest at
sf/-40/1.62 (icmr_hi 0.745 V): with vcm 0.70 the step's top (0.95 V) drove the tail to 1.599 V of 1.62 V (M3
at Vsd 21 mV, deep triode) and the rising edge took 87 ns. The step waveform at sf/-40/1.62 (vcm 0.60,
later sizing): out overshoots by 0.2 V at 30 ns, then creeps while vcn/vbp recover. The sizing's hand value
of the relation at tt (vcm 0.57, bulk at source): Vsg1 0.589, Vgs4 0.606, Vsd1 0.554 V.

### 19. Steps, each measured at the probe corners (figures as fs/125/1.62 gain, fs/125/1.98 gain, sf/-40/1.62 GBW, min PM over the probe corners, fs/125/1.62 out range, sf/-40/1.62 settle; limits 60 dB, 100 MHz, 60 deg, 1.0 V, 20 ns)
| step (spec design.c key) | gain dB | gain dB | GBW MHz | PM deg | out V | settle ns |
|---|---|---|---|---|---|---|
| section-17 sizing, vcm 0.70 | 51.2 | 50.8 | 95.1 | 67.3 | 0.955 | 87.4 |
| A pair_nwell: vdd | 60.2 | 63.1 | 95.7 | 66.0 | 0.968 | 84.0 |
| B + nmos_stage: nfet_01v8_lvt (M4/M5, M6) | 63.3 | 65.1 | 96.7 | 67.2 | 0.977 | 87.6 |
| C + l_source 1.25 (M3, M7, MB3/4/8) | 64.3 | 66.0 | 107.1 | 66.7 | 0.993 | 101.3 |
| C at vcm_bench 0.60 | 59.4 | 62.3 | 124.7 | 67.2 | 0.983 | 29.2 |
| C at vcm_bench 0.55 | 56.0 | 59.5 | 128.9 | 67.3 | 0.975 | 21.5 |
| C, vcm 0.55, vdsat_input 0.12 (G2) | 55.7 | - | 127.9 | 64.4 | 0.972 | 24.7 |
| C, vcm 0.55, vdsat_mirror 0.12 (G1) | 63.2 | - | 118.4 | 59.5 | 1.067 | 23.9 |
| both (G) | 63.2 | 65.7 | 118.1 | 56.8 | 1.066 | 21.0 |
| vdsat_mirror 0.15, l6 0.25 (J) | 59.4 | - | 121.7 | 64.8 | 1.048 | 21.5 |
| J + gbw_design 1.25e8 (N) | 59.4 | - | 109.0 | 69.6 | 1.048 | 24.4 |
| vdsat_mirror 0.14, l6 0.30, gbw 1.25e8 (O) | 61.0 | - | 108.7 | 67.7 | 1.044 | 25.4 |
| O at vcm 0.50 | 57.6 | - | 110.9 | - | 1.036 | 23.6 |
| O without l_source (Q) | 60.8 | - | 100.1 | 67.9 | 1.033 | 26.8 |
| Q + gbw_design 1.35e8 (R, then vcm 0.57; 45 corners: PM 64.1 worst, settle 4 red) | 60.8 | - | 107.9 | 64.4 | 1.033 | 23.7 |
| R, vcm 0.57, k_shelf 1.5 -> 1.4 (kept) | 61.3 | 63.9 | 107.4 | 66.1 | - | 23.9 |
What each did and why:
- pair_nwell vdd (Vsb = VDD - V(tail) raises |Vth1| most at fs/125, so Vsd1 rises there; D.pair_vsd): fs/125
  gain +9 / +12 dB, low end of the window fs/125/1.62 0.652 -> 0.516 V. The tail node loses the well's
  capacitance (post-layout, section 16: the tail well was the largest single cost, 4 deg).
- lvt mirror and M6 (Vgs4 0.741 -> 0.646 V at tt, the sizing's sweep; D.pair_vsd: Vsd1 +0.1 V): fs/125 gain
  +3 dB, window low end 0.516 -> 0.426 V. M6 keeps Vgs6 = Vgs4 (no systematic offset) in the same model.
- vcm_bench: Vsd1 moves one for one with vcm (D.pair_vsd): fs/125/1.62 gain ~3.4 dB per 50 mV; the cold
  1.62 V rising edge wants it low. 0.57 V: the gain row keeps 1.3 dB (its MC 3-sigma 0.8 dB).
- vdsat_input 0.15 -> 0.12 (wider pair, gmc at k_shelf 1.5 follows gm1): window top +0.03 V, offset 1.73 ->
  1.49 mV (32 MC; pair area up), PM -3 deg. vdsat_mirror 0.18 -> 0.14 (Vgs4 -0.04 V): gain +2.5 dB, out
  range +0.06 V (M6 overdrive down), PM -5 deg (0.12: -8 deg; M4/M5 and M6 wider, the mirror pole and C1).
- l6 0.35 -> 0.30 (C1 down, D.indirect_q_wn) recovers part of that PM; 0.25 cost 1.6 dB at fs/125 and 0.5 made
  PM 60 at ss/125 (D: 0.35 -> 0.5 = -6 deg).
- gbw_design 1.4e8 -> 1.35e8 (Cc 0.59 pF, D.cc_from_gbw): PM for the extraction (post-layout loses ~6 deg).
- k_shelf 1.5 -> 1.4 (D.indirect_gmc_for_shelf: gmc 8 % lower, cascode 30.3 -> 24 um, CA down): PM +1.8 ..
  +2.1 deg at every probe corner, GBW unchanged, gain margin 8.0 -> 7.4 dB at 125 C, settling unchanged
  (tt 16.0 ns). 1.3: PM +3 deg but tt settling 16.0 -> 18.5 ns (the shelf nearer 0 dB, section 13); 1.6: the
  cascode's gm/Id target (21.4) lies beyond the width sweep at L 0.35 um.
- Measured at the section-21 full run with k_shelf 1.5 (before this step): 45 corners PM 64.1 worst, settle
  4/45 red (24.5 ns ss/-40/1.62); MC 3-sigma PM 62.7; post-layout PM 63.0 / 59.1 / 65.4 deg (tt / ss125 /
  ff-40), settle 24.7 / 26.4 / 23.5 ns, offset (24 MC) 2.04 mV.
- l_source 1.25 (as (a)/(b), Issue-15 section 16): GBW at sf/-40/1.62 +8 MHz, but the layout grew to 18.6 -
  20.0k um2 (> 15k) at 42.5 um source units: not kept (design.c has no l_source in the committed spec; the
  key stays for a later layout with narrower units).
Dead ends, measured: l_input 1.5 (PM 54.8 at fs/125, -10 deg: the pair's gate on the output); vdsat_input
0.10 (the cascode's gm/Id target beyond the sweep at k_shelf 1.5); design.c.vov_vcn (MB9's overdrive, new
key, default the old formula 0.41 V): 0.30 V: sf/-40/1.62 settle 24.3, ss/-40/1.62 22.0 ns (24.5 before),
PM -0.7 deg; 0.22 V: PM -4 deg, settling worse (M5 near its edge); mirror l 2.0 um: offset 1.52 mV (64
MC, 95 % upper 1.84: passes) but PM 60.5 at fs/125/1.98 and GBW 93 MHz at sf/-40/1.62 (the mirror pole).

### 20. Cold settling: the cascode that carries Cc drops out during the rising slew
Step waveform, tt/27/1.8 (section-21 sizing at k_shelf 1.5) and sf/-40/1.62 (variant P), rising edge: while the output slews up, n5 falls to
turn M6 off (0.33 V at tt) and Cc pushes nc up (0.29 -> 0.31 V at tt, 0.21 -> 0.31 V at sf/-40): M5C's Vds
falls from 0.31 V to 15 mV (tt) and 66 mV (sf/-40), so the compensation path through the cascode opens for
the slewing part of the edge, and the loop closes again with the output 0.07 - 0.10 V past its final value
(overshoot 102 mV at tt, 69 - 86 mV at sf/-40) and rings at ~250 MHz (the p2/p3 pair, D.indirect_q_wn:
fn ~ 500 MHz). At tt it is damped in 15.9 ns; at -40 C with 1.62 V (slew 70 V/us, tail current 297 uA of 415 at
tt) in 21 - 25 ns. The window is not the whole cause: vcm 0.50 (step top 0.75 V, inside the cold window)
still took 23.6 ns. MB9's overdrive (vcn, so nc) moves it by < 2.5 ns (section 19). Not fixed here:
keeping M5C saturated during the slew needs a clamp or a split of the Cc current (circuit change), or more
output current at -40 C (the budget's 600 uA is met with 19 uA to spare at fs/125/1.98).

### 21. Result of the kept sizing: 45 corners, 64-sample MC, layout, after extraction
Spec design.c: vdsat_input 0.12, l_input 1.25, vdsat_mirror 0.14, l_mirror 1.5, l_cascode 0.35, k_shelf 1.4,
l6 0.30, gbw_design 1.35e8, k_vcn 10, l_vcn 6, pair_nwell vdd, nmos_stage nfet_01v8_lvt, vcm_bench 0.57.
Sizes: M1/M2 104.9/1.25 (24 fingers), M4/M5 lvt 20.3/1.5, M6 lvt 77.1/0.30, Cc 0.59 pF (17 x 17 um MIM),
MCV in 2 fingers of L 6 um (sizing.MCV_FINGER_MAX), PMOS sources as before (L 1 um, 6 tail + 20 output units).
Pre-layout, 45 corners, every bench (fullrate.check.run, c only; limits in brackets; previous = section 17):
| row | worst (corner) | failing corners | previous |
|---|---|---|---|
| DC gain dB [>= 60] | 61.3 (fs/125/1.62) | 0 | 50.8, 4 |
| GBW MHz [>= 100] | 107.4 (sf/-40/1.62) | 0 | 95.1, 3 |
| PM deg [>= 60] | 66.1 (fs/125/1.62), max 75.3; one 0 dB crossing at all 45, gain margin >= 7.4 dB | 0 | 66.5, 0 |
| out range V [>= 1] | 1.034 (fs/125/1.62) | 0 | 0.955, 2 |
| slew V/us [>= 50] | 70.9 (sf/-40/1.62) | 0 | 74.4, 0 |
| settle ns [<= 20] | 23.9 (sf/-40/1.62) | 4: sf/-40/1.62 23.9, ss/-40/1.62 22.7, sf/-40/1.8 21.1, ss/-40/1.8 20.7 | 87.4, 5 |
| offset sigma mV [<= 2] | 1.727 (64 MC, 95 %: 1.471 .. 2.092) | 0 (table row) | 1.753 |
| I uA [<= 600] | 580.7 (fs/125/1.98) | 0 | 574.9 |
| area mm2 [<= 0.015] | 0.0137 (layout, 13665 um2) | 0 | 0.0135 |
Monte Carlo over the table (fullrate.montecarlo, 64 samples, `_mm`; mean - 3 sigma or mean + 3 sigma against the
limit): dc_gain 60.78 dB at fs/125/1.62 (pass; was 49.9), PM 64.95 deg at fs/125/1.62 (pass), slew 57.8 V/us
(pass), tt settle 19.2 ns (pass), GBW 91.2 MHz at sf/-40/1.62 (FAIL: mean 107.5, sigma 5.4 MHz, 5 % at
-40 C/1.62 V against 3.4 % at tt), settle 28.6 ns at sf/-40/1.62 (FAIL), offset sigma 95 % upper bound 2.09 ..
2.17 mV at the three MC corners (FAIL; sigma 1.73 - 1.79, needs <= ~1.65 at 64 samples).
Layout (layout/opamp_c.yaml repacked: mirror+M6 | nbias | passives on one shelf, pair + MS1, one pmos group
8 units a row; pair ring on vdd): 13665 um2, Magic DRC 0, KLayout DRC 0 (feol, beol, offgrid), netgen LVS
match, guard rings pass. Two packings on the way: 18618 um2 (the old shelves with these sizes) and, with
nbias left of the mirror, two metal4 tracks 0.2 um apart (met4.2, 10 Magic / 5 KLayout errors): the router
put two m4 trunks on neighbouring tracks there; swapping the two groups cleared it (not a waiver).
Post-layout (extracted R and C), tt / ss125 1.62 / ff-40 1.98, pre-layout in brackets:
PM 64.8 (70.6) / 61.1 (67.2) / 67.1 (73.1) deg: PASS (the loss is 5.8 - 6.1 deg, was 10); GBW 121.6 / 113.0 /
136.7 MHz; gain 69.2 / 67.9 / 69.6 dB; slew 83.0 / 89.3 / 78.4 V/us; out range 1.33 / 1.08 V and, at ff-40 1.98,
the extracted outrange deck timed out (1200 s; the machine was shared; the same deck gave 1.56 V on the
k_shelf 1.5 extraction an hour earlier): a failed deck, counted FAIL; settle 23.7 (16.0) / 25.5 (17.0) /
22.4 (15.4) ns: FAIL at all three; offset sigma (24 MC) 1.98 mV (pre, same 24 seeds: 1.60): pass by 0.02 on
24 samples; current 414 / 461 / 387 uA; area 0.0137 mm2.
The post-layout offset is a 24-sample estimate of other random draws (the extracted netlist has one instance
per finger, each with its own `_mm` draw; the kit's Pelgrom term 1/sqrt(l w mult) per instance gives the
same sigma for 24 fingers as for one 24-finger device): at 24 samples its 95 % interval spans about 0.78 ..
1.40 x the estimate, so 1.98 (2.04 at k_shelf 1.5) and the 64-sample pre-layout 1.73 are consistent.
Red and why (all measured above): settling at -40 C with 1.62 and 1.8 V and its MC tail (section 20: the
cascode that carries Cc leaves saturation during the rising slew); post-layout settling at the three short
corners (+7 - 9 ns over pre-layout: the same slewing overshoot with the extracted n5/nc capacitances);
GBW's MC tail at -40 C/1.62 V (the beta multiplier gives 297 uA there, the lowest of the 45; l_source 1.25
adds 8 MHz but not inside the area row); offset's 64-sample upper bound (pair and low-Vth mirror; mirror
L 2 passes offset but costs 4 deg PM and 14 % GBW). opamp_c is not added to reports/signoff.yaml.

What indirect compensation buys here (pre-layout, datasheet comparison table; a, b from the committed full
run of Issue 15): GBW per mA at tt 304 MHz/mA (a 309, b 302); PM 66.1 .. 75.3 deg over 45 corners, spread
9.2 deg (a 59.7 .. 66.9, 7.2; b 58.0 .. 66.8, 8.8), and no corner below 66 where (a) has 3 and (b) 14 below 60;
Cc 0.59 pF (a, b 0.56 pF, Cc/CL 0.28: the indirect scheme no longer saves Cc at this gm1); slew worst 70.9 V/us (a 56.0, b 54.4); settling worst 23.9 ns with
4 failing corners (a 18.0, b 19.4, none failing); area 0.0137 mm2 (a 0.0133, b 0.0143); post-layout PM loss
5.8 - 6.1 deg (a 5.0 - 5.5, b 5.3 - 5.6). So the indirect scheme
buys phase margin over the corners (the worst corner's PM is 6 - 8 deg above (a)/(b) at the same GBW per mA)
and slew (70.9 against 54 - 56 V/us worst, mostly because (c) keeps 6 tail units where (a)/(b) went to 5 at Cc/CL 0.28); it pays in large-signal settling at the cold low-supply corners,
because the cascode that carries the compensation current leaves saturation while the output slews.

## Session 5 (2026-12-16): topology (c), the slewing cascode, the bias current's spread, layout (issue 16, continued)
Method: the driver of session 4 (build/exp, not committed: spec variant -> fullrate.sizing.size_c -> netlist ->
project benches op, loopgain, step, outrange, offset, with the 64-sample offset MC at tt) at the probe corners
tt/27/1.8, sf/-40/1.62, ss/-40/1.62, sf/-40/1.8, fs/125/1.62, fs/125/1.98, ss/125/1.62, ff/-40/1.98; step
decks of the same netlists with extra lines for the ideal-source experiments (never in the cell); then the kept
spec through fullrate.check.run (c only, 45 corners, every bench, 64-sample offset MC),
fullrate.montecarlo.run on that table (64 samples) and `python -m fullrate layout --topologies c` (layout, DRC,
LVS, guard rings, extraction, post-layout short form), all with FULLRATE_JOBS=3. Start: the section-21 spec
(figures there). (a), (b): netlists unchanged but for the header (python -m fullrate design, diff).

### 22. The slew keeper: a sink at nc and a source into n5 (design.c.k_slew; D.indirect_slew_sink)
Measured first (section-21 sizing, sf/-40/1.62, rising edge; internal node currents from the step deck): the
cascode does not only drop to triode (section 20), it cuts off. At 29-30 ns M5C carries 0.17-0.21 uA with
Vds 0.27 V, while Cc carries Cc dV/dt = 0.59 pF x ~65 V/us = 38 uA into nc and M5 sinks only 11 uA (the tail
in triode at the step's top); nc rises 0.18 -> 0.335 V, n5 is then charged by M2 alone, M6 is driven to 334 uA
(quiescent 200) and the output overshoots by 107 mV and rings.
Relation (new, D.indirect_slew_sink): with M6 off the output rises at SR = I_out/(CL + Cc), Cc pushes
Icc = Cc I_out/(CL + Cc) into nc, and KCL at nc gives I(M5C) = I_sink - Icc: the cascode stays on while the
sink at nc exceeds Icc. At the end of the slew M5 sinks i1, so the extra sink needed is
Ix = Cc I_out/(CL + Cc) - i1, fed into n5 as well (else M5C's DC current would not balance M2's). Section-21
hand values (tt): Icc 65.3 uA, i1 43.1 uA -> Ix 22.2 uA. The ratio Icc/i1 = (gm/Id of the pair) SR/wT does not
change with the current or with a ratioed first stage (Cc follows gm1), so a keeper, a lower pair gm/Id, a
lower external slew or a higher wT are the only levers.
Against simulation:
- Ideal keeper (current sources at nc and into n5, experiment only), rising settle at sf/-40/1.62 / tt for
  Ix 0, 5, 10, 15, 20, 30 uA: 23.9 / 16.0, 18.0 / 15.4, 16.5 / 13.0, 13.6 / 12.7, 12.9 / 12.5, 14.2 / 12.3 ns:
  the knee lies at 13-15 uA, below the relation's 22 uA because the measured 10-90 % slew is 16 % below
  I_out/(CL+Cc) (M7's current falls as the output rises), see the test below.
- tests/test_opamp_c_keeper.py (kept sizing, sf/-40/1.62, rising 0.5 V step): Cc x (10-90 % slope) over M5's
  quiescent current 1.44 against the relation's Icc/i1 1.72 (within the test's 35 %); M5C's least current
  during the slew 4.0 uA with the keeper, 0.076 uA without it (the planted fault: the same cell with MKN/MKP
  removed fails the check).
Realisation: MKN (NMOS, gate vbn) sinks Ix at nc, MKP (PMOS, gate vbp) feeds Ix into n5; M5C is sized at its own
current i1 + Ix (gm/Id target gmc/(i1 + Ix)) and M4C at the same current density, so that n4s = nc and M4, M5
see the same Vds. First version, not kept: MKN and MKP at L = 3 um with widths from the width sweep (matched
Vgs/Vsg at tt): at sf/-40/1.62 MKP gave 6.4 uA against MKN's 8.5 uA (a copy across lengths moved 25 % between
corners), an offset shift of 10 mV. Kept: exact-ratio copies at the references' own lengths, MKN = (Ix/i_unit)
x MB1 (L 1 um), MKP = (Ix/i_unit) x MB4 (L = design.c.l_bias_mirror, section 23). k_slew (Ix over the relation's
value), with section 23's bias mirror (at 0.775 mW, gbw_design 1.35e8): 0.4: settle sf/-40/1.62 20.1 -> 14.9 ns, systematic offset -0.85 mV; 0.6:
14.7 ns, -2.0 mV (MB3/MB4's Vsd differ by 3 % and MKN sits at nc's low Vds: the two copies differ by a few %
of Ix). Kept k_slew 0.4 (Ix 11.7 uA at tt by the hand values, 0.86 bias units). Offset split
(4x-area variants, 64-sample MC at tt): MKN/MKP add no measurable variance.
Not kept, measured: a split Cc (a part of it to n5 directly, the Miller path keeps the loop closed when M5C is
off): 80 fF added to the 0.59 pF: sf/-40 settle 18.1 ns but PM -4 deg at 125 C and GBW -12 % (94.3 MHz at
sf/-40/1.62); 80 fF taken from Cc: PM 56.4 deg at 125 C. Bench common mode 0.50 V (step inside the cold
window): 22.3 ns, so the window is not the cause. MB9's overdrive (section 19): < 2.5 ns.

### 23. The bias current: long beta-multiplier mirror, (c)'s own power budget, gbw_design
design.c.l_bias_mirror 2.5 um (as design.ab, issue-15 section 23; sizing.size_c with the width sweep for the
unit's Vsg, R_B recalibrated; MKP copies MB4 at this length). Measured alone (0.775 mW): GBW at sf/-40/1.62
107.4 -> 134.7 MHz, but every current +23 % (tt 414 -> 510 uA, fs/125/1.98 620 uA > 600): the unit's copies at
L = 1 um carry 16.3 uA against MB1's 14.35 uA at tt (the sweep matched Vsg at the unit current in a diode, the
copies sit at other Vsd). The corner spread shrinks: GBW at sf/-40/1.62 per uA at fs/125/1.98 0.217 against
0.185 MHz/uA. So (c) gets its own budget, design.c.power_budget 0.73 mW (sizing.size_opamp takes it for (c)
only): worst current 590 uA (fs/125/1.98) with the keeper. Cc follows the designed gm1 (Cc = gm1/wT), the measured
GBW sits 8-17 % above gbw_design at every corner; gbw_design 1.35e8 -> 1.25e8 -> 1.15e8 bought +3 deg each
(worst PM 66.8 -> 69.9 at the probe corners) for the extraction (section 25).

### 24. Offset: the pair at 0.10 V (design.c.vdsat_input), and why the 64-sample row stays open
vdsat_input 0.12 -> 0.10: the pair 104.9 -> 126 um (L 1.25), offset sigma 1.955 -> 1.827 mV (64 MC, tt, same
seeds), PM -1.2 deg; the cascode's gm/Id target, gmc/(i1 + Ix) = 18.1, is now inside the width sweep (at
i1 alone it was not: section 19). Split of the variance at the kept sizing (4x-area variants of one pair of
devices at a time, 64-sample MC at tt): total 3.34 mV^2, pair 1.43, mirror M4/M5 1.54, cascodes 0.03,
keeper 0, rest ~0.34. The row (95 % upper end <= 2 mV at 64 samples) needs sigma <= 1.65 mV, i.e. 2.72 mV^2.
Measured variants (sizing of section 23 at gbw_design 1.2e8 unless named; worst PM and GBW at the probe
corners):
| variant | offset sigma (95 % upper) mV | worst PM deg | worst GBW MHz |
|---|---|---|---|
| l_mirror 1.5, vdsat_input 0.10 (gbw 1.25e8) | 1.827 (2.21) | 66.8 | 119.8 |
| l_mirror 1.75 | 1.727 (2.09) | 66.4 | 108.6 |
| l_mirror 1.75, vdsat_input 0.09 | 1.666 (2.02) | 65.6 | 109.5 |
| l_mirror 2.0 | 1.649 (2.00) | 64.9 | 101.7 |
| kept: l_mirror 1.5, vdsat_input 0.10, gbw 1.15e8 | 1.854 (2.25) | 69.9 | 111.2 |
Each step that closes offset takes 1 - 4 deg of PM (the pair's gate on the output, the mirror pole at n4) and
the GBW at fs/125/1.62 towards 100 MHz, while the extraction takes 8 deg (section 25): within the 600 uA budget
(the worst corner is at 590 uA) no variant met offset, PM after extraction and GBW together. Kept the PM and
GBW; the offset Monte Carlo row stays red (section 26).

### 25. Layout of this sizing (layout/opamp_c.yaml; sizing.KEEPER_FINGER_MAX)
The section-21 packing with the new devices (MB3/MB4 86 um at L 2.5, MKP 74 um at L 2.5, MKN): 16067 um2
(MS1 beside the pair stuck out 8.5 um right of the pmos group). Steps, area each (every one DRC 0 in Magic and
KLayout, LVS match): MS1 inside the pair's vdd ring (as opamp_a) 15680; `share_trunks: true` (as opamp_a)
15089; MKP out of the pmos rows into a vdd-ring group of its own beside the pair, so that n5 no longer runs up
to the pmos group (M7 takes MKP's places) 14923; with MKP in an even number of fingers (5-finger units, at the
kept gbw_design) 15134, as two stacked 4-finger units (MKP nf in fours of fingers up to 10 um,
sizing.KEEPER_FINGER_MAX) 15098 (the larger Cc's MIM now sets the right edge); the beta multiplier's NMOS row
without its two end dummies (MB1 centred between its four MB2 units) 14778 um2, kept. The end dummies of that
row are the only ones given up: the models carry no layout-dependent stress, so what that costs in the bias
current's matching is not measured here; it is a known weakening of the layout, taken for the area row.
Post-layout PM of the k_slew 0.4, gbw_design 1.25e8 sizing with MKP in the pmos group (n5 routed there): 62.5 /
58.7 / 64.8 deg at tt / ss125 1.62 / ff-40 1.98 (pre 70.7 / 67.1 / 73.1, 8.2 - 8.4 deg lost, section 21 lost
5.8 - 6.1), settle 19.3 / 21.8 / 17.1 ns; that set gbw_design 1.15e8 (section 23) and the keeper group.
Post-layout settling at ss/125/1.62, extracted netlist (rising edge): n5 falls to 0.363 V against nc 0.33 V (M5C
at 33 mV, triode, but conducting: the keeper), then the output overshoots by 105 mV as in section 20. Measured
on copies of the extracted netlist: MKN and MKP 1.5x / 2x wider (more keeper current): 22.2 / 22.7 ns (21.9);
MB9 1.5x, 2x, 2.5x, 3x wider (nc lower by its overdrive): 21.4, 20.0, 23.0, 29.4 ns: no monotonic lever; the
extracted n5 and nc capacitances slow n5's return from nc to Vgs6 at the hot slow corner, where nc sits highest
(vcn 1.155 V; MB9 at its overdrive of ~0.41 V rises most with temperature).
Where the extraction's PM goes (loop gain at ss/125/1.62 on copies of the extracted netlist with one net's
extracted capacitors removed; 62.4 deg with all): n5 (56 fF: 21 to vdd, 13 to the tail, 11 to n4) +3.3 deg,
n4 (33 fF) +2.0, out (170 fF) +1.5, tail (49 fF) +1.2, vcn, nc, inn < 0.3. `trunk_order: [n5, vss, n4]` (as
opamp_a): +0.3 deg, settle unchanged (21.8 ns): not kept.
A clamp on n5 (experiment on the extracted netlist only: an NMOS from vdd, gate on vcn, source on n5, so that
n5 cannot fall far below vcn - Vth while M6 is off): nfet_01v8 1/0.5 um does not engage (21.9 ns); the low-Vth
nfet 1/0.5 um 21.6 ns; 4/0.5 um 18.5 ns at ss/125/1.62 but it leaks into n5 in the quiescent state there (the
systematic offset moves by -2.1 mV, GBW -3 %), and that leak rides on Vth over corners and mismatch: not kept.
Two sizings tried through layout and extraction (same placement; post-layout loop gain and step at ss/125/1.62
and tt): k_shelf 1.6 (more cascode gm, lower Q by D.indirect_q_wn): PM 60.9 / 64.5 deg, settle 23.5 / 19.2 ns,
worse; design.c.vov_vcn 0.30 V (nc lower, MB9 at a lower overdrive): settle 18.2 / 16.5 ns but PM 57.6 / 60.7
deg after extraction and, pre-layout, DC gain 59.77 dB at fs/125/1.62 (limit 60): not kept.

### 26. Result at the kept spec (design.c: vdsat_input 0.10, gbw_design 1.15e8, k_slew 0.4, l_bias_mirror 2.5, power_budget 0.73e-3; the rest as section 21)
Sizes: M1/M2 126/1.25 (28 fingers), M4/M5 lvt 19.08/1.5, M4C 7.22/0.35, M5C 9.30/0.35, M6 lvt 72.64/0.30, Cc 0.695 pF
(18.5 x 18.5 um MIM), MB3/MB4 86.2/2.5, MKP 74.48/2.5 (8 fingers), MKN 4.79/1.0, R_B recalibrated (24.0 um),
PMOS units 29.34/1.0 (6 tail, 20 output, MB8); Ix 11.7 uA at tt (hand), i_unit 13.5 uA.
Pre-layout, 45 corners (fullrate.check.run, c only, every bench, 64-sample offset MC; limits in brackets;
previous = section 21):
| row | worst (corner) | failing corners | previous |
|---|---|---|---|
| DC gain dB [>= 60] | 60.38 (fs/125/1.62) | 0 | 61.3 |
| GBW MHz [>= 100] | 111.2 (fs/125/1.62) | 0 | 107.4 (sf/-40/1.62) |
| PM deg [>= 60] | 69.5 (ff/125/1.62), one 0 dB crossing at all 45 | 0 | 66.1 |
| out range V [>= 1] | 1.028 (fs/125/1.62) | 0 | 1.034 |
| slew V/us [>= 50] | 86.9 (sf/-40/1.62) | 0 | 70.9 |
| settle ns [<= 20] | 17.5 (fs/125/1.62); the four old red corners sf/-40/1.62 14.9, ss/-40/1.62 16.5, sf/-40/1.8 15.6, ss/-40/1.8 16.8 | 0 | 23.9, 4 red |
| offset sigma mV [<= 2] | 1.85 (tt, 64 MC) | 0 (table row) | 1.73 |
| I uA [<= 600] | 590.4 (fs/125/1.98) | 0 | 580.7 |
| area mm2 [<= 0.015] | 0.01478 (layout, 14778 um2) | 0 | 0.0137 |
(The single-topology table's own area row used the pre-layout estimate, 0.0244; the full flow puts the layout's
bounding box there.)
Monte Carlo over that table (fullrate.montecarlo.run, 64 samples, `_mm`; 3-sigma value, or the 95 % upper end
of sigma for offset), corners picked by the table: tt / fs/125/1.62 (gain, GBW, settle) / ff/125/1.62 (PM) /
sf/-40/1.62 (slew): DC gain 67.82 / 60.01 / 64.33 / 67.57 dB; GBW 118.0 / 105.9 / 108.2 / 104.9 MHz (was 91.2 at
sf/-40/1.62); PM 72.5 / 69.1 / 68.6 / 75.1 deg; slew 98.6 / 103.5 / 104.7 / 76.1 V/us; settle 17.4 / 18.4 / 16.0 /
18.1 ns (was 28.6); offset sigma 1.854 / 1.919 / 1.872 / 1.925 mV, upper ends 2.245 / 2.324 / 2.267 / 2.332 mV:
FAIL (limit 2). 25/30 rows of the mismatch section pass; the 5 red ones are offset.
Layout: 14778.3 um2 (<= 15000), Magic DRC 0, KLayout DRC 0 (feol, beol, offgrid), netgen LVS match, guard rings
pass, extraction done.
Post-layout short form (extracted R and C), tt / ss125 1.62 / ff-40 1.98, pre-layout in brackets: PM 66.0 (73.6)
/ 62.4 (70.3) / 68.1 (75.8) deg; GBW 122.5 / 109.0 / 143.4 MHz; gain 67.9 / 66.5 / 68.5 dB; out range 1.31 /
1.07 / 1.54 V; slew 95.4 / 96.2 / 94.9 V/us; settle 19.3 (16.4) / **21.9** (16.2) / 17.1 (14.8) ns; offset sigma
(24 MC) 1.50 mV; current 484 / 513 / 474 uA; area 0.0148 mm2: 8/9 rows, settle at ss/125/1.62 FAIL (section 21:
23.7 / 25.5 / 22.4 ns, all three red).
Red, measured reason and best reachable figure:
- offset, Monte Carlo 95 % upper end 2.25 - 2.33 mV (sigma 1.85 - 1.93): the pair and the mirror share the
  variance about equally (section 24); the variants that bring the upper end to 2.00 mV (mirror at 2 um) take
  PM to 64.9 deg pre-layout (about 57 after the 8 deg the extraction takes) and GBW to 101.7 MHz, and the 600 uA
  budget (590 uA used) leaves no current for a larger pair at the same gm/Id. Best reachable here: 1.649 mV
  (upper 1.997) at those PM and GBW figures, not kept.
- post-layout settling at ss/125/1.62, 21.9 ns (pre 16.2): the rising edge's large-signal overshoot with the
  extracted n5/nc capacitances (section 25); keeper current and the vcn bias measured without a consistent
  effect; the extraction costs 7.6 - 7.9 deg of PM (section 21: 5.8 - 6.1), mostly at n5 and n4 (section 25).
opamp_c is not added to reports/signoff.yaml.

### 27. The coded relations of (c) against the kept sizing (hand values of size_c, build/netlists/sizes.json c_*)
- Pole/zero with finite cascode gm (D.indirect_zero, D.indirect_q_wn): gmc 0.73 mS (M5C at i1 + Ix), CA 30 fF,
  Cc 0.695 pF: the cascode-node zero at 161 MHz over wT 115 MHz (k_shelf 1.4); the p2/p3 pair at fn 506 MHz,
  Q 2.37. Measured: loop GBW at tt 127.3 MHz (10.7 % above the design value, section 23); after the rising slew
  the output's error crosses zero 0.7 - 2.7 ns apart (sf/-40/1.62 pre-layout, ss/125/1.62 extracted), i.e. a
  ringing of roughly 200 - 400 MHz and no single clean mode, below the model's fn: the hand CA and C1 leave out
  node capacitance (section 25: n5 56 fF, n4 33 fF extracted).
- Real-pole condition (D.indirect_gmc_real_poles): 16.4 mS against gmc 0.73 mS, so the pair is complex by
  design; the three-node model's PM (D.indirect_tf, 31.5 deg) stays far below the measured 69.5 - 77 deg, as in
  section 14: the relations give the direction and the ratios to size, the loop bench the numbers.
- Bias node (D.indirect_bias_node, gm9 = 2 i_unit/Vov9 = 67 uS, Cvcn 0.30 pF, Cgs 30 fF): coupling 0.091, tau
  5.0 ns, corner 32 MHz. Measured on the rising step at sf/-40/1.62: nc moves +99 mV and vcn +1.4 mV (0.014),
  then -3.6 mV when nc falls back by 0.1 V (0.036): within the relation's bound; vcn's few mV reach the output
  only through the cascode's gds and are not where the settling time goes (section 25).
- Slew condition (D.indirect_slew_sink): section 22, and tests/test_opamp_c_keeper.py against the step deck.

### 28. Offset levers one at a time (measured; the committed spec of section 26 is the reference)
Method: the session-4/5 driver (build/exp, not committed: spec variant -> fullrate.sizing.size_c -> netlist -> project
benches op, loopgain, step, outrange, offset with the 64-sample `_mm` offset MC at tt) at tt/27/1.8, fs/125/1.62,
fs/125/1.98, sf/-40/1.62, ss/125/1.62, ff/-40/1.98, ff/125/1.62, FULLRATE_JOBS=3; for the candidates, the
mc_loopgain decks of fullrate/montecarlo.py (64 samples, `_mm`, the table's seeds) at the four corners that
section 26's Monte Carlo used (tt, fs/125/1.62, ff/125/1.62, sf/-40/1.62). The reference reproduces section 26
exactly (offset sigma 1.854 / 1.919 / 1.872 / 1.925 mV, GBW 3-sigma 105.87 MHz at fs/125/1.62 and 104.89 at
sf/-40/1.62). The row needs the 95 % upper end <= 2 mV at every MC corner, i.e. sigma <= 1.652 mV there; the
corners spread the sigma by up to +4 % over tt (sf/-40/1.62 highest), so tt has to reach about 1.59 mV.
Figures: offset sigma at tt (64 MC), worst PM and GBW of the probe corners, PM at ss/125/1.62 (the corner where
extraction leaves the least, section 26), DC gain and out range at fs/125/1.62 (limits 60 dB, 1.0 V):
| variant (design.c keys) | offset mV | PM worst / ss125 deg | GBW worst MHz | gain dB | out V |
|---|---|---|---|---|---|
| committed (section 26) | 1.854 | 69.5 / 70.4 | 111.2 | 60.38 | 1.028 |
| vdsat_mirror 0.14 -> 0.16 | 1.853 | 71.1 / 72.0 | 111.0 | **58.03** | **0.996** |
| l_input 1.25 -> 1.4 (same W/L) | 1.760 | 64.8 / 65.8 | 113.3 | 61.54 | 1.027 |
| vdsat_input 0.09, l_input 1.35 | 1.714 | 65.4 / 66.3 | 114.3 | 61.32 | 1.028 |
| l_mirror 1.75, vdsat_input 0.09 | 1.667 | 67.0 / 67.8 | 105.8 | 60.94 | 1.034 |
| l_mirror 1.75, vdsat_mirror 0.16 | 1.747 | 69.3 / 70.2 | 105.2 | **58.74** | 1.003 |
| l_mirror 2.0, vdsat_mirror 0.18, vcm_bench 0.60 | 1.673 | 68.5 / 69.6 | 100.3 | **58.26** | **0.983** |
| l_mirror 1.85, vdsat_mirror 0.16, vdsat_input 0.09, vcm_bench 0.60 (b1) | 1.645 | 67.9 / 68.8 | 104.6 | 60.62 | 1.009 |
| l_mirror 2.0, vdsat_mirror 0.16, vdsat_input 0.09, vcm_bench 0.60, gbw_design 1.25e8 (b2) | 1.584 | 64.1 / 64.9 | 108.3 | 60.98 | 1.012 |
| l_mirror 1.75, vdsat_mirror 0.15, vdsat_input 0.09, l_input 1.3, vcm_bench 0.59 (b3) | 1.641 | 66.3 / 67.3 | 107.0 | 61.32 | 1.023 |
What each says:
- The mirror's overdrive does not move the offset (1.854 -> 1.853 mV at 0.16 V): the referred mirror term is
  sigma(Vt4) gm4/gm1 with sigma(Vt4) ~ Vov/(L sqrt(2I/KP)) and gm4 ~ 2I/Vov, so ~ sqrt(I KP)/L at any overdrive
  (section 13's relation, now measured at the same length). It buys PM (+1.6 deg: M4/M5 and M6 narrower, M6 72.6
  -> 52.1 um) and costs the window's low end (gain -2.35 dB at fs/125/1.62 by D.pair_vsd, Vgs4 up) and M6's
  headroom (out range -0.032 V). vcm_bench 0.60 takes back only part of the gain at 0.18 V.
- Only area moves it: the pair at 1/(W1 L1), the mirror at 1/L4 (at fixed current). The pair's length is the
  dearest in PM (4.6 deg for 0.09 mV, its gate on the output as section 19); the mirror's length costs GBW
  (2 - 4 % per 0.1 um: 1.5 -> 1.75 um took 5.2 % here at 0.16 V, 9.3 % in section 24; its pole gm4/C4 falls as
  Vov/L^2) more than PM.
- Monte Carlo at the four corners (mc_loopgain, 64 samples): b1 offset upper ends 1.992 / 2.032 / 1.988 /
  **2.102** mV (tt / fs125 / ff125 / sf-40) and GBW 3-sigma **99.7** (fs/125/1.62) and **97.0** MHz (sf/-40/1.62);
  b2 offset 1.919 / 1.961 / 1.923 / **2.019** mV, GBW 3-sigma 103.2 / 100.2 MHz, PM 64.9 deg pre-layout at
  ss/125/1.62 (about 57 after section 26's 7.6 - 7.9 deg of extraction); b3 offset **2.088** at sf/-40, GBW
  **99.0**. b2 laid out (`python -m fullrate layout build/exp/b2/spec.yaml --topologies c`, same placement):
  DRC 0 Magic and KLayout, LVS match, but **15783.6 um2** (> 15000). None kept.

### 29. The rest of the variance: the beta multiplier's NMOS, and the tail's share of the current
Section 24's split left ~0.34 mV^2 beside the pair and the mirror. Measured on copies of the netlists (experiment,
R_B not recalibrated, so the bias current moved): MB1, MB2 and MKN at 2 x W and 2 x L (4 x area, same W/L):
offset 1.854 -> 1.754 mV at tt (1.783 / 1.742 / 1.831 at fs125 / ff125 / sf-40), i.e. 0.36 mV^2; MKN alone at
4 x area: 1.880 (no gain), so the share sits with MB1/MB2 (5.54 x 1 um units). The path is not isolated here:
MKN copies MB1 through vbn (exact-ratio copy, section 22) and a difference of MKN's and MKP's currents reaches
n5 as dIx/gm1, but enlarging MKN alone should then have taken part of it, and did not; MB1 and MB2 were not
split. New optional key design.c.l_bias_nmos (fullrate/sizing.py size_c; spec validation;
tests/test_opamp_c_keeper.py test_bias_nmos_length, planted faults: MKN left at the old length,
MB1 lengthened at the same W, MB2 not following MB1, the sizing without the key; and a bad value rejected):
MB1/MB2 at that length with the W/L of design.l_bias, MKN following MB1, R_B recalibrated. Sized (not copied)
at 2.0 um: offset 1.747 mV, systematic offset -0.81 -> +0.06 mV, PM unchanged (+-0.2 deg), GBW +2 MHz at
fs/125/1.62, but the current at fs/125/1.98 590 -> **607 uA** (> 600; tt unchanged at 483 uA: the corner spread grew, cause not isolated), so
power_budget had to come down: at 0.715 mW the smaller unit current rounds the tail to 7 units and the output
to 19 (size_opamp: 2 i1/i_unit = 6.49; the total of 26 units stays), i1 +14 %: the pair is 144 um wide at
vdsat_input 0.10 and the mirror's referred term falls as 1/sqrt(i1). Measured (n2p: l_bias_nmos 2.0,
power_budget 0.715e-3): offset 1.612 mV at tt, worst current 594.3 uA, PM +0.2 .. +1.1 deg, GBW worst 113.4 MHz,
slew worst 77.3 V/us (19 output units, Cc 0.795 pF against 0.695), sf/-40/1.62 settle 18.6 ns (14.9); Monte
Carlo: offset upper end **2.037** at sf/-40/1.62 and DC gain 3-sigma **59.93 dB** at fs/125/1.62. With l_mirror 1.6 and
vcm_bench 0.58 (n3) the loop-gain and offset rows pass at the four corners:
| n3 (l_bias_nmos 2.0, power_budget 0.715e-3, l_mirror 1.6, vcm_bench 0.58) | tt | fs/125/1.62 | ff/125/1.62 | sf/-40/1.62 |
|---|---|---|---|---|
| offset sigma mV (95 % upper end) [<= 2] | 1.566 (1.897) | 1.590 (1.926) | 1.560 (1.890) | 1.636 (1.982) |
| DC gain 3-sigma dB [>= 60] | 68.25 | 60.77 | 64.91 | 67.97 |
| GBW 3-sigma MHz [>= 100] | 116.4 | 106.8 | 108.9 | 101.9 |
| PM 3-sigma deg [>= 60] | 72.4 | 68.5 | 68.2 | 75.2 |
Probe corners pre-layout: PM worst 69.1 (ff/125/1.62), 69.8 at ss/125/1.62 (committed 70.4), GBW worst 111.0,
gain 61.08 dB and out range 1.026 V at fs/125/1.62, slew worst 77.0 V/us, settle worst 18.8 ns (sf/-40/1.62),
current worst 593.7 uA.
n3 through the full checks (build/exp driver calling fullrate.check.run on (c) alone, 45 corners, every bench, 64-sample
offset MC, then fullrate.montecarlo.run on that table, 64 samples; FULLRATE_JOBS=3): 45 corners, every row but area
passes:
DC gain 61.08 dB (fs/125/1.62), GBW 111.0 MHz (fs/125/1.62), PM 69.08 deg (ff/125/1.62), out range 1.026 V
(fs/125/1.62), slew 77.0 V/us (sf/-40/1.62), settle 18.82 ns (sf/-40/1.62; committed 17.5 at fs/125/1.62), offset
sigma 1.566 mV, current 593.7 uA (fs/125/1.98); the table's area row took the pre-layout estimate (0.026 mm2,
FAIL; the layout below).
Monte Carlo over that table: 23/24 mismatch rows pass; offset upper ends 1.897 / 1.926 / 1.890 / 1.982 mV (tt /
fs/125/1.62 / ff/125/1.62 / sf/-40/1.62), GBW 3-sigma >= 101.9 MHz, PM >= 68.2 deg, slew >= 69.5 V/us, gain >=
60.77 dB, settle 17.5 / 18.1 / 16.9 ns but **20.41 ns** at sf/-40/1.62 (mean 18.78, sigma 0.54; committed 18.1):
the 19-unit output stage and the larger Cc (0.795 pF) slow the cold rising edge (slew 77 against 87 V/us).
Layout (`python -m fullrate layout --topologies c`, the committed placement with the 7 tail units in the first
pmos row): DRC 0 Magic and KLayout, LVS match, guard rings pass, but **18776.9 um2** (> 15000): bounding box
-16.7 .. 98.85 x 0 .. 162.5 um against -16.7 .. 73.92 x 0 .. 163.08. Group by group (layout.json): the nbias
row 20.2 -> 41.6 um wide (MB1/MB2 at L 2 um in 3 fingers, MKN at L 2), the mirror 24.2 -> 28.9 um (L 1.6), the
pair 56.6 -> 62.8 um (32 fingers), and the bottom shelf (mirror | nbias | passives with the 19.8 um MIM) sets the
width. The pair with its keeper (80.6 um) alone is wider than the 75.4 um the section-26 box leaves right of the
trunks (the pmos group, 75.0 um, is unchanged), so even with MB1/MB2 folded into tall fingers the box is at least
(79.07 + 16.7) x 162.5 = 15560 um2 at this height (from the group widths; not laid out).
Not kept: the area row would fail, and the Monte Carlo settle row at sf/-40/1.62 with it. The key
design.c.l_bias_nmos stays in the code, unset in the spec: the netlists of (a), (b), (c) at the committed spec are
byte-identical to those of the commit before (python -m fullrate design, diff).

### 30. Where the two rows stand (kept: the committed sizing of section 26)
- Offset, Monte Carlo 95 % upper end: 2.245 - 2.332 mV (sigma 1.854 - 1.925), red. Reached in the circuit
  (section 29, n3: upper ends 1.897 - 1.982 mV, 45 corners all rows pass, PM 0.5 deg below the committed one at
  ss/125/1.62) only by moving a bias unit from the output stage to the tail, which costs the Monte Carlo settle
  row at sf/-40/1.62 (20.41 ns), and by area the 15000 um2 row does not hold with the present packing (18777 um2
  laid out): the pair (+14 %), the mirror length and the bias NMOS length. At the committed current split
  (section 28) the variants that come near the row either miss GBW's 3-sigma at sf/-40/1.62 (b1 97.0, b3 99.0
  MHz) or lose 5.5 deg of PM pre-layout and still miss offset there (b2: 2.019 mV, and 15784 um2 laid out).
  Not measured here: where n3's extra area could come from at this height (the pair's shelf alone passes
  15000 um2), and an output stage that keeps its 20th unit for the cold settle row.
- Post-layout settling at ss/125/1.62: 21.9 ns (section 26), red. Not worked on in this session: no layout or
  extraction change was measured; n3's pre-layout settling at ss/125/1.62 is 16.15 ns (committed 16.14), its
  extraction was stopped unfinished (the machine was shared with the full study), so its post-layout settling is
  not known.

### Session 5, continued: (c)'s post-layout settling at ss/125/1.62 (issue 16, 31c-34c)
Method: the extracted netlist of `python -m fullrate layout --topologies c` (R and C); copies of it with the top-level
(wiring) capacitors of one net, one net pair or a group of nets removed, or with one experimental element added
(never in the cell); the project's loopgain and step benches on each copy through fullrate.check.measure at
ss/125/1.62 (or the three short corners), FULLRATE_JOBS=4; rising-edge waveforms of the same step deck (80-120 ns,
v(out) and the internal nodes) for the shape of the error. Extracted net names mapped to the schematic's through the
unit instances' pins (drivers under build/exp, not committed). Start: the committed layout (section 26), PM 62.44 deg,
settle 21.88 ns at ss/125/1.62 (reproduced).

### 31c. Where the settling time goes: a slow tail after the ringing, and the first-stage wiring
The error band is 0.5 mV (0.1 % of the 0.5 V step). Rising edge at ss/125/1.62, error v(out) - v(final) at 36 / 40 /
44 / 50 ns (step at 20 ns): pre-layout -0.66 / -0.10 / -0.09 / -0.03 mV, extracted -0.39 / -0.63 / -0.43 / -0.18 mV.
The ringing is over by ~38 ns in both; after the extraction a slow tail of ~0.6 mV (decaying over ~10 ns) crosses
the band at 41.9 ns. The bias nodes move 4x more than pre-layout and recover over ~40 ns (beta multiplier): at
40 ns vbp +2.93 mV (pre +0.71), vbn -3.07 (-0.74), vcn -5.66 (-1.49), nrb -1.58 (-0.38).
Cause of the bias kick, measured: the extracted out-vbp capacitance is 41.3 fF, 9.4 fF of wiring and ~32 fF inside
M7's kit cells (gate poly to drain contact stripe, 0.27 fF per finger edge, 6 drain edges x 20 units; tail-vbp 11.9
fF the same way in M3). Pre-layout netlist plus 32 / 41 fF from out to vbp: vbp +2.24 / +2.67 mV at 40 ns, error at
40 ns -0.24 / -0.31 mV (pre -0.10). Which copy of vbp carries it to the output (pre-layout + 41 fF, one gate at a
time on an ideal source at its operating value): MB8 (vcn's source) fixed: -0.05 mV; MKP fixed: -1.30; MKN fixed:
+0.52. The two keeper halves' kicks nearly cancel; vcn (MB8 -> MB9 diode, Vov9 ~0.41 V) carries the rest.
Extracted capacitors removed from a copy of the committed layout's netlist, ss/125/1.62 (PM deg / settle ns; with
all: 62.44 / 21.88):
| removed (top-level wiring) | PM | settle |
|---|---|---|
| n5 (56 fF) | 65.77 | 22.55 |
| n4 (33 fF) | 64.39 | 21.65 |
| tail (49 fF) | 63.60 | 21.08 |
| out (170 fF) | 63.94 | 20.92 |
| nc / n4s | 62.21 / 62.42 | 21.53 / 21.83 |
| vbp / vbn / vcn / nrb / su | 62.71 / 62.85 / 62.70 / 62.55 / 62.47 | 21.48 / 21.93 / 21.37 / 21.64 / 21.82 |
| n4-n5 pair / n5-tail pair / out-vbp pair | 63.83 / 62.52 / 62.62 | 21.62 / 21.54 / 21.58 |
| every signal-to-bias pair (out, nc, n5, n4, n4s, tail, inp, inn to vbp, vbn, nrb, su, vcn) | 63.46 | 20.90 |
| those bias pairs, n4-n5 and n5-tail together | 64.77 | 20.69 |
On the layout of 32c (track order): every top-level capacitor removed (device cells' own kept) 68.0 / 18.54; every
extracted capacitor removed (R only) 70.1 / 16.31 (pre-layout 16.1); the first-stage group (n5, n4, nc, n4s, tail)
66.88 / 19.68; the bias group (vbp, vbn, vcn, nrb, su) 64.29 / 20.75; inp/inn 64.12 / 21.26; out 65.16 / 20.53; M7's
cell-internal out-vbp coupling (1.6 fF per unit) 64.48 / 20.64. So the 5.4 ns the extraction adds is spread: ~3 ns
from the wiring (the first stage's the largest share, then out, then the bias nets), ~2 ns from the device cells.
n5 alone is not a settling lever: removing its wiring buys 3.3 deg of PM and lengthens the settling (the tail is
crossed on a later ringing peak), as the keeper-current and MB9 experiments of section 25 were not monotonic.

### 32c. Layout-only levers (netlist of section 26; every one DRC 0 Magic and KLayout, LVS match, 14778.3 um2 unless named)
| variant | n5 / n4 / tail fF | PM ss125 deg | settle ss125 ns |
|---|---|---|---|
| committed (alphabetical tracks) | 56.3 / 32.6 / 49.1 | 62.44 | 21.88 |
| t1 `track_order: [n5, tail, vss, n4, nc, n4s]` (as (b)) | 51.0 / 39.2 / 45.5 | 63.09 | 21.71 |
| t3 `track_order: [n5, tail, out, vdd, vss, n4, vcn]` | 50.9 / 37.7 / 45.9 | 63.88 | 21.53 |
| t5 `track_order: [vcn, out, vdd]` (pair channels alphabetical) | 56.3 / 32.6 / 52.8 | 62.70 | 21.74 |
| t2: MKP inside the pair's rows (no keeper group) | 39.5 / 42.4 / 53.2 | - | - (15813 um2: MKP's 9.3 um fingers make the pair's rows taller) |
t3 puts n5 nearest the pair's rows and vdd between tail and n4, vdd between tail and vcn under the M3 row and between
out and vbn/vbp under the M7 rows: n4-n5 10.8 -> 4.5 fF, vcn-tail 3.9 -> 0, out-vbn 6.0 -> 0, vcn-vbp 9.6 -> 5.5. Full
post-layout short form of t3 (`python -m fullrate layout --topologies c`): PM 67.4 / 63.9 / 69.5 deg (tt / ss125 /
ff-40; committed 66.0 / 62.4 / 68.1), settle 19.0 / 21.5 / 17.0 ns (19.3 / 21.9 / 17.1), GBW 122.0 / 108.6 / 143.0 MHz
(122.5 / 109.0 / 143.4), slew 95.3 / 96.2 / 94.8 V/us (95.4 / 96.2 / 94.9), the rest unchanged: better PM and
settling, 0.4 MHz less GBW (the coupling it removes lifted the loop gain near the crossing). Kept in 33c.
Not kept, measured: the kit generator's diffusion contact coverage (`diffcov` 50 and 25 on M7 and M3 units, a
placement-key experiment in fullrate/layout.py, reverted): gate-to-contact coupling per finger edge 0.277 -> 0.274 fF,
the coupling sits on the li/metal1 stripe's full height, not the contacts. A PMOS MOS capacitor on vbp (experiment in
the extracted netlist, 20 x 10 / 40 x 10 um, ~1.5 / 3 pF): 21.36 / 21.21 ns (t3 21.53), area for no pass. An extra
MOS capacitor on vcn (1x / 2x MCV): 22.26 / 22.01 ns (the tail is spread, not smaller).

### 33c. The pair's finger width for (c) (design.c.w_finger_input 10; sizing.size_c), MS1 and MKP beside the pair
As (b) (section 32): the pair's fingers up to 10 um in fours, 16 fingers of 7.88 um instead of 28 of 4.5 um (W 126.1
against 126.0 um, L 1.25 um; no other device of (c) moves: tests/test_opamp_c_keeper.py test_pair_finger_width_c,
planted faults: the sizing without the key, fingers wider than the key, a count out of fours, another device moved,
a zero or negative key). The pair's units are half as wide, so are the n4, n5 and tail tracks along its rows. With
section 26's placement and t3's track order the pair's shelf grew 6.7 um: 15390.9 um2 (> 15000). Then:
- the start-up pull-up MS1 (L 20 um, body vdd) out of a third row inside the pair's ring into the keeper group
  beside the pair (vdd ring), which the narrower pair leaves room for: 14997.6 um2; PM / settle at ss/125/1.62
  65.11 deg / 20.99 ns; tt 68.62 / 18.56, ff/-40/1.98 70.63 / 16.62; GBW 126.9 / 113.1 / 148.8 MHz;
- MKP as one 8-finger unit instead of two stacked 4-finger units (one n5 channel, one metal4 bridge over the pair;
  the keeper group is then lower than the pair): **14672.3 um2** (box -16.7 .. 73.92 x 0 .. 161.91 um; committed
  14778.3), kept. Extracted wiring against t3: n5 50.9 -> 35.3 fF, n4 37.7 -> 29.8, tail 45.9 -> 31.7, nc 29.7
  (unchanged), out 173.8 -> 172.5. Loop gain and step (PM deg / settle ns / GBW MHz): tt 68.99 / 18.35 / 126.7,
  ss/125/1.62 65.50 / 20.76 / 113.0, ff/-40/1.98 71.00 / 16.45 / 148.7.
Also tried: track order [vcn, n5, out, vdd, tail, vss, n4] (vdd between n5 and tail on the pair's rows) on the
14997.6 um2 layout: 64.31 deg / 21.10 ns at ss/125/1.62 (65.11 / 20.99), not kept.
Capacitors removed from the 14997.6 um2 layout's extracted netlist at ss/125/1.62 (PM / settle; with all 65.11 /
20.99): n5 67.50 / 21.89, n4 65.97 / 20.96, tail 65.74 / 20.66, nc 64.72 / 20.64, out 66.43 / 19.99, the first-stage
group 67.71 / 19.39. What is left is spread again: no single net's wiring takes the row under 20 ns with margin;
out's ~173 fF (105 fF to vss, 43 to vdd: its trunk spans the cell from M6 and Cc at the bottom to M7 at the top) is
the largest single share, and the bias kick through M7's own cells (31c) is not a wiring term.

### 34c. Result at design.c.w_finger_input 10 with the placement of 33c (kept)
45 corners, pre-layout (fullrate.check.run on (c) alone, every bench, 64-sample offset MC; 361 rows in 343 s,
FULLRATE_JOBS=4): 9/9 at every corner. Worst corner of each row, limit in brackets (section 26 in parentheses):
DC gain 62.73 dB fs/125/1.62 [>= 60] (60.38: the wider fingers' kit-model gain, as (b) in 32); GBW 116.4 MHz
sf/125/1.62 [>= 100] (111.2); PM 70.48 deg ff/125/1.62 [>= 60] (69.5); out range 1.031 V fs/125/1.62 [>= 1]
(1.028); slew 86.6 V/us sf/-40/1.62 [>= 50] (86.9); settle 17.18 ns fs/125/1.62 [<= 20] (17.5); offset sigma 1.828
mV tt [<= 2] (1.854); current 590.3 uA fs/125/1.98 [<= 600] (590.4); area: the layout's 0.01467 mm2 [<= 0.015]
(the driver's table row took the 14997.6 um2 box of the intermediate layout, 0.0150, also a pass).
Monte Carlo over that table (fullrate.montecarlo.run, 64 samples, `_mm`; the plan picked tt, fs/125/1.62 (gain,
settle), sf/125/1.62 (GBW), ff/125/1.62 (PM), sf/-40/1.62 (slew)); 3-sigma values: DC gain 68.04 / 62.41 / 66.99 /
65.59 / 67.53 dB; GBW 121.0 / 110.9 / 109.1 / 111.8 / 106.5 MHz; PM 73.44 / 69.90 / 70.00 / 69.53 / 75.75 deg; slew
98.8 / 106.1 / 99.3 / 105.1 / 70.1 V/us; settle 17.24 / 18.01 / 16.77 / 15.79 / 18.03 ns: 25/25 pass. Offset sigma
1.828 / 1.867 / 1.850 / 1.837 / 1.906 mV, 95 % upper ends 2.214 / 2.262 / 2.241 / 2.225 / 2.309 mV: FAIL (limit 2;
section 26: 2.245 - 2.332), the open row of sections 24-30, unchanged in kind.
Layout (`python -m fullrate layout --topologies c`): 14672.3 um2 (<= 15000; was 14778.3), Magic DRC 0, KLayout DRC 0
(feol, beol, offgrid), netgen LVS match, guard rings pass, extraction done.
Post-layout short form, tt / ss/125/1.62 / ff/-40/1.98 (section 26 in parentheses): PM 69.0 / 65.5 / 71.0 deg (66.0 /
62.4 / 68.1); GBW 126.7 / 113.0 / 148.7 MHz (122.5 / 109.0 / 143.4); gain 68.1 / 67.1 / 68.7 dB (67.9 / 66.5 / 68.5);
out range 1.31 / 1.07 / 1.54 V (same); slew 95.8 / 96.8 / 95.4 V/us (95.4 / 96.2 / 94.9); settle 18.4 / **20.8** /
16.5 ns (19.3 / 21.9 / 17.1); current 483.9 / 512.7 / 473.7 uA (484.1 / 513.0 / 473.8); area 0.0147 mm2 (0.0148);
offset sigma (24 samples) 1.70 mV (1.50). The offset figure is the one that reads worse; the same offset MC on both
extracted netlists at 64 samples: 1.635 mV (this layout) against 1.671 mV (section 26's), and pre-layout at 64
samples 1.828 against 1.854: the 24-sample draw differs because the extracted pair is other instances (16 finger
devices a side instead of 28, each drawn on its own), not a worse offset. 8/9 rows; settle at ss/125/1.62 FAIL, 0.76 ns over.
(a) and (b): netlists byte-identical but for the spec hash in the header (python -m fullrate design, diff); no
change to fullrate/layout.py.
Still red, measured reason: the post-layout settling at ss/125/1.62 (20.8 ns against 20). The rising edge's error
after the ringing is a slow tail of ~0.5 mV that comes from the bias network (31c): the output's step couples into
vbp through M7's own cells (~32 fF, 1.6 fF per unit, the gate-to-drain-stripe fringe of the kit device at W 29.3 um
x 20 units) and the wiring (9 fF), and vcn (MB8 -> MB9) carries the disturbance to the output. The wiring that is
left costs ~2 ns spread over out, the first-stage nets and the bias nets (strips of 31c, 33c), none alone enough.
Levers not taken here, for a next step: vcn from a source that does not follow vbp's transient (measured: MB8's
gate on an ideal copy of vbp removes the tail pre-layout, -0.31 -> -0.05 mV at 40 ns), a lower vov_vcn (section 25:
18.2 ns post-layout at 0.30 V but gain 59.77 dB at fs/125/1.62 then; the wider pair now gives 2.35 dB more gain
there, so 0.30 - 0.35 V may now hold the gain row: not measured), and out's trunk (its 173 fF, 19.99 ns with it
removed).

### 35c. vov_vcn on the kept layout (screening, not kept)
design.c.vov_vcn (MB9's overdrive; default vov4 + vdsat_mirror + 0.15 = 0.426 V) at 0.30 and 0.33 V with w_finger_input
10, the placement of 33c (MB9 1.12 / 0.95 um wide; 14672.3 um2, DRC 0 / 0, LVS match), extracted loop gain and step
(PM deg / settle ns at tt, ss/125/1.62, ff/-40/1.98): 0.30: 63.86 / 18.34, 60.85 / 20.43, 65.50 / 15.61; 0.33: 66.68 /
18.49, 63.63 / 20.62, 68.50 / 16.65 (kept 0.426: 69.0 / 18.4, 65.5 / 20.8, 71.0 / 16.5). A lower vcn shortens the tail
of 31c by ~0.3 ns at ss/125/1.62 for 2 - 5 deg of PM: not the lever that closes the row; not run through the 45
corners.

## Session 3 (2026-12-16): speed of the study (issue 13)

### 18. Model entry point (build/models/sky130_continuous.lib)
The kit's `combined/sky130.lib.spice` corner sections include `corners/<c>.spice` and
`corners/<c>/specialized_cells.spice`: the legacy discrete models (several MB) that no device here uses.
`fullrate/sim.py` renders the project's entry point from the kit's own sections (read at run time, so a
kit update is followed), keeping every include except `corners/` — the `rescap/` and `parameters/`
files stay because Magic's extraction names the fixed-width `res_high_po_*` wrappers they define (the
first version kept only `continuous/` and every post-layout deck with R_B failed: unknown subckt).
A device deck's load: 5.4 s -> 0.1 s. Short form (`make check`, 8 cores, quiet machine): 160 s -> 74 s;
op-amp figure CSVs byte-identical, hold-path SNDR within 0.02 dB (trnoise). `tests/test_models.py` holds
every bench kind, an `_mm` deck and device decks at ss/ff/sf/fs/mc equal to the kit's library, and fails
with a planted dropped include (models_capacitors, res_typical__cap_typical, parameters_fet_).

### 19. Hold-path FFT decks: where the time goes (post-layout front end, tt, bootstrap)
ngspice `rusage` on the extracted front end: device load (BSIM4 evaluation) is 60 % of the transient
time, factor 7 %, truncation 11 %. Time points: 8152 in the first 100 ns (12 ps average) with the bench's
25 ps max step and a trnoise step of 91.7 ps (every trnoise step is a breakpoint); without trnoise 2773
points per 60 ns (21.6 ps, so the max step bound). The extracted R count did not matter (R below 10 ohm
shorted: same time); KLU instead of Sparse: 1.0-1.4x. reltol 1e-4 -> 1e-3 moved the switch-only SNDR by
-1.3 dB: kept 1e-4. Changes kept (every hold deck, pre- and post-layout): max step 25 -> 250 ps, trnoise
step 91.7 ps -> 0.917 ns (the .noise sizing integrates the sinc^4 shape at the new step; held samples 20 ns
apart stay independent). Measured, noiseless, tt:
| deck | old settings | new settings |
|---|---|---|
| switch only, schematic | 72.118 dB | 72.133 dB |
| buffered by opamp_b, schematic | 38.944 dB | 38.818 dB |
| extracted front end (hierarchical R+C) | 32.164 dB, 984 s CPU | 32.112 dB (-0.05), 308 s CPU |
(CPU seconds on a machine loaded about 3x; the same deck's wall time on a quiet machine is in
reports/benchmark.md and the README.) Tried and not kept: a flat capacitance-only extraction of the
assembly (`ext2spice hierarchy off`): 4x faster again but 31.64 dB (-0.5 dB), and a flat R+C one 31.20 dB
(-1.0 dB); Magic's `ext2spice merge` on the flat netlist (341 -> 34 MOS) gave a broken hold (0.4 dB SNDR,
a netgen-equivalent netlist whose MIM units are merged into single squares): not used.

### 20. Session 5: where the study's time goes, and what changed (issue 13)
Every flow step now ends with its floor (fullrate/sim.py load_line): the summed seconds of the decks it
ran over the workers, which no orchestration of the same decks on those workers can beat, beside the wall
time. Measured on this machine (8 cores; other engineers' simulations beside it, load 8-14):
| run | decks | deck-seconds | floor on 8 workers | wall | CPU (user, `time`) |
|---|---|---|---|---|---|
| `make run` at the session's start (377e2d3; no floor line yet) | — | — | — | 2318 s (38.6 min) | 150 min |
| `make run` after the changes below (with (b)'s and (c)'s new sizings) | 2056 | 15 486 | 1 936 s | 1 957 s (32.6 min), 1.01x the floor | 185 min |
| the same, alone on the machine (end of session, (c)'s layout of design-log 33c) | 2060 | 9 586 | 1 198 s | 1 216 s (20.3 min), 1.01x the floor | 157 min |
So the orchestration of `make run` is within 1 % of its floor: its 20-30 minutes are the decks' own
simulation time (the same decks take 1.6x the seconds with other simulations beside them). Where the deck-seconds go (names in build/timings.json, one run): op-amp benches at 45
corners and the short-form pre/post decks 20 %, the sampler (45-corner FFT, CM-step Monte Carlo, kT/C,
extracted FFT) 25 %, the Monte Carlo over the table (3 op-amps, 64 samples, 4-5 corners) 19 %, the hold
path and the flip-around hold (schematic and extracted FFTs) 31 %, the hold-path budget 3 %. The three
extracted flip-around decks take 650-750 s each, longer than the whole 5-minute target.
Changes (figures unchanged: the same decks run, only when):
- A deck that gates others (the .noise sizing of the hold path and the sampler) starts before every queued
  deck (`Job.gates`); before, the longest-first order put these 1-s decks last, behind the 45-corner batch,
  and their FFT decks ran as a tail (tests/test_scheduler.py, planted dropped flag).
- The Monte Carlo's tt decks (no 45-corner table needed) run beside the 45 corners; only the worst
  corners' decks wait for the table (montecarlo.run_tt; tests/test_montecarlo.py, planted double run).
- The sampler's two kT/C static checks run side by side.
- The tests run one pytest-xdist process per core (`make test`), each building into build/test/<worker>:
  on 2 cores 847 s -> 303 s (CI dry runs, `taskset` to 2 cores). One hidden dependency surfaced (the
  front-end LVS test read build/netlists written by an earlier test) and was fixed in the test.
- The short form no longer overwrites the full run's reports/figures/sampler.md.
CI dry run on a clean clone pinned to 2 cores: 1560 s -> 916 s with other simulations beside it (tests 303,
make check 251, central layout and post-layout 145, front ends 178, faults 39), 812 s at the end of the
session (tests 315, make check 222, layout 116, front ends 134, faults 25) and 922 s in the last dry run
(tests 326, make check 254): the run-to-run spread on this machine is about 15 %. Not reached (issue 13's targets): `make run` <= 5 min on 8
cores needs the deck-seconds cut about 4x (the floor is 20 min alone on the machine); `make check` <= 2 min on 2 cores: its
own floor is about 3.5 min (the op-amp short form about 84 s, the sampler's short form 212-241 s, whose
CM-step Monte Carlo and 256-sample kT/C decks are ~420 deck-seconds). CI <= 15 min on 2 cores sits on the
line: 13.5 to 15.6 min in four dry runs. Reaching
them means simulating less (fewer corners or samples, shorter FFT decks), which the table's rules do not
allow without an engineering reason.

## Hold path: error budget, best follower, flip-around hold (issue 17)

### 13. The error budget, reproducible (`make holdpath`, reports/holdpath-budget.md)
New bench benches/holdbudget.spice.j2 (noiseless; an ideal VCVS copy of the hold node in the "iso" deck,
diagnostic only): (i) switch + 1 pF at the hold node, (ii) opamp_b from the isolated copy, (iii) the real
path, and the hold node in the real path; read instants 9.4 / 6.4 / 3.4 ns into hold in the same decks;
0.4 / 0.6 / 0.8 Vpp and vcm 0.6 / 0.7 / 0.8 V as extra decks. 5 corners (short form + sf/-40/1.62,
fs/125/1.62), 50 decks, 18 CPU-min (about 2.5 min on 8 free cores). At 0.8 Vpp, vcm 0.70 (limit 54 dB,
brief 54 dB), (i)/(ii)/(iii): tt 72.1/59.6/38.9, sf/-40/1.62 72.4/23.4/22.2, fs/125/1.62 64.9/27.8/25.1:
the independent study's figures reproduced to 0.1 dB. Kickback dominates at the short-form corners (hold
node 38.0-41.2 dB), the window at the two 1.62 V extremes (the follower alone 23.4 and 27.8 dB). The old
reports/holdpath-diagnosis.md (scripts never committed) and its figure are removed.

### 14. The best follower of this topology (`python -m fullrate.holdpath --sizing`, reports/holdpath-sizing.md)
Input pair W x1, x1/2, x1/4, x1/4 at L = 0.5, tail x1.5, each with the project's loopgain/step/icmr benches
at the three corners and a 24-sample offset MC; real path at vcm 0.6/0.7/0.8 at the 1.62 V corners.
Even with the common mode chosen per corner (a bound: a design has one), the best variant (W/4, L = 0.5)
reaches 37.0 dB at fs/125/1.62 (hold node there 55.8 dB: the missing term is the follower's window and
dynamics) and already misses offset (3.64 mV, limit 2), gain (48.6 dB, limit 60) and GBW (70 MHz, limit
100). The icmr bench's window at 1.62 V is narrower than the 0.8 Vpp signal for every variant (as built:
0.75 V at sf/-40, 0.53 V at fs/125), and the two windows (0.03..0.78 V, 0.63..1.16 V) share only
0.63..0.78 V, so no common mode keeps the signal inside both. Finding: a unity-gain PMOS-input follower
of this topology cannot meet the 54 dB row at 1.62 V; the window term makes it impossible at
sf/-40/1.62 and fs/125/1.62.

### 15. Flip-around hold (cells/th_flip.spice.j2, frontend_flip, `make flip`, `make flip-layout`)
Bootstrapped input switch (th_bootstrap's circuit and sizes), the 1 pF cap_mim_m3_1 from a (bottom plate)
to the virtual ground x (top plate), reset gate S2 (x-out, transmission gate, opamp in unity gain during
track, offset auto-zeroed), flip gate S3 (a-out). clke falls 0.4 ns before clk: the sampling instant is
set at x, a fixed potential. vref = 0.70 V (spec switches.flip.vref), inside opamp_b's ICMR at all 45
corners (common window 0.64..0.78 V). Cell layout: DRC 0/0 (Magic/KLayout), LVS unique match with
properties, guard rings pass, 7727 um2; frontend_flip with opamp_b: DRC 0/0, hierarchical LVS match,
extracted, 30747 um2.
With opamp_b the flip-around hold reaches 12.2 (ss/-40/1.62) to 31.5 dB (ff/125/1.8) pre-layout (limit 54,
brief 54): 0 of 45 corners. At tt 28.4 dB at the read instant, 23.8 dB 3 ns earlier, 17.7 dB 6 ns earlier:
the op-amp is still recovering at the end of hold. Waveform at tt/27/1.62: x swings 0.43..0.97 V at the
start of hold (charge sharing when S3 closes), out of the pair's input window, and x is 50 mV off vref at
the sampling edge (the op-amp must also pull the output back from the last held value during track).
Same bench with a single-pole, slew-limited model (reports/holdpath-flip-need.md, tt, noiseless):
100 MHz/50 V/us 37.0 dB, 100 MHz/100 V/us 56.8, 200/200 63.7, 400/400 68.9: the loop needs >= 100 V/us
at >= 100 MHz with no input capacitance and an ideal output; opamp_b has 114 MHz and 84 V/us at tt,
98 MHz and 51 V/us at sf/-40/1.62 (its own table) plus 0.3 pF of pair capacitance on x.
Tried and not kept: x tied to vref by a second gate (S4, 20/40 um) during track: 23.4 dB at tt/1.8
(was 28.4), 25.9 at tt/1.62 (was 16.9); the op-amp leaves track saturated (3.4 ns read: 2 dB).
After layout (reports/holdpath-flip-post.md; extracted R and C of frontend_flip, same bench), pre -> post:
tt 28.4 -> 23.4, ss/125/1.62 17.0 -> 13.8, ff/-40/1.98 28.1 -> 20.6 dB (limit 54, brief 54). A post deck
took about 3400 s wall on the shared machine (the schematic deck about 230 s).

### 16. Where it lands in the flow
`make holdpath` (budget), `make flip` (45 corners), `make flip-layout`, `python -m fullrate.holdpath
--sizing`, `python -m fullrate.flip --need`; `make run` calls the first three after the op-amp
post-layout check (cost: about 45 + 3 schematic decks and 3 extracted decks). The op-amp is a parameter
(`--opamp`, `--buffer`, default opamp_<flow.CENTRAL>). The datasheet gains a hold-path section: the flip
column beside the buffered paths, the budget table and one red row per corner that misses 54 dB, each
with its measured reason.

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

### Session 4: the bias current's mismatch, M6's length, Rz against Cc/CL, and the layouts' area (23-27)
Method as in 13-22: a driver under build/exp (not committed) sized a spec variant, rendered (a), (b) and ran
op, loopgain, step, outrange at tt/27/1.8, ss/125/1.62, ss/125/1.98, fs/125/1.62, fs/125/1.98,
sf/-40/1.62, fs/-40/1.62, with the Monte Carlo decks of fullrate/montecarlo.py (32 samples, `_mm`) at
sf/-40/1.62 and ss/125/1.62 where stated. Start: the committed spec of 22 (figures there).

### 23. Source of the GBW and slew sigma: the beta multiplier's PMOS mirror (design.l_bias_mirror: 2.5 um)
An op-point Monte Carlo (64 samples, sf_mm/-40 C/1.62 V, one `op` per sample reading the devices'
currents) of the committed (a): bias current I(MB1) sigma 6.75 %, tail I(M3) 5.94 %, I(M7) 5.78 %,
gm1 5.08 %, tail/bias ratio only 2.51 %. So the GBW sigma (6.2 % there) and the slew sigma (6.0 %) follow
the bias current itself, not Rz (21 named Rz's mismatch; Rz does move the GBW, see 25, but its
resistor's mismatch is small). Attribution by 4x-area variants (W and L x2, same W/L) of one pair of
devices at a time, bias-current sigma: MB1/MB2 6.14 %, RB 6.67 %, MB3/MB4 4.67 %: in variance, MB3/MB4
give 5.6 % (the PMOS mirror's Vt mismatch, gm/Id about 15 /V at 0.10 V overdrive, times the cell's gain
from the MB3:MB4 ratio to I), MB1/MB2 3.2 %, RB none.
Relation kept in sizing.size_opamp: MB3/MB4 at design.l_bias_mirror (2.5 um, 4x the gate area) with W
from an ngspice width sweep (sizing.wsweep) such that |Vgs| at the unit current equals the 1.25 um
unit's, so M3, M7, MB5 still copy the unit 1:1 (a plain same-W/L scaling gave them +15 % current: Vth
and lambda depend on L). Measured (op MC, same 64 seeds): bias 6.75 -> 4.60 %, tail 5.94 -> 4.61 %,
gm1 5.08 -> 3.89 %. The longer mirror also has less lambda: the corner spread of the supply current fell
(fs/125/1.98 533 -> 525 uA, sf/-40/1.62 296 -> 319 uA at the same tt current, +4 %).

### 24. M6 at L = 0.35 um (design.l_m6: 0.35)
Relation: C1 (n5) is mostly M6's gate, (W/L)6 L6^2 Cox at the same Vgs: 0.5 -> 0.35 um takes C1 down by
about 1.4x; the n5 pole (Rz with C1) and p2 move up. Measured (a) at 22's other keys: PM ss/125/1.62
59.86 -> 64.50, ss/125/1.98 59.72 -> 65.41, fs/125/1.98 60.79 -> 66.77 deg; (b) ss/125/1.98
57.96 -> 64.02 deg; cost: DC gain fs/125/1.62 61.00 -> 60.53 dB (limit 60), GBW sf/-40/1.62
101.8 -> 99.8 MHz. 0.42 um gave 62.5 deg. Shorter is not possible in this flow: the device
characterisation runs both models at every length and the lvt PMOS has no bin below 0.35 um.
Other PM levers measured at the same point (a, loop gain only): mirror L 1.0 +5.3 deg but the offset's
mirror term x1.5; mirror L 2.0 -3.0 deg; pair width x0.5 +10 deg but GBW -19 % and the offset;
Cc/CL 0.35 +2.4 deg, GBW -5 %.

### 25. Rz above the cancelling value, bought back with Cc/CL (design.k_rz 1.377, k_rz_track 1.2; cc_over_cl 0.42)
With M6 at 0.35 um the relation Rz = 1/gm6 + 1/(Cc |p2|) (zero on the computed p2) no longer sits at
the measured optimum. Rz sweep on (a) (RZ length x, Cc/CL 0.26; GBW sf/-40/1.62, PM worst of ss/125):
x0.85 112.5 MHz / 59.96 deg, x1.0 117.3 / 61.62, x1.15 123.4 / 62.51, x1.3 131.1 / 61.46, x1.5
144.6 / 57.1, x1.8 172.6 / 45.5. A zero moved below p2 lifts the loop gain near the crossing (GBW up
at every corner), and a larger Cc then trades that GBW back for phase: (Cc/CL, Rz x) = (0.30, 1.2):
GBW min 130.8 MHz, PM min 61.1; (0.32, 1.3): 125.4, 64.5; (0.36, 1.4): 136.5, 61.6; (0.40, 1.5):
123.5, 67.7; with the mirror back at 1.5 um and 0.82 mW (26): (0.42, 1.5): 123.4 MHz, 68.6 deg;
(0.44, 1.6): 144.8 MHz, 61.0 deg and settling 20.0 ns at sf/-40 (the doublet). Kept (0.42, 1.5 x the
length) = design.k_rz 1.377 x the relation's Rz (1537 Ohm): Rz is now k_rz (1/gm6 + 1/(Cc |p2|)) in
sizing.size_opamp. Cc/CL 0.42 also sets 7 tail units (the pair's gm1 target rises with Cc): W1
93 -> 138 um at 0.09 V, the offset's pair term falls and gm4/gm1 with it (offset sigma 1.94 -> 1.38 mV).
(b): the triode M8 tracks 1/gm6, so its Rz moves with the corner differently; its own factor,
design.k_rz_track (M8's W from the tt calibration at k x Rz): 1.0: PM 63.45 deg, settle sf/-40 25.2 ns;
1.2: 66.07 deg, 19.52 ns; 1.3: 63.89, 19.76 (with vdsat.rz 0.20; 0.28 was not better: 63.72 deg at
fs/125/1.62). Kept 1.2.
(b)'s rising step at sf/-40/1.62 stays the slowest edge (19.3 ns, a: 15.75): the step's top (0.85 V)
is above that corner's input window (0.76 V, 15) and M3 leaves saturation; while slewing M8 limits
the current into Cc (18).

### 26. Power 0.775 -> 0.82 mW (design.ab.power_budget)
Relation: slew and gm1 follow the tail current, the current row the worst corner (fs/125/1.98, 1.27x
tt after 23). Measured at 25's point (Cc/CL 0.40): (a) GBW sf/-40/1.62 117.7 -> 124.9 MHz, slew
59.0 -> 62.0 V/us, settle 18.1 -> 17.2 ns, worst current 524 -> 555 uA (limit 600); (b) 573 uA.

### 27. Layouts of this sizing (layout/opamp_a.yaml, opamp_b.yaml, fullrate/layout.py)
First placement (22's rows with MB3/MB4 interleaved as a sixth pmos row): 17085 (a) / 18155 (b) um2,
over the 15000 um2 row: the MB row (L = 2.5 um) set the pmos group's width and MS1 stuck out beside the
pair. Changes, area (a) / (b):
- pmos group 7 units wide: M3 x7; MB3/MB4 as two units each, cross-coupled over two rows beside M7
  units (common centroid of the bias mirror); M7 x19 (and MB5 for b); MS1 in the pair's vdd ring (same
  body): 14456 / 15434 um2.
- trunk columns shared (layout.plan): a net takes the column nearest the cell whose trunks it does not
  overlap in y (trunk_sep 1.0 um between two trunks in one column), so the bias nets of the nmos shelf
  and the pair's nets share columns: 14035 / 14779 um2. Test: tests/test_layout_shelves.py (shared
  columns in the clean cell with LVS match; planted fault: a negative trunk_sep puts every trunk in one
  column, LVS fails).
- placement `trunk_order: [n5, vss, n4]`: n5 and n4 nearest the cell with vss between them (20's 9 fF
  of n4 to n5). Measured effect on PM after extraction: (a) ss/125/1.62 62.57 -> 62.68 deg, i.e. the
  trunk adjacency was not where the ~6 deg goes in this sizing; not pursued further.
Both: DRC 0 in Magic and KLayout, netgen LVS unique match with properties, guard rings pass. KLayout
with the kit deck's floating_met check on (`-rd floating_met=1`, run by hand on the flow's GDS, not in
fullrate/verify.py): 0 items on both; the same run on a copy with one unconnected met2 rectangle added
reports 1 item (m2.x), so the check was active.
Post-layout (`python -m fullrate layout --topologies ab`), pre / post:
| corner | (a) PM deg | (a) GBW MHz | (b) PM deg | (b) GBW MHz | limit |
|---|---|---|---|---|---|
| tt/27/1.8 | 72.7 / 66.1 | 149.4 / 135.8 | 70.3 / 64.6 | 133.3 / 121.6 | PM >= 60, GBW >= 100 |
| ss/125/1.62 | 68.7 / 62.7 | 128.0 / 116.2 | 66.7 / 60.9 | 130.2 / 117.9 | |
| ff/-40/1.98 | - / 65.9 | - / 172.6 | - / 65.7 | - / 134.9 | |
Post-layout, every row at the three corners: (a) 9/9 (gain 63.9 dB, out range 1.10 V, slew 69.1 V/us,
settle 16.7 ns, current 476 uA, area 0.0140 mm2), (b) 9/9 (PM 60.9 deg at ss/125/1.62, the thinnest
margin, 0.87 deg; settle 17.9 ns; area 0.0148 mm2). The layout still costs 5.8..6.6 deg of PM.

### 28. Result at this spec: 45 corners, Monte Carlo over the table, post-layout
45 corners, pre-layout (check.run for (a), (b), all benches, offset 64-sample MC at tt): no FAIL row,
(a) 9/9 and (b) 9/9 at every corner. Worst corner of each row, (a) / (b):
| row | (a) | (b) |
|---|---|---|
| DC gain dB [>= 60] | 60.58 fs/125/1.62 | 60.58 fs/125/1.62 |
| GBW MHz [>= 100] | 123.4 sf/-40/1.62 | 113.9 sf/-40/1.62 |
| PM deg [>= 60] | 68.64 ss/125/1.98 | 66.65 ss/125/1.62 |
| out range V [>= 1] | 1.061 fs/125/1.62 | 1.061 fs/125/1.62 |
| slew V/us [>= 50] | 60.2 sf/-40/1.62 | 57.4 sf/-40/1.62 |
| settle ns [<= 20] | 15.7 sf/-40/1.62 | 19.3 sf/-40/1.62 |
| offset sigma mV [<= 2] | 1.59 (tt, 64 samples) | 1.59 |
| I uA [<= 600] | 554.5 fs/125/1.98 | 572.9 fs/125/1.98 |
| area mm2 [<= 0.015] | 0.0140 (layout) | 0.0148 (layout) |
Monte Carlo over the table (fullrate/montecarlo.py on that table: 64 samples, `_mm`, tt and each row's
worst corner), mean / sigma / 3-sigma value, limit in brackets; rows not shown pass with margin:
| corner | row | (a) | (b) |
|---|---|---|---|
| tt/27/1.8 | gbw MHz [>= 100] | 148.9 / 6.42 / 129.7 | 132.7 / 3.94 / 120.9 |
| tt/27/1.8 | pm deg [>= 60] | 72.74 / 0.60 / 70.94 | 70.31 / 0.57 / 68.62 |
| tt/27/1.8 | offset sigma mV, 95 % upper [<= 2] | 1.59, 1.926 | 1.59, 1.926 |
| sf/-40/1.62 | gbw MHz | 123.0 / 6.30 / 104.1 | 113.3 / 4.31 / 100.4 |
| sf/-40/1.62 | slew V/us [>= 50] | 59.92 / 2.35 / 52.86 | 57.2 / 2.13 / 50.81 |
| sf/-40/1.62 | settle ns [<= 20] | 15.47 / 1.81 / **20.89** | 19.32 / 0.53 / **20.91** |
| sf/-40/1.62 | offset sigma mV, 95 % upper | 1.659, **2.009** | 1.659, **2.009** |
| ss/125 (a 1.98, b 1.62) | pm deg | 68.68 / 0.52 / 67.12 | 66.70 / 0.42 / 65.43 |
| fs/125/1.62 | dc_gain dB [>= 60] | 60.58 / 0.065 / 60.39 | same |
From 22: GBW 3-sigma (a) 83.2 -> 104.1 MHz, slew 45.95 -> 52.86 V/us, PM 58.33 -> 67.12 deg, offset
upper bound 2.35..2.46 -> 1.87..2.01 mV. Post-layout at tt, ss/125/1.62, ff/-40/1.98: every row met
(27).
Still red (not signed off), with the measurements that bound them:
- settle 3-sigma at sf/-40/1.62, (a) 20.89 and (b) 20.91 ns. (a): the 64 samples spread evenly from
  11.9 to 18.3 ns (the last exit from the 0.1 % band moves from one ringing peak to the next), mean 15.5;
  (b): mean 19.3 ns on the rising edge. At that corner the step's top (vcm_bench + 0.25 = 0.85 V) lies
  above the input window (0.76 V), so M3 leaves saturation on the rising edge. vcm_bench 0.57 V takes
  (b) to 17.65 ns and (a) to 14.16 ns but the DC gain at fs/125/1.62 to 59.5 dB (limit 60); with the
  mirror overdrive at 0.11 V and vcm_bench 0.58 the gain holds (60.84 dB) and (b) settles in 17.86 ns,
  but (b)'s PM at ss/125/1.62 falls to 64.7 deg, below the ~66 deg that the layout's 5.8 deg needs.
- offset sigma at sf/-40/1.62: 1.659 mV, 95 % upper end 2.009 mV against 2 (tt 1.926, pass). The mirror
  at 1.6 um (l_mirror) gives 1.61 mV (upper end about 1.95) but (b)'s GBW 3-sigma there 99.3 MHz
  (limit 100) and (a)'s settle 3-sigma 21.8 ns: not kept.

### 29. The two Monte Carlo rows at sf/-40/1.62: pair length, mirror length, bench common mode (not kept)
Method as in 23-28 (spec variant -> sizing.size_opamp -> netlists -> benches at ss/125/1.62, ss/125/1.98,
fs/125/1.62, sf/-40/1.62 (tt and fs/-40/1.62 in the first runs), and the Monte Carlo decks of
fullrate/montecarlo.py at sf/-40/1.62, 64 samples, `_mm`, same seeds as 28). Start: the committed spec of
28. Rows: offset 95 % upper end <= 2 mV needs sigma <= 1.652 mV (x 1.2105 at 63 degrees of freedom);
settle mean + 3 sigma <= 20 ns. Both edges of (a) were read per sample: the slow edge is the rising one
in every sample (fall 11.9 .. 12.2 ns, rise 13.5 .. 18.5 ns), as for (b) (28).
Relations tried:
- Pair length design.ab.l_input (same W/L, so gm1 and the overdrive hold): the pair's Pelgrom term
  falls as 1/(W1 L1) = 1/L1^2, and M1's gds (the gain at fs/125/1.62, 15) falls with L1. From 1.0 ->
  1.1 um the offset variance fell 2.75 -> 2.43 mV^2, i.e. the pair term is ~1.8 of the 2.75 mV^2 at
  sf/-40 (19's split has moved to the pair since 25 lowered gm4/gm1).
- Bench common mode design.vcm_bench (one value for every corner): the windows at 1.62 V are
  0.37 .. 1.12 V (fs/125) and 0.01 .. 0.76 V (sf/-40); their common part 0.37 .. 0.76 V is narrower
  than the 0.5 V step, and its centre is 0.565 V: at 0.57 .. 0.58 V the step overhangs both ends by
  about the same (0.06 / 0.07 V at 0.58) instead of 0.09 V at the sf/-40 top (0.60).
- Mirror length l_mirror 1.5 -> 1.6 (overdrive from Vgs4 held, 8): the mirror term and its gds.
Measured (pre-layout, worst of the probe corners; MC at sf/-40/1.62 as mean / sigma / 3-sigma value),
(a) / (b); limits: gain >= 60 dB, PM >= 60 deg (post-layout costs 5.8 .. 6.0 deg at ss/125/1.62, 27),
GBW and slew 3-sigma >= 100 MHz, 50 V/us, settle 3-sigma <= 20 ns, offset sigma <= 1.652 mV:
| variant | gain fs/125/1.62 | PM worst (a) / (b) | MC GBW 3s (b) | MC settle 3s (a) / (b) | offset sigma |
|---|---|---|---|---|---|
| committed (28) | 60.58 | 68.64 / 66.65 | 100.4 | **20.89 / 20.91** | **1.659** |
| k_rz 1.25 (a only) | 60.58 | 68.03 / - | - | **20.76** / - | **1.659** |
| l_input 1.02 | 60.63 | 67.78 / 65.80 | **99.7** | **21.21 / 20.89** | 1.646 |
| l_input 1.10 | 61.42 | 64.39 / 62.74 | 101.3 | **22.25 / 21.28** | 1.557 |
| vcm 0.57, l_input 1.05 | **59.84** | 66.65 / 64.71 | 102.1 | 19.36 / 19.37 | 1.605 |
| vcm 0.57, l_input 1.05, l_m6 0.38 | **59.86** | 65.28 / 63.53 | 102.4 | 19.57 / 19.47 | 1.605 |
| vcm 0.57, l_input 1.05, l_mirror 1.6 | **59.92** | 66.16 / 64.12 | 101.0 | 19.37 / 19.85 | 1.560 |
| vcm 0.58, l_input 1.05 | 60.23 | 66.65 / 64.69 | 101.6 | **20.01** / 19.77 | 1.606 |
| vcm 0.58, l_input 1.08 | 60.54 | 65.45 / 63.53 | 102.1 | **20.28** / 19.72 | 1.573 |
| vcm 0.585, l_input 1.08 | 60.72 | 65.45 / 63.53 | 101.8 | **20.65** / 19.96 | 1.574 |
| vcm 0.58, l_input 1.05, l_mirror 1.6 | 60.32 | 66.14 / 64.10 | 100.5 | 19.85 / **21.01** | 1.561 |
(a)'s settle 3-sigma moves by +-0.5 ns between neighbouring variants: its samples' last exit from the
0.1 % band hops between ringing peaks of the rising edge (28), so the 3-sigma value is not monotonic in
the common mode. MC slew 3-sigma stayed >= 50.7 V/us and MC PM >= 67.7 deg in every variant.
Post-layout of the last row (`python -m fullrate layout --topologies ab`, spec variant not committed):
DRC 0 Magic and KLayout, LVS match, area 14001.5 (a) / 14757.4 (b) um2 (<= 15000); short form: (a) 9/9,
PM 63.9 / 60.2 / 64.0 deg at tt / ss/125/1.62 / ff/-40/1.98 (margin 0.25 deg), GBW worst 115.0 MHz,
settle 17.0 ns, offset 1.24 mV, current 477.5 uA; (b) 8/9: **PM 58.5 deg at ss/125/1.62** (60; tt 62.3,
ff/-40/1.98 63.7). The same layout run at vcm_bench 0.58 with the committed sizes gave PM 62.7 (a) /
60.9 (b) at ss/125/1.62, as 27: the common mode costs no PM, the pair's and mirror's gate area does
(~0.4 deg per 1 % of pair length for (b), 19).
Outcome: every variant that closes both rows for (a) takes ~2.5 deg from (b)'s PM (post-layout 58.5
deg at the last row), and the one that keeps (b)'s PM (l_input 1.02) puts (b)'s GBW 3-sigma at 99.7 MHz
and leaves settling red. So the last row is kept for (a) alone (30); (b) keeps the committed sizing and
its two red Monte Carlo rows (28).

### 30. design.a: (a)'s own keys over design.ab (spec design.a: vcm_bench 0.58, l_input 1.05, l_mirror 1.6)
fullrate/spec.py design_for: design.a's keys replace design.ab's for (a) only (design.b likewise, unused);
benches.bench_vcm takes design.a.vcm_bench for (a); devices.lengths characterises the lengths of both.
(b)'s netlist is unchanged but for the spec hash in its header; (a)'s is the last row of 29 (same text
but the header). Test: tests/test_montecarlo.py test_one_topology_keys_apply_to_it_alone (keys reach
(a) only; planted faults: vcm_bench 1.7 V, a key (a) cannot own, a negative length, a non-mapping).
Why 0.58 V holds for every corner: it is within 0.015 V of the centre of the part common to all 1.62 V
input windows (29); the gain row at fs/125/1.62 (the window's low end) keeps 0.32 dB through the longer
pair (M1's gds) and mirror.
Confirmed for (a) (FULLRATE_JOBS=3):
45 corners pre-layout (check.run, every bench, 361 rows in 339 s): 9/9 at every corner; worst: DC gain
60.32 dB fs/125/1.62 (>= 60), GBW 123.1 MHz sf/-40/1.62 (>= 100), PM 66.14 deg ss/125/1.62 (>= 60), out
range 1.059 V fs/125/1.62 (>= 1), slew 60.5 V/us sf/-40/1.62 (>= 50), settle 16.0 ns sf/-40/1.62 (<= 20),
offset sigma 1.50 mV tt (<= 2), current 555.5 uA fs/125/1.98 (<= 600), area 0.0140 mm2 (<= 0.015).
Monte Carlo over that table (fullrate/montecarlo.py, 64 samples; 24/24 rows; 3-sigma value, or the 95 %
upper end for offset), tt / ss/125/1.62 / sf/-40/1.62 / fs/125/1.62:
DC gain 64.9 / 64.3 / 64.3 / 60.1 dB (>= 60); GBW 128.4 / 113.9 / 104.0 / 119.5 MHz (>= 100); PM 68.6 /
65.0 / 72.4 / 66.7 deg (>= 60); slew 74.7 / 79.4 / 53.2 / 87.9 V/us (>= 50); settle 14.8 / 15.2 / 19.9 /
16.5 ns (<= 20); offset 1.81 / 1.78 / 1.89 / 1.81 mV (<= 2). Thinnest: gain 60.09 dB at fs/125/1.62
(0.09 dB) and settle 19.85 ns at sf/-40/1.62 (0.15 ns).
Layouts (`python -m fullrate layout --topologies ab`): (a) DRC 0 Magic and KLayout, LVS match, guard rings
pass, area 14001.5 um2 (<= 15000; was 14035.2); (b) rebuilt unchanged (14779.4 um2, DRC 0/0, LVS match).
Post-layout short form, (a) 9/9: PM 63.9 / 60.2 / 64.0 deg at tt / ss/125/1.62 / ff/-40/1.98 (>= 60; the
thinnest margin, 0.25 deg), GBW worst 115.0 MHz (>= 100), slew 68.8 V/us (>= 50), settle 17.0 ns (<= 20),
gain 64.3 dB, out range 1.10 V, offset 1.24 mV, current 477.5 uA, area 0.0140 mm2. (b) 9/9 as 27 (PM 60.9
deg at ss/125/1.62). (a) meets every row at 45 corners, in the Monte Carlo over the table and after
extraction; (b) keeps settle 3-sigma 20.91 ns and offset upper end 2.009 mV at sf/-40/1.62 (28).

### Session 5: (b)'s own keys, M8's length and (b)'s layout (issue 15, 31-34)
Method as in 23-29: a driver under build/exp (not committed) wrote a spec variant with a design.b block, sized (b)
with sizing.size_opamp, rendered the netlist and ran the project benches (op, loopgain, step, outrange) at
tt/27/1.8, ss/125/1.62, ss/125/1.98, fs/125/1.62, fs/125/1.98, sf/-40/1.62, fs/-40/1.62, the Monte Carlo decks
of fullrate/montecarlo.py (64 samples, `_mm`, the seeds of 28) at sf/-40/1.62, and the layout
(verify.build_cell: DRC, LVS, extraction) with the loop gain of the extracted netlist at ss/125/1.62 and tt.
Start: (a)'s keys for (b) (vcm_bench 0.58, l_input 1.05, l_mirror 1.6): pre-layout PM 64.09 deg at
ss/125/1.62, post-layout 58.46 deg (29: 58.5). Rows to close at sf/-40/1.62: settle mean + 3 sigma <= 20 ns,
offset sigma <= 1.652 mV (95 % upper end <= 2 mV); the post-layout PM >= 60 deg at ss/125/1.62 is what
(a)'s keys broke.
Where the layout's PM goes (extracted netlist of that start, top-level wiring capacitors of one net removed,
PM at ss/125/1.62, 58.46 deg with all): n5 +1.49 deg (36.4 fF of wiring), n4 +1.24 (30.5 fF), out +0.95
(177 fF), tail +0.57, ncc +0.32; the n4-n5 coupling alone (7.5 fF) +0.64; n5-tail (10.6 fF) +0.02.

### 31. M8 at L = 0.5 um (design.b.l_rz; sizing.size_opamp, MB6 at the same length)
Relation: at a given Rz the triode M8 has a fixed W/L (Rz = 1/(KP (W/L)8 Vov8)), so its gate area goes as L8^2;
in deep triode the channel charge splits between source and drain, about W8 L8 Cox / 2 on each side. The n5
side is part of C1 beside M6's gate, and C1 sets p2 and the n5 pole (24). MB6, M8's tracking diode, takes the
same length so Vth and Vov8 = Vov(MB6) still track (25). Measured (ngspice op at ss/125/1.62, vcm 0.58):
M8 Cgd (n5 side) 48.4 -> 11.2 fF, Cgs 42.1 -> 9.6 fF for L8 1.0 -> 0.5 um (W8 14.07 -> 6.76 um), beside
M6's Cgg 144.5 fF. Effect ((a)'s keys, k_rz_track 1.2, layout of 32's track order):
| L8 um | PM pre ss/125/1.62 deg | PM post ss/125/1.62 | GBW pre sf/-40/1.62 MHz |
|---|---|---|---|
| 1.0 | 64.10 | 58.94 | 113.9 |
| 0.5 | 65.17 | 59.95 | 116.0 |
| 0.35 | 65.15 | 59.88 | 117.4 |
Kept 0.5 (0.35 gives no more PM). Also in sizing.calibrate_m8: M8's W is calibrated at (b)'s own bench common
mode (benches.bench_vcm(spec, "b"), design.b.vcm_bench) instead of design.vcm_bench, which (b) no longer uses.

### 32. (b)'s layout: track order, the pair's finger width, the bias row beside the pair
- Track order in a channel (layout/opamp_b.yaml `track_order: [n5, tail, vss, n4, ncc]`, fullrate/layout.py
  track_nets): tracks were alphabetical, so n4 and n5 ran side by side along both pair rows and the mirror row.
  A channel with two or more listed nets now takes them in that order (others keep alphabetical: the bias
  rows are unchanged). n5 nearest the row: its stubs cross no other track. Post-layout PM at ss/125/1.62
  ((a)'s keys, L8 1 um): alphabetical 58.46, [n4, tail, vss, n5] 58.54 (also with M8 next to M5: 58.54),
  [n5, tail, vss, n4] 58.93 deg. Extracted n4-n5 coupling 7.52 -> 1.88 fF, n5 wiring 36.4 -> 31.4 fF; n4's rose
  30.5 -> 39.1 fF (its track now beside the vdd ring and tap strips) but costs less. Tests:
  tests/test_layout_shelves.py (track_nets; a reordered channel of the shelf test cell, DRC and LVS clean).
- The pair's finger width (design.b.w_finger_input 10 um, sizing: M1/M2 fingers up to it, in fours): 16
  fingers of 8.6 um instead of 28..32 of 4.6..4.9 um. The pair's units are half as wide, so are the n4, n5
  and tail tracks along its two rows; the gate-drain and drain-source capacitance inside the kit cells stays
  (it scales with the total width). The kit model's gain also rises with the finger width (narrow-width
  dependence of the lvt PMOS; bins at 3-5, 5-7 and >= 7 um); not traced further, measured at the kept keys
  (vcm 0.56, L8 0.5, k_rz_track 1.25, l_input 1.0), pre-layout:
  | fingers x um | gain fs/125/1.62 dB | PM ss/125/1.62 deg | GBW sf/-40/1.62 MHz |
  |---|---|---|---|
  | 28 x 4.94 | 59.17 | 66.88 | 120.1 |
  | 24 x 5.76 | 60.18 | 67.09 | 121.1 |
  | 20 x 6.92 | 61.30 | 67.27 | 122.0 |
  | 16 x 8.64 | 61.36 | 67.30 | 122.0 |
  The offset sigma does not move (Pelgrom on the total area: 1.612 / 1.613 mV at sf/-40/1.62).
- Area: the narrow pair left its shelf half empty and the taller fingers cost 15510 um2 (> 15000). The bias row
  (beta multiplier, start-up, MB6/MB7) is now its own vss-ringed group `bias` beside the pair (two rows), so
  the nmos shelf loses a row: 14381 um2 ((a)'s keys); passives beside the pair instead gave 15968 um2 (the
  trunk band widened). The bias nets reach their trunks by metal4 over the pair (quiet nets, crossings only).
Post-layout PM at ss/125/1.62 ((a)'s keys, L8 0.5, k_rz_track 1.2): 59.95 (track order only) -> 60.49 (16
fingers) -> 60.39 deg (bias group beside the pair). Extracted wiring of the kept layout against the start:
n5 36.4 -> 27.4 fF, n4 30.5 -> 32.4, tail 49.6 -> 35.4, n4-n5 7.52 -> 1.44 fF.

### 33. design.b: common mode, pair length, mirror and Rz on the recovered phase (spec design.b)
With 31 and 32 the gain row at fs/125/1.62 no longer needs the longer pair at a low common mode (l_input 1.05
of (a) cost (b) 1.8 deg after layout: 58.93 deg at 1.05 against 60.74 at 1.0, track order of 32, L8 1 um), and
the PM recovered is spent on Rz (GBW at sf/-40/1.62 under mismatch) and on the cold rising edge (common mode).
Measured (kept layout, 16 pair fingers, L8 0.5, l_input 1.0, l_mirror 1.6 unless named; MC at sf/-40/1.62,
3-sigma values; offset sigma with its 95 % upper end):
| variant | gain fs/125/1.62 dB | PM pre worst deg | PM post ss/125/1.62 | MC GBW 3s MHz | MC settle 3s ns | offset sigma (upper) mV |
|---|---|---|---|---|---|---|
| (a)'s keys, L8 0.5, k 1.15, 32 fingers, track order only | 60.32 | 65.22 | 60.14 | **99.15** | **21.51** | 1.561 (1.891) |
| vcm 0.58, k 1.2 | 62.02 | 67.63 | 62.32 | 101.6 | 19.91 | 1.613 (1.953) |
| vcm 0.57, k 1.25 | 61.70 | 67.31 | 61.92 | 103.5 | 19.20 | 1.611 (1.951) |
| vcm 0.57, k 1.3 | 61.70 | 66.23 | 61.18 | 104.8 | 19.36 | 1.611 (1.951) |
| **vcm 0.56, k 1.25 (kept)** | 61.36 | 67.30 | 61.90 | 104.0 | 18.82 | 1.610 (1.950) |
| vcm 0.57, k 1.25, l_mirror 1.7 | 61.77 | 67.04 | 61.63 | 102.2 | **20.12** | 1.572 (1.904) |
| kept + l_input 1.02 | 61.50 | 66.50 | 61.12 | 104.2 | 18.82 | 1.586 (1.921) |
| kept + l_m6 0.40 | 61.46 | 64.83 | **59.65** | - | - | - |
The first row (32 fingers, l_input 1.05) shows why Rz alone did not do it: k_rz_track 1.15 gives the PM
(60.14 deg) but the GBW's and the settling's 3-sigma fail at sf/-40/1.62 (settle sigma 1.22 ns: the last
exit from the band hops between ringing peaks). The k_rz_track sweep at that point (post PM / pre GBW
sf/-40): 1.1 60.14 / 111.4, 1.15 60.14 / 113.5, 1.2 59.95 / 116.0, 1.25 59.47 / 118.8. Not kept either:
Cc/CL 0.44 for (b) (8 tail units, the pair wider: PM 59.9 deg pre-layout at ss/125/1.62). l_mirror 1.7
trades the settling's spread for offset margin. l_input 1.02 buys 0.03 mV of offset margin for 0.8 deg of
post-layout PM (its MC sigma at ss/125/1.62 is 0.56 deg): the phase is the scarcer. M6 stays at 0.35 um (the
flow's shortest, 24): 0.40 um costs 2.5 deg pre-layout and puts the post-layout PM under the row. Kept design.b: vcm_bench 0.56, l_mirror 1.6, l_rz 0.5,
w_finger_input 10, k_rz_track 1.25 (l_input stays design.ab's 1.0). The offset row keeps 0.05 mV of margin
(upper end 1.950 mV at sf/-40/1.62), the thinnest of (b)'s rows.
Tests: tests/test_design_b.py (design.b's l_rz and w_finger_input reach (b)'s sizing only: M8 and MB6 at
l_rz, the pair's fingers within w_finger_input; (a)'s devices unchanged; planted faults: negative l_rz, zero
finger width).

### 34. Result for (b) at design.b: 45 corners, Monte Carlo over the table, layout, post-layout
45 corners, pre-layout (check.run on (b), every bench, offset 64-sample MC at tt; 361 rows in 358 s,
FULLRATE_JOBS=3): 9/9 at every corner. Worst corner of each row, limit in brackets (was, 28):
DC gain 61.36 dB fs/125/1.62 [>= 60] (60.58); GBW 121.9 MHz sf/27/1.62 [>= 100] (113.9 sf/-40/1.62); PM 67.30
deg ss/125/1.62 [>= 60] (66.65); out range 1.061 V fs/125/1.62 [>= 1] (1.061); slew 58.8 V/us sf/-40/1.62
[>= 50] (57.4); settle 17.1 ns sf/-40/1.62 [<= 20] (19.3); offset sigma 1.55 mV tt [<= 2] (1.59); current 574.4
uA fs/125/1.98 [<= 600] (572.9); area 0.0143 mm2 [<= 0.015] (0.0148).
Monte Carlo over that table (fullrate/montecarlo.py, 64 samples, `_mm`, tt and each row's worst corner:
fs/125/1.62 gain, sf/27/1.62 GBW, ss/125/1.62 PM, sf/-40/1.62 slew and settle): 30/30 rows pass. 3-sigma
values (offset: 95 % upper end of sigma), tt / fs/125/1.62 / sf/27/1.62 / ss/125/1.62 / sf/-40/1.62:
DC gain 65.03 / 61.16 / 64.66 / 64.50 / 64.47 dB (>= 60); GBW 123.5 / 133.1 / 107.8 / 122.9 / 104.0 MHz
(>= 100); PM 69.13 / 65.26 / 69.29 / 65.66 / 70.20 deg (>= 60); slew 72.4 / 86.4 / 63.0 / 77.5 / 52.0 V/us
(>= 50); settle 15.08 / 16.74 / 17.04 / 17.05 / 18.82 ns (<= 20); offset 1.874 / 1.857 / 1.920 / 1.856 /
1.950 mV (<= 2; sigma 1.547 / 1.533 / 1.585 / 1.533 / 1.610). The two rows of 28 at sf/-40/1.62: settle
20.91 -> 18.82 ns, offset upper end 2.009 -> 1.950 mV. Thinnest: offset at sf/-40/1.62 (0.050 mV), slew
3-sigma there (2.0 V/us), settle (1.18 ns).
Layouts (`python -m fullrate layout --topologies ab`): (b) DRC 0 in Magic and KLayout, netgen LVS unique
match, guard rings pass, area 14278.7 um2 (<= 15000; was 14779.4); (a) rebuilt unchanged (14001.5 um2, DRC 0/0,
LVS match). Post-layout short form, (b) 9/9: PM 65.8 / 61.9 / 66.8 deg at tt / ss/125/1.62 / ff/-40/1.98
(>= 60; 28: 64.6 / 60.9 / 65.7), GBW worst 126.3 MHz, slew 66.3 V/us, settle 16.9 ns, gain 64.5 dB, out range
1.10 V, offset 1.63 mV (24 samples), current 492.4 uA, area 0.0143 mm2. (a) 9/9 as 30 (PM 63.9 / 60.2 / 64.0
deg). (a)'s and (c)'s netlists are byte-identical to before but for the spec hash in their header.
Input window of (b) over the 45 corners (icmr bench): common part 0.356 .. 0.738 V (was 0.373 .. 0.760 V; the
top at sf/-40/1.62). The hold path's common mode and the flip-around hold's vref (0.70 V) stay inside it, 38 mV
below its top (was 60 mV).
Hold path with (b) as the buffer (check.hold_rows, pre-layout, short corners; the new and the previous
netlist in one session, same decks): th_bootstrap 42.5 / 43.5 / 43.8 dB (was 40.9 / 41.7 / 42.5), th_tgate
27.1 / 29.0 / 25.2 dB (was 26.9 / 29.4 / 25.1) at tt / ss/125/1.62 / ff/-40/1.98, limit 54: red before and
after (the hold path's own open rows), no loss from (b)'s change beyond run-to-run kT/C noise.
Still open for (b): nothing in the table; the offset row's margin (0.05 mV on the 95 % upper end at
sf/-40/1.62) is the thinnest.

## Session 4 (2026-12-16): differential sampler, device overstress and the TG's cold low-supply corner

Starting point (committed `make sampler`, 45 corners, kT/C on; rows in spec/frontend.yaml): sampler_diff_bs
sd_overstress 2.213 V at tt/-40/1.98 (limit <= 1.98, 30/45 red: every 1.8 V and 1.98 V corner, tt/27/1.8
2.018 V); sampler_diff_tg sd_overstress 2.120 V at fs/-40/1.98 (15/45, every 1.98 V corner) and sd_sndr
47.6 dB at sf/-40/1.62 (limit >= 54, brief 54; 2/45 with ss/-40/1.62). Measurements below: waveforms of
every device node written from the FFT deck (noise off, 8 or 64 samples) and the worst |Vgs|, |Vgd|, |Vds|
located in time; then the full study.

### S4.1 Where the overstress comes from (measured)
Every excursion past 1.98 V is a node pushed over VDD (or a floating node under ground) by the
gate-drain coupling of a fast clock edge, not a steady level:
- sampler_diff_bs, tt/-40/1.98: x (mi2n Vds) 2.207 V at 0.53 T, start of hold. ph1 falls, mi1 makes ckn
  rise in ~50 ps, and ckn couples through mi2's Cgd (2 x 26.5 um, the PMOS in triode carries half its
  channel charge to the drain) into x, which only mi2p holds at VDD: x peaks at VDD + 0.21 V before mi2n
  pulls it down. Next: p - g (mpg |Vgd|, mnp2 |Vgd|) 2.120 V at 0.03 T, start of track: in hold p = VDD
  and g = 0 by design, and the rising ph1 (driven by 12/24 um, itself 0.13 V over VDD) couples through
  mpp/mnp1 into p before mnp1 pulls p down. ckn (mi2's gate) 2.114 V the same way.
- sampler_diff_tg, fs/-40/1.98: clock-logic nodes: ck_b1 (ckb1's output, ckb2's gate) 2.121 V when the
  NOR output ck_nb rises in 30 ps (ckb1 is 1/2 um, its load 4/8 um of gate); ph2 2.100 V; the NOR pull-up
  stack midpoint ckna_m dips 0.11 V under ground while ph2 is high (xcknapb |Vgs|).

### S4.2 Fix in the bootstrap cell (fullrate/sampler.py size_clkgen, BOOT_WI1P_SCALE)
- ph1 driver (cka4) 12/24 -> 3/6 um in the bootstrap cell (the TG cell keeps 12/24: ph1 drives its
  2 x 90 um NMOS). Its load here is the two loops' mi1 and mpp/mnp1 (about 90 um of gate); the slower
  ph1 edge no longer lifts p. ph1 is not the sampling instant (ph1e is).
- mi1p (ckn's pull-up) at mi1n's width, 26.5 -> 13.25 um: ckn rises more slowly at the start of hold
  and mi2p holds x. ckn's fall at the start of track (x must rise before g) keeps the full NMOS.
Iterations (noise off, worst device V; tt/27/1.8 | fs/-40/1.98): committed 2.018 | 2.227;
mi1p 13.25 alone 1.988 (p-g) | 2.185; mi1p 6 2.026 | 2.226 (faster ph1, p-g worse); cka4 6/12 + mi1p
13.25 1.942 | 2.135; cka4 3/6 + mi1p 13.25 (kept) 1.916 | 2.099 (then x and the NOR midpoint, 0.12 V).
SNDR unchanged (noise off, 64 points): tt 93.8 -> 95.9, ff/125/1.62 89.5 -> 90.3, ss/125/1.62 90.4 ->
89.1 dB.
Tried and not kept: x without its pull-up mi2p (Abo-Gray's cascode source only pulled down): at the start
of track md1 (gate VDD) then conducts g into x until x reaches VDD - Vth, the charge comes from Cb and
bb falls to -0.59 V (mnp1 |Vgs| 2.39 V, mpp |Vds| 2.30 V at tt/27/1.8): worse. mi1n narrower (6, 3,
1.5 um): the same mechanism through a late x rise (mnp1 |Vgs| 2.28..2.61 V).

### S4.3 The TG at sf/-40/1.62 and ss/-40/1.62 (TG_NMODEL, TG_WP_SCALE)
Mechanism: on-resistance of th_tgate's devices (Wn 90, Wp 233 um) against vin at 1 mV Vds (ngspice dc,
bulk at the rails): sf/-40/1.62 14 Ohm (0.5 V), 45 (0.7 V), 155 (0.8 V), 185 Ohm (0.85 V), 137 (0.9 V); at
ss/-40/1.62 it peaks at 222 Ohm (0.8 V); tt/27/1.8 stays 14..35 Ohm. With the body effect at 0.8 V the
NMOS's Vth plus the lvt PMOS's |Vth| (0.75 V at sf/-40 before body effect) is about VDD: a conduction
gap near the top of the 0.5-0.9 V swing. The track-mode lag Ron*Ch*dv/dt then varies with the signal:
THD -47.7 dB (noise off), the SNDR is all distortion. Not the common mode (0.7 V is the spec's design
vcm, shared with the op-amp; the bench keeps it).
Fix: NMOS nfet_01v8_lvt (lower Vth closes the gap from below: sf Ron max 68 Ohm) and the PMOS at twice
th_tgate's width, 466 um (closes it from above). SNDR, noise off, 64 points (sf/-40/1.62 | ss/-40/1.62):
committed 47.7 | 50.2; lvt 59.9 | 52.1; lvt Wn 135 Wp 350 62.4 | 54.3; Wn 180 Wp 466 (standard NMOS)
52.0 | 55.2; lvt Wn 135 Wp 466 63.0 | 56.7; lvt Wn 180 Wp 466 64.0 | 55.8; lvt Wn 90 Wp 600 63.2 | 61.8
(but fs/-40/1.62 71.5 -> 68.7 against Wp 466); lvt Wn 90 Wp 466 (kept): ss/-40/1.62 58.8, fs/-40/1.62
71.5, tt 95.7 dB. Layout: PMOS 40 fingers of 11.65 um (ten per unit).

### S4.4 Result, 45 corners pre-layout, kT/C on (`make sampler`, FULLRATE_JOBS=2, 1141 s; with S4.6)
| cell | row | before (worst, corner, failing) | after | limit | brief |
|---|---|---|---|---|---|
| sampler_diff_bs | sd_sndr dB | 68.6 ss/125/1.8, 0/45 | 68.3 ff/125/1.62, 0/45 (tt 71.1) | >= 54 | 54 |
| sampler_diff_bs | sd_overstress V | 2.213 tt/-40/1.98, 30/45 | **2.106** ss/-40/1.98, **15/45** (every 1.98 V corner); 1.8 V corners <= 1.933, 1.62 V <= 1.773, tt 1.917 | <= 1.98 | none |
| sampler_diff_bs | sd_cm_rej dB | 91.7 | 93.9 tt/27/1.8 | >= 45 | none |
| sampler_diff_tg | sd_sndr dB | 47.6 sf/-40/1.62, 2/45 | 58.5 ss/-40/1.62, 0/45 (tt 71.8) | >= 54 | 54 |
| sampler_diff_tg | sd_overstress V | 2.120 fs/-40/1.98, 15/45 | **2.118** fs/-40/1.98, **15/45** (every 1.98 V corner); 1.8 V corners <= 1.936, 1.62 V <= 1.759, tt 1.922 | <= 1.98 | none |
| sampler_diff_tg | sd_cm_rej dB | 81.9 | 89.0 ff/-40/1.98 | >= 45 | none |
Phase order right at 45/45 for both cells. kT/C static check (256 samples, tt): held std / sqrt(2) x
.noise 0.962 (bs) / 0.962 (tg), against sqrt(2kT/C) 0.878 / 0.879: PASS.
The worst device at the 1.98 V corners is x of the bootstrap loop (mi2n |Vds|, 0.10..0.13 V over) or
the clock logic (ck_b1 0.12..0.14 V over VDD, the NOR stack midpoint 0.10..0.12 V under ground).

### S4.5 Why sd_overstress stays red at the 1.98 V corners (told plainly, limit unchanged)
At these corners the supply equals the limit, so any node that overshoots VDD by any amount fails the
row. A static CMOS inverter whose input rises while its output is high always overshoots: the input's
Cgd current can only return to VDD through the output PMOS once the node is above VDD, and the NMOS
conducts only after the input passes Vth. Measured with a plain fanout-4 inverter chain (1/2, 4/8,
16/32, 64/128 um, nfet_01v8 L 0.15, pfet_01v8_lvt L 0.35, with junction areas) at fs/-40/1.98: the
stage outputs overshoot VDD by 62 / 58 / 68 mV with a 0.2 ns input edge, 15 / 31 / 54 mV at 1 ns and
5 / 19 / 41 mV at 3 ns (the inner stages make their own edges). So no clocked CMOS sampler meets
"<= 1.98 V" at a 1.98 V supply with this definition; the rows stay in reports/unmet.yaml at the 15
corners with supply 1.98 V (0.10..0.14 V over). Whether the definition should exclude transient
excursions of a node past its own rail, or the rating be held at a supply-relative figure, is a change
of the row and needs the owner's written engineering reason; it is not made here.

### S4.6 Post-layout: the hold switch S3 (W3 in fullrate/sampler.py), 4 -> 16 um
The TG cell's post-layout FFT at its worst pre-layout corner, ss/-40/1.62 (not one of the three short
corners; run beside them with the same trnoise amplitude): 43.3 dB against 58.3 pre-layout (limit 54),
sf/-40/1.62 60.9 against 61.6. Noise off: 43.2 dB, THD -43.2 dB. Located by editing the extracted
netlist (diagnosis only, noise off): extracted resistors shorted 43.1 dB, supply resistors shorted 43.3,
all top-level extracted capacitors removed 56.6; removing only those on the a nodes 50.9, on out 48.1,
on the inputs 45.1 (the capacitance adds up, no single coupling); TG junction areas added to the
schematic 58.3 (not the cause). Waveforms: after ph2 rises, a settles to vcm with tau about 2 ns
post-layout (0.4 ns in the schematic); S3 at 4 um has 2.7 kOhm at ss/-40/1.62 (ngspice op, source at
vcm, gate at VDD), so the sample's residue on a at the read instant, through the nonlinear junctions on
a, is the distortion. Four S3 in parallel in the extracted netlist: 56.1 dB. Kept: S3 16 um in both
cells (4 fingers of 4 um; both layouts DRC 0 Magic / 0 KLayout, LVS match with properties, guard rings
pass). Re-extracted, noise off: sampler_diff_tg ss/-40/1.62 56.7 dB post (58.8 pre), THD -56.9 dB;
sampler_diff_bs ss/125/1.62 71.4 post (90.7 pre).
`make sampler-post` (3 short corners, kT/C on, same trnoise amplitude pre and post; layouts Magic DRC 0,
KLayout DRC 0, LVS match with properties, guard rings pass; bs 29 275 um2 721 C / 220 R, tg 13 536 um2
449 C / 148 R), post-layout SNDR (pre) against >= 54 dB, brief 54: sampler_diff_bs tt 70.1 (70.4),
ss/125/1.62 68.1 (70.1), ff/-40/1.98 72.8 (74.1); sampler_diff_tg tt 72.3 (71.8), ss/125/1.62 66.5
(69.3), ff/-40/1.98 72.8 (73.1). The TG at its worst corners, post-layout beside pre (post_study at those
corners): ss/-40/1.62 55.8 (58.4) dB, sf/-40/1.62 60.8 (61.6) dB: met, 1.8 dB margin post-layout.
The post-layout decks carry no device-rating probes (extracted device names), so sd_overstress is a
schematic figure only.
Tests run: tests/test_sampler.py (10 passed; the kit-device check now also admits nfet_01v8_lvt, the
TG's NMOS), tests/test_sampler_layout.py (4 passed).
For the list of figures not yet met (reports/unmet.yaml, regenerated by the full run): sampler_diff_tg
sd_sndr no longer fails; sampler_diff_bs sd_overstress fails at the 15 corners with supply 1.98 V only
(the 15 at 1.8 V now pass); sampler_diff_tg sd_overstress unchanged in its corners (15, all 1.98 V).

## Session 4: hold path (kickback mechanism, flip-around hold repaired)

Benches as in sections 13-15 of "Hold path" (noiseless budget decks unless named; 50 MS/s, 0.8 Vpp, tone
31/64 fs, 64-point coherent FFT, read instant a = 9.4 ns into hold, 2 pF load); limit 54 dB, brief 54 dB.
Corners: tt/27/1.8, ss/125/1.62, ff/-40/1.98 (short form), sf/-40/1.62, fs/125/1.62.

### 1. The kickback term of the buffered path is the follower's tracking error at the sampling edge
Hypothesis: in track opamp_b follows the hold node (24 MHz, up to 61 V/us) with a differential input
Vd ~ slope / (2 pi GBW); the pair's gate charge at the sampling edge holds that state, and when the buffer
settles in hold the difference returns onto the floating 1 pF node, nonlinearly because Vd is a large
fraction of the pair's overdrive. Measured (real-path budget deck with probes at the sampling edge):
- Vd = v(vhold) - v(out) 0.1 ns before the switch opens, and the hold-node SNDR (the kickback term; the
  switch is the design's, sized for 31/64 fs, in both decks; limit 54 dB):

| corner | Vd at 31/64 fs mV | hold node 31/64 fs dB | Vd at 3/64 fs mV | hold node 3/64 fs dB | kick rms mV | left by a cubic in the held value mV | left by a cubic in (held value, Vd) mV |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | -109 .. +121 | 45.5 | -8 .. +8 | 72.7 | 4.00 | 3.69 | 0.12 |
| ss/125/1.62 | -128 .. +105 | 49.0 | -8 .. +8 | 62.5 | 4.99 | 4.90 | 0.23 |
| ff/-40/1.98 | -102 .. +163 | 45.9 | -8 .. +7 | 79.8 | 3.03 | 2.52 | 0.09 |
| sf/-40/1.62 | -132 .. +328 | 48.6 | -71 .. +63 | 66.6 | 2.00 | 1.89 | 0.16 |
| fs/125/1.62 | -119 .. +99 | 47.4 | -8 .. +8 | 59.8 | 5.84 | 5.73 | 0.21 |

  (kick = hold node at the read instant minus the hold node 0.35 ns after the edge, 64 samples, 31/64 fs).
  At 10x lower slope the term is 12-34 dB smaller; the kick is a function of the follower's state at the
  edge (Vd), not of the held value alone, as the hypothesis says. (sf/-40/1.62: the signal leaves the
  window, so Vd is large even at 3/64 fs.)
Also measured: opamp_b's small-signal input capacitance as a follower (1 MHz, 2 pF load) is 128 fF at
0.3 V rising to 166 fF at 1.1 V (tt; ss/125/1.62: 133 -> 206 fF; fs/125/1.62: 194 fF at 0.3 V, 133 at
0.6 V; sf/-40/1.62: 142 -> 187 fF at 0.9 V): the tail node reaching VDD (top) and the pair leaving
saturation (bottom) make it nonlinear at both ends of the swing.

### 2. Tried on the buffered path, not kept: isolate and reset the buffer input in track
Transmission gate hold node -> buffer input in hold, a second one buffer input -> vcm (0.70 V) in track
(2/4 um; exp deck only). The buffer is static at the sampling edge (no Vd), and charge conservation leaves
only its settled input charge Q(V). Hold-node SNDR at tt 45.5 -> 47.8 dB, and the same 47.8 dB at 3/64 fs:
the dynamic term is gone, replaced by the static one, integral of (Cin(V) - linear) over the step from vcm,
about 4 fC on 1 pF. Buffer output, read a (limit 54): tt 44.8 -> 46.4, ss/125/1.62 47.0 -> 45.0, ff/-40/1.98
45.6 -> 47.6, sf/-40/1.62 22.5 -> 23.5, fs/125/1.62 46.3 -> 45.0 dB; read b (3 ns earlier) falls to 28-34 dB
because the follower now slews from vcm in hold. Hold-node common mode (budget section 4) moves the real
path by <= 1 dB, and the window term at sf/-40/1.62 (follower alone 23 dB) is not touched by either.
Conclusion: with opamp_b as a unity-gain follower on the hold node both the dynamic (tracking) and the
static (Cin(V)) charge of its input pair land on the 1 pF at about -46..-48 dB, and the window term makes
sf/-40/1.62 and fs/125/1.62 fail regardless: no change in the hold path's own circuit around a follower
reaches 54 dB. The flip-around arrangement removes all three (the op-amp inputs stay at vref), so the
work went there (3, 4). The buffered front ends (cells/th_bootstrap, th_tgate, frontend_*) are unchanged.

### 3. Why th_flip sat at 12 dB: x was not held at vref in track (circuit defect, measured)
Waveform of the old cell at ss/-40/1.62 (noiseless): during track x wandered 0.45 .. 1.2 V instead of
sitting at vref = 0.70 V; at the 64 sampling edges (50 ps before clke falls) x read 0.44 .. 1.24 V
(tt/27/1.8: 0.67 .. 0.74 V), with the signal's slope on it. Two causes:
(a) in track the sampling current C dvin/dt (up to 61 uA) flowed into the op-amp output through S2, so x
carried the op-amp's closed-loop output error at 24 MHz, a function of the slope, and that error is what
the bottom-plate edge sampled; (b) S2 was a transmission gate at 0.70 V on a 1.62 V supply: at -40 C both
halves sit near threshold (Vgs 0.92 V for the NMOS, Vsg 0.70 V for the low-Vth PMOS), so the reset loop
hardly closed. Not a bench defect: the bench's clocks and read instants are as documented.
Change (cells/th_flip.spice.j2, frontend_flip, fullrate/flip.py sizes, layout/th_flip.yaml):
- S4: x -> vref during clke (the bottom-plate edge at a fixed node; the sampling current goes into the
  vref pin, not the op-amp);
- S2: op-amp reset on its own input node (inn -> opo during clk), S5: x -> inn in hold: the op-amp is
  static at the sampling edge, its input gate charge carries no signal;
- S2, S4, S5 low-Vth NMOS 10/0.15 um (the node sits at 0.70 V at all corners);
- S7: op-amp output -> load pin in hold, S6: load pin precharged from vin in track (transmission gates
  20/40 and 10/20 um): in hold the op-amp no longer charges the 2 pF from vref.
Steps measured (noiseless, read a, limit 54): old cell tt 30.8, ss/125/1.62 16.8, ff/-40/1.98 31.8,
sf/-40/1.62 12.2, fs/125/1.62 23.1, ss/-40/1.62 11.9 dB;
S4 + split reset with transmission gates: tt 39.2, ss/-40/1.62 25.1 (x still off vref at -40 C);
the same with low-Vth NMOS gates: 42.5 / 29.8; plus S6/S7 (the kept cell): tt 42.9, ss/125/1.62 41.3,
ff/-40/1.98 43.5, sf/-40/1.62 45.0, fs/125/1.62 42.1, ss/-40/1.62 46.3 dB.
Larger S6/S7 (20/40, 40/80): tt 39.6, ss/-40/1.62 45.6 (not kept).
New check (tests/test_flip.py, slow): with opamp_b at ss/-40/1.62 x at the 64 edges stays within 20 mV
of vref (S4's Ron times C dvin/dt, linear in the slope; limit of the check 30 mV); planted fault S4 never
closing: 0.83 V, caught; the old cell: 0.44 .. 1.24 V.
With the new cell the bench reads the switch's own figure when the op-amp is fast: ideal 1 GHz / 1000 V/us
model 74.2 dB (tests/test_flip.py, slow test; switch alone 73.9), 50 MHz / 50 V/us model -8.3 dB.
45 corners with kT/C (`make flip`, this intermediate cell): worst 11.95 -> **41.7 dB** (ff/-40/1.8), best
49.7 (sf/-40/1.8, fs/125/1.98); 0 of 45 corners meet 54 dB (was 0 of 45).

### 4. What limits the repaired flip-around hold: the op-amp's settling in each half period
- The same cell at 25 MS/s (tone again 31/64 fs, so half the slope and twice the time): tt 80.7 dB,
  sf/-40/1.62 71.9 dB: no static error is left; the term is time.
- Reads 3 ns and 6 ns before the read instant: 36.9 and 21.9 dB at tt: the output is still settling at
  the read instant at every corner (45 of 45 rise by more than 3 dB from read c to read a).
- The op-amp output returns to vref in track and moves to the sample in hold: two steps of up to 0.4 V per
  period, each needing Cc to be recharged by the tail current (opamp_b slew 54..84 V/us).
- Tried, not kept (same cell, noiseless; vref / signal common mode, tt, ss/125/1.62, ff/-40/1.98,
  sf/-40/1.62, fs/125/1.62, ss/-40/1.62): 0.70/0.70 (kept) 43.1 41.5 43.7 45.1 42.3 46.4; 0.60/0.60 43.7
  44.2 46.1 38.8 44.1 42.3; 0.60/0.70 40.9 42.5 40.0 36.2 42.8 39.3; 0.55/0.60 42.5 44.3 44.0 35.1 43.7 39.1;
  0.55/0.70 40.3 42.6 38.9 31.8 41.3 35.2 dB. Lower values help the hot corners a little and cost the cold
  1.62 V ones more (the worst corner falls): vref stays 0.70 V. Track pulse 4.1 .. 8.1 ns instead of 9.1 (a longer hold):
  not monotonic, e.g. 6.1 ns gives tt 55.1, ff/-40/1.98 59.1 but ss/125/1.62 44.6 and sf/-40/1.62 39.6 dB
  (the op-amp's reset in track then does not finish): the 50 % clock stays.
After layout of this intermediate cell (superseded by 5; `python -m fullrate.flip --layout`): th_flip 7727 -> 9787 um2,
frontend_flip 30747 -> 35897 um2; DRC 0/0 (Magic/KLayout) and netgen LVS match for th_flip, opamp_b and the
assembly, guard rings pass. SNDR pre -> post with kT/C (limit 54, brief 54): tt 43.2 -> 38.9 (old cell
28.4 -> 23.4), ss/125/1.62 41.7 -> 40.5 (17.0 -> 13.8), ff/-40/1.98 43.9 -> 35.7 dB (28.1 -> 20.6). A post
deck took 430-470 s wall (the old one about 3400 s).
What an op-amp needs in the repaired loop (`python -m fullrate.flip --need`, reports/holdpath-flip-need.md,
tt, noiseless): 100 MHz / 100 V/us 55.0 dB (old cell 56.8), 200 / 100 72.7 (old 64.5), 400 / 400 74.0 (old
68.9): with >= 200 MHz and >= 100 V/us the bench now reads the switch's own figure (73.9 dB). opamp_b has
114-125 MHz and 54-84 V/us over the short corners (Issue 15 section 22), hence 41.7 dB worst.
Bench fix on the way (benches/opamp_ideal.spice.j2, diagnostic model only): its output state had no bound,
and the 50 V/us models wound up to about 3 V in the start-up and never recovered in the 5 lead-in periods
(first samples 3.1 and 2.4 V, SNDR -7 dB): the tt 50 V/us column read -7.2 / -6.8 / -6.5 dB for that
reason, not for the loop's recovery. The state is now held inside the supplies (a B-source clamp): 32.9 /
42.2 / 57.0 dB. The slow test's planted slow model (50 MHz / 50 V/us) still fails the 54 dB row (28.1 dB,
was -8.3) and the fast one still passes (74.1 dB); the holdpath test's 1 GHz model is unchanged (73.9 dB).

- Gate sizes and phases around the kept cell (noiseless, read a, tt / ss/125/1.62 / ff/-40/1.98 /
  sf/-40/1.62 / fs/125/1.62; kept cell 42.9 / 41.3 / 43.5 / 45.0 / 42.1 dB): S2, S4, S5 at 20 um 43.3 / 43.3
  / 43.9 / 44.2 / 44.7; S3 at 20/40 um 43.0 / 41.7 / 42.7 / 44.0 / 42.1; S7 with its own 4/8 um inverter
  42.9 / 41.2 / 43.5 / 45.1 / 42.0; S2 opened with clke 43.3 / 41.5 / 44.3 / 45.2 / 41.8 dB. At most 2 dB,
  none near 54: not kept (the wider gates cost area and their layout for about 1 dB at the worst corner).

### 5. The op-amp follows vin in track, its inputs reset to vref at the sampling edge (kept)
Relation: what (4) leaves is the op-amp's output and its Miller capacitor travelling vref -> sample in
every hold (and back in track). If the op-amp follows vin in track (inp = vin by S9, inn = opo by S2),
opo and Cc already sit near the sample when hold starts, and the hold phase only corrects the follower's
tracking error. The follower's input charge carries the signal (that is the buffered path's kickback, 1),
so it must not reach x: from the clke edge S10 puts inp on vref and S8 (on the NOR of clke and clkb, the
0.9 ns between the sampling edge and hold) puts inn on vref, with opo floating near the sample; only then
S5 joins inn to x. S2/S9 run on clke so that the follower stops at the sampling edge. S6 now uses the
bootstrap's own clock inverter (its extra inverter of (3) removed).
Measured (noiseless, read a, limit 54; tt / ss/125/1.62 / ff/-40/1.98 / sf/-40/1.62 / fs/125/1.62):
cell of (3) 42.9 / 41.3 / 43.5 / 45.0 / 42.1 dB; follower with S2/S9/S8 on clk (0.4 ns reset window)
65.2 / 49.1 / 54.9 / 51.1 / 44.5; the same at 20 um 59.0 / 52.2 / 53.9 / 50.5 / 48.9; on clke (0.9 ns
window, kept) 60.1 / 53.6 / 57.4 / 49.5 / 48.9 (ss/-40/1.62 48.3); on clke at 20 um 57.3 / 55.4 / 55.6 /
49.2 / 50.2 (not kept: 0.3 dB at the worst corner for the area).
45 corners with kT/C (`make flip`, before the break-before-make fix below): worst 41.7 -> 48.3 dB
(ss/-40/1.62); 41 of 45 corners met 54 dB (was 0). Still red: ss/-40/1.62 48.3, fs/125/1.62 48.8, sf/-40/1.62 49.6,
ss/125/1.62 53.4 dB: all at 1.62 V, where the follower in track leaves opamp_b's input window (top
0.75 V at sf/-40, bottom 0.37 V at fs/125; the 0.3..1.1 V signal does not fit either) and the tracking
error the hold phase must correct is large (read b, 3 ns earlier: 32 dB at sf/-40/1.62, 44 at fs/125/1.62).
(Layout of that cell: th_flip 12321 um2, frontend_flip 39694 um2, DRC 0/0, LVS match; post-layout tt
55.5, ss/125/1.62 41.2, ff/-40/1.98 53.2 dB.)

Break-before-make (found by the fast-model test, tests/test_flip.py): with S5 on clkb, S8 (on the NOR of
clke and clkb) opened one gate delay after S5 closed, so for that moment x was tied to vref while S3
already drove a: the ideal 1 GHz / 1000 V/us model read 57.8 dB instead of the switch's 73.9. S5's gate
is now the NOR of not-clkb and S8's gate (4 devices): ideal model 73.7 dB. With opamp_b (noiseless, read
a; tt / ss/125/1.62 / ff/-40/1.98 / sf/-40/1.62 / fs/125/1.62 / ss/-40/1.62): 60.1 / 53.6 / 57.4 / 49.5 /
48.9 / 48.3 -> 66.7 / 52.4 / 71.8 / 48.8 / 48.3 / 47.5 dB (the weak corners lose 0.6-1.2 dB: the overlap
had pulled x toward vref, which there happened to help; kept because the defect is one).
45 corners with kT/C (`make flip`, reports/holdpath-flip.md), the kept cell: worst **47.5 dB**
(ss/-40/1.62), **40 of 45 corners meet 54 dB**; red: ss/-40/1.62 47.5, fs/125/1.62 48.3, sf/-40/1.62 48.9,
ss/125/1.62 52.3, fs/27/1.62 53.8 dB (all at 1.62 V); tt/27/1.8 66.1, ff/-40/1.98 70.7 dB.
Layout: th_flip 12943 um2 (DRC 0/0 Magic/KLayout, netgen LVS match, guard rings pass), frontend_flip 40321
um2 (DRC 0/0, LVS match, extracted).
Tried, not kept: signal common mode 0.65 V (vref 0.70) at sf/-40/1.62, fs/125/1.62, ss/-40/1.62,
ss/125/1.62: 49.2 / 47.9 / 48.7 / 52.9 dB against 49.5 / 48.9 / 48.3 / 53.6 (before the fix above): no gain.

After layout (`python -m fullrate.flip --layout`, reports/holdpath-flip-post.md, kT/C): pre -> post
tt 67.3 -> 51.8, ss/125/1.62 52.2 -> 33.4, ff/-40/1.98 71.2 -> 53.2 dB (limit 54, brief 54; old cell
post 23.4 / 13.8 / 20.6). Post decks 430-510 s wall.
What an op-amp needs in the kept loop (`--need`, tt, noiseless, reports/holdpath-flip-need.md): 100 MHz /
100 V/us 72.7 dB, 200 / 50 57.1, 400 / 50 74.1; 100 / 50 40.8 dB: a 100 V/us op-amp at 100 MHz now reaches
the switch's figure (the intermediate cell of (3) needed 200 MHz).

### 6. Where the sndr rows stand (limit 54 dB, brief 54 dB)
| block | before (worst, corners met) | after | why still red |
|---|---|---|---|
| th_bootstrap (buffered, pre-layout) | 22.5 dB, 0/45 | unchanged (cell not changed) | follower's tracking kickback 45-49 dB (1), window at sf/-40/1.62 and fs/125/1.62 (budget) |
| th_tgate | 21.6 dB, 0/45 | unchanged | same follower on the hold node |
| post-layout buffered front ends (bootstrap / tgate) | 41.9 / 25.6 dB | unchanged, not re-run (cells not changed) | as above |
| th_flip (pre-layout, kT/C) | 11.95 dB, 0/45 | 47.5 dB (ss/-40/1.62), 40/45 pass | the follower-in-track leaves opamp_b's input window at the 1.62 V extremes (5) |
| th_flip-post (short corners, kT/C) | 13.8 dB (ss/125/1.62), tt 23.4, ff/-40/1.98 20.6 | tt 51.8, ss/125/1.62 33.4, ff/-40/1.98 53.2 dB, 0/3 | extraction costs 15-19 dB (pre 67.3 / 52.2 / 71.2): the extracted opamp_b is slower (Issue 15 section 20: GBW -11 %, slew -15 %, PM -5 deg) and the extracted th_flip adds capacitance on inn/x/opo; not analysed node by node for lack of time |
Files: cells/th_flip.spice.j2 (S2..S10, two NOR gates), cells/frontend_flip.spice.j2, fullrate/flip.py (sizes, report text),
layout/th_flip.yaml, benches/opamp_ideal.spice.j2 (diagnostic model bound), tests/test_flip.py;
reports/holdpath-flip.md, holdpath-flip-post.md, holdpath-flip-need.md, reports/layout/th_flip.*,
frontend_flip.* regenerated. reports/holdpath-budget.md is unchanged in content (the buffered path and
its bench are untouched; the 5-corner base decks above reproduce its (iii) column to 0.1 dB).

## Session 6 (2026-12-17): one offset definition, repeatable kT/C, count budgets, gates at their edges

### 6.1 The offset row: the upper end of the sigma's 95 % interval, 64 samples, in every run
Until now `make check` judged the sample sigma and the Monte Carlo over the table the upper end of its
95 % chi-square interval (`benches.sigma_ci`). One row, one reading: the stricter one everywhere
(`check.table_rows` judges `offset_sigma_hi95`). The upper end is 1.403 sigma at 24 samples and 1.211 at
64, so one definition also needs one count: the offset Monte Carlo takes `montecarlo.samples` (64) in
`make check`, `make quick`, `make layout`, the hold-path sizing and `make run` (spec comment).
Measured (tt, offset Monte Carlo, fixed seeds):

| block | 24 samples: sigma / upper end | 64 samples: sigma / upper end | limit |
|---|---|---|---|
| opamp_a | 1.360 / 1.907 mV | full run 1.54 (post-layout upper end) | <= 2 |
| opamp_b | 1.395 / 1.956 mV | 1.547 / 1.874 mV | <= 2 |
| opamp_b extracted | 1.633 / **2.291** mV | upper end 1.97 mV (`make layout`) | <= 2 |
| opamp_c | 1.720 / 2.413 mV | 1.828 / **2.214** mV | <= 2 |

At 24 samples the extracted opamp_b failed (sigma must be <= 1.425 mV to pass there); with 64 it passes by
0.03 mV. opamp_c's offset is now red in the 45-corner table too (it was red in the Monte Carlo already):
a new list entry, the same shortfall. The extracted netlist gives every finger its own mismatch draw, so
its samples differ from the schematic's; the 64-sample Monte Carlo decks of the extracted op-amps take
29 s each.

### 6.2 kT/C that repeats: TRRANDOM held values, the sizing re-derived
ngspice 45's TRNOISE gave other samples in every process whatever the seed; noise-limited SNDR figures
moved by up to 1.3 dB between identical runs (the README's "0.06 dB" held only for the distortion-limited
buffered rows). Every FFT bench (hold path, flip-around, sampler) now uses `TRRANDOM(2 NT 0 sigma 0)` after
`setseed`, the seed a CRC-32 of the spec seed with the bench, cell and corner (`trackhold.noise_seed`; the
deck's tag is left out, so pre/post-layout and fault/nominal pairs share one draw). A held source has the
one-sided density 2 sigma^2 NT sinc^2(f NT) (TRNOISE's interpolation gave sinc^4): `held_noise_gain`
integrates this shape against |H|^2 from `.noise`. Static check at tt, 256 samples, against kT/C from
`.noise`: th_bootstrap 1.07x (1.007x at 1024 samples), sampler bootstrap cell 1.08x, sampler tgate cell
0.97x. SNDR at tt before (two runs) -> after (identical in every run): th_bootstrap + opamp_b 42.51 / 42.42
-> 42.50; th_tgate + opamp_b 27.08 / 27.08 -> 27.08; flip + opamp_b 67.48 / 67.09 -> 66.72; sampler_diff_bs
70.87 / 70.06 -> 70.90; sampler_diff_tg 72.12 / 71.68 -> 70.81 dB: inside the draw spread of a 64-point
FFT (about 0.8 dB, 1 sigma). `make compare` holds dB rows to 0.01 dB. Noticed, left alone: th_tgate's
static kT/C check (no test runs it) reads 1.22x `.noise`; its noiseless held samples spread by 22 uV.

### 6.3 Runs bounded by counts
Every transient stops after `sim.TRAN_FACTOR` x tstop / maxstep timepoints (`stop after N`) and prints
the points it took; DC and operating points state ngspice's own iteration counts. The first full run at
factor 20 failed two decks by name: opamp_b's start-up ramp at fs/27/1.8 and fs/27/1.98 took 29 531
timepoints (39.4x; every other start-up deck 1.0-1.05x). From the waveform (fs/27/1.8): between 35 and
77 us of the 100 us ramp (supply 0.63..1.39 V) the buffer's output rings between 0.44 and 0.67 V (with and
without the start-up branch alike), then settles; the start-up figure (bias within 10 % of its operating
point) is met. The factor is 100 (2.5x over that deck). Noticed, left alone: opamp_b is not stable as a
unity-gain buffer below about 1.4 V supply at fs/27; no row covers supplies below 1.62 V.

### 6.4 Checks that could not fail, found while testing every gate at its edge
- The Monte Carlo PM row never counted 0 dB crossings, so a sample crossing three times passed. Each
  sample now prints its crossing count; a count other than 1 leaves the sample without a PM. All 64
  samples of a, b and c cross once at every Monte Carlo corner (PM figures unchanged).
- The sampler's phase-order check only wrote a note; clock phases out of order (or not measured) now fail
  the SNDR row. All 90 pre-layout sampler decks are in order.

## Issue 24: the flip-around hold's timing and vref from the spec, its clock phases from one pin

Benches: `fullrate/flip.py` and `benches/flipfft.spice.j2` (50 MS/s, 0.8 Vpp at 0.7 V, tone 31/64 fs, coherent
64-point FFT, 2 pF load, kT/C trnoise sized by the .noise run of the sampling network, opamp_b unchanged);
limit 54 dB, brief 54 dB. Figures are SNDR at read a unless named, in the corner order fs/125/1.62 /
ss/125/1.62 / sf/125/1.62 / sf/-40/1.62 / ss/-40/1.62 / fs/27/1.62 / tt/27/1.8 / ff/-40/1.98 (the corners
that failed or were thin before). Step 1 used the old cell with ideal bench clocks (an experiment deck
edited from the project's own, build/exp, not committed); from step 2 on the cell makes its own phases.

### 1. The independent study's levers, measured with the project's deck (ideal bench clocks)
| attempt | what changed | SNDR dB (corner order above) | worst |
|---|---|---|---|
| e0 | the committed cell: 50 % clock (track 9.1 ns, hold 9.5 ns), vref 0.70 | 44.0 / 47.7 / 60.3 / 49.2 / 49.2 / 48.6 / 67.2 / 68.3 | 44.0 (fs/125/1.62) |
| e1 | track 5.1 ns, hold 13.5 ns (clkb still 0.3 ns after clk), vref 0.55 | 58.6 / 58.5 / 56.6 / 58.0 / 66.0 / 62.3 / 62.9 / 68.2 | 56.6 (sf/125/1.62) |
| e3 | e1 + hold 0.5 ns later (S8 holds inn on vref longer) + S7 on a phase 4 ns into hold + S6 4x (40/80 um) | 63.7 / 65.4 / 67.6 / 62.6 / 63.7 / 68.2 / 72.0 / 75.8 | 62.6 (sf/-40/1.62) |

e0 reproduces the list's 44.0 dB; e1 the study's 56.2 dB at sf/125/1.62 (56.6 here) and e3 its 62.3 dB at
sf/-40/1.62 (62.6 here): both confirmed. e1's read b (3 ns earlier) is above its read a at tt (70.2 against
62.9) and sf/125/1.62 (64.9 / 56.6): with the 2 pF joined for the whole hold the output drifts late in the
hold; e3 removes that (the load joins later, precharged). The intermediate "hold 0.5 ns later alone" deck
was not re-run once the cell's template had changed (its effect is in e3 and in the sensitivity of 4).

### 2. The phases from one clock pin, kit devices only (cells/flip_clkgen.spice.j2, inlined in th_flip)
The bench now drives one pin, clk (high = track, switches.flip.track = 5.1 ns of 20 ns; the duty cycle is a
design choice, the brief fixes only fs). The cell makes, as the sampler's clock generator does, with a
cross-coupled NOR pair:
- clke (S4, S2, S9: the bottom-plate edge) = clk through NOR(not clk, clkb) and two inverters: track starts
  only after hold has ended;
- ck1 (the bootstrap loop's clock and S6) = clke four inverters later: the input switch opens after the
  bottom-plate edge;
- clkb/ckbn (S3, S5, Cb recharge) = NOR(clk, ck1) ANDed with its copy delayed by R1 (res_high_po 0.35 um)
  into C1 (MIM 7 x 7 um), switches.flip.hold_delay: hold rises after the input switch opened plus the RC,
  falls at once when clk rises;
- clkl/ckln (S7) = clkb ANDed with its copy delayed by R2 into C2 (MIM 14 x 14 um), load_delay; a PMOS resets C2
  in track;
- s5g = NOR(ckbn, nov delayed by two inverters): S5 closes two gate delays after S8 opened.
R = load_delay / (K_RC C) from the model equation of res_high_po (fullrate/sizing.py); K_RC = 0.8 measured.
Attempts (same 8 corners):
| attempt | what changed | SNDR dB | phases |
|---|---|---|---|
| c1 | first generator (K_RC 0.8, C2 10 x 10 um), tt only | tt 71.6 | hold 1.57 ns after the edge; S7 only 2.28 ns into hold (target 4): C2 does not recharge to VDD in the short track, so its RC starts part-way |
| c2 | K_RC 0.5 fitted to c1 (the wrong cause), hold_delay 0.45 ns, C2 14 x 14 um | 63.9 / 65.3 / 68.9 / 55.1 / 58.3 / 66.7 / 70.8 / 74.6 | S7 0.28 ns (fs/125) .. 2.5 ns into hold; S8-S5 gap 36 ps at ff/-40/1.98 (gate failed: >= 50 ps) |
| c3 | PMOS reset of C2; s5g from nov through two inverters | 62.8 / 58.1 / 57.1 / 56.6 / 58.2 / 66.5 / 68.7 / 74.1 | S7 5.3-7.0 ns into hold (K_RC = 0.77 measured once C2 starts at VDD): too late, as the study found |
| c4 (kept until its layout, 4) | K_RC 0.8, hold_delay 0.7 ns (RC 0.875 ns), load_delay 4 ns | 63.5 / 65.2 / 65.4 / 65.2 / 62.8 / 66.8 / 72.4 / 73.4 | S7 3.5-4.6 ns into hold, all in order |
c4 matches e3 within 2.6 dB at every corner (worst 62.8 against 62.6 dB), with the hold 1.5 ns
after the sampling edge at tt (e3: 1.4 ns) and the input switch 0.25 ns after it (e3: 0.4 ns).

Phase gate (flip.PHASE_ORDER, measured in every FFT deck at period N_LEAD, 50 % crossings): bottom-plate
edge before the input switch opens; the input switch open before hold; S8 open before S5 closes; hold
before S7; S7 before the read instant; the read inside hold and before S7 opens; hold ended before track
starts; S7 open before S6 closes. Each later event at least switches.flip.gap_min = 50 ps after the
earlier one, or the corner's row FAILS whatever its SNDR (flip.table_rows; datasheet red row in
holdpath.datasheet_section). Tests: every pair just past (gap_min - 1 ps: fails) and just inside (+1 ps:
passes), a phase that never switches, the row failing with a passing SNDR, and (slow) a planted R2 ten times
longer caught on the real cell.

### 3. 45 corners pre-layout with kT/C, cell c4 (superseded after layout by 6; result of the kept cell in 7)
**45 of 45 corners meet 54 dB; worst 63.0 dB at ss/-40/1.62** (was 38/45, 44.0 dB at fs/125/1.62); next
fs/125/1.62 63.4, ss/125/1.62 64.2, sf/125/1.62 65.2, sf/-40/1.62 65.5; tt 71.3, ff/-40/1.98 73.9 dB. Phases
in order at 45/45: sampling edge to input switch 0.18..0.37 ns, edge to hold 1.25..1.82 ns, hold to S7
3.40..4.83 ns, hold 13.00..13.54 ns (the RC delays spread +-17 %, the gate chains about 1.5x); tightest gap 93
ps (S8 open to S5 closing, ff/-40/1.98). Read c (6 ns earlier) is 3 dB or more below read a at every corner:
the op-amp settles through the hold and the margin sits at its end, as the study said. Cross-check: the
ideal-clock bench e3 (an independent clock source) gives the same figures within 2.6 dB at the 8 corners.

### 4. Layout and post-layout, first cell (c4 sizes; `python -m fullrate.flip --layout`)
th_flip with the clock generator (layout/th_flip.yaml: its NMOS in the vss ring, PMOS in the vdd ring, R1/R2
and C1/C2 in their own shelves) 37418 um2 (was 12943), frontend_flip 59757 um2; DRC 0 in Magic and KLayout,
netgen LVS unique match with properties, guard rings pass, extracted (R and C). Post-layout FFT with kT/C at
the spec's post corners (switches.flip.post_corners), pre -> post: tt 72.2 -> 44.2, ss/125/1.62 64.5 -> 40.8,
ff/-40/1.98 74.7 -> 49.9, sf/-40/1.62 65.1 -> 33.2, ss/-40/1.62 62.8 -> 33.0, sf/125/1.62 66.0 -> 41.6 dB:
0 of 6 (reports/holdpath-flip-post.md of that run).
Where it went (ss/-40/1.62, the worst; kT/C on unless said):
- split: extracted th_flip with the schematic opamp_b 33.9 dB, schematic th_flip with the extracted
  opamp_b 62.9 dB: the loss is th_flip's layout, not the op-amp's;
- budget (noiseless, `--budget`, reports/holdpath-flip-budget.md method): schematic s 70.5, s+q 71.8, a 62.9,
  out 63.3 dB (hold settling the largest added term, 63.5 dB); extracted s 64.9, s+q 41.3, a 31.7, out 33.0 dB:
  charge moved onto C in hold 41.3 dB and hold settling 32.2 dB;
- phases measured in the extracted deck (the same gates' nets, EXTRACTED_PROBES): sampling edge to input
  switch 1.00 ns (schematic 0.29), edge to hold 5.06 ns (1.62), hold to S7 7.28 ns (3.93), hold 10.0 ns
  (13.2): the order held, but the hold started 3.4 ns late and was 3.2 ns shorter, so the op-amp had 10 ns
  instead of 13 and S8 held inn on vref while opo floated for 5 ns;
- cause: every net of the cell runs through the trunk channel of a 450 um tall cell; extracted, the clock
  generator's nets carry 47-117 fF of wiring each (ck_nb 47, ck_nbn 76, ck_r1 71 fF, clkb 117 fF), driven
  by 1/2 um gates and a 1/4 um NOR: each stage several hundred ps at 1.62 V, -40 C, and ck_r1's wiring added
  70 % to C1.

### 5. The clock generator sized for its wiring, first step: 2/4 um gates (not kept)
No gate below 2/4 um (NORs 2/8), the cell's own NORs and inverters (nov, s5g, ckne) 4/8, C1 one 14 x 14 um
MIM unit, and R1, R2 from K_RC R (C + C_WIRE) with C_WIRE = 70 fF (the extracted wiring on ck_r1, ck_r2).
Pre-layout (c5, 8 corners): 64.4 / 66.0 / 69.8 / 61.2 / 62.4 / 67.8 / 72.3 / 73.9 dB, phases in order.
Extracted (noise on), ss/-40/1.62 / tt / sf/125/1.62: 38.1 / 50.5 / 48.4 dB (were 33.0 / 44.2 / 41.6); edge to
hold 3.29 / 2.67 / 3.38 ns, hold to S7 5.51 / 5.15 / 5.90 ns, hold 11.95 / 12.42 / 11.88 ns (pre 1.45, 3.4, 14.0).
Budget at ss/-40/1.62 after layout: s 64.0, s+q 48.7, a 39.4, out 38.1 dB; added: q 48.8, hold settling
39.9, S7 and load 44.0 dB: still the late, short hold.

### 6. Gates 4/8 um minimum, hold_delay 0.2 ns, load_delay 3 ns (kept)
Gates of the generator 4/8 um (NORs 4/16, clke/ck1 drivers 12/24, clkb/clkl 16/32), C1 back to 7 x 7 um
(R1 0.59 um), and the two RC targets cut so that the extracted phases land where the schematic ones of c4
were: hold_delay 0.7 -> 0.2 ns, load_delay 4 -> 3 ns (spec; the reasons are written there). th_flip 42414
um2, frontend_flip 66622 um2, DRC 0/0, LVS match.
| c6 | SNDR dB | edge to hold ns | hold to S7 ns | hold ns |
|---|---|---|---|---|
| pre-layout, 8 corners (order above) | 60.5 / 60.9 / 57.9 / 64.8 / 66.0 / 60.6 / 59.1 / 60.1 | 0.56-0.98 | 2.52-3.17 | 13.9-14.2 |
| extracted ss/-40/1.62, tt, sf/125/1.62 | 50.1 / 58.9 / 49.9 | 1.82 / 1.48 / 1.90 | 4.09 / 3.92 / 4.44 | 13.16 / 13.45 / 13.09 |
The extracted phases now match what e3 and c4 had before layout; post-layout ss/-40/1.62 38.1 -> 50.1, tt
50.5 -> 58.9, sf/125/1.62 48.4 -> 49.9 dB. Pre-layout the worst of the 8 falls from 61.2 to 57.9 dB (the
schematic's hold now starts only 0.6-1.0 ns after the edge, e1's timing: the hot corners' frozen charge).
The schematic and the layout cannot both sit at the study's timing with one RC target while the wiring adds
~1 ns of gate delay: the layout's timing was chosen (it is the one that is built).
Budget after layout (noiseless): ss/-40/1.62 s 64.4, s+q 56.9, a 51.3, out 50.1 dB, added: q (frozen input
charge, S5) 57.7, hold settling 52.7, S7 and load 56.1 dB; sf/125/1.62 s 65.2, s+q 55.1, a 52.0, out 49.9,
added q 55.6, settling 55.0, load 53.9 dB; tt s 66.2, s+q 58.2, a 60.7, out 58.9, added q 58.9, load 63.6 dB.

### 7. Result of the kept cell (c6 sizes; reports/holdpath-flip.md, holdpath-flip-post.md)
Pre-layout, 45 corners, kT/C (`python -m fullrate.flip --all`): **45 of 45 meet 54 dB, worst 57.7 dB at
ff/27/1.62** (then sf/125/1.62 58.2, ff/-40/1.62 58.2; tt 59.3, ff/-40/1.98 60.0, ss/-40/1.62 65.4 dB); phases
in order at 45/45: edge to input switch 0.14..0.27 ns, edge to hold 0.56..0.98 ns, hold to S7 2.44..3.30 ns,
hold 13.92..14.22 ns; tightest gap 81 ps (S8 open to S5 closing, ff/-40/1.98; gate 50 ps).
Post-layout (`python -m fullrate.flip --layout`, the spec's six corners, kT/C), pre -> post: tt 59.5 -> 59.6,
ff/-40/1.98 60.2 -> 60.1 (pass), ss/125/1.62 61.4 -> **49.5**, sf/125/1.62 58.0 -> 49.9, sf/-40/1.62 64.7 -> 49.9,
ss/-40/1.62 66.1 -> 49.9 dB (FAIL): **2 of 6** (was 1 of 3 at 28.8 dB worst). Phases in order after layout
at all six (edge to hold 1.09..2.05 ns, hold to S7 3.88..4.44 ns, hold 13.0..13.75 ns).
Error budget at the worst post-layout corner, ss/125/1.62 (`python -m fullrate.flip --budget ss/125/1.62`,
noiseless, reports/holdpath-flip-budget.md; same method as reports/holdpath-budget.md: SNDR of each running
sum in the same deck, added error 1/S_added = 1/S_out - 1/S_in), read a:
| netlist | s (sampled charge) | s+q | a = s+q+x | out | added by q (frozen input charge, S5) | added by x (hold settling) | added by l (S7, load) |
|---|---|---|---|---|---|---|---|
| schematic | 66.4 | 60.6 | 61.3 | 61.1 | 61.9 | - | 76.6 |
| extracted | 62.2 | 55.5 | 51.5 | 49.4 | 56.5 | 53.8 | 53.5 |
After layout no single term dominates: hold settling (53.8 dB) and S7 with the load (53.5 dB) each alone sit at
the limit, the charge moved onto C in hold adds 56.5 dB, and the sampled charge itself (the sampling instant
and the switch: 62.2 dB, 66.4 before layout) is the smallest loss. 3 and 6 ns earlier the extracted hold
settling term is 44.8 and 36.4 dB: the op-amp is still settling at the read instant. Cross-check: the
noiseless budget deck's out, 49.4 dB, against the kT/C FFT deck of the same netlist, 49.5 dB; its phases
(extracted: edge to hold 2.05 ns, hold to S7 4.13 ns, hold 13.0 ns) against the post FFT deck's (2.05, 4.13,
13.00 ns). The post-layout rows stay on reports/unmet.yaml (th_flip-post, 4 of 6, worst 49.5 dB) with this
cause; th_flip (pre-layout) leaves the list (45/45).

### 8. What is left for part 2 (issue 25)
- The four 1.62 V post-layout corners (49.5-49.9 dB): three terms of ~54 dB each, so one lever will not do;
  the op-amp gets about 1 ns less hold after layout (13.0 against 13.9 ns) and S7 joins 1.3 ns later.
- th_flip's layout is 42414 um2 (the first cell 12943): every net runs through one trunk channel of a tall
  narrow cell; a placement that keeps the clock generator's nets local (its own group beside the switches)
  would cut both area and the wiring that shifts the extracted phases (see 4-6).
- Not re-run with the kept cell: the ideal-clock step "hold 0.5 ns later alone" (1), and single-key
  sensitivities of the kept cell (vref, track, hold_delay, load_delay one at a time).

### 9. After merging main (count budgets, seeded kT/C source)
The flip decks now carry `stop after N` and the seeded TRRANDOM kT/C source of main (no wall-clock timeouts;
the flip's own `timeout` arguments and POST_TIMEOUT are gone). Re-run of the kept cell's schematic decks
(kT/C on): tt/27/1.8 59.9 dB (59.3 with the old TRNOISE source), ss/125/1.62 60.6 (61.4), ff/27/1.62 57.8
(57.7, the 45-corner worst); phases identical to the ps; 48 308 timepoints at tt, inside the deck's budget.
The 45-corner and post-layout tables (reports/holdpath-flip*.md) are from the runs before the merge (TRNOISE):
the next full run regenerates them with the seeded source.
