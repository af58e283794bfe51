line_reach unit bench: the line's delay (refd to fb) at one band code, select and vctrl, as the loop's start trial sees it
* The line as the whole loop holds it (benches/lib/lineload.spice: bias, refrx, vcdl and the loads of the blocks
* that read the taps), with DC band, select and vctrl sources; a reference edge every T from 2 ns on (high for T/2,
* 60 ps edges), as in the loop's band search (benches/lib/searchnet.inc). The loop's start at -0.3 asks the band
* search's code for a delay of 0.7 T (0.6 T for the pullin bench at N = 5): this bench tells whether vctrl = VDD
* reaches it, and by how much.
* Parameters: code (band code 0..15), nsel (N = 5..8, the select), vcf (vctrl as a fraction of VDD, 1 = the rail), T.
* The edges launched at 2 ns + 5T, 6T and 7T (27, 32, 37 ns at T = 5 ns: the bias settled from its operating
* point by then; the transient ends at 2 ns + 9T) are each followed
* through the line (benches/lib/follow.ctl: refd's rise, then every tap's after the last, then fb's), so a
* delay over T reads as itself. Figures: reach_d1_ratio, reach_d2_ratio, reach_d3_ratio (delay over T of each
* edge) and reach_ratio (the mean of the last two; their difference, reach_drift_pct, shows that the bias had
* settled). Every measure is checked (follow.ctl prints "Error:" and the bench fails when an edge is lost).
.param code=6 nsel=8 vcf=1 T=5e-9
Vpc pcn 0 {code}
Vpn pnn 0 {nsel}
Vpt ptn 0 {T}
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
Vsv vctrl 0 {vcf*vdd}
Xdut ref_in vctrl b0 b1 b2 b3 s5 s6 s7 s8 clkl vdd 0 lineload
Clogic clkl 0 20f
.control
let rc_T = @vpt[dc]
let rc_n = @vpn[dc]
let rc_vh = @vdd[dc]/2
let rc_res = vector(3)
let rc_fail = 0
let rc_stop = 2e-9 + 9*rc_T
tran 5p $&rc_stop
set fo_n = "$&rc_n"
set fo_vh = "$&rc_vh"
set fo_quiet = 0
let rc_q = 0
while rc_q < 3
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
let reach_d1_ratio = rc_res[0]
let reach_d2_ratio = rc_res[1]
let reach_d3_ratio = rc_res[2]
let reach_ratio = (rc_res[1] + rc_res[2])/2
let reach_drift_pct = (rc_res[2] - rc_res[1])/reach_ratio*100
print reach_d1_ratio
print reach_d2_ratio
print reach_d3_ratio
print reach_ratio
print reach_drift_pct
.endc
.end
