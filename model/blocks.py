"""Amrift block measurements for the loop model, at one corner, on the blocks' transistors.

Each measurement runs one of the short ngspice decks in model/decks/ through the corner's model header
and cell netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST; the levels above the leaf cells, vcdl and lockdet,
come from cells/), in a folder of its own under the bench's work folder. The decks write waveforms
and sweeps; this file reads them, follows each edge, and checks every figure it takes: a missing
edge, a failed run or a value out of its range raises MeasureError, and the bench fails.

What is measured (Amrift architecture, Loop equations; the model reads these, never the plan's numbers):
- line: the stage delay tau(code, V) for all 16 band codes at a few held control voltages, the
  multiplexers' path difference delta, and icp(V) (the pump's current k*I_u) from a DC sweep, so
  that tau is interpolated in 1/I_u between the measured voltages;
- bias step: the normalised step response of vn and vp to a vctrl step (design review RL-5);
- pump: the charge per reference cycle Q(e) for e over -0.45 T .. 0.45 T at vmid and sel = 8 (with
  boost), its small-signal slope at every N, the weak (force) currents, and the loop capacitance C;
  its bias (icp = k*I_u, ibc) from the bias deck, so Q scales with icp(V) to other control voltages;
- lockdet: each sampling flop's effective sampling instant relative to its tap edge (a vernier of
  tap phases across the reference's falling and rising edges), and the t2 -> t2d delay, so that the
  model decodes the regions from sampled taps (second design review, case 1);
- wincmp: the lo, mid and hi thresholds, rising and falling (DC sweeps up and down).
"""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
T_REF = 5e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class MeasureError(RuntimeError):
    """A block measurement found nothing, or a run failed: the bench must fail."""


class Corner:
    """The corner's header and netlist, and the work folder (from signoff's environment)."""

    def __init__(self, workdir=None, header=None, netlist=None, vdd=None, name=None):
        env = os.environ
        self.workdir = Path(workdir or env.get("SIGNOFF_DIR") or ROOT / "build" / "model" / "run")
        self.header = Path(header or env["SIGNOFF_HEADER"])
        self.netlist = Path(netlist or env["SIGNOFF_NETLIST"])
        self.vdd = float(vdd or env.get("SIGNOFF_VDD", 1.8))
        self.name = name or env.get("SIGNOFF_CORNER", "corner")
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.cpu_s = 0.0

    def run(self, deck, folder, params=None, files=None):
        """Run model/decks/DECK in WORKDIR/FOLDER with .param overrides; return the folder."""
        run = self.workdir / folder
        run.mkdir(parents=True, exist_ok=True)
        text = (DECKS / deck).read_text()
        text = (text.replace("$HEADER", str(self.header)).replace("$NETLIST", str(self.netlist))
                .replace("$ROOT", str(ROOT)))
        lines = text.rstrip().split("\n")
        if lines[-1].strip().lower() == ".end":
            lines = lines[:-1]
        for name, value in (params or {}).items():
            lines.append(f".param {name}={value}")
        lines.append(".end")
        (run / "deck.sp").write_text("\n".join(lines) + "\n")
        (run / ".spiceinit").write_text(SPICEINIT)
        for name, body in (files or {}).items():
            (run / name).write_text(body)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(run))
        before = os.times()
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        after = os.times()
        self.cpu_s += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        (run / "run.log").write_text(proc.stdout)
        bad = [ln for ln in proc.stdout.split("\n")
               if re.match(r"^(Error|ERROR)", ln) or "Timestep too small" in ln or "aborted" in ln]
        if proc.returncode != 0 or bad:
            raise MeasureError(f"{deck} in {run}: ngspice failed: " + "; ".join(bad[:3] or [f"status {proc.returncode}"]))
        return run


def read_table(path, ncols=None):
    """A wrdata file (one scale, vector names on the first line): an array of its columns."""
    if not path.exists():
        raise MeasureError(f"{path}: not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.size == 0 or (ncols and data.shape[1] != ncols):
        raise MeasureError(f"{path}: empty or not {ncols} columns")
    return data.T


def rising(t, v, level, after, before=np.inf):
    """The first rising crossing of LEVEL after AFTER (linear between points), or None."""
    idx = np.nonzero((v[:-1] < level) & (v[1:] >= level) & (t[1:] > after))[0]
    for i in idx:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if tc > after:
            return tc if tc < before else None
    return None


def falling(t, v, level, after, before=np.inf):
    return rising(t, -v, -level, after, before)


def follow(t, waves, level, start, limit):
    """Follow one rising edge through a chain of nodes: each crossing the first after the one before.

    waves: list of (name, samples); returns {name: time}. A node that has no crossing before LIMIT
    raises MeasureError (the edge was lost or the window was too short)."""
    times = {}
    last = start
    for name, v in waves:
        tc = rising(t, v, level, last, limit)
        if tc is None:
            raise MeasureError(f"edge lost at {name} after {last * 1e9:.3f} ns (limit {limit * 1e9:.3f} ns)")
        times[name] = tc
        last = tc
    return times


# ---------------------------------------------------------------- line ----------------------------

def _code_stim(codes, vdd):
    """The line deck's band schedule: code codes[k] from 5 ns + k*T (the first also before)."""
    out = ["* band schedule of the line deck: codes " + " ".join(map(str, codes)) + ", one period each"]
    for i in range(4):
        pts = [f"0 {vdd * ((codes[0] >> i) & 1)}"]
        for k in range(1, len(codes)):
            t = 5e-9 + k * T_REF
            pts.append(f"{t:.6e} {vdd * ((codes[k - 1] >> i) & 1)} {t + 50e-12:.6e} {vdd * ((codes[k] >> i) & 1)}")
        out.append(f"Vb{i} b{i} 0 pwl(" + " ".join(pts) + ")")
    return "\n".join(out) + "\n"


FEW = (0, 5, 10, 15)


def measure_line(corner, levels=None):
    """Stage delay tau[code, level] (s), the multiplexers' c0 -> refd delay and path difference delta,
    refd's duty, and icp(V) from a DC sweep.

    At vmid every code is measured; at the other levels (0.15, 0.39 and 0.61 of VDD) codes 0,
    5, 10 and 15, and the others from each code's delay at vmid times the ratio of the two levels,
    interpolated in the code. Returns a dict."""
    vdd = corner.vdd
    fracs = levels or (0.5, 0.15, 0.39, 0.61)
    vs = [round(f * vdd, 4) for f in fracs]
    tau = np.full((16, len(vs)), np.nan)
    delta = np.full((16, len(vs)), np.nan)
    t_md = np.full((16, len(vs)), np.nan)
    duty = np.full((16, len(vs)), np.nan)
    measured = np.zeros((16, len(vs)), bool)
    icp_lev = []
    for j, v in enumerate(vs):
        # the codes in small steps: a change of several codes leaves the stage's delay off for a few
        # periods (working-tree cells at tt: 0 -> 5 read 10 % slow in the first period), one code
        # settles within a period. At the other levels each measured code follows a jump of four codes
        # and a one-code step: 0, 4, 5, 9, 10, 14, 15 (bench model, tt, build/cost-model: the same
        # delays to 0.01 ps as after two one-code steps, 0, 3, 4, 5, 8, ...).
        sched = list(range(16)) if j == 0 else [0, 4, 5, 9, 10, 14, 15]
        codes = list(range(16)) if j == 0 else list(FEW)
        # at the lowest level a stage may take up to 0.45 T: each measured code holds two periods there,
        # so the edge launched in the first is through both cells before the code moves (a code stepped
        # through holds one: no edge of its period is read)
        rep = 2 if fracs[j] < 0.3 else 1
        hold = [rep if c in codes else 1 for c in sched]
        first = [sum(hold[:k]) for k in range(len(sched))]
        run = corner.run("line.sp", f"line_{j}", {"vc": v, "nc": sum(hold)},
                         {"stim.inc": _code_stim([c for c, h in zip(sched, hold) for _ in range(h)], vdd)})
        t, icp, ref, a, b, fb, refd = read_table(run / "line.txt", 7)
        icp_lev.append(abs(np.median(icp[-50:])))
        for c in codes:
            k = sched.index(c)
            t0 = 5e-9 + first[k] * T_REF
            # the edge launched by the reference rise at t0 + 1 ns (the code changed at t0)
            try:
                e = follow(t, [("ref", ref), ("a", a), ("b", b), ("fb", fb)], vdd / 2, t0 + 0.5e-9, t0 + rep * T_REF)
            except MeasureError:
                continue  # the stage did not pass the edge: no delay at this point (the line stops)
            rd = rising(t, refd, vdd / 2, e["a"], t0 + rep * T_REF)
            rf = falling(t, refd, vdd / 2, rd, rd + T_REF) if rd is not None else None
            if rd is None or rf is None:
                raise MeasureError(f"line: refd lost at code {c}, vctrl {v} V")
            tau[c, j] = e["b"] - e["a"]
            delta[c, j] = (e["fb"] - e["b"]) - (rd - e["a"])
            t_md[c, j] = rd - e["a"]
            duty[c, j] = (rf - rd) / T_REF
            measured[c, j] = True
    if not measured[:, 0].all():
        raise MeasureError("line: a band code passes no edge at vmid")
    # the other codes at the other levels: the ratio tau(c, V)/tau(c, vmid), linear in c between the
    # measured codes (on the line's first revision at tt, with all codes measured at two levels,
    # that ratio was smooth in c and this placed every code within 0.4 %). Where a measured code
    # passed no edge, the slower codes (lower) pass none either: left as no delay.
    for j in range(1, len(vs)):
        ok = [c for c in FEW if measured[c, j]]
        if not ok:
            continue
        r = np.interp(np.arange(16), ok, tau[ok, j] / tau[ok, 0])
        for c in range(16):
            if not measured[c, j] and c >= ok[0]:
                tau[c, j] = tau[c, 0] * r[c]
    run = corner.run("bias_dc.sp", "bias_dc")
    vsw, icp, vn, vp, ibc = read_table(run / "bias_dc.txt", 5)
    icp, ibc = abs(icp), abs(ibc)
    if not (np.all(np.isfinite(icp)) and icp[len(icp) // 2] > 1e-6 and ibc[len(ibc) // 2] > 1e-6):
        raise MeasureError(f"bias: icp or ibc near zero at vmid ({icp[len(icp) // 2]:.3g}, {ibc[len(ibc) // 2]:.3g} A)")
    order = np.argsort(vs)
    return {"v": np.array(vs)[order], "tau": tau[:, order], "delta": delta[:, order], "t_md": t_md[:, order],
            "duty": duty[:, order], "measured": measured[:, order],
            "icp_lev": np.array(icp_lev)[order], "v_dc": vsw, "icp_dc": icp, "vn_dc": vn, "vp_dc": vp,
            "ibc": float(np.median(ibc))}


def measure_bias_step(corner, v0=None, dv=0.03):
    """Normalised step responses of vn and vp to a vctrl step of +dv (RL-5): (t, s_n, s_p)."""
    v0 = v0 if v0 is not None else round(0.5 * corner.vdd, 4)
    run = corner.run("bias_step.sp", "bias_step", {"v0": v0, "dv": dv})
    t, vc, vn, vp = read_table(run / "bias_step.txt", 4)
    t_step = 5e-9
    out = {"t": None}
    grid = np.arange(0, 18e-9, 0.05e-9)
    for name, w in (("n", vn), ("p", vp)):
        w0 = np.interp(t_step - 0.05e-9, t, w)
        w1 = np.interp(t_step + 20e-9, t, w)
        if abs(w1 - w0) < 1e-4:
            raise MeasureError(f"bias step: v{name} did not move ({(w1 - w0) * 1e3:.3f} mV)")
        s = (np.interp(t_step + grid, t, w) - w0) / (w1 - w0)
        out["s_" + name] = s
        for frac in (0.5, 0.9):
            k = np.nonzero(s >= frac)[0]
            if len(k) == 0:
                raise MeasureError(f"bias step: v{name} never reached {frac:.0%}")
            out[f"t{int(frac * 100)}_{name}"] = grid[k[0]]
    out["t"] = grid
    return out


# ---------------------------------------------------------------- pump ----------------------------

LARGE_PS = (-2250, -1600, -1100, -700, -400, -200, -100, 100, 200, 400, 700, 1100, 1600, 2250)


def _stim(plan):
    """The pump deck's stimulus: PLAN is a list of (e in ps, N), one a reference period."""
    fb = ["0 0"]
    sel = {n: [f"0 {1 if n == plan[0][1] else 0}"] for n in (5, 6, 7, 8)}   # the first N from the start
    for k, (e, n) in enumerate(plan):
        t = 5e-9 + k * T_REF + e * 1e-12
        fb.append(f"{t:.6e} 0 {t + 40e-12:.6e} 1 {t + 2.5e-9:.6e} 1 {t + 2.54e-9:.6e} 0")
        ts = 5e-9 + (k - 0.5) * T_REF  # sel moves half a period before the refd edge
        for m in sel:
            level = 1 if m == n else 0
            sel[m].append(f"{max(ts, 1e-12):.6e} {sel[m][-1].split()[-1]} {max(ts, 1e-12) + 50e-12:.6e} {level}")
    text = "* stimulus of the pump deck, one reference period each: (e ps, N) = " + \
        " ".join(f"({e},{n})" for e, n in plan) + "\n"
    text += "Vfx fx 0 pwl(" + " ".join(fb) + ")\n"
    for m in (5, 6, 7, 8):
        text += f"Vs{m}x s{m}x 0 pwl(" + " ".join(sel[m]) + ")\n"
    return text


def _charges(t, i, n_periods):
    """Charge into vctrl in each period, from T/2 before its refd edge to T/2 after (C)."""
    q = []
    for k in range(n_periods):
        t0 = 5e-9 + k * T_REF - T_REF / 2
        t1 = t0 + T_REF
        if t[-1] < t1 - 1e-15:
            raise MeasureError(f"pump: the run ends at {t[-1] * 1e9:.3f} ns, before period {k}'s window")
        m = (t > t0) & (t < t1)
        tt = np.concatenate(([t0], t[m], [t1]))
        q.append(-np.trapezoid(np.interp(tt, t, i), tt))  # the meter counts current out of the source
    return np.array(q)


def measure_pump(corner, line, vc=None, ns=(8, 7, 6, 5)):
    """Q(e) at vmid (sel = 8, small and large e), the small-signal slope at each N of NS (8 first), the
    held currents against vctrl, and the loop capacitance. Charges in C, currents in A, times in s."""
    vdd = corner.vdd
    vc = vc if vc is not None else round(0.5 * vdd, 4)
    bias = {"icp": f"{float(np.interp(vc, line['v_dc'], line['icp_dc'])):.5g}", "ibc": f"{line['ibc']:.5g}"}
    if ns[0] != 8:
        raise MeasureError("pump: the slopes are measured from N = 8 on")
    # run A (fine time step): e = 0 and +-25 ps, each held two periods (the second read), at N = 8,
    # then at the other N of NS: the small-signal slope at each N (a coarser step or larger e moved the
    # ratios between N by 5 %). It stops at the end of its last period (tend = tw: the weak currents
    # and the capacitance probe are run B's); the charges of its periods are those of the full run
    # (bench model, tt, build/cost-model: the same to 0.01 aC in every period).
    plan = [(0, 8), (0, 8), (-25, 8), (-25, 8), (0, 8), (0, 8), (25, 8), (25, 8)]
    for n in ns[1:]:
        plan += [(-25, n), (-25, n), (-25, n), (25, n), (25, n)]
    run = corner.run("pump.sp", "pump_small", {"vc": vc, "np": len(plan), "ts": "5p", "tm": "10p", **bias,
                                               "tend": "{tw}"},
                     {"stim.inc": _stim(plan)})
    t, i, v = read_table(run / "pump_q.txt", 3)
    q = _charges(t, i, len(plan))
    small = {-25: q[3], 0: q[5], 25: q[7]}
    slope = {8: (q[7] - q[3]) / 50e-12}
    for j, n in enumerate(ns[1:]):
        slope[n] = (q[8 + 5 * j + 4] - q[8 + 5 * j + 2]) / 50e-12
    # run B (coarser step): large e at N = 8, each held two periods; then the weak currents and the
    # capacitance probe
    plan = [(0, 8)]
    for e in LARGE_PS:
        plan += [(e, 8), (e, 8)]
    run = corner.run("pump.sp", "pump_large", {"vc": vc, "np": len(plan), "ts": "20p", "tm": "25p", **bias},
                     {"stim.inc": _stim(plan)})
    t, i, v = read_table(run / "pump_q.txt", 3)
    q = _charges(t, i, len(plan))
    large = {e: q[2 + 2 * k] for k, e in enumerate(LARGE_PS)}
    tw = 5e-9 + len(plan) * T_REF + 2e-9
    i_upw = -np.mean(np.interp(np.linspace(tw + 2e-9, tw + 3.9e-9, 40), t, i))
    i_dnw = np.mean(np.interp(np.linspace(tw + 6e-9, tw + 7.9e-9, 40), t, i))
    if not (i_upw > 0 and i_dnw > 0):
        raise MeasureError(f"pump: weak currents of the wrong sign ({i_upw:.3g}, {i_dnw:.3g} A)")
    tq = tw + 9e-9
    v1, v2 = np.interp(tq + 0.9e-9, t, v), np.interp(tq + 11.5e-9, t, v)
    if not 0.02 < v2 - v1 < 0.5:
        raise MeasureError(f"pump: vctrl moved {v2 - v1:.4f} V under the 20 uA probe")
    cap = 200e-15 / (v2 - v1)
    qe = dict(small)
    qe.update(large)
    e_s = np.array(sorted(qe)) * 1e-12
    q_s = np.array([qe[e] for e in sorted(qe)])
    if not (np.all(np.diff(q_s[:7]) > 0) and np.all(np.diff(q_s[-7:]) > 0) and q_s[-1] > 0 > q_s[0]):
        raise MeasureError("pump: Q(e) does not rise with e at large errors: " +
                           " ".join(f"{e:.0f}:{x * 1e15:.1f}" for e, x in zip(e_s * 1e12, q_s)))
    return {"vc": vc, "e": e_s, "q": q_s, "slope": slope, "cap": cap, "i_upw": i_upw, "i_dnw": i_dnw}


# ---------------------------------------------------------------- lock detector --------------------

FLOPS = ("q2", "q2d", "q3", "q4", "q6")
FLOP_TAP = {"q2": 2, "q2d": 2, "q3": 3, "q4": 4, "q6": 6}


def measure_lockdet(corner, nv=14, p0=-30e-12, dp=20e-12):
    """Each sampling flop's effective sampling instant sigma (s after its tap edge: refd's level there
    is what it stores), from the taps swept across refd's falling edge, and the t2 -> t2d delay. The
    same instant is taken for refd's rising edge (the flop's set-up for a 0 and a 1 differ by a few
    ps, 1/6 to 1/2 of that in the region's edge)."""
    vdd = corner.vdd
    stim = "* lockdet deck stimulus: the taps swept across refd's fall\n"
    for j in (2, 3, 4, 6):
        pts = ["0 0"]
        for k in range(1, nv + 1):
            t = 5e-9 + (k - 1) * T_REF + T_REF / 2 + p0 + (k - 1) * dp
            pts.append(f"{t:.6e} 0 {t + 40e-12:.6e} 1 {t + 2.5e-9:.6e} 1 {t + 2.54e-9:.6e} 0")
        stim += f"Vt{j}x t{j}x 0 pwl(" + " ".join(pts) + ")\n"
    run = corner.run("lockdet.sp", "lockdet", {"nv": nv, "p0": f"{p0 * 1e12:.0f}p", "dp": f"{dp * 1e12:.0f}p"},
                     {"stim.inc": stim})
    data = read_table(run / "lockdet.txt", 8)
    t, t2, t2d = data[0], data[1], data[2]
    q = dict(zip(FLOPS, data[3:]))
    delays = []
    for k in range(1, 5):
        a = rising(t, t2, vdd / 2, 5e-9 + (k - 1) * T_REF)
        b = rising(t, t2d, vdd / 2, a) if a else None
        if a is None or b is None or b - a > T_REF / 2:
            raise MeasureError("lockdet: t2 -> t2d edge not found")
        delays.append(b - a)
    t2d_delay = float(np.median(delays))
    # each flop's q, read 2 ns after its tap edge, period by period (Q2d is left out: its clock t2d
    # comes about 0.1 T after t2, past refd's edge; it is the same flop as Q2 on the same refd)
    sigma = {}
    for f in ("q2", "q3", "q4", "q6"):
        vals = np.array([np.interp(5e-9 + (k - 1) * T_REF + T_REF / 2 + p0 + (k - 1) * dp + 2e-9, t, q[f]) > vdd / 2
                         for k in range(1, nv + 1)])
        kf = np.nonzero(vals[:-1] & ~vals[1:])[0]
        if len(kf) != 1 or not vals[0] or vals[-1]:
            raise MeasureError(f"lockdet: {f} does not turn over once across refd's fall: {vals.astype(int)}")
        s = -(p0 + (kf[0] + 0.5) * dp)
        sigma[f] = (s, s)
    sigma["q2d"] = (sigma["q2"][0] + t2d_delay, sigma["q2"][1] + t2d_delay)
    return {"sigma": sigma, "t2d": t2d_delay}


# ---------------------------------------------------------------- window comparator ----------------

def measure_wincmp(corner):
    """Rising and falling thresholds of lo, mid and hi (V), from slow ramps through each, and vmid."""
    vdd = corner.vdd
    run = corner.run("wincmp.sp", "wincmp")
    t, v, lo, mid, hi, vmid = read_table(run / "win.txt", 6)
    out = {"vmid": float(np.median(vmid))}
    for key, w in (("lo", lo), ("mid", mid), ("hi", hi)):
        tu = rising(t, w, vdd / 2, 0.0)
        td = falling(t, w, vdd / 2, t[len(t) // 2])
        if tu is None or td is None:
            raise MeasureError(f"wincmp: {key} did not switch up and down on the ramps")
        out[f"{key}_up"] = float(np.interp(tu, t, v))
        out[f"{key}_dn"] = float(np.interp(td, t, v))
        if abs(out[f"{key}_up"] - out[f"{key}_dn"]) > 0.05:
            raise MeasureError(f"wincmp: {key} switched outside its ramp window")
    for key in ("lo", "mid", "hi"):
        if not out[f"{key}_up"] >= out[f"{key}_dn"] - 1e-3:
            raise MeasureError(f"wincmp: {key} has negative hysteresis")
    return out
