* Test input for the prediction check: a line subcircuit with its ports only
.subckt vcdl16 IN VCP VCN IBIAS VDD VSS TAP0 TAP16 PD0 PD16
.ends vcdl16
