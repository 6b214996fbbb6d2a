# CI times

CI must finish within 60 minutes on a 2-core machine. The plan holds installing, building, pytest, DRC, LVS and extraction to about 8 minutes there, and simulation to 90 CPU-minutes, measured as CI runs it, with two runs at once on two cores (*Slew-compensated output driver and layout primitives*, section "CI"). Every figure here was taken that way, on the `chip` machine (8 cores, pinned to cores 0 and 1 with `taskset -c 0,1`) on 2026-12-21, unless its line says otherwise. Each issue that adds or changes a bench puts its measured time a run into this file.

## The whole run

`HOME= taskset -c 0,1 bash .ci/run` on a clean clone of c469aac took 923 s (15.4 minutes). The steps were timed from the files that each one leaves behind and from signoff's `report.json`.

| Step | Wall time | Part |
|---|---|---|
| installing the venv | 79 s | set-up |
| building 14 netlists and 6 layouts | 36 s | set-up |
| ring check and pytest (1147 tests and one listed miss, two xdist workers) | 186 s | set-up |
| `signoff run signoff/primitives.toml`: DRC 12.7 s, LVS 9.8 s and extraction 9.7 s of checks, beside its spec check (24.8 s) and faults (4.7 s) | 31 s | both |
| `signoff run signoff/driver.toml`: spec check 508 s, faults 81 s | 591 s | simulation |

Set-up came to about 317 s (5.3 minutes, counting 16 s of the primitives' run for DRC, LVS and extraction), inside the plan's 8 minutes. Simulation came to about 606 s on the two cores, 20.2 CPU-minutes. Before this change pytest ran on one core and took 292 s of a 1146 s run.

## Simulation against the plan's table

The lines that exist today were measured in the CI run above. A run's time is from signoff's run folder (`run.sp` written to the last line of `run.log`, which includes a bench's post script), so it is the time of one run while the other core runs another. The lines that are not built yet stand at the plan's budget.

| Runs | Count | Plan a run | Plan CPU-min | Measured a run | Measured CPU-min |
|---|---|---|---|---|---|
| offset, three comparators on stand-ins, 40 samples at 5 corners | 200 | 4 s | 13.3 | not built | 13.3 |
| offset_n, one comparator on stand-ins | 200 | 1.3 s | 4.3 | not built | 4.3 |
| the stand-in against as-used test, five samples of each | 10 | 12 s | 2.0 | not built | 2.0 |
| comparator, as used, 45 points, then resolve and idle at 5 corners | 45 | 6 s | 4.5, then 0.5 | not built | 0.5 |
| sense, settled start, including code_yield samples | 205 | 6 s | 20.5 | not built | 20.5 |
| slew, settled start, two edges, 45 points | 45 | 15 s | 11.3 | not built | 11.3 |
| closed_loop, whole calibration, decider RTL, 7 points | 7 | 60 s | 7.0 | not built | 7.0 |
| drift, two runs a case at the limiting cases | 8 | 10 s | 1.3 | not built | 1.3 |
| static, tt | 1 | 30 s | 0.5 | not built | 0.5 |
| `bias_sensors` and `ladder`, 45 points and the idle point each | 92 | | 9.0 | 14.6 s and 0.5 s (medians) | **11.3** |
| `code_sweep` at five corners (p1b_share is a row of its tt run), `power_up` at 45 points, each with its stress scan; the `codes` command and signoff's own steps between runs | 50 | | 7.0 | 22.8 s and 4.2 s (medians) | 5.6 |
| the driver's faults: `p1b_half_width` | 1 | | 2.0 | 81 s (63 s of it `make netlists` on one core, 16 s the sweep) | 1.4 |
| the cell library's logic and arcs checks | | | 3.0 | not built | 3.0 |
| primitives' spec check and faults, the tests' own simulations | | | 5.2 | see below | **5.8** |
| Total | | | 86.9 | | 87.8 |

The spec check's 508 s on two cores are 16.9 CPU-minutes: 10.9 for `bias_sensors`, 0.4 for `ladder`, 1.9 for `code_sweep`, 3.1 for `power_up`, and 0.6 for the `codes` command and signoff's own steps, which are counted with the code sweep's line. The last line is the primitives' spec check (24.8 s on two cores, 0.8 CPU-minutes, mostly the 40 `pair_mc` samples at 0.4 s each), their `ring_gap` fault (4.7 s, 0.1) and the tests' simulations. pytest took 186 s on the two cores, 6.2 CPU-minutes. In a second run with `--durations=0` (127 s, warm) the test modules that simulate took 190 s of the 237 s of test time, so 80 % of the CI figure, 4.9 CPU-minutes, is counted as simulation.

Two lines are over their budget: `bias_sensors` and `ladder` by 2.3 CPU-minutes and the primitives and tests by 0.6. The code sweep's line is under by 1.4 and the driver's faults by 0.6, so the sum stays under 90 with 2.2 to spare, and the table is rebalanced that way. The code sweep and power-up lines, which the output stage's issue could not fit into the old table, are inside the new one.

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
