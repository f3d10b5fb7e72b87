# guatap

guatap is the time-to-digital converter of a 2.4 GHz all-digital PLL on IHP SG13G2, a hard macro at transistor level. On each rising edge of the 40 MHz reference FREF it stores the DCO clock CKV as seen through 32 taps spaced 13.02 ps, so the 32-bit word Q shows where the last rising CKV edge fell within one 416.7 ps period. The taps come from a DLL-stabilized parallel-scaled delay line. A coarse DLL of current-mode differential stages splits the period into eight 52.08 ps intervals, each phase is turned into a CMOS edge by an identical converter, and in each interval four starved CMOS elements, biased by the same control current and loaded with whole unit capacitances, split it into four steps. The LSB therefore follows a capacitance ratio rather than a gate delay.

```
 EN ──► bias + start-up ──READY──► start logic (latch on CKV low, edge counter)
                                         │
 CKV ─► buffer ─► gate ─► to differential ─► 2 shaping stages ─► stage 0 ═► stage 1 ═► … ═► stage 8 ═► dummy
                                                                   ║ φ0        ║ φ1          ║ φ8
                                                               converter   converter  …  converter
                                                                   │ P0        │ P1          │ P8
                                                                   ├───────────┼──► PFD ◄────┘ ─► UP/DN ─► pump ─► VCTRL
                                                                   ▼           ▼                                    │
                                                                slice 0     slice 1   …  slice 7      V-to-I ◄─────┘
                                                                 4 taps      4 taps       4 taps      VBN (tails), VN (fine line);
                                                                   ▼           ▼            ▼          replica and amplifier set VBP
 FREF ─► clock tree ─► 32 StrongARM flip-flops, each tap against its own inverse ─► Q[31:0]
```

═ marks a differential pair; every other signal is CMOS.

## Results

The figures below come from the `signoff run signoff/guatap.toml` that `.ci/run` started in a fresh clone of commit ec5b2be on 2026-12-22 (the run of commit 60d3d5e printed the same figures) (schematic transistors, no block drawn, ngspice 45 with KLU, reltol 1e-3); it ended SIGNOFF OPEN, with every failing row on the pending list. In the conversion bench the line stood up to 14.2 ps from one period during the sweep at typical and 7.67 ps at fast, over the bench's 6.5 ps, and at slow the loop drove VCTRL from 0.579 V to 0.003 V and the line stopped, so no corner gave a code figure. Decoded by hand regardless of the line, the fast record of the signoff sims of commit f776583 holds all 32 codes with no backstep, and the typical record 31, without code 31 at the period wrap, and two words with a second boundary there. The skew bench at slow gave no aggregate figure, because its search reached only 1.219 periods for the long point. The model and the calibration logic are not built, so their rows have no figure. "No value" marks a run whose bench printed no figure, with the reason in the pending list.

| Row | Limit | typical | slow | fast |
|---|---|---|---|---|
| codes_typical, distinct codes over the sweep | at least 32 | no value (line 14.2 ps from one period) | | |
| monotonic, backsteps | 0 | no value (line 14.2 ps from one period) | no value (line stopped) | no value (line 7.67 ps from one period) |
| power, mW | at most 6 | 7.10 | | |
| fine_step_mean, ps | 11.05 to 14.95 | no value (line 8.28 ps from one period) | no value (178.6 ps) | no value (9.08 ps) |
| span_trimmed, ps | at most 1.5 | no value | no value | no value |
| lock_time, cycles | at most 600 | 441 | no lock | 294 |
| phase_error, ps | at most 3 | 5.55 | 179.8 | 0.08, not resolved at the bench's 20 ps step |
| fundamental_lock, periods | 0.95 to 1.05 | 1.013 | 0.569 | 1.000 |
| bias_start, ns | at most 250 | 31.7 | 46.6 | 25.2 |
| amplifier_stability, degrees (worst loop) | at least 60 | 63.8 | 67.3 | 65.9 |
| start_count (project row), starts per ramp | 1 | 1 | 1 | 1 |
| trim_reach (project row), ps | at least 12 | no value | no value | no value |
| skew_edges (project row), edges lost | 0 | 1 | no value | 0 |
| skew_converter_delay (project row), ps | at most 139 | no value | no value | 171.1 |
| skew_duty_low (project row), % | at least 40 | no value | no value | 24.1 |
| skew_duty_high (project row), % | at most 60 | no value | no value | 46.7 |
| skew_interval_spread (project row), ps | at most 1 | no value | no value | 1.48 |

stage_fastest (project row) read 28.3 and 32.9 ps at slow, -40 C and 85 C (limit 40 ps), and ready_phase (project row) 125.3 mV at worst over the six phases (limit 20 mV). trim_covers_mismatch gave no value in any of the 20 slow samples.

The fine bench starts the loop near lock and counts its taps only while the line is within 6.5 ps of one period. In this run the line stood 8.28 ps from one period at typical, so the fine figures come from an earlier run: in a signoff sim of commit 900d19a's fine line at typical the step was 13.00 ps, the trimmed span error 0.50 ps, the span trim step 1.86 ps with a reach of 13.4 ps, and the offset trim reach 12.4 ps. At slow the loop does not lock from a cold start, and started near lock it does not hold the line. Every row not met stands in `signoff/pending`.

The crossings of the specification's ranges ran once, outside CI, in `make crossed` on commit afb0cdb. The start-up locked at typical transistors at 1.08 V and at 1.32 V, with wcs resistors and capacitors, with the ramp paused at 0.9 V and with VBP started at 0 V, and did not lock at ss, 85 C, at ff, -40 C, with bcs resistors and capacitors or with VBP started at VDDA. After a change to the start logic's arming path (commit ee19783) the start-up at ff, -40 C locked, with 5.74 ps of phase error (signoff sim). Only the crossing with wcs resistors and capacitors met every row it ran. The figures are in Crossed corners. Hand runs at slow trace the slow corner's missing lock to the PFD's flip-flops, which work only over part of the converters' duty range there (design failures, PFD flip-flops outside their clock duty window at slow).

## Time

The sign-off run of commit ec5b2be (`.ci/run` in a fresh clone, `env -i` with an empty HOME and CI=true, 8 cores, nothing else running) took 1,857 s (30.9 minutes) of wall time and 10,390 s (173 CPU-minutes) of user time. Summed over each bench's runs from the run folders' file times, the fine bench took 3,554 s (3 corners and 20 slow samples), convert 3,334 s, startup 1,188 s, skew 991 s, ready 746 s (18 runs), power 253 s, stage 122 s and stability 77 s; the tests took 84 s. That is inside the plan's 300 CPU-minutes and 60 minutes of wall time, but 57 s over the specification's aim of 30 minutes, which stays unmet. The run of commit 60d3d5e, on the same circuits, took 1,765 s and 9,782 s. The run of commit 59d24c2 took 1,141 s of wall time and 6,302 s of user time on the same circuits apart from one PFD device and one gate load, with every bench about 1.5 times faster, the run of commit 5e8cbba 3,271 s and 18,840 s, CI's own run of commit 5106f9d 2,997 s and CI's own run of commit c0261ce 1,333 s, so the time depends on the machine.

## Tools

The project needs these tools, as installed on the build machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this workplace (`signoff help`). Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make` | runs the conversion sweep at the typical corner and prints its table |
| `make check` | runs the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make test` | the tests alone, among them the listing of every bench deck expanded by ngspice, which must hold no node whose name is in braces (`python3 -m guatap.decks signoff/guatap.toml`) |
| `make crossed` | the stage, stability, fine and start-up benches at the crossed corners (ss at 85 C, ff at -40 C, tt at 1.08 V and at 1.32 V, tt with wcs and with bcs resistors and capacitors) and the start-up variants at typical (a ramp that pauses at 0.9 V, VBP started at VDDA and at 0 V), at most four runs at a time, outside CI, with the results in Crossed corners |

`.ci/run` installs NumPy and pytest into a virtual environment inside the clone and calls `make check`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one block a file: `bias`, `pfd` (with the start logic), `cp`, `cp_amp`, `vcdl`, `fine_line`, `sampler`, and the top level `tdc` |
| `bench/` | ngspice benches: `convert`, `startup`, `fine` (with its generated trim schedule `fine_trims.sp`), `power`, `stability`, `ready`, `stage`, `skew`, `converter`, and the start-up variants `startup_pause` and `startup_vbp` (VBP started at VDDA or at 0 V), which share `startup_circuit.sp` with `startup` |
| `guatap/` | measurement scripts run after the benches (`convert`, `startup`, `fine`, `skew`), the fine bench's schedule generator `trims`, the waveform reader they share, and `decks`, which lists each bench deck expanded and names any node in braces |
| `tests/` | pytest tests of the measurement scripts and of the bench decks' expansion, inputs in `tests/cases/` (among them a deliberate test bug for the conversion bench); planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossed/` | the configuration of `make crossed`, which adds to the sign-off configuration two corners of typical transistors with wcs or bcs resistors and capacitors, the start-up variants and their rows |
| `doc/` | datasheet, design review table, design failures, crossed-corner results |
