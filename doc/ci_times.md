# CI times

CI must finish within 60 minutes on a 2-core machine, which leaves about 80 CPU-minutes for simulation after installing, building, DRC and LVS (*Slew-compensated output driver and layout primitives*, section "CI"). Each bench enters its measured time a run here when it is added, and the sum must stay under 80 CPU-minutes.

| Run | Count | Measured time a run | CPU-minutes | Measured on (machine, date) | Command |
|---|---|---|---|---|---|
| `pair_mc`, extracted pair at tt | 40 samples | 0.4 s | 0.3 | `chip`, 2 cores, 2026-12-20 | `signoff run signoff/primitives.toml` (spec check: 8.4 s for all 40) |
| Pelgrom test, schematic pair at tt | 40 samples | 0.4 s | 0.3 | `chip`, 2 cores, 2026-12-20 | `python -m pytest tests/test_pelgrom.py` (about 9 s with 2 workers) |
| all tests | 45 | | 0.4 | `chip`, 2 cores, 2026-12-20 | `make test` (10.4 s for pytest) |
| `.ci/run`, whole, wall time | 1 | 58 s | 1.9 | `chip`, 2 cores, 2026-12-20 | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME |

Two cores were had by pinning the run to cores 0 and 1 of an 8-core machine with `taskset`.

## Budget

The remaining runs are budgeted as below. Apart from the pair's runs, none of them is built yet, and a row moves to the table above once its bench is measured.

| Runs | Count | Budget a run | CPU-minutes | Status |
|---|---|---|---|---|
| slew, whole calibration | 45 | 45 s | 34 | not built |
| sense, including code_yield samples | 205 | 6 s | 21 | not built |
| offset and offset_n, 40 samples at 5 corners | 400 | 2 s | 13 | not built |
| static, power_up, faults, primitives | about 60 | | 10 | not built, except the pair's runs above |
| Total | | | 78 | |
