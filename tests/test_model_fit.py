"""tools/model_fit.py: its arithmetic, and the real-number model (model/fpd_model.sv) in Icarus."""
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_fit as mf  # noqa: E402


def test_parse_figures_meas_and_echo():
    text = ("vd_1                =  1.857417e+00 at=  4.8e-05\n"
            "da_1 = 0.189174\n"
            "Note: nothing = here\n"
            "vs_1 = -2.5e-3\n")
    f = mf.parse_figures(text)
    assert f["vd_1"] == pytest.approx(1.857417)
    assert f["da_1"] == pytest.approx(0.189174)
    assert f["vs_1"] == pytest.approx(-2.5e-3)
    assert "nothing" not in f


def test_need_fails_on_missing_or_garbled():
    f = mf.parse_figures("vd_1 = 1.0\nvd_2 = nan\nvd_3 = 1.2.3x\n")
    assert mf.need(f, ["vd_1"], "t") == [1.0]
    for name in ("vd_2", "vd_4"):
        with pytest.raises(mf.FitError):
            mf.need(f, [name], "t")
    with pytest.raises(mf.FitError):
        mf.need({"x": float("inf")}, ["x"], "t")


def test_fit_conversion_known_answer():
    q = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    d = [0.012 + 0.07 * x - 0.002 * x * x for x in q]
    d0, c1, c2 = mf.fit_conversion(q, d)
    assert d0 == pytest.approx(0.012, abs=1e-9)
    assert c1 == pytest.approx(0.07, rel=1e-6)
    assert c2 == pytest.approx(-0.002, rel=1e-6)
    with pytest.raises(mf.FitError):           # light raising the bus: wrong sign
        mf.fit_conversion(q, [-x for x in d])
    with pytest.raises(mf.FitError):           # too few points
        mf.fit_conversion(q[:3], d[:3])


def test_fit_odd_cubic_known_answer_and_sign():
    x = [-0.36, -0.18, -0.12, 0.0, 0.12, 0.18, 0.36]
    y = [0.003 + 2.0 * v - 0.05 * v ** 3 for v in x]
    off, g, a3 = mf.fit_odd_cubic(x, y)
    assert (off, g, a3) == pytest.approx((0.003, 2.0, -0.05), abs=1e-9)
    off, g, a3 = mf.fit_odd_cubic(x, [-v for v in y])
    assert g == pytest.approx(-2.0) and a3 == pytest.approx(0.05)
    with pytest.raises(mf.FitError):
        mf.fit_odd_cubic([0.1, 0.1, 0.1, 0.1], [1, 1, 1, 1])


def test_fit_line_needs_two_inputs():
    assert mf.fit_line([0, 1], [1, 3], "t") == pytest.approx((1.0, 2.0))
    with pytest.raises(mf.FitError):
        mf.fit_line([1, 1], [1, 3], "t")


def test_compose_known_answer_both_orders():
    conv = (0.01, 0.07, -0.001)
    sc_d = (0.002, 2.0, -0.1)
    sc_s = (-0.001, 1.0)
    p = mf.compose(conv, (0.004, 0.9), (0.001, 1.0), sc_d, sc_s, 0.92)
    assert p["g_d"] == pytest.approx(1.9)
    assert p["g_s"] == pytest.approx(0.95)
    assert p["a3"] == pytest.approx(-0.1 * 0.95 ** 3)
    assert p["off_d"] == pytest.approx(0.002 + 2.0 * 0.003)
    assert p["off_s"] == pytest.approx(-0.001 + 1.0 * 0.005)
    q = mf.compose(conv, (0.001, 1.0), (0.004, 0.9), sc_d, sc_s, 0.92)
    assert q["off_d"] == pytest.approx(0.002 - 2.0 * 0.003)   # A and B swapped: sign turns
    assert q["off_s"] == pytest.approx(p["off_s"])
    assert p["c1"] == 0.07 and p["d0"] == 0.01 and p["v_br"] == 0.92 and p["noise_uv"] == 0.0


def test_worst_error_both_orders_and_bad_input():
    assert mf.worst_error_mv([1.0, 1.5, 2.0], [1.001, 1.497, 2.0]) == pytest.approx((3.0, 1))
    assert mf.worst_error_mv([1.001, 1.497, 2.0], [1.0, 1.5, 2.0]) == pytest.approx((3.0, 1))
    assert mf.worst_error_mv([1.0, 1.0], [1.004, 1.002]) == pytest.approx((4.0, 0))
    assert mf.worst_error_mv([1.0, 1.0], [1.002, 1.004]) == pytest.approx((4.0, 1))
    for m, t in (([], []), ([1.0], [1.0, 2.0]), ([float("nan")], [1.0])):
        with pytest.raises(mf.FitError):
            mf.worst_error_mv(m, t)


def test_pwl_frames_timing():
    s = mf.pwl_frames([(250, 100), (100, 250)], 0, 21.051e-6, 20e-6)
    # frame 2 starts at tick 73 of the row after t0's: 21.051 + 20 + 7.3 us
    assert s.startswith("pwl(0 250p")
    assert "4.8351e-05 250p 4.8352e-05 100p" in s


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(k, raising=False)
    assert mf.main() != 0


# ---- the model itself, in Icarus ----

def run_model(tmp_path, frames, params, frames_text=None):
    f = tmp_path / "frames.txt"
    f.write_text(frames_text if frames_text is not None else
                 "".join(f"{a:.6e} {b:.6e}\n" for a, b in frames))
    vvp = tmp_path / "m.vvp"
    mf.compile_tb("tb_rows.sv", vvp)
    r = subprocess.run(["vvp", "-n", str(vvp), f"+frames={f}", "+vref=1.65"]
                       + [f"+{k}={v}" for k, v in params.items()],
                       capture_output=True, text=True)
    return r.returncode, mf.parse_figures(r.stdout)


def test_model_equations(tmp_path):
    p = {"g_d": 1.9, "g_s": 0.95, "a3": -0.2, "off_d": 0.003, "off_s": -0.002,
         "c1": 0.07, "c2": -0.001, "d0": 0.01, "noise_uv": 0}
    rc, f = run_model(tmp_path, [(250e-12, 100e-12), (100e-12, 250e-12), (175e-12, 175e-12)], p)
    assert rc == 0
    def delta(i):
        q = i * 16.3e-6 * 1e15
        return 0.01 + 0.07 * q - 0.001 * q * q
    for k, (ia, ib) in enumerate([(250e-12, 100e-12), (100e-12, 250e-12), (175e-12, 175e-12)], 1):
        x = delta(ia) - delta(ib)
        assert f[f"da_{k}"] == pytest.approx(delta(ia), abs=1e-6)
        assert f[f"vd_{k}"] == pytest.approx(1.65 + 1.9 * x - 0.2 * x ** 3 + 0.003, abs=1e-6)
        assert f[f"vs_{k}"] == pytest.approx(1.65 + 0.95 * (delta(ia) + delta(ib)) - 0.002,
                                             abs=1e-6)
    # brighter A above vref, swapped pixels the same distance below (offset aside)
    assert f["vd_1"] - 1.653 == pytest.approx(-(f["vd_2"] - 1.653), abs=1e-6)
    assert f["vd_1"] > 1.8 and f["vd_3"] == pytest.approx(1.653, abs=1e-6)


def test_model_noise_is_seeded(tmp_path):
    fr = [(0.0, 0.0)] * 40
    p = {"g_d": 2.0, "noise_uv": 500, "seed": 7}
    _, f1 = run_model(tmp_path, fr, p)
    _, f2 = run_model(tmp_path, fr, p)
    v = [f1[f"vd_{k}"] - 1.65 for k in range(1, 41)]
    assert v == [f2[f"vd_{k}"] - 1.65 for k in range(1, 41)]
    rms = math.sqrt(sum(x * x for x in v) / len(v))
    assert 250e-6 < rms < 1000e-6          # 500 uV within a factor of 2 over 40 draws


def test_model_bench_fails_on_bad_frames(tmp_path):
    rc, _ = run_model(tmp_path, None, {}, frames_text="250e-12 abc\n")
    assert rc != 0
    rc, _ = run_model(tmp_path, None, {}, frames_text="")
    assert rc != 0


def test_finish_fails_on_ngspice_error_or_exit(tmp_path):
    def run(script):
        log = open(tmp_path / "x.log", "w")
        p = subprocess.Popen(["sh", "-c", script], stdout=log, stderr=subprocess.STDOUT)
        return p, log
    assert mf.finish(*run("echo 'vd_1 = 1.5'"), "x", tmp_path) == {"vd_1": 1.5}
    for bad in ("echo 'Error: unknown subckt: xsc'; echo 'vd_1 = 1.5'",
                "echo 'vd_1 = 1.5'; exit 1",
                "echo 'doAnalyses: TRAN:  Timestep too small'; echo 'timestep too small'"):
        with pytest.raises(mf.FitError):
            mf.finish(*run(bad), "x", tmp_path)


def test_decks_use_signoff_cells_not_the_schematic_core(tmp_path):
    env = {"header": "/h/header.spice", "netlist": "/h/cells.spice"}
    chain = mf.chain_deck(env)
    assert ".include /h/header.spice" in chain and ".include /h/cells.spice" in chain
    assert "fpd_core.spice" not in chain and "fpd_col.spice" not in chain
    assert "$ROOT" not in chain and 'sim_args=["./seq.vvp"]' in chain
    assert chain.count("xdut ") == 1 and "rows.ctl" in chain
    core = mf.core_deck(env)
    assert "fpd_core.spice" not in core and "xcore " in core and "xsc " not in core
    sc = mf.sc_deck(env, 1.97)
    assert "xsc " in sc and "xcore " not in sc and "fpd_sc.spice" in sc
    # the SC frames' levels: sa of frame 1 is 0.36 V below ra
    assert "1.610000" in sc and "1.970000" in sc


def test_noise_deck_is_the_noise_bench_on_signoffs_cells(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    env = {"header": "/h/header.spice", "netlist": "/h/cells.spice"}
    d = mf.noise_deck(env)
    assert d.splitlines()[0] == (ROOT / "benches/noise.spice").read_text().splitlines()[0]
    assert ".include /h/header.spice" in d and ".include /h/cells.spice" in d
    assert "$ROOT" not in d and "fpd_core.spice" not in d and "fpd_col.spice" not in d
    assert "seq_drive.spice" not in d and ".subckt sg13g2_buf_1" in d
    assert f"{ROOT}/tools/noise_groups.py" in d and "fpd_top.spice" in d


def test_noise_uv_is_the_rss_of_the_six_terms():
    terms = dict(zip(mf.measure.NOISE_TERMS, (300.0, 400.0, 0.0, 0.0, 0.0, 0.0)))
    assert mf.noise_uv(terms) == pytest.approx(500.0)
    del terms["n_bias_uv"]
    with pytest.raises(mf.FitError, match="n_bias_uv"):
        mf.noise_uv(terms)


def test_polarizer_scaling_ideal_and_nonideal(tmp_path):
    # tb_pol prints the scaled images in pA of photocurrent (the scene's T = [TE TM] through the
    # analyzer C and back through A = K C^-1), not in volts of bus swing
    f = tmp_path / "frames.txt"
    f.write_text("250e-12 100e-12\n100e-12 250e-12\n")
    vvp = tmp_path / "p.vvp"
    mf.compile_tb("tb_pol.sv", vvp)
    base = ["vvp", "-n", str(vvp), f"+frames={f}", "+a3=0", "+c2=0", "+d0=0", "+c1=0.07"]
    r = subprocess.run(base + ["+c1p=1", "+c2p=0", "+s2=1", "+d2=1"], capture_output=True,
                       text=True)
    assert r.returncode == 0
    v = mf.parse_figures(r.stdout)
    assert v["ps_1"] == pytest.approx(350.0, abs=1e-3)      # ideal analyzer: I1 + I2
    assert v["pd_1"] == pytest.approx(150.0, abs=1e-3)      # and I1 - I2
    assert v["pd_2"] == pytest.approx(-150.0, abs=1e-3)     # swapped pixels: sign turns
    assert v["ps_raw_1"] == pytest.approx(350.0, abs=1e-3)  # nothing to correct
    # 10:1 analyzer, unequal weights: pixel 1 sees 250 + 0.1 100 = 260 pA, pixel 2
    # 0.1 250 + 100 = 125 pA; the correction gives back K T
    r = subprocess.run(base + ["+c1p=1", "+c2p=0.1", "+s1=1", "+s2=0.5", "+d1=1", "+d2=0.5"],
                       capture_output=True, text=True)
    assert r.returncode == 0
    v = mf.parse_figures(r.stdout)
    assert v["ps_1"] == pytest.approx(250 + 0.5 * 100, abs=1e-3)
    assert v["pd_1"] == pytest.approx(250 - 0.5 * 100, abs=1e-3)
    assert v["pd_2"] == pytest.approx(100 - 0.5 * 250, abs=1e-3)   # frames in the other order
    assert v["ps_raw_1"] == pytest.approx(260 + 0.5 * 125, abs=1e-3)   # uncorrected
    assert v["pd_raw_1"] == pytest.approx(260 - 0.5 * 125, abs=1e-3)
    assert v["pol_pd_err_pa"] < 0.01                         # no cubic, no noise: exact
    assert v["pol_ps_raw_err_pa"] == pytest.approx(30.0, abs=1e-3)


def test_polarizer_scaling_fails_on_singular_analyzer(tmp_path):
    f = tmp_path / "frames.txt"
    f.write_text("250e-12 100e-12\n")
    vvp = tmp_path / "p.vvp"
    mf.compile_tb("tb_pol.sv", vvp)
    r = subprocess.run(["vvp", "-n", str(vvp), f"+frames={f}", "+c1p=0.5", "+c2p=0.5"],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "pol_ps_err_pa" not in r.stdout


def test_check_valid():
    mf.check_valid([1.2, 1.19], 1.2)
    for vld in ([1.2, 0.0], [0.0, 1.2], [float("nan")]):
        with pytest.raises(mf.FitError):
            mf.check_valid(vld, 1.2)
