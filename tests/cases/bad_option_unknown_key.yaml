# FullrateHoldStudy specification: the one input of the study.
# `brief:` is the user's figure, never edited. `limit:` is the figure checked; it may differ from
# `brief:` only where `revised:` gives the milestone-1 engineering reason (reports/milestone-1.md).
# After milestone 1 the limits are fixed.
version: 1
seed: 20261216
montecarlo:
  samples: 64            # full study; the short form (make check) uses short_samples
  short_samples: 24
supply:
  vdd: 1.8               # V, nominal
load:
  cl: 2.0e-12            # F, the brief's op-amp load
corners:
  process: [tt, ss, ff, sf, fs]
  temp: [-40, 27, 125]   # C
  vdd: [1.62, 1.8, 1.98] # V (1.8 V +/- 10 %)
  short:                 # the short form CI runs: typical and two extremes
    - {process: tt, temp: 27, vdd: 1.8}
    - {process: ss, temp: 125, vdd: 1.62}
    - {process: ff, temp: -40, vdd: 1.98}
supply_options:         # the brief's next release: described, not yet built (fullrate/spec.py check_option)
  hv33:
    name: 3.3 V thick-oxide option
    built: false         # every row, block and view below is on reports/unmet.yaml as `not built` until true
    vdd: 3.3             # V, nominal
    vdd_max: 3.63
    corners:
      vdd: [2.97, 3.3, 3.63]   # V (3.3 V +/- 10 %); process and temperature as the study's: 45 corners
    devices:
      nmos: sky130_fd_pr__nfet_g5v0d10v5
      pmos: sky130_fd_pr__pfet_g5v0d10v5
      l_min: 0.5         # um, the thick-oxide devices' shortest channel
    blocks: [opamp, th]  # held to the table's op-amp rows (gain ... area) and the hold path's SNDR row
    views: [layout, drc, lvs, post_layout]   # per block: Magic layout, DRC (Magic and KLayout), netgen LVS, extraction
table:
  dc_gain:
    name: DC open-loop gain
    brief: 60
    limit: 60
    unit: dB
    direction: min
    bench: loopgain
    blocks: [opamp]
  gbw:
    name: Unity-gain frequency of the loop gain
    brief: 100
    limit: 100
    unit: MHz
    direction: min
    bench: loopgain
    blocks: [opamp]
  pm:
    name: Phase margin, unity-gain buffer, 2 pF
    brief: 60
    limit: 60
    unit: deg
    direction: min
    bench: loopgain
    blocks: [opamp]
  out_range:
    name: Linear output range (open-loop gain above half its peak)
    brief: 1.0
    limit: 1.0
    unit: V
    direction: min
    bench: outrange
    blocks: [opamp]
  slew:
    name: Slew rate, 10-90 %, slower edge
    brief: 50
    limit: 50
    unit: V/us
    direction: min
    bench: step
    blocks: [opamp]
  settle:
    name: 0.1 % settling of a 0.5 V step, unity gain, 2 pF
    brief: 20
    limit: 20
    unit: ns
    direction: max
    bench: step
    blocks: [opamp]
  offset_sigma:
    name: Input offset, mismatch sigma
    brief: 2
    limit: 2
    unit: mV
    direction: max
    bench: offset_mc
    blocks: [opamp]
  i_amp:
    name: Amplifier supply current (amplifier and bias)
    brief: 600
    limit: 600
    unit: uA
    direction: max
    bench: op
    blocks: [opamp]
  area:
    name: Area
    brief: 0.015
    limit: 0.015
    unit: mm2
    direction: max
    bench: area
    blocks: [opamp]
  sndr:
    name: Hold-path SNDR, 50 MS/s, 0.8 Vpp near-Nyquist tone, coherent 64-point FFT
    brief: 54
    limit: 54
    unit: dB
    direction: min
    bench: holdfft
    blocks: [th]
  # block `sampler`: the next release's differential bottom-plate sampler (cells/sampler_diff.spice.j2,
  # fullrate/sampler.py). Rows the brief gives no figure for have `brief: null` and their reason.
  sd_sndr:
    name: Differential sampler SNDR, 50 MS/s, 0.8 Vpp differential near-Nyquist tone, coherent 64-point FFT
    brief: 54
    limit: 54
    unit: dB
    direction: min
    bench: sampler_fft
    blocks: [sampler]
  sd_cm_rej:
    name: Rejection of a 0.1 V input common-mode step in the held differential voltage, worst mismatch sample
    brief: null
    limit: 45
    unit: dB
    direction: min
    bench: sampler_cm
    blocks: [sampler]
    revised: >-
      Added row (the brief gives no figure). A 0.8 Vpp differential tone is 0.283 V rms; at the 54 dB
      SNDR limit the noise and distortion total 0.566 mV rms. A 0.1 V input common-mode step may move
      the held differential voltage by no more than that: 20 log10(0.1 / 0.566e-3) = 44.9 -> 45 dB.
  sd_overstress:
    name: Worst |Vgs|, |Vgd| or |Vds| of any sampler device after the first clock period
    brief: null
    limit: 1.98
    unit: V
    direction: max
    bench: sampler_fft
    blocks: [sampler]
    revised: >-
      Added row (the brief gives no figure). The study's own supply range ends at 1.98 V (1.8 V + 10 %),
      the most the 1.8 V devices are run at; no terminal pair over the channel may exceed it. Gate to
      bulk of the bootstrapped switches is not held to it (the inverted channel shields the oxide from
      the bulk in track; the gate sees Vgs), as in the single-ended study.
topologies:
  a:
    name: Miller, res_high_po nulling resistor
    rz: res_high_po
  b:
    name: Miller, tracking triode-NMOS nulling resistor
    rz: tracking_nmos
  c:
    name: Indirect compensation through a cascode node
    rz: none
switches:
  bootstrap:
    name: Bootstrapped NMOS switch
  tgate:
    name: Transmission gate
  flip:                  # the brief's next-release hold (fullrate/flip.py), held to the same sndr row
    name: Flip-around hold (bootstrapped input switch, bottom-plate sampling, op-amp in the loop)
    vref: 0.70           # V, op-amp input common mode: inside opamp_b's ICMR at all 45 corners (0.64..0.78 V common window, reports/figures/opamp_b.md)
hold:
  ch: 1.0e-12            # F, cap_mim_m3_1
  fs: 5.0e+7             # Hz
  npts: 64
  amplitude_vpp: 0.8
  cycles: 31             # odd and prime to 64: fin = 31/64 * fs = 24.22 MHz
design:
  # the designer's choices; everything else follows from the coded hand analysis
  nmos: sky130_fd_pr__nfet_01v8
  pmos: sky130_fd_pr__pfet_01v8_lvt     # low-Vth PMOS: the standard one leaves no ICMR at 1.8 V
  l: 1.0                 # um, signal devices: the lvt PMOS has lambda 0.33/V at 0.5 um, 0.12/V at 1 um
  l_bias: 1.0            # um, bias devices
  l_mirror: 1.25         # um, NMOS mirror M4/M5: its mismatch dominated the offset sigma at 1.0 (design-log, session 2)
  power_budget: 0.775e-3 # W at 1.8 V: worst corner (fs/125 C/1.98 V) 1.35x the tt current; m3 = 6 bias units (design-log, session 2)
  bias_fraction: 0.1     # bias branch current / total
  vdsat:                 # overdrives; M6 takes the mirror's (same Vgs: no systematic offset),
    input: 0.10          # V, input pair, moderate inversion: gm/Id and ICMR
    mirror: 0.12         # V, M4/M5 (ICMR low end = Vthn + this - |Vthp|; sets M6 overdrive: output low end)
    tail: 0.10           # V, M3 and every PMOS current source (ICMR high end, output high end)
  gbw_design: 1.3e+8    # Hz, design target above the limit for corner margin
  cc_over_cl: 0.32       # PM margin for the 6-unit tail (design-log, session 2)
  vcm: 0.70              # V, hold-path common mode
  c:                     # topology (c) only (indirect compensation; design-log section 13, session 4)
    vdsat_input: 0.10    # V, input pair: gm1/i1 low enough that the cascode gm can reach k_shelf gm1 (the keeper's Ix
                         # in the cascode makes 0.10 reachable); 0.12 -> 0.10: the pair's area (offset) (design-log 24)
    l_input: 1.25        # um, input pair: its Vt mismatch dominated the offset at 1 um (design-log 16)
    vdsat_mirror: 0.14   # V, M4/M5 (lvt): Vgs4 sets the window's low end (fs/125 gain), gm4 the referred offset;
                         # 0.18 -> 0.14 (0.12 cost 8 deg PM: M4/M5 and M6 wider) (design-log session 4)
    l_mirror: 1.5        # um, M4/M5: referred mismatch ~ sqrt(I)/L, but the mirror pole sets PM (design-log 16)
    l_cascode: 0.35      # um, M4C/M5C: short, so that the node-A capacitance CA stays below Cc/4
    k_shelf: 1.4         # cascode-node frequency gmc/(Cc+CA) over wT = gm1/Cc (D.indirect_gmc_for_shelf); 1.5 -> 1.4:
                         # smaller cascode (CA), PM +1.8 deg; 1.3 lowers the shelf and slows settling (session 4)
    l6: 0.3              # um, M6 (lvt): C1 sets the damping of the p2/p3 pair (D.indirect_q_wn); 0.35 -> 0.3 (session 4)
    gbw_design: 1.15e+8  # Hz, Cc = gm1/wT with the swept gm1; 1.35e8 -> 1.15e8: the long bias mirror lifts the measured
                         # GBW 8-17 % over the design value at every corner; phase for the extraction (design-log 23, 25)
    k_vcn: 10            # cascode-gate bias cap over the cascodes' gate capacitance (D.indirect_vcn_cap)
    l_vcn: 6.0           # um, MOS capacitor length
    pair_nwell: vdd      # input pair's n-well on VDD: as (a)/(b) (design-log issue 15, 13): fs/125 gain +9 dB
    nmos_stage: sky130_fd_pr__nfet_01v8_lvt   # M4/M5, M6: lower Vgs4, the window's low end (design-log session 4)
    k_slew: 0.4          # slew keeper Ix = k_slew (Cc I_out/(CL+Cc) - i1) (D.indirect_slew_sink): M5C stays on while Cc
                         # pushes Cc SR into nc on a rising slew; cold settling 20.7-23.9 -> <= 16.6 ns (design-log 22)
    l_bias_mirror: 2.5   # um, beta-multiplier PMOS MB3/MB4 (and the keeper's MKP, same length): bias-current sigma
                         # (GBW, slew) and the corner spread of the current, as (a), (b) (design-log 23)
    power_budget: 0.73e-3  # W at 1.8 V: the long bias mirror's copies run 13 % above i_unit and the keeper adds a leg;
                         # worst corner fs/125/1.98 588 uA (design-log 23)
    w_finger_input: 10   # um, the pair's widest finger: 16 fingers of 7.9 um instead of 28 of 4.5 um; half-width units,
                         # shorter n5/n4/tail tracks (extracted 51/38/46 -> 35/30/32 fF with layout/opamp_c.yaml),
                         # post-layout PM at ss/125/1.62 62.4 -> 65.5 deg; fs/125/1.62 gain +2.4 dB (design-log 33c)
    vcm_bench: 0.57      # V, (c)'s benches' common mode, one value for every corner: fs/125/1.62 gain falls
                         # ~3.4 dB per -50 mV, the cold 1.62 V rising step needs it low (design-log session 4)
  vcm_bench: 0.60        # V, op-amp benches' common mode, one value for every corner: the 45-corner windows of
                         # (a), (b) at 1.62 V are 0.37..1.12 V (fs/125) and 0.01..0.75 V (sf/-40); 0.60 V keeps
                         # M1 saturated enough for the gain row at fs/125 and the 0.5 V step's top near the
                         # sf/-40 window (design-log 15); the hold path keeps vcm
  ab:                    # (a), (b) only (issue 15; (c) keeps the keys above): each key replaces the one above
    pair_nwell: vdd      # input pair's n-well on VDD: body effect shrinks the input window's slide (design-log 13)
    nmos_stage: sky130_fd_pr__nfet_01v8_lvt   # mirror M4/M5, M6, MB7: lower Vgs4, window low end (design-log 14)
    l_mirror: 1.5        # um, the mirror's mismatch is half the offset sigma (design-log 19)
    l_source: 1.25       # um, PMOS current sources M3, M7, MB3..MB5: lambda 0.12/V at 1 um made the bias current
                         # +15 % over the supply range and cost gain at fs/125 (design-log 16)
    l_bias_mirror: 2.5   # um, beta-multiplier PMOS MB3/MB4 (W for the unit's Vsg): their Vt mismatch made 2/3 of
                         # the bias current's 6.8 % sigma, hence of the GBW and slew sigma (design-log 23)
    l_m6: 0.35           # um, M6: its gate is most of C1 at n5; 0.5 -> 0.35 um +5..7 deg PM at 125 C (design-log 24)
    power_budget: 0.82e-3  # W at 1.8 V: GBW, slew at sf/-40/1.62 under mismatch; worst current 555 uA (design-log 26)
    cc_over_cl: 0.42     # with k_rz: PM at 125 C with layout margin against GBW at sf/-40 (design-log 25)
    k_rz: 1.377          # (a) Rz over the p2-cancelling value (design-log 25)
    k_rz_track: 1.2      # (b) M8's Rz over the same value (design-log 25)
    vdsat:
      input: 0.09        # V, pair area for the offset row against the PM the pair's gate costs (design-log 19)
      bias: 0.12         # V, beta-multiplier diode MB1, apart from the mirror's (design-log 17)
      mirror: 0.12
      tail: 0.10
      rz: 0.20           # V, (b) M8 and MB6: M8 passes ~Vov8/(2 Rz) while the loop slews (design-log 18)
  a:                     # (a) only, over design.ab (design-log 29; these cost (b) 2.4 deg PM: design.b below)
    vcm_bench: 0.58      # V, one value for every corner: near the centre (0.565 V) of the part common to the 1.62 V
                         # windows (0.37..1.12 V fs/125, 0.01..0.76 V sf/-40), so the 0.5 V step overhangs both
                         # ends alike; the rising edge at sf/-40 settles (design-log 29)
    l_input: 1.05        # um, pair at the same W/L: pair mismatch 1/L^2, M1's gds (gain at fs/125 at 0.58 V)
    l_mirror: 1.6        # um, mirror term and gds4; Vgs4 held by the relation (design-log 29)
  b:                     # (b) only, over design.ab (design-log 31-34; (a)'s keys cost (b) 2.4 deg PM after layout)
    vcm_bench: 0.56      # V, one value for every corner: the 0.5 V step's top (0.81 V) nearer the sf/-40/1.62 window
                         # (0.76 V), rising edge settles; the gain row at fs/125/1.62 keeps 1.4 dB with the 10 um
                         # pair fingers (design-log 33)
    l_mirror: 1.6        # um, mirror term of the offset sigma at sf/-40/1.62 (design-log 29, 33)
    l_rz: 0.5            # um, M8 and its tracking diode MB6: at the same Rz the triode channel's W L Cox / 2 on n5
                         # falls as L^2 (C1); +1.0 deg PM after layout, GBW at sf/-40 +2 MHz (design-log 31)
    w_finger_input: 10   # um, the pair's widest finger: 16 fingers of 8.6 um instead of 28 of 4.9 um; half-width
                         # units, shorter n4/n5/tail tracks (layout); the kit model's gain also rises with the
                         # finger width (+2.2 dB at fs/125/1.62) (design-log 32)
    k_rz_track: 1.25     # M8's Rz over the p2-cancelling value: the PM that 31, 32 gave back spent on GBW at
                         # sf/-40/1.62 under mismatch (design-log 33)
