Two copies of signoff's `spec/values.csv` on the schematics, read by `tests/test_bias_sensors.py`.

| File | Benches | Command | Source |
|---|---|---|---|
| `separate.csv` | `bias` and `sensors`, one deck each | `signoff sim signoff/driver.toml bias sensors -j 6` | commit 5a4e2b3, 2026-12-21 |
| `merged.csv` | `bias_sensors`, one deck | `signoff sim signoff/driver.toml bias_sensors -j 6` | the change that merged the two decks, 2026-12-21 |
