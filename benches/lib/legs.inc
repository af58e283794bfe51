* legs.inc: the delay cell's leg table (cells/dcell.spice), for the benches that turn a band code into a
* stage current (taps, spe, and the search of loop, pullin and period, benches/lib/search.ctl): the
* fixed leg nfix and the band legs b0..b3 (lw0..lw3), in unit legs; code c runs nfix plus the weights of
* its set bits. This is the cell's leg count: change it here, in this one place, when the cell's legs change.
.param nfix=6 lw0=1 lw1=2 lw2=4 lw3=9
.csparam cs_nfix={nfix} cs_lw0={lw0} cs_lw1={lw1} cs_lw2={lw2} cs_lw3={lw3}
