"""tools/model_records.py: the records on the real-number model, each against a known answer."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_records as mr  # noqa: E402

# a set of the model's parameters (the form the model bench writes; values near its tt fit)
P = {"g_d": 2.0, "g_s": 1.0, "a3": 0.0, "off_d": 0.0, "off_s": 0.0, "c1": 0.07, "c2": -0.0004,
     "d0": 0.04, "v_br": 0.9}
T_INT = 16.3e-6


def conv(i_pa, p):
    q = i_pa * 1e-12 * T_INT * 1e15
    return p["d0"] + p["c1"] * q + p["c2"] * q * q


def write(tmp_path, text):
    f = tmp_path / "p.args"
    f.write_text(text)
    return f


def test_read_params_good_missing_garbled(tmp_path):
    good = "".join(f"+{k}={v}\n" for k, v in P.items())
    assert mr.read_params(write(tmp_path, good)) == P
    with pytest.raises(mr.RecordError):
        mr.read_params(tmp_path / "none.args")
    with pytest.raises(mr.RecordError):          # one parameter missing
        mr.read_params(write(tmp_path, good.replace("+a3=0.0\n", "")))
    with pytest.raises(mr.RecordError):          # not a number
        mr.read_params(write(tmp_path, good.replace("+a3=0.0", "+a3=0.0x")))
    with pytest.raises(mr.RecordError):          # not a plusarg
        mr.read_params(write(tmp_path, good + "a3 = 1\n"))


def test_frames_order():
    fr, n_a = mr.lin_frames()
    assert n_a == 91 and len(fr) == 182
    assert fr[0] == (0, 0) and fr[1] == (5, 0) and fr[90] == (450, 0)
    assert fr[91] == (0, 0) and fr[92] == (0, 5) and fr[181] == (0, 450)
    g = mr.pol_frames()
    assert len(g) == 49 and g[1] == (0, 45) and g[7] == (45, 0) and max(max(g)) == 270


def test_lin_known_answer(tmp_path):
    # a3 = 0: V_d is a line in the bus swing, so the linear range is the whole sweep's swing,
    # conv(450 pA) - conv(0), in both halves; a strong cubic must shorten it
    f = mr.record("lin", P, tmp_path / "a", 1.65)
    want = conv(450, P) - conv(0, P)
    assert f["model_range_a_v"] == pytest.approx(want, abs=1e-4)
    assert f["model_range_b_v"] == pytest.approx(want, abs=1e-4)
    assert f["model_inl_pct"] < 1e-3
    g = mr.record("lin", {**P, "a3": -2.0}, tmp_path / "b", 1.65)
    assert g["model_range_v"] < 0.8 * want
    assert g["model_inl_pct"] > 1.0


def test_noise_record_reads_the_term(tmp_path):
    f = mr.record("noise", P, tmp_path / "n", 1.65, noise_uv=400.0, nframes=300)
    assert 0.85 < f["model_noise_ratio"] < 1.15          # a factor of 2 is far outside
    assert f["model_vd_sd_uv"] == pytest.approx(400.0 * f["model_noise_ratio"])
    with pytest.raises(mr.RecordError):
        mr.record("noise", P, tmp_path / "m", 1.65, noise_uv=None)


def test_pol_record_correction(tmp_path):
    # the corrected sum and difference come back to the scene's; the uncorrected ones carry the
    # analyzer's leak, c2p times the other component (27 pA at 270 pA for c2p = 0.1)
    f = mr.record("pol", P, tmp_path / "p", 1.65, c2p=0.1)
    assert f["pol_ps_err_pa"] < 0.1 and f["pol_pd_err_pa"] < 0.1
    assert f["pol_pd_raw_err_pa"] == pytest.approx(27.0, abs=0.5)
    assert f["pol_ps_raw_err_pa"] == pytest.approx(54.0, abs=0.5)


def test_main_fails_on_garbled_params(tmp_path, capsys):
    f = write(tmp_path, "+g_d=two\n")
    assert mr.main(["lin", str(f), str(tmp_path / "o")]) == 1
    assert "error" in capsys.readouterr().out
