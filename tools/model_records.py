#!/usr/bin/env python3
"""model_records: the records too long for CI, run on the real-number model (model/fpd_model.sv)
with the parameters the `model` bench fitted (its run folder's model_params.args).

    python3 tools/model_records.py lin   PARAMS OUT [--vref V]
    python3 tools/model_records.py noise PARAMS OUT [--vref V] --noise-uv N [--frames K]
    python3 tools/model_records.py pol   PARAMS OUT [--vref V] [--c2p R]

  lin    the full linearity sweep: A from dark to 450 pA in 5 pA steps with B dark, then B the
         same way with A dark (91 frames each, ten times the linearity bench's density; its
         arithmetic, tools/measure.py: range_v is the smaller half's bus swing over which the
         best-fit-line INL of V_d stays within 1 %). Prints model_range_a_v, model_range_b_v,
         model_range_v and model_inl_pct (the INL over each whole half's 0-300 pA, the worse).
  noise  K dark frames (default 1000) with the model's noise term at N uV rms: prints
         model_vd_sd_uv, the standard deviation of V_d over the frames, and model_noise_ratio,
         that over N (1 within about 1/sqrt(2K) for a right noise term).
  pol    the polarizer scaling (model/tb_pol.sv): a 7 x 7 grid of scene components TE, TM from 0
         to 270 pA through an analyzer of TE/TM ratio 1/c2p (default c2p = 0.1), both pixels
         within their 300 pA; prints pol_ps_err_pa, pol_pd_err_pa (the corrected sum and
         difference against the scene's) and the uncorrected pol_ps_raw_err_pa, pol_pd_raw_err_pa.

Each writes its frames, its Icarus build and its log into OUT. A missing or garbled parameter
file, a failed build or run, or a figure missing from the run's output is an error (exit 1).
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model_fit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMS = ("g_d", "g_s", "a3", "off_d", "off_s", "c1", "c2", "d0", "v_br")
ARG = re.compile(r"^\+([a-z_0-9]+)=(\S+)$")


class RecordError(Exception):
    pass


def read_params(path):
    """The model's plusargs from a model_params.args file: every one of PARAMS, finite."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e.strerror}")
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = ARG.match(line.strip())
        if not m:
            raise RecordError(f"{path}:{n}: not a +name=value line: {line!r}")
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            raise RecordError(f"{path}:{n}: {m.group(2)!r} is not a number")
    missing = [p for p in PARAMS if p not in out]
    if missing:
        raise RecordError(f"{path}: no " + ", ".join(missing))
    return out


def lin_frames(step=5, top=450):
    """(I_A, I_B) in pA: A swept with B dark, then B swept with A dark; and n_a."""
    sweep = list(range(0, top + 1, step))
    return [(i, 0) for i in sweep] + [(0, i) for i in sweep], len(sweep)


def pol_frames(n=7, top=270):
    """(TE, TM) in pA over an n x n grid from 0 to top."""
    vals = [top * k / (n - 1) for k in range(n)]
    return [(a, b) for a in vals for b in vals]


def run(tb, params, frames, out, extra):
    """Icarus: tb (model/tb_rows.sv or tb_pol.sv) with the sequencer and the model; the values
    printed, read as tools/measure.py reads a bench's log."""
    out.mkdir(parents=True, exist_ok=True)
    ff = out / "frames.txt"
    ff.write_text("".join(f"{a * 1e-12:.6e} {b * 1e-12:.6e}\n" for a, b in frames))
    vvp = out / "model.vvp"
    try:
        model_fit.compile_tb(tb, vvp)
    except model_fit.FitError as e:
        raise RecordError(str(e))
    args = [f"+frames={ff}"] + [f"+{k}={v:.9g}" for k, v in {**params, **extra}.items()]
    r = subprocess.run(["vvp", "-n", str(vvp)] + args, capture_output=True, text=True)
    (out / "model.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "error" in r.stdout:
        raise RecordError(f"{tb} failed: {(r.stdout + r.stderr)[-400:]}")
    try:
        return measure.read_log(r.stdout)
    except measure.MeasureError as e:
        raise RecordError(str(e))


def inl_pct(fr, n_a):
    """The best-fit-line INL of V_d over each whole half with swing up to full scale (frames
    of 300 pA or less), in % of its span; the worse half."""
    worst = 0.0
    for half, sign in ((fr[:n_a], 1), (fr[n_a:], -1)):
        pts = half[: 300 // 5 + 1]
        x = [sign * (f["da"] - f["db"]) for f in pts]
        worst = max(worst, 100 * measure.best_fit_inl(x, [f["vd"] for f in pts]))
    return worst


def record(kind, params, out, vref, noise_uv=None, nframes=1000, c2p=0.1):
    """The figures of one record, as a dict."""
    try:
        if kind == "lin":
            frames, n_a = lin_frames()
            v = run("tb_rows.sv", params, frames, out, {"vref": vref, "noise_uv": 0})
            v["n_a"] = n_a
            v["vddd_v"] = 1.2      # tb_rows prints vld_k as 1.2 V (the logic's level) when high
            lin = measure.bench_linearity(v)
            fr = measure.read_frames(v)
            return {"model_range_a_v": lin["range_a_v"], "model_range_b_v": lin["range_b_v"],
                    "model_range_v": lin["range_v"], "model_inl_pct": inl_pct(fr, n_a)}
        if kind == "noise":
            if noise_uv is None or not noise_uv > 0:
                raise RecordError("noise needs --noise-uv above 0")
            v = run("tb_rows.sv", params, [(0, 0)] * nframes, out,
                    {"vref": vref, "noise_uv": noise_uv, "seed": 1})
            (sd,) = measure.need(v, "vd_sd_uv")
            return {"model_vd_sd_uv": sd, "model_noise_ratio": sd / noise_uv}
        if kind == "pol":
            v = run("tb_pol.sv", params, pol_frames(), out,
                    {"vref": vref, "noise_uv": 0, "c1p": 1.0, "c2p": c2p})
            names = ("pol_ps_err_pa", "pol_pd_err_pa", "pol_ps_raw_err_pa", "pol_pd_raw_err_pa")
            return dict(zip(names, measure.need(v, *names)))
    except measure.MeasureError as e:
        raise RecordError(str(e))
    raise RecordError(f"unknown record {kind!r}")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("kind", choices=("lin", "noise", "pol"))
    ap.add_argument("params")
    ap.add_argument("out")
    ap.add_argument("--vref", type=float, default=1.65)
    ap.add_argument("--noise-uv", type=float)
    ap.add_argument("--frames", type=int, default=1000)
    ap.add_argument("--c2p", type=float, default=0.1)
    a = ap.parse_args(argv)
    try:
        figs = record(a.kind, read_params(a.params), pathlib.Path(a.out), a.vref,
                      a.noise_uv, a.frames, a.c2p)
    except RecordError as e:
        print(f"model_records: error: {e}")
        return 1
    print(f"# {a.kind} record on the model, parameters {a.params}")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
