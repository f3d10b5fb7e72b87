Crossed corners
===============

The sign-off corners pair the slow process with the low supply and -40 C, and
the fast process with the high supply and 85 C. The crossed-corner target,
``make crossed``, runs the shortest bench of each block (stage, stability and
fine) and the start-up bench at the other crossings of the specification's
ranges, and three start-up variants at typical. It is kept out of CI. Its
configuration, ``crossed/guatap_crossed.toml``, includes the sign-off
configuration and adds two corners with typical transistors and the kit's
resistors and capacitors at wcs and at bcs, the variant benches and the
start-up rows held on each variant. Every run is a ``signoff sim`` with its
own folder under ``build/crossed/``, and at most four run at a time, one core
each. A job with a missed row or a run that gave no value fails, and the
target fails once every job has ended.

Run
---

The figures below come from the one run of ``make crossed`` on commit afb0cdb
on 2026-12-22 (schematic transistors, ngspice 45 with KLU, reltol 1e-3). The
working tree held no change in ``spice/``. It held the target's own changes:
the Makefile, the crossing configuration, the three variant decks, and the
start-up bench with its circuit moved into ``bench/startup_circuit.sp``, which
ngspice expands to the same netlist as before. The run took 1,385 s of wall
time and 5,027 s of user time, and ended with an error from make because eight
of its nine jobs failed. Only the crossing of wcs resistors and capacitors met
every row.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Corner
     - Process
     - VDDA and VDDD
     - Temperature
     - Resistors and capacitors
   * - ss_85c
     - slow
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_m40c
     - fast
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - tt_1v08
     - typical
     - tt
     - 1.08 V
     - 27 C
     - typical
   * - tt_1v32
     - typical
     - tt
     - 1.32 V
     - 27 C
     - typical
   * - tt_rc_wcs
     - typical_rc_wcs
     - tt
     - 1.2 V
     - 27 C
     - wcs
   * - tt_rc_bcs
     - typical_rc_bcs
     - tt
     - 1.2 V
     - 27 C
     - bcs

Stage
-----

The stage bench gives the stage delay with VCTRL at VDDA (fastest) and at
0.35 V (slowest). The stage_fastest row allows at most 40 ps.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Fastest, ps
     - Slowest, ps
   * - ss_85c
     - 32.87
     - 63.83
   * - ff_m40c
     - 9.61
     - 63.80
   * - tt_1v08
     - 25.19
     - 67.01
   * - tt_1v32
     - 16.77
     - 64.96
   * - tt_rc_wcs
     - 21.47
     - 61.03
   * - tt_rc_bcs
     - 18.95
     - 64.08

Every crossing met the row.

Stability
---------

The stability bench gives the phase margin of each feedback amplifier with its
real load. The amplifier_stability row holds the worst of the three to at
least 60 degrees.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Worst, degrees
     - Pump servo, degrees
     - Idle follower, degrees
     - Replica bias, degrees
   * - ss_85c
     - 69.0
     - 82.4
     - 91.8
     - 69.0
   * - ff_m40c
     - no value
     - no value
     - no value
     - no value
   * - tt_1v08
     - 66.2
     - 92.2
     - 83.6
     - 66.2
   * - tt_1v32
     - 62.2
     - 102.6
     - 80.2
     - 62.2
   * - tt_rc_wcs
     - 62.7
     - 104.7
     - 81.9
     - 62.7
   * - tt_rc_bcs
     - 64.9
     - 92.5
     - 80.6
     - 64.9

At ff, -40 C the operating point converged only by ngspice's transient
fallback after gmin and source stepping failed, and the measures of the three
unity-gain frequencies found no crossing of 0 dB in the swept band, so the run
gave no phase margin.

Fine line
---------

The fine bench starts the loop near lock and gives step and trim figures only
while the line stays within 6.5 ps of one period in its measuring window. The
rows are fine_step_mean (11.05 to 14.95 ps), span_trimmed (at most 1.5 ps) and
trim_reach (at least 12 ps).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Line error, ps
     - Mean step, ps
     - Trimmed span error, ps
     - Trim reach, ps
   * - ss_85c
     - no value
     - no value
     - no value
     - no value
   * - ff_m40c
     - 12.28
     - no value
     - no value
     - no value
   * - tt_1v08
     - 6.68
     - no value
     - no value
     - no value
   * - tt_1v32
     - 15.53
     - no value
     - no value
     - no value
   * - tt_rc_wcs
     - 5.45
     - 13.57
     - 1.25
     - 14.07
   * - tt_rc_bcs
     - no value
     - no value
     - no value
     - no value

At ss, 85 C and at tt with bcs resistors and capacitors, the DC sweep that
finds the start value of VCTRL stopped with "Timestep too small" at node vdda,
at 0.31 V and at its first point of 0.3 V respectively. No start value was
found, and the run was voided on ngspice's errors. At ff, -40 C the line
stood 12.28 ps from one period, at tt, 1.08 V 6.68 ps and at tt, 1.32 V
15.53 ps, over the bench's 6.5 ps, so these three runs gave no step, span or
reach figure. At tt with wcs resistors and capacitors the step ranged from
13.08 to 14.30 ps, the trim step was 2.01 ps and the offset trim reach
13.59 ps.

Start-up
--------

The start-up bench ramps both supplies from 0 V in 10 ns with EN tied high.
The rows are lock_time (at most 600 cycles), phase_error (at most 3 ps),
fundamental_lock (0.95 to 1.05 periods), bias_start (at most 250 ns) and
start_count (exactly 1). VCTRL is the mean over the last 64 cycles of the run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lock, cycles
     - Phase error, ps
     - Line, periods
     - Bias start, ns
     - Starts
     - VCTRL, V
   * - ss_85c
     - no lock
     - 141.73
     - 0.660
     - 50.94
     - 1
     - 1.077
   * - ff_m40c
     - no lock
     - 340.72
     - 0.182
     - 4.57
     - 1
     - 1.316
   * - tt_1v08
     - 409.4
     - 0.42
     - 1.001
     - 40.49
     - 1
     - 0.468
   * - tt_1v32
     - 397.5
     - 1.52
     - 1.004
     - 24.22
     - 1
     - 0.472
   * - tt_rc_wcs
     - 452.7
     - 2.17
     - 1.005
     - 29.54
     - 1
     - 0.482
   * - tt_rc_bcs
     - no lock
     - 262.16
     - 0.371
     - 33.23
     - 1
     - 1.196

At ss, 85 C the loop did not lock. The line settled at 0.660 periods, with a
phase error of 141.73 ps and VCTRL at 1.077 V.

At ff, -40 C the loop did not lock. The line settled at 0.182 periods, with a
phase error of 340.72 ps and VCTRL at 1.316 V.

At tt with bcs resistors and capacitors the loop did not lock. The line
settled at 0.371 periods, with a phase error of 262.16 ps and VCTRL at
1.196 V.

Start-up variants
-----------------

The variants share the start-up bench's circuit and rows and run at typical
(tt, 1.2 V, 27 C). The paused ramp brings both supplies to 0.9 V in 5 ns, holds
them there for 20 ns and takes them to 1.2 V in another 5 ns, and its run is
20 ns longer, so the time after the ramp reaches 1.08 V stays about the same.
The two VBP starts use the plain 10 ns ramp with an initial condition on VBP,
the pump's servo node, of 1.2 V (VDDA) and of 0 V, and print VBP at the first
time point.

.. list-table::
   :header-rows: 1

   * - Variant
     - VBP at start, V
     - Lock, cycles
     - Phase error, ps
     - Line, periods
     - Bias start, ns
     - Starts
     - VCTRL, V
   * - ramp paused at 0.9 V
     -
     - 416.1
     - 5.53
     - 1.013
     - 21.52
     - 1
     - 0.467
   * - VBP at VDDA
     - 1.2
     - no lock
     - 250.58
     - 0.399
     - 30.88
     - 1
     - 1.197
   * - VBP at 0 V
     - 0
     - 440.7
     - 5.55
     - 1.013
     - 31.65
     - 1
     - 0.467

With VBP started at VDDA the loop did not lock. The line settled at 0.399
periods, with a phase error of 250.58 ps and VCTRL at 1.197 V. Its longest
line delay during the run was 1.271 periods.

With the ramp paused at 0.9 V the loop locked, but its phase error of 5.53 ps
missed the 3 ps row. With VBP started at 0 V the phase error was 5.55 ps, over
the row as well. That start gave the figures of the typical start-up in the
sign-off run of commit 59d24c2 (441 cycles, 5.55 ps, 1.013 periods and a bias
start of 31.7 ns).

After the run
-------------

The start logic's arm_r path was made faster after this run (design
failures, start-up at the crossed corners). In a signoff sim of the start-up
at ff, -40 C on that change (commit ee19783) the loop locked in 577 cycles at
1.014 periods, with a phase error of 5.74 ps, over the 3 ps row. The
start-ups at ss, 85 C and with bcs resistors and capacitors still did not
lock (0.664 and 0.372 periods). The other jobs were not rerun.

The two VBP starts were later merged into one bench, ``startup_vbp``, which
runs at both starting values. Its signoff sim on the circuits of commit
ee19783 printed the figures above for both (0.3986 periods and 250.58 ps
from VDDA, 1.0133 periods and 5.55 ps from 0 V).
