Amrift jitter model: the pump's on time at lock, its charge per unit of phase error, and C
* pfd -> reshaper -> cp into its MIM capacitor, with bias and lbias (icp at the lock's vctrl), sel = 8, weak,
* rst, upper, lower and blank low. refd: 200 MHz, 50 ps edges, rising through VDD/2 at t0 + k T; fb: the same
* edges shifted by the error of each cycle (stim.inc, written by model/jitter.py: a run of cycles at zero
* error, then at +de and at -de). vctrl starts at the lock value (.ic) and floats on the pump's capacitor.
* Late in the run, after the edges, a current source puts a known charge on vctrl (stim.inc), which gives C.
* model/jitter.py reads vctrl between pulses (charge per cycle over the error: dQ/de), the overlap of rup and
* rdn high at zero error (the time both halves drive vctrl: the pump noise's window) and the charge step.
* The loop bench takes only the overlap: its stimulus then has the zero-error cycles alone, no error steps
* and no charge step, and the run stops 2 ns after the last of them (model/jitter.py, pump_window).
.include setup.inc
.include params.inc
.options method=trap klu
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd ibl ibc ibw vdd 0 bias
XMdw ibw ibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
Xlb vctrl ibl vn vp icp vdd 0 lbias
Vrefd refd 0 PULSE(0 {vdd} {t0-25p} 50p 50p {T/2-50p} {T} {ncyc})
Xpfd refd fb 0 0 0 up dn vdd 0 pfd
Xrs up dn rup rupb rdn rdnb vdd 0 reshaper
Vvmid vmid 0 {vdd/2}
Xcp rup rupb rdn rdnb 0 icp ibc 0 vmid 0 0 0 vdd vctrl vdd 0 cp
.ic v(vctrl)={vctrl}
.include stim.inc
* only the vectors written to pumpt.raw are kept
.save v(vctrl) v(rup) v(rdn) v(refd) v(fb)
.tran 1p {tstop} 0 {tmax}
.control
run
set filetype=binary
write pumpt.raw v(vctrl) v(rup) v(rdn) v(refd) v(fb)
.endc
.end
