Design failures
===============

Each entry is a failure met in simulation while the blocks were designed,
with its cause and the fix taken. Open ones say so.

Fine line
---------

Steps shrinking along a slice
   With identical 4-bit banks tied to code 8 on all four elements, the steps
   of a slice came out 9.9, 8.1 and 5.3 ps at typical. Cause: each element
   carried its bank's switches and eight connected steps on top of its units,
   so element 3 needed more than half a 2.4 GHz period to swing and never
   reached the rails. Fix: only element 3 carries a bank, and its fixed load
   is three units less 7.5 steps; elements 0 to 2 carry their units alone.

Trim bits far from binary
   Bits 0 to 3 moved the span by 2.0, 2.7, 4.2 and 7.2 ps. Cause: each bit
   had one switch of its own width in front of 2^b capacitor pairs, and the
   switch channel itself was most of the minimum step. Fix: every bit is 2^b
   copies of one step cell (switch and pair), so the switch grows with the
   capacitance.

Slow slice buffer
   A minimum first inverter driving the second one left the second buffer
   node 40 mV short of the rail and the taps slow. Fix: first inverter
   0.45/0.9 um and second 1.5/3 um. This loads each phase more than the plan's
   1.3 times the stage input.

Multiplier on a subcircuit
   ``m=`` on a subcircuit instance ran in a bare ngspice deck but failed under
   sign-off with "Mismatch: 0 formal but 1 actual params". Fix: the step cell
   takes its multiplicity as a parameter ``n`` and passes it to its devices'
   ``m``.

The entries below come from two probes that are kept outside the project.
The line probe is the coarse line with its bias, replica amplifier and
converters, VCTRL held through 1 kOhm at the value that puts P8 one period
after P0, the fine line on its own supply and the taps loaded by the sampler's
input devices. The slice bench drives eight slices from converter-like output
stages at a set duty cycle of P, with VN from a 68 uA diode (the control
current at lock was 68 to 72 uA at the three corners in the line probe).
Residuals are read when a tap's node starts its next edge.

Rising taps pulled up through a pmos switch
   In the line probe at ss, 1.08 V, -40 C (VCTRL 0.585 V, 52 % duty), the
   slice of commit 1859f5c gave steps of 17.6, 14.0 and 7.5 ps in slice 0 and
   left tap 3 142 mV short of VDDA before its next edge. Cause: the VP diode
   runs at about 0.35 V of overdrive, so a starving pmos and a pmos switch in
   series have no headroom at mid-rail at ss and the switch sets the edge;
   the pmos then leaves saturation 0.4 V below the rail and the tail does not
   settle. Fix: every timed edge is a falling node pulled down by an nmos on
   VN, and each tap is an inverter on its node. VP is no longer used by the
   fine line.

Element reset starved on VP
   Restoring each element node through a pmos on VP was tried so that both
   edges of a node would follow the control current. In hand runs of four
   elements driven by a sharp edge at 40 % duty, the switch-at-node version
   left tap 3 262 mV above VSS before its next edge at ss, and with the switch
   at the rail and the starving pmos below it the switch's drain joined the
   falling node and tap 0 came 158 ps after the input at typical. Fix: a plain
   pmos reset.

Step cells with a pmos half
   With complementary step cells (0.15/0.2 um gates behind minimum switches)
   the trim step was 1.80 ps at typical and 2.05 ps at ff in the slice bench
   at 40 % duty, while the untrimmed step moved by -4 %. With 0.15/0.13 um
   cells the off state held 58 % of the on state's charge (hand runs of the
   charge from VDDA to mid-rail at typical), and 15 cells at code 7.5
   exceeded three units, so node 3 had no room for a fixed load. Fix: a single
   nmos gate of 0.15/0.22 um, off at about 43 % of on, which gave 1.75 ps at
   typical and 1.60 ps at ff in the line probe.

Offset stage at the slow corner (open)
   The input stage is the offset stage, a starved nmos pulling node o down
   from VDDA with the offset bank on it and a plain reset from P. In the
   slice bench at ss, 1.08 V, -40 C with 40 % duty no tap crossed mid-rail,
   and at 50 % duty the trim step was 0.89 ps and the offset step 0.93 ps. In
   the line probe at ss (VCTRL 0.58 V, 52 % duty) slice 0 gave steps of 15.9,
   14.8 and 13.6 ps, the span against code was not monotonic and taps stayed up
   to 41 mV from their rails. Cause: node o carries about 14 fF (the bank, the
   buffer's gates and the stage's drains), so at ss both its starved fall and
   its reset take most of a half period, and the buffer and the element
   resets lose what is left. A 2 um reset helped at 50 % duty but stopped the
   slice at 40 %. A starved pre-stage that delays the reset edge, a
   three-inverter buffer after node o and an offset bank of two cells a step
   each failed at ss in the same bench. Open.

Tap 3 settling at 40 % duty (open)
   In the slice bench at 40 % duty taps 1 to 3 stayed 20 to 36 mV short of
   VDDA before their next edge at typical (24 mV at ff), and at span code 15
   node 3 was reset before it reached its low rail. In the line probe at 52 %
   duty every tap settled except tap 3 at span code 15 (25.4 mV at offset code
   15 at typical, 8.4 mV at ff). Cause: the offset stage falls slowly and
   resets fast, so the elements' input stays high 131 ps for a 172 ps high
   half of P at typical. Open.

Fine step at ff (open)
   Centred at typical (12.96 ps mean step and a 38.9 ps span at code 8 in the
   line probe), the untrimmed step was 11.53 ps at ff, 11.4 % low, against
   +-8 %. The trim reached +11.85/-12.18 ps at ff and the offset trim
   +11.51/-13.95 ps at typical, each just short of +-12 ps. Open.

Fine line power (open)
   The fine line drew 2.25 mA at typical with complementary step cells and
   2.2 times the control current in the elements (slice bench), 2.14 mA with
   nmos step cells, and 2.31 mA in the final sizing (line probe, typical;
   2.74 mA at ff), against 1.3 mA. The sampler inputs and wires alone take
   4.4 fF a tap (0.41 mA for 32 taps), the units and both banks are set at
   about 7.7 step cells a unit by the ratio of 1.7 ps to 13 ps and by the
   smallest cell whose off state leaves room for the fixed load, and the
   element switches, the buffer and the offset node add about 40 fF a slice.
   The lowest sum found by this count is about 1.6 mA. Open.

   With the slice's two-inverter input buffer in front, elements at 1.75
   times the control current, 0.30/0.215 um units, 0.6/0.3 um taps and a
   1.6/0.8 um buffer, the line probe at typical read 2.13 mA (2.49 mA at
   ff) and a 13.02 ps step; one slice drew 267 uA. The input buffer takes
   about 40 uA of a slice and the taps into the sampler about 60 uA, of a
   162 uA share. Every device at minimum size (step 22.9 ps) still drew
   208 uA a slice, so the share is not reachable with this buffer, this
   sampler load and this topology. The power bench at typical (signoff sim)
   read 2.21 mA for the fine line and 7.23 mW for the macro. Open.

Slice reset at slow (open)
   In the line probe at ss, -40 C with VCTRL at the lock point, P2 to P8
   ran at 58 to 63 % duty and the taps of slices 2 to 7 stayed at VDDA.
   Cause: the reset runs from the falling P through both buffer inverters,
   the input stage, the element buffer and the element's PMOS to the tap,
   which is longer than P's low phase there. At typical with P at 40 %
   duty tap 3 ended 163 mV (code 8) and 280 mV (code 15) from its rail,
   because the element buffer stays high about 140 ps while node 3 needs
   150 to 180 ps. Skewing the element buffer (0.3 to 0.8 um NMOS) fixed
   one side and broke the other, or left it stuck at slow.

   A slice timed from the rising P alone was tried next: the second buffer
   inverter and the element buffer became latches, set by the rising P
   and by the falling input stage, and cleared by a low-threshold detector
   on node 3, so the reset no longer waits for P to fall. In a single-slice
   probe on the converter driver every tap toggled and settled at 40, 50
   and 63 % duty at typical and fast (worst -19 mV, an overshoot), and the
   full line at typical gave a 13.20 ps step. At slow the slice fired only
   every second period at every duty: node 3 reaching mid-rail, the tap,
   the detector and node 3's reset take 360 to 400 ps after the element
   buffer rises, while the next input edge comes 333 ps after it. The fine
   line drew 3.03 mA at typical (379 uA a slice), and the fast step was
   16.5 % short. Three-inverter detectors, a NOR-cut kill pulse, stronger
   resets (1.6 and 2.0 um) and extra set-path inverters all fired every
   second period at slow; weak disarm devices (0.15/0.3 um) let the slice
   fire twice a period at fast, 63 % duty. Not adopted, for the slow corner
   and the current. Open.

Delay line and PFD
------------------

Input buffers wired backwards
   The PFD's reference clock sat at mid-rail. Cause: the input buffer
   instances gave input and output in the opposite order to the subcircuit's
   ports. Fix: port order.

PFD too slow for 2.4 GHz
   With a five-gate reset path (210 ps at typical) the flip-flops could not
   re-arm before the next edge, and the PFD compared only every second cycle.
   Fix: flip-flops that disarm themselves once fired, a reset from a NAND of
   the outputs straight onto the flip-flop nodes, and the start enables moved
   to the arming path. The reset pulse is now 126 ps at typical, in a hand run
   of the PFD and the line.

Lock point above the VCTRL window
   With 4 kOhm degeneration in the V-to-I the typical line needed about 0.9 V
   on VCTRL. Fix: 2 kOhm, which puts the lock near 0.645 V at typical and
   0.37 V at fast in hand runs of the line with a fixed VCTRL. In the whole
   converter the typical loop settles near 0.75 V (convert bench of the
   sign-off run).

Pump charge from the switch drive
   With equal inputs on the PFD, VCTRL climbed 26 mV in 15 ns at typical.
   Cause: UPB was an inverted copy of UP and lagged it, so both UP-side
   switches were off at the start of every pulse and the charge that the UP
   source stored on its common node went into VCTRL. Fix: the VCTRL-side
   switch of each pair turns on first and off first (UPB leads UP, DN leads
   DNB), so that charge goes to the idle branch. The DN window then came out
   27 ps wider than the UP window, because the UP path passes one inverter
   more; an n-heavy DN driver (2.1/2.3 um) trims the drift to -1.6 mV in 15 ns
   at typical and -6.2 mV at fast. A transmission gate in the DN path, tried
   first, left DN at 0.95 V and made the drift 111 mV.

Loop too slow to lock
   With 20 uA and 1 pF the loop gain was about 0.005 a cycle, and VCTRL was
   still moving 40 ns after a start near lock. Fix: 40 uA and 0.5 pF. The
   start-up bench, run by hand at typical with reltol 1e-4 and a 10 ps step
   over 300 ns, then locked in 428 cycles with a 2.8 ps phase error.

Odd slices late (open)
   At typical the odd intervals' taps sit about 10.6 ps late against the even
   ones, so the bins at the even-to-odd boundaries are 27 ps wide and those at
   the odd-to-even boundaries 6 ps. The ratio of the VN and VP mirrors moved
   it by less than 1 ps. Skewing the slice buffers' inverters broke the odd
   slices' swing. Not fixed.

READY latched during the ramp
   A keeper that held READY high once it had risen (so that the start logic
   starts once) latched the false READY of the supply ramp. Cause: while the
   bias core is still off its PMOS gate sits low, so the detector's PMOS copy
   wins and READY follows the ramp from the first nanoseconds. VBP was then
   not parked, followed VDDA through its decap, and the line ran with its
   loads off for 40 ns. The converters saw 0.6 V per side, the start logic
   counted edges of P8 before any of P0, and the typical start-up run of the
   current-mode line never locked (the line settled at half a period). The
   keeper was removed again, and READY dipped once as in the first cut. The
   fix is in "READY dip during the ramp" under the bias.

No lock from a cold start: a PFD blind to the start's phase error
   With the current-mode line the start-up run at typical (sign-off bench,
   250 ns) never locked: P8 stayed about 210 ps after P0 while UP and DN
   pulsed in no steady pattern. Hand runs of the PFD alone with ideal inputs
   found the cause. At the clamp the line is 160 ps (fast), 203 ps (typical)
   and 267 ps (slow) long, so after the PFD fires on P0 the next P8 edge
   comes that soon; the PFD needed 265 ps at typical from its later flip-flop
   firing to being ready again, so it missed that P8 edge, paired P0 with
   the P8 of the same CKV edge, and pumped the wrong way about half the time.
   A faster reset cannot close the gap at the slow corner, where the gates
   are about 1.6 times slower. Fix: each side's flip-flop fires only on every
   second edge (a single-phase toggle on its own clock blocks the load of
   node a after an edge it fired on), so the PFD has one period more than
   the line delay to re-arm. In PFD-only runs with ideal inputs the mean
   UP - DN width then follows (d - T)/2 per cycle within 7 ps for line
   delays from 120 to 300 ps (fast), 150 to 300 ps (typical) and 230 to
   300 ps (slow). With it the start-up bench locks at typical in 577 cycles
   with 3.02 ps of phase error and at fast in 284 cycles with 0.97 ps (sign-off
   run of commit 1977278); slow still fails (see "Line stops below the lock
   point at slow" below).

Set-once cell held through a restart
   The first set-once cell for the start logic had a keeper strong enough
   to hold its output against the clearing device, so after READY dipped
   during the ramp at slow the settled flag stayed set, and the second start
   armed on the first edges of a line that had not settled. Fix: a weak
   keeper and a 1 um clearing device.

Converters resting at mid-rail
   With the line idle (gate closed) every converter's output sits at 0.61 V
   (typical), 0.62 V (slow) and 0.73 V (fast) in hand runs of the line alone:
   the AC-coupled comparators rest at their own trip point, so P0 to P8
   drive the PFD, the slice buffers and the sampler with a mid-rail level,
   and the first edges after the gate opens are lost or doubled. Skewing the
   two comparators of a converter in opposite directions makes both rest
   with P low: a skew of two (twice the NMOS on the first, twice the PMOS on
   the second) rested at 0 V but dropped most edges at typical with VCTRL at
   the lock point, where the comparators' drive is smaller; a skew of 1.5 also rested
   at 0 V at all three corners but cut P0's duty cycle at the lock point to
   35 % (typical), 30 % (slow) and 32 % (fast), against 52, 47 and 53 %
   unskewed (12 ns hand runs of the line), and with it 21 of the 64 words of
   the conversion sweep at typical had no single boundary (signoff sim of the
   convert bench). The skew was taken out again;
   the start logic now waits for the line to run evenly before it counts
   edges (next entry), so the start no longer depends on the first edges.
   Fix: the DC-coupled converter of the current-mode line (below) gives its
   tail to a device on RUNB while the gate is closed, and P then rests under
   1 mV at every corner in the converter bench.

First edges through an idle line
   In the same hand runs (with the skewed converters of the entry above), the
   first edges through a line that had been idle came out early or merged: at
   the slow corner P8 lost its second pulse, because the degeneration
   capacitors (1.8 ns) are still charged to the idle state; with VCTRL at the
   lock point the P8 intervals still ranged from 377 to 453 ps 5 ns after the
   gate opened at typical. Counting edges from the first one, as the
   start logic did, then pairs the wrong edges. Fix: the start logic waits 16
   CKV cycles after the gate opens (a ripple of four toggles on CKB), then
   arms on the first P0 edge; the feedback side takes the P8 edge of that
   same CKV edge and the reference side the next P0 edge.

Arming too slow at the slow corner
   The arming flip-flop first used the PFD's self-disarming cell: its node a
   falls once the output has fired, and at the slow corner the output was
   left at 0.25 V, with arm rising 220 ps after P0, after the P8 edge it had
   to catch. Fix: a set-once cell whose node a stays high and whose clock
   transistor sits on top, so the falling output does not couple node a
   down, and the feedback flip-flop gated in its firing stack rather than
   its load path. Arm then rises 110 ps after the PFD's P0 clock at slow,
   against 263 ps to the P8 edge.

UP and DN widths with the new PFD
   With equal inputs the UP window came out wider than the DN window. In
   PFD and pump runs with ideal bias currents (VCTRL at 0.48, 0.6 and
   0.37 V) a 2.4/2.05 um DN driver leaves -0.2 ps of net UP charge per
   pulse at typical and +0.6 ps at fast, but +32.5 ps at slow, where both pulses
   overlap for about 190 ps and the pump's UP and DN currents differ. The
   UP path passed two inverters more than the DN path, so no single driver
   size balanced all corners. The fix is in "Static error of the PFD and
   pump over the corners" below.

Static error of the PFD and pump over the corners
   Hand runs of the PFD, pump, amplifiers and bias block, with P0, P1 and P8
   from pulse sources through kit buffers, VCTRL held at 0.595 V (ss,
   1.08 V, -40 C), 0.48 V (tt) and 0.37 V (ff, 1.32 V, 85 C) and the
   charge into VCTRL taken per pulse at P8 - P0 = T and T + 20 ps, gave
   the line error at which the net charge is zero. The PFD of commit
   67ebec3 gave -28.5, -1.6 and -5.4 ps (negative: the line settles short).
   The attempts were:

   1. A transmission gate in the UP path to match the DN path's extra
      inverter: -93 ps at slow, because the gate passes a rising edge
      61 ps late and a falling one 38 ps late there.
   2. One strong first inverter on each flip-flop output (XUI, XDI), and
      the extra DN inverter after it, all output inverters equal: -6.8,
      +2.8 and +3.0 ps. The 50 % windows of UPB and DN then differed by
      +7.4, -1.6 and -1.9 ps, and the net charge followed that difference.
      Cause at slow: node a of each flip-flop is still charging when the
      clock rises (0.90 V of 1.08 V), so a small difference in when it
      starts to load fires the two sides 2.5 ps apart.
   3. Each of the DN driver's PMOS and NMOS, the UP driver's NMOS, the
      middle DN inverter and the idle-side lag inverters moved all three
      corners the same way, in proportion to the gate delay, so no pair of
      them closes the spread.

   Fix: node a loads through 5 um devices, the first inverters are 4/2 um,
   the UP switches are 1 um (below), and clk_fb carries 0.25 um more NMOS
   gate than clk_ref's arming cell (raised to 1 um for the loop, see "Line
   long in the loop at typical"), which leaves -0.86, +1.72 and -0.83 ps,
   and -3.0, +1.4 and -1.2 ps when the run starts with a line of 0.75
   periods and steps it to one period after arming. The UP pulse (reset
   pulse) is 204, 129 and 93 ps at 50 % in the same runs, over the 160 ps
   planned at slow. The PFD pumps every second cycle, so it still re-arms
   in time there.

Every second line delay long in the loop
   In the start-up bench at typical (signoff sim, and hand reruns of its
   deck with more nodes saved) the line settled 15 ps long on average,
   although the PFD and pump alone null within 2 ps. The line delay
   alternated from cycle to cycle between T + 8.5 ps and T + 20.5 ps, the
   P0 intervals between T + 5 ps and T - 5 ps, and the PFD, comparing every
   second cycle, nulled only the shorter one. The deck with the PFD of
   commit 67ebec3 alternated the same way (T - 1.4 and T + 7.6 ps, 3.05 ps
   on average). Hand reruns ruled out the pump (0.5 um UP switches gave
   14.2 ps), the time step (5 ps gave 14.8 ps) and the PFD's supply (a
   supply of its own gave 15.4 ps). Cause: the 16-cycle settling counter
   kept toggling on CKB after the start, and its first stage loads CKB
   differently on alternate cycles, so CKB moved by about 6 ps every second
   edge. Fix: the counter stops once the start logic has settled. The line
   then ran within 0.5 ps from cycle to cycle, 6.6 ps long (hand rerun of
   the typical bench).

Line long in the loop at typical (open)
   With the counter stopped, the start-up bench (signoff sim) settles the
   line 6.56 ps long at typical and 2.49 ps long at fast (lock in 309
   cycles), while the same PFD and pump with VCTRL held null at +1.4 and
   -1.2 ps. The PFD itself sees P8 about 7 ps after P0 at each compare in
   the loop, so about 5 ps comes from the loop around it, most likely VCTRL
   moving during the pulses, which a held VCTRL hides. With 0.75 um more
   NMOS on clk_fb (4 um) the bench gave 4.59 ps at typical, still falling
   by about 0.2 ps per 20 ns at the end of the run, and 1.52 ps at fast
   (lock in 242 cycles); held-VCTRL runs then give -9.5, -1.4 and -3.1 ps
   at slow, typical and fast. At typical the start-up script also pairs
   the edges one off, because P0 loses its second edge after the gate
   opens while P8 does not, so it prints about 410 ps and no lock; the
   figures above pair each P0 edge with the P8 edge within half a period
   of one period after it. The 4 um load is kept. At slow the bench ran
   with one start and every edge through the line, but READY came 61 ns
   after the supply reached 1.08 V and the line was still 35 ps short of
   one period, approaching by about 14 ps per 20 ns, when the run ended at
   250 ns, so it gives no lock. Open.

Start with the line between one period and one period plus the arm delay
   Hand runs of the PFD alone with the line fixed from the start: at slow
   it pumps the right way for 0.64 to 1.44 periods, but at typical and fast
   a line of 1.08 periods pumps DN, and one of 1.44 periods at fast and
   typical pairs P8 with the P0 two edges later. Cause: arm rises about
   140 ps after P0 at fast, inside the high phase of the previous edge's
   P8, and the feedback flip-flop, whose node a is loaded all along, fires
   as soon as its enable rises. A pull-down that empties node a during each
   clock high phase before arm (3 um devices) made 1.08 periods pump UP at
   typical and 1.03 at fast, but 1.08 at fast still pumped DN, and the
   extra clock load made the guard act at slow on a line of 0.75 periods
   in the same runs, so it was taken out. A latch that passes arm only while P8
   is low fixed 1.08 periods at every corner but delayed the enable, so
   the clamp's line pumped UP at typical (0.49 periods) and slow (0.64). Not
   fixed. READY now rises after the ramp at every corner, with the line at
   the clamp, so the start always has the line shorter than one period.

Working-range guard threshold
   The guard counts P1 edges (go_1, from the edge after the arming one)
   and P8 edges (go_fb, from the arming edge) and samples go_fb a few gates
   after go_1 flips: while P8 of each edge comes before P1 of the next,
   both have flipped equally often. Hand runs of the PFD alone with P0, P1
   and P8 from pulse sources through kit buffers, started with a short
   line and then stepped to a longer one, set the sampling delay:

   1. go_1 through two inverters sampling skip_fb: at ss, 1.08 V, -40 C
      the guard acted with the line at 436.7 ps (1.05 periods), because
      the sampler's first stage had not charged when its clock rose.
   2. Four inverters: silent up to 520 ps at slow and acting at 560 ps,
      past the 1.3-period end of the working range (541 ps).
   3. Three inverters sampling go_fb on the falling go_1: silent up to
      480 ps at every corner (8/7 of a period is 476 ps), partly acting at
      490 to 500 ps and fully at 500 ps (typical, fast) and 520 ps (slow).
      Lines of 160 ps (fast), 203 ps (typical) and 300 ps (slow) leave the
      guard node below 0.11 V. This is kept. While it acts, DN stays off
      and UP stays on from the next P0 edge. With the final 4 um load on
      clk_fb the guard is silent at 470 ps, starts at 480 ps (0.46 V at
      slow, 0.19 V at fast) and acts at 490 ps (fast) and 500 ps (slow).

Line stops below the lock point at slow (open)
   In the start-up bench at slow with the new PFD (signoff sim, with the
   converters skewed 1.5 to 1 in that run) the line stopped switching about
   30 ns after the start and never came back. In hand runs of the line alone
   at ss, 1.08 V, -40 C the converters already lose P8 edges with VCTRL at
   0.55 V, 45 mV below the lock point, with and without the skew, so the
   working window at slow is narrow and any undershoot of the loop ends it.
   With the unskewed converters the sign-off run of commit 1977278 ended the
   same way at slow (-0.13 periods). The stages keep switching there and the
   converters lose the edges (next entry). The conversion bench at slow,
   started at the VCTRL its DC search finds (0.579 V), ends the same way: the
   loop drives VCTRL to 0.003 V and P0 and P8 have no edge after 167 ns
   (signoff sim of commit f776583). A hand run of that deck shows the PFD
   firing on no edge near lock, so the loop is open from the start of the
   sweep ("PFD flip-flops outside their clock duty window at slow"). Open.

DC-coupled converter tried against the slow stop (open)
   Hand runs of the line alone at ss, 1.08 V, -40 C with VCTRL at 0.60 V
   showed the line itself running evenly (every stage swinging 0.33 V with a
   duty cycle of 48 to 54 %) while converter 8 lost edges: its two comparators
   were high 62 % and 37 % of the time. Cause: each AC-coupled comparator
   rests where its separately biased NMOS and PMOS currents balance, not at
   its input's mean, so a small duty error on a phase became a large one on
   P8. With the same converters the delay from one stage to the next fell from
   53 ps (stage 1 to 2) to 41 ps (stage 7 to 8) at slow and from 52 to 42 ps
   at typical. A converter with its switching point set differentially was
   tried: the resistor-loaded pair drops the common mode, a mirror-loaded NMOS
   pair on its outputs compares them, and two inverters drive P. In the same
   hand runs every edge came through at slow with VCTRL 50 mV below the lock
   point, P0 rested at 0 V with the line idle, and the intervals from P0 to P7
   at typical were 51.7 to 53.2 ps. Its duty cycle moved with the line
   current, from 45 to 51 % at the clamp to 54 % (slow) and 63 % (typical) at
   the lock point, because the mirror turns off slower than it turns on at low
   current; with the comparator tail at the full line current the range was
   45.6 to 59.0 % over the three corners. In signoff sims of the start-up
   bench the start-up script then read 2.00 periods at typical and 1.99 at
   fast, and 1.65 at slow. A hand rerun of the typical deck showed the loop
   holding VCTRL at 0.474 V with P0 and P8 rising together, so the line was
   most likely at one period and the script had paired edges one off: with the
   gate closed the far stages of the line oscillate near 0.9 GHz (stage 8
   swings 0.72 to 1.2 V in a hand run of the line alone while stage 0 is
   static, with these converters), and the DC-coupled converter passes that to
   P8 before the first real edge arrives. At slow, VCTRL fell from VDDA only
   to 0.99 V in the 45 ns after arming and stalled there (hand rerun); the
   cause was not found. With a higher output trip (34 % duty at the slow
   clamp) the PFD's input buffers swallowed the P0 pulses and the start logic
   never armed. Two comparators of opposite sense driving P together, with
   quarter-current tails, gave 34 to 66 % and lost P8 at slow; a pull-up
   resistor on the mirror node stopped the converters at the lock current, at
   every corner with 10 kOhm and at slow with 40 kOhm. The idle oscillation
   no longer reaches P8, because the converter of the current-mode line holds
   P low while the gate is closed. The stall at slow is still there with that
   converter (start-up bench at slow, signoff sim): P0 and P8 run evenly with
   P8 247 ps after P0, and VCTRL falls from 1.08 V to 1.00 V and stays there.
   The cause is not found. Open.

Pump at slow: UP current held by its switch
   In runs of the PFD and pump with equal inputs at ss, 1.08 V, -40 C and
   VCTRL at the lock point, VCTRL rose 68 mV in 20 ns. The 0.5 um PMOS
   switches pass less than the 40 uA UP current there, so the servo drove
   VBP down to 0.12 V and lost control of the replica. With 2 um switches the
   servo held the replica at VCTRL (VBP 0.36 V), but the pump still
   delivered 4.6 fC UP against 3.5 fC DN per pulse at slow, and 3.6 against
   4.8 fC at typical; with 1 um switches 4.6 against 3.5 fC at slow and 3.5
   against 4.8 fC at typical. The UPB window was about 20 ps wider than the DN
   window at slow, so the imbalance followed the PFD's output paths more than
   the switch size. With the PFD of "Static error of the PFD and pump over the
   corners" the UP switches (and the replica's) were widened to 1 um: at slow
   the UP common node sits at 0.93 V with 0.5 um, leaving the UP source
   0.15 V, and the wider switch moved the slow corner's error by +5.7 ps
   against +2.0 ps at typical and -0.7 ps at fast, the only change tried
   that moved the corners apart. The DN switches stay at 0.5 um; 1 um added
   about +5 ps at every corner. The servo, follower and replica loops kept
   92.7 to 99.8, 81.1 to 82.2 and 64.8 to 73.8 degrees (signoff sim of the
   stability bench at the three corners).

Fine line at slow (open)
   In a signoff sim of the fine bench at slow (with the DC-coupled converters
   of the entry above) the mean fine step was 18.7 ps against 11.05 to
   14.95 ps, the slices' offsets grew to -38.6 ps at slice 7, and tap 3 did
   not cross mid-rail at codes 12 to 14. A rebuilt slice was also tried in
   hand runs of the fine line alone: one input inverter, elements charging a
   starved node that a two-inverter driver copies to the tap, and a trim bank
   of PMOS gate capacitors driven by CMOS inverters. It met the trim step
   (1.64 to 1.82 ps) and reach (-13.7/+13.0 ps) at typical with 0.244 mW per
   slice, but at ss the heavy taps did not complete within a half period
   and at ff 85 C the mean step was 10.3 ps. Cause: the node between each
   starving device and its switch charges to the rail between edges, so the
   starving devices work in triode and deliver 40 to 55 uA instead of about
   130 uA. It was not adopted. Open.

Start at fast passed one period with skewed converters
   In the start-up bench at fast with the converters skewed 1.5 to 1 (a
   signoff sim run, before the skew was taken out) the line delay passed one
   period about 95 ns in and settled near two periods (2.01), with the P0
   intervals alternating by about 10 ps from cycle to cycle, the ripple of
   pumping on every second cycle. The lock point at fast (about 0.37 V) sits
   near the bottom of the pump's window, where the UP side is suspected to be
   too weak. With the unskewed converters the sign-off run of commit 1977278
   locked at fast; the cycle-to-cycle ripple of pumping on every second cycle
   was not measured there. Open.

Start logic released twice during the ramp
   In the sign-off run at typical with a 10 ns ramp, the start logic's run
   signal rose at 7.7 ns, when VDDA was 0.93 V and the line longer than two
   periods, fell again, and rose for good at 34.8 ns. READY, which feeds it,
   fell back once during the ramp. The cause and the fix are in "READY dip
   during the ramp" under the bias. With the new detector the start-up
   bench counts one start at slow, typical and fast (signoff sims), with
   the run signal rising at 71.5, 46.9 and 36.3 ns.

Slow corner can't lock (open)
   In hand runs of the line and fine line with VN and VP forced to the rails,
   at ss, 1.08 V, -40 C the eight stages with their side loads take 547 ps,
   against a 416.7 ps period. A stage of
   twice the width with sixteen-fold starving devices still took 445 ps, and
   minimum side loads 444 ps. The bare inverter chain is 1.59 times slower
   there than at typical. Not fixed.

PFD flip-flops outside their clock duty window at slow (open)
   Both slow-corner failures of the loop come from the PFD's true
   single-phase flip-flops (``pfd_flop``: the toggles that pick every second
   edge, the settle counter and the guard's sampler), which work only while
   their clock's duty cycle stays inside a narrow window. In a toggle bench
   at ss, 1.08 V, -40 C (a flip-flop with D tied to Q, clocked at 2.4 GHz
   through the PFD's real input chain from a P driven by two converter
   drivers), the flip-flop toggled on every edge only while P was high for
   180 to 255 ps of the 416.7 ps period (43 to 61 %). Below, the rising Q
   (145 ps after the clock) does not finish before the clock falls and
   precharges y. Above, the low phase is too short for x to charge through
   its two stacked 1 um PMOS. The converters' duty cycle at slow moves with
   the line current, from about 46 % (P0) and 50 % (P8) at the V-to-I's
   clamp to 58 to 61 % near lock in the benches of the whole loop, and to
   62.8 % on P8 in the skew bench.

   At the clamp: the start-up bench at slow (signoff sim of commit afb0cdb)
   read the sign-off figures, 0.574 periods, 177.65 ps and VCTRL at
   0.960 V. In a hand rerun of that deck with the PFD's nodes saved, the
   reference flip-flop skipped the first P0 edge after arming, DN stayed on
   for 4 ns while the toggle go_ref missed a clock edge at 98.85 ns, and
   from 105.6 ns on the reference side fired 233 ps before the feedback side
   on every comparison: P0 of one CKV edge was compared with P8 of the same
   edge, so UP won and VCTRL stalled near 0.96 V with the line at its
   shortest. P0, P1 and P8 of that run, replayed through PWL sources into
   the PFD alone, made the toggle go_fb miss a clock edge whose high phase
   at the flip-flop lasted 164 ps: x crossed mid-rail 89 ps before the edge,
   y fell 124 ps after it and was precharged again before Q moved. With a
   10 ps time step in place of 20 ps the same deck kept the right pairing
   and VCTRL fell to 0.81 V by 130 ns, so the start sits on the edge of the
   window.

   Near lock: a hand run of the conversion bench at slow (the deck of the
   signoff sim of commit f776583, run for 120 ns with the PFD's nodes
   saved) armed the PFD by 10 ns, but neither flip-flop fired in the whole
   run. P0 was high 243 ps (58 %) and P8 254 ps (61 %). The loop was open,
   VCTRL stayed at its start value of 0.579 V and the line within about
   11 ps of one period up to 120 ns. The fall of VCTRL to 0.003 V that the
   signoff sim showed later in its 196 ns was not simulated in this run.

   Tried in the toggle bench at slow, with P's high time swept from 150 to
   270 ps (the skew bench at slow, signoff sim of commit f3223dd, read P
   high for 51.0 to 53.7 % of the period at the clamp and 55.4 % on P0 to
   62.8 % on P8 near lock), and in a bench of the PFD alone with P0, P1 and P8 from pulse
   sources through converter drivers:

   1. x pull-up, y discharge and Q pull-up at 2 um, clock driver at
      3/1.5 um: correct only from 215 to 240 ps. The larger devices load the
      clock, and a faster Q pulls x down sooner through D.
   2. Q pull-up at 2 um alone, or with the y discharge at 1.5 or 2 um:
      180 to 225 ps at best, against 180 to 255 ps as drawn.
   3. An asymmetric lag inverter (0.8/0.5, 0.7/0.6, 0.6/0.7 and 0.5/1 um)
      moved the window down by up to about 40 ps and made it narrower.
   4. Three small inverters as the lag: the clock kept its full swing at
      170 ps of P high time (152 ps high at the flip-flops), but the lag grew
      from 154 to 236 to 250 ps and the PFD alone still failed there.
   5. A static master-slave flip-flop with transmission gates: 164 and
      252 ps from clock to Q, and the PFD alone failed at 208 ps.
   6. A clocked-inverter master-slave flip-flop: it toggled on every second
      clock edge only, because its loop is longer than one period at slow.
   7. A clock regenerator set by the rising edge and reset four inverters
      later gave a high phase of 175 ps at typical and 126 ps at fast
      whatever P's duty cycle, but at slow it never completed a cycle (its
      output's low level stayed at 0.1 to 0.5 V).
   8. D taken from Q through two small inverters, with and without the
      larger devices of 1 and 2: no wider window.
   9. A four-gate clock lag (a lag inverter, an ordinary inverter, a clock
      inverter and an output inverter) on all three clocks and on arm_r,
      and toggles with D taken from their own Q two inverters late, x
      pull-up 1.5 um, y precharge 2 um, y discharge 1.5 um and Q pull-up
      1.5 um. In the toggle bench the window at slow widened to 37.9 to
      63.6 %, and in the PFD alone with pulse sources the right edges were
      paired for P high 40 to 62 % of the period and lines of 0.18 to 1.05
      periods at every corner, except a first comparison one period off at
      fast with a 1.1-period line. The guard no longer tripped at slow up
      to 1.35 periods, nor at typical below 1.3. In signoff sims of the
      start-up the slow corner still stayed at the clamp (0.569 periods,
      179.7 ps, VCTRL 1.078 V), typical missed its lock criterion
      (1.022 periods, 9.35 ps of phase error, no lock time), and fast locked
      in 240 cycles with 0.97 ps. It was not kept, because typical lost its
      lock and the guard its threshold. Why slow still failed was not
      shown.

   The PFD needs a clocking scheme that does not depend on P's duty cycle
   at slow, where a gate takes about 60 ps. Open.

Start-up at the crossed corners (open)
   In the one run of ``make crossed`` on commit afb0cdb (Crossed corners)
   the start-up did not lock at ss, 85 C, 1.08 V (the line at 0.660
   periods, 141.73 ps from one period, VCTRL at 1.077 V), at ff, -40 C,
   1.32 V (0.182 periods, 340.72 ps, 1.316 V), at tt with bcs resistors and
   capacitors (0.371 periods, 262.16 ps, 1.196 V) or at typical with VBP
   started at VDDA (0.399 periods, 250.58 ps, 1.197 V, after a longest line
   of 1.271 periods during acquisition). In each run VCTRL stayed near VDDA
   with the line short, as at slow, where the PFD paired the wrong edges.
   The PFD's nodes were not saved in these runs.

   A hand rerun of the ff, -40 C start-up deck to 120 ns, with the PFD's
   nodes saved, shows the cause there. The line at the clamp was 0.19
   periods (P8 78.5 ps after P0, P1 about 15 ps after it, P0 high 175 ps).
   The start logic's arming delays were set for a shortest line of 0.56
   periods at slow, and here arm_r rose at 45.497 ns, together with the
   clk_fb_d edge of the arming edge's P8, so the toggle go_fb began counting
   one edge late, in step with go_1. The guard then read the line as longer
   than 8/7 of a period: in_range fell at 46.0 ns and stayed low, the
   feedback flip-flop was blocked after one firing, UP stayed on and VCTRL
   stayed at 1.316 V to the end of the run. Fix: the lag inverter of arm_r
   became an ordinary inverter and its 2 um gate load was removed, so arm_r
   comes earlier at every corner. In runs of the PFD alone with pulse
   sources the right edges were then paired down to a line of 55 ps at
   ff, -40 C (70 ps before), and with the line at 0.57 and 1.01 to 1.06
   periods at slow, at typical and at fast. With it the start-up at ff,
   -40 C locked in 577 cycles at 1.014 periods, with a phase error of
   5.74 ps, over the 3 ps row (signoff sim of the crossing). The start-up
   and ready benches at typical and fast printed the figures of the
   sign-off run of commit 59d24c2, and at slow the start-up still did not
   lock (0.569 periods, 179.8 ps; signoff sims).

   With typical transistors and bcs resistors and capacitors the start-up
   still does not lock with this fix (0.372 periods, 261.49 ps, VCTRL at
   1.119 V, signoff sim). A hand rerun with the PFD's nodes saved shows a
   different slip there: the first comparison after arming paired the right
   edges, but one period later the reference flip-flop fired on a P0 edge
   that its toggle had marked to skip (at 64.07 ns, 97 ps after the reset
   that followed its first firing), and from then on it fired about 580 ps
   before the feedback side, so UP won and VCTRL stalled near 1.10 V. The
   cause of the extra firing is not shown. With the NMOS of the flip-flop's
   x inverter at 0.8 um in place of 0.3 um, so that a short reset leaves it
   switched, the extra firing at 64.07 ns was gone, but from 65 ns on the
   reference side again fired about 580 ps ahead on every comparison, each
   time on a P0 edge that arrived during the reset, and VCTRL stood at
   1.100 V at 130 ns (hand run). That change was not kept. The start-ups at ss, 85 C and
   with VBP started at VDDA were not rerun. Open.

Current-mode coarse line
------------------------

Line swing far below the replica's
   With a 7/12 VDDA replica target, stages of a 1 um pair and 12 kOhm loads
   ran at 52 ps with only 0.2 to 0.3 V of swing per side against the
   replica's 0.5 V, and the converters behind them did not switch at typical
   (hand runs of the line at a fixed VCTRL). Cause: at that current the stage
   output is limited by its poly load and its own RC, so the line locked where
   it was close to losing its amplitude. Fix: a 1.5 um pair and a replica
   target of VDDA/2, which moves the lock to about 80 uA at every corner with
   0.40 to 0.46 V of swing (chain of seven stages with real converters, tt,
   ss at -40 C and ff at 85 C).

Duty error growing along the line
   With one tail per stage the converter outputs went from 59 to 75 % duty
   between P0 and P8 at typical, and the converter delays drifted by 24 ps,
   because each stage has a DC gain of about two. Fix: the tail is split in
   two halves joined by 12 kOhm and 150 fF, so the DC gain is below one while
   the capacitor shorts the degeneration at 2.4 GHz. The converter delays then
   stay within 1 ps from P1 to P8 (hand run of the line at typical).

Degeneration capacitor too small
   A 30 fF capacitor across the degeneration left about 2 kOhm at 2.4 GHz,
   close to 1/gm, and the line's swing stayed low. Fix: 150 fF.

First interval long
   With stage 0 driven by the full-swing input cell, P1 - P0 came out 61.6 ps
   against 49 to 51 ps for the other intervals at typical. Cause: the first
   stages need several stages to reach the line's own swing. Fix: two shaping
   stages ahead of stage 0, with the same loads as the line.

Line range at slow (open)
   The plan's working range ends where the line is 1.3 periods long (68 ps a
   stage). Hand runs of the whole vcdl at ss, 1.08 V, -40 C with VCTRL held
   (slice-input and PFD-input loads on P0 to P8, measured over 6 to 10 ns)
   found the stage delay saturating near 63 ps. At VCTRL 0.60 V the stages
   ran at 49 ps with 0.32 V of swing and P8 passed every edge; at 0.50 V the
   replica drove VBP to 0.60 V, the PMOS loads turned off, the stages in the
   middle of the line swung 0.22 V at about 60 ps while the last ones slowed
   to 70 ps and grew to 0.36 V, and P8 passed no edge; at 0.45 V VBP sat at
   VDDA and the swing fell to 0.11 to 0.16 V. Cause: once the PMOS loads are
   off, the 12 kOhm poly load alone sets the node's RC, so a lower current
   only shrinks the swing, and the stage's gain at 2.4 GHz falls towards one.
   Three changes were tried in the same hand runs:

   1. Loads of 20 kOhm with 1.2 um PMOS (same replica): the stages reached
      65 ps at 0.50 V in a front-of-line run, but with 0.20 V of swing, and
      the fastest stage at the clamp stayed at 31.8 ps.
   2. Loads of 20 kOhm with 1.6 um PMOS and a replica swing of 0.6 VDDA
      instead of 0.5: the delays along the line spread from 59 to 87 ps at
      0.50 V, the swing grew from 0.23 V at stage 0 to 0.57 V at stage 8,
      and P8 passed one edge in 4 ns; at the clamp 36.7 ps.
   3. As 2 with 48 kOhm of degeneration between the split tails, and
      separately the present loads with 24 kOhm of degeneration: the later
      stages slowed further (102 ps from stage 6 to 8 at 0.50 V) and P8
      passed no edge at 0.50 V, five of ten edges at 0.55 V.

   The line is kept as it was. At slow it runs evenly to about 60 ps a
   stage (1.15 periods), just above the 8/7 of a period that the start
   logic's guard allows, and not to 1.3 periods.

V-to-I current at the lock
   The lock current is near 80 uA at every corner, but the V-to-I puts it at
   0.51 V at typical, 0.63 V at ss, -40 C and 0.39 V at ff, 85 C (DC sweep of
   the V-to-I), so at ff the lock sits 40 mV above the bottom of the VCTRL
   window and at ss 100 mV below its top, not near mid-window. Open.

Differential to CMOS converter at the slow corner
   Every converter tried switches at typical and fast, and none switched
   cleanly at ss, 1.08 V, with a phase of 0.3 to 0.4 V swing near VDDA
   (single-converter runs with ideal drive). At -40 C both device types need
   about 0.5 V of gate drive, so an NMOS pair driven near VDDA cannot pull
   its drains below about 0.5 V and a diode-connected PMOS load needs 0.6 to
   0.84 V. The attempts were:

   1. NMOS pair with PMOS diode loads mirrored into one push-pull node and
      two inverters (the present converter): 170 to 250 ps at tt and ff,
      no switching at ss, where the pair runs in triode.
   2. Folded cascode, with and without a restoring resistor between the fold
      nodes, and a density-matched common-source second stage: switches at
      all five corners but with 20 to 80 % duty, or at ss the mirror diode
      sits at 0.65 to 0.8 V and the output never goes low enough.
   3. NMOS source followers into a PMOS-input pair with a mirrored push-pull
      output: at ss the output node only reaches 0.12 to 0.74 V.
   4. Followers into a PMOS pair with resistor loads to VSS (0.2 to 0.75 V at
      every corner), followed by inverters, by a current comparator or by
      cross-coupled loads: the resistor-loaded nodes centre at 0.47 V, below
      the inverter trip, and their edges are too slow to switch at ss.
   5. A resistor-loaded preamplifier with AC coupling into self-biased
      inverters: the self-bias settles over several nanoseconds and the
      inverters have too little gain at 2.4 GHz at ss.

   Fix: the pair drives a PMOS mirror, so its output node swings from about
   0.1 V to VDDA and one inverter behind it has full drive (next entry).

DC-coupled converter on the reference current
   The converter was redesigned as a DC-coupled stage biased from ICONV, with
   one output stage on P whose input swings about the trip point of a replica
   of that stage. Each attempt was run in the converter bench (or in hand
   runs of the same front of the line: input cell, two shaping stages,
   stages 0 to 3, converters on phases 0 to 2 with a slice input and a pfd
   input on every P, VCTRL held through 1 kOhm). The output stage was three
   0.3/0.15 um units in parallel and its replica one such unit, so that both
   trip at the same point (0.54, 0.58 and 0.62 V at slow, typical and fast).
   At ss, 1.08 V, -40 C that stage has little drive at its trip point: a
   0.45 um NMOS at 0.25 V above the trip carries about 20 uA against the 4
   to 5 fF of P. ICONV measured about 4.9 uA at slow against 10 uA at
   typical.

   1. Folded cascode: NMOS pair 1.5/0.13 um on twice ICONV, PMOS sources
      and cascodes, NMOS mirror, replica unit on the output node. At slow
      with VCTRL at VDDA the fold nodes sat at 0.89 to 1.02 V, so the PMOS
      sources ran in triode and the output node moved only 0.44 to 0.70 V
      about a 0.54 V trip; P passed no edge. Doubling every current left the
      swing at 0.45 to 0.71 V, at 59 uA (slow) and 136 uA (typical). With
      a cascode in saturation the output cannot rise above about
      VDDA - 0.35 V at slow, too little above the trip (hand runs of the
      front of the line).
   2. NMOS source followers on ICONV into a PMOS pair (2/0.13 um, three
      times ICONV) with an NMOS mirror: the followers' outputs sat at 0.19
      to 0.45 V at slow and fell at about 1.4 mV/ps, limited by their bias
      current into the PMOS gates, so the output node crossed the trip
      145 ps after the stage's crossing and P reached 0.17 V at most; 35 uA
      at slow, 85 uA at typical (hand runs of the front of the line).
   3. NMOS pair of 0.4/0.5 um (the same gate area as 1.5/0.13 um) on four
      times ICONV, so that its common source sits near 0.2 V at slow, into
      a PMOS mirror, with the replica unit on the output node. In the
      converter bench (signoff sim, typical) at the clamp: 150 ps to the
      rising P, 115 ps to the falling P, 41 % duty, 0.23 V above and 0.22 V
      below the trip, 62 uA; where the line is 1.3 periods long (VCTRL
      0.386 V, 68.3 ps a stage) P passed 1 of 8 edges. At the lock point
      (VCTRL 0.478 V, hand run) 149 and 125 ps, 43 %, 58 uA, and at fast
      (0.37 V) 129 and 94 ps, 41 %. At slow, P swung only 0.42 to 0.88 V at
      the clamp and passed no full edge; without the replica unit the
      output node reached 0.22 to 0.91 V but P still only 0 to 0.71 V, and
      twice the tail current (48 uA at slow) gave 141 and 171 ps. The long
      pair cannot sink more than about 20 uA at its gate drive, so more
      bias does not buy speed.
   4. Cross-coupled PMOS loads (0.4/0.13 um) on the pair 1.5/0.13 um, whose
      common source has 0.2 pF to VDDA and sinks four times ICONV. The
      strong pair makes this the fastest at typical and fast (bench at the
      clamp: 71 and 133 ps, 65 % duty, 52 uA at typical; 43 and 94 ps,
      62 %, 79 uA at fast), but the pair must overpower a fully-on PMOS, and
      that ratio fails at the smaller phase swing: at 68 ps a stage P passed
      no edge at typical or fast. At slow a 0.4 um PMOS raised the output
      node only to 0.72 V within a half period, and 0.5 or 0.6 um PMOS held
      the latch against the pair (hand runs of the front of the line). The
      latch also kept P high after the gate closed at the clamp.

   None of the four meets the working range at slow, and 3 and 4 lose edges
   at 68 ps a stage even at typical. With attempt 3 in all nine places the
   start-up bench at typical did not lock (signoff sim: 2.45 periods, 603 ps
   of phase error), and the line, V-to-I and replica drew 1.87 mA at
   VCTRL 0.478 V (hand run at typical).

   Four more topologies were tried in hand runs of the same front of the
   line, at ss, 1.08 V, -40 C with VCTRL at 0.60 V unless stated. Currents
   are those of one converter.

   5. Split-gate output stage. With the output NMOS on a pre-amplifier of
      6 times ICONV and 20 kOhm loads and the output PMOS on a follower of
      the opposite phase, P rose 106 ps and fell 130 ps after the crossings
      at 53 % duty, passed 4 of 8 edges at 67 ps a stage and drew 77 to
      82 uA. At typical P did not fall below 0.25 V. A follower at slow
      sits 0.65 to 0.7 V below its gate, so it never turns the PMOS off,
      and the pre-amplifier's node needs about 100 ps. Without the
      pre-amplifier (output NMOS on the opposite phase, output PMOS on a
      follower of that phase pulled down by an NMOS on the other one) every
      edge passed at slow (62 and 42 ps, 43 %) and 6 of 8 at 67 ps a stage,
      but only 1 of 8 at 68 ps a stage at typical and none at fast, with
      109 to 122 uA at typical. Its switching point is a ratio of an NMOS
      to a PMOS on one phase, and no ratio holds over the corners, while the
      phases' low level of 0.75 to 0.9 V at typical and fast keeps the NMOS
      on.
   6. Cross-coupled pair pulled down by the phases. With the phases on NMOS
      devices whose common source is held by a tail, two dump devices and
      0.2 pF, the pair stayed latched at every ratio tried (0.5 to 1 um of
      pull-down against 0.2 to 0.8 um of PMOS), because at slow a pull-down
      with 0.8 V of gate drive and a fully-on PMOS carry about the same
      current per micron. Behind a pre-amplifier with PMOS current-source
      loads, with P as one node of the pair, P passed 1 of 8 edges (224 and
      124 ps, 22 %).
   7. Two detectors and a latch on P. Each phase drove a split-gate detector
      (NMOS on the phase, PMOS on a follower of it). P was pulled up by a
      PMOS on the op detector and pulled down into the on detector through
      an NMOS with its gate at VDDA, so both edges of P come one stage after
      a detector. P passed 7 of 8 edges (79 and 131 ps, 61 %), none at
      67 ps a stage, and drew 142 uA at typical, where both detectors leak.
   8. Current comparator. The on side of the pair was dumped to VDDA and the
      op side loaded by a PMOS current source of half the tail, so that its
      node crosses at the phases' crossing, with one inverter to P. Every
      edge passed at typical and fast (81 to 126 ps, 47 to 54 %, 93 uA at
      typical), but at slow P passed 3 of 8 edges (147 and 180 ps), because
      the node slews at about 5 mV/ps.

   Fix: the on side of the pair feeds a PMOS mirror (1 um diode, 1.15 um
   output) that meets the op side on one node, and one inverter (1 um PMOS,
   0.4 um NMOS) drives P. Against attempt 8 the mirror doubles the current
   that charges the node, which swings from about 0.1 V to VDDA. The pair
   is 1.5/0.13 um in two fingers. The tail is six 2/2 um devices on the
   ICONV diode (2/0.5 um). Their current spreads far less over the corners
   than ICONV does, and ICONV is raised to 40 uA at typical so that six
   units suffice. A device on RUNB takes the tail while the gate is closed,
   so P rests low. Converter bench (signoff sim, settled window 4 to
   7.3 ns):

   ========  ======  ========  ======  ======  ======  =====  =======
   Corner    VCTRL   Stage     Edges   Rise    Fall    Duty   Current
   ========  ======  ========  ======  ======  ======  =====  =======
   slow      1.08 V  28.6 ps   8 of 8  106 ps  130 ps  54 %   71 uA
   slow      0.510   68.1      8 of 8  132     155     50     72
   typical   1.2     22.3      8 of 8  83      86      51     96
   typical   0.365   68.2      8 of 8  115     130     52     104
   fast      1.32    17.6      8 of 8  70      64      49     128
   fast      0.198   64.9      0 of 8  --      --      --     145
   ========  ======  ========  ======  ======  ======  =====  =======

   P rested under 1 mV after the gate closed at every point. At ff, 85 C
   the line does not reach 68 ps a stage with a working swing (Stage swing
   below the lock current, next entry), and the search stopped where the phases
   swing 0.06 V. In hand runs there the converter passed every edge down to
   VCTRL 0.22 V (64.1 ps a stage, phases 1.11 to 1.20 V, 100 and 126 ps,
   56 %) and lost them at 0.21 V.

   With mismatch (six samples at slow in the converter bench) the rising
   delay at the clamp was 104 to 111 ps (sigma 2.3 ps) and the duty 52 to
   57 %. At 68 ps a stage three samples passed every edge at VCTRL 0.51 to
   0.53 V with 131 to 136 ps and 41 to 44 % duty, so the duty margin there
   is small. In the other three the search ended at 0.432 V, where the
   phases swing less than 0.2 V peak to peak, and P passed no edge. Open
   for the duty margin at slow.

   The converter draws 96 to 104 uA at typical against the plan's 60 uA.
   At slow its tail needs about 60 uA to keep the rising P near 130 ps at
   68 ps a stage (with about 40 uA it took 142 ps at the lock point), and the
   reference's spread over the corners makes that about 100 uA at typical
   even with the long tail devices. With these converters in all nine
   places the power bench read 7.34 mW at typical, against 7.55 mW with the
   AC-coupled converters.

Stage swing below the lock current (open)
   In hand runs of the front of the line at ss, 1.08 V, -40 C, VCTRL at
   0.50 V put VBP at 0.60 V, which turns the PMOS loads off, and the phase
   swung only 0.71 to 0.97 V; at 0.45 V the replica amplifier drove VBP to
   VDDA and the swing fell to 0.15 V. Once the PMOS loads are off, the
   12 kOhm poly loads alone set the swing, which then falls with the tail
   current. In the converter bench at slow the search for 68 ps a stage
   stopped at 63 ps (VCTRL 0.350 V) after its seven runs. Loads and replica
   of 18 kOhm raised the swing at 0.50 V to 0.30 V, but at 0.45 V VBP still
   went to VDDA; that change had no run at typical or fast and was not kept.
   With the DC-coupled converters the converter bench reaches 68.1 ps at
   slow (VCTRL 0.510 V), where the phases swing 0.74 to 0.94 V once the
   line has run for about 3.3 ns. At ff, 85 C the stage time stays at 62
   to 65 ps while VCTRL falls from 0.26 to 0.19 V and the phase swing
   shrinks from 0.16 to 0.05 V, so the line stops before it reaches 68 ps a
   stage (hand runs of the front of the line and converter bench).

   Towards a line of 1.3 periods, with loads and replica at 16 kOhm and
   tail capacitors of 75 fF, the skew bench reached 1.319 periods at fast
   with every edge, 1.297 periods at typical with one edge lost on P8, and
   stopped at 1.185 periods at slow. The stage's gain at 1.2 GHz is only
   1.3 to 1.9 (AC analysis), so the line behaves as an RC chain whose swing
   falls to about 0.16 V at the long end. Tried in hand runs of the line
   with its loads (edges lost in 9 ns at typical 0.40 V and slow 0.50 V):
   24 kOhm loads, 18 and 46; a 3/0.13 um pair, 15 and 30; a 24 kOhm tail
   resistor, 17 and 30; no tail resistor, 42 at slow; cross-coupled PMOS
   of 0.5 and 1 um on the outputs, 31 and 37 at slow; PMOS-only loads, 36
   at typical; 16 kOhm loads with 1.6 or 3 um PMOS, 11 and 24 at typical;
   an AC-coupled cross-coupled NMOS pair, 18 and 25; a 300 fF tail
   capacitor, 36 at slow, and 50 fF with 12 kOhm loads, a line that stops
   lengthening at 1.14 periods. The converter also loses duty at the long
   end (22.6 to 40 % and 180 ps at fast, 1.319 periods). Open.

Idle line differential decays along the line
   With the gate closed, the DC differential of each stage's output is its
   input's times the stage's DC gain, which the split tail keeps below one.
   In hand runs of the front of the line at typical, converters with a
   symmetric pair on phases 1 and 2 rested with P at 0.10 and 0.25 V, their
   output nodes within 40 mV of the trip. Fix: a device on RUNB takes each
   converter's tail while the gate is closed, so P rests low whatever
   differential is left (under 1 mV at every corner in the converter bench).

Interval spread with the DC-coupled converters (open)
   In a 14 ns hand run of the whole line with its real loads at typical and
   VCTRL 0.478 V (netlist of the skew bench), the eight intervals from P0 to
   P8 spread 1.4 ps (51.1 to 52.5 ps) with the DC-coupled converters, the
   first four about 1 ps longer than the last four, against 0.4 ps with the
   AC-coupled converters. The duty cycle of P0 to P8 stayed within 51.4 to
   52.2 %. The skew bench's own search did not settle at the lock point in
   either version, so its row was not measured. The cause is not found.

   Cause found in the skew bench at slow: P0, P1 and P8 drive the PFD's
   input buffer and its clock inverter, while the dummies on P2 to P7 had
   the buffer alone, so the clock inverter's Miller charge made P1 and P8
   run 5 to 8 ps late and the spread at lock was 13.2 ps. Fix: every PFD
   dummy drives a copy of the clock inverter. The skew bench (signoff sim
   of the line at commit d64a76e) then read 3.01 ps at slow, 1.52 ps at
   typical and 1.48 ps at fast, against 1 ps. A gate-only load in place of
   the copy gave 5.9 ps at slow. Open for the remaining spread, which comes
   from the swing changing along the line.

Converters starved at the start
   With the DC-coupled converters in all nine places and ICONV at 10 uA,
   the start-up bench at typical (signoff sim) held VCTRL at the clamp and
   read 2.45 periods, and P0 and P8 gave no edge from 40 to 81 ns. With
   ICONV at 40 uA the loop locked at VCTRL 0.479 V but the script read 3.0
   periods, because P0 passed three edges more than P8 after the gate
   opened. Cause: the converter tails load ICONV with about 2 pF of gate,
   which its own current charges in about 40 ns after the bias starts, and
   the gate opened with ICONV at 0.32 V (hand rerun of the typical deck).
   Fix: an NMOS from VDDA with its gate on the inverse of READY lifts ICONV
   until READY rises, and the diode brings it down within a few ns. The
   start-up bench then read 1.00 periods, 0.09 ps of phase error and a lock
   after 520 cycles at typical, and 0.995 periods, 2.06 ps and 245 cycles
   at fast. It still counts two starts at typical (Start logic released
   twice during the ramp).

Charge pump, amplifier and bias
-------------------------------

Static phase error at typical after the arming changes (open)
   The start-up bench at typical read 2.51 ps of phase error at the start
   of this cut, 3.75 ps after the feedback flip-flop's load enable and the
   clock delay were added (signoff sim), 5.19 ps in the sign-off run of
   commit 70865c4 (with 1.5 um UP switches and equal clock loads on clk_ref
   and clk_fb) and 5.55 ps in the sign-off run of commit 5e8cbba (UP
   switches back at 1 um), the line long in both runs. At fast it read
   0.38 and 0.30 ps. In a held PFD and pump bench the equal clock loads
   with the driven load enable moved typical from +0.07 to +3.67 ps and
   the 1.5 um switches then to +2.7 ps, and no knob tried there (DN switches of 0.3 and 0.8 um, 0.75 um more NMOS on
   clk_fb, 2/1 um idle-side drivers) moved typical more than slow. The
   start-up variants of ``make crossed`` on commit afb0cdb read 5.53 ps with
   the ramp paused at 0.9 V and 5.55 ps with VBP started at 0 V, and the
   crossings at typical 0.42 ps at 1.08 V, 1.52 ps at 1.32 V and 2.17 ps
   with wcs resistors and capacitors. Open.

Wider UP switches and the stability bench
   With the pump's UP switches and their replica at 1.5 um, which nulled
   the static error at slow in a held PFD and pump bench (-18.5 to
   -0.1 ps), the stability bench at typical and slow found no operating
   point by gmin or source stepping and settled in a state where no loop
   gain reached 0 dB, so the sign-off run of commit 70865c4 gave no phase
   margin there. Fix: back to 1 um. With the
   16 kOhm stages the replica loop's margin then read 59.98 degrees at
   typical (hand run), so the VBP decap went from 4/4 to 5/4 um: 63.8, 67.3
   and 65.9 degrees at typical, slow and fast (hand runs of the stability
   deck), and 16.7 degrees with the planted minimum decap.

READY and the start gate floating on a cold ramp at slow
   In the sign-off run of commit 088eb12 the start-up bench at slow counted
   two starts. In a hand run of its first 12 ns at ss, -40 C, with the bias
   core still off, sense rose with VDDA to about 0.37 of it and senseb to
   0.6, because the MOS capacitors that should hold them (2/2 um) are in
   depletion below threshold. READY followed at about 0.6 of VDDA, and the
   PFD's run node reached 0.571 V at 9 ns (VDDA 0.97 V), which the script
   counts as a start. Fix: MIM capacitors of about 55 fF hold sense to VSS,
   senseb to VDDA and READY to VSS. In the same hand run READY then stayed
   under 0.072 V and run under 0.463 V during the ramp, and run fell to
   zero at 7 ns.

Servo amplifier offset
   The NMOS output mirror in weak inversion sat at 0.27 V on its diode and
   0.55 to 0.8 V on its output, so drain-induced barrier lowering gave 12 to
   18 mV of offset and up to 0.86 % UP/DN mismatch at fast. Fix: a 1/4 um
   mirror, which brought the mismatch to 0.2 % or less.

Servo loop margin
   Miller compensation alone left 46 degrees because of the right-half-plane
   zero. Fix: a series rppd of about 16 kOhm with the 0.86 pF capacitor, then
   retuned once the current sources got longer.

Follower loop margin
   The follower that holds the idle branch at VCTRL had 60 degrees, from slow
   8/1 um PMOS mirror poles. Fix: 4/0.5 um mirrors and a 0.86 pF capacitor on
   the idle node.

Drift with equal pulses at the window ends (open)
   Equal 80 ps UP and DN pulses moved VCTRL by up to 5.7 mV per 100 cycles at
   slow near 0.35 V. Cause: the switch that runs saturated at that end leaves
   its common node unrecovered when the pulse ends. 0.5 um switches cut it by
   about a third; the rest is open.

UP source after reset
   With VCTRL clamped to VDDA during reset the servo drove VBP to about 0.2 V,
   so UP would leave reset far too strong. Fix: while READY is low VBP is
   parked on a quarter-size diode copy of the UP source.

READY dip during the ramp
   In hand runs of the bias block alone on the start-up bench's 10 ns ramp
   with EN tied to VDDD, READY rose early in the ramp, fell once the core
   settled, and rose again at 0.63 of the settled current (59 ns at slow).
   Cause: with the core off, the detector's sense node had neither device
   conducting and floated up with the ramp, and its PMOS copy took its gate
   from pgate, which lags VDDA during the ramp, so that copy conducted
   before the core carried current. The attempts were:

   1. A weak keeper on sense (0.15/4 um both ways): READY never rose at
      slow or typical within 150 ns.
   2. A 0.15/20 um keeper and about 70 fF on sense: READY rose once, but
      only at 0.94 to 1.0 of the settled current (132 ns at slow), because
      the detector's margin over its trip grows slowly.
   3. The PMOS copy fed from an NMOS copy of the core's diode, with the
      same keeper and 1 um gate capacitors on sense and senseb: a false
      READY of 0.70 V at VDDA 0.83 V (typical); with 2 um capacitors it
      was clean but tripped at 0.90 to 0.98.

   Fix: the same NMOS-fed copy at twice the branch current against a k=4
   degenerated NMOS on a quarter of the resistor, so the margin is four
   times larger, with the 0.15/20 um keeper and 2/2 um capacitors. READY
   then rises once at 69, 36 and 19 ns (0.82, 0.76 and 0.78 of the settled
   current) at slow, typical and fast, and stays high; before that it never
   exceeds 0.32 V, at VDDA below 0.49 V. The core itself still needs about
   60 ns past the end of the ramp at slow to reach that current, so READY
   comes about 140 CKV cycles after the supply passes 1.08 V there (open).

PFD, pump and bias power over their share (open)
   In hand runs of the PFD, pump, amplifiers and bias block at typical with
   the PFD comparing (P0, P1 and P8 at 2.4 GHz), the PFD drew 735 uA and
   the rest 206 uA from VDDA, 1.13 mW against the 0.4 mW share. The PFD of
   commit 67ebec3 drew 488 uA in the same runs (0.84 mW with the rest). The
   increase is the P1 input path and counter, the matched clock loads, the
   5 um loading stacks and the 4/2 um first inverters, all switching at
   2.4 GHz or half of it. Open.

Bias core in triode
   A 2.6 kOhm rppd put the beta multiplier in strong inversion with one device
   in triode, at 110 uA and strongly supply dependent. Fix: about 10 kOhm.

Slow bias start
   2 um long PMOS devices loaded the gate node with about 0.7 pF, so READY
   came 100 ns after the supply. Fix: 1 um devices; the bias now starts in 9
   to 18 ns.

READY too late
   READY tripped at 0.97 of the settled current. Fix: a sense device of ratio
   one into a 195 um rppd, which trips at 0.54 to 0.67.

Sampler
-------

Rising and falling taps sampled at different instants
   A StrongARM comparing a full-swing tap with VREF at half the supply caught
   rising taps 74 ps and falling taps 35 ps after its clock at typical, so even
   and odd intervals carried a 39.5 ps offset, and at the slow corner the
   input pair was off for a low tap and did not resolve. Cause: one NMOS pair
   responds very unequally from 0 V to VDDA around a mid-rail reference. Fix:
   each flip-flop compares its tap with an inverted copy made by a small local
   inverter, so both inputs swing fully and both edges cross at the same
   point; the VREF divider was dropped.

Data-dependent clock skew
   Each flip-flop's tail node held a voltage set by its tap, and that charge
   loaded the clock edge, 2.6 ps at first. Fix: a 2 um tail and 10/20 um leaf
   drivers, 0.26 to 0.94 ps.

No ones in the sampled words
   In the convert bench of the sign-off run of commit 20109cd every Q stayed
   below 0.074 V at typical, 0.22 V at slow and 0.102 V at fast over the
   whole run, so each of the 64 words read all zeros. Cause: the bench, not
   the circuit. It named the macro's digital supply net vddd, which is also
   a parameter of the deck, and ngspice 45 put the pins of that net inside
   tdc, whose VDDD is the 102nd of its 103 ports, on a separate node named
   {vddd}: 332 device lines of the sampler sat on it in the expanded listing,
   so the sampler had no supply. A deck of resistors alone shows the same
   on a subcircuit's 100th port, but not with the kit's models loaded, so
   the port's place alone does not decide it. Fix: the net is vddd_pin, and
   a test lists every bench deck expanded and fails on any node in braces
   (commit f776583). With the sampler supplied, the words of the typical
   and fast records hold runs of 6 to 10 ones (signoff sim of commit
   f776583, decoded by hand), all but two at typical with a single
   ones-to-zeros boundary (see "Line wander during the conversion sweep").

Benches
-------

Conversion sweep past its time limit
   The whole converter at typical took more than 40 minutes of ngspice for
   175 ns with a 10 ps step limit and reltol 1e-4, and sign-off stopped it.
   Cause: about 1,400 PSP transistors with edges in flight all through the
   period, so the step stays near a picosecond. Fix: reltol 1e-3 and a 20 ps
   step limit on the long benches (53 s against more than 100 s for a 6 ns
   probe of the same deck), and a 90-minute limit.

No operating point at the slow corner
   At ss, -40 C the convert bench's DC sweep and its transient operating
   point failed (gmin and source stepping, then "timestep too small"). Cause:
   nodes held only by pseudo-resistors or off devices (the converters'
   comparator gates, stacked flip-flop nodes, fine taps with VN at zero)
   leave the matrix singular when the leakage vanishes in the cold. Fix:
   ``rshunt=1e12`` in the sign-off's ngspice options, 1 pS from every node,
   far below the pseudo-resistors' conductance.

Start finder stuck at the fast corner
   In the sign-off run of commit bbc175f the convert bench at ff, 85 C spent
   more than 47 CPU-minutes in its DC sweep of the whole converter (with
   ``itl2=400``), and was stopped. With the PFD that compares every second
   cycle the sweep also failed at typical: it found the start at 0.478 V and
   then stopped at 0.49 V ("timestep too small"), which voids the run. In
   the sign-off run of commit 1977278 it failed the same way in the convert
   bench at all three corners, in the fine bench at slow and fast (and in 3
   of the 20 slow samples) and in the power bench. Cause: the sweep drove
   the whole converter's VCTRL through operating points that it cannot
   hold. Fix: the V-to-I is a subcircuit of its own (``vcdl_vtoi``); each
   bench sweeps a copy of it alone into the probe diode while the
   converter's VCTRL is held at 0.3 V, the first point of the old sweep,
   through a resistor opened for the transient. A signoff sim of the convert
   bench at typical then found 0.4779 V and ran to the end (29 codes, 4
   backsteps, with the converters of commit 1977278), and the fine bench at
   slow found 0.5946 V. The copy draws its own mismatch, so in a mismatch
   sample the start is off by that copy's draw and the loop settles it.

Start finder's operating point at fast (open)
   With the V-to-I swept alone, the convert bench at fast still needs one
   operating point of the whole converter with VCTRL held at 0.3 V, and in
   the sign-off run of commit 1859f5c it failed ("timestep too small" in
   gmin and source stepping), so the sweep was aborted, VCTRL's start had no
   value and the run is void. The same hold converged at typical and slow,
   and in the fine bench at fast. In hand runs of that deck's operating point
   alone at fast it converged with VCTRL held at 0.4 V and failed at 0.3 and
   0.5 V. Held at 0.4 V it also converged at typical and slow in the same
   hand runs. The bench still holds 0.3 V, because a 0.4 V hold has had no
   sign-off run. Not fixed.

Converter bench search on a stopped line
   At ff, 85 C the bounded search for 68 ps a stage ended on a line whose
   phases had shrunk to 40 mV, which still gave a stage time of 66 ps, and
   with a stopped line as the slow end of the bracket the regula falsi crept
   towards it. At ss, -40 C near 68 ps a stage the line needs about 3.3 ns
   to reach its own swing, so the window from 2.5 ns counted its first
   cycles as lost edges. Fix: a phase swing under 0.1 V peak to peak counts
   as a stopped line, the bracket is halved while its slow end is one, the
   closest point tried is kept, and the settled window starts at 4 ns.

First comparison fired on the wrong edge near lock
   In the fine bench at typical (signoff sim, VCTRL started at 0.4779 V)
   VCTRL fell 20 mV in one step 8 ns in, and the line was 22 ps long at
   14 ns and still 7 ps long at 24 ns, so the fine bench read 20.9 ps of
   line error (7.0 ps mean) over its window and gave no step. Cause: the
   feedback flip-flop was loaded before arm rose, and near lock the P8 edge
   of the CKV edge before the arming one is still high when arm rises
   95 ps after P0, so the flip-flop fired on it and the pump ran DN for
   about 320 ps (hand run with the PFD's nodes saved). From a cold start
   the line is short and that P8 edge has fallen, so the start-up bench
   never showed it. Fix: the feedback flip-flop's load enable is the NAND of
   arm and the guard's in-range flag, so it loads only after arm. The fine
   bench at typical then read 2.58 ps of line error (-1.62 ps mean).

Guard and first comparison on the shortest line at slow
   In the sign-off run of commit 088eb12 the ready bench at slow pulled
   VCTRL by 2.3 mV at the first phase (limit 20 mV), and a hand run of its
   deck with the lighter slice input read 12.9 mV. At ss, -40 C the line at
   the clamp is 0.56 periods (243 ps) long, while arm rose 326 ps after the
   arming P0 edge, so the go_fb counter and the feedback flip-flop missed
   P8 of the arming edge, the guard read the line as too long and held UP
   with VCTRL at the clamp (hand run, 25 ns). Fix: the flip-flops and the
   three counters take their clocks through two more inverters than the
   arming cell (about 110 ps at slow), so arm comes before P8 of the arming
   edge on the shortest line and after P8 of the edge before it near lock.
   The same hand run then pulled VCTRL by 102 mV and the guard stayed in
   range. The first comparison still paired P0 of the arming edge's
   successor with P8 one edge later (one UP pulse of 640 ps while VCTRL sat
   at the clamp); every later one paired correctly.

   With the shorter clamp line of the 16 kOhm stages (0.39 periods at
   typical), the start-up bench at typical (signoff sim of commit 0bf3e4c)
   stayed at 0.40 periods with VCTRL at 1.12 V: node a of the feedback
   flip-flop was not loaded before P8 of the arming edge reached it, so it
   fired one edge late, and the reference side paired with it the wrong
   way. Two more inverter delays (a small first inverter and 2 um of gate,
   about 110 ps in all at typical) loaded it 30 ps ahead of that edge in a
   hand run of the deck. Started near lock (fine bench deck, 14 ns), the
   line then ran away to the clamp, because the go_fb counter, armed by
   arm itself, counted P8 of the edge before the arming one and the guard
   read the line as too long; at slow the reference side also skipped one
   edge too many. Fix: arm_r, arm through two gates of about the clocks'
   delay, arms the reference flip-flop, its counter, the P8 counter and the
   P1 counter, while the feedback flip-flop keeps arm. In hand runs the
   typical and slow cold starts then pulled VCTRL down steadily with the
   guard in range, and the near-lock start at typical stayed within 14 ps
   of one period, settling from +9 ps at 14 ns. The whole start-up at slow
   has no run yet on this fix. Open.

Line wander during the conversion sweep (open)
   In the convert bench at typical (signoff sim of commit 05042dd's
   netlists, VCTRL started at 0.4779 V), the line error against one period
   stayed within 3 ps until the first FREF edge at 35 ns and then wandered
   between -1 and -12 ps (-14.2 ps worst, -4.3 ps mean) over the sweep, the
   largest from 156 to 171 ns, so the bench gave no code figure. The fine
   bench, with the same loop and the sampler's inputs but no FREF, held
   2.4 ps. The sampler's 32 local tap inverters sit on VDDA and its clock
   tree on VDDD; which path moves the line is not found yet. In that run,
   and up to commit f776583, the bench left the sampler unsupplied (see "No
   ones in the sampled words"). With it supplied (signoff sim of commit
   f776583) the line stood -5.6 to +14.3 ps from one period over the sweep
   at typical, +3.8 ps on average, and up to 8.14 ps at fast, so the bench
   gave no code figure. Decoded by hand regardless of the line, the typical
   record held 31 codes: code 31, at the period wrap, never appeared, and in
   two words tap 31 read 0 between ones at tap 30 and tap 0. The fast record
   held all 32 codes with no backstep.

Start finder's operating point with the new lock current
   With the V-to-I's quarter-current branch the lock current at typical
   fell to about 64 uA, so the benches' probe current of 72 uA started
   VCTRL at 0.4925 V and the line 34 ps short. With 64 uA the typical
   fine deck's transient operating point failed ("timestep too small"),
   while 63 and 72 uA converged (hand runs). The benches use 63 uA. The
   operating point stays fragile at a few start values. Open.

Fine bench and stability bench at the crossed corners (open)
   In the run of ``make crossed`` on commit afb0cdb the fine bench's DC
   search for VCTRL's start value stopped with "timestep too small" at node
   vdda at ss, 85 C (at 0.31 V) and at tt with bcs resistors and capacitors
   (at its first point, 0.3 V), so those runs were void. At ff, -40 C the
   line stood 12.28 ps from one period, at tt, 1.08 V 6.68 ps and at
   tt, 1.32 V 15.53 ps, over the bench's 6.5 ps, so they gave no step
   figure. Only tt with wcs resistors and capacitors gave one (13.57 ps mean
   step, 1.25 ps trimmed span error, 14.07 ps reach). At ff, -40 C the
   stability bench's operating point converged only through ngspice's
   transient fallback and no 0 dB crossing was found, so it gave no phase
   margin. Open.

Measurement scripts
-------------------

Taps past the window of their reference edge
   With the slice's two-inverter input buffer the taps trail P0 by 300 to
   730 ps, and the fine script took only reference edges inside a window,
   so a 1.25 ns window with 0.4 ns of settling held no reference whose 32
   taps all crossed inside it, and the typical run gave no tap delay at any
   code. Fix: a row counts wherever its 32 taps cross inside the window,
   including a reference edge up to two periods before it, because the codes
   move only the taps. A test puts the taps 300 ps behind P0.


Start-up edges paired across a restart
   The start-up script paired φ0 and φ8 edges from the first rise of the run
   signal, so after the restart above it paired edges of two different starts
   and read a lock at two periods. Fix: a fall of the run signal empties the
   line, so edges are counted from its last rise; the script also prints how
   many starts it saw. A test plants an earlier start with stray edges.

Taps cut off at the end of a file
   A tap crossing beyond the end of the data was missing, so the fine script
   took the crossing a period away and one slice's span read -88 ps. Fix: a
   crossing more than half a period from its nominal place drops that
   reference edge.

Synthetic signals that hid slips
   Test signals with equal rise and fall times and a 50 % duty cycle gave the
   same answer for a wrong threshold or a swapped edge. Fix: the test signals
   have unequal edges and duty cycles, and stray pulses before the gate opens.
