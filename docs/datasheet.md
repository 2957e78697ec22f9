# FOYPD datasheet: column-pair polarization-difference readout, IHP SG13G2

## What it is

FOYPD reads one pair of neighbouring pixel columns of a polarization-difference camera chip,
whose two pixels sit under orthogonal polarizers. It forms the pair's **difference** (gain 2)
and **sum** (gain 1) in the charge domain, before any ADC, as single-ended voltages about a
mid-rail reference, so that the background both pixels share cancels at the charge level and the
ADC's range goes to the polarization signal. Equal light gives no difference; swapping the
pixels flips its sign. A test mode drives a known step from a tester pin onto either column bus
or both, so a production tester checks the gains and offsets without light.

Contents: two 4T pixels with hard reset (bench photodiode model), two column sinks, four CDS
hold-and-follow stages (1 pF MIM holds, PMOS followers), two test switches, a switched-capacitor
stage on an NMOS-input folded-cascode OTA, a constant-gm bias with start-up, 14 level shifters
(1.2 V logic to vdd; rst and tx to 3.6 V through a cascoded driver) and the row sequencer
(rtl/fpd_seq.sv, synthesisable SystemVerilog). Devices: the kit's sg13_hv MOS, cap_cmim capacitors and
rppd resistors. Views: xschem leaf schematics and hand-written SPICE above them; the core
(pixel pair and its two CDS columns) drawn in Magic and extracted; a real-number SystemVerilog
model (model/fpd_model.sv); the sequencer's routed block from the kit's stock OpenROAD flow.

How the difference is formed (FOYPD architecture, section 1): with G_f the column follower's gain
and Delta = V_reset - V_signal on a bus (positive with light),

    V_d = vref + (C_A / C_f1) G_f (Delta_A - Delta_B)          C_A = C_B = 3 pF, C_f1 = 1.5 pF
    V_s = vref + (C_A / (C_f1 + C_f2)) G_f (Delta_A + Delta_B)  C_f2 = 1.5 pF

In the difference phase C_A swings from A's reset to A's signal level while C_B swings from B's
signal to B's reset level, so the two charges subtract on the OTA's summing node.

## Pins

| pin | dir | level | what |
|---|---|---|---|
| pd_a, pd_b | analog | 0-2.0 V | photodiode nodes of the pixel pair (bench model: 5 fF, 50-300 pA) |
| col_a, col_b | analog | 0.4-1.0 V | column buses; the rest of the 512-row column (1.5 pF) is outside |
| vtest | analog in | 0.5-0.7 V | tester pin, test mode |
| vref | analog in | vdd / 2 | quiet reference, at most 10 uV rms wideband (it reaches vout about 5 times); the line resets (prst) put vout onto it twice a row, so drive it from a low impedance, as the benches do (10 ohm with 1 nF of decoupling): a source of kilohms behind a few picofarads makes V_s read low |
| vout | analog out | vref +- 0.7 V | V_d while vld_d is high, V_s while vld_s is high; vref in the line resets |
| c_rst, c_tx, c_sel, c_shr, c_shs, c_tsta, c_tstb, c_prst, c_par, c_pas, c_pbr, c_pbs, c_pcf2, c_colsel | in | 1.2 V logic | the sequencer's 14 controls (from its buffers) |
| vdd | supply | 2.7-3.6 V | analog supply |
| vddd | supply | 1.2 V +- 10 % | logic supply of the shifters' inputs and the sequencer |
| vrd | supply | 2.0 V | pixel reset drain and follower drain; cascode rail of the rst/tx drivers |
| vrg | supply | 3.6 V | high level of rst and tx |
| vss | ground | 0 V | |

Sequencer (rtl/fpd_seq.sv): inputs clk (10 MHz sample clock), row (row start, from the same
timing generator), rst_n (asynchronous, active low: every control off), test_en, test_a, test_b;
outputs the 14 controls, vld_d and vld_s.

Power-up: vddd no later than vrg (while vrg is up and vddd absent, the rst/tx drivers' PMOS
cascodes see 3.6 V; docs/oxide.md). The level shifters come up with their outputs low. The bias
reference starts within 0.41 us of the end of a supply ramp of 1 us, 10 us or 100 us (row
bias_startup), but the follower-load bias vbsf comes up through its 2 Mohm / 10 pF filter: it is
within 1 mV of its final value 186 us after the end of a 1 us or 10 us ramp at ss_cold (156 us at
tt, 130 us at ff_hot; the start-up bench's vbsf_wait_us, schematic, run J), and rows read before
then are wrong. **Wait 186 us after the supply ramp's end before the first row that is read**
(ten rows at the 20 us row period), besides leaving out the first row after rst_n is released.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 2.7 | 3.3 | 3.6 | V |
| vddd | 1.08 | 1.2 | 1.32 | V |
| vrd | | 2.0 | | V |
| vrg | | 3.6 | | V |
| vref | | vdd / 2 | | V |
| temperature | -20 | 27 | 85 | C |
| photocurrent per pixel | 50 | | 300 | pA |
| sample clock | | 10 | | MHz |
| row period | 14.1 | 20 | | us |
| load on vout (the next stage) | | 2.5 | | pF |

The corners of sign-off are tt (3.3 V, 27 C, vddd 1.2 V), ss_cold (ss devices, wcs resistors and
capacitors, 2.7 V, -20 C, vddd 1.08 V) and ff_hot (ff, bcs, 3.6 V, 85 C, vddd 1.32 V); the
crossings between them (slow and hot, fast at low supply, passives against devices) were run
once outside CI (docs/crossings.md).

## Row timing

One tick is 100 ns (clk at 10 MHz); a row is 141 ticks (14.1 us) and the benches run one every
20 us. Ticks of the row table (rtl/fpd_seq.sv's header, FOYPD architecture section 3):

| ticks | control | what happens |
|---|---|---|
| 0-70 | sel | pixel row selected: the pixel follower drives its bus |
| 1-5 | rst | floating diffusion reset to vrd |
| 1-6 | shs | signal hold preset to the bus's reset level |
| 8-27 | shr | reset level sampled (falling edge at the end of tick 27) |
| 29-38 | tx | transfer: charge to the floating diffusion, integration ends |
| 40-69 | shs | signal level sampled (falling edge at the end of tick 69) |
| 7-70 | tsta, tstb | test mode: vtest onto bus A, B or both (sel stays off) |
| 71-75 | rst, tx | photodiode reset: integration of the next frame starts at tick 76 |
| 76-84, 87-106 | prst; pas, pbr, colsel | difference: phi1 (reset, vout set to vref) then phi2 |
| 108-116, 119-138 | prst, pcf2; pas, pbs, colsel | sum: phi1 then phi2, with C_f2 in the loop |
| 106 | vld_d | V_d valid on vout |
| 138 | vld_s | V_s valid on vout |

**When the next stage samples vout.** colsel joins the SC output to the line only in the two
amplifying phases: ticks 87-106 (difference) and 119-138 (sum). V_d has settled by the end of
tick 106 and V_s by the end of tick 138. On those edges colsel and the plate switches open
together and vld_d (vld_s) falls; the line then holds its value on its own capacitance until the
next line reset: in both prst phases (ticks 76-84 and 108-116) a transmission gate in fpd_scnet
sets vout to vref, so that no phase starts from the previous sample. V_d therefore stays on the
line for one tick after vld_d falls (tick 107), V_s until tick 75 of the next row. The next stage
samples while vld_d (vld_s) is high, at the latest on its falling edge; the benches read vout
10 ns before it. The first row after rst_n is released is not read: its holds start from the
all-off state.

## Electrical characteristics

Every row of the specification (signoff/foypd.limits.toml and signoff/core.limits.toml) and the
project's two rows of its own (overload and supply-step recovery), from `signoff run` in the
clean-clone CI runs named in the last column (run J of the README's results table: `.ci/run` on a
clean clone of commit aaf8630, 2026-12-26, SIGNOFF OPEN with read noise and the supply-step row
open, the four planted faults caught). Typical is the tt corner (3.3 V, 27 C); worst is the worst corner or mismatch sample the row
is judged at. View: "core extracted" means the chain with the core as extracted from its layout
and the SC stage, bias and shifters as schematics with estimated wire loads.

| row | what | limit | typical | worst | where (worst) | view | status | run |
|---|---|---|---|---|---|---|---|---|
| main_typ | chain error at typical, worst of difference and sum, % of the 0.7 V full scale | <= 1 % | 0.155 % | 0.155 % | tt | core extracted | met | J |
| main | chain error at every corner | <= 3 % | 0.155 % | 0.472 % | ss_cold | core extracted | met | J |
| power | power per column pair | <= 1 mW | 0.387 mW | 0.387 mW | tt | core extracted | met | J |
| lin_range | bus swing over which the difference's INL stays within 1 %, at 2.7 V | >= 0.35 V | 0.494 V | 0.469 V | ff_hot at 2.7 V | core extracted | met | J |
| rejection | common-background rejection below the differential gain, worst of 16 mismatch samples | >= 40 dB | | 46.0 dB | ss_cold, sample 4 (16 samples from 46.0 to 58.0 dB) | core extracted | met | J |
| rejection_stretch | the same, stretch | >= 50 dB | | 46.0 dB | ss_cold, sample 4 (9 of 16 below 50 dB) | core extracted | not met (stretch) | J |
| fpn_offset | offset of the difference output before trim, sigma of 32 mismatch samples | <= 10 mV | 3.80 mV | 3.80 mV | tt (32 samples, from -7.64 to +10.05 mV) | core extracted | met | J |
| settling | settling error 2 us after sample-signal | <= 0.2 % | | 0.123 % | ss_cold | core extracted | met | J |
| core_settling | the signal hold of the drawn core alone, 2 us after sample-signal | <= 0.2 % | | 0.117 % | ss_cold | extracted | met | J |
| noise | read noise at the difference output at 85 C (estimate: .noise plus kT/C) | <= 450 uV | 521.1 uV | 551.7 uV | ff_hot (497.9 ss_cold) | core extracted | **open** (three recorded attempts) | J |
| noise_stretch | the same, stretch | <= 350 uV | 521.1 uV | 551.7 uV | ff_hot | core extracted | not met (stretch) | J |
| tm_gain_a | test mode, bus A alone: gain against g_typ | +-2 % | -0.13 % | -0.77 % | ss_cold | core extracted | met | J |
| tm_gain_b | test mode, bus B alone: gain against g_typ | +-2 % | -0.18 % | -0.79 % | ss_cold | core extracted | met | J |
| tm_offset_a | test mode, bus A alone: offset | +-10 mV | 0.98 mV | 0.99 mV | ss_cold | core extracted | met | J |
| tm_offset_b | test mode, bus B alone: offset | +-10 mV | -1.15 mV | -1.38 mV | ff_hot | core extracted | met | J |
| tm_both | test mode, both buses driven: difference output | +-10 mV | -0.09 mV | -0.34 mV | ff_hot | core extracted | met | J |
| ota_stability | OTA loop phase margin, worst of its states (Tian's probe) | >= 60 deg | 88.3 deg | 87.0 deg | ss_cold | schematic OTA, core extracted | met | J |
| bias_startup | bias start-up, worst of four supply ramps (from the all-zero state in 1 us and 10 us, and 100 us twice) and the zero-current state, the bias lines loaded by fpd_ota | <= 10 us | 0.41 us | 0.41 us | tt (0.33 ss_cold, 0.35 ff_hot) | schematic | met | J |
| model_match | model against transistors, V_d over the linear range | <= 5 mV | 4.32 mV | 4.32 mV | tt | model and chain (core extracted) | met | J |
| logic_bench | the sequencer's bench around the model: failed checks | 0 | 0 | 0 | Icarus | RTL and model | met | J |
| logic_reset | unknown outputs after a reset with every input unknown | 0 | 0 | 0 | Icarus | RTL | met | J |
| flow_setup | worst setup slack of the routed sequencer, slow and fast libraries, 5 % derate | >= 0 ns | | 67.03 ns | | routed (stock ORFS) | met | J |
| flow_hold | worst hold slack, the same | >= 0 ns | | 0.126 ns | | routed (stock ORFS) | met | J |
| flow_clean | routing and DRC violations of the routed sequencer | 0 | | 0 | | routed (stock ORFS) | met | J |
| overload_recovery | a row after one that clips the OTA, against a row after an ordinary row (the project's row) | <= 1 mV | 0.109 mV | 0.141 mV | ss_cold | core extracted | met | J |
| supply_step | V_d moved by a 100 mV supply step between the phases of a row (the project's row) | <= 1 mV | 1.90 mV | 2.05 mV | ff_hot | core extracted | **open** | J |
| core drc, lvs, pex | the drawn core | 0 errors, match | | 0 errors, LVS match (42 devices), 6596.9 um^2 | | layout | met | J |

Other figures of the design (not rows): column-to-output gain g_typ = 1.99683 (schematic, tt,
`make gtyp`); the model's fit at tt g_d = 1.99604, g_s = 0.99841 from the bus, conversion 72.5 mV
per fC at the bus (1.18 mV per pA over the 16.3 us integration), dark swing 44.5 mV (run M,
docs/model.md), and its noise term 474 uV rms at tt, 27 C (the noise bench at the model bench's
corner, an estimate; runs F and I); OTA 44.0 uA, 89.7 dB DC gain, gm 143 uA/V at tt, 88.3 dB and a 0.56-2.13 V output range
with 70 dB of gain at ss_cold (sc_block bench, schematic, `signoff sim` 2026-12-25, with the
input cascodes of the supply-step mend); fpn sigma over 100 samples 4.33, 4.10 and 4.23 mV at tt, ss_cold and ff_hot, before the
supply-step mends (make offset, docs/offset.md); the rules script on the core's GDS: LU.b worst
4.70 um against 20, no wide-metal spacing violation (runs F and I).

## Curves

Drawn by tools/datasheet_plots.py (`make curves`) from the run folders of run I, each curve from
the figures its bench printed; the view is that of the run (core extracted, the rest schematic).

| curve | what | bench and run |
|---|---|---|
| ![V_d and V_s against the light](datasheet/vd_vs_light.png) | V_d and V_s against the difference and the common level of the two buses' swings (the light as the column reads it) | linearity at 2.7 V, each corner (run I) |
| ![INL at 2.7 V](datasheet/inl.png) | best-fit-line INL of V_d over each half's linear range, against the 1 % bound | linearity at 2.7 V, each corner (run I) |
| ![rejection over the mismatch samples](datasheet/rejection.png) | rejection of each of the 16 mismatch samples against the 40 dB row and the 50 dB stretch | rejection, ss_cold (run I) |
| ![offset histogram](datasheet/offset_hist.png) | V_d - vref of each of the 32 dark mismatch samples | fpn, tt (run I) |
| ![OTA loop gain](datasheet/ota_loop.png) | the OTA's loop gain and phase in each state (Tian's probe) | stability, each corner (run I) |
| ![settling of the hold](datasheet/hold_settling.png) | the signal hold after sample-signal rises, against its final value, with the 0.2 % band | core_settling, ss_cold, the drawn core extracted (run I); the step near 16.5 us is the next row's signal-hold preset (shs, ticks 1-6) |
| ![read-noise estimate by term](datasheet/noise_breakdown.png) | the six terms of the read-noise estimate and their root sum at each corner, 85 C, with the 450 uV row and the 350 uV stretch (.noise of static states plus kT/C: an estimate) | noise, each corner (run I) |
| ![layout of the core](fpd_core_layout.png) | the drawn core: two pixels at 12 um, two CDS columns at 24 um, the hold units in one common-centroid column | layout/fpd_core.tcl |
| ![routed sequencer](fpd_seq_routed.png) | the sequencer after the stock ORFS flow | flow/run.sh |

The noise breakdown at tt (run I): the holds' kT/C 280 uV, the pixel and bus sampling (CDS)
332 uV, the SC reset's kT/C 130 uV, phi1 144 uV, phi2 199 uV, bias 74 uV: the two terms at the
floor of kT/C take 434 uV (root sum) of the 450 between them.

## Real-number model

model/fpd_model.sv reproduces the gains, the cubic of the difference, the offsets and the pixel's
conversion, with a seeded noise term; its parameters come from the core's and the SC stage's block
runs that CI's model bench makes at tt, and it meets the transistors within 5 mV over the linear
range (row model_match above). How it is fitted, what it leaves out, the records run on it (the
full linearity sweep, a long noise record, the polarizer scaling of "CMOS Active Pixel Sensor for
a Polarization-difference Camera", section 7) and how to use it in an SoC bench: docs/model.md.

In short, for an SoC bench: instantiate fpd_model beside fpd_seq and connect the sequencer's 14
controls to it directly; drive i_a, i_b (A), vref and vtest; read vout while vld_d or vld_s is
high, or the reals v_d and v_s; pass the corner's fitted parameters as plusargs (the model
bench's model_params.args), and +noise_uv and +seed for a noisy run.

## Open items

Each is a row of signoff/pending, which CI prints, with its figure and reason.

- **Read noise** (row noise): missed after three recorded attempts; 521 uV rms at tt and 552 uV
  at ff_hot, 85 C (estimate, core extracted, runs F and I) against 450. The two terms at the floor
  of kT/C (the 1 pF holds and the bus sampling) take 434 uV (root sum) of the 450 at tt; larger holds or
  column followers with a strong pull-up are the ways on, both in the drawn core
  (docs/failures.md, "Read noise").
- **Supply step** (the project's row, FC-7): 1.9-2.0 mV of V_d per 100 mV step of vdd between
  the two phases of a row (runs F and I), against a 1 mV aim, after four recorded attempts (the
  vbsf filter's resistors on an n-well, the OTA's input cascodes, the bias start-up chain's gates
  off vbn, cascodes on the bias block's M_n2 and M_n4). What is left sits mostly in the drawn
  core: the hold nodes' wiring to nets that follow vdd and the sample switches' PMOS wells
  (docs/failures.md, "Recovery"). Keep vdd quiet within a row.
- **Crossings** (docs/crossings.md): the column sink leaves saturation above the bottom of the
  bus range by up to 0.112 V at ff, 2.7 V, 85 C (lin_range is still met there); the OTA's output
  range ends at 1.992 V against 2.05 V at the same crossing; the OTA mirror's margin under its
  vbnc cascodes is 0.1435 V at ss_cold against the bias bench's 0.15 V aim; the core's settling
  bench finds no operating point at ff 3.6 V -20 C.
- **Offset study**: fpn at 100 samples per corner is run (sigma 4.1-4.3 mV, before the
  supply-step mends); the test-mode yield over seeds 1-9 at every corner (9 of 9, 8 of 8 and 9 of
  9 within 10 mV; the nearest, offset_b of seed 7 at ff_hot, -9.71 mV); offset_b's mean under
  mismatch is about -3.2 mV at every corner (an A/B asymmetry of the drawn core's wiring, not
  looked into).
- **Operating points**: a few mismatch samples find no operating point (3 of 300 in the
  100-sample study and 1 of 9 in the test-mode run at ss_cold, both before the benches' pixel start
  and clock control were mended; 2 of 120 seeds of the rejection deck at ss_cold since, in
  operating-point-only copies); CI's seeds all do (docs/failures.md, "Operating point of
  rejection sample 2").
- **Oxide** (DR-11, docs/oxide.md): at vdd = 3.6 V the twelve vdd shifters and the switches see
  up to 3.81 V; at 3.3 V they sit at or under the rating. While vrg is up and vddd absent, the
  rst/tx drivers' PMOS cascodes see 3.6 V: power vddd no later than vrg.
- **Flow**: the routed sequencer has no LVS (the stock flow's `make lvs` is not supported on the
  platform as installed), its timing reads one nominal SPEF at both library corners, and the
  kit's density rules (chip-level fill) are counted apart.
- **CI time**: 63 minutes on 8 cores (run F; 87 in run D) against the 30-minute aim.
