# Delay lines vcdl16 and vcdl15

Each line is a chain of current-starved delay cells with a dummy cell at each end. vcdl16 has 16 active cells for DLL-1 and vcdl15 has 15 for DLL-2. A cell is two current-starved inverters in series, so it does not invert. In each inverter the input pair switches, a starving NMOS (gate VCN) and a starving PMOS (gate VCP) set the current, and a constant device beside each starving device keeps the cell running when its control is below threshold. The constant devices are biased from the IBIAS diode of the line's own bias cell (vbias), so the slow end of the range follows C·V and not the process. The input dummy gives the first active cell a realistic edge, and the output dummy loads the last active cell like the others.

Tap 0 (the output of the input dummy) and every active tap carry the same tap buffer. Its phase output drives TAPk, and its detector output is brought out at tap 0 and tap N only (PD0 and PDN), so a load on the phase outputs hardly moves the edges that the phase detector compares (see `doc/dllcore.md`).

## Ports

| Port | Direction | Description |
|---|---|---|
| IN | input | reference into the input dummy, full swing |
| VCP, VCN | input | controls of the starving PMOS and NMOS, 0.25 V to VDD − 0.25 V |
| IBIAS | input | 1 uA sunk into the line's bias diode |
| VDD, VSS | supply | 1.2 V ±5 %, VSS is the substrate |
| TAP0 .. TAPN | output | phase outputs of tap 0 and of every active tap |
| PD0, PDN | output | detector outputs of tap 0 and tap N (N = 16 or 15) |

## Sizes

The sizes are in `params/vcdl.yaml`, which both `isadel netlist` and `isadel layout` read, so the schematic and the layout always carry the same devices. The present values are first estimates chosen on the extracted lines so that the range rows hold at every corner. `isadel size vcdl` will replace them.

## Layout

The cell has its long-channel starving and constant devices in rows of their own next to the rails, and the input pairs in a middle band, with the data nets on met3 over a single track. VCN and VBN (the IBIAS net) run over the NMOS rows and VCP and VBP over the PMOS rows, on met2 between VSS shields. The tap buffers are mirrored above the cells and share their VDD rail. Each line sits inside a closed p+ guard ring tied to VSS and an n-well ring tied to VDD. `python -m isadel.checks.guardring` fails a layout in which any delay cell is not enclosed by a closed p+ tap ring that is connected to VSS and lies within 10 um of the cells on every side, because extraction cannot see a missing ring.

## Characterisation

The vcdl_delay bench runs both extracted lines (Magic RC extraction) at every corner, with IN driven at 100 MHz, 1 uA into each IBIAS and 2 fF on every output. It prints the mean cell delay (the mean of the tap-to-tap delays of the active cells, rising and falling edges averaged), the largest deviation of one tap-to-tap delay from that mean, without mismatch, and the line's supply current, IBIAS included. The control points are the slow end c1 (VCN = 0.25 V, VCP = VDD − 0.25 V), the middle c2 (both at VDD/2) and the fast end c3 (VCN = VDD − 0.25 V, VCP = 0.25 V). The figures below come from the CI run of commit 4b78aab (`bash .ci/run`, two cores), vcdl16 / vcdl15.

| Corner | Slow end c1 (ps) | Mid c2 (ps) | Fast end c3 (ps) | Deviation at c2 | Current at c2 (uA) |
|---|---|---|---|---|---|
| tt | 823 / 823 | 519 / 518 | 311 / 311 | 0.014 / 0.014 | 115 / 108 |
| ss_cold | 874 / 873 | 842 / 842 | 452 / 451 | 0.017 / 0.019 | 97 / 92 |
| ss_hot | 848 / 847 | 630 / 630 | 432 / 432 | 0.018 / 0.018 | 108 / 102 |
| ff_cold | 894 / 894 | 451 / 451 | 219 / 219 | 0.012 / 0.012 | 121 / 115 |
| ff_hot | 910 / 908 | 372 / 372 | 251 / 251 | 0.018 / 0.017 | 164 / 154 |

The range rows hold at every corner: the fast end stays at or below 531 ps (worst 452 ps at ss_cold), and the slow end lies between 767 ps and the 1.8 T limit (823 to 910 ps). At tt, 625 ps and 666.7 ps lie between the slow end (823 ps) and the middle point (519 ps), so both lock points fall inside the control range with VCN below VDD/2. The supply current is five to eight times the 20 uA that the plan gives a line, which the sizing tool must address (finding N2 in `doc/design_review.rst`).

A long transient is slow on the extracted line. `benches/vcdl_long.sp` runs vcdl16 for 1 us at tt with VCN = 0.566 V and VCP = 0.634 V. The same transient in a scratch deck, run with ngspice on one thread on the netlist of `signoff extract signoff/dllcore.toml vcdl16` at commit 4b78aab, gave a cell delay of 571.5 ps and a supply current of 110.6 uA and took 57 min 42 s. You can repeat it with `signoff sim signoff/dllcore.toml vcdl_long --corner tt`.
