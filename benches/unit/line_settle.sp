line_settle unit bench: the line's delay (refd to fb) edge by edge after a vctrl step, as the loop's start trial sees it
* The line as the whole loop holds it (benches/lib/lineload.spice), band code, select and a reference edge every T
* as in benches/unit/line_reach.sp; vctrl steps from va to vb (volts, 20 ps ramp) ts before the refd edge launched
* at 2 ns + 6T (the bias has settled from its operating point at va by then: line_reach's edges from 5T on read
* alike). The edge launched at 2 ns + 5T (before the step) and the 12 edges from 2 ns + 6T on are each followed
* through the line (benches/lib/follow.ctl), so a delay over T reads as itself.
* The final value is not taken from the stepped run (a bias that is still creeping at its end would pass): a
* second transient holds vctrl at vb from its operating point on and follows the edges launched at 2 ns + 5T and
* 6T (settled, as in line_reach); their mean is settle_final_ratio.
* Figures: settle_pre_ratio (delay over T before the step), settle_final_ratio (the held run's delay),
* settle_dev_pct_ek for the k-th edge after the step, k = 0..11 (launched ts + k*T after it; its delay against the
* final, %), settle_last_dev_pct (the same for the last, e11), settle_edges (how many edges after the step come
* before the first one from which every later one is within tol % of the final: 0 when e0 already is, 12 when
* e11 is still out) and settle_ns = (ts + settle_edges*T) in ns, the launch time after the step of that edge.
* Every measure is checked (follow.ctl prints "Error:" and the bench fails when an edge is lost).
* Parameters: code, nsel, T, va, vb (V), ts (s), tol (%).
.param code=8 nsel=8 T=5e-9 va=0.9 vb=1.45 ts=3e-9 tol=0.2
Vpc pcn 0 {code}
Vpn pnn 0 {nsel}
Vpt ptn 0 {T}
Vpts ptsn 0 {ts}
Vptol ptoln 0 {tol}
Vpvb pvbn 0 {vb}
.include $ROOT/cells/amrift.spice
.include $ROOT/benches/lib/lineload.spice
.options method=trap klu
Vdd vdd 0 {vdd}
Vsr ref_in 0 PULSE(0 {vdd} {2n-30p} 60p 60p {T/2-60p} {T})
Vsb0 b0 0 {vdd*(code-2*floor(code/2))}
Vsb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vsb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vsb3 b3 0 {vdd*floor(code/8)}
Vss5 s5 0 {vdd*(nsel==5)}
Vss6 s6 0 {vdd*(nsel==6)}
Vss7 s7 0 {vdd*(nsel==7)}
Vss8 s8 0 {vdd*(nsel==8)}
Vsv vctrl 0 PWL(0 {va} {2n+6*T-ts} {va} {2n+6*T-ts+20p} {vb})
Xdut ref_in vctrl b0 b1 b2 b3 s5 s6 s7 s8 clkl vdd 0 lineload
Clogic clkl 0 20f
.control
let rc_T = @vpt[dc]
let rc_ts = @vpts[dc]
let rc_tol = @vptol[dc]
let rc_n = @vpn[dc]
let rc_vh = @vdd[dc]/2
let rc_ne = 13
let rc_res = vector(13)
let rc_fail = 0
let rc_stop = 2e-9 + 19*rc_T
tran 5p $&rc_stop
set fo_n = "$&rc_n"
set fo_vh = "$&rc_vh"
set fo_quiet = 0
let rc_q = 0
while rc_q < rc_ne
  let rc_t0 = 2e-9 + (5 + rc_q)*rc_T - 0.5e-9
  set fo_t0 = "$&rc_t0"
  .include $ROOT/benches/lib/follow.ctl
  if const.fo_bad ne 0
    let rc_fail = rc_fail + 1
  else
    let rc_res[rc_q] = const.fo_d/rc_T
  end
  let rc_q = rc_q + 1
end
if rc_fail > 0
  echo "Error: $&rc_fail edges were not followed to fb"
  quit 1
end
* the held run: vctrl at vb from the operating point on
let rc_vb = @vpvb[dc]
alter @vsv[pwl] = [ 0 $&rc_vb 1e-06 $&rc_vb ]
let rc_stop2 = 2e-9 + 7*rc_T
tran 5p $&rc_stop2
let rc_fin = vector(2)
let rc_q = 0
while rc_q < 2
  let rc_t0 = 2e-9 + (5 + rc_q)*rc_T - 0.5e-9
  set fo_t0 = "$&rc_t0"
  .include $ROOT/benches/lib/follow.ctl
  if const.fo_bad ne 0
    echo "Error: the held run's edge $&rc_q was not followed to fb"
    quit 1
  end
  let rc_fin[rc_q] = const.fo_d/rc_T
  let rc_q = rc_q + 1
end
let settle_pre_ratio = rc_res[0]
let settle_final_ratio = (rc_fin[0] + rc_fin[1])/2
print settle_pre_ratio
print settle_final_ratio
let settle_edges = 0
let rc_k = 1
while rc_k < rc_ne
  let rc_dev = (rc_res[rc_k] - settle_final_ratio)/settle_final_ratio*100
  let rc_j = rc_k - 1
  echo "settle_dev_pct_e$&rc_j = $&rc_dev"
  if abs(rc_dev) > rc_tol
    let settle_edges = rc_k
  end
  let rc_k = rc_k + 1
end
let settle_ns = (rc_ts + settle_edges*rc_T)*1e9
let settle_last_dev_pct = (rc_res[12] - settle_final_ratio)/settle_final_ratio*100
print settle_last_dev_pct
print settle_edges
print settle_ns
.endc
.end
