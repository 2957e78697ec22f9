#!/usr/bin/env python3
"""FOYPD bench arithmetic: the figures that need more than a meas line.

Each bench deck prints its raw samples as `name = value` lines (meas results and echo lines);
signoff runs this script after the deck (the bench's `post`), with the run's folder in
$SIGNOFF_DIR. The script reads run.log there, computes the bench's figures and prints them as
`name = value` lines, which signoff judges.

    python3 tools/measure.py BENCH [RUN_LOG]

Every key a figure needs must be in the log exactly once with a number; anything missing, repeated
with another value or unparsable is an error (exit 1), never a zero. The definitions follow the
FOYPD bench descriptions ("FOYPD benches: what each figure measures").
"""
import math
import os
import re
import sys

FULL_SCALE_V = 0.7  # chain error is in % of the difference output's 0.7 V span about vref
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MeasureError(Exception):
    pass


def read_log(text):
    """name -> float from `name = value` lines; a name seen twice with two values is an error."""
    values = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if not m:
            continue
        name, raw = m.group(1).lower(), m.group(2)
        try:
            val = float(raw)
        except ValueError:
            continue  # ngspice prints other `x = text` lines; a needed key is checked in need()
        if not math.isfinite(val):
            raise MeasureError(f"{name} is {raw}")
        if name in values and values[name] != val:
            raise MeasureError(f"{name} printed twice with different values")
        values[name] = val
    return values


def need(values, *names):
    missing = [n for n in names if n not in values]
    if missing:
        raise MeasureError("missing in the run log: " + ", ".join(missing))
    return [values[n] for n in names]


def frames(values, prefix):
    """Indices k for which PREFIX_k appears, in order; at least one."""
    ks = sorted(int(m.group(1)) for n in values if (m := re.fullmatch(prefix + r"_(\d+)", n)))
    if not ks:
        raise MeasureError(f"no {prefix}_N values in the run log")
    if ks != list(range(ks[0], ks[0] + len(ks))):
        raise MeasureError(f"{prefix}_N values are not consecutive: {ks}")
    return ks


# ---- the figures -------------------------------------------------------------------------------

def chain_errors(fr, g_typ):
    """Worst chain error in % of FULL_SCALE_V, and its two parts, for frames of dicts with
    da db (bus swings, reset minus signal), ra sa rb sb (follower outputs), vd vs (outputs at
    vld_d and vld_s) and vref.

    SC stage against its specified gains:  V_d - vref = 2((ra - sa) - (rb - sb)),
                                            V_s - vref = (ra - sa) + (rb - sb)
    Column to output against g_typ:         V_d - vref = g_typ (da - db),
                                            V_s - vref = g_typ / 2 (da + db)
    """
    sc, col = 0.0, 0.0
    for f in fr:
        pa, pb = f["ra"] - f["sa"], f["rb"] - f["sb"]
        sc = max(sc, abs(f["vd"] - f["vref"] - 2 * (pa - pb)), abs(f["vs"] - f["vref"] - (pa + pb)))
        col = max(col, abs(f["vd"] - f["vref"] - g_typ * (f["da"] - f["db"])),
                  abs(f["vs"] - f["vref"] - g_typ / 2 * (f["da"] + f["db"])))
    scale = 100.0 / FULL_SCALE_V
    return max(sc, col) * scale, sc * scale, col * scale


def column_gain(fa, fb):
    """Column-to-output gain from two frames of unequal difference, offset removed."""
    dd = (fa["da"] - fa["db"]) - (fb["da"] - fb["db"])
    if abs(dd) < 1e-3:
        raise MeasureError("the two frames for the gain differ by under 1 mV of bus swing")
    return ((fa["vd"] - fa["vref"]) - (fb["vd"] - fb["vref"])) / dd


def best_fit_inl(x, y):
    """Largest |residual| of y about its least-squares line in x, over the fitted span."""
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise MeasureError("no spread in bus swing")
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx
    span = abs(slope) * (max(x) - min(x))
    if span == 0:
        raise MeasureError("the output does not move with the bus swing")
    return max(abs(b - (my + slope * (a - mx))) for a, b in zip(x, y)) / span


def linear_range(swing, vd, inl=0.01):
    """The largest bus swing, from the darkest frame up, over which the best-fit-line INL of V_d
    stays within `inl` of its span. Frames are taken in order of swing; at least 3 must fit."""
    pts = sorted(zip(swing, vd))
    if len(pts) < 4:
        raise MeasureError("a linearity sweep needs at least 4 frames")
    best = None
    for k in range(3, len(pts) + 1):
        xs, ys = [p[0] for p in pts[:k]], [p[1] for p in pts[:k]]
        if best_fit_inl(xs, ys) <= inl:
            best = xs[-1] - xs[0]
        else:
            break
    if best is None:
        raise MeasureError("not even the three darkest frames are within the INL bound")
    return best


def rejection_db(common, diff):
    """common: (da, db, vd) frames with equal light on both pixels; diff: (da0, db0, vd0,
    da1, db1, vd1), a dark and a one-sided frame. Differential gain over the steepest common-mode
    slope between any two common frames, both per volt of bus swing, in dB."""
    da0, db0, vd0, da1, db1, vd1 = diff
    ddiff = (da1 - db1) - (da0 - db0)
    if abs(ddiff) < 1e-3:
        raise MeasureError("the differential frames differ by under 1 mV of bus swing")
    gd = (vd1 - vd0) / ddiff
    steepest = 0.0
    for i in range(len(common)):
        for j in range(i + 1, len(common)):
            cmi = (common[i][0] + common[i][1]) / 2
            cmj = (common[j][0] + common[j][1]) / 2
            if abs(cmj - cmi) < 1e-3:
                raise MeasureError("two common-light frames differ by under 1 mV of bus swing")
            steepest = max(steepest, abs((common[j][2] - common[i][2]) / (cmj - cmi)))
    if steepest == 0:
        raise MeasureError("common-mode slope is exactly zero: the outputs were not read")
    return 20 * math.log10(abs(gd) / steepest)


def settle_pct(v_at, v_final, swing):
    if swing <= 0:
        raise MeasureError("settling needs a positive bus swing")
    return 100.0 * abs(v_at - v_final) / swing


def rss(terms):
    if any(t < 0 for t in terms):
        raise MeasureError("a noise term is negative")
    return math.sqrt(sum(t * t for t in terms))


# ---- the benches -------------------------------------------------------------------------------

FRAME_KEYS = ("da", "db", "vd", "vs", "vref", "vld")
FOLLOWER_KEYS = ("ra", "sa", "rb", "sb")


def read_frames(v, followers=False):
    """The frames a chain bench read (benches/inc/rows.ctl), in order. Each V_d must have been
    read while the sequencer's vld_d was high (above half of vddd_v)."""
    (vddd,) = need(v, "vddd_v")
    keys = FRAME_KEYS + (FOLLOWER_KEYS if followers else ())
    out = []
    for k in frames(v, "vd"):
        f = dict(zip(keys, need(v, *(f"{n}_{k}" for n in keys))))
        if f["vld"] <= 0.5 * vddd:
            raise MeasureError(f"frame {k}: V_d read while vld_d was low ({f['vld']:.3g} V)")
        out.append(f)
    return out


def bench_chain(v):
    fr = read_frames(v, followers=True)
    (g_typ,) = need(v, "g_typ")
    err, sc, col = chain_errors(fr, g_typ)
    out = {"err_pct": err, "err_sc_pct": sc, "err_col_pct": col}
    if len(fr) >= 2:
        out["g_col"] = column_gain(fr[0], fr[1])
    return out


def bench_linearity(v):
    """Frames 1..n_a: A swept with B dark (swing da - db); the rest: B swept with A dark
    (swing db - da). range_v is the smaller half's linear range."""
    fr = read_frames(v)
    (n_a,) = need(v, "n_a")
    n_a = int(n_a)
    if not 0 < n_a < len(fr):
        raise MeasureError(f"n_a = {n_a} does not split {len(fr)} frames into two halves")
    half_a, half_b = fr[:n_a], fr[n_a:]
    ra = linear_range([f["da"] - f["db"] for f in half_a], [f["vd"] for f in half_a])
    rb = linear_range([f["db"] - f["da"] for f in half_b], [f["vd"] for f in half_b])
    return {"range_a_v": ra, "range_b_v": rb, "range_v": min(ra, rb)}


REJECTION_FRAMES = "frames 1-4: (0, 0), (150, 150), (300, 300) and (300, 0) pA"


def bench_rejection(v):
    fr = read_frames(v)
    if len(fr) != 4:
        raise MeasureError(f"rejection needs {REJECTION_FRAMES}; got {len(fr)} frames")
    common = [(f["da"], f["db"], f["vd"]) for f in fr[:3]]
    d0, d1 = fr[0], fr[3]
    return {"rej_db": rejection_db(common, (d0["da"], d0["db"], d0["vd"],
                                            d1["da"], d1["db"], d1["vd"]))}


VBSF_SETTLED_MV = 1.0  # the follower bias line within 1 mV of its filter's input (testmode's bound)


def bench_fpn(v):
    """Both pixels dark: V_d - vref of the last frame, in mV. No figure unless the follower bias
    line had settled (vbsf_err_mv, the deck's larger distance of vbsf from its filter's input at
    the start of row 1 and at the reading, at most 1 mV)."""
    (vbsf_err,) = need(v, "vbsf_err_mv")
    if not 0 <= vbsf_err <= VBSF_SETTLED_MV:
        raise MeasureError(f"vbsf is {vbsf_err:.3g} mV from its filter's input: the follower bias had not settled")
    f = read_frames(v)[-1]
    return {"offset_mv": 1e3 * (f["vd"] - f["vref"]), "vbsf_err_mv": vbsf_err}


def bench_settling(v):
    v_at, v_final, swing = need(v, "v_2us", "v_final", "swing")
    return {"err_pct": settle_pct(v_at, v_final, swing)}


NOISE_TERMS = ("n_hold_uv", "n_pixel_uv", "n_screset_uv", "n_phi1_uv", "n_phi2_uv", "n_bias_uv")


def bench_noise(v):
    return {"out_uv": rss(need(v, *NOISE_TERMS))}


def bench_testmode(v):
    (g_typ,) = need(v, "g_typ")
    az, ast, bz, bst, both, step = need(v, "vd_a0", "vd_a1", "vd_b0", "vd_b1", "vd_ab", "step_v")
    vr = need(v, "vref_a0", "vref_a1", "vref_b0", "vref_b1", "vref_ab")
    if step <= 0:
        raise MeasureError("the test step must be positive (reset level above signal level)")
    ga = ((ast - vr[1]) - (az - vr[0])) / step
    gb = -((bst - vr[3]) - (bz - vr[2])) / step  # B's sign turned
    return {"gain_a_err_pct": 100 * (ga / g_typ - 1), "gain_b_err_pct": 100 * (gb / g_typ - 1),
            "offset_a_mv": 1e3 * (az - vr[0]), "offset_b_mv": 1e3 * (bz - vr[2]),
            "both_mv": 1e3 * (both - vr[4])}


def bench_recovery(v):
    """Frames 1-4: ordinary, overload, ordinary again (same light as 1), and frame 1's light with
    a supply step between the phases. overload_mv: the larger of the V_d and V_s changes from
    frame 1 to frame 3; supply_mv: the V_d change from frame 1 to frame 4; both in mV."""
    fr = read_frames(v)
    if len(fr) != 4:
        raise MeasureError(f"recovery needs frames 1-4 (ordinary, overload, ordinary, supply step); got {len(fr)}")
    (step,) = need(v, "step_mv")
    if not 50 <= step <= 150:
        raise MeasureError(f"the supply step reached the IP as {step:.3g} mV, not about 100 mV")
    f1, f3, f4 = fr[0], fr[2], fr[3]
    d = lambda f: f["vd"] - f["vref"]  # noqa: E731
    s = lambda f: f["vs"] - f["vref"]  # noqa: E731
    return {"overload_mv": 1e3 * max(abs(d(f3) - d(f1)), abs(s(f3) - s(f1))),
            "supply_mv": 1e3 * abs(d(f4) - d(f1))}


BENCHES = {"chain": bench_chain, "recovery": bench_recovery, "linearity": bench_linearity, "rejection": bench_rejection,
           "fpn": bench_fpn,
           "settling": bench_settling, "noise": bench_noise, "testmode": bench_testmode}


def main(argv):
    if not argv or argv[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [RUN_LOG]", file=sys.stderr)
        return 2
    if len(argv) > 1:
        path = argv[1]
    else:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            print("measure.py: no run log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = os.path.join(run_dir, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            values = read_log(fh.read())
        figures = BENCHES[argv[0]](values)
    except (OSError, MeasureError) as e:
        print(f"measure.py {argv[0]}: {e}", file=sys.stderr)
        return 1
    for name, val in figures.items():
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
