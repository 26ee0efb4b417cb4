# pfd schematic characterisation

The `pfd` cell is a tri-state phase-frequency detector built from dynamic flip-flops. Each of its two flip-flops has D tied high. A state node is precharged while the clock (REF or FB) is low, and a stage node falls on the rising clock edge if the state node is high. UP and DN are the inverted stage nodes. While UP and DN are both high, two stacked NMOS pairs discharge both state nodes, the stage nodes are restored and both outputs fall. A flip-flop that is reset while its clock is still high cannot fire again before the clock has fallen, so no separate reset delay is needed. The reset path waits until both outputs are high, so both reach full swing at zero skew by construction.

UPB and DNB are taken from the stage nodes through always-on pass gates. The pass gate delays the complement by about as much as the output inverter delays the true output, so the two cross mid-supply close together. Each reset stack has its own output at the bottom, so on the schematic UP and DN carry the same gate load in the same places and the detector has no offset of its own.

Start-up arming uses a third flip-flop of the same kind. It is cleared while RST_N is low, and while it is clear both detector flip-flops are held with their state nodes low. The first rising REF edge after RST_N rises sets it and releases the detector flip-flops. At that moment REF is high, so the UP flip-flop cannot fire before REF has fallen and precharged its state node. The first comparison is therefore between the FB edge launched by that REF edge and the next REF edge. FB clocks an unused copy of the arming flip-flop and its first inverter, so REF and FB each drive the same two PMOS and two NMOS gates in every state. On the schematic each input presents about 2.0 fF, the gate charge over a full swing of two 0.42/0.35 µm PMOS and two 0.42/0.15 µm NMOS gates from the tt device tables (`isadel.size.model.gate`), about the 2 fF that the line benches place on each detector output. The drawn cell's input wiring adds several times that, more on REF than on FB.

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

The netlist holds 44 devices, written by `isadel netlist pfd --out build/netlists` from `params/pfd.yaml`. Sizes are W/L in µm, one finger each.

| Role | Size | Count | Devices |
|---|---|---|---|
| clock_p | 0.42/0.35 | 4 | APC, FPC, UPC, DPC (precharge, gate REF or FB) |
| clock_n | 0.42/0.15 | 4 | ANC, FNC, UNC, DNC (evaluate, gate REF or FB) |
| enable_p | 0.42/0.35 | 4 | APE, FPE, UPE, DPE (precharge enable, gate CLR or HOLD) |
| enable_n | 0.42/0.15 | 4 | ANH, FNH, UNH, DNH (state node hold, gate CLR or HOLD) |
| eval_n | 0.42/0.15 | 4 | ANE, FNE, UNE, DNE (gate on the state node) |
| restore_p | 0.63/0.35 | 4 | APR, FPR, UPR, DPR (stage node restore) |
| reset_n | 0.42/0.15 | 4 | URT, URB, DRT, DRB (reset stacks) |
| out_p | 0.84/0.35 | 2 | UOP, DOP |
| out_n | 0.42/0.15 | 2 | UON, DON |
| pass_p | 0.42/0.35 | 2 | UTP, DTP (gate VSS) |
| pass_n | 0.42/0.15 | 2 | UTN, DTN (gate VDD) |
| logic_p | 0.42/0.35 | 4 | ICP, IAP, IHP, IFP |
| logic_n | 0.42/0.15 | 4 | ICN, IAN, IHN, IFN |

Every device is at the kit's minimum except the output PMOS and the restore PMOS, which set the reset width and the UP/UPB crossing (see below).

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

You run it from the tree with `signoff sim CONFIG pfd --schematic` after `isadel netlist pfd --out build/netlists`. Widths and crossings are taken at mid-supply. The bench drives REF and FB through copies of the lines' detector buffer from edges of 500 ps and loads each output with 3 fF. The figures below hold with these 3 fF loads. In the core the outputs drive `dll_ctrl`, and `doc/detector.md` gives what that load does to the drawn cell.

| Corner | Reset width UP / DN (ps) | Offset (ps) | Dead zone (ps) | Gain | Crossing (ps) | Swing | Supply current (µA) |
|---|---|---|---|---|---|---|---|
| tt | 386.8 / 386.9 | −0.03 | 0 | 1.44 | 48.9 | 1.031 | 3.82 |
| ss_cold | 602.8 / 602.8 | −0.05 | 0 | 1.32 | 73.2 | 1.044 | 3.38 |
| ss_hot | 611.3 / 611.4 | −0.09 | 0 | 1.57 | 37.9 | 1.033 | 3.55 |
| ff_cold | 251.7 / 251.8 | −0.02 | 0 | 1.37 | 47.7 | 1.025 | 3.99 |
| ff_hot | 292.0 / 292.0 | 0.02 | 0 | 1.47 | 36.6 | 0.996 | 5.77 |

The offset is the UP width minus the DN width at zero skew. The swing is the lower of the UP and DN peaks at zero skew over the supply (above 1 where the falling stage node couples the output past VDD). The crossing is the worst of the four distances between an output's mid-supply crossing and its complement's, at zero skew. The supply current is the mean current of the cell's own VDD over one period at zero skew.

The dead zone is 0 at every corner. Walking out from zero skew, the steps to ±2 and ±5 ps move UP − DN by the gain times the step in skew within 0.7 ps at every corner. The gain is the slope of UP − DN against the skew between −30 and +30 ps. It lies above 1 because each reset stack slows whichever output rises last, by an amount that grows with the skew. The response is a little steeper around ±5 to ±10 ps than further out, so the steps to ±10 and ±30 ps miss the outer slope by up to 1.45 ps (ff_cold). The loop sees a detector gain 1.3 to 1.6 times the ideal one, and the sizing of β must include it.

## Start-up arming

The bench releases RST_N at 7.9 ns, while REF is high after its first edge. REF edge 1 (15 ns at the buffer input) only arms. FB carries an edge 7 ns after REF edges 0 and 1, as from a line that starts faster than one period.

| Corner | First DN (ns) | First UP (ns) |
|---|---|---|
| tt | 22.536 | 25.537 |
| ss_cold | 22.793 | 25.794 |
| ss_hot | 22.785 | 25.786 |
| ff_cold | 22.373 | 25.373 |
| ff_hot | 22.399 | 25.400 |

The first DN pulse follows the FB edge launched by REF edge 1 (22 ns), and the first UP pulse follows REF edge 2 (25 ns). The FB edge at 12 ns, before arming, gives no DN pulse, and REF edge 1 gives no UP pulse. The bench prints `arm_ok = 1` at every corner. `pytest tests/test_pfd.py -k arming_edge -s` also releases RST_N at 14.5, 14.84 and 14.95 ns, just before REF edge 1, at tt. The first UP pulse comes at 25.537, 25.539 and 35.535 ns. The last release comes too late for REF edge 1 to arm, so REF edge 2 arms, and in no case does the arming edge give an UP pulse.

## Supply current and reset width

Both miss the plan. The supply current at tt is 3.82 µA against the budget of 2.5 µA, and the reset width is 387 ps against about 100 ps.

The four 3 fF loads alone take 12 fF × 1.2 V × 100 MHz = 1.44 µA. `pytest tests/test_pfd.py -k hand -s` sums the gate and junction capacitance from the device tables of every node that swings fully once a cycle, and finds 3.53 µA against the simulated 3.82 µA.

| Node | Capacitance (fF) |
|---|---|
| UP, DN | 4.78 each |
| UPB, DNB | 3.82 each |
| QBU, QBD (stage nodes) | 3.63 each |
| XU, XD (state nodes) | 2.47 each |

Each flip-flop needs a state node and a stage node, and each output pair an inverter, so with the kit's smallest devices about 2 µA is spent inside the cell. The reset width follows from the PMOS devices. At an operating point at tt with |VGS| = |VDS| = 1.2 V, a 0.42/0.35 µm pfet_01v8_lvt carries 26 µA against 86 µA for a 0.42/0.15 µm nfet_01v8_lvt. The 0.84 µm output PMOS therefore needs about C·V/I = 4.8 fF × 1.2 V / 52 µA = 110 ps for a full swing of UP, and the reset waits until both outputs are high. Every speed-up adds gate load to a node that switches every cycle. The table lists the sizes that were run with the same bench (widths of out_p, restore_p, reset_n, out_n and eval_n in µm, every other device as in `params/pfd.yaml`). You repeat a line by editing a copy of the parameter file, writing its netlist with `isadel netlist pfd --params COPY --out DIR` and pointing the configuration's schematic at DIR.

| Sizes | Reset width tt / ss_cold (ps) | Crossing tt (ps) | Swing ff_hot | Supply current tt (µA) |
|---|---|---|---|---|
| 0.42, 0.42, 0.42, 0.42, 0.42 | 470.2 / 773.1 | 126.4 | 0.956 | 3.50 |
| 0.84, 0.63, 0.42, 0.42, 0.42 (`params/pfd.yaml`) | 386.9 / 602.8 | 48.9 | 0.996 | 3.82 |
| 1.26, 0.84, 0.63, 0.42, 0.42 | 335.7 / 501.6 | 25.2 | 0.984 | 4.23 |
| 1.68, 1.26, 0.84, 0.63, 0.63 | 281.0 / 397.3 | 11.6 | 0.983 | 5.03 |

The committed sizes keep the crossing below 75 ps and the swing above 0.99 at every corner for 0.32 µA more than the minimum devices. Note that the static phase error term of the pump grows with the reset width. At 387 ps, a 5 % UP/DN path mismatch in the pump gives 19 ps, so the pump must match to about 1.3 % to hold the plan's 5 ps for that term.

At ff_hot the current is 5.77 µA, because the lvt devices leak. An operating point of the cell with REF and FB held low and RST_N high draws 1.76 µA at ff_hot against 0.016 µA at tt.

## Bench

`benches/pfd.sp` prints `first_up_ns`, `first_dn_ns`, `arm_ok`, `reset_ps` (mean of the UP and DN widths at zero skew), `reset_up_ps`, `reset_dn_ps`, `offset_ps`, `dead_zone_ps`, `gain`, `cross_ps`, `swing` and `idd_ua`. It runs 210 ns: three cycles for arming and two cycles at each of nine skews, of which the second is timed, because the stacked nodes of the reset path keep some charge from one cycle to the next. At zero skew, UP − DN in the first cycle after the 3 ns start-up pulse is 1.32 ps at ff_hot and −0.77 ps at tt, and 0.01 ps in the cycles after it. FB shares REF's breakpoints and takes its skew from an offset on its input ramp, because breakpoints 30 ps apart stopped ngspice's time step in an earlier version of the deck. If a zero-skew pulse, an input edge or a crossing is missing, the bench prints no figures after `arm_ok`, so every row on them fails.

The deck runs with KLU, the default tolerances written out, and a maximum step of 20 ps. Against the same deck with a 5 ps step, the reset width moved by at most 1.1 ps (ff_cold), the supply current by at most 0.3 % (tt), the offset by 0.01 ps, the gain by 0.004 and the crossing by 0.35 ps.

| Corner | Reset width 20 ps / 5 ps (ps) | Supply current 20 ps / 5 ps (µA) | Run time 20 ps / 5 ps (s) |
|---|---|---|---|
| tt | 386.85 / 386.20 | 3.823 / 3.811 | 7.2 / 18.0 |
| ss_cold | 602.78 / 602.29 | 3.381 / 3.380 | 6.3 / 19.9 |
| ss_hot | 611.37 / 611.19 | 3.548 / 3.548 | 5.8 / 19.4 |
| ff_cold | 251.75 / 250.62 | 3.988 / 3.987 | 6.7 / 19.2 |
| ff_hot | 291.96 / 291.45 | 5.768 / 5.766 | 6.6 / 20.5 |

Run times are the wall time of `signoff sim` for one corner on one core, so they include the loading of the models. The five corners take about 33 thread-seconds on the schematic.

## Tests

`tests/test_pfd.py` checks the netlist's ports, device count and bulks, that REF and FB drive the same gates, and that the parameter file refuses a missing role, an unknown role, a pfet L of 0.34 µm, an nfet W of 0.41 µm, the kit `nokit`, a garbled file and a missing file. It compares the supply current of the bench with the hand estimate above (within 0.8 to 1.25), runs the arming releases, and runs the bench on stub cells made of sources to check its arithmetic: the offset in both signs, the worse of two crossings and two peaks in both orders, a dead zone 0.5 ps past and within the 1 ps limit, an UP pulse on the arming edge, and a missing zero-skew pulse. The file takes about 80 s on one core.
