# Charge pump of dll_ctrl

`dll_ctrl` is the control cell of one loop. This release holds its charge pump, which stops at the two summing nodes SUMP and SUMN. The OTA, the integrating capacitors C_I and the reset of the controls follow in the next issue, and they will connect to the summing nodes.

The pump is differential and current-steering. It has four current sources of I_CP = 0.5 µA that never turn off. While UP is high, the P source of the UP path feeds SUMP and the N source of the UP path drains SUMN. While DN is high, the DN path does the reverse. Whenever a source is not steered to its summing node it flows into the shared node DUMP, which a unity-gain buffer holds at the mean of SUMP and SUMN, so a source's output node stays at the summing-node voltage and has no charge to share at the next pulse. At lock both paths pulse for the reset time of the PFD, so the charge that the P and N sources differ by cancels, and only the difference between the UP and DN paths remains.

## Ports

| Port | Direction | Description |
|---|---|---|
| UP, UPB | input | UP pulse of the PFD and its complement, crossing near mid-supply |
| DN, DNB | input | DN pulse of the PFD and its complement |
| RST_N | input | low ties both summing nodes to VCM_IN |
| IBN | input | 0.1 µA sunk into the cell's NMOS bias diode; every bias of the cell comes from it |
| VCM_IN | input | 0.45 V, the common mode of the summing nodes |
| SUMP, SUMN | in/out | summing nodes |
| VDD, VSS | supply | 1.2 V ±5 %, VSS is the substrate |

## Design

Device sizes are in `params/dll_ctrl.yaml`, and `isadel netlist dll_ctrl` writes the 75 devices of the cell from them. Every mirror ratio is a ratio of fingers of one unit device, and the block refuses a file whose sources differ from their unit or whose dummies are not half of their switch.

| Part | Devices | Notes |
|---|---|---|
| Bias | REF_N and REF_NC take IBN into a wide-swing cascode pair. PULL_P, a copy of an N source, sets the PMOS reference REF_P/REF_PC at the full 0.5 µA, so the P and N sources differ by little more than their own mismatch. FEED_*/BIAS_* make the cascode gates VCN and VCP. WEAK_PULL and WEAK_REF make VBW, a weak-inversion PMOS bias for the amplifier tails and the common-mode sources. | START lifts VCN if the bias comes up with it at ground. A supply ramp reached the DC operating point at every corner. |
| Sources | SRC_*/CAS_* (UP and DN paths, P and N): unit L of 12 µm (NMOS) and 8 µm (PMOS), five units each, cascodes of five fingers | Sized for matching of the path currents. |
| Steering | SW_* to the summing nodes, DMP_* to DUMP, each a transmission gate of two fingers, with half-size dummies SW_*_DN/_DP on the summing node | The UP and DN paths are drawn alike. |
| Dump buffer | BUF_*: one stage, PMOS input pair whose positive half is split between SUMP and SUMN, 0.2 µA tail | A two-stage buffer oscillated after a supply ramp. |
| Common-mode loop | CM_TAIL, CM_INP/CM_INN/CM_REF and CM_DIODE/CM_LOAD sense the mean of the summing nodes against VCM_IN. CM_SINK_* (controlled) and CM_SRC_* (fixed, from VBW) are the always-on pair, two 20 µm devices in series each. | 0.62 nA a node at tt. The pair can only pull a node up by its source current, but it can pull down by many times that. |
| Reset | RST_INV_* make RST, and RST_SUMP/RST_SUMN are transmission gates from VCM_IN with half-size dummies | |

## Benches

`benches/cp.sp` is the signoff bench. It holds SUMP and SUMN at VCM_IN with the sources `Vsump` and `Vsumn`, releases RST_N at 4 ns, leaves the pump idle from 10 to 30 ns, and then sends three UP pulses of 1 ns, three DN pulses of 1 ns, and three pulses of 100 ps on UP and DN together, 10 ns apart. It writes `cp.dat` (time, `v(up)`, `v(dn)`, `i(vsump)`, `i(vsumn)`) and prints these figures.

| Figure | Meaning |
|---|---|
| q_up_p_fc, q_up_n_fc, q_dn_p_fc, q_dn_n_fc | charge into SUMP (`_p`) or SUMN (`_n`) per UP or DN pulse, less the idle drift, in fC (a sink is negative) |
| q_both_fc | charge into SUMP less charge into SUMN per pulse with UP and DN high together |
| icp_ua | mean current of the four single-pulse currents over the flat middle of the pulses |
| idd_ua | mean supply current from 10 to 120 ns, IBN included |
| q_mismatch_pct | UP path against DN path, from the single pulses |
| phase_err_ps | \|q_both_fc\| / (2 icp_ua), the static phase error that the pump asks for at lock |
| pair_err_ps | the idle difference of the two node currents times 10 ns / (2 icp_ua) |

`isadel.cpcharge` reads `cp.dat` and computes the same charges, which the characterisation compares with the bench's own. To run the bench through signoff on the schematic, write a configuration that includes `signoff/dllcore.limits.toml`, names `dll_ctrl` in `[library]` with `schematic = "build/netlists/{cell}.spice"`, and lists the bench with `cell = "dll_ctrl"`. Then run `signoff sim CONFIG cp --corner tt --schematic` from the project's root. On one thread such a run took 3.4 to 4.4 s a corner.

`tools/cp_characterise.py` runs the bench at the five corners, 30 mismatch samples at tt, the runs with 0.15 pF on each summing node, and a split of the worst samples by device group, and writes `reports/cp.md` and `reports/cp.json`. Run it as `taskset -c 4,5 .venv/bin/python tools/cp_characterise.py --work DIR` on two cores, which took 6 minutes.

## Results and limits

`reports/cp.md` holds the figures. At tt the pump delivers 0.498 µA and the cell draws 2.10 µA (2.38 µA at ff_hot), within the 2.5 µA budget. Without mismatch the UP and DN paths agree within 0.16 % at every corner.

The static phase error is set by the steering switches, not by the sources. Over 30 samples q_both_fc has a σ of 0.0167 fC, which is 17 ps of phase error at 0.5 µA, against the plan's 5 ps for the pump. With the mismatch of the steering switches taken out, the three worst samples fall from up to 0.049 fC to under 0.002 fC, while taking out that of the dummies changes nothing. The difference of the channel charges of a source's two switches lands on the source's output node at each edge and leaves through whichever switch is on next, so the dummies on the summing node cannot cancel it. It is a fixed charge per pulse, so with switches of the same size the phase error falls as 1/I_CP if the pump current and C_I are raised together.

The common-mode pair costs at most 0.67 ps of phase error over the 30 samples. The common-mode loop settles as a single pole with a time constant of 23 to 32 µs and no overshoot at any corner, but its final error is up to 26 mV (ff_cold), because the ratio of the fixed and the controlled pair moves over the corners and the loop has no gain beyond that of one differential pair. Reset brings both summing nodes within 1 mV of VCM_IN in 14 ns at tt and in 1.24 µs at ss_cold, where the transmission gates are barely on at 0.45 V.
