* vcdl16 and vcdl15 cell delay, spread, supply current and last-tap phases

* Lock controls of each line at tt and at each corner
.include $ROOT/params/vcdl16.lock.spice
.include $ROOT/params/vcdl15.lock.spice
.csparam supply={vdd}

* KLU gives the same delays as the sparse solver and runs 15 % faster. The tolerances are
* the defaults, written out.
.options klu reltol=1e-3 abstol=1e-12 vntol=1e-6

* Supplies, one per line so that each current is read alone
Vs16 vdd16 0 {vdd}
Vs15 vdd15 0 {vdd}

* Controls of each line
Vcn16 vcn16 0 0.25
Vcp16 vcp16 0 {vdd - 0.25}
Vcn15 vcn15 0 0.25
Vcp15 vcp15 0 {vdd - 0.25}

* IBIAS from the line's own supply, so that it counts in the line's current
Ib16 vdd16 ib16 1u
Ib15 vdd15 ib15 1u

* Circuit temperature, read after a run to find the corner
Btemp tsense 0 V=temper

* 100 MHz clock with 100 ps edges
Vin in 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)

X16 in vcp16 vcn16 ib16 vdd16 0 ph16_0 ph16_1 ph16_2 ph16_3 ph16_4 ph16_5 ph16_6 ph16_7
+ ph16_8 ph16_9 ph16_10 ph16_11 ph16_12 ph16_13 ph16_14 ph16_15 ph16_16 pd16_0 pd16_16 vcdl16
X15 in vcp15 vcn15 ib15 vdd15 0 ph15_0 ph15_15 pd15_0 pd15_15 vcdl15

* Phase loads of vcdl16
C16_0 ph16_0 0 10f
C16_1 ph16_1 0 10f
C16_2 ph16_2 0 10f
C16_3 ph16_3 0 10f
C16_4 ph16_4 0 10f
C16_5 ph16_5 0 10f
C16_6 ph16_6 0 10f
C16_7 ph16_7 0 10f
C16_8 ph16_8 0 10f
C16_9 ph16_9 0 10f
C16_10 ph16_10 0 10f
C16_11 ph16_11 0 10f
C16_12 ph16_12 0 10f
C16_13 ph16_13 0 10f
C16_14 ph16_14 0 10f
C16_15 ph16_15 0 10f
C16_16 ph16_16 0 10f

* One PFD input on each detector output. The phase outputs of vcdl15 stay open, because
* nothing in the core reads them.
Cd16_0 pd16_0 0 2f
Cd16_16 pd16_16 0 2f
Cd15_0 pd15_0 0 2f
Cd15_15 pd15_15 0 2f

.control
set noaskquit
let vdd_half = supply/2

* Set the controls of each point
let vcn16_c1 = 0.25
let vcp16_c1 = supply - 0.25
let vcn15_c1 = 0.25
let vcp15_c1 = supply - 0.25
let vcn16_c3 = supply - 0.25
let vcp16_c3 = 0.25
let vcn15_c3 = supply - 0.25
let vcp15_c3 = 0.25
let vcn16_lk = vcn16_lock
let vcp16_lk = vcp16_lock
let vcn15_lk = vcn15_lock
let vcp15_lk = vcp15_lock

* Set the run lengths from the falling edge that leaves IN at 6 ns and crosses 17 cells of
* vcdl16. c1 lets it through at the 1.8 T limit (1,125 ps a cell) and c3 at 880 ps, so that a
* fast end that misses its row still prints. The lk delay lies between the two ends, so 31 ns
* holds the first rising edge at the last tap and one period after it up to 1,125 ps.
let tstop_c1 = 27e-9
let tstop_c3 = 21e-9
let tstop_lk = 31e-9

* Read the current at the lock point only
let current_c1 = 0
let current_c3 = 0
let current_lk = 1

* Loop on a name, because vectors made after a run belong to that run's plot
foreach point c1 c3 lk
  let tstop_now = tstop_{$point}
  foreach line 16 15
    let vcn_now = vcn{$line}_{$point}
    let vcp_now = vcp{$line}_{$point}
    alter vcn{$line} dc = $&vcn_now
    alter vcp{$line} dc = $&vcp_now
  end

  * Cap the step at 30 ps, which keeps the mean cell delay within 0.5 ps of a 5 ps run
  tran 2p $&tstop_now 0 30p
  let run_end = tstop_{$point}
  let with_current = current_{$point}

  foreach line 16 15
    let n = $line

    * Time the first rising and falling edge at every tap node inside the line
    let missing = 0
    let edge_mean = vector(2)
    let edge_dev = vector(2)
    let e = 0
    foreach edge rise fall
      let j = 0
      let tmax = 0
      let tmin = 1
      while j <= n
        let edge_time = -1
        meas tran edge_time when v(x{$line}.d$&j) = $&vdd_half $edge=1 > /dev/null
        if edge_time < 0
          let missing = missing + 1
        end
        if j > 0
          let step = edge_time - tlast
          if step > tmax
            let tmax = step
          end
          if step < tmin
            let tmin = step
          end
        else
          let tfirst = edge_time
        end
        let tlast = edge_time
        let j = j + 1
      end
      let edge_mean[e] = (tlast - tfirst)/n
      let edge_dev[e] = max(tmax - edge_mean[e], edge_mean[e] - tmin)/edge_mean[e]
      let e = e + 1
    end

    * Average the supply current over one period after the first edge has left the line.
    * A window that would end after the run counts as missing, because ngspice would
    * integrate the part that exists.
    if with_current > 0
      let window_start = -1
      let window_charge = 1
      meas tran window_start when v(x{$line}.d$&n) = $&vdd_half rise=1 > /dev/null
      let window_end = window_start + 10e-9
      if window_start > 0
        if window_end < run_end
          meas tran window_charge integ i(vs{$line}) from=$&window_start to=$&window_end > /dev/null
        end
      end
      if window_charge > 0
        let missing = missing + 1
      end
    end

    * Print only from a complete set of edges, so that a slow line leaves its figures out
    if missing > 0
      echo "vcdl{$line} at {$point}: $&missing measures missing, figures left out"
    else
      let tau_ps = 1e12*mean(edge_mean)
      echo "tau{$line}_ps_{$point} = $&tau_ps"
      if with_current > 0
        let spread = vecmax(edge_dev)
        let idd_ua = -1e6*window_charge/10e-9
        echo "dev{$line}_{$point} = $&spread"
        echo "idd{$line}_ua_{$point} = $&idd_ua"
      end
    end
  end
end

* Find the corner from the supply and the temperature of the last run. A pair that matches no
* corner of signoff/dllcore.limits.toml leaves every lc figure out, so that its rows fail.
let temp_now = v(tsense)[0]
let found = 0
if abs(supply - 1.20) < 1e-3 & abs(temp_now - 27) < 0.5
  set corner = tt
  let found = found + 1
end
if abs(supply - 1.14) < 1e-3 & abs(temp_now + 40) < 0.5
  set corner = ss_cold
  let found = found + 1
end
if abs(supply - 1.14) < 1e-3 & abs(temp_now - 85) < 0.5
  set corner = ss_hot
  let found = found + 1
end
if abs(supply - 1.26) < 1e-3 & abs(temp_now + 40) < 0.5
  set corner = ff_cold
  let found = found + 1
end
if abs(supply - 1.26) < 1e-3 & abs(temp_now - 85) < 0.5
  set corner = ff_hot
  let found = found + 1
end

if found <> 1
  echo "vcdl_delay at lc: no corner at VDD $&supply V and $&temp_now C, lc figures left out"
  let ready = 0
else
  * Set each line to this corner's own lock controls. A name that the lock file lacks is an
  * ngspice error that leaves the old value in place, so the controls start at -1 to catch it.
  let ready = 1
  foreach line 16 15
    let vcn_now = -1
    let vcp_now = -1
    let vcn_now = vcn{$line}_lock_{$corner}
    let vcp_now = vcp{$line}_lock_{$corner}
    if vcn_now < 0 | vcp_now < 0
      echo "vcdl{$line} at lc: no $corner lock controls in the lock file, lc figures left out"
      let ready = 0
    else
      alter vcn{$line} dc = $&vcn_now
      alter vcp{$line} dc = $&vcp_now
      echo "vcdl{$line} at lc: $corner lock controls, VCN $&vcn_now V and VCP $&vcp_now V"
    end
  end
end

if ready > 0
  * Run long enough for tap N to rise, fall and rise again at 1,125 ps a cell, with the same step
  * cap as the other points
  tran 2p 31n 0 30p

  foreach line 16 15
    let n = $line

    * Time the first rising and falling edge at tap 0 and tap N
    let edge_time = -1
    meas tran edge_time when v(x{$line}.d0) = $&vdd_half rise=1 > /dev/null
    let rise_in = edge_time
    let edge_time = -1
    meas tran edge_time when v(x{$line}.d$&n) = $&vdd_half rise=1 > /dev/null
    let rise_out = edge_time
    let edge_time = -1
    meas tran edge_time when v(x{$line}.d0) = $&vdd_half fall=1 > /dev/null
    let fall_in = edge_time
    let edge_time = -1
    meas tran edge_time when v(x{$line}.d$&n) = $&vdd_half fall=1 > /dev/null
    let fall_out = edge_time

    * Find the rising edge that ends the low phase of tap N. The taps start low, so the first
    * falling edge of tap N must follow its first rising edge; anything else counts as missing.
    let rise_next = -1
    if rise_out > 0 & fall_out > rise_out
      let edge_time = -1
      meas tran edge_time when v(x{$line}.d$&n) = $&vdd_half rise=1 td=$&fall_out > /dev/null
      let rise_next = edge_time
    end

    let missing = 0
    if rise_in < 0 | rise_out < 0 | fall_in < 0 | fall_out < 0 | rise_next < 0
      let missing = 1
    end
    if missing > 0
      echo "vcdl{$line} at lc: measures missing, figures left out"
    else
      let rise_ps = 1e12*(rise_out - rise_in)/n
      let fall_ps = 1e12*(fall_out - fall_in)/n
      let high_ps = 1e12*(fall_out - rise_out)
      let low_ps = 1e12*(rise_next - fall_out)
      echo "rise{$line}_ps_lc = $&rise_ps"
      echo "fall{$line}_ps_lc = $&fall_ps"
      echo "high{$line}_ps_lc = $&high_ps"
      echo "low{$line}_ps_lc = $&low_ps"
    end
  end
end
.endc

.end
