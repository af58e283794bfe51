icp_ratio unit bench: lbias's icp mirror ratio k against a cell's unit leg (RL-4)
* lbias alone (its cells' gates carry no DC current), ibl an ideal 10 uA sink, vctrl swept 0.6 to 1.2 V.
* icp sinks from a copy of cp's icp diode (supply switch, W 12 L 1 in four fingers, drain replica; cp.spice)
* through a meter. The reference for I_u is a copy of lbias's nfet replica (16 unit fingers W 0.84 L 2.01 with
* their switch fingers W 0.5 L 0.15, drawn as one device of nf = 16 as in lbias) on vn, once with its drain at
* the cells' x (vxu, 1.1 V: vdd - VGS of the cells' dump follower) and once at icp's own drain voltage:
* I_u = its current / 16. (Not a single W 0.84 finger: the kit's corner VT shift scales with a device's total
* W, delvto ~ 0.035*7/w + 0.965 in models_fet.spice, so at ss and ff one finger drawn alone moves ~3 % against
* the same finger inside an nf = 7 or 16 device.) Figures: icp_ua (at vct), k_x = icp / I_u at x, k_eq = icp /
* I_u at equal drain voltages (the finger count when the legs match), k_x_min, k_x_max over the sweep.
.param vct=0.874 vxu=1.1
.include $ROOT/cells/lbias.spice
.options method=trap klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vc vctrl 0 {vct}
Ibl ibl 0 10u
Xlb vctrl ibl vn vp icp vdd vss lbias
Vm0 vdd vd0 0
XMpsd pdd vss vd0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=4
XMpd pdr icp pdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4
XMpdr icp vss pdr vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.71
* the replica copy at x
Vx xu 0 {vxu}
Vmu xu xum 0
XMus nus vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=16
XMu xum vn nus vss sky130_fd_pr__nfet_01v8 L=2.01 W=13.44 nf=16
* the replica copy at icp's drain voltage
Eeq xe 0 icp 0 1
Vme xe xem 0
XMes nes vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=16
XMe xem vn nes vss sky130_fd_pr__nfet_01v8 L=2.01 W=13.44 nf=16
.control
op
let icp_ua = i(vm0)*1e6
let k_x = 16*i(vm0)/i(vmu)
let k_eq = 16*i(vm0)/i(vme)
if i(vmu) < 1e-6 or i(vm0) < 1e-6
  echo "Error: no leg current"
  quit 1
end
print icp_ua k_x k_eq
dc Vc 0.6 1.2 0.05
let kx = 16*i(vm0)/i(vmu)
let k_x_min = vecmin(kx)
let k_x_max = vecmax(kx)
print k_x_min k_x_max
.endc
.end
