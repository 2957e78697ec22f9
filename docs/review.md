# Review table

Each finding of the design review held on the plan ("FOYPD plan: design review"), and each case
of the second review of the plan that held, with the test or run that covers it, its result and
the run that made it. "CI" means `make test` (the README's test command), which runs the unit
tests and `signoff run signoff/foypd.toml`; figures name their run (the README's results table names the runs: run A
the first cut's CI run, schematic; run B, and runs C, D and E (CI), this design with the core extracted).

| id | finding | covered by | result |
|---|---|---|---|
| DR-1 | the sum phase ran at gain 2 (pcf2 only in the sum reset) | tests/test_seq.py: the Icarus bench checks both edges of pcf2 (108-139) in every row, and requires a copy of the RTL carrying the slip (tests/cases/seq_dr1.patch, pcf2 ending at 117) to fail; chain bench: the sum output against its specified gain 1 (chain.err_pct); the logic bench (tests/logic/tb_fpd_logic.sv, signoff's `logic`, rows logic_bench and logic_reset) checks every control against the row table at every tick and V_d and V_s against the real-number model's equations, and the planted slip tests/faults/seq_pcf2_early.patch (pcf2 ending a tick early, a [[fault]] of signoff/foypd.toml) must fail it | Icarus bench: 0 failures in 40,512 checks; the planted slip gives 220 failures (CI). chain.err_pct at most 0.112 % at every corner (run A of the README). Logic bench: 0 failures in 92,448 checks (200 value reads), 0 unknown outputs after the reset with every input unknown; the pcf2 slip gives 26 failures (signoff sim logic; tests/test_logic.py) |
| DR-2 | bottom-plate sampling was a race | tests/test_seq.py: prst falls at 85 and 117 (opens one tick before par/pbs and par/pbr), dead ticks 86, 107 and 118 | 0 failures (CI); fpn_offset sigma 8.03 mV at tt (run A); 4.03 mV over 32 samples at tt (run C, core extracted) |
| DR-3 | the test switch carried the sink current and opened with shs | spice/fpd_col.spice: the sink's enable is the complement of the bus's test control; tests/test_seq.py checks tst_a/tst_b on 7-70; testmode bench (tm_* rows) | 0 failures (CI); test-mode gains within 1.15 % and offsets within 2.67 mV at every corner (run B, core extracted) |
| DR-4 | the linear range tested one polarity | linearity bench: A swept with B dark and B swept with A dark, range_v the smaller; tests/test_measure.py checks that the smaller half is taken | lin_range 0.472 V at 2.7 V, worst at ff_hot, both halves within 0.03 mV of each other (run L of the README, core extracted) |
| DR-5 | the settling figure could pass trivially | settling bench: a dark row, then 300 pA on A; the deck's header says so | 0.123 % at ss_cold (run B, core extracted); the core alone 0.119 % (core_settling, run B) |
| DR-6 | the noise budget missed a term and had no margin | C_A = C_B = 3 pF, C_f1 = C_f2 = 1.5 pF (fpd_scnet); sink 2/8 um at 6 uA (gm about 40 uA/V); noise bench prints the six terms, each device once, grouped by tools/noise_groups.py from the run's own netlist (tests/test_noise_groups.py) | open: 521.1 uV at tt, 497.9 at ss_cold, 551.7 at ff_hot, 85 C (estimate, core extracted, runs F, G and J) against 450; listed in signoff/pending |
| DR-7 | disturbances common to the followers were amplified by 4 | fpd_bias filters vbsf (2 Mohm, 10 pF: 8 kHz); the noise bench's n_bias_uv term | n_bias_uv 52-71 uV at 85 C (signoff sim noise at each corner) against its 60 uV budget line |
| DR-8 | a wrong gain or polarity would pass | `make gtyp` fails outside 1.80-2.00; tests/test_gtyp.py regenerates g_typ at tt and fails beyond 0.2 %, and rejects 1.46 and -1.95; chain.err_pct also holds the SC stage to gains 2 and 1 from the follower outputs; tests/test_measure.py catches a factor of 2 in g_typ and a turned sign | g_typ = 1.99683 (schematic, tt, make gtyp); CI regenerates it |
| DR-9 | test-mode gain had no budget | test levels 0.70/0.50 V, sinks off on the driven bus; testmode bench at every corner | gains within 1.15 % of g_typ and offsets within 2.67 mV at every corner (run B, core extracted) |
| DR-10 | the start-up row could not fail | startup bench: reference from an operating point forced on by .nodeset, two 100 us ramps, a run from the zero-current state at steady vdd, and two fast power-ups from the all-zero state (vdd in 1 us and in 10 us); a reference that never starts (or is not settled at a hold's end) reads the window's length, a lower bound, so the row fails by its value (a copy without the start-up device was seen to start on the ramps alone); settle_us is the worst of the five (FC-8); the planted fault tests/faults/bias_startup_drain.patch (the start-up injector's drain on its own gate net, a [[fault]] of signoff/foypd.toml) must fail the row | caught: the planted slip reads 240 us at tt and ss_cold (the reference never starts) and 43.2 us at ff_hot (run J's faults check, schematic bias) |
| DR-11 | oxides above their 3.3 V rating | rst and tx driven by fpd_lsh (cascoded from vrd, PMOS cascodes at vddd); benches/ls_block.spice prints the largest VGS, VGD and VGB of both shifters at each corner; `make oxide` prints every device's over a chain run at ff_hot | fpd_lsh with all supplies up: at most 2.30 V at ff_hot, 2.41 V at tt, 2.52 V at ss_cold (ls_block, schematic); 3.6 V on its PMOS cascodes only while vrg is up and vddd absent. make oxide (ff_hot, the shifters schematic): 148 of 341 devices over 3.3 V, none in fpd_lsh, all at vdd = 3.6 V or over by VGB only with the channel inverted (docs/oxide.md). Open in signoff/pending |
| DR-12 | the stability bench had no DC point | stability bench: operating point from the reset state with a bench-only 1 Gohm DC path, printed as dcpath_hz and dcpath_dec; the deck fails below 3 decades; a known-answer loop checks the probe arithmetic | 4.8 decades at tt (run A); pm_deg at least 84.2 deg at every corner (run B) |
| DR-13 | the CI time estimate left out most of the extra runs | the README's table of measured bench times | run A took 38 minutes on 8 cores (aim 30); run D 87 minutes; run F 63 minutes after the bench clock lost its breakpoints (a third fewer time points in every chain bench; docs/failures.md, "CI time"), its three linearity runs 26-29 minutes each: open (signoff/pending, ci_time) |
| R2-1 | the SC summing node floated between rows, so the first difference after a pause could be wrong | rtl/fpd_seq.sv holds the difference phi1 state (prst, par, pbs on, colsel off) from tick 140 until the next row's phi1 ends, and after reset; tests/test_seq.py checks that state; the stability bench has it as the idle state, one of the states whose worst phase margin is stability.pm_deg (row ota_stability) | Icarus bench 0 failures (CI); idle-state phase margin 108 deg at tt (signoff sim stability); pm_deg over all states at least 92.7 deg (run A) |

Lower-severity items of the review: the level shifters come up with their output low (fpd_ls:
MOS capacitors on the latch nodes; ls_block shows out under 0.1 uV after either supply order at
every corner, schematic), and the sequencer holds every control off while rst_n is low
(tests/test_seq.py).

## Review of the first cut

| id | finding | covered by | result |
|---|---|---|---|
| FC-1 | the leaf schematics were netlists in disguise | every leaf is a drawn xschem schematic (xschem/*.sch, pictures in docs/schematics/); the typing script and device lists are removed; each drawn netlist was compared once with the typed-out one, device by device and net by net | all eight equal (ports, devices, parameters, nets); fpd_lsh (new) drawn directly |
| FC-2 | read noise over its limit | three recorded attempts in docs/failures.md; the noise bench on the extracted core (its devices grouped by their connections, tools/noise_groups.py and tests/test_noise_groups.py: both views, a wrong or garbled netlist fails), in CI at every corner | open: 521.1 uV at tt, 551.7 uV at ff_hot, 85 C (estimate, core extracted, runs F, G and J; schematic core at tt 522.3 uV); attempt 3's 485.3 uV had SC capacitors since reverted. In signoff/pending |
| FC-3 | test-mode offset fails per column under mismatch | larger column followers (80 um^2) and OTA input pair and mirror (docs/offset.md, hand estimate 3.0 mV against 5.9 mV for the first cut); `make offset`: testmode over the fpn seeds (tools/offset.py, tests/test_offset.py) | 9 of 9 samples within 10 mV at tt (offset_a, offset_b, both; sigma 3.4-3.5 mV; offset_b's mean -3.1 mV, about 2 % outside as a normal estimate); over seeds 1-9 at ss_cold 8 of 8 (seed 8 found no operating point) and at ff_hot 9 of 9, the nearest -9.71 mV (offset_b, seed 7; run O7, docs/offset.md, before the supply-step mends); seeds beyond 9 not run (signoff/pending, offset_yield) |
| FC-4 | fpn_offset met without statistical margin | `make offset`: fpn with 100 samples at each corner (docs/offset.md) | sigma 4.33 mV at tt (98 of 100 samples, extracted core; the estimate's own terms within about 10 %, the pixels' dark level 2.23 mV not estimated), 4.10 mV at ss_cold (98 of 100 samples), 4.23 mV at ff_hot (99 of 100): under the 5 mV aim at every corner; 3 of 300 samples without an operating point (signoff/pending, op_convergence); the fpn deck now gives no figure unless the follower bias line had settled (vbsf within 1 mV of its filter's input; tests/test_measure.py), 0.40 mV in samples 1-3 at tt |
| FC-5 | the transfer gate over an overexposed photodiode | benches/oxide.spice: pixel A at 3 nA, tx - pd_a and its time above 3.3 V | pd_a falls to -0.25 V; tx - pd_a at most 2.54 V, 0 ns above 3.3 V: the channel lifts the photodiode during the tx edge (bench photodiode model, make oxide at ff_hot, schematic shifters). No change made |
| FC-6 | overload memory | recovery bench, row overload_recovery (max 1 mV, every corner, the project's configuration); tests/test_seq.py checks the signal-hold preset (shs 1-6) and tests/logic checks it in every row | three causes, each mended in the circuit (docs/failures.md, "Recovery"): the output line's charge joined the OTA in phi1 (colsel now only in phi2); the line kept 0.1 % of its previous sample through phi2 (a line reset to vref in prst, fpd_scnet); the signal hold started from the previous row's signal (shs also in ticks 1-6). 0.107 mV at tt, 0.038 mV at ss_cold, 0.040 mV at ff_hot (signoff sim recovery, core extracted); from 1.02-1.26 mV (run B) |
| FC-7 | supply steps between the phases reach vout times 4 | recovery bench, row supply_step (1 mV); diagnosis copies of it (docs/failures.md, "Recovery") | four recorded attempts: the vbsf filter resistors on an n-well at vdd (9.97 to 4.27 mV at tt, core extracted), the OTA's input cascodes (3.34), the bias start-up chain's gates off vbn (2.26), cascodes on M_n2 and M_n4 (1.89); 1.90, 1.93 and 2.05 mV at tt, ss_cold and ff_hot (run J, with the bias start-up's kick; 1.89, 1.96 and 2.04 in runs F and G); open against the 1 mV aim, the rest in the drawn core's hold nodes (signoff/pending) |
| FC-8 | the start-up figure read only the supply ramps | startup bench: settle_us is the worst of the ramps and the zero-state start | 0.41 us at tt, 0.33 at ss_cold, 0.35 at ff_hot, each the zero-state start, with the bias lines loaded by fpd_ota (run J, schematic bias) |
| FC-9 | small slips | the sink's comment states its 0.65-0.77 V overdrive (benches/sink_block.spice: it leaves saturation at 0.48 V at ss_cold, below the 0.53 V bottom of the linear range); the README states when the next stage samples vout; the testmode header | sink_block at ss_cold and tt (signoff sim, schematic); `make crossings`: the sink's saturation edge lies above the bottom of the bus range at tt (by 0.019 V) and at three crossings (by 0.112 V at ff 2.7 V 85 C): open in signoff/pending (crossings_sink_headroom); lin_range is met at every corner |
| crossings | the specification's crossings, outside CI | `make crossings` (tools/crossings.py, tests/test_crossings.py): each block's shortest bench, the chain and the core's settling at ss 2.7 V -20 C, ff 2.7 V 85 C, ff 3.6 V -20 C, ss with bcs passives and ff with wcs passives | main met at every crossing (at most 0.548 %); ota_stability at least 83.0 deg; the misses are in docs/crossings.md and signoff/pending (crossings_*); the bias block bench's loads brought to the OTA itself and fpd_hold's 16/4 um follower loads (its margins 0.14-0.25 V, signoff sim bias_block at each crossing; marg_n 6.5 mV short at ss_cold) |
| core | the drawn core (layout/fpd_core.tcl) | `signoff run signoff/core.toml`: drc, lvs, pex and core_settling on the extracted core alone; tools/ihp_rules.py on its GDS (LU.b, wide-metal spacing) in make test; the planted layout fault tests/faults/core_tie_ntap.patch (the substrate tie rows drawn as n taps, a [[fault]] of signoff/core.toml) must fail the kit's LU.b | no DRC violation, LVS match (42 devices, 25 ports), 381.3 fF of wiring, core_settling 0.119 % at ss_cold (extracted), area 6596.9 um^2; LU.b worst 4.70 um, no wide-metal spacing violation (make rules); the planted fault: LU.b 22 markers in the kit's deck, and LVS and the rules script see the untied substrate too; leaving out one tie row is not caught and is no fault (the other row keeps all N+ within 12.07 um of a tie) (run B) |
| fast power-up | the reference started 12-17 us after a 1 us or 10 us supply ramp | startup bench runs 4 and 5; fpd_bias's C_k and M_d | 1 us ramp: 0.13 us tt, ss_cold, 0.06 ff_hot; 10 us: 0 (run J) |
| vref source | the documents gave vref no source impedance, though the line resets load it twice a row | datasheet pin table and README signal interface: a low impedance, as the benches' 10 ohm with 1 nF | documents only, nothing run |

The kit's deck flags LU.b only where no grown tie touches an N+ shape at all, and its shielded
wide-spacing checks miss a gap between two wide lines; tools/ihp_rules.py checks every part of
each N+ area and measures the gaps between wide lines (its tests draw both cases).

## The model, the sequencer's bench and flow (FOYPD specification, "Model" and "The check")

| item | what guards it | covered by | result |
|---|---|---|---|
| model_match | the model standing in for the transistors in a mixed-signal bench | the `model` bench (tools/model_fit.py): parameters fitted from the core's and the SC stage's block runs at tt, the model (Icarus) against the whole chain on transistors over 8 frames spanning the difference's and the common level's ranges; tests/test_model_fit.py (the fits on known answers, a garbled or missing figure, the model in Icarus against its equations) | 1.98 mV at tt (run D, CI; frame (0, 300) pA), met; the fit: g_d 1.99604, a3 -0.00146 1/V^2, off_d 0.118 mV (docs/model.md) |
| model noise | the model's noise term carrying the design's estimate | the `model` bench runs benches/noise.spice at its own corner beside its block runs and writes noise_uv into model_params.args (tools/model_fit.py, tests/test_model_fit.py); `make model-records` takes it from there | 474.3 uV at tt, 27 C (run F); the model's noise record draws 1.012 times it over 1000 frames (run S, docs/model.md) |
| model fault | a circuit slip that moves a figure of the model | tests/faults/scnet_cb_open.patch (C_B's second unit left off the summing node), a [[fault]] of signoff/foypd.toml on model_match | caught: the patched copy reads 252.4 mV (run D, faults check) |
| logic_bench, logic_reset | the sequencer against the row table, and its state after reset | the `logic` bench (tests/logic/tb_fpd_logic.sv around the model); tests/test_logic.py | 0 failed checks, 0 unknown outputs after reset (run D, CI), met |
| logic fault | a slip in the sequencer | tests/faults/seq_pcf2_early.patch (pcf2 a tick short), a [[fault]] of signoff/foypd.toml on logic_bench | caught: 26 failed checks (run D, faults check) |
| flow_setup, flow_hold, flow_clean | the sequencer as a routed block at the slow and fast libraries with a 5 % derate | the `flow` bench (flow/run.sh: the kit's stock ORFS flow, its DRC step and the kit's KLayout DRC, flow/sta.tcl); tests/test_flow_figures.py | setup slack 67.03 ns, hold slack 0.126 ns (worst of slow and fast), 0 violations (run D, CI), met; the routed block has no LVS (signoff/pending, flow_lvs) and one nominal SPEF for both corners (flow_rc_corners) |
| records on the model | the records too long for CI | `make model-records` (tools/model_records.py, tests/test_model_records.py) | docs/model.md, run R: the model's INL 0.0025 % over 0-300 pA (it has no end of range), its noise term draws 1.012 times what it is given over 1000 frames, the polarizer scaling recovers the scene's sum and difference within 0.015 pA |
