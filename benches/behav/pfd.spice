* pfd stand-in: two D = 1 flops on refd and fb, cleared 100 ps after both are set or while blank
* is high; upper forces up = 1, dn = 0 and lower the reverse, after the flops.
.model bh_rst d_and(rise_delay=100e-12 fall_delay=20e-12)
.subckt pfd refd fb upper lower blank up dn vdd vss
Ain [refd fb upper lower blank] [dr df du dl db] bh_adc
Ahi hi0 bh_hi
Alo lo0 bh_lo
Afu hi0 dr lo0 clr qu qub bh_dff
Afd hi0 df lo0 clr qd qdb bh_dff
Aboth [qu qd] both bh_rst
Aclr [both db] clr bh_or
Anu du nu bh_inv
Anl dl nl bh_inv
Au0 [qu du] u0 bh_or
Au [u0 nl] uo bh_and
Ad0 [qd dl] d0 bh_or
Ad [d0 nu] do bh_and
Aout [uo do] [up dn] bh_dac
.ends pfd
