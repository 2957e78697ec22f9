#!/usr/bin/env python3
"""FOYPD oxide stress: each MOS device's largest |VGS|, |VGD| and |VGB| over a transient run.

    python3 tools/oxide.py RUN_DIR [--raw FILE] [--deck FILE] [--limit 3.3] [--root DIR]

RUN_DIR is a run folder that signoff wrote (it holds the deck run.sp and the cells it included in
cells.spice); the raw file is the one the deck wrote there with ngspice's `write` (binary, real
data; by default the only *.raw in RUN_DIR). The deck is read as ngspice reads it: .include lines
are followed ($ROOT is the project's root), .lib lines (the kit's models) are skipped, `+` lines
continue the line before, and names are lower case. Every instance X... whose subcircuit is one
of the kit's MOS devices (sg13_hv_nmos, sg13_hv_pmos, sg13_lv_nmos, sg13_lv_pmos; pins d g s b)
is a device, at any depth of subcircuits; its nets are named as ngspice names them in the raw
file (xdut.xls_rst.x for net x inside instance xls_rst of instance xdut).

It prints one row per device, sorted by the largest of the three, then summary lines:

    device  type  max|VGS|  max|VGD|  max|VGB|  over
    ...
    oxide_devices = N
    oxide_over = K          (devices with any of the three above --limit, 3.3 V by default)
    oxide_max_vgs = V, oxide_max_vgd = V, oxide_max_vgb = V

Anything it cannot read (no deck, no raw file, a device net missing from the raw data, a raw file
cut short, no MOS device at all) is an error: a message on stderr and exit status 1.
"""
import argparse
import os
import pathlib
import re
import sys

import numpy as np

MOS = {"sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv", "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv"}
ROOT = pathlib.Path(__file__).resolve().parent.parent


class OxideError(Exception):
    pass


# ---------------------------------------------------------------------------------------- netlist
def read_lines(path, root, seen=None, top=True):
    """The deck's logical lines (continuations joined, comments dropped), includes followed.
    The first line of the top deck is its title, as ngspice reads it."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise OxideError(f"netlist file not found: {path}")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    lines = []
    text = path.read_text(errors="replace").splitlines()
    for raw in text[1:] if top else text:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$](?:\s|$)", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise OxideError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    out = []
    in_control = False
    for line in lines:
        low = line.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if low.startswith(".include") or low.startswith(".inc "):
            arg = line.split(None, 1)[1].strip().strip("'\"")
            arg = arg.replace("$ROOT", str(root)).replace("${ROOT}", str(root))
            inc = pathlib.Path(arg)
            if not inc.is_absolute():
                inc = path.parent / inc
            out.extend(read_lines(inc, root, seen, top=False))
            continue
        out.append(low)
    return out


def parse(lines):
    """(subckts, top): subckts maps name -> (ports, body lines); top holds the other lines."""
    subckts, top = {}, []
    stack = []
    for line in lines:
        tok = line.split()
        if tok[0] == ".subckt":
            if len(tok) < 2:
                raise OxideError(f"bad .subckt line: {line}")
            ports = [t for t in tok[2:] if "=" not in t and t != "params:"]
            stack.append((tok[1], ports, []))
        elif tok[0] == ".ends":
            if not stack:
                raise OxideError(".ends without .subckt")
            name, ports, body = stack.pop()
            subckts[name] = (ports, body)
        elif stack:
            stack[-1][2].append(line)
        else:
            top.append(line)
    if stack:
        raise OxideError(f".subckt {stack[-1][0]} has no .ends")
    return subckts, top


def devices(lines):
    """[(device path, type, {d,g,s,b: net})] of every kit MOS instance, flattened."""
    subckts, top = parse(lines)
    found = []

    def net(n, prefix, pmap):
        if n in pmap:
            return pmap[n]
        if n in ("0", "gnd"):
            return "0"
        return prefix + n

    def walk(body, prefix, pmap, depth):
        if depth > 50:
            raise OxideError("subcircuits nested too deep (a loop?)")
        for line in body:
            tok = line.split()
            if not tok[0].startswith("x"):
                continue
            words = [t for t in tok[1:] if "=" not in t]
            if len(words) < 2:
                raise OxideError(f"instance without nodes: {line}")
            model, nodes = words[-1], words[:-1]
            name = prefix + tok[0]
            if model in MOS:
                if len(nodes) != 4:
                    raise OxideError(f"{name}: a MOS device needs 4 nodes (d g s b): {line}")
                found.append((name, MOS[model],
                              dict(zip("dgsb", (net(n, prefix, pmap) for n in nodes)))))
            elif model in subckts:
                ports, sub = subckts[model]
                if len(ports) != len(nodes):
                    raise OxideError(f"{name}: {len(nodes)} nodes for {model}'s {len(ports)} ports")
                walk(sub, name + ".", {p: net(n, prefix, pmap) for p, n in zip(ports, nodes)},
                     depth + 1)
            # other subcircuits (resistors, capacitors of the kit) are not MOS devices

    walk(top, "", {}, 0)
    if not found:
        raise OxideError("no MOS device (sg13_hv/lv_nmos/pmos) in the netlist")
    return found


# ---------------------------------------------------------------------------------------- raw file
def read_raw(path):
    """All transient plots of an ngspice binary raw file: [(names, memmap of shape (n, vars))]."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise OxideError(f"raw file not found: {path}")
    size = path.stat().st_size
    plots = []
    with open(path, "rb") as f:
        while f.tell() < size:
            head = {}
            names = []
            while True:
                line = f.readline()
                if not line:
                    raise OxideError(f"{path}: header cut short")
                s = line.decode("latin-1").rstrip("\n")
                if s.startswith("Variables:"):
                    nvar = int(head.get("no. variables", "-1"))
                    if nvar < 1:
                        raise OxideError(f"{path}: no variable count before Variables:")
                    for _ in range(nvar):
                        parts = f.readline().decode("latin-1").split()
                        if len(parts) < 3:
                            raise OxideError(f"{path}: garbled variable line")
                        names.append(parts[1].lower())
                    continue
                if s.startswith("Binary:"):
                    break
                if s.startswith("Values:"):
                    raise OxideError(f"{path}: ASCII raw files are not read; write binary")
                if ":" in s:
                    k, v = s.split(":", 1)
                    head[k.strip().lower()] = v.strip()
            if "complex" in head.get("flags", ""):
                raise OxideError(f"{path}: complex data")
            try:
                npts = int(head["no. points"])
            except (KeyError, ValueError):
                raise OxideError(f"{path}: no point count") from None
            off = f.tell()
            need = npts * len(names) * 8
            if off + need > size:
                raise OxideError(f"{path}: data cut short ({size - off} of {need} bytes)")
            data = np.memmap(path, dtype="<f8", mode="r", offset=off, shape=(npts, len(names)))
            if head.get("plotname", "").lower().startswith("transient"):
                plots.append((names, data))
            f.seek(off + need)
    if not plots:
        raise OxideError(f"{path}: no transient analysis in it")
    return plots


def vec_name(name):
    m = re.fullmatch(r"v\((.*)\)", name)
    return m.group(1) if m else name


# ---------------------------------------------------------------------------------------- stress
def stress(devs, plots, chunk=20000):
    """{device: [max|VGS|, max|VGD|, max|VGB|]} over every point of every transient plot."""
    res = np.zeros((len(devs), 3))
    for names, data in plots:
        col = {vec_name(n): i for i, n in enumerate(names)}
        need = sorted({n for _, _, t in devs for n in t.values() if n != "0"})
        missing = [n for n in need if n not in col]
        if missing:
            shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
            raise OxideError(f"{len(missing)} device nets not in the raw data: {shown}")
        # column of each net in a compact array whose last column is ground
        idx = {n: k for k, n in enumerate(need)}
        take = [col[n] for n in need]
        gnd = len(need)

        def ix(term):
            return np.array([idx[t[term]] if t[term] != "0" else gnd for _, _, t in devs])

        g, s, d, b = ix("g"), ix("s"), ix("d"), ix("b")
        for a in range(0, data.shape[0], chunk):
            v = np.asarray(data[a:a + chunk][:, take])
            if not np.all(np.isfinite(v)):
                raise OxideError("the raw data holds a non-finite voltage")
            v = np.hstack([v, np.zeros((v.shape[0], 1))])
            for k, other in enumerate((s, d, b)):
                m = np.abs(v[:, g] - v[:, other]).max(axis=0)
                res[:, k] = np.maximum(res[:, k], m)
    return {name: res[i] for i, (name, _, _) in enumerate(devs)}


def table(devs, st, limit):
    rows = sorted(devs, key=lambda dv: (-max(st[dv[0]]), dv[0]))
    out = [f"{'device':40s} {'type':4s} {'max|VGS|':>9s} {'max|VGD|':>9s} {'max|VGB|':>9s}  over"]
    over = 0
    for name, kind, _ in rows:
        vgs, vgd, vgb = st[name]
        flag = "OVER" if max(vgs, vgd, vgb) > limit else ""
        over += bool(flag)
        out.append(f"{name:40s} {kind:4s} {vgs:9.3f} {vgd:9.3f} {vgb:9.3f}  {flag}")
    allv = np.array([st[n] for n, _, _ in devs])
    out.append(f"oxide_devices = {len(devs)}")
    out.append(f"oxide_over = {over}")
    out.append(f"oxide_limit_v = {limit}")
    for k, nm in enumerate(("vgs", "vgd", "vgb")):
        out.append(f"oxide_max_{nm} = {allv[:, k].max():.4f}")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir")
    ap.add_argument("--raw")
    ap.add_argument("--deck")
    ap.add_argument("--limit", type=float, default=3.3)
    ap.add_argument("--root", default=os.environ.get("ROOT", str(ROOT)))
    a = ap.parse_args(argv)
    try:
        run = pathlib.Path(a.run_dir)
        if not run.is_dir():
            raise OxideError(f"run folder not found: {run}")
        deck = pathlib.Path(a.deck) if a.deck else run / "run.sp"
        if a.raw:
            raw = pathlib.Path(a.raw)
        else:
            raws = sorted(run.glob("*.raw"))
            if len(raws) != 1:
                raise OxideError(f"{run}: expected one *.raw file, found {len(raws)}")
            raw = raws[0]
        devs = devices(read_lines(deck, a.root))
        st = stress(devs, read_raw(raw))
        print(table(devs, st, a.limit))
    except OxideError as e:
        print(f"oxide.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
