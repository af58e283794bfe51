#!/usr/bin/env python3
"""doc/tuning.png: the line's 16 band tuning curves (stage delay against vctrl) at one corner.

Bench `model` draws it into its run folder (tuning.png) at every corner; doc/tuning.png is the tt one.
Run alone, it reads the block measurements that bench `model` saved (its run folder's
cosim/blocks.pkl: the line tables of model/blocks.py). It draws, for each band code, the stage delay tau(code, V) as the loop
model uses it (model/loop.py, Line.tau: interpolated in 1/I_u between the measured control voltages),
the measured points (filled: timed in the line deck; open: from the stage's form fitted at that
voltage), the window comparator's lo and hi thresholds and the stage delays T/N that each N locks to.

usage: model/plot_tuning.py [BLOCKS.pkl] [--out doc/tuning.png] [--run "what made it"]
"""
import argparse
import pickle
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop as lp  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "build/signoff/amrift/spec/model/tt_025C_1v80/cosim/blocks.pkl"


def draw(data, out, run=None):
    """The tuning curves of the block measurements DATA into the PNG file OUT; RUN names the run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    line = lp.Line(data["line"], data["step"])
    win = data["win"]
    vmax = float(line.v_dc[-1])
    v = np.linspace(0.0, vmax, 181)
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    cmap = plt.get_cmap("viridis")
    for c in range(16):
        tau = np.array([line.tau(c, x) for x in v]) * 1e12
        tau[~np.isfinite(tau)] = np.nan
        ax.plot(v, tau, color=cmap(c / 15), lw=1.0, label=str(c) if c in (0, 5, 10, 15) else None)
        meas = data["line"].get("measured")
        for j, vl in enumerate(line.v_lev):
            t = line.tau_lev[c, j]
            if np.isnan(t):
                continue
            filled = meas is None or bool(meas[c, j])
            ax.plot(vl, t * 1e12, "o", ms=2.5, color=cmap(c / 15), mfc=cmap(c / 15) if filled else "none", mew=0.6)
    for n in (8, 7, 6, 5):
        ax.axhline(lp.T_REF / n * 1e12, color="0.5", lw=0.6, ls=":")
        ax.text(vmax * 0.99, lp.T_REF / n * 1e12 + 8, f"T/{n}", ha="right", va="bottom", fontsize=7, color="0.35")
    for k in ("lo", "hi"):
        ax.axvline(0.5 * (win[f"{k}_up"] + win[f"{k}_dn"]), color="0.3", lw=0.8, ls="--")
    ax.set_ylim(200, 2300)
    ax.set_xlim(0, vmax)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("stage delay (ps)")
    ax.legend(title="band code", fontsize=7, title_fontsize=7, loc="upper right", bbox_to_anchor=(1.0, 0.86))
    ax.grid(True, lw=0.3, alpha=0.5)
    title = "Amrift line: band tuning curves (window lo..hi dashed)"
    ax.set_title(title, fontsize=9)
    if run:
        fig.text(0.01, 0.005, run, fontsize=6, color="0.3")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(out)
    plt.close(fig)
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("pkl", nargs="?", default=str(DEFAULT))
    ap.add_argument("--out", default=str(ROOT / "doc/tuning.png"))
    ap.add_argument("--run", default=None, help="the run that made the measurements (printed under the plot)")
    a = ap.parse_args()
    with open(a.pkl, "rb") as f:
        data = pickle.load(f)
    print(f"wrote {draw(data, a.out, a.run)}")


if __name__ == "__main__":
    main()
