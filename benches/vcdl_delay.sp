* vcdl16 and vcdl15 cell delay, spread and supply current

* Control points, with VCP = vdd - VCN inside the OTA swing of 0.25 V to vdd - 0.25 V
*   c1  VCN = 0.25 V,        VCP = vdd - 0.25 V   slow end, mostly the constant devices
*   c2  VCN = VCP = vdd/2                          mid range, between the two lock points at tt
*   c3  VCN = vdd - 0.25 V,  VCP = 0.25 V          fast end
.csparam half={vdd/2}

* Solver at the default tolerances, written out. KLU gives the same delays as the sparse
* solver and runs 15 % faster.
.options klu reltol=1e-3 abstol=1e-12 vntol=1e-6

* Supplies, one per line so that each current is read alone
Vs16 vdd16 0 {vdd}
Vs15 vdd15 0 {vdd}
Vcn vcn 0 {vdd/2}
Vcp vcp 0 {vdd/2}

* IBIAS from each line's own supply, so it counts in that line's current
Ib16 vdd16 ib16 1u
Ib15 vdd15 ib15 1u

* 100 MHz clock, 100 ps edges like a gate output
Vin in 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)

X16 in vcp vcn ib16 vdd16 0 t16_0 t16_1 t16_2 t16_3 t16_4 t16_5 t16_6 t16_7 t16_8
+ t16_9 t16_10 t16_11 t16_12 t16_13 t16_14 t16_15 t16_16 pd16_0 pd16_16 vcdl16
X15 in vcp vcn ib15 vdd15 0 t15_0 t15_1 t15_2 t15_3 t15_4 t15_5 t15_6 t15_7 t15_8
+ t15_9 t15_10 t15_11 t15_12 t15_13 t15_14 t15_15 pd15_0 pd15_15 vcdl15

* Loads of about one gate input on every phase output and detector output
Cd16_0 pd16_0 0 2f
Cd16_16 pd16_16 0 2f
Cd15_0 pd15_0 0 2f
Cd15_15 pd15_15 0 2f
C16_0 t16_0 0 2f
C16_1 t16_1 0 2f
C16_2 t16_2 0 2f
C16_3 t16_3 0 2f
C16_4 t16_4 0 2f
C16_5 t16_5 0 2f
C16_6 t16_6 0 2f
C16_7 t16_7 0 2f
C16_8 t16_8 0 2f
C16_9 t16_9 0 2f
C16_10 t16_10 0 2f
C16_11 t16_11 0 2f
C16_12 t16_12 0 2f
C16_13 t16_13 0 2f
C16_14 t16_14 0 2f
C16_15 t16_15 0 2f
C16_16 t16_16 0 2f
C15_0 t15_0 0 2f
C15_1 t15_1 0 2f
C15_2 t15_2 0 2f
C15_3 t15_3 0 2f
C15_4 t15_4 0 2f
C15_5 t15_5 0 2f
C15_6 t15_6 0 2f
C15_7 t15_7 0 2f
C15_8 t15_8 0 2f
C15_9 t15_9 0 2f
C15_10 t15_10 0 2f
C15_11 t15_11 0 2f
C15_12 t15_12 0 2f
C15_13 t15_13 0 2f
C15_14 t15_14 0 2f
C15_15 t15_15 0 2f

.control
set noaskquit
let vdd_now = 2*half
let vcn_set = vector(3)
let vcn_set[0] = 0.25
let vcn_set[1] = half
let vcn_set[2] = vdd_now - 0.25

* Give each point a run long enough for the first rising and falling edge through the
* line at up to about 1.4 ns (c1), 1.05 ns (c2) and 0.8 ns (c3) per cell, plus one period
* for the current. A slower line fails its measures and voids the run.
let tstop_set = vector(3)
let tstop_set[0] = 36e-9
let tstop_set[1] = 30e-9
let tstop_set[2] = 26e-9

* Loop on a variable, because vectors made after a run belong to that run's plot
foreach point 1 2 3
  let vcn_now = vcn_set[$point - 1]
  let vcp_now = vdd_now - vcn_now
  let tstop_now = tstop_set[$point - 1]
  alter vcn dc = $&vcn_now
  alter vcp dc = $&vcp_now
  echo "vcn_c$point = $&vcn_now"

  * Cap the step at 30 ps, which keeps the mean cell delay within 0.5 ps of a 5 ps run
  tran 2p $&tstop_now 0 30p

  foreach line 16 15
    let n = $line

    * Time the first rising and falling edge at every tap, counting the edges not found
    let missing = 0
    let edge_mean = vector(2)
    let edge_dev = vector(2)
    let e = 0
    foreach edge rise fall
      let j = 0
      let tmax = 0
      let tmin = 1
      while j <= n
        let tcross = -1
        meas tran tcross when v(t{$line}_$&j) = $&half $edge=1 > /dev/null
        if tcross < 0
          let missing = missing + 1
        end
        if j > 0
          let step = tcross - tlast
          if step > tmax
            let tmax = step
          end
          if step < tmin
            let tmin = step
          end
        else
          let tfirst = tcross
        end
        let tlast = tcross
        let j = j + 1
      end
      let edge_mean[e] = (tlast - tfirst)/n
      let edge_dev[e] = max(tmax - edge_mean[e], edge_mean[e] - tmin)/edge_mean[e]
      let e = e + 1
    end

    * Average the supply current over one period after the first edge has left the line
    let tstart = -1
    let charge = 1
    meas tran tstart when v(t{$line}_$&n) = $&half rise=1 > /dev/null
    if tstart > 0
      let tstop = tstart + 10e-9
      meas tran charge integ i(vs{$line}) from=$&tstart to=$&tstop > /dev/null
    end
    if charge > 0
      let missing = missing + 1
    end

    * Print figures only from a complete set of edges, so that a slow line leaves them out
    if missing > 0
      echo "vcdl{$line} at c$point: $&missing measures missing, figures left out"
    else
      let tau_ps = 1e12*mean(edge_mean)
      let spread = vecmax(edge_dev)
      let idd_ua = -1e6*charge/10e-9
      echo "tau{$line}_ps_c$point = $&tau_ps"
      echo "dev{$line}_c$point = $&spread"
      echo "idd{$line}_ua_c$point = $&idd_ua"
    end
  end
end
.endc

.end
