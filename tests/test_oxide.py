"""Short tests of tools/oxide.py: a known answer on a tiny netlist and waveform, unequal values in
both orders where it takes a maximum, and missing or garbled input, which must fail."""
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import oxide  # noqa: E402

DECK = """* tiny deck for the oxide tool
.include $ROOT/cells.spice
.lib /nowhere/models.lib mos_tt
vg g 0 1
x1 a g c 0 pair
xp1 a g vh vh sg13_hv_pmos w=1u l=0.5u
.control
tran 1n 10n
.endc
.end
"""
CELLS = """* cells
.subckt pair d g s b
xm1 d g s b sg13_hv_nmos w=1u
+ l=0.6u ng=1 m=1
xm2 n1 d s b sg13_hv_nmos w=1u l=0.6u $ internal net n1
xcap n1 0 cparasitic c=1f
.ends pair
"""


def write_raw(path, names, rows, plotname="Transient Analysis"):
    """An ngspice binary raw file with one real plot: names[0] is time."""
    rows = np.asarray(rows, dtype="<f8")
    head = ["Title: test", "Date: today", f"Plotname: {plotname}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    head.append("Binary:")
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\n").encode())
        f.write(rows.tobytes())


NAMES = ["time", "v(a)", "v(g)", "v(c)", "v(vh)", "v(x1.n1)"]
# t, a, g, c, vh, x1.n1
ROWS = [
    [0e-9, 0.0, 0.0, 0.0, 3.6, 0.0],
    [1e-9, 1.0, 3.0, 0.5, 3.6, 0.2],   # x1.xm1: VGS 2.5, VGD 2.0, VGB 3.0
    [2e-9, 3.0, 0.0, 1.0, 3.6, 2.0],   # x1.xm1: VGS 1.0, VGD 3.0
    [3e-9, 0.5, 0.2, 0.0, 3.6, 0.5],
]


def make_run(tmp_path, rows=ROWS, names=NAMES, deck=DECK, cells=CELLS):
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text(cells)
    write_raw(tmp_path / "w.raw", names, rows)
    return tmp_path


def run_tool(run, *extra):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "oxide.py"), str(run),
                           "--root", str(run), *extra], capture_output=True, text=True)


def rows_of(out):
    res = {}
    for line in out.splitlines():
        t = line.split()
        if len(t) >= 5 and t[1] in ("hv", "lv"):
            res[t[0]] = tuple(float(v) for v in t[2:5])
    return res


def test_netlist_flattening(tmp_path):
    run = make_run(tmp_path)
    devs = oxide.devices(oxide.read_lines(run / "run.sp", run))
    got = {n: (k, t) for n, k, t in devs}
    assert got["x1.xm1"] == ("hv", dict(d="a", g="g", s="c", b="0"))
    # internal net of the subcircuit, named as ngspice names it
    assert got["x1.xm2"] == ("hv", dict(d="x1.n1", g="a", s="c", b="0"))
    assert got["xp1"] == ("hv", dict(d="a", g="g", s="vh", b="vh"))
    assert len(devs) == 3


def test_known_answer(tmp_path):
    r = run_tool(make_run(tmp_path))
    assert r.returncode == 0, r.stderr
    t = rows_of(r.stdout)
    # x1.xm1 (d=a g=g s=c b=0): max|VGS| 2.5 (t=1n), max|VGD| 3.0 (t=2n), max|VGB| 3.0 (t=1n)
    assert t["x1.xm1"] == pytest.approx((2.5, 3.0, 3.0), abs=1e-3)
    # x1.xm2 (d=x1.n1 g=a s=c b=0): VGS |a-c| max 2.0, VGD |a-n1| max 1.0, VGB |a| max 3.0
    assert t["x1.xm2"] == pytest.approx((2.0, 1.0, 3.0), abs=1e-3)
    # xp1 (d=a g=g s=vh b=vh): VGS |g-3.6| max 3.6 (t=0, t=2n), VGD |g-a| max 3.0, VGB = VGS
    assert t["xp1"] == pytest.approx((3.6, 3.0, 3.6), abs=1e-3)
    assert "oxide_devices = 3" in r.stdout
    # over 3.3 V: x1.xm1 not (3.0), xp1 yes (3.6)
    assert "oxide_over = 1" in r.stdout
    line = [ln for ln in r.stdout.splitlines() if ln.startswith("xp1 ")][0]
    assert line.rstrip().endswith("OVER")
    assert "oxide_max_vgs = 3.6000" in r.stdout


def test_limit_is_applied(tmp_path):
    r = run_tool(make_run(tmp_path), "--limit", "2.9")
    assert r.returncode == 0, r.stderr
    assert "oxide_over = 3" in r.stdout   # x1.xm1 (3.0), x1.xm2 (VGB 3.0), xp1 (3.6)


@pytest.mark.parametrize("order", [1, -1])
def test_maximum_in_both_orders(tmp_path, order):
    # the same samples in time order and reversed: the peaks are found wherever they lie
    rows = np.array(ROWS)
    rows[:, 1:] = rows[::order, 1:]
    r = run_tool(make_run(tmp_path, rows=rows))
    assert r.returncode == 0, r.stderr
    assert rows_of(r.stdout)["x1.xm1"] == pytest.approx((2.5, 3.0, 3.0), abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_sorting_with_unequal_devices_in_both_orders(tmp_path, swap):
    cells = CELLS
    deck = DECK
    if swap:  # the two top-level instances in the other order
        deck = deck.replace("x1 a g c 0 pair\nxp1 a g vh vh sg13_hv_pmos w=1u l=0.5u",
                            "xp1 a g vh vh sg13_hv_pmos w=1u l=0.5u\nx1 a g c 0 pair")
    r = run_tool(make_run(tmp_path, deck=deck, cells=cells))
    assert r.returncode == 0, r.stderr
    order = [ln.split()[0] for ln in r.stdout.splitlines() if " hv " in ln]
    assert order[0] == "xp1"                         # 3.6 first
    assert order.index("x1.xm1") < order.index("x1.xm2")  # equal peaks (3.0): by name


def test_a_swapped_terminal_changes_the_answer(tmp_path):
    # gate and source of xm1 swapped in the netlist: VGS is symmetric but VGD is not
    cells = CELLS.replace("xm1 d g s b", "xm1 d s g b")
    r = run_tool(make_run(tmp_path, cells=cells))
    assert r.returncode == 0
    assert rows_of(r.stdout)["x1.xm1"][1] != pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("name, says", [("w.raw", "raw"), ("run.sp", ""), ("cells.spice", "not found")])
def test_a_missing_file_fails(tmp_path, name, says):
    run = make_run(tmp_path)
    (run / name).unlink()
    r = run_tool(run)
    assert r.returncode == 1 and says in r.stderr


def test_net_missing_from_raw_fails(tmp_path):
    names = [n if n != "v(x1.n1)" else "v(other)" for n in NAMES]
    r = run_tool(make_run(tmp_path, names=names))
    assert r.returncode == 1 and "x1.n1" in r.stderr


def test_cut_short_raw_fails(tmp_path):
    run = make_run(tmp_path)
    data = (run / "w.raw").read_bytes()
    (run / "w.raw").write_bytes(data[:-12])
    r = run_tool(run)
    assert r.returncode == 1 and "cut short" in r.stderr


def test_garbled_raw_header_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "w.raw").write_bytes(b"this is not a raw file\n")
    assert run_tool(run).returncode == 1


def test_non_transient_raw_fails(tmp_path):
    run = make_run(tmp_path)
    write_raw(run / "w.raw", NAMES, ROWS, plotname="Operating Point")
    r = run_tool(run)
    assert r.returncode == 1 and "transient" in r.stderr


def test_netlist_without_mos_fails(tmp_path):
    deck = "* no devices\nr1 a 0 1k\n.end\n"
    r = run_tool(make_run(tmp_path, deck=deck))
    assert r.returncode == 1 and "no MOS" in r.stderr


def test_wrong_node_count_fails(tmp_path):
    cells = CELLS.replace("xm1 d g s b sg13_hv_nmos", "xm1 d g s sg13_hv_nmos")
    r = run_tool(make_run(tmp_path, cells=cells))
    assert r.returncode == 1
