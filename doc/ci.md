# CI cost

`.ci/run` installs the Debian packages and the virtual environment, builds the tables, runs `make test`, sizes both lines from their committed calibration, builds the netlists and layouts from source, checks the guard rings and the implant enclosures, runs `signoff run signoff/dllcore.toml` whole, and then runs the schematic probe and the prediction check. It must end within 60 minutes on the machine that CI runs on, and the project aims at the same on two cores. The table gives the measured cost of each step, so that you can see what a new bench or fault will add.

| Step | Runs | Wall time, 8 cores | Wall time, 2 cores | Thread-minutes |
|---|---|---|---|---|
| Debian packages and virtual environment | | 24 s | 20 s | |
| `make lut` (18 sweeps, 8 Monte Carlo runs) | 26 | 40 s | 116 s | 4.1 |
| `make test` | | 100 s | 157 s | |
| `make -j2 size` (one calibration round of 15 chain runs per line) | 30 | 51 s | 86 s | about 2.3 |
| netlists, layouts and guard-ring check | | 4 s | 5 s | |
| DRC, LVS and RC extraction of vcdl16 and vcdl15 (pfd and dll_ctrl since commit be88706: 25 + 9 + 46 s for all four on eight cores) | 2 cells | 18 + 4 + 29 s | 41 + 7 + 50 s | |
| vcdl_delay on the RC lines (c1, c3 and lk) | 5 corners | 428 s (the spec check) | 1,385 s (the spec check) | 33.6 (6.5 to 7.2 a corner) |
| vcdl_delay on the RC lines (c1, c3, lk and lc, since commit 8b5a66f) | 5 corners | | | 73.7 (14.3 to 15.4 a corner) |
| pfd bench on the RC pfd | 5 corners | | | 1.3 (16 s a corner) |
| cp bench on the RC dll_ctrl | 5 corners | | | 12.5 (150 s a corner) |
| offset bench on the RC pfd and dll_ctrl | 30 samples at tt | | | 47.2 (94 s a sample) |
| fault guard_ring_dll1 (layout rebuild and rule script) | 1 | 3 s | 3 s | 0.1 |
| implant check of the four cells, and fault implant_at_cell_edge (pfd layout rebuild and implant check) | 1 | 1 s and 2 s | | under 0.1 |
| schematic probe, 30 samples of each line | 6 | 184 s with the check | 177 s with the check | 4.4 |
| prediction check, schematic part | 10 | | | 1.6 |
| whole run | | 13 min 56 s | 32 min 36 s | |

The eight-core figures come from `bash .ci/run` on a clean clone of commit f82cb5c with an empty HOME. That run ended with exit code 1, because two pending rows of that commit had keys that the locked list does not allow. Every step ran, but the tests ran before the tables and skipped the 12 that need them. The next commit, 680d295, moved those notes into allowed rows and builds the tables before the tests. The two-core figures come from `taskset -c 0,1 bash .ci/run` on a clean clone of commit 680d295 with an empty HOME (exit code 0). The same commit ran in 17 min 57 s on six cores (`taskset -c 2-7`, exit code 0), at the same time as the two-core run. The thread-minutes of `make lut` are the sum in `build/lut/index.json`. The vcdl_delay figure is the sum of the five corners' ngspice runs (the time between each corner's deck and its log) in the `signoff run` of commit 345a1b9 on six cores: 400 s at tt, 389 s at ss_cold, 394 s at ss_hot, 429 s at ff_cold and 405 s at ff_hot. The probe and check figures are the thread-minutes that the two tools print. The lc point added a 31 ns run at each corner's own lock controls to the 79 ns of c1, c3 and lk. Its row comes from `signoff sim signoff/dllcore.toml vcdl_delay -j 4` on commit 8b5a66f on eight cores, four corners at a time, with other work on the machine (load average about 4.5). The five runs took 900 s at tt, 880 s at ss_cold, 856 s at ss_hot, 925 s at ff_cold and 858 s at ff_hot, and the whole command 1,794 s. The `signoff run signoff/dllcore.toml --only drc,lvs,pex,spec -j 4` of commit e58277a, with the other benches beside it, took 906, 886, 858, 961 and 1,074 s for the same corners (78.1 thread-minutes). Both runs are more than twice the 400 s a corner of commit 345a1b9, and most of that is the load on the machine. The tt deck of the `signoff sim` run, run again by ngspice alone with `rusage` after each transient (load average 8 to 15), took 918 s, of which the lc transient took 225 s and the c1, c3 and lk transients together 566 s. So lc adds about 40 % to the analysis time, as its 31 ns add 39 % to the simulated time, which on the machine of the 345a1b9 run would be about 530 s a corner, or about 44 thread-minutes for the five corners (an estimate, not a measurement). A blank cell was not measured apart. The implant row was timed with `time` on eight cores on the tree of the commit that added the check (issue 30): 1.0 s for the four checks on the built cells and 1.8 s for the fault's build and command in a patched copy. In `signoff run signoff/dllcore.toml --only faults` both faults together took 4 s.

`make size-cold`, which searches the input drive and the calibration from the start, is not part of CI. It took about 8 minutes for the two lines in parallel on eight cores, most of it in five or six calibration rounds of 15 chain runs for each line.

The pfd, cp and offset rows come from the `make signoff` run of commit be88706 on eight cores (spec check 890 s, whole `make signoff` 15 min 21 s), as the time between each run's deck and its log. In that run the vcdl_delay corners took 548 s each, against about 400 s in the run of commit 345a1b9, because eight ngspice runs shared the cores with the offset samples.
