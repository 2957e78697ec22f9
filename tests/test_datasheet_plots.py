"""Short tests of tools/datasheet_plots.py: known answers for the numbers it computes (INL
residuals, the linear range's frames, histogram counts, sigma, settling error), run folders found
and named as signoff leaves them, every curve drawn from small run folders written here, and a
missing or garbled input, which must fail. No simulation runs."""
import math
import os
import pathlib
import struct
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots as dp  # noqa: E402
import measure  # noqa: E402

VREF = 1.35


# ---- the numbers -------------------------------------------------------------------------------

def test_inl_of_a_known_cubic():
    # y = x^3 at x = 0..3: line 8.8 x - 4.2, residuals 4.2, -3.6, -5.4, 4.8 over a span of 26.4
    r = dp.inl_residuals([0, 1, 2, 3], [0, 1, 8, 27])
    assert r == pytest.approx([100 * 4.2 / 26.4, -100 * 3.6 / 26.4, -100 * 5.4 / 26.4, 100 * 4.8 / 26.4])
    assert max(abs(r)) == pytest.approx(100 * measure.best_fit_inl([0, 1, 2, 3], [0, 1, 8, 27]))
    # order kept; a falling output gives the same residuals (span is |slope|), sign turned
    assert dp.inl_residuals([3, 2, 1, 0], [27, 8, 1, 0]) == pytest.approx(r[::-1])
    assert dp.inl_residuals([0, 1, 2, 3], [0, -1, -8, -27]) == pytest.approx(-r)


def test_inl_of_a_flat_output_fails():
    with pytest.raises(dp.PlotError):
        dp.inl_residuals([0, 1, 2], [1, 1, 1])


def test_linear_half_takes_the_frames_of_the_linear_range():
    # straight to 0.25 V, then 20 mV low at 0.30 V: six frames, 0.25 V; given in falling order
    x = [0.0, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35]
    y = [1 + 2 * a for a in x[:6]] + [1 + 2 * 0.30 - 0.02, 1 + 2 * 0.35 - 0.08]
    xs, ys, rng = dp.linear_half(x[::-1], y[::-1])
    assert rng == pytest.approx(0.25)
    assert xs == pytest.approx(x[:6])
    assert ys == pytest.approx(y[:6])
    assert rng == pytest.approx(measure.linear_range(x, y))


def test_hist_counts():
    edges, counts = dp.hist_counts([-2.5, -0.2, 0.3, 0.7, 1.0, 3.9], 1.0)
    assert list(edges) == [-4, -3, -2, -1, 0, 1, 2, 3, 4]
    assert list(counts) == [0, 1, 0, 1, 2, 1, 0, 1]
    edges, counts = dp.hist_counts([0.5, -0.5], 2.0)
    assert list(edges) == [-2, 0, 2] and list(counts) == [1, 1]
    with pytest.raises(dp.PlotError):
        dp.hist_counts([], 1.0)


def test_sample_sigma():
    assert dp.sample_sigma([1, 2, 3, 4]) == pytest.approx(math.sqrt(5 / 3))
    assert dp.sample_sigma([4, 3, 2, 1]) == pytest.approx(math.sqrt(5 / 3))


def test_settling_error_of_a_known_exponential():
    tshs, vf, sw, a, tau = 10e-6, 2.0, 0.4, 0.3, 0.5e-6
    t = np.linspace(0, 40e-6, 40001)
    v = np.where(t < tshs, vf - a, vf - a * np.exp(-(t - tshs) / tau))
    tu, e = dp.settling_error(t, v, tshs, vf, sw)
    assert tu[0] == pytest.approx(0, abs=1e-9)
    at2 = np.interp(2.0, tu, e)
    assert at2 == pytest.approx(-100 * a * math.exp(-4) / sw, rel=1e-3)  # below final: negative
    with pytest.raises(dp.PlotError):
        dp.settling_error(t, v, tshs, vf, -sw)


# ---- run folders -------------------------------------------------------------------------------

def run_dir(top, bench, name, vdd=2.7, temp=27.0, extracted=False, log=""):
    p = top / "x.sim" / "spec" / bench / name
    p.mkdir(parents=True)
    (p / "run.sp").write_text(f"* run at tt, {vdd} V, {temp} C, res typ\n.end\n")
    (p / "cells.spice").write_text("* The cells of bench x\n* fpd_core, extracted by Magic\n"
                                   if extracted else "* The cells of bench x\n.subckt fpd_ota a b\n")
    (p / "run.log").write_text(log)
    return p


def frames_log(frames, extra=()):
    lines = ["vddd_v = 1.2", *extra]
    for k, (da, db, vd, vs) in enumerate(frames, 1):
        lines += [f"da_{k} = {da!r}", f"db_{k} = {db!r}", f"vd_{k} = {vd!r}", f"vs_{k} = {vs!r}",
                  f"vref_{k} = {VREF!r}", f"vld_{k} = 1.2"]
    return "\n".join(lines) + "\n"


def linearity_log(bend=0.0):
    fr = []
    for k in range(10):
        d = 0.05 * k
        fr.append((d, 0.0, VREF + 2 * d - bend * d ** 3, VREF + d))
    for k in range(10):
        d = 0.05 * k
        fr.append((0.0, d, VREF - 2 * d + bend * d ** 3, VREF + d))
    return frames_log(fr, ["n_a = 10"])


def rejection_log(cm_slope=1e-3):
    sw = [(0.0, 0.0), (0.15, 0.15), (0.30, 0.30), (0.30, 0.0)]
    fr = [(a, b, VREF + 2 * (a - b) + cm_slope * (a + b) / 2, VREF + (a + b) / 2) for a, b in sw]
    return frames_log(fr)


def loop_dat(path, ugf=1.1e6, pm=70.0):
    f = np.logspace(0, 10, 501)
    tm = ugf / f  # one pole: |T| = 1 at ugf
    tp = np.full_like(f, pm - 180.0)
    with open(path, "w") as fh:
        fh.write(" frequency       tm              tp             \n")
        for a, b, c in zip(f, tm, tp):
            fh.write(f" {a:.8e}  {b:.8e}  {c:.8e} \n")


def stability_run(top, name="tt", ugf=1.1e6):
    log = "".join(f"pm_{s} = 70\nugf_{s} = {ugf}\n" for s in dp.LOOP_STATES) + "pm_deg = 70\n"
    p = run_dir(top, "stability", name, vdd=3.3, log=log)
    for s in dp.LOOP_STATES:
        loop_dat(p / f"loop_{s}.dat")
    return p


def settling_run(top, v2_shift=0.0, node="v(xcore.xca.xhs.h)"):
    tshs, vf, sw, a, tau = 41.051e-6 + 3.9e-6, 2.0, 0.35, 0.35, 0.3e-6
    t = np.linspace(0, 67.3e-6, 6731)
    v = np.where(t < tshs, vf + a, vf + a * np.exp(-(t - tshs) / tau))
    v2 = float(np.interp(tshs + 2e-6, t, v)) + v2_shift
    vfin = float(np.interp(tshs + 22e-6, t, v))
    log = f"tshs_us = {tshs * 1e6!r}\nv_2us = {v2!r}\nv_final = {vfin!r}\nswing = {sw!r}\n"
    p = run_dir(top, "core_settling", "ss_cold", vdd=2.7, temp=-20, extracted=True, log=log)
    with open(p / "hold.dat", "w") as fh:
        fh.write(f" time            {node} v(shs)          v(col_a)       \n")
        for a_, b in zip(t, v):
            fh.write(f" {a_:.8e}  {b:.8e}  {2.7 if a_ > tshs else 0:.8e}  {1.5:.8e} \n")
    return p


def full_tree(top):
    run_dir(top, "linearity", "tt_vdd_2.7", log=linearity_log(bend=0.05))
    for k in range(1, 5):
        run_dir(top, "rejection", f"ss_cold_sample_{k}", temp=-20, log=rejection_log(1e-3 * k))
        run_dir(top, "fpn", f"tt_sample_{k}", vdd=3.3,
                log=frames_log([(0.0, 0.0, VREF + 1e-3 * (k - 2.5), VREF)], ["vbsf_err_mv = 0.4"]))
    stability_run(top)
    settling_run(top)
    for c, scale in (("tt", 1.0), ("ss_cold", 0.9), ("ff_hot", 1.1)):
        run_dir(top, "noise", f"{c}_temp_85", vdd=3.3, temp=85, extracted=True, log=noise_log(scale))


def noise_log(scale=1.0, terms=(200.0, 250.0, 90.0, 110.0, 160.0, 60.0)):
    return "".join(f"{n} = {scale * t!r}\n" for n, t in zip(measure.NOISE_TERMS, terms))


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_every_curve_from_small_runs(tmp_path, capsys):
    full_tree(tmp_path)
    out = tmp_path / "curves"
    assert dp.main([str(tmp_path), "--out", str(out)]) == 0
    for name in dp.CURVES:
        png = out / f"{name}.png"
        assert png_size(png) == (576, 360)
        assert png.stat().st_size < dp.MAX_BYTES
    printed = capsys.readouterr().out
    assert printed.count(".png (") == len(dp.CURVES)


def test_run_names_views_and_conditions(tmp_path):
    p = run_dir(tmp_path, "fpn", "ss_cold_sample_12", vdd=2.7, temp=-20, extracted=True)
    r = dp.Run(p)
    assert (r.corner, r.sample, r.vdd, r.temp, r.view) == ("ss_cold", 12, 2.7, -20, "core extracted")
    r = dp.Run(run_dir(tmp_path, "linearity", "ff_hot_vdd_2.7", vdd=2.7, temp=85))
    assert (r.corner, r.sample, r.view) == ("ff_hot", None, "schematic")
    with pytest.raises(dp.PlotError):
        dp.Run(run_dir(tmp_path, "fpn", "tt_sample_0"))


def test_the_newer_of_two_runs_is_read(tmp_path):
    a = stability_run(tmp_path / "a")
    b = stability_run(tmp_path / "b")
    os.utime(a / "run.log", (1e9, 1e9))
    os.utime(b / "run.log", (2e9, 2e9))
    assert dp.find_runs([tmp_path / "a", tmp_path / "b"], "stability")["tt"].path == b
    assert dp.find_runs([tmp_path / "b", tmp_path / "a"], "stability")["tt"].path == b


def test_samples_in_order_of_seed(tmp_path):
    for k in (3, 1, 2):
        run_dir(tmp_path, "rejection", f"ss_cold_sample_{k}", log=rejection_log())
    run_dir(tmp_path, "rejection", "tt_sample_9", log=rejection_log())
    assert [r.sample for r in dp.sample_runs([tmp_path], "rejection", "ss_cold")] == [1, 2, 3]


# ---- missing or garbled input ------------------------------------------------------------------

def test_missing_runs_fail_or_are_skipped_when_allowed(tmp_path, capsys):
    out = tmp_path / "curves"
    assert dp.main([str(tmp_path), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    for bench in ("linearity", "rejection", "fpn", "stability", "core_settling", "noise"):
        assert f"bench {bench}" in err
    assert dp.main([str(tmp_path), "--out", str(out), "--allow-missing"]) == 0
    assert capsys.readouterr().out.count("skipped, bench not run") == len(dp.CURVES)
    assert dp.main([str(tmp_path / "nowhere"), "--out", str(out), "--allow-missing"]) == 1


def only(tmp_path, curve, allow=True):
    args = [str(tmp_path), "--out", str(tmp_path / "curves"), "--only", curve]
    return dp.main(args + (["--allow-missing"] if allow else []))


def test_a_run_folder_without_its_log_fails_even_when_missing_is_allowed(tmp_path, capsys):
    p = stability_run(tmp_path)
    (p / "run.log").unlink()
    assert only(tmp_path, "ota_loop") == 1
    assert "no run.log" in capsys.readouterr().err


def test_a_log_without_a_figure_fails(tmp_path, capsys):
    run_dir(tmp_path, "linearity", "tt_vdd_2.7", log=linearity_log().replace("vd_7 = ", "vdx_7 = "))
    assert only(tmp_path, "inl") == 1
    assert "vd_N values are not consecutive" in capsys.readouterr().err


def test_a_garbled_number_in_the_log_fails(tmp_path, capsys):
    log = rejection_log().replace("vd_2 = ", "vd_2 = nan\nvd_2x = ")
    run_dir(tmp_path, "rejection", "ss_cold_sample_1", log=log)
    assert only(tmp_path, "rejection") == 1
    assert "vd_2 is nan" in capsys.readouterr().err


def test_a_garbled_or_missing_loop_file_fails(tmp_path, capsys):
    p = stability_run(tmp_path)
    text = (p / "loop_diff.dat").read_text().splitlines()
    text[7] = " 1.0e+01  abc  -110.0"
    (p / "loop_diff.dat").write_text("\n".join(text) + "\n")
    assert only(tmp_path, "ota_loop") == 1
    assert "loop_diff.dat:8: not a number" in capsys.readouterr().err
    (p / "loop_diff.dat").unlink()
    assert only(tmp_path, "ota_loop") == 1
    assert "loop_diff.dat: missing" in capsys.readouterr().err


def test_a_loop_file_that_disagrees_with_the_log_fails(tmp_path, capsys):
    stability_run(tmp_path, ugf=3e6)  # the files cross |T| = 1 at 1.1 MHz
    assert only(tmp_path, "ota_loop") == 1
    assert "is not a crossing" in capsys.readouterr().err


def test_a_hold_file_that_disagrees_with_the_log_fails(tmp_path, capsys):
    settling_run(tmp_path, v2_shift=1e-3)
    assert only(tmp_path, "hold_settling") == 1
    assert "the log's v_2us" in capsys.readouterr().err


def test_a_truncated_hold_file_fails(tmp_path, capsys):
    p = settling_run(tmp_path)
    lines = (p / "hold.dat").read_text().splitlines()
    (p / "hold.dat").write_text("\n".join(lines[:-3] + [lines[-3][:20]]) + "\n")
    assert only(tmp_path, "hold_settling") == 1
    assert "finite numbers expected" in capsys.readouterr().err


def test_the_hold_node_by_the_extracted_cores_name_or_none(tmp_path, capsys):
    # the extracted core's flat name of the same node is read; a file with neither name fails
    settling_run(tmp_path / "a", node="v(xcore.xca_xhs_h)")
    dp.plot_hold_settling([tmp_path / "a"], tmp_path)
    assert (tmp_path / "hold_settling.png").is_file()
    settling_run(tmp_path / "b", node="v(xcore.xcb_xhs_h)")
    with pytest.raises(dp.PlotError, match="no column of the signal hold"):
        dp.plot_hold_settling([tmp_path / "b"], tmp_path)


def test_the_noise_breakdown_needs_all_six_terms(tmp_path, capsys):
    run_dir(tmp_path, "noise", "tt_temp_85", temp=85, log=noise_log().replace("n_phi2_uv", "n_phi3_uv"))
    assert only(tmp_path, "noise_breakdown") == 1
    assert "n_phi2_uv" in capsys.readouterr().err


def test_a_negative_noise_term_fails(tmp_path, capsys):
    run_dir(tmp_path, "noise", "tt_temp_85", temp=85, log=noise_log(terms=(200, -250, 90, 110, 160, 60)))
    assert only(tmp_path, "noise_breakdown") == 1
    assert "negative" in capsys.readouterr().err
