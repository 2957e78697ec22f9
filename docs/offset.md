# Offset at the difference output: breakdown by contributor

The fixed-pattern offset of V_d (row fpn_offset: sigma at most 10 mV; design aim 5 mV, design
review of the first cut, FC-3 and FC-4). Hand estimate from the kit's mismatch parameters
(delvto sigma 7 mV um for sg13_hv_nmos and 4.5 mV um for sg13_hv_pmos, over sqrt(W L); MIM 1 % over
sqrt(area in um^2)), in a dark frame, with the sizes as now drawn. Nothing in this table is a
simulation; the check against runs is the last section.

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
| total (root sum of squares) | | | 3.0 mV | 5.9 mV |

## Against runs

The first cut's estimate by the same method is 5.9 mV; CI's fpn run measured 8.03 mV (32 samples,
tt, schematic, run A of the first cut): the method reads about 1.35 times low (mobility mismatch
factuo and the width and length offsets are left out of the hand terms). Scaled by that, the
present design would give about 4.1 mV at tt, under the 5 mV aim. The present design's own
figure is CI's fpn run (32 samples at tt, the core extracted), in the README's results table.
Not run: the 100 samples at each corner and the test-mode offsets over the same seeds that FC-3
and FC-4 ask for (listed in signoff/pending as offset_yield).
