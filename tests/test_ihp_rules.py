"""ihp_rules: small drawn layouts with a known answer on each side of each rule, and files that
cannot be measured. Units are um; every layout here is drawn by the test itself."""
import json
import os
import pathlib
import random
import re
import subprocess
import sys

import klayout.db as db
import pytest

TOOLS = pathlib.Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import ihp_rules  # noqa: E402

ACTIV, PSD, NWELL, NSD_BLOCK, PWELL_BLOCK, IND = (ihp_rules.ACTIV, ihp_rules.PSD,
                                                  ihp_rules.NWELL, ihp_rules.NSD_BLOCK,
                                                  ihp_rules.PWELL_BLOCK, ihp_rules.IND)
M = ihp_rules.METALS
# Far from everything a test draws near the origin: a tie with N+ beside it (lu), and a narrow
# Metal1 square (metal), so that each layout has what the script needs
LU = [(ACTIV, (-500, -500, -499, -499)), (PSD, (-500, -500, -499, -499)),
      (ACTIV, (-498, -500, -497, -499))]
METAL = [(M["m1"], (-500, -510, -499.8, -509.8))]


def gds(path, shapes, lu=True, metal=True, child=None):
    """Write a GDS with top cell TOP: shapes is [((layer, datatype), (x1, y1, x2, y2))]; child,
    (shapes, dx, dy), is a cell placed in TOP at (dx, dy)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    for ld, box in shapes + (LU if lu else []) + (METAL if metal else []):
        top.shapes(ly.layer(*ld)).insert(db.DBox(*box))
    if child:
        c = ly.create_cell("CHILD")
        for ld, box in child[0]:
            c.shapes(ly.layer(*ld)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(child[1], child[2]))))
    ly.write(str(path))
    return str(path)


def figures(tmp_path, shapes, **kw):
    return ihp_rules.measure(gds(tmp_path / "t.gds", shapes, **kw))


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# ---- LU.b -------------------------------------------------------------------------------------
# The tie spans y 0..2; an N+ strip in y 0.5..1.5 starts 0.5 to its right; its far end is at d.
def strip(d):
    return tie(0, 0, 1, 2) + nplus(1.5, 0.5, 1 + d, 1.5)


@pytest.mark.parametrize("d, met", [(19.9, True), (20.1, False), (10.0, True), (40.0, False)])
def test_lub_straight(tmp_path, d, met):
    f, ok = figures(tmp_path, strip(d), lu=False)
    assert ok is met
    assert float(f["lub_max_um"]) == pytest.approx(d, abs=0.05)
    assert f["lub_violations"] == (0 if met else 1)
    assert f["lub_nplus_parts"] == 1 and f["lub_ties"] == 1


@pytest.mark.parametrize("a, met", [(14.0, True), (14.3, False)])
def test_lub_is_euclidean(tmp_path, a, met):
    # the N+ square's far corner is a from the tie's corner in x and in y: distance a * sqrt(2)
    # (19.80 and 20.22), where a square-grown tie would give a and a diamond 2 a
    f, ok = figures(tmp_path, tie(0, 0, 1, 1) + nplus(1 + a - 0.5, 1 + a - 0.5, 1 + a, 1 + a),
                lu=False)
    assert ok is met
    assert float(f["lub_max_um"]) == pytest.approx(a * 2 ** 0.5, abs=0.05)


def test_lub_worst_in_both_orders(tmp_path):
    # N+ 12 um to the left and 25 um to the right of one tie, then mirrored; then 22 and 25
    left = lambda d: nplus(-d, 0.5, -0.5, 1.5)  # noqa: E731
    right = lambda d: nplus(1.5, 0.5, 1 + d, 1.5)  # noqa: E731
    for shapes, bad in [(left(12) + right(25), 1), (left(25) + right(12), 1),
                        (left(22) + right(25), 2), (right(25) + left(22), 2)]:
        f, ok = figures(tmp_path, tie(0, 0, 1, 2) + shapes, lu=False)
        assert not ok and f["lub_violations"] == bad
        assert float(f["lub_max_um"]) == pytest.approx(25, abs=0.05)


def test_lub_nearest_tie_in_both_orders(tmp_path):
    # ties at x 0..1 and 31..32: a short N+ 5 um from the left one (25 from the right), then 5 um
    # from the right one, each with the ties drawn in either order; then a strip between them,
    # whose middle is 15 um from both
    ties = [tie(0, 0, 1, 2), tie(31, 0, 32, 2)]
    for n, want in ((nplus(5.5, 0.5, 6, 1.5), 5), (nplus(26, 0.5, 26.5, 1.5), 5),
                    (nplus(1, 0.5, 31, 1.5), 15)):
        for first, second in (ties, ties[::-1]):
            f, ok = figures(tmp_path, first + n + second, lu=False)
            assert ok and float(f["lub_max_um"]) == pytest.approx(want, abs=0.05)


def test_lub_wells_and_implants(tmp_path):
    far = nplus(40, 0, 41, 1)
    # N+ in an n-well, or under PWell:block, is not N+ in PWell; Activ under pSD is a tie
    for cover in (NWELL, PWELL_BLOCK, PSD):
        f, ok = figures(tmp_path, tie(0, 0, 1, 1) + far + [(cover, (39, -1, 42, 2))])
        assert ok and f["lub_nplus_parts"] == 1  # only the N+ drawn beside the tie at -500
    # nSD:block over Activ outside pSD makes it neither N+ nor a tie
    f, ok = figures(tmp_path, tie(0, 0, 1, 1) + far + [(NSD_BLOCK, (39, -1, 42, 2))], lu=False)
    assert ok and f["lub_nplus_parts"] == 0 and f["lub_max_um"].startswith("none")
    # P+ inside an n-well is not a substrate tie
    f, ok = figures(tmp_path, tie(0, 0, 1, 1) + [(NWELL, (-1, -1, 2, 2))] + nplus(5, 0, 6, 1),
                lu=False)
    assert not ok and f["lub_ties"] == 0 and f["lub_violations"] == 1
    assert f["lub_max_um"].startswith("none")


def test_lub_flattens_children(tmp_path):
    # the N+ is drawn in a child cell placed 20 um to the right: its far end is 20.5 from the tie
    f, ok = figures(tmp_path, tie(0, 0, 1, 2), lu=False,
                child=(nplus(-18.5, 0.5, 1.5, 1.5) + [(M["m1"], (0, 5, 1, 6))], 20, 0))
    assert not ok and float(f["lub_max_um"]) == pytest.approx(20.5, abs=0.05)


# ---- wide-metal spacing -----------------------------------------------------------------------
def pair(metal, w, s, run, w2=0.2, length=5.0):
    """A line w wide and `length` long along x, and a neighbour w2 wide above it at space s,
    facing it over `run`."""
    return [(M[metal], (0, 0, length, w)), (M[metal], (1, w + s, 1 + run, w + s + w2))]


def wide(f, name):
    return f[f"{name}_wide_lines"], f[f"{name}_wide_violations"], f[f"{name}_wide_min_space_um"]


@pytest.mark.parametrize("w, s, run, met, lines", [
    (0.40, 0.23, 3.0, True, 1),    # wide, space above 0.22
    (0.40, 0.22, 3.0, True, 1),    # at the limit
    (0.40, 0.21, 3.0, False, 1),   # wide, too close
    (0.25, 0.21, 3.0, True, 0),    # narrow line: not this rule
    (0.30, 0.21, 3.0, True, 0),    # 0.3 is not wider than 0.3
    (0.31, 0.21, 3.0, False, 1),
    (0.40, 0.21, 0.9, True, 1),    # short run
    (0.40, 0.21, 1.0, True, 1),    # a run of 1 um is not above 1 um
    (0.40, 0.21, 1.1, False, 1),
])
def test_metal1_wide(tmp_path, w, s, run, met, lines):
    f, ok = figures(tmp_path, pair("m1", w, s, run))
    n, bad, least = wide(f, "m1")
    assert ok is met and n == lines and bad == (0 if met else 1)
    if lines and run > 1:
        assert float(least) == pytest.approx(s, abs=0.0005)
    else:
        assert least.startswith("none")


@pytest.mark.parametrize("metal", ["m2", "m3", "m4", "m5"])
@pytest.mark.parametrize("w, s, run, met", [
    (0.45, 0.25, 3.0, True), (0.45, 0.23, 3.0, False),  # 0.23 passes on Metal1, not here
    (0.38, 0.23, 3.0, True), (0.40, 0.23, 3.0, False),  # 0.38 is not wider than 0.39
    (0.45, 0.23, 0.9, True), (0.45, 0.23, 1.1, False),
])
def test_metal2_to_5_wide(tmp_path, metal, w, s, run, met):
    f, ok = figures(tmp_path, pair(metal, w, s, run))
    n, bad, least = wide(f, metal)
    assert ok is met and bad == (0 if met else 1) and n == (1 if w > 0.39 else 0)
    if n and run > 1:
        assert float(least) == pytest.approx(s, abs=0.0005)
    for other in {"m1", "m2", "m3", "m4", "m5", "tm2"} - {metal}:  # nothing leaks to another layer
        assert wide(f, other)[0] == 0


def test_metal1_width_is_not_metal2s(tmp_path):
    # a 0.35 um line at 0.21: wide on Metal1 (fails), narrow on Metal2 (passes)
    f, ok = figures(tmp_path, pair("m1", 0.35, 0.21, 3))
    assert not ok and wide(f, "m1")[1] == 1
    f, ok = figures(tmp_path, pair("m2", 0.35, 0.21, 3))
    assert ok and wide(f, "m2")[0] == 0


@pytest.mark.parametrize("metal", ["m1", "m2", "m3", "m4", "m5"])
@pytest.mark.parametrize("w, s, run, met", [
    (10.5, 0.61, 11.0, True), (10.5, 0.59, 11.0, False),
    (9.9, 0.59, 11.0, True),                             # not wider than 10
    (10.5, 0.59, 9.9, True), (10.5, 0.59, 10.1, False),  # run at and above 10
])
def test_10um_rule(tmp_path, metal, w, s, run, met):
    f, ok = figures(tmp_path, pair(metal, w, s, run, w2=1.0, length=12.0))
    n, bad, least = wide(f, f"{metal}_10um")
    assert ok is met and bad == (0 if met else 1) and n == (1 if w > 10 else 0)
    if n and run > 10:
        assert float(least) == pytest.approx(s, abs=0.0005)
    assert wide(f, metal)[1] == 0  # 0.59 is above the narrower rule's space


@pytest.mark.parametrize("w, s, run, met", [
    (5.5, 5.1, 55, True), (5.5, 4.9, 55, False), (5.5, 2.5, 55, False),
    (4.9, 4.9, 55, True),                          # not wider than 5
    (5.5, 4.9, 49, True), (5.5, 4.9, 51, False),   # run below and above 50
])
def test_topmetal2_wide(tmp_path, w, s, run, met):
    f, ok = figures(tmp_path, pair("tm2", w, s, run, w2=2.0, length=60.0))
    n, bad, least = wide(f, "tm2")
    assert ok is met and bad == (0 if met else 1) and n == (1 if w > 5 else 0)
    if n and run > 50:
        assert float(least) == pytest.approx(s, abs=0.0005)


def test_topmetal2_inductor_is_not_wide(tmp_path):
    shapes = pair("tm2", 5.5, 4.9, 55, w2=2.0, length=60.0)
    f, ok = figures(tmp_path, shapes + [(IND, (-1, -1, 61, 5.6))])
    assert ok and wide(f, "tm2")[0] == 0


def test_two_wide_lines_count_once(tmp_path):
    f, ok = figures(tmp_path, pair("m1", 0.4, 0.21, 3, w2=0.4))
    assert not ok and wide(f, "m1")[:2] == (2, 1)


def test_metal_worst_in_both_orders(tmp_path):
    # a wide line with neighbours at 0.20 below and 0.21 above, then swapped
    line = [(M["m1"], (0, 0, 5, 0.4))]
    below = lambda s: [(M["m1"], (1, -s - 0.2, 4, -s))]  # noqa: E731
    above = lambda s: [(M["m1"], (1, 0.4 + s, 4, 0.6 + s))]  # noqa: E731
    for shapes in (line + below(0.20) + above(0.21), above(0.20) + below(0.21) + line):
        f, ok = figures(tmp_path, shapes)
        assert not ok and wide(f, "m1")[1:] == (2, "0.200")


# ---- what cannot be measured ------------------------------------------------------------------
def test_exit_codes_and_output(tmp_path):
    good = gds(tmp_path / "good.gds", strip(10) + pair("m1", 0.4, 0.23, 3), lu=False)
    bad = gds(tmp_path / "bad.gds", strip(10) + pair("m1", 0.4, 0.21, 3), lu=False)
    for path, code in ((good, 0), (bad, 1)):
        r = subprocess.run([sys.executable, str(TOOLS / "ihp_rules.py"), path, "--top", "TOP"],
                           capture_output=True, text=True, timeout=60)
        assert r.returncode == code, r.stderr
        lines = dict(re.findall(r"^(\w+) = (.*)$", r.stdout, re.M))
        assert lines["m1_wide_violations"] == str(code) and lines["tm2_wide_lines"] == "0"
        assert lines["ihp_rules"] == ("met", "VIOLATED")[code]


def test_unmeasurable_files_fail(tmp_path, capsys):
    real = pathlib.Path(gds(tmp_path / "real.gds", strip(10)))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(real.read_bytes()[: real.stat().st_size // 2])
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    for path in (tmp_path / "missing.gds", garbled, cut, empty):
        assert ihp_rules.main([str(path)]) == 2, path
    assert ihp_rules.main([str(real), "--top", "nokit_cell"]) == 2
    assert "cannot measure" in capsys.readouterr().err
    two = tmp_path / "two.gds"  # two top cells and no --top
    ly = db.Layout()
    ly.read(str(real))
    ly.create_cell("OTHER")
    ly.write(str(two))
    assert ihp_rules.main([str(two)]) == 2
    assert ihp_rules.main([str(two), "--top", "TOP"]) == 0
    no_activ = gds(tmp_path / "no_activ.gds", pair("m1", 0.4, 0.23, 3), lu=False)
    no_metal = gds(tmp_path / "no_metal.gds", strip(10), lu=False, metal=False)
    for path in (no_activ, no_metal):
        assert ihp_rules.main([path]) == 2


def test_numbers_are_the_kits():
    # the layers and rule values against the kit's own KLayout DRC deck; no kit, no pass
    deck = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")
    layers = dict((n, (int(a), int(b))) for n, a, b in re.findall(
        r"^(\w+) = get_polygons\((\d+), (\d+)\)", (deck / "layers_def.drc").read_text(), re.M))
    mine = {"activ_drw": ACTIV, "psd_drw": PSD, "nsd_block": NSD_BLOCK, "nwell_drw": NWELL,
            "pwell_block": PWELL_BLOCK, "digisub_drw": ihp_rules.DIGISUB, "ind_drw": IND,
            "metal1_drw": M["m1"], "metal2_drw": M["m2"], "metal3_drw": M["m3"],
            "metal4_drw": M["m4"], "metal5_drw": M["m5"], "topmetal1_drw": M["tm1"],
            "topmetal2_drw": M["tm2"]}
    for name, ld in mine.items():
        assert layers[name] == ld, name
    rules = json.loads((deck / "sg13g2_tech_default.json").read_text())["drc_rules"]
    kit = lambda r: (rules[r + "_w"], rules[r + "_cr"], rules[r])  # noqa: E731
    for name, rule, _, w, run, s in ihp_rules.WIDE_RULES:
        key = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(
            rule, "Mn_" + rule[-1])
        assert kit(key) == (w, run, s), rule
    assert rules["LU_b"] == ihp_rules.LU_B
