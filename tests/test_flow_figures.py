"""Short tests of tools/flow_figures.py: reports with known answers in the flow's formats, the
worst corner picked in both orders, and missing or garbled reports, which must fail."""
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import flow_figures as ff  # noqa: E402


def sta_log(corner, setup, hold, extra="", unannotated=0):
    return (f"Found {unannotated} unannotated drivers.\nFound 0 partially unannotated drivers.\n"
            f"Startpoint: row (input port clocked by clk)\n{extra}"
            f"            0.330   slack (MET)\n"
            f"sta.{corner}.setup_slack_ns = {setup}\nsta.{corner}.hold_slack_ns = {hold}\n")


def route_rpt(n):
    return "".join(f"violation type: Short\n\tsrcs: net{i} net{i + 1}\n"
                   f"\tbbox = ( 10, 20 ) - ( 11, 21 ) on Layer Metal2\n" for i in range(n))


def route_json(n):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 94,
                       "detailedroute__route__drc_errors": n})


CATS = {"M1.b": "Min. Metal1 space or notch = 0.18",
        "M2.j/k": "Global Metal2 density [%] = 35.00 .. 60.00",
        "AFil.g/g1": "Global Activ density [%] = 35.00 .. 55.00"}


def lyrdb(markers, cell="fpd_seq", cats=CATS):
    rules = "".join(f"<category><name>{n}</name><description>{d}</description>"
                    f"<categories></categories></category>" for n, d in cats.items())
    items = "".join(f"<item><tags/><category>'{m}'</category><cell>{cell}</cell>"
                    f"<values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>"
                    for m in markers)
    return (f"<?xml version='1.0' encoding='utf-8'?><report-database><top-cell>{cell}</top-cell>"
            f"<categories>{rules}</categories><cells></cells><items>{items}</items>"
            f"</report-database>")


def work(tmp_path, slow=("67.8268", "0.3297"), fast=("68.9956", "0.1076"), route=0,
         markers=("M2.j/k", "AFil.g/g1"), kit=()):
    (tmp_path / "sta_slow.log").write_text(sta_log("slow", *slow))
    (tmp_path / "sta_fast.log").write_text(sta_log("fast", *fast))
    rep = tmp_path / "reports" / ff.PLACE
    log = tmp_path / "logs" / ff.PLACE
    rep.mkdir(parents=True)
    log.mkdir(parents=True)
    (rep / "5_route_drc.rpt").write_text(route_rpt(route))
    (log / "5_2_route.json").write_text(route_json(route))
    (log / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": min(float(slow[0]), float(fast[0])),
        "finish__timing__hold__ws": min(float(slow[1]), float(fast[1]))}))
    (rep / "6_drc.lyrdb").write_text(lyrdb(markers))
    (rep / "6_drc_count.rpt").write_text(f"{len(markers)}\n")
    (tmp_path / "kit_drc").mkdir()
    (tmp_path / "kit_drc" / ff.KIT_REPORT).write_text(lyrdb(kit))
    (tmp_path / "kit_drc" / "status").write_text("1\n" if kit else "0\n")
    return tmp_path


def test_known_answer(tmp_path):
    f = ff.figures(work(tmp_path, route=2, markers=("M1.b", "M2.j/k", "AFil.g/g1", "M1.b"),
                        kit=("M1.b", "M1.b", "M1.b")))
    assert f["setup_slack_ns"] == pytest.approx(67.8268)
    assert f["setup_at"] == "slow"
    assert f["hold_slack_ns"] == pytest.approx(0.1076)
    assert f["hold_at"] == "fast"
    assert (f["route"], f["drc"], f["kit"], f["density"]) == (2, 2, 3, 2)


def test_worst_picked_in_both_orders():
    a, b = sta_log("slow", "5.0", "-0.2"), sta_log("fast", "-1.5", "0.3")
    assert ff.worst_slacks({"slow": a, "fast": b}) == (-1.5, "fast", -0.2, "slow")
    a, b = sta_log("slow", "-1.5", "0.3"), sta_log("fast", "5.0", "-0.2")
    assert ff.worst_slacks({"slow": a, "fast": b}) == (-1.5, "slow", -0.2, "fast")


def test_sign_of_slack_kept():
    assert ff.sta_slacks(sta_log("slow", "-0.25", "0.5"), "slow") == (-0.25, 0.5)


def test_script_prints_figures(tmp_path):
    out = subprocess.run([sys.executable, str(ROOT / "tools/flow_figures.py"),
                          str(work(tmp_path, route=1, markers=("M1.b",), kit=("M1.b",)))],
                         capture_output=True, text=True, check=True).stdout
    assert "setup_slack_ns = 67.8268" in out
    assert "hold_slack_ns = 0.1076" in out
    assert "violations = 3" in out
    assert "density_markers = 0" in out


@pytest.mark.parametrize("name", ["sta_slow.log", "sta_fast.log",
                                  f"reports/{ff.PLACE}/5_route_drc.rpt",
                                  f"logs/{ff.PLACE}/5_2_route.json",
                                  f"logs/{ff.PLACE}/6_report.json",
                                  f"reports/{ff.PLACE}/6_drc.lyrdb",
                                  f"reports/{ff.PLACE}/6_drc_count.rpt",
                                  f"kit_drc/{ff.KIT_REPORT}", "kit_drc/status"])
def test_missing_report_fails(tmp_path, name):
    w = work(tmp_path)
    (w / name).unlink()
    with pytest.raises(ff.FlowError):
        ff.figures(w)
    r = subprocess.run([sys.executable, str(ROOT / "tools/flow_figures.py"), str(w)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "slack" not in r.stdout


@pytest.mark.parametrize("text", [
    "",                                                       # empty log
    sta_log("slow", "nan", "0.1"),                            # not a number
    sta_log("slow", "abc", "0.1"),
    sta_log("slow", "1e+30", "0.1"),                          # no constrained path
    sta_log("fast", "1.0", "0.1"),                            # another corner's log
    sta_log("slow", "1.0", "0.1") + "sta.slow.setup_slack_ns = 2.0\n",   # twice
    sta_log("slow", "1.0", "0.1", extra="Warning: There is 1 unconstrained endpoint.\n"),
    sta_log("slow", "1.0", "0.1", extra="[ERROR STA-0001] no file\n"),
    sta_log("slow", "1.0", "0.1", unannotated=3),             # nets without parasitics
    sta_log("slow", "1.0", "0.1").replace("Found 0 partially unannotated drivers.\n", ""),
])
def test_garbled_timing_fails(text):
    with pytest.raises(ff.FlowError):
        ff.sta_slacks(text, "slow")


def test_route_count_must_match_metric():
    assert ff.route_violations(route_rpt(3), route_json(3)) == 3
    with pytest.raises(ff.FlowError):
        ff.route_violations(route_rpt(0), route_json(3))   # truncated report
    with pytest.raises(ff.FlowError):
        ff.route_violations(route_rpt(0), "{}")             # metric missing
    with pytest.raises(ff.FlowError):
        ff.route_violations(route_rpt(0), "not json")


def test_drc_garbled_fails():
    assert ff.drc_markers(lyrdb(["M1.b", "M2.j/k"]), "2") == (1, 1)
    with pytest.raises(ff.FlowError):
        ff.drc_markers(lyrdb(["M1.b"])[:-30], "1")           # cut short
    with pytest.raises(ff.FlowError):
        ff.drc_markers(lyrdb(["M1.b"]), "0")                # flow's count disagrees
    with pytest.raises(ff.FlowError):
        ff.drc_markers(lyrdb(["M1.b"]), "")
    with pytest.raises(ff.FlowError):
        ff.drc_markers(lyrdb(["M1.b"], cell="other_top"), "1")
    with pytest.raises(ff.FlowError):       # a rule of the density list that is no density rule
        ff.drc_markers(lyrdb(["M2.j/k"], cats={"M2.j/k": "Min. Metal2 width = 0.2"}), "1")


def test_kit_drc_status_must_agree():
    assert ff.kit_markers(lyrdb([]), "0") == 0
    assert ff.kit_markers(lyrdb(["M1.b", "M1.b"]), "1") == 2
    with pytest.raises(ff.FlowError):
        ff.kit_markers(lyrdb([]), "1")          # the deck failed without a marker: no clean pass
    with pytest.raises(ff.FlowError):
        ff.kit_markers(lyrdb(["M1.b"]), "0")
    with pytest.raises(ff.FlowError):
        ff.kit_markers(lyrdb([]), "")
    with pytest.raises(ff.FlowError):
        ff.kit_markers(lyrdb([], cell="other_top"), "0")


def test_slack_must_agree_with_the_flow():
    rep = json.dumps({"finish__timing__setup__ws": 67.027, "finish__timing__hold__ws": 0.1264})
    ff.agree_with_flow(67.027, 0.1263, rep)
    with pytest.raises(ff.FlowError):                       # read in the wrong unit
        ff.agree_with_flow(67.027e-9, 0.1263e-9, rep)
    with pytest.raises(ff.FlowError):                       # hold and setup swapped
        ff.agree_with_flow(0.1263, 67.027, rep)
    with pytest.raises(ff.FlowError):
        ff.agree_with_flow(67.027, 0.1263, "{}")
