"""The sequencer's bench around the model (tests/logic/tb_fpd_logic.sv, run by tests/logic/run.py).

The bench drives model/fpd_model.sv from rtl/fpd_seq.sv in Icarus and checks every control
against the row table at every tick, and V_d and V_s on vout at vld_d and vld_s against the
model's equations; its reset test counts unknown outputs. Here: the product passes; the planted
logic fault (tests/faults/seq_pcf2_early.patch) and the reset case (tests/cases/
logic_reset_vld.patch), each applied to a copy, are caught with the counts they must give; model
parameters moved by a plusarg, against the values the bench computes with, fail exactly the reads
they bear on; a missing tool or source, a compile error and a garbled summary fail; the command
prints its figures, or none with a non-zero exit.
"""
import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "tests" / "logic" / "run.py"
_spec = importlib.util.spec_from_file_location("logic_run", RUN)
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

FAULT = ROOT / "tests" / "faults" / "seq_pcf2_early.patch"
RESET_CASE = ROOT / "tests" / "cases" / "logic_reset_vld.patch"
ROWS_READ = 25     # rows the bench declares read
FULL_ROWS = 26     # rows that reach tick 139 (the read rows and the first row after power-up)
RESET_CHECKS = 7   # checks while rst_n is low after power-up (at 4 ns, then six clock edges)


def patched_rtl(patch_file, tmp_path):
    """A copy of rtl/fpd_seq.sv with patch_file applied; returns its path."""
    assert "deliberate test bug" in patch_file.read_text().splitlines()[0].lower()
    patch = shutil.which("patch")
    assert patch, "patch not found: the planted case can't be applied"
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "fpd_seq.sv", copy / "rtl" / "fpd_seq.sv")
    applied = subprocess.run([patch, "-p1", "-i", str(patch_file)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    out = copy / "rtl" / "fpd_seq.sv"
    assert out.read_text() != (ROOT / "rtl" / "fpd_seq.sv").read_text()
    return out


def test_sequencer_and_model_pass(tmp_path):
    s, text = logic.run_bench(tmp_path)
    assert s["failures"] == 0, text[-4000:]
    assert s["unknown_outputs"] == 0, text[-4000:]
    assert s["verdict"] == "PASS"
    assert s["checks"] > 80000          # 16 outputs at each of about 5800 ticks
    # vout and the exported value, at vld_d and at vld_s, twice each, in every read row
    assert s["value_checks"] == 8 * ROWS_READ
    assert (tmp_path / "bench.log").read_text().count("\nPASS") == 1


def test_logic_fault_is_caught(tmp_path):
    s, text = logic.run_bench(tmp_path, rtl=patched_rtl(FAULT, tmp_path))
    assert s["verdict"] == "FAIL"
    assert s["failures"] == FULL_ROWS, text[-3000:]   # pcf2 low at tick 139, once a row
    assert s["unknown_outputs"] == 0
    assert "FAIL pcf2 is 0, the table gives 1 at tick 139" in text


def test_reset_case_counts_unknown_outputs(tmp_path):
    s, text = logic.run_bench(tmp_path, rtl=patched_rtl(RESET_CASE, tmp_path))
    assert s["verdict"] == "FAIL"
    assert s["unknown_outputs"] == RESET_CHECKS, text[-3000:]
    assert s["failures"] == 0
    assert "UNKNOWN vld_s is x at tick -1" in text


@pytest.mark.parametrize("plusarg, fails", [
    ("+off_d=0.0022", 4 * ROWS_READ),   # 1 mV off V_d: both V_d reads of vout and v_d, each row
    ("+g_s=0.99", 4 * (ROWS_READ - 1)),  # V_s of every row but the one with no sum (no bus)
    # V_s of every row whose buses carry a pixel (all but the four rows wholly in test mode);
    # d0 cancels in V_d
    ("+d0=0.0035", 4 * (ROWS_READ - 4)),
    ("+a3=0.05", 4 * (ROWS_READ - 4)),   # sign of the cubic: V_d of every row with a difference
])
def test_value_check_catches_moved_parameters(tmp_path, plusarg, fails):
    s, text = logic.run_bench(tmp_path, plusargs=[plusarg])
    assert s["failures"] == fails, text[-3000:]
    assert s["value_checks"] == 8 * ROWS_READ


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="not found"):
        logic.run_bench(tmp_path)


def test_missing_model_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="missing source"):
        logic.run_bench(tmp_path, model=tmp_path / "fpd_model.sv")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "fpd_seq.sv"
    broken.write_text((ROOT / "rtl" / "fpd_seq.sv").read_text().replace("endmodule", ""))
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.run_bench(tmp_path / "w", rtl=broken)


def test_summary_reader():
    good = "checks = 32\nvalue_checks = 8\nfailures = 3\nunknown_outputs = 0\nFAIL\n"
    assert logic.parse_summary(good) == {"checks": 32, "value_checks": 8, "failures": 3,
                                         "unknown_outputs": 0, "verdict": "FAIL"}
    clean = "checks = 32\nvalue_checks = 8\nfailures = 0\nunknown_outputs = 0\nPASS\n"
    assert logic.parse_summary(clean)["verdict"] == "PASS"
    for bad in ("",
                clean.replace("unknown_outputs = 0\n", ""),             # a figure missing
                clean.replace("failures = 0", "failures = x"),          # not a count
                clean.replace("failures = 0", "failures = -1"),
                clean + "failures = 1\n",                               # repeated
                clean.replace("PASS\n", ""),                            # no verdict
                clean.replace("PASS", "FAIL"),                          # verdict against counts
                good.replace("FAIL", "PASS"),
                clean.replace("checks = 32", "checks = 0"),             # nothing checked
                clean.replace("value_checks = 8", "value_checks = 0")):
        with pytest.raises(logic.BenchError):
            logic.parse_summary(bad)


def test_command_prints_figures_or_fails(tmp_path):
    ok = subprocess.run([sys.executable, str(RUN), "--work", str(tmp_path / "a")],
                        capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert ok.returncode == 0, ok.stderr
    lines = [l for l in ok.stdout.splitlines() if " = " in l]
    assert lines[:2] == ["failures = 0", "unknown_outputs = 0"]
    assert [l.split(" = ")[0] for l in lines] == list(logic.FIGURES)
    bad = subprocess.run([sys.executable, str(RUN), "--work", str(tmp_path / "b"),
                          "--model", str(tmp_path / "none.sv")],
                         capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert bad.returncode == 1
    assert " = " not in bad.stdout
    assert "missing source" in bad.stderr
