Amrift sizing table: gm/ID sweeps of nfet_01v8 and pfet_01v8 (W = 2 um, |VDS| = 0.9 V, L = 0.15, 0.3, 0.5, 1.0 um)
* One VGS sweep (0 to 1.8 V, 5 mV) drives every device; body tied to source (VSB = 0).
* Printed per device (n or p, then L in nm):
*   DEV_gG_idw   ID/W in uA/um at gm/ID = G S/A (strong-inversion side of the gm/ID peak)
*   DEV_gG_vgs   |VGS| in V there;  DEV_gG_gain  gm/gds;  DEV_gG_ft  fT = gm/(2 pi Cgg) in GHz
*   DEV_vth_model  the model's |Vth| at |VGS| = 0.9 V;  DEV_vth_cc  |VGS| at ID = 100 nA * W/L
*   DEV_gmid_max  the largest gm/ID of the sweep (VGS above 0.2 V); gm/ID points above 0.95 of it are not printed
*   res_ohm_um, res_head_ohm  res_high_po_0p35: resistance per um of length and the part independent of it
* A failed measure prints "Error" and so fails the bench (benches/unit.sh).
Vg g 0 0
Egp gp 0 g 0 -1
Vdn dn 0 0.9
Vdp dp 0 -0.9
XN150 dn g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XN300 dn g 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1
XN500 dn g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
XN1000 dn g 0 0 sky130_fd_pr__nfet_01v8 L=1.0 W=2 nf=1
XP150 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XP300 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1
XP500 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
XP1000 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1.0 W=2 nf=1
* res_high_po_0p35 at l 2 and 10 um, 0.5 V across (body at 0): resistance per um of length and the fixed part
Vr2 r2 0 0.5
Vr10 r10 0 0.5
XR2 r2 0 0 sky130_fd_pr__res_high_po_0p35 l=2
XR10 r10 0 0 sky130_fd_pr__res_high_po_0p35 l=10
.save v(g) i(Vr2) i(Vr10)
.save @m.xn150.msky130_fd_pr__nfet_01v8[id] @m.xn150.msky130_fd_pr__nfet_01v8[gm] @m.xn150.msky130_fd_pr__nfet_01v8[gds] @m.xn150.msky130_fd_pr__nfet_01v8[cgg] @m.xn150.msky130_fd_pr__nfet_01v8[vth]
.save @m.xn300.msky130_fd_pr__nfet_01v8[id] @m.xn300.msky130_fd_pr__nfet_01v8[gm] @m.xn300.msky130_fd_pr__nfet_01v8[gds] @m.xn300.msky130_fd_pr__nfet_01v8[cgg] @m.xn300.msky130_fd_pr__nfet_01v8[vth]
.save @m.xn500.msky130_fd_pr__nfet_01v8[id] @m.xn500.msky130_fd_pr__nfet_01v8[gm] @m.xn500.msky130_fd_pr__nfet_01v8[gds] @m.xn500.msky130_fd_pr__nfet_01v8[cgg] @m.xn500.msky130_fd_pr__nfet_01v8[vth]
.save @m.xn1000.msky130_fd_pr__nfet_01v8[id] @m.xn1000.msky130_fd_pr__nfet_01v8[gm] @m.xn1000.msky130_fd_pr__nfet_01v8[gds] @m.xn1000.msky130_fd_pr__nfet_01v8[cgg] @m.xn1000.msky130_fd_pr__nfet_01v8[vth]
.save @m.xp150.msky130_fd_pr__pfet_01v8[id] @m.xp150.msky130_fd_pr__pfet_01v8[gm] @m.xp150.msky130_fd_pr__pfet_01v8[gds] @m.xp150.msky130_fd_pr__pfet_01v8[cgg] @m.xp150.msky130_fd_pr__pfet_01v8[vth]
.save @m.xp300.msky130_fd_pr__pfet_01v8[id] @m.xp300.msky130_fd_pr__pfet_01v8[gm] @m.xp300.msky130_fd_pr__pfet_01v8[gds] @m.xp300.msky130_fd_pr__pfet_01v8[cgg] @m.xp300.msky130_fd_pr__pfet_01v8[vth]
.save @m.xp500.msky130_fd_pr__pfet_01v8[id] @m.xp500.msky130_fd_pr__pfet_01v8[gm] @m.xp500.msky130_fd_pr__pfet_01v8[gds] @m.xp500.msky130_fd_pr__pfet_01v8[cgg] @m.xp500.msky130_fd_pr__pfet_01v8[vth]
.save @m.xp1000.msky130_fd_pr__pfet_01v8[id] @m.xp1000.msky130_fd_pr__pfet_01v8[gm] @m.xp1000.msky130_fd_pr__pfet_01v8[gds] @m.xp1000.msky130_fd_pr__pfet_01v8[cgg] @m.xp1000.msky130_fd_pr__pfet_01v8[vth]
.options method=trap
.control
dc Vg 0 1.8 0.005
let vgs = v(g)
let r2 = -0.5/i(Vr2)[0]
let r10 = -0.5/i(Vr10)[0]
let rl = (r10 - r2)/8
let rh = r2 - 2*rl
echo res_ohm_um = $&rl
echo res_head_ohm = $&rh
* Copy each device's operating-point vectors to plain names (id_DEV, gm_DEV, ...).
let id_n150 = @m.xn150.msky130_fd_pr__nfet_01v8[id]
let gm_n150 = @m.xn150.msky130_fd_pr__nfet_01v8[gm]
let gds_n150 = @m.xn150.msky130_fd_pr__nfet_01v8[gds]
let cgg_n150 = @m.xn150.msky130_fd_pr__nfet_01v8[cgg]
let vth_n150 = @m.xn150.msky130_fd_pr__nfet_01v8[vth]
let id_n300 = @m.xn300.msky130_fd_pr__nfet_01v8[id]
let gm_n300 = @m.xn300.msky130_fd_pr__nfet_01v8[gm]
let gds_n300 = @m.xn300.msky130_fd_pr__nfet_01v8[gds]
let cgg_n300 = @m.xn300.msky130_fd_pr__nfet_01v8[cgg]
let vth_n300 = @m.xn300.msky130_fd_pr__nfet_01v8[vth]
let id_n500 = @m.xn500.msky130_fd_pr__nfet_01v8[id]
let gm_n500 = @m.xn500.msky130_fd_pr__nfet_01v8[gm]
let gds_n500 = @m.xn500.msky130_fd_pr__nfet_01v8[gds]
let cgg_n500 = @m.xn500.msky130_fd_pr__nfet_01v8[cgg]
let vth_n500 = @m.xn500.msky130_fd_pr__nfet_01v8[vth]
let id_n1000 = @m.xn1000.msky130_fd_pr__nfet_01v8[id]
let gm_n1000 = @m.xn1000.msky130_fd_pr__nfet_01v8[gm]
let gds_n1000 = @m.xn1000.msky130_fd_pr__nfet_01v8[gds]
let cgg_n1000 = @m.xn1000.msky130_fd_pr__nfet_01v8[cgg]
let vth_n1000 = @m.xn1000.msky130_fd_pr__nfet_01v8[vth]
let id_p150 = @m.xp150.msky130_fd_pr__pfet_01v8[id]
let gm_p150 = @m.xp150.msky130_fd_pr__pfet_01v8[gm]
let gds_p150 = @m.xp150.msky130_fd_pr__pfet_01v8[gds]
let cgg_p150 = @m.xp150.msky130_fd_pr__pfet_01v8[cgg]
let vth_p150 = @m.xp150.msky130_fd_pr__pfet_01v8[vth]
let id_p300 = @m.xp300.msky130_fd_pr__pfet_01v8[id]
let gm_p300 = @m.xp300.msky130_fd_pr__pfet_01v8[gm]
let gds_p300 = @m.xp300.msky130_fd_pr__pfet_01v8[gds]
let cgg_p300 = @m.xp300.msky130_fd_pr__pfet_01v8[cgg]
let vth_p300 = @m.xp300.msky130_fd_pr__pfet_01v8[vth]
let id_p500 = @m.xp500.msky130_fd_pr__pfet_01v8[id]
let gm_p500 = @m.xp500.msky130_fd_pr__pfet_01v8[gm]
let gds_p500 = @m.xp500.msky130_fd_pr__pfet_01v8[gds]
let cgg_p500 = @m.xp500.msky130_fd_pr__pfet_01v8[cgg]
let vth_p500 = @m.xp500.msky130_fd_pr__pfet_01v8[vth]
let id_p1000 = @m.xp1000.msky130_fd_pr__pfet_01v8[id]
let gm_p1000 = @m.xp1000.msky130_fd_pr__pfet_01v8[gm]
let gds_p1000 = @m.xp1000.msky130_fd_pr__pfet_01v8[gds]
let cgg_p1000 = @m.xp1000.msky130_fd_pr__pfet_01v8[cgg]
let vth_p1000 = @m.xp1000.msky130_fd_pr__pfet_01v8[vth]
* constant-current threshold: ID/W = 0.1 uA/um divided by L in um
let ith_n150 = 0.1/0.15
let ith_n300 = 0.1/0.3
let ith_n500 = 0.1/0.5
let ith_n1000 = 0.1/1.0
let ith_p150 = 0.1/0.15
let ith_p300 = 0.1/0.3
let ith_p500 = 0.1/0.5
let ith_p1000 = 0.1/1.0
set u = _
set gg = _g
set vm = vth_model
set vc = vth_cc
set gx = gmid_max
foreach dev n150 n300 n500 n1000 p150 p300 p500 p1000
  let id = abs(id_$dev)
  let gm = abs(gm_$dev)
  let gmid = gm/(id + 1e-18)
  let idw = id/2*1e6
  let gain = gm/abs(gds_$dev)
  let ft = gm/(2*pi*abs(cgg_$dev))/1e9
  let vthm = abs(vth_$dev)
  let ith = ith_$dev
  let r = -999
  meas dc r find vthm at=0.9
  echo $dev$u$vm = $&r
  let r = -999
  meas dc r find vgs when idw=ith cross=1
  echo $dev$u$vc = $&r
* the peak above 0.2 V of VGS (leakage lowers gm/ID at the very bottom)
  let gmax = vecmax(gmid[40,360])
  echo $dev$u$gx = $&gmax
* gm/ID points within 95 % of the peak are left out: the curve is flat there and the point ill-defined
  foreach g 4 6 8 10 12 14 16 18 20 22
    if $g < gmax*0.95
      foreach q idw vgs gain ft
        let r = -999
        meas dc r find $q when gmid=$g cross=last
        echo $dev$gg$g$u$q = $&r
      end
    end
  end
end
.endc
.end
