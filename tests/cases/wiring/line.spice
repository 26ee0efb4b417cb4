* small extracted line for the wiring tool's tests
.subckt vcdl2 IN VDD VSS D0 D1
X0 d0__a_1 xc0_m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Cw0 d0__a_1 VSS 2e-15
Cw1 d0__a_2 VSS 1.5f
Cw2 d0__a_1 d0__a_2 9e-15
Cw3 d1 VSS 3e-15
Cw4 d1 d0__a_1 0.5e-15
Cw5 xc0_m VSS 4e-15
Cw6 xc1_m__x VSS 4.5e-15
Cw7 xc0_sn1 VSS 1e-15
.ends
