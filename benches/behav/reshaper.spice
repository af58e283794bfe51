* reshaper stand-in: ideal copies and complements (its gain g_r = 1.15 is in the cp stand-in)
.subckt reshaper up dn rup rupb rdn rdnb vdd vss
E1 rup vss up vss 1
E2 rdn vss dn vss 1
E3 rupb vss vdd up 1
E4 rdnb vss vdd dn 1
.ends reshaper
