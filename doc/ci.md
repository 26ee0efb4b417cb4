# CI cost

`.ci/run` installs the Debian packages and the virtual environment, runs `make test`, builds the tables, netlists and layouts from source, checks the guard rings and runs `signoff run signoff/dllcore.toml` whole. It must end within 60 minutes on the machine that CI runs on, and the project aims at the same on two cores. The table gives the measured cost of each step, so that you can see what a new bench or fault will add.

| Step | Runs | Wall time, 8 cores | Wall time, 2 cores | Thread-minutes |
|---|---|---|---|---|
| Debian packages and virtual environment | | 40 s | 34 s | |
| `make test` (152 tests, with small tables and Monte Carlo runs of their own) | | 127 s | 152 s | |
| `make lut` (18 sweeps, 8 Monte Carlo runs) | 26 | 45 s | 135 s | 4.4 |
| netlists, layouts and guard-ring check | | 7 s | 7 s | |
| DRC, LVS and RC extraction of vcdl16 and vcdl15 | 2 cells | 24 + 9 + 50 s | 32 + 10 + 79 s | |
| vcdl_delay on the RC lines (c1, c3 and lk) | 5 corners | | | 37.7 (7.1 to 8.0 a corner) |
| fault guard_ring_dll1 (layout rebuild and rule script) | 1 | 5 s | 6 s | 0.1 |
| whole run | | 15 min 13 s | 36 min 16 s | |

The eight-core figures come from `bash .ci/run` on a clean clone of commit 7a46de5 with an empty HOME, and the two-core figures from `taskset -c 0,1 bash .ci/run` on a clean clone of commit afbb158 with an empty HOME (exit code 0). The two commits differ only in documents and in the layout of the table builder's code. The thread-minutes of `make lut` are the sum in `build/lut/index.json`, and the whole-run times include the first release's vcdl_delay bench (three points of 36, 30 and 26 ns at the buffered taps), which took 49 to 51 thread-minutes there. A blank cell was not measured apart.

The vcdl_delay figure was measured on its own, on a clean clone of commit a337727 with its netlists and layouts built from that commit, by `taskset -c 0 signoff sim signoff/dllcore.toml vcdl_delay --corner CORNER` for tt, ss_hot and ff_hot, and the same command with `taskset -c 1` for ss_cold and ff_cold, on the extracted lines. Each corner's ngspice run (the time between its deck and its log) took 457 s at tt, 463 s at ss_cold, 432 s at ss_hot, 482 s at ff_cold and 425 s at ff_hot, 2,259 s in all. Each `signoff sim` call took about 45 s more for extraction and set-up (503, 506, 477, 527 and 469 s in all). A schematic run of the same deck at tt takes 21 s.
