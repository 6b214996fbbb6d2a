# CI times

CI must finish within 60 minutes on a 2-core machine, which leaves about 80 CPU-minutes for simulation after installing, building, DRC and LVS (*Slew-compensated output driver and layout primitives*, section "CI"). Each bench enters its measured time a run here when it is added, and the sum must stay under 80 CPU-minutes.

| Run | Count | Measured time a run | CPU-minutes | Measured on (machine, date) | Command |
|---|---|---|---|---|---|
| `pair_mc`, extracted pair at tt | 40 samples | 0.4 s | 0.3 | `chip`, 2 cores, 2026-12-20 | `signoff run signoff/primitives.toml` (spec check: 8.4 s for all 40) |
| `mirror`, extracted mirror at the five primitives corners | 5 | 0.6 s | 0.05 | `chip`, 8 cores, 2026-12-21 | `signoff sim signoff/primitives.toml mirror --corner NAME` (ngspice 0.5 to 0.65 s; 4.3 s for one corner with signoff's own steps) |
| `legs`, extracted array with wire resistance at the five primitives corners | 5 | 0.75 s | 0.06 | `chip`, 8 cores, 2026-12-21 | ngspice alone on signoff's deck at tt (`signoff sim signoff/primitives.toml legs --corner tt` takes 4.4 s with signoff's own steps) |
| `follower`, extracted chain at the five primitives corners | 5 | 0.7 s | 0.06 | `chip`, 8 cores, 2026-12-21 | ngspice alone on signoff's deck at tt (3.2 s with signoff's own steps) |
| spec check, `pair_mc`, `mirror`, `legs` and `follower` together | 55 | | 0.8 | `chip`, 2 cores, 2026-12-21 | `taskset -c 0,1 bash .ci/run` (24 s) |
| faults check, `ring_gap` | 1 | 5 s | 0.08 | `chip`, 2 cores, 2026-12-21 | `taskset -c 0,1 bash .ci/run` (rebuilds both ring GDS and runs the ring check) |
| ring check, `ring_nfet` and `ring2_pfet` | 2 GDS | 0.2 s | 0.01 | `chip`, 8 cores, 2026-12-21 | `make ring-check` (0.4 s) |
| Pelgrom test, schematic pair at tt | 40 samples | 0.4 s | 0.3 | `chip`, 2 cores, 2026-12-20 | `python -m pytest tests/test_pelgrom.py` (about 9 s with 2 workers) |
| mirror mismatch test, schematic mirror at tt | 40 samples | 0.6 s | 0.4 | `chip`, 8 cores, 2026-12-21 | `python -m pytest tests/test_mirror.py` (12 s of its 18 s, with 2 workers) |
| tap step test, schematic ladder and pair at tt | 2 | 1.3 s | 0.04 | `chip`, 8 cores, 2026-12-21 | `python -m pytest tests/test_tap_step.py` (1.1 s and 1.4 s a run for the 200 and the 50 kOhm ladder) |
| shifter, stress scan and slew fit tests, small case decks | 17 | 0.1 to 0.8 s | 0.1 | `chip`, 8 cores, 2026-12-21 | `python -m pytest tests/test_shifters.py tests/test_stress.py tests/test_slewfit.py` (6.8, 1.7 and 0.6 s) |
| `code_sweep`, schematic pre-driver and output stage at the five corners | 5 | 29 s | 2.4 | `chip`, 8 cores, 2026-12-21 | `signoff sim signoff/driver.toml code_sweep -j 5` (39 s wall; 28.5 s a run alone at tt, 15 s with 0.5 ns steps, which read the fast codes' slews 1.7 % low) |
| `power_up`, schematic pre-driver and output stage at the 45 points, with its stress scan | 45 | 5.6 s | 4.2 | `chip`, 8 cores, 2026-12-21 | `signoff sim signoff/driver.toml power_up -j 6` (54 s wall; 4.9 s a run before the stress scan) |
| code sweep in the tests at the code study's five check points, the tt run shared with the hand and slew-fit checks | 5 | 28 s | 2.3 | `chip`, 4 cores, 2026-12-21 | `python -m pytest tests/test_code_study.py tests/test_output_stage.py` (26 to 30 s a run, 154 s in all) |
| `codes`, the code table against the schematic output stage at the five corners | 5 | 0.3 s | 0.03 | `chip`, 8 cores, 2026-12-21 | `python -m tumbleslew.driver.code_table doc/code_table.csv --netlist build/netlist/out_stage.spice` (0.27 s) |
| code study's unit tests, code table tests, hand check of the drift figures | 179 | | 0.15 | `chip`, 4 cores, 2026-12-21 | `python -m pytest tests/test_code_study_units.py tests/test_code_table.py` (about 6 s), the hand check 3.7 s |
| stand-in benches, shifter hand calculation | 33 | 0.03 to 0.7 s | 0.2 | `chip`, 8 cores, 2026-12-21 | `python -m pytest tests/test_code_sweep.py tests/test_power_up.py tests/test_shifter_handcalc.py` (9 and 4.4 s) |
| `bias`, schematic bias generator at the 45 points | 45 | 7.5 s | 6.3 | `chip`, 8 cores and 2 cores, 2026-12-21 | ngspice alone on the deck at tt (7.5 s); the driver's spec check below less the ladder's runs |
| `ladder`, schematic reference ladder at the 45 points | 45 | 0.5 s | 0.7 | `chip`, 8 cores and 2 cores, 2026-12-21 | ngspice alone on the deck at tt (0.5 s); about 1 s a run with signoff's own steps |
| `sensors`, schematic bias generator and three sensor chains at the 45 points | 46 | 5.7 s | 4.4 | `chip`, 8 cores, 2026-12-21 | ngspice alone on signoff's deck at tt, one core (5.6 to 5.8 s; 3.2 s of it reads the 380 kit device instances) |
| driver spec check, `bias`, `ladder` and `sensors` together | 138 | | 12.4 | `chip`, 2 cores, 2026-12-21 | `taskset -c 0,1 bash .ci/run` on a clean clone of a97af5d (372 s; the `sensors` runs took 218 s of it, 9.5 s a run with two at once) |
| driver spec check with `code_sweep` and `power_up` as well | 188 | | 20.2 | `chip`, 2 cores, 2026-12-21 | `taskset -c 0,1 bash .ci/run` on a clean clone (607 s for the spec check) |
| all tests, with the tests' own simulations of the rows above | 1091 | | 4.9 | `chip`, 2 cores, 2026-12-21 | `make test` in `.ci/run` (292 s for pytest, which runs on one core; 52 s before the code study's check) |
| `.ci/run`, whole, wall time | 1 | 1146 s | 38.2 | `chip`, 2 cores, 2026-12-21 | `taskset -c 0,1 bash .ci/run` on a clean clone of the code study's commit, empty HOME (977 s before the code study, 510 s before the code sweep and power-up benches); the driver's spec check took 680 s of it |

Two cores were had by pinning the run to cores 0 and 1 of an 8-core machine with `taskset`.

## Budget

The remaining runs are budgeted as below, and a row moves to the table above once its bench is measured.

The `sensors` bench put the sum over the 80 CPU-minute budget. Each of its runs reads some 380 kit device instances (3.2 s before the simulation starts, against 0.23 s for the models alone), and the bench runs at the 45 points that its rows ask for. With two runs at once on the two cores a run took 9.5 s in CI against 5.7 s alone, so part of the 12.4 CPU-minutes is the two runs slowing each other (an earlier run of the same check on two cores took 482 s, which shows how much this moves). Two changes would bring it back inside the budget, and neither is made yet: the `bias` and `sensors` benches can share one deck and one read of the bias generator at each point (the sensors' enable is the bias bench's enable after its power-down at 110 us), which by an estimate from the read and simulation times above saves a quarter to a third of their combined time, and the VT and P followers can be drawn as fewer, wider fingers of the same total size (600/2 as 15 fingers of 40/2, the P followers as 4 fingers of 16/2), which halves the chains' own instances, from 233 to 119. Both change figures that the sense study measured, so they come with the next sensing issue.

The measured simulation so far comes to about 24.2 CPU-minutes: 12.4 for the bias, ladder and sensors benches, 6.6 for the code sweep and the power-up bench, 0.8 for the primitives' spec check and about 4.4 for the faults, the ring check and the tests' own simulations. The code study's check in the tests (four code sweep runs more than before, about 2 CPU-minutes) is part of the last. The code study itself runs outside CI: each of its two sweeps of 117 points takes 57 CPU-minutes. The code sweep and the power-up bench came on top of the planned table, whose line for power_up was part of 2.0 CPU-minutes for a few short runs, while the row asks for the 45 points; they add 6.6, with 0.7 more for the tests, and take the planned total to 92.2, and the code study's check in the tests to 94.2. The `bias` bench, whose slow ramp alone lasts 100 us, took the planned share of static, power_up and faults down from 10 to 2.0 CPU-minutes, which leaves those benches a few short runs at tt and one at ff, -40 C, 3.63 V, with the faults running only the rows that they name.

The offset benches' line does not hold either. In scratch runs on 2026-12-21 (tt, 27 C, 3.3 V, one thread) with prototype comparators, the sensor chains, the ladder and tap gates, one decision of the `offset` bench (a compare against the upper tap, the select step, a compare against the lower tap, 100 ns) took 1.3 s of transient on an idle core with steps of at most 1 ns (2.3 s with 0.2 ns), after about 3.5 s to read its 425 kit device instances, and the VT chain's 127 instances took about half of it. Twelve decisions come to about 18 CPU-seconds a run for `offset` and about 5 for `offset_n` (214 instances), so the 400 runs would take about 75 CPU-minutes against the 13 below. The comparators wait on a decision about this budget (and on row C3 of *Design review*), and their line stays as planned until then.

| Runs | Count | Budget a run | CPU-minutes | Status |
|---|---|---|---|---|
| slew, whole calibration | 45 | 45 s | 34 | not built |
| sense, including code_yield samples | 205 | 6 s | 21 | not built |
| offset and offset_n, 40 samples at 5 corners | 400 | 2 s | 13 | not built |
| bias, ladder and sensors, 45 points each | 138 | | 12.4 | measured above |
| code_sweep at the five corners and power_up at the 45 points | 50 | | 6.6 | measured above |
| primitives' spec check, faults, ring check and tests | | | 5.2 | measured above |
| static and the driver's faults | about 15 | | 2.0 | not built |
| Total | | | 94.2 | over the budget by 14.2 |
