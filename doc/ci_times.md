# CI times

CI must finish within 60 minutes on a 2-core machine. The plan holds installing, building, pytest, DRC, LVS and extraction to about 8 minutes there, and simulation to 90 CPU-minutes, measured as CI runs it, with two runs at once on two cores (*Slew-compensated output driver and layout primitives*, section "CI"). Every figure here was taken that way, on the `chip` machine (8 cores, pinned to cores 0 and 1 with `taskset -c 0,1`) on 2026-12-21, unless its line says otherwise. Each issue that adds or changes a bench puts its measured time a run into this file.

## The whole run

`HOME= taskset -c 0,1 bash .ci/run` on a clean clone of f1768b8 took 48.8 minutes (2925 s), inside the hour, with the comparators, their benches and their fault. The steps were timed from the log and from signoff's run folders.

| Step | Wall time | Part |
|---|---|---|
| installing the venv and building 18 netlists and 6 layouts | about 2 minutes | set-up |
| ring check and pytest (1420 tests and five listed misses, two xdist workers) | 365 s | set-up and simulation |
| `signoff run signoff/primitives.toml` | about 40 s | both |
| `signoff run signoff/driver.toml`: spec check 1927 s, faults 470 s | about 40 minutes | simulation |

pytest took 365 s on the two cores, against 186 s at c469aac. The new test modules account for most of it: the stand-in against as-used test (`tests/test_standin.py`, 262 CPU-seconds alone), the bias and sensors bench with the comparators in place of their stand-ins (about 60 CPU-seconds), the hand checks, the stand-in values and the offset benches' own tests.

## Simulation against the plan's table

A run's time is from signoff's run folder (`run.sp` written to the last line of `run.log`), taken in the CI run above, so it is the time of one run while the other core runs another. The lines that are not built yet stand at the plan's budget.

| Runs | Count | Plan a run | Plan CPU-min | Measured a run | Measured CPU-min |
|---|---|---|---|---|---|
| offset, three comparators on stand-ins, 40 samples at 5 corners | 200 | 4 s | 13.3 | 5.6 s (median) | **18.8** |
| offset_n, one comparator on stand-ins | 200 | 1.3 s | 4.3 | 2.3 s | **7.5** |
| the stand-in against as-used test, five samples of each | 5 | 12 s | 2.0 | 52 s a sample | **4.4** |
| comparator, as used, 45 points and the idle point, until the slew bench reads kickback | 46 | 6 s | 4.5, then 0.5 | 25.0 s | **19.3** |
| sense, settled start, including code_yield samples | 205 | 6 s | 20.5 | not built | 20.5 |
| slew, settled start, two edges, 45 points | 45 | 15 s | 11.3 | not built | 11.3 |
| closed_loop, whole calibration, decider RTL, 7 points | 7 | 60 s | 7.0 | not built | 7.0 |
| drift, two runs a case at the limiting cases | 8 | 10 s | 1.3 | not built | 1.3 |
| static, tt | 1 | 30 s | 0.5 | not built | 0.5 |
| `bias_sensors` and `ladder`, 45 points and the idle point each | 92 | | 9.0 | 15.4 s and 0.6 s | **12.4** |
| `code_sweep` at five corners, `power_up` at 45 points, the `codes` command | 50 | | 7.0 | 22.9 s and 4.1 s | 5.6 |
| the driver's faults: `p1b_half_width`, `cmp_swap` | 201 | | 2.0 | 24 s; 4.0 s a run of 200, with their builds | **15.4** |
| the cell library's logic and arcs checks | | | 3.0 | not built | 3.0 |
| primitives' spec check and faults, the tests' own simulations but the stand-in test | | | 5.2 | about 6 | **6.2** |
| Total, with the comparator bench at 19.3 | | | 86.9 | | 133.2 |
| Total, with the comparator bench at its later 0.5 | | | 86.9 | | 114.4 |

The table does not close, and it cannot be rebalanced inside 90 CPU-minutes: the four lines of this change come to 50.0 CPU-minutes against the plan's 24.1, and its fault adds 14.0 to the faults' 2.0. No row, corner or sample count was dropped.

### Why the comparators' lines are over

- **Reading the kit's instances.** ngspice's expansion of the kit's subcircuits grows faster than their count (100 lone 5 V NMOS took 0.9 s and 456 took 7.5 s). The comparator bench holds 664 kit instances (bias generator, three chains, ladder, four comparators, four tap gates, two up-shifters and the logic's inverters), and about 8 s of a run alone on a core go to reading them. An offset run holds 145 and spends 1.8 s on them.
- **One cycle a decision.** The offset decks decide eleven times (the bracket's ends and nine steps of bisection, to 0.2 mV), each a transient of one clock cycle from its own operating point. Each decision costs 0.3 s with three comparators. Guesses for the comparators' inner nodes (`.nodeset`) spare the operating points ngspice's gmin stepping, which saved 1.3 s a run.
- **The comparator bench's two operating points and two transients.** Its operating points need gmin stepping for the sensing blocks (0.8 s each alone), and guesses for the comparators did not help there. Its second transient spans three clock cycles with steps of at most 1 ns.
- **The fault.** signoff runs the whole comparator_offset row on the faulty copy, 200 runs, and each stops at its first decision, so the fault costs 200 readings of the deck (13.0 CPU-minutes with its build).
- **The stand-in against as-used test** loads the as-used deck once a sample and runs four transients of three cycles each in it, at 24 to 35 s a sample, because the as-used deck decides at the second compare after the select step.

The levers left are all of the plan's kind, and none fits this change: fewer kit instances (the VT chain's 60 fingers a stage as fewer, wider ones, which moves its bins and so the sense study's readings), the comparator bench at five corners once the slew bench reads kickback from its own compare cycles (14.4 CPU-minutes less), and fewer bisection steps (each 0.3 s of an offset run). The CI run stays inside the hour for now (48.8 minutes), but the benches still to come would take it past it. This needs a decision on the plan's budget.

### Why the bias and sensors line is over

The plan's 9.0 assumed that one deck for the bias generator and the chains would save a quarter to a third of the two decks. Run the same way (`signoff sim signoff/driver.toml bias sensors -j 2` at 5a4e2b3 against `signoff sim signoff/driver.toml bias_sensors -j 2` on this change, both on cores 0 and 1), the two decks took 453 s for their 92 runs and the one deck 377 s for its 46, a saving of 17 %. Most of a run is fixed by its kit instances and by the chains in every transient:

- The deck holds 384 kit instances (the bias generator and the three chains). ngspice spends about 6.7 s of a 16 to 17 s run alone on reading and expanding them. The kit's subcircuits grow that cost faster than the instance count: 100 lone 5 V NMOS took 0.9 s and 456 took 7.5 s, of which 5.6 s were ngspice's "Subckt and Param expansion time".
- The chains' first transient needs steps of at most 5 ns (1972 iterations, about 4.5 s), because 250 ns steps read the settling ten times too small (`doc/bias_ladder.md`).
- The start-ups need VDDIO from 0 V. Each starts from its own operating point in the same run, and with the chains on the bias outputs every iteration costs about 1.5 times one of the old bias deck. They run at reltol 1e-3, which took their time from 9.2 to 5.2 s.

The lever left is the instance count: the VT and P followers drawn as fewer, wider fingers of the same area take the chains from 233 to 119 instances. That moves the followers' bins and so the sense study's readings and taps, and it comes with the sensing layouts.

### Numbers in the instance parameters

The netlisters now write ad, as, pd, ps, nrd and nrs as numbers. The plan expected a run at 0.38 times its time from it, and here it made no difference that the runs could show: the sense study's operating-point deck (456 kit devices, bias generator, chains and ladder) at tt took 7.1 s with numbers and 7.1 s with expressions (medians of three pairs on one core), with mismatch at tt_mm 8.4 and 8.0 s, and 456 lone NMOS 7.9 and 8.1 s. The expansion time above is the kit's own subcircuits, which the instance parameters do not reach. The samples did not change either: `signoff sim signoff/primitives.toml pair_mc --schematic --samples 3` gave the same three offsets with either netlist, and the operating-point deck at tt_mm, seed 7, the same readings. So the documents that quote a sample by its seed (`doc/pair_sizing.md`, `doc/mirror_sizing.md`, `doc/sense_study.md`) needed no note.

## Runs outside CI

| Run | Count | Time | Command |
|---|---|---|---|
| code study, each sweep of 117 points | 117 | 57 CPU-minutes (measured with the code study, not again here) | `make code-study` |
| crossings of the driver's sensing blocks | 216 points | 11.6 minutes on 2 cores, with the bias and sensors benches as two decks (`doc/crossings.md`) | `make crossings` |
| `signoff run signoff/driver.toml --only faults` | | 14 min 44 s on cores 2 and 3, almost all the clean spec check that it needs as its reference | run once for the P1b fault |
