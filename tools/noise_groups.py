#!/usr/bin/env python3
"""noise_groups: the core's devices by noise group, from the netlist that an ngspice run simulates.

    python3 tools/noise_groups.py LISTING OUT_CTL

LISTING is ngspice's expanded listing of the run (`listing e > FILE` in the noise deck): the
flattened netlist with ngspice's own instance names, which are also the names of the devices'
noise spectra (onoise_NAME). The core is everything under CORE (xdut.xcore, fpd_core in fpd_top).
Its devices are grouped by their connections, never by name, so that the same rules serve the
schematic core (hierarchical names, xdut.xcore.xca.xhr.xm_fol) and the core as extracted from the
layout (Magic's flat numbering, xdut.xcore.x8, with followers and loads drawn as two fingers):

  pixel    tx (gate tx, channel pd_X - FD), rst (gate rst, channel vrd - FD), the source follower
           (gate FD, channel vrd - sfs) and select (gate sel, channel sfs - col_X), X = a, b
  sink     the sink (gate g, channel col_X - vss) and its two gate switches (vbsnk - g on tstXb,
           g - vss on tstX), g an inner net of its own
  hold_sw  the sample switches (gate shr, shrb, shs or shsb; channel col_X - h, h an inner net):
           h is then the hold node of column X, reset (shr) or signal (shs)
  hold     each hold node's followers (gate h, channel out - vss, out the port of that hold: ra,
           sa, rb or sb) and loads (gate vbsf, channel vdd - out), its MIM units (h - vss), and
           MIM dummies (both plates on vss)
  tsw      the test switches (gate tstX or tstXb, channel vtest - col_X)

Capacitors alone (wiring, estimated wire loads) carry no noise and are not listed. A device that
fits no rule or more than one, a rule left without its devices, a hold whose follower drives the
wrong port, a port net that no device of the core touches, an unknown element, a missing or
garbled listing: each is an error (exit 1) and OUT_CTL is not written.

The deck reaches the core's floating nodes through bench aliases (fda fdb hra hsa hrb hsb): each is
tied by 0 V sources vq_ALIAS* to the node's name in both views (xdut.xcore.xpa.fd as schematic,
xdut.xcore.xpa_fd as extracted). This script checks that exactly one of them lands on that node
as found here and that every other one ends on a net that nothing else touches.

OUT_CTL is an ngspice control file for `source`: the noise names of each group (core_pixel,
core_sink, core_hold_sw, core_hold, core_tsw), the capacitor elements of each hold node (ch_ra,
ch_sa, ch_rb, ch_sb, for @NAME[capacitance]), the nodes found, and core_groups_ok = 1.
"""
import re
import sys

CORE = "xdut.xcore"
# fpd_core's ports as fpd_top (spice/fpd_top.spice, instance xcore) and the benches' xdut
# (benches/inc/env.spice, vss on ground) connect them
PORTS = {
    "pd_a": "pd_a", "pd_b": "pd_b", "col_a": "col_a", "col_b": "col_b", "vtest": "vtest",
    "ra": "xdut.ra", "sa": "xdut.sa", "rb": "xdut.rb", "sb": "xdut.sb",
    "rst": "xdut.rst", "tx": "xdut.tx", "sel": "xdut.sel",
    "shr": "xdut.shr", "shrb": "xdut.shrb", "shs": "xdut.shs", "shsb": "xdut.shsb",
    "tsta": "xdut.tsta", "tstab": "xdut.tstab", "tstb": "xdut.tstb", "tstbb": "xdut.tstbb",
    "vbsnk": "xdut.vbsnk", "vbsf": "xdut.vbsf", "vdd": "vdd", "vrd": "vrd", "vss": "0",
}
GROUPS = ("pixel", "sink", "hold_sw", "hold", "tsw")
HOLDS = {"ar": "ra", "as": "sa", "br": "rb", "bs": "sb"}  # hold (column, sample) -> its port
ALIASES = {"fda": ("fd", "a"), "fdb": ("fd", "b"), "hra": ("h", "ar"), "hsa": ("h", "as"),
           "hrb": ("h", "br"), "hsb": ("h", "bs")}
LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s*(.*)$")


class GroupError(Exception):
    pass


def read_listing(text):
    """[(name, [tokens before the first name=value])] of every element line; dot cards skipped."""
    elems = []
    for line in text.splitlines():
        m = LINE.match(line)
        if not m or m.group(1).startswith("."):
            continue
        toks = []
        for t in m.group(2).split():
            if "=" in t:
                break
            toks.append(t.lower())
        elems.append((m.group(1).lower(), toks))
    if not elems:
        raise GroupError("no element lines in the listing (not an ngspice `listing e`?)")
    return elems


def core_units(elems, core=CORE):
    """path -> [(letter, name, tokens)]: the core's devices. A device is the kit subcircuit an
    element sits in (n.PATH.nsg13_hv_nmos, r.PATH.r1 + c.PATH.c1); an element placed in the core
    itself (Magic's wiring capacitors, c.CORE.cw0) is its own device."""
    units = {}
    pre = core + "."
    for name, toks in elems:
        letter, _, rest = name.partition(".")
        if len(letter) != 1 or not rest.startswith(pre):
            continue
        inner = rest[len(pre):]
        path = rest.rpartition(".")[0] if "." in inner else rest
        units.setdefault(path, []).append((letter, name, toks))
    if not units:
        raise GroupError(f"no device of the core {core} in the listing")
    return units


def device(path, parts):
    """(kind, pins, noise name, capacitor names): kind mos_n, mos_p, mim or wire."""
    letters = sorted(p[0] for p in parts)
    inner = lambda n: n.startswith(path + ".")  # noqa: E731
    if letters == ["n"]:
        _, name, toks = parts[0]
        if len(toks) < 5:
            raise GroupError(f"{name}: a transistor line with {len(toks)} fields")
        model = toks[4]
        if "nmos" in model:
            kind = "mos_n"
        elif "pmos" in model:
            kind = "mos_p"
        else:
            raise GroupError(f"{name}: model {model} is neither nmos nor pmos")
        return kind, dict(zip("dgsb", toks[:4])), name, []
    if letters == ["c", "r"]:
        r = next(p for p in parts if p[0] == "r")
        c = next(p for p in parts if p[0] == "c")
        if len(r[2]) < 2 or len(c[2]) < 3 or "cmim" not in c[2][2]:
            raise GroupError(f"{path}: a resistor and capacitor that are not a MIM unit")
        plates = [n for n in r[2][:2] + c[2][:2] if not inner(n)]
        if len(plates) != 2:
            raise GroupError(f"{path}: a MIM unit with plates {plates}")
        return "mim", {"p": plates[0], "m": plates[1]}, r[1], [c[1]]
    if set(letters) == {"c"}:
        return "wire", {}, None, []
    raise GroupError(f"{path}: elements {letters} are no device this script knows")


def classify(units, ports=PORTS):
    role = {}
    for port, net in ports.items():
        role[net] = port
    devs = {}
    for path, parts in units.items():
        devs[path] = device(path, parts)
    touched = set()
    for kind, pins, _, _ in devs.values():
        touched.update(pins.values())
    stale = [p for p, n in ports.items() if n not in touched]
    if stale:
        raise GroupError("no device of the core touches the port nets of " + ", ".join(stale)
                         + " (is the port map stale?)")
    R = lambda n: role.get(n)  # noqa: E731
    inner = lambda n: n not in role  # noqa: E731
    col = {"col_a": "a", "col_b": "b"}
    out = {g: [] for g in GROUPS}
    caps = {k: [] for k in HOLDS}
    fd, sfs, hold, sink_g = {}, {}, {}, {}
    seen = {}

    def put(path, group, what):
        if path in seen:
            raise GroupError(f"{path} fits two rules: {seen[path]} and {what}")
        seen[path] = what
        out[group].append(devs[path][2])

    def chan(pins):
        return {pins["d"], pins["s"]}

    mos = {p: d for p, d in devs.items() if d[0].startswith("mos")}
    # pass 1: the devices keyed by a port gate, which name the inner nets
    for path, (kind, pins, _, _) in sorted(mos.items()):
        g, ch = R(pins["g"]), chan(pins)
        if g in ("shr", "shrb", "shs", "shsb"):
            cs = [n for n in ch if R(n) in col]
            hs = [n for n in ch if inner(n)]
            if len(cs) != 1 or len(hs) != 1:
                raise GroupError(f"{path}: a sample switch ({g}) not between a bus and an inner net")
            want = "mos_n" if g in ("shr", "shs") else "mos_p"
            if kind != want:
                raise GroupError(f"{path}: a {kind} sample switch on {g}")
            key = col[R(cs[0])] + g[2]
            if hs[0] in hold and hold[hs[0]] != key:
                raise GroupError(f"{path}: hold node {hs[0]} is sampled as {hold[hs[0]]} and {key}")
            hold[hs[0]] = key
            put(path, "hold_sw", f"sample switch {key}")
        elif g == "tx":
            p = [n for n in ch if R(n) in ("pd_a", "pd_b")]
            f = [n for n in ch if inner(n)]
            if len(p) != 1 or len(f) != 1:
                raise GroupError(f"{path}: a transfer gate not between a photodiode and an inner net")
            x = R(p[0])[-1]
            if fd.setdefault(x, f[0]) != f[0]:
                raise GroupError(f"pixel {x} has two floating diffusions: {fd[x]}, {f[0]}")
            put(path, "pixel", f"transfer gate {x}")
    if set(fd) != {"a", "b"}:
        raise GroupError(f"floating diffusions found for pixels {sorted(fd)}, not a and b")
    if set(hold.values()) != set(HOLDS):
        raise GroupError(f"hold nodes found for {sorted(hold.values())}, not the four holds")
    fdx = {n: x for x, n in fd.items()}
    # pass 2: the rest
    for path, (kind, pins, _, _) in sorted(mos.items()):
        if path in seen:
            continue
        g, ch = R(pins["g"]), chan(pins)
        roles = {R(n) for n in ch}
        ins = [n for n in ch if inner(n)]
        if g == "rst":
            if roles & {"vrd"} != {"vrd"} or len(ins) != 1 or ins[0] not in fdx:
                raise GroupError(f"{path}: a reset gate not between vrd and a floating diffusion")
            put(path, "pixel", f"reset gate {fdx[ins[0]]}")
        elif pins["g"] in fdx:
            x = fdx[pins["g"]]
            if "vrd" not in roles or len(ins) != 1:
                raise GroupError(f"{path}: the source follower of pixel {x} not between vrd and an inner net")
            if sfs.setdefault(x, ins[0]) != ins[0]:
                raise GroupError(f"pixel {x}: two follower sources")
            put(path, "pixel", f"source follower {x}")
        elif g == "sel":
            cs = [n for n in ch if R(n) in col]
            if len(cs) != 1 or len(ins) != 1:
                raise GroupError(f"{path}: a select switch not between a bus and an inner net")
            put(path, "pixel", f"select {col[R(cs[0])]} {ins[0]}")
        elif g in ("tsta", "tstab", "tstb", "tstbb"):
            x = g[3]
            if "vtest" in roles:
                if roles != {"vtest", "col_" + x}:
                    raise GroupError(f"{path}: a test switch on {g} not between vtest and col_{x}")
                want = "mos_n" if g == "tst" + x else "mos_p"
                if kind != want:
                    raise GroupError(f"{path}: a {kind} test switch on {g}")
                put(path, "tsw", f"test switch {x}")
            elif len(ins) == 1 and (roles - {None}) in ({"vbsnk"}, {"vss"}):
                on = "vbsnk" in roles
                if on != (g == f"tst{x}b"):
                    raise GroupError(f"{path}: sink gate switch to {roles - {None}} on {g}")
                if sink_g.setdefault(x, ins[0]) != ins[0]:
                    raise GroupError(f"sink {x} has two gate nets")
                put(path, "sink", f"sink {'on' if on else 'off'} switch {x}")
            else:
                raise GroupError(f"{path}: a device on {g} that is neither a test nor a sink switch")
        elif g == "vbsf":
            o = [n for n in ch if R(n) in HOLDS.values()]
            if len(o) != 1 or roles != {R(o[0]), "vdd"} or kind != "mos_p":
                raise GroupError(f"{path}: a follower load not a PMOS between vdd and a hold output")
            put(path, "hold", f"follower load {R(o[0])}")
        elif pins["g"] in hold:
            key = hold[pins["g"]]
            port = HOLDS[key]
            if roles != {port, "vss"} or kind != "mos_p":
                raise GroupError(f"{path}: the follower of hold {key} is not a PMOS between "
                                 f"{port} and vss (channel on {sorted(r or '?' for r in roles)})")
            put(path, "hold", f"follower {port}")
    # pass 3: the sinks, whose gate net the switches named
    gx = {n: x for x, n in sink_g.items()}
    for path, (kind, pins, _, _) in sorted(mos.items()):
        if path in seen:
            continue
        if pins["g"] in gx:
            x = gx[pins["g"]]
            if {R(n) for n in chan(pins)} != {"col_" + x, "vss"}:
                raise GroupError(f"{path}: the sink of column {x} is not between col_{x} and vss")
            put(path, "sink", f"sink {x}")
            continue
        raise GroupError(f"{path}: a transistor that fits no rule (pins {pins})")
    # MIM units
    hx = dict(hold)
    for path, (kind, pins, name, cn) in sorted(devs.items()):
        if kind != "mim":
            continue
        a, b = pins["p"], pins["m"]
        if a == b == ports["vss"]:
            put(path, "hold", "dummy MIM")
        elif R(b) == "vss" and a in hx or R(a) == "vss" and b in hx:
            key = hx[a] if a in hx else hx[b]
            caps[key] += cn
            put(path, "hold", f"hold capacitor {key}")
        else:
            raise GroupError(f"{path}: a MIM unit between {a} and {b}, neither a hold capacitor nor a dummy")
    # every part of every rule is there
    whats = list(seen.values())
    need = []
    for x in "ab":
        need += [f"transfer gate {x}", f"reset gate {x}", f"source follower {x}",
                 f"sink {x}", f"sink on switch {x}", f"sink off switch {x}", f"test switch {x}"]
    for key, port in HOLDS.items():
        need += [f"sample switch {key}", f"follower {port}", f"follower load {port}",
                 f"hold capacitor {key}"]
    missing = [w for w in need if w not in whats]
    for x in "ab":
        if not any(w.startswith(f"select {x} ") for w in whats):
            missing.append(f"select {x}")
        elif f"select {x} {sfs.get(x)}" not in whats:
            missing.append(f"select {x} on the source of pixel {x}'s follower")
    for key in HOLDS:
        kinds = {devs[p][0] for p, w in seen.items() if w == f"sample switch {key}"}
        if kinds != {"mos_n", "mos_p"}:
            missing.append(f"both halves of sample switch {key}")
    if missing:
        raise GroupError("the core lacks: " + ", ".join(missing))
    nodes = {"fd_a": fd["a"], "fd_b": fd["b"]}
    for n, key in hold.items():
        nodes["h_" + key] = n
    return out, caps, nodes, seen


# where each rule's devices sit in the schematic core (spice/fpd_core.spice, spice/fpd_col.spice)
def schematic_place(what):
    w = what.split()
    if what.startswith(("transfer gate", "reset gate", "source follower")):
        return "xp" + w[-1]
    if w[0] == "select":
        return "xp" + w[1]
    if w[0] == "sink":
        return f"xc{w[-1]}.xsnk"
    if w[0] == "test":
        return f"xc{w[-1]}.xtsw"
    if w[0] in ("sample", "hold"):
        return f"xc{w[-1][0]}.xh{w[-1][1]}"
    if w[0] == "follower":
        return f"xc{w[-1][1]}.xh{w[-1][0]}"
    return None


def check_names(seen, core=CORE):
    """On the schematic core, each device's place in the hierarchy must agree with its group as
    its connections give it: a wrong rule fails here rather than passing silently."""
    for path, what in seen.items():
        place = schematic_place(what)
        if place is None:
            continue
        if not path.startswith(f"{core}.{place}."):
            raise GroupError(f"{path} is grouped as {what}, which the schematic places in {place}")


def check_aliases(elems, nodes):
    """Each bench alias reaches its node through exactly one of its vq_ sources; the others end
    on nets nothing else touches."""
    for alias, (kind, which) in ALIASES.items():
        real = nodes[f"{kind}_{which}"]
        srcs = [(n, t) for n, t in elems if n.startswith("vq_" + alias) and n[0] == "v"]
        if not srcs:
            raise GroupError(f"no 0 V source vq_{alias}* ties the bench alias {alias} to the core")
        hits = 0
        for name, toks in srcs:
            if len(toks) < 2 or alias not in toks[:2]:
                raise GroupError(f"{name} does not start at the alias {alias}")
            other = toks[1] if toks[0] == alias else toks[0]
            if other == real:
                hits += 1
                continue
            users = [n for n, t in elems if n != name and other in t]
            if users:
                raise GroupError(f"{name} ties {alias} to {other}, which {users[0]} also uses, "
                                 f"while {alias} must reach {real}")
        if hits != 1:
            raise GroupError(f"the alias {alias} reaches {real} through {hits} sources, not one")


def write_ctl(path, src, out, caps, nodes, view):
    # *ng_script: ngspice runs the file as a script and keeps the circuit (a title line would
    # load the file as a new, empty circuit)
    lines = ["*ng_script",
             f"* written by tools/noise_groups.py from {src} (this run's netlist); not edited",
             ".control"]
    for g in GROUPS:
        lines.append(f"set core_{g} = ( )")
        for n in sorted(out[g]):
            lines.append(f"set core_{g} = ( $core_{g} {n} )")
    for key, port in HOLDS.items():
        lines.append(f"set ch_{port} = ( {' '.join(sorted(caps[key]))} )")
    for k, n in sorted(nodes.items()):
        lines.append(f"set node_{k} = {n}")
    lines += [f"set core_view = {view}", "set core_groups_ok = 1", ".endc", ""]
    with open(path, "w", encoding="utf-8") as fh:
        fh.write("\n".join(lines))


def main(argv):
    if len(argv) != 2:
        print("usage: noise_groups.py LISTING OUT_CTL", file=sys.stderr)
        return 2
    try:
        with open(argv[0], encoding="utf-8", errors="replace") as fh:
            elems = read_listing(fh.read())
        units = core_units(elems)
        out, caps, nodes, seen = classify(units)
        view = "hierarchical" if any("." in p[len(CORE) + 1:] for p in units) else "flat"
        if view == "hierarchical":
            check_names(seen)
        check_aliases(elems, nodes)
    except (OSError, GroupError) as e:
        print(f"noise_groups: error: {e}")
        return 1
    write_ctl(argv[1], argv[0], out, caps, nodes, view)
    counts = ", ".join(f"{g} {len(out[g])}" for g in GROUPS)
    print(f"noise_groups: {sum(len(v) for v in out.values())} noisy core devices ({counts}); "
          f"{view} core; nodes " + " ".join(f"{k}={n}" for k, n in sorted(nodes.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
