guatap datasheet
================

guatap measures the interval from the rising edge of the 40 MHz reference FREF
back to the last rising edge of the 2.4 GHz DCO clock CKV. A DLL of eight
current-mode differential stages locks one CKV period (416.7 ps) into eight
52.08 ps intervals. Each phase passes an identical differential-to-CMOS
converter, and four starved CMOS elements in each interval, loaded with 0, 1,
2 and 3 unit capacitances, split every interval into four 13.02 ps steps. On
each rising FREF edge 32 StrongARM flip-flops store the taps, and the word Q
shows the converter's code as the position of its single ones-to-zeros
boundary.

This is the second transistor cut, with the current-mode coarse line and
DC-coupled converters. No block is drawn, the Python model and the calibration
logic are not built, and the rows that are still missed are listed under
Limitations.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Description
   * - VDDA, VDDD, VSS
     - supply
     -
     - 1.08 to 1.32 V each, within 0.1 V of each other. VDDA feeds the bias,
       the DLL and the fine line, VDDD the sampler.
   * - CKV
     - in
     - VDDA
     - DCO clock, 2.4 GHz, CMOS swing.
   * - FREF
     - in
     - VDDD
     - reference, 40 MHz. Q changes after its rising edge.
   * - EN
     - in
     - VDDD
     - low holds the macro reset and unbiased. Raise it after both supplies
       pass 1.08 V, and lower it for at least 100 ns after any interruption of
       CKV.
   * - TRIM[31:0]
     - in
     - VDDD
     - 4 bits for each coarse interval, TRIM[4i+3:4i] for interval i, static
       during conversion. Code 8 is the untrimmed state, and each code step
       lengthens the interval's fine span (tap 0 to tap 3).
   * - OFFSET[31:0]
     - in
     - VDDD
     - 4 bits for each slice, OFFSET[4i+3:4i] for slice i, static during
       conversion. Code 8 is the untrimmed state, and each code step delays
       all four taps of the slice.
   * - Q[31:0]
     - out
     - VDDD
     - sampled word. Q[j] = 1 means CKV was high at tap j when FREF rose.
   * - VCTRL
     - inout
     - VDDA
     - DLL control voltage, brought out for a second stop channel. It sees
       one more gate only.

Operation
---------

While EN is low the bias is off, READY is low, VCTRL is clamped to VDDA and the
PFD is held reset. Once the bias carries about half of its settled current,
READY rises. A latch that is transparent while CKV is low passes READY on, so
the CKV gate in front of stage 0 opens between two CKV pulses and the first
edge enters an empty line whole. The PFD's feedback flip-flop takes φ8 from the
first edge on and its reference flip-flop takes φ0 from the second, so φ8 of
edge n is always compared with φ0 of edge n+1 and the loop cannot settle on two
periods. While the loop acquires, a guard holds UP whenever φ8 of one edge
arrives after φ1 of the next, so the line never grows much beyond 8/7 of a
period.

The taps are numbered from φ0: tap 4i+k is element k of interval i. A word
holds one circular run of ones, shorter than half the word because each tap is
high for less than half a CKV period. Only its ones-to-zeros boundary gives the
code. As the FREF edge moves later against CKV, the code rises by one every
13.02 ps and wraps from 31 to 0 once a period. Every tap presents true CKV,
and each flip-flop compares its tap with an inverted copy made by a small
local inverter.

The coarse stages are NMOS pairs whose tail current the DLL sets through the
V-to-I and VBN. A replica half-stage and its amplifier set the gate voltage
VBP of the PMOS loads, so that the low level of every stage output sits half
of VDDA below VDDA in DC. Two shaping stages ahead of stage 0 bring the edge
from the CMOS input cell to the line's own swing, and a dummy stage loads φ8.
The lock current is close to 80 uA per stage at every corner.

Trim
----

Each interval's fine span is set by a 4-bit bank of binary-weighted step
cells on element 3. A step cell is an NMOS gate capacitor whose channel is
switched to VSS, and every timed node of a slice falls from VDDA, so the gate
stays inverted down to the tap's threshold. With every cell off the bank
loads element 3 like about two units, so code 8 gives three units and the 16
codes move the span both ways, by about 1.9 ps a code at typical.

Each slice also carries a 4-bit offset bank of the same kind on its input
stage, which moves the slice's four taps together. It takes out the shift
that the coarse line's, the converter's and the slice buffer's mismatch give
a whole slice, which the span trim can only split between two bins. The
production trim procedure needs the calibration logic, which is not built
yet, and is not given here.

Results
-------

The figures and the runs that made them are in the README's table.

Limitations
-----------

- The DLL does not lock from a cold start at slow, where the loop stays
  near 0.57 periods, nor at ss, 85 C, 1.08 V, ff, -40 C, 1.32 V, at typical
  transistors with bcs resistors and capacitors, or with VBP started at
  VDDA (``make crossed`` on commit afb0cdb). At slow, started at its lock
  voltage, the loop does not hold lock: in the conversion bench it drives
  VCTRL from 0.579 V to 0.003 V and the line stops (signoff sim of commit
  f776583). At slow the PFD's flip-flops toggle only while P is high for
  43 to 61 % of the period, and the converters' duty cycle runs from 46 %
  at the clamp to 61 to 63 % near lock (hand runs and the skew bench), so the start pairs the wrong
  edges and near lock the PFD does not fire.
- In the conversion bench the line strays from one period during the sweep
  by more than the sweep's 6.5 ps step, up to 14.3 ps at typical and
  8.14 ps at fast (signoff sim of commit f776583), so the bench gives no
  code figure. At typical the line's static error narrows the bin of
  code 31, at the period wrap, below the sweep's 6.5 ps step, so a sweep
  can skip code 31.
- At slow the fine line's slices do not run: their reset path is longer
  than P's low phase at ss, -40 C.
- Power is above 6 mW at typical (7.11 mW in the sign-off run of commit
  70865c4).
- The line does not yet hold every edge, and the converters their delay
  and duty cycle, down to a line of 1.3 periods at every corner.
- With mismatch, taps of some slices never toggle even at typical, so codes
  are missing that no trim restores, and the mismatch rows are missed. The
  model, the calibration logic and the drawn fine line are not built.

The README lists every row with its figure, and ``signoff/pending`` the
rows that are not met.
