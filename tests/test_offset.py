"""Short tests of tools/offset.py: known answers, the limit's edge in both signs, the seeds that
pair fpn and testmode samples, and missing or garbled input."""
import pathlib
import statistics
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import offset as o  # noqa: E402

VREF = 1.65


def fpn_run(top, corner, k, offset_mv, columns_mv=0.0, bus_mv=0.0, post=True, bench="fpn"):
    """One fpn run folder as signoff leaves it: run.log with the frame the deck reads, post.log
    with measure.py's figure. columns_mv and bus_mv set 2((ra-sa)-(rb-sb)) and 2(da-db)."""
    run = top / "spec" / bench / f"{corner}_sample_{k}"
    run.mkdir(parents=True)
    ra, rb = 1.95, 1.95
    sa = ra - 0.045 - columns_mv / 2e3
    sb = rb - 0.045
    da, db = 0.045 + bus_mv / 2e3, 0.045
    vd = VREF + offset_mv / 1e3
    lines = ["vddd_v = 1.2", f"ra_1 = {ra!r}", f"sa_1 = {sa!r}", f"rb_1 = {rb!r}", f"sb_1 = {sb!r}",
             f"vd_1 = {vd!r}", f"vs_1 = {VREF!r}", f"vref_1 = {VREF!r}", "vld_1 = 1.2",
             f"da_1 = {da!r}", f"db_1 = {db!r}"]
    (run / "run.log").write_text("\n".join(lines) + "\n")
    if post:
        (run / "post.log").write_text(f"offset_mv = {offset_mv:.6g}\n")
    return run


def tm_run(top, corner, k, a, b, both, bench="testmode"):
    run = top / "spec" / bench / f"{corner}_sample_{k}"
    run.mkdir(parents=True)
    (run / "run.log").write_text("g_typ = 1.99685\n")
    (run / "post.log").write_text(f"gain_a_err_pct = 0.01\ngain_b_err_pct = -0.02\noffset_a_mv = {a}\n"
                                  f"offset_b_mv = {b}\nboth_mv = {both}\n")
    return run


def test_fpn_known_sigma_and_mean(tmp_path):
    offs = [-3.0, -1.0, 1.0, 3.0, 5.0]
    for k, x in enumerate(offs, 1):
        fpn_run(tmp_path, "tt", k, x)
    (row,) = o.summarise(o.collect([tmp_path]))
    assert row["n"] == 5 and row["seeds"] == (1, 5)
    assert row["mean_mv"] == pytest.approx(1.0, abs=1e-6)
    # sigma with n - 1, as signoff's statistic: sqrt(40 / 4) = 3.162 (sqrt(8) = 2.83 with n,
    # 6.32 for twice, 10 for the variance)
    assert row["sigma_mv"] == pytest.approx(statistics.stdev(offs), rel=1e-6)
    assert row["sigma_mv"] == pytest.approx(3.1623, abs=1e-3)
    assert row["worst_mv"] == pytest.approx(5.0, abs=1e-6)


def test_fpn_parts_known_answer(tmp_path):
    # columns 2((ra - sa) - (rb - sb)) of +-2 mV, of which the buses 2(da - db) give +-0.5 mV
    # and the followers the other +-1.5 mV; the rest +-1 mV: each sigma apart, none doubled
    for k, (c, r) in enumerate([(2.0, 1.0), (-2.0, -1.0), (2.0, -1.0), (-2.0, 1.0)], 1):
        fpn_run(tmp_path, "tt", k, c + r, columns_mv=c, bus_mv=0.25 * c)
    (row,) = o.summarise(o.collect([tmp_path]))
    assert row["pixel_sigma_mv"] == pytest.approx(statistics.stdev([0.5, -0.5, 0.5, -0.5]), rel=1e-3)
    assert row["follower_sigma_mv"] == pytest.approx(statistics.stdev([1.5, -1.5, 1.5, -1.5]), rel=1e-3)
    assert row["rest_sigma_mv"] == pytest.approx(statistics.stdev([1, -1, -1, 1]), rel=1e-3)


def test_testmode_share_at_the_limit_in_both_signs(tmp_path):
    # 10.0 is within; 10.01 is not, in either sign; "all three" needs every figure within
    tm = [(10.0, 0.0, 0.0), (-10.0, 0.0, 0.0), (10.01, 0.0, 0.0), (0.0, -10.01, 0.0), (0.0, 0.0, 3.0)]
    for k, (a, b, both) in enumerate(tm, 1):
        fpn_run(tmp_path, "tt", k, float(k))
        tm_run(tmp_path, "tt", k, a, b, both)
    (row,) = o.summarise(o.collect([tmp_path]))
    assert row["tm_n"] == 5
    assert row["tm_within"] == {"offset_a_mv": 4, "offset_b_mv": 4, "both_mv": 5, "all": 3}
    # a tighter limit given on the command line counts fewer
    (row5,) = o.summarise(o.collect([tmp_path]), limit_mv=5.0)
    assert row5["tm_within"]["offset_a_mv"] == 2 and row5["tm_within"]["all"] == 1


def test_pairs_by_seed_and_correlation_sign(tmp_path):
    # both_mv follows fpn's offset sample by sample: r = +1; turned round: r = -1
    for k in range(1, 6):
        fpn_run(tmp_path / "p", "tt", k, float(k))
        tm_run(tmp_path / "p", "tt", k, 0, 0, 2.0 * k, bench="tm")
        fpn_run(tmp_path / "n", "tt", k, float(k))
        tm_run(tmp_path / "n", "tt", k, 0, 0, -2.0 * k, bench="tm_mc")
    assert o.summarise(o.collect([tmp_path / "p"]))[0]["r_both_fpn"] == pytest.approx(1.0)
    assert o.summarise(o.collect([tmp_path / "n"]))[0]["r_both_fpn"] == pytest.approx(-1.0)


def test_corners_kept_apart_and_ordered(tmp_path):
    for k, x in enumerate([1.0, -1.0, 3.0], 1):
        fpn_run(tmp_path / "a", "ff_hot", k, 10 * x)
        fpn_run(tmp_path / "b", "tt", k, x)
    rows = o.summarise(o.collect([tmp_path / "a", tmp_path / "b"]))
    assert [r["corner"] for r in rows] == ["tt", "ff_hot"]
    assert rows[1]["sigma_mv"] == pytest.approx(10 * rows[0]["sigma_mv"], rel=1e-6)


def test_testmode_without_its_fpn_seed_fails(tmp_path):
    for k in (1, 2):
        fpn_run(tmp_path, "tt", k, 1.0 * k)
    tm_run(tmp_path, "tt", 3, 0, 0, 0)
    with pytest.raises(o.OffsetError, match="no fpn sample of the same seed"):
        o.collect([tmp_path])


@pytest.mark.parametrize("spoil", ["no_post", "garbled", "missing_key", "disagrees", "bad_name",
                                   "unknown_bench", "plain_run", "no_frame"])
def test_missing_or_garbled_input_fails(tmp_path, spoil):
    fpn_run(tmp_path, "tt", 1, 1.0)
    run = fpn_run(tmp_path, "tt", 2, -1.0, post=spoil != "no_post")
    post, log = run / "post.log", run / "run.log"
    if spoil == "garbled":
        post.write_text("offset_mv = 1.2.3\n")
    elif spoil == "missing_key":
        post.write_text("offset = -1.0\n")
    elif spoil == "disagrees":
        post.write_text("offset_mv = -2.0\n")  # the log's vd - vref says -1.0
    elif spoil == "bad_name":
        run.rename(run.parent / "tt")
    elif spoil == "unknown_bench":
        fpn_run(tmp_path, "tt", 3, 0.0, bench="chain")
    elif spoil == "plain_run":
        (run.parent / "tt").mkdir()
    elif spoil == "no_frame":
        log.write_text("vddd_v = 1.2\n")
    with pytest.raises(o.OffsetError):
        o.collect([tmp_path])


def test_complete_check(tmp_path):
    for k in (1, 2, 3):
        fpn_run(tmp_path, "tt", k, float(k))
        tm_run(tmp_path, "tt", k, 0, 0, 0)
    data = o.collect([tmp_path])
    o.check_complete(data, ["tt"], 3, 3)
    for corners, n, m in ((["tt"], 4, 3), (["tt"], 3, 2), (["tt", "ss_cold"], 3, 3)):
        with pytest.raises(o.OffsetError):
            o.check_complete(data, corners, n, m)


def test_command_line_prints_table_and_fails_on_nothing(tmp_path):
    for k, x in enumerate([2.0, -2.0], 1):
        fpn_run(tmp_path, "tt", k, x)
        tm_run(tmp_path, "tt", k, 12.0 * (k == 1), 0, 0)
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "offset.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    line = next(ln for ln in run.stdout.splitlines() if ln.startswith("| tt |"))
    assert "| 2.83 |" in line and "1/2 (50 %)" in line
    empty = tmp_path / "empty"
    empty.mkdir()
    for args in ([str(empty)], [str(tmp_path / "nowhere")], [str(tmp_path), "--corners", "tt"]):
        bad = subprocess.run([sys.executable, str(ROOT / "tools" / "offset.py"), *args],
                             capture_output=True, text=True)
        assert bad.returncode != 0


def test_failed_runs_stop_unless_allowed_and_then_count_as_outside(tmp_path):
    for k in (1, 2, 3):
        fpn_run(tmp_path, "tt", k, [1.0, -1.0, 0.0][k - 1], post=k != 3)
        tm_run(tmp_path, "tt", k, 0, 0, 0)
    (tmp_path / "spec" / "testmode" / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(o.OffsetError, match="no post.log"):
        o.collect([tmp_path])
    data = o.collect([tmp_path], allow_failed=True)
    (row,) = o.summarise(data)
    assert row["n"] == 2 and row["failed"] == [3] and row["seeds"] == (1, 3)
    assert row["sigma_mv"] == pytest.approx(statistics.stdev([1.0, -1.0]))
    assert row["tm_n"] == 3 and row["tm_within"]["all"] == 2  # the failed testmode run is outside
    assert "failed: 3" in o.table([row]) and "2/3 (67 %)" in o.table([row])
    o.check_complete(data, ["tt"], 3, 3)  # failed runs are there, named
