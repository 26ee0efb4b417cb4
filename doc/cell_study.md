# Starved-plus-restoring cell study

The plan's third cell is a current-starved inverter (input pair, starving devices on VCN and VCP, constant devices on VBN and VBP) followed by a restoring inverter, whose output is the tap. Before `isadel size vcdl` is rewritten for it, `tools/cell_study.py` runs candidate sizes of that cell as short chains at the five corners and over 15 mismatch seeds at tt, so that you can see which part of the cell sets the delay. The lines of this release still use the two-stage cell of the second release.

## Running the study

```sh
python tools/cell_study.py                 # every candidate of params/cell_study.yaml
python tools/cell_study.py narrow_sources  # one candidate
```

The candidates and the wiring that every chain carries are listed in `params/cell_study.yaml`. Each candidate is a chain of six cells with a two-inverter tap buffer on every tap, 10 fF on every phase output and the wiring as capacitors (1.5 fF on M, 3 fF on the tap, 2 fF on each source node, 1 fF on the buffer's inner node and on its output). VCP is held at VDD − VCN, because the replica loop of the integrator does not exist yet. The tool writes `reports/cell_study.md` and `reports/cell_study.json`. The figures below come from that run (`python tools/cell_study.py`, 6 minutes on eight cores, one ngspice thread a corner).

## Results

| Candidate | Rise at tt, VCN 0.25 to 0.95 V (ps) | Rise at ss, VCN = VDD − 0.25 V (ps) | Tap edge at tt (ps) | σ rise / fall at VCN 0.75 V | Cell / buffer at tt (µA) |
|---|---|---|---|---|---|
| wide_sources | 525 to 402 | 633 (cold), 599 (hot) | 343 to 450 | 2.70 % / 2.22 % | 1.64 / 1.85 |
| strong_restore | 287 to 220 | 333, 336 | 155 to 215 | 2.99 % / 2.83 % | 1.81 / 1.86 |
| swapped_stack | no edge | no edge | no edge | no sample | |
| narrow_sources | none (slow end) to 343 | 529, 510 | 247 to 383 | 9.94 % / 4.09 % (5 of 15 seeds lost an edge) | 1.61 / 1.84 |

No candidate meets the range rules of the plan (fast end at most 531 ps at ss, slow end at least 767 ps at ff and below 1,125 ps at ss) and a σ of 2.3 % together, so none is used for the lines yet. The study shows three effects that the sizing must model:

- **Charge sharing onto the source nodes.** In the plan's stack the input NMOS sits between M and the node SN of the starving and constant NMOS. While the input is low, SN is held at VSS. When the input rises, the input device acts as a source follower and lifts SN towards the input minus a threshold, and that charge comes from M. With wide current devices on SN (wide_sources, strong_restore), VCN moves the rising delay by only 67 to 123 ps at tt over its whole swing, which is what this charge would do if it carried M most of the way to the restoring inverter's threshold. The study does not measure SN itself. M 50 ps after the input edge is still near VDD at tt, and 0.93 to 0.96 V at ff_cold in strong_restore, so the sharing takes place during the input edge rather than at its start. Narrow current devices (narrow_sources) leave the control its range (496 to 343 ps from VCN 0.65 to 0.95 V), but their small area gives a σ of 9.9 %.
- **Slow tap edges.** A restoring inverter small enough for M (0.42/0.54 µm and 0.9/0.5 µm in wide_sources) switches only as fast as M ramps, and the taps then take 343 to 653 ps. Each following input device turns on late on such an edge, which adds a fixed part to every delay and a term σVth / slope to the mismatch. A stronger restoring inverter (strong_restore) brings the tap edges to 111 to 298 ps but adds its gate area to M.
- **The swapped stack fails.** With the starving and constant devices next to M and the input devices on the rails, the devices of the side that is off still load M with their channels, and no edge crosses the chain within the run.

The cells draw 1.6 to 1.8 µA each and the buffers 1.85 µA each at tt in every candidate that switches, which would give vcdl16 about 18 × 1.64 + 17 × 1.85 + 2 = 63 µA. The supply row is therefore within reach once a sizing meets the range. The next sizing has to keep SN and SP small (single-finger current devices at the diodes' length, short source wiring), size the restoring inverter for tap edges near 150 ps and count its gate area in M, and place the constant current for the slow end at ff first.

## Sizing with the chain calibration and the drawn layout

The sizing of the new cell, its netlist, its layout and the benches that follow it are on the branch `issue18-cell` and do not replace the lines of this release, because the drawn cell misses the range rows that the present lines meet. On that branch `isadel size vcdl` places the constant NMOS for the slow end and the starving NMOS for the lock point, takes VCP from a replica ratio, and calibrates on a five-cell chain at every corner with the wiring of `params/wiring.yaml`. `tools/size_rounds.py` on the branch runs four rounds of that sizing with changed fixed choices. The figures below come from it (commit 7c00c60, wiring of the layout at that commit: tap 4.60 fF, M 3.43 fF, SN1 2.82 fF and SP1 6.66 fF on vcdl16) and from one `isadel size vcdl --cells 16` run on the branch with a wiring file of 1.5 fF on M, 3 fF on the tap and 1 fF on each source node.

| Run | Rising slow end, least to most (ps) | Fast end at ss, cold and hot (ps) | Falling delay at the ss_cold lock (ps) | Supply charge of five cells at tt |
|---|---|---|---|---|
| Branch sizes, drawn wiring (`tools/size_rounds.py '{}'`) | 781 (ff_hot) to 1151 (ss_cold), 1.47:1 | 546, 550 | 761, VCP at its 0.25 V limit | 157 fC |
| Input NMOS 1.5/0.15 µm, restoring PMOS 1.26/0.35 µm, drawn wiring | 789 (ff_cold) to 1122 (ss_cold), 1.42:1 | 457, 464 | 799, VCP 0.28 V | 167 fC |
| Branch sizes, 1.5, 3 and 1 fF of wiring (`isadel size vcdl`) | 852 (ff_cold) to 1090 (ss_cold), 1.28:1 | 484, 498 | 729, VCP 0.30 V | 82.8 µA predicted for vcdl16 |

The range rows allow a slow end that spreads 1.47:1 over the corners at most (767 ps to 1,125 ps), and 1.38:1 with the sizing's 3 % margin on each side. With the small wiring the cell meets the range, keeps both last-tap phases above 3.2 ns at every corner's lock point, and is predicted at 82.8 µA against 66 µA. With the drawn wiring it misses either the fast end at ss or the spread of the slow end, whichever the restoring inverter and the input NMOS are sized for. Three effects set this:

- The tap edges take 450 to 600 ps, because the restoring inverter can switch only as fast as M ramps, and 2 fF more on the tap (5 fF instead of 3 fF, the rest of the small wiring kept) moved the fast end at ss from 485 and 498 ps to 538 ps in `tools/size_rounds.py`.
- While a slow rising tap edge passes through the window in which both input devices conduct, the PMOS side's current, which the replica sets to its ratio of the NMOS current, works against the discharge of M. At the slow end this is a large part of the delay, most of all at ss_cold, where the replica drives VCP down to about 0.5 V. A faster input NMOS or a stronger restoring inverter shortens the fast end and lengthens this window.
- The PMOS side is weak at ss_cold. At that corner's lock point the falling delay exceeds the rising one by 150 to 185 ps a cell even with VCP at its lower limit, so the last tap's low phase falls below 3 ns in every run with the drawn wiring.

The next layout must bring the tap below about 3 fF and the source node SP1 well below its 6.7 fF, or the cell must get a PMOS path that needs less of its swing (a lower V_M or a stronger input PMOS), before the lines can move to it.
