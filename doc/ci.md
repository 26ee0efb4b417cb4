# CI cost

`.ci/run` installs the Debian packages and the virtual environment, builds the tables, runs `make test`, sizes both lines from their committed calibration, builds the netlists and layouts from source, checks the guard rings, runs `signoff run signoff/dllcore.toml` whole, and then runs the schematic probe and the prediction check. It must end within 60 minutes on the machine that CI runs on, and the project aims at the same on two cores. The table gives the measured cost of each step, so that you can see what a new bench or fault will add.

| Step | Runs | Wall time, 8 cores | Wall time, 2 cores | Thread-minutes |
|---|---|---|---|---|
| Debian packages and virtual environment | | 24 s | TWO_SETUP | |
| `make lut` (18 sweeps, 8 Monte Carlo runs) | 26 | 40 s | TWO_LUT | 4.1 |
| `make test` | | 100 s | TWO_TEST | |
| `make -j2 size` (one calibration round of 15 chain runs per line) | 30 | 51 s | TWO_SIZE | about 2.3 |
| netlists, layouts and guard-ring check | | 4 s | TWO_LAYOUT | |
| DRC, LVS and RC extraction of vcdl16 and vcdl15 | 2 cells | 18 + 4 + 29 s | TWO_DRC | |
| vcdl_delay on the RC lines (c1, c3 and lk) | 5 corners | 428 s (the spec check) | TWO_SPEC | 33.6 (6.5 to 7.2 a corner) |
| fault guard_ring_dll1 (layout rebuild and rule script) | 1 | 3 s | TWO_FAULT | 0.1 |
| schematic probe, 30 samples of each line | 6 | 184 s with the check | TWO_PREDICT | 4.4 |
| prediction check, schematic part | 10 | | | 1.6 |
| whole run | | 13 min 56 s | TWO_WHOLE | |

The eight-core figures come from `bash .ci/run` on a clean clone of commit f82cb5c with an empty HOME. That run ended with exit code 1, because two pending rows of that commit had keys that the locked list does not allow; every step ran, and the next commit moved those notes into allowed rows without changing any step. The two-core figures come from `taskset -c 0,1 bash .ci/run` on a clean clone of commit COMMIT with an empty HOME. The thread-minutes of `make lut` are the sum in `build/lut/index.json`. The vcdl_delay figure is the sum of the five corners' ngspice runs (the time between each corner's deck and its log) in the `signoff run` of commit 345a1b9 on six cores: 400 s at tt, 389 s at ss_cold, 394 s at ss_hot, 429 s at ff_cold and 405 s at ff_hot. The probe and check figures are the thread-minutes that the two tools print. A blank cell was not measured apart.

`make size-cold`, which searches the input drive and the calibration from the start, is not part of CI. It took about 8 minutes for the two lines in parallel on eight cores, most of it in five or six calibration rounds of 15 chain runs for each line.
