# Device tables

The sizing commands read their device figures from tables that `isadel lut` builds with ngspice from the kit's own models, so that every gm/ID, capacitance and mismatch figure of a sizing report can be traced to one run. The tables cover nfet_01v8_lvt and pfet_01v8_lvt at the tt, ss and ff models and at −40, 27 and 85 °C. Their grid and files are described in the README.

## Operating point

Every L and W of the grid is placed in one deck, all devices on the same gate, drain and bulk nodes, and one DC sweep of VDS and VGS is run for each VSB. The BSIM4 quantities are read from ngspice's operating-point vectors (`@m...[gm]` and the like), which ngspice also fills during a DC sweep. Cgs and Cgd are stored with their sign turned, so all capacitances are positive. Cdd is the intrinsic drain capacitance of BSIM4 and leaves out the junction, which is held in its own table.

You read a table as in the gm/ID starter kit:

```python
from isadel.lookup import Table
nfet = Table.load("build/lut", "nfet_01v8_lvt", corner="tt", temp=27)
nfet.at("gm_id", l=0.5, w=1.0, vgs=0.6, vds=0.6)          # 16.1 /V
nfet.vgs_for(12.0, l=0.5, w=1.0, vds=0.6)                 # 0.665 V
nfet.width_for(12.0, l=0.5, current=8e-6, vds=0.6)        # 1.37 um
nfet.junction(0.6)                                        # F per um^2, um and um of gate edge
```

Quantities that scale with W are interpolated per um of width. A point outside the grid raises an error rather than extrapolating. The lookup by gm/ID uses the strong-inversion side of the gm/ID peak.

In `tests/test_lut.py::test_table_matches_direct_op`, a table built by the test (tt, 27 °C) gives the same gm/ID and Cgg as a direct operating-point run within 0.01 % on a grid point (nfet_01v8_lvt at 1/0.5 um, VGS = VDS = 0.6 V: 16.12 /V and 2.252 fF; pfet_01v8_lvt: 6.93 /V and 2.560 fF). Between grid points (1.5/0.6 um, VGS = 0.61 V, VDS = 0.55 V) that small table, with L at 0.35, 0.5 and 0.75 um only, is within 3.2 %. The full grid is finer in L.

## Junctions

Three probe devices of 1/0.5 um at each corner carry only the gate edge, 10 um² more drain area, or 20 um more drain perimeter. The differences of their drain-bulk capacitance give the capacitance per um², per um of perimeter and per um of gate edge against the drain-bulk voltage. At tt, 27 °C and zero bias the tables give the following values, which agree with cjs, cjsws and cjswgs of the model cards.

| Device | Area (fF/um²) | Perimeter (fF/um) | Gate edge (fF/um) |
|---|---|---|---|
| nfet_01v8_lvt | 1.207 | 0.032 | 0.172 |
| pfet_01v8_lvt | 0.768 | 0.092 | 0.240 |

The netlists of the lines carry AD, AS, PD and PS from the drawn finger geometry (`isadel/geometry.py`), with PD and PS counting the gate edge, because the models run with perMod = 1.

## Mismatch

The kit models mismatch as a threshold shift of sw_mm_vth0 / sqrt(W·L·mult) for each device, with no separate term for the current factor. The sweep places four sizes of each device in one deck on the `tt_mm` section and draws 60 samples (seeds 1000 to 1059), each after its own `setseed` and `reset`. Vth and gm are read at VGS = VDD and VDS = 50 mV. The Pelgrom coefficient is that of one device, σ = A / sqrt(W·L), pooled over the four sizes. The figure for a pair of devices is √2 times larger.

| Device | A_VT (mV·um) | A_β (%·um) | Kit's sw_mm_vth0 (mV·um) | σVth at the smallest size, fit | σVth, direct 60-sample run |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 5.77 | 0.11 | 5.456 | 23.0 mV at 0.42/0.15 um | 23.67 mV |
| pfet_01v8_lvt | 11.51 | 0.32 | 10.89 | 30.0 mV at 0.42/0.35 um | 30.92 mV |

The coefficients come from `make lut` in the CI run of commit 7a46de5, and match the 60-sample table built by `tests/test_lut.py`. The direct runs are the ones of `tests/test_lut.py::test_pelgrom_against_direct_run`, which uses seeds 1 to 60 and VGS = 0.6 V. The plan's earlier 60-sample figures were 23.7 mV and 27.5 mV. A_β is small because the current factor moves only through the threshold's effect on mobility, so A_VT is the coefficient that matters for the delay cells.

Note that a multi-finger device written as `m=nf` alone gets the spread of a single finger, because ngspice does not pass `m` to the models' `mult`. The netlist therefore writes `mult` equal to `m`.

## Run time

The tables cost about 5 thread-minutes (18 sweeps of about 13 s, of which about 6.5 s is loading the models, and 8 Monte Carlo runs of about 9 s). `build/lut/index.json` lists the seconds of every run. In the CI run of commit 7a46de5 on eight cores, `make lut` took 45 s and 4.4 thread-minutes.

`tools/lut_benchmark.py` times the 18 sweeps (both devices, nine corner and temperature pairs, no Monte Carlo part) with `isadel lut` on two cores against one ngspice process that runs the same grid serially on one core. The serial deck loads each corner once, with both devices in one circuit, and sets each temperature with `option temp`. `tests/test_lut_benchmark.py` checks that its sweeps equal the tool's.

| Run (`python tools/lut_benchmark.py --cores 0,1 --serial-core 0`, commit 7a46de5) | Wall time |
|---|---|
| `isadel lut --samples 0 --jobs 2` under `taskset -c 0,1` | 102 s |
| one serial ngspice run of the same grid under `taskset -c 0` | 194 s |
| ratio | 1.89 |

The tables without the Monte Carlo part took 80.8 MB with L up to 3 um. L now reaches 8 um (4, 6 and 8 um were added for long bias devices), and `make lut` on eight cores wrote 108.7 MB in 29 s (2.8 thread-minutes, the run of 20 December on the eight-core machine, commit 0e85c14's grid). A first version of the serial deck loaded one circuit for each of the 18 runs, and ngspice took longer to load each further circuit (about 22, 46, 72 and 96 s for the second to the fifth), so that version was stopped and the serial deck loads each corner once.
