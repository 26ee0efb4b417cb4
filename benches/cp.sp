* dll_ctrl charge per UP and DN pulse, summing nodes held at VCM_IN

* Tolerances
* The charges are a few tenths of a femtocoulomb and the common-mode pair carries under 1 nA,
* so the current and charge tolerances sit far below both.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-20 vntol=1e-7

* Supply, bias and references
Vdd vdd 0 {vdd}
Ibn vdd ibn 0.1u
Vcm vcm 0 0.45
Vsump sump 0 0.45
Vsumn sumn 0 0.45

* Reset for the first 4 ns
Vrst rst_n 0 pwl(0 0 4n 0 4.06n {vdd})

* UP alone for 1 ns at 32, 42 and 52 ns, then with DN for 100 ps at 92, 102 and 112 ns
Vup up 0 pwl(0 0 32n 0 32.06n {vdd} 33n {vdd} 33.06n 0 42n 0 42.06n {vdd} 43n {vdd} 43.06n 0
+ 52n 0 52.06n {vdd} 53n {vdd} 53.06n 0 92n 0 92.06n {vdd} 92.1n {vdd} 92.16n 0
+ 102n 0 102.06n {vdd} 102.1n {vdd} 102.16n 0 112n 0 112.06n {vdd} 112.1n {vdd} 112.16n 0)
Vupb upb 0 pwl(0 {vdd} 32n {vdd} 32.06n 0 33n 0 33.06n {vdd} 42n {vdd} 42.06n 0 43n 0 43.06n {vdd}
+ 52n {vdd} 52.06n 0 53n 0 53.06n {vdd} 92n {vdd} 92.06n 0 92.1n 0 92.16n {vdd}
+ 102n {vdd} 102.06n 0 102.1n 0 102.16n {vdd} 112n {vdd} 112.06n 0 112.1n 0 112.16n {vdd})

* DN alone for 1 ns at 62, 72 and 82 ns, then with UP
Vdn dn 0 pwl(0 0 62n 0 62.06n {vdd} 63n {vdd} 63.06n 0 72n 0 72.06n {vdd} 73n {vdd} 73.06n 0
+ 82n 0 82.06n {vdd} 83n {vdd} 83.06n 0 92n 0 92.06n {vdd} 92.1n {vdd} 92.16n 0
+ 102n 0 102.06n {vdd} 102.1n {vdd} 102.16n 0 112n 0 112.06n {vdd} 112.1n {vdd} 112.16n 0)
Vdnb dnb 0 pwl(0 {vdd} 62n {vdd} 62.06n 0 63n 0 63.06n {vdd} 72n {vdd} 72.06n 0 73n 0 73.06n {vdd}
+ 82n {vdd} 82.06n 0 83n 0 83.06n {vdd} 92n {vdd} 92.06n 0 92.1n 0 92.16n {vdd}
+ 102n {vdd} 102.06n 0 102.1n 0 102.16n {vdd} 112n {vdd} 112.06n 0 112.1n 0 112.16n {vdd})

Xdut up upb dn dnb rst_n ibn vcm sump sumn vdd 0 dll_ctrl

.control
set noaskquit

* Cap the step at 50 ps; at tt the pulse charges stay within 0.05 % of a run capped at 5 ps
tran 1p 120n 0 50p

set wr_singlescale
set wr_vecnames
wrdata cp.dat v(up) v(dn) i(vsump) i(vsumn)

* Take the idle drift of each summing node from 10 to 30 ns
meas tran idle_p integ i(vsump) from=10n to=30n > /dev/null
meas tran idle_n integ i(vsumn) from=10n to=30n > /dev/null
let drift_p = idle_p/20e-9
let drift_n = idle_n/20e-9

* Integrate each node over a 10 ns window from 2 ns before each pulse, less the drift, and
* read the current over the flat middle of each single pulse
let sum_p = vector(3)
let sum_n = vector(3)
let flat = 0
let kind = 0
foreach start 32 62 92
  let q_p = 0
  let q_n = 0
  let k = 0
  while k < 3
    let t_on = ($start + 10*k)*1e-9
    let t_from = t_on - 2e-9
    let t_to = t_on + 8e-9
    meas tran win_p integ i(vsump) from=$&t_from to=$&t_to > /dev/null
    meas tran win_n integ i(vsumn) from=$&t_from to=$&t_to > /dev/null
    let q_p = q_p + win_p - drift_p*10e-9
    let q_n = q_n + win_n - drift_n*10e-9
    if kind < 2
      let mid_from = t_on + 0.3e-9
      let mid_to = t_on + 0.8e-9
      meas tran mid_p avg i(vsump) from=$&mid_from to=$&mid_to > /dev/null
      meas tran mid_n avg i(vsumn) from=$&mid_from to=$&mid_to > /dev/null
      let flat = flat + abs(mid_p - drift_p) + abs(mid_n - drift_n)
    end
    let k = k + 1
  end
  let sum_p[kind] = q_p/3
  let sum_n[kind] = q_n/3
  let kind = kind + 1
end

* Charges in fC, signed as charge into each node
let q_up_p_fc = 1e15*sum_p[0]
let q_up_n_fc = 1e15*sum_n[0]
let q_dn_p_fc = 1e15*sum_p[1]
let q_dn_n_fc = 1e15*sum_n[1]
let q_both_fc = 1e15*(sum_p[2] - sum_n[2])
let icp_ua = 1e6*flat/12

* Path mismatch and the phase error that the both-high charge asks for at lock
let q_up = q_up_p_fc - q_up_n_fc
let q_dn = q_dn_n_fc - q_dn_p_fc
let q_mismatch_pct = 200*(q_up - q_dn)/(q_up + q_dn)
let phase_err_ps = 1e3*abs(q_both_fc)/(2*icp_ua)

* Phase error that the idle difference of the two nodes asks for over a 10 ns period
let pair_err_ps = 1e12*abs(drift_p - drift_n)*10e-9/(2e-6*icp_ua)

meas tran qdd integ i(vdd) from=10n to=120n > /dev/null
let idd_ua = -1e6*qdd/110e-9

print q_up_p_fc q_up_n_fc q_dn_p_fc q_dn_n_fc q_both_fc
print icp_ua idd_ua q_mismatch_pct phase_err_ps pair_err_ps
.endc

.end
