=============
Design review
=============

The dllcore block holds two delay-locked loops that share the 100 MHz
reference. DLL-1 locks 16 active cells to 625.0 ps each and DLL-2 locks 15
cells to 666.7 ps, which gives a vernier step of 41.667 ps. Before any of it
was drawn, the plan of the block was read against the specification for
ordinary operation (O), for limits, errors and mode changes (L) and for
budgets (B). Every finding in the table below was accepted, and the plan was
changed as its fix says. This release sizes, draws and signs off the two lines
vcdl16 and vcdl15 (sizes from ``isadel size vcdl``, netlists written from
``params/vcdl16.yaml`` and ``params/vcdl15.yaml``, layout by ``isadel
layout``, DRC, LVS and RC extraction by ``signoff run
signoff/dllcore.toml``, the vcdl_delay bench, the guard-ring rule script,
the schematic probe and the prediction check). It also draws the PFD
``pfd`` and the charge pump of ``dll_ctrl`` and runs them through DRC, LVS,
RC extraction and the pfd, cp and offset benches. Where an entry says "not built yet", you will find no check of
that finding in this release, and the entry names what will cover it.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - O1
     - The common-mode trim acts on the CP sources, whose current reaches the
       summing nodes only during the 150 ps pulses (1.5 % of the period). In
       an AC run with UP and DN low the loop is open, and with both high its
       gain is 36.5 dB too high, so no phase margin can be read.
     - high
     - The input common mode is corrected by a continuous, matched pair of
       always-on currents (tens of nA) into both summing nodes, driven by the
       common-mode amplifier. The CP sources have a fixed bias.
     - The pair is built in ``dll_ctrl``: a fixed PMOS pair and a controlled
       NMOS pair of about 0.62 nA a node at tt, driven by a common-mode
       amplifier on the mean of SUMP and SUMN (``doc/dll_ctrl.md``). With
       0.15 pF on each summing node the mean settles from 30 mV off with one
       time constant of 23 to 32 µs and no overshoot at every corner
       (``tools/cp_characterise.py``, ``reports/cp.md``). Not built yet:
       ``benches/cmfb.sp``, which breaks this path with UP and DN low.
   * - O2
     - A 2.2 fF PFD input on an unbuffered 6 fF tap slows the last cell by
       24 %, a DNL of 0.22 in every sample. A buffer on tap N alone makes the
       line lock short by the buffer delay of 20 to 40 ps instead.
     - high
     - The same tap buffer is placed on tap 0 and on every active tap of both
       lines, and both PFD inputs come from matched buffer outputs.
     - The netlist generator places one tap buffer on tap 0 and on each
       active tap (17 in vcdl16, 16 in vcdl15), and the vcdl_delay bench runs
       the buffered lines in the CI run of commit 4b78aab (``bash .ci/run`` on two cores). The PFD inputs are not built yet:
       ``benches/lock.sp`` and ``benches/dnl.sp``.
   * - O3
     - At W/L = 1/1.5 µm and 0.6 V on both controls, the NMOS runs at gm/ID
       12.6 and the PMOS at 8.4, because their thresholds differ (0.476 V
       against 0.383 V). With 4.4 mV of σ(Vth) the cell spread is 3.3 %, and
       4σ is 0.13, above the DNL limit of 0.1.
     - high
     - Each starving device is sized from its own gm/ID at its own lock
       point, and the claim of equal overdrive from VCP + VCN = VDD is
       dropped.
     - ``isadel size vcdl`` looks up each starving device's current and
       gm at its own gate voltage (VCN and VCP = VDD − VCN differ at every
       lock point, for example 0.559 V and 0.641 V at tt), and its DNL
       prediction weighs each device by its own gm/ID
       (``reports/size_vcdl16.md``, σ 1.61 %). The schematic probe
       (``tools/vcdl_probe.py``, 30 seeds at the tt lock controls) measured
       2.57 % on rising edges, so the prediction misses and the rule is not
       met (the rows dnl_dll1 and dnl_dll2 in ``signoff/pending`` say so).
       Not built yet: ``benches/dnl.sp``.
   * - O4
     - In a series-switched pump, a source that is switched off drains its
       3 fF node to the rail within 0.45 ns. At the next pulse it dumps
       2.25 fC (PMOS) or 1.35 fC (NMOS) against 0.75 fC of pump charge, and a
       5 % path mismatch then gives 25 ps of phase error.
     - medium
     - A current-steering pump is used. Its sources stay on and are steered
       to the summing node or to a dump node that a unity-gain buffer holds
       at the summing-node voltage, with half-size dummy switches.
     - The current-steering pump is built in ``dll_ctrl``. On the schematic,
       ``benches/cp.sp`` gives 0.486 to 0.511 fC per 1 ns pulse and a path
       mismatch within 0.16 % at every corner (``reports/cp.md``). On the
       extracted cell of the signoff run of commit be88706 a 1 ns UP pulse
       puts only 0.13 fC into SUMP at tt, because the wiring of the source
       and output nodes brings charge sharing back (N17), so the row
       cp_phase_err is listed in ``signoff/pending``. Not built yet:
       ``benches/lock.sp``.
   * - O5
     - The plan named the margins ``cmfb.pm_out_dll1_deg`` and
       ``cmfb.pm_in_dll1_deg``, while the locked specification judges
       ``cmfb.pm_dll1_deg``, so the row would not find the bench's figures.
     - medium
     - The bench prints ``pm_dll1_deg`` and ``pm_dll2_deg``, each the smaller
       margin of that loop's two common-mode loops, and prints the two parts
       as extra figures.
     - Not built yet: ``benches/cmfb.sp``, judged by row 5 of the locked
       specification.
   * - L1
     - RST_N forces VCN and VCP, but the summing nodes float and C_I keeps
       its charge, so at release the controls return to the old lock point
       (D ≈ T). With D ≥ T the PFD pairs tap N of edge k − 1 with tap 0 of
       edge k + 1, reads 10 ns of early error and drives the line to its slow
       limit or to 2T. A preset bench started 20 % slow fails the same way.
     - high
     - RST_N low also ties both summing nodes to VCM_IN through switches with
       half-size dummies. Preset benches start at least 25 % faster than the
       predicted lock.
     - The reset switches with half-size dummies are built in ``dll_ctrl``.
       Started 150 mV either side of VCM_IN with 0.15 pF on each node, the
       summing nodes come within 1 mV of VCM_IN in 14 ns at tt and 1.24 µs
       at ss_cold, and lie within 0.8 mV of it at release
       (``reports/cp.md``). Not built yet: ``benches/lock.sp`` started from
       RST_N low, and schematic-level CI tests with an RST_N pulse after lock
       and a start at the slow end, at ss_cold and ff_cold.
   * - L2
     - With the constant devices on the rails, the slow-end cell delay is
       144 ps at ff_cold and 313 ps at ss_cold, a ratio of 2.2. If ff_cold
       just reaches 767 ps, DLL-1 reaches 2.7T at ss_cold, and a lock at 2T
       (τ1 = 1250 ps) becomes possible.
     - high
     - The constant devices are biased from IBIAS mirrors, so the slow end
       moves only with C·V. The sizing checks the slow end at ff_cold (at
       least 767 ps) and at ss_cold (line below 1.8T). The lock bench finds
       the matching tap N edge by count, so a lock at 2T reads as an error
       of one period.
     - ``isadel size vcdl`` holds the slow end between 767 ps and 1.8 T / N
       at every corner, from its calibration chains, and the vcdl_delay
       bench holds it on the extracted lines: 904 to 1,117 ps at every
       corner in the signoff run of commit 345a1b9. The slow end still
       moves with the process (N9). Not built yet: the edge count of
       ``benches/lock.sp``.
   * - L3
     - The summing nodes have no DC path, so the mean CP current is zero
       whatever the OTA gain. Halving the OTA tail moves the summing-node
       offset from 3.4 mV to 6.7 mV and the CP current by 17 pA, under 1 fs
       of phase error. The tail is in neither common-mode loop, and the
       lower sink current raises their margin, so neither the phase-margin
       nor the phase-error row can fail.
     - high
     - None that keeps the design, because the fault could only fail a row
       if the OTA were sized at the edge, which is not allowed. The fault
       entry stays and is listed in signoff/pending with this reason. A
       second entry is caught by the prediction check, where the built OTA's
       pair gm and current miss ``isadel size ota`` by 30 to 50 %.
     - Not built yet: the OTA tail fault in signoff/pending, and its second
       entry in the prediction check of ``isadel size ota``.
   * - L4
     - Holding the virtual ground during a pulse takes
       I_CP (1 + C_L/C_I) = 8.1 µA per side, but the folded cascode gives
       about 2.5 µA. During a 7 ns first pulse each summing node moves 55 mV
       per cycle and leaves the CP compliance (below 0.3 V) after three
       cycles, and at ss_cold the input pair tail enters triode.
     - medium
     - I_CP and C_I are scaled so that I_CP (1 + C_L/C_I) stays below half
       the OTA tail current at ss_cold.
     - Not built yet: ``benches/lock.sp``, which prints the summing-node
       extremes against the CP compliance and the input-pair range.
   * - L5
     - The fault patch doubles L of the starving NMOS of the second inverter.
       That device times only the falling edge, so a DNL bench that times
       rising edges sees no change.
     - medium
     - DNL is the worse of the rising-edge and falling-edge figures, and the
       patch names the device it edits.
     - Not built yet: ``benches/dnl.sp`` and the DNL fault patch under
       tests/faults.
   * - B1
     - At the plan's own limits, 12 lock runs (48 thread-minutes) and 60 DNL
       samples (40 thread-minutes) fill 44 minutes on two cores. The jitter
       transient and four faulted rebuilds and extractions take CI to 67
       minutes (77 if the tail fault lands on a phase-error row), above the
       60-minute limit. A measured chain twice as long took 1.98 times as
       long, which puts dllcore at about 215 s per simulated µs before
       parasitics.
     - high
     - DNL runs on the two extracted lines alone (vcdl16, vcdl15), with each
       control set by a trim search inside the run, about 10 to 15 s a
       sample. The jitter run starts at the lock point with a fixed length.
       Each fault rebuilds only what its patch touches. Solver options are
       chosen against a 5 ps reference run, and the CI table is sized from a
       lock run measured on the first extracted core.
     - The CI time of this release's signoff run on the two extracted lines
       with the vcdl_delay bench, in the CI run of commit 4b78aab (``bash .ci/run`` on two cores), which took 38 min 27 s, 2,206 s of it in the bench. Not built yet: the lock-run
       measurement on the first extracted dllcore and ``benches/dnl.sp``.
   * - B2
     - Both starving devices move together, so K_DL = T (gm/ID), which is
       80 ns/V at gm/ID 8 and about 150 ns/V for the device of the measured
       chain. With I_CP = 5 µA and C_I = 0.8 pF, β is 0.5 to 0.94, 5 to 9
       times the plan's value.
     - high
     - K_DL is taken from the tables at each corner's lock point, and
       β ≈ 0.1 is set at the corner of largest K_DL (for example
       I_CP = 1 µA with C_I = 0.8 pF). The lock-run length is set at the
       corner of smallest β.
     - ``isadel size vcdl`` gives K_DL at each corner's lock point from
       its corrected delay model: 17.1 to 39.0 ns/V for vcdl16
       (``reports/size_vcdl16.md``). Not built yet: β and the loop sizing,
       which come with ``dll_ctrl``, and ``benches/lock.sp``.
   * - B3
     - A 16 MHz gain-bandwidth into the line gates needs about 55 µS with the
       plan's load and about 105 µS once the starving devices grow for O3.
       That is about 7 µA per input device at gm/ID 16, or about 30 µA per
       OTA with the folding branches and CMFB.
     - medium
     - The budget holds 30 µA per OTA, for a total of about 126 µA within
       the 150 µA row.
     - Not built yet: the predictions of ``isadel size ota`` and the supply
       current row of ``benches/lock.sp``.
   * - B4
     - A 1σ threshold shift of the 0.42/0.15 µm input NMOS moved the cell
       delay by 3.5 %, more than the whole 2.5 % budget. The cell σ is then
       about 4.3 %, and about 17 of the 930 cell delays exceed 0.1. Even at
       exactly 2.5 %, all 930 draws pass only 96 % of the time.
     - high
     - The DNL prediction counts every device on both edge paths (input,
       starving and constant devices), and the cell is sized for a total σ
       of 2.3 % or less.
     - The threshold mismatch that the prediction will use:
       ``tests/test_lut.py::test_pelgrom_against_direct_run`` holds the
       Pelgrom fit of ``isadel lut`` against a direct 60-sample run of the
       0.42/0.15 µm NMOS and 0.42/0.35 µm PMOS, and
       ``test_pelgrom_against_model_card`` holds it against the kit's own
       coefficient. ``test_multiplier_needs_mult`` shows that the schematic
       must give ``mult`` with ``m`` (N6). The DNL prediction of
       ``isadel size vcdl`` (``sigma_cell`` in ``isadel/size/model.py``)
       counts the input, starving and constant devices of both edges. The
       schematic probe of 30 fixed seeds measured σ of 2.57 % (vcdl16) and
       2.64 % (vcdl15) on rising edges against 1.61 % and 1.64 % predicted,
       with a worst DNL of 0.078 and 0.079, so the 2.3 % rule is missed
       (the dnl rows and the ``sigma`` rows of
       ``isadel:predict`` in ``signoff/pending``). Not built yet:
       ``benches/dnl.sp``.

Cases from the second review
============================

These cases come from a reading of the plan alone, and nothing in them was
simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 40 40 15

   * - Case
     - Failing case
     - Suggested fix
     - Status
   * - 1
     - DLL-1 has 17 buffered taps and 16 PH1 outputs, so the PH1 load falls
       on only one of the two tap buffers that the PFD compares. A 10 fF load
       on one PFD input buffer adds about 35 ps.
     - Define which tap each PH1 bit carries. Feed the PFD from separate,
       identical buffers at taps 0 and 16 with matching dummy loads, state a
       maximum PH1 load and apply it in ``lock.sp``.
     - Fixed in the line. Every tap buffer has a phase output and a
       separate detector output, and only taps 0 and N bring the detector
       output out (PD0, PDN). PH1[k] carries tap k (``doc/dllcore.md``). In
       ``tests/test_tapbuf_load.py`` 10 fF on a phase output delays it by
       268 ps and the rising detector edge by 0.4 ps. The 10 fF load on every
       phase output belongs to ``benches/lock.sp``, which is not built yet
       and is listed in ``signoff/pending``.
   * - 2
     - The loop table gives DLL-1 (625 ps) the slow vernier cells and DLL-2
       (666.7 ps) the fast ones, which is the wrong way round.
     - DLL-1 controls the fast VDL cells and DLL-2 the slow ones.
     - Fixed in ``doc/dllcore.md``, which assigns VCP1/VCN1 to the
       fast VDL cells and VCP2/VCN2 to the slow ones.
   * - 3
     - The two-pair CMFB saturates inside the required control range, because
       about 0.13 V of differential swing fully steers a pair at ss_cold. A
       cmfb bench at balanced outputs need not show it.
     - Use a sensor that is linear over the full swing. Run ``cmfb.sp`` at
       each corner's locked VCP and VCN and at the start-up state, and set a
       minimum loop gain.
     - Not built yet. The linear-sensor rule and the bench points are in
       the ``dll_ctrl`` and ``cmfb.sp`` rows of ``signoff/pending``.
   * - 4
     - A 5 % mismatch of a 10 nA pair costs 2.5 ps of phase error, not
       0.5 ps, and 7.5 ps at 30 nA. Mismatch between the tap 0 and tap N
       buffers is missing from the budget, and neither is simulated.
     - Add both to the phase-error budget, and hold the static phase error
       of a fixed-seed mismatch run to 15 ps.
     - The mismatch run is ``benches/offset.sp`` (30 fixed-seed samples at
       tt), with the common-mode pair's term printed apart. On the schematic
       that term has σ 0.34 ps, and the whole skew σ 49 ps, mostly the PFD
       (N16) and the pump switches (N15). On the extracted cells no sample
       meets 15 ps (row offset_skew in ``signoff/pending``). The 2.5 ps
       figure holds: 0.5 nA for 10 ns is 5 aC, which 2 × 1 µA of pump
       current cancels in 2.5 ps (``tests/test_offset_post.py``).

Findings of this release
========================

These cases were found while the lines were drawn and characterised.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - N1
     - The first layout put about 13 fF of wiring on each cell output and
       7 fF on each inner node, and the extracted line ran about 5 times
       slower than the schematic. Shorting every extracted resistor left the
       delays unchanged, so the capacitance alone was the cause.
     - high
     - The cell was redrawn twice (inputs sharing columns, data on met3,
       long-channel devices in rows of their own). The sizes were then
       chosen on the extracted lines, not on the schematic.
     - The range rows of ``signoff/dllcore.toml`` on the extracted lines at
       every corner, in the CI run of commit 4b78aab (``bash .ci/run`` on two cores).
   * - N2
     - At the first-estimate sizes each extracted line draws about 100 to
       135 µA at tt, five to six times the plan's 20 µA. Every starved stage
       charges its load (about 10 to 15 fF with wiring) and also conducts
       through both halves while its slow input edge crosses, which costs
       about as much again. Two such lines alone exceed the 150 µA row of
       the core.
     - high
     - Not built yet: ``isadel size vcdl`` must predict the line current and
       size for it, and the cell and buffer need less switched capacitance.
     - The stretch rows vcdl16_current and vcdl15_current, in the CI run of commit 4b78aab (``bash .ci/run`` on two cores).
   * - N3
     - The detector outputs of taps 1 to N − 1 are left open, while PD0 and
       PDN carry the detector load, so TAP0 and TAPN arrive a few ps off the
       other taps (about 1 % of a cell delay).
     - low
     - Not built yet: the PFD input load is placed on every unused detector
       output once the PFD exists (listed in ``signoff/pending``).
     - The dev figures of the vcdl_delay bench.
   * - N4
     - With the retuned sizes the rise and fall delays of a cell differ by
       only about 25 %, so the hand C·V/I check with its 35 % tolerance did
       not fail on both edges when the edges were swapped.
     - low
     - The hand estimate now counts the drain junctions of the input
       devices, which the netlist carries since N7, and misses the schematic
       by −5 % (rise) and −4 % (fall). The tolerance was tightened to 15 %,
       and a swapped edge now misses on both edges (−25 % and +22 %).
     - ``tests/test_hand_delay.py::test_swapped_edge_fails``. Since the
       resizing of this release (N8) the hand estimate leaves out the input
       devices' share and misses by +21 %, and a swapped rising edge lands
       8 % off, so both cases are listed again as expected failures.
   * - N6
     - The netlist wrote a device of nf fingers as ``m=nf``. The kit's
       mismatch term divides by sqrt(W·L·mult), and ngspice does not pass
       ``m`` to ``mult``, so in a schematic Monte Carlo run every
       multi-finger device carried the threshold spread of one finger. For
       4 × 1/1 µm, 60 seeds gave 5.94 mV with ``m`` alone and 3.33 mV with
       ``mult=4``.
     - medium
     - The netlist writes ``mult`` equal to ``m``. Netgen's sky130A setup
       drops ``mult`` from the comparison, so LVS is not affected.
     - ``tests/test_lut.py::test_multiplier_needs_mult`` and the netlist
       tests in ``tests/test_junctions.py``.
   * - N7
     - The netlist gave no AD, AS, PD or PS, so the schematic carried no
       junction capacitance. In a delay cell at tt each data node gains
       1.6 to 1.8 fF with them, and a 4-cell chain slows by 4.4 % (rise) and
       6.5 % (fall).
     - medium
     - The netlist writes AD, AS, PD and PS of every finger from the
       geometry that the layout draws (``isadel/geometry.py``), with PD and
       PS counting the gate edge as the models' perMod = 1 expects.
     - ``tests/test_junctions.py``, which measures the drawn diffusion with
       klayout.db for every device of ``params/vcdl16.yaml`` and compares
       ngspice's junction capacitance with the model card.

   * - N8
     - With the input pair sized from the mismatch rule alone, each starved
       stage waits for its slow input ramp and the input devices set the
       fast end. The extracted lines of commit 8195c1e missed the range
       rows: fast end 665 to 696 ps at ss against 531 ps, slow end 693 to
       743 ps at ff against 767 ps (``signoff sim`` of each corner on
       commit a337727, ``doc/vcdl.md``).
     - high
     - ``isadel size vcdl`` puts the input device in series in its model
       and raises the input drive (fully-on current over the stage current)
       until a simulated chain meets the fast end at every corner. It stops
       at 10.
     - The range rows on the extracted lines at every corner, in the
       signoff run of commit 345a1b9: fast end at most 510 ps, slow end 904
       to 1,117 ps. The cost is in N10.
   * - N9
     - The slow end moves with the process even though the constant
       devices mirror IBIAS, because each stage waits for its input ramp to
       cross the input threshold, which is higher at ss. On the extracted
       lines of commit 8195c1e the slow end was 693 ps at ff_cold and
       1,041 ps at ss_cold. L2's fix, that the slow end moves only with C·V,
       does not hold.
     - high
     - The sizing keeps, for each corner, the ratio of a simulated chain to
       its model at the slow end, the middle and the fast end, and places
       the slow end inside the range window with these corrections.
     - The corrections in ``reports/size_vcdl16.md`` (slow end 1.09 at
       ff_cold to 1.45 at ss_cold) and the range rows in the signoff run
       of commit 345a1b9.
   * - N10
     - The lines draw 120.3 µA (vcdl16) and 82.5 µA (vcdl15) at the tt lock
       controls against the plan's 79 µA and 45 µA, so the core's supply
       row cannot hold with them.
     - high
     - Not fixed. The input drive that the range rows need and the wiring
       of the folded cells (about 5.5 fF on each switching net) set the
       current. The attempts are listed in ``doc/vcdl.md``.
     - The rows vcdl16_current and vcdl15_current in the signoff run of
       commit 345a1b9, listed in ``signoff/pending``.
   * - N11
     - The turn wire adds about 2.5 fF to one tap net of each line (8.17 fF
       against a median of 5.64 fF on vcdl16), and the largest tap-to-tap
       deviation at the lock controls is 0.06 to 0.11 over the corners,
       against 0.02 for the stretch rows. The DNL row must hold this step
       on top of the mismatch.
     - medium
     - Not fixed yet; listed with ``benches/dnl.sp`` in
       ``signoff/pending``.
     - The dev figures of the vcdl_delay bench in the signoff run of commit
       345a1b9.
   * - N12
     - Bias diodes at L = 8 µm (for small mismatch) feeding constant devices
       at 2 µm and 1 µm lost the mirror ratio over the corners. In the
       sizing's calibration chain the slow end of the sizes of commit
       8195c1e ranged by 1.42 over the corners, and by 1.24 with the diodes
       at the constant devices' lengths.
     - medium
     - The diodes take the constant devices' lengths. Their mismatch then
       misses R6's rule, which the sizing reports print.
     - The slow end at every corner in the signoff run of commit 345a1b9.
   * - N13
     - Both line netlists named their cells dcell, tapbuf and vbias. In a
       deck that holds both, ngspice keeps the first definition, so vcdl15
       ran with vcdl16's cells once the two lines had different sizes.
     - medium
     - The netlist writer prefixes each line's cells with the line's name.
     - ``tests/test_netlist.py::test_lines_share_no_subcircuit``.
   * - N14
     - The PFD of minimum devices draws 3.82 µA at 100 MHz on the schematic
       and 8.30 µA extracted, against the plan's 2.5 µA, and its reset pulse
       lasts 387 ps (schematic) and 930 ps (extracted) at tt against about
       100 ps. The four 3 fF output loads alone take 1.44 µA, and the flat
       layout's 370 µm of wiring about doubles the rest.
     - high
     - Not fixed. The next PFD needs a compact layout drawn for it and
       smaller output loads; the pump's path term grows with the pulse.
     - The rows pfd_current (``signoff/pending``) and pfd_reset (stretch)
       in the signoff run of commit be88706; ``reports/pfd.md``.
   * - N15
     - The threshold mismatch of the steering switches changes the channel
       charge that each switch moves per cycle, and the two switches of a
       steering pair do not cancel it. Over 30 samples at tt the pump alone
       asks for σ 12 ps of static phase error on the schematic, a term that
       the plan's budget lacks. It falls as 1/I_CP.
     - high
     - Not fixed.
     - ``reports/cp.md`` (30 samples, split by device group) and the pump
       term of ``benches/offset.sp``.
   * - N16
     - Driven from the line's tap buffers with tap-like ramps, the detector
       path gives a zero-charge skew of σ 49 ps over 30 samples on the
       schematic, almost all of it the timing term, against 4 ps (3σ) in the
       plan. The PFD's two reset stacks each time their own output's fall,
       so mismatch moves the falls apart. A variant with one common reset
       node reached σ 39 ps on the schematic, but after extraction its DN
       output reached only 0.52 V, so the release keeps the first design.
     - high
     - Not fixed. A static PFD with one reset node and matched input
       stages, and sharper detector edges, are the next step.
     - ``benches/offset.sp`` with ``signoff sim`` on the schematic
       (``doc/detector.md``) and the row offset_skew in
       ``signoff/pending``.
   * - N17
     - The flat generator first routed the switch drives beside the
       pump's bias and cascode nodes: 66 fF of coupling in all, 8.3 fF from
       UP to DUMP and 2.1 fF from UPB to the node between a PMOS source and
       its cascode, which fell by 200 mV at each edge.
     - high
     - Switching nets now get their own band in each channel behind a VSS
       shield (``doc/flat_layout.md``), which cut the coupling to 27 fF. The
       extracted pump still delivers too little charge per short pulse.
     - ``tests/test_flat_layout.py`` and the row cp_phase_err in
       ``signoff/pending``.
   * - N18
     - The extracted detector routes of vcdl16 carry 10.571 fF (PD0) and
       10.111 fF (PD16). Through the minimum detector inverter and the PFD
       this gives about 30 ps of offset at the PFD's schematic, against
       under 1 ps with equal routes.
     - medium
     - Not fixed; it belongs to the line's layout and shows in the lock
       bench's phase error.
     - ``benches/pfd.sp`` with the routes as drawn, and
       ``tests/test_pfd.py::test_schematic_arms_and_resets`` with equal
       routes.
   * - N21
     - The drawn pfd loads REF more than FB, which slows PD0 more than PDN,
       and with dll_ctrl as its load its current and reset pulse about
       double.
     - high
     - Not fixed.
     - Rows phase_err_dll1, phase_err_dll2 and pfd_current in
       ``signoff/pending``.

Findings of the revised plan
============================

The revised plan was read again and six faults were accepted (R1 to R6).
The coverage column names the tests and runs of this release.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - ID
     - Finding
     - Coverage
   * - R1
     - The tap N detector edge travels the whole unfolded line, about 30 fF
       of route that tap 0 lacks, so each line is folded into two rows.
     - Both lines are folded (``isadel/layout/generators/vcdl.py``), and
       ``tests/test_layout.py`` checks that tap 0 and tap N sit side by
       side, that the detector routes are equal in length and that the turn
       stays between the rows. The extracted routes are 73.29 µm each on
       vcdl16 with 10.71 and 10.24 fF, and 83.41 µm each on vcdl15 with
       11.87 and 11.75 fF (``doc/vcdl.md``). Not built yet: the phase error
       of ``benches/lock.sp``.
   * - R2
     - Minimum input devices give a cell σ of about 3 % against the 2.3 %
       budget, because each input device adds about ΔVth / VDD to the
       relative cell delay. The input devices are sized from the mismatch
       rule, and DNL and current are found together on a schematic probe.
     - The threshold mismatch of the input devices comes from
       ``isadel lut``. ``tests/test_lut.py::test_pelgrom_against_direct_run``
       compares its fit (A_VT of 5.77 mV·µm for nfet_01v8_lvt and
       11.51 mV·µm for pfet_01v8_lvt) with a direct 60-sample run (23.67 mV
       at 0.42/0.15 µm and 30.92 mV at 0.42/0.35 µm), and
       ``test_pelgrom_against_model_card`` with the kit's coefficient. The
       input-device capacitance that the current estimate needs comes from
       the tables (``test_table_matches_direct_op``) and the junctions
       (``test_junction_per_area_and_perimeter``, ``tests/test_junctions.py``).
       ``isadel size vcdl`` sizes the input pair for the mismatch rule and
       for an input drive of ten times the stage current, which the range
       rows needed (N8). The schematic probe (``reports/probe_vcdl16.md``)
       gives DNL and current together: worst DNL 0.078 and 117.9 µA for
       vcdl16, 0.079 and 80.7 µA for vcdl15. Not built yet:
       ``benches/dnl.sp``.
   * - R3
     - K_DL leaves out the constant devices. It is taken from the delay
       equation with the constant current, and the slow end is placed near
       the 1.8 T bound.
     - The sizing reports give K_DL with the constant current and the
       starving share at each corner's lock point: share 0.34 to 0.62 and
       K_DL 17.1 to 39.0 ns/V for vcdl16. The slow end sits at 900 ps at
       tt (share 0.35), below the 1,050 ps of the plan, because the slow
       end moves with the process (N9) and must hold 767 ps at ff. Not
       built yet: the cycles to lock of ``benches/lock.sp``.
   * - R4
     - The doubled-length fault can pass at a low starving share. The DNL
       bench runs at the lock control within 2 %.
     - ``isadel size vcdl`` predicts the faulted DNL: 0.029 for the first
       starving NMOS of DLL-1 cell 8 at twice its length
       (``reports/size_vcdl16.md``), below the 0.1 row, so the fault entry
       may not be caught (listed with the fault's row in
       ``signoff/pending``). Not built yet: ``benches/dnl.sp`` and the
       fault entry.
   * - R5
     - The offset bench held the wrong total. A goal holds the worst
       offset.sp sample plus the tt phase error of lock.sp to 15 ps.
     - ``benches/offset.sp`` prints the skew of each sample and its three
       terms apart (pump paths, common-mode pair, buffers and PFD), each
       against the plan's budget in a stretch row, in the signoff run of
       commit be88706 (``doc/detector.md``). Not built yet:
       ``benches/lock.sp`` and the goal.
   * - R6
     - The bias diodes move the whole line. They are sized so that the slow
       end keeps the range rule with their 3σ.
     - The sizing reports print the slow end with the bias devices' 3σ
       at every corner, and the probe measured a slow-end σ of 4.70 %
       (vcdl16) and 4.91 % (vcdl15) at tt. The rule is not met at every
       corner, because diodes long enough for it lost the mirror ratio over
       the corners (N12). The rule has no row of its own, so it is not in
       ``signoff/pending``.
   * - N5
     - A 1 µs transient of the extracted vcdl16 alone (Magic RC, about
       19,500 resistors) took 57 min 42 s on one ngspice thread at a 30 ps
       maximum step, against the plan's 4 minutes for a whole lock transient
       of the extracted core. The vcdl_delay bench (three short transients
       of both lines at each corner) already takes about 10 minutes a corner
       on one thread (high). Not built yet: the lock bench must be sized
       from this figure, for example with a shorter run started near lock,
       before dllcore is extracted.
     - The transient of ``benches/vcdl_long.sp`` (1 µs, tt, VCN = 0.566 V),
       run in a scratch deck with ngspice on the netlist of ``signoff extract signoff/dllcore.toml
       vcdl16`` at commit 4b78aab: 571.5 ps per cell, 110.6 µA.

Findings of the third design
============================

The third design replaces the cell by a starved inverter followed by a
restoring inverter and chops the detector path. Of its findings, T2, T3 and
T5 concern the cell. The cell is not built in this release, so the coverage
column names what stands and what does not.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - ID
     - Finding
     - Coverage
   * - T2
     - The OTA budget breaks the slew rule with the 0.5 pF outside load, so
       the control ports get series resistors and the sizing prints the
       control-gate capacitance of each line.
     - Not built yet: ``isadel size vcdl`` for the new cell, which prints
       that capacitance.
   * - T3
     - A fixed replica ratio cannot balance the rising and falling edges at
       every corner, because the restoring inverter's threshold does not
       follow VDD. Both phases of the last tap must stay above 3 ns at every
       corner and in every sample.
     - Not built yet: the new cell and the last-tap phases of
       ``benches/vcdl_delay.sp``. ``tools/cell_study.py`` shows the falling
       edges of the three candidates that switch 1.4 to 1.8 times slower
       than the rising ones at tt with VCN = 0.75 V and VCP = VDD − VCN
       (``reports/cell_study.md``), so VCP must come from the replica loop.
   * - T5
     - A one-inverter phase buffer puts the user's load on a detector node.
       Every phase buffer gets two inverters, and the detector takes the
       first.
     - Not built yet in the lines. The chains of ``tools/cell_study.py``
       carry two-inverter buffers, whose 1.84 to 1.86 µA each at tt with
       10 fF on the output agrees with the plan's 2.1 µA estimate.
   * - N19
     - In the plan's stack the input device sits between M and the source
       node of the current devices. With wide current devices on that node,
       VCN moves the rising delay by only 67 to 123 ps at tt over its whole
       swing, the fast end at ss stays at 599 to 633 ps, and the tap edges
       take 343 to 653 ps with a small restoring inverter. With the stack
       swapped, no edge crosses the chain. Not fixed yet: the sizing of the
       new cell must keep the source nodes small and size the restoring
       inverter for sharp tap edges with its gate area counted in M
       (``doc/cell_study.md``).
     - ``python tools/cell_study.py`` (``reports/cell_study.md``) and
       ``tests/test_cell_study.py``.
   * - N20
     - Sized with the chain calibration and the wiring of the drawn cell
       (tap 4.60 fF, M 3.43 fF, SN1 2.82 fF, SP1 6.66 fF), the new cell
       misses the fast end at ss (546 and 550 ps) or a slow end that
       spreads at most 1.38:1 over the corners (1.42 to 1.47:1), and its
       falling delay at the ss_cold lock point exceeds the rising one by
       150 to 185 ps a cell with VCP at its lower limit. With 1.5, 3 and
       1 fF of wiring the same sizing meets the range and both last-tap
       phases. Not fixed: the lines keep the cell of the second release
       until a layout with less wiring on the tap and on SP1 exists
       (``doc/cell_study.md``).
     - ``tools/size_rounds.py`` and ``isadel size vcdl`` on the branch
       issue18-cell, figures in ``doc/cell_study.md``.
