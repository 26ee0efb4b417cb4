* Test input for the wiring of the prediction check: a line of two cells as 'isadel netlist' writes it

.subckt vcdl2_dcell A Y VCP VCN VBP VBN VDD VSS
XSP1 SP1 VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.95 L=1 m=8 mult=8
XCP1 SP1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.84 L=1 m=8 mult=8
XIP1 M A SP1 VDD sky130_fd_pr__pfet_01v8_lvt W=1.59 L=0.35 m=2 mult=2
XIN1 M A SN1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.07 L=0.18 m=1 mult=1
XSN1 SN1 VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.8 L=1 m=3 mult=3
XCN1 SN1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.83 L=2 m=3 mult=3
XSP2 SP2 VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.95 L=1 m=8 mult=8
XCP2 SP2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.84 L=1 m=8 mult=8
XIP2 Y M SP2 VDD sky130_fd_pr__pfet_01v8_lvt W=1.59 L=0.35 m=2 mult=2
XIN2 Y M SN2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.07 L=0.18 m=1 mult=1
XSN2 SN2 VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.8 L=1 m=3 mult=3
XCN2 SN2 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.83 L=2 m=3 mult=3
.ends vcdl2_dcell

.subckt vcdl2_tapbuf A Y P VDD VSS
XP1 X A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1 mult=1
XN1 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=1 mult=1
XP2 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1 mult=1
XN2 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=1 mult=1
XP3 P X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1 mult=1
XN3 P X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=1 mult=1
.ends vcdl2_tapbuf

.subckt vcdl2_tapbuf_phase A Y VDD VSS
XP1 X A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1 mult=1
XN1 X A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=1 mult=1
XP2 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1 mult=1
XN2 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=1 mult=1
.ends vcdl2_tapbuf_phase

.subckt vcdl2_vbias IBIAS VBP VDD VSS
XDN IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=1 mult=1
XMN VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 m=1 mult=1
XDP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.82 L=1 m=1 mult=1
.ends vcdl2_vbias

.subckt vcdl2 IN VCP VCN IBIAS VDD VSS TAP0 TAP1 TAP2
+ PD0 PD2
Xbias IBIAS VBP VDD VSS vcdl2_vbias
Xc0 IN D0 VCP VCN VBP IBIAS VDD VSS vcdl2_dcell
Xc1 D0 D1 VCP VCN VBP IBIAS VDD VSS vcdl2_dcell
Xc2 D1 D2 VCP VCN VBP IBIAS VDD VSS vcdl2_dcell
Xc3 D2 D3 VCP VCN VBP IBIAS VDD VSS vcdl2_dcell
Xb0 D0 TAP0 PD0 VDD VSS vcdl2_tapbuf
Xb1 D1 TAP1 VDD VSS vcdl2_tapbuf_phase
Xb2 D2 TAP2 PD2 VDD VSS vcdl2_tapbuf
.ends vcdl2
