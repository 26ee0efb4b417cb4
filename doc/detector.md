# Detector path

Each loop compares the detector outputs of its line's tap 0 and tap N in a tri-state phase detector (`pfd`) and turns the difference into charge on the two summing nodes of its control cell (`dll_ctrl`). At lock, UP and DN both pulse once a period for the PFD's reset time, and the loop settles at the skew between the two detector edges at which the net charge per period is zero. That skew is the static phase error that the detector path adds to the line. This page covers the three benches that measure it, the project's code behind them, and the figures of this release. The PFD itself is described in `reports/pfd.md` and the pump in `doc/dll_ctrl.md`.

## Benches

| Bench | Cells | What it prints |
|---|---|---|
| `benches/pfd.sp` | `pfd`, driven through two of the line's tap buffers with the extracted detector routes of vcdl16 | `reset_ps` (UP and DN width at zero skew), `dead_zone_ps`, `offset_ps` (UP width less DN width at zero skew), `gain`, `idd_ua` at 100 MHz with 3 fF on each output, `arm_ok` |
| `benches/cp.sp` | `dll_ctrl`, summing nodes held at VCM_IN by `Vsump` and `Vsumn` | charge per UP and DN pulse on each node, `q_both_fc` with UP and DN high together for 100 ps, `q_mismatch_pct`, `phase_err_ps` (the skew that cancels `q_both_fc`), `pair_err_ps`, `icp_ua`, `idd_ua` |
| `benches/offset.sp` | two tap buffers, `pfd` and `dll_ctrl` | `skew_ps`, the skew of zero net charge, and its three terms `term_pump_ps`, `term_cm_ps` and `term_timing_ps`, in every one of 30 mismatch samples at tt |

The offset bench drives the two buffer inputs with ramps of 720 ps rising and 580 ps falling, the 0 to 100 % times that match the 10 to 90 % times of a vcdl16 tap at the tt lock controls (578 ps and 467 ps in a schematic run). The summing nodes are tied through the ammeters `Vsump` and `Vsumn` to one node with 1 pF to ground, so their difference is held at zero while the pump's own common-mode loop sets their mean, which stays within a few millivolts of VCM_IN over the run. Cycle 0 arms the PFD, cycle 1 settles, and cycles 2 to 7 put the FB edge −120, −40, −10, +10, +40 and +120 ps after the REF edge. `benches/offset_post.py` then works out, from the waveforms that the deck writes:

- the net charge of each measured period, `∫(i(vsump) − i(vsumn)) dt` over 10 ns;
- the skew of zero net charge, by linear interpolation in the neighbouring pair of skews whose charges change sign nearest to zero skew (a sample without a sign change fails and says so);
- the timing term, the skew at which the UP and DN pulses are equally wide at mid-supply;
- the common-mode term, the quiet difference current after the pulses times the period, over the slope of net charge against skew;
- the pump term, what remains of the skew after the other two.

The charges, widths and the zero search are in `isadel/measure.py`, and `isadel/cpcharge.py` integrates the pump bench's charges again from its waveforms. Their tests (`tests/test_measure.py`, `tests/test_offset_post.py`, `tests/test_cpcharge.py`) hold each figure against a hand calculation on synthetic waveforms: 5 % stronger DN paths move the zero by 5 ps at a 100 ps reset, 0.25 nA of quiet current into SUMP moves it by −2.5 ps at 0.5 µA, and an UP path 3 ps slow needs FB 3 ps later.

## Results

The figures below come from the signoff run of commit be88706 (`make signoff` on eight cores), on the extracted cells with RC parasitics, unless a row names a schematic run.

### PFD

`signoff sim signoff/dllcore.toml pfd` on the extracted pfd, with the bench of commit d022569:

| Corner | Reset width (ps) | Offset (ps) | Dead zone (ps) | Gain | Supply (µA) | Arming |
|---|---|---|---|---|---|---|
| tt | 930 | −91.0 | 0 | 0.95 | 8.30 | 1 |
| ss_cold | 1552 | −131.8 | 0 | 0.85 | 7.78 | 1 |
| ss_hot | 1487 | −138.5 | 0 | 0.94 | 7.86 | 1 |
| ff_cold | 611 | −61.2 | 0 | 0.97 | 8.67 | 1 |
| ff_hot | 669 | −64.7 | 0 | 1.06 | 10.54 | 1 |

These figures hold with 3 fF on each output. With the extracted `dll_ctrl` as the load, as in the core, the current and the reset pulse are about twice as large, and at ss_cold and ss_hot an output stays high through whole periods when the REF and FB edges are about 1 ns apart.

The dead zone is cleared and the arming works at every corner, but the supply current is more than three times the 2.5 µA budget and the reset pulse six to fifteen times the planned 100 ps. On the schematic the same cell gives 387 ps and 3.82 µA at tt (`reports/pfd.md`). The difference is the flat layout's wiring (370 µm in a cell of 531 µm²) on nodes that switch every cycle. The offset includes the 0.46 fF by which the vcdl16 detector routes differ; with equal routes the schematic's offset is under 1 ps (`tests/test_pfd.py`).

A second PFD with one common reset node was tried. On the schematic it cut the σ of the zero-charge skew from 49 ps to 39 ps, at 449 ps of reset and 4.31 µA. Extracted, its DN output rose to only 0.52 V in the offset bench, and at tt its reset lasted 1200 ps at 9.6 µA, so the release keeps the first design (finding N16 in `doc/design_review.rst`).

### Pump

`benches/cp.sp` in the `make signoff` run of commit be88706, on the extracted dll_ctrl. Charges are per pulse, in fC.

| Corner | UP into SUMP | DN into SUMN | Both for 100 ps | I_CP (µA) | Supply (µA) | Phase error (ps) |
|---|---|---|---|---|---|---|
| tt | 0.128 | 0.265 | 0.0361 | 0.286 | 2.09 | 63.2 |
| ss_cold | 0.385 | 0.391 | −0.0037 | 0.406 | 2.01 | 4.59 |
| ss_hot | 0.365 | 0.374 | −0.0031 | 0.379 | 2.08 | 4.04 |
| ff_cold | 0.009 | 0.276 | 0.101 | 0.430 | 2.10 | 118 |
| ff_hot | 0.024 | 0.254 | 0.0769 | 0.408 | 2.38 | 94.2 |

The supply current meets the 2.5 µA budget at every corner. The charges do not: on the schematic each 1 ns pulse moves 0.486 to 0.511 fC at every corner and the phase error is under 0.003 ps (`reports/cp.md`). In the extracted cell the wiring of the sources' output nodes and the coupling left from the switch drives (27 fF in all, N17) upset the sources for about 1.5 ns after each edge, and the dump buffer lets DUMP move by tens of millivolts, so part of each short pulse's charge lands in DUMP. The hand check of the charge per pulse, I_CP times the width, holds on the schematic within 5 % (`tests/test_dll_ctrl.py`).

Over 30 mismatch samples on the schematic the pump alone asks for a phase error of σ 12.3 ps and at worst 52.5 ps, almost all of it from the steering switches' channel charge (N15), against the plan's 5 ps for the pump paths.

### Offset over 30 samples

`signoff sim signoff/dllcore.toml offset` (30 samples of the tt_mm models, seeds as signoff draws them) on the extracted cells of commit d022569, and the same bench on the schematic netlists through a configuration that lists `pfd` and `dll_ctrl` without layouts (`signoff sim CONFIG offset --schematic --samples 30`, the common-reset variant not included):

| Figure | Schematic | Extracted |
|---|---|---|
| Samples with a zero of net charge within ±120 ps | 30 | 16 |
| Zero-charge skew, σ and worst | 49.1 ps, −106.2 ps | −4.3 to +105.6 ps over the 16 |
| Samples within the 15 ps row | not counted | 5 |
| Timing term (buffers and PFD), σ | 48.7 ps | |
| Pump term, σ | 12.1 ps | |
| Common-mode term, σ | 0.34 ps | |
| Slope of net charge against skew over 2 × I_CP | 2.0 to 5.2 | 7.9 to 13.9 |

The row offset_skew therefore stands in `signoff/pending`. On the extracted cells the three terms lose their meaning, because the pump's charge per pulse depends on the pulse width far more than I_CP does, and the quiet current after the pulses still carries the sources' recovery. The plan budgets 11.5 ps for the three terms together. The timing term alone is ten times that on the schematic, so the PFD and the detector edges come first in the next revision of this path.
