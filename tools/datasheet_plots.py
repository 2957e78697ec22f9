#!/usr/bin/env python3
"""FOYPD datasheet curves: small PNGs from the benches' run folders.

    python tools/datasheet_plots.py [FOLDER ...] [--out build/curves] [--allow-missing]

Each FOLDER (default build/signoff) is searched for the run folders that `signoff run` or
`signoff sim` leave: FOLDER/*/spec/BENCH/RUN, FOLDER/spec/BENCH/RUN or FOLDER/BENCH/RUN, where
RUN is CORNER, CORNER_sample_K or CORNER_vdd_V (a sweep point). A run folder holds the deck as
run (run.sp, whose first line names the corner's process, supply and temperature), the cells it
simulated (cells.spice: "extracted by Magic" for the drawn core) and the deck's log (run.log).
Where two folders hold the same bench and run, the one whose run.log is newer is read.

The curves, each from the figures the bench prints (read with tools/measure.py's readers):
  vd_vs_light.png    linearity: V_d and V_s against the difference and the common level of the
                     two buses' swings (the light, as the column reads it), each run found
  inl.png            linearity at 2.7 V: the best-fit-line INL of V_d over the linear range of
                     each half (A swept, B swept), each corner found, with the 1 % bound
  rejection.png      rejection: rej_db of each mismatch sample at ss_cold, with the row's limits
  offset_hist.png    fpn: histogram of offset_mv over the samples at tt, with the sigma limit
  ota_loop.png       stability: |T| and phase of the OTA loop (Tian's probe) in each state, from
                     the loop_STATE.dat files the deck writes into its run folder
  hold_settling.png  core_settling (signoff/core.toml): the signal hold after shs rises, from the
                     hold.dat the deck writes, against its final value in % of the bus swing,
                     with the row's band
  noise_breakdown.png  noise (85 C): the six terms of the read-noise estimate and their rss at
                     each corner found, with the row's limit and its stretch
Limits are read from signoff/foypd.limits.toml and signoff/core.limits.toml.

A curve whose bench has no run folder, a run folder without run.log, a log without the figures
the curve needs, a garbled number or data file, or a data file that disagrees with the log is an
error: the script names it and exits 1 after trying the other curves. With --allow-missing, a
curve whose bench has not run at all is skipped and said so; every other fault still fails.
"""
import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGSIZE = (6.4, 4.0)  # inches at 90 dpi: 576 x 360 pixels
DPI = 90
MAX_BYTES = 60_000
# A's signal hold as the core_settling deck's wrdata names it: the schematic core's hierarchical
# name, or the extracted core's flat one (Magic joins the instance path with underscores)
HOLD_NODES = ("v(xcore.xca.xhs.h)", "v(xcore.xca_xhs_h)")
LOOP_STATES = ("reset", "reset_s", "diff", "sum")
RUN_NAME = re.compile(r"^(?P<corner>[A-Za-z][A-Za-z0-9]*(?:_(?!sample_|vdd_|temp_)[A-Za-z0-9]+)*)"
                      r"(?:_sample_(?P<k>[1-9]\d*))?(?P<at>(?:_(?:vdd|temp)_-?[\d.]+)*)$")
RUN_LINE = re.compile(r"^\*\s*run at (?P<process>\w+), (?P<vdd>[\d.]+) V, (?P<temp>-?[\d.]+) C")


class PlotError(Exception):
    pass


class Missing(PlotError):
    """The bench has no run folder at all (skipped under --allow-missing)."""


# ---- finding and reading runs ------------------------------------------------------------------

class Run:
    def __init__(self, path):
        self.path = pathlib.Path(path)
        m = RUN_NAME.match(self.path.name)
        if not m:
            raise PlotError(f"{self.path}: run folder name is not CORNER, CORNER_sample_K or CORNER_vdd_V")
        self.corner = m.group("corner")
        self.sample = int(m.group("k")) if m.group("k") else None
        log = self.path / "run.log"
        if not log.is_file():
            raise PlotError(f"{self.path}: no run.log (a run that never ran or is still running)")
        self.mtime = log.stat().st_mtime
        self._values = None
        self.vdd, self.temp = self._conditions()
        self.view = self._view()

    def _conditions(self):
        sp = self.path / "run.sp"
        try:
            first = sp.read_text(encoding="utf-8", errors="replace").splitlines()[0]
        except (OSError, IndexError):
            raise PlotError(f"{sp}: missing or empty") from None
        m = RUN_LINE.match(first)
        if not m:
            raise PlotError(f"{sp}: first line does not name the run's supply and temperature: {first!r}")
        return float(m.group("vdd")), float(m.group("temp"))

    def _view(self):
        cells = self.path / "cells.spice"
        try:
            head = cells.read_text(encoding="utf-8", errors="replace")[:4000]
        except OSError:
            raise PlotError(f"{cells}: missing (which cells the run simulated)") from None
        return "core extracted" if "extracted by magic" in head.lower() else "schematic"

    @property
    def values(self):
        if self._values is None:
            try:
                self._values = measure.read_log((self.path / "run.log").read_text(encoding="utf-8",
                                                                                 errors="replace"))
            except measure.MeasureError as e:
                raise PlotError(f"{self.path / 'run.log'}: {e}") from None
        return self._values

    def need(self, *names):
        try:
            return measure.need(self.values, *names)
        except measure.MeasureError as e:
            raise PlotError(f"{self.path / 'run.log'}: {e}") from None

    def call(self, fn, *args):
        """A tools/measure.py function on this run's values; its error names this run."""
        try:
            return fn(self.values, *args)
        except measure.MeasureError as e:
            raise PlotError(f"{self.path / 'run.log'}: {e}") from None

    @property
    def label(self):
        return f"{self.corner} {self.vdd:g} V {self.temp:g} C"


def find_runs(folders, bench):
    """Run folders of BENCH under the folders, by run name; the newest run.log wins a tie."""
    found = {}
    for top in folders:
        top = pathlib.Path(top)
        if not top.is_dir():
            raise PlotError(f"{top}: no such folder")
        for pattern in (f"*/spec/{bench}/*", f"spec/{bench}/*", f"{bench}/*"):
            for p in sorted(top.glob(pattern)):
                if not p.is_dir():
                    continue
                run = Run(p)
                old = found.get(p.name)
                if old is None or run.mtime > old.mtime:
                    found[p.name] = run
    if not found:
        raise Missing(f"no run folder of bench {bench} under {', '.join(map(str, folders))}")
    return found


def views(runs):
    return "/".join(sorted({r.view for r in runs}))


def limits(config, row):
    """The spec row's table from a limits file (min, max, samples ...)."""
    path = ROOT / "signoff" / f"{config}.limits.toml"
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise PlotError(f"{path}: {e}") from None
    for spec in data.get("spec", []):
        if spec.get("name") == row:
            return spec
    raise PlotError(f"{path}: no spec row {row}")


def read_columns(path, names):
    """A wrdata file with a header line (wr_singlescale, wr_vecnames): name -> numpy column."""
    try:
        lines = pathlib.Path(path).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError:
        raise PlotError(f"{path}: missing (the deck writes it into its run folder)") from None
    if len(lines) < 3:
        raise PlotError(f"{path}: fewer than two data rows")
    head = [h.lower() for h in lines[0].split()]
    for n in names:
        if n.lower() not in head:
            raise PlotError(f"{path}: no column {n} (has {', '.join(head)})")
    rows = []
    for i, line in enumerate(lines[1:], 2):
        parts = line.split()
        if not parts:
            continue
        try:
            row = [float(x) for x in parts]
        except ValueError:
            raise PlotError(f"{path}:{i}: not a number: {line.strip()!r}") from None
        if len(row) != len(head) or not all(math.isfinite(x) for x in row):
            raise PlotError(f"{path}:{i}: {len(row)} finite numbers expected {len(head)}: {line.strip()!r}")
        rows.append(row)
    a = np.array(rows)
    return {n: a[:, head.index(n.lower())] for n in names}


# ---- the numbers -------------------------------------------------------------------------------

def inl_residuals(x, y):
    """Residuals of y about its least-squares line in x, in % of the line's span over x (the
    quantity whose largest magnitude is measure.best_fit_inl), in the order given."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    slope, icpt = np.polyfit(x, y, 1)
    span = abs(slope) * (x.max() - x.min())
    if not span > 1e-12 * max(1.0, float(np.abs(y).max())):  # a flat fit leaves rounding's slope
        raise PlotError("the output does not move with the bus swing")
    return 100.0 * (y - (slope * x + icpt)) / span


def linear_half(swing, vd):
    """Frames of one half in the bench's linear range (measure.linear_range), sorted by swing:
    (swing, vd, range_v)."""
    try:
        rng = measure.linear_range(swing, vd)
    except measure.MeasureError as e:
        raise PlotError(str(e)) from None
    pts = sorted(zip(swing, vd))
    inside = [p for p in pts if p[0] - pts[0][0] <= rng * (1 + 1e-12)]
    return [p[0] for p in inside], [p[1] for p in inside], rng


def linearity_halves(run):
    """(label, swing, vd) of the A half and the B half, as measure.bench_linearity splits them."""
    fr = run.call(measure.read_frames)
    (n_a,) = run.need("n_a")
    n_a = int(n_a)
    if not 0 < n_a < len(fr):
        raise PlotError(f"{run.path}: n_a = {n_a} does not split {len(fr)} frames")
    a, b = fr[:n_a], fr[n_a:]
    return [("A swept", [f["da"] - f["db"] for f in a], [f["vd"] for f in a]),
            ("B swept", [f["db"] - f["da"] for f in b], [f["vd"] for f in b])]


def hist_counts(values, width):
    """Bin edges on multiples of width, symmetric about zero, covering every value; counts."""
    if width <= 0 or not values:
        raise PlotError("a histogram needs values and a positive bin width")
    top = max(abs(v) for v in values)
    n = max(1, math.floor(top / width) + 1)
    edges = np.arange(-n, n + 1) * width
    counts, _ = np.histogram(values, bins=edges)
    return edges, counts


def sample_sigma(values):
    if len(values) < 2:
        return float("nan")
    m = sum(values) / len(values)
    return math.sqrt(sum((v - m) ** 2 for v in values) / (len(values) - 1))


def settling_error(t, v, tshs, v_final, swing):
    """(t - tshs in us, 100 (v - v_final) / swing) from tshs on; the swing must be positive."""
    if swing <= 0:
        raise PlotError("settling needs a positive bus swing")
    t, v = np.asarray(t), np.asarray(v)
    keep = t >= tshs
    return 1e6 * (t[keep] - tshs), 100.0 * (v[keep] - v_final) / swing


# ---- the curves --------------------------------------------------------------------------------

def _fig(nrows=1, ncols=1, **kw):
    fig, ax = plt.subplots(nrows, ncols, figsize=FIGSIZE, dpi=DPI, **kw)
    return fig, ax


def _save(fig, out, name):
    path = pathlib.Path(out) / name
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_BYTES}")
    return path


MARKERS = "os^vD"


def plot_vd_vs_light(folders, out):
    runs = [r for r in find_runs(folders, "linearity").values() if r.sample is None]
    if not runs:
        raise Missing("no nominal linearity run (only mismatch samples)")
    fig, (a1, a2) = _fig(1, 2, sharey=True)
    for i, run in enumerate(sorted(runs, key=lambda r: r.path.name)):
        fr = run.call(measure.read_frames)
        diff = [f["da"] - f["db"] for f in fr]
        comm = [(f["da"] + f["db"]) / 2 for f in fr]
        mk = MARKERS[i % len(MARKERS)]
        for ax, x in ((a1, diff), (a2, comm)):
            ax.plot(x, [f["vd"] for f in fr], mk, ms=4, color="C0", label=f"V_d {run.label}")
            ax.plot(x, [f["vs"] for f in fr], mk, ms=4, mfc="none", color="C1", label=f"V_s {run.label}")
        for ax in (a1, a2):
            ax.axhline(np.mean([f["vref"] for f in fr]), color="0.6", lw=0.8, ls="--")
    a1.set_xlabel("bus swing difference A - B (V)")
    a2.set_xlabel("bus swing common level (A + B)/2 (V)")
    a1.set_ylabel("output at vld_d / vld_s (V)")
    a1.legend(fontsize=7)
    for ax in (a1, a2):
        ax.grid(alpha=0.3)
    fig.suptitle(f"V_d and V_s, linearity bench (A swept with B dark, then B with A dark)\n"
                 f"{', '.join(r.label for r in runs)}; {views(runs)}; dashed: vref", fontsize=8)
    return _save(fig, out, "vd_vs_light.png"), runs


def plot_inl(folders, out):
    runs = [r for r in find_runs(folders, "linearity").values() if r.sample is None and r.vdd == 2.7]
    if not runs:
        raise Missing("no nominal linearity run at 2.7 V")
    bound = 100 * measure.linear_range.__defaults__[0]
    row = limits("foypd", "lin_range")
    fig, ax = _fig()
    ranges = []
    for i, run in enumerate(sorted(runs, key=lambda r: r.path.name)):
        for j, (half, swing, vd) in enumerate(linearity_halves(run)):
            xs, ys, rng = linear_half(swing, vd)
            ranges.append(f"{run.corner} {half[0]}: {1e3 * rng:.0f} mV")
            ax.plot(1e3 * np.array(xs), inl_residuals(xs, ys), "-" + MARKERS[i % len(MARKERS)],
                    color=f"C{j}", ms=4, lw=1, label=f"{half}, {run.label}")
    for s in (-bound, bound):
        ax.axhline(s, color="r", ls="--", lw=0.8)
    ax.set_xlabel("bus swing of the swept column over the dark one (mV)")
    ax.set_ylabel("INL of V_d (% of span)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"Best-fit INL of V_d over each half's linear range at 2.7 V ({views(runs)}); "
                 f"bound {bound:g} %\nrange: {'; '.join(ranges)} (row: at least {1e3 * row['min']:g} mV)",
                 fontsize=8)
    return _save(fig, out, "inl.png"), runs


def sample_runs(folders, bench, corner):
    runs = [r for r in find_runs(folders, bench).values() if r.sample is not None and r.corner == corner]
    if not runs:
        raise Missing(f"no mismatch sample of bench {bench} at {corner}")
    return sorted(runs, key=lambda r: r.sample)


def plot_rejection(folders, out):
    runs = sample_runs(folders, "rejection", "ss_cold")
    row, stretch = limits("foypd", "rejection"), limits("foypd", "rejection_stretch")
    rej = [run.call(measure.bench_rejection)["rej_db"] for run in runs]
    fig, ax = _fig()
    ax.bar([r.sample for r in runs], rej, color="C0", width=0.6)
    ax.axhline(row["min"], color="r", ls="--", lw=1, label=f"limit {row['min']:g} dB")
    ax.axhline(stretch["min"], color="C2", ls=":", lw=1, label=f"stretch {stretch['min']:g} dB")
    ax.set_xlabel("mismatch sample (seed)")
    ax.set_ylabel("common-background rejection (dB)")
    ax.set_xticks([r.sample for r in runs])
    ax.set_ylim(0, max(max(rej), stretch["min"]) * 1.15)
    ax.grid(alpha=0.3, axis="y")
    ax.legend(fontsize=8, loc="lower right")
    ax.set_title(f"Rejection at ss_cold ({runs[0].vdd:g} V, {runs[0].temp:g} C), {len(runs)} of the "
                 f"row's {row['samples']} samples; {views(runs)}; worst {min(rej):.1f} dB", fontsize=9)
    return _save(fig, out, "rejection.png"), runs


def plot_offset_hist(folders, out):
    runs = sample_runs(folders, "fpn", "tt")
    row = limits("foypd", "fpn_offset")
    off = [run.call(measure.bench_fpn)["offset_mv"] for run in runs]
    edges, counts = hist_counts(off, 1.0)
    fig, ax = _fig()
    ax.stairs(counts, edges, fill=True, color="C0", alpha=0.8)
    lim = row["max"]
    ax.axvline(-lim, color="r", ls="--", lw=1, label=f"+-{lim:g} mV: the row's limit on sigma")
    ax.axvline(lim, color="r", ls="--", lw=1)
    ax.set_xlim(min(-1.2 * lim, edges[0]), max(1.2 * lim, edges[-1]))
    ax.set_xlabel("fixed-pattern offset V_d - vref, both pixels dark (mV)")
    ax.set_ylabel("samples per 1 mV bin")
    ax.yaxis.get_major_locator().set_params(integer=True)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    sig = sample_sigma(off)
    ax.set_title(f"Offset at tt ({runs[0].vdd:g} V, {runs[0].temp:g} C), {len(runs)} of the row's "
                 f"{row['samples']} samples; {views(runs)}\nmean {np.mean(off):.2f} mV, sigma "
                 f"{sig:.2f} mV (n - 1)", fontsize=9)
    return _save(fig, out, "offset_hist.png"), runs


def plot_ota_loop(folders, out):
    found = find_runs(folders, "stability")
    runs = [found[c] for c in ("tt", "ss_cold", "ff_hot") if c in found]
    if "tt" not in found:
        raise Missing("no stability run at tt")
    row = limits("foypd", "ota_stability")
    fig, (am, ap) = _fig(2, 1, sharex=True)
    notes = []
    lowest = -180.0
    for i, run in enumerate(runs):
        ls, lsname = (("-", "solid"), ("--", "dashed"), (":", "dotted"))[i]
        for j, st in enumerate(LOOP_STATES):
            pm, ugf = run.need(f"pm_{st}", f"ugf_{st}")
            d = read_columns(run.path / f"loop_{st}.dat", ("frequency", "tm", "tp"))
            if np.any(d["tm"] <= 0):
                raise PlotError(f"{run.path / f'loop_{st}.dat'}: |T| not positive")
            f = d["frequency"]
            # the crossing the log reports must lie on the curve written beside it
            k = np.searchsorted(f, ugf)
            if not 0 < k < len(f) or not (d["tm"][k - 1] - 1) * (d["tm"][k] - 1) <= 0:
                raise PlotError(f"{run.path}: ugf_{st} = {ugf:g} Hz is not a crossing of |T| = 1 "
                                f"in loop_{st}.dat")
            lab = f"{st} ({pm:.0f} deg)" if i == 0 else None
            am.semilogx(f, 20 * np.log10(d["tm"]), ls, color=f"C{j}", lw=1, label=lab)
            ap.semilogx(f, d["tp"], ls, color=f"C{j}", lw=1)
            lowest = min(lowest, float(d["tp"].min()))
        notes.append(f"{lsname}: {run.label}, worst PM {run.need('pm_deg')[0]:.1f} deg")
    am.axhline(0, color="0.5", lw=0.8)
    ap.axhline(row["min"] - 180, color="r", ls="--", lw=0.8, label=f"phase at the row's PM {row['min']:g} deg")
    am.set_ylabel("|T| (dB)")
    ap.set_ylabel("phase of T (deg)")
    ap.set_xlabel("frequency (Hz)")
    am.set_ylim(-60, None)
    ap.set_ylim(max(-360.0, lowest - 10), 20)
    am.legend(fontsize=7, ncol=2)
    ap.legend(fontsize=7)
    for ax in (am, ap):
        ax.grid(alpha=0.3, which="both")
    am.set_title(f"OTA loop gain, Tian's probe at the OTA output ({views(runs)})\n" + "; ".join(notes),
                 fontsize=8)
    return _save(fig, out, "ota_loop.png"), runs


def plot_hold_settling(folders, out):
    found = find_runs(folders, "core_settling")
    if "ss_cold" not in found:
        raise Missing("no core_settling run at ss_cold")
    run = found["ss_cold"]
    row = limits("core", "core_settling")
    tshs_us, v_2us, v_final, swing = run.need("tshs_us", "v_2us", "v_final", "swing")
    d = None
    for node in HOLD_NODES:
        try:
            d = read_columns(run.path / "hold.dat", ("time", node))
            break
        except PlotError as e:
            if "no column" not in str(e):
                raise
    if d is None:
        raise PlotError(f"{run.path / 'hold.dat'}: no column of the signal hold ({' or '.join(HOLD_NODES)})")
    t, v = d["time"], d[node]
    tshs = tshs_us * 1e-6
    if not t[0] <= tshs + 22e-6 <= t[-1]:
        raise PlotError(f"{run.path / 'hold.dat'}: does not span shs to 22 us after it")
    for tt, vv, name in ((tshs + 2e-6, v_2us, "v_2us"), (tshs + 22e-6, v_final, "v_final")):
        got = float(np.interp(tt, t, v))
        if abs(got - vv) > 1e-4 * swing:
            raise PlotError(f"{run.path}: hold.dat reads {got:.6g} V where the log's {name} is {vv:.6g} V")
    err = run.call(measure.bench_settling)["err_pct"]
    tu, e = settling_error(t, v, tshs, v_final, swing)
    keep = tu <= 22.5
    band = row["max"]
    fig, (a1, a2) = _fig(1, 2)
    w = (t >= tshs - 1e-6) & (t <= tshs + 22.5e-6)
    a1.plot(1e6 * (t[w] - tshs), v[w], lw=1, color="C0")
    a1.axvline(2, color="0.5", ls=":", lw=0.8)
    a1.set_xlabel("time after shs rises (us)")
    a1.set_ylabel("signal hold of column A (V)")
    a1.grid(alpha=0.3)
    a2.plot(tu[keep], e[keep], lw=1, color="C0")
    a2.axhspan(-band, band, color="C2", alpha=0.2, label=f"+-{band:g} % of the swing")
    a2.axvline(2, color="0.5", ls=":", lw=0.8)
    a2.plot([2], [100 * (v_2us - v_final) / swing], "o", color="r", ms=4, label=f"2 us: {err:.3f} %")
    a2.set_ylim(-5 * band, 5 * band)
    a2.set_xlim(0, 22.5)
    a2.set_xlabel("time after shs rises (us)")
    a2.set_ylabel("hold - final value (% of swing)")
    a2.grid(alpha=0.3)
    a2.legend(fontsize=7)
    fig.suptitle(f"Signal hold settling, core_settling at ss_cold ({run.vdd:g} V, {run.temp:g} C), "
                 f"{run.view}; swing {1e3 * swing:.0f} mV", fontsize=9)
    return _save(fig, out, "hold_settling.png"), [run]


NOISE_LABELS = ("holds, kT/C", "pixel and bus (CDS)", "SC reset, kT/C", "phi1", "phi2", "bias")


def plot_noise_breakdown(folders, out):
    found = find_runs(folders, "noise")
    runs = [r for r in (found.get(n) for n in sorted(found)) if r is not None and r.sample is None]
    order = {"tt": 0, "ss_cold": 1, "ff_hot": 2}
    runs.sort(key=lambda r: (order.get(r.corner, 9), r.corner))
    if not runs:
        raise Missing("no nominal noise run")
    row, stretch = limits("foypd", "noise"), limits("foypd", "noise_stretch")
    fig, ax = _fig()
    n = len(runs)
    width = 0.8 / n
    y = np.arange(len(NOISE_LABELS) + 1)
    totals, top = [], row["max"]
    for i, run in enumerate(runs):
        terms = run.need(*measure.NOISE_TERMS)
        total = run.call(measure.bench_noise)["out_uv"]
        totals.append(f"{run.corner} {total:.0f}")
        top = max(top, total)
        ax.barh(y + (i - (n - 1) / 2) * width, list(terms) + [total], height=width, color=f"C{i}",
                label=f"{run.label}: {total:.1f} uV rms")
    ax.axvline(row["max"], color="r", ls="--", lw=1, label=f"limit {row['max']:g} uV (total)")
    ax.axvline(stretch["max"], color="C2", ls=":", lw=1, label=f"stretch {stretch['max']:g} uV")
    ax.set_yticks(y)
    ax.set_yticklabels(list(NOISE_LABELS) + ["total (rss)"], fontsize=8)
    ax.invert_yaxis()
    ax.set_xlabel("uV rms at vout, difference phase (estimate)")
    ax.grid(alpha=0.3, axis="x")
    ax.set_xlim(0, 1.3 * top)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"Read-noise estimate by term, noise bench (.noise of static states plus kT/C; "
                 f"{views(runs)})\ntotal {', '.join(totals)} uV rms", fontsize=8)
    return _save(fig, out, "noise_breakdown.png"), runs


CURVES = {"vd_vs_light": plot_vd_vs_light, "inl": plot_inl, "rejection": plot_rejection,
          "offset_hist": plot_offset_hist, "ota_loop": plot_ota_loop, "hold_settling": plot_hold_settling,
          "noise_breakdown": plot_noise_breakdown}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("folders", nargs="*", default=["build/signoff"])
    ap.add_argument("--out", default="build/curves")
    ap.add_argument("--allow-missing", action="store_true",
                    help="skip a curve whose bench has not run (and say so)")
    ap.add_argument("--only", help="these curves, with commas between them")
    a = ap.parse_args(argv)
    names = a.only.split(",") if a.only else list(CURVES)
    bad = [n for n in names if n not in CURVES]
    if bad:
        print(f"datasheet_plots: unknown curve {', '.join(bad)} (known: {', '.join(CURVES)})", file=sys.stderr)
        return 2
    os.makedirs(a.out, exist_ok=True)
    rc = 0
    for name in names:
        try:
            path, runs = CURVES[name](a.folders, a.out)
        except Missing as e:
            if a.allow_missing:
                print(f"{name}: skipped, bench not run: {e}")
                continue
            print(f"datasheet_plots {name}: {e}", file=sys.stderr)
            rc = 1
            continue
        except PlotError as e:
            print(f"datasheet_plots {name}: {e}", file=sys.stderr)
            rc = 1
            continue
        print(f"{name}: {path} ({path.stat().st_size} bytes) from "
              + ", ".join(str(r.path) for r in runs))
    return rc


if __name__ == "__main__":
    sys.exit(main())
