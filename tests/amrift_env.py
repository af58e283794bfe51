"""The analog side of Amrift as amrift_ctrl sees it, for the cocotb tests.

- Retime (cells/retime.spice, as its header describes it): a flop EN takes req and not reqd on the
  reference fall; bank A (band, sel, en[3:0]) captures on the next reference rise if EN is set; flop
  R sets reqd on that rise and clears it once req is low; bank B (en[7:4]) loads on the t4 rise of
  the line edge launched at the capture, 0.5 T to 1.3 T after it, taken here at 1.3 T, the latest
  (the logic must hold en that long); if N fell, e1 stays low until then; rn low resets to
  band 8, sel 8, en 0 at once. The model samples the logic's outputs on the reference fall, where
  they are steady (the logic changes them just after a reference rise), and uses that sample at the
  next rise: the values before the edge.
- Loop: first order, one step a reference cycle: vctrl += beta * (v_lock - vctrl), where v_lock is
  the lock point of the applied band code and stage count,
  v_lock = vmid + step * (x[N] - code) + off[N] + drift
  (a higher code is faster, so its lock point is lower). vctrl_rst pulls vctrl to vmid.
- Window comparator: thresholds 0.39, 0.50, 0.61 of VDD with 10 mV of hysteresis, outputs driven
  on the reference fall after the update (about the comparator's delay); a test may force any code.
- Monitors, on every run: sel stays one-hot; band, sel and en are set at least one tick before
  sw_req rises and held until a tick after it falls; sw_req is one tick high and requests are at
  least 4 ticks apart; the applied sel changes at most once per reference period. Each breach is
  kept in `errors`, which every test checks at its end.
"""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

T = 5.0           # reference period, ns
TICK = 4 * T      # logic tick, ns
VDD = 1.8
VLO, VMID, VHI = 0.39 * VDD, 0.50 * VDD, 0.61 * VDD
HYST = 0.010
EPS = 0.01        # ns
BANK_B = 1.3      # bank B's load after the capture, in T: the latest (cells/retime.spice)

# factor code -> (N index n = N - 5, en pattern), Amrift architecture "Factor patterns"
FACTORS = {
    0: (3, 0b1000_0000),
    1: (3, 0b1000_1000),
    2: (1, 0b0010_1010),
    3: (3, 0b1010_1010),
    4: (0, 0b0001_1111),
    5: (1, 0b0011_1111),
    6: (2, 0b0111_1111),
    7: (3, 0b1111_1111),
}
ONEHOT = {1: 0, 2: 1, 4: 2, 8: 3}

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def load_case(name):
    """A loop case from tests/cases: lock-point code x per N (keys '5'..'8'), step, beta."""
    with open(os.path.join(CASES, name + ".json")) as f:
        c = json.load(f)
    return {"x": [float(c["x"][str(n + 5)]) for n in range(4)],
            "step": float(c.get("step", 0.12)),
            "beta": float(c.get("beta", 0.27))}


def now():
    return get_sim_time("ns")


def bits(v):
    return int(v.value)


class Amrift:
    """Drives amrift_ctrl's inputs from the behavioural loop and watches its outputs."""

    def __init__(self, dut, case="typical"):
        self.dut = dut
        c = load_case(case)
        self.x, self.step, self.beta = c["x"], c["step"], c["beta"]
        self.off = [0.0] * 4
        self.drift = 0.0
        self.force = None          # (hi, mid, lo) or None
        self.vctrl = 0.0
        self.win = (0, 0, 0)
        self.errors = []
        self.n_errors = 0
        self._reset_retime()
        self._reset_watch()
        self.writes = []           # (time, code)
        self.toggle = 0

    # ---- bookkeeping ----
    def _reset_retime(self):
        self.enf = 0
        self.reqd = 0
        self.a_band, self.a_sel, self.a_en = 8, 8, 0
        self.bank_b_at = None
        self.captures = []         # (time, band, sel, en after bank A)
        self.sel_changes = []

    def _reset_watch(self):
        self.f_req, self.f_band, self.f_sel, self.f_en, self.f_rn, self.f_vrst = 0, 8, 8, 0, 0, 1
        self.last_change = -1e9
        self.last_rise = -1e9
        self.last_fall = -1e9
        self.req_high = False
        self.requests = []         # dicts: t, band, sel, en
        self.f_locked = 0
        self.locked_edges = []     # (time, new value of locked)

    def error(self, msg):
        self.n_errors += 1
        if len(self.errors) < 50:
            self.errors.append(f"{now():.1f} ns: {msg}")

    # ---- the loop ----
    def n_of(self, sel):
        return ONEHOT.get(sel, 3)

    def v_lock(self, band, n):
        return VMID + self.step * (self.x[n] - band) + self.off[n] + self.drift

    def comparators(self):
        v = self.vctrl
        hi, mid, lo = self.win

        def cmp(state, th):
            if v > th + HYST / 2:
                return 1
            if v < th - HYST / 2:
                return 0
            return state
        return (cmp(hi, VHI), cmp(mid, VMID), cmp(lo, VLO))

    # ---- coroutines ----
    async def _on_rise(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_ref)
            t = now()
            rn = self.f_rn and bits(dut.retime_rn)   # before the edge; rn's fall acts at once
            if not rn:
                self._reset_retime_state()
            elif self.enf:
                old_n = self.n_of(self.a_sel)
                new_n = self.n_of(self.f_sel)
                if self.f_sel != self.a_sel:
                    if self.sel_changes and t - self.sel_changes[-1] < T - EPS:
                        self.error(f"applied sel changed twice within a reference period "
                                   f"({self.sel_changes[-1]:.1f}, {t:.1f})")
                    self.sel_changes.append(t)
                self.a_band, self.a_sel = self.f_band, self.f_sel
                en_lo = self.f_en & 0x0F
                if new_n < old_n:
                    en_lo &= 0x0E            # N fell: e1 waits for the t4 capture
                self.a_en = (self.a_en & 0xF0) | en_lo
                self.captures.append((t, self.a_band, self.a_sel, self.a_en))
                self.bank_b_at = t + BANK_B * T
                cocotb.start_soon(self._bank_b(t + BANK_B * T))
            if rn:
                self.reqd = int((self.reqd or self.enf) and self.f_req)
            # loop step
            if self.f_vrst:
                self.vctrl += 0.5 * (VMID - self.vctrl)
            else:
                vl = self.v_lock(self.a_band, self.n_of(self.a_sel))
                self.vctrl += self.beta * (vl - self.vctrl)
            self.vctrl = min(max(self.vctrl, 0.0), VDD)

    def _reset_retime_state(self):
        if self.a_sel != 8:
            self.sel_changes.append(now())
        self.enf = 0
        self.reqd = 0
        self.a_band, self.a_sel, self.a_en = 8, 8, 0
        self.bank_b_at = None

    async def _bank_b(self, at):
        await self.wait_ns(at - now())
        if self.bank_b_at != at or not bits(self.dut.retime_rn):
            return
        en = bits(self.dut.en)
        self.a_en = (self.a_en & 0x0E) | (en & 0xF1)
        self.bank_b_at = None
        t, b, s, _ = self.captures[-1]
        self.captures[-1] = (t, b, s, self.a_en)

    async def _on_fall(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_ref)
            t = now()
            req, band, sel, en = bits(dut.sw_req), bits(dut.band), bits(dut.sel), bits(dut.en)
            rn = bits(dut.retime_rn)
            t_edge = t - T / 2        # the logic moved on the reference rise before
            if not bits(dut.rst_n):   # a reset may cut anything short: start the watch again
                self._reset_watch()
                self.f_vrst = bits(dut.vctrl_rst)
                self.enf = 0
                self._drive_window()
                continue
            if sel not in ONEHOT:
                self.error(f"sel {sel:04b} is not one-hot")
            if (band, sel, en) != (self.f_band, self.f_sel, self.f_en):
                if self.req_high or req:
                    self.error("band, sel or en changed while sw_req was high")
                if t_edge - self.last_fall < TICK - EPS:
                    self.error(f"band, sel or en changed {t_edge - self.last_fall:.1f} ns "
                               "after sw_req fell (less than a tick)")
                self.last_change = t_edge
            if req and not self.req_high:
                if t_edge - self.last_change < TICK - EPS:
                    self.error(f"sw_req rose {t_edge - self.last_change:.1f} ns after band, sel "
                               "or en were set (less than a tick)")
                if t_edge - self.last_rise < 4 * TICK - EPS:
                    self.error(f"requests {t_edge - self.last_rise:.1f} ns apart (under 4 ticks)")
                if not rn:
                    self.error("sw_req rose while retime_rn was low")
                self.last_rise = t_edge
                self.req_high = True
                self.requests.append({"t": t_edge, "band": band, "sel": sel, "en": en})
            if not req and self.req_high:
                if abs(t_edge - self.last_rise - TICK) > EPS:
                    self.error(f"sw_req high for {t_edge - self.last_rise:.1f} ns, not one tick")
                self.last_fall = t_edge
                self.req_high = False
            lk = bits(dut.locked)
            if lk != self.f_locked:
                self.locked_edges.append((t_edge, lk))
                self.f_locked = lk
            self.f_req, self.f_band, self.f_sel, self.f_en, self.f_rn = req, band, sel, en, rn
            self.f_vrst = bits(dut.vctrl_rst)
            # retime EN flop on the reference fall
            self.enf = int(rn and req and not self.reqd)
            self._drive_window()

    def _drive_window(self):
        """Window comparator outputs, a half period after the loop step (or the forced code)."""
        dut = self.dut
        self.win = self.comparators()
        hi, mid, lo = self.force if self.force is not None else self.win
        dut.win_hi.value = hi
        dut.win_mid.value = mid
        dut.win_lo.value = lo

    async def _watch_rn(self):
        while True:
            await FallingEdge(self.dut.retime_rn)
            self._reset_retime_state()

    # ---- test actions ----
    async def start(self, factor=7):
        """Clock on, rst_n low for a while, inputs defined; monitors on."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.factor.value = factor
        dut.factor_req.value = self.toggle
        dut.win_hi.value = 0
        dut.win_mid.value = 0
        dut.win_lo.value = 0
        Clock(dut.clk_ref, 5, unit="ns").start()
        cocotb.start_soon(self._on_rise())
        cocotb.start_soon(self._on_fall())
        cocotb.start_soon(self._watch_rn())
        await Timer(51.3, unit="ns")

    async def release(self):
        await Timer(0.7, unit="ns")
        self.dut.rst_n.value = 1

    async def wait_ns(self, dt):
        await Timer(round(dt, 3), unit="ns", round_mode="round")

    async def ticks(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.clk_tick)

    async def write(self, code):
        """A factor write: the bus, then the toggle, in the same instant."""
        self.dut.factor.value = code
        self.toggle ^= 1
        self.dut.factor_req.value = self.toggle
        self.writes.append((now(), code))

    async def wait_for(self, cond, limit_ns, what):
        """Wait (checking on each reference fall) until cond() holds; False on time-out."""
        t_end = now() + limit_ns
        while now() < t_end:
            await FallingEdge(self.dut.clk_ref)
            if cond():
                return True
        self.error(f"time-out waiting for {what}")
        return False

    async def wait_ready(self, limit_ns=60000):
        dut = self.dut
        return await self.wait_for(lambda: bits(dut.locked) and not bits(dut.busy),
                                   limit_ns, "locked and not busy")

    async def restart(self, factor=7, limit_ns=60000):
        """rst_n low again (clock running), the loop back at its power-up state, then start-up."""
        self.dut.rst_n.value = 0
        self.dut.factor.value = factor
        self.force, self.drift, self.off, self.vctrl = None, 0.0, [0.0] * 4, 0.0
        await Timer(51.3, unit="ns")
        await self.release()
        return await self.wait_ready(limit_ns)

    async def startup(self, factor=7, limit_ns=60000):
        await self.start(factor)
        await self.release()
        return await self.wait_ready(limit_ns)

    # ---- reading the logic ----
    def codes(self):
        c = bits(self.dut.u_seq.codes)
        return [(c >> (4 * n)) & 0xF for n in range(4)]

    def fail_bits(self):
        return bits(self.dut.u_seq.fail_n)

    def expected_search(self):
        """The code each N's search should store, and whether it fails (doc/logic.md, Band search),
        from the settled lock points of this case."""
        out = []
        for n in range(4):
            v = [self.v_lock(c, n) for c in range(16)]
            store, fail = 0, True
            for c in range(15, -1, -1):
                if v[c] > VMID:
                    if c == 15:
                        store, fail = 15, v[15] > VHI
                    else:
                        below_prev = v[c + 1] < VLO
                        inside_hi = v[c] < VHI
                        store = c if (below_prev and inside_hi) else c + 1
                        fail = False
                    break
            out.append((store, fail))
        return out

    def check_applied(self, code):
        """The retime's applied band, sel and en and the logic's outputs for factor `code`."""
        n, en = FACTORS[code]
        want = (self.codes()[n], 1 << n, en)
        got_rtl = (bits(self.dut.band), bits(self.dut.sel), bits(self.dut.en))
        got_app = (self.a_band, self.a_sel, self.a_en)
        ok = True
        if got_rtl != want:
            self.error(f"factor {code}: logic outputs band/sel/en {got_rtl} want {want}")
            ok = False
        if got_app != want:
            self.error(f"factor {code}: applied band/sel/en {got_app} want {want}")
            ok = False
        return ok

    def finish(self):
        assert not self.errors, f"{self.n_errors} errors, the first:\n" + "\n".join(self.errors[:20])
