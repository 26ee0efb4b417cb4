# CI cost

`.ci/run` installs the Debian packages and the virtual environment, runs `make test`, builds the tables, netlists and layouts from source, checks the guard rings and runs `signoff run signoff/dllcore.toml` whole. It must end within 60 minutes on the machine that CI runs on, and the project aims at the same on two cores. The table gives the measured cost of each step, so that you can see what a new bench or fault will add.

| Step | Runs | Wall time, 8 cores | Wall time, 2 cores | Thread-minutes |
|---|---|---|---|---|
| Debian packages and virtual environment | | 40 s | 34 s | |
| `make test` (152 tests, with small tables and Monte Carlo runs of their own) | | 127 s | 152 s | |
| `make lut` (18 sweeps, 8 Monte Carlo runs) | 26 | 45 s | 135 s | 4.4 |
| netlists, layouts and guard-ring check | | 7 s | 7 s | |
| DRC, LVS and RC extraction of vcdl16 and vcdl15 | 2 cells | 24 + 9 + 50 s | 32 + 10 + 79 s | |
| vcdl_delay on the RC lines | 5 corners | 683 s | 1,836 s | 49 to 51 (9 to 11 a corner) |
| fault guard_ring_dll1 (layout rebuild and rule script) | 1 | 5 s | 6 s | 0.1 |
| whole run | | 15 min 13 s | 36 min 16 s | |

The eight-core figures come from `bash .ci/run` on a clean clone of commit 7a46de5 with an empty HOME, and the two-core figures from `taskset -c 0,1 bash .ci/run` on a clean clone of commit afbb158 with an empty HOME (exit code 0). The two commits differ only in documents and in the layout of the table builder's code. The thread-minutes of `make lut` are the sum in `build/lut/index.json`, and those of vcdl_delay are the times between each corner's deck and log in `build/signoff/dllcore/spec/vcdl_delay` (50.9 in the first run, 49.1 in the second). A blank cell was not measured apart.
