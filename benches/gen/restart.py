#!/usr/bin/env python3
"""Generator of benches/restart.sp: fills the template benches/gen/restart.tpl.sp with the bench's
per-switch data (the PWL data words, the line's phase breakpoints, the request pulses and the
per-switch parameters) and writes the deck.

usage: python3 benches/gen/restart.py      (rewrites benches/restart.sp)
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NNEW = [5, 5, 6, 8, 8, 7, 5, 7, 8, 5, 8]
NS = [6] + NNEW
NOLD = NS[:-1]
BAND = [6, 3, 4, 6, 12, 13, 10, 3, 10, 12, 3, 12]
EN = [0x3F, 0x1F, 0x1F, 0x2A, 0xFF, 0xAA, 0x7F, 0x1F, 0x7F, 0x88, 0x1F, 0x80]
K = len(NNEW)
def word(i):
    sel = {5: 1, 6: 2, 7: 4, 8: 8}[NS[i]]
    return BAND[i] | (sel << 4) | (EN[i] << 8)
val = lambda v: "{vdd}" if v else "0"
def wrap(head, items, tail=")"):
    lines = [head]
    for it in items:
        if len(lines[-1]) + len(it) + 1 > 100:
            lines.append("+ " + it)
        else:
            lines[-1] += " " + it
    lines[-1] += tail
    return "\n".join(lines)
data = []
for b in range(16):
    v = (word(0) >> b) & 1
    items = []
    for i in range(1, K + 1):
        v1 = (word(i) >> b) & 1
        if v1 != v:
            items.append(f"{{td{i}}} {val(v)} {{td{i}+tr}} {val(v1)}")
            v = v1
    data.append(wrap(f"Vd{b} d{b} 0 PWL(0 {val((word(0) >> b) & 1)}", items))
ph = [("-1u", "{-1u/tl0}"), ("0", "0")]
for i in range(1, K + 1):
    ph += [(f"{{ba{i}}}", f"{{pa{i}}}"), (f"{{bb{i}}}", f"{{pb{i}}}")]
ph += [("1u", f"{{pb{K}+(1u-bb{K})/tl{K}}}")]
def pts(pp):
    s, line = [], "+ "
    for a, b in pp:
        item = f"{a},{b}, "
        if len(line) + len(item) > 100:
            s.append(line.rstrip()); line = "+ "
        line += item
    s.append(line.rstrip().rstrip(","))
    return "\n".join(s)
phi_pts = pts(ph)
inv_pts = pts([(b, a) for a, b in ph])
names = ["c0"] + [f"t{k}" for k in range(1, 9)]
inv = "\n".join(f"Bi{n} i{n} 0 V=pwl(v(phi)-{m + 1},\n{inv_pts})" for m, n in enumerate(names))
shape = "\n".join(f"B{n} {n} 0 V={{vdd}}*sq(v(i{n}) - tr0 + tr/2)" for n in names)
reqs = [f"{{c{k}-T+1.5n}} 0 {{c{k}-T+1.5n+tr}} {{vdd}} {{c{k}+1.5n}} {{vdd}} {{c{k}+1.5n+tr}} 0" for k in range(1, K + 1)]
req = wrap("Vreq req 0 PWL(0 0 0.5n 0 {0.5n+tr} {vdd} {c0+1.5n} {vdd} {c0+1.5n+tr} 0", reqs)
cparams = "\n".join(f".param c{k}={{c0+(2+pp*{k-1})*T}} td{k}={{c{k}-T}}" for k in range(1, K + 1))
lparams = "\n".join(f".param ba{k}={{c{k}+ta}} bb{k}={{c{k}+(pp-1)*T}} tn{k}={{xd(n{k})*T/n{k}}} tl{k}={{dold*T/n{k}}}\n"
                    f"+ pa{k}={{pb{k-1}+(ba{k}-bb{k-1})/tl{k-1}}} pb{k}={{pa{k}+(bb{k}-ba{k})/tn{k}}}" for k in range(1, K + 1))
xsrc = "\n".join(f"Vx{k} px{k} 0 {{xd(n{k})}}" for k in range(1, K + 1))
nparams = " ".join(f"n{k}={n}" for k, n in enumerate(NNEW, 1))
savepx = " ".join(f"v(px{k})" for k in range(1, K + 1))
subst = dict(SAVEPX=savepx, DATA="\n".join(data), PHI=phi_pts, INV=inv, SHAPE=shape, REQ=req, CPARAMS=cparams,
             LPARAMS=lparams, XSRC=xsrc, NPARAMS=nparams,
             NNEWV=" ".join(map(str, NNEW)), NOLDV=" ".join(map(str, NOLD)),
             TEND="{c%d+2*T}" % K, K=str(K), KM1=str(K - 1), N0=str(NS[0]))
tpl = (ROOT / "benches/gen/restart.tpl.sp").read_text()
for k, v in subst.items():
    tpl = tpl.replace("@" + k + "@", v)
(ROOT / "benches/restart.sp").write_text(tpl)
