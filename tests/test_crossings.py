"""Short tests of tools/crossings.py: the crossings it writes as corners (known answer), the table
over run folders laid out as signoff leaves them (a known answer, limits from both sides, unequal
values in both orders for the sink's headroom), and missing or garbled input, which must fail."""
import os
import pathlib
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

BASE = 'include = "lim.toml"\n\n[[bench]]\nname = "chain"\ndeck = "benches/chain.spice"\n'
LIMITS = """kind = "models"
[[spec]]
name = "main"
figure = "chain.err_pct"
max = 3
unit = "%"
[[spec]]
name = "main_typ"
figure = "chain.err_pct"
max = 1
corners = ["tt"]
[[spec]]
name = "pm"
figure = "stability.pm_deg"
min = 60
[[spec]]
name = "lin"
figure = "linearity.range_v"
min = 0.35
"""
HEADER = "row,where,value,unit,netlist\n"


def corners_of(text):
    return {c["name"]: c for c in tomllib.loads(text)["corner"]}


def test_config_writes_the_five_crossings():
    cfg = tomllib.loads(crossings.config_text(BASE, blocks=False))
    assert cfg["include"] == "lim.toml" and cfg["bench"][0]["name"] == "chain"
    c = {k["name"]: k for k in cfg["corner"]}
    assert list(c) == ["x_ss_2v7_m20", "x_ff_2v7_85", "x_ff_3v6_m20", "x_ss_bcs", "x_ff_wcs"]
    assert (c["x_ss_2v7_m20"]["process"], c["x_ss_2v7_m20"]["vdd"], c["x_ss_2v7_m20"]["temp"]) == ("ss", 2.7, -20)
    assert (c["x_ff_2v7_85"]["process"], c["x_ff_2v7_85"]["vdd"], c["x_ff_2v7_85"]["temp"]) == ("ff", 2.7, 85)
    assert (c["x_ff_3v6_m20"]["process"], c["x_ff_3v6_m20"]["vdd"], c["x_ff_3v6_m20"]["temp"]) == ("ff", 3.6, -20)
    # passives against transistors: slow devices with fast passives and the other way round
    assert (c["x_ss_bcs"]["process"], c["x_ss_bcs"]["res"], c["x_ss_bcs"]["cap"]) == ("ss", "bcs", "bcs")
    assert (c["x_ff_wcs"]["process"], c["x_ff_wcs"]["res"], c["x_ff_wcs"]["cap"]) == ("ff", "wcs", "wcs")
    # vddd at the low end with 2.7 V and at the high end with 3.6 V
    for k in c.values():
        assert k["params"]["vddd"] == {2.7: 1.08, 3.6: 1.32}[k["vdd"]]
    assert "spec" not in cfg


def test_config_blocks_adds_benches_rows_and_the_sink():
    cfg = tomllib.loads(crossings.config_text(BASE, blocks=True))
    benches = [b["name"] for b in cfg["bench"]]
    assert benches == ["chain", "bias_block", "sink_block", "ls_block", "sc_block"]
    assert cfg["cell"] == [{"name": "fpd_sink", "schematic": "build/netlist/fpd_sink.spice"}]
    rows = {r["name"]: r for r in cfg["spec"]}
    assert rows["x_sc_swing_hi"]["min"] == 2.05 and "max" not in rows["x_sc_swing_hi"]
    assert rows["x_ls_delay"]["max"] == 20 and "min" not in rows["x_ls_delay"]
    for r in cfg["spec"]:
        assert r["figure"].split(".")[0] in benches + ["startup"]


@pytest.mark.parametrize("val,lo,hi,want", [
    (2.0, None, 3, "met"), (3.0, None, 3, "met"), (3.01, None, 3, "missed"),
    (-5.0, None, 3, "met"), (59.9, 60, None, "missed"), (61, 60, None, "met"),
    (0.1, 0.15, 0.3, "missed"), (0.31, 0.15, 0.3, "missed"), (0.2, 0.15, 0.3, "met"),
    (None, None, 3, "no value"),
])
def test_judge_both_sides(val, lo, hi, want):
    assert crossings.judge(val, lo, hi) == want


def run_dir(tmp_path, name, values, runs, logs=None):
    d = tmp_path / name
    (d / "spec").mkdir(parents=True)
    (d / "spec" / "values.csv").write_text(HEADER + "".join(f"{r},{w},{v},u,schematic\n" for r, w, v in values))
    for b, c in runs:
        (d / "spec" / b / c).mkdir(parents=True)
        (d / "spec" / b / c / "run.log").write_text((logs or {}).get((b, c), "no figures\n"))
    return str(d)


def rows_of(tmp_path):
    (tmp_path / "lim.toml").write_text(LIMITS)
    (tmp_path / "cfg.toml").write_text(BASE)
    cwd = pathlib.Path.cwd()
    try:
        os.chdir(tmp_path)
        return crossings.load_rows("cfg.toml")
    finally:
        os.chdir(cwd)


def cells(lines, name):
    row = [ln for ln in lines if ln.startswith(f"| {name} |")]
    assert len(row) == 1, lines
    return [c.strip() for c in row[0].strip("|").split("|")]


def test_table_known_answer(tmp_path):
    rows = rows_of(tmp_path)
    a = run_dir(tmp_path, "a", [("main", "x_ss_2v7_m20", 0.5), ("main_typ", "x_ss_2v7_m20", 0.5),
                                ("pm", "x_ss_2v7_m20", 59.0)],
                [("chain", "x_ss_2v7_m20"), ("stability", "x_ss_2v7_m20")])
    # the stability run at the second crossing left no value: a failure, not a pass
    b = run_dir(tmp_path, "b", [("main", "x_ff_2v7_85", 3.5), ("main_typ", "x_ff_2v7_85", 3.5)],
                [("chain", "x_ff_2v7_85"), ("stability", "x_ff_2v7_85")])
    lines, misses = crossings.table([(rows, a), (rows, b)])
    assert lines[0] == "| row | limit | unit | view | x_ss_2v7_m20 | x_ff_2v7_85 |"
    assert cells(lines, "main") == ["main", "<= 3", "%", "schematic", "0.5", "3.5 (missed)"]
    # a row the specification states at tt alone: printed against its bound, not counted
    assert cells(lines, "main_typ")[4:] == ["0.5 (row at tt only)", "3.5 (missed; row at tt only)"]
    assert cells(lines, "pm")[4:] == ["59 (missed)", "(no value)"]
    assert not any(ln.startswith("| lin |") for ln in lines)  # its bench did not run
    assert misses == 3


def test_table_sink_headroom_both_orders(tmp_path):
    rows = rows_of(tmp_path)
    logs = {("chain", "x_ss_bcs"): "bra_1               =  9.26e-01\n",
            ("sink_block", "x_ss_bcs"): "vsat = 5.0e-01\nvsat_v = 0.5\n",
            ("chain", "x_ff_wcs"): "bra_1 = 0.90\n",
            ("sink_block", "x_ff_wcs"): "vsat_v = 0.6\n"}
    runs = [("chain", "x_ss_bcs"), ("sink_block", "x_ss_bcs"), ("chain", "x_ff_wcs"), ("sink_block", "x_ff_wcs")]
    d = run_dir(tmp_path, "s", [("main", "x_ss_bcs", 0.1), ("main", "x_ff_wcs", 0.1)], runs, logs)
    lines, misses = crossings.table([(rows, d)])
    # 0.926 - 0.35 - 0.5 = 0.076 V of headroom; 0.90 - 0.35 - 0.6 = -0.05 V, missed
    assert cells(lines, "x_sink_headroom")[4:] == ["0.076", "-0.05 (missed)"]
    assert misses == 1


def test_table_marks_a_transient_fallback_operating_point(tmp_path):
    rows = rows_of(tmp_path)
    logs = {("chain", "x_ff_3v6_m20"): "Note: Transient op started\nNote: Transient op finished successfully\n"}
    d = run_dir(tmp_path, "f", [("main", "tt", 0.1), ("main_typ", "tt", 0.1), ("main", "x_ff_3v6_m20", 0.1)],
                [("chain", "tt"), ("chain", "x_ff_3v6_m20")], logs)
    lines, misses = crossings.table([(rows, d)])
    assert lines[0] == "| row | limit | unit | view | tt | x_ff_3v6_m20 |"  # the reference first
    assert cells(lines, "main")[4:] == ["0.1", "0.1 (met, operating point from ngspice's transient fallback)"]
    assert misses == 0


def test_view_names_an_extracted_cell(tmp_path):
    rows = rows_of(tmp_path)
    d = run_dir(tmp_path, "v", [("main", "tt", 0.1), ("main_typ", "tt", 0.1), ("pm", "tt", 70)],
                [("chain", "tt"), ("stability", "tt")])
    (pathlib.Path(d) / "netlists").mkdir()
    (pathlib.Path(d) / "netlists" / "fpd_core.spice").write_text("* extracted\n")
    (pathlib.Path(d) / "netlists" / "fpd_ota.schematic.spice").write_text("* schematic\n")
    (pathlib.Path(d) / "spec" / "chain" / "tt" / "cells.spice").write_text(".subckt fpd_core a b\n.ends\n.subckt fpd_ota x\n.ends\n")
    (pathlib.Path(d) / "spec" / "stability" / "tt" / "cells.spice").write_text(".subckt fpd_ota x\n.ends\n")
    lines, _ = crossings.table([(rows, d)])
    assert cells(lines, "main")[3] == "schematic, fpd_core extracted"
    assert cells(lines, "pm")[3] == "schematic"


def test_table_sink_without_chain_value_fails(tmp_path):
    rows = rows_of(tmp_path)
    d = run_dir(tmp_path, "s", [("main", "x_ss_bcs", 0.1)], [("chain", "x_ss_bcs"), ("sink_block", "x_ss_bcs")],
                {("sink_block", "x_ss_bcs"): "vsat_v = 0.5\n"})
    lines, misses = crossings.table([(rows, d)])
    assert cells(lines, "x_sink_headroom")[4:] == ["(no value)"] and misses == 1


@pytest.mark.parametrize("text", [
    "row,where,value\nmain,tt,1\n",                       # not signoff's header
    HEADER + "main,x_ss_bcs,abc,%,schematic\n",           # not a number
    HEADER + "main,x_ss_bcs,nan,%,schematic\n",
    HEADER + "main,x_ss_bcs,1,%\n",                       # a field short
    HEADER + "main,x_ss_bcs,1,%,schematic\nmain,x_ss_bcs,2,%,schematic\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(crossings.CrossingsError):
        crossings.read_values(str(tmp_path))


def test_missing_input_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError):
        crossings.read_values(str(tmp_path / "nowhere"))
    with pytest.raises(crossings.CrossingsError):
        crossings.load_rows(str(tmp_path / "nowhere.toml"))
    (tmp_path / "bad.toml").write_text("[[spec]]\nname = 'r'\nfigure = 'b.f'\n")  # no bound
    with pytest.raises(crossings.CrossingsError):
        crossings.load_rows(str(tmp_path / "bad.toml"))


def test_garbled_log_value_fails(tmp_path):
    d = run_dir(tmp_path, "g", [], [("sink_block", "x_ss_bcs")], {("sink_block", "x_ss_bcs"): "vsat_v = oops\n"})
    with pytest.raises(crossings.CrossingsError):
        crossings.log_value(d, "sink_block", "x_ss_bcs", "vsat_v")


def test_command_line_exit_codes(tmp_path):
    rows_of(tmp_path)
    tool = str(ROOT / "tools" / "crossings.py")
    run = lambda *a: subprocess.run([sys.executable, tool, *a], cwd=tmp_path, capture_output=True, text=True)  # noqa: E731
    ok = run_dir(tmp_path, "ok", [("main", "x_ff_wcs", 0.2)], [("chain", "x_ff_wcs")])
    bad = run_dir(tmp_path, "bad", [("main", "x_ff_wcs", 4.0)], [("chain", "x_ff_wcs")])
    assert run("table", "cfg.toml", ok).returncode == 0
    r = run("table", "cfg.toml", bad)
    assert r.returncode == 1 and "4 (missed)" in r.stdout
    assert run("table", "cfg.toml", str(tmp_path / "none")).returncode == 2
    assert run("table").returncode == 2
    assert run("corners").stdout.split() == ["tt"] + [c[0] for c in crossings.CROSSINGS]
