#!/usr/bin/env python3
"""Write the model header of one corner of the specification, for decks run by hand.

The corners come from signoff/amrift.limits.toml. The header loads the same sections of the
kit's combined sky130.lib.spice that the sign-off loads, with the slow and fast corners' resistor
and capacitor corners swapped in, and sets .temp and the parameter vdd.

usage: corner.py CORNER [--mismatch]      (prints the header on standard output)
"""
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def corners():
    table = tomllib.loads((ROOT / "signoff/amrift.limits.toml").read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def _section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(name, mismatch=False):
    corner = corners()[name]
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(_section(lib, corner["process"] + ("_mm" if mismatch else "")))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return f"{text}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n"


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in corners():
        sys.exit(f"usage: corner.py CORNER [--mismatch]; corners: {', '.join(corners())}")
    sys.stdout.write(header(sys.argv[1], "--mismatch" in sys.argv))
