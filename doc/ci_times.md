# CI times

CI must finish within 60 minutes on a 2-core machine, which leaves about 80 CPU-minutes for simulation after installing, building, DRC and LVS (*Slew-compensated output driver and layout primitives*, section "CI"). Each bench enters its measured time a run here when it is added, and the sum must stay under 80 CPU-minutes.

| Run | Count | Measured time a run | CPU-minutes | Measured on (machine, date) | Command |
|---|---|---|---|---|---|
| `pair_mc`, extracted pair at tt | 40 samples | to be measured | to be measured | to be measured | to be measured |
| Pelgrom test, schematic pair | 40 samples | to be measured | to be measured | to be measured | to be measured |
| `.ci/run`, whole, wall time | 1 | to be measured | to be measured | to be measured | to be measured |

## Budget

The remaining runs are budgeted as below. Apart from the pair's runs, none of them is built yet, and a row moves to the table above once its bench is measured.

| Runs | Count | Budget a run | CPU-minutes | Status |
|---|---|---|---|---|
| slew, whole calibration | 45 | 45 s | 34 | not built |
| sense, including code_yield samples | 205 | 6 s | 21 | not built |
| offset and offset_n, 40 samples at 5 corners | 400 | 2 s | 13 | not built |
| static, power_up, faults, primitives | about 60 | | 10 | not built, except the pair's runs above |
| Total | | | 78 | |
