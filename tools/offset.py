#!/usr/bin/env python3
"""FOYPD offset study: the fixed-pattern offset over many mismatch samples at each corner, and
the test-mode offsets over the same samples.

    python3 tools/offset.py FOLDER [FOLDER ...] [--limit-mv 10] [--per-sample] [--allow-failed]
                            [--corners tt,ss_cold,ff_hot --samples 100 --tm-samples 100]

Each FOLDER is the output folder of one `signoff sim ... --samples N` run (its --out), or its
spec/ folder. Under spec/BENCH/ signoff keeps one folder a run, named CORNER_sample_K, with the
deck's log (run.log) and the bench script's figures (post.log, from tools/measure.py). BENCH
fpn gives fpn.offset_mv (both pixels dark, V_d - vref, mV); BENCH testmode (or tm, tm_mc: the
same deck under another name) gives offset_a_mv, offset_b_mv and both_mv.

Sample K of every bench at a corner has seed K (signoff numbers a row's samples 1..N and sets
`.option seed=K`), and the fpn and testmode decks instantiate the same cells in the same order, so
testmode's sample K carries fpn's sample K's mismatch. Every testmode sample must have its fpn
sample at the same corner.

Printed per corner: the number of fpn samples, the mean and the sigma (n - 1) of fpn.offset_mv;
the sigma of its three parts, from what the fpn deck prints of its frame (the SC stage's gain
C_A/C_f1 = 2 on each): the pixels, 2 (da - db) (each bus's reset-to-signal swing in the dark, as
the deck reads the buses; the followers' gain taken as 1); the followers, 2 ((ra - sa) - (rb - sb))
- 2 (da - db) (the four CDS follower outputs after both samples, less the buses' part: followers,
their loads and the hold switches); and the rest, offset - 2 ((ra - sa) - (rb - sb)) (OTA, SC
switches, prst); and over the testmode samples, the share
with |offset_a|, |offset_b|, |both| and all three within the limit (10 mV, the specification's
tm_offset_a, tm_offset_b and tm_both rows), with the correlation of both_mv with fpn.offset_mv
over the shared seeds.

A run folder without its figures (a failed or unfinished run), a figure missing, garbled or
disagreeing with the deck's own log, a folder name that is not CORNER_sample_K, a bench that is
neither fpn nor testmode, or no fpn sample at all is an error (exit 1), never a zero or a skip.
With --allow-failed, a run folder without post.log (signoff runs the bench script only after a
run without faults) is named in the table as failed instead: it is left out of the fpn mean and
sigma, and a failed testmode run counts as outside the limit. A folder of a run still going has no
post.log either: read the folders after signoff sim has ended.
With --corners, each of those corners must hold fpn samples 1..--samples and testmode samples
1..--tm-samples exactly (a corner whose runs never started is an error, not a shorter table).
"""
import argparse
import math
import os
import pathlib
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BENCH_KIND = {"fpn": "fpn", "testmode": "testmode", "tm": "testmode", "tm_mc": "testmode"}
TM_KEYS = ("offset_a_mv", "offset_b_mv", "both_mv")
SC_GAIN = 2.0  # C_A/C_f1 = C_B/C_f1 = 3 pF / 1.5 pF: follower outputs to V_d
RUN_NAME = re.compile(r"^(?P<corner>[A-Za-z]\w*?)_sample_(?P<k>[1-9]\d*)$")
AGREE_MV = 1e-3  # post.log's offset_mv (6 digits) against 1e3 (vd - vref) from run.log


class OffsetError(Exception):
    pass


def _read(path):
    try:
        return measure.read_log(path.read_text(encoding="utf-8", errors="replace"))
    except OSError as e:
        raise OffsetError(f"{path}: {e.strerror or e}") from None
    except measure.MeasureError as e:
        raise OffsetError(f"{path}: {e}") from None


def _need(values, path, *names):
    try:
        return measure.need(values, *names)
    except measure.MeasureError as e:
        raise OffsetError(f"{path}: {e}") from None


class RunFailed(OffsetError):
    pass


def fpn_sample(run):
    """offset_mv (post.log) and its parts (run.log) of one fpn run folder."""
    post = run / "post.log"
    if not post.is_file():
        raise RunFailed(f"{run}: no post.log (the run failed or did not finish)")
    (offset,) = _need(_read(post), post, "offset_mv")
    log = run / "run.log"
    values = _read(log)
    try:
        f = measure.read_frames(values, followers=True)[-1]
    except measure.MeasureError as e:
        raise OffsetError(f"{log}: {e}") from None
    own = 1e3 * (f["vd"] - f["vref"])
    if abs(own - offset) > AGREE_MV + 1e-5 * abs(offset):
        raise OffsetError(f"{run}: post.log says offset_mv = {offset:g}, run.log gives {own:g}")
    columns = 1e3 * SC_GAIN * ((f["ra"] - f["sa"]) - (f["rb"] - f["sb"]))
    bus = 1e3 * SC_GAIN * (f["da"] - f["db"])
    return {"offset_mv": offset, "pixel_mv": bus, "follower_mv": columns - bus, "rest_mv": offset - columns}


def testmode_sample(run):
    post = run / "post.log"
    if not post.is_file():
        raise RunFailed(f"{run}: no post.log (the run failed or did not finish)")
    return dict(zip(TM_KEYS, _need(_read(post), post, *TM_KEYS)))


def collect(folders, allow_failed=False):
    """{"fpn"|"testmode": {corner: {k: sample}}, "failed": {kind: {corner: [k]}}} from signoff
    output folders."""
    data = {"fpn": {}, "testmode": {}, "failed": {"fpn": {}, "testmode": {}}}
    for top in map(pathlib.Path, folders):
        spec = top / "spec" if (top / "spec").is_dir() else top
        if not spec.is_dir():
            raise OffsetError(f"{top}: no such folder")
        benches = sorted(p for p in spec.iterdir() if p.is_dir())
        if not benches:
            raise OffsetError(f"{spec}: no bench folders")
        for bench in benches:
            kind = BENCH_KIND.get(bench.name)
            if kind is None:
                raise OffsetError(f"{bench}: bench {bench.name!r} is neither fpn nor testmode "
                                  f"({', '.join(sorted(BENCH_KIND))})")
            runs = sorted(p for p in bench.iterdir() if p.is_dir())
            if not runs:
                raise OffsetError(f"{bench}: no run folders")
            for run in runs:
                m = RUN_NAME.match(run.name)
                if not m:
                    raise OffsetError(f"{run}: not a mismatch sample (CORNER_sample_K)")
                corner, k = m["corner"], int(m["k"])
                per = data[kind].setdefault(corner, {})
                failed = data["failed"][kind].setdefault(corner, [])
                if k in per or k in failed:
                    raise OffsetError(f"{run}: {kind} sample {k} at {corner} given twice")
                try:
                    per[k] = (fpn_sample if kind == "fpn" else testmode_sample)(run)
                except RunFailed:
                    if not allow_failed:
                        raise
                    failed.append(k)
    if not any(data["fpn"].values()):
        raise OffsetError("no fpn samples in " + ", ".join(map(str, folders)))
    for corner in list(data["fpn"]):
        if len(data["fpn"][corner]) < 2:
            raise OffsetError(f"fpn at {corner}: {len(data['fpn'][corner])} sample with figures; a sigma needs 2")
    for corner, per in data["testmode"].items():
        fpn_seeds = set(data["fpn"].get(corner, {})) | set(data["failed"]["fpn"].get(corner, []))
        lone = sorted((set(per) | set(data["failed"]["testmode"].get(corner, []))) - fpn_seeds)
        if lone:
            raise OffsetError(f"testmode samples {lone} at {corner} have no fpn sample of the same seed")
    return data


def check_complete(data, corners, samples, tm_samples):
    """Each corner holds exactly samples 1..N of fpn and 1..M of testmode (M = 0: none)."""
    for corner in corners:
        for kind, n in (("fpn", samples), ("testmode", tm_samples)):
            have = sorted([*data[kind].get(corner, {}), *data["failed"][kind].get(corner, [])])
            if have != list(range(1, n + 1)):
                got = f"samples {have[0]}-{have[-1]} ({len(have)})" if have else "no samples"
                raise OffsetError(f"{kind} at {corner}: {got}, expected samples 1-{n}")
    extra = sorted(set(data["fpn"]) - set(corners))
    if extra:
        raise OffsetError(f"fpn samples at corners not asked for: {', '.join(extra)}")


def _sigma(xs):
    return statistics.stdev(xs) if len(xs) >= 2 else math.nan


def _corr(xs, ys):
    if len(xs) < 3:
        return math.nan
    try:
        return statistics.correlation(xs, ys)
    except statistics.StatisticsError:
        return math.nan


def summarise(data, limit_mv=10.0):
    """One dict a corner, in the order tt, ss_cold, ff_hot, then any other by name."""
    order = {"tt": 0, "ss_cold": 1, "ff_hot": 2}
    out = []
    for corner in sorted(data["fpn"], key=lambda c: (order.get(c, 9), c)):
        fpn = data["fpn"][corner]
        offs = [s["offset_mv"] for s in fpn.values()]
        failed = sorted(data["failed"]["fpn"].get(corner, []))
        row = {"corner": corner, "n": len(offs), "seeds": (min([*fpn, *failed]), max([*fpn, *failed])),
               "failed": failed, "tm_failed": sorted(data["failed"]["testmode"].get(corner, [])),
               "mean_mv": statistics.fmean(offs), "sigma_mv": _sigma(offs),
               "pixel_sigma_mv": _sigma([s["pixel_mv"] for s in fpn.values()]),
               "follower_sigma_mv": _sigma([s["follower_mv"] for s in fpn.values()]),
               "rest_sigma_mv": _sigma([s["rest_mv"] for s in fpn.values()]),
               "worst_mv": max(offs, key=abs)}
        tm = data["testmode"].get(corner, {})
        row["tm_n"] = len(tm) + len(row["tm_failed"])  # a failed run counts as outside the limit
        if tm:
            ks = sorted(tm)
            within = {key: sum(abs(tm[k][key]) <= limit_mv for k in ks) for key in TM_KEYS}
            within["all"] = sum(all(abs(tm[k][key]) <= limit_mv for key in TM_KEYS) for k in ks)
            row["tm_within"] = within
            row["tm_sigma_mv"] = {key: _sigma([tm[k][key] for k in ks]) for key in TM_KEYS}
            row["tm_worst_mv"] = {key: max((tm[k][key] for k in ks), key=abs) for key in TM_KEYS}
            both = [k for k in ks if k in fpn]
            row["r_both_fpn"] = _corr([tm[k]["both_mv"] for k in both], [fpn[k]["offset_mv"] for k in both])
        out.append(row)
    return out


def _share(k, n):
    return f"{k}/{n} ({100 * k / n:.0f} %)"


def table(rows, limit_mv=10.0):
    lines = ["| corner | fpn samples (seeds) | mean (mV) | sigma (mV) | worst (mV) | sigma, pixels (mV) "
             "| sigma, followers (mV) | sigma, rest (mV) | testmode samples | |offset_a| <= L | |offset_b| <= L | |both| <= L "
             "| all three | r(both, fpn) |".replace("L", f"{limit_mv:g} mV"),
             "|---" * 14 + "|"]
    for r in rows:
        failed = f"; failed: {', '.join(map(str, r['failed']))}" if r["failed"] else ""
        cells = [r["corner"], f"{r['n']} ({r['seeds'][0]}-{r['seeds'][1]}{failed})", f"{r['mean_mv']:.2f}",
                 f"{r['sigma_mv']:.2f}", f"{r['worst_mv']:.2f}", f"{r['pixel_sigma_mv']:.2f}", f"{r['follower_sigma_mv']:.2f}",
                 f"{r['rest_sigma_mv']:.2f}"]
        if r.get("tm_within"):
            w, n = r["tm_within"], r["tm_n"]
            tmf = f" (failed: {', '.join(map(str, r['tm_failed']))})" if r["tm_failed"] else ""
            cells += [f"{n}{tmf}", *(_share(w[key], n) for key in (*TM_KEYS, "all")), f"{r['r_both_fpn']:.2f}"]
        elif r["tm_n"]:
            cells += [f"{r['tm_n']} (failed: all)", *(_share(0, r["tm_n"]) for _ in range(4)), ""]
        else:
            cells += ["not run"] + [""] * 5
        lines.append("| " + " | ".join(cells) + " |")
    tm_rows = [r for r in rows if r.get("tm_within")]
    if tm_rows:
        lines += ["", "| corner | sigma offset_a (mV) | sigma offset_b (mV) | sigma both (mV) | worst offset_a | worst offset_b | worst both |",
                  "|---" * 7 + "|"]
        for r in tm_rows:
            s, w = r["tm_sigma_mv"], r["tm_worst_mv"]
            lines.append("| " + " | ".join([r["corner"], *(f"{s[k]:.2f}" for k in TM_KEYS),
                                              *(f"{w[k]:.2f}" for k in TM_KEYS)]) + " |")
    return "\n".join(lines)


def per_sample(data):
    lines = ["corner,sample,fpn_offset_mv,pixel_mv,follower_mv,rest_mv,offset_a_mv,offset_b_mv,both_mv"]
    for corner in sorted(data["fpn"]):
        tm = data["testmode"].get(corner, {})
        for k in sorted(data["fpn"][corner]):
            s = data["fpn"][corner][k]
            t = [f"{tm[k][key]:.4f}" for key in TM_KEYS] if k in tm else ["", "", ""]
            lines.append(",".join([corner, str(k), f"{s['offset_mv']:.4f}", f"{s['pixel_mv']:.4f}", f"{s['follower_mv']:.4f}",
                                   f"{s['rest_mv']:.4f}", *t]))
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="offset.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("folders", nargs="+", metavar="FOLDER")
    parser.add_argument("--limit-mv", type=float, default=10.0)
    parser.add_argument("--per-sample", action="store_true", help="also print every sample (CSV)")
    parser.add_argument("--allow-failed", action="store_true", help="name failed runs in the table instead of stopping")
    parser.add_argument("--corners", help="corners that must all be there, with commas between them")
    parser.add_argument("--samples", type=int, help="with --corners: fpn samples a corner must hold")
    parser.add_argument("--tm-samples", type=int, help="with --corners: testmode samples a corner must hold")
    args = parser.parse_args(argv)
    if args.corners and (args.samples is None or args.tm_samples is None or args.samples < 2 or args.tm_samples < 0):
        print("offset.py: --corners needs --samples (2 or more) and --tm-samples (0 or more)", file=sys.stderr)
        return 1
    if not (args.limit_mv > 0 and math.isfinite(args.limit_mv)):
        print("offset.py: --limit-mv must be a positive number", file=sys.stderr)
        return 1
    try:
        data = collect(args.folders, args.allow_failed)
        if args.corners:
            check_complete(data, args.corners.split(","), args.samples, args.tm_samples)
    except OffsetError as e:
        print(f"offset.py: {e}", file=sys.stderr)
        return 1
    print(table(summarise(data, args.limit_mv), args.limit_mv))
    if args.per_sample:
        print()
        print(per_sample(data))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
