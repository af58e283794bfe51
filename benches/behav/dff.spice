* dff stand-in: rising-edge flop, rn and sn active low (XSPICE)
.subckt dff d ck rn sn q qb vdd vss
Ain [d ck rn sn] [dd dck drn dsn] bh_adc
Ainv [drn dsn] [dr ds] bh_inv
Aff dd dck ds dr dq dqb bh_dff
Aout [dq dqb] [q qb] bh_dac
.ends dff
