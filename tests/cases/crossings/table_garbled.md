| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cascoded mirror copy error over its output range | at most 2 | 0.015024 | % | met (stretch) |
