* Detector-path offset: buffers, PFD and pump of DLL-1 at the skew of zero net charge

* Detector buffers from the line's netlist; only its tap buffer is used here
.include $ROOT/netlists/vcdl16.spice

* Solver settings, chosen against a 5 ps maximum step run (doc/pump.md)
.options klu reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17
.csparam supply={vdd}

* Skew of the FB edge after the REF edge in each cycle, in seconds. Cycle 0 arms the PFD and
* carries no FB edge, cycle 1 settles, cycles 2 to 7 are measured.
.param s1=0 s2=-120p s3=-40p s4=-10p s5=10p s6=40p s7=120p
.csparam s1={s1} s2={s2} s3={s3} s4={s4} s5={s5} s6={s6} s7={s7}

* Tap-like edges at the buffer inputs: the 10-90 % times of a vcdl16 tap at the tt lock
* controls are 578 ps rising and 467 ps falling, so the ramps run over 720 ps and 580 ps
.param rise=720p fall=580p period=10n first=5n
.csparam period={period} first={first}

* Pump current of params/dll_ctrl.yaml, for the slope check
.csparam icp=0.5u

* Supplies, reset, bias and common-mode reference
Vdd vdd 0 {vdd}
Vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
Ibias vdd ibn 0.1u
Vcm vcm_in 0 0.45

* REF: a rising edge at first + k period, mid-ramp, for k = 0 to 7
Vref ref_in 0 pulse(0 {vdd} {first - rise/2} {rise} {fall} {period/2 - rise/2 - fall/2} {period} 8)

* FB: one rising edge per cycle from cycle 1 on, at its skew
Vfb fb_in 0 pwl(0 0
+ {first + 1*period + s1 - rise/2} 0 {first + 1*period + s1 + rise/2} {vdd}
+ {first + 1.5*period + s1 - fall/2} {vdd} {first + 1.5*period + s1 + fall/2} 0
+ {first + 2*period + s2 - rise/2} 0 {first + 2*period + s2 + rise/2} {vdd}
+ {first + 2.5*period + s2 - fall/2} {vdd} {first + 2.5*period + s2 + fall/2} 0
+ {first + 3*period + s3 - rise/2} 0 {first + 3*period + s3 + rise/2} {vdd}
+ {first + 3.5*period + s3 - fall/2} {vdd} {first + 3.5*period + s3 + fall/2} 0
+ {first + 4*period + s4 - rise/2} 0 {first + 4*period + s4 + rise/2} {vdd}
+ {first + 4.5*period + s4 - fall/2} {vdd} {first + 4.5*period + s4 + fall/2} 0
+ {first + 5*period + s5 - rise/2} 0 {first + 5*period + s5 + rise/2} {vdd}
+ {first + 5.5*period + s5 - fall/2} {vdd} {first + 5.5*period + s5 + fall/2} 0
+ {first + 6*period + s6 - rise/2} 0 {first + 6*period + s6 + rise/2} {vdd}
+ {first + 6.5*period + s6 - fall/2} {vdd} {first + 6.5*period + s6 + fall/2} 0
+ {first + 7*period + s7 - rise/2} 0 {first + 7*period + s7 + rise/2} {vdd}
+ {first + 7.5*period + s7 - fall/2} {vdd} {first + 7.5*period + s7 + fall/2} 0)

* Detector buffers of tap 0 and tap 16, their phase outputs loaded like PH1, and the extracted
* detector routes of vcdl16 (params/wiring.yaml, group detector)
Xbref ref_in ph_ref ref vdd 0 vcdl16_tapbuf
Xbfb fb_in ph_fb fb vdd 0 vcdl16_tapbuf
Cph_ref ph_ref 0 10f
Cph_fb ph_fb 0 10f
Croute_ref ref 0 10.571f
Croute_fb fb 0 10.111f

Xpfd ref fb rst_n up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb rst_n ibn vcm_in sump sumn vdd 0 dll_ctrl

* Summing nodes: the bench holds their difference at zero through two ammeters, and their
* common mode on a capacitor that the pump's own common-mode loop sets
Vsump sump cm 0
Vsumn sumn cm 0
Ccm cm 0 1p

.control
set noaskquit
set num_threads=1
tran 2p 85n 0 10p
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(up) v(dn) i(vsump) i(vsumn) v(cm)

* Write the schedule for offset_post.py
echo "period $&period" > offset.schedule
echo "first $&first" >> offset.schedule
echo "supply $&supply" >> offset.schedule
echo "icp $&icp" >> offset.schedule
echo "s1 $&s1" >> offset.schedule
echo "s2 $&s2" >> offset.schedule
echo "s3 $&s3" >> offset.schedule
echo "s4 $&s4" >> offset.schedule
echo "s5 $&s5" >> offset.schedule
echo "s6 $&s6" >> offset.schedule
echo "s7 $&s7" >> offset.schedule
echo "offset: waveforms and schedule written"
.endc
.end
