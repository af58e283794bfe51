Amrift jitter model: noise currents of the reference receiver's devices at a bias point
* refrx with its nodes held by ideal sources at the voltages the unkicked receiver fixture (noise_outs.sp,
* xr0) had when the node named by the run crossed VDD/2 (hold.inc); a and ref reach their sources through 0 V
* meters read by CCVSs (1 V per A), so .noise gives each device's noise current into those nodes. cmds.inc
* runs .noise at the meter this bias point serves. KLU breaks .noise: the sparse solver is used here.
.include setup.inc
.include params.inc
.include hold.inc
.options sparse
Vdd vdd 0 {vdd}
Vin in 0 {h_in} ac 1
Xr in ref clkl vdd 0 refrx
Vha ha 0 {h_a}
Vma ha xr.a 0
Ha sa 0 Vma 1
Vhref href 0 {h_ref}
Vmref href ref 0
Href sref 0 Vmref 1
Vhclkl clkl 0 {h_clkl}
.include cmds.inc
.end
