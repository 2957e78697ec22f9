"""Short tests of tools/noise_groups.py: a known core in both views (schematic hierarchy, flat
extraction with two-finger followers and dummies) with a known grouping; a wrong connection, a
missing device, an unknown device, a wrong schematic place, a wrong alias; a missing or garbled
listing, which must fail."""
import pathlib
import random
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import noise_groups as ng  # noqa: E402

P = ng.PORTS


def core_devices():
    """(group, schematic path under the core, kind, pins) of the FOYPD core, nets symbolic."""
    devs = []
    for x in "ab":
        c = f"col_{x}"
        devs += [("pixel", f"xp{x}.xm_rst", "n", ("fd_" + x, P["rst"], P["vrd"], "0")),
                 ("pixel", f"xp{x}.xm_tx", "n", ("fd_" + x, P["tx"], f"pd_{x}", "0")),
                 ("pixel", f"xp{x}.xm_sf", "n", (P["vrd"], "fd_" + x, "sfs_" + x, "0")),
                 ("pixel", f"xp{x}.xm_sel", "n", ("sfs_" + x, P["sel"], c, "0")),
                 ("sink", f"xc{x}.xsnk.xm_on", "n", ("g_" + x, P[f"tst{x}b"], P["vbsnk"], "0")),
                 ("sink", f"xc{x}.xsnk.xm_off", "n", ("g_" + x, P[f"tst{x}"], "0", "0")),
                 ("sink", f"xc{x}.xsnk.xm_snk", "n", (c, "g_" + x, "0", "0")),
                 ("tsw", f"xc{x}.xtsw.xm_n", "n", ("vtest", P[f"tst{x}"], c, "0")),
                 ("tsw", f"xc{x}.xtsw.xm_p", "p", ("vtest", P[f"tst{x}b"], c, "vdd"))]
        for s in "rs":
            h, out, hp = f"h_{x}{s}", P[s + x], f"xc{x}.xh{s}"
            devs += [("hold_sw", f"{hp}.xm_sw", "n", (c, P[f"sh{s}"], h, "0")),
                     ("hold_sw", f"{hp}.xm_swp", "p", (c, P[f"sh{s}b"], h, "vdd")),
                     ("hold", f"{hp}.xm_fol", "p", ("0", h, out, out)),
                     ("hold", f"{hp}.xm_ld", "p", (out, P["vbsf"], "vdd", "vdd")),
                     ("hold", f"{hp}.xc_h1", "mim", (h, "0")),
                     ("hold", f"{hp}.xc_h2", "mim", (h, "0"))]
    return devs


def net(sym, view):
    """A symbolic inner net's name in the view: fd_a is xpa.fd (schematic) or xpa_fd (flat)."""
    kind, _, which = sym.partition("_")
    inner = {"fd": f"xp{which}.fd", "sfs": f"xp{which}.sfs", "g": f"xc{which}.xsnk.g",
             "h": f"xc{which[:1]}.xh{which[1:]}.h"}
    if kind not in inner or not which:
        return sym
    path = inner[kind]
    return f"{ng.CORE}." + (path if view == "hier" else path.replace(".", "_"))


def listing(view, devs=None, seed=1, extra=()):
    """An ngspice `listing e` of the core and the deck's aliases; returns (text, {name: group})."""
    devs = core_devices() if devs is None else devs
    units = []
    for group, path, kind, pins in devs:
        pins = [net(p, view) for p in pins]
        # the drawn core: followers and loads in two fingers, as Magic extracts them
        fingers = 2 if view == "flat" and path.endswith(("xm_fol", "xm_ld")) else 1
        for k in range(fingers):
            units.append((group, path, kind, pins if k == 0 else [pins[2], pins[1], pins[0], pins[3]]))
    if view == "flat":
        units += [("hold", "dummy1", "mim", ["0", "0"]), ("hold", "dummy2", "mim", ["0", "0"])]
        random.Random(seed).shuffle(units)
    lines, want = ["\t* a test listing", ""], {}
    num = 900
    for i, (group, path, kind, pins) in enumerate(units):
        p = f"{ng.CORE}." + (path if view == "hier" else f"x{i}")
        num += 1
        if kind == "mim":
            lines.append(f"  {num} : r.{p}.r1 {pins[0]} {p}.1 r=55m m= 1")
            lines.append(f"  {num} : c.{p}.c1 {p}.1 {pins[1]} cmim_core l= 1.8e+01 w= 1.8e+01")
            want[f"r.{p}.r1"] = group
        else:
            t = "nmos" if kind == "n" else "pmos"
            name = f"n.{p}.nsg13_hv_{t}"
            lines.append(f"  {num} : {name} {' '.join(pins)} {p}:sg13g2_hv_{t}_psp w= 1e-06 l= 6e-07")
            want[name] = group
    lines.append(f"  {num} : .model {ng.CORE}.x0:sg13g2_hv_nmos_psp psp103va type=+1 level=103.60")
    lines.append(f"  {num} : c.{ng.CORE}.cw0 col_a col_b 1.6e-16")
    for alias, (kind, which) in ng.ALIASES.items():
        sym = f"{kind}_{which}"
        lines.append(f"  {num} : vq_{alias}_s {alias} {net(sym, 'hier')} dc 0")
        lines.append(f"  {num} : vq_{alias}_x {alias} {net(sym, 'flat')} dc 0")
        lines.append(f"  {num} : ra_{alias} a_{alias} {alias} 100g")
    lines += list(extra)
    return "\n".join(lines) + "\n", want


def run(text):
    elems = ng.read_listing(text)
    units = ng.core_units(elems)
    out, caps, nodes, seen = ng.classify(units)
    if any("." in p[len(ng.CORE) + 1:] for p in units):
        ng.check_names(seen)
    ng.check_aliases(elems, nodes)
    return out, caps, nodes


@pytest.mark.parametrize("view", ["hier", "flat"])
def test_known_grouping_both_views(view):
    for seed in (1, 2):  # two orders of Magic's numbering
        text, want = listing(view, seed=seed)
        out, caps, nodes = run(text)
        got = {n: g for g, names in out.items() for n in names}
        assert got == want
        counts = {g: len(v) for g, v in out.items()}
        hold = 26 if view == "flat" else 16          # 2 fingers each, 2 dummies
        assert counts == {"pixel": 8, "sink": 6, "hold_sw": 8, "hold": hold, "tsw": 4}
        assert all(len(caps[k]) == 2 for k in ng.HOLDS)
        assert nodes["fd_a"] == net("fd_a", view) and nodes["h_bs"] == net("h_bs", view)


def test_hold_capacitors_and_nodes_belong_to_their_own_hold():
    text, _ = listing("hier")
    out, caps, nodes = run(text)
    assert caps["as"] == [f"c.{ng.CORE}.xca.xhs.xc_h1.c1", f"c.{ng.CORE}.xca.xhs.xc_h2.c1"]
    assert caps["br"] == [f"c.{ng.CORE}.xcb.xhr.xc_h1.c1", f"c.{ng.CORE}.xcb.xhr.xc_h2.c1"]
    assert nodes["h_ar"] != nodes["h_as"]


def test_main_writes_a_script_file(tmp_path):
    text, _ = listing("flat")
    (tmp_path / "l.txt").write_text(text)
    ctl = tmp_path / "core.ctl"
    assert ng.main([str(tmp_path / "l.txt"), str(ctl)]) == 0
    body = ctl.read_text().splitlines()
    assert body[0] == "*ng_script"           # sourced as a script: the circuit stays loaded
    assert "set core_groups_ok = 1" in body and "set core_view = flat" in body
    assert sum(1 for ln in body if ln.startswith("set core_hold = ( $core_hold ")) == 26


def swap(devs, path, pins):
    return [(g, p, k, pins if p == path else q) for g, p, k, q in devs]


def test_follower_on_the_wrong_port_fails():
    devs = swap(core_devices(), "xca.xhr.xm_fol", ("0", "h_ar", P["sa"], P["sa"]))
    for view in ("hier", "flat"):
        with pytest.raises(ng.GroupError, match="follower"):
            run(listing(view, devs)[0])


def test_swapped_sample_switch_fails():
    # A's reset switch driven by shs: two switches of different sample on one hold node
    devs = swap(core_devices(), "xca.xhr.xm_sw", ("col_a", P["shs"], "h_ar", "0"))
    with pytest.raises(ng.GroupError):
        run(listing("flat", devs)[0])


def test_missing_device_fails():
    devs = [d for d in core_devices() if d[1] != "xcb.xsnk.xm_off"]
    for view in ("hier", "flat"):
        with pytest.raises(ng.GroupError, match="sink off switch b"):
            run(listing(view, devs)[0])


def test_unknown_device_fails():
    devs = core_devices() + [("?", "xca.xextra", "n", (P["vdd"], P["vdd"], "col_a", "0"))]
    with pytest.raises(ng.GroupError, match="fits no rule"):
        run(listing("hier", devs)[0])
    text, _ = listing("hier", extra=[f"  9 : d.{ng.CORE}.xca.xd1.d1 col_a 0 dmodel"])
    with pytest.raises(ng.GroupError, match="no device this script knows"):
        run(text)


def test_wrong_schematic_place_fails():
    # connections of a sink switch, placed in the hold cell: the rule or the netlist is wrong
    devs = [(g, "xca.xhr.xm_on" if p == "xca.xsnk.xm_on" else p, k, q) for g, p, k, q in core_devices()]
    with pytest.raises(ng.GroupError, match="schematic places"):
        run(listing("hier", devs)[0])


def test_wrong_alias_fails():
    text, _ = listing("flat")
    bad = text.replace(f"vq_hra_x hra {net('h_ar', 'flat')}", f"vq_hra_x hra {net('h_as', 'flat')}")
    with pytest.raises(ng.GroupError, match="hra"):
        run(bad)
    gone = "\n".join(ln for ln in text.splitlines() if "vq_fdb" not in ln)
    with pytest.raises(ng.GroupError, match="fdb"):
        run(gone)


def test_missing_or_garbled_listing_fails(tmp_path):
    ctl = tmp_path / "core.ctl"
    assert ng.main([str(tmp_path / "none.txt"), str(ctl)]) == 1
    (tmp_path / "g.txt").write_text("this is not a listing\n* nor this\n")
    assert ng.main([str(tmp_path / "g.txt"), str(ctl)]) == 1
    text, _ = listing("hier")
    (tmp_path / "h.txt").write_text(text.replace(f"{ng.CORE}.", "xdut.xother."))
    assert ng.main([str(tmp_path / "h.txt"), str(ctl)]) == 1       # no core in it
    cut = "\n".join(ln.split(" 0 ")[0] if "xm_sel" in ln else ln for ln in text.splitlines())
    (tmp_path / "c.txt").write_text(cut)
    assert ng.main([str(tmp_path / "c.txt"), str(ctl)]) == 1       # a truncated transistor line
    assert not ctl.exists()
