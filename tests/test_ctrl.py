"""cocotb tests of amrift_ctrl (doc/logic.md) against the behavioural loop of amrift_env.

Each test resets the logic, runs it closed-loop, checks what its name says, and ends by checking
the monitors (one-hot sel, band/sel/en set a tick before sw_req and held a tick after, requests one
tick long and 4 ticks apart, the applied sel at most once per reference period).
"""

import json
import os
import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from amrift_env import FACTORS, ONEHOT, T, TICK, EPS, Amrift, bits, now

# every test is bounded in simulated time: a hang is a failure, not a stuck bench
TEST = cocotb.test(timeout_time=1, timeout_unit="ms")

RESET_VALUES = {"band": 8, "sel": 8, "en": 0, "sw_req": 0, "retime_rn": 0, "vctrl_rst": 1,
                "bias_pd": 1, "locked": 0, "lol": 0, "search_fail": 0, "busy": 1}


def outputs(dut):
    return {k: bits(getattr(dut, k)) for k in RESET_VALUES}


def check_reset_values(h, when):
    got = outputs(h.dut)
    for k, v in RESET_VALUES.items():
        if got[k] != v:
            h.error(f"{when}: {k} = {got[k]}, reset value {v}")
    if (h.a_band, h.a_sel, h.a_en) != (8, 8, 0):
        h.error(f"{when}: retime holds band/sel/en {(h.a_band, h.a_sel, h.a_en)}, not (8, 8, 0)")


def euler_changes(seed=0):
    """A walk over the 8 factor codes that takes each of the 56 ordered changes once."""
    rng = random.Random(seed)
    out = {a: [b for b in range(8) if b != a] for a in range(8)}
    for a in out:
        rng.shuffle(out[a])
    stack, walk = [7], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


async def request_after(h, t0, limit_ns=400):
    """The first request whose rise is after t0."""
    t_end = now() + limit_ns
    while now() < t_end:
        for r in h.requests:
            if r["t"] > t0:
                return r
        await FallingEdge(h.dut.clk_ref)
    return None


# ------------------------------------------------------------------------------------------------

@TEST
async def reset_values(dut):
    """DR-12: every output at its reset value in reset, and at once when rst_n falls later."""
    h = Amrift(dut)
    await h.start()
    check_reset_values(h, "in reset")
    await h.release()
    await h.ticks(60)
    dut.rst_n.value = 0
    await Timer(0.1, unit="ns")
    check_reset_values(h, "0.1 ns after rst_n fell")
    await Timer(100, unit="ns")
    check_reset_values(h, "100 ns into reset")
    h.finish()


@TEST
async def startup_order(dut):
    """Start-up: bias_pd, then retime_rn (band/sel/en at the retime's reset values), then the
    precharge's end, then the search; enables 0 (logic and retime) until locked first rises."""
    h = Amrift(dut)
    await h.start(factor=5)
    await h.release()
    first = {}
    t_rel = now()
    first_tick = None
    seen_en_before_lock = False
    t_end = now() + 60000
    while now() < t_end:
        await FallingEdge(dut.clk_ref)
        t = now() - T / 2
        o = outputs(dut)
        if first_tick is None and bits(dut.clk_tick):
            first_tick = t
        if "bias_pd" not in first and o["bias_pd"] == 0:
            first["bias_pd"] = t
        if "retime_rn" not in first and o["retime_rn"] == 1:
            first["retime_rn"] = t
            if (o["band"], o["sel"], o["en"]) != (8, 8, 0):
                h.error(f"band/sel/en {(o['band'], o['sel'], o['en'])} when retime_rn rose")
        if "vctrl_rst" not in first and o["vctrl_rst"] == 0:
            first["vctrl_rst"] = t
        if "sw_req" not in first and o["sw_req"] == 1:
            first["sw_req"] = t
        if "locked" not in first and o["locked"] == 1:
            first["locked"] = t
        if "locked" not in first and (o["en"] != 0 or h.a_en != 0):
            seen_en_before_lock = True
        if "en" not in first and h.a_en != 0:
            first["en"] = t
        if "locked" in first and "en" in first and not o["busy"]:
            break
    order = ["bias_pd", "retime_rn", "vctrl_rst", "sw_req", "locked", "en"]
    for k in order:
        if k not in first:
            h.error(f"start-up: {k} never moved")
    if not h.errors:
        times = [first[k] for k in order]
        if times != sorted(times) or len(set(times)) != len(times):
            h.error(f"start-up order wrong: {first}")
        tk = lambda k: round((first[k] - first_tick) / TICK) + 1   # tick edge number
        dut._log.info("start-up from the first tick edge (ticks): " +
                      ", ".join(f"{k} {tk(k)}" for k in order))
        dut._log.info(f"first tick edge {first_tick - t_rel:.1f} ns after rst_n rose")
        if tk("retime_rn") != 32 or tk("vctrl_rst") != 40:
            h.error(f"bias settle / precharge ticks: retime_rn {tk('retime_rn')}, "
                    f"vctrl_rst {tk('vctrl_rst')} (want 32, 40)")
    if seen_en_before_lock:
        h.error("an enable was set before the first lock")
    h.check_applied(5)
    h.finish()


async def run_search(dut, case):
    h = Amrift(dut, case)
    ok = await h.startup(factor=7)
    want = h.expected_search()
    got = list(zip(h.codes(), [(h.fail_bits() >> n) & 1 for n in range(4)]))
    for n in range(4):
        if got[n][0] != want[n][0] or bool(got[n][1]) != want[n][1]:
            h.error(f"N = {n + 5}: stored code {got[n][0]} fail {got[n][1]}, "
                    f"want {want[n][0]} fail {int(want[n][1])}")
    if bits(dut.search_fail) != int(any(w[1] for w in want)):
        h.error(f"search_fail = {bits(dut.search_fail)}")
    # the requests of the search, N by N: 15, 14, ... one code slower a step, en 0, 18 ticks apart
    reqs = h.requests
    i = 0
    for n in (3, 2, 1, 0):
        steps = []
        while i < len(reqs) and reqs[i]["sel"] == 1 << n and reqs[i]["en"] == 0 \
                and (not steps or reqs[i]["band"] == steps[-1]["band"] - 1):
            steps.append(reqs[i])
            i += 1
        if not steps:
            h.error(f"N = {n + 5}: no search steps")
            continue
        bands = [r["band"] for r in steps]
        if bands[0] != 15:
            h.error(f"N = {n + 5}: search began at code {bands[0]}, not 15")
        crossing = min(bands)
        if crossing not in (want[n][0], want[n][0] - 1) and not want[n][1]:
            h.error(f"N = {n + 5}: search stopped at code {crossing}")
        gaps = {round((b["t"] - a["t"]) / TICK) for a, b in zip(steps, steps[1:])}
        if gaps and gaps != {18}:
            h.error(f"N = {n + 5}: search steps {sorted(gaps)} ticks apart, not 18")
        dut._log.info(f"{case}: N = {n + 5}: codes {bands[0]}..{crossing}, stored {h.codes()[n]}, "
                      f"fail {(h.fail_bits() >> n) & 1}")
    if ok:
        h.check_applied(7)
    h.finish()


@TEST
async def band_search_typical(dut):
    """Second review case 1: each N searched from code 15 one code slower a step, each step 16
    ticks of settling; the code next to vmid stored (the faster of the two around the crossing)."""
    await run_search(dut, "typical")


@TEST
async def band_search_wide_steps(dut):
    """The store rule when the code before the crossing settled below the window: the crossing
    code is stored."""
    await run_search(dut, "wide")


@TEST
async def band_search_slow_loop(dut):
    """The search and the first lock with a loop at beta 0.12 a cycle."""
    await run_search(dut, "slow")


@TEST
async def search_fail_ends(dut):
    """search_fail: N = 7 never crosses vmid (code 0 stored), N = 6 locks above the window at
    code 15; N = 5 crosses at code 15 (stored, no fail); the flag is the OR of the N's."""
    await run_search(dut, "ends")


@TEST
async def search_window_never_crosses(dut):
    """A window stuck inside below vmid (001) in every search: every N walks to code 0 and fails;
    the 001 code is in the window, so the loop then locks and enables."""
    h = Amrift(dut)
    h.force = (0, 0, 1)
    ok = await h.startup(factor=7, limit_ns=80000)
    if h.codes() != [0, 0, 0, 0] or h.fail_bits() != 0xF or not bits(dut.search_fail):
        h.error(f"codes {h.codes()}, fail bits {h.fail_bits():04b}, search_fail "
                f"{bits(dut.search_fail)}")
    steps = [r for r in h.requests if r["en"] == 0]
    if len(steps) < 64:
        h.error(f"{len(steps)} search steps, want 16 for each N")
    if ok:
        h.check_applied(7)
    h.finish()


@TEST
async def search_window_stuck_below(dut):
    """A window stuck below (000): every search fails at code 0; the first switch times out, the
    hop finds no slower code, lol rises and N = 8 is searched again with the enables low."""
    h = Amrift(dut)
    h.force = (0, 0, 0)
    await h.start(factor=7)
    await h.release()
    await h.wait_for(lambda: bits(dut.lol), 120000, "lol")
    if h.fail_bits() != 0xF or not bits(dut.search_fail):
        h.error(f"fail bits {h.fail_bits():04b}")
    t_lol = now()
    r = await request_after(h, t_lol - TICK, 600)
    if r is None or (r["band"], r["sel"], r["en"]) != (15, 8, 0):
        h.error(f"after lol: request {r}, want a search step band 15, sel 8, en 0")
    if bits(dut.en) != 0 or h.a_en != 0 or bits(dut.locked):
        h.error("enables or locked up during the stuck window")
    h.finish()


@TEST
async def all_56_changes(dut):
    """Every ordered factor change from lock reaches the right band, sel and en (logic outputs and
    the retime's applied values); latency from the write to sw_req and to the applying edge; a
    change of N drops locked on its request and raises it 8 in-window ticks later, a change that
    keeps N leaves locked high."""
    h = Amrift(dut)
    walk = euler_changes(seed=6)
    assert len(walk) == 57
    if not await h.startup(factor=walk[0]):
        h.finish()
    rng = random.Random(56)
    pairs = set()
    lat_req, lat_app = [], []
    for a, b in zip(walk, walk[1:]):
        pairs.add((a, b))
        # write at a random instant inside a tick (not on a reference edge)
        await RisingEdge(dut.clk_tick)
        await h.wait_ns(round(rng.uniform(0.2, 19.8), 1) + 0.03)
        t_w = now()
        await h.write(b)
        r = await request_after(h, t_w)
        if r is None:
            h.error(f"{a} -> {b}: no request")
            break
        cap = None
        for _ in range(4):
            await FallingEdge(dut.clk_ref)
        for c in h.captures:
            if c[0] > r["t"]:
                cap = c
                break
        if cap is None:
            h.error(f"{a} -> {b}: not applied")
            break
        lat_req.append(r["t"] - t_w)
        lat_app.append(cap[0] - t_w)
        if not await h.wait_ready(4000):
            h.error(f"{a} -> {b}: no lock")
            break
        if bits(dut.lol):
            h.error(f"{a} -> {b}: lol")
        h.check_applied(b)
        edges = [(round((t - r["t"]) / TICK), v) for t, v in h.locked_edges if t >= r["t"] - EPS]
        same_n = FACTORS[a][0] == FACTORS[b][0]
        want = [] if same_n else [(0, 0), (8, 1)]
        if edges != want:
            h.error(f"{a} -> {b}: locked moved at {edges} ticks from the request, want {want}")
    if len(pairs) != 56:
        h.error(f"{len(pairs)} changes run, not 56")
    if lat_req:
        dut._log.info(f"latency write -> sw_req: {min(lat_req):.1f} to {max(lat_req):.1f} ns; "
                      f"write -> applying reference edge: {min(lat_app):.1f} to {max(lat_app):.1f} ns")
        out = os.environ.get("AMRIFT_LOGIC_OUT")
        if out:
            with open(os.path.join(out, "latency.json"), "w") as f:
                json.dump({"req_min": min(lat_req), "req_max": max(lat_req),
                           "apply_min": min(lat_app), "apply_max": max(lat_app)}, f)
        if max(lat_app) > 85 + EPS:
            h.error(f"write to applying edge {max(lat_app):.1f} ns, over DR-14's 85 ns")
    h.finish()


@TEST
async def write_during_search(dut):
    """DR-11 at start-up: two writes during the band search wait for its end and the last wins:
    the first lock is at the last factor, the earlier one is never applied, and no request before
    the first lock carries an enable."""
    h = Amrift(dut)
    await h.start(factor=7)
    await h.release()
    await h.wait_for(lambda: bits(dut.sel) == 4, 20000, "the search of N = 7")
    await h.ticks(5)
    await h.wait_ns(3.3)
    await h.write(1)
    await h.ticks(40)
    await h.wait_ns(7.7)
    await h.write(4)
    if await h.wait_ready(40000):
        h.check_applied(4)
    t_lock = next((t for t, v in h.locked_edges if v), None)
    early = [r for r in h.requests if t_lock is None or r["t"] < t_lock]
    if any(r["en"] for r in early):
        h.error("a request with enables before the first lock")
    if any(r["en"] == FACTORS[1][1] for r in h.requests):
        h.error("factor 1, written before factor 4 during the search, was applied")
    first = [r for r in early if r["sel"] == 1 << FACTORS[4][0] and r["band"] == h.codes()[0]]
    if not first:
        h.error("no switch to N = 5 at its stored code before the first lock")
    h.finish()


async def write_storm(h, times, rng):
    """Writes of random codes at the given instants; then the last one must be in place."""
    dut = h.dut
    last = None
    for t in times:
        if t > now():
            await h.wait_ns(t - now())
        last = rng.randrange(8)
        await h.write(last)
    await h.ticks(3)                       # the last toggle through the synchroniser: busy
    if not await h.wait_ready(4000):
        h.error("no lock after the writes")
    h.check_applied(last)
    # every request carried a real factor's sel and en, and that N's code
    for r in h.requests:
        if r["en"] == 0:
            continue
        n = ONEHOT.get(r["sel"])
        if (n, r["en"]) not in FACTORS.values():
            h.error(f"request with sel {r['sel']:04b} en {r['en']:08b}: no factor has it")
    return last


@TEST
async def writes_every_tick(dut):
    """DR-11: a write on every tick for 100 ticks, at three phases of the tick: requests 4 ticks
    apart, band/sel/en held around each, the applied sel at most once per reference period, and
    the last write in place at the end (last wins)."""
    h = Amrift(dut)
    if not await h.startup(factor=7):
        h.finish()
    rng = random.Random(11)
    for phase in (1.3, 9.7, 18.1):
        await RisingEdge(dut.clk_tick)
        t0 = now() + phase
        n_req = len(h.requests)
        await write_storm(h, [t0 + k * TICK for k in range(100)], rng)
        served = len(h.requests) - n_req
        dut._log.info(f"phase {phase} ns: 100 writes, {served} requests")
        if served > 100 * TICK / (4 * TICK) + 3:
            h.error(f"{served} requests for 100 writes in 100 ticks")
    h.finish()


@TEST
async def writes_random_times(dut):
    """DR-11: writes at random instants (fixed seeds), 20 to 300 ns apart: the same checks."""
    h = Amrift(dut)
    if not await h.startup(factor=3):
        h.finish()
    for seed in (1, 2, 3):
        rng = random.Random(seed)
        t = now() + 7.11
        times = []
        for _ in range(60):
            t += round(rng.uniform(TICK, 300.0), 2) + 0.013
            times.append(t)
        last = await write_storm(h, times, rng)
        dut._log.info(f"seed {seed}: last write {last}, in place")
    h.finish()


@TEST
async def exits_masked_until_locked(dut):
    """Window exits are masked until locked: after a switch the window reads above for 20 ticks;
    no hop or other request comes, and the switch then locks."""
    h = Amrift(dut)
    if not await h.startup(factor=7):
        h.finish()
    codes0 = h.codes()
    await h.write(6)                       # N 8 -> 7
    r = await request_after(h, now() - 1, 200)
    h.force = (1, 1, 1)                    # above the window, from the request on
    n_req = len(h.requests)
    await h.ticks(20)
    h.force = None
    await h.wait_for(lambda: bits(dut.locked), 1000, "lock after the masked exits")
    if len(h.requests) != n_req:
        h.error(f"{len(h.requests) - n_req} requests while exits were masked "
                f"(first at {h.requests[n_req]['t'] - r['t']:.0f} ns after the switch)")
    if h.codes() != codes0:
        h.error(f"stored codes moved: {codes0} -> {h.codes()}")
    if bits(dut.lol):
        h.error("lol")
    await h.wait_ready(2000)
    h.check_applied(6)
    h.finish()


@TEST
async def timeout_hop(dut):
    """Second review case 2: a switch that settles above the window; 32 ticks after its request
    that N's code hops one step faster (band only: sel and en unchanged), the others stay, and it
    locks without lol."""
    h = Amrift(dut)
    if not await h.startup(factor=7):
        h.finish()
    codes0 = h.codes()
    h.off[2] = 0.30                        # N = 7's lock point 0.30 V higher than stored
    await h.write(6)
    r = await request_after(h, now() - 1, 200)
    await h.wait_for(lambda: len(h.requests) > 0 and h.requests[-1] is not r, 2000, "the hop")
    hop = h.requests[-1]
    dt = round((hop["t"] - r["t"]) / TICK)
    want = (codes0[2] + 1, r["sel"], r["en"])
    if (hop["band"], hop["sel"], hop["en"]) != want:
        h.error(f"hop request {hop}, want band/sel/en {want}")
    if dt != 33:
        h.error(f"hop requested {dt} ticks after the switch (time-out at 32, request a tick later)")
    await h.wait_ready(2000)
    codes1 = h.codes()
    if codes1 != [codes0[0], codes0[1], codes0[2] + 1, codes0[3]] or bits(dut.lol):
        h.error(f"codes {codes0} -> {codes1}, lol {bits(dut.lol)}")
    dut._log.info(f"time-out hop {dt} ticks after the switch's request: code {codes0[2]} -> "
                  f"{codes1[2]}")
    h.check_applied(6)
    h.finish()


@TEST
async def timeout_lol_research(dut):
    """A switch that settles far above the window: the time-out hop is not enough; 32 ticks after
    it lol rises, the enables go low, N = 7 is searched again from code 15, and after the lock the
    enables return and lol falls."""
    h = Amrift(dut)
    if not await h.startup(factor=7):
        h.finish()
    codes0 = h.codes()
    h.off[2] = 0.45
    await h.write(6)
    r = await request_after(h, now() - 1, 200)
    await h.wait_for(lambda: bits(dut.lol), 3000, "lol")
    t_lol = now() - T / 2
    dt = round((t_lol - r["t"]) / TICK)
    hops = [q for q in h.requests if q["t"] > r["t"] and q["t"] < t_lol]
    if len(hops) != 1 or hops[0]["band"] != codes0[2] + 1:
        h.error(f"requests between the switch and lol: {hops}")
    if dt != 65:
        h.error(f"lol {dt} ticks after the switch's request (want 65: 32 to the hop, 1, 32)")
    nxt = await request_after(h, t_lol - 1, 400)
    if nxt is None or (nxt["band"], nxt["sel"], nxt["en"]) != (15, 4, 0):
        h.error(f"after lol: {nxt}, want a search step band 15, sel s7, en 0")
    en_low_until_lock = True
    while not bits(dut.locked):
        await FallingEdge(dut.clk_ref)
        if bits(dut.en) or (h.a_en and now() > t_lol + 200):
            en_low_until_lock = False
        if now() > t_lol + 20000:
            h.error("no lock after the new search")
            break
    if not en_low_until_lock:
        h.error("enables up before the relock")
    await h.wait_for(lambda: not bits(dut.lol), 100, "lol falling at lock")
    await h.wait_ready(2000)
    want = h.expected_search()
    c = h.codes()
    if c[2] != want[2][0] or [c[0], c[1], c[3]] != [codes0[0], codes0[1], codes0[3]]:
        h.error(f"codes after the new search {c}, want N = 7 at {want[2][0]}, others {codes0}")
    h.check_applied(6)
    dut._log.info(f"lol {dt} ticks after the switch; N = 7 searched again: code {c[2]}")
    h.finish()


@TEST
async def locked_hop(dut):
    """While locked, a window exit hops that N's code one step toward the centre (sel and en
    unchanged, so no force) and shifts the other stored codes alike; locked falls and rises
    again; no lol. Both directions."""
    h = Amrift(dut)
    if not await h.startup(factor=7):
        h.finish()
    for dv, d in ((+0.30, +1), (-0.36, -1)):
        codes0 = h.codes()
        n_req = len(h.requests)
        # the die drifts: all lock points move by dv over 100 reference cycles
        for _ in range(100):
            h.drift += dv / 100
            await FallingEdge(dut.clk_ref)
        ok = await h.wait_for(lambda: len(h.requests) > n_req, 1000, "the hop")
        if ok:
            hop = h.requests[n_req]
            if (hop["band"], hop["sel"], hop["en"]) != (codes0[3] + d, 8, 0xFF):
                h.error(f"hop request {hop}, want band {codes0[3] + d}, sel 8, en all")
        await h.wait_ready(2000)
        want = [min(max(c + d, 0), 15) for c in codes0]
        if h.codes() != want or bits(dut.lol):
            h.error(f"drift {dv:+.2f} V: codes {codes0} -> {h.codes()} want {want}, "
                    f"lol {bits(dut.lol)}")
        if len(h.requests) != n_req + 1:
            h.error(f"{len(h.requests) - n_req} requests for one hop")
        dut._log.info(f"drift {dv:+.2f} V: codes {codes0} -> {h.codes()}")
    h.check_applied(7)
    h.finish()


@TEST
async def locked_hop_fails(dut):
    """While locked, an exit above; the hop does not bring the window back (it stays above):
    32 ticks after the hop lol rises and N = 8 is searched again with the enables low."""
    h = Amrift(dut)
    if not await h.startup(factor=7):
        h.finish()
    n_req = len(h.requests)
    h.force = (1, 1, 1)
    await h.wait_for(lambda: len(h.requests) > n_req, 1000, "the hop")
    hop = h.requests[n_req]
    await h.wait_for(lambda: bits(dut.lol), 2000, "lol")
    dt = round((now() - T / 2 - hop["t"]) / TICK)
    if dt != 32:
        h.error(f"lol {dt} ticks after the hop's request (want 32)")
    nxt = await request_after(h, now() - TICK, 400)
    if nxt is None or (nxt["band"], nxt["sel"], nxt["en"]) != (15, 8, 0):
        h.error(f"after lol: {nxt}, want a search step band 15, sel 8, en 0")
    h.force = None
    await h.wait_ready(20000)
    if bits(dut.lol):
        h.error("lol still high after the relock")
    h.check_applied(7)
    h.finish()


@TEST
async def codes_run_out(dut):
    """N = 5 stored at code 15 (its crossing is at the fastest code); locked at 2.5, the window
    exits above: no faster code, so lol at once and N = 5 is searched again, enables low."""
    h = Amrift(dut, "ends")
    if not await h.startup(factor=4):
        h.finish()
    if h.codes()[0] != 15:
        h.error(f"N = 5 stored {h.codes()[0]}, the case wants 15")
    n_req = len(h.requests)
    h.force = (1, 1, 1)
    await h.wait_for(lambda: bits(dut.lol), 400, "lol")
    t_lol = now()
    if len([r for r in h.requests[n_req:] if r["t"] < t_lol - T]) != 0:
        h.error("a request (a hop) before lol, with no code to hop to")
    nxt = await request_after(h, t_lol - TICK, 400)
    if nxt is None or (nxt["band"], nxt["sel"], nxt["en"]) != (15, 1, 0):
        h.error(f"after lol: {nxt}, want a search step band 15, sel s5, en 0")
    h.force = None
    await h.wait_ready(20000)
    h.check_applied(4)
    h.finish()


async def window_code_case(h, code):
    dut = h.dut
    hi, mid, lo = (code >> 2) & 1, (code >> 1) & 1, code & 1
    inside = (hi, lo) == (0, 1)
    d = +1 if mid else -1
    # (a) while locked at factor 4 (N 8)
    c0 = h.codes()[3]
    n_req = len(h.requests)
    h.force = (hi, mid, lo)
    t_force = now()
    await h.ticks(20)
    new = h.requests[n_req:]
    if inside:
        if new or not bits(dut.locked):
            h.error(f"code {code:03b} while locked: {len(new)} requests, locked {bits(dut.locked)}")
    else:
        if not new or new[0]["band"] != c0 + d or new[0]["sel"] != 8:
            h.error(f"code {code:03b} while locked: requests {new}, want a hop to {c0 + d}")
        elif new[0]["t"] - t_force > 5 * TICK:
            h.error(f"code {code:03b} while locked: hop {new[0]['t'] - t_force:.0f} ns after the "
                    "code came, want under 5 ticks")
    h.force = None
    await h.wait_ready(20000)
    # (b) after a switch (8 -> 7), before lock
    c7 = h.codes()[2]
    await h.write(6)
    r = await request_after(h, now() - 1, 200)
    h.force = (hi, mid, lo)
    n_req = len(h.requests)
    await h.ticks(36)
    new = h.requests[n_req:]
    if inside:
        if new or not bits(dut.locked):
            h.error(f"code {code:03b} after a switch: {len(new)} requests, locked "
                    f"{bits(dut.locked)}")
    else:
        if bits(dut.locked) or not new or new[0]["band"] != c7 + d \
                or round((new[0]["t"] - r["t"]) / TICK) != 33:
            h.error(f"code {code:03b} after a switch: locked {bits(dut.locked)}, requests {new}, "
                    f"want the time-out hop to {c7 + d} 33 ticks after the request")
    h.force = None
    await h.wait_ready(20000)


@TEST
async def window_codes_all_8(dut):
    """Each of the 8 window codes, while locked and after a switch (a fresh start-up for each):
    only 001 and 011 are inside (they lock and keep the lock); 000, 111 and the four codes a
    thermometer cannot give (010, 100, 101 (hi and lo without mid), 110) never count as inside: an
    exit while locked, a time-out after a switch, each hop the way mid says."""
    h = Amrift(dut)
    await h.start(factor=7)
    for code in range(8):
        n_err = len(h.errors)
        if not await h.restart(factor=7):
            break
        await window_code_case(h, code)
        if bits(dut.lol):
            h.error(f"code {code:03b}: lol")
        dut._log.info(f"window code {code:03b}: {'ok' if len(h.errors) == n_err else 'FAILED'}")
    h.finish()


async def reset_in_switch(h, where):
    dut = h.dut
    if not await h.startup(factor=7):
        return
    await RisingEdge(dut.clk_tick)
    await Timer(3.1, unit="ns")
    await h.write(4)
    # wait for the set-up tick (band/sel move) of the switch
    await h.wait_for(lambda: bits(dut.sel) == 1, 200, "the set-up")
    if where == "request":
        for _ in range(40):                    # just after sw_req rises, before the fall
            await RisingEdge(dut.clk_ref)
            await Timer(0.5, unit="ns")
            if bits(dut.sw_req):
                break
        else:
            h.error("no sw_req")
    elif where == "capture":
        await h.wait_for(lambda: bits(dut.sw_req) == 1, 100, "sw_req")
        await Timer(1.3, unit="ns")            # after that fall, before the capturing rise
    await Timer(0.9, unit="ns")
    dut.rst_n.value = 0
    await Timer(0.1, unit="ns")
    check_reset_values(h, f"0.1 ns into a reset at the {where}")
    n_cap = len(h.captures)
    await Timer(3 * TICK, unit="ns")
    if len(h.captures) != n_cap or (h.a_band, h.a_sel, h.a_en) != (8, 8, 0):
        h.error(f"reset at the {where}: the retime applied something in reset")
    check_reset_values(h, f"three ticks into a reset at the {where}")
    await h.release()
    if not await h.wait_ready(60000):
        h.error(f"no start-up after a reset at the {where}")
    else:
        h.check_applied(4)


@TEST
async def reset_in_switch_setup(dut):
    """DR-12: rst_n low in the set-up tick of a switch (band/sel/en moved, sw_req not yet): all
    outputs at their reset values at once, the retime reset, and a clean start-up after."""
    h = Amrift(dut)
    await reset_in_switch(h, "set-up")
    h.finish()


@TEST
async def reset_in_switch_request(dut):
    """DR-12: rst_n low while sw_req is high, before the retime's capture."""
    h = Amrift(dut)
    await reset_in_switch(h, "request")
    h.finish()


@TEST
async def reset_in_switch_capture(dut):
    """DR-12: rst_n low between the reference fall that samples sw_req and the capturing rise."""
    h = Amrift(dut)
    await reset_in_switch(h, "capture")
    h.finish()
