* pfd reset width, dead zone, offset, supply current and start-up arming
.csparam supply={vdd}

* Skew of FB against REF at each point, FB late when positive. The points alternate late and
* early in growing steps, which the dead-zone walk below relies on.
.param s0=0 s1=2p s2=-2p s3=5p s4=-5p s5=10p s6=-10p s7=30p s8=-30p
.param d0={vdd*s0/0.5n} d1={vdd*s1/0.5n} d2={vdd*s2/0.5n} d3={vdd*s3/0.5n} d4={vdd*s4/0.5n}
+ d5={vdd*s5/0.5n} d6={vdd*s6/0.5n} d7={vdd*s7/0.5n} d8={vdd*s8/0.5n}
.csparam cycles=9

* KLU, with the default tolerances written out
.options klu reltol=1e-3 abstol=1e-12 vntol=1e-6

* Detector buffers from the line's netlist; only its tap buffer is used here
.include $ROOT/netlists/vcdl16.spice

* Supplies, the PFD on its own
Vpfd vpfd 0 {vdd}
Vdrv vdrv 0 {vdd}

* Tap-like edges of 500 ps at the buffer inputs, REF rising at 5 ns + k x 10 ns
Vref aref 0 pwl(
+ 4.75n 0 5.25n {vdd} 9.75n {vdd} 10.25n 0
+ 14.75n 0 15.25n {vdd} 19.75n {vdd} 20.25n 0
+ 24.75n 0 25.25n {vdd} 29.75n {vdd} 30.25n 0
+ 34.75n 0 35.25n {vdd} 39.75n {vdd} 40.25n 0
+ 44.75n 0 45.25n {vdd} 49.75n {vdd} 50.25n 0
+ 54.75n 0 55.25n {vdd} 59.75n {vdd} 60.25n 0
+ 64.75n 0 65.25n {vdd} 69.75n {vdd} 70.25n 0
+ 74.75n 0 75.25n {vdd} 79.75n {vdd} 80.25n 0
+ 84.75n 0 85.25n {vdd} 89.75n {vdd} 90.25n 0
+ 94.75n 0 95.25n {vdd} 99.75n {vdd} 100.25n 0
+ 104.75n 0 105.25n {vdd} 109.75n {vdd} 110.25n 0
+ 114.75n 0 115.25n {vdd} 119.75n {vdd} 120.25n 0
+ 124.75n 0 125.25n {vdd} 129.75n {vdd} 130.25n 0
+ 134.75n 0 135.25n {vdd} 139.75n {vdd} 140.25n 0
+ 144.75n 0 145.25n {vdd} 149.75n {vdd} 150.25n 0
+ 154.75n 0 155.25n {vdd} 159.75n {vdd} 160.25n 0
+ 164.75n 0 165.25n {vdd} 169.75n {vdd} 170.25n 0
+ 174.75n 0 175.25n {vdd} 179.75n {vdd} 180.25n 0
+ 184.75n 0 185.25n {vdd} 189.75n {vdd} 190.25n 0
+ 194.75n 0 195.25n {vdd} 199.75n {vdd} 200.25n 0
+ 204.75n 0 205.25n {vdd} 209.75n {vdd} 210.25n 0)

* FB launched 7 ns after REF edges 0 and 1, as from a line faster than one period at start-up,
* then two cycles at each skew. The first settles the stacked nodes of the reset path, which
* keep some charge from one cycle to the next, and the second is timed. FB shares REF's
* breakpoints and takes its skew from an offset on the ramp, because breakpoints a few
* picoseconds apart can stop ngspice's time step.
Vfb afb 0 pwl(
+ 11.75n 0 12.25n {vdd} 16.75n {vdd} 17.25n 0
+ 21.75n 0 22.25n {vdd} 26.75n {vdd} 27.25n 0
+ 34.75n {-d0} 35.25n {vdd-d0} 39.75n {vdd-d0} 40.25n {-d0}
+ 44.75n {-d0} 45.25n {vdd-d0} 49.75n {vdd-d0} 50.25n {-d0}
+ 54.75n {-d1} 55.25n {vdd-d1} 59.75n {vdd-d1} 60.25n {-d1}
+ 64.75n {-d1} 65.25n {vdd-d1} 69.75n {vdd-d1} 70.25n {-d1}
+ 74.75n {-d2} 75.25n {vdd-d2} 79.75n {vdd-d2} 80.25n {-d2}
+ 84.75n {-d2} 85.25n {vdd-d2} 89.75n {vdd-d2} 90.25n {-d2}
+ 94.75n {-d3} 95.25n {vdd-d3} 99.75n {vdd-d3} 100.25n {-d3}
+ 104.75n {-d3} 105.25n {vdd-d3} 109.75n {vdd-d3} 110.25n {-d3}
+ 114.75n {-d4} 115.25n {vdd-d4} 119.75n {vdd-d4} 120.25n {-d4}
+ 124.75n {-d4} 125.25n {vdd-d4} 129.75n {vdd-d4} 130.25n {-d4}
+ 134.75n {-d5} 135.25n {vdd-d5} 139.75n {vdd-d5} 140.25n {-d5}
+ 144.75n {-d5} 145.25n {vdd-d5} 149.75n {vdd-d5} 150.25n {-d5}
+ 154.75n {-d6} 155.25n {vdd-d6} 159.75n {vdd-d6} 160.25n {-d6}
+ 164.75n {-d6} 165.25n {vdd-d6} 169.75n {vdd-d6} 170.25n {-d6}
+ 174.75n {-d7} 175.25n {vdd-d7} 179.75n {vdd-d7} 180.25n {-d7}
+ 184.75n {-d7} 185.25n {vdd-d7} 189.75n {vdd-d7} 190.25n {-d7}
+ 194.75n {-d8} 195.25n {vdd-d8} 199.75n {vdd-d8} 200.25n {-d8}
+ 204.75n {-d8} 205.25n {vdd-d8} 209.75n {vdd-d8} 210.25n {-d8})

* RST_N released at 7.9 ns while REF is high, so REF edge 1 at 15 ns arms the PFD
Vrst rst_n 0 pwl(0 0 7.85n 0 7.95n {vdd})

Xref aref yref ref vdrv 0 vcdl16_tapbuf
Xfb afb yfb fb vdrv 0 vcdl16_tapbuf
Cyref yref 0 10f
Cyfb yfb 0 10f

* Extracted detector routes of vcdl16 (params/wiring.yaml, group detector)
.param croute_ref=10.571f croute_fb=10.111f
Croute_ref ref 0 {croute_ref}
Croute_fb fb 0 {croute_fb}

Xpfd ref fb rst_n up upb dn dnb vpfd 0 pfd

* Charge pump switch gates
Cup up 0 3f
Cupb upb 0 3f
Cdn dn 0 3f
Cdnb dnb 0 3f

.control
set noaskquit
let half = supply/2
let period = 10e-9

* Cap the step at 20 ps, which keeps the reset width within 1.2 ps and the current within
* 0.3 % of a 5 ps run at every corner
tran 1p 210n 0 20p

* Time the first pulses after RST_N rises. REF edge 1 (15 ns) only arms, so the first UP
* pulse must come with REF edge 2 (25 ns) and the first DN pulse with the FB edge at 22 ns. The
* UP pulse may follow REF at the PFD input by up to half a period, because the extracted cell
* takes 1.4 ns at ss.
let first_up = -1
let first_dn = -1
let ref_armed = -1
let fb_first = -1
meas tran first_up when v(up)=$&half rise=1 > /dev/null
meas tran first_dn when v(dn)=$&half rise=1 > /dev/null
meas tran ref_armed when v(ref)=$&half rise=3 > /dev/null
meas tran fb_first when v(fb)=$&half rise=2 > /dev/null
let first_up_ns = 1e9*first_up
let first_dn_ns = 1e9*first_dn
echo "first_up_ns = $&first_up_ns"
echo "first_dn_ns = $&first_dn_ns"
let arm_ok = 0
if first_up > ref_armed & first_up < ref_armed + 5e-9 & first_dn > fb_first & first_dn < ref_armed & fb_first > 0
  let arm_ok = 1
end
echo "arm_ok = $&arm_ok"

* Time the inputs and both outputs in the second cycle of each point. An output that does not
* cross mid-supply within 3 ns of REF has no pulse in that cycle and counts as zero width, so a
* dead zone shows as widths that stop following the skew.
let skew = 0*vector(cycles)
let widths = 0*vector(cycles)
let k = 0
while k < cycles
  let start = (4 + 2*k)*period + 2e-9
  let t_ref = -1
  let t_fb = -1
  meas tran t_ref when v(ref)=$&half rise=1 td=$&start > /dev/null
  meas tran t_fb when v(fb)=$&half rise=1 td=$&start > /dev/null
  let window_end = t_ref + 3e-9
  let width = 0*vector(2)
  let n = 0
  foreach out up dn
    let rise = -1
    let fall = -1
    meas tran rise when v({$out})=$&half rise=1 td=$&start > /dev/null
    meas tran fall when v({$out})=$&half fall=1 td=$&start > /dev/null
    if rise > 0 & rise < window_end & fall > rise
      let width[n] = fall - rise
    end
    let n = n + 1
  end
  let skew[k] = t_fb - t_ref
  let widths[k] = width[0] - width[1]
  if t_ref < 0 | t_fb < 0
    let widths[k] = 1
  end

  * Keep the zero-skew cycle for the reset width, the crossings, the swing and the current
  if k = 0
    let reset_up = width[0]
    let reset_dn = width[1]
    let cross = 0*vector(4)
    let n = 0
    foreach out up dn
      let rise = -1
      let fall = -1
      let bar_fall = -1
      let bar_rise = -1
      meas tran rise when v({$out})=$&half rise=1 td=$&start > /dev/null
      meas tran fall when v({$out})=$&half fall=1 td=$&start > /dev/null
      meas tran bar_fall when v({$out}b)=$&half fall=1 td=$&start > /dev/null
      meas tran bar_rise when v({$out}b)=$&half rise=1 td=$&start > /dev/null
      let cross[n] = abs(bar_fall - rise)
      let cross[n + 1] = abs(bar_rise - fall)
      if rise < 0 | fall < 0 | bar_fall < 0 | bar_rise < 0
        let cross[n] = 1
      end
      let n = n + 2
    end
    let window_start = t_ref - 0.5e-9
    let up_peak = 0
    let dn_peak = 0
    meas tran up_peak max v(up) from=$&window_start to=$&window_end > /dev/null
    meas tran dn_peak max v(dn) from=$&window_start to=$&window_end > /dev/null
    let charge = 1
    let charge_end = start + period
    meas tran charge integ i(vpfd) from=$&start to=$&charge_end > /dev/null
  end
  let k = k + 1
end

* Print only from a complete zero-skew cycle and a full set of input edges
if reset_up = 0 | reset_dn = 0 | vecmax(abs(widths)) > 1e-9 | vecmax(cross) > 1e-9 | charge > 0
  echo "pfd: a zero-skew pulse, an input edge or a crossing is missing, figures left out"
else
  let offset = widths[0]
  let last = cycles - 1
  let gain = (widths[last - 1] - widths[last])/(skew[last - 1] - skew[last])

  * Dead zone: walking out from zero on each side, the points at which UP - DN has moved from
  * the point before by more than 1 ps off the gain times the change in skew, up to the first
  * one that follows. Odd points walk the late side and even points the early side. The gain
  * is the slope between the two outer points, because the stacked reset devices slow
  * whichever output rises last and so steepen the response.
  let side = 0*vector(2)
  let walking = 0*vector(2)
  let walking[0] = 1
  let walking[1] = 1
  let k = 1
  while k < cycles
    let parity = k - 2*floor(k/2)
    let before = k - 2
    if k < 3
      let before = 0
    end
    let step_error = abs(widths[k] - widths[before] - gain*(skew[k] - skew[before]))
    if walking[parity] > 0
      if step_error > 1e-12
        let side[parity] = abs(skew[k] - skew[0])
      else
        let walking[parity] = 0
      end
    end
    let k = k + 1
  end

  let reset_ps = 1e12*(reset_up + reset_dn)/2
  let reset_up_ps = 1e12*reset_up
  let reset_dn_ps = 1e12*reset_dn
  let offset_ps = 1e12*offset
  let dead_zone_ps = 1e12*(side[0] + side[1])
  let cross_ps = 1e12*vecmax(cross)
  let swing = up_peak/supply
  if dn_peak < up_peak
    let swing = dn_peak/supply
  end
  let idd_ua = -1e6*charge/period
  echo "reset_ps = $&reset_ps"
  echo "reset_up_ps = $&reset_up_ps"
  echo "reset_dn_ps = $&reset_dn_ps"
  echo "offset_ps = $&offset_ps"
  echo "dead_zone_ps = $&dead_zone_ps"
  echo "gain = $&gain"
  echo "cross_ps = $&cross_ps"
  echo "swing = $&swing"
  echo "idd_ua = $&idd_ua"
end
.endc

.end
