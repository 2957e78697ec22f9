#!/usr/bin/env python3
"""The sequencer's flow figures, from one run of flow/run.sh.

    python3 tools/flow_figures.py WORK

WORK is the folder that flow/run.sh gave the flow (WORK_HOME). Prints

    setup_slack_ns = X   worst setup (and recovery) slack over the slow and fast corners, 5 % derate
    hold_slack_ns = Y    worst hold (and removal) slack over the same
    violations = N       detailed-routing violations plus the DRC markers on the routed GDS of the
                         flow's DRC step and of the kit's KLayout DRC
    density_markers = M  the deck's global density and fill-coverage markers, not in N (see below)

Sources: sta_slow.log and sta_fast.log (flow/sta.tcl, one corner each: exactly one
`sta.CORNER.setup_slack_ns = X` and one hold line, every net annotated from the SPEF, and no
warning or error); the detailed router's report 5_route_drc.rpt, whose count of violations must
equal the route stage's metric detailedroute__route__drc_errors; the flow's DRC report
6_drc.lyrdb (the platform's sg13g2_minimal deck), whose count must equal the flow's
6_drc_count.rpt; and the kit's own KLayout DRC (run_drc.py, main and extra rule sets, density
rules off), kit_drc/KIT_REPORT, whose markers must agree with the exit status that run.sh kept
in kit_drc/status (0 clean, 1 markers).

The worst slacks must agree within AGREE_NS with the flow's own last figures
(finish__timing__setup__ws and finish__timing__hold__ws in 6_report.json, both corners in one
session), which catches a report read in the wrong unit or at the wrong stage.

The deck's global density and 800 um x 800 um coverage rules (DENSITY_RULES) judge a finished
chip after its fill; on a block they are counted apart as density_markers, and each such rule's
description in the report must say density or coverage. Anything missing, repeated or unparsable
is an error (exit 1), never a zero.
"""
import json
import math
import pathlib
import re
import sys
import xml.etree.ElementTree as ET

CORNERS = ("slow", "fast")
PLACE = "ihp-sg13g2/fpd_seq/base"
DENSITY_RULES = frozenset(
    ["AFil.g/g1", "AFil.g2/g3", "GFil.g", "TM1.c/d", "TM2.c/d"]
    + [f"M{n}.j/k" for n in range(1, 6)]
    + [f"M{n}Fil.h/k" for n in range(1, 6)]
)
KIT_REPORT = "6_final_fpd_seq_full.lyrdb"
AGREE_NS = 0.05


class FlowError(Exception):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def sta_slacks(text, corner):
    """(setup, hold) in ns from one corner's sta.tcl log."""
    for line in text.splitlines():
        if re.match(r"\s*(\[)?(warning|error)", line, re.IGNORECASE):
            raise FlowError(f"timing at {corner}: {line.strip()}")
    for what in ("unannotated", "partially unannotated"):
        if not re.search(rf"^Found 0 {what} drivers\.$", text, re.MULTILINE):
            raise FlowError(f"timing at {corner}: no report of 0 {what} drivers")
    found = {}
    for kind in ("setup", "hold"):
        pat = re.compile(rf"^sta\.{corner}\.{kind}_slack_ns = (\S+)\s*$", re.MULTILINE)
        hits = pat.findall(text)
        if len(hits) != 1:
            raise FlowError(f"timing at {corner}: {len(hits)} {kind} slack lines, not one")
        try:
            val = float(hits[0])
        except ValueError:
            raise FlowError(f"timing at {corner}: {kind} slack {hits[0]!r} is no number") from None
        if not math.isfinite(val) or abs(val) > 1e6:
            raise FlowError(f"timing at {corner}: {kind} slack {hits[0]} (no constrained path?)")
        found[kind] = val
    return found["setup"], found["hold"]


def worst_slacks(logs):
    """logs: corner -> text. Worst (smallest) setup and hold over the corners, and where."""
    if set(logs) != set(CORNERS):
        raise FlowError(f"timing needs the corners {CORNERS}, got {sorted(logs)}")
    per = {c: sta_slacks(logs[c], c) for c in CORNERS}
    setup_corner = min(CORNERS, key=lambda c: per[c][0])
    hold_corner = min(CORNERS, key=lambda c: per[c][1])
    return per[setup_corner][0], setup_corner, per[hold_corner][1], hold_corner


def agree_with_flow(setup, hold, report):
    """The flow's own last setup and hold slack must lie within AGREE_NS of the sign-off ones."""
    try:
        metrics = json.loads(report)
        flow = metrics["finish__timing__setup__ws"], metrics["finish__timing__hold__ws"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the flow's final report holds no finish__timing__setup__ws or "
                        "finish__timing__hold__ws") from None
    for kind, ours, theirs in (("setup", setup, flow[0]), ("hold", hold, flow[1])):
        if not isinstance(theirs, (int, float)) or abs(ours - theirs) > AGREE_NS:
            raise FlowError(f"{kind} slack {ours} ns here, {theirs!r} in the flow's final report")


def route_violations(report, metrics):
    """Violations in the detailed router's report; must equal the route stage's metric."""
    count = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    try:
        value = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("route metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(value, int) or value != count:
        raise FlowError(f"route report lists {count} violations, its metric says {value!r}")
    return count


def lyrdb_items(lyrdb, what):
    """({rule: description}, [rule of each marker]) of a KLayout report of the cell fpd_seq."""
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as err:
        raise FlowError(f"{what} is not XML: {err}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError(f"{what} has no report-database with items")
    if (root.findtext("top-cell") or "").strip() != "fpd_seq":
        raise FlowError(f"{what} is not of the cell fpd_seq")
    about = {}
    for cat in root.iter("category"):
        name = cat.findtext("name")
        if name:
            about[name.strip()] = (cat.findtext("description") or "").lower()
    if not about:
        raise FlowError(f"{what} lists no rules")
    markers = []
    for item in root.find("items").findall("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        if not cat:
            raise FlowError(f"{what}: a marker without a rule")
        markers.append(cat)
    return about, markers


def drc_markers(lyrdb, flow_count):
    """(markers outside DENSITY_RULES, markers of DENSITY_RULES) in the flow's DRC report."""
    about, markers = lyrdb_items(lyrdb, "the flow's DRC report")
    density = 0
    for cat in markers:
        if cat in DENSITY_RULES:
            text = about.get(cat, "")
            if "density" not in text and "coverage" not in text:
                raise FlowError(f"DRC rule {cat} is not a density rule here: {text!r}")
            density += 1
    try:
        flow_n = int(flow_count.strip())
    except ValueError:
        raise FlowError(f"flow's DRC count {flow_count!r} is no number") from None
    if flow_n != len(markers):
        raise FlowError(f"DRC report holds {len(markers)} markers, the flow counted {flow_n}")
    return len(markers) - density, density


def kit_markers(lyrdb, status):
    """Markers in the kit's DRC report; the deck's exit status must agree (0: none, 1: some)."""
    _, markers = lyrdb_items(lyrdb, "the kit's DRC report")
    code = status.strip()
    if code not in ("0", "1") or (code == "0") != (not markers):
        raise FlowError(f"the kit's DRC exited {code!r} with {len(markers)} markers")
    return len(markers)


def figures(work):
    work = pathlib.Path(work)
    logs = {c: read_text(work / f"sta_{c}.log") for c in CORNERS}
    setup, setup_at, hold, hold_at = worst_slacks(logs)
    agree_with_flow(setup, hold, read_text(work / "logs" / PLACE / "6_report.json"))
    reports = work / "reports" / PLACE
    route = route_violations(read_text(reports / "5_route_drc.rpt"),
                             read_text(work / "logs" / PLACE / "5_2_route.json"))
    rules, density = drc_markers(read_text(reports / "6_drc.lyrdb"),
                                 read_text(reports / "6_drc_count.rpt"))
    kit = kit_markers(read_text(work / "kit_drc" / KIT_REPORT),
                      read_text(work / "kit_drc" / "status"))
    return dict(setup_slack_ns=setup, setup_at=setup_at, hold_slack_ns=hold, hold_at=hold_at,
                route=route, drc=rules, kit=kit, density=density)


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK", file=sys.stderr)
        return 2
    try:
        f = figures(argv[1])
    except FlowError as err:
        print(f"flow_figures: {err}", file=sys.stderr)
        return 1
    print(f"# worst setup at {f['setup_at']}, worst hold at {f['hold_at']}; "
          f"{f['route']} routing violations, {f['drc']} markers of the flow's DRC, "
          f"{f['kit']} of the kit's")
    print(f"setup_slack_ns = {f['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {f['hold_slack_ns']:.4f}")
    print(f"violations = {f['route'] + f['drc'] + f['kit']}")
    print(f"density_markers = {f['density']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
