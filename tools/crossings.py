#!/usr/bin/env python3
"""FOYPD crossings (make crossings, outside CI): the configuration and the table of results.

The specification asks for each block's shortest bench once at the crossings its ranges allow
(FOYPD specification, "The check", last paragraphs): slow and cold, fast and hot at low supply,
fast and cold at high supply, and passives against transistors. This script holds those crossings
as corners, and the block benches with the rows that judge them, and writes the configuration that
signoff simulates; then it reads what signoff wrote (spec/values.csv of each run) and prints one
markdown table.

    python3 tools/crossings.py config BASE.toml [--blocks]   BASE's text plus the crossings' corners
                                                             (--blocks: also the block benches and rows)
    python3 tools/crossings.py table CONFIG.toml RUN_DIR... [CONFIG.toml RUN_DIR...]
                                            the table of every row of each configuration over the
                                            runs (signoff sim --out folders) named after it
    python3 tools/crossings.py corners      tt (the reference) and the crossings' names

The rows added here are the project's own, outside CI; each limit is stated where it comes from
(a locked row, the FOYPD architecture's budgets, or a deck's own header). A row whose bench ran at
a crossing but left no value there is a failure ('no value'), never a pass. `table` exits 1 when a
row binding at a crossing missed or has no value, 2 when an input is missing or garbled.
"""
import csv
import math
import os
import re
import sys
import tomllib

# Crossings of the specification's ranges: supply 2.7-3.6 V, -20 to 85 C, process ss and ff, the
# kit's resistor and capacitor corners bcs and wcs. vddd (the 1.2 V logic supply, +-10 %) sits at
# its low end with vdd at 2.7 V and at its high end with vdd at 3.6 V, as in the locked corners;
# the bipolar corner follows the passives (the IP has no bipolar).
CROSSINGS = [
    # name, process, vdd, temp, res/cap/hbt, vddd, what
    ("x_ss_2v7_m20", "ss", 2.7, -20, "wcs", 1.08, "slow and cold at low supply"),
    ("x_ff_2v7_85", "ff", 2.7, 85, "bcs", 1.08, "fast and hot at low supply"),
    ("x_ff_3v6_m20", "ff", 3.6, -20, "bcs", 1.32, "fast and cold at high supply"),
    ("x_ss_bcs", "ss", 2.7, -20, "bcs", 1.08, "slow devices, fast passives (slow and cold)"),
    ("x_ff_wcs", "ff", 3.6, 85, "wcs", 1.32, "fast devices, slow passives (fast and hot)"),
]

# The typical corner, run beside the crossings for reference: a miss there is not the crossing's.
REFERENCE = "tt"

# Block benches not in the sign-off configuration, and the figures that judge them here.
BLOCK_BENCHES = ["bias_block", "sink_block", "ls_block", "sc_block"]
# figures that are rightly tiny (a power-on output of picovolts), not a unit without its prefix
AS_PRINTED = {"ls_block": ["pon_v"]}
SINK_CELL = ("fpd_sink", "build/netlist/fpd_sink.spice")
ARCH = "FOYPD architecture, section 4"
ROWS = [
    # name, figure, min, max, unit, about (with where the limit comes from)
    ("x_bias_marg_n", "bias_block.marg_n_v", 0.15, 0.3, "V",
     "OTA NMOS mirror's drain-source margin under its vbnc cascodes, over its saturation voltage (bias_block header: aim 0.15-0.3 V)"),
    ("x_bias_marg_p", "bias_block.marg_p_v", 0.15, 0.3, "V",
     "OTA PMOS sources' margin under their vbpc cascodes, over their saturation voltage (bias_block header: aim 0.15-0.3 V)"),
    ("x_startup_share", "startup.startup_pct", None, 1, "%",
     "start-up branch current once started, % of the reference (FOYPD bench descriptions: under 1 %)"),
    ("x_ls_pon", "ls_block.pon_v", None, 0.27, "V",
     "shifters' output after either supply order, power-on state low (under 10 % of vdd at 2.7 V, "
     "the deck's 10-90 % edge)"),
    ("x_ls_pon_peak", "ls_block.pon_peak_b", None, 0.36, "V",
     "rst/tx shifter's highest output during the ramps (under 10 % of vrg, the deck's 10-90 % edge)"),
    ("x_ls_delay", "ls_block.delay_ns", None, 20, "ns",
     f"worst shifter delay, 1.2 V input to the HV output ({ARCH}: aim under 20 ns)"),
    ("x_ls_vgs_a", "ls_block.max_vgs_a", None, 3.3, "V", "fpd_ls largest |VGS|, supplies up (rating 3.3 V)"),
    ("x_ls_vgd_a", "ls_block.max_vgd_a", None, 3.3, "V", "fpd_ls largest |VGD|, supplies up (rating 3.3 V)"),
    ("x_ls_vgs_b", "ls_block.max_vgs_b", None, 3.3, "V", "fpd_lsh largest |VGS|, supplies up (rating 3.3 V)"),
    ("x_ls_vgd_b", "ls_block.max_vgd_b", None, 3.3, "V", "fpd_lsh largest |VGD|, supplies up (rating 3.3 V)"),
    ("x_sc_err", "sc_block.err_pct", None, 3, "%",
     "SC stage against its gains 2 and 1, frames 1-3, % of 0.7 V (no bound of its own: row main's 3 %)"),
    ("x_sc_err_fs", "sc_block.err_fs_pct", None, 3, "%",
     "SC stage at full scale, V_d = vref +- 0.70 V (no bound of its own: row main's 3 %)"),
    ("x_sc_gain", "sc_block.gain_db", 70, None, "dB", f"OTA open-loop DC gain ({ARCH}: at least 70 dB)"),
    ("x_sc_gm", "sc_block.gm_uas", 100, None, "uA/V", f"OTA input transconductance ({ARCH}: at least 100 uA/V)"),
    ("x_sc_swing_lo", "sc_block.swing_lo_v", None, 0.65, "V",
     f"OTA output range with 70 dB of gain, low end ({ARCH}: must reach 0.65 V)"),
    ("x_sc_swing_hi", "sc_block.swing_hi_v", 2.05, None, "V",
     f"OTA output range with 70 dB of gain, high end ({ARCH}: must reach 2.05 V)"),
]

# One check across two benches of the same crossing, read from their run logs: the sink stays in
# saturation (current within 1 % of its value at 0.9 V, sink_block.vsat_v) down to the bottom of the
# bus's linear range, the bus reset level of the chain's first frame (chain bra_1) less 0.35 V (the
# lin_range row's minimum).
LIN_RANGE_V = 0.35
HEADROOM = ("x_sink_headroom", "V",
            "bus reset level (chain, bra_1) - 0.35 V - the sink's saturation edge (sink_block vsat_v); at least 0")


class CrossingsError(Exception):
    pass


def _fmt(x):
    return "" if x is None else f"{x:g}"


def config_text(base_text, blocks):
    """BASE's text, then the crossings as [[corner]] entries; with blocks, the block benches, the
    sink cell they need and their rows."""
    out = [base_text.rstrip("\n"), "",
           "# ---- crossings (tools/crossings.py config): written by make crossings, outside CI ----"]
    for name, proc, vdd, temp, pas, vddd, what in CROSSINGS:
        out += ["", f"# {what}", "[[corner]]", f'name = "{name}"', f'process = "{proc}"',
                f"vdd = {vdd}", f"temp = {temp}", f'res = "{pas}"', f'cap = "{pas}"', f'hbt = "{pas}"',
                f"params = {{vddd = {vddd}}}"]
    if blocks:
        out += ["", "[[cell]]", f'name = "{SINK_CELL[0]}"', f'schematic = "{SINK_CELL[1]}"']
        for b in BLOCK_BENCHES:
            out += ["", "[[bench]]", f'name = "{b}"', f'deck = "benches/{b}.spice"']
            if b in AS_PRINTED:
                out.append("as_printed = [" + ", ".join(f'"{f}"' for f in AS_PRINTED[b]) + "]")
        for name, fig, lo, hi, unit, about in ROWS:
            out += ["", "[[spec]]", f'name = "{name}"', f'figure = "{fig}"']
            if lo is not None:
                out.append(f"min = {lo}")
            if hi is not None:
                out.append(f"max = {hi}")
            out += [f'unit = "{unit}"', f'about = "{about}"']
    return "\n".join(out) + "\n"


def load_rows(path, seen=None):
    """Every [[spec]] row of a configuration and of the files it includes (paths from the
    project's root, the working folder)."""
    seen = set() if seen is None else seen
    if path in seen:
        raise CrossingsError(f"{path} is included twice")
    seen.add(path)
    try:
        with open(path, "rb") as fh:
            cfg = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CrossingsError(f"cannot read {path}: {e}") from e
    rows = []
    inc = cfg.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        rows += load_rows(p, seen)
    for r in cfg.get("spec", []):
        if "name" not in r or "figure" not in r or ("min" not in r and "max" not in r):
            raise CrossingsError(f"{path}: a [[spec]] row without name, figure or bound: {r}")
        rows.append(r)
    return rows


def read_values(run_dir):
    """(row, corner) -> (value, netlist) from RUN_DIR/spec/values.csv."""
    path = os.path.join(run_dir, "spec", "values.csv")
    try:
        with open(path, newline="", encoding="utf-8") as fh:
            lines = list(csv.reader(fh))
    except OSError as e:
        raise CrossingsError(f"cannot read {path}: {e}") from e
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CrossingsError(f"{path}: not signoff's values table (header {lines[:1]})")
    out = {}
    for n, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise CrossingsError(f"{path} line {n}: {len(line)} fields, not 5")
        row, where, raw, _unit, netlist = line
        try:
            val = float(raw)
        except ValueError:
            raise CrossingsError(f"{path} line {n}: value {raw!r} is not a number") from None
        if not math.isfinite(val):
            raise CrossingsError(f"{path} line {n}: value {raw}")
        if (row, where) in out:
            raise CrossingsError(f"{path} line {n}: {row} at {where} twice")
        out[(row, where)] = (val, netlist)
    return out


def runs_in(run_dir):
    """(bench, corner) pairs that ran in RUN_DIR (a folder spec/BENCH/CORNER with a run log)."""
    spec = os.path.join(run_dir, "spec")
    out = set()
    for b in sorted(os.listdir(spec)) if os.path.isdir(spec) else []:
        for c in sorted(os.listdir(os.path.join(spec, b))) if os.path.isdir(os.path.join(spec, b)) else []:
            if os.path.isfile(os.path.join(spec, b, c, "run.log")):
                out.add((b, c))
    return out


def log_value(run_dir, bench, corner, name):
    """The last `name = number` line of a run's log, or None when the run printed none."""
    path = os.path.join(run_dir, "spec", bench, corner, "run.log")
    if not os.path.isfile(path):
        return None
    pat = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)", re.I)
    val = None
    with open(path, encoding="utf-8", errors="replace") as fh:
        for line in fh:
            m = pat.match(line)
            if m:
                try:
                    val = float(m.group(1))
                except ValueError:
                    raise CrossingsError(f"{path}: {name} = {m.group(1)!r} is not a number") from None
    return val


FALLBACK = "Transient op started"


def op_fallback(run_dir, bench, corner):
    """True when ngspice found the run's operating point only by its transient fallback (its log
    says so), which leaves latches and floating nodes in states of the simulator's making."""
    path = os.path.join(run_dir, "spec", bench, corner, "run.log")
    with open(path, encoding="utf-8", errors="replace") as fh:
        return FALLBACK in fh.read()


def extracted_in(run_dir, bench, corner):
    """Cells that a run simulated from a layout (signoff's netlists/CELL.spice, not CELL.schematic.spice)
    and that its deck's cells hold: signoff marks a run 'schematic' as soon as one cell is."""
    nl = os.path.join(run_dir, "netlists")
    names = [f[:-len(".spice")] for f in sorted(os.listdir(nl)) if f.endswith(".spice")
             and not f.endswith(".schematic.spice")] if os.path.isdir(nl) else []
    path = os.path.join(run_dir, "spec", bench, corner, "cells.spice")
    if not names or not os.path.isfile(path):
        return []
    with open(path, encoding="utf-8", errors="replace") as fh:
        text = fh.read()
    return [n for n in names if re.search(r"^\.subckt\s+" + re.escape(n) + r"\s", text, re.M | re.I)]


def judge(val, lo, hi):
    if val is None:
        return "no value"
    if (lo is not None and val < lo) or (hi is not None and val > hi):
        return "missed"
    return "met"


def limit_text(lo, hi):
    if lo is not None and hi is not None:
        return f"{_fmt(lo)} to {_fmt(hi)}"
    return f">= {_fmt(lo)}" if lo is not None else f"<= {_fmt(hi)}"


def _cell(val, status):
    shown = "" if val is None else f"{val:.4g}"
    return shown if status == "met" else (shown + " " if shown else "") + f"({status})"



def table(pairs):
    """Markdown lines of the table over (rows, run folder) pairs, one pair a configuration, and the
    number of binding results missed or without a value."""
    runs = {}  # one entry a configuration: its rows, values and runs merged over its folders
    for rows, d in pairs:
        _, values, ran = runs.setdefault(id(rows), (rows, {}, {}))
        for k, v in read_values(d).items():
            if k in values:
                raise CrossingsError(f"{k[0]} at {k[1]} is in two runs of one configuration")
            values[k] = v
        for k in runs_in(d):
            ran[k] = d
    runs = list(runs.values())
    found = {c for *_, ran in runs for _, c in ran}
    known = [REFERENCE] + [c[0] for c in CROSSINGS]
    corners = [c for c in known if c in found] + sorted(found - set(known))
    if not corners:
        raise CrossingsError("no run found in " + ", ".join(d for _, d in pairs))
    head = ["row", "limit", "unit", "view"] + corners
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    misses = 0
    sink = {}  # corner -> run folder, for the sink's headroom
    chain = {}
    for rows, values, ran in runs:
        for (b, c), d in ran.items():
            if b == "sink_block":
                sink[c] = d
            if b == "chain":
                chain[c] = d
        for r in rows:
            bench = r["figure"].split(".")[0]
            if not any((bench, c) in ran for c in corners):
                continue
            lo, hi = r.get("min"), r.get("max")
            cells, views = [], set()
            for c in corners:
                if (bench, c) not in ran:
                    cells.append("not run")
                    continue
                val, view = values.get((r["name"], c), (None, None))
                if view:
                    ext = [n for n in extracted_in(ran[(bench, c)], bench, c) if view != "layout"]
                    views.add(view + "".join(f", {n} extracted" for n in ext))
                status = judge(val, lo, hi)
                if r.get("stretch"):
                    status = "stretch, " + status
                elif c not in r.get("corners", [c]):
                    # a row the specification states at fewer corners: printed against its bound,
                    # not counted
                    where = "row at " + ", ".join(r["corners"]) + " only"
                    status = where if status == "met" else f"{status}; {where}"
                elif status != "met":
                    misses += 1
                if op_fallback(ran[(bench, c)], bench, c):
                    status += ", operating point from ngspice's transient fallback"
                cells.append(_cell(val, status))
            lines.append("| " + " | ".join([r["name"], limit_text(lo, hi), r.get("unit", ""),
                                            "/".join(sorted(views)) or "none"] + cells) + " |")
    if sink:
        cells = []
        for c in corners:
            if c not in sink or c not in chain:
                cells.append("not run")
                continue
            vs = log_value(sink[c], "sink_block", c, "vsat_v")
            br = log_value(chain[c], "chain", c, "bra_1")
            val = None if vs is None or br is None else br - LIN_RANGE_V - vs
            status = judge(val, 0, None)
            if status != "met":
                misses += 1
            cells.append(_cell(val, status))
        lines.append("| " + " | ".join([HEADROOM[0], ">= 0", HEADROOM[1], "from the two runs"] + cells) + " |")
    return lines, misses


def main(argv):
    try:
        if argv == ["corners"]:
            print(" ".join([REFERENCE] + [c[0] for c in CROSSINGS]))
            return 0
        if len(argv) >= 2 and argv[0] == "config" and argv[2:] in ([], ["--blocks"]):
            with open(argv[1], encoding="utf-8") as fh:
                sys.stdout.write(config_text(fh.read(), argv[2:] == ["--blocks"]))
            return 0
        if len(argv) >= 3 and argv[0] == "table" and argv[1].endswith(".toml"):
            pairs, rows = [], None
            for a in argv[1:]:
                if a.endswith(".toml"):
                    rows = load_rows(a)
                else:
                    pairs.append((rows, a))
            lines, misses = table(pairs)
            print("\n".join(lines))
            if misses:
                print(f"\n{misses} binding result(s) missed or without a value", file=sys.stderr)
                return 1
            return 0
    except (OSError, CrossingsError) as e:
        print(f"crossings.py: {e}", file=sys.stderr)
        return 2
    print(__doc__.split("\n\n")[2], file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
