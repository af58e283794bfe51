#!/usr/bin/env python3
"""Plot the lock transient of the loop bench: vctrl and the true delay error per reference cycle.

usage: plot_lock.py RUNS_FOLDER OUT.png
RUNS_FOLDER holds one folder per run of the loop bench (signoff's spec/loop), each with run.log
(the bench's printed figures: cycle_err_pct_K, the true delay of cycle K's edge followed through the
line) and lock.txt (wrdata of vctrl against time; cycle 0's reference edge rises at 2 T,
benches/lib/loopnet.inc). Each run is a line.
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

T = 5e-9


def main(folder, out):
    runs = sorted(path.parent for path in Path(folder).glob("*/run.log"))
    if not runs:
        sys.exit(f"plot_lock: no run.log under {folder}")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for run in runs:
        text = (run / "run.log").read_text(errors="replace")
        errors = {int(k): float(v) for k, v in re.findall(r"(?m)^cycle_err_pct_(\d+) = (\S+)", text)}
        if not errors or not (run / "lock.txt").exists():
            sys.exit(f"plot_lock: {run} has no per-cycle errors or no lock.txt")
        label = run.name.replace("_", " ")
        data = np.loadtxt(run / "lock.txt")
        top.plot(data[:, 0] / T - 2, data[:, 1], lw=0.8, label=label)
        cycles = sorted(errors)
        bottom.semilogy(cycles, [max(errors[k], 1e-3) for k in cycles], ".-", lw=0.8, label=label)
    top.set_ylabel("vctrl (V)")
    top.set_title("Amrift loop bench: factor 4, switched to 2.5 at cycle 15")
    bottom.axhline(2, color="k", ls="--", lw=0.6)
    bottom.set_ylabel("true |d - T| / T (%)")
    bottom.set_xlabel("reference cycle")
    bottom.set_xlim(-2, 46)
    top.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
