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

The figures below come from the `signoff run signoff/guatap.toml` that `.ci/run` started in a fresh clone of commit 1859f5c on 2026-12-21 (schematic transistors, no block drawn, ngspice 45 with KLU, reltol 1e-3). The commits after it change only the pending list's reasons, the README and the design documents. The model and the calibration logic are not built, so their rows have no figure. "Void" marks a run that ngspice ended with an error.

| Row | Limit | typical | slow | fast |
|---|---|---|---|---|
| codes_typical, distinct codes over the sweep | at least 32 | 29 | | |
| monotonic, backsteps | 0 | 4 | no value (3 words without a single boundary) | no value (the start finder's operating point failed, so the run ended with ngspice errors) |
| power, mW | at most 6 | 7.47 | | |
| fine_step_mean, ps | 11.05 to 14.95 | 14.24 | 13.52 | 12.68 |
| span_trimmed, ps | at most 1.5 | 0.57 | 0.97 | 0.68 |
| lock_time, cycles | at most 600 | 577 | no lock | 284 |
| phase_error, ps | at most 3 | 3.02 | 470.6 | 0.97 |
| fundamental_lock, periods | 0.95 to 1.05 | 1.007 | -0.13 (the line stops) | 0.998 |
| bias_start, ns | at most 250 | 22.6 | 34.6 | 17.9 |
| amplifier_stability, degrees (worst loop) | at least 60 | 64.5 | 75.5 | 65.8 |
| stage_fastest (project row), ps, at -40 C and 85 C | at most 40 | | 31.1, 35.7 | |
| trim_covers_mismatch, ps, worst of 20 samples | at least 0 | | -44.6 (4 samples with a figure, 16 without) | |
| trim_reach (project row), ps | at least 12 | 7.35 | 4.06 | 7.09 |
| ready_phase (project row), mV, worst of six phases | at least 20 | 235.6 | 99.9 | 443.0 |

The benches that start the loop near its lock point (convert, fine and power) now find that start by sweeping a copy of the V-to-I alone, so the convert, fine and power runs at typical and slow reach their figures; at fast the convert bench's operating point with VCTRL held at 0.3 V still fails. The DLL locks from a cold start at typical and fast. At slow the loop undershoots and the line stops switching: in hand runs of the line alone at ss, -40 C the stages keep switching while converter 8 loses edges below the lock point. The fine step and the trimmed span meet their limits at all three corners, but the trim step is 0.93 to 1.34 ps, so the reach falls short of 12 ps. Every row not met stands in `signoff/pending`.

## Time

The sign-off run of commit 1859f5c (`.ci/run` in a fresh clone, `env -i` with an empty HOME and CI=true) took 1:06:44 of wall time and 24,322 s (405 CPU-minutes) of user time on a machine with 8 cores, and ended SIGNOFF OPEN. That is more than three times the aim of well under 120 CPU-minutes, so a 2-core machine would not finish within CI's 120 minutes. Summed over each bench's runs (from the run folders' times), the fine bench took 13,942 s (3 corners and 20 mismatch samples at slow), convert 5,113 s, startup 2,325 s, ready 1,640 s (18 runs), power 774 s, stage 325 s and stability 204 s; the planted fault took 76 s.

## Tools

The project needs these tools, as installed on the build machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this workplace (`signoff help`). Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make` | runs the conversion sweep at the typical corner and prints its table |
| `make check` | runs the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make test` | the tests alone |
| `make crossed` | the shortest benches at the crossed corners (ss at 85 C, ff at -40 C, tt at 1.08 V and 1.32 V), outside CI |

`.ci/run` installs NumPy and pytest into a virtual environment inside the clone and calls `make check`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one block a file: `bias`, `pfd` (with the start logic), `cp`, `cp_amp`, `vcdl`, `fine_line`, `sampler`, and the top level `tdc` |
| `bench/` | ngspice benches: `convert`, `startup`, `fine` (with its generated trim schedule `fine_trims.sp`), `power`, `stability`, `ready`, `stage`, `skew`, `converter` |
| `guatap/` | measurement scripts run after the benches (`convert`, `startup`, `fine`, `skew`), the fine bench's schedule generator `trims`, and the waveform reader they share |
| `tests/` | pytest tests of the measurement scripts, inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures |
