"""The `logic` command bench: the sequencer's self-checking bench around the model, in Icarus.

Compiles rtl/fpd_seq.sv, model/fpd_model.sv and tests/logic/tb_fpd_logic.sv with iverilog -g2012,
runs the image with vvp, keeps the bench's whole output in bench.log of the work folder
($SIGNOFF_DIR under signoff, else build/logic/), and prints the bench's figures, one a line:

    failures = N          failed checks of controls against the row table and of V_d, V_s
    unknown_outputs = N   outputs of fpd_seq found x or z once reset had been applied
    checks = N            control checks made (16 outputs at every tick)
    value_checks = N      vout, v_d and v_s reads made

It exits 1, printing no figure, when a tool is missing, the compile or the run fails or times out,
or the bench's summary is missing, repeated, garbled, inconsistent with its verdict, or shows no
check made. A bench that ran and found failures exits 0 with its counts: the rows judge them.
No analog corner bears on it; it runs once.

    python3 tests/logic/run.py [--rtl FILE] [--model FILE] [--work DIR]
"""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
TB = ROOT / "tests" / "logic" / "tb_fpd_logic.sv"
TOP = "tb_fpd_logic"
FIGURES = ("failures", "unknown_outputs", "checks", "value_checks")


class BenchError(RuntimeError):
    """The bench could not run, or its output can't be read: no figure may be printed."""


def parse_summary(text):
    """Read the bench's closing lines 'NAME = N' for each of FIGURES and one 'PASS' or 'FAIL'.
    Raises BenchError when a line is missing, repeated or not a count, when the verdict does not
    follow from the counts, or when no check was made."""
    out = {}
    for key in FIGURES:
        found = re.findall(r"^%s = (.*?)\s*$" % key, text, re.M)
        if len(found) != 1:
            raise BenchError("bench summary: %d lines for %r" % (len(found), key))
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError("bench summary: %r is not a count: %r" % (key, found[0]))
        out[key] = int(found[0])
    verdicts = re.findall(r"^(PASS|FAIL)\s*$", text, re.M)
    if len(verdicts) != 1:
        raise BenchError("bench summary: %d verdict lines" % len(verdicts))
    if out["checks"] == 0 or out["value_checks"] == 0:
        raise BenchError("bench summary: no check made (checks %d, value checks %d)"
                         % (out["checks"], out["value_checks"]))
    clean = out["failures"] == 0 and out["unknown_outputs"] == 0
    if (verdicts[0] == "PASS") != clean:
        raise BenchError("bench summary: verdict %s against %d failures and %d unknown outputs"
                         % (verdicts[0], out["failures"], out["unknown_outputs"]))
    out["verdict"] = verdicts[0]
    return out


def run_bench(work, rtl=None, model=None, plusargs=(), timeout=300):
    """Compile and run the bench in work/; returns (summary, whole output). plusargs go to vvp
    (the model's parameter overrides, for the bench's own tests)."""
    rtl = pathlib.Path(rtl or ROOT / "rtl" / "fpd_seq.sv")
    model = pathlib.Path(model or ROOT / "model" / "fpd_model.sv")
    work = pathlib.Path(work)
    for f in (rtl, model, TB):
        if not f.is_file():
            raise BenchError("missing source: %s" % f)
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise BenchError("iverilog or vvp not found: the logic bench can't run")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "tb_fpd_logic.vvp"
    if image.exists():
        image.unlink()
    try:
        comp = subprocess.run([iverilog, "-g2012", "-o", str(image), "-s", TOP,
                               str(rtl), str(model), str(TB)],
                              capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise BenchError("iverilog timed out")
    ctext = comp.stdout + comp.stderr
    if comp.returncode != 0 or not image.is_file():
        raise BenchError("iverilog failed:\n" + ctext)
    if re.search(r"\bsorry\b", ctext, re.I):
        raise BenchError("iverilog left a construct unsupported:\n" + ctext)
    try:
        sim = subprocess.run([vvp, "-n", str(image)] + list(plusargs), capture_output=True,
                             text=True, timeout=timeout, cwd=work)
    except subprocess.TimeoutExpired:
        raise BenchError("vvp timed out after %d s" % timeout)
    text = sim.stdout + sim.stderr
    (work / "bench.log").write_text(ctext + text)
    if sim.returncode != 0:
        raise BenchError("vvp exited with %d:\n%s" % (sim.returncode, text[-4000:]))
    return parse_summary(text), text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", help="sequencer source (default rtl/fpd_seq.sv)")
    ap.add_argument("--model", help="model source (default model/fpd_model.sv)")
    ap.add_argument("--work", help="work folder (default $SIGNOFF_DIR, else build/logic)")
    args = ap.parse_args(argv)
    work = args.work or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic")
    try:
        summary, text = run_bench(work, args.rtl, args.model)
    except BenchError as err:
        print("logic bench: %s" % err, file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print("bench: " + line)
    for key in FIGURES:
        print("%s = %d" % (key, summary[key]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
