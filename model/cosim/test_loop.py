"""cocotb harness: the loop model (model/loop.py) with the logic amrift_ctrl (rtl/) in Icarus.

The model advances one reference period per clk_ref edge; the logic is the RTL itself. The retime
is modelled as cells/retime.spice describes it and doc/logic.md times it: the logic's outputs are
sampled on the reference fall (EN takes req and not reqd there, and blank rises: the model holds
the PFD cleared from then), bank A applies band and sel on the next reference rise (the switch's t0,
where the model moves band and sel, forces the pump if N changed and times the PFD's restart), R
sets reqd on that rise and clears it once req is low; rn low resets band to 8 and sel to 8. The window comparator's outputs come from the model's vctrl (measured
thresholds) and are driven on the reference fall. vctrl_rst precharges vctrl to vmid; bias_pd
stops the line and the pump.

Inputs (environment): AMRIFT_MODEL_IN, a pickle of the block measurements (model/bench.py);
AMRIFT_MODEL_OUT, the JSON file of results. The one test, cold_start_and_changes:
1. reset, factor 4 on the bus, cold start: bias, precharge, the band search of each N, first lock;
   search_failed = stage counts whose search raised search_fail (the logic's per-N bits);
2. all 56 ordered factor changes from lock (an Euler circuit of the 8 factors), each written just
   after a tick edge (the longest latency); relock = from the write to the last reference edge whose
   arriving edge's true delay is off by more than 2 % of T;
3. the same 56 with the stored lock points moved (design review DR-4) to the window's edges, 30 mV
   inside it: N = 8 and 6 at the top and 7 and 5 at the bottom, then the other way round (the stored
   code's curve at that N offset in vctrl; the other codes keep their measured curves);
4. the same 56 with the lock points 30 mV outside the window (top, then bottom): the logic hops (a
   hop while locked moves every stored code a step, so the other N's leave their moved curves too);
   loss-of-lock count and relock times are printed, not judged.
"""
import json
import math
import os
import pickle
import sys

import cocotb
from cocotb.triggers import Timer

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import loop as lp  # noqa: E402

T_NS = 5.0
TICK = 4
FACTOR_N = {0: 8, 1: 8, 2: 6, 3: 8, 4: 5, 5: 6, 6: 7, 7: 8}
ONEHOT = {1: 5, 2: 6, 4: 7, 8: 8}


def euler_circuit(start=7):
    """An Euler circuit of the complete directed graph on the 8 factor codes: all 56 ordered changes."""
    out = {a: [b for b in range(8) if b != a] for a in range(8)}
    stack, path = [start], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


class Env:
    def __init__(self, dut, blocks):
        self.dut = dut
        line = lp.Line(blocks["line"], blocks["step"])
        pump = lp.Pump(blocks["pump"], blocks["line"])
        self.line, self.pump = line, pump
        self.win = lp.Window(blocks["win"])
        self.model = lp.Loop(line, pump, lp.LockDetector(blocks["ld"]), self.win,
                             code=8, n=8, vctrl=0.0, corner=blocks.get("corner", "tt"))
        self.k = 0
        self.f = dict(req=0, band=8, sel=8, en=0, rn=0, vrst=1, pd=1)
        self.enf = 0
        self.reqd = 0
        self.applied = (8, 8)
        self.stored = {}                # N -> the band applied at its last switch
        self.rec = []                   # per reference edge: (t_ns, err, vctrl, locked, lol)
        self.lol_rises = 0
        self.lol = 0
        self.toggle = 0
        self.pending = None
        self.t_write = None
        path = os.environ.get("AMRIFT_COSIM_TRACE")
        self.trace = open(path, "w") if path else None

    def t_ns(self):
        return self.k * T_NS

    async def cycle(self):
        """One reference period: the rise (retime, model), then the fall (sample, window)."""
        dut = self.dut
        dut.clk_ref.value = 1
        t = self.k * T_NS * 1e-9
        switch = False
        code, n = self.applied
        if not self.f["rn"]:
            self.enf = 0
            self.reqd = 0
            code, n = 8, 8
        elif self.enf:
            code, n = self.f["band"], ONEHOT.get(self.f["sel"], 8)
            switch = True
            self.stored[n] = code
        if self.f["rn"]:
            self.reqd = int((self.reqd or self.enf) and self.f["req"])
        self.enf = 0
        if not self.f["rn"] and (code, n) != (self.model.code, self.model.n):
            self.model.code, self.model.n = code, n
        self.applied = (code, n)
        hi, mid, lo = self.model.reference(t, T_NS * 1e-9, code, n, switch=switch,
                                           rst=bool(self.f["vrst"]), off=bool(self.f["pd"]))
        # the edge launched two reference edges ago reached the PFD around the last edge: its true
        # delay is known now (the one launched a period ago may still be in the line)
        d = self.model.delays.get(self.model.k - 3)
        err = abs(d - T_NS * 1e-9) / (T_NS * 1e-9) if d is not None else math.inf
        if self.pending is not None:
            # a factor write 0.1 ns after this reference rise (a tick edge: the longest latency)
            await Timer(0.1, unit="ns")
            dut.factor.value = self.pending
            self.toggle ^= 1
            dut.factor_req.value = self.toggle
            self.t_write = self.t_ns() + 0.1
            self.pending = None
            await Timer(T_NS / 2 - 0.1, unit="ns")
        else:
            await Timer(T_NS / 2, unit="ns")
        dut.clk_ref.value = 0
        await Timer(0.1, unit="ns")
        f = self.f
        f["req"], f["band"], f["sel"], f["en"] = (int(dut.sw_req.value), int(dut.band.value),
                                                  int(dut.sel.value), int(dut.en.value))
        f["rn"], f["vrst"], f["pd"] = int(dut.retime_rn.value), int(dut.vctrl_rst.value), int(dut.bias_pd.value)
        if f["rn"]:
            self.enf = int(f["req"] and not self.reqd)
            if self.enf:
                # EN took the request on this fall: blank rises (the PFD held cleared to its restart)
                self.model.arm(t + T_NS / 2 * 1e-9 + lp.T_BLANK_ON)
        dut.win_hi.value, dut.win_mid.value, dut.win_lo.value = hi, mid, lo
        locked, lol = int(dut.locked.value), int(dut.lol.value)
        if lol and not self.lol:
            self.lol_rises += 1
        self.lol = lol
        self.rec.append((self.t_ns() - T_NS, err, self.model.v, locked, lol))
        if self.trace is not None and self.k % TICK == 0:
            self.trace.write(f"{self.k} {code} {n} {self.model.v:.4f} {hi}{mid}{lo} {err:.4f} {locked} {lol} "
                             f"{int(dut.search_fail.value)} {int(dut.busy.value)} {self.model.region()}\n")
        await Timer(T_NS / 2 - 0.1, unit="ns")
        self.k += 1

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def to_tick(self):
        """Run to just before a tick edge (the next cycle starts with a tick's reference rise)."""
        while self.k % TICK:
            await self.cycle()

    async def write(self, code):
        """A factor write 0.1 ns after a tick edge (the longest latency to the applying edge); its time."""
        await self.to_tick()
        self.pending = code
        await self.cycle()
        return self.t_write

    async def wait_locked(self, limit):
        for _ in range(limit):
            await self.cycle()
            if self.rec[-1][3] and self.rec[-1][1] < 0.02:
                return True
        return False

    def stored_codes(self):
        """The logic's stored code per N (its register, doc/logic.md), else the bands last applied."""
        try:
            codes = int(self.dut.u_seq.codes.value)
            return {n: (codes >> (4 * (n - 5))) & 15 for n in (5, 6, 7, 8)}
        except Exception:
            return dict(self.stored)

    def shift_to(self, targets):
        """Move each N's stored lock point to targets[N] (V): that code's curve at that N is offset in
        vctrl (the other codes keep theirs, so a hop lands on a measured curve)."""
        shift = {}
        stored = self.stored_codes()
        self.line.shift.clear()
        for n, v_t in targets.items():
            code = stored.get(n)
            if code is None:
                continue
            v0 = self.line.lock_v(code, n)
            if v0 is not None:
                shift[(n, code)] = v_t - v0
        self.line.shift.update(shift)
        return {f"{n}:{c}": v for (n, c), v in shift.items()}


async def change_set(env, seq, settle=64, limit=600):
    """Each change of SEQ from lock: relock times (ns) and what the logic did."""
    out = []
    stuck = 0
    for a, b in zip(seq[:-1], seq[1:]):
        if stuck >= 3:
            # three changes in a row found no lock before their write: the rest of the scenario is
            # counted as unsettled without being run (it would only repeat the failure, at 2000
            # periods a change)
            out.append({"from": a, "to": b, "relock_ns": 2000 * T_NS, "settled": False,
                        "note": "not run: three changes in a row found no lock"})
            continue
        ok = await env.wait_locked(2000)
        if not ok:
            stuck += 1
            out.append({"from": a, "to": b, "relock_ns": 2000 * T_NS, "settled": False,
                        "note": "no lock before the write"})
            continue
        stuck = 0
        for _ in range(16):                    # settled: 16 more periods under 2 %
            await env.cycle()
        lol0 = env.lol_rises
        t_w = await env.write(b)
        i0 = len(env.rec)
        # run until locked again, at least SETTLE periods, and 32 periods under 2 % at the end
        for m in range(limit):
            await env.cycle()
            r = env.rec[i0:]
            if m >= settle and r[-1][3] and all(x[1] < 0.02 for x in r[-32:]):
                break
        r = env.rec[i0:]
        bad = [x[0] for x in r if x[1] > 0.02]
        relock = (bad[-1] - t_w) if bad else 0.0
        settled = bool(r[-1][3]) and all(x[1] < 0.02 for x in r[-32:])
        out.append({"from": a, "to": b, "relock_ns": relock if settled else (r[-1][0] - t_w),
                    "settled": settled, "lol": env.lol_rises - lol0,
                    "max_err_pct": 100 * max(x[1] for x in r if math.isfinite(x[1])) if r else 0.0})
        env.dut._log.info(f"change {a} -> {b}: relock {relock:.0f} ns, settled {settled}, "
                          f"vctrl {env.model.v:.3f} V, {env.k} periods")
    return out


@cocotb.test()
async def cold_start_and_changes(dut):
    with open(os.environ["AMRIFT_MODEL_IN"], "rb") as f:
        blocks = pickle.load(f)
    res = {}
    env = Env(dut, blocks)
    dut.rst_n.value = 0
    dut.factor.value = 7
    dut.factor_req.value = 0
    dut.win_hi.value, dut.win_mid.value, dut.win_lo.value = 0, 0, 0
    dut.clk_ref.value = 0
    await Timer(1, unit="ns")
    await env.run(4)
    dut.rst_n.value = 1
    # ---- cold start ----
    ok = await env.wait_locked(12000)
    fail_bits = None
    try:
        fail_bits = int(dut.u_seq.fail_n.value)
    except Exception:  # the internal name may change (doc/logic.md): fall back on the port
        fail_bits = None
    dut._log.info(f"cold start: locked {ok} after {env.k} periods, stored {env.stored}")
    res["cold_start"] = {"locked": ok, "t_ns": env.t_ns(), "stored": dict(env.stored),
                         "search_fail": int(dut.search_fail.value), "fail_bits": fail_bits}
    if fail_bits is not None:
        res["search_failed"] = bin(fail_bits).count("1")
    else:
        res["search_failed"] = 4 if not ok else int(dut.search_fail.value)
    # each N's stored code (the logic's register, doc/logic.md; else the band the retime applied at
    # the last switch to that N, which is the stored one once the nominal changes have visited it)
    stored = {}
    try:
        codes = int(dut.u_seq.codes.value)
        stored = {n: (codes >> (4 * (n - 5))) & 15 for n in (5, 6, 7, 8)}
    except Exception:
        stored = {}
    res["stored_from"] = "u_seq.codes" if stored else "applied bands"
    res["stored"] = dict(stored)
    seq = euler_circuit(7)
    parts = os.environ.get("AMRIFT_COSIM_PARTS", "nominal,edges_in_a,edges_in_b,edges_out_a,edges_out_b").split(",")
    if "short" in parts:          # a quick check of the harness: a few changes only
        seq = seq[:6]
    scen = {}
    if "nominal" in parts:
        scen["nominal"] = await change_set(env, seq)
    w = env.win
    lo, hi = w.th["lo"][0], w.th["hi"][1]
    for name, tg in (("edges_in_a", {8: hi - 0.03, 6: hi - 0.03, 7: lo + 0.03, 5: lo + 0.03}),
                     ("edges_in_b", {8: lo + 0.03, 6: lo + 0.03, 7: hi - 0.03, 5: hi - 0.03}),
                     ("edges_out_a", {8: hi + 0.03, 6: hi + 0.03, 7: lo - 0.03, 5: lo - 0.03}),
                     ("edges_out_b", {8: lo - 0.03, 6: lo - 0.03, 7: hi + 0.03, 5: hi + 0.03})):
        if name not in parts:
            continue
        res.setdefault("shifts", {})[name] = env.shift_to(tg)
        dut._log.info(f"scenario {name}: shifts {res['shifts'][name]}")
        scen[name] = await change_set(env, seq)
    res["scenarios"] = scen
    if not stored:
        stored = dict(env.stored)
    # the lock point of each N: the stored code's vctrl where d = T (on the nominal line)
    env.line.shift.clear()
    res["lock"] = {n: {"code": c, "v": env.line.lock_v(c, n)} for n, c in stored.items()}
    res["lol_total"] = env.lol_rises
    res["cycles"] = env.k
    with open(os.environ["AMRIFT_MODEL_OUT"], "w") as f:
        json.dump(res, f, indent=1, default=lambda x: None if x is None else float(x))
