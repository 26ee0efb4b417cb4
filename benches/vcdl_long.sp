* vcdl16 for 1 us at one control value

* Run time of a long transient on the extracted line; VCN and VCP sit near the tt lock point
.options klu reltol=1e-3 abstol=1e-12 vntol=1e-6

Vdd vdd 0 {vdd}
Vcn vcn 0 0.566
Vcp vcp 0 {vdd - 0.566}
Ib vdd ib 1u
Vin in 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
X16 in vcp vcn ib vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 pd0 pd16 vcdl16
C0 pd0 0 2f
C16 pd16 0 2f

.tran 2p 1001n 0 30p

* Time the 90th edge through the 16 active cells and average the supply over the last ten periods
.meas tran tline_rise trig v(t0) val='vdd/2' rise=90 targ v(t16) val='vdd/2' rise=90
.meas tran tline_fall trig v(t0) val='vdd/2' fall=90 targ v(t16) val='vdd/2' fall=90
.meas tran qdd integ i(Vdd) from=901n to=1001n
.meas tran tau_ps param='1e12*(tline_rise + tline_fall)/32'
.meas tran idd_ua param='-1e6*qdd/100n'

.end
