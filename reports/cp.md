# dll_ctrl charge pump, schematic characterisation

The figures below are the schematic of `dll_ctrl` from `params/dll_ctrl.yaml`, written by `taskset -c 4,5 python tools/cp_characterise.py --work DIR`. The cell stops at the summing nodes, so SUMP and SUMN are held at VCM_IN = 0.45 V by voltage sources in `benches/cp.sp` and carry 0.15 pF each in the common-mode runs. Charges are signed as charge into the node.

## Devices

The cell holds 75 devices.

| Devices | Kind | W (um) | L (um) | nf |
|---|---|---|---|---|
| REF_N, FEED_CP | nfet_01v8_lvt | 0.42 | 12 | 1 |
| REF_NC | nfet_01v8_lvt | 0.42 | 0.5 | 1 |
| PULL_P, SRC_UP_N, SRC_DN_N | nfet_01v8_lvt | 0.42 | 12 | 5 |
| PULL_PC, CAS_UP_N, CAS_DN_N | nfet_01v8_lvt | 0.42 | 0.5 | 5 |
| REF_P, SRC_UP_P, SRC_DN_P | pfet_01v8_lvt | 0.42 | 8 | 5 |
| REF_PC, CAS_UP_P, CAS_DN_P | pfet_01v8_lvt | 0.42 | 1 | 5 |
| FEED_CN | pfet_01v8_lvt | 0.42 | 8 | 1 |
| BIAS_CN, WEAK_PULL, CM_SINK_P, CM_SINK_P2, CM_SINK_N, CM_SINK_N2 | nfet_01v8_lvt | 0.42 | 20 | 1 |
| BIAS_CP, CM_SRC_P, CM_SRC_P2, CM_SRC_N, CM_SRC_N2 | pfet_01v8_lvt | 0.42 | 20 | 1 |
| START, SW_UP_P_DN, SW_UP_N_DN, SW_DN_P_DN, SW_DN_N_DN, RST_INV_N, RST_SUMP_DN, RST_SUMN_DN | nfet_01v8_lvt | 0.42 | 0.15 | 1 |
| WEAK_REF | pfet_01v8_lvt | 0.42 | 2 | 4 |
| SW_UP_P_N, DMP_UP_P_N, SW_UP_N_N, DMP_UP_N_N, SW_DN_P_N, DMP_DN_P_N, SW_DN_N_N, DMP_DN_N_N, RST_SUMP_N, RST_SUMN_N | nfet_01v8_lvt | 0.42 | 0.15 | 2 |
| SW_UP_P_P, DMP_UP_P_P, SW_UP_N_P, DMP_UP_N_P, SW_DN_P_P, DMP_DN_P_P, SW_DN_N_P, DMP_DN_N_P, RST_SUMP_P, RST_SUMN_P | pfet_01v8_lvt | 0.42 | 0.35 | 2 |
| SW_UP_P_DP, SW_UP_N_DP, SW_DN_P_DP, SW_DN_N_DP, RST_INV_P, RST_SUMP_DP, RST_SUMN_DP | pfet_01v8_lvt | 0.42 | 0.35 | 1 |
| BUF_TAIL | pfet_01v8_lvt | 0.42 | 2 | 12 |
| BUF_INP, BUF_INN | pfet_01v8_lvt | 0.42 | 1 | 4 |
| BUF_FB | pfet_01v8_lvt | 0.42 | 1 | 8 |
| BUF_LD, BUF_LO | nfet_01v8_lvt | 0.42 | 4 | 2 |
| CM_TAIL | pfet_01v8_lvt | 0.42 | 2 | 2 |
| CM_INP, CM_INN | pfet_01v8_lvt | 0.42 | 1 | 1 |
| CM_REF | pfet_01v8_lvt | 0.42 | 1 | 2 |
| CM_DIODE, CM_LOAD | nfet_01v8_lvt | 0.42 | 2 | 2 |

## Corners

`benches/cp.sp` on the schematic at each corner, with the dump node and the common-mode pair read by added lines.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| q_up_p_fc | 0.5058 | 0.4859 | 0.4986 | 0.5073 | 0.5098 |
| q_up_n_fc | -0.4898 | -0.4943 | -0.4947 | -0.4861 | -0.4892 |
| q_dn_p_fc | -0.4869 | -0.4938 | -0.4926 | -0.482 | -0.488 |
| q_dn_n_fc | 0.5089 | 0.4872 | 0.5023 | 0.5109 | 0.511 |
| q_both_fc | 2.365e-06 | -6.907e-07 | 1.197e-06 | -1.987e-07 | 5.233e-07 |
| icp_ua | 0.4977 | 0.5078 | 0.5134 | 0.4969 | 0.4996 |
| idd_ua | 2.101 | 2.008 | 2.083 | 2.11 | 2.382 |
| q_mismatch_pct | -0.01674 | -0.07825 | -0.156 | 0.04906 | 0.01015 |
| phase_err_ps | 0.002376 | 0.0006801 | 0.001166 | 0.0001999 | 0.0005238 |
| pair_err_ps | 1.005e-08 | 9.846e-08 | 0 | 0 | 1.001e-08 |
| dump_err_mv | 1.446 | -4.063 | 0.1007 | 2.523 | 1.36 |
| dump_pre_mv | 2.917 | -4.063 | 1.488 | 4.627 | 1.801 |
| dump_low_mv | -83.28 | -68.23 | -65.19 | -103.7 | -64.31 |
| dump_high_mv | 10.84 | 5.444 | 11.66 | 9.758 | 15.65 |
| i_cm_src_na | 0.6183 | 0.6516 | 0.7047 | 0.4937 | 0.6157 |
| i_cm_sink_na | 0.6197 | 0.5584 | 0.5979 | 0.6753 | 0.6167 |
| python_check_fc | 9.284e-05 | 0.0005793 | 0.0001877 | 0.000124 | 3.827e-05 |
| seconds | 8.99 | 8.715 | 8.581 | 9.27 | 8.388 |

python_check_fc is the largest difference between the bench's charges and the same charges integrated again from its `cp.dat` by `isadel.cpcharge`. seconds is the wall time of one bench run on one thread, with the model library loaded by `.lib`.

## Mismatch

30 samples of the `tt_mm` models at tt (seeds 1 to 30, `setseed` then `reset`, one ngspice process a seed).

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| q_mismatch_pct | -0.2789 | 2.967 | -8.2 |
| q_both_fc | -0.00122 | 0.01671 | -0.04924 |
| phase_err_ps | 11.63 | 12.32 | 52.53 |
| pair_err_ps | 0.2932 | 0.1697 | 0.6678 |
| icp_ua | 0.4974 | 0.01626 | 0.542 |

q_both_fc of the samples with the largest magnitude, with the mismatch of one group of devices taken out at a time:

| Mismatch taken out of | seed 2 | seed 26 | seed 18 |
|---|---|---|---|
| none | -0.0492 | -0.0355 | -0.0332 |
| steering switches | -0.0000 | -0.0001 | -0.0016 |
| summing-node dummies | -0.0492 | -0.0356 | -0.0331 |
| pump sources and cascodes | -0.0490 | -0.0372 | -0.0278 |
| bias | -0.0547 | -0.0327 | -0.0236 |
| dump buffer | -0.0467 | -0.0351 | -0.0291 |
| common-mode loop | -0.0492 | -0.0356 | -0.0332 |

## Common-mode loop and reset

With 0.15 pF from each summing node to ground and no pulses. In step_up and step_down both nodes start 30 mV above or below VCM_IN with RST_N high. In reset, SUMP starts at 0.30 V and SUMN at 0.60 V with RST_N low until 2 us.

| Case | Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| step_up | settle_us | 73.39 | 55.12 | 47.38 | 76.01 | 80.72 |
| step_up | tau_us | 27.65 | 32.46 | 31.92 | 22.74 | 30.25 |
| step_up | beyond_mv | 0 | 0 | 0 | 0 | 0 |
| step_up | end_cm_mv | 0.4492 | 18.94 | 21.13 | -26.33 | 0.0948 |
| step_down | settle_us | 72.87 | 97.21 | 99.14 | 14.19 | 79.59 |
| step_down | tau_us | 26.79 | 29.48 | 30.02 | 23.25 | 29.4 |
| step_down | beyond_mv | -0 | -0 | -0 | -0 | -0 |
| step_down | end_cm_mv | 0.4436 | 18.92 | 21.11 | -26.33 | 0.0821 |
| reset | reset_ns | 13.97 | 1238 | 64.6 | 3.569 | 3.656 |
| reset | release_cm_mv | 0.1817 | 0.8236 | 0.3066 | 0.0187 | 0.0333 |
| reset | release_dm_mv | -0.006118 | -0.02046 | -0.006154 | -0.00702 | -0.005414 |
| reset | end_cm_mv | 2.054 | 10.95 | 11.71 | -13.04 | 1.822 |
| reset | end_dm_mv | -0.0876 | -0.1239 | -0.0964 | -0.08215 | -0.0825 |
