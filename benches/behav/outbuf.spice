* outbuf stand-in: an ideal copy
.subckt outbuf in out vdd vss
E1 out vss in vss 1
.ends outbuf
