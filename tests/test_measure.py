"""Short tests of tools/measure.py: known answers, both orders where a worst is taken, and
missing or garbled input."""
import math
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import measure as m  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def frame(da, db, g=1.96, gf=0.98, vref=1.65, dd=0.0, ds=0.0):
    """A frame whose outputs follow the ideal equations, plus errors dd, ds on V_d and V_s."""
    ra, rb = 1.9, 1.9
    sa, sb = ra - gf * da, rb - gf * db
    return dict(da=da, db=db, ra=ra, sa=sa, rb=rb, sb=sb, vref=vref,
                vd=vref + 2 * gf * (da - db) + dd, vs=vref + gf * (da + db) + ds)


def test_chain_exact_frames_give_zero():
    fr = [frame(0.3, 0.12), frame(0.12, 0.3), frame(0.21, 0.21)]
    err, sc, col = m.chain_errors(fr, 1.96)
    assert err == pytest.approx(0, abs=1e-9)


def test_chain_error_known_value_and_sign():
    # 7 mV too high on V_d of one frame is 1% of 0.7 V; -7 mV too
    for dd in (0.007, -0.007):
        fr = [frame(0.3, 0.12, dd=dd), frame(0.12, 0.3)]
        err, sc, col = m.chain_errors(fr, 1.96)
        assert err == pytest.approx(1.0, rel=1e-6)


def test_chain_worst_in_both_orders():
    a, b = frame(0.3, 0.12, ds=0.0035), frame(0.12, 0.3, dd=0.014)
    assert m.chain_errors([a, b], 1.96)[0] == pytest.approx(2.0, rel=1e-6)
    assert m.chain_errors([b, a], 1.96)[0] == pytest.approx(2.0, rel=1e-6)


def test_chain_catches_factor_two_gain_and_swapped_sign():
    fr = [frame(0.3, 0.12), frame(0.12, 0.3)]
    assert m.chain_errors(fr, 2 * 1.96)[0] > 40       # g_typ twice the real gain
    swapped = [dict(f, vd=2 * f["vref"] - f["vd"]) for f in fr]  # difference of wrong sign
    assert m.chain_errors(swapped, 1.96)[0] > 50


def test_column_gain_known_answer():
    g = m.column_gain(frame(0.3, 0.12), frame(0.12, 0.3))
    assert g == pytest.approx(1.96, rel=1e-9)


def test_linear_range_known_answer():
    # ideal line to 0.40 V of swing, then a hard bend: the range ends at 0.40 V
    xs = [0.05 * k for k in range(12)]
    ys = [1.65 + 2 * x if x <= 0.4 + 1e-9 else 1.65 + 0.8 + 0.5 * (x - 0.4) for x in xs]
    assert m.linear_range(xs, ys) == pytest.approx(0.40, abs=1e-9)
    # a falling output (B swept) gives the same range
    assert m.linear_range(xs, [3.3 - y for y in ys]) == pytest.approx(0.40, abs=1e-9)
    # order of the frames does not matter
    assert m.linear_range(xs[::-1], ys[::-1]) == pytest.approx(0.40, abs=1e-9)


def test_best_fit_inl_known_answer():
    # three points, the middle one raised by e: INL = (2e/3) / span = e / 6
    assert m.best_fit_inl([0, 1, 2], [0, 2.072, 4]) == pytest.approx(0.012, rel=1e-9)
    assert m.best_fit_inl([0, 1, 2], [4, 1.928, 0]) == pytest.approx(0.012, rel=1e-9)
    with pytest.raises(m.MeasureError):
        m.best_fit_inl([1, 1, 1], [0, 1, 2])
    with pytest.raises(m.MeasureError):
        m.linear_range([0, 1, 2, 3], [0, 2.2, 4, 6])  # the three darkest already miss 1%


def test_rejection_known_answer_and_both_orders():
    # differential gain 2, common-mode slope 0.02 between 0 and 150, 0 elsewhere: 40 dB
    common = [(0.0, 0.0, 1.65), (0.15, 0.15, 1.653), (0.3, 0.3, 1.653)]
    diff = (0.0, 0.0, 1.65, 0.3, 0.0, 2.25)
    assert m.rejection_db(common, diff) == pytest.approx(40.0, abs=1e-9)
    assert m.rejection_db(common[::-1], diff) == pytest.approx(40.0, abs=1e-9)
    steeper = [(0.0, 0.0, 1.65), (0.15, 0.15, 1.653), (0.3, 0.3, 1.665)]  # 0.08 at the top
    assert m.rejection_db(steeper, diff) == pytest.approx(20 * math.log10(2 / 0.08), abs=1e-9)


def test_settle_known_and_bad():
    assert m.settle_pct(0.601, 0.600, 0.5) == pytest.approx(0.2)
    assert m.settle_pct(0.599, 0.600, 0.5) == pytest.approx(0.2)
    with pytest.raises(m.MeasureError):
        m.settle_pct(0.6, 0.6, 0.0)


def test_rss_known():
    assert m.rss([300, 400]) == pytest.approx(500)
    with pytest.raises(m.MeasureError):
        m.rss([1, -1])


def test_testmode_signs():
    v = dict(g_typ=1.96, step_v=0.2, vref_a0=1.65, vref_a1=1.65, vref_b0=1.65, vref_b1=1.65,
             vref_ab=1.65, vd_a0=1.652, vd_a1=1.65 + 0.002 + 0.2 * 1.96 * 1.01,
             vd_b0=1.649, vd_b1=1.65 - 0.001 - 0.2 * 1.96 * 0.99, vd_ab=1.653)
    f = m.bench_testmode(v)
    assert f["gain_a_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert f["gain_b_err_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert f["offset_a_mv"] == pytest.approx(2.0)
    assert f["offset_b_mv"] == pytest.approx(-1.0)
    assert f["both_mv"] == pytest.approx(3.0)


def test_read_log_parses_meas_and_echo_lines():
    text = "vd_1               =  1.850000e+00\nda_1 = 0.3\nidd = -4.4e-05 from= 2.1e-05 to= 4e-05\n"
    v = m.read_log(text)
    assert v == {"vd_1": 1.85, "da_1": 0.3, "idd": -4.4e-05}


def test_missing_key_fails():
    with pytest.raises(m.MeasureError, match="missing"):
        m.bench_settling({"v_2us": 1.0, "swing": 0.3})


def test_garbled_values_fail():
    with pytest.raises(m.MeasureError):
        m.read_log("vd_1 = nan\n")
    with pytest.raises(m.MeasureError):
        m.read_log("vd_1 = 1.0\nvd_1 = 2.0\n")
    with pytest.raises(m.MeasureError):
        m.bench_chain(m.read_log("vddd_v = 1.2\nvd_1 = 1.0\nvd_3 = 1.0\n"))  # frame 2 missing


def test_cli_fails_on_missing_log(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "tools/measure.py"), "chain",
                        str(tmp_path / "none.log")], capture_output=True, text=True)
    assert r.returncode == 1 and "measure.py chain" in r.stderr


def test_cli_prints_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("v_2us = 0.6005\nv_final = 0.6\nswing = 0.25\n")
    r = subprocess.run([sys.executable, str(ROOT / "tools/measure.py"), "settling", str(log)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.strip() == "err_pct = 0.2"


def log_of(frames_, extra=""):
    """A run log as rows.ctl and the decks print it."""
    lines = ["vddd_v = 1.2"]
    for k, f in enumerate(frames_, 1):
        for n, val in f.items():
            lines.append(f"{n}_{k} = {val!r}")
    return m.read_log("\n".join(lines) + "\n" + extra)


def rowframe(da, db, vd, vld=1.2):
    return dict(da=da, db=db, vd=vd, vs=1.65, vref=1.65, vld=vld)


def test_frames_need_vld_high():
    v = log_of([rowframe(0.1, 0.0, 1.85), rowframe(0.0, 0.0, 1.65, vld=0.1)])
    with pytest.raises(m.MeasureError, match="vld_d was low"):
        m.read_frames(v)
    with pytest.raises(m.MeasureError, match="missing"):
        m.read_frames(m.read_log("vd_1 = 1.8\nda_1 = 0.1\n"))


def test_bench_linearity_splits_halves():
    a = [rowframe(0.04 * i, 0.0, 1.65 + 2 * 0.04 * i) for i in range(10)]
    # B half bends after 0.20 V: its range is 0.20 V, the smaller one
    b = [rowframe(0.0, 0.04 * i, 1.65 - 2 * min(0.04 * i, 0.2) - 0.5 * max(0.04 * i - 0.2, 0))
         for i in range(10)]
    f = m.bench_linearity(log_of(a + b, "n_a = 10"))
    assert f["range_a_v"] == pytest.approx(0.36) and f["range_b_v"] == pytest.approx(0.20)
    assert f["range_v"] == pytest.approx(0.20)
    with pytest.raises(m.MeasureError):
        m.bench_linearity(log_of(a + b, "n_a = 20"))


def test_bench_rejection_and_fpn():
    fr = [rowframe(0, 0, 1.65), rowframe(0.15, 0.15, 1.653), rowframe(0.3, 0.3, 1.653),
          rowframe(0.3, 0.0, 2.25)]
    assert m.bench_rejection(log_of(fr))["rej_db"] == pytest.approx(40.0)
    with pytest.raises(m.MeasureError):
        m.bench_rejection(log_of(fr[:3]))
    settled = "vbsf_err_mv = 0.02"
    assert m.bench_fpn(log_of([rowframe(0, 0, 1.6535)], settled))["offset_mv"] == pytest.approx(3.5)
    assert m.bench_fpn(log_of([rowframe(0, 0, 1.6465)], settled))["offset_mv"] == pytest.approx(-3.5)


def test_bench_fpn_needs_a_settled_follower_bias():
    dark = [rowframe(0, 0, 1.6535)]
    assert m.bench_fpn(log_of(dark, "vbsf_err_mv = 0.99"))["vbsf_err_mv"] == pytest.approx(0.99)
    with pytest.raises(m.MeasureError, match="not settled"):
        m.bench_fpn(log_of(dark, "vbsf_err_mv = 1.5"))
    with pytest.raises(m.MeasureError, match="not settled"):
        m.bench_fpn(log_of(dark, "vbsf_err_mv = -1"))
    with pytest.raises(m.MeasureError, match="missing"):
        m.bench_fpn(log_of(dark))


def recframe(vd, vs):
    return dict(da=0.2, db=0.1, vd=vd, vs=vs, vref=1.65, vld=1.2)


def test_bench_recovery_known_answers_and_worst():
    ordinary = recframe(1.85, 1.95)
    # frame 3 reads V_d 0.4 mV high and V_s 1.5 mV low: the worse (V_s) is taken, in mV
    fr = [ordinary, recframe(2.4, 2.4), recframe(1.8504, 1.9485), recframe(1.8431, 1.95)]
    f = m.bench_recovery(log_of(fr, "step_mv = 100.2"))
    assert f["overload_mv"] == pytest.approx(1.5) and f["supply_mv"] == pytest.approx(6.9)
    # the other order: V_d the worse
    fr[2] = recframe(1.8515, 1.9504)
    assert m.bench_recovery(log_of(fr, "step_mv = 100.2"))["overload_mv"] == pytest.approx(1.5)
    # a frame 3 that reads below frame 1 counts the same as one above (no sign slip)
    fr[2] = recframe(1.8485, 1.95)
    assert m.bench_recovery(log_of(fr, "step_mv = 100.2"))["overload_mv"] == pytest.approx(1.5)


def test_bench_recovery_rejects_bad_input():
    fr = [recframe(1.85, 1.95)] * 4
    with pytest.raises(m.MeasureError, match="step"):
        m.bench_recovery(log_of(fr))  # no step_mv
    with pytest.raises(m.MeasureError, match="100 mV"):
        m.bench_recovery(log_of(fr, "step_mv = 0.2"))  # the step never reached the IP
    with pytest.raises(m.MeasureError, match="frames 1-4"):
        m.bench_recovery(log_of(fr[:3], "step_mv = 100"))
