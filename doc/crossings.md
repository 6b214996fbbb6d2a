# Crossing runs

The lock's corners pair each process with one temperature and supply (ss hot at 2.97 V, ff cold at 3.63 V, the rest at 27 C and 3.3 V). A block can fail where a process meets the other extreme, so each bench also runs once, outside CI, at the crossings: ss at -40 C and 2.97 V, ff at 125 C and 2.97 V, and sf and fs at -40 C and at 125 C, both at 3.3 V (*Slew-compensated output driver and layout primitives*, section "Verification"). The runs use `signoff sim` on the extracted cells, so the ss and ff points keep the high and low parasitics of the lock's ss_hot and ff_cold corners. The statuses below are signoff's own.

    make crossings

runs every bench of `signoff/primitives.toml` at the six points with `python -m tumbleslew.sim.crossings` and writes `doc/crossings.csv` (generated, with every figure that each bench printed). The run below was made on 2026-12-21, in 72 s on 4 cores, on the layouts and benches of release 1.

## Primitives

| Crossing | pair offset, mean +/- 3 sigma (mV) | mirror error (%) | legs error (%) | follower out (V) | follower headroom (V) |
|---|---|---|---|---|---|
| ss, -40 C, 2.97 V | -4.05 | 0.0150 | 0.236 | 2.563 | 0.407 |
| ff, 125 C, 2.97 V | -4.09 | 0.0108 | 0.245 | 1.890 | 1.081 |
| sf, -40 C, 3.3 V | -4.05 | 0.0226 | 0.290 | 2.657 | 0.643 |
| sf, 125 C, 3.3 V | -4.09 | 0.0111 | 0.235 | 2.149 | 1.151 |
| fs, -40 C, 3.3 V | -4.05 | 0.0228 | 0.361 | 2.317 | 0.983 |
| fs, 125 C, 3.3 V | -4.09 | 0.0118 | 0.272 | 1.808 | 1.492 |

Every row was met at every crossing (the pair's 15 mV, the mirror's 2 % and the legs' 1 %), and the follower's output has no limit. No case was mended, and none was added to `signoff/pending`.

The pair's offset hardly moves with the crossing, because each of its 40 samples draws the same mismatch at every corner and the offset is set by the threshold mismatch, which the process corner shifts in common. Its 3 sigma is 3.8 mV (1.27 mV a sigma).

The mirror's worst crossing is the cold one at 3.3 V (0.023 %), still under the ff_cold corner's 0.033 % at 3.63 V.

The legs' error is set by the voltage drops along the buses, which grow with the current, so the cold crossings are the worst (0.36 % at fs, -40 C). The lock's ff_cold corner (0.40 %) is worse still.

The follower chain is closest to VDDIO at ss, -40 C and 2.97 V, with 0.41 V of headroom. There the second current source has left saturation and runs 6.5 % below the 1 uA bias (an operating-point run of the schematic), but the output settles. The sensor chains of the driver will need 0.3 V from both rails at every crossing, so the P sensor's sizing in the sense study starts from this margin. The output spans 1.81 V (fs, 125 C) to 2.66 V (sf, -40 C), which is the temperature and process spread that the driver's temperature reading has to take apart.
