# Flat cells

The blocks beside the delay lines (`pfd` and `dll_ctrl`) are flat lists of nfet_01v8_lvt and pfet_01v8_lvt devices, and `isadel/layout/generators/flat.py` draws any such `isadel.circuit.Cell` from the same primitives and laygo2 `Builder` as the lines. You run it through the usual command, which draws the lines with their own generator and every block that `isadel.blocks` knows with this one:

```sh
.venv/bin/python -m isadel.cli layout vcdl16 vcdl15 pfd dll_ctrl --out build/gds
```

For a block the command prints the outline, its area and the length of its wiring. The layout always matches the netlist that `isadel netlist` writes from the same parameter file.

## How a cell is drawn

A cell is a stack of row pairs. Each pair has an NMOS row on a VSS rail and a PMOS row under a VDD rail, and both rows face a routing channel between them. The next pair up is mirrored, so neighbouring pairs share a rail and every PMOS row shares its n-well with the one across the VDD rail. Every device is drawn with the `Canvas.mos` primitive at the height of the tallest device in its row, so that all pins of a row end on one track.

Sources on the row's own rail run straight into it. A device whose drain alone is on the rail is drawn with drain and source swapped, because netgen treats the two as one. Gates and drains on the row's own rail drop to the rail in their own column. A pin on the other rail (an NMOS gate on VDD, for example) reaches it through the nearest tied source of the other row, which is extended to its pin track, or through a single strap column at that row's end.

In the channel each net has one met2 track, and met1 runs from every pin to its track. Tracks are packed by the left-edge rule. Where both rows have pins of different nets in one column, the NMOS row's net takes the track nearer the NMOS row. When those constraints form a cycle, one pin of the PMOS row drops on met3 from its pin track instead. A net with pins in more than one pair climbs on a met3 column through the pairs between, and the supply rails of several pairs are joined on met3 at the cell's edges (VSS on the left, VDD on the right).

A cell can name its switching nets (`Cell.switching`, the nets that swing rail to rail every cycle, such as the switch drives of `dll_ctrl`). In a channel that holds switching nets and other signal nets, the switching nets are packed into a band of their own at the NMOS side or the PMOS side of the channel, or into one band at each side, and a VSS shield track on met2 runs between each band and the other nets. The split is chosen so that as few column constraints as possible point across a band. Those that do are broken on met3 like a cycle, and a plan that has no free met3 column for one is dropped. Each shield runs along the switching tracks to a cell edge, where a met1 column ties it to the NMOS rail. Supply nets may sit next to a switching track. Cells that name no switching nets are drawn exactly as before.

In `dll_ctrl` this moved the extracted coupling from the switch drives to the bias, cascode and summing nets from 66.2 fF in total to 27.2 fF (capacitance-only extraction), at the same 8 row pairs and 170 columns and 2.3 µm more height. The coupling that remains comes from met1 drops, met3 drops and risers that cross tracks, and from met1 and poly inside the rows. It is led by DN to VCN (1.8 fF), UP to DUMP (1.6 fF) and RST to SUMP (1.5 fF).

Every signal port runs along its track to the nearer left or right edge and is labelled there on met2. VDD and VSS are labelled on their met1 rails.

## Placement

Devices are placed in the order in which the cell lists them. A device is lined up with the first device of the other row that shares its gate, or else any net, so that a complementary pair sits in one set of columns. The generator changes that order in two cases.

| Case | What the generator finds | How it is drawn |
|---|---|---|
| Matched devices | one kind and size, and a shared source off the rails (a differential or steering pair), or a shared gate and source at more than the least length (a mirror) | side by side in one row, never split by a cut |
| Blocks listed alike | two or more consecutive blocks of at least six devices whose kinds, sizes and connections agree net for net (two flip-flops, two pump paths) | each copy in row pairs of its own, cut at the same places and never turned, with the logic that all copies drive placed between them |

Logic gates that share an input look like a mirror, which is why the mirror rule needs a device longer than the least length. If you want two stretches of the device list drawn alike, list them alike and back to back.

A cell too wide for one pair is cut into runs of the device list, and each run becomes a pair. The generator tries cuts into one to eight pairs in three ways (balanced widths, the fewest split nets, and the NMOS and PMOS lists cut apart), with odd pairs run right to left or not. It keeps the plan with the least wiring among those that fit the limits below, and one more pair must save a tenth of the wiring. When blocks are listed alike, only the plans that draw them alike compete, as long as one of them fits. If no plan routes, the PMOS rows are moved one or two columns to the right and the search runs again.

| Limit | Value |
|---|---|
| Width of a cell | 130 columns of 0.46 µm (59.8 µm), or what the widest matched group or device needs |
| Longest side over shortest | 2, or any when the cell is within 10 % of the width that its widest matched group or device needs |
| Wiring that one more pair must save | 10 % |
| Row pairs | at most 8 |

## What is refused

The generator stops with a message that names the device or port in these cases, and `isadel layout` exits with code 2.

- The cell has no devices, or is not an `isadel.circuit.Cell`.
- A device has a kind other than `n` or `p`.
- An NMOS bulk is not VSS, or a PMOS bulk is not VDD, because every device sits on its row's rail.
- A device is under 0.42 µm wide, under the least length of its kind, or has fewer than one finger.
- VDD or VSS is not a port, or a port reaches no device.

## Test cells

`tests/flat_cells.py` holds synthetic cells for the generator. You write their netlists and layouts with

```sh
.venv/bin/python tests/flat_cells.py --out build/flat
```

and sign them off with a configuration that copies the corners, `kind = "analog"` and `kit = "sky130"` from `signoff/dllcore.limits.toml` and lists the cells in `[library]` with `layout = "build/flat/{cell}.gds"`, `schematic = "build/flat/{cell}.spice"` and `parasitics = "rc"`, by `signoff run CONFIG --only drc,lvs,pex`. The named cells gave these figures (outline and wiring from the generator, area and wiring capacitance from signoff):

| Cell | Devices | Row pairs | Outline (µm) | Area (µm²) | Wiring (µm) | Wiring (fF) |
|---|---|---|---|---|---|---|
| flat_dffr, resettable flip-flop with a NAND in each latch | 28 | 3 | 10.12 × 17.48 | 186.4 | 156.2 | 42.0 |
| flat_mirror, wide-swing cascode mirror, L of 2 to 8 µm, up to 6 fingers | 8 | 2 | 39.56 × 10.12 | 414.4 | 155.3 | 58.9 |
| flat_ota5, five-transistor amplifier | 5 | 2 | 8.28 × 12.42 | 109.6 | 35.5 | 16.9 |
| flat_switch, transmission gate with half-size shorted dummies | 8 | 1 | 8.28 × 6.44 | 58.3 | 33.4 | 12.2 |
| flat_pfd, two flip-flops with a NAND reset and a delay | 68 | 3 | 26.68 × 23.46 | 642.7 | 628.7 | 123.2 |
| flat_rails, NMOS gate on VDD and PMOS gate on VSS | 3 | 1 | 3.68 × 6.90 | 29.1 | 16.3 | 5.7 |

All six pass DRC (the kit's KLayout deck and Magic), LVS and RC extraction. Nine more cells on nets drawn at random from fixed seeds (12 to 60 devices, widths of 0.42 to 3.5 µm, lengths up to 8 µm, 1 to 8 fingers, gates and drains on both rails) pass the same checks. Two of them (flat_mixed3 and flat_mixed4) hold so many devices of 8 fingers at 8 µm that eight pairs of 60 µm cannot take them, and they are drawn 97.5 µm wide. Random nets also cross pairs far more often than real circuits do, so their met3 columns can run out, which rules out some of the narrower plans.

In flat_pfd every inner net of one flip-flop has exactly the wiring of its copy. The outputs differ, UP with 43.1 µm and DN with 37.1 µm, because the reset NAND that reads both can sit beside only one of them. Note that the wiring of a switching net costs supply current at every edge, so a block with many devices should be listed so that gates which drive each other are close in the list.
