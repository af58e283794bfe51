pfd: reset pulse, clock-to-output delays, blank and force functions, input capacitances
* Unit bench of the PFD with the reshaper as its load (ideal 30 ps refd/fb edges, T = 5 ns).
* Start: refd low at DC: the force hold must come up cleared (its refd-stopped clear), or cycle 1's
* pulses are lost (d_refd_up_ps then reads about 5 ns).
* Cycle 1 (1 ns): refd and fb together: reset pulse on up and dn (wreset_up_ps, wreset_dn_ps) and
* clock-to-output delays (d_refd_up_ps, d_fb_dn_ps, their difference d_skew_ps).
* Cycle 2 (6 ns): fb 300 ps late: up lasts e + reset (w_up_e300_ps).
* Cycle 3 (11 ns): blank high from 10.5 to 12.2 ns: no pulse while it is high and none when it falls
* with refd and fb high (blank_peak_v: the highest of up and dn then).
* Cycle 4 (16 ns): upper high 15.5 to 18 ns: up stays high, dn low (upper_up_min_v, upper_dn_max_v).
* Cycle 5 (21 ns): lower high 20.5 to 23 ns: dn high, up low (lower_dn_min_v, lower_up_max_v).
* Cycles 6 to 8 (26, 31, 36 ns): a force of the lock detector's regions: upper high 25.5 to 29 ns, past
* refd's fall (28.5 ns), as when a line delay near 1.4 T leaves upper; fb 1 ns after refd (d = 1.2 T). The
* flops must stay cleared until refd's next fall (33.5 ns) and restart after it: hold_release_ps is the
* first fall of rst after upper's fall, from refd's fall at 33.5 ns (negative if the hold let go at
* upper's end; the cell's header asks 200 to 450 ps); hold_peak_v the highest of up and dn from 29.2 to
* 33.4 ns (the pair at 31 / 32 ns must not reach them); w_up_hold_ps the first up pulse after the
* restart (refd 36, fb 37 ns: 1 ns + the reset pulse, the right pairing).
* Cycles 9 and 10 (41, 46 ns): a switch's force: upper high 41.3 to 43 ns, ending before refd's fall
* (43.5 ns), as swdet's force ends at the reference fall: kick_release_ps from upper's fall to rst's fall
* (no hold: some 100 ps of gates), w_up_kick_ps the pair at 46 / 47 ns.
* Input capacitance: charge drawn by a 0-to-vdd edge at refd, fb, upper, lower, blank over vdd
* (cin_*_ff; the refd and fb figures include the gate's switching, as the driving mux sees it).
* Every measure is checked: a failed one prints pfd_failed = 1 and ends ngspice with status 1.
.include $ROOT/cells/pfd.spice
.include $ROOT/cells/reshaper.spice
.options method=trap reltol=1e-4

Vdd vdd 0 {vdd}
Vr rx 0 pwl(0 0 1n 0 1.03n 1 3.5n 1 3.53n 0 6n 0 6.03n 1 8.5n 1 8.53n 0 11n 0 11.03n 1
+ 13.5n 1 13.53n 0 16n 0 16.03n 1 18.5n 1 18.53n 0 21n 0 21.03n 1 23.5n 1 23.53n 0
+ 26n 0 26.03n 1 28.5n 1 28.53n 0 31n 0 31.03n 1 33.5n 1 33.53n 0 36n 0 36.03n 1 38.5n 1 38.53n 0
+ 41n 0 41.03n 1 43.5n 1 43.53n 0 46n 0 46.03n 1 48.5n 1 48.53n 0)
Vf fx 0 pwl(0 0 1n 0 1.03n 1 3.5n 1 3.53n 0 6.3n 0 6.33n 1 8.8n 1 8.83n 0 11n 0 11.03n 1
+ 13.5n 1 13.53n 0 16n 0 16.03n 1 18.5n 1 18.53n 0 21n 0 21.03n 1 23.5n 1 23.53n 0
+ 27n 0 27.03n 1 29.5n 1 29.53n 0 32n 0 32.03n 1 34.5n 1 34.53n 0 37n 0 37.03n 1 39.5n 1 39.53n 0
+ 42n 0 42.03n 1 44.5n 1 44.53n 0 47n 0 47.03n 1 49.5n 1 49.53n 0)
Vb bx 0 pwl(0 0 10.5n 0 10.53n 1 12.2n 1 12.23n 0)
Vu ux 0 pwl(0 0 15.5n 0 15.53n 1 18n 1 18.03n 0 25.5n 0 25.53n 1 29n 1 29.03n 0 41.3n 0 41.33n 1 43n 1 43.03n 0)
Vl lx 0 pwl(0 0 20.5n 0 20.53n 1 23n 1 23.03n 0)
* ideal drivers, each with a sense source for its input charge
Er refd0 0 rx 0 {vdd}
Ef fb0 0 fx 0 {vdd}
Eb blank0 0 bx 0 {vdd}
Eu upper0 0 ux 0 {vdd}
El lower0 0 lx 0 {vdd}
Vsr refd0 refd 0
Vsf fb0 fb 0
Vsb blank0 blank 0
Vsu upper0 upper 0
Vsl lower0 lower 0
Xpfd refd fb upper lower blank up dn vdd 0 pfd
Xrs up dn rup rupb rdn rdnb vdd 0 reshaper
* the pump's steering gates (6.4 fF each) on the reshaper outputs
Cl1 rup 0 6.4f
Cl2 rupb 0 6.4f
Cl3 rdn 0 6.4f
Cl4 rdnb 0 6.4f

.tran 2p 50n

.control
set noaskquit
let fails = 0
run
let m = vector(34)
let m = m - 1e30
meas tran a0 when v(refd)=0.9 rise=1
meas tran a1 when v(up)=0.9 rise=1
meas tran a2 when v(up)=0.9 fall=1
meas tran b0 when v(fb)=0.9 rise=1
meas tran b1 when v(dn)=0.9 rise=1
meas tran b2 when v(dn)=0.9 fall=1
meas tran c1 when v(up)=0.9 rise=2
meas tran c2 when v(up)=0.9 fall=2
meas tran pk1 max v(up) from=10.5n to=15.4n
meas tran pk2 max v(dn) from=10.5n to=15.4n
meas tran uu min v(up) from=15.8n to=17.9n
meas tran ud max v(dn) from=15.8n to=17.9n
meas tran lu max v(up) from=20.8n to=22.9n
meas tran ld min v(dn) from=20.8n to=22.9n
meas tran qr integ i(Vsr) from=0.9n to=1.5n
meas tran qf integ i(Vsf) from=0.9n to=1.5n
meas tran qb integ i(Vsb) from=10.4n to=10.9n
meas tran qu integ i(Vsu) from=15.4n to=15.9n
meas tran ql integ i(Vsl) from=20.4n to=20.9n
meas tran vv find v(vdd) at=1n
meas tran hu when v(upper)=0.9 fall=1 from=28.9n
meas tran hr when v(xpfd.rst)=0.9 fall=1 from=28.9n
meas tran hf when v(refd)=0.9 fall=1 from=33n
meas tran hpu max v(up) from=29.2n to=33.4n
meas tran hpd max v(dn) from=29.2n to=33.4n
meas tran h1 when v(up)=0.9 rise=1 from=35.9n
meas tran h2 when v(up)=0.9 fall=1 from=35.9n
meas tran ku when v(upper)=0.9 fall=1 from=42.9n
meas tran kr when v(xpfd.rst)=0.9 fall=1 from=42.9n
meas tran k1 when v(up)=0.9 rise=1 from=45.9n
meas tran k2 when v(up)=0.9 fall=1 from=45.9n
let m[0] = a0
let m[1] = a1
let m[2] = a2
let m[3] = b0
let m[4] = b1
let m[5] = b2
let m[6] = c1
let m[7] = c2
let m[8] = pk1
let m[9] = pk2
let m[10] = uu
let m[11] = ud
let m[12] = lu
let m[13] = ld
let m[14] = qr
let m[15] = qf
let m[16] = qb
let m[17] = qu
let m[18] = ql
let m[19] = vv
let m[20] = hu
let m[21] = hr
let m[22] = hf
let m[23] = hpu
let m[24] = hpd
let m[25] = h1
let m[26] = h2
let m[27] = ku
let m[28] = kr
let m[29] = k1
let m[30] = k2
let nm = 0
while nm < 31
  if m[nm] < -1e29
    let fails = fails + 1
  end
  let nm = nm + 1
end
let wru = (a2 - a1)*1e12
let wrd = (b2 - b1)*1e12
let dru = (a1 - a0)*1e12
let dfd = (b1 - b0)*1e12
let dsk = dfd - dru
let w300 = (c2 - c1)*1e12
let bpk = pk1
if pk2 > pk1
  let bpk = pk2
end
let cr = qr/vv*1e15
let cf = qf/vv*1e15
let cb = qb/vv*1e15
let cu = qu/vv*1e15
let cl = ql/vv*1e15
echo "wreset_up_ps = $&wru"
echo "wreset_dn_ps = $&wrd"
echo "d_refd_up_ps = $&dru"
echo "d_fb_dn_ps = $&dfd"
echo "d_skew_ps = $&dsk"
echo "w_up_e300_ps = $&w300"
echo "blank_peak_v = $&bpk"
echo "upper_up_min_v = $&uu"
echo "upper_dn_max_v = $&ud"
echo "lower_dn_min_v = $&ld"
echo "lower_up_max_v = $&lu"
let hrel = (hr - hf)*1e12
let hpk = hpu
if hpd > hpu
  let hpk = hpd
end
let whu = (h2 - h1)*1e12
let krel = (kr - ku)*1e12
let wku = (k2 - k1)*1e12
echo "hold_release_ps = $&hrel"
echo "hold_peak_v = $&hpk"
echo "w_up_hold_ps = $&whu"
echo "kick_release_ps = $&krel"
echo "w_up_kick_ps = $&wku"
echo "cin_refd_ff = $&cr"
echo "cin_fb_ff = $&cf"
echo "cin_blank_ff = $&cb"
echo "cin_upper_ff = $&cu"
echo "cin_lower_ff = $&cl"
echo "meas_failures = $&fails"
if fails > 0
  echo "pfd_failed = 1"
  quit 1
end
echo "pfd_failed = 0"
quit 0
.endc
.end
