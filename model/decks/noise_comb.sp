Amrift jitter model: noise currents of the combiner's and buffer's devices at their bias points
* combiner + outbuf into 100 fF at factor 4 with their signal nodes held by ideal sources at the voltages the
* unkicked combiner fixture (noise_outs.sp, xc0 and xo0) had when the node named by the run crossed VDD/2 on
* the edge of tap 1 or tap 2, whichever makes the rising output edge, or of the other. The nodes of
* the kicked set reach their sources through 0 V meters read by CCVSs (1 V per A), so .noise gives each
* device's noise current into that node; the stack nodes and the detectors' delay chains are left free.
* The bias points of one output edge (rising or falling: 11, each kicked node's crossing) are taken in turn
* in one run: cmds.inc (written by model/jitter.py) sets every hold source to the point's value
* (alter; hold.inc gives the first point's) and runs .noise at the meter that point serves (each .noise
* solves its own operating point). KLU breaks .noise: the sparse solver is used here.
.include setup.inc
.include params.inc
.include hold.inc
.options sparse
Vdd vdd 0 {vdd}
Vt1 t1 0 {h_t1} ac 1
Vt2 t2 0 {h_t2}
Vt3 t3 0 {h_t3}
Vt4 t4 0 {h_t4}
Vt5 t5 0 {h_t5}
Vt6 t6 0 {h_t6}
Vt7 t7 0 {h_t7}
Vt8 t8 0 {h_t8}
Xc t1 t2 t3 t4 t5 t6 t7 t8 vdd vdd vdd vdd vdd vdd vdd vdd cout vdd 0 combiner
Xo cout clk vdd 0 outbuf
Cl clk 0 100f
* held nodes with a meter (the kicked set of noise_outs.sp)
Vhk1 hk1 0 {h_k1}
Vmk1 hk1 xc.k1 0
Hk1 sk1 0 Vmk1 1
Vhk2 hk2 0 {h_k2}
Vmk2 hk2 xc.k2 0
Hk2 sk2 0 Vmk2 1
Vha15 ha15 0 {h_a15}
Vma15 ha15 xc.a15 0
Ha15 sa15 0 Vma15 1
Vha26 ha26 0 {h_a26}
Vma26 ha26 xc.a26 0
Ha26 sa26 0 Vma26 1
Vhbodd hbodd 0 {h_bodd}
Vmbodd hbodd xc.bodd 0
Hbodd sbodd 0 Vmbodd 1
Vhbevn hbevn 0 {h_bevn}
Vmbevn hbevn xc.bevn 0
Hbevn sbevn 0 Vmbevn 1
Vhp hp 0 {h_p}
Vmp hp xc.p 0
Hp sp 0 Vmp 1
Vhpb hpb 0 {h_pb}
Vmpb hpb xc.pb 0
Hpb spb 0 Vmpb 1
Vhck hck 0 {h_ck}
Vmck hck xc.ck 0
Hck sck 0 Vmck 1
Vhxd hxd 0 {h_xd}
Vmxd hxd xc.xd 0
Hxd sxd 0 Vmxd 1
Vhy hy 0 {h_y}
Vmy hy xc.y 0
Hy sy 0 Vmy 1
Vhcout hcout 0 {h_cout}
Vmcout hcout cout 0
Hcout scout 0 Vmcout 1
Vhmid hmid 0 {h_mid}
Vmmid hmid xo.mid 0
Hmid smid 0 Vmmid 1
Vhclk hclk 0 {h_clk}
Vmclk hclk clk 0
Hclk sclk 0 Vmclk 1
* held without a meter: the other taps' detector outputs and pairs, the flop's master and keepers
Vhk3 xc.k3 0 {h_k3}
Vhk4 xc.k4 0 {h_k4}
Vhk5 xc.k5 0 {h_k5}
Vhk6 xc.k6 0 {h_k6}
Vhk7 xc.k7 0 {h_k7}
Vhk8 xc.k8 0 {h_k8}
Vha37 xc.a37 0 {h_a37}
Vha48 xc.a48 0 {h_a48}
Vhx xc.x 0 {h_x}
Vhxb xc.xb 0 {h_xb}
Vhxk xc.xk 0 {h_xk}
Vhyq xc.yq 0 {h_yq}
Vhyk xc.yk 0 {h_yk}
.include cmds.inc
.end
