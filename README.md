# FOYPD: column-pair polarization-difference readout, IHP SG13G2

FOYPD is the column-pair readout of a polarization-difference camera chip, at transistor level on
the open IHP SG13G2 kit (sg13_hv devices, 3.3 V). Two neighbouring pixel columns sit under
orthogonal polarizers; FOYPD forms their **difference in the charge domain before the ADC**, and
their sum, as single-ended voltages about a mid-rail reference, and rejects the background that
both pixels share. A production tester can check it without light through its test mode.

**Why.** The polarization difference of a scene, mapped to colour, shows targets in scattering
media that the ordinary (sum) image hides. Forming the difference after the ADC spends its range
on the common background; FOYPD forms it before, with a gain of 2, so the background cancels at
the charge level. **How.** Each column samples its pixel's reset and signal levels on 1 pF hold
capacitors read by PMOS followers (correlated double sampling). A switched-capacitor stage then
moves charge from the four follower outputs onto a feedback capacitor: in the difference phase
C_A swings from A's reset to A's signal level while C_B swings from B's signal to B's reset level,
so V_d = vref + 2 G_f (Delta_A - Delta_B); in the sum phase both swing the same way onto twice
the feedback capacitance, V_s = vref + G_f (Delta_A + Delta_B). A brighter A drives V_d above
vref, swapping the pixels flips it, equal light gives vref.

Status: every block exists as transistors and the whole chain runs with its sequencer in the loop
at every corner. The core (the pixel pair and its two CDS columns) is drawn in Magic Tcl, passes
the kit's DRC and LVS, and every chain bench simulates it as extracted; the rest of the chain is
schematic. A real-number SystemVerilog model (model/fpd_model.sv) takes its parameters from block
runs that CI makes at typical and meets the transistors within 5 mV; the sequencer has a
self-checking bench around the model and goes through the kit's stock OpenROAD flow. The
datasheet is docs/datasheet.md. Read noise (521-552 uV against 450) and the supply-step row (2.0 mV
against a 1 mV aim) are open (see Open items).

## Block diagram

```
 pd_a (bench photodiode)       pd_b                        rst, tx, sel: row lines of the pair
  [fpd_pixel A]               [fpd_pixel B]                4T, hard reset to vrd = 2.0 V
      | col_a (+1.5 pF)           | col_b                  vtest --[fpd_tsw]-- col_a / col_b
  [fpd_sink]                  [fpd_sink]                   6 uA, off while its bus is test-driven
  [fpd_hold R][fpd_hold S]    [fpd_hold R][fpd_hold S]     switch, 1 pF MIM, PMOS follower
      ra       sa                 rb       sb
       \______\__ [fpd_scnet] __/________/                 C_A = C_B = 3 pF, C_f1 = C_f2 = 1.5 pF
                      |  inn / out
                  [fpd_ota] (+ = vref)                     NMOS-input folded cascode, 45 uA
                      | colsel
                     vout (output line + next stage)
 [fpd_bias] constant-gm reference with start-up, filtered follower bias
 [fpd_ls] x12: 1.2 V controls -> vdd;  [fpd_lsh] x2: rst, tx -> vrg = 3.6 V, cascoded from vrd
 rtl/fpd_seq.sv: the row sequence (1.2 V logic)
```

## Results

Limits are the specification's (signoff/foypd.limits.toml and signoff/core.limits.toml, locked). In
every chain run the core (the pixel pair and its two CDS columns) is **extracted** from the drawn
layout (Magic, wiring capacitance); the SC stage, bias and level shifters are schematic (signoff's
table says "on the schematic" for every row of the chain's configuration, whose other cells are
schematic). The figures come from run J: `.ci/run` (that is, `make test`) on a clean clone of commit
aaf8630 with an empty HOME, 2026-12-26 04:09-04:55, 45 minutes on 8 cores: the rules script met
(LU.b worst 4.70 um, no wide-metal spacing violation), 268 unit tests passed, `signoff run
signoff/core.toml` SIGNOFF PASS, and `signoff run signoff/foypd.toml` SIGNOFF OPEN (only read noise
and the supply-step row missed, both in signoff/pending), with all four planted faults caught.
Earlier runs: A (the first cut, schematic), B to E (this design, core extracted), F (63 minutes,
commit 53861e7) and G (75 minutes, ef4a230), each of which lost one rejection sample's operating
point (as did run H, the rejection bench alone on a later deck; docs/failures.md, "Operating point
of rejection sample 2"), and I (56 minutes, f6f5e76), before the bias start-up's power-on kick. A
clean-clone run of dfa1b26, the kick without the fpn deck's gmin, lost fpn sample 17's operating
point (docs/failures.md, "fpn sample 17 without an operating point"). Run J reads as run I on every
row they share but these: bias_startup (1.32 us in run I; the start-up bench now also ramps vdd in 1
us and in 10 us); rejection and fpn_offset (C_k draws its own mismatch value, so every mismatch
sample is a new draw; 45.8 dB and 3.78 mV in run I); and main_typ (0.155 against 0.151 %),
core_settling (0.117 against 0.120 %), overload recovery at tt (0.109 against 0.099 mV), the supply
step (1.90, 1.93 and 2.05 against 1.89, 1.96 and 2.04 mV) and model_match (4.32 against 2.05 mV).
model_match moved because the chain's all-off operating point is now found by source stepping where
gmin stepping found it before: on the model bench's chain deck at tt, the circuit before the kick
with its operating point taken by source stepping gives the kick's V_d to the microvolt
(docs/failures.md, "The chain's figures follow the operating point's method"; signoff/pending,
op_method); the other four were not traced. Model, logic and flow rows come from their own views
(model, RTL, routed block), not from a netlist.

| row | limit | typical (tt) | worst | margin | where | status | view | run |
|---|---|---|---|---|---|---|---|---|
| main_typ: chain error at typical | <= 1 % | 0.155 % | 0.155 % | 0.845 % | tt | met | core extracted | J |
| main: chain error, every corner | <= 3 % | 0.155 % | 0.472 % | 2.53 % | ss_cold | met | core extracted | J |
| power per column pair | <= 1 mW | 0.387 mW | 0.387 mW | 0.613 mW | tt | met | core extracted | J |
| lin_range at 2.7 V | >= 0.35 V | 0.494 V | 0.469 V | 0.119 V | ff_hot at 2.7 V (0.500 ss_cold) | met | core extracted | J |
| rejection (worst of 16) | >= 40 dB | | 46.0 dB | 6.0 dB | ss_cold, sample 4 (16 samples from 46.0 to 58.0 dB) | met | core extracted | J |
| rejection, stretch | >= 50 dB | | 46.0 dB | -4.0 dB | ss_cold, sample 4 (9 of 16 below 50 dB) | not met (stretch, gates nothing) | core extracted | J |
| fpn_offset (sigma of 32) | <= 10 mV | 3.80 mV | 3.80 mV | 6.20 mV | tt (32 samples, -7.64 to +10.05 mV) | met | core extracted | J |
| settling 2 us after shs | <= 0.2 % | | 0.123 % | 0.077 % | ss_cold | met | core extracted | J |
| core_settling (the core alone) | <= 0.2 % | | 0.117 % | 0.083 % | ss_cold | met | extracted | J |
| read noise at 85 C (estimate) | <= 450 uV | 521.1 uV | 551.7 uV | -101.7 uV | ff_hot (497.9 ss_cold) | **pending**: missed after three recorded attempts | core extracted | J |
| read noise, stretch | <= 350 uV | 521.1 uV | 551.7 uV | -201.7 uV | ff_hot | not met (stretch) | core extracted | J |
| tm_gain_a | +-2 % | -0.13 % | -0.77 % | 1.23 % | ss_cold | met | core extracted | J |
| tm_gain_b | +-2 % | -0.18 % | -0.79 % | 1.21 % | ss_cold | met | core extracted | J |
| tm_offset_a | +-10 mV | 0.98 mV | 0.99 mV | 9.01 mV | ss_cold | met | core extracted | J |
| tm_offset_b | +-10 mV | -1.15 mV | -1.38 mV | 8.62 mV | ff_hot | met | core extracted | J |
| tm_both | +-10 mV | -0.09 mV | -0.34 mV | 9.66 mV | ff_hot | met | core extracted | J |
| ota_stability (worst state) | >= 60 deg | 88.3 deg | 87.0 deg | 27.0 deg | ss_cold | met | schematic OTA, core extracted | J |
| bias_startup (worst of four ramps and the zero state) | <= 10 us | 0.414 us | 0.414 us | 9.59 us | tt (0.327 ss_cold, 0.347 ff_hot), loaded by fpd_ota | met | schematic | J |
| overload_recovery (the project's row) | <= 1 mV | 0.109 mV | 0.141 mV | 0.859 mV | ss_cold | met | core extracted | J |
| supply_step (the project's row) | <= 1 mV | 1.90 mV | 2.05 mV | -1.05 mV | ff_hot (1.93 ss_cold) | **pending** | core extracted | J |
| core: drc, lvs, pex | 0 errors, match | | 0, match (42 devices), 6596.9 um^2 | | | met | layout | J |
| model_match | <= 5 mV | 4.32 mV | 4.32 mV | 0.68 mV | tt | met | model against the chain (core extracted) | J |
| logic_bench | 0 | 0 | 0 | | Icarus | met | RTL and model | J |
| logic_reset | 0 | 0 | 0 | | Icarus | met | RTL | J |
| flow_setup (slow and fast, 5 % derate) | >= 0 ns | | 67.03 ns | 67.03 ns | routed block | met | routed (stock ORFS) | J |
| flow_hold (slow and fast, 5 % derate) | >= 0 ns | | 0.126 ns | 0.126 ns | routed block | met | routed (stock ORFS) | J |
| flow_clean (routing and DRC) | 0 | | 0 | | routed block | met | routed (stock ORFS) | J |

Offset over 100 samples at each corner (sigma 4.33, 4.10 and 4.23 mV at tt, ss_cold, ff_hot,
before the supply-step mends) and the test-mode yield over seeds 1-9 at each corner (9 of 9, 8 of
8 and 9 of 9 within 10 mV): docs/offset.md. The crossings of the specification's ranges (outside CI): docs/crossings.md.
Planted faults, each a patch applied to a copy, all four caught in run J: the bias start-up slip (foypd.toml) misses bias_startup (240 us at tt and ss_cold, the fast power-ups' hold where the reference never starts, 43.2 us at ff_hot, against 10); C_B's second unit left off the summing node (foypd.toml) misses model_match (252.6 mV against 5); pcf2 ending a tick early (foypd.toml) fails logic_bench (26 failed checks); and the n-tap slip of the core's substrate ties (core.toml) fails the kit's LU.b.

![vout over three frames at tt](docs/chain_tt.png)

The plot (the chain bench at tt in run B, core extracted; `make sim` draws it) shows the technique: frame (250, 100) pA puts V_d above
vref, the swapped frame (100, 250) puts it the same distance below, equal light (175, 175) gives
vref, and V_s follows the sum of both. Row 0 after reset is not read: its holds and SC stage
start from the all-off reset state; row 1 reads within 0.25 mV of the later rows at ss_cold
(docs/failures.md, "The first row after reset").

Every circuit figure above comes from `signoff run` in the run named in its row: the core as
extracted from its layout, the other leaves as xschem schematics netlisted by `make netlists`, with
estimated wire loads. Noise is an estimate: ngspice has no periodic noise analysis, so the figure
is the root sum of .noise integrals in the held states plus the sampled kT/C terms, added by hand.
The datasheet (docs/datasheet.md) gives each row with its typical and worst values and the curves.

## Commands

    make sim     # the chain at typical: prints its figures, plots vout over three frames (build/chain_tt.png)
    make test    # all of CI: netlists, layout, unit tests, the IHP rules script, signoff run on every configuration, the open list

Both do their own set-up on a fresh clone: the Python packages they import (pytest, matplotlib,
klayout) go into a virtual environment under build/venv, made on first use.

`make test` needs **signoff**, the sign-off command installed on this machine (`signoff help`);
the project does not supply or test it. Its last line is the verdict, and **only SIGNOFF PASS is
signed off**: SIGNOFF OPEN means every failing item is on the open list `signoff/pending`, which
CI prints. Other tools: ngspice (45, with OSDI and XSPICE d_cosim), xschem, Icarus Verilog, Magic,
KLayout, the IHP SG13G2 kit in `$PDK_ROOT`, and Python 3.

Other targets: `make netlists` (leaves to build/netlist/), `make rtl` (the sequencer for
d_cosim), `make gtyp` (measures g_typ, the column-to-output gain, on the schematic at typical and
rewrites benches/g_typ.spice; fails outside 1.80-2.00), `make layout` (the core's GDS,
build/layout/fpd_core.gds, from layout/fpd_core.tcl), `make corenet` (the core's netlist for LVS),
`make rules` (tools/ihp_rules.py on the core's GDS: LU.b and the wide-metal spacing), `make logic`
(the sequencer's bench around the model), `make flow` (the sequencer through the stock ORFS flow,
and its picture), `make oxide` (each device's largest |VGS|, |VGD|, |VGB| over a chain run at
ff_hot; docs/oxide.md), `make crossings` (each block's shortest bench at the crossings of the
specification's ranges; docs/crossings.md), `make offset` (fpn with 100 mismatch samples at each
corner and testmode over the same seeds; docs/offset.md), `make model-records` (the full
linearity sweep, a long noise record and the polarizer scaling on the model; docs/model.md) and
`make curves` (the datasheet's plots from the benches' run folders under build/signoff/). The
last five are outside CI.

## Key parameters

| parameter | value | note |
|---|---|---|
| supply vdd | 2.7-3.6 V | logic vddd 1.2 V +-10 %; pixel rails vrd 2.0 V, vrg 3.6 V fixed |
| temperature | -20 to 85 C | |
| photocurrent | 50-300 pA | bench model: 5 fF collection capacitance |
| conversion gain | 1.13 mV of bus swing per pA over a 20 us row (about 0.35 V at 300 pA) | linearity bench, ff_hot at 2.7 V, extracted core (signoff sim linearity) |
| difference gain | 2 (column to output g_typ = 1.99683) | schematic, tt, `make gtyp` (benches/g_typ.spice) |
| sum gain | 1 (g_typ / 2) | |
| row period | 20 us (sample clock 10 MHz) | row readout uses 14 us |
| hold capacitors | 1 pF (two 0.5 pF MIM units each) | |
| SC capacitors | C_A = C_B = 3 pF, C_f1 = C_f2 = 1.5 pF | 1.5 pF MIM units; 3 pF MIM load at the OTA output |
| OTA | 44.0 uA, 89.7 dB DC gain, gm 143 uA/V (tt); 43.9 uA, 88.3 dB at ss_cold | sc_block bench, schematic (signoff sim, 2026-12-25, with the input cascodes of FC-7) |
| power | 0.387 mW at tt | chain bench, runs F and G (core extracted) |
| real-number model | model/fpd_model.sv: V_d within 4.32 mV of the transistors at tt; noise term 474 uV rms (estimate, tt, 27 C) | model bench, run J (docs/model.md) |

## Signal interface (fpd_top)

| pin | dir | level | what |
|---|---|---|---|
| pd_a, pd_b | analog | | photodiode nodes of the pixel pair |
| col_a, col_b | analog | 0.4-1.0 V | column buses (the rest of the column is outside) |
| vtest | analog in | 0.5-0.7 V | tester pin, test mode |
| vref | analog in | vdd/2 | quiet reference, at most 10 uV rms wideband, from a low impedance (10 ohm with 1 nF of decoupling, as in the benches; the datasheet's pin table says why) |
| vout | analog out | vref +- 0.7 V | difference (at vld_d) then sum (at vld_s) |
| c_rst ... c_colsel | in | 1.2 V logic | the sequencer's 14 controls, through buffers |
| vdd, vddd, vrd, vrg, vss | supply | | 2.7-3.6 V, 1.2 V, 2.0 V, 3.6 V, ground |

rtl/fpd_seq.sv: inputs clk (10 MHz), row (row start), rst_n, test_en, test_a, test_b; outputs
the 14 controls and vld_d, vld_s. The row table is in rtl/fpd_seq.sv's header.

**When the next stage samples vout.** colsel joins the SC output to the line only in the two
amplifying phases: ticks 87-106 (difference) and 119-138 (sum). V_d has settled by the end of tick
106 and V_s by the end of tick 138. On those edges colsel and the plate switches open together and
vld_d (vld_s) falls; the line then holds its value on its own capacitance until the next reset of
the line: in both prst phases (ticks 76-84 and 108-116) a transmission gate in fpd_scnet sets vout
to vref, so that no phase starts from the previous sample (design review FC-6). V_d therefore
stays on the line for one tick after vld_d falls (tick 107), V_s until tick 75 of the next row.
The next stage samples while vld_d (vld_s) is high, at the latest on its falling edge; the benches
read vout 10 ns before it.

## Bench times

Run J (8 cores, one thread per ngspice run, runs in parallel, with the unit tests beside them):
wall time of one run, from its run folder. The whole of run J took 45 minutes (signoff's spec
check 37, its faults check 8; 56 in run I, 63 in run F, 87 in run D): aim 30 (signoff/pending,
ci_time). Since run E the bench clock comes from a digital oscillator through a 2 ns DAC edge
instead of a PULSE source, whose breakpoints restarted ngspice's step four times a period: a
third fewer time points in every chain bench (docs/failures.md, "CI time"). The start-up bench
grew from 0.1 to 0.6-0.7 minutes with its two fast power-ups; the other benches ran faster in run
J than in run I (their decks unchanged but for fpd_bias and the fpn deck's gmin).

| bench | runs in CI | one run (run J) | run I |
|---|---|---|---|
| chain | 3 | 4.1-4.3 min | 6.0-6.2 min |
| linearity | 3 (at 2.7 V) | 18.0-18.7 min | 24.3-25.4 min |
| rejection | 16 (ss_cold) | 3.8-5.2 min | 5.5-7.1 min |
| fpn | 32 (tt) | 1.5-2.9 min | 2.2-2.8 min |
| settling | 1 (ss_cold) | 5.6 min | 6.8 min |
| noise | 3 (85 C, core extracted) | 3.9-4.1 min | 5.0-5.2 min |
| testmode | 3 | 5.7-5.8 min | 8.2-8.6 min |
| recovery | 3 | 4.5-5.1 min | 5.9-6.4 min |
| stability | 3 | 0.2 min | 0.3-0.5 min |
| startup | 3 | 0.6-0.7 min | 0.1 min |
| model | 1 (tt, with the noise deck beside its block runs) | 7.8 min | 10.4 min |
| flow | 1 | 4.8 min | 6.1 min |

The runs' own wall times add up to about four and a half hours (run J; about six in run I).

## Repository

| path | what |
|---|---|
| xschem/*.sch, *.sym | leaf cells, drawn xschem schematics with the reason for each size beside its device (pictures in docs/schematics/) |
| layout/ | fpd_core.tcl (the drawn core, Magic) and png.py (its picture, docs/fpd_core_layout.png) |
| spice/ | hand-written levels above the leaves: fpd_col, fpd_core, fpd_sc, fpd_top |
| rtl/ | the sequencer and its one-vector wrapper for ngspice's d_cosim |
| model/ | fpd_model.sv (the real-number model), tb_rows.sv and tb_pol.sv (the model over a list of frames; the polarizer scaling) |
| flow/ | run.sh (the sequencer through the kit's stock ORFS flow), its config, constraints and timing script, png.py (docs/fpd_seq_routed.png) |
| benches/ | one ngspice deck per figure; benches/inc/ the common conditions, the sequencer harness and the row reader; *_block.spice are block benches run by hand while designing |
| tools/ | measure.py (the benches' arithmetic), gtyp.py, plot_chain.py, ihp_rules.py (LU.b, wide-metal spacing), oxide.py (oxide stress), model_fit.py (the model bench), model_records.py (records on the model), flow_figures.py (the flow's figures), datasheet_plots.py (the datasheet's curves), crossings.py, offset.py |
| tests/ | pytest: measurements, g_typ, the sequencer's Icarus bench, the rules script, the oxide tool, the model fit and records, the curves; tests/logic/ the logic bench; tests/faults/ the planted faults; tests/cases/ the project's own test inputs |
| signoff/ | foypd.toml (the chain), core.toml (the drawn core alone), their locked limits, pending (open items) |
| docs/ | datasheet.md, model.md (the model and its records), review.md (review table), failures.md (design failures), offset.md (offset by contributor), oxide.md (oxide stress), crossings.md, schematics/, datasheet/ (curves), fpd_core_layout.png, fpd_seq_routed.png, chain_tt.png |

## Open items

`signoff/pending` lists every open item with its reason; CI prints it. In short: read noise
(three recorded attempts in docs/failures.md; 521 uV at tt and 552 uV at ff_hot, 85 C, against
450, core extracted, measured in CI); the supply-step row (the project's own), 2.05 mV against
its 1 mV aim after four recorded attempts, the rest in the drawn core; the misses found at the
crossings (docs/crossings.md: the sink's headroom at fast and hot, the OTA's output range at ff
2.7 V 85 C, the OTA mirror's margin at ss_cold by 6.5 mV); the offset study beyond seed 9
(docs/offset.md); mismatch samples without an operating point (about one seed in sixty at
ss_cold in operating-point-only copies, none of CI's); the test-mode offset_b mean; what
remains of DR-11 (docs/oxide.md); the routed sequencer's LVS, RC corners and density (the stock
flow as installed); and CI's 30-minute aim (45 minutes in run J). The review table is
docs/review.md.

Simulation aids, stated once: every bench runs with `rshunt = 1e13` (10 Tohm from each node to
ground) and the chain benches add bench-only 10 Gohm paths from the SC stage's high-impedance
nodes to vref (benches/inc/env.spice), without which ngspice finds no operating point in the
all-off reset state; the settling bench raises rshunt to 1e14 so that the shunt does not drain
the floating diffusion over its 20 us window, and the fpn deck sets gmin to 1e-14 S, with which
its mismatch sample 17 finds its operating point (its header; signoff/pending, op_convergence). The chain's configuration also sets abstol to 1e-10 A and gives ngspice's
operating-point fallback 200 us (signoff/foypd.toml, with the reasons); the chain decks start
the photodiodes and floating diffusions at vrd by .ic, as after a photodiode reset
(benches/inc/pixel_ic.spice); the noise deck has its own operating-point aids (its header).

## References

- D. A. Barlow, "CMOS Active Pixel Sensor for a Polarization-difference Camera", NSF SUNFEST
  report, 2001, section 7 (the corrective scaling for a non-ideal analyzer; pixel and column
  sample-and-hold this IP starts from).
- M. P. Rowe, E. N. Pugh, J. S. Tyo and N. Engheta, Optics Letters 20, 1995 (polarization-difference
  imaging).
- M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal stability", IEEE
  Circuits and Devices Magazine 17(1), 2001 (the loop-gain probe of the stability bench).
