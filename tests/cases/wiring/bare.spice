* no wiring extraction
.subckt vcdl2 IN VDD VSS
.ends
