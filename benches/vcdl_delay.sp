* vcdl16 and vcdl15 cell delay, spread and supply current

* Control points, pos 0 to 1 across the OTA swing of 0.25 V to vdd - 0.25 V with VCP = vdd - VCN
*   c1  pos = 0    VCN = 0.25 V,        VCP = vdd - 0.25 V   slow end, mostly the constant devices
*   c2  pos = 0.5  VCN = VCP = vdd/2                          mid range, near both lock points at tt
*   c3  pos = 1    VCN = vdd - 0.25 V,  VCP = 0.25 V          fast end
.param pos=0.5
.csparam half={vdd/2}

* Supplies, one per line so that each current is read alone
Vs16 vdd16 0 {vdd}
Vs15 vdd15 0 {vdd}
Vcn vcn 0 {0.25 + pos*(vdd - 0.5)}
Vcp vcp 0 {vdd - 0.25 - pos*(vdd - 0.5)}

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

* Run each control point from its own operating point
* The 20 ps maximum step keeps the mean cell delay within 0.3 % of a 5 ps run, and 36 ns
* holds the first rising and falling edges through a line of up to 1.4 ns per cell plus
* one period for the current.
let point = 0
foreach pos 0 0.5 1
  let point = point + 1
  alterparam pos = $pos
  reset
  tran 2p 36n 0 20p
  let vcn_now = v(vcn)[0]
  echo "vcn_c$&point = $&vcn_now"

  foreach line 16 15
    let n = $line

    * Time the first rising and falling edge at every tap
    foreach edge rise fall
      let j = 0
      let tmax = 0
      let tmin = 1
      while j <= n
        meas tran tcross when v(t{$line}_$&j) = $&half $edge=1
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
      let mean_{$edge} = (tlast - tfirst)/n
      let dev_{$edge} = tmax - mean_{$edge}
      if mean_{$edge} - tmin > dev_{$edge}
        let dev_{$edge} = mean_{$edge} - tmin
      end
      let dev_{$edge} = dev_{$edge}/mean_{$edge}
    end

    let tau_ps = 1e12*(mean_rise + mean_fall)/2
    let dev = dev_rise
    if dev_fall > dev
      let dev = dev_fall
    end
    echo "tau{$line}_ps_c$&point = $&tau_ps"
    echo "dev{$line}_c$&point = $&dev"

    * Average the supply current over one period after the first edge has left the line
    meas tran tstart when v(t{$line}_$&n) = $&half rise=1
    let tstop = tstart + 10e-9
    meas tran charge integ i(vs{$line}) from=$&tstart to=$&tstop
    let idd_ua = -1e6*charge/10e-9
    echo "idd{$line}_ua_c$&point = $&idd_ua"
  end
end
.endc

.end
