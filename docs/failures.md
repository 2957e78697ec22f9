# Design failures

Each failure met while building FOYPD: what failed, its cause, its fix. Figures are from the
schematic (signoff sim at the corner named) unless a line says otherwise.

## Pixel and column

- **Bus swing too large, bus bottom at 0.17 V (tt).** The first pixel had a floating diffusion of
  about 2 fF, so 300 pA over a row swung the bus 0.53 V, below the sink's saturation. Cause: FD
  made only of junctions and the source follower's gate. Fix: a MOS capacitor on FD (NMOS 1/1 um,
  in inversion over the whole FD swing) and a wider follower; 250 pA now swings the bus 0.27 V.
- **Bus reset level 0.68 V at ss_cold.** A 1 um reset transistor dropped FD by 0.36 V when it
  opened (its channel charge and overlap into a few fF). Fix: the narrowest reset device (0.3 um);
  FD resets to 1.94 V and the bus to 0.96 V (tt) and 0.91 V (ss_cold).

## Switched-capacitor stage

- **OTA output swing short at ss_cold (gain of 70 dB only from 0.61 to 1.93 V).** Cause: cascode
  bias margins of 0.32-0.45 V plus the cascodes' own saturation voltage. Fix: cascodes widened
  (NMOS 8 to 16 um, PMOS 8 to 32 um) and bias margins set to 0.17-0.21 V.
- **Cascode biases from the reference did not fit the OTA.** fpd_bias first made vbnc and vbpc
  from replica cascodes at the unit density, each on a resistor, giving 0.31-0.54 V of margin:
  the OTA's high-gain range shrank to 0.67-1.95 V at ss_cold. Cause: a cascode at the unit
  density has a saturation voltage of 0.27 V by itself. Fix: diode generators at the cascodes'
  density (NMOS 1/4.5 um and PMOS 2/3.5 um at 5 uA).
- **Not mended: ff process at 2.7 V.** The OTA's 70 dB range is 0.67-1.98 V against the 0.65-2.05 V
  aim (hot devices' saturation voltage near 0.30 V). It is not a corner of the specification
  (ff_hot is at 3.6 V); the closed-loop full-scale error there was 0.084 % in the stage's block
  bench.

## Bias and start-up

- **Start-up latch that never released.** The first start-up was a latch whose node floated while
  off and was coupled up with vdd, cutting its pull-up; at ss_cold the second ramp never started.
  Fix: a static weak pull-up (eight 0.3/100 um PMOS in series, gates at vbn) and a weak
  pull-down copy of the reference.
- **Start-up current 10 % of the reference (ff_hot).** A single 0.3/50 um pull-up drew 644 nA.
  Fix: the 800 um series stack: under 1 % at every corner.
- **vbsf line noise over budget.** A 500 kohm, 5 pF filter (62 kHz) let two samples 2.1 us apart
  differ by 63 uV rms, which the stage multiplies by 4. Fix: 2 Mohm and 10 pF (8 kHz corner).
- **The start-up row could not fail.** On a copy without the start-up device, the 100 us supply
  ramps started the beta multiplier anyway (settle_us = 0). Fix: the start-up bench adds a third
  run from the zero-current state at steady vdd; a reference that never leaves it voids the run.
- **Start-up 12-17 us after a fast supply ramp.** With vdd ramped from the all-zero state in 1 us
  and in 10 us, the reference came within 5 % 14.35 and 12.21 us after the ramp's end at tt (17.39
  and 15.51 at ss_cold, 15.09 and 12.84 at ff_hot; limit 10 us; signoff sim startup, schematic,
  2026-12-26). Cause: y was pulled up only through the 800 um PMOS chain, whose own channel
  capacitance charges through its channel resistance, so M_st stayed off while the reference sat
  in its zero-current state. The bench's 100 us ramps hid it (the chain charged during the ramp),
  and its zero-state run began with y at its DC level near vdd. First attempt: a 216 fF MIM kick
  C_k from vdd to y alone: both fast ramps within 0.9 us, but the zero-state start grew from 1.32
  to 2.44 us at tt (3.66 at ff, 3.6 V, -20 C), since the 150 nA of the old M_d (0.3/10 um) took
  that long to drain the kick while M_st kept injecting. Fix: C_k with M_d at 0.3/4 um (about
  375 nA): every start within 0.41 us at tt, 0.33 at ss_cold and 0.35 at ff_hot. The bench keeps
  both fast ramps (runs 4 and 5), and the datasheet states the wait for vbsf after power-up.
  Also: ngspice stopped the 10 us ramp at ss_cold with a 0.05 us maximum step, and the 1 us ramp
  with 0.02 us on two trial sizes at ff, 3.6 V, -20 C ("timestep too small" at node vdd, the
  100 um chain's internal nodes moving fastest). The fast runs use 0.01 us, with which the design
  ran at the three corners and the five crossings; the planted slip's copy still stopped once
  there (ff, 3.6 V, -20 C, outside CI).

## Whole chain

- **No operating point.** ngspice found no DC point for the chain: gmin and source stepping
  failed, and the transient operating point either failed or left the 20 us vbsf filter far from
  its value. Cause: the reset state (every control off while rst_n is low) leaves the summing
  node, the plate nodes, C_f2's switched plate, the output line, the hold nodes and the floating
  diffusions tied only by junction leakage. A shunt of 1 Tohm per node converged at tt and
  ss_cold but not at ff_hot, and drained the floating diffusion by about 0.5 mV/us, which
  corrupted the settling figure. Fix: bench-only 10 Gohm paths from the SC stage's
  high-impedance nodes to vref (benches/inc/env.spice) and `rshunt = 1e13` (10 Tohm per node):
  dynamic gmin stepping converges at all three corners; the settling bench raises the shunt to
  1e14 (it runs at ss_cold only, where that converges) so the diffusion drifts under 5 uV/us.
- **Difference gain read 1.63 instead of 2.** With the transient operating point, vbsf was still
  settling during the rows: the four followers drifted together by 14 mV between phi1 and phi2,
  which the difference phase multiplies by (C_A + C_B)/C_f1 = 4. Fix: the real operating point
  above; the SC stage error is now 0.13 % at tt.
- **Six minutes for the three-frame chain at tt.** The transient's maximum step followed its 2 ns
  print step, and XSPICE's d_cosim cut the truncation tolerance to 1. Fix: a 20 ns print step and
  `set xtrtol=7`: the same figures to 0.001 %, in under three minutes.
- **The first row after reset read 3.5 mV low (ss_cold).** Frame 1 of the chain and of every
  rejection sample came out 3-4 mV below the later frames, enough to pull the rejection figure
  to 36 dB. Cause: when rst_n is released the SC stage enters its idle state and the followers
  charge C_A and C_B; the follower bias line vbsf, filtered with a 20 us time constant, takes
  several rows to settle from that step, and its drift between phi1 and phi2 reaches vout times 4.
  Fix in the benches: two rows after reset before the first frame is read. The datasheet states
  that the first rows after reset settle.
- **The first row after reset still read 1 mV off once vbsf had its filter on an n-well.** Skipping
  two rows cost every chain bench 20 us of transient. Looked at again on the chain at ss_cold with
  175 pA on both pixels in every row (schematic SC stage, core extracted): the vbsf share was gone;
  what was left came from three memories, each of the state before the first row. The output line
  held whatever the OTA had driven last; the signal holds started from the all-off operating point
  and not from a row's reset level; and the photodiodes started near 0 V (a full well) instead of
  at their reset level, so B's first reset sample carried the tail of a large transfer (+0.96 mV in
  V_d). Fix in the circuit: the line reset (below) and the signal-hold preset in ticks 1-6 (below);
  in the benches, the photodiodes start at vrd (`.ic v(pd_a)=2.0 v(pd_b)=2.0`), as in an array
  that was running. Row 1 then reads V_d within 0.22 mV and V_s within 0.07 mV of the later rows,
  and every chain bench skips only row 0.

## Read noise

Every figure in this section is the noise bench's estimate (.noise in static states plus kT/C by
hand) on the schematic, at 85 C, from `signoff sim` of that bench at the corner named. Terms in
order: holds, pixel, SC reset, phi1, phi2, bias.

- **Attempt 1 (first cut): 498-542 uV rms against 450.** The plan's budget counted thermal noise
  only; the pixel follower's and the column followers' noise and the OTA's thermal noise at a
  noise gain of 5 were over their lines (tt: 281, 292, 136, 160, 244, 60; 518.5 uV).
- **Attempt 2: pixel follower 4/1.2 um (4x the area), column followers 20/4 um and loads 16/4 um
  (4x), vbsf reference 4/4 um. 519.1 uV at tt, 549.5 at ff_hot: no gain.** tt terms: 279.9,
  309.3, 128.8, 146.0, 229.7, 69.4. Cause: the follower terms are mostly thermal (kT/C of the
  bus and of C_A, C_B), not 1/f; and the larger column follower couples its own output noise
  back onto the tracking hold node through its gate-source capacitance (the track-state
  hold-follower group rose from 70 to 137 uV at vout). Kept: the larger followers halve their
  offset (docs/offset.md).
- **Attempt 3: C_A = C_B = 6 pF and C_f1 = C_f2 = 3 pF (reset kT/C and frozen follower noise
  halved in power), a 3 pF load at the OTA output (its closed-loop noise bandwidth), pixel
  follower 6/1.8 um with its gate as the floating-diffusion capacitance. 514.8 uV at ff_hot
  with the doubled capacitors alone (294.9, 328.2, 95.8, 119.5, 200.6, 81.4); 485.3 uV at tt
  with all of it (279.8, 323.2, 91.3, 111.4, 165.0, 68.7).** Still over 450. The doubled SC
  capacitors then broke the chain: the column follower, a PMOS source follower that can only
  pull up with its 10 uA load, did not recharge 6 pF within the 1 us of the sum phase's phi1
  (ra 2.9 mV short when prst opens at tick 116), so V_s read 2.9 % low and main_typ missed
  (1.17 % at tt). The capacitors went back to 3 pF and 1.5 pF; the OTA load and the pixel
  follower stay. The row stays open with its best figure (485.3 uV at tt, attempt 3) in
  signoff/pending. What is left: the two terms at the floor of kT/C (holds at 1 pF, 280-295 uV,
  and the bus sampling in the pixel term) take 380 of the 450 uV between them; hold capacitors
  above 1 pF or column followers with a strong pull-up (so that C_A, C_B can grow) are the
  ways on, each outside this issue's drawn core.
- **The noise bench found no operating point in its phi2 state at ff_hot with the OTA's 3 pF
  load**: source stepping ended with vout 4.6 mV off vref (the deck stops past 3 mV), and a
  100 times stronger servo made the transient operating point fail. Not mended then; the deck ran
  at tt on the schematic core.
- **The noise bench on the extracted core read zeros.** Magic's flat extraction numbers the
  core's devices X0..X51 (followers and loads as two fingers) and names its nets after the
  schematic with underscores (xpa_fd), so the deck's hand-typed hierarchical names found no
  devices and dangling nodes, and stopped ("a hold capacitance reads under 0.5 pF"). Fix:
  tools/noise_groups.py groups the core's devices by their connections in ngspice's expanded
  listing of the run itself (`listing e`, the names of the noise spectra), for the schematic
  hierarchy and the flat numbering alike, and stops the deck on a device that fits no rule or
  two; the deck reaches the floating diffusions and hold nodes through aliases tied by 0 V to
  both views' names, and reads C_H from the MIM units found on each hold. On the schematic at tt
  the new grouping gives 522.27 uV, as the hand-typed lists did.
- **The grouping's control file replaced the circuit.** A sourced file that begins with a title
  line loads as a new, empty circuit, so every later alter failed. Fix: the generated file
  begins with `*ng_script`, which ngspice runs as a script on the loaded circuit.
- **No phi2 operating point on the extracted core at tt** (Newton, gmin and source stepping and
  the transient fallback all failed), and at ff_hot vout 4.6 mV off vref (above). Cause: the
  summing-node servo's integrator had only the 10 Tohm shunt at DC, a DC gain of 1e7. Solving the
  track state again first, resetting the circuit before phi2 and more iterations or gmin and
  source steps did not help. Fix: a noiseless 10 nS leak on the integrator (its pole at 2e-9 Hz,
  nothing changes from 1 Hz), which bounds its DC gain to 100: phi2 converges at all three
  corners with vout within 10 uV of vref; ss_cold read the same figure without the leak. The
  reset before phi2 stays (not shown to be needed).
- **The present design, measured: 519.8 uV at tt, 496.2 at ss_cold, 550.3 at ff_hot (85 C,
  estimate, core extracted; signoff sim noise at each corner).** Terms at tt: 280.0, 331.9,
  130.0, 143.8, 198.0, 69.6 (schematic core at tt: 522.3). Against attempt 3 (485.3 uV), the
  pixel term is higher (331.9 against 323.2) and the SC terms are those of the 3 pF and 1.5 pF
  capacitors that went back in (SC reset 130.0 against 91.3, phi2 198.0 against 165.0). The row
  stays open with three recorded attempts; what is left is as stated under attempt 3.

## Recovery (FC-6, FC-7)

- **A row after an overload read 3.0 mV low (tt, recovery bench).** Cause: the output line and
  the next stage's 2.5 pF held the previous row's sum (2.16 V clipped, 1.88 V ordinary); colsel
  joined it to the OTA output at tick 76, in phi1, so the OTA and the column followers were still
  recovering from that charge when prst opened at tick 84 (ra 0.56 mV and inn 0.31 mV off).
  A reset switch on C_f2's floating plate was tried first and changed nothing (0.54 mV to
  3.06 mV: the floating plate carries no charge into V_d). Fix: colsel only in the two phi2
  phases (ticks 87-106 and 119-138), where the charge the line brings flows from the OTA output
  with C_f1 closing the loop: 0.54 mV. The same memory made every difference depend on the
  previous row's sum by about 1 %.
- **After that mend, 1.21 mV at tt with the core extracted (1.02-1.26 mV over the corners, run B).**
  Two more memories, each found by holding all else equal in the recovery bench. (1) The output
  line: the OTA settles the line's charge in phi2 with C_f1 in the loop, but with 3 pF of
  compensation its time constant is 0.28-0.36 us, and 2 us of phi2 left 0.1 % of the step from the
  previous row's sample on the line (1.27 mV after a clipped sum). Fix: a transmission gate (fpd_scnet,
  M_lrn 2/0.6 um and M_lrp 4/0.5 um, gate prst) resets vout to vref in both prst phases, while
  colsel is open, so each phi2 starts from vref whatever came before. (2) The signal hold: it
  started each row from the previous row's signal level, and its 1.26 fF to the reset hold in the
  drawn core (0.59 fF to B's reset hold) carried an overload into the next reset sample. Fix: the
  sequencer closes shs in ticks 1-6 as well, while the bus sits at its reset level, so the signal
  hold leaves that level in every row. With both: 0.107 mV at tt, 0.038 mV at ss_cold
  (signoff sim recovery, core extracted, SC stage schematic); the stability bench's states now
  include the line reset (phase margin 87.2 deg at ss_cold).
- **A 100 mV supply step between the phases moved V_d by 10.0 mV (tt).** Cause: the vbsf filter's
  resistors had their body capacitance to ground, so vbsf followed vdd only through the filter
  capacitors, and the four followers' loads changed current together between phi1 and phi2
  (times 4 at V_d). Fix: the resistors on an n-well at vdd: 2.97 mV (schematic core), 4.27 mV
  with the core extracted.
- **The rest, by measurement (tt, core extracted).** Copies of the recovery bench with the step
  in row 1, each node against a run without the step (diagnosis only: some copies held a bias
  line with a bench source or stepped one block's supply alone): of 4.15 mV there, 2.17 mV came
  from vbsf not following vdd (vdd - vbsf 0.54 mV short), 0.87 mV from the OTA, about 0.7 mV
  from the drawn core's hold nodes (-0.17 to -0.19 mV per 100 mV through about 1.5 fF each of
  wiring to nets that follow vdd and the sample switches' PMOS wells), about 0.2 mV from the
  follower loads' channel-length modulation, 0.10 mV from the SC switches' wells and 0.10 mV
  from the shifted control lines.
- **Supply step, attempt 2: the OTA's folding nodes follow vdd** (-97.6 mV per 100 mV), and the
  40 um input device's gate-drain overlap carried that onto the summing node: 0.9 mV at V_d.
  Fix (fpd_ota): an NMOS cascode on each input (M_ic1, M_ic2, 16/1 um), their gate from a diode
  M_cb on the tail fed 5 uA by one vbp unit, the tail 10/2 um; the OTA draws 45 uA (was 40).
  3.34 mV at tt, 3.15 at ss_cold, 3.81 at ff_hot.
- **Attempt 3: the start-up chain coupled the step into the reference.** The pull-up chain's
  240 um^2 of gate on vbn tied vbn to nodes near vdd: a 100 mV step pulled vbn down 68 mV for
  about 0.5 us, which reached the vbsf filter's input (57 mV) and leaked through the filter. A
  1 pF capacitor from vbn to vss and from vbp to vdd barely helped. Fix (fpd_bias): the chain's
  gates on vss (M_d's stays on vbn); the chain draws 25-41 nA once running. 2.26 mV at tt and
  ss_cold, 2.56 at ff_hot.
- **Attempt 4: M_n2's and M_n4's drains sit near vdd**, so their currents followed vdd (per
  100 mV: vbn -0.85 mV, the filter's input -1.7 mV). Fix (fpd_bias): cascodes M_n2c (8/1 um) and
  M_n4c (1/1 um) on vbnc; R_b 109 to 104 um to bring the reference back to 4.97 uA at tt, M_n4
  1.0 to 1.1 um to keep vbsf within about 6 mV of its old level (M_n4's cascode alone raised it
  by 20 mV). Cascoding M_p1 and M_n2 together found no operating point at ss_cold. 1.89 mV at tt,
  1.94 at ss_cold, 2.05 at ff_hot (signoff sim recovery at each corner, core extracted); overload
  0.108, 0.152, 0.042 mV; chain at tt 0.150 %, 0.387 mW; settling 0.1233 % and phase margin
  87.0 deg at ss_cold; start-up 1.33 us at tt; model_match 2.11 mV. Still over the 1 mV aim: in
  the row-1 copy (1.77 mV at tt) quiet hold nodes take 0.71 mV off and an ideal vbsf 0.66 mV,
  both 0.48 mV left. Below 1 mV needs the drawn core's hold nodes shielded from vdd, vbsf and
  the off sample and test lines and the sample switches' PMOS on a quiet well (about 1.1 mV
  expected), and a vbsf filter capacitor 2-4 times larger (6700 um^2 per doubling) or cascoded
  follower loads in the core: not made (signoff/pending).

## Level shifters

- **fpd_lsh rising edge 8-34 ns (first cut, ss_cold).** The PMOS cascodes had their n-well at
  vrg, so body effect left the output PMOS's gate at 2.2 V (about 1.3 V of drive), and the latch
  charged the idle branch through its cascode before the output PMOS turned on. Fix: own n-wells
  for the cascodes (gate about 1.6 V) and a pre-driver M_u with its own branch for the output
  PMOS: rise 2.7-3.7 ns, delay 7.9-9.0 ns (ls_block, schematic).
- **fpd_lsh latch node fell to 0.08 V at ss_cold (3.5 V across the latch PMOS).** The low node
  was held only by the cascode's subthreshold current, and the 10 Tohm simulation shunt outweighed
  the cold leakage. Fix: floor clamps M_d1-3, diodes from vmid, which hold x, xb and pg above
  about 1 V.
- **fpd_lsh came up with out high when vrg rose before vddd.** With vddd at 0 V the PMOS cascodes
  tied x and xb to the branch capacitances and a 2/1 um MOS capacitor on x did not steer the
  latch. Fix: M_cx 4/1 um; out stays under 0.2 V during the ramps in both orders at every corner.
- **fpd_ls at vdd reaches 3.80 V at ff_hot, 0.2 V beyond the rail.** When one latch node falls
  it couples through the cross-coupled PMOS's gate-drain capacitance into the other node while
  that node's NMOS turns off (xb -0.20 V, x -0.11 V). Not mended (signoff/pending, DR-11).

## Drawn core

- **The drawn core's held signal drifted: core_settling 1.74 % at ss_cold against 0.2 % (0.017 %
  on the schematic).** The photodiode node ramps at 60 mV/us under 300 pA, and its port wiring (a
  Metal3 pad, Metal2 on M_tx's contacts) coupled 0.06 fF into the floating diffusion. Fix: pd on
  Metal1 only, M_tx without Metal2 on its contacts and a Metal1 strip on tx over its gate: 0.003 fF,
  core_settling 0.100 % (extracted).
- **The hold nodes coupled to each other: 6.2 fF between R and S of one column, 2.5 fF between
  A_S and B_R, against 1 pF.** The h lines ran side by side unshielded and the full-width
  TopMetal1 plates of neighbouring MIM units faced each other. Fix: vss Metal4 lines between the
  h lines and a 15 %-wide TopMetal1 strip over each MIM: 1.3 fF and 0.6 fF.
- **The hold nodes' wiring to vss differed, 37 to 43 fF.** Each unit's stub was only as long as
  the way to its own line. Fix: all stubs drawn alike across the column: 43.6-44.1 fF.
- **DRC minimum-area errors (M1.d, M2.d) in the generators' devices.** Unused gate contact pads
  of devices with L of 0.6 um or less, and the contacts of narrow devices, are under the minimum
  metal area. Fix: Metal2 on the unused pads and beside the narrow contacts.

## Layout checks

- **Gaps between two wide lines went unmeasured.** The first cut of the project's wide-metal
  check, like the kit's own M1.e, Mn.e, M1.f, Mn.f and TM2.bR, ran a shielded separation check of
  the metal against its wide part; each wide line's own metal shielded the facing line, so two
  0.4 um Metal1 lines at 0.21 um passed. Fix: the check runs unshielded; a test draws two wide
  lines at 0.21 um.

## Leaf drawings

- **The bias start-up chain's nodes came out as net1-net7 instead of u1-u7.** xschem names nets
  from label and pin instances only. Fix: a lab_wire on every named internal node; each drawn
  netlist compared with the typed-out one.
- **Schematic PNGs came out blank for the bias drawing.** ImageMagick's own SVG renderer stops at
  "vector graphics nested too deeply". Fix: render with rsvg-convert, then reduce with convert.

## Chain with the extracted core (clean-clone CI run of 2026-12-24)

- **lin_range read 0.297 V at 2.7 V against 0.35 (every corner).** The pixel's follower of read
  noise attempt 3 (6/1.8 um, its gate as the floating-diffusion capacitance) had raised C_FD to
  about 20 fF: 450 pA, the sweep's brightest frame, swung the bus only 0.30 V, 300 pA (full
  scale) only 0.20 V, and with the bench's 5 fF photodiode the charge-sharing transfer would have
  clipped at the photodiode's full well near 0.40 V of bus swing. A brighter sweep would only have
  met the row on paper. Fix: the follower is 4/1 um (4 um^2 of gate), which gives the first cut's
  conversion gain back (1.13 mV/pA over a row at ff_hot: 300 pA swings the bus about 0.35 V).
  lin_range then read 0.472 V at ff_hot, 2.7 V, extracted core (signoff sim linearity). The
  follower's 1/f noise rises with the smaller gate (read noise, above).
- **rejection 23.6 dB in one of 16 samples (ss_cold, sample 11).** That run's operating point came
  from ngspice's transient fallback (Newton, gmin and source stepping had failed), which runs
  only 10 us by default; V_d drifted by -28.8, -14.2 and -7.3 mV over the three common-light
  frames (halving each 20 us row, as the follower bias line's 20 us filter would settle from a
  wrong start), which the rejection figure read as a common-mode slope. Fix: signoff/foypd.toml
  gives the fallback 200 us (optran). The next full run (run B of the README) read 44.1 dB worst
  of 16 at ss_cold, one sample again through the fallback.
- **Some mismatch samples found no operating point at all** (fpn at tt: sample 1 in the CI run,
  sample 20 in run B): Newton, gmin stepping, source stepping and the transient fallback all
  failed, every node ending NaN. A longer or supply-ramped fallback, a nodeset on every bias
  node, a larger gmin or rshunt, a looser reltol and the filter resistors' bodies back on vss
  did not help (copies of sample 20's deck in ngspice). Fix: abstol 1e-10 A in
  signoff/foypd.toml (ngspice's default 1e-12): sample 20 then converges through the fallback,
  and sample 2, which converged either way, reads V_d within 2 uV and the bus swings within
  8 uV. The device that produces the NaN is not found, and the setting is no cure: in a
  100-sample fpn run at ss_cold on that configuration (make offset) samples 17 and 74 still found
  no operating point (signoff/pending, op_convergence).
- **Operating point of fpn sample 6.** In the clean-clone CI run of the model bench's landing
  (run D of the README), fpn sample 6 at tt found no operating point (every node NaN after Newton,
  gmin and source stepping and the transient fallback), so fpn_offset had 31 of its 32 values and
  the run failed (all 32 had converged in run C; between the two runs the line reset and the
  signal-hold preset changed the circuit). In copies of the sample's deck in ngspice: the same sample's plain operating point
  (without the deck's .ic on the photodiodes) converges; with the .ic, abstol 1e-12, gmin
  1e-11, rshunt 1e12 or more gmin and source steps all still fail; vntol 10 uV (ngspice's
  default 1 uV) converges at once, without the fallback. Fix: `.option vntol=1e-5` in
  benches/fpn.spice only. All 32 of CI's seeds at tt reach their operating point with it, none
  through the fallback (an operating-point run of each); beside reltol 1e-4, 100 uV on a 1 V
  node, the looser floor is below what the bench reads: sample 1's full run reads V_d 1.649603 V
  with it and in run D alike, and sample 6 now reads an offset of -6.58 mV. The
  cause inside the circuit is still not found (signoff/pending, op_convergence). The vntol floor
  has since given way to the bench clock's control on vss and the pixel pair's start at vrd (the
  next item but one, "Operating point of rejection sample 2").
- **Operating point of rejection sample 2.** In run F (the first CI with the supply-step mends:
  the OTA's input cascodes and the bias block's cascodes), rejection sample 2 at ss_cold found no
  operating point (Newton, gmin and source stepping and the transient fallback all failed), so
  the rejection row had 15 of its 16 values and the run failed. With vntol 10 uV in a copy of the
  sample's deck, Newton and the steppings still fail but the 200 us transient fallback finds the
  point, and the sample reads 47.42 dB; sample 7, the worst, reads 45.796 dB with it against
  45.816 dB in run F (V_d within 2 uV). With `.option vntol=1e-5` in benches/rejection.spice
  (commit ef4a230), run G then lost sample 10, which had converged in run F without it: the same
  failure. In operating-point-only copies of both samples' decks: vntol 3 uV fails sample 2, more
  gmin and source steps (100 each) fail both, vntol 20 uV finds both (sample 2 by Newton, sample 10
  by the transient fallback). With vntol 20 uV in the rejection deck, the bench's 16 samples
  (run H of the README) lost sample 13 instead (15 of 16 with a value, the worst 45.81 dB,
  sample 7); operating-point-only copies of samples 2, 10 and 13 at vntol 15, 30 and 50 uV find
  no floor that serves all three. Since the supply-step mends, the operating point of the
  rejection deck at ss_cold was marginal for about one seed in sixteen whatever the floor, and the
  rejection row got 15 of its 16 values, so `signoff run signoff/foypd.toml` failed on it.
  Cause, found in operating-point-only copies of the rejection deck at ss_cold (the deck's own
  `tran 20n`, stopped after 1 us; seeds 1-120; a seed fails when ngspice prints that the operating
  point could not be simulated): two bench-level terms, neither in the IP. (1) The bench clock's
  d_osc had its control input on the vddd rail (commit 179fe1a, the same days as the supply-step
  mends): 12 of 120 seeds failed with it there, 2 of 120 (81, 118) with the control on vss, the
  frequency being fixed over the whole control range either way; with an ideal PULSE clock in its
  place 2 of 120 failed too, and 2 of 120 (57, 68) with the sequencer, its bridges and clock
  replaced by the control buffers' inputs held at 0 V (a copy without XSPICE parts), so a floor
  of about one seed in sixty lies in the circuit's all-off operating point itself, not found
  further. (2) The .ic that starts the photodiodes at 2.0 V left the floating diffusions at the
  all-off state's 0 V: with the photodiodes alone started, 6 of 120 failed (control on vss); with
  both pixel nodes started at 2.0 V, as after a photodiode reset, 2 of 120. The vntol floors were
  then no help (6 of 120 with 20 uV) and are gone. (The copies without XSPICE parts, with the
  photodiodes alone started and with 20 uV ran with 1 ns steps instead of the deck's 20 ns; with
  the control on vddd and on vss, both step settings failed the same seeds.) Fix: the d_osc control on vss (benches/inc/seq_drive.spice), and the pixel pair's start in
  one include for every chain deck (benches/inc/pixel_ic.spice: photodiodes and floating
  diffusions at vrd, the latter under bench aliases valid for both the schematic and the extracted
  core), also in the model bench's decks. With both, in a copy of the project whose chain decks
  stop after 1 us, every run of chain, linearity (with its 2.7 V runs), rejection (16 samples),
  fpn (32 samples), testmode and recovery at tt, ss_cold and ff_hot found its operating point;
  settling did at tt and ss_cold, not at ff_hot (the same with the control on vddd; CI runs
  settling at ss_cold only). Seeds 81 and 118 at ss_cold still find none: signoff/pending,
  op_convergence.
- **fpn sample 17 without an operating point (clean-clone CI of commit dfa1b26, 2026-12-26).**
  The CI run of the start-up mend (41 minutes) failed: fpn's mismatch sample 17 at tt found no
  operating point (NaN from the first Newton step on, in Newton, gmin and source stepping and the
  transient fallback), so fpn_offset had 31 of its 32 values. Cause: the floor of op_convergence,
  met because C_k, a cap_cmim, draws its own mismatch value, which shifts every later draw, so
  CI's 32 seeds are new draws. With C_k shrunk to nothing and M_d at its old size the sample
  failed the same way; with the mismatch of any one block of devices set to nominal it converged
  (which shifts the draws again). In operating-point-only copies of the fpn deck at tt, 2 of 448
  seeds fail (17, 159); with gmin 1e-14 S one (159); with rshunt 1e12, seed 27 in place of 17; with
  KLU, 159 converges and 17 does not; the rejection deck at ss_cold finds seeds 1-64 either way.
  Fix, not a cure: gmin 1e-14 in the fpn deck (signoff sim fpn, 32 samples at tt: every sample
  with a value, sigma 3.80 mV). The floor stays open (signoff/pending, op_convergence).
- **The chain's figures follow the operating point's method (run J).** With the kick, model_match
  read 4.32 mV against 2.05 in run I: on the model bench's chain deck at tt, V_d at full scale
  came out 2.3 mV smaller, and every dark swing 3.5 mV larger, while the model's own V_d moved by
  under 0.03 mV (its block runs fitted d0 44.61 against 44.45 mV and a3 -0.00154 against -0.00146
  1/V^2, docs/model.md). The bias lines in that deck agree with the circuit before the kick to a few
  microvolts, and C_k is not the cause: without it, and with the old circuit whose operating
  point is taken by source stepping (`optran 1 0 1`), the deck gives the kick's V_d to the
  microvolt. The kick's all-off operating point is found by source stepping, the old one by
  dynamic gmin stepping; from node voltages equal within 13 uV at t = 0, the floating diffusions
  then fall 0.76 mV/us in place of 0.12 mV/us until the first reset, and the rst and tx shifters'
  weakly held latch nodes drift apart by up to 3 mV for the rest of the run. With 2 ns steps, or abstol
  1e-12, the difference stays the same. Not mended: what the method leaves besides the node
  voltages is not found (signoff/pending, op_method); model_match holds with 0.68 mV to spare.
- **The planted start-up fault was not caught in run F.** With the bias block's cascodes, the
  planted slip (M_st's drain on its own gate net) leaves the reference in its zero-current state
  at tt and ss_cold, and the start-up bench then quit without a value: signoff's faults check
  counts only a row that goes from met to missed, and a run that gave no value is neither. A
  start-up that does not work is the plainest miss of the row, so the bench now reads a lower
  bound where it used to give no value: the hold's 60 us when the reference is not within 5 % at
  the end of a hold after a ramp, the window's 50 us when it has not left the zero-current state,
  each printed with a note. With the slip: 50 us at tt, 60 us at ss_cold, 29.2 us at ff_hot
  (signoff sim startup on a patched copy); without it 1.33 us at tt, as before.
- **The start-up bench's loads were the first cut's OTA units** (2/2 um NMOS and 4/2 um PMOS under
  cascodes on vbn/vbnc/vbp/vbpc), not fpd_ota. Fix: benches/startup.spice loads the bias lines with
  fpd_ota itself as a unity-gain buffer at half the ramping supply, as the bias block bench does.
  With it the start-up reads 1.32 us at tt, 1.18 us at ss_cold and 0.72 us at ff_hot (signoff sim
  startup, schematic). The planted slip then gave no value at tt: the reference never reaches
  95 %, so the measures of vdd at that crossing (von1_v, von2_v) found nothing, which signoff
  counts as a run without a value. Fix: those two measures run only where the reference gets
  there; with the slip the bench then reads 60 us at tt and ss_cold and 41.6 us at ff_hot (signoff
  sim startup on a patched copy), a missed row.
- **Two of 100 fpn samples at tt found no operating point** (samples 20 and 66 of make offset's
  100-sample run, before the abstol setting above): the same failure as the previous item;
  sample 20 converges with abstol 1e-10, sample 66 was not rerun.
- **The fpn bench counted a sample whose operating point came from the 10 us transient fallback
  (tt, sample 65 of the 100-sample run).** Cause: unlike testmode, the fpn deck has no check that
  the follower bias line settled. Not mended (signoff/pending, fpn_vbsf); the 200 us fallback
  above settles that line.
- **The offset estimate left out the pixels (2.23 mV of the 4.33 mV sigma at tt, 100-sample fpn
  run, extracted core).** Cause: each dark bus still swings about 45 mV from reset to signal
  level, and that swing differs between the two pixels. Fix: a pixel term in docs/offset.md; the
  design is unchanged.
- **settling gave no value:** the deck probed v(xdut.xcore.xca.xhs.h), the schematic's name;
  Magic's flat extraction names that node xca_xhs_h inside the core. Fix: the deck probes
  v(xdut.xcore.xca_xhs_h); it now reads 0.123 % at ss_cold on the extracted core (signoff sim
  settling).
- The drawn core alone passes: `signoff run signoff/core.toml` ended SIGNOFF PASS (drc, lvs,
  pex, core_settling 0.100 % at ss_cold, extracted).
- **The noise deck found no operating point with the 4/1 um pixel follower.** At tt, schematic
  (signoff sim noise --schematic), the deck's operating point in one of its held states failed in
  Newton, gmin and source stepping and in ngspice's transient fallback (timestep too small), so
  the present design has no noise figure. Not mended: the row stays open (signoff/pending) with
  attempt 3's figure, which had the 6 pF SC capacitors since reverted.

## Crossings (make crossings, docs/crossings.md)

- **The start-up bench gave no value at ss devices with bcs passives (2.7 V, -20 C).** ngspice
  stopped the ramp transient at 257.25 us (vdd 1.52 V, second ramp) with 'timestep too small'.
  Cause: the step control at the deck's 0.1 us maximum step; the reference starts (1.36 us with
  0.05 us, a copy of the deck). Fix: 0.05 us maximum step in benches/startup.spice (a copy gave
  the same figures at the other seven corners).
- **The core's settling read 1.81 % at ff, 3.6 V, -20 C.** Cause: with the deck's 1e14 shunt the
  operating point came only from ngspice's transient fallback, after which the floating diffusion
  and photodiode nodes drain at about gmin times their voltage (the drift grows tenfold with
  gmin 1e-11). Not mended; no figure of the core there (the row is stated at ss_cold).
- **The column sink leaves saturation inside the bus's linear range at tt and fast and hot
  (2.7 V, 85 C: 0.709 V against a 0.596 V bottom).** Cause: the constant-gm reference's current
  rises with fast passives and hot devices (8.45 uA, 0.94 V overdrive). Not mended (the sink is
  in the drawn core); lin_range holds at every corner.
- **The OTA's output range ends at 1.99 V at ff, 2.7 V, 85 C (aim 2.05 V).** The hot fast
  devices' saturation voltage (the earlier "ff process at 2.7 V" failure), now inside the
  specification's ranges. Not mended; full-scale error there 0.100 %.

## Sequencer flow (flow/run.sh)

- **The kit's DRC on the routed block reported 15 markers on a clean route.** They are the deck's
  global density and 800 um x 800 um fill-coverage rules, which judge a finished chip after its
  fill, not a block without fill. Fix: tools/flow_figures.py counts them apart
  (flow.density_markers, each such rule named in DENSITY_RULES and its description required to say
  density or coverage); every other marker is a violation. The chip-level density check stays
  open (signoff/pending, flow_density).

## Model bench and datasheet curves

- **The model bench found no Python in the faults check's copy.** Its command first ran
  build/venv/bin/python (for numpy); signoff's faults check builds a patched copy of the project
  with the fault's own build step, which makes no venv, so the planted circuit fault's run exited
  127 and caught nothing. Fix: the bench runs the machine's python3, .ci/run installs
  python3-numpy and fails without numpy, and the fault's build is `make all layout` (netlists,
  the sequencer for d_cosim, the core's layout and its netlist, all of which the bench reads).
  The patched copy then reads model_match 252.4 mV (run E).
- **The hold-settling curve found no hold node in run E's core_settling data.** The deck's
  wrdata names A's signal hold by the schematic core's hierarchical name; with the core
  extracted, ngspice writes it under Magic's flat name (v(xcore.xca_xhs_h)). Fix:
  tools/datasheet_plots.py reads either name and fails when neither is there (its test has
  both cases).
- **Two curves came out over the 60 kB bound of a small PNG** (the INL and the loop gain, 66 kB
  at 100 dpi). Fix: every curve at 90 dpi (576 x 360 pixels); the largest is now 57 kB.

## CI time

- **Two thirds of a chain bench's time points fell in ticks where nothing moved.** ngspice's
  statistics for fpn (tt, 36 us, `rusage all`): 15 593 time points, about 20 in each idle tick
  of 100 ns. The bench clock was a PULSE source with 2 ns edges: each of its four corners a
  period is a breakpoint, after which ngspice restarts its step at a tenth of the edge and
  doubles it back to the 20 ns maximum. A larger maximum step changed nothing (the edges set the
  step), and reltol 1e-3 would have cut another 40 % but moved the bus swings by 56 uV. A
  d_osc clock fed straight into d_cosim failed: the co-simulated sequencer cannot go back in
  time, and ngspice rejected analog steps that ended on the oscillator's events ("time reversal
  in Icarus Shim VPI", then a time step too small). Fix: the same oscillator through a
  dac_bridge with 2 ns edges into the unchanged 50 ohm and adc_bridge (benches/inc/seq_drive.spice),
  whose 50 % crossings match the PULSE source's to the picosecond over 415 us: 10 518 time
  points for fpn (10 in an idle tick). Figures moved by ngspice's step sequence only: fpn V_d
  by 2 uV, chain at tt 0.140 to 0.144 %, settling at ss_cold 0.1231 to 0.1233 %, testmode at tt
  unchanged (signoff sim, core extracted). The CI of 30 minutes stays open (signoff/pending,
  ci_time): by the ratio of time points, the linearity runs alone still take about 27 minutes
  on a loaded machine (an estimate from run E's 40 minutes).

## The README's commands on a fresh clone

- **`make sim` failed on a fresh clone:** the chain bench found no build/layout/fpd_core.gds.
  Cause: since the chain simulates the core as extracted from its layout, the bench needs the
  drawn core's GDS, and the `sim` target did not build it (`make test` did, which hid the slip
  wherever the tree had been tested before). Fix: `sim` depends on `layout`.
