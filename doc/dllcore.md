# dllcore

`dllcore` holds two delay-locked loops that share a 100 MHz reference, the 1.2 V supply and a 1 uA bias current. Each loop locks a current-starved delay line so that its active cells together delay the reference by one period. The two locked cell delays differ by the vernier step of 41.667 ps, and their controls are carried to the vernier delay loops of the TDC channels.

| Loop | Line | Active cells | Locked cell delay | Controls | Use in the TDC |
|---|---|---|---|---|---|
| DLL-1 | vcdl16 | 16 | 625.0 ps | VCP1, VCN1 | fast VDL cells, and the 16 phases PH1[15:0] for the polyphase sampler |
| DLL-2 | vcdl15 | 15 | 666.7 ps | VCP2, VCN2 | slow VDL cells |

You must wire VCP1/VCN1 to the fast VDL cells. In a vernier loop the later (stop) edge runs through the fast cells and gains τ2 − τ1 on the earlier edge at every stage. With the controls swapped it would lose that amount and never catch up, and no row of the core would show it.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V ±5 %, one ground (the substrate) |
| CLK_REF | input | 100 MHz reference, full swing |
| RST_N | input | low holds both loops in the start-up state |
| IBIAS | input | 1 uA sunk into the block |
| PH1[15:0] | output | PH1[k] is the phase output of tap k of DLL-1 (k = 0 to 15) |
| VCP1, VCN1 | output | controls of DLL-1 |
| VCP2, VCN2 | output | controls of DLL-2 |

## Tap buffers

Tap 0 (the output of the input dummy) and tap N of both lines carry the split buffer. Its first inverter drives two equal inverters. One is the phase output (TAPk on the line, PH1[k] on the core), and the other is the detector output (PD0 and PDN on the line). A load on a phase output therefore moves its own edge but hardly the detector edge. Taps 1 to 15 of DLL-1 carry the same buffer without the detector inverter, and taps 1 to 14 of DLL-2 carry a dummy input equal to a buffer's input, because nothing outside the block reads them. In the run `pytest -s tests/test_tapbuf_load.py` (tt, buffer sizes of `params/vcdl16.yaml` at commit 345a1b9), 10 fF on the phase output delays it by 263 ps, while the rising detector edge moves by 0.03 ps and the falling one by 2.1 ps.

Every phase output of DLL-1 must carry the same load, tap 16 included, and that load must not exceed 10 fF. The lock bench must apply 10 fF to each of them, so that both detector buffers see the same coupling. The lock bench is not built yet.

## Lines

| Port of vcdl16 / vcdl15 | Direction | Description |
|---|---|---|
| IN | input | reference into the input dummy |
| VCP, VCN | input | controls of the starving devices |
| IBIAS | input | 1 uA sunk into the bias mirror of the constant devices |
| VDD, VSS | supply | |
| TAP0 .. TAP16 | output | vcdl16: phase outputs of tap 0 and the active taps |
| TAP0, TAP15 | output | vcdl15: phase outputs of tap 0 and tap 15 |
| PD0, PDN | output | detector outputs of tap 0 and tap N (N = 16 or 15) |
