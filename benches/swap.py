#!/usr/bin/env python3
"""Run the loop deck with some blocks on transistors and the rest as behavioural stand-ins.

The order of the work closes the loop on behavioural blocks first and swaps them for transistors one
at a time (Amrift architecture; this project's issue on the first-cut loop). This writes a copy of
cells/amrift.spice whose .include lines point at cells/ for the blocks named and at benches/behav/
for the rest, and a copy of the deck that includes it, then runs it with benches/unit.sh.

usage: swap.py [--deck benches/loop.sp] [--corner C] [--dir RUNDIR] [BLOCK ...] [-- NAME=VALUE ...]
BLOCK: all, or any of bias refrx line dff lockdet swdet retime pfd reshaper cp wincmp combiner outbuf
(line is lbias, dcell, fbmux and vcdl together).
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = {"bias": ["bias"], "refrx": ["refrx"], "line": ["lbias", "dcell", "fbmux", "vcdl"], "dff": ["dff"],
          "lockdet": ["lockdet"], "swdet": ["swdet"], "retime": ["retime"], "pfd": ["pfd"],
          "reshaper": ["reshaper"], "cp": ["cp"], "wincmp": ["wincmp"], "combiner": ["combiner"], "outbuf": ["outbuf"]}


def main():
    argv = sys.argv[1:]
    params = argv[argv.index("--") + 1:] if "--" in argv else []
    argv = argv[:argv.index("--")] if "--" in argv else argv
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", default="benches/loop.sp")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--dir")
    parser.add_argument("blocks", nargs="*")
    args = parser.parse_args(argv)
    real = set(BLOCKS) if "all" in args.blocks else set(args.blocks)
    if unknown := real - set(BLOCKS):
        sys.exit(f"unknown blocks: {', '.join(sorted(unknown))}")
    name = "-".join(sorted(real)) if real != set(BLOCKS) else "all"
    folder = Path(args.dir).resolve() if args.dir else Path(ROOT / "build/swap" / f"{Path(args.deck).stem}-{name or 'behav'}-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    top = (ROOT / "cells/amrift.spice").read_text()
    cells = {cell: block for block, names in BLOCKS.items() for cell in names}
    behav = [f".include {ROOT}/benches/behav/digital.spice"]

    def include(match):
        cell = match[1]
        if cells[cell] in real:
            return f".include {ROOT}/cells/{cell}.spice"
        if cell == "vcdl" or cells[cell] != "line":
            return f".include {ROOT}/benches/behav/{cell}.spice"
        return "* (behavioural line: no " + cell + ")"

    top = re.sub(r"(?m)^\.include (\w+)\.spice$", include, top)
    (folder / "amrift_mix.spice").write_text("\n".join(behav) + "\n" + top)
    deck = (ROOT / args.deck).read_text().replace("$ROOT/cells/amrift.spice", str(folder / "amrift_mix.spice"))
    (folder / "deck_in.sp").write_text(deck)
    return subprocess.call([str(ROOT / "benches/unit.sh"), str(folder / "deck_in.sp"), args.corner, str(folder / "run"), *params])


if __name__ == "__main__":
    sys.exit(main())
