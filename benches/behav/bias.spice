* bias stand-in: three ideal 10 uA sinks
.subckt bias pd ibl ibc ibw vdd vss
I1 ibl vss 10u
I2 ibc vss 10u
I3 ibw vss 10u
Rpd pd vss 1g
.ends bias
