# The real-number model

`model/fpd_model.sv` is a real-number SystemVerilog model of the column pair (pixel pair, two CDS
columns, SC stage) for mixed-signal benches. It takes the sequencer's controls (rtl/fpd_seq.sv),
the two photocurrents, vref and vtest, and gives vout (V_d in the difference phase, V_s in the sum
phase, vref in the line resets, held otherwise) and both of the row's outputs as reals, v_d and
v_s, for downstream polarizer scaling. Its equations are in its header:

    Delta = d0 + c1 q + c2 q^2                                  bus swing of a pixel, q in fC
    V_d   = vref + g_d x + a3 x^3 + off_d + n_d                 x = Delta_A - Delta_B
    V_s   = vref + g_s (Delta_A + Delta_B) + off_s + n_s

## Where its parameters come from

The `model` bench of signoff/foypd.toml (tools/model_fit.py) fits them at the corner it runs, from
two block simulations, and then judges the model against the whole chain on transistors:

| simulation | what is fitted |
|---|---|
| core: the pixel pair and its CDS columns (extracted from the drawn layout) with fpd_bias and the row-line shifters, driven by the sequencer, followers loaded with the SC stage's plates; three frames of six photocurrents | d0, c1, c2 (bus swing against photocharge), V_br (bus reset level), the follower line x = o_f + G_f Delta |
| SC stage (fpd_scnet and fpd_ota, schematic) with fpd_bias, its inputs stepped through 2 kohm; eight frames of follower swings | g_sc_d, a3_sc, off_sc_d (difference), g_sc_s, off_sc_s (sum) |
| the whole chain, sequencer in the loop, eight frames from (0, 0) to (300, 300) pA | nothing: the reference the model is held to |
| the noise bench (benches/noise.spice) as it stands, at the model bench's corner and temperature | noise_uv, the read-noise estimate (.noise of static states plus kT/C): written into model_params.args, not used in the comparison (the transistors' transient is silent) |

The model's parameters are their composition (g_d = g_sc_d G_f, a3 = a3_sc G_f^3 and so on,
tools/model_fit.py's header). `model.err_mv` is the largest |V_d(model) - V_d(transistors)| over
the chain's eight frames, which span the difference from -300 to +300 pA (about -0.69 to +0.69 V
at vout) and common levels from dark to full scale: row model_match, at most 5 mV at tt.

Run M (`signoff sim` of the model bench at tt, 2026-12-24 23:02-23:18 UTC, core extracted, the rest
schematic; the model's defaults are this fit, rounded):

| parameter | fit at tt |
|---|---|
| g_d (difference gain from the bus) | 1.99604 |
| g_s (sum gain) | 0.99841 |
| a3 (cubic of the difference) | -0.00146 1/V^2 |
| off_d, off_s | 0.118 mV, 0.086 mV |
| d0, c1, c2 (conversion) | 44.45 mV, 72.51 mV/fC, -0.458 mV/fC^2 |
| V_br | 0.91364 V |
| G_f (column follower) | 0.99854 |

| frame (I_A, I_B) pA | V_d model | V_d transistors | model - transistors |
|---|---|---|---|
| (0, 0) | 1.650118 V | 1.650107 V | +0.011 mV |
| (300, 0) | 2.335895 V | 2.334578 V | +1.317 mV |
| (0, 300) | 0.964341 V | 0.966318 V | -1.977 mV |
| (150, 0) | 1.998499 V | 1.997866 V | +0.633 mV |
| (0, 75) | 1.474557 V | 1.475872 V | -1.315 mV |
| (300, 300) | 1.650118 V | 1.650879 V | -0.761 mV |
| (250, 100) | 1.991205 V | 1.992407 V | -1.202 mV |
| (100, 225) | 1.365117 V | 1.364925 V | +0.192 mV |

err_mv = 1.98 mV (frame 3). The largest errors sit at B's full scale: the model has one
conversion for both pixels (both columns are one drawn cell; fitting them apart turns the
curvature between the photocurrents each column sampled into a false offset), so what differs
between the two drawn columns stays in the error.

What the model leaves out: the end of the linear range (the column sink and the followers leaving
their operating region at large swings; the model's only nonlinearity of the difference is the SC
stage's cubic and the pixel's quadratic conversion, which the difference sees as a gain); the
settling of each phase (it takes the settled values); mismatch (one set of parameters); noise by
default (the term is there, seeded, at the model bench's estimate when given +noise_uv: 473.5 uV
rms at tt, 27 C, run N below, an estimate; the read-noise row's 85 C figures are in the
datasheet); and test-mode gain errors (the bus follows vtest exactly).

Run N (`signoff sim` of the model bench at tt, 2026-12-25 06:06-06:16 UTC, core extracted, the rest
schematic; the bench clock from the digital oscillator, docs/failures.md, "CI time"): a3 -0.001444
1/V^2, c2 -0.460 mV/fC^2, d0 44.47 mV, the other parameters as above to the digits shown; noise_uv
473.51 uV; err_mv 1.95 mV (frame 3). In CI runs F and G (the OTA's input cascodes and the bias
block's cascodes of the supply-step mend in): noise_uv 474.34 uV, err_mv 2.05 mV. In CI run J (the
bias start-up's kick in): g_d 1.99597, a3 -0.00154 1/V^2, d0 44.61 mV, c1 72.49 mV/fC, V_br 0.91427
V, noise_uv 474.35 uV, err_mv 4.32 mV (frame 3, (0, 300) pA: model 0.964315 V, transistors 0.968635
V): the chain deck's all-off operating point now comes from source stepping, and its V_d at full
scale is 2.3 mV smaller than from the gmin-stepping start of the earlier runs (docs/failures.md,
"The chain's figures follow the operating point's method").

## Records on the model (outside CI)

`make model-records` runs tools/model_records.py three times on the parameters of the newest model
run under build/signoff/ (here run M's). Run R, 2026-12-24, model (Icarus), run M's parameters:

| record | what | result |
|---|---|---|
| lin | A from dark to 450 pA in 5 pA steps with B dark, then B the same way (182 frames; the linearity bench's arithmetic, tools/measure.py) | INL of V_d over 0-300 pA 0.0025 % of its span; the 1 % linear range covers the whole sweep, 0.507 V of bus swing in both halves: the model has no end of range (above). The transistors' lin_range at 2.7 V is in the datasheet |
| noise | 1000 dark frames with the noise term at 485.3 uV rms (the read-noise row's best recorded estimate then, of a design since changed; a stand-in), seed 1; and, run S (2026-12-25, run N's parameters), at run N's noise_uv, 473.51 uV | V_d's standard deviation 491.2 uV, 1.012 times the term (within the 2.2 % that 1000 draws allow at one sigma); run S 479.2 uV, 1.012 times: the term draws what it is given |
| pol | the corrective scaling of "CMOS Active Pixel Sensor for a Polarization-difference Camera", section 7, on the exported v_d and v_s: a 7 x 7 grid of scene components TE, TM from 0 to 270 pA through an analyzer of TE/TM peak ratio 10 (c1 = 1, c2 = 0.1; an example, not a measured analyzer), unit weights | corrected PS and PD within 0.0003 pA and 0.015 pA of the scene's; without the correction 54 pA and 27 pA off (the analyzer's 10 % leak). The pixel signals are recovered with the model's own parameters, so this checks the scaling's arithmetic and the exported outputs, not the transistors |

## Use in an SoC bench

Instantiate `fpd_model` beside the sequencer (as model/tb_rows.sv does) and connect the
sequencer's 14 controls to it directly: the model takes the logic levels that the level shifters
would take, and times each sample on the control's falling edge. Drive i_a and i_b (A) from the
scene, vref from the reference (V), vtest when test mode runs. Read vout while vld_d or vld_s is
high (the datasheet's row timing), or v_d and v_s at vld_s's falling edge. Give the parameters of
the corner wanted as plusargs (+g_d=... from that corner's model_params.args, written by the model
bench into its run folder), and +noise_uv with a noise estimate and +seed for a noisy run. The
first row after reset reads no frame (its photodiode was never emptied), as on the transistors.
