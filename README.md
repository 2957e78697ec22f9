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

Status: **core drawn; its return into the chain does not pass yet** (docs/failures.md, last section). Every block exists as transistors and the whole chain runs
with its sequencer in the loop at every corner. The core (the pixel pair and its two CDS columns)
is drawn in Magic Tcl, passes the kit's DRC and LVS, and every chain bench simulates it as
extracted; the rest of the chain is schematic. The real-number model, the logic's own bench and
flow, and the planted faults are not built yet; read noise is open (see Open items).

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
                  [fpd_ota] (+ = vref)                     NMOS-input folded cascode, 40 uA
                      | colsel
                     vout (output line + next stage)
 [fpd_bias] constant-gm reference with start-up, filtered follower bias
 [fpd_ls] x12: 1.2 V controls -> vdd;  [fpd_lsh] x2: rst, tx -> vrg = 3.6 V, cascoded from vrd
 rtl/fpd_seq.sv: the row sequence (1.2 V logic)
```

## Results

Limits are the specification's (signoff/foypd.limits.toml, locked). Run A is `.ci/run` (that is,
`make test`, with `signoff run signoff/foypd.toml`) on a clean clone, 2026-12-24: 28 unit tests
passed and sign-off ended SIGNOFF OPEN. Every figure is from the schematic; nothing is extracted
yet.

| row | limit | worst value | where | status | view | run |
|---|---|---|---|---|---|---|
| main_typ: chain error at typical | <= 1 % | 0.034 % | tt | met | schematic | A |
| main: chain error, every corner | <= 3 % | 0.112 % | ss_cold | met | schematic | A |
| power per column pair | <= 1 mW | 0.370 mW | tt | met | schematic | A |
| lin_range at 2.7 V | >= 0.35 V | 0.431 V | ff_hot at 2.7 V | met on the schematic; the extracted core is not drawn yet | schematic | A |
| rejection (worst of 16) | >= 40 dB | 44.1 dB | ss_cold, sample 4 | met | schematic | A |
| rejection, stretch | >= 50 dB | 44.1 dB | ss_cold, sample 4 | not met (stretch, gates nothing) | schematic | A |
| fpn_offset (sigma of 32) | <= 10 mV | 8.03 mV | tt | met | schematic | A |
| settling 2 us after shs | <= 0.2 % | 0.029 % | ss_cold | met on the schematic; the extracted core is not drawn yet | schematic | A |
| read noise at 85 C (estimate) | <= 450 uV | 541.7 uV (498.0 ss_cold, 518.5 tt) | ff_hot | **pending**: over budget | schematic | A |
| read noise, stretch | <= 350 uV | 541.7 uV | ff_hot | not met (stretch) | schematic | A |
| tm_gain_a | +-2 % | -0.052 % | ss_cold | met | schematic | A |
| tm_gain_b | +-2 % | -0.110 % | ss_cold | met | schematic | A |
| tm_offset_a | +-10 mV | 0.15 mV | ss_cold | met | schematic | A |
| tm_offset_b | +-10 mV | -0.08 mV | ss_cold | met | schematic | A |
| tm_both | +-10 mV | -0.15 mV | ff_hot | met | schematic | A |
| ota_stability (worst state) | >= 60 deg | 92.7 deg | ss_cold | met | schematic | A |
| bias_startup | <= 10 us | 0 us | every corner | met | schematic | A |
| model_match | <= 5 mV | none | | **pending**: model not built | | |
| logic_bench, logic_reset | 0 | none | | **pending**: bench around the model not built | | |
| flow_setup, flow_hold, flow_clean | >= 0 ns, 0 | none | | **pending**: flow not built | | |

![vout over three frames at tt](docs/chain_tt.png)

The plot (the chain bench at tt in run A, schematic; `make sim` draws it) shows the technique: frame (250, 100) pA puts V_d above
vref, the swapped frame (100, 250) puts it the same distance below, equal light (175, 175) gives
vref, and V_s follows the sum of both. The first two rows after reset are not read: the follower
bias line settles from the reset state (the first row after reset reads about 3.5 mV low at
ss_cold).

Every figure above is from the schematic (xschem leaves netlisted by `make netlists`, with
estimated wire loads), simulated by `signoff run signoff/foypd.toml` in the run named in its
row. Noise is an estimate: ngspice has no periodic noise analysis, so the figure is the root sum
of .noise integrals in the held states plus the sampled kT/C terms, added by hand.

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
`make rules` (tools/ihp_rules.py on the core's GDS: LU.b and the wide-metal spacing), `make oxide`
(each device's largest |VGS|, |VGD|, |VGB| over a chain run at ff_hot; docs/oxide.md).

## Key parameters

| parameter | value | note |
|---|---|---|
| supply vdd | 2.7-3.6 V | logic vddd 1.2 V +-10 %; pixel rails vrd 2.0 V, vrg 3.6 V fixed |
| temperature | -20 to 85 C | |
| photocurrent | 50-300 pA | bench model: 5 fF collection capacitance |
| difference gain | 2 (column to output g_typ = 1.99913) | schematic, tt, `make gtyp` |
| sum gain | 1 (g_typ / 2) | |
| row period | 20 us (sample clock 10 MHz) | row readout uses 14 us |
| hold capacitors | 1 pF (two 0.5 pF MIM units each) | |
| SC capacitors | C_A = C_B = 3 pF, C_f1 = C_f2 = 1.5 pF | 1.5 pF MIM units; 3 pF MIM load at the OTA output |
| OTA | 40 uA, 89.0 dB DC gain, gm 145 uA/V (tt) | sc_block bench, schematic (signoff sim, 6 pF SC capacitors) |
| power | 0.370 mW at tt (0.232 at ss_cold, 0.548 at ff_hot) | chain bench, run A |

## Signal interface (fpd_top)

| pin | dir | level | what |
|---|---|---|---|
| pd_a, pd_b | analog | | photodiode nodes of the pixel pair |
| col_a, col_b | analog | 0.4-1.0 V | column buses (the rest of the column is outside) |
| vtest | analog in | 0.5-0.7 V | tester pin, test mode |
| vref | analog in | vdd/2 | quiet reference, at most 10 uV rms wideband |
| vout | analog out | vref +- 0.7 V | difference (at vld_d) then sum (at vld_s) |
| c_rst ... c_colsel | in | 1.2 V logic | the sequencer's 14 controls, through buffers |
| vdd, vddd, vrd, vrg, vss | supply | | 2.7-3.6 V, 1.2 V, 2.0 V, 3.6 V, ground |

rtl/fpd_seq.sv: inputs clk (10 MHz), row (row start), rst_n, test_en, test_a, test_b; outputs
the 14 controls and vld_d, vld_s. The row table is in rtl/fpd_seq.sv's header.

**When the next stage samples vout.** colsel joins the SC output to the line only in the two
amplifying phases: ticks 87-106 (difference) and 119-138 (sum). V_d has settled by the end of tick
106 and V_s by the end of tick 138. On those edges colsel and the plate switches open together and
vld_d (vld_s) falls; the line then holds its value on its own capacitance until the next phase.
The next stage samples while vld_d (vld_s) is high, at the latest on its falling edge; the benches
read vout 10 ns before it.

## Bench times at ss_cold

Measured in run A (8 cores, one thread per ngspice run, runs in parallel); wall time of one
ngspice run at ss_cold, from the run folders. The whole of run A took 38 minutes (aim: 30).

| bench | runs in CI | one run at ss_cold |
|---|---|---|
| chain | 3 | 3.5 min |
| linearity | 3 (at 2.7 V) | 15.8 min |
| rejection | 16 (ss_cold) | 4.1-4.6 min |
| fpn | 32 (tt) | 1.9-2.6 min (tt) |
| settling | 1 (ss_cold) | 3.7 min |
| noise | 3 (85 C) | 1.7 min |
| testmode | 3 | 4.0 min |
| stability | 3 | 13 s |
| startup | 3 | 2 s |
| pytest (with one chain run at tt for g_typ) | 1 | 3.7 min in all |

## Repository

| path | what |
|---|---|
| xschem/*.sch, *.sym | leaf cells, drawn xschem schematics with the reason for each size beside its device (pictures in docs/schematics/) |
| layout/ | fpd_core.tcl (the drawn core, Magic) and png.py (its picture, docs/fpd_core_layout.png) |
| spice/ | hand-written levels above the leaves: fpd_col, fpd_core, fpd_sc, fpd_top |
| rtl/ | the sequencer and its one-vector wrapper for ngspice's d_cosim |
| benches/ | one ngspice deck per figure; benches/inc/ the common conditions, the sequencer harness and the row reader; *_block.spice are block benches run by hand while designing |
| tools/ | measure.py (the benches' arithmetic), gtyp.py, plot_chain.py, ihp_rules.py (LU.b, wide-metal spacing), oxide.py (oxide stress) |
| tests/ | pytest: measurements, g_typ, the sequencer's Icarus bench, the rules script, the oxide tool |
| signoff/ | foypd.toml (the chain), core.toml (the drawn core alone), their locked limits, pending (open items) |
| docs/ | review.md (review table), failures.md (design failures), offset.md (offset by contributor), oxide.md (oxide stress), schematics/, fpd_core_layout.png, chain_tt.png |

## Open items

`signoff/pending` lists every open item with its reason; CI prints it. In short: read noise
(three recorded attempts in docs/failures.md, best 485 uV at tt against 450; its deck cannot yet
name the extracted core's devices, so it is not measured in CI); the recovery rows (overload and
supply step, the project's own rows) over their 1 mV; the real-number model, the logic's bench
around it and its flow; the four planted faults; the crossings and the 100-sample offset runs,
not built; what remains of DR-11 (docs/oxide.md); and CI's 30-minute aim. The review table is
docs/review.md.

Simulation aids, stated once: every bench runs with `rshunt = 1e13` (10 Tohm from each node to
ground) and the chain benches add bench-only 10 Gohm paths from the SC stage's high-impedance
nodes to vref (benches/inc/env.spice), without which ngspice finds no operating point in the
all-off reset state; the settling bench raises rshunt to 1e14 so that the shunt does not drain
the floating diffusion over its 20 us window.

## References

- D. A. Barlow, "CMOS Active Pixel Sensor for a Polarization-difference Camera", NSF SUNFEST
  report, 2001, section 7 (the corrective scaling for a non-ideal analyzer; pixel and column
  sample-and-hold this IP starts from).
- M. P. Rowe, E. N. Pugh, J. S. Tyo and N. Engheta, Optics Letters 20, 1995 (polarization-difference
  imaging).
- M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal stability", IEEE
  Circuits and Devices Magazine 17(1), 2001 (the loop-gain probe of the stability bench).
