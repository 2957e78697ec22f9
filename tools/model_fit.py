#!/usr/bin/env python3
"""model_fit: the `model` command bench. Fits the real-number model (model/fpd_model.sv) to block
simulations at signoff's corner and compares it with the whole chain on transistors.

    python3 tools/model_fit.py            as signoff's command bench (needs SIGNOFF_DIR,
                                          SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD)

It writes four ngspice decks into SIGNOFF_DIR, each including $SIGNOFF_HEADER (models, corner,
options) and $SIGNOFF_NETLIST (the cells: the core as extracted, the rest as schematic):

  core   the pixel pair and its two CDS columns with the bias block and the row-line shifters,
         driven by the sequencer (d_cosim, as every chain bench); followers loaded with the SC
         stage's 3 pF plates. Per frame: bus swing Delta (bus at the end of shr minus bus at the
         end of shs) and follower difference x = (ra - sa) at tick 75.5. Fits
             Delta = d0 + c1 q + c2 q^2      q = I t_int, in fC, t_int = 16.3 us
             x     = o_f + G_f Delta         one line through both columns' points
  sc     the SC stage (fpd_sc: scnet and OTA) with the bias block and its shifters, driven by the
         sequencer with a 14.2 us row; ra, sa, rb, sb are sources through 2 kohm (a follower's
         output impedance) stepped while the stage idles, ra = rb = the core's reset-level
         follower output. Fits
             V_d - vref = off_sc_d + g_sc_d x_d + a3_sc x_d^3       x_d = x_A - x_B
             V_s - vref = off_sc_s + g_sc_s x_s                     x_s = x_A + x_B
  chain  the whole chain (benches/inc/env.spice's conditions, sequencer in the loop) over
         FRAMES, as benches/chain.spice: row 0 after reset not read, the photodiodes starting as
         after their reset (.ic at vrd), row n reading frame n.
  noise  benches/noise.spice as it stands, at this corner and temperature (the read-noise row
         runs it at 85 C): its six terms, whose root sum (tools/measure.py noise) is the
         model's noise_uv, an estimate as the deck's own (.noise of static states plus kT/C).

The model's parameters are the composition (model/fpd_model.sv's equations):
    g_d = g_sc_d G_f     a3 = a3_sc G_f^3     off_d = off_sc_d + g_sc_d (o_fA - o_fB)
    g_s = g_sc_s G_f     off_s = off_sc_s + g_sc_s (o_fA + o_fB)
    c1, c2, d0 as fitted, v_br = the bus level at the end of shr (mean over the core's frames)
noise_uv = the noise deck's out_uv. The noise term is left at 0 in the comparison: the
transistors' transient is silent; the fitted noise_uv goes into model_params.args (the model's
plusargs for a noisy run and for `make model-records`) and is printed as fit_noise_uv.
Then the model runs in Icarus (model/tb_rows.sv with rtl/fpd_seq.sv) over FRAMES, and the figure
    err_mv = max over FRAMES |V_d(model) - V_d(transistors)|, in mV
is printed with the fitted parameters. Exits non-zero when a simulation fails or a figure is
missing.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TK = 100e-9                   # one tick of the sequencer
T_INT = 163 * TK              # integration: end of the PD reset (tick 76) to the end of tx (tick 39)
# chain frames (I_A, I_B) in pA: the difference from -300 to +300 pA, with common levels from
# dark to full scale on both
FRAMES = [(0, 0), (300, 0), (0, 300), (150, 0), (0, 75), (300, 300), (250, 100), (100, 225)]
# core frames: six photocurrents across 0-300 pA, two per row
CORE_FRAMES = [(0, 250), (100, 300), (200, 50)]
# SC frames (x_A, x_B) in V: x_d from -0.36 to +0.36, x_s from 0 to 0.60
SC_FRAMES = [(0.36, 0.0), (0.0, 0.36), (0.24, 0.06), (0.06, 0.24), (0.12, 0.0), (0.0, 0.12),
             (0.0, 0.0), (0.30, 0.30)]
SC_TROW = 14.2e-6             # 142 ticks: the row table's 141 and one idle tick
R_FOLLOWER = "2k"             # a follower's output impedance (as the SC block bench)
T0 = 1.051e-6                 # tick 0 of row 0, the first row after reset (benches/inc/seq_drive)


def pixel_ic(core):
    """The pixel pair's start as in the chain benches (benches/inc/pixel_ic.spice: photodiodes
    and floating diffusions at vrd, as after a photodiode reset), so that row 1 already reads its
    frame; row 0 follows reset and is not read. core: the core instance's path in this deck."""
    f = ROOT / "benches/inc/pixel_ic.spice"
    if not f.is_file():
        raise FitError("benches/inc/pixel_ic.spice is missing")
    text = f.read_text()
    if "xdut.xcore." not in text:
        raise FitError("benches/inc/pixel_ic.spice names no xdut.xcore. node")
    return text.replace("xdut.xcore.", core + ".")


class FitError(Exception):
    pass


# ---------------------------------------------------------------- arithmetic (tested)

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_figures(text):
    """name -> value from ngspice's 'name = value' lines (echo and meas; meas adds 'at=...')."""
    out = {}
    for m in re.finditer(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUM})(?:\s|$)", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def need(figs, names, what):
    """The values of names, in order; a missing or non-finite one fails."""
    vals = []
    for n in names:
        if n not in figs:
            raise FitError(f"{what}: no figure {n}")
        v = figs[n]
        if not math.isfinite(v):
            raise FitError(f"{what}: {n} = {v} is not finite")
        vals.append(v)
    return vals


def fit_conversion(q_fc, delta):
    """Delta = d0 + c1 q + c2 q^2 (q in fC): returns (d0, c1, c2)."""
    q = np.asarray(q_fc, float)
    d = np.asarray(delta, float)
    if q.size != d.size or q.size < 4 or np.unique(q).size < 3:
        raise FitError("conversion fit needs at least 4 points at 3 or more charges")
    c2, c1, d0 = np.polyfit(q, d, 2)
    if not c1 > 0:
        raise FitError(f"conversion slope c1 = {c1} is not positive (light must lower the bus)")
    return float(d0), float(c1), float(c2)


def fit_line(x, y, what):
    """y = a + b x: returns (a, b)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size != y.size or np.unique(x).size < 2:
        raise FitError(f"{what}: a line needs two or more distinct points")
    b, a = np.polyfit(x, y, 1)
    return float(a), float(b)


def fit_odd_cubic(x, y):
    """y = off + g x + a3 x^3 (least squares): returns (off, g, a3)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size != y.size or np.unique(x).size < 3 or x.size < 4:
        raise FitError("difference fit needs at least 4 points at 3 or more inputs")
    m = np.column_stack([np.ones_like(x), x, x ** 3])
    (off, g, a3), *_ = np.linalg.lstsq(m, y, rcond=None)
    return float(off), float(g), float(a3)


def compose(conv, fol_a, fol_b, sc_d, sc_s, v_br):
    """The model's parameters from the block fits (module docstring)."""
    d0, c1, c2 = conv
    ofa, gfa = fol_a
    ofb, gfb = fol_b
    off_sc_d, g_sc_d, a3_sc = sc_d
    off_sc_s, g_sc_s = sc_s
    gf = 0.5 * (gfa + gfb)
    return {
        "g_d": g_sc_d * gf,
        "g_s": g_sc_s * gf,
        "a3": a3_sc * gf ** 3,
        "off_d": off_sc_d + g_sc_d * (ofa - ofb),
        "off_s": off_sc_s + g_sc_s * (ofa + ofb),
        "c1": c1, "c2": c2, "d0": d0, "v_br": v_br, "noise_uv": 0.0,
    }


def check_valid(vld, vddd):
    """Every V_d read while vld_d was high (above half of vddd)."""
    low = [k + 1 for k, v in enumerate(vld) if not v > 0.5 * vddd]
    if low:
        raise FitError(f"V_d of frames {low} read while vld_d was low")


def worst_error_mv(model, trans):
    """max |model - transistors| over paired lists of V_d, in mV, and its index."""
    if len(model) != len(trans) or not model:
        raise FitError(f"{len(model)} model values against {len(trans)} transistor values")
    errs = [abs(m - t) for m, t in zip(model, trans)]
    if not all(math.isfinite(e) for e in errs):
        raise FitError("a V_d is not finite")
    k = int(np.argmax(errs))
    return 1e3 * errs[k], k


# ---------------------------------------------------------------- decks

def pwl_frames(frames, col, t0, trow):
    """The chain benches' photocurrent PWL: frame 1 from 0, frame k + 1 from tick 73 of row k + 1
    (row 1's tick 0 at t0)."""
    pts = [f"0 {frames[0][col]}p"]
    for k in range(1, len(frames)):
        t = t0 + k * trow + 73 * TK
        pts.append(f"{t:.9g} {frames[k - 1][col]}p {t + 1e-9:.9g} {frames[k][col]}p")
    return "pwl(" + "\n+ ".join(pts) + ")"


def seq_drive_text():
    """benches/inc/seq_drive.spice with the sequencer's image linked into the run folder."""
    text = (ROOT / "benches/inc/seq_drive.spice").read_text()
    if "$ROOT/build/rtl/seq.vvp" not in text:
        raise FitError("benches/inc/seq_drive.spice names no $ROOT/build/rtl/seq.vvp")
    return text.replace("$ROOT/build/rtl/seq.vvp", "./seq.vvp")


def buf_text():
    """The kit's sg13g2_buf_1 (the sequencer's buffers), from its standard-cell netlist."""
    pdk = os.environ.get("PDK_ROOT", "")
    f = pathlib.Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not f.is_file():
        raise FitError(f"no standard-cell netlist at {f}")
    m = re.search(r"^\.subckt sg13g2_buf_1 .*?^\.ends", f.read_text(), re.M | re.S)
    if not m:
        raise FitError("sg13g2_buf_1 not found in the standard-cell netlist")
    return m.group(0)


def head(title, env):
    return "\n".join([
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        buf_text(),
        seq_drive_text(),
    ]) + "\n"


SUPPLIES = """
vdd vdd0 0 {vdd}
rdd vdd0 vdd 1
vddd vddd0 0 {vddd}
rddd vddd0 vddd 1
vrd vrd0 0 {2.0 + 0}
rrd vrd0 vrd 1
vrg vrg0 0 {3.6 + 0}
rrg vrg0 vrg 1
"""

# [spice] init of the chain's configuration, as a command: the follower bias line settles in
# ngspice's operating-point fallback (signoff/foypd.toml gives the reason)
CONTROL_HEAD = """.control
set num_threads=1
set xtrtol=7
optran 1 1 1 100n 200u 0
"""


def core_deck(env):
    """Pixel pair, CDS columns, bias and row-line shifters; row 0 settles (as the chain benches)."""
    t0 = T0
    trow = 20e-6
    n = len(CORE_FRAMES)
    lines = [head("FOYPD model fit: pixel and column conversion (core extracted)", env), SUPPLIES]
    lines.append(f"""
vtsrc vt0 0 0
rtst vt0 vtest 50
ctst vtest 0 20p
cpd_a pd_a 0 5f
cpd_b pd_b 0 5f
xcol_a col_a 0 cparasitic C=1.5p
xcol_b col_b 0 cparasitic C=1.5p
ipa pd_a 0 {pwl_frames(CORE_FRAMES, 0, t0, trow)}
ipb pd_b 0 {pwl_frames(CORE_FRAMES, 1, t0, trow)}
{pixel_ic("xcore")}
* the row and column lines as fpd_top drives them (shifters and wire loads)
xls_rst c_rst rst vddd vrg vrd 0 fpd_lsh
xls_tx c_tx tx vddd vrg vrd 0 fpd_lsh
xls_sel c_sel sel selb vddd vdd 0 fpd_ls
xls_shr c_shr shr shrb vddd vdd 0 fpd_ls
xls_shs c_shs shs shsb vddd vdd 0 fpd_ls
xls_tsta c_tsta tsta tstab vddd vdd 0 fpd_ls
xls_tstb c_tstb tstb tstbb vddd vdd 0 fpd_ls
xw_rst rst 0 cparasitic C=15f
xw_tx tx 0 cparasitic C=15f
xw_sel sel 0 cparasitic C=15f
xw_shr shr 0 cparasitic C=15f
xw_shrb shrb 0 cparasitic C=15f
xw_shs shs 0 cparasitic C=15f
xw_shsb shsb 0 cparasitic C=15f
xcore pd_a pd_b col_a col_b vtest ra sa rb sb rst tx sel shr shrb shs shsb
+ tsta tstab tstb tstbb vbsnk vbsf vdd vrd 0 fpd_core
xbias vdd 0 vbsnk vbsf vbn vbnc vbp vbpc fpd_bias
* the SC stage's load in its idle state: C_A's plate on ra, C_B's on sb (3 pF each, the kit's MIM)
xla ra 0 cap_cmim w=44.72u l=44.72u m=1
xlb sb 0 cap_cmim w=44.72u l=44.72u m=1
xdrv vddd 0 c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb c_prst c_par c_pas c_pbr c_pbs c_pcf2
+ c_colsel vld_d vld_s fpd_drive
""")
    lines.append(CONTROL_HEAD)
    lines.append(f"save v(col_a) v(col_b) v(ra) v(sa) v(rb) v(sb)\ntran 20n {t0 + (n + 1) * trow - 12e-6:.6g}\n")
    for k in range(1, n + 1):
        ts = t0 + k * trow
        lines.append(f"""meas tran bra_{k} find v(col_a) at={ts + 28 * TK - 10e-9:.9g}
meas tran bsa_{k} find v(col_a) at={ts + 70 * TK - 10e-9:.9g}
meas tran brb_{k} find v(col_b) at={ts + 28 * TK - 10e-9:.9g}
meas tran bsb_{k} find v(col_b) at={ts + 70 * TK - 10e-9:.9g}
meas tran ra_{k} find v(ra) at={ts + 75.5 * TK:.9g}
meas tran sa_{k} find v(sa) at={ts + 75.5 * TK:.9g}
meas tran rb_{k} find v(rb) at={ts + 75.5 * TK:.9g}
meas tran sb_{k} find v(sb) at={ts + 75.5 * TK:.9g}
""")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def sc_deck(env, r0):
    """SC stage, bias and its shifters; follower outputs from sources; row 0 settles."""
    tf = 1e-6
    t00 = tf + 51e-9          # row 0's tick 0
    n = len(SC_FRAMES)
    # row k (k = 1..n) reads SC_FRAMES[k - 1]: ra, rb move at tick 15 and sa, sb at tick 50 of
    # row k, while the stage idles (prst, par, pbs on); row 0 sees frame 1's levels
    def src(name, level):
        pts = [f"0 {level(0):.6f}"]
        for k in range(1, n + 1):
            tick = 15 if name in ("ra", "rb") else 50
            t = t00 + k * SC_TROW + tick * TK
            pts.append(f"{t:.9g} {level(max(k - 2, 0)):.6f} {t + 100e-9:.9g} {level(k - 1):.6f}")
        return f"v{name} {name}0 0 pwl(" + "\n+ ".join(pts) + f")\nr{name} {name}0 {name} {R_FOLLOWER}\n"
    lines = [head("FOYPD model fit: SC stage gains, cubic and offset", env), SUPPLIES]
    lines.append(f".include {ROOT / 'spice/fpd_sc.spice'}\n")
    lines.append("vref vref0 0 {vdd/2}\nrref vref0 vref 10\nxcref vref 0 cap_cmim w=816.5u l=816.5u m=1\n")
    lines.append(src("ra", lambda k: r0))
    lines.append(src("sa", lambda k: r0 - SC_FRAMES[k][0]))
    lines.append(src("rb", lambda k: r0))
    lines.append(src("sb", lambda k: r0 - SC_FRAMES[k][1]))
    lines.append(f"""
xwout vout 0 cparasitic C=1.5p
xcnext vout 0 cap_cmim w=25.82u l=25.82u m=1
* bench-only DC paths of the SC stage's high-impedance nodes (benches/inc/env.spice gives why)
rdc_inn xsc.inn vref 10g
rdc_out xsc.out vref 10g
rdc_na xsc.xnet.na vref 10g
rdc_nb xsc.xnet.nb vref 10g
rdc_nf xsc.xnet.nf vref 10g
rdc_vout vout vref 10g
xls_prst c_prst prst prstb vddd vdd 0 fpd_ls
xls_par c_par par parb vddd vdd 0 fpd_ls
xls_pas c_pas pas pasb vddd vdd 0 fpd_ls
xls_pbr c_pbr pbr pbrb vddd vdd 0 fpd_ls
xls_pbs c_pbs pbs pbsb vddd vdd 0 fpd_ls
xls_pcf2 c_pcf2 pcf2 pcf2b vddd vdd 0 fpd_ls
xls_colsel c_colsel colsel colselb vddd vdd 0 fpd_ls
xsc ra sa rb sb vref vout prst prstb par parb pas pasb pbr pbrb pbs pbsb pcf2 pcf2b colsel colselb
+ vbn vbnc vbp vbpc vdd 0 fpd_sc
xbias vdd 0 vbsnk vbsf vbn vbnc vbp vbpc fpd_bias
* vbsnk and vbsf load: the four followers' load gates and two sinks are not in this bench
xdrv vddd 0 c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb c_prst c_par c_pas c_pbr c_pbs c_pcf2
+ c_colsel vld_d vld_s fpd_drive trow={SC_TROW:.6g}
""")
    lines.append(CONTROL_HEAD)
    lines.append(f"save v(vout) v(vref) v(xsc.xnet.na) v(xsc.xnet.nb)\ntran 20n {t00 + n * SC_TROW + 140 * TK:.6g}\n")
    for k in range(1, n + 1):
        ts = t00 + k * SC_TROW
        lines.append(f"""meas tran vd_{k} find v(vout) at={ts + 107 * TK - 10e-9:.9g}
meas tran vs_{k} find v(vout) at={ts + 139 * TK - 10e-9:.9g}
meas tran vref_{k} find v(vref) at={ts + 107 * TK - 10e-9:.9g}
""")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def env_lines():
    """benches/inc/env.spice as this bench includes it: without the schematic core (signoff's
    netlist has the extracted one, as signoff leaves it out of a deck) and without the sequencer
    (head() adds it, linked into the run folder), $ROOT filled in."""
    keep = []
    for line in (ROOT / "benches/inc/env.spice").read_text().splitlines():
        if line.startswith(".include"):
            inc = line.split()[1].replace("$ROOT", str(ROOT))
            if inc.endswith(("fpd_col.spice", "fpd_core.spice")):
                continue           # the core comes extracted from $SIGNOFF_NETLIST
            if inc.endswith("seq_drive.spice"):
                continue           # in head(), with the sequencer linked into the run folder
            line = f".include {inc}"
        keep.append(line)
    return keep


def chain_deck(env):
    """The whole chain: benches/inc/env.spice without the schematic core (signoff's netlist has the
    extracted one), over FRAMES."""
    t0 = T0
    trow = 20e-6
    n = len(FRAMES)
    keep = env_lines()
    rows = ROOT / "benches/inc/rows.ctl"
    if not rows.is_file():
        raise FitError("benches/inc/rows.ctl is missing")
    lines = [head("FOYPD model fit: the whole chain (core extracted) over the model's frames", env)]
    lines.append("\n".join(keep) + "\n")
    lines.append(f"""vtsrc vt0 0 0
ipa pd_a 0 {pwl_frames(FRAMES, 0, t0, trow)}
ipb pd_b 0 {pwl_frames(FRAMES, 1, t0, trow)}
{pixel_ic("xdut.xcore")}
xdrv vddd 0 c_rst c_tx c_sel c_shr c_shs c_tsta c_tstb c_prst c_par c_pas c_pbr c_pbs c_pcf2
+ c_colsel vld_d vld_s fpd_drive
""")
    lines.append(CONTROL_HEAD)
    lines.append("save v(col_a) v(col_b) v(xdut.ra) v(xdut.sa) v(xdut.rb) v(xdut.sb) v(vout) v(vref) v(vld_d)\n")
    lines.append(f"tran 20n {t0 + n * trow + 15e-6:.6g}\n")
    lines.append(f"let nrows = {n}\nlet t0c = {t0}\nlet trowc = {trow}\n")
    lines.append(f"source {rows}\n.endc\n.end\n")
    return "".join(lines)


# ---------------------------------------------------------------- running

def noise_deck(env):
    """benches/noise.spice under this bench's header and netlist (and the kit's buffer, which its
    controls go through): its include of benches/inc/env.spice as env_lines() gives it (the core
    extracted), $ROOT filled in as signoff does for a deck."""
    text = (ROOT / "benches/noise.spice").read_text()
    title, _, body = text.partition("\n")
    inc = ".include $ROOT/benches/inc/env.spice"
    if body.count(inc) != 1:
        raise FitError(f"benches/noise.spice has not one line {inc!r}")
    body = body.replace(inc, "\n".join(env_lines()))
    return "\n".join([title, f".include {env['header']}", f".include {env['netlist']}",
                       buf_text(), body.replace("$ROOT", str(ROOT))])


def noise_uv(figs):
    """The read-noise estimate (uV rms) from the noise deck's six terms, as its row reads it."""
    try:
        return measure.bench_noise(figs)["out_uv"]
    except measure.MeasureError as e:
        raise FitError(f"noise: {e}") from None


def start(deck_text, name, run_dir):
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    log = open(run_dir / f"{name}.log", "w")
    p = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=run_dir, stdout=log,
                         stderr=subprocess.STDOUT)
    return p, log


def finish(p, log, name, run_dir):
    rc = p.wait()
    log.close()
    text = (run_dir / f"{name}.log").read_text(errors="replace")
    bad = [l for l in text.splitlines()
           if re.match(r"\s*(error|Error|ERROR)\b", l) or "simulation(s) aborted" in l
           or "timestep too small" in l or "measure" in l and "failed" in l]
    if rc != 0 or bad:
        raise FitError(f"{name}: ngspice exit {rc}; " + "; ".join(bad[:3]))
    return parse_figures(text)


def compile_tb(tb, vvp):
    """Icarus: model/TB (tb_rows.sv or tb_pol.sv) with the model and the sequencer, into vvp."""
    r = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(vvp),
                        str(ROOT / "model" / tb), str(ROOT / "model/fpd_model.sv"),
                        str(ROOT / "rtl/fpd_seq.sv")], capture_output=True, text=True)
    if r.returncode != 0:
        raise FitError(f"iverilog {tb} failed: {r.stderr[-400:]}")


def run_model(params, frames, vref, run_dir):
    """Icarus: the sequencer and the model over frames; returns its figures."""
    f = run_dir / "model_frames.txt"
    f.write_text("".join(f"{a * 1e-12:.6e} {b * 1e-12:.6e}\n" for a, b in frames))
    vvp = run_dir / "model.vvp"
    compile_tb("tb_rows.sv", vvp)
    args = [f"+frames={f}", f"+vref={vref:.9g}"] + [f"+{k}={v:.9g}" for k, v in params.items()]
    r = subprocess.run(["vvp", "-n", str(vvp)] + args, cwd=run_dir, capture_output=True,
                       text=True)
    (run_dir / "model.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise FitError(f"model run failed: {r.stdout[-300:]} {r.stderr[-300:]}")
    return parse_figures(r.stdout)


def main():
    try:
        env = {"dir": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
               "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": os.environ["SIGNOFF_VDD"]}
    except KeyError as e:
        print(f"model_fit: error: {e.args[0]} is not set (run as signoff's command bench)")
        return 2
    run_dir = pathlib.Path(env["dir"])
    running = []
    try:
        vvp = ROOT / "build/rtl/seq.vvp"
        if not vvp.is_file():
            raise FitError("build/rtl/seq.vvp is missing (make rtl)")
        link = run_dir / "seq.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(vvp)
        vdd = float(env["vdd"])

        # the chain and the core block at once, then the SC block (two simulations at a time)
        pc = start(chain_deck(env), "chain", run_dir)
        running.append(pc[0])
        pk = start(core_deck(env), "core", run_dir)
        running.append(pk[0])
        core = finish(*pk, "core", run_dir)
        n = len(CORE_FRAMES)
        q, dl, xa, xb, da, db, vbr, r0 = [], [], [], [], [], [], [], []
        for k in range(1, n + 1):
            bra, bsa, brb, bsb, ra, sa, rb, sb = need(
                core, [f"{s}_{k}" for s in ("bra", "bsa", "brb", "bsb", "ra", "sa", "rb", "sb")],
                "core")
            ia, ib = CORE_FRAMES[k - 1]
            q += [ia * 1e-12 * T_INT * 1e15, ib * 1e-12 * T_INT * 1e15]
            dl += [bra - bsa, brb - bsb]
            da.append(bra - bsa)
            db.append(brb - bsb)
            xa.append(ra - sa)
            xb.append(rb - sb)
            vbr += [bra, brb]
            r0 += [ra, rb]
        conv = fit_conversion(q, dl)
        # both columns are one drawn cell: one line through both columns' points (fitted apart,
        # their intercepts differ by the curvature between the photocurrents each one sampled,
        # which the difference would turn into a false offset of about 0.8 mV at tt)
        fol = fit_line(da + db, xa + xb, "follower")
        fol_a = fol_b = fol
        r0m = float(np.mean(r0))

        ps = start(sc_deck(env, r0m), "sc", run_dir)
        running.append(ps[0])
        pn = start(noise_deck(env), "noise", run_dir)
        running.append(pn[0])
        sc = finish(*ps, "sc", run_dir)
        m = len(SC_FRAMES)
        vd = need(sc, [f"vd_{k}" for k in range(1, m + 1)], "sc")
        vs = need(sc, [f"vs_{k}" for k in range(1, m + 1)], "sc")
        vr = need(sc, [f"vref_{k}" for k in range(1, m + 1)], "sc")
        xd = [a - b for a, b in SC_FRAMES]
        xs = [a + b for a, b in SC_FRAMES]
        sc_d = fit_odd_cubic(xd, [v - r for v, r in zip(vd, vr)])
        sc_s = fit_line(xs, [v - r for v, r in zip(vs, vr)], "sum")

        params = compose(conv, fol_a, fol_b, sc_d, sc_s, float(np.mean(vbr)))
        noise = noise_uv(finish(*pn, "noise", run_dir))
        # the fitted parameters, noise term included, as the model's plusargs for the make
        # targets on the model; the comparison below runs the model silent (noise_uv 0)
        (run_dir / "model_params.args").write_text(
            "".join(f"+{k}={v:.9g}\n" for k, v in {**params, "noise_uv": noise}.items()))

        chain = finish(*pc, "chain", run_dir)
        nf = len(FRAMES)
        vd_t = need(chain, [f"vd_{k}" for k in range(1, nf + 1)], "chain")
        vref_t = need(chain, [f"vref_{k}" for k in range(1, nf + 1)], "chain")
        # each V_d must have been read while the sequencer's vld_d was high
        vddd = float(os.environ["SIGNOFF_VDDD"])
        vld = need(chain, [f"vld_{k}" for k in range(1, nf + 1)], "chain")
        check_valid(vld, vddd)

        mod = run_model(params, FRAMES, vdd / 2, run_dir)
        vd_m = need(mod, [f"vd_{k}" for k in range(1, nf + 1)], "model")
        # the model's vref is the bench's source, vdd/2; the chain's vref node sits on it
        err, k = worst_error_mv(vd_m, vd_t)
    except (FitError, OSError, ValueError, KeyError, subprocess.CalledProcessError) as e:
        print(f"model_fit: error: {e}")
        for p in running:               # this bench's own simulations, by their process
            if p.poll() is None:
                p.kill()
                p.wait()
        return 1

    print(f"# model fit at {os.environ.get('SIGNOFF_CORNER', '?')}: conversion d0 c1 c2 = "
          f"{conv[0]:.6g} V, {conv[1]:.6g} V/fC, {conv[2]:.6g} V/fC^2; follower o_f = "
          f"{1e3 * fol[0]:.3f} mV, G_f = {fol[1]:.5f}; SC g_sc_d = {sc_d[1]:.5f}, a3_sc = "
          f"{sc_d[2]:.5g}, off_sc_d = {1e3 * sc_d[0]:.3f} mV, g_sc_s = {sc_s[1]:.5f}, "
          f"off_sc_s = {1e3 * sc_s[0]:.3f} mV")
    for j, ((ia, ib), a, b, r) in enumerate(zip(FRAMES, vd_m, vd_t, vref_t), 1):
        print(f"# frame {j} ({ia}, {ib}) pA: V_d model {a:.6f} V, transistors {b:.6f} V "
              f"(vref node {r:.6f}), {1e3 * (a - b):+.3f} mV")
    for name in ("g_d", "g_s", "a3", "c1", "c2", "v_br"):
        print(f"fit_{name} = {params[name]:.6g}")
    print(f"fit_off_d_mv = {1e3 * params['off_d']:.4f}")
    print(f"fit_off_s_mv = {1e3 * params['off_s']:.4f}")
    print(f"fit_d0_mv = {1e3 * params['d0']:.4f}")
    print(f"fit_noise_uv = {noise:.2f}")
    print(f"err_frame = {k + 1}")
    print(f"err_mv = {err:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
