#!/usr/bin/env python3
"""Sizing tables of the kit: run benches/gmid.sp and benches/delay.sp at one corner and write doc/tables.md.

gmid.sp sweeps nfet_01v8 and pfet_01v8 (W = 2 um, |VDS| = 0.9 V, L = 0.15 to 1 um) and prints, at fixed
gm/ID, the current density ID/W, |VGS|, gm/gds and fT. delay.sp prints the minimum inverter's delay at
fan-out 1 and 4 and the gate capacitance per um of width from a charge measure. Both run through
benches/unit.sh (the corner's models in front, one ngspice thread) in build/tables/CORNER/.

usage: tables.py [--corner CORNER] [--out FILE]
  CORNER defaults to tt_025C_1v80; FILE defaults to doc/tables.md at tt and to
  build/tables/CORNER/tables.md at the other corners (only the typical table is kept in doc/).
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEVICES = [(t, l) for t in "np" for l in (150, 300, 500, 1000)]
GMID = (4, 6, 8, 10, 12, 14, 16, 18, 20, 22)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) *= *(\S+)\s*$")


def run(bench, corner):
    """Run one bench at a corner; return its figures {name: value}. Exit on a failed run."""
    rundir = ROOT / "build/tables" / corner / bench
    proc = subprocess.run([str(ROOT / "benches/unit.sh"), str(ROOT / f"benches/{bench}.sp"), corner,
                           str(rundir)], capture_output=True, text=True)
    if proc.returncode:
        sys.exit(f"tables.py: benches/{bench}.sp failed at {corner}:\n{proc.stdout}{proc.stderr}")
    figures = {}
    for line in proc.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def need(figures, name):
    if name not in figures:
        sys.exit(f"tables.py: figure {name} missing from the bench output")
    return figures[name]


def gmid_tables(fig):
    out = ["## Threshold and gm/ID range (W = 2 um, |VDS| = 0.9 V, VSB = 0)", "",
           "Vth model: the model's threshold at |VGS| = 0.9 V. Vth cc: |VGS| at ID = 100 nA·W/L. "
           "gm/ID max: the peak above |VGS| = 0.2 V; gm/ID points above 0.95 of it are left out below. "
           "The pfet model's gm/ID has a shelf near 17.5 S/A (|VGS| 0.8 to 0.95 V at L ≥ 0.3 um), so its "
           "points above the shelf lie in deep weak inversion at nA/um: they are marked (deep) and are not "
           "for sizing.", "",
           "| device | L (um) | Vth model (V) | Vth cc (V) | gm/ID max (S/A) |", "|---|---|---|---|---|"]
    for t, l in DEVICES:
        d = f"{t}{l}"
        out.append(f"| {t}fet_01v8 | {l / 1000:g} | {need(fig, d + '_vth_model'):.3f} | "
                   f"{need(fig, d + '_vth_cc'):.3f} | {need(fig, d + '_gmid_max'):.1f} |")
    for t, l in DEVICES:
        d = f"{t}{l}"
        out += ["", f"## {t}fet_01v8, L = {l / 1000:g} um", "",
                "| gm/ID (S/A) | ID/W (uA/um) | \\|VGS\\| (V) | gm/gds | fT (GHz) |", "|---|---|---|---|---|"]
        for g in GMID:
            if f"{d}_g{g}_idw" not in fig:
                continue
            deep = " (deep)" if fig[f"{d}_g{g}_idw"] < 0.05 else ""
            out.append(f"| {g}{deep} | {fig[f'{d}_g{g}_idw']:.3g} | {fig[f'{d}_g{g}_vgs']:.3f} | "
                       f"{fig[f'{d}_g{g}_gain']:.3g} | {fig[f'{d}_g{g}_ft']:.3g} |")
    out += ["", "## res_high_po_0p35 (0.5 V across)", "", "| figure | value |", "|---|---|",
            f"| resistance per um of length (Ohm/um) | {need(fig, 'res_ohm_um'):.1f} |",
            f"| fixed part, heads and contacts (Ohm) | {need(fig, 'res_head_ohm'):.0f} |"]
    return out


def delay_tables(fig):
    out = ["", "## Minimum inverter (Wn 0.42 um, Wp 1 um, L 0.15 um)", "",
           "Delays 50 % to 50 %, edges 20 to 80 %; input edge from a minimum inverter at the same fan-out. "
           "fo4j repeats fan-out 4 with drawn drain areas (AD = 0.29·W); the other rows have none, as the "
           "cells write their devices.", "",
           "| load | tpHL (ps) | tpLH (ps) | fall (ps) | rise (ps) |", "|---|---|---|---|---|"]
    for k in ("fo1", "fo4", "fo4j"):
        out.append(f"| {k} | {need(fig, k + '_tphl_ps'):.1f} | {need(fig, k + '_tplh_ps'):.1f} | "
                   f"{need(fig, k + '_tf_ps'):.1f} | {need(fig, k + '_tr_ps'):.1f} |")
    out += ["", "## Gate capacitance (charge over a 0 to VDD gate swing, drain, source and body held)", "",
            "| figure | value |", "|---|---|",
            f"| nfet, L 0.15 um (fF per um of W) | {need(fig, 'cg_n_ff_um'):.3f} |",
            f"| pfet, L 0.15 um (fF per um of W) | {need(fig, 'cg_p_ff_um'):.3f} |",
            f"| nfet, L 1 um (fF per um²) | {need(fig, 'cg_n1_ff_um2'):.3f} |",
            f"| pfet, L 1 um (fF per um²) | {need(fig, 'cg_p1_ff_um2'):.3f} |",
            f"| minimum inverter input, fan-out 4, Miller included (fF) | {need(fig, 'cin_inv_ff'):.3f} |"]
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--out")
    args = parser.parse_args()
    out = Path(args.out) if args.out else (
        ROOT / "doc/tables.md" if args.corner == "tt_025C_1v80" else ROOT / "build/tables" / args.corner / "tables.md")
    gmid, delay = run("gmid", args.corner), run("delay", args.corner)
    lines = [f"Generated by model/tables.py from benches/gmid.sp and benches/delay.sp at {args.corner}; "
             "do not edit by hand.", "", f"# Kit sizing tables, {args.corner}", ""]
    lines += gmid_tables(gmid) + delay_tables(delay)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")


if __name__ == "__main__":
    main()
