#!/usr/bin/env python3
"""Plot the chain bench's output line: vout and vref over the three frames, with the instants
where the difference (vld_d) and the sum (vld_s) are valid.

    python3 tools/plot_chain.py CHAIN_WAVE_TXT OUT_PNG

CHAIN_WAVE_TXT is what benches/chain.spice writes with wrdata: pairs of columns (time, value) for
v(vout), v(vref), v(vld_d), v(vld_s).
"""
import sys


def read_wave(path):
    rows = []
    with open(path) as fh:
        for line in fh:
            parts = line.split()
            if not parts:
                continue
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                continue  # a header line
            if len(vals) != 8:
                raise ValueError(f"{path}: expected 8 columns, got {len(vals)}")
            rows.append(vals)
    if not rows:
        raise ValueError(f"{path}: no data")
    cols = list(zip(*rows))
    return {"t": cols[0], "vout": cols[1], "vref": cols[3], "vld_d": cols[5], "vld_s": cols[7]}


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w = read_wave(argv[0])
    t = [x * 1e6 for x in w["t"]]
    fig, ax = plt.subplots(figsize=(8, 3.6), dpi=100)
    ax.plot(t, w["vout"], lw=0.8, label="vout")
    ax.plot(t, w["vref"], lw=0.8, ls="--", label="vref")
    for key, mark, name in (("vld_d", "v", "V_d at vld_d"), ("vld_s", "^", "V_s at vld_s")):
        xs, ys = [], []
        v = w[key]
        for i in range(1, len(v)):
            if v[i - 1] > 0.6 and v[i] <= 0.6:  # falling edge of the valid flag
                xs.append(t[i - 1])
                ys.append(w["vout"][i - 1])
        ax.plot(xs, ys, mark, ms=7, label=name)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("FOYPD chain at tt (core extracted): rows 0-1 after reset, then frames (250,100), (100,250), (175,175) pA",
                 fontsize=9)
    ax.legend(fontsize=8, loc="lower left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
