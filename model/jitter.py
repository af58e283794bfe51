#!/usr/bin/env python3
"""Random jitter of the Amrift output at 800 MHz (factor 4): an estimate from .noise and charge kicks.

The method is the Amrift architecture's (Loop equations: random jitter): each noisy device's current
spectrum from .noise at the cycle's bias points, the sensitivity of the edge timing to charge at each
noisy node from small charge kicks in one transient, and the two through the sampled first-order
loop with the small-signal gain beta per cycle, to phase noise by source and

    sigma_t = sqrt(2 * integral of L(f) df) / (2 pi f_out),   10 kHz to 100 MHz, f_out = 800 MHz.

Kicks (model/decks/noise_cells.sp, noise_outs.sp): fixtures of one line cell, of the receiver and of the
combiner with its buffer, side by side in one run, one never kicked; 20 kicks a node of a cell (8 a node
of the receiver, 4 or 5 of the combiner, whose share of the jitter is small), each a 10 ps triangle of
0.2 to 5 fC. An edge's shift in
a kicked fixture less its time in the unkicked one, over the charge, is the impulse sensitivity Gamma(t)
(s/C) about the edge. Noise (noise_cell.sp, noise_rx.sp, noise_comb.sp): the block with every signal
node held at the voltages of one instant of the unkicked fixture, a 0 V meter and a CCVS on each kicked
node, so .noise gives each device's noise current into it (`.options sparse`: KLU breaks .noise). A
line cell's nodes come from the netlist (all but the middles of two-device stacks and the band
complements); the cell is held at about 15 instants of its cycle, and each device's kernel is
weighted by its own noise at each instant (its noise is cyclostationary: the NAND's nfets are off
before the edge, the dump follower carries the leg current until it); the receiver's and combiner's
devices are taken at their node's crossing. A device between two kicked nodes moves charge from one
to the other (kernel difference). The combiner's bias points run in two ngspice runs, one for each
output edge (each point's hold sources set by `alter`, each .noise on its own operating point; 22 runs
of their own cost three times the CPU).

Timing noise of an edge from a device: x = integral Gamma(tau) i(t_e + tau) dtau; sampled once a
reference period T its spectrum (two-sided, per Hz at the rate 1/T) is
    S_x(f) = S_white * T * integral Gamma^2  +  sum over |l| <= 10 of S_flicker(|f + l/T|) |Gamma^(f + l/T)|^2.
The line's bias gate vn (noise_bias.sp: bias and lbias, vn's noise with each device's part) moves every
cell's legs by gm v_n (gm into each node, from an AC run of the held cell), each cell at its own
instant of the edge's passage.

The loop (Amrift architecture, Loop equations), per launch k: fb edge F[k], refd edge R[k], line delay
correction delta[k]; the error of launch k is delta + F - z R + q/Q' (q the pump's noise charge, taken
in the window t_on when both its halves drive vctrl: noise_pump.sp, noise_pumpt.sp; Q' = dQ/de):
    delta = -H(z) (F - z R + q/Q'),   H(z) = beta z^-1 / (1 - (1 - beta) z^-1),
and output edge m moves by y_m = a_m + (m/N) delta, a_m its open-loop shift (the receiver, cells 0..m,
the combiner and buffer). The receiver's noise and cell 0's move refd, fb and every tap alike, so they
pass to the output as the reference's own jitter would (all-pass); a line cell's noise (cells 1..8)
moves fb and the taps from it on, so the loop high-passes their sum by 1 - H but not the differences
between taps; the pump's is low-passed by H. The phase is sampled at all eight output edges of a
period (tap m at m T/8):
    S_phi(f) = (1/64) w^H S_y(f) w,  w_m = exp(j 2 pi f m T/8);   L(f) = (2 pi f_out)^2 S_phi(f).

Sources (by_source): line (cells 0..8), bias+lbias (vn), pump, refrx, combiner+outbuf. Left out: the
two multiplexers, the PFD and the reshaper (a few gates' timing noise on the PFD's inputs, low-passed
by the loop as the pump's is), the load cell 9, and the pfet side of the cells (it times the falling
edges, which neither the combiner nor the PFD uses).

random_jitter(workdir, loop, plot=False, png=None) -> {"rj_ps", "by_source": {source: ps}, "split", ...}
loop: f_ref (Hz), N (8), band (code 0..15) and vctrl (V) of the N = 8 lock point, beta, dQde (C/s),
header and netlist (the paths of $SIGNOFF_HEADER and $SIGNOFF_NETLIST); optional: vdd (else the
header's .param vdd), corner (the plot's title), t_on_s (else measured here). C and K_dl are not used.
Any failed simulation or measure raises JitterError. Run alone: model/jitter.py --corner CORNER.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def band_legs():
    """Unit legs of each band code 0..15: the delay cell's leg table (benches/lib/legs.inc, the cell's
    count): the fixed leg plus the weights of the code's set bits."""
    text = (ROOT / "benches" / "lib" / "legs.inc").read_text()
    par = dict((k, float(v)) for k, v in re.findall(r"\b(nfix|lw[0-3])=([0-9.]+)", text))
    return [par["nfix"] + sum(par[f"lw{i}"] for i in range(4) if c >> i & 1) for c in range(16)]
DECKS = ROOT / "model/decks"
LEAF = ["bias", "refrx", "lbias", "dcell", "fbmux", "dff", "pfd", "reshaper", "cp", "wincmp",
        "combiner", "outbuf"]
F_OUT = 800e6
BAND = (1e4, 1e8)
KICK_W = 10e-12          # kick: a triangle 10 ps wide at its base
NKICK = 20               # kicks a node (the architecture: 20 to 50 a stage in one transient)
NOISE_FREQ = "dec 10 1e3 2e10"
NOISE_FREQ_SMALL = "dec 5 1e3 2e10"     # receiver, combiner and buffer
SOURCES = ["line", "bias+lbias", "pump", "refrx", "combiner+outbuf"]


class JitterError(RuntimeError):
    """A simulation or a measure failed: the bench must fail, never report a silent figure."""


# ---------------------------------------------------------------------------------------------
# running decks

CPU = {}     # CPU seconds of the ngspice runs, by deck


def _run(deck, folder, files, timeout=1800):
    """Run one deck of model/decks in its own folder with the given include files; return the log."""
    folder.mkdir(parents=True, exist_ok=True)
    before = os.times()
    for name, text in files.items():
        (folder / name).write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", str(DECKS / deck)], cwd=folder, env=env,
                              stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    after = os.times()
    CPU[deck] = CPU.get(deck, 0.0) + (after.children_user - before.children_user) + \
        (after.children_system - before.children_system)
    text = (folder / "run.log").read_text(errors="replace")
    bad = re.findall(r"(?m)^(?:Error|ERROR).*$|Timestep too small.*$|simulation\(s\) aborted.*$|"
                     r"no such vector.*$|singular matrix.*$", text)
    if proc.returncode or bad:
        raise JitterError(f"{deck} failed in {folder} (exit {proc.returncode}): "
                          f"{'; '.join(bad[:4]) or text[-600:]}")
    return text


def _echo(log, name):
    """A figure the deck printed as 'name = number'; raise when it is missing."""
    match = re.search(rf"(?m)^{re.escape(name)} = (\S+)", log)
    if not match:
        raise JitterError(f"the deck printed no {name}")
    value = float(match[1])
    if not math.isfinite(value):
        raise JitterError(f"{name} = {value}")
    return value


def _read_raw(path):
    data = Path(path).read_bytes()
    at = data.index(b"Binary:\n")
    lines = data[:at].decode().splitlines()
    nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
    first = next(i for i, l in enumerate(lines) if l.startswith("Variables:")) + 1
    names = [lines[first + i].split()[1].lower() for i in range(nvar)]
    values = np.frombuffer(data[at + 8:at + 8 + 8 * nvar * npts], dtype=np.float64)
    values = values.reshape(npts, nvar)
    return {name: values[:, i] for i, name in enumerate(names)}


def _crossings(t, v, level, rising):
    s = v - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def _first_after(cross, after, before, what):
    """The first crossing in (after, before): an edge followed, not taken from a window hiding a period."""
    c = cross[(cross > after) & (cross < before)]
    if not len(c):
        raise JitterError(f"{what}: no edge between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return c[0]


def _last_before(cross, after, before, what):
    c = cross[(cross > after) & (cross < before)]
    if not len(c):
        raise JitterError(f"{what}: no edge between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return c[-1]


def _wrdata(path):
    """Per-device noise of one .noise run: {device: (freq, total, flicker)} in A/sqrt(Hz) (1 V per A)."""
    with open(path) as f:
        names = f.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise JitterError(f"{path}: unreadable noise table ({e})")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise JitterError(f"{path}: unreadable noise table")
    freq = data[:, 0]
    cols = [i for i, name in enumerate(names) if name.startswith("onoise") and name != "onoise_spectrum"]
    bad = ~(np.isfinite(data[:, cols]) & (data[:, cols] >= 0)).all(axis=0)
    if bad.any():
        name = names[cols[int(np.argmax(bad))]]
        raise JitterError(f"{path}: {name} is nan or negative (a fully-on device's thermal noise?)")
    total, flick = {}, {}
    for i in cols:
        name = names[i]
        col = data[:, i]
        rest = name[len("onoise") + 1:]
        if rest.startswith("m."):
            parts = rest[2:].split(".")
            k = next((j for j, p in enumerate(parts) if p.startswith("msky130")), None)
            if k is None:
                continue
            dev, suffix = ".".join(parts[:k]), ".".join(parts[k + 1:])
        elif rest.startswith("r."):
            parts = rest[2:].split(".")
            dev, elem = ".".join(parts[:-2]), parts[-1]
            suffix = elem.split("_", 1)[1] if "_" in elem else ""
        else:
            continue
        if suffix == "":
            total[dev] = total.get(dev, 0) + col ** 2
        elif suffix == "1overf":
            flick[dev] = flick.get(dev, 0) + col ** 2
    out = {}
    for dev, tot in total.items():
        fl = np.minimum(flick.get(dev, np.zeros_like(tot)), tot)
        out[dev] = (freq, tot, fl)
    return out


def _split(freq, tot, fl):
    """One-sided PSDs (A^2/Hz) -> (white level, flicker spectrum at freq)."""
    white = tot - fl
    band = (freq > 1e7) & (freq < 1e9)
    return float(np.median(white[band])), fl


def _interp_loglog(freq, psd, f):
    f = np.abs(np.asarray(f, dtype=float))
    f = np.clip(f, freq[0], None)
    pos = psd > 0
    if not np.any(pos):
        return np.zeros_like(f)
    lf, lp = np.log(freq[pos]), np.log(psd[pos])
    out = np.exp(np.interp(np.log(f), lf, lp))
    hi = f > freq[pos][-1]
    out[hi] = psd[pos][-1] * freq[pos][-1] / f[hi]       # 1/f beyond the table
    return out


# ---------------------------------------------------------------------------------------------
# kicks and kernels

def _kicks(name, node, times, q):
    """PWL current source putting charge q into node at each instant (10 ps triangles)."""
    peak = 2 * q / KICK_W
    pts = ["0 0"]
    for t in sorted(times):
        pts += [f"{t - KICK_W / 2:.7e} 0", f"{t:.7e} {peak:.7e}", f"{t + KICK_W / 2:.7e} 0"]
    body = " ".join(pts)
    return f"I{name} 0 {node} PWL({body})\n"


def _order(n):
    """Bit-reversed order of 0..n-1: neighbouring offsets fall in distant cycles."""
    bits = max(1, math.ceil(math.log2(n)))
    out = [int(format(i, f"0{bits}b")[::-1], 2) for i in range(2 ** bits)]
    return [i for i in out if i < n]


def _offsets(n, lo, hi):
    if n <= 0:
        return []
    return [lo + (i + 0.5) / n * (hi - lo) for i in _order(n)]


class Kernel:
    """Impulse sensitivity (s/C) sampled at offsets (s) about an edge; zero outside the samples."""

    def __init__(self, name, offs, vals):
        order = np.argsort(offs)
        self.name = name
        self.t = np.asarray(offs, dtype=float)[order]
        self.g = np.asarray(vals, dtype=float)[order]
        if len(self.t) < NKICK or not np.all(np.isfinite(self.g)):
            raise JitterError(f"kernel {name}: {len(self.t)} finite samples of {NKICK}")

    def _grid(self):
        step = np.diff(self.t).mean() if len(self.t) > 1 else KICK_W
        t = np.concatenate([[self.t[0] - step / 2], self.t, [self.t[-1] + step / 2]])
        g = np.concatenate([[0.0], self.g, [0.0]])
        return t, g

    def integral(self):
        t, g = self._grid()
        return float(np.trapezoid(g, t))

    def energy(self, other=None):
        """integral of Gamma * Gamma_other (same instant)."""
        t, g = self._grid()
        if other is None:
            return float(np.trapezoid(g * g, t))
        to, go = other._grid()
        grid = np.union1d(t, to)
        fine = np.linspace(grid[0], grid[-1], 4000)
        return float(np.trapezoid(np.interp(fine, t, g, 0, 0) * np.interp(fine, to, go, 0, 0), fine))

    def ft(self, f):
        """Gamma^(f) = integral Gamma(tau) exp(+j 2 pi f tau) dtau of the piecewise-linear kernel.

        The trapezoid rule on 2000 even points tau_i = tau_0 + i h: sum_i w_i Gamma_i exp(j 2 pi f tau_i)
        = exp(j 2 pi f tau_0) * sum_i w_i Gamma_i r^i with r = exp(j 2 pi f h), a polynomial in r
        evaluated by Horner's rule (|r| = 1: no growth of rounding errors)."""
        t, g = self._grid()
        fine = np.linspace(t[0], t[-1], 2000)
        gf = np.interp(fine, t, g)
        f = np.atleast_1d(np.asarray(f, dtype=float))
        h = (fine[-1] - fine[0]) / (len(fine) - 1)
        c = gf * h
        c[0] *= 0.5
        c[-1] *= 0.5
        r = np.exp(2j * np.pi * f * h)
        acc = np.zeros(f.shape, dtype=complex)
        for ci in c[::-1]:
            acc = acc * r + ci
        return np.exp(2j * np.pi * f * fine[0]) * acc

    def minus(self, other, name):
        grid = np.union1d(self.t, other.t)
        a = np.interp(grid, self.t, self.g, 0, 0)
        b = np.interp(grid, other.t, other.g, 0, 0)
        k = Kernel.__new__(Kernel)
        k.name, k.t, k.g = name, grid, a - b
        return k

    def scaled(self, factor, name):
        k = Kernel.__new__(Kernel)
        k.name, k.t, k.g = name, self.t.copy(), self.g * factor
        return k

    def edge_ratio(self):
        peak = np.max(np.abs(self.g))
        return float(max(abs(self.g[0]), abs(self.g[-1])) / peak) if peak > 0 else 0.0


# The line cell's nodes come from the netlist (_cell_nodes): every node of dcell is kicked and held, but
# the middle of a two-device stack (a drain on one side, a source on the other: left free; its charge
# reaches the node beyond the other device) and a band complement (driven from b0..b3 only: held). The
# output is kicked too. Kicks: 20 a node, 0.2 fC (1 fC on the output), in a window from 1.2 ns ahead of
# the input edge (the leg node x keeps a kick for ~0.25 ns, and dn reaches x through the dump follower's
# gate) to past the node's own edge; 60 % of them from the input edge on.
CELL_Q, CELL_Q_OUT = 0.2e-15, 1e-15
CELL_PRE = 1.2e-9
# bias points of the cycle: ahead of the input edge (s), through the ramp (stage delays), and when each
# kicked node crosses VDD/2 (and 80 ps after the output's crossing)
CELL_PRE_INSTANTS = [-1.1e-9, -0.7e-9, -0.4e-9, -0.2e-9, -0.06e-9]
CELL_RAMP_INSTANTS = [0.25, 0.5, 0.75]


def _cell_devices(netlist_text):
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(r"(?ims)^\.subckt\s+dcell\s+(.*?)$(.*?)^\.ends", text)
    if not m:
        raise JitterError("subcircuit dcell not in the netlist")
    ports = m[1].lower().split()
    devs = []
    for line in m[2].splitlines():
        w = line.lower().split()
        if len(w) >= 6 and w[0].startswith("x") and "fet" in w[5]:
            devs.append((w[0], w[1], w[2], w[3]))
    return ports, devs


def _cell_nodes(netlist_text):
    """(kicked nodes, held static nodes, stack nodes: {node: [(device, far end)]}) of dcell."""
    ports, devs = _cell_devices(netlist_text)
    as_d, as_s, gates_of = {}, {}, {}
    for name, d, g, s_ in devs:
        as_d.setdefault(d, []).append((name, s_))
        as_s.setdefault(s_, []).append((name, d))
        gates_of.setdefault(d, set()).add(g)
        gates_of.setdefault(s_, set()).add(g)
    nodes = (set(as_d) | set(as_s)) - set(ports)
    kicked, static, stack = [], [], {}
    for n in sorted(nodes):
        dd, ss = as_d.get(n, []), as_s.get(n, [])
        if len(dd) == 1 and len(ss) == 1:
            stack[n] = [(dd[0][0], dd[0][1]), (ss[0][0], ss[0][1])]   # (device, its other terminal)
        elif gates_of[n] <= {"b0", "b1", "b2", "b3", "vdd", "vss"}:
            static.append(n)
        else:
            kicked.append(n)
    if "out" not in ports or "in" not in ports:
        raise JitterError("dcell has no in or out port")
    return kicked + ["out"], static, stack


def _resolve(node, via, stack, kicked, seen=()):
    """The kicked node whose kernel a charge at node takes: itself if kicked; through a free stack
    node, the far end of the stack's other device; a rail or an input gives none."""
    if node in kicked:
        return node
    if node not in stack or node in seen:
        return None
    for dev, far in stack[node]:
        if dev != via:
            return _resolve(far, dev, stack, kicked, seen + (node,))
    return None


def _lock_params(loop, vdd):
    band = int(loop["band"])
    if not 0 <= band <= 15:
        raise JitterError(f"band code {band} out of 0..15")
    bits = {f"vb{i}": (vdd if band >> i & 1 else 0.0) for i in range(4)}
    return bits


def _params(values):
    return ".param " + " ".join(f"{k}={v:.10g}" for k, v in values.items()) + "\n"


def _cell_probe(node, j=0):
    return f"v(q{j})" if node == "out" else "v(in)" if node == "in" else f"v(xk{j}.xc.{node})"


def cell_kernels(work, setup, base, T, N, kicked, static):
    """The cell fixtures: an unkicked run (each node's edge: windows and bias points), then the kick run.
    Returns the kernels {node: Kernel}, the bias points [(instant, {node: V})], and figures."""
    tau = T / N
    tf, t0 = T / 2, 1e-9
    vdd = base["vdd"]
    probes = ["in"] + kicked + static
    vecs = ("v(in) " + " ".join(f"v(q{j})" for j in range(8)) + " "
            + " ".join(_cell_probe(n) for n in kicked + static if n != "out"))
    # only the vectors written to cells.raw are kept
    ctl = f".control\nsave {vecs}\nrun\nset filetype=binary\nwrite cells.raw {vecs}\n.endc\n"
    # --- unkicked run: three input periods
    folder = work / "cells0"
    _run("noise_cells.sp", folder, {"setup.inc": setup, "kick.inc": "", "ctl.inc": ctl,
                                     "params.inc": _params(dict(base, Tf=tf, t0=t0, tr=100e-12,
                                                                tstop=t0 + 2 * tf + 1.5 * tau, tmax=20e-12))})
    d = _read_raw(folder / "cells.raw")
    t = d["time"]
    tin = t0 + 2 * tf
    out_at = _first_after(_crossings(t, d["v(q0)"], vdd / 2, True), tin, tin + 2.5 * tau, "cell output edge")
    windows, cross = {}, {}
    for n in kicked:
        v = d[_cell_probe(n)]
        best = None
        for rising in (True, False):
            c = _crossings(t, v, vdd / 2, rising)
            c = c[(c > tin - 0.05 * tau) & (c < out_at + 0.1e-9)]
            if len(c) and (best is None or c[0] < best[0]):
                best = (c[0], rising)
        lo = -CELL_PRE
        if best is None:                                   # a node that does not swing (the leg node)
            windows[n] = (lo, -0.15 * tau, out_at - tin + 0.05e-9)
        else:
            at, rising = best
            cross[n] = at - tin
            lev = (0.1, 0.9) if rising else (0.9, 0.1)
            e0 = _last_before(_crossings(t, v, lev[0] * vdd, rising), at - 2 * tau, at + 1e-13, f"{n} edge")
            e1 = _first_after(_crossings(t, v, lev[1] * vdd, rising), at - 1e-13, at + 2 * tau, f"{n} edge")
            width = e1 - e0
            dense_lo = max(-0.15 * tau, at - tin - 3 * width - 150e-12)
            windows[n] = (lo, dense_lo, at - tin + width + 60e-12)
    # --- kick run: seven kicked fixtures, each period a node and an instant for each
    nk = len(kicked)
    ncyc = math.ceil(NKICK * nk / 7)
    slots = [(c, j) for c in range(1, ncyc + 1) for j in range(1, 8)]
    plan = {n: [] for n in kicked}
    for i, (c, j) in enumerate(slots):
        n = kicked[i % nk]                        # round robin: a node moves from fixture to fixture
        if len(plan[n]) < NKICK:
            plan[n].append((c, j))
    src = ""
    samples = []
    for n, sl in plan.items():
        lo, dense_lo, hi = windows[n]
        npre = len(sl) - int(round(0.6 * len(sl)))
        offs = [o for o in _offsets(npre, lo, dense_lo)] + [o for o in _offsets(len(sl) - npre, dense_lo, hi)]
        order = _order(len(offs))
        offs = [offs[i] for i in order]
        q = CELL_Q_OUT if n == "out" else CELL_Q
        for (c, j), off in zip(sl, offs):
            samples.append((n, c, j, off, q))
    by_node = {}
    for n, c, j, off, q in samples:
        target = f"q{j}" if n == "out" else f"xk{j}.xc.{n}"
        by_node.setdefault((target, q), []).append(t0 + c * tf + off)
    for i, ((target, q), times) in enumerate(sorted(by_node.items())):
        src += _kicks(f"k{i}", target, times, q)
    tstop = t0 + ncyc * tf + 1.5 * tau + 0.2e-9
    folder = work / "cells"
    _run("noise_cells.sp", folder, {"setup.inc": setup, "kick.inc": src, "ctl.inc": ctl,
                                    "params.inc": _params(dict(base, Tf=tf, t0=t0, tr=100e-12, tstop=tstop,
                                                               tmax=20e-12))})
    dk = _read_raw(folder / "cells.raw")
    tk = dk["time"]
    edges = {}
    for j in range(8):
        cr = _crossings(tk, dk[f"v(q{j})"], vdd / 2, True)
        for c in range(ncyc + 1):
            ti = t0 + c * tf
            edges[(j, c)] = _first_after(cr, ti, ti + 2.5 * tau, f"cell fixture {j} period {c}") - ti
    kernels = {}
    for n in kicked:
        pts = [(off, (edges[(j, c)] - edges[(0, c)]) / q) for m, c, j, off, q in samples if m == n]
        kernels[n] = Kernel(f"cell.{n}", [p[0] for p in pts], [p[1] for p in pts])
    # bias points from the unkicked run
    instants = [tin + x for x in CELL_PRE_INSTANTS] + [tin + f * (out_at - tin) for f in CELL_RAMP_INSTANTS]
    instants += [tin + x for x in cross.values()] + [tin, out_at + 80e-12]
    instants = sorted(instants)
    merged = [instants[0]]
    for x in instants[1:]:
        if x - merged[-1] > 15e-12:
            merged.append(x)
    bias = []
    for at in merged:
        hold = {n: float(np.interp(at, t, d[_cell_probe(n)])) for n in probes}
        bias.append((at - tin, hold))
    t10 = _first_after(_crossings(t, d["v(q0)"], 0.1 * vdd, True), tin, out_at + 1e-13, "tap edge 10 %")
    t90 = _first_after(_crossings(t, d["v(q0)"], 0.9 * vdd, True), out_at - 1e-13, tin + 2.5 * tau,
                       "tap edge 90 %")
    ref = np.array([edges[(0, c)] for c in range(1, ncyc + 1)])
    return kernels, bias, {"tap_rise_s": t90 - t10, "stage_delay_s": float(np.median(ref)),
                           "ref_delay_spread_s": float(np.ptp(ref)),
                           "kicks": {n: len(v) for n, v in plan.items()}}


# combiner nodes kicked: (name, node in fixture j for tap m, node in the held deck for tap 1/2, probe in xc0)
def _comb_node(kind, j, m):
    pair = {1: "a15", 5: "a15", 3: "a37", 7: "a37", 2: "a26", 6: "a26", 4: "a48", 8: "a48"}[m]
    return {"k": f"xc{j}.k{m}", "a": f"xc{j}.{pair}", "b": f"xc{j}.{'bodd' if m % 2 else 'bevn'}",
            "p": f"xc{j}.p", "pb": f"xc{j}.pb", "ck": f"xc{j}.ck", "xd": f"xc{j}.xd", "y": f"xc{j}.y",
            "cout": f"cout{j}", "mid": f"xo{j}.mid", "clk": f"ck{j}"}[kind]


COMB_KINDS = ["k", "a", "b", "p", "pb", "ck", "xd", "y", "cout", "mid", "clk"]
COMB_Q = {"k": 0.3e-15, "a": 0.2e-15, "b": 0.3e-15, "p": 0.4e-15, "pb": 0.3e-15, "ck": 0.3e-15,
          "xd": 0.3e-15, "y": 0.3e-15, "cout": 0.4e-15, "mid": 1e-15, "clk": 5e-15}
COMB_HELD = ["k1", "k2", "k3", "k4", "k5", "k6", "k7", "k8", "a15", "a37", "a26", "a48", "bodd", "bevn",
             "p", "pb", "ck", "x", "xb", "xk", "xd", "y", "yq", "yk"]
RX_KICKS = [("a", 1e-15), ("ref", 2e-15)]


def _outs_probe(d, name, j=0):
    key = {"cout": f"v(cout{j})", "mid": f"v(xo{j}.mid)", "clk": f"v(ck{j})"}.get(name, f"v(xc{j}.{name})")
    return d[key]


def out_kernels(work, setup, base, T, tap_rise):
    """Kick runs of the receiver and combiner fixtures: a short unkicked run finds each node's crossing
    and edge time (windows and bias points), then the kicked run."""
    tf, t0 = T / 2, 1e-9
    tr = tap_rise / 0.8
    vdd = base["vdd"]
    common = dict(base, T=T, Tf=tf, t0=t0, tr=tr, tmax=20e-12)
    # --- unkicked run: one period and a bit
    folder = work / "outs0"
    _run("noise_outs.sp", folder, {"setup.inc": setup, "params.inc": _params(dict(common, tstop=t0 + 1.3 * T)),
                                   "kick.inc": ""})
    d = _read_raw(folder / "outs.raw")
    t = d["time"]
    # the toggle flop's state at the operating point decides which taps make the rising output edges
    ck0r = _crossings(t, d["v(ck0)"], vdd / 2, True)
    ck0f = _crossings(t, d["v(ck0)"], vdd / 2, False)
    first = _first_after(np.sort(np.concatenate([ck0r, ck0f])), t0, t0 + T / 8, "combiner output after tap 1")
    odd_rising = bool(np.any(np.abs(ck0r - first) < 1e-15))
    tap_of = {"r": 1 if odd_rising else 2, "f": 2 if odd_rising else 1}
    cross = {}    # (kind, parity) -> (offset from the tap edge, 10-90 time); and the receiver's
    bias = {}
    held_cols = {n: _outs_probe(d, n) for n in COMB_HELD + ["cout", "mid", "clk"]}
    held_cols.update({f"t{m}": d[f"v(t{m})"] for m in range(1, 9)})
    for parity, m in tap_of.items():
        ttap = t0 + (m - 1) * T / 8
        for kind in COMB_KINDS:
            name = _comb_node(kind, 0, m).split(".")[-1] if kind not in ("cout", "mid", "clk") else kind
            v = _outs_probe(d, name)
            if kind == "xd":
                v = _outs_probe(d, "y")
            rising = None
            for r in (True, False):
                c = _crossings(t, v, vdd / 2, r)
                c = c[(c > ttap - 0.05e-9) & (c < ttap + T / 8)]
                if len(c):
                    if rising is None or c[0] < at:
                        rising, at = r, c[0]
            if rising is None:
                raise JitterError(f"combiner node {name} does not switch after tap {m}")
            lo_c = _crossings(t, v, 0.1 * vdd, rising)
            hi_c = _crossings(t, v, 0.9 * vdd, rising)
            a = _last_before(lo_c if rising else hi_c, at - T / 8, at + 1e-12, f"{name} edge start")
            b = _first_after(hi_c if rising else lo_c, at - 1e-12, at + T / 8, f"{name} edge end")
            cross[(kind, parity)] = (at - ttap, b - a)
            bias[(kind, parity)] = {n: float(np.interp(at, t, col)) for n, col in held_cols.items()}
    rxcross = {}
    for name, probe, rising in (("a", "v(xr0.xrx.a)", False), ("ref", "v(ref0)", True)):
        v = d[probe]
        at = _first_after(_crossings(t, v, vdd / 2, rising), t0 - 0.05e-9, t0 + 1e-9, f"refrx {name}")
        a = _last_before(_crossings(t, v, (0.9 if not rising else 0.1) * vdd, rising), at - 1e-9, at + 1e-12,
                         "rx 10%")
        b = _first_after(_crossings(t, v, (0.1 if not rising else 0.9) * vdd, rising), at, at + 1e-9, "rx 90%")
        rxcross[name] = (at - t0, b - a)
        bias[("rx", name)] = {"in": float(np.interp(at, t, d["v(rin)"])),
                              "a": float(np.interp(at, t, d["v(xr0.xrx.a)"])),
                              "ref": float(np.interp(at, t, d["v(ref0)"])),
                              "clkl": float(np.interp(at, t, d["v(xr0.clkl)"]))}
    # --- kicked run
    ncyc_t = 5                      # combiner periods; the receiver runs at Tf, two edges a period
    src, plan = "", []
    slots = {}
    for j in (1, 2, 3):
        for c in range(1, ncyc_t):
            for m in range(1, 9):
                parity = "r" if (m % 2 == 1) == odd_rising else "f"
                slots.setdefault(parity, []).append((j, c, m))
    for parity, lst in slots.items():
        n_kind = len(COMB_KINDS)
        per_kind = {kind: [] for kind in COMB_KINDS}
        for i, slot in enumerate(lst):
            per_kind[COMB_KINDS[i % n_kind]].append(slot)
        for kind, sl in per_kind.items():
            at, width = cross[(kind, parity)]
            lo, hi = at - 2.5 * width - 60e-12, at + 1.5 * width + 40e-12
            offs = _offsets(len(sl), lo, hi)
            for (j, c, m), off in zip(sl, offs):
                ttap = t0 + c * T + (m - 1) * T / 8
                plan.append(("comb", kind, parity, j, c, m, off, COMB_Q[kind]))
    by_node = {}
    for item in plan:
        _, kind, parity, j, c, m, off, q = item
        ttap = t0 + c * T + (m - 1) * T / 8
        by_node.setdefault((_comb_node(kind, j, m), q), []).append(ttap + off)
    for i, ((node, q), times) in enumerate(sorted(by_node.items())):
        src += _kicks(f"c{i}", node, times, q)
    nrx = 2 * ncyc_t - 2
    for j, (name, q) in enumerate(RX_KICKS, start=1):
        at, width = rxcross[name]
        lo, hi = at - 2.5 * width - 60e-12, at + 1.5 * width + 40e-12
        offs = _offsets(nrx, lo, hi)
        times = [t0 + (c + 1) * tf + off for c, off in enumerate(offs)]
        node = f"xr{j}.xrx.a" if name == "a" else f"ref{j}"
        src += _kicks(f"r{j}", node, times, q)
        plan += [("rx", name, None, j, c + 1, None, off, q) for c, off in enumerate(offs)]
    folder = work / "outs"
    _run("noise_outs.sp", folder, {"setup.inc": setup, "kick.inc": src,
                                   "params.inc": _params(dict(common, tstop=t0 + ncyc_t * T + 0.2e-9))})
    d = _read_raw(folder / "outs.raw")
    t = d["time"]
    out_edges = {}
    for j in range(4):
        r = _crossings(t, d[f"v(ck{j})"], vdd / 2, True)
        f = _crossings(t, d[f"v(ck{j})"], vdd / 2, False)
        allc = np.sort(np.concatenate([r, f]))
        for c in range(ncyc_t):
            for m in range(1, 9):
                ttap = t0 + c * T + (m - 1) * T / 8
                e = _first_after(allc, ttap, ttap + T / 8, f"combiner fixture {j} cycle {c} tap {m}")
                want = r if (m % 2 == 1) == odd_rising else f
                if not np.any(np.abs(want - e) < 1e-15):
                    raise JitterError(f"combiner fixture {j} cycle {c} tap {m}: "
                                      "the output edge has the wrong sense")
                out_edges[(j, c, m)] = e
    rx_edges = {}
    for j in range(3):
        cr = _crossings(t, d[f"v(ref{j})"], vdd / 2, True)
        for c in range(nrx + 1):
            tin = t0 + c * tf
            rx_edges[(j, c)] = _first_after(cr, tin, tin + tf / 2, f"receiver fixture {j} edge {c}")
    samples = {}
    for item in plan:
        kind, name, parity, j, c, m, off, q = item
        if kind == "comb":
            shift = out_edges[(j, c, m)] - out_edges[(0, c, m)]
            samples.setdefault((name, parity), ([], []))
        else:
            shift = rx_edges[(j, c)] - rx_edges[(0, c)]
            samples.setdefault(("rx", name), ([], []))
        key = (name, parity) if kind == "comb" else ("rx", name)
        samples[key][0].append(off)
        samples[key][1].append(shift / q)
    kernels = {}
    for key, (offs, vals) in samples.items():
        if len(offs) < 4:
            raise JitterError(f"kernel {key}: {len(offs)} kicks")
        k = Kernel.__new__(Kernel)
        order = np.argsort(offs)
        k.name, k.t, k.g = f"{key[0]}.{key[1]}", np.asarray(offs)[order], np.asarray(vals)[order]
        kernels[key] = k
    return kernels, bias, {"comb_delay_s": cross[("clk", "r")][0], "tap_of": tap_of}


# ---------------------------------------------------------------------------------------------
# held-node noise

def _noise_cmds(senses, extra="", freq=NOISE_FREQ):
    lines = [".control", "set wr_vecnames", "set wr_singlescale"]
    for i, (sense, out) in enumerate(senses):
        lines += [f"noise v({sense}) {{SRC}} {freq} 1", f"setplot noise{2 * i + 1}", f"wrdata {out} all"]
    lines += [extra, ".endc", ""]
    return "\n".join(lines)


def held_noise(work, setup, base, deck, folder_name, hold, senses, src, extra="", freq=NOISE_FREQ):
    """One held-node .noise run: returns {sense: per-device noise} and the log."""
    files = {"setup.inc": setup, "params.inc": _params(base),
             "hold.inc": _params({f"h_{k}": v for k, v in hold.items() if k != "at"}),
             "cmds.inc": _noise_cmds([(s, f"n_{s}.txt") for s in senses], extra, freq).replace("{SRC}", src)}
    folder = work / folder_name
    log = _run(deck, folder, files)
    return {s: _wrdata(folder / f"n_{s}.txt") for s in senses}, log


def held_noise_points(work, setup, base, deck, group, points, src, hold_inc, freq=NOISE_FREQ):
    """Several bias points of one held-node deck in one ngspice run: the circuit is read once, and before
    each point's analyses every hold source is set to that point's value (`alter`; each .noise solves
    its own operating point). POINTS: [(folder name, {source: value}, [(sense, out file)], extra)]; each
    point's tables go to WORK/<folder name>/ as a run of its own would write them. HOLD_INC: the deck's
    hold.inc (the circuit as the first point holds it). Returns the log (one for the group,
    WORK/GROUP/run.log)."""
    lines = [".control", "set wr_vecnames", "set wr_singlescale"]
    k = 0
    for name, values, senses, extra in points:
        (work / name).mkdir(parents=True, exist_ok=True)
        lines.append(f"echo \"point {name}\"")
        lines += [f"alter {src_name} dc = {v:.10g}" for src_name, v in values.items()]
        for sense, out in senses:
            lines += [f"noise v({sense}) {src} {freq} 1", f"setplot noise{2 * k + 1}",
                      f"wrdata {work / name / out} all"]
            k += 1
        if extra:
            lines.append(extra)
    lines += [".endc", ""]
    files = {"setup.inc": setup, "params.inc": _params(base), "hold.inc": hold_inc, "cmds.inc": "\n".join(lines)}
    return _run(deck, work / group, files)


def _hold_sources(deck):
    """{parameter key: source name} of the hold sources of a held-node deck (`Vx a b {h_key}`)."""
    out = {}
    for m in re.finditer(r"(?im)^(v\w+)\s+\S+\s+\S+\s+\{h_(\w+)\}", (DECKS / deck).read_text()):
        out[m[2].lower()] = m[1].lower()
    return out


# ---------------------------------------------------------------------------------------------
# netlist topology (device -> drain, source) of a leaf subcircuit

def _input_gates(netlist_text, name, port="in"):
    """Gate width of a subcircuit's devices on one port, as nfet and pfet widths at L 0.15 of the same area."""
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not m:
        raise JitterError(f"subcircuit {name} not in the netlist")
    wn = wp = 0.0
    for line in m[2].splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[2].lower() != port:
            continue
        par = {k.lower(): float(v) for k, v in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", line)}
        area = par.get("w", 0) * par.get("l", 0.15) / 0.15
        if "nfet" in words[5]:
            wn += area
        elif "pfet" in words[5]:
            wp += area
    if wn <= 0 or wp <= 0:
        raise JitterError(f"{name}: no gates found on {port}")
    return wn, wp


def _subckt_devices(netlist_text, name):
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not m:
        raise JitterError(f"subcircuit {name} not in the netlist")
    devs = {}
    for line in m[2].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if any("fet" in w for w in words[1:7]):
            devs[words[0].lower()] = (words[1].lower(), words[3].lower())
    return devs


# ---------------------------------------------------------------------------------------------
# spectra of the edge variables a_1..a_8 (output edges, open loop), F (fb), R (refd)

NVAR = 10
LFL = 10    # aliased bands of flicker noise: |l| <= 10 (2 GHz)


class Spectrum:
    """A device's noise as seen through one kernel: white level and flicker table (one-sided in,
    two-sided kept), and its aliased kernel-weighted spectrum on a frequency grid."""

    _cache = {}

    def __init__(self, kern, freq, white, flicker, T, fgrid):
        self.kern = kern
        fl = fgrid[:, None] + np.arange(-LFL, LFL + 1)[None, :] / T
        self.fl = fl
        key = (id(kern), len(fgrid), T)
        if key not in Spectrum._cache:
            g2 = (np.abs(kern.ft(fl.ravel()).reshape(fl.shape)) ** 2 if np.any(flicker > 0)
                  else np.zeros(fl.shape))
            Spectrum._cache[key] = (kern, kern.energy(), g2)
        _, energy, self.g2 = Spectrum._cache[key]
        self.white2 = white / 2 * T * energy                    # white part, per Hz at rate 1/T
        self.flick2 = _interp_loglog(freq, flicker, fl.ravel()).reshape(fl.shape) / 2

    def same_time(self):
        """Spectrum (per f of the grid) of a shift that all its edge variables share."""
        return self.white2 + np.sum(self.flick2 * self.g2, axis=1)


def _loop_b(f, T, N, beta):
    z = np.exp(2j * np.pi * f * T)
    H = beta / z / (1 - (1 - beta) / z)
    B = np.zeros((8, NVAR), dtype=complex)
    for m in range(1, 9):
        B[m - 1, m - 1] = 1
        B[m - 1, 8] = -(m / N) * H
        B[m - 1, 9] = (m / N) * H * z
    return B, H


def _phi(Sy, f, T):
    w = np.exp(2j * np.pi * f * np.arange(1, 9) * T / 8)
    return float(np.real(w.conj() @ Sy @ w)) / 64


# ---------------------------------------------------------------------------------------------
# the pump

def pump_window(work, setup, base, T, vctrl, de=20e-12, full=True):
    """Transient: overlap of rup and rdn at zero error (s), and with FULL, dV/de (V/s) and C (F).

    The bench takes only the overlap (its dQ/de and C come from the block measurements): without FULL
    the run stops after the zero-error cycles whose overlap is read (cycles 3 to 5, each window ending
    1.5 ns after its edge), and writes neither the error steps nor the charge step."""
    t0, n0, n1 = 1e-9, 6, 4
    ncyc = n0 + 2 * n1 if full else n0
    edges = []
    for k in range(ncyc):
        e = 0.0 if k < n0 else (de if k < n0 + n1 else -de)
        edges.append(t0 + k * T + e)
    vdd = base["vdd"]
    pts = ["0 0"]
    for tk in edges:
        pts += [f"{tk - 25e-12:.7e} 0", f"{tk + 25e-12:.7e} {vdd}", f"{tk + T / 2 - 25e-12:.7e} {vdd}",
                f"{tk + T / 2 + 25e-12:.7e} 0"]
    tq = t0 + ncyc * T + 1e-9
    q = 20e-15
    stim = f"Vfb fb 0 PWL({' '.join(pts)})\n"
    if full:
        stim += (f"Iq 0 vctrl PWL(0 0 {tq:.7e} 0 {tq + 10e-12:.7e} {q / 2e-9:.7e} "
                 f"{tq + 2e-9:.7e} {q / 2e-9:.7e} {tq + 2.01e-9:.7e} 0)\n")
    tstop = tq + 3e-9 if full else t0 + (n0 - 1) * T + 2e-9
    params = dict(base, vctrl=vctrl, T=T, t0=t0, ncyc=ncyc, tstop=tstop, tmax=20e-12)
    folder = work / "pumpt"
    _run("noise_pumpt.sp", folder, {"setup.inc": setup, "params.inc": _params(params), "stim.inc": stim})
    d = _read_raw(folder / "pumpt.raw")
    t, v = d["time"], d["v(vctrl)"]
    # overlap of rup and rdn high in the zero-error cycles 3..n0-1
    up = d["v(rup)"] > vdd / 2
    dn = d["v(rdn)"] > vdd / 2
    both = (up & dn).astype(float)
    ons = []
    for k in range(3, n0):
        sel = (t > t0 + k * T - 0.5e-9) & (t < t0 + k * T + 1.5e-9)
        if t[-1] < t0 + k * T + 1.5e-9 - 1e-13:
            raise JitterError(f"pump transient: the run ends before cycle {k}'s overlap window")
        ons.append(float(np.trapezoid(both[sel], t[sel])))
    t_on = float(np.mean(ons))
    if not full:
        if not 10e-12 < t_on < 1e-9:
            raise JitterError(f"pump transient: on time {t_on * 1e12:.1f} ps")
        return {"t_on_s": t_on}
    samp = [float(np.interp(t0 + k * T + 0.6 * T, t, v)) for k in range(ncyc)]
    steps = np.diff(samp)
    dv0 = np.mean(steps[2:n0 - 1])
    dvp = np.mean(steps[n0:n0 + n1 - 1])
    dvm = np.mean(steps[n0 + n1:n0 + 2 * n1 - 1])
    dvde = (dvp - dvm) / (2 * de)
    vq0 = float(np.interp(tq - 0.2e-9, t, v))
    vq1 = float(np.interp(tq + 2.5e-9, t, v))
    C = q / (vq1 - vq0)
    if not (10e-12 < t_on < 1e-9 and dvde > 0 and 0.5e-12 < C < 20e-12):
        raise JitterError(f"pump transient: on time {t_on * 1e12:.1f} ps, dV/de {dvde:.3g} V/s, "
                          f"C {C * 1e12:.3g} pF")
    return {"t_on_s": t_on, "dvde": dvde, "C": C, "drift_v_per_cycle": dv0}


# ---------------------------------------------------------------------------------------------

def _vdd_of(header):
    m = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not m:
        raise JitterError(f"{header}: no .param vdd")
    return float(m[1])


def random_jitter(workdir, loop, plot=False, png=None):
    """Random jitter (ps rms, 10 kHz to 100 MHz at 800 MHz) and its split by source; see the module's doc."""
    started = time.process_time()
    clock0 = time.time()
    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    T = 1.0 / float(loop["f_ref"])
    N = int(loop["N"])
    if N != 8:
        raise JitterError("the jitter estimate is made at 800 MHz: factor 4, N = 8")
    beta = float(loop["beta"])
    if not 0 < beta < 1:
        raise JitterError(f"beta = {beta}: the first-order loop needs 0 < beta < 1")
    dqde = float(loop["dQde"])
    vctrl = float(loop["vctrl"])
    header, netlist = Path(loop["header"]), Path(loop["netlist"])
    vdd = float(loop["vdd"]) if "vdd" in loop else _vdd_of(header)
    setup = f".include {header.resolve()}\n.include {netlist.resolve()}\n.include {ROOT / 'cells/vcdl.spice'}\n"
    base = dict(vdd=vdd, vctrl=vctrl, **_lock_params(loop, vdd))
    nettext = netlist.read_text()
    notes = []
    cpu_child0 = os.times()

    # bias + lbias: vn's noise and the operating point (vn, vp)
    log = _run("noise_bias.sp", work / "bias", {"setup.inc": setup, "params.inc": _params(base)})
    vn, vp, ibl = _echo(log, "op_vn"), _echo(log, "op_vp"), _echo(log, "op_ibl_ua")
    if not 5 < ibl < 20:
        raise JitterError(f"bias did not start: ibl = {ibl} uA")
    vn_noise = _wrdata(work / "bias/bias_vn.txt")
    kicked, static, stack = _cell_nodes(nettext)
    wnin, wpin = _input_gates(nettext, "dcell")
    base_c = dict(base, vn=vn, vp=vp, wnin=wnin, wpin=wpin)

    # kicks: line cell, receiver, combiner
    ck, cbias, cinfo = cell_kernels(work, setup, base_c, T, N, kicked, static)
    ok, obias, oinfo = out_kernels(work, setup, base_c, T, cinfo["tap_rise_s"])
    big = max(np.max(np.abs(k.g)) for k in ck.values())
    for name, k in list(ck.items()) + [(str(key), k) for key, k in ok.items()]:
        if k.edge_ratio() > 0.15 and np.max(np.abs(k.g)) > 0.02 * big:
            notes.append(f"kernel {name}: {100 * k.edge_ratio():.0f} % of its peak at a window end")

    # held-node noise of the cell at each bias point of its cycle, at every kicked node; at the instant
    # nearest the middle of the ramp, the AC current from vn into each node (the legs' transconductance)
    cell_psd, gmk = [], {}
    mid = min(range(len(cbias)), key=lambda i: abs(cbias[i][0] - 0.5 * cinfo["stage_delay_s"]))
    for i, (at, hold) in enumerate(cbias):
        extra = ""
        if i == mid:
            extra = "ac lin 1 1e3 1e3\n" + "\n".join(f"let g_{n} = real(v(s{n}))\necho \"acg_{n} = $&g_{n}\""
                                                     for n in kicked)
        lines = [f".param h_in={hold['in']:.10g}"]
        for n in kicked:
            node = "out" if n == "out" else f"xc.{n}"
            lines += [f"Vh{n} h{n} 0 {hold[n]:.10g}", f"Vm{n} h{n} {node} 0", f"H{n} s{n} 0 Vm{n} 1"]
        lines += [f"Vh{n} xc.{n} 0 {hold[n]:.10g}" for n in static]
        files = {"setup.inc": setup, "params.inc": _params(base_c), "hold.inc": "\n".join(lines) + "\n",
                 "cmds.inc": _noise_cmds([(f"s{n}", f"n_{n}.txt") for n in kicked],
                                         extra).replace("{SRC}", "vvn")}
        folder = work / f"cell_{i:02d}"
        log = _run("noise_cell.sp", folder, files)
        cell_psd.append((at, {n: _wrdata(folder / f"n_{n}.txt") for n in kicked}))
        if i == mid:
            # the current the legs put into each node per volt of vn
            gmk = {n: -_echo(log, f"acg_{n}") for n in kicked}
    gm = gmk.get("x", max(abs(v) for v in gmk.values()))
    # receiver
    rx_psd = {}
    for name in ("a", "ref"):
        res, _ = held_noise(work, setup, base_c, "noise_rx.sp", f"rx_{name}", obias[("rx", name)],
                            ["sa" if name == "a" else "sref"], "vin", freq=NOISE_FREQ_SMALL)
        rx_psd[name] = res["sa" if name == "a" else "sref"]
    # combiner and buffer, at the tap-1 (rising) and tap-2 (falling) edges
    # one run for each edge's 11 points (one run for all 22 held 1.4 GB: ngspice keeps every .noise
    # plot; a run for each point cost three times the CPU)
    comb_psd = {}
    srcs = _hold_sources("noise_comb.sp")
    for parity, m in oinfo["tap_of"].items():
        points = []
        for kind in COMB_KINDS:
            node = _comb_node(kind, 0, m).split(".")[-1] if kind not in ("cout", "mid", "clk") else kind
            hold = {k: v for k, v in obias[(kind, parity)].items() if k != "at"}
            if set(hold) != set(srcs):
                raise JitterError(f"combiner hold: the bias point has {sorted(set(hold) - set(srcs))} and "
                                  f"the deck holds {sorted(set(srcs) - set(hold))} besides")
            points.append((f"comb_{parity}_{kind}", {srcs[k]: v for k, v in hold.items()},
                           [("s" + node, f"n_s{node}.txt")], ""))
        first = {k: v for k, v in obias[(COMB_KINDS[0], parity)].items() if k != "at"}
        held_noise_points(work, setup, base_c, "noise_comb.sp", f"comb_{parity}_points", points, "vt1",
                          _params({f"h_{k}": v for k, v in first.items()}), freq=NOISE_FREQ_SMALL)
        for (name, _, senses, _), kind in zip(points, COMB_KINDS):
            comb_psd[(kind, parity)] = _wrdata(work / name / senses[0][1])
    # pump
    if "t_on_s" in loop:
        pw = {"t_on_s": float(loop["t_on_s"])}
    else:
        pw = pump_window(work, setup, base, T, vctrl, full=False)
    log = _run("noise_pump.sp", work / "pump", {"setup.inc": setup, "params.inc": _params(base)})
    pump_net = _echo(log, "pump_net_ua")
    pump_noise = _wrdata(work / "pump/pump_noise.txt")

    # ---------------- spectra of the edge variables, by source ----------------
    fgrid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 81)
    nf = len(fgrid)
    M = {s: np.zeros((nf, NVAR, NVAR), dtype=complex) for s in SOURCES}

    def incidence(i):
        """Edge variables that pass cell i: every one for cell 0 (refd too), else taps i..8 and fb."""
        v = np.zeros(NVAR)
        if i == 0:
            v[:] = 1
        else:
            v[i - 1:8] = 1
            v[8] = 1
        return v

    # line: one cell's devices (their kernels at the nodes they drive), the same in cells 0..8, independent
    split = {}
    s_cell = np.zeros(nf)
    for dev, (kw, kf, freq, fl) in _cyclo_kernels("xc", _subckt_devices(nettext, "dcell"), cell_psd, ck,
                                                  stack).items():
        sw = Spectrum(kw, freq, 1.0, np.zeros_like(freq), T, fgrid)
        sf = Spectrum(kf, freq, 0.0, fl, T, fgrid)
        sp = sw.same_time() + sf.same_time()
        s_cell += sp
        split[dev] = (sp, sw.white2)
    for i in range(9):
        v = incidence(i)
        M["line"] += s_cell[:, None, None] * np.outer(v, v)[None]
    # receiver: every edge variable alike
    s_rx = np.zeros(nf)
    for dev, (kern, (freq, white, fl)) in _device_kernels(
            "xr", _subckt_devices(nettext, "refrx"), rx_psd,
            {"a": ok[("rx", "a")], "ref": ok[("rx", "ref")]}, {"a", "ref"}).items():
        s_rx += Spectrum(kern, freq, white, fl, T, fgrid).same_time()
    M["refrx"] += s_rx[:, None, None] * np.ones((NVAR, NVAR))[None]
    # bias + lbias: vn's noise through the legs' transconductance at each cell's leg node (cells 0..8)
    vn_freq = next(iter(vn_noise.values()))[0]
    vn_total = sum(v[1] for v in vn_noise.values())
    vn_parts = {"flicker": sum(v[2] for v in vn_noise.values())}
    for dev, (freq, tot, fl) in vn_noise.items():
        grp = "bias" if dev.startswith("xbias") else "lbias" if dev.startswith("xline.xlb") else "line gates"
        vn_parts[grp] = vn_parts.get(grp, 0) + tot
    t_cell = [cinfo["stage_delay_s"] * i for i in range(9)]
    lv = np.arange(-40, 41)
    vn_g = []
    for n, f in enumerate(fgrid):
        fl = f + lv / T
        g = np.zeros((len(fl), NVAR), dtype=complex)
        kft = sum(g * ck[n].ft(fl) for n, g in gmk.items() if abs(g) > 1e-3 * max(abs(v) for v in gmk.values()))
        for i in range(9):
            g += (kft * np.exp(2j * np.pi * fl * t_cell[i]))[:, None] * incidence(i)[None, :]
        vn_g.append((fl, g))

    def vn_matrix(psd):
        out = np.zeros((nf, NVAR, NVAR), dtype=complex)
        for n, (fl, g) in enumerate(vn_g):
            out[n] = np.einsum("l,li,lj->ij", _interp_loglog(vn_freq, psd, fl) / 2, g, g.conj())
        return out
    M["bias+lbias"] += vn_matrix(vn_total)
    # combiner + outbuf: output edge m (odd: rising, even: falling) through its tap's detector, its pair
    # (taps m and m + 4), its half (odd or even taps) and the shared tree, flop and buffer
    scope_of = {"k": "tap", "a": "pair", "b": "half"}
    tau = T / N
    for parity, first in oinfo["tap_of"].items():
        psd = {kind: comb_psd[(kind, parity)] for kind in COMB_KINDS}
        kern = {kind: ok[(kind, parity)] for kind in COMB_KINDS}
        for dev, (kk, (freq, white, fl), kind) in _comb_kernels(psd, kern).items():
            sp = Spectrum(kk, freq, white, fl, T, fgrid)
            edges = list(range(first, 9, 2))
            scope = scope_of.get(kind, "all")
            sets = [[m] for m in edges] if scope == "tap" else \
                [[m, m + 4] for m in edges if m <= 4] if scope == "pair" else [edges]
            flk = sp.flick2 * sp.g2                                   # (nf, l)
            for members in sets:
                idx = [m - 1 for m in members]
                for a in idx:
                    M["combiner+outbuf"][:, a, a] += sp.white2
                ph = np.exp(2j * np.pi * sp.fl[:, :, None] * (np.array(idx) * tau)[None, None, :])
                cross = np.einsum("nl,nla,nlb->nab", flk, ph, ph.conj())
                for ia, a in enumerate(idx):
                    for ib, b in enumerate(idx):
                        M["combiner+outbuf"][:, a, b] += cross[:, ia, ib]
    # pump: net noise current while both halves are on, a window of t_on each period, as charge q/Q'
    t_on = pw["t_on_s"]
    pump_freq = next(iter(pump_noise.values()))[0]
    pump_tot = sum(v[1] for v in pump_noise.values())
    pump_fl = sum(v[2] for v in pump_noise.values())
    pump_white, _ = _split(pump_freq, pump_tot, pump_fl)

    Lf = {s: np.zeros(nf) for s in SOURCES}
    for n, f in enumerate(fgrid):
        B, H = _loop_b(f, T, N, beta)
        for s in SOURCES:
            Sy = B @ M[s][n] @ B.conj().T
            if s == "pump":
                fl = f + np.arange(-LFL, LFL + 1) / T
                win = (t_on * np.sinc(fl * t_on)) ** 2
                sq = pump_white / 2 * T * t_on + np.sum(_interp_loglog(pump_freq, pump_fl, fl) / 2 * win)
                a = np.array([(m / N) * H / dqde for m in range(1, 9)])
                Sy = Sy + sq * np.outer(a, a.conj())
            Lf[s][n] = (2 * math.pi * F_OUT) ** 2 * _phi(Sy, f, T)
    fgrid_ = fgrid

    def sigma_ps(Mpart):
        """sigma (ps) of one part of a source: its edge-variable spectra through the loop to the output."""
        Lp = np.zeros(nf)
        for n, f in enumerate(fgrid):
            B, _ = _loop_b(f, T, N, beta)
            Lp[n] = _phi(B @ Mpart[n] @ B.conj().T, f, T)
        return math.sqrt(max(2 * np.trapezoid(Lp, fgrid), 0.0)) * 1e12

    # what dominates: cell 0 (outside the loop's correction: it is on refd's path too) against cells 1..8,
    # white against flicker, each device of a cell, and the parts of vn's noise
    split_out = {}
    v0 = incidence(0)
    rest = sum(np.outer(incidence(i), incidence(i)) for i in range(1, 9))
    split_out["line: cell 0"] = sigma_ps(s_cell[:, None, None] * np.outer(v0, v0)[None])
    split_out["line: cells 1..8"] = sigma_ps(s_cell[:, None, None] * rest[None])
    allc = np.outer(v0, v0) + rest
    white = sum(w for _, w in split.values())
    split_out["line: white"] = sigma_ps(np.full(nf, white)[:, None, None] * allc[None])
    split_out["line: flicker"] = sigma_ps((s_cell - white)[:, None, None] * allc[None])
    for dev, (sp, _) in sorted(split.items(), key=lambda kv: -np.sum(kv[1][0])):
        split_out[f"line device {dev}"] = sigma_ps(sp[:, None, None] * allc[None])
    for grp, psd in vn_parts.items():
        split_out[f"bias+lbias: vn {grp}"] = sigma_ps(vn_matrix(psd))
    by_source = {}
    for s in SOURCES:
        by_source[s] = math.sqrt(max(2 * np.trapezoid(Lf[s], fgrid_), 0.0)) / (2 * math.pi * F_OUT) * 1e12
    total = sum(Lf.values())
    rj = math.sqrt(2 * np.trapezoid(total, fgrid_)) / (2 * math.pi * F_OUT) * 1e12
    if not math.isfinite(rj) or rj <= 0:
        raise JitterError(f"rj_ps = {rj}")
    cpu_child = os.times()
    cpu = (cpu_child.children_user - cpu_child0.children_user) + \
        (cpu_child.children_system - cpu_child0.children_system) + (time.process_time() - started)
    result = {"rj_ps": rj, "by_source": by_source, "cpu_s": cpu, "wall_s": time.time() - clock0,
              "vn": vn, "vp": vp, "gm_legs": gm, "gm_nodes": gmk, "cell_kicked": kicked, "t_on_s": t_on,
              "pump_net_ua": pump_net,
              "stage_delay_ps": cinfo["stage_delay_s"] * 1e12, "tap_rise_ps": cinfo["tap_rise_s"] * 1e12,
              "kernels": {k: (v.integral(), v.energy()) for k, v in ck.items()},
              "notes": notes, "freq": fgrid, "L": Lf, "split": split_out, "cpu_by_deck": dict(CPU)}
    if "dvde" in pw:
        result["pump"] = pw
    if plot:
        _plot(fgrid, Lf, rj, by_source, loop.get("corner", ""), png or ROOT / "doc/phase_noise.png",
              loop.get("label", ""))
    return result


def _device_kernels(inst, devs, psd_by_node, kernels, kicked):
    """Each device of a block -> (kernel, (freq, white one-sided, flicker one-sided)), from the held runs:
    a device between two kicked nodes moves charge from one to the other (kernel difference); one that
    reaches a single kicked node (directly or through a free stack node) takes that node's kernel."""
    found = {}
    for node, table in psd_by_node.items():
        for dev, (freq, tot, fl) in table.items():
            if not dev.startswith(inst + "."):
                continue
            key = dev[len(inst) + 1:]
            found.setdefault(key, {})[node] = (freq, tot, fl)
    out = {}
    for key, per_node in found.items():
        d_s = devs.get(key)
        pair = [n for n in (d_s or ()) if n in kicked] if d_s else []
        if len(pair) == 2 and pair[0] != pair[1] and all(n in per_node for n in pair):
            kd, ks = kernels[pair[0]], kernels[pair[1]]
            main = max(pair, key=lambda n: kernels[n].energy())
            freq, tot, fl = per_node[main]
            white, flk = _split(freq, tot, fl)
            out[key] = (kd.minus(ks, f"{key}"), (freq, white, flk))
            continue
        best = max(per_node, key=lambda n: float(np.median(per_node[n][1])) * kernels[n].energy())
        freq, tot, fl = per_node[best]
        white, flk = _split(freq, tot, fl)
        out[key] = (kernels[best], (freq, white, flk))
    return out


def _cyclo_kernels(inst, devs, psd_at, kernels, stack):
    """Each device of the cell -> (white kernel, flicker kernel, freq, flicker table), its noise taken at
    every bias point of the cycle: Gamma_white(t) = Gamma(t) sqrt(S_white(t)) (one-sided, A^2/Hz), and
    Gamma_flicker(t) = Gamma(t) sqrt(S_flicker(t, 1 MHz) / S_flicker(t*, 1 MHz)) with the flicker table
    of the instant t* where it is largest (a modulated stationary flicker process). A device between two
    kicked nodes moves charge from one to the other (kernel difference); one that reaches a single kicked
    node (directly or through a free stack node) takes that node's kernel."""
    times = np.array([at for at, _ in psd_at])
    order = np.argsort(times)
    times = times[order]
    psd_at = [psd_at[i] for i in order]
    prof = {}                                  # device -> node -> (white(t_k), fl1(t_k), fl tables, freq)
    for k, (_, per_node) in enumerate(psd_at):
        for node, table in per_node.items():
            for dev, (freq, tot, fl) in table.items():
                if not dev.startswith(inst + "."):
                    continue
                key = dev[len(inst) + 1:]
                white, flk = _split(freq, tot, fl)
                rec = prof.setdefault(key, {}).setdefault(node, ([0.0] * len(times), [0.0] * len(times),
                                                                 [None] * len(times), freq))
                rec[0][k] = white
                rec[1][k] = float(np.interp(6.0, np.log10(freq), flk))
                rec[2][k] = flk
    out = {}
    for key, per_node in prof.items():
        ends = devs.get(key, ())
        pair = [_resolve(n, key, stack, kernels) for n in ends]
        if len(pair) == 2 and None not in pair and pair[0] != pair[1] and all(n in per_node for n in pair):
            kern = kernels[pair[0]].minus(kernels[pair[1]], key)
            node = max(pair, key=lambda n: kernels[n].energy())
        else:
            def weight(n):
                k = kernels[n]
                return float(np.trapezoid(k.g ** 2 * np.interp(k.t, times, per_node[n][0]), k.t))
            node = max(per_node, key=weight)
            kern = kernels[node]
        white_t, fl1_t, tables, freq = per_node[node]
        white_t, fl1_t = np.array(white_t), np.array(fl1_t)
        kw = kern.scaled(np.sqrt(np.maximum(np.interp(kern.t, times, white_t), 0)), f"{key}.white")
        top = int(np.argmax(fl1_t))
        if fl1_t[top] > 0:
            kf = kern.scaled(np.sqrt(np.maximum(np.interp(kern.t, times, fl1_t / fl1_t[top]), 0)),
                             f"{key}.flicker")
            table = tables[top]
        else:
            kf, table = kern.scaled(np.zeros_like(kern.g), f"{key}.flicker"), np.zeros_like(freq)
        out[key] = (kw, kf, freq, table)
    return out


def _comb_kernels(psd, kern):
    """Combiner and buffer devices at one edge polarity -> (kernel, noise, kind of the node they serve)."""
    found = {}
    for kind, table in psd.items():
        for dev, spec in table.items():
            found.setdefault(dev, {})[kind] = spec
    out = {}
    for dev, per in found.items():
        best = max(per, key=lambda k: float(np.median(per[k][1])) * kern[k].energy())
        freq, tot, fl = per[best]
        white, flk = _split(freq, tot, fl)
        out[dev] = (kern[best], (freq, white, flk), best)
    return out


def _plot(f, Lf, rj, by_source, corner, png, label=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for s in SOURCES:
        ax.semilogx(f, 10 * np.log10(np.maximum(Lf[s], 1e-30)), label=f"{s}: {by_source[s]:.2f} ps")
    ax.semilogx(f, 10 * np.log10(sum(Lf.values())), "k", lw=2, label=f"total: {rj:.2f} ps rms")
    ax.set_xlabel("offset from 800 MHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    run = f"model/jitter.py{' --corner ' + corner if corner else ''}"
    ax.set_title(f"Amrift phase noise by source, 800 MHz: {run}",
                 fontsize=9)
    if label:
        ax.text(0.99, 0.97, label, transform=ax.transAxes, ha="right", va="top", fontsize=7)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


# ---------------------------------------------------------------------------------------------
# run alone: a corner's header, the leaf cells, the lock point and the loop gain measured here

def lock_point(work, setup, vdd, T, band, span=0.06):
    """The band code whose N = 8 lock lies next to vmid (as the logic's search stores it), the lock's vctrl
    (t8 - c0 = T) and the line gain K_dl = |d(t8 - c0)/dvctrl| there, from runs of three lines at
    centre - span, centre, centre + span."""
    t0, ncyc = 1e-9, 3
    vmid = vdd / 2

    def run(attempt, band, centre):
        vs = [centre - span, centre, centre + span]
        params = dict(vdd=vdd, T=T, t0=t0, v1=vs[0], v2=vs[1], v3=vs[2], tstop=t0 + ncyc * T + 1e-9,
                      tmax=20e-12, **_lock_params({"band": band}, vdd))
        folder = work / f"lock{attempt}"
        _run("noise_lock.sp", folder, {"setup.inc": setup, "params.inc": _params(params)})
        d = _read_raw(folder / "lock.raw")
        t = d["time"]
        delays = []
        for c0, taps in (("v(xl1.xline.c0)", [f"v(a{i})" for i in range(1, 9)]),
                         ("v(xl2.xline.c0)", [f"v(b{i}_)" for i in range(1, 9)]),
                         ("v(xl3.xline.c0)", [f"v(c{i})" for i in range(1, 9)])):
            tref = t0 + (ncyc - 2) * T
            prev = _first_after(_crossings(t, d[c0], vdd / 2, True), tref, tref + 0.6 * T, "lock c0")
            start = prev
            for n in taps:
                prev = _first_after(_crossings(t, d[n], vdd / 2, True), prev, prev + 0.6 * T, f"lock {n}")
            delays.append(prev - start)
        delays = np.array(delays)
        if not np.all(np.diff(delays) < 0):
            raise JitterError(f"line delay does not fall with vctrl: {delays * 1e12} ps")
        return np.array(vs), delays

    attempt = 0
    legs = band_legs()
    for _ in range(3):                                   # the band: delay at vmid ~ 1/(the code's legs)
        vs, delays = run(attempt, band, vmid)
        attempt += 1
        want = legs[band] * delays[1] / T
        new = min(range(16), key=lambda c: abs(legs[c] - want))
        if new == band:
            break
        band = new
    centre = vmid
    for _ in range(3):
        coef = np.polyfit(vs - centre, delays - T, 2)
        roots = [r.real + centre for r in np.roots(coef) if abs(r.imag) < 1e-12]
        roots = [r for r in roots if vs[0] - 3 * span < r < vs[2] + 3 * span]
        if not roots:
            break
        v = min(roots, key=lambda r: abs(r - centre))
        if vs[0] - 0.01 <= v <= vs[2] + 0.01:
            return v, abs(2 * coef[0] * (v - centre) + coef[1]), band
        centre = v
        vs, delays = run(attempt, band, centre)
        attempt += 1
    raise JitterError(f"no lock point found for N = 8 at band {band}")


def J_CPU():
    return dict(CPU)


def _standalone(args):
    sys.path.insert(0, str(ROOT / "model"))
    import corner as corner_mod
    work = Path(args.workdir or ROOT / "build/noise" / args.corner).resolve()
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.sp"
    header.write_text(corner_mod.header(args.corner))
    netlist = work / "netlist.sp"
    if args.netlist:
        netlist.write_text(Path(args.netlist).read_text())
    else:
        netlist.write_text("\n".join((ROOT / f"cells/{c}.spice").read_text() for c in LEAF))
    setup = f".include {header}\n.include {netlist}\n.include {ROOT / 'cells/vcdl.spice'}\n"
    vdd = _vdd_of(header)
    T = 1 / 200e6
    t_start = os.times()
    band = args.band
    if args.vctrl is None:
        vctrl, kdl, band = lock_point(work, setup, vdd, T, band)
    else:
        vctrl, kdl = args.vctrl, args.kdl
    if kdl is None:
        raise JitterError("--kdl is needed with --vctrl")
    pw = pump_window(work, setup, dict(vdd=vdd, vctrl=vctrl, **_lock_params({"band": band}, vdd)), T, vctrl)
    dqde = args.dqde or pw["C"] * pw["dvde"]
    beta = args.beta or kdl * pw["dvde"]
    loop = {"f_ref": 1 / T, "N": 8, "band": band, "vctrl": vctrl, "C": pw["C"], "beta": beta,
            "dQde": dqde, "K_dl": kdl, "header": str(header), "netlist": str(netlist), "corner": args.corner,
            "t_on_s": pw["t_on_s"], "label": args.label}
    res = random_jitter(work / "rj", loop, plot=args.plot, png=args.png)
    t_end = os.times()
    cpu = (t_end.children_user - t_start.children_user) + (t_end.children_system - t_start.children_system) \
        + (t_end.user - t_start.user) + (t_end.system - t_start.system)
    print(f"corner = {args.corner}")
    print(f"band = {band}")
    print(f"vctrl = {vctrl:.4f}")
    print(f"kdl_ns_per_v = {kdl * 1e9:.3f}")
    print(f"dqde_fc_per_ps = {dqde * 1e15 * 1e-12:.4f}")
    print(f"c_pf = {pw['C'] * 1e12:.3f}")
    print(f"beta = {beta:.4f}")
    print(f"t_on_ps = {pw['t_on_s'] * 1e12:.1f}")
    print(f"stage_delay_ps = {res['stage_delay_ps']:.1f}")
    print(f"gm_legs_us = {abs(res['gm_legs']) * 1e6:.2f}")
    for s, v in res["by_source"].items():
        print(f"rj_{s.replace('+', '_')}_ps = {v:.3f}")
    print(f"rj_ps = {res['rj_ps']:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    for deck, sec in J_CPU().items():
        print(f"cpu: {deck}: {sec:.0f} s")
    for name, v in res["split"].items():
        print(f"split: {name}: {v:.3f} ps")
    for note in res["notes"]:
        print(f"note: {note}")
    return res


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description="Random jitter of Amrift at 800 MHz at one corner, run alone: "
                                 "the lock point (N = 8), the line gain and the pump's dQ/de are measured here "
                                 "unless given.")
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--workdir")
    ap.add_argument("--band", type=int, default=8, help="band code to start the lock search from")
    ap.add_argument("--vctrl", type=float, help="lock vctrl (V); with --kdl, skips the lock search")
    ap.add_argument("--kdl", type=float, help="line gain at lock (s/V)")
    ap.add_argument("--beta", type=float, help="small-signal loop gain per cycle (default: measured)")
    ap.add_argument("--dqde", type=float, help="pump charge per second of phase error, C/s (default: measured)")
    ap.add_argument("--netlist", help="the leaf cells' netlist (default: cells/ as they are now)")
    ap.add_argument("--plot", action="store_true", help="write the phase-noise plot")
    ap.add_argument("--png", help="the plot's file (default doc/phase_noise.png)")
    ap.add_argument("--label", default="", help="a line of text on the plot (which cells were run)")
    try:
        _standalone(ap.parse_args())
    except JitterError as err:
        sys.exit(f"Error: {err}")
