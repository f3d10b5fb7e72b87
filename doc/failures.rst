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

Converters resting at mid-rail (open)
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
   The mid-rail rest and its crowbar current in the PFD and slice buffers
   while the line is idle are open.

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
   converters lose the edges (next entry). Open.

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
   and the stall at slow are open, so the AC-coupled converters stay in.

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

V-to-I current at the lock
   The lock current is near 80 uA at every corner, but the V-to-I puts it at
   0.51 V at typical, 0.63 V at ss, -40 C and 0.39 V at ff, 85 C (DC sweep of
   the V-to-I), so at ff the lock sits 40 mV above the bottom of the VCTRL
   window and at ss 100 mV below its top, not near mid-window. Open.

Differential to CMOS converter at the slow corner (open)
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

Charge pump, amplifier and bias
-------------------------------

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

Measurement scripts
-------------------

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
