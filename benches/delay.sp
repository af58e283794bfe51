Amrift sizing table: minimum inverter (Wn 0.42, Wp 1, L 0.15) delay at fan-out 1 and 4; gate capacitance per um
* Each chain: a minimum driver (its output loaded like the device it feeds, so the input edge is a
* fan-out edge), the minimum inverter under test, its load of k minimum inverters (one inverter k times
* as wide), and that load's own load of k*k minimum inverters. Drain areas are zero as the cells write
* their devices (no AD/AS); the fo4j chain repeats fan-out 4 with drawn diffusion (AD = AS = 0.29*W um^2,
* PD = PS = 2*(W + 0.29) um) for the layout-like figure.
* Printed: foK_tphl_ps, foK_tplh_ps (50 % to 50 %, output falling / rising), foK_tf_ps, foK_tr_ps (20-80 %),
* cg_n_ff_um / cg_p_ff_um (L 0.15: gate charge over a 0 to VDD swing with drain, source and body held, per
* um of width), cg_n1_ff_um2 / cg_p1_ff_um2 (the same at L 1 um, per um^2), cin_inv_ff (input charge of the
* fo4 chain's inverter under test over one full input swing, Miller included, divided by VDD).
* A failed measure prints "Error" and so fails the bench (benches/unit.sh).
.subckt inv a y vdd vss k=1
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={1*k} nf=1
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={0.42*k} nf=1
.ends
.subckt invj a y vdd vss k=1
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={1*k} nf=1 ad={0.29*k} as={0.29*k} pd={2*(k+0.29)} ps={2*(k+0.29)}
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={0.42*k} nf=1 ad={0.29*0.42*k} as={0.29*0.42*k} pd={2*(0.42*k+0.29)} ps={2*(0.42*k+0.29)}
.ends
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0.2n 50p 50p 0.95n 2n)
* fan-out 1
XD1 in a1 vdd 0 inv
XT1 a1 y1 vdd 0 inv
XL1 y1 z1 vdd 0 inv k=1
XM1 z1 w1 vdd 0 inv k=1
* fan-out 4 (the driver also drives three dummies, so its edge is a fan-out-4 edge)
XD4 in a4 vdd 0 inv
XA4 a4 n4 vdd 0 inv k=3
Vq a4 a4t 0
XT4 a4t y4 vdd 0 inv
XL4 y4 z4 vdd 0 inv k=4
XM4 z4 w4 vdd 0 inv k=16
* fan-out 4 with drain areas
XD4j in a4j vdd 0 invj
XA4j a4j n4j vdd 0 invj k=3
XT4j a4j y4j vdd 0 invj
XL4j y4j z4j vdd 0 invj k=4
XM4j z4j w4j vdd 0 invj k=16
* gate charge: W = 10 um devices; nfet with drain, source, body at 0, pfet at vdd; gate swings rail to rail
Vgn gn 0 pwl(0 0 0.2n 0 1.2n {vdd})
Vgp gp 0 pwl(0 {vdd} 0.2n {vdd} 1.2n 0)
XCN 0 gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
XCP vdd gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
Vgn1 gn1 0 pwl(0 0 0.2n 0 1.2n {vdd})
Vgp1 gp1 0 pwl(0 {vdd} 0.2n {vdd} 1.2n 0)
XCN1 0 gn1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1
XCP1 vdd gp1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
.options method=trap
.tran 1p 4.2n
.control
run
let vd = v(vdd)[0]
let vh = vd/2
let v2 = vd*0.2
let v8 = vd*0.8
let vi_fo1 = v(a1)
let vo_fo1 = v(y1)
let vi_fo4 = v(a4)
let vo_fo4 = v(y4)
let vi_fo4j = v(a4j)
let vo_fo4j = v(y4j)
set s1 = _tphl_ps
set s2 = _tplh_ps
set s3 = _tf_ps
set s4 = _tr_ps
foreach k fo1 fo4 fo4j
  let vi = vi_$k
  let vo = vo_$k
  let r = -1
  meas tran r trig vi val=$&vh rise=2 targ vo val=$&vh fall=2
  let r = r*1e12
  echo $k$s1 = $&r
  let r = -1
  meas tran r trig vi val=$&vh fall=2 targ vo val=$&vh rise=2
  let r = r*1e12
  echo $k$s2 = $&r
  let r = -1
  meas tran r trig vo val=$&v8 fall=2 targ vo val=$&v2 fall=2
  let r = r*1e12
  echo $k$s3 = $&r
  let r = -1
  meas tran r trig vo val=$&v2 rise=2 targ vo val=$&v8 rise=2
  let r = r*1e12
  echo $k$s4 = $&r
end
let r = -1
meas tran r integ i(Vgn) from=0.1n to=1.5n
let c = abs(r)/vd/10*1e15
echo cg_n_ff_um = $&c
let r = -1
meas tran r integ i(Vgp) from=0.1n to=1.5n
let c = abs(r)/vd/10*1e15
echo cg_p_ff_um = $&c
let r = -1
meas tran r integ i(Vgn1) from=0.1n to=1.5n
let c = abs(r)/vd/10*1e15
echo cg_n1_ff_um2 = $&c
let r = -1
meas tran r integ i(Vgp1) from=0.1n to=1.5n
let c = abs(r)/vd/10*1e15
echo cg_p1_ff_um2 = $&c
* input charge of the inverter under test (fan-out 4): its input edge of the second period (falling)
let r = -1
meas tran r integ i(Vq) from=2.1n to=3.1n
let c = abs(r)/vd*1e15
echo cin_inv_ff = $&c
.endc
.end
