# isadel

isadel sizes, netlists and lays out low-power delay-locked loop control cores on the SKY130 open PDK (sky130A). Its first block is `dllcore`, the pair of delay-locked loops behind a vernier TDC: DLL-1 with 16 current-starved cells and DLL-2 with 15, two dummies each, locked to a 100 MHz reference at 1.2 V, built from nfet_01v8_lvt and pfet_01v8_lvt. This release holds the device tables, the sizing of the delay lines, the two delay lines `vcdl16` and `vcdl15`, the phase detector `pfd` and the charge pump of the control cell `dll_ctrl`, each drawn and run through sign-off with RC extraction. The rest of the core, and every figure that is not met yet, is listed in `signoff/pending`.

## Quick start

You need the machine's EDA tools on `PATH` (ngspice, Magic, Netgen, KLayout), the kit under `$PDK_ROOT/sky130A`, Python 3.11 (laygo2 does not run on 3.12), and the sign-off command `signoff`, which the project needs but does not ship. On a fresh machine, these two commands set up and run the main job, and run the tests:

```sh
make            # virtual environment, device tables, sizing, netlists, layouts, guard-ring and implant checks, signoff run
make test       # unit tests, after building the device tables if they are missing
```

`make` ends with `signoff run signoff/dllcore.toml`, and `doc/ci.md` gives the time that each step takes. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, which is the state of this release.

## Commands

| Command | What it does |
|---|---|
| `isadel lut --kit sky130A --dev nfet_01v8_lvt pfet_01v8_lvt --vdd 1.2` | builds the gm/ID, capacitance and junction tables and the Pelgrom coefficients into `build/lut/` |
| `isadel size vcdl --cells 16 --dummies 2 --fref 100e6` | sizes vcdl16 by C·V/I from the tables and writes `params/vcdl16.yaml`, `params/vcdl16.lock.spice`, `netlists/vcdl16.spice` and the report `reports/size_vcdl16.md` (and `.json`); `--cells 15` does the same for vcdl15 |
| `isadel netlist vcdl16 vcdl15 pfd dll_ctrl` | writes the SPICE netlists of the lines, the PFD and the control cell from `params/CELL.yaml` |
| `isadel layout vcdl16 vcdl15 pfd dll_ctrl` | draws, places and routes the cells into `build/gds/` from the same parameter files; `pfd` and `dll_ctrl` are drawn by the flat generator (`doc/flat_layout.md`) |
| `isadel predict` | compares every prediction of the sizing reports with ngspice on the written netlists and with the extracted lines of the last signoff run |
| `python tools/vcdl_probe.py` | the schematic probe: a 30-sample Monte Carlo run of each sized line (DNL, slow-end spread, supply current) |
| `python tools/cp_characterise.py --work DIR` | the charge pump's schematic characterisation at the five corners, 30 mismatch samples and the common-mode runs, into `reports/cp.md`; `doc/dll_ctrl.md` describes the cell |
| `python tools/cell_study.py` | runs the candidate sizes of the starved-plus-restoring cell in `params/cell_study.yaml` as short chains at the five corners and over 15 mismatch seeds, into `reports/cell_study.md`; `doc/cell_study.md` gives the results |
| `python tools/wiring.py` | extracts the present layouts with `signoff extract` and writes the wiring of each switching net to `params/wiring.yaml`, which the sizing reads |
| `isadel signoff dllcore` | runs `signoff run signoff/dllcore.toml` unchanged |
| `python -m isadel.checks.guardring build/gds/vcdl16.gds --top vcdl16` | the guard-ring rule (every delay cell inside a closed p+ ring tied to VSS) |
| `python -m isadel.checks.implant build/gds/pfd.gds --top pfd` | the implant enclosure rules nsd.5a and psd.5a (diffusion and tap enclosed by their nsdm or psdm by at least 0.125 µm, except on a butting edge), which signoff's DRC does not check on this machine; `make check-implant` runs it on every cell |
| `isadel size ota`, `isadel bench`, `isadel views` | not built yet; they exit with a message and stand in `signoff/pending` |

Inside the tree, run the package as `.venv/bin/python -m isadel.cli ...`. The Makefile does so, because a planted fault patches a copy of the tree and must run that copy's code.

## Device tables

`isadel lut` sweeps each device in ngspice over L, W, VGS, VDS and VSB at the tt, ss and ff models and at −40, 27 and 85 °C, one corner and temperature per ngspice run. The runs are spread over the cores that the process may use (`--jobs` sets the number), each in its own folder with one ngspice thread, and a line is printed as each one ends. The grid is listed below.

| Axis | Points |
|---|---|
| L (um) | nfet_01v8_lvt 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8; pfet_01v8_lvt 0.35 to 8 |
| W (um) | 0.42, 1, 2, 4, because the kit's models are binned in W |
| VGS | 0 to 1.3 V in 25 mV steps (5 % over the supply, rounded up) |
| VDS | 0 to 1.3 V in 50 mV steps |
| VSB | 0, 0.2 and 0.4 V |

Each table `build/lut/DEVICE/CORNER_TEMPC.npz` holds ID, gm, gds, gmb, Vth, Cgg, Cgs, Cgd and Cdd, and the drain junction capacitance per um² of area, per um of perimeter and per um of gate edge against the drain-bulk voltage. Magnitudes are stored, so a pfet reads like an nfet. `isadel.lookup.Table` derives gm/ID, ft, intrinsic gain and current density, and interpolates in the manner of the gm/ID starter kit's lookup, for example the VGS or the width that gives a gm/ID, L and drain current. A Monte Carlo sweep of the kit's `tt_mm` models (60 fixed seeds, one `setseed` and `reset` per sample, four areas per device) gives the Pelgrom coefficients of threshold and current factor in `build/lut/pelgrom.json`, and `build/lut/index.json` records the corners, the temperatures and the seconds of every run. The tables take about 110 MB and are built in CI, never committed. `make lut` builds them in about 1 minute on eight cores and about 2.5 minutes on two (5 thread-minutes). If a run fails or the input is wrong, the command exits with code 2 and leaves no table behind. `doc/lut.md` gives the coefficients and the timing of the tables.

## Layout flow

Primitives (MOS devices with fingers and contacts, substrate and well taps, guard rings and vias) are drawn with `klayout.db`. They become laygo2 templates on the project's own grid files in `tech/sky130`, and laygo2 places and routes them. A MOS device's implant runs 40 nm past the right edge of its cell, because the last diffusion stripe ends 85 nm from that edge and the implant must enclose it by 0.125 µm where the row ends or a narrower device follows. A small exporter writes laygo2's objects through `klayout.db`, because laygo2's own GDS export needs gdspy. GDS files are built, never committed.

The lines have a generator of their own (`isadel/layout/generators/vcdl.py`). The flat blocks (`pfd`, `dll_ctrl`) are drawn from their parameter files by the flat generator (`isadel/layout/generators/flat.py`), in row pairs with a routing channel between NMOS and PMOS. `doc/flat_layout.md` describes how it places and routes a cell, which cells it refuses, and its results on the synthetic cells of `tests/flat_cells.py`.

## Specification

`signoff/dllcore.limits.toml` is the locked specification, copied unchanged with `rsync -rl --exclude pending ../shared/lock/ .`. `signoff/dllcore.toml` includes it and adds the project's cells, benches and faults. The committed netlists in `netlists/` are generated by `isadel netlist`, and the committed sizes in `params/` by `isadel size vcdl`. Both must equal the ones built in CI, which sizes each line again from the calibration recorded in its committed report (`make size`). `make size-cold` searches the input drive and the calibration from the start.

## Sizing the lines

`isadel size vcdl` sizes one line by τ = k · C · VDD / I. C is the switched capacitance of the cell's inner node and tap node, taken from the tables (gates and drain junctions of the input pairs and the tap load, averaged over a full swing) plus the wiring of each net in `params/wiring.yaml`. I is the current of the starving and constant devices from the tables, with the input device in series. The tool places the constant devices for a slow end near the 1.8 T bound, the starving devices for the lock delay at VCN = VCP = VDD/2 at tt, and the input pair for the mismatch rule and for a fully-on current of a chosen multiple of the stage current (the input drive). It then simulates a four-cell chain of the sized cell, with the same wiring as capacitors, at every corner and at the slow end, the middle and the fast end of the control, fits k and the input device's weight at tt, and keeps each corner's remaining error as a correction. Sizing and simulation alternate until a run agrees with the calibration that the sizes were made with, within 3 %. The input drive is raised until the simulated fast end meets the range rule at every corner. `doc/vcdl.md` describes the rules and the results.
