* wincmp stand-in: ideal ladder at 0.39, 0.50, 0.61 of VDD and ideal comparators (no hysteresis)
.subckt wincmp vctrl ibw hi mid lo vmid vdd vss
Ribw ibw vdd 10k
R1 vdd nhi 39k
R2 nhi vmid 11k
R3 vmid nlo 11k
R4 nlo vss 39k
Bhi hi vss V = v(vdd)/2*(1 + tanh(200*(v(vctrl) - v(nhi))))
Bmid mid vss V = v(vdd)/2*(1 + tanh(200*(v(vctrl) - v(vmid))))
Blo lo vss V = v(vdd)/2*(1 + tanh(200*(v(vctrl) - v(nlo))))
.ends wincmp
