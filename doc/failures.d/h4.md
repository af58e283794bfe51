# Design failures: pfd, reshaper, cp (and their benches)

- **PFD reset pulse 200 ps.** Two delay inverters in the reset path on top of the five-gate loop
  gave 200 ps at tt (270 ps ss). Fix: no added stages, stronger reset NAND and output-stage pullup:
  148 ps tt, 197 ss, 117 ff (benches/unit/pfd.sp).
- **Reshaper complements with a gap.** rup/rdn came through a transmission gate and rupb/rdnb through
  an inverter; both switches of a steering pair were off for 30 to 50 ps at each edge, the pump's
  source nodes jumped 0.3 to 0.6 V, the sink's gate line vbn was kicked by 40 mV, and the static
  offset was about 40 ps (Q(0) = +7 fC). Fix: an overlap latch (cross-coupled NAND2) in each channel,
  so that each pair switches make-before-break.
- **Unequal latches.** A NOR2 latch for the dn channel (the natural overlap polarity for nfets)
  waited on a slower edge and made the dn charge window 50 ps shorter than the up one: offset
  -24 ps. Fix: the same NAND2 latch in both channels, one inverter after it for up and two for dn.
- **Latch too weak for larger switches.** With the steering switches doubled (next item) the
  minimum-size NAND latch could not drive the bigger output inverters: rup stayed under 1.2 V, the
  vrep-side pfet never turned off and the up charge at lock fell by 40 %. Fix: latch W 2.
- **Up current lost at ss.** Steering pfet W 6 dropped 0.29 V at 280 uA (I_icp 40 uA): the up
  fingers left saturation at vctrl 1.1 V at ss and I_up fell 17 % under I_dn (spe 37 ps). Fix:
  steering pair W 12 (pfet) / 10 (nfet), mode switches W 16 / 8: mismatch 4.6 %, spe 8 ps there.
- **Mirror diodes at other VDS than the fingers.** The pfet diode on icp had 0.7 V more VSD than the
  bank fingers, so I_up was 2 % (tt) to 5 % (ss) under I_dn. Fix: replicas of the steering switches
  (same current density) in series with the pfet diode, its copy and the nfet diode.
- **Boost legs kicked icp.** Switching 14 unit fingers at their sources traded their gate charge
  with icp (the boosted up current came out lower than the plain one); with a drain switch on the
  same fingers (triode gate capacitance) icp moved 34 mV and every leg carried +27 % for
  nanoseconds. Fix: boost device L 0.3 (a tenth of the gate area) with a drain switch: icp moves
  3 mV.
- **weak and sel switched at the supply side.** Turning 18 fingers off when weak rose pulled icp down
  100 mV: the weak current was 2.5x I_cp/4 for several ns (force kick 2.6x too large). Fix: weak
  and sel steer those fingers to vrep (mode pairs); the supply-side switches open only in rst.
  Force kick now 0.93 to 1.18 of I_cp/4 x T/2.
- **Replica amplifier too weak.** With a 10 uA tail and 0.3 pF on vrep, a 2 ns one-sided pulse took
  vrep to 0.1 V and it needed 10 ns to come back; the next dn pulse then kicked vbn (+20 % sink
  current). Fix: 40 uA tail, 1 pF on vrep.
- **Bench: negative source delay.** For e = -0.3T the first fb edge had a negative pulse delay and
  was lost, so Q(-0.3T) was 17 % too large. Fix: cycles at 2 ns and 7 ns.
- **Bench: lost ngspice vectors.** Vectors first made after a `run` live in that run's plot and are
  gone after the next `run` (the bench failed with "RHS invalid"). Fix: all bookkeeping vectors are
  made before the first run, in the const plot.
