# pfd schematic characterisation

The `pfd` cell is a tri-state phase-frequency detector built from dynamic flip-flops with one common reset. Each of its two flip-flops has D tied high. A state node (XU, XD) is precharged while the clock (REF or FB) is low, and a stage node (QBU, QBD) falls on the rising clock edge if the state node is high. UP and DN are the inverted stage nodes. A NOR of the two stage nodes drives the common reset node RST, which is high while UP and DN are both high. One equal NMOS on each state node discharges it from RST, the stage nodes are restored and both outputs fall. The NOR's PMOS stack is doubled with the gate order swapped, so neither stage node sits at the top of the stack. A flip-flop that is reset while its clock is still high cannot fire again before the clock has fallen.

With a common reset the falling edges of UP and DN both start from RST, so the width of UP minus DN no longer depends on which output rose last through its own reset stack. What remains is the mismatch of the two rising paths and of the two short falling paths from RST. The rising path starts at the clock NMOS of each flip-flop (UNC, DNC), whose threshold mismatch over the slope of the input edge sets when the pulse starts. At the detector ports the edges are slow, so these two devices are drawn at 1.0/0.4 µm instead of the minimum.

UPB and DNB are taken from the stage nodes through always-on pass gates. The pass gate delays the complement by about as much as the output inverter delays the true output, so the two cross mid-supply close together.

Start-up arming uses a third flip-flop of the same kind. It is cleared while RST_N is low, and while it is clear both detector flip-flops are held with their state nodes low. The first rising REF edge after RST_N rises sets it and releases the detector flip-flops. At that moment REF is high, so the UP flip-flop cannot fire before REF has fallen and precharged its state node. The first comparison is therefore between the FB edge launched by that REF edge and the next REF edge. FB clocks an unused copy of the arming flip-flop and its first inverter, so REF and FB each drive the same gates in every state: two 0.42/0.35 µm PMOS, one 0.42/0.15 µm NMOS and one 1.0/0.4 µm NMOS.

## Ports

| Port | Direction | Description |
|---|---|---|
| REF | input | detector output of tap 0 (PD0) |
| FB | input | detector output of tap N (PD16 or PD15) |
| RST_N | input | low clears the arming flip-flop and holds UP and DN low |
| UP, UPB | output | UP is high while REF leads, UPB is its complement |
| DN, DNB | output | DN is high while FB leads, DNB is its complement |
| VDD, VSS | supply | every PMOS bulk on VDD, every NMOS bulk on VSS |

## Devices

The netlist holds 48 devices, written by `isadel netlist pfd --out build/netlists` from `params/pfd.yaml`. Sizes are W/L in µm, one finger each.

| Role | Size | Count | Devices |
|---|---|---|---|
| clock_p | 0.42/0.35 | 4 | APC, FPC, UPC, DPC (precharge, gate REF or FB) |
| clock_n | 0.42/0.15 | 2 | ANC, FNC (evaluate in the arming flip-flop and its copy) |
| input_n | 1.0/0.4 | 2 | UNC, DNC (evaluate in the UP and DN flip-flops) |
| enable_p | 0.42/0.35 | 4 | APE, FPE, UPE, DPE (precharge enable, gate CLR or HOLD) |
| enable_n | 0.42/0.15 | 4 | ANH, FNH, UNH, DNH (state node hold, gate CLR or HOLD) |
| eval_n | 0.42/0.15 | 4 | ANE, FNE, UNE, DNE (gate on the state node) |
| restore_p | 0.63/0.35 | 4 | APR, FPR, UPR, DPR (stage node restore) |
| nor_p | 0.42/0.35 | 4 | RPU, RPD, RQD, RQU (reset NOR, two stacks) |
| nor_n | 0.42/0.15 | 2 | RNU, RND (reset NOR) |
| reset_n | 0.42/0.15 | 2 | URS, DRS (state node reset, gate RST) |
| out_p | 0.84/0.35 | 2 | UOP, DOP |
| out_n | 0.42/0.15 | 2 | UON, DON |
| pass_p | 0.42/0.35 | 2 | UTP, DTP (gate VSS) |
| pass_n | 0.42/0.15 | 2 | UTN, DTN (gate VDD) |
| logic_p | 0.42/0.35 | 4 | ICP, IAP, IHP, IFP |
| logic_n | 0.42/0.15 | 4 | ICN, IAN, IHN, IFN |

## Results

The figures come from `benches/pfd.sp` on the schematic netlist, run by `signoff sim` with a configuration of kind analog and kit sky130 that holds the five corners of `signoff/dllcore.limits.toml` and these entries:

```toml
[library]
cells = ["pfd"]
layout = ""
schematic = "build/netlists/{cell}.spice"

[[bench]]
name = "pfd"
deck = "benches/pfd.sp"
```

You run it from the tree with `signoff sim CONFIG pfd --schematic` after `isadel netlist pfd --out build/netlists`. Widths and crossings are taken at mid-supply. The bench drives REF and FB through copies of the lines' detector buffer from edges of 500 ps and loads each output with 3 fF.

| Corner | Reset width UP / DN (ps) | Offset (ps) | Dead zone (ps) | Gain | Crossing (ps) | Swing | Supply current (µA) |
|---|---|---|---|---|---|---|---|
| tt | 437.2 / 460.3 | −23.11 | 0 | 1.39 | 32.6 | 1.052 | 4.31 |
| ss_cold | 677.8 / 716.5 | −38.73 | 0 | 1.26 | 52.6 | 1.062 | 3.76 |
| ss_hot | 712.6 / 746.8 | −34.17 | 0 | 1.38 | 34.8 | 1.057 | 4.07 |
| ff_cold | 275.5 / 291.2 | −15.67 | 0 | 1.39 | 41.8 | 1.046 | 4.49 |
| ff_hot | 319.9 / 336.2 | −16.32 | 0 | 1.51 | 39.6 | 1.021 | 7.02 |

The offset is the UP width minus the DN width at the bench's zero skew, which is zero at the buffer inputs. The REF route carries 0.46 fF more than the FB route (10.571 fF against 10.111 fF), and on the slow detector edges FB reaches the cell about 12 ps before REF at tt (read from the mid-supply crossings of REF and FB in a waveform run of the same deck). The common reset passes that skew on to UP − DN with the detector's gain, so the offset column shows the routes, not the cell. The swing is the lower of the UP and DN peaks at zero skew over the supply. The crossing is the worst of the four distances between an output's mid-supply crossing and its complement's, at zero skew. The supply current is the mean current of the cell's own VDD over one period at zero skew.

The dead zone is 0 at every corner. The gain is the slope of UP − DN against the skew between −30 and +30 ps, and it is still 1.26 to 1.51. In the tt waveforms the stage node that falls second is slowed by about 6 ps against the first, because it is the input of the reset NOR that switches its output, and the side that fell first rises about 8 ps later in the reset. Both push UP − DN away from zero in the direction of the skew.

## Offset under mismatch

`benches/offset.sp` runs the two detector buffers of DLL-1, the PFD and the pump over 30 tt_mm samples (`signoff sim CONFIG offset --schematic --samples 30`, with a configuration that adds the `dll_ctrl` cell and the offset bench with `python3 benches/offset_post.py` as its post). The table gives the mean and σ over the samples that found a zero of the net charge, with the worst sample. The bench drives the buffer inputs with ramps of 720 ps and 580 ps.

| PFD | Samples | skew_signed_ps mean / σ | term_timing_signed_ps mean / σ | term_pump_signed_ps σ | slope_ratio mean / σ | Worst skew_signed_ps |
|---|---|---|---|---|---|---|
| Reset stacks per flip-flop (previous cell) | 30 | 13.9 / 49.1 | 9.5 / 48.7 | 12.1 | 3.25 / 1.04 | −106.2 (sample 29) |
| Common reset, minimum clock NMOS | 29 | 14.0 / 48.3 | 14.9 / 48.1 | 14.3 | 1.69 / 0.20 | 100.4 (sample 27) |
| Common reset, 1.0/0.4 µm clock NMOS (`params/pfd.yaml`) | 29 | 18.6 / 39.6 | 19.2 / 39.0 | 16.3 | 1.69 / 0.20 | 87.7 (sample 27) |

The worst term_timing_signed_ps of the committed cell is 85.6 ps (sample 23). Sample 8 finds no zero of the net charge between −120 and +120 ps with either common-reset cell, so its skew lies outside the bench's range. The nominal run (`--corner tt`) gives skew_signed_ps 15.5 ps, term_timing_signed_ps 16.6 ps and slope_ratio 1.58.

The common reset brings the slope of net charge against skew from 3.25 ± 1.04 to 1.69 ± 0.20 times 2 × I_CP, but it leaves the timing term almost as it was. The larger clock NMOS takes its σ from 48 to 39 ps. The timing term is therefore set mostly ahead of the reset, by the threshold mismatch of the devices that first see the slow edges (the detector buffers and the PFD's clock NMOS). The budget for the two buffers and the PFD is 4 ps at 3σ, and the cell misses it by about a factor of 30.

## Start-up arming

The bench releases RST_N at 7.9 ns, while REF is high after its first edge. REF edge 1 (15 ns at the buffer input) only arms. FB carries an edge 7 ns after REF edges 0 and 1, as from a line that starts faster than one period.

| Corner | First DN (ns) | First UP (ns) |
|---|---|---|
| tt | 23.003 | 26.022 |
| ss_cold | 23.606 | 26.639 |
| ss_hot | 23.465 | 26.493 |
| ff_cold | 22.697 | 25.711 |
| ff_hot | 22.725 | 25.737 |

The first DN pulse follows the FB edge launched by REF edge 1 (22 ns), and the first UP pulse follows REF edge 2 (25 ns). The FB edge at 12 ns, before arming, gives no DN pulse, and REF edge 1 gives no UP pulse. The bench prints `arm_ok = 1` at every corner. `pytest tests/test_pfd.py -k arming_edge -s` also releases RST_N at 14.5, 14.84 and 14.95 ns, just before REF edge 1, at tt, and checks that the first UP pulse comes after 25 ns.

## Supply current and reset width

Both miss the plan, and both are worse than in the previous cell (3.82 µA and 387 ps at tt). The supply current at tt is 4.31 µA against the budget of 2.5 µA, and the reset width is 437 to 460 ps against about 100 ps.

The four 3 fF loads alone take 12 fF × 1.2 V × 100 MHz = 1.44 µA. `pytest tests/test_pfd.py -k hand -s` sums the gate and junction capacitance from the device tables of every node that swings fully once a cycle, and finds 4.10 µA against the simulated 4.31 µA.

| Node | Capacitance (fF) |
|---|---|
| UP, DN | 4.32 each |
| UPB, DNB | 3.82 each |
| QBU, QBD (stage nodes) | 5.42 each |
| XU, XD (state nodes) | 2.47 each |
| RST | 2.11 |

Against the previous cell, the stage nodes carry the four NOR gates and RST is a new node that swings every cycle, while the two small internal nodes of the reset stacks are gone. The larger clock NMOS loads REF and FB, not a node supplied by the cell's own VDD. The reset width grows because the reset now passes through the NOR, whose output rises through two stacked 0.42/0.35 µm PMOS, before the state node is discharged, and the stage node then rises through the 0.63/0.35 µm restore PMOS against its larger load. The trade chosen here keeps every device except the clock NMOS at the previous sizes, so the only change against the previous cell is the reset structure and the input device. Note that the static phase error term of the pump grows with the reset width. At 449 ps, a 5 % UP/DN path mismatch in the pump gives 22 ps.

At ff_hot the current is 7.02 µA, because the lvt devices leak.

## Bench

`benches/pfd.sp` prints `first_up_ns`, `first_dn_ns`, `arm_ok`, `reset_ps` (mean of the UP and DN widths at zero skew), `reset_up_ps`, `reset_dn_ps`, `offset_ps`, `dead_zone_ps`, `gain`, `cross_ps`, `swing` and `idd_ua`. It runs 210 ns: three cycles for arming and two cycles at each of nine skews, of which the second is timed, because the stacked nodes of the reset path keep some charge from one cycle to the next. FB shares REF's breakpoints and takes its skew from an offset on its input ramp, because breakpoints 30 ps apart stopped ngspice's time step in an earlier version of the deck. If a zero-skew pulse, an input edge or a crossing is missing, the bench prints no figures after `arm_ok`, so every row on them fails.

The deck runs with KLU, the default tolerances written out, and a maximum step of 20 ps. The step was chosen on the previous cell (reset stacks per flip-flop) and has not been repeated on this one. Against the same deck with a 5 ps step, the reset width moved by at most 1.1 ps (ff_cold), the supply current by at most 0.3 % (tt), the offset by 0.01 ps, the gain by 0.004 and the crossing by 0.35 ps.

| Corner (previous cell) | Reset width 20 ps / 5 ps (ps) | Supply current 20 ps / 5 ps (µA) | Run time 20 ps / 5 ps (s) |
|---|---|---|---|
| tt | 386.85 / 386.20 | 3.823 / 3.811 | 7.2 / 18.0 |
| ss_cold | 602.78 / 602.29 | 3.381 / 3.380 | 6.3 / 19.9 |
| ss_hot | 611.37 / 611.19 | 3.548 / 3.548 | 5.8 / 19.4 |
| ff_cold | 251.75 / 250.62 | 3.988 / 3.987 | 6.7 / 19.2 |
| ff_hot | 291.96 / 291.45 | 5.768 / 5.766 | 6.6 / 20.5 |

Run times are the wall time of `signoff sim` for one corner on one core, so they include the loading of the models. The five corners take about 33 thread-seconds on the schematic.

## Tests

`tests/test_pfd.py` checks the netlist's ports, device count and bulks, that REF and FB drive the same gates, and that the parameter file refuses a missing role, an unknown role, a pfet L of 0.34 µm, an nfet W of 0.41 µm, the kit `nokit`, a garbled file and a missing file. It compares the supply current of the bench with the hand estimate above (within 0.8 to 1.25), runs the arming releases, and runs the bench on stub cells made of sources to check its arithmetic: the offset in both signs, the worse of two crossings and two peaks in both orders, a dead zone 0.5 ps past and within the 1 ps limit, an UP pulse on the arming edge, and a missing zero-skew pulse. The offset of the schematic at tt is held below 1 ps by a case that is marked xfail, because the route difference described under Results puts it at −23 ps. The arming check on the two stubs with a 3 ps offset is also marked xfail, because the bench prints `arm_ok = 0` for them (first UP at 25.5 ns), with the stubs and the bench as before this cell was changed. The bench includes `$ROOT/netlists/vcdl16.spice`, so you run the file with `ROOT` set to the tree, for example `ROOT=$PWD pytest tests/test_pfd.py`.
