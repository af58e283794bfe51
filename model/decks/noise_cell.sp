Amrift jitter model: noise currents of a line cell's devices at one bias point of its cycle
* One delay cell (dcell) with every signal node held by an ideal source at the voltage the unkicked cell
* fixture (noise_cells.sp, xk0) had at one instant of its cycle (hold.inc, written by model/jitter.py:
* instants ahead of the input edge, through the ramp, and when each kicked node crosses VDD/2). A kicked node
* reaches its source through a 0 V meter, whose current a CCVS turns into a voltage (1 V per A): with every
* neighbour held, .noise gives each device's noise current into that node (A/sqrt(Hz)), its flicker part
* apart. The middles of two-device stacks (leg and switch, follower pair, NAND and NOR, keeper) are left free;
* the band complements are held. cmds.inc (written by model/jitter.py) runs .noise at every meter and, at one
* instant, an AC run from vn to the meters (the legs' transconductance into each node, for vn's noise). KLU
* breaks .noise: the sparse solver is used here.
.include setup.inc
.include params.inc
.options sparse
Vdd vdd 0 {vdd}
Vin in 0 {h_in}
Vvn vn 0 {vn} ac 1
Vvp vp 0 {vp}
Vb0 b0 0 {vb0}
Vb1 b1 0 {vb1}
Vb2 b2 0 {vb2}
Vb3 b3 0 {vb3}
Xc in out vn vp b0 b1 b2 b3 vdd 0 dcell
.include hold.inc
.include cmds.inc
.end
