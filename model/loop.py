"""Amrift sampled loop model (Amrift architecture, Loop equations, Switch sequence).

The loop equations, as the architecture writes them:

    stage:      tau(n, V) = C_s*V_sw / (n*I_u(V)) + t_b          (here: measured, Line.tau)
    line:       d[k] = N*tau                                       (here: stage by stage, Line)
    edges:      t_fb[k] = t_ref[k-1] + d[k-1]          reference edges t_ref[k] are the stimulus
    detector:   e[k] = t_fb[k] - t_ref[k]
    pump:       vctrl[k+1] = vctrl[k] + Q(e[k]) / C                 (Q measured, Pump.charge)
    gain:       K_dl = N*|dtau/dV|,  beta = dQ/de * K_dl / C,  f_bw = -f_ref*ln(1 - beta) / 2 pi

The model advances reference edge by reference edge, and inside a reference period it keeps the order
of the events that the transistor loop has, so that a period that is not like the last one (a phase
step, a switch, a pull-in from far away) is still timed right:

- Each reference edge launches an edge into the line: cell 0 (c0), then stages 1 to 8, each stage's
  delay tau(code, V_eff) taken when the edge enters it. refd = c0 + the dummy multiplexer; fb = tap N +
  the feedback multiplexer (their measured difference delta). A stage slower than 0.45 T passes no
  edge (the line swallows the reference's pulses: design review RL-2).
- V_eff is vctrl as the line sees it: each step of vctrl reaches the line through the bias lines'
  measured step response s(t) (design review RL-5): V_eff(t) = V0 + sum_j dV_j * s(t - t_j).
- The PFD is the tristate detector on refd and fb edges: the first edge of a pair starts a pulse, the
  other ends it, and the pair's charge Q(e) (e = t_fb - t_refd) goes into vctrl when it ends. With
  d near T this is e[k] = t_fb[k] - t_ref[k] of the equations; with d near 2 T it pairs refd with the
  edge launched two periods before, as the transistors do (a harmonic lock shows as one). A force
  holds its flops cleared (pfd.spice), and a force that spans refd's fall keeps them so until the
  first refd fall after the force's end, delayed by the pfd's hold (T_HOLD): the PFD then restarts
  cleared at that fixed phase and pairs by the first edge after it.
- The lock detector: taps 2 (delayed), 4, 6 (N = 8, 7) or 2, 3, 4 (N = 6, 5) sample refd; each flop
  takes refd's level at its tap edge plus its measured sampling offset; lower = A.B.C, active = A.!C,
  upper otherwise (second design review, case 1: regions decoded from sampled taps). upper or lower
  forces the pump up or down at its weak current (the pump's weak input is upper OR lower,
  cells/amrift.spice: I_cp/4, no boost), for as long as it lasts; the PFD's own pulses do not reach
  the pump meanwhile.
- A switch (Switch sequence): at the applying reference edge t0 band and sel move; if N changed,
  swdet forces up (N rose) or down (N fell) at the weak current from t0 until the reference falls,
  and presets the lock detector's flops to the active pattern. blank (retime.spice) holds the PFD
  cleared from the reference fall before t0 (where the retime's EN flop takes the request) to the
  PFD's restart: for a new N of 8 or 7 after the t4 rise of the edge launched at t0 (and not before
  the reference fall after t0), for a new N of 6 or 5 a fixed time after the reference fall after
  t0 (design review RL-3); refd at t0 and every stale fb edge are not seen.
- rst (vctrl_rst) relaxes vctrl towards vmid; bias_pd stops the line and the pump.
- The pump's charge is measured at vmid and sel = 8; at another vctrl it scales with lbias's icp(V)
  (every finger of the pump mirrors it), at another N with the small-signal slope measured there.

Times of the retime, swdet and PFD that are not measured here (T_BLANK_ON, RESTART, T_FORCE_ON/OFF,
T_RESET, TAU_RST) are taken from those blocks' own benches as their headers quote them.
"""
import heapq
import math

import numpy as np

T_REF = 5e-9
TAU_STOP = 0.45 * T_REF      # a stage slower than this passes no edge (RL-2's case)
T_BLANK_ON = 0.3e-9          # the reference fall to blank's rise (the EN flop and the OR gate)
# The PFD's restart (rst's fall), per corner, from retime.spice's header (benches/restart.sp):
# "t4": after the new edge's t4 rise (new N = 8, 7); "fall": after the reference fall after t0 (new
# N = 6, 5; the middle of its two values); "enf": the earliest restart for 8 and 7, after that fall
# (EN's clear and the gate: not quoted, taken as the EN flop's delay). ff's "t4" is not quoted: tt's
# scaled by ff/tt of "fall".
RESTART = {"tt": {"t4": 0.55e-9, "fall": 0.82e-9, "enf": 0.3e-9},
           "ss": {"t4": 0.74e-9, "fall": 1.05e-9, "enf": 0.4e-9},
           "ff": {"t4": 0.43e-9, "fall": 0.64e-9, "enf": 0.25e-9}}
T_FORCE_ON = 0.5e-9          # t0 to swdet's force (sel moves ~0.3 ns after t0, swdet sets ~0.24 ns later)
T_FORCE_OFF = 0.1e-9         # the reference fall to the force's end (swdet clears 97 ps after it)
T_RESET = 0.15e-9            # the PFD's reset pulse (pfd.spice: 148 ps tt): a pair's charge lands then
# refd's fall to the PFD's restart after a force that spanned it (pfd.spice's hold, benches/unit/pfd.sp
# hold_release_ps: 316 ps tt, 414 ss, 254 ff)
T_HOLD = {"tt": 0.316e-9, "ss": 0.414e-9, "ff": 0.254e-9}
TAU_RST = 30e-9              # rst's precharge of vctrl to vmid (cp.spice: 0 V to vmid - 10 mV in 138 ns)


def flops_of(n):
    """The lock detector's flops A, B, C for N (lockdet.spice): (name, tap)."""
    if n >= 7:
        return (("q2d", 2), ("q4", 4), ("q6", 6))
    return (("q2", 2), ("q3", 3), ("q4", 4))


class Uniform:
    """A function sampled on a uniform grid, read by linear interpolation (clamped at the ends)."""

    def __init__(self, x0, dx, ys):
        self.x0, self.dx, self.ys, self.n = x0, dx, list(ys), len(ys)

    def __call__(self, x):
        f = (x - self.x0) / self.dx
        if f <= 0:
            return self.ys[0]
        i = int(f)
        if i >= self.n - 1:
            return self.ys[-1]
        y0, y1 = self.ys[i], self.ys[i + 1]
        if y0 == math.inf or y1 == math.inf:
            return math.inf
        return y0 + (f - i) * (y1 - y0)


class Line:
    """The measured line: tau(code, V) at held V, interpolated in 1/I_u; the multiplexers; the bias lag."""

    DV = 0.002     # the tables' vctrl grid (V)

    def __init__(self, line, step, shift=None):
        self.v_lev = np.asarray(line["v"])
        self.tau_lev = np.asarray(line["tau"])          # [code, level]
        self.v_dc = np.asarray(line["v_dc"])
        self.icp_dc = np.maximum(np.asarray(line["icp_dc"]), 1e-12)
        self.x_lev = 1.0 / np.interp(self.v_lev, self.v_dc, self.icp_dc)
        self.t_md = float(np.nanmedian(line["t_md"]))    # c0 -> refd (dummy multiplexer)
        self.delta = float(np.nanmedian(line["delta"]))  # (tap N -> fb) - (c0 -> refd)
        self.duty = float(np.nanmedian(line["duty"]))    # refd's high time over T
        self.vmax = float(self.v_dc[-1])
        grid = np.arange(0.0, self.vmax + self.DV / 2, self.DV)
        self.tab = [Uniform(0.0, self.DV, [self._tau(c, v) for v in grid]) for c in range(16)]
        st = np.asarray(step["t"])
        sn = np.asarray(step["s_n"])
        # the response is taken as settled once it stays within 0.5 % of its end
        off = np.nonzero(abs(1 - sn) > 0.005)[0]
        self.s_end = float(st[min(off[-1] + 1, len(st) - 1)]) if len(off) else float(st[1])
        self.s_dt = float(st[1] - st[0])
        self.s_n = Uniform(0.0, self.s_dt, list(np.asarray(step["s_n"])))
        # DR-4 scenarios: (N, code) -> an offset of vctrl that moves that code's lock point at that N
        self.shift = dict(shift or {})

    def _tau(self, code, v):
        x = 1.0 / float(np.interp(v, self.v_dc, self.icp_dc))
        row = self.tau_lev[int(code)]
        ok = ~np.isnan(row)
        xs, ts = self.x_lev[ok], row[ok]
        order = np.argsort(xs)
        xs, ts = xs[order], ts[order]
        if len(xs) < 2:
            return math.inf
        if x <= xs[0]:
            t = ts[0] + (x - xs[0]) * (ts[1] - ts[0]) / (xs[1] - xs[0])
        elif x >= xs[-1]:
            if np.isnan(row).any() and x > xs[-1]:
                return math.inf  # beyond the last level that passed an edge
            t = ts[-1] + (x - xs[-1]) * (ts[-1] - ts[-2]) / (xs[-1] - xs[-2])
        else:
            t = float(np.interp(x, xs, ts))
        return t if 0 < t < TAU_STOP else math.inf

    def tau(self, code, v):
        """Stage delay at a held control voltage V (s); inf where the stage passes no edge."""
        return self.tab[code](v)

    def delay(self, code, n, v):
        """The N-stage delay fb - refd at a held V: d = N*tau + delta."""
        v = v - self.vshift(code, n)
        return n * self.tau(code, v) + self.delta

    def vshift(self, code, n):
        """The offset of vctrl that a DR-4 scenario puts on this code at this N (0 otherwise)."""
        return self.shift.get((n, int(code)), 0.0) if self.shift else 0.0

    def kdl(self, code, n, v, dv=0.01):
        """K_dl = N*|dtau/dV| (s/V)."""
        return abs(self.delay(code, n, v - dv) - self.delay(code, n, v + dv)) / (2 * dv)

    def lock_v(self, code, n, lo=0.0, hi=None):
        """vctrl where the N-stage delay is T (bisection over the measured range), or None."""
        hi = hi if hi is not None else self.vmax
        f = lambda v: self.delay(code, n, v) - T_REF
        a, b = lo, hi
        fa, fb = f(a), f(b)
        if not (fa > 0 > fb):
            return None
        for _ in range(40):
            m = 0.5 * (a + b)
            if f(m) > 0:
                a = m
            else:
                b = m
        return 0.5 * (a + b)

    def step_resp(self, dt):
        if dt <= 0:
            return 0.0
        if dt >= self.s_end:
            return 1.0
        return self.s_n(dt)


class Pump:
    """The measured pump: Q(e) at vmid and sel = 8, scaled to N by the small-signal slope measured at
    each N, and to vctrl by the pump's bias current icp(V) (lbias's k*I_u, which every finger of the
    pump mirrors); the weak (force) currents, scaled alike; the loop capacitance."""

    def __init__(self, pump, line):
        self.e = np.asarray(pump["e"])
        self.q = np.asarray(pump["q"])
        self.v0 = pump["vc"]
        self.cap = pump["cap"]
        self.slope = dict(pump["slope"])
        self.i_upw, self.i_dnw = pump["i_upw"], pump["i_dnw"]
        self.v_dc = np.asarray(line["v_dc"])
        self.icp = np.asarray(line["icp_dc"])
        self.icp0 = float(np.interp(self.v0, self.v_dc, self.icp))
        self.s_lo = (self.q[1] - self.q[0]) / (self.e[1] - self.e[0])
        self.s_hi = (self.q[-1] - self.q[-2]) / (self.e[-1] - self.e[-2])

    def scale(self, v):
        return max(float(np.interp(v, self.v_dc, self.icp)), 0.0) / self.icp0

    def charge(self, e, v, n):
        """Q(e) into vctrl (C) for a PFD pair with error e (s), at vctrl V and N stages."""
        if e < self.e[0]:
            q = self.q[0] + (e - self.e[0]) * self.s_lo
        elif e > self.e[-1]:
            q = self.q[-1] + (e - self.e[-1]) * self.s_hi
        else:
            q = float(np.interp(e, self.e, self.q))
        return q * self.scale(v) * self.slope[n] / self.slope[8]

    def dqde(self, n, v):
        """Small-signal dQ/de at e = 0 (A), at vctrl V."""
        return self.slope[n] * self.scale(v)

    def weak(self, v, up):
        """The weak force current into vctrl (A): up > 0, down < 0."""
        return (self.i_upw if up else -self.i_dnw) * self.scale(v)


class Window:
    """The window comparator: lo, mid, hi with their measured rising and falling thresholds."""

    def __init__(self, win):
        self.th = {k: (win[f"{k}_up"], win[f"{k}_dn"]) for k in ("lo", "mid", "hi")}
        self.vmid = win["vmid"]
        self.state = {"lo": 1, "mid": 0, "hi": 0}

    def read(self, v):
        for k, (up, dn) in self.th.items():
            if v > up:
                self.state[k] = 1
            elif v < dn:
                self.state[k] = 0
        return self.state["hi"], self.state["mid"], self.state["lo"]


class LockDetector:
    """Sampling flops on taps (their measured sampling offsets, for refd's falling and rising edges)."""

    def __init__(self, ld):
        self.sigma = ld["sigma"]
        self.q = {"q2": 1, "q2d": 1, "q3": 0, "q4": 0, "q6": 0}

    def preset(self):
        self.q.update(q2=1, q2d=1, q3=0, q4=0, q6=0)

    def region(self, n):
        (a, _), (b, _), (c, _) = flops_of(n)
        A, B, C = self.q[a], self.q[b], self.q[c]
        if A and B and C:
            return -1   # lower: the line too fast, drive down
        if A and not C:
            return 0    # active
        return 1        # upper: the line too slow, drive up


class Loop:
    """The loop at one corner, advanced reference edge by reference edge (see the module's text)."""

    def __init__(self, line, pump, lockdet, window, code=8, n=8, vctrl=0.9, t0=0.0, corner="tt"):
        self.line, self.pump, self.ld, self.win = line, pump, lockdet, window
        self.rs = RESTART[str(corner)[:2]] if str(corner)[:2] in RESTART else RESTART["tt"]
        self.t_hold = T_HOLD.get(str(corner)[:2], T_HOLD["tt"])
        self.hq = False                 # the pfd's force hold (set by a force at a delayed refd fall)
        self.code, self.n = code, n
        self.v = vctrl                  # vctrl now
        self.v_base = vctrl             # V_eff's settled part
        self.steps = []                 # (t, dV) still settling in the bias lines
        self.t = t0                     # the time up to which events are done
        self.events = []                # heap of (time, seq, kind, data)
        self.seq = 0
        self.k = 0                      # reference edges launched
        self.launch = {}                # k -> dict(code, n, c0, taps, refd, fb)
        self.pfd = 0                    # +1 up pulse running, -1 dn pulse, 0 idle
        self.pfd_t = 0.0
        self.pfd_q = 0.0                # charge of the running pulse booked so far
        self.blank = (0.0, 0.0)         # the PFD held cleared over [from, to)
        self.blank_open = False         # blank rose, its end not known yet (t4 of the new edge)
        self.force_sw = 0               # swdet's force: +1 up, -1 down
        self.force_sw_start = 0.0
        self.force_sw_end = 0.0
        self.preset_until = -1.0
        self.force_t = t0               # force charge booked up to here
        self.rst = False
        self.off = False                # bias_pd: line and pump off
        self.d_last = None              # the true delay (fb - refd) of the last edge that reached fb
        self.e_last = None              # the last pair's error at the PFD
        self.delays = {}                # launch k -> its true delay fb - refd (once it reached fb)
        self.log = {}                   # launch k -> its refd and fb instants
        self.k_switch = 0               # the first launch after the last applied switch
        self.Tk = T_REF
        self.history = []               # per reference edge: (t_ref, vctrl, d of the edge launched a period before, region, force)

    # ---------------------------------------------------------- vctrl and the bias lines ----------
    def v_eff(self, t):
        """vctrl as the line sees it at t: each step of vctrl through the bias lines' step response."""
        v = self.v_base
        sr = self.line.step_resp
        for (tj, dv) in self.steps:
            v += dv * sr(t - tj)
        return v

    def fold(self, t):
        """Steps older than the step response's length are settled: into the base."""
        end = self.line.s_end
        keep = []
        for (tj, dv) in self.steps:
            if t - tj >= end:
                self.v_base += dv
            else:
                keep.append((tj, dv))
        self.steps = keep

    def book(self, t, q):
        """Charge q into vctrl at time t."""
        if self.rst or self.off or q == 0.0:
            return
        v_new = min(max(self.v + q / self.pump.cap, 0.0), self.line.vmax)   # the pump stops at the rails
        dv, self.v = v_new - self.v, v_new
        if dv:
            self.steps.append((t, dv))

    # ---------------------------------------------------------- events ----------------------------
    def push(self, t, kind, data=None):
        self.seq += 1
        heapq.heappush(self.events, (t, self.seq, kind, data))

    def region(self):
        return self.ld.region(self.n)

    def force(self, t):
        """The force in effect at t: swdet's, else the lock detector's (+1 up, -1 down, 0 none)."""
        if self.force_sw and self.force_sw_start <= t < self.force_sw_end:
            return self.force_sw
        return self.region()

    def book_force(self, t):
        """Book the force's charge from force_t to t: every force (swdet's or the lock detector's own)
        at the weak current."""
        if t <= self.force_t:
            return
        f = self.force(self.force_t)
        if f and not self.off and not self.rst:
            self.book(0.5 * (self.force_t + t), self.pump.weak(self.v, f > 0) * (t - self.force_t))
        self.force_t = t

    def clear_pfd(self, t):
        """A force holds the PFD's flops cleared: a pulse running when it begins ends with the charge
        it gave so far."""
        if self.pfd and self.force(t):
            e = (t - self.pfd_t) * self.pfd
            self.book(t, self.pump.charge(e, self.v, self.n) - self.pfd_q)
            self.pfd = 0

    def hold(self, t):
        """refd's fall, delayed by the pfd's hold: the hold takes the force as it is now."""
        self.book_force(t)
        self.hq = self.force(t) != 0
        self.clear_pfd(t)

    def pfd_edge(self, t, kind):
        """A refd ('r') or fb ('f') edge at the PFD."""
        b0, b1 = self.blank
        if b0 <= t < b1 or (self.blank_open and t >= b0):
            return
        if self.force(t) or self.hq:
            # a force, or the hold after one, keeps the flops cleared (pfd.spice)
            self.pfd = 0
            return
        if self.pfd == 0:
            self.pfd = 1 if kind == "r" else -1
            self.pfd_t, self.pfd_q = t, 0.0
        elif (self.pfd == 1 and kind == "f") or (self.pfd == -1 and kind == "r"):
            e = (t - self.pfd_t) * self.pfd
            q = self.pump.charge(e, self.v, self.n) - self.pfd_q
            self.book(t + T_RESET, q)
            self.e_last = e
            self.pfd = 0
        # a second edge of the same kind: the pulse goes on (tristate PFD)

    def pfd_long(self, t):
        """A pulse that runs through a reference edge: book its charge so far. (A force clears the
        PFD, clear_pfd; the branch below is kept for a pulse that a force met at this instant.)"""
        if self.pfd:
            e = (t - self.pfd_t) * self.pfd
            q = self.pump.charge(e, self.v, self.n) - self.pfd_q
            if self.force(t):
                self.pfd_q += q
            elif abs(e) > 0.6 * T_REF:
                self.book(t, q)
                self.pfd_q += q

    def stage(self, t, k, i):
        """Launch k's edge leaves stage i (0 = cell 0) at t."""
        L = self.launch[k]
        L["taps"][i] = t
        if i == 0:
            L["refd"] = t + self.line.t_md
            self.push(L["refd"], "refd", k)
            self.push(L["refd"] + self.line.duty * self.Tk + self.t_hold, "hold", k)
        else:
            for (f, j) in (("q2", 2), ("q2d", 2), ("q3", 3), ("q4", 4), ("q6", 6)):
                if j == i:
                    s_f, s_r = t + self.ld.sigma[f][0], t + self.ld.sigma[f][1]
                    self.push(max(s_f, s_r, t) + 0.1e-9, "sample", (f, s_f, s_r))
            if i == 4 and L.get("restart"):
                # new N = 8 or 7: the restart follows this t4 rise, not before EN's clear
                self.blank = (self.blank[0], max(t + self.rs["t4"], L["t_fall"] + self.rs["enf"]))
                self.blank_open = False
            if i == L["n"]:
                fb = t + self.line.t_md + self.line.delta
                L["fb"] = fb
                self.delays[k] = fb - L["refd"]
                self.push(fb, "fb", k)
        if i < 8:
            v = self.v_eff(t)
            tau = self.line.tau(L["code"], v - self.line.vshift(L["code"], L["n"])) if not self.off else math.inf
            if math.isfinite(tau):
                v = self.v_eff(t + 0.5 * tau)
                tau = self.line.tau(L["code"], v - self.line.vshift(L["code"], L["n"]))
            if math.isfinite(tau):
                self.push(t + tau, "stage", (k, i + 1))

    def refd_edges(self):
        return sorted(L["refd"] for L in self.launch.values() if L.get("refd") is not None)

    def sample(self, t, data):
        """A sampling flop takes refd's level: at its tap edge plus its offset for refd's falling edge
        when a falling edge is the nearer one, for its rising edge otherwise."""
        f, s_fall, s_rise = data
        if t < self.preset_until:
            return
        rises = self.refd_edges()
        if not rises:
            return
        high = self.line.duty * self.Tk
        s_mid = 0.5 * (s_fall + s_rise)
        near = min((abs(s_mid - r), "r") for r in rises)
        near = min(near, min((abs(s_mid - r - high), "f") for r in rises))
        s = s_rise if near[1] == "r" else s_fall
        level = 0
        for r in rises:
            if r <= s < r + high:
                level = 1
        self.book_force(t)
        self.ld.q[f] = level
        self.clear_pfd(t)

    def run_until(self, t_end):
        while self.events and self.events[0][0] < t_end:
            t, _, kind, data = heapq.heappop(self.events)
            if kind == "stage":
                self.stage(t, *data)
            elif kind == "refd":
                self.book_force(t)
                self.pfd_edge(t, "r")
            elif kind == "fb":
                # every fb edge reaches the PFD; blank alone keeps the stale ones out (RL-3)
                self.book_force(t)
                self.pfd_edge(t, "f")
                self.d_last = self.delays[data]
            elif kind == "sample":
                self.sample(t, data)
            elif kind == "mark":
                self.book_force(t)
                self.clear_pfd(t)
            elif kind == "hold":
                self.hold(t)
        self.book_force(t_end)
        self.t = t_end

    def arm(self, t):
        """blank rises (the retime's EN flop took a request on the reference fall at t - T_BLANK_ON, or
        a capture with nothing armed): the PFD's flops are held cleared from t; a pulse running then
        ends with the charge it gave so far."""
        self.run_until(t)
        if self.pfd:
            e = (t - self.pfd_t) * self.pfd
            q = self.pump.charge(e, self.v, self.n) - self.pfd_q
            if not self.force(t):
                self.book(t, q)
            self.pfd = 0
        self.blank = (t, math.inf)
        self.blank_open = True

    # ---------------------------------------------------------- one reference edge ---------------
    def reference(self, t_ref, T_k, code=None, n=None, switch=False, rst=False, off=False):
        """Process events up to the reference edge t_ref, then apply the logic's state and launch the
        edge of this reference period (T_k long). switch: the retime applies (code, n) at this edge."""
        self.run_until(t_ref)
        self.fold(t_ref)
        self.Tk = T_k
        self.pfd_long(t_ref)
        # rst and bias power-down
        if rst:
            vmid = self.win.vmid
            self.v = vmid + (self.v - vmid) * math.exp(-T_k / TAU_RST)
            self.v_base, self.steps = self.v, []
            self.pfd = 0
        self.rst = rst
        self.off = off
        restart = None
        if switch:
            # the retime captures: band and sel move; blank rose at the reference fall before (arm),
            # or here when nothing armed it (a start), and holds the PFD cleared to its restart
            n_old = self.n
            self.code, self.n = code, n
            self.k_switch = self.k
            if not self.blank_open:
                self.arm(t_ref)
            if n >= 7:
                restart = "t4"
            else:
                self.blank = (self.blank[0], t_ref + 0.5 * T_k + self.rs["fall"])
                self.blank_open = False
            if n != n_old:
                self.book_force(t_ref)
                self.force_sw = 1 if n > n_old else -1
                self.force_sw_start = t_ref + T_FORCE_ON
                self.force_sw_end = t_ref + 0.5 * T_k + T_FORCE_OFF
                self.push(self.force_sw_start, "mark")
                self.push(self.force_sw_end, "mark")
                self.preset_until = self.force_sw_end
                self.ld.preset()
        k = self.k
        self.launch[k] = {"code": self.code, "n": self.n, "taps": [None] * 9, "refd": None, "fb": None,
                          "restart": restart == "t4", "t_fall": t_ref + 0.5 * T_k}
        self.log[k] = self.launch[k]
        for old in [j for j in self.launch if j < k - 6]:
            del self.launch[old]
        for old in [j for j in self.log if j < k - 400]:
            del self.log[old]
        if not self.off:
            v = self.v_eff(t_ref)
            tau = self.line.tau(self.code, v - self.line.vshift(self.code, self.n))
            if math.isfinite(tau):
                self.push(t_ref + tau, "stage", (k, 0))
        self.k += 1
        hi, mid, lo = self.win.read(self.v)
        self.history.append((t_ref, self.v, self.d_last, self.region(), self.force(t_ref)))
        return hi, mid, lo


def beta(line, pump, code, n, v):
    """Small-signal loop gain per reference period at a lock point: dQ/de * K_dl / C."""
    return pump.dqde(n, v) * line.kdl(code, n, v) / pump.cap


def bandwidth(b):
    """f_bw = -f_ref * ln(1 - beta) / 2 pi (Hz)."""
    return -math.log(1 - b) / (2 * math.pi * T_REF) if b < 1 else math.inf
