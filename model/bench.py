#!/usr/bin/env python3
"""Benches `model` and `compare` (signoff/amrift.toml): the Amrift loop model at one corner.

    model/bench.py model      rows bandwidth, bandwidth_typical, band_search, relock_time, random_jitter
    model/bench.py compare    row model_match

Run by signoff from the project's root, once a corner, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_DIR. It measures the blocks at the corner in short ngspice decks (model/blocks.py; no shared
results, no cache), builds the sampled loop (model/loop.py) and prints figures as `name = number`.
Any simulation or measure that fails makes it exit non-zero.

model:
- search_failed: the logic (rtl/, in Icarus through cocotb, model/cosim/) with the loop model, cold
  start: stage counts whose band search raised search_fail;
- relock_ns: the worst over the 56 ordered factor changes from lock (an Euler circuit of the 8
  factors), each written 0.1 ns after a tick edge (the longest latency), from the write to the last
  reference edge whose arriving edge's true delay is off by more than 2 % of T; at the stored lock
  points (relock_nominal_ns) and with them moved to the window's edges 30 mV inside, N = 8 and 6 at
  one edge and 7 and 5 at the other, both ways (relock_edges_in_a/b_ns; design review DR-4); a
  change not settled 3 us after its write counts as 3 us (unsettled_*). The same with the lock
  points 30 mV outside is printed apart (relock_edges_out_a/b_ns, not in relock_ns), and every
  scenario's loss-of-lock count (lol_*);
- bw_mhz, once for each N (8, 7, 6, 5): f_bw = -f_ref ln(1 - beta) / 2 pi, beta = dQ/de K_dl / C at
  that N's stored code and lock point (dQ/de measured at that N, K_dl from the line tables, C
  measured); beside them (not judged) beta_N and bw_N at lock points near the window's low, middle
  and high (design review DR-6);
- large_gain_N: the large-error gain (DR-5): over a pull-in from +-0.3 T to 0.02 T at N's lock code
  (or the nearest code whose range reaches the start's delay, pull_*_code; if none does, from the
  farthest delay a code reaches at vctrl = 0 or VDD, pull_*_start_pct = e0), 1 - (0.02/e0)^(1/cycles)
  with e0 = 0.3 T or that start (a start under 0.1 T is left out; -1 when neither is left), the lower
  of the two starts;
- pullin_failed: of the pull-ins from vctrl = 0 and from VDD at each N's lock code (loop alone, 400
  reference periods), those that do not end locked within 2 % of T (design review RL-2);
- beside these (not judged): the blocks as the model took them (bias lines' step response, Q(e)'s
  slope at 0 and +-0.3 T, the lock detector's sampling instant, the window's thresholds), DR-9's
  check (first_order_ratio: a small error's decay per period with the bias lag removed, against
  1 - beta; cell 0 carries vctrl too, so it decays a little faster), err15 from +-0.3 T per N,
  and the CPU time (cpu_min: this process and every child: ngspice, Icarus);
- rj_ps: model/jitter.py's random jitter at 800 MHz (the noise part of the model).
compare: the same block measurements (the line at three control voltages, the pump's small-signal
slope at N = 8 alone), then the corner's whole transistor loop (cells/amrift.spice,
model/decks/compare.sp) started at the N = 8 lock point found on the line alone, factor 4, the
reference stepped by 0.1 T (one long period), and the model on the same step from the same lock
point: match_pct = max over 20 periods of |e_transistors - e_model| as a share of the step.
"""
import json
import math
import os
import pickle
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import loop as lp  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
T = lp.T_REF


def run_name(corner):
    """The run folder, relative to the project's root where it lies inside it (for the plots' labels)."""
    try:
        return str(Path(corner.workdir).resolve().relative_to(ROOT))
    except ValueError:
        return str(corner.workdir)


def say(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def measure(corner, mode="model"):
    """The block measurements at the corner. compare stays within 0.1 T of its lock point, so its line
    tables leave out the lowest control voltage (0.15 VDD, the slowest part of the line deck); it runs
    at N = 8 alone, so the pump's small-signal slope is measured there alone (the model's charge at N
    is Q(e) times slope_N / slope_8: at N = 8 the other slopes are not read)."""
    out = {}
    levels = (0.5, 0.39, 0.61) if mode == "compare" else None
    ns = (8,) if mode == "compare" else (8, 7, 6, 5)
    for name, fn in (("line", lambda c: blocks.measure_line(c, levels)), ("step", blocks.measure_bias_step),
                     ("pump", lambda c: blocks.measure_pump(c, out["line"], ns=ns)), ("ld", blocks.measure_lockdet),
                     ("win", blocks.measure_wincmp)):
        c0 = corner.cpu_s
        out[name] = fn(corner)
        print(f"measured {name}: {corner.cpu_s - c0:.1f} s of ngspice", flush=True)
    out["corner"] = corner.name
    return out


def model_parts(data):
    line = lp.Line(data["line"], data["step"])
    pump = lp.Pump(data["pump"], data["line"])
    return line, pump


def new_loop(data, line, pump, code, n, v):
    return lp.Loop(line, pump, lp.LockDetector(data["ld"]), lp.Window(data["win"]), code=code, n=n, vctrl=v,
                   corner=data.get("corner", "tt"))


def run_alone(data, line, pump, code, n, v, cycles, periods=None):
    """The loop alone (no logic) from vctrl = v: the true delay of each launch, in order."""
    m = new_loop(data, line, pump, code, n, v)
    for k in range(cycles):
        Tk = periods[k] if periods is not None else T
        t = sum(periods[:k]) if periods is not None else k * T
        m.reference(t, Tk, code, n, switch=(k == 0))   # a start as the loop bench's: blank on edge 0
    m.run_until(m.t + 3 * T)
    return m


def errors(m, cycles, periods=None):
    """|d - T_k| / T_k of the edge launched at each reference edge (inf where it never reached fb)."""
    out = []
    for k in range(cycles):
        d = m.delays.get(k)
        Tk = periods[k] if periods is not None else T
        out.append(abs(d - Tk) / Tk if d is not None else math.inf)
    return out


def v_for_delay(line, code, n, d_target):
    """vctrl where the N-stage delay is d_target, or None."""
    f = lambda v: line.delay(code, n, v) - d_target
    a, b = 0.0, float(line.v_dc[-1])
    if not (f(a) > 0 > f(b)):
        return None
    for _ in range(50):
        mid = 0.5 * (a + b)
        a, b = (mid, b) if f(mid) > 0 else (a, mid)
    return 0.5 * (a + b)


def cosim(workdir, data, parts=None):
    """The logic in Icarus with the loop model (model/cosim/test_loop.py): its JSON results."""
    from cocotb_tools.runner import get_runner
    rtl = sorted((ROOT / "rtl").glob("*.sv"), key=lambda p: (p.name == "amrift_ctrl.sv", p.name))
    if not rtl:
        raise RuntimeError("no rtl/*.sv: the logic is missing")
    work = Path(workdir).resolve() / "cosim"
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "blocks.pkl", "wb") as f:
        pickle.dump(data, f)
    out = work / "cosim.json"
    if out.exists():
        out.unlink()
    runner = get_runner("icarus")
    build = work / "sim_build"
    runner.build(sources=rtl, hdl_toplevel="amrift_ctrl", build_dir=build, timescale=("1ns", "1ps"),
                 always=True, log_file=work / "build.log")
    results = work / "results.xml"
    runner.test(test_module="test_loop", hdl_toplevel="amrift_ctrl", build_dir=build,
                test_dir=ROOT / "model" / "cosim", results_xml=results, timescale=("1ns", "1ps"),
                extra_env={"AMRIFT_MODEL_IN": str(work / "blocks.pkl"), "AMRIFT_MODEL_OUT": str(out),
                           "COCOTB_RANDOM_SEED": "1", "PYTHONPATH": str(ROOT / "model"),
                           **({"AMRIFT_COSIM_PARTS": parts} if parts else {}),
                           **({"AMRIFT_COSIM_TRACE": os.environ["AMRIFT_COSIM_TRACE"]}
                              if "AMRIFT_COSIM_TRACE" in os.environ else {})},
                log_file=work / "sim.log")
    if not out.exists():
        raise RuntimeError(f"the cosimulation wrote no results (see {work / 'sim.log'})")
    return json.loads(out.read_text())


def part_model(corner, data):
    line, pump = model_parts(data)
    vdd = corner.vdd
    # ---- the logic with the loop: cold start, 56 changes ----
    t0 = time.time()
    res = cosim(corner.workdir, data)
    print(f"cosim: {time.time() - t0:.1f} s, {res['cycles']} reference periods", flush=True)
    import plot_tuning
    plot_tuning.draw(data, corner.workdir / "tuning.png", f"bench model, {corner.name}, {run_name(corner)}")
    say("search_failed", int(res["search_failed"]))
    lock = {int(n): v for n, v in res["lock"].items()}
    for n in (8, 7, 6, 5):
        if n not in lock or lock[n]["v"] is None:
            raise blocks.MeasureError(f"N = {n}: no stored code with a lock point on the line tables")
        say(f"lock_code_{n}", int(lock[n]["code"]))
        say(f"lock_v_{n}", float(lock[n]["v"]))
    # a change that had not settled by the end of its window (3 us) counts as the window's length:
    # a lower bound, and counted apart
    worst = {}
    for name, changes in res["scenarios"].items():
        r = max(c["relock_ns"] for c in changes)
        worst[name] = r
        say(f"relock_{name}_ns", float(r))
        say(f"unsettled_{name}", int(sum(1 for c in changes if not c.get("settled", True))))
        say(f"lol_{name}", int(sum(c.get("lol", 0) for c in changes)))
        bad = sorted(changes, key=lambda c: -c["relock_ns"])[:3]
        print(f"# {name}: slowest changes " + ", ".join(f"{c['from']}->{c['to']} {c['relock_ns']:.0f} ns" for c in bad))
    rel = max(worst[k] for k in worst if not k.startswith("edges_out"))
    say("relock_ns", float(rel))
    # ---- bandwidth at each N's lock point ----
    cap = pump.cap
    say("cap_pf", cap * 1e12)
    for n in (8, 7, 6, 5):
        code, v = int(lock[n]["code"]), float(lock[n]["v"])
        b = lp.beta(line, pump, code, n, v)
        say(f"beta_{n}", b)
        say(f"kdl_{n}_ns_per_v", line.kdl(code, n, v) * 1e9)
        say(f"dqde_{n}_ua", pump.dqde(n, v) * 1e6)
        say("bw_mhz", lp.bandwidth(b) / 1e6)
    # DR-6: at lock points near the window's low, middle and high (not judged)
    win = data["win"]
    for n in (8, 7, 6, 5):
        for tag, vt in (("lo", win["lo_up"]), ("mid", win["mid_up"]), ("hi", win["hi_dn"])):
            best = None
            for code in range(16):
                v = line.lock_v(code, n)
                if v is not None and (best is None or abs(v - vt) < abs(best[1] - vt)):
                    best = (code, v)
            if best:
                say(f"bw_{n}_{tag}_mhz", lp.bandwidth(lp.beta(line, pump, best[0], n, best[1])) / 1e6)
    # ---- the blocks as the model takes them (DR-5, RL-5) ----
    st = data["step"]
    for k in ("t50_n", "t90_n", "t50_p", "t90_p"):
        say(f"bias_{k}_ns", st[k] * 1e9)
    e, q = pump.e, pump.q
    for tag, e0 in (("pos", 0.3 * T), ("neg", -0.3 * T)):
        say(f"qslope_{tag}_ua", float(np.interp(e0 + 50e-12, e, q) - np.interp(e0 - 50e-12, e, q)) / 100e-12 * 1e6)
    say("qslope_0_ua", pump.slope[8] * 1e6)
    say("lockdet_sigma_ps", data["ld"]["sigma"]["q4"][0] * 1e12)
    say("lockdet_t2d_ps", data["ld"]["t2d"] * 1e12)
    for k in ("lo", "mid", "hi"):
        say(f"win_{k}_up_v", data["win"][f"{k}_up"])
        say(f"win_{k}_dn_v", data["win"][f"{k}_dn"])
    # ---- DR-9's check: with constant periods and no bias lag, a small step decays as a plain
    # first-order loop, e[k+1] = (1 - beta) e[k] ----
    code8, v8 = int(lock[8]["code"]), float(lock[8]["v"])
    b8 = lp.beta(line, pump, code8, 8, v8)
    fast = lp.Line(data["line"], {"t": np.array([0.0, 1e-12]), "s_n": np.array([1.0, 1.0])})
    v1 = v_for_delay(fast, code8, 8, 1.01 * T)
    m = run_alone(data, fast, pump, code8, 8, v1, 25)
    err = [m.delays[k] - T for k in range(25)]
    ratios = [err[k + 1] / err[k] for k in range(3, 10) if abs(err[k]) > 2e-12]
    say("first_order_ratio", float(np.median(ratios)) if ratios else -1.0)
    say("first_order_1_minus_beta", 1 - b8)
    # ---- large-error gain (DR-5) and pull-in (RL-2), the loop alone ----
    failed = 0
    for n in (8, 7, 6, 5):
        code = int(lock[n]["code"])
        gains = []
        for start in (0.3, -0.3):
            tag = "pos" if start > 0 else "neg"
            # the start's delay (1 + start) T on the lock code, else on the nearest code that reaches it
            # (the line's floor and ceiling limit each code's range): the loop pulls in on that code
            # (the line's floor and ceiling limit each code's range), else from the farthest delay any
            # code reaches at vctrl = 0 (or VDD): the gain is then taken over that start's error e0
            c0, v0 = None, None
            for c in sorted(range(16), key=lambda c: (abs(c - code), c)):
                v0 = v_for_delay(line, c, n, (1 + start) * T)
                if v0 is not None and line.lock_v(c, n) is not None:
                    c0 = c
                    break
            if c0 is None:
                v0 = 0.0 if start > 0 else vdd
                cands = [c for c in range(16) if line.lock_v(c, n) is not None]
                if not cands:
                    raise blocks.MeasureError(f"N = {n}: no code has a lock point")
                c0 = max(cands, key=lambda c: abs(line.delay(c, n, v0) - T) if math.isfinite(line.delay(c, n, v0)) else -1)
            e0 = abs(line.delay(c0, n, v0) - T) / T
            say(f"pull_{tag}_{n}_code", c0)
            say(f"pull_{tag}_{n}_start_pct", 100 * e0)
            if e0 < 0.1:     # no code reaches a large error this way: no large-error gain to take
                continue
            m = run_alone(data, line, pump, c0, n, v0, 60)
            err = errors(m, 60)
            k = next((i for i, e in enumerate(err) if e < 0.02), None)
            gains.append(1 - (0.02 / e0) ** (1.0 / k) if k else 0.0)
            say(f"pull_{tag}_{n}_cycles", k if k is not None else -1)
            say(f"err15_{tag}_{n}_pct", 100 * err[15])
        say(f"large_gain_{n}", min(gains) if gains else -1.0)
        for tag, v0 in (("0", 0.0), ("vdd", vdd)):
            m = run_alone(data, line, pump, code, n, v0, 400)
            err = errors(m, 400)
            ok = all(e < 0.02 for e in err[-30:])
            k = next((i for i in range(len(err)) if all(e < 0.02 for e in err[i:])), None)
            say(f"pullin_{tag}_{n}_cycles", k if ok else -1)
            failed += 0 if ok else 1
    say("pullin_failed", failed)
    # ---- random jitter (model/jitter.py) ----
    import jitter
    code, v = int(lock[8]["code"]), float(lock[8]["v"])
    loopd = {"f_ref": 1 / T, "N": 8, "band": code, "vctrl": v, "C": cap, "beta": lp.beta(line, pump, code, 8, v),
             "dQde": pump.dqde(8, v), "K_dl": line.kdl(code, 8, v), "header": str(corner.header),
             "netlist": str(corner.netlist), "vdd": vdd, "corner": corner.name}
    loopd["label"] = f"bench model, {corner.name}, {run_name(corner)}"
    t0 = time.time()
    # the phase noise plot goes to the run folder (doc/phase_noise.png is a copy of the tt one)
    rj = jitter.random_jitter(str(corner.workdir / "jitter"), loopd, plot=True,
                              png=str(corner.workdir / "phase_noise.png"))
    print(f"jitter: {time.time() - t0:.1f} s", flush=True)
    if "cpu_s" in rj:
        say("jitter_cpu_min", float(rj["cpu_s"]) / 60)
    for src, ps in rj.get("by_source", {}).items():
        say("rj_" + "".join(ch if ch.isalnum() else "_" for ch in src) + "_ps", float(ps))
    if not (rj.get("rj_ps") and rj["rj_ps"] > 0):
        raise blocks.MeasureError("jitter: no random jitter figure")
    say("rj_ps", float(rj["rj_ps"]))
    return lock


# ---------------------------------------------------------------- compare ------------------------

STEP = 0.1          # the reference's phase step, in T: one period of 1.1 T
CS = 6              # the cycle whose period is long (the loop has settled from its start by then)
NCMP = 20           # periods compared after the step


def reference_edges(ncycles):
    """Reference rising edges: edge j at j*T for j <= CS + 2 (cycle c is edge c + 2), one period of
    (1 + STEP) T from cycle CS to CS + 1, T after."""
    t, edges = 0.0, []
    for j in range(1, ncycles + 4):
        t += (1 + STEP) * T if j == CS + 3 else T
        edges.append(t)
    return edges


def follow_cycles(path, edges, vdd, last, n=8):
    """Each edge up to index LAST followed through the line (refd, t1 after it, ..., t8, fb): (refd,
    fb) per edge; the edge of index LAST + 1 only to refd (fb is None)."""
    data = blocks.read_table(path, 13)
    t, ref, refd = data[0], data[1], data[2]
    taps = data[3:11]
    fb = data[11]
    out = []
    for j, te in enumerate(edges[:last + 2]):
        r = blocks.rising(t, ref, vdd / 2, te - 0.5e-9, te + 0.5e-9)
        if r is None:
            raise blocks.MeasureError(f"compare: reference edge {j + 1} not found")
        chain = [("refd", refd)] + [(f"t{i + 1}", taps[i]) for i in range(n)] + [("fb", fb)]
        if j == last + 1:
            out.append((blocks.follow(t, chain[:1], vdd / 2, r, r + T)["refd"], None))
            break
        e = blocks.follow(t, chain, vdd / 2, r, r + 3 * T)
        if e["fb"] - e[f"t{n}"] > 0.5e-9:
            raise blocks.MeasureError(f"compare: fb of edge {j + 1} is not its own ({(e['fb'] - e[f't{n}']) * 1e12:.0f} ps after t{n})")
        out.append((e["refd"], e["fb"]))
    return out


def part_compare(corner, data):
    """The whole transistor loop and the model on a 0.1 T phase step from the same lock point."""
    line, pump = model_parts(data)
    vdd = corner.vdd
    vmid = data["win"]["vmid"]
    best = None
    for code in range(16):
        v = line.lock_v(code, 8)
        if v is not None and (best is None or abs(v - vmid) < abs(best[1] - vmid)):
            best = (code, v)
    if best is None:
        raise blocks.MeasureError("compare: no code locks N = 8 on the line tables")
    code, vf = best
    say("cmp_code", code)
    say("cmp_vctrl_v", vf)
    ncyc = CS + NCMP + 3
    edges = reference_edges(ncyc)
    # the last error compared is e[CS + NCMP]: the fb of edge index CS + NCMP against the refd of
    # index CS + NCMP + 1 (cycle c is index c + 1), which comes within 0.4 T of its edge
    last = CS + NCMP
    tstop = edges[last + 1] + 0.4 * T
    pts = []
    for j, te in enumerate(edges):
        per = edges[j + 1] - te if j + 1 < len(edges) else T
        pts.append(f"{te - 30e-12:.6e} 0 {te + 30e-12:.6e} {vdd} {te + per / 2 - 30e-12:.6e} {vdd} "
                   f"{te + per / 2 + 30e-12:.6e} 0")
    stim = ("* reference edges of the compare deck: period T, one of 1.1 T from cycle "
            f"{CS}\nVref ref_in 0 pwl(0 0 " + " ".join(pts) + ")\n")
    top = "\n".join(ln for ln in (ROOT / "cells" / "amrift.spice").read_text().split("\n")
                    if not ln.lower().startswith(".include"))
    c0 = corner.cpu_s
    run = corner.run("compare.sp", "compare", {"ca": code, "vf": f"{vf:.5f}", "cs": CS, "tstop": f"{tstop:.4e}"},
                     {"stim.inc": stim, "amrift_top.spice": top + "\n"})
    say("cmp_transistor_cpu_min", (corner.cpu_s - c0) / 60)
    rf = follow_cycles(run / "compare.txt", edges, vdd, last)
    # index j is reference edge j + 1 (edges[j]); cycle c is edge c + 2 (index c + 1);
    # e[c] = fb of cycle c-1's edge (index c) - refd of cycle c's edge (index c + 1)
    e_t = {c: rf[c][1] - rf[c + 1][0] for c in range(0, len(rf) - 1)}
    # ---- the model: the same reference edges and the same start: edge 1 with the retime's reset
    # values (band 8, sel 8), the code applied on edge 2 (cycle 0), vctrl held to 0.5 ns after it ----
    m = new_loop(data, line, pump, 8, 8, vf)

    def hold():
        m.v = m.v_base = vf
        m.steps = []

    for j in range(ncyc + 2):
        per = edges[j + 1] - edges[j]
        if j == 0:
            per0 = per
            m.reference(edges[0], per, 8, 8)
        elif j == 1:
            # the request went in at tick 1: the retime's EN took it on the reference fall before
            # edge 2, where blank rose
            m.arm(edges[0] + per0 / 2 + lp.T_BLANK_ON)
            m.run_until(edges[1])
            hold()
            m.reference(edges[1], per, code, 8, switch=True)
            m.run_until(edges[1] + 0.5e-9)
            hold()
        else:
            m.reference(edges[j], per, code, 8)
    m.run_until(edges[ncyc + 2])
    e_m = {}
    for c in range(0, ncyc):
        a, b = m.log.get(c), m.log.get(c + 1)
        if a and b and a.get("fb") is not None and b.get("refd") is not None:
            e_m[c] = a["fb"] - b["refd"]
    step = STEP * T
    for c in range(1, CS + 1):      # before the step (not judged): the start settling
        if c in e_t and c in e_m:
            print(f"cmp_cycle_{c}: e_transistors_ps = {e_t[c] * 1e12:.2f} e_model_ps = {e_m[c] * 1e12:.2f}", flush=True)
    worst = 0.0
    for c in range(CS + 1, CS + 1 + NCMP):
        if c not in e_m or c not in e_t:
            raise blocks.MeasureError(f"compare: cycle {c} has no error in the model or the transistors")
        gap = abs(e_t[c] - e_m[c]) / step * 100
        print(f"cmp_cycle_{c}: e_transistors_ps = {e_t[c] * 1e12:.2f} e_model_ps = {e_m[c] * 1e12:.2f}", flush=True)
        worst = max(worst, gap)
    say("cmp_pre_e_transistors_ps", e_t[CS] * 1e12)
    say("cmp_pre_e_model_ps", e_m[CS] * 1e12)
    say("match_pct", worst)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "model"
    if mode not in ("model", "compare"):
        sys.exit("usage: model/bench.py model|compare")
    t_start = time.time()
    corner = blocks.Corner()
    data = measure(corner, mode)
    if mode == "model":
        part_model(corner, data)
    else:
        part_compare(corner, data)
    say("ngspice_cpu_min", corner.cpu_s / 60)
    own = os.times()
    say("python_cpu_min", (own.user + own.system) / 60)
    say("cpu_min", (own.user + own.system + own.children_user + own.children_system) / 60)
    say("wall_min", (time.time() - t_start) / 60)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as e:  # every failure is a failed bench, never a silent figure
        print(f"Error: {type(e).__name__}: {e}", flush=True)
        sys.exit(1)
