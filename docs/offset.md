# Offset at the difference output: breakdown by contributor

The fixed-pattern offset of V_d (row fpn_offset: sigma at most 10 mV; design aim 5 mV at every
corner, design review of the first cut, FC-3 and FC-4), by hand from the kit's mismatch
parameters, then against mismatch runs of the fpn and testmode benches at each corner.

## Hand estimate

From the kit's mismatch parameters (delvto sigma 7 mV um for sg13_hv_nmos and 4.5 mV um for
sg13_hv_pmos, over sqrt(W L); MIM 1 % over sqrt(area in um^2)), in a dark frame, with the sizes as
now drawn. Nothing in this table is a simulation.

V_d = vref + V_os,OTA + 2 [(ra - sa) - (rb - sb)] in the difference phase: each column follower's
output offset reaches V_d times 2, the OTA's input offset once (it is auto-zeroed into C_f1 in phi1
and appears once at the output), and what is common to the R and S samples of a column cancels.

| contributor | device(s) | sigma at the device | at V_d | first cut at V_d |
|---|---|---|---|---|
| column followers, 4 | M_fol 20/4 um (PMOS) | 4.5/sqrt(80) = 0.50 mV | 2 x sqrt(4) x 0.65 = 2.6 mV | 2 x 2 x 1.3 = 5.2 mV |
| follower loads, 4 (current into the follower: gm_ld/gm_fol, about 0.7) | M_ld 16/4 um | 4.5/sqrt(64) = 0.56 mV, 0.4 mV at the follower | (in the line above: 0.65 mV per follower) | (1.1 mV, 0.8 at the follower) |
| OTA input pair | M_in1, M_in2 40/2 um | sqrt(2) x 7/sqrt(80) = 1.1 mV | 1.1 mV | 2.2 mV (20/1 um) |
| OTA mirror (times gm_ns/gm_in, about 0.4) | M_ns1, M_ns2 8/4 um | sqrt(2) x 7/sqrt(32) = 1.75 mV | 0.7 mV | 1.4 mV (4/2 um) |
| OTA folding sources (times gm_ps/gm_in, about 0.5) | M_ps1, M_ps2 16/2 um | sqrt(2) x 4.5/sqrt(32) = 1.1 mV | 0.56 mV | 0.56 mV |
| hold switches (injection mismatch on 1 pF) | M_sw 1/0.6, M_swp 1/0.5 | 9 mV of Vth on 0.6 um^2 x 4.7 fF/um^2 / 2 | under 0.1 mV | under 0.1 mV |
| prst (one switch for the stage: a mean offset, its mismatch is common to the row) | M_rsn, M_rsp | about 1 fC on 3 pF | mean about 0.4 mV, sigma under 0.05 mV | same |
| capacitor ratio C_A/C_f1, C_B/C_f1 | 1.5 pF units, 1000 um^2 | 0.03 % | 0 in the dark (multiplies the signal only) | 0 |
| pixels (dark level: the transfer gate's charge and its sharing with the photodiode) | M_tx 0.5/0.6, M_rst 0.3/0.6 | | not estimated | not estimated |
| total (root sum of squares) | | | 3.0 mV | 5.9 mV |

## Against runs

### The runs

Every run is `signoff sim` of the fpn bench (benches/fpn.spice: both pixels dark, V_d - vref) or
the testmode bench (benches/testmode.spice) with the cells of signoff/foypd.toml: the core as
extracted from its drawn layout, the rest of the chain schematic; the design as of 2026-12-24
15:05 UTC (the pixel follower at 4/1 um). The command for the whole study is `make offset` (100
samples of each bench at each corner, outside CI); what ran is:

| run | what | command | date (UTC) |
|---|---|---|---|
| O1 | fpn, 100 samples at tt | `signoff sim CONFIG fpn --samples 100 --corner tt -j 3` | 2026-12-24 15:09-16:39 |
| O2 | testmode, samples 1-9 at tt | `make offset-testmode OFFSET_CORNERS=tt OFFSET_TM_SAMPLES=9` | 2026-12-24 16:37-16:53 |
| O3 | fpn, samples 1-9 at ss_cold, then at ff_hot | `make offset-fpn OFFSET_CORNERS="ss_cold ff_hot" OFFSET_SAMPLES=9` | 2026-12-24 16:53-17:07 |
| O4 | fpn, 6 samples of another draw (seeds 10001-10006) at ss_cold and ff_hot | `signoff sim CONFIG fpn --samples 6 --seed 1 --corner ss_cold,ff_hot -j 3` | 2026-12-24 17:07-17:17 |
| O5 | fpn, 100 samples at ss_cold, on commit 8bc0656 (abstol 1e-10, 200 us fallback) | `make offset-fpn OFFSET_CORNERS=ss_cold OFFSET_J=8` | 2026-12-24 18:12-18:48 |
| O6 | fpn, 100 samples at ff_hot, the same configuration | `make offset-fpn OFFSET_CORNERS=ff_hot OFFSET_J=8` | 2026-12-24 18:54-19:28 |
| O7 | testmode, samples 1-9 at ss_cold, then at ff_hot, on the design of commits 179fe1a to aba0be7 (the bench clock from the digital oscillator; the OTA and bias block before their supply-step mends of 53861e7) | `make offset-testmode OFFSET_CORNERS="ss_cold ff_hot" OFFSET_TM_SAMPLES=9 OFFSET_J=2` | 2026-12-25 05:48-06:47 |

CONFIG holds signoff/foypd.toml's cells, [spice] options and fpn bench. O1 ran before
signoff/foypd.toml gave ngspice's transient operating-point fallback 200 us (its optran line); O2,
O3 and O4 have it. That line changes only runs whose operating point Newton, gmin and source stepping
all miss.

**Seeds.** signoff numbers a row's samples 1 to N and runs sample K with `.option seed=K` (with no
--seed given); the kit's mismatch is drawn per device (agauss in each device's instance line) in
the order in which ngspice expands the netlist. The fpn and testmode decks instantiate the same
cells in the same order (benches/inc/env.spice, then the sequencer), and differ only in sources and
parameters, which draw nothing. So testmode's sample K has fpn's sample K's mismatch. Checked on
O1 and O2: ngspice's expanded listing (`listing e`) of the two decks at seed 1, and again at seed 2,
gives all 724 MOS and MIM instance lines, with their drawn delvto, factuo, w, l and MIM scale,
identical; seeds 1 and 2 differ in 377 of them (the rest carry no mismatch).

### Measured

tools/offset.py on the run folders (`--allow-failed`; the make target does not pass it, and fails
on a failed run). Parts of the fpn offset, from the frame the deck prints (times the SC stage's
gain of 2): pixels, 2 (da - db), each bus's reset-to-signal swing in the dark; followers,
2 [(ra - sa) - (rb - sb)] less the pixels' part (the four followers, their loads and the hold
switches); rest, the offset less both (OTA, SC switches, prst).

| corner | fpn samples (seeds) | mean (mV) | sigma (mV) | worst (mV) | sigma, pixels (mV) | sigma, followers (mV) | sigma, rest (mV) | run |
|---|---|---|---|---|---|---|---|---|
| tt | 98 (1-100; failed: 20, 66) | 0.14 | 4.33 | 13.89 | 2.23 | 2.87 | 1.55 | O1 |
| tt, seeds 1-9 only | 9 (1-9) | -1.43 | 3.89 | -7.20 | 0.95 | 3.08 | 2.30 | O1 |
| ss_cold | 9 (1-9) | -0.90 | 4.16 | -5.89 | 1.07 | 2.99 | 2.32 | O3 |
| ff_hot | 9 (1-9) | -1.88 | 4.03 | -7.90 | 0.96 | 3.20 | 2.31 | O3 |
| ss_cold | 15 (1-9, 10001-10006) | -1.44 | 3.57 | -6.31 | 1.82 | 2.70 | 2.11 | O3, O4 |
| ss_cold | 98 (1-100; failed: 17, 74) | 0.41 | 4.10 | 13.30 | 1.88 | 2.83 | 1.57 | O5 |
| ff_hot | 15 (1-9, 10001-10006) | -2.41 | 3.47 | -7.90 | 1.99 | 2.92 | 2.07 | O3, O4 |
| ff_hot | 99 (1-100; failed: 82) | 0.01 | 4.23 | 13.56 | 2.23 | 2.86 | 1.53 | O6 |

At tt the one-sided 95 % upper bound of sigma from 98 samples is about 4.9 mV (chi-squared).
Two of the 100 runs found no operating point (samples 20 and 66: Newton, gmin and source stepping
and the 10 us transient fallback all failed) and gave no figure; sample 65's operating point came
from that 10 us fallback, which can leave the follower bias line unsettled (Design failures, "Chain
with the extracted core"), and its offset (0.47 mV) is kept: sigma without it is 4.35 mV. Since
these runs the fpn deck checks that line itself: it prints vbsf_err_mv, the larger distance of vbsf
from its filter's input at the start of row 1 and where V_d is read, and stops without a
figure above 1 mV (testmode's bound; tools/measure.py fpn refuses one too); samples 1-3 at tt read 0.40 mV (`signoff sim signoff/foypd.toml
fpn --corner tt --samples 3`, core extracted, 2026-12-25).

A seed draws the same standard deviates at every corner (the corner changes the nominal devices,
not the draw), so sample K at ss_cold or ff_hot is sample K at tt moved by the corner: over seeds 1-9 the
offsets at ss_cold and ff_hot follow those at tt with correlation 0.989 and 0.999. Nine samples
give a sigma to about 25 % (one standard error), but their ratio to tt's over the same seeds is
much firmer: 1.07 at ss_cold and 1.04 at ff_hot. Scaled by it, tt's 100-sample sigma gives about
4.6 mV at ss_cold and 4.5 mV at ff_hot: an estimate, not a 100-sample run.

### Against the estimate

| part | estimate at V_d | measured sigma at tt (O1) | measured / estimate |
|---|---|---|---|
| followers and their loads (4), hold switches | 2.6 mV (switches under 0.1) | 2.87 mV | 1.10 |
| OTA (pair, mirror, folding sources), prst, SC switches | 1.42 mV (prst under 0.05) | 1.55 mV | 1.09 |
| capacitor ratio | 0 in the dark | (in the rest) | |
| pixels | not estimated | 2.23 mV | |
| total | 3.0 mV | 4.33 mV | 1.44 |

The estimate's own terms hold to about 10 % (the mobility mismatch factuo and the drawn width and
length offsets, which the hand terms leave out, are drawn in these runs). What it misses is the
pixels: with both pixels dark each bus still swings about 45 mV from its reset to its signal
level (the transfer gate's channel charge and its sharing between the floating diffusion and the
bench's 5 fF photodiode capacitor), and the two pixels' swings differ by about 0.8 mV rms at the
bus. That term is the second largest; the followers remain the largest. The three parts' root sum
of squares, 3.95 mV, is below the 4.33 mV measured: they are not quite independent.

### Test mode over the same seeds

Test mode drives the buses from the tester with sel off, so the pixels' part is absent from its
offsets; the followers' and the rest's are the same devices as fpn's.

Run O2, tools/offset.py over O1 and O2 (samples 1-9 at tt, each paired with O1's sample of the
same seed):

| corner | testmode samples | \|offset_a\| <= 10 mV | \|offset_b\| <= 10 mV | \|both\| <= 10 mV | all three | mean, sigma offset_a (mV) | mean, sigma offset_b (mV) | mean, sigma both (mV) | nearest the limit | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9 (1-9) | 9/9 | 9/9 | 9/9 | 9/9 | 1.05, 3.43 | -3.08, 3.45 | 0.08, 3.53 | -7.22 mV (offset_b, sample 7) | O2 |
| ss_cold | 8 (1-9; 8 found no operating point) | 8/8 | 8/8 | 8/8 | 8/8 | -1.32, 3.38 | -3.23, 3.40 | -2.17, 3.41 | -8.32 mV (offset_b, sample 7) | O7 |
| ff_hot | 9 (1-9) | 9/9 | 9/9 | 9/9 | 9/9 | -1.00, 3.89 | -3.27, 3.90 | -2.31, 3.89 | -9.71 mV (offset_b, sample 7) | O7 |

The ss_cold and ff_hot rows are read from O7's post.log files (offset_a_mv, offset_b_mv, both_mv),
not through tools/offset.py, which pairs each testmode sample with an fpn sample of the same seed
and O7 has no fpn runs beside it (O3's are of an earlier commit); their means and sigmas are of the
samples shown (n - 1). Sample 8 at ss_cold found no operating point (Newton, gmin and source
stepping and the transient fallback: signoff/pending, op_convergence). Seed 7 is the worst at every
corner; at ff_hot its offset_b, -9.71 mV, sits 0.29 mV inside the limit.

Sample by sample, both_mv (both buses stepped together) equals fpn's offset less its pixels' part
plus 0.80 mV (correlation 0.9996 over the 9 seeds, residual sigma 0.13 mV; with the pixels' part
left in, 0.97): the test mode sees the followers' and the OTA's mismatch exactly as the dark frame
does, which also shows that the seeds pair as stated. Nine samples show no miss; they do not show
the yield to better than about one in ten. As an estimate only (normal distribution, the nine
samples' mean and sigma): offset_b, whose mean sits 3.1 mV (standard error 1.2 mV) below zero,
would leave about 2 % of column pairs outside -10 mV, offset_a and both_mv under 0.5 % each. The
runs at tt with mismatch give offset_b a mean near -3 mV; the plain (no mismatch) testmode runs of
the README's run B, with the core extracted, read offset_b -1.82 to -2.67 mV over the corners
(-0.08 mV with the schematic core in the first cut's run), so most of that mean comes with the
extracted core's wiring, not with mismatch; its cause in the layout is not looked into.

### Against the 5 mV aim

At tt the measured sigma, 4.33 mV from 98 samples, meets the 5 mV aim with 0.67 mV to spare (its
one-sided 95 % bound is about 4.9 mV). At ss_cold, 98 of 100 samples (O5) give 4.10 mV: under the
aim. At ff_hot, 99 of 100 samples (O6) give 4.23 mV: under the aim at every corner. In O5 two samples
(17 and 74) and in O6 one (82) found no operating point even with abstol 1e-10 (tools/offset.py
--allow-failed names them; the make target fails on them). The limit of
10 mV is met at every corner with a factor of 2 or more. Were the aim missed, the first
contributor to blame would be the followers (2.9-3.2 mV of the total at every corner, estimate
2.6 mV); the pixels' part (2.2 mV at tt over 98 samples; 0.95, 1.07 and 0.96 mV at tt, ss_cold and
ff_hot over seeds 1-9) is the one that the estimate does not hold at all; the rest (OTA) is
1.5-2.3 mV.

Not run: testmode beyond seed 9 at any corner (the make target's 100 seeds); testmode on the
OTA and bias block of the supply-step mends (commit 53861e7 and later); samples 20 and 66 at tt
again with the 200 us fallback.
