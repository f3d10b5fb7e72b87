Design review
=============

The plan was reviewed before design work against the specification alone, by
working concrete cases through it. The table keeps each failing case, its
severity, the fix taken (or the reason for none) and the run that covers it.
Rows 1 to 12 come from that review, rows 13 to 15 from a second reading of the
plan, and rows 16 to 19 from simulation of the first transistor cut, which
changed parts of the plan and so are entered here as well. Rows 20 to 30 come
from the review of the first transistor cut, and rows 31 to 42 from the
review of the first current-mode cut and of the plan revised after it. Row
43 comes from a fault of the conversion bench, and row 44 from hand runs of
the loop at the slow corner.

Runs named below are benches of ``signoff/guatap.toml`` at the typical, slow
and fast corners unless a corner is given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - An NMOS-only unit load charged from 0 V to VREF stays near threshold,
       so rising (even) and falling (odd) taps see different steps.
     - high
     - Every unit and trim capacitor is a complementary gate pair (NMOS gate
       to VSS, PMOS gate to VDDA).
     - fine bench, ``step_even_ps`` and ``step_odd_ps``; codes_typical
   * - 2
     - A single-inverter slice buffer gives slow edges, an untrimmable slice
       offset and rise-fall skew that alternates between slices.
     - high
     - Two-inverter tapered buffer, so each slice passes one rising and one
       falling edge.
     - fine bench, ``offset_ps_0`` to ``offset_ps_7``; dnl_trimmed (model,
       not built)
   * - 3
     - The coarse stage has no speed margin at the slow corner, so the line
       may never be shorter than one period.
     - high
     - Starving devices eight times the switch width. Not sufficient: at
       ss, 1.08 V, -40 C the fastest line is 547 ps against 416.7 ps in a hand
       run with VN and VP forced to the rails (row 19).
     - startup ``line_periods`` at slow; stays open
   * - 4
     - A start gate that opens on the first φ8 edge pairs φ8(n) with
       φ0(n+2) and locks at twice the period.
     - high
     - Edge-counted start: the feedback flip-flop takes φ8 from the first
       edge, the reference flip-flop φ0 from the second.
     - startup ``line_periods`` and ``lock_cycles`` at every corner
   * - 5
     - A gate in the φ0 path adds its delay to the locked line.
     - high
     - The start logic acts on the flip-flops' enables; φ0 and φ8 reach the
       PFD through identical buffers.
     - startup ``phase_error_ps``
   * - 6
     - The static phase error budget (UP/DN mismatch times reset pulse) holds
       only at typical.
     - high
     - V-to-I and mirrors keep the lock point inside the VCTRL window; the
       servo amplifier matches UP to DN within 0.2 % over the window.
     - stability bench; startup ``phase_error_ps``
   * - 7
     - A trim bank added on top of element 3 at code 8 makes the span about
       52 ps, so the last bin of every interval vanishes.
     - high
     - Element 3 carries three units less half the trim range, so code 7.5
       gives the span of three units (see row 16 for why the other elements
       carry no bank).
     - fine bench, spans at every code; codes_typical
   * - 8
     - 16 codes of 1.6 ps reach only -12.8/+11.2 ps around code 8.
     - medium
     - The range is centred on code 7.5 (row 15).
     - project row trim_reach
   * - 9
     - Minimum-length starving devices and slow buffer edges give 3 to 5 ps
       of tap mismatch.
     - high
     - Not fixed in the first cut: starving devices are still 0.13 um long.
     - trim_covers_mismatch at slow with 20 samples (pending)
   * - 10
     - The start-up figures' time origin fails at both supply extremes.
     - medium
     - The origin is the moment the ramp source reaches min(1.08 V, VDDA); an
       event before it counts as 0; a lock or start that never happens gives
       no value.
     - tests/test_startup.py; startup bench
   * - 11
     - Counting code decreases literally fails a good converter (one wrap per
       sweep) and modulo 32 passes a stuck one.
     - medium
     - Decreases are counted after unwrapping the single wrap, plus one for
       each wrap more or fewer than one; a word with no single boundary gives
       no value.
     - tests/test_convert.py; convert bench
   * - 12
     - The CI time was under-budgeted.
     - medium
     - Benches set ``minutes``; the measured time of a whole run is recorded
       in the README.
     - README, run time
   * - 13
     - READY is not synchronised to CKV, so a runt first pulse can clock the
       edge counter and die in the line, leaving the PFD comparing φ8(n) with
       φ0(n).
     - high
     - READY passes a latch that is transparent while CKV is low, and the gate
       is a NOR with the buffered inverted CKV, so the gate output can only
       change with CKV and no runt enters the line. The synchroniser flip-flops
       suggested were not added; a latch made metastable by READY landing on
       the closing edge remains possible and is not simulated.
     - project row ready_phase: bench ``ready`` raises READY at 12 phases of
       one CKV period at typical and fast
   * - 14
     - The INL agreement row has no independent transistor INL if the
       transistor figure comes from the model's own taps.
     - medium
     - The transistor INL must come from the output codes of the whole
       converter with the extracted fine line, with conversions placed closely
       around each predicted transition.
     - inl_agreement (model not built, pending)
   * - 15
     - With elements 0 to 2 at code 8 the trim reaches eight steps below the
       untrimmed state and seven above.
     - medium
     - Element 3's fixed load is three units less 7.5 steps, so the range is
       centred on code 7.5; a project row holds the reach at 12 ps.
     - project row trim_reach
   * - 16
     - Found in simulation: with identical banks tied to code 8 on all four
       elements, element 3 at high codes does not finish its swing in half a
       2.4 GHz period, and the steps shrink along a slice (9.9, 8.1, 5.3 ps).
     - high
     - Banks are placed on element 3 only; elements 0 to 2 carry their units
       alone. The bank parasitics become part of element 3's three units.
     - fine bench, spans at codes 0 to 15
   * - 17
     - Found in simulation: the PFD needs about 265 ps at typical from its
       later flip-flop firing until it can fire again, longer than the line
       is at the clamp (160 to 267 ps), so at the start it misses the next P8
       edge and pairs the wrong edges.
     - high
     - Each side fires only on every second edge (a single-phase toggle on its
       own clock blocks the load of the flip-flop after an edge it fired on),
       so the PFD has the line delay plus one period to re-arm. The start logic
       waits 16 CKV cycles after the gate opens, arms on the next P0 edge, and
       the feedback side takes that edge's P8. PFD-only hand runs with ideal
       inputs follow (d - T)/2 per cycle from 120 to 300 ps at fast, 150 to
       300 ps at typical and 230 to 300 ps at slow.
     - startup at every corner
   * - 18
     - Found in simulation: a V-to-I degenerated by 4 kOhm puts the typical
       lock near 0.9 V, above the VCTRL window.
     - medium
     - 2 kOhm degeneration: lock near 0.645 V at typical and 0.37 V at fast
       in hand runs with a fixed VCTRL; 0.75 V at typical in the whole
       converter.
     - startup ``line_periods``
   * - 19
     - Found in simulation: at ss, 1.08 V, -40 C the current-starved stage is
       68 ps with its side loads even with the starving devices fully on, so
       the line can't reach one period.
     - high
     - Open. A twice-wider stage with sixteen-fold starving devices still gave
       445 ps. The stage, its side loads or the corner's start-up analysis
       must change.
     - startup at slow (pending)

Review of the first transistor cut
----------------------------------

A second review worked through the simulated first cut and revised the plan
to a current-mode coarse line. Its findings are numbered 13 to 30 as in that
review. "Open" marks a finding whose fix is not in the present circuit or
whose covering run does not pass yet; ``signoff/pending`` holds the rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - A full-swing CMOS stage of this kit is 42 ps at ss, 1.08 V, so the
       starved CMOS line was 547 ps at its fastest and could not lock at slow.
     - high
     - Current-mode stages: an NMOS pair starved on VBN, a poly load with a
       PMOS on VBP, a replica setting the swing. The fastest stage is
       31.1 ps at ss, -40 C and 35.7 ps at ss, 85 C (sign-off run).
     - project row stage_fastest (stage bench at slow, -40 C and 85 C);
       startup at slow
   * - 14
     - Odd slices were sampled 10.6 to 13 ps late against even ones, and code
       19 never appeared at typical.
     - high
     - Every converter gives true CKV and every slice has the same polarity;
       the sampler's swap is gone. Slice offsets are within 1.2 ps at typical
       (fine bench, hand run).
     - codes_typical; fine bench ``offset_ps_0`` to ``offset_ps_7``
   * - 15
     - READY fell back once during the ramp, so the start logic started twice.
     - medium
     - A keeper holds READY high once it has risen while EN is high.
     - startup ``starts`` at every corner (printed; the project row is open)
   * - 16
     - Trim steps behind minimum switches moved the span by 1.24 ps and
       saturated above code 8.
     - high
     - Open. Each step is a gate capacitor switched on its channel side; the
       reach is still short of 12 ps upwards at typical.
     - project row trim_reach; span_trimmed; trim_covers_mismatch
   * - 17
     - Benches started VCTRL from a value keyed to the supply.
     - medium
     - convert, fine and power find their start in their own deck: a DC sweep
       of a copy of the V-to-I alone (``vcdl_vtoi``) into a probe diode finds
       the VCTRL at which it carries the lock current, while the converter's
       own VCTRL is held at 0.3 V through a resistor that is opened for the
       transient. Sweeping the whole converter failed past its crossing.
     - convert, fine, power (``vctrl_start`` printed)
   * - 18
     - The lock sat at the bottom of the VCTRL window at fast, where equal
       pump pulses drift.
     - medium
     - Open. The lock is near 80 uA at every corner, which the V-to-I puts at
       0.39 V at ff, 85 C, 0.51 V at typical and 0.63 V at ss, -40 C.
     - phase_error at every corner
   * - 19
     - One whole sign-off took 2726 s on 8 cores and 236 CPU-minutes.
     - medium
     - The KLU solver, a convert sweep of three cycles per conversion
       (96 ns instead of 175 ns), a fine bench of 1.25 ns per code and a
       start-up bench without the fine line and sampler. The time of the
       last whole run is in the README.
     - the recorded time
   * - 20
     - Current-mode fine elements do not settle within a half period.
     - high
     - The fine elements are starved CMOS inverters behind one converter per
       phase.
     - fine bench at every corner
   * - 21
     - A sampler offset at a slow current-mode tap is 1.3 to 4.1 ps.
     - medium
     - CMOS taps with edges of 10 to 25 mV/ps.
     - dnl_trimmed with the sampler's draws (model, not built)
   * - 22
     - Current-mode tap mismatch and power.
     - high
     - As 20: only the coarse stages and converters are current-mode.
     - trim_covers_mismatch; power
   * - 23
     - A PMOS trim switch near VDDA opens over the bottom of a current-mode
       swing at slow.
     - medium
     - CMOS taps; the switches sit on the capacitors' channel side at the
       rail that inverts each capacitor.
     - trim_reach at every corner
   * - 24
     - Large converter inputs carry 2.6 to 3.7 ps of static phase error per
       sigma.
     - high
     - Converter inputs of 0.2 um2 per device. The skew bench with 20 samples
       is not built (open).
     - phase_error; skew row (pending)
   * - 25
     - A clamp set at fast leaves the slow corner short of its lock current.
     - high
     - The V-to-I's own headroom is the clamp: 160 uA at ss, 85 C and 172 uA
       at ss, -40 C against a lock near 80 uA (DC sweeps of the V-to-I), so
       at least twice the lock current. The startup bench does not print the
       ratio yet (open).
     - stage_fastest at slow; startup
   * - 26
     - VBP floated to VDDA before READY, so the first edges passed a line
       longer than two periods.
     - high
     - An NMOS parks VBP at VSS (loads fully on) while READY is low.
     - startup ``line_periods`` at every corner; the crossed-corner starts
       with VBP at VDDA and at 0 V (``make crossed``): no lock with VBP at
       VDDA (open)
   * - 27
     - A single-ended converter never switched at slow and carried about 2 ps
       of timing error.
     - high
     - A resistor-loaded pair, AC-coupled into two push-pull comparators held
       at a fixed current; it switches at all five corners (hand runs of the
       line at a fixed VCTRL). An idle line leaves every output at mid-rail;
       skewing the two comparators fixed that but cut the duty cycle to 30 to
       35 % and was taken out. A DC-coupled converter (a mirror-loaded pair
       behind the resistor-loaded one) kept every edge at slow and evened the
       intervals, but its duty cycle moved with the line current and the idle
       line's oscillation reached P8 through it; it is not adopted (see the
       design failures). Open.
     - convert; startup; the skew bench is not built (open)
   * - 28
     - Tap 3 ended 31 to 35 mV short of its rail and the slice drew 0.375 mW.
     - high
     - Open. The present slice draws about 0.43 mW and tap 3 does not settle
       within 5 mV at a 42 % duty cycle.
     - fine bench residuals (not printed yet); power
   * - 29
     - Tails and the fine line's starving devices see different drain
       voltages, so the fine step spreads over corners.
     - medium
     - Open. Tails are not cascoded; tails, diode and starving devices share
       L = 0.5 um.
     - fine_step_mean at every corner
   * - 30
     - A 0.7 um2 converter input slowed the stage past 52 ps.
     - high
     - Converter inputs of 1.5/0.13 um; the line locks near 80 uA.
     - stage_fastest; startup
   * - 31
     - The AC-coupled converters took 204 to 270 ps and lost edges at slow
       about 30 mV below the lock point.
     - high
     - A DC-coupled converter: the on side of the pair feeds a PMOS mirror that
       meets the op side on one node, one inverter drives P, the tail is six
       long devices on ICONV from the bias block's reference, and a device on
       RUNB keeps P low while the line is idle. Eight topologies were tried
       first (design failures). Open where the skew bench still loses edges or
       misses the delay and duty rows.
     - skew bench rows skew_edges, skew_converter_delay, skew_duty_low and
       skew_duty_high at every corner; converter bench; startup at slow
   * - 32
     - At slow the stages lost their swing at 64 ps a stage, so the line worked
       only from about 30 mV below the lock point to the clamp.
     - high
     - Open. The working-range guard (row 41) bounds the line at 8/7 of a
       period during acquisition; the stages do not yet hold their swing to 1.3
       periods at any corner.
     - skew bench at its 1.3-period point at every corner; startup lock_time
       and fundamental_lock at slow
   * - 33
     - The fine bench reported slow and fast figures with the loop short of one
       period.
     - high
     - The fine bench prints the line's error against one period over its
       measuring window and gives no step or span figure when it exceeds 6.5
       ps. A first comparison that fired on the wrong P8 edge near lock left a
       20 mV kick on VCTRL; the feedback flip-flop now loads only after arm.
     - fine bench line_error_ps at every corner; tests/test_fine.py with an
       unlocked record
   * - 34
     - The untrimmed fine step sat at 14.2 ps, so slice-boundary steps shrank
       and codes went missing.
     - high
     - Elements at 1.75 times the control current with smaller units, and light
       loads on nodes 0 to 2 that centre the span at code 8. Open at fast,
       where the step is about 15% short.
     - fine_step_mean at every corner; codes_typical; monotonic at typical
   * - 35
     - The fine line drew 2.8 mA, so the macro drew 7.47 mW against 6 mW.
     - high
     - Open. The fine line is down to about 2.1 mA at typical; its input buffer
       and the taps into the sampler take about 100 uA of a slice's 162 uA
       share.
     - power at typical with the shares printed
   * - 36
     - P8's slice dummy was larger than a slice input.
     - medium
     - Every dummy is an exact copy: the slice input is a 0.6/0.3 um inverter
       and a 1.6/0.8 um inverter before the input stage, and P8 carries a copy
       of both with the input stage's gates; P2 to P7 carry copies of the
       PFD's input buffer and of the clock inverter behind it.
     - tests/test_loads.py; skew bench converter delays
   * - 37
     - The fine line's switching rippled the coarse tails' bias.
     - medium
     - The control current is mirrored into separate diodes with their own
       decoupling for the coarse tails and for the fine line's VN.
     - skew bench interval_spread_ps with the fine line as load
   * - 38
     - CI took 405 CPU-minutes.
     - high
     - A budget per bench and a timed whole run (row 42).
     - the README's record of a whole run
   * - 39
     - The converter's input pair at the measured phase slope gives about 2.7
       ps of timing sigma, not 1.5 ps.
     - high
     - Budgeted at its measured value; the slice shift it causes is taken out
       by the offset trim (row 40). The mismatch runs that hold it belong to
       the next stage of work.
     - the skew bench's 20 slow samples and the offset trim's margin row, both
       not built yet (pending)
   * - 40
     - The coarse line's own mismatch was not budgeted, and a span trim alone
       cannot reach 0.5 LSB.
     - high
     - A 4-bit offset trim on each slice's input stage, port OFFSET[31:0],
       reset code 8, printed by the fine bench beside the span trim. The
       mismatch runs that hold its margin belong to the next stage of work.
     - fine bench offset_trim_step_ps and offset_trim_reach_ps; the offset
       trim's margin row and dnl_trimmed, not built yet (pending)
   * - 41
     - No current floor fits the working range at every corner.
     - high
     - No floor. The PFD's guard holds UP whenever P8 of one CKV edge arrives
       after P1 of the next, which bounds the line near 8/7 of a period; the
       start-up bench prints the longest line seen during acquisition.
     - startup line_longest_periods at every corner; skew bench at the
       1.3-period point
   * - 42
     - The CI budget could not hold the specification's own benches, and the
       convert bench ran one conversion every three CKV cycles.
     - high
     - The convert bench runs one conversion every six CKV cycles, convert and
       fine start from a VCTRL found by a DC sweep of a V-to-I copy, and the
       README records the wall and user time of a whole run with each bench's
       share. The specification's 30-minute aim is not met.
     - the README's record of a whole run
   * - 43
     - The conversion bench named the digital supply net after a parameter,
       and ngspice 45 left the sampler inside tdc unsupplied.
     - high
     - The net is renamed; every bench deck is listed expanded and must hold
       no node in braces.
     - tests/test_decks.py
   * - 44
     - At ss, 1.08 V, -40 C the PFD's single-phase flip-flops toggle only
       while P is high for 43 to 61 % of the period, and the converters'
       duty cycle runs from 46 % at the clamp to 61 to 63 % near lock.
     - high
     - None yet. Nine changes to the flip-flops and their clocks were tried
       (design failures, PFD flip-flops outside their clock duty window at
       slow).
     - startup and convert at slow (open)
