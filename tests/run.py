#!/usr/bin/env python3
"""Bench `logic`: the checks of the SystemVerilog logic (rtl/, top amrift_ctrl).

Runs, from the project's root, in $SIGNOFF_DIR (or build/logic/tests when run by hand):
- lint: `verilator --lint-only -Wall` on rtl/*.sv, clean (no warning, no error);
- synth: Yosys reads the logic (read_slang) and synthesises it (`synth -top amrift_ctrl`), with
  no latch and no check problem; prints the cell count;
- the cocotb tests of tests/test_ctrl.py in Icarus, each a test.
Prints `failed = N` (checks and tests that failed) and `tests = M`, the names of those that
failed, and the latency of the 56 factor changes. Exits non-zero only if the simulation could not
run (no build, no results).
"""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTS = os.path.join(ROOT, "tests")
RTL_ORDER = ["amrift_rstsync.sv", "amrift_clkdiv.sv", "amrift_sync2.sv", "amrift_factor_sync.sv",
             "amrift_fdec.sv", "amrift_window.sv", "amrift_lockmon.sv", "amrift_seq.sv",
             "amrift_ctrl.sv"]


def rtl_files():
    files = [os.path.join(ROOT, "rtl", f) for f in RTL_ORDER]
    extra = sorted(set(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                       if f.endswith(".sv")) - set(files))
    return files + extra


def lint(work):
    if not shutil.which("verilator"):
        return False, "verilator not found"
    p = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "amrift_ctrl",
                        *rtl_files()], capture_output=True, text=True, cwd=work)
    out = p.stdout + p.stderr
    with open(os.path.join(work, "lint.log"), "w") as f:
        f.write(out)
    bad = [l for l in out.splitlines() if l.startswith("%Warning") or l.startswith("%Error")]
    return p.returncode == 0 and not bad, "; ".join(bad[:5]) or f"exit {p.returncode}"


def synth(work):
    if not shutil.which("yosys"):
        return False, "yosys not found", None
    script = (f"read_slang {' '.join(rtl_files())} --top amrift_ctrl; "
              "synth -top amrift_ctrl; check -assert; select -assert-none t:$dlatch t:$_DLATCH_*; "
              "stat")
    p = subprocess.run(["yosys", "-q", "-l", os.path.join(work, "yosys.log"), "-p", script],
                       capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, "yosys.log")) as f:
        log = f.read()
    cells = None
    m = re.findall(r"^\s+(\d+) cells$", log, re.M)
    if m:
        cells = int(m[-1])
    return p.returncode == 0, (p.stderr.strip().splitlines() or ["exit %d" % p.returncode])[-1], cells


def cocotb_tests(work):
    sys.path.insert(0, TESTS)
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    build = os.path.join(work, "sim_build")
    runner.build(sources=rtl_files(), hdl_toplevel="amrift_ctrl", build_dir=build,
                 timescale=("1ns", "1ps"), always=True, log_file=os.path.join(work, "build.log"))
    results = os.path.join(work, "results.xml")
    if os.path.exists(results):
        os.remove(results)
    runner.test(test_module="test_ctrl", hdl_toplevel="amrift_ctrl", build_dir=build,
                test_dir=work, results_xml=results, timescale=("1ns", "1ps"),
                extra_env={"AMRIFT_LOGIC_OUT": work, "COCOTB_RANDOM_SEED": "1"},
                log_file=os.path.join(work, "sim.log"))
    tree = ET.parse(results)
    out = []
    for tc in tree.iter("testcase"):
        failed = tc.find("failure") is not None or tc.find("error") is not None
        out.append((tc.get("name"), failed))
    return out


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "tests")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    checks = []

    ok, why = lint(work)
    checks.append(("lint_verilator", ok))
    print(f"lint (verilator -Wall): {'clean' if ok else 'FAILED: ' + why}")

    ok, why, cells = synth(work)
    checks.append(("synth_yosys", ok))
    print(f"yosys read_slang + synth: {'ok' if ok else 'FAILED: ' + why}")
    if cells is not None:
        print(f"synth_cells = {cells}")

    try:
        tests = cocotb_tests(work)
    except Exception as e:           # the simulation could not run
        print(f"Error: the cocotb simulation did not run: {e}")
        print(f"failed = {sum(1 for _, ok in checks if not ok)}")
        return 2
    if not tests:
        print("Error: the cocotb simulation gave no results")
        return 2
    checks += [(name, not failed) for name, failed in tests]

    lat = os.path.join(work, "latency.json")
    if os.path.exists(lat):
        with open(lat) as f:
            d = json.load(f)
        print(f"latency_write_to_req_max_ns = {d['req_max']:.1f}")
        print(f"latency_write_to_apply_max_ns = {d['apply_max']:.1f}")
        print(f"latency_write_to_apply_min_ns = {d['apply_min']:.1f}")
    for name, ok in checks:
        print(f"{'pass' if ok else 'FAIL'}  {name}")
    failed = [n for n, ok in checks if not ok]
    if failed:
        print("failed: " + ", ".join(failed))
    print(f"failed = {len(failed)}")
    print(f"tests = {len(checks)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
