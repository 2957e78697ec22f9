# Crossings

The FOYPD specification (section "The check") asks for each
block's shortest bench once, outside CI, at the crossings that the specification's ranges allow:
slow and cold, fast and hot at low supply, and passives against transistors. This page records
that run, failures too, and what each failure means.

## What was run

`make crossings` (outside CI; `make test` does not run it), 2026-12-24, 16:03-16:35 UTC, on the
tree of that day. The target:

- writes `build/crossings.toml` with `python3 tools/crossings.py config signoff/foypd.toml --blocks`:
  the sign-off configuration of the chain as it stands, plus the crossings as `[[corner]]` entries,
  the block benches (bias_block, sink_block, ls_block, sc_block) with `fpd_sink` as a cell, and the
  rows below whose names start with `x_` (the project's own, outside CI). `signoff validate`
  accepts the added corners;
- writes `build/crossings_core.toml` the same way from `signoff/core.toml` (the drawn core alone,
  extracted), corners only;
- runs, at tt (for reference) and at each crossing, one `signoff sim -j 2 build/crossings.toml
  bias_block sink_block ls_block sc_block stability startup chain --corner C --out
  build/crossings/C` and one `signoff sim -j 1 build/crossings_core.toml core_settling --corner C
  --out build/crossings/core_C`;
- prints the table below with `python3 tools/crossings.py table ...` (build/crossings.md), from
  signoff's spec/values.csv of each run; the table is that output, copied here. The target fails
  when a row binding at a crossing misses or has no value, as it does here.

Each corner is one signoff run, so that a run that fails at one crossing does not take the others'
values out of signoff's table with it.

| corner | process | vdd | temp | res, cap | vddd | what |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.20 V | the reference (a locked corner) |
| x_ss_2v7_m20 | ss | 2.7 V | -20 C | wcs | 1.08 V | slow and cold: the same point as the locked ss_cold |
| x_ff_2v7_85 | ff | 2.7 V | 85 C | bcs | 1.08 V | fast and hot at low supply |
| x_ff_3v6_m20 | ff | 3.6 V | -20 C | bcs | 1.32 V | fast and cold at high supply |
| x_ss_bcs | ss | 2.7 V | -20 C | bcs | 1.08 V | slow devices, fast resistors and capacitors |
| x_ff_wcs | ff | 3.6 V | 85 C | wcs | 1.32 V | fast devices, slow resistors and capacitors |

vddd, the 1.2 V logic supply (+-10 %), sits at its low end with vdd at 2.7 V and at its high end
with vdd at 3.6 V, as in the locked corners; the bipolar corner follows the passives (the IP has no
bipolar).

Benches, one per block, and their view:

| block | bench | view | judged by |
|---|---|---|---|
| fpd_bias | bias_block (operating point, filter corner, noise), startup | schematic | the deck's own aims (x_bias_marg_*), the locked row bias_startup, the start-up share under 1 % ("FOYPD benches: what each figure measures") |
| fpd_sink | sink_block (current against bus voltage) | schematic | x_sink_headroom: the sink stays within 1 % of its current down to the bottom of the bus's linear range (bus reset level of the chain's first frame less the lin_range row's 0.35 V) |
| fpd_ls, fpd_lsh | ls_block (both supply orders, edges, oxide) | schematic | power-on state low (under 10 % of the rail, the deck's 10-90 % edge), delay under 20 ns (FOYPD architecture, section 4), largest VGS and VGD against the 3.3 V rating |
| fpd_scnet, fpd_ota | sc_block, stability | schematic | the SC stage's error against row main's 3 % (the stage has no bound of its own), gain 70 dB, g_m 100 uA/V and output range 0.65-2.05 V (FOYPD architecture, section 4); the locked row ota_stability |
| fpd_core | core_settling | the drawn core extracted (signoff's "layout"); its bias from the fpd_bias schematic | the locked row core_settling, stated at ss_cold |
| the chain | chain (three frames, 101 us) | the core extracted, the rest schematic | the locked row main (3 %, every corner); main_typ and power are stated at tt only and are printed, not counted |

Not run at the crossings: linearity (15.8 min a run at ss_cold), rejection (16 samples), fpn (32
samples), noise, testmode, settling and recovery. They are CI's benches at the three locked
corners; two of the crossings are those corners' points already (x_ss_2v7_m20 is ss_cold;
lin_range runs at 2.7 V at ff_hot, which differs from x_ff_2v7_85 in vddd only).

## Results

Every figure below is from `make crossings` of 2026-12-24 (the run above). A cell shows the value;
"(missed)" a bound not met; "(no value)" a run that gave none, which counts as a failure; "row at
... only" a locked row that the specification states at fewer corners, printed against its bound
and not counted.

| row | limit | unit | view | tt | x_ss_2v7_m20 | x_ff_2v7_85 | x_ff_3v6_m20 | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| main_typ | <= 1 | % | schematic, fpd_core extracted | 0.1835 | 0.5482 (row at tt only) | 0.1274 (row at tt only) | 0.1436 (row at tt only) | 0.1459 (row at tt only) | 0.3589 (row at tt only) |
| main | <= 3 | % | schematic, fpd_core extracted | 0.1835 | 0.5482 | 0.1274 | 0.1436 | 0.1459 | 0.3589 |
| power | <= 1 | mW | schematic, fpd_core extracted | 0.3745 | 0.2341 (row at tt only) | 0.4003 (row at tt only) | 0.4305 (row at tt only) | 0.3199 (row at tt only) | 0.4032 (row at tt only) |
| ota_stability | >= 60 | deg | schematic | 85.99 | 84.24 | 82.98 | 87.04 | 83.33 | 86.56 |
| bias_startup | <= 10 | us | schematic | 2.105 | 2.564 | 0.604 | 3.051 | (no value) | 1.999 |
| x_bias_marg_n | 0.15 to 0.3 | V | schematic | 0.1877 * | 0.1455 (missed) * | 0.2446 * | 0.1689 * | 0.1750 * | 0.2066 * |
| x_bias_marg_p | 0.15 to 0.3 | V | schematic | 0.1990 * | 0.1523 * | 0.2485 * | 0.1897 * | 0.1803 * | 0.2209 * |
| x_startup_share | <= 1 | % | schematic | 0.3462 | 0.1975 | 0.118 | 0.5919 | (no value) | 0.4558 |
| x_ls_pon | <= 0.27 | V | schematic | 8.388e-10 | 2.063e-12 | 5.231e-08 | 6.653e-09 | 2.063e-12 | 8.045e-08 |
| x_ls_pon_peak | <= 0.36 | V | schematic | 0.1766 | 0.1579 | 0.1986 | 0.2001 | 0.1879 | 0.1673 |
| x_ls_delay | <= 20 | ns | schematic | 8.367 | 9.011 | 6.066 | 7.314 | 8.502 | 8.294 |
| x_ls_vgs_a | <= 3.3 | V | schematic | 3.469 (missed) | 2.84 | 2.855 | 3.795 (missed) | 2.84 | 3.796 (missed) |
| x_ls_vgd_a | <= 3.3 | V | schematic | 3.469 (missed) | 2.84 | 2.855 | 3.795 (missed) | 2.84 | 3.796 (missed) |
| x_ls_vgs_b | <= 3.3 | V | schematic | 2.403 | 2.521 | 2.523 | 2.286 | 2.521 | 2.284 |
| x_ls_vgd_b | <= 3.3 | V | schematic | 2.41 | 2.522 | 2.53 | 2.297 | 2.522 | 2.298 |
| x_sc_err | <= 3 | % | schematic | 0.02791 | 0.06622 | 0.03565 | 0.02673 | 0.03993 | 0.07594 |
| x_sc_err_fs | <= 3 | % | schematic | 0.06385 | 0.1183 | 0.09968 | 0.04392 | 0.06105 | 0.1735 |
| x_sc_gain | >= 70 | dB | schematic | 88.98 | 87.77 | 88.07 | 89.22 | 87.77 | 89.46 |
| x_sc_gm | >= 100 | uA/V | schematic | 145.2 | 149.1 | 132.8 | 161 | 149.1 | 136.1 |
| x_sc_swing_lo | <= 0.65 | V | schematic | 0.5872 | 0.5587 | 0.6372 | 0.5394 | 0.5587 | 0.634 |
| x_sc_swing_hi | >= 2.05 | V | schematic | 2.646 | 2.116 | 1.992 (missed) | 2.902 | 2.116 | 2.859 |
| core_settling | <= 0.2 | % | layout | 0.114 (row at ss_cold only) | 0.1189 (row at ss_cold only) | 0.1148 (row at ss_cold only) | 1.812 (missed; row at ss_cold only, operating point from ngspice's transient fallback) | 0.1169 (row at ss_cold only) | 0.1145 (row at ss_cold only) |
| x_sink_headroom | >= 0 | V | from the two runs | -0.0186 (missed) | 0.05519 | -0.1124 (missed) | 0.08346 | -0.02052 (missed) | -0.01683 (missed) |

The chain meets row main at every crossing (at most 0.548 %, at x_ss_2v7_m20, the ss_cold point),
the OTA loop keeps at least 83.0 deg of phase margin, the level shifters come up low and switch within 9.01 ns
everywhere, and the drawn core holds its signal within 0.12 % wherever its deck found a real
operating point. Six results miss; none of them stops the chain.

## What each failure means

**bias_startup and x_startup_share at x_ss_bcs: no value.** ngspice stopped the start-up bench's
ramp transient at 257.25 us, in the second supply ramp (vdd about 1.52 V), with "timestep too
small, trouble with node vdd"; a voided run gives no value, so the locked row fails here. The
circuit starts: the same deck with a maximum step of 0.05 us (in place of 0.1 us) runs at x_ss_bcs
and gives settle_us 1.36 us and a start-up share of 0.13 %, and gives the same figures as the deck
at tt, ss_cold, ff_hot and the other four crossings (settle_us 0.60-3.05 us; a copy of the deck
under signoff sim, not the committed bench). With a 0.02, 0.03, 0.04 or 0.08 us maximum step, or
trapezoidal integration, the run completes too: the stop is ngspice's step control at that one
step size, not the reference. Fix, made after this run: the ramp transient of benches/startup.spice
has a 0.05 us maximum step (`make crossings` was not run again; the 1.36 us above is the copy's
figure).

**x_bias_marg_n and x_bias_marg_p: missed at every corner, tt too (0.02-0.04 V and -0.02-0.00 V
against the deck's aim of 0.15-0.3 V).** Not a crossing effect: the bias block bench loaded vbn and
vbnc with a 2/2 um NMOS sink under a 2/2 um cascode and vbp and vbpc with a 4/2 um source under a
4/2 um cascode, the first cut's OTA. The OTA as drawn has an 8/2 um tail on vbn alone, 16/1 um
NMOS cascodes on vbnc over its own 8/4 um mirror, and 16/2 um sources under 32/1 um cascodes.
Fix, made after this run: the bench's OTA load is an fpd_ota itself, a unity-gain buffer at
vdd/2, and its margins are those of M_ns1/M_ns2 and M_ps1/M_ps2 (the smaller of each pair); its
follower loads are fpd_hold's 16/4 um M_ld (they were 8/2 um). The cells marked * are from
`signoff sim build/crossings.toml bias_block` at each corner after that fix, 2026-12-25, schematic
(the rest of `make crossings` was not run again): 0.146-0.245 V and 0.152-0.249 V, 0.254 and
0.264 V at ff_hot; marg_n misses the aim by 4.5 mV at ss, 2.7 V, -20 C (ss_cold), where the
sc_block output range and the chain's rows hold (tables above and below). The follower load
reads 8.5-14.8 uA against the header's 10 uA, the OTA tail 14.4-28.0 uA against 20 uA.

**x_ls_vgs_a and x_ls_vgd_a: 3.47 V at tt and 3.80 V at both 3.6 V crossings.** fpd_ls at vdd
crosses the 3.3 V rating through its latch nodes' undershoot, as the oxide-stress record of the
design review (DR-11) already states; the fast and cold crossing adds nothing to it (3.795 V
against 3.80 V at ff_hot). fpd_lsh stays at 2.53 V or less everywhere. Open as DR-11.

**x_sc_swing_hi at x_ff_2v7_85: 1.992 V against 2.05 V.** With fast devices at 85 C and 2.7 V
the OTA keeps 70 dB of gain only up to 1.99 V (the recorded design failure "Not mended: ff process
at 2.7 V": the hot devices' saturation voltage near 0.30 V). This crossing is inside the
specification's ranges, so the miss stands. Its effect on the stage: full-scale error 0.100 % at
that crossing (x_sc_err_fs), and the chain's main figure 0.127 % there. Open; the PMOS cascodes'
margin or a lower vbpc at hot fast devices is the way on.

**x_sink_headroom: missed at tt (-0.019 V), x_ff_2v7_85 (-0.112 V), x_ss_bcs (-0.021 V) and
x_ff_wcs (-0.017 V).** The column sink's current falls 1 % below its 0.9 V value at vsat_v =
0.582 V at tt and 0.709 V at x_ff_2v7_85, while the bus's linear range reaches down to the reset
level less 0.35 V: 0.914 - 0.35 = 0.564 V at tt and 0.946 - 0.35 = 0.596 V at x_ff_2v7_85 (chain,
first frame, extracted core). The bottom of the range is therefore read with the sink leaving
saturation, by 0.11 V at fast and hot, where the reference gives it 8.45 uA (6.39 uA at tt) at an
overdrive of 0.94 V (0.77 V at tt): the constant-gm reference's current rises with the fast
passives and the hot devices' lower mobility. The review of the first cut (FC-9) found 0.48 V at
ss_cold, below a 0.53 V bottom, which still holds at the slow corners here (0.055 V of headroom at
x_ss_2v7_m20). The chain's three frames do not go that low (the brightest frame's bus reaches
0.581 V at tt and 0.623 V at x_ff_2v7_85), so row main does not see it; lin_range (CI, 2.7 V at
every corner) is the row that would. Open: a sink with less overdrive (a wider device and its
mirror, within the architecture's bound of half the pixel follower's g_m) or a sink current that
follows the corners less.

**core_settling at x_ff_3v6_m20: 1.81 % (the row is stated at ss_cold only, so it is printed and
not counted).** Not the core: with the deck's 10^14 ohm shunt ngspice found no operating point at
this crossing (gmin and source stepping failed) and took its transient fallback, the only run of
this page that did. Afterwards the floating diffusions and photodiode nodes of both pixels, dark
or lit, discharge at 0.4-0.6 mV/us, about 1.9 pA at a dark photodiode node of 5 fF at 1.9 V, which
is 10^-12 S times its voltage; with `.option gmin=1e-11` the drift is ten times larger (-4416
against -480 uV/us at the hold node, with the light off), and a smaller time step or a shunt of
10^16 ohm leaves it unchanged (copies of the run's deck in ngspice at this crossing). So after the fallback ngspice leaves its gmin conductance
on the device junctions through the transient. With the shunt at 10^13 ohm the operating point is
found at this crossing and the figure is 0.27 % (a copy of the deck), which is the shunt's own drain on the floating
diffusion (drift -53 uV/us), the reason the deck raises it. Neither is a measurement of the core.
The core's settling at the other crossings is 0.114-0.119 % (extracted). Open: the deck has no
operating point at fast and cold at 3.6 V with its shunt; a run whose operating point came from the
transient fallback should give no figure.

## Reading the table

- The chain's figures at x_ss_2v7_m20 (main 0.548 %) are the ss_cold point's; in this run the
  configuration holds the optran setting of the sign-off configuration (a 200 us transient of its
  own where the operating point needs it).
- `tools/crossings.py` marks a run whose log says ngspice took its transient fallback; of the 48
  runs here only the core's at x_ff_3v6_m20 did.
- The table's view column is signoff's word for the run's netlists, with any cell simulated from
  its layout named beside it.
