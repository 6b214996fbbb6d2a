| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential pair input offset, mean +/- 3 sigma | at least -15, at most 15 | -4.0502 | mV | sf temp=-40.0, 3sigma of 40 samples | -4.0502 | 3.5825 | missed on the schematic |
