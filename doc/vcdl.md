# Delay lines vcdl16 and vcdl15

Each line is a chain of current-starved delay cells with a dummy cell at each end. vcdl16 has 16 active cells for DLL-1 and vcdl15 has 15 for DLL-2. A cell is two current-starved inverters in series, so it does not invert. In each inverter the input pair switches, a starving NMOS (gate VCN) and a starving PMOS (gate VCP) set the current, and a constant device beside each starving device keeps the cell running when its control is below threshold. The constant devices are biased from the IBIAS diode of the line's own bias cell (vbias), so the slow end of the range follows C·V and not the process. The input dummy gives the first active cell a realistic edge, and the output dummy loads the last active cell like the others.

Tap 0 (the output of the input dummy) and every active tap carry the same input load. Tap 0 and tap N carry the split buffer `tapbuf`, whose phase output drives TAPk and whose detector output drives PD0 or PDN, so a load on a phase output hardly moves the edges that the phase detector compares (see `doc/dllcore.md`). On vcdl16 taps 1 to 15 carry `tapbuf_phase`, the same buffer without the detector inverter. On vcdl15 nothing outside the block reads taps 1 to 14, so they carry `tapload`, the first inverter of the buffer with its drains on the rails, which draws no current and loads the tap like a buffer input. Its devices stay in the linear region once on, so near the threshold it loads the tap about 8 % more than a buffer input does (`tests/test_tapbuf_load.py`). The tap nodes keep the names D0 to DN+1 and the inner node of each cell is M, so a testbench can time the line's own taps (for example `v(x16.d5)`).

## Ports

| Port | Direction | Description |
|---|---|---|
| IN | input | reference into the input dummy, full swing |
| VCP, VCN | input | controls of the starving PMOS and NMOS, 0.25 V to VDD − 0.25 V |
| IBIAS | input | 1 uA sunk into the line's bias diode |
| VDD, VSS | supply | 1.2 V ±5 %, VSS is the substrate |
| TAP0 .. TAP16 | output | vcdl16 only: phase outputs of tap 0 and of every active tap |
| TAP0, TAP15 | output | vcdl15 only: phase outputs of tap 0 and tap 15 |
| PD0, PDN | output | detector outputs of tap 0 and tap N (N = 16 or 15) |

## Sizes

`isadel size vcdl --cells 16 --dummies 2 --fref 100e6` and `--cells 15` write the sizes to `params/vcdl16.yaml` and `params/vcdl15.yaml`, which both `isadel netlist` and `isadel layout` read, so the schematic and the layout always carry the same devices. Each call also writes the lock controls for the benches (`params/vcdlN.lock.spice`), the netlist, and a report (`reports/size_vcdlN.md` and `.json`). The lock file holds the tt controls as `vcnN_lock` and `vcpN_lock` and each corner's own controls under names such as `vcn16_lock_ss_cold`, with VCP = VDD − VCN at every corner.

The cell delay is modelled as τ = k · C · VDD / I for each of the two stages of an edge. A rising cell edge is timed by the NMOS side of the first inverter and the PMOS side of the second, a falling edge by the other two. C is the inner node or the tap node: the gates and drain junctions of the input pairs (and of the tap load on the tap node), each averaged over a full swing from the tables, plus the wiring of that net from `params/wiring.yaml`. I is the current of the starving and constant devices from the tables, with the input device in series, 1/I = 1/I_source + β/I_input, where I_input is the input device's current fully on. The term matters because the input ramp of a starved stage is slow, so the input device passes much less than its fully-on current while the output moves.

The rules are applied in this order:

| Step | Rule |
|---|---|
| Input pair | The threshold budget (σ of the cell delay 2.3 % with every device of both edge paths counted, each input device adding σVth / VDD) sets the gate area, split between NMOS and PMOS as their Pelgrom coefficients. The fully-on current must be a chosen multiple of the stage current (the input drive). The least-capacitance W and L that hold both are taken. |
| Bias | The IBIAS diode, its mirror and the PMOS diode have the length of the constant devices they bias (2 µm NMOS, 1 µm PMOS), so that the mirror ratio holds over the corners, at gm/ID 8. |
| Constant devices | Sized for a slow end near the 1.8 T bound at tt, lowered until the slow end lies between 767 ps and 1.8 T / N with 3 % to spare at every corner. |
| Starving devices | Sized so that at VCN = VCP = VDD/2 at tt the cell runs at 0.88 times the faster line's lock delay (550 ps), which leaves the fast end the starving devices' extra current. Each line then locks a little below the middle (VCN = 0.559 V for vcdl16 and 0.544 V for vcdl15). |
| Input drive | Raised from 8 in steps until the simulated fast end, times the extraction factor, is at most 531 ps less 3 % at every corner. Both lines stop at 10. |

k, β and a correction for each corner come from simulation. A four-cell chain of the sized cell, with split tap buffers and the wiring of `params/wiring.yaml` as capacitors on every net (including the source nodes between the input and current devices), is run at every corner at the slow end (VCN = 0.25 V), the middle (VDD/2) and the fast end (VDD − 0.25 V). β and k are fitted to the three tt delays, and each corner keeps the ratio of its simulated delays to the model at the three points, times 1.07, the measured ratio of the extracted line to the chain (1.02 to 1.12 over the 15 points of the sizes of commit d730a85). The crowbar charge of the cells and of the tap buffers is measured on the same chain. Sizing and simulation alternate until a chain run moves k, β and every correction by less than 3 % from the calibration that the sizes were made with, and those sizes are kept. CI sizes each line again from the calibration in its committed report (`make size`), which settles in one run, and signoff's rebuilt check compares the result with `params/`.

The supply current is C · VDD · f over every switched node of the line (the cells, the tap buffers with their phase and detector loads) times one plus the crowbar charge, plus the bias current. K_DL is the change of the whole line's delay per volt of VCN with VCP = VDD − VCN. The mismatch prediction adds, for each edge, the input thresholds against the ramp and each current device's share of its stage current times its gm/ID and σVth. The slow-end spread from the bias devices follows the threshold of the IBIAS diode, its mirror and the PMOS diode through the constant currents. The doubled-length fault of the first starving NMOS of DLL-1 cell 8 is predicted from the table current at twice its length.

## Layout

The cell has its long-channel starving and constant devices in rows of their own next to the rails, and the input pairs in a middle band, with the data nets on met3 over a single track. VCN and VBN (the IBIAS net) run over the NMOS rows and VCP and VBP over the PMOS rows, on met2 between VSS shields. Each tap load is as wide as the cell and shares the cell's VDD rail.

Each line is folded into two rows that share the VSS rail in the middle, so that tap 0 and tap N end at the left end, where the phase detector will sit. The bottom row holds Xc0 onwards from left to right with its tap loads below it. The top row is the same arrangement turned by 180 degrees and holds the rest of the chain from right to left, with its tap loads above it. Both rows end at the same x on the right, where the turn wire climbs on met3 from the data track of the last bottom cell to that of the first top cell. vcdl16 has nine cells in each row, so the buffers of tap 0 and tap 16 sit in neighbouring slots. vcdl15 has eight cells in the bottom row and nine in the top row, which reaches one slot further left, so tap 0 and tap 15 share the first slot. Its two split buffers are drawn mirrored about their inputs, which brings their detector outputs within 1.4 um of each other in x (3.2 um on vcdl16, whose buffers face each other unmirrored). The bias cell sits left of Xc0.

The phase outputs leave on met3 over the rings, at the bottom edge for the bottom row and at the top edge for the top row. The detector outputs run past the outer rail, along met2 to one column left of the cells, and on met3 up or down that column to two neighbouring met3 pins at the left edge. The pin heights are chosen so that both routes have the same length. The input IN arrives on met2 under that column. The controls and shields of both rows run out to the left edge, where the bottom row's carry the pins, so that each detector route crosses the same kind of wires. Right of the turn, met3 straps join the controls of the two rows, with a VSS strap on the shields next to the turn wire.

Each line sits inside a closed p+ guard ring tied to VSS and an n-well ring tied to VDD. The VDD rails join the n-well ring on the right only, so no VDD wire crosses the detector routes. `python -m isadel.checks.guardring` fails a layout in which any delay cell is not enclosed by a closed p+ tap ring that is connected to VSS and lies within 10 um of the cells on every side, because extraction cannot see a missing ring.

The figures below belong to the sizes of commit 345a1b9. The sizes and route lengths are printed by `isadel layout vcdl16 vcdl15`. DRC, LVS, the area and the wiring capacitance come from `signoff run signoff/dllcore.toml` on that commit, which passed DRC, LVS and extraction on both lines. The net capacitances come from `python tools/wiring.py --out FILE`, which runs `signoff extract signoff/dllcore.toml vcdl16 vcdl15` and sums Magic's RC-extracted capacitors on every piece of each net, device junctions and gates not included.

| Figure | vcdl16 | vcdl15 |
|---|---|---|
| Size including the rings | 381.64 x 54.12 um | 351.74 x 52.28 um |
| Area reported by signoff | 20,673 um² | 18,407 um² |
| Wiring capacitance (`wiring_fF`) | 2,985 fF | 2,627 fF |
| Turn wire | 17.02 um | 17.02 um |
| Turn net against the median tap net | D8 8.17 fF, 5.64 fF | D7 8.11 fF, 5.59 fF |
| Detector routes | PD0 and PD16 73.29 um each | PD0 and PD15 83.41 um each |
| Detector nets | PD0 10.71 fF, PD16 10.24 fF | PD0 11.87 fF, PD15 11.75 fF |

Note that equal lengths do not give equal capacitance. The remaining difference comes from the wires that only one route crosses (its own phase output riser, the input, the controls near the pins) and from the VDD structures near each route. With a minimum-size detector inverter, whose output moved by 263 ps per 10 fF in `tests/test_tapbuf_load.py`, the 0.47 fF of vcdl16 is worth about 12 ps of static phase error, so the detector stage must be sized with this difference in mind. The turn adds about 2.5 fF to one tap net, which slows the cell that drives it by about 6 % of a cell delay (the spread at lk in the table below), so the DNL budget must hold this systematic step as well.

## Characterisation

The vcdl_delay testbench (`benches/vcdl_delay.sp`) runs both extracted lines (Magic RC extraction) at every corner. IN is driven at 100 MHz with 100 ps edges. Each line has its own supply source and its own 1 uA IBIAS source from that supply, so the current of each line is read alone with its bias included. Every phase output of vcdl16 (TAP0 to TAP16) carries 10 fF and every detector output (PD0 and PDN) carries 2 fF, about one schematic PFD input. The phase outputs of vcdl15 are left open, because nothing in the core reads them.

Delays are timed at the line's own tap nodes D0 to DN (the inputs of the tap buffers, probed as `v(x16.d5)`), not at the buffered outputs. The cell delay is the mean of the tap-to-tap delays over the active cells, averaged over the first rising and the first falling edge. At lc the rising and the falling cell delay are printed apart, each from tap 0 to tap N. The high phase of tap N runs from its first rising edge to the falling edge that follows, and the low phase from that falling edge to the next rising edge. The spread is the largest deviation of one tap-to-tap delay from that mean, relative to the mean, without mismatch. The supply current is averaged over the 10 ns period that starts when the first rising edge reaches tap N.

| Point | VCN | VCP | Run | Figures | Rows |
|---|---|---|---|---|---|
| c1, slow end | 0.25 V | VDD − 0.25 V | 27 ns | tau16_ps_c1, tau15_ps_c1 | vcdlN_slow_end, vcdlN_below_2t, every corner |
| c3, fast end | VDD − 0.25 V | 0.25 V | 21 ns | tau16_ps_c3, tau15_ps_c3 | vcdlN_fast_end, every corner |
| lk, tt lock point | vcnN_lock | vcpN_lock | 31 ns | tauN_ps_lk, devN_lk, iddN_ua_lk | vcdlN_current at tt, vcdlN_spread (stretch) at every corner |
| lc, each corner's lock point | vcnN_lock_CORNER | vcpN_lock_CORNER | 31 ns | riseN_ps_lc, fallN_ps_lc, highN_ps_lc, lowN_ps_lc | vcdlN_last_tap_high and vcdlN_last_tap_low at every corner |

The lock controls are read from `params/vcdl16.lock.spice` and `params/vcdl15.lock.spice`, which `isadel size vcdl` writes. At lk the tt voltages are applied at every corner, so lk is a lock point at tt only, and the current rows (66 uA for vcdl16 and 38 uA for vcdl15, the line budgets of the tt supply row) are held at tt alone. At lc each corner runs at its own lock controls. The deck finds the corner from the supply and from the temperature, which a behavioural source (`V=temper`) reports after the lk run. A supply and temperature that match no corner of `signoff/dllcore.limits.toml`, or a lock file without that corner, leave every lc figure out, so the last-tap rows fail. When you add a corner, add it to the deck's table as well. The lc run is 31 ns long, like lk, so the second rising edge of tap N still falls inside it at 1,125 ps a cell. The run lengths let the first falling edge through 17 cells at 1,125 ps a cell (c1) and at 880 ps a cell (c3), so a fast end that misses its row still prints its figure. The lk delay lies between the two ends, and 31 ns holds the current window up to 1,125 ps a cell. A missing edge, or a window that would end after the run, leaves out every figure of that line at that point, and the rows that read them then fail as not measured.

The solver options are those of the first release's deck (KLU, reltol = 1e-3, abstol = 1e-12, vntol = 1e-6 and a 30 ps maximum step). They were not changed, so the comparison against a 5 ps maximum step was not repeated for this deck.

The figures below are extracted figures, vcdl16 / vcdl15, from `signoff run signoff/dllcore.toml` on commit 345a1b9 (six cores, one ngspice thread per corner).

| Corner | c1 (ps) | c3 (ps) | lk (ps) | Spread at lk | Current at lk (uA) |
|---|---|---|---|---|---|
| tt | 904 / 923 | 354 / 342 | 622 / 639 | 0.070 / 0.072 | 120.3 / 82.5 |
| ss_cold | 1097 / 1110 | 510 / 493 | 1037 / 1050 | 0.063 / 0.067 | 103.7 / 68.2 |
| ss_hot | 981 / 987 | 493 / 474 | 771 / 780 | 0.059 / 0.067 | 113.9 / 77.5 |
| ff_cold | 922 / 964 | 252 / 245 | 552 / 582 | 0.093 / 0.104 | 125.9 / 86.9 |
| ff_hot | 1023 / 1117 | 300 / 289 | 422 / 424 | 0.091 / 0.106 | 160.0 / 115.9 |

Every range row holds at every corner. The fast end is at most 510 ps (vcdl16 at ss_cold) against 531 ps, and the slow end lies between 904 and 1117 ps, inside 767 ps and 1.8 T (1,125 ps for vcdl16, 1,200 ps for vcdl15). At tt the lock controls of the sizing give 622 ps and 639 ps, within 0.5 % and 4.2 % of 625.0 ps and 666.7 ps.

The supply current at tt is 120.3 uA for vcdl16 and 82.5 uA for vcdl15 against the budgets of 66 uA and 38 uA, and both current rows stand in `signoff/pending`. Those budgets belong to the starved-plus-restoring cell of the plan, and the present two-stage cell was sized against the earlier 79 uA and 45 uA, which it missed as well. The sizing reports predict 116.1 uA and 79.6 uA, within 4 %. The spread at lk is 0.06 to 0.11, against 0.02 for the stretch rows. Most of it is the turn net, which carries about 2 fF more wiring than an ordinary tap net (see Layout).

### Rise against fall at each corner's lock point

The table gives the lc figures, vcdl16 / vcdl15, from `signoff sim signoff/dllcore.toml vcdl_delay -j 4` on commit 8b5a66f (extracted RC lines). The `signoff run signoff/dllcore.toml --only drc,lvs,pex,spec` of commit e58277a printed the same figures. Tap N is tap 16 of vcdl16 and tap 15 of vcdl15.

| Corner | Rising cell delay (ps) | Falling cell delay (ps) | High phase of tap N (ps) | Low phase of tap N (ps) |
|---|---|---|---|---|
| tt | 636.3 / 649.4 | 607.9 / 628.1 | 4654 / 4810 | 5314 / 5148 |
| ss_cold | 660.2 / 700.0 | 630.7 / 669.1 | 4650 / 4680 | 5372 / 5329 |
| ss_hot | 628.9 / 661.3 | 615.4 / 650.0 | 4871 / 4945 | 5147 / 5057 |
| ff_cold | 640.3 / 645.2 | 603.8 / 620.1 | 4522 / 4754 | 5402 / 5174 |
| ff_hot | 542.7 / 543.8 | 530.4 / 544.5 | 4917 / 5165 | 5015 / 4758 |

Both phases of the last tap stay above 3 ns at every corner, so the four last-tap rows hold. The shortest phase is the high phase of vcdl16 at ff_cold, 4,522 ps. The falling edges of the two-stage cell run up to 36 ps a cell faster than the rising ones (vcdl16 at ff_cold), which shortens the high phase of tap N by 16 times that difference. This is well inside the rows, but above the 10 ps a cell of the stretch target for a trimmed ratio. At tt the lc controls equal the lk controls, and the mean of the rising and falling delays equals the lk cell delay (622.1 ps and 638.8 ps).

Note that the lc controls are the sizing model's lock points, not the extracted line's. The rising cell delay at lc is 5.6 % above 625 ps for vcdl16 at ss_cold and 13 % and 18 % below the lock delays at ff_hot, so a locked loop will sit at somewhat other controls. The phases at the true lock point come from the lock bench (`benches/lock.sp`), which is not built yet.

### Supply current against the budget

The range rows decided the sizes, and the current followed. The table lists what was tried, in order, each line from the run that made it.

| Attempt | vcdl16 / vcdl15 at the tt lock point | Range rows |
|---|---|---|
| First estimates of the first release (commit 4b78aab, CI run) | 115 / 108 uA at mid control, 2 fF loads | held |
| Input devices from the mismatch rule alone, a C·V/I model without the input device (commit 8195c1e, `signoff sim` of each corner) | 100.8 / 63.1 uA | missed: fast end 665 to 696 ps at ss, slow end 693 to 743 ps at ff |
| Input drive searched against the simulated chain, bias diodes at L = 8 um (commit d730a85, `signoff run`) | 126.4 / 84.5 uA | missed by vcdl15's fast end at ss_cold, 531.8 ps |
| Source-node wiring in the chain, three-point corrections, bias at the constant devices' L, starving devices for a faster middle (commit 345a1b9, `signoff run`) | 120.3 / 82.5 uA | held |

Two other changes were tried. Wider fingers (3 um instead of 2 um) shortened the cell, and the wiring of the inner and tap nets, by about a tenth, but the sizing predicted only about 2 % less current; they were kept for the smaller area. Placing the lock at VCN = 0.5 V, to give the fast end more starving current, let the slow end move by 0.7 to 1.6 times the model over the corners, and no input drive up to 16 held the range rule, so that sizing gave no design.

The lines draw more than the plan expected for two reasons. Each starved stage waits for its slow input ramp, so the input devices pass only about a fifth of their fully-on current while the output moves (β of about 5 in the reports), and the fast end at ss needs an input drive of ten times the stage current, which makes the PMOS input about 3 um wide. The wiring of the folded cells is about 5.5 fF on each inner and tap net, against the 2.0 fF and 4.3 fF of the plan's minimum-size probe, because the starving and constant devices that carry the stage current make the cell about 40 um long.

A long transient is slow on the extracted line. `benches/vcdl_long.sp` runs vcdl16 for 1 us at tt with VCN = 0.566 V and VCP = 0.634 V. The same transient in a scratch deck, run with ngspice on one thread on the netlist of `signoff extract signoff/dllcore.toml vcdl16` at commit 4b78aab, gave a cell delay of 571.5 ps and a supply current of 110.6 uA and took 57 min 42 s. You can repeat it with `signoff sim signoff/dllcore.toml vcdl_long --corner tt`.
